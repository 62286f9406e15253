# gapcap -- `make` lists the targets. CORNER ?= typical.
SHELL := /bin/bash
CORNER ?= typical
JOBS ?= 3
PY := .venv/bin/python
SYS_PY ?= python3
# what a design-time plot's title says of its run: the commit of the work tree, and whether it had changes
DESIGN_RUN = design-time run on $(shell git rev-parse --short=7 HEAD 2>/dev/null || echo 'no commit')$(shell git diff --quiet HEAD 2>/dev/null || echo ' with changes not committed')

.DEFAULT_GOAL := help
.PHONY: help setup lane model logic lint params-typical params-slow params-fast plots-model test unit signoff pending bench channel plots clean slicer-compare layout extract plot-layout

help: ## list the targets
	@grep -hE '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-10s %s\n", $$1, $$2}'

.venv/done: requirements.txt
	$(SYS_PY) -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

setup: .venv/done ## make the Python venv (.venv) with the packages in requirements.txt

lane: extract ## run the transistor lane at CORNER (default typical) under signoff and print its figures
	signoff sim signoff/gapcap.toml lane --corner $(CORNER) --samples 0

model: extract ## block benches, link model and training of both routes by the logic at CORNER, under signoff
	signoff sim signoff/gapcap.toml model --corner $(CORNER) --samples 0

logic: setup ## the logic bench: training cases (cocotb on Verilator) on the link model, Icarus reset test; PARAMS=, MODEL= to change
	$(PY) -m gapcap.logic_bench --out build/logic/bench $(if $(PARAMS),--params $(PARAMS)) $(if $(MODEL),--model $(MODEL))

lint: ## lint the logic (Verilator -Wall) and check that Yosys synthesises it without latches (its log, slang's warnings among them, in build/lint/yosys.log; the warning lines printed)
	verilator --lint-only -Wall --top-module gapcap_ctrl rtl/*.sv
	mkdir -p build/lint
	yosys -l build/lint/yosys.log -p "read_slang rtl/*.sv --top gapcap_ctrl; synth -top gapcap_ctrl; check -assert; select -assert-none t:\$$dlatch* t:\$$_DLATCH*" > /dev/null
	@grep -i 'warning' build/lint/yosys.log || true

params-typical: extract ## regenerate tests/cases/model_params_typical.json (the logic bench's model) from the block benches at typical
	$(PY) -m gapcap.blocks --corner typical --out build/blocks/typical --params tests/cases/model_params_typical.json

params-slow: extract ## regenerate tests/cases/model_params_slow.json (the logic bench's mixed-corner case) from the block benches at slow
	$(PY) -m gapcap.blocks --corner slow --out build/blocks/slow --params tests/cases/model_params_slow.json

params-fast: extract ## regenerate tests/cases/model_params_fast.json (the logic bench's mixed-corner case) from the block benches at fast
	$(PY) -m gapcap.blocks --corner fast --out build/blocks/fast --params tests/cases/model_params_fast.json

plots-model: extract ## docs/training_long.png and docs/bathtub_long.png from a design-time model run at typical (titles name the run: DESIGN_RUN)
	$(PY) -m gapcap.bench model --corner typical --out build/bench/model_typical
	$(PY) -m gapcap.plots training build/bench/model_typical/train_long/result.json docs/training_long.png \
	  --corner typical --run "$(DESIGN_RUN) (make plots-model)"
	$(PY) -m gapcap.plots bathtub build/bench/model_typical/params.json build/bench/model_typical/train_long/result.json \
	  docs/bathtub_long.png --corner typical --run "$(DESIGN_RUN) (make plots-model)"

.PHONY: hot-cold
hot-cold: extract ## an ss die trained at 105 C (slow) and run at -40 C (slow_cold) with the same codes: the model's margin left (block benches at both first)
	$(PY) -m gapcap.hot_cold --out build/hot_cold

.PHONY: train-compare
train-compare: extract ## training from the route presets against training from the neutral code, both routes, at CORNER (block benches first; PARAMS= to give a parameter file)
	$(PY) -m gapcap.train_compare --corner $(CORNER) --out build/train_compare/$(CORNER) $(if $(PARAMS),--params $(PARAMS))

.PHONY: plots-pad
plots-pad: extract ## docs/eye_short_pad.png from a design-time pad bench run at typical (driver and channel, short route, trained codes)
	$(PY) -m gapcap.pad_bench --corner typical --out build/pad/typical
	$(PY) -m gapcap.plots pad-eye build/pad/typical/pad docs/eye_short_pad.png \
	  --corner typical --run "$(DESIGN_RUN) (make plots-pad)"

layout: setup ## draw the slicer with its trim DAC (layout/slicer.py) into build/gds/slicer.gds and print its size
	$(PY) layout/slicer.py build/gds/slicer.gds

extract: layout ## the drawn slicer's C-only extraction by signoff into build/extracted/slicer.spice (what every bench simulates)
	signoff extract signoff/slicer.toml slicer

plot-layout: layout ## docs/slicer_layout.png from the GDS: the kit's KLayout renders it ($$PYTHON_EXE), matplotlib adds the legend
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/slicer.gds build/gds/slicer_raw.png
	$(PY) layout/plot_legend.py build/gds/slicer_raw.png docs/slicer_layout.png \
	  "gapcap slicer with its trim DAC: layout/slicer.py (make layout), $$($(PY) layout/slicer.py build/gds/slicer.gds | sed 's/.*slicer //')"

.PHONY: flow plot-logic-layout
flow: setup ## the logic through the kit's stock OpenROAD flow (flow/run.sh: slow and fast corners, 5% derate) into build/flow/run, then its figures
	$(PY) -m gapcap.flow_bench --out build/flow/run

plot-logic-layout: ## docs/logic_layout.png from the routed GDS of `make flow` (build/flow/run): the kit's KLayout renders it, matplotlib adds the legend
	$${PYTHON_EXE:-python3} layout/plot.py build/flow/run/results/sky130hd/gapcap/base/6_final.gds build/flow/logic_raw.png 1300
	$(PY) layout/plot_legend.py build/flow/logic_raw.png docs/logic_layout.png \
	  "gapcap_ctrl routed by the stock OpenROAD flow on sky130hd (make flow; make plot-logic-layout)"
	$(PY) -c "from PIL import Image; Image.open('docs/logic_layout.png').convert('RGB').quantize(32).save('docs/logic_layout.png', optimize=True)"

unit: extract ## the unit tests (measurement code, channel, model, blocks' readings, logic)
	$(PY) -m pytest -q tests

pending: ## print the pending list: every row not met and every part not built yet
	@echo "--- signoff/pending (not met, or not built yet) ---"; cat signoff/pending

# One configuration after the other: run side by side (the clean-clone CI run of 0c9001d), their
# simulations outnumbered the cores and each took more CPU (slicer_mm in the slicer's run 13.7
# CPU-s a sample there, 10.5 one after the other in the CI run of deef2ef; docs/ci_cost.md), and
# CPU is what a 2-core machine waits for.
signoff: extract ## signoff run, whole, on each configuration in signoff/ (the slicer's GDS is built first)
	@set -e; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "=== signoff run $$c"; signoff run $$c; done

test: extract ## the tests: the unit tests beside signoff run on every configuration, the datasheet from that run, the pending list
	@rc=0; mkdir -p build; rm -f build/unit.log build/unit.rc; \
	( $(PY) -m pytest -q tests > build/unit.log 2>&1; echo $$? > build/unit.rc ) & \
	$(MAKE) --no-print-directory signoff || rc=$$?; wait; \
	echo "=== unit tests (run beside signoff; their log is build/unit.log)"; cat build/unit.log; \
	[ "$$(cat build/unit.rc 2>/dev/null)" = 0 ] || { echo "unit tests failed"; rc=1; }; \
	if [ $$rc = 0 ]; then echo "=== datasheet from this run"; $(MAKE) --no-print-directory datasheet || rc=$$?; fi; \
	$(MAKE) --no-print-directory pending; exit $$rc

bench: extract ## one block bench: make bench B=benches/slicer_tb.sp CORNER=typical [NETLIST=schematic]
	$(PY) -m gapcap.runbench $(B) --corner $(CORNER) $(if $(NETLIST),--netlist $(NETLIST))

.PHONY: clkrx-temp
clkrx-temp: setup ## clkrx over temperature: benches/clkrx_temp_tb.sp at tt, ss, ff and -40 / 105 C, one after the other, then the table of the delay's change (gapcap.clkrx_temp)
	@set -e; mkdir -p build/clkrx_temp; rm -f build/clkrx_temp/*.txt; \
	$(PY) -m gapcap.clkrx_temp points | while read -r name args; do \
	  echo "=== $$name: gapcap.runbench benches/clkrx_temp_tb.sp $$args"; \
	  $(PY) -m gapcap.runbench benches/clkrx_temp_tb.sp $$args > build/clkrx_temp/$$name.txt; \
	done; \
	$(PY) -m gapcap.clkrx_temp table build/clkrx_temp

slicer-compare: extract ## the slicer's figures on its extracted netlist and its schematic, three corners, into build/slicer_compare (JOBS=3)
	$(PY) -m gapcap.slicer_compare --corners typical slow fast --out build/slicer_compare --jobs $(JOBS)

channel: setup ## regenerate spice/channel.spice from its generator
	$(PY) -m gapcap.channel_gen

.PHONY: datasheet
RUN ?= build/signoff
datasheet: setup ## docs/datasheet.md from a whole signoff run's tables and run folders (RUN=build/signoff, where `make signoff` leaves them)
	$(PY) -m gapcap.datasheet --run $(RUN) --out docs/datasheet.md

clean: ## remove build outputs (runs, raw files, logs)
	rm -rf build

.PHONY: params-slow_cold clock-blocks clock-noise
params-slow_cold: extract ## regenerate tests/cases/model_params_slow_cold.json (make hot-cold's cold die) from the block benches at slow_cold
	$(PY) -m gapcap.blocks --corner slow_cold --out build/blocks/slow_cold --params tests/cases/model_params_slow_cold.json

clock-blocks: extract ## the clock path's block benches at CORNER: clkpi (every code, the in-flight walk), clkspine, clkbuf (delay, step walk), div4, the deserialisers' handover, the whole receive path (clkpath)
	@set -e; for b in clkpi_tb clkpi_step_tb clkspine_tb clkbuf_dly_tb clkbuf_step_tb div4_tb deser1to4_tb clkpath_tb; do \
	  echo "=== $$b at $(CORNER)"; $(PY) -m gapcap.runbench benches/$$b.sp --corner $(CORNER) --out build/clock/$$b/$(CORNER); done

clock-noise: extract ## the clock path under supply noise and a supply droop at CORNER (benches/clkpath_noise_tb.sp, benches/clkpath_droop_tb.sp; the noise is benches/supply_noise.inc, from gapcap/supply_noise.py)
	@set -e; for b in clkpath_noise_tb clkpath_droop_tb; do \
	  echo "=== $$b at $(CORNER)"; $(PY) -m gapcap.runbench benches/$$b.sp --corner $(CORNER) --out build/clock/$$b/$(CORNER); done
