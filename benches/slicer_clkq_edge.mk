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
# $(OUT)/slicer_clkq_edge_rule.txt. A corner whose run failed, or an edge it did not reach, stops the
# make with an error naming it.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PY ?= .venv/bin/python
OUT ?= build/glitch
CORNERS := typical slow fast slow_cold
EDGES := 30 50 70 90 110
DECK := benches/slicer_clkq_edge.sp
RULE := $(OUT)/slicer_clkq_edge_rule.txt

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
	awk -v corners="$(CORNERS)" -v edges="$(EDGES)" ' \
	  { n = split(FILENAME, p, "/"); c = p[n - 1]; sub(/^slicer_clkq_edge_/, "", c); v[c, $$1] = $$3; seen[c, $$1] = 1 } \
	  function get(c, k) { if (!((c, k) in seen)) { printf "no %s at %s\n", k, c > "/dev/stderr"; bad = 1; return 0 } return v[c, k] } \
	  END { nc = split(corners, C, " "); ne = split(edges, E, " "); \
	    print "# slicer clk->q (10 mV, the slower q edge) against the clock edge, benches/slicer_clkq_edge.sp, extracted slicer"; \
	    printf "# %-9s", "edge (ps)"; for (i = 1; i <= nc; i++) printf " | %-30s", C[i] " clk->q (edge) shift"; printf "\n"; \
	    for (j = 1; j <= ne; j++) { e = E[j]; printf "# %-9s", e; \
	      for (i = 1; i <= nc; i++) printf " | %8.1f (%5.1f) %+6.1f ps     ", get(C[i], "tclkq_" e "_ps"), get(C[i], "edge_" e "_rise_ps"), get(C[i], "tsamp_shift_" e "_ps"); \
	      printf "\n" } \
	    for (j = 1; j <= ne; j++) { e = E[j]; w = ""; m = -1; \
	      for (i = 1; i <= nc; i++) { x = get(C[i], "tclkq_" e "_ps"); \
	        printf "clkq_%s_%s_ps = %.2f\n", e, C[i], x; \
	        printf "edge_%s_%s_ps = %.2f\n", e, C[i], get(C[i], "edge_" e "_rise_ps"); \
	        printf "tsamp_shift_%s_%s_ps = %.2f\n", e, C[i], get(C[i], "tsamp_shift_" e "_ps"); \
	        if (get(C[i], "bis_ok_" e) != 1) { printf "the sampling bisection at %s, edge %s ps, did not bracket the flip\n", C[i], e > "/dev/stderr"; bad = 1 } \
	        if (x > m) { m = x; w = C[i] } } \
	      printf "# edge %s ps: the slowest clk->q is at %s\n", e, w; \
	      printf "glitch_min_phase_%s_ps = %.1f\n", e, m + 100 } \
	    exit bad }' $^ > $@.tmp
	mv $@.tmp $@
