# The slicer's clk->q against the clock's edge at the four locked corners, and the glitch rule from it.
#
#   make -f benches/slicer_clkq_edge.mk [OUT=build/glitch]      (after `make extract`)
#
# Runs benches/slicer_clkq_edge.sp (its header says what it measures) at typical, slow, fast and
# slow_cold one after the other (one ngspice run at a time), each in $(OUT)/slicer_clkq_edge_<corner>/,
# then prints, for every clock edge e (20..80 % at the slicer's clk pin, ps), each corner's clk->q, the
# edge reached and the sampling instant's shift against the 30 ps edge, and the glitch rule:
#   glitch_min_phase_<e>_ps = the slowest corner's clk->q at that edge + 100 ps
# (the shortest ck or ck_b phase a clock-code change may leave). The same lines are written to
# $(OUT)/slicer_clkq_edge_rule.txt (gapcap.blocks.slicer.glitch_rule_text). A corner whose run failed,
# an edge it did not reach or a bisection that did not bracket its flip stops the make with an error
# naming it. EDGES must be the deck's own list (its control section's `edges`).
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PY ?= .venv/bin/python
OUT ?= build/glitch
CORNERS := typical slow fast slow_cold
EDGES := 30 50 70 90 110
DECK := benches/slicer_clkq_edge.sp
RULE := $(OUT)/slicer_clkq_edge_rule.txt
comma := ,
space := $(subst ,, )

.PHONY: all
all: $(RULE)
	@cat $(RULE)

$(OUT)/slicer_clkq_edge_%/figures.txt: $(DECK) build/extracted/slicer.spice
	mkdir -p $(@D)
	$(PY) -m gapcap.runbench $(DECK) --corner $* --out $(@D) \
	  | grep -E '^(cal_iters|cload|edge|tpin|tqr|tqf|tclkq|tsamp|tstep_pin_delay|bis_ok|glitch_phase|edge_fail)_' > $@.tmp
	@if grep -q '^edge_fail_' $@.tmp; then echo "slicer_clkq_edge at $*: $$(grep '^edge_fail_' $@.tmp)" >&2; exit 1; fi
	mv $@.tmp $@

$(RULE): $(foreach c,$(CORNERS),$(OUT)/slicer_clkq_edge_$(c)/figures.txt)
	$(PY) -c 'import sys; from gapcap.blocks.slicer import glitch_rule_main; sys.exit(glitch_rule_main(sys.argv[1:]))' \
	  --edges $(subst $(space),$(comma),$(EDGES)) $^ > $@.tmp
	mv $@.tmp $@
