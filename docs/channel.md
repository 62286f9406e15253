# channel and pad: the interposer route and the microbump pad (bench models)

The route between the two dies and the pad at each of its ends are bench models, not IP: the
channel holds ideal R, L, C and K elements, the pad holds two gate-tied-off kit MOSFETs as ESD clamps plus a plain
capacitor and resistor. Every number below comes from a run named beside it (ngspice 45,
`python -m gapcap.runbench <deck> --corner typical` from the project's root).

## Files

| file | what |
|---|---|
| spice/channel.spice | `.subckt channel a_p a_n b_p b_n agg_a_p agg_a_n agg_b_p agg_b_n gnd params: len_mm=8`, generated |
| gapcap/channel_gen.py | the generator: fit, netlist, the ladder's own cascade, bench runner, plot |
| gapcap/sparams.py | multiconductor ABCD cascades, terminated transfers, mixed-mode SDD21, pulse synthesis |
| spice/pad.spice | `.subckt pad pin core vdd vss`: microbump pad and ESD, 150 fF |
| benches/channel_ac.sp | SDD21, FEXT, NEXT of the bare route, 2 mm and 8 mm, .ac 0.1-10 GHz |
| benches/channel_pulse.sp | single-UI (500 ps) pulse response, and a uniform .ac grid for its Fourier check |
| benches/channel_pad_cap.sp | the pad's capacitance and its split |
| tests/test_channel.py | loss targets, Fourier check, section doubling, pad capacitance, helper known answers |

Regenerate the netlist with `python -m gapcap.channel_gen` (`--sections 32 --out FILE` for another
section count, `--fit` to print the fit) and the plot with
`python -m gapcap.channel_gen --plot docs/channel_loss.png`.

## Channel

Each of the four conductors (victim a_p->b_p, a_n->b_n; aggressor agg_a_p->agg_b_p,
agg_a_n->agg_b_n) is the same RLGC ladder to the ground return `gnd`:

    Z'(f) = R_dc + sum_i (R_i || j w L_i) + j w L_ext        skin: R rises as sqrt(f)
    Y'(f) = j w C_inf + sum_j j w C_j / (1 + j w R_j C_j)      dielectric: G rises as f

with a fixed resistance R_end at each end of each conductor (the via stack and landing from the
microbump down to the routing layer).

| quantity | value (per mm, per conductor) | note |
|---|---|---|
| R_dc | 4.4 ohm/mm | e.g. 2.5 um x 2 um copper at 2.2e-8 ohm m, with the return |
| skin | R(f) = sqrt(R_dc^2 + R_s^2 f/1GHz), R_s = 1.32 ohm/mm (fitted) | 4.60 ohm/mm at 1 GHz, 6.07 ohm/mm at 10 GHz |
| skin branches | 0.159 ohm or 0.0507 nH (0.5 GHz), 0.563 ohm or 0.0299 nH (3 GHz), 3.24 ohm or 0.0344 nH (15 GHz), each R parallel L | NNLS fit, 0.3% max error over 0.1-10 GHz |
| L' | 0.45 nH/mm at 1 GHz | external 0.379 nH/mm + internal 0.071 nH/mm (0.115 nH/mm internal at DC) |
| C' | 0.19 pF/mm at 1 GHz (0.195 pF/mm at DC) | 0.185 pF/mm plain C + dielectric branches |
| tan(delta) | 0.01 | G = w C' tan(delta) = 0.0125 mS/mm at 1 GHz |
| dielectric branches | 3.26 fF + 489 kOhm (0.1 GHz), 2.69 fF + 59.1 kOhm (1 GHz), 3.26 fF + 4.89 kOhm (10 GHz), each R series C | NNLS fit, 4.7% max error on G over 0.1-10 GHz |
| sqrt(L'C'), sqrt(L'/C') | 9.25 ps/mm, 48.7 ohm | |
| R_end | 1.45 ohm at each end of each conductor (fitted) | no skin, no via inductance |
| coupling | Cm/C = 0.10 (Cm = 0.019 pF/mm), Lm/L = 0.10 at 1 GHz (K = 0.119 on the external inductors) | agg_p runs beside a_n; cross-section a_p a_n, agg_p agg_n |
| sections | N = 16 pi-sections of len_mm/16 | 4.6 ps a section at 8 mm, 1.2 ps at 2 mm, against 30 ps edges |

Cwire per side, line C' only (1 GHz): 0.38 pF at 2 mm, 1.52 pF at 8 mm (0.39 and 1.56 pF at DC);
a_n also carries Cm to the aggressor, 0.038 pF at 2 mm and 0.152 pF at 8 mm. With the 150 fF pad at
each end the driver sees 0.68 pF and 1.82 pF per side before the receiver's input.

The pair's own sides are not coupled to each other, so the 100-ohm differential reference is
50 ohm per side; the benches terminate every port in 50 ohm and drive +-Vd/2, which is the
mixed-mode SDD21 in any case: SDD21 = (V(b_p) - V(b_n)) / (Vd/2).

### Why an end resistance

The loss at 1 GHz in a 100-ohm reference is dominated by the series R against the reference. A
uniform line fitted to 1.0 dB at 2 mm (6.05 ohm/mm at 1 GHz, no end R) gives 3.54 dB at 8 mm with
L' = 0.45 nH/mm and C' = 0.19 pF/mm (3.46-3.76 dB for L', C' from 0.6/0.15 to 0.3/0.25): no
uniform line meets both targets (cascade in gapcap.channel_gen; docs/failures/channel-uniform-line-loss.md).
A fixed R at each end plus the per-mm R does: R_s and R_end are solved together (scipy fsolve on
the cascade) and rounded to 3 digits.

### Figures (benches/channel_ac.sp, ngspice .ac, typical)

| figure | 2 mm | 8 mm |
|---|---|---|
| SDD21 at 1 GHz | -0.999 dB | -3.000 dB |
| SDD21 at 5 GHz | -1.174 dB | -4.259 dB |
| FEXT at 1 GHz (differential aggressor into the differential victim) | -62.8 dB | -45.1 dB |
| NEXT at 1 GHz | -45.6 dB | -35.5 dB |
| ideal-wire check in the same terminations | 0.000 dB | |

The ladder holds no kit device, so slow and fast give the same figures (checked: the .ac bench at
slow prints the same SDD21). The Python cascade of the same ladder (gapcap.channel_gen.sdd21, xtalk)
agrees with ngspice within 0.001 dB and 0.01 dB (tests/test_channel.py).

![SDD21, FEXT and NEXT](channel_loss.png)

### Pulse response (benches/channel_pulse.sp, ngspice .tran, typical)

A 500 ps differential pulse (30 ps edges, 0-100%) behind 50 ohm a side, per incident volt:

| figure | 2 mm | 8 mm |
|---|---|---|
| peak | 0.8946 | 0.7221 |
| main cursor (centre of the received pulse) | 0.8938 | 0.7198 |
| first post-cursor (one UI later) | 0.0012 | 0.0034 |
| delay (50% to 50%) | 18.3 ps | 73.5 ps |
| width (50% to 50%) | 500.0 ps | 500.0 ps |

In the 50-ohm reference the route is nearly a resistive divider (DC SDD21 at 8 mm is about
-2.8 dB), so its pulse has almost no tail. In the lane the receiver's load RL is large, and the
route acts on the driver as a distributed RC (38 ohm and 1.52 pF per side at 8 mm) plus the pads.

### Checks (tests/test_channel.py)

- loss at 1 GHz from the .ac bench: 0.999 and 3.000 dB, each within 0.1 dB of 1.0 and 3.0 dB;
- the transient pulse against the Fourier sum of the same deck's .ac transfer (0-100 GHz, 25 MHz
  grid): peak within 0.3% (2 mm) and 0.001% (8 mm), RMS difference over 3 ns 0.07% and 0.03% of the peak;
- N = 32 against N = 16: loss moves 0.0003 dB (8 mm), pulse peak 0.006%;
- the committed netlist equals the generator's output and holds only R, L, C, K elements.

## Pad (benches/channel_pad_cap.sp, ngspice .ac at 1 GHz, pin at 1.1 V DC, core open)

| part | typical | slow (ss, 1.71 V, 105 C) | fast (ff, 1.89 V, -40 C) |
|---|---|---|---|
| ESD clamps: gate-tied-off NMOS to vss and PMOS to vdd (sky130_fd_pr__nfet_01v8 / pfet_01v8, 4 x 10 um each) | 46.5 fF | - | - |
| bump, landing and pad, plain C to vss | 103.5 fF | 103.5 fF | 103.5 fF |
| total at the pin | 150.0 fF | 154.3 fF | 145.5 fF |

At typical the total is 150.0 fF at 0.95 V and 150.2 fF at 1.25 V. Series R pin -> core: 1.5 ohm
(1.5 ohm x 150 fF = 0.2 ps). Each clamp has 40 um of drain junction edge, a first cut for a
die-to-die bump's reduced ESD target; the kit's compact models say nothing of ESD current, and no
ESD design is claimed. The clamps were first the kit's two diodes (sky130_fd_pr__diode_pw2nd_05v5
to vss, sky130_fd_pr__diode_pd2nw_05v5 to vdd): with 32 pads the lane's transient stalled, and
then its operating point landed at -0.9 V on the line (docs/failures/pad-diode-models-in-lane.md),
so both became gate-tied-off MOSFETs, whose drain junctions are the same diodes in the MOSFET model.

## Known limits

- Cm has no dielectric loss; the pair's sides are uncoupled; only adjacent conductors couple.
- R_end has no skin effect and no via inductance; the pad has no bump inductance and no supply clamp.
- The dielectric branches fit G within 4.7%; the dielectric's share of the loss at 1 GHz is 0.03 dB at 8 mm (0.006 dB at 2 mm; cascade with tan(delta) set to 0).
- A lumped ladder: valid far below its Bragg frequency (69 GHz at 8 mm, 275 GHz at 2 mm).
- The bump capacitance does not move with the corner; the pad's total moves -7%/+7% at fast/slow.
