# gapcap -- `make` lists the targets. CORNER ?= typical.
SHELL := /bin/bash
CORNER ?= typical
PY := .venv/bin/python
SYS_PY ?= python3

.DEFAULT_GOAL := help
.PHONY: help setup lane test unit signoff pending bench channel plots clean

help: ## list the targets
	@grep -hE '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-10s %s\n", $$1, $$2}'

.venv/done: requirements.txt
	$(SYS_PY) -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

setup: .venv/done ## make the Python venv (.venv) with the packages in requirements.txt

lane: setup ## run the transistor lane at CORNER (default typical) under signoff and print its figures
	signoff sim signoff/gapcap.toml lane --corner $(CORNER) --samples 0

unit: setup ## the unit tests (measurement code, channel)
	$(PY) -m pytest -q tests

pending: ## print the pending list: every row not met and every part not built yet
	@echo "--- signoff/pending (not met, or not built yet) ---"; cat signoff/pending

signoff: setup ## signoff run, whole, on each configuration in signoff/
	@set -e; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "=== signoff run $$c"; signoff run $$c; done

test: unit ## the tests: unit tests, then signoff run on every configuration, then the pending list
	@rc=0; $(MAKE) --no-print-directory signoff || rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

bench: setup ## one block bench: make bench B=benches/slicer_tb.sp CORNER=typical
	$(PY) -m gapcap.runbench $(B) --corner $(CORNER)

channel: setup ## regenerate spice/channel.spice from its generator
	$(PY) -m gapcap.channel_gen

clean: ## remove build outputs (runs, raw files, logs)
	rm -rf build
