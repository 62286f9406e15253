# gapcap_ctrl -- timing constraints of the lane's logic (sky130hd, the stock OpenROAD flow).
#
# Read twice by the flow: at synthesis (ideal clocks) and again after the clock tree
# (flow/post_cts.tcl sets ::clock_tree_built 1 first), when the clocks are propagated and every
# port budget counts from its clock's mean arrival at the registers (signoff's sdc.tcl,
# at_mean_arrival: the analog blocks at the ports are clocked in step with that mean).
# The design note "The lane's logic: registers, sequencer, crossings and its benches", section
# Clock-domain crossings, lists the crossings constrained below.

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# ---- clocks -------------------------------------------------------------------------------------
# clk125 (words, registers, sequencer) and clk250 (tx_d_o to ser8to4) come from one source with
# their rising edges together: two clocks on their ports with aligned waveforms, related by
# default, so ser16to8's clk125 -> clk250 paths are ordinary synchronous paths (launched at a
# clk125 edge, captured at the clk250 edge 4 ns later; hold at the coincident edges).
set p125 8.0
set p250 4.0
create_clock -name clk125 -period $p125 -waveform [list 0 [expr {$p125 / 2}]] [get_ports clk125_i]
create_clock -name clk250 -period $p250 -waveform [list 0 [expr {$p250 / 2}]] [get_ports clk250_i]
# clk250rx is div4's received word clock: the same frequency, but its phase follows the
# forwarded clock and the delay codes, so it is asynchronous to clk125 and clk250 (the
# crossings below).
create_clock -name clk250rx -period $p250 -waveform [list 0 [expr {$p250 / 2}]] [get_ports clk250rx_i]

# Setup uncertainty: 0.2 ns of source jitter and margin on each clock; clk250rx adds the most
# by which one of its periods can shorten when a clock code moves. The codes move one code step
# at a time, at least 32 ns (eight clk250rx periods) apart (rtl/codestep.sv), so one period sees
# at most one step: the transmit die's phase interpolator at most 0.04 UI (20 ps) a step and
# clkbuf's thermometer fine code at most 0.02 UI (10 ps) a step (their targets in the
# forwarded-clock architecture; not measured here yet): 0.06 ns, the figure of the clock blocks
# before them, covers the larger.
# Hold: 0.05 ns.
set clk250rx_step 0.06
set_clock_uncertainty -setup 0.2 [get_clocks {clk125 clk250}]
set_clock_uncertainty -setup [expr {0.2 + $clk250rx_step}] [get_clocks clk250rx]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {$tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- on-chip variation: 5 % early and late, on cells and nets -----------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ---- ports by role: a new port joins one list -----------------------------------------------------
# Static strap inputs, tied at integration and never changed while the clocks run (e.g.
# route_long_i): a false path from each (below).
set static_inputs {route_long_i}
# The register port, synchronous to clk125 (a host on this die's clk125).
set reg_inputs {reg_we_i reg_addr_i[*] reg_wdata_i[*]}
# The two deser1to4 words, launched by div4's ck250 (the clock that arrives as clk250rx_i).
set rx_inputs {rx_qe_i[*] rx_qo_i[*]}
# Transmit data to ser8to4 (clk250).
set tx_outputs {tx_d_o[*]}
# Codes to the analog blocks (rl, trims, clkbuf's fine code lines on this die; cs, gm, idle and
# the shared phase code cpi_o to the far die's sideband) and the status outputs: registered on
# clk125, static while a trial runs (the sequencer waits trial_settle, tx_settle or CPI_SETTLE
# cycles after every change; the clock codes move one step at a time, at least 4 cycles apart).
# clkbuf takes its lines without retiming: a step of the fine code switches one line, and the
# setup uncertainty of clk250rx above covers the one period that a step shortens; the transmit
# die's code register synchronises cpi_o (rtl/clkpi_code.sv).
set code_outputs {cs_o[*] gm_o[*] idle_o rl_o[*] trim_e_o[*] trim_o_o[*] dt_o[*] cpi_o[*]}
set status_outputs {done_o fail_o step_o[*] score_o[*] score_n_o[*]}
# The register port's read data (a register on clk125: one cycle of read latency), sampled by
# the host at clk125.
set reg_outputs {reg_rdata_o[*]}

# ---- drivers and loads ----------------------------------------------------------------------------
# Clocks: the clock sources' output stage, a 4x clock buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk125_i clk250_i clk250rx_i}]
# deser1to4's output inverter is 0.84 / 1.68 um, between inv_1 and inv_2: inv_1, the weaker.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports $rx_inputs]
# Logic-driven inputs (the host's register port, the reset, straps): a 2x buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports [concat $reg_inputs rst_ni $static_inputs]]
# ser8to4's d pins: one C2MOS latch's data pair (1.6 fF) and about 150 um of route at
# 0.13 fF/um: 0.02 pF. Codes: the select gates of a segmented block (rxterm's, the trim DAC's,
# clkbuf's) and a longer route across the receiver: 0.03 pF. Status and read data to a host on
# this die: 0.01 pF.
set_load 0.02 [get_ports $tx_outputs]
set_load 0.03 [get_ports $code_outputs]
set_load 0.01 [get_ports [concat $status_outputs $reg_outputs]]

# ---- port budgets, from each clock's mean arrival at the registers (after the tree) -------------
if {[catch {source /opt/signoff/sdc.tcl} msg]} {
  error "constraint.sdc: signoff's sdc.tcl (at_mean_arrival) could not be read: $msg"
}
set at125 [at_mean_arrival clk125]
set at250 [at_mean_arrival clk250]
set at250rx [at_mean_arrival clk250rx]

# rx words: deser1to4 changes its word 1.44 to 1.96 ns after its ck250 rising edge at the three
# corners (its header, Word timing), stable for 3.5 ns around every edge; 0.25 ns either way
# for route and the skew between div4's ck250 and this tree's mean.
set_input_delay {*}$at250rx -max 2.2 [get_ports $rx_inputs]
set_input_delay {*}$at250rx -min 1.2 [get_ports $rx_inputs]
# Register port: a host beside the logic on this die, its registers on this clk125 tree: 20 % of
# the period outside, both ways (clock-to-q and about 200 um of route at slow take under 1 ns);
# the read data leaves the read register, so no path runs from the port's inputs to its outputs.
set_input_delay {*}$at125 -max [expr {0.2 * $p125}] [get_ports $reg_inputs]
set_input_delay {*}$at125 -min 0.2 [get_ports $reg_inputs]
set_output_delay {*}$at125 -max [expr {0.2 * $p125}] [get_ports $reg_outputs]
set_output_delay {*}$at125 -min 0.0 [get_ports $reg_outputs]
# Static straps: tied at integration and never changed while the clocks run, so no timing path
# starts at them (route_long_i selects the register presets through a multiplexer that the
# codes' outputs and registers read; its value is settled long before reset is released). The
# exception names the strap ports alone.
if {[llength $static_inputs]} {
  set_input_delay {*}$at125 0.0 [get_ports $static_inputs]
  set_false_path -from [get_ports $static_inputs]
}
# tx data: ser8to4 samples d0..d7 at ck250's rising edge, 4 ns after the logic's launch; its
# C2MOS master needs about 0.1 ns before and after the edge. 1.0 ns (25 %) outside for route
# and ck250's skew to this tree; hold: the data must stay 0.1 ns past the edge.
set_output_delay {*}$at250 -max 1.0 [get_ports $tx_outputs]
set_output_delay {*}$at250 -min -0.1 [get_ports $tx_outputs]
# Codes and status: half a clk125 period outside (no clocked receiver; the budget keeps every
# bit of a code within one cycle of the others).
set_output_delay {*}$at125 -max [expr {0.5 * $p125}] [get_ports [concat $code_outputs $status_outputs]]
set_output_delay {*}$at125 -min 0.0 [get_ports [concat $code_outputs $status_outputs]]

# ---- the reset ----------------------------------------------------------------------------------
# rst_ni is asynchronous: it reaches only the three rst_sync's clears (asynchronous assert;
# the release is synchronised in each domain). Bounded to one clk250 period so that all three
# domains see it within a cycle of each other; no hold check (no clock launches it).
set_max_delay $p250 -from [get_ports rst_ni]
set_false_path -hold -from [get_ports rst_ni]

# ---- crossings between clk250rx and clk125 --------------------------------------------------------
# No set_clock_groups: it would remove the bounds below. Each crossing path is bounded by one
# clk250 period of data path alone (the skew between the bits of a Gray pointer or of the slip
# code stays under a period of the receiving clock) and has no hold check (the two clocks have
# no fixed phase). The crossing registers are each synchroniser's first flop and the FIFO's
# read register; a path between the domains that is not listed is timed as synchronous.
# The crossing registers by name, as synthesis names them (a register that drives a module's
# output port takes the port's name: cdc_fifo's rdata_q becomes rdata_o); none found is an error.
proc crossing_pins {patterns} {
  set pins {}
  foreach pattern $patterns {
    set pins [concat $pins [get_pins -quiet $pattern]]
  }
  if {![llength $pins]} {
    error "constraint.sdc: no crossing register matches $patterns"
  }
  return $pins
}
# clk125 -> clk250rx: slip (quasi-static, sync2 in des8to16).
set x_slip [crossing_pins {u_bit.u_des.u_sync_slip.sync1_q*/D}]
# clk125 -> clk250rx: the FIFO's read pointer (Gray, sync2 on the write side).
set x_rptr [crossing_pins {u_bit.u_des.u_fifo.u_sync_rptr.sync1_q*/D}]
# clk250rx -> clk125: the FIFO's write pointer (Gray, sync2 on the read side).
set x_wptr [crossing_pins {u_bit.u_des.u_fifo.u_sync_wptr.sync1_q*/D}]
# clk250rx -> clk125: the FIFO's entries into its read register, read only after the write
# pointer covering the entry has passed its synchroniser (at least two clk125 periods after the
# write). Only the paths from clk250rx: the read register's own clk125 paths stay synchronous.
set x_rdata [crossing_pins {u_bit.u_des.u_fifo.rdata_q*/D u_bit.u_des.u_fifo.rdata_o*/D}]
# clk250rx -> clk125: the sticky overflow flag (one bit, sync2 in gapcap_ctrl).
set x_ovf [crossing_pins {u_bit.u_sync_ovf.sync1_q*/D}]

foreach {from to} [list clk125 $x_slip clk125 $x_rptr clk250rx $x_wptr clk250rx $x_rdata clk250rx $x_ovf] {
  # the crossing's bound (data path alone) and no hold check, as stated above
  set_max_delay -ignore_clock_latency $p250 -from [get_clocks $from] -to $to
  set_false_path -hold -from [get_clocks $from] -to $to
}
