# The capacitive pre-emphasis driver: predrv, capdrv, rxterm

Design note for the transmitter of one gapcap bit (and of the forwarded-clock pair) and its
receiver load. The technique is the one of "A 0.28pJ/b 2Gb/s/ch Transceiver in 90nm CMOS for 10mm
On-Chip Interconnects" (Fig. 22.9.1 for the capacitive source impedance, Fig. 22.9.2 for Cs, Gm
and RL): a series capacitor Cs from the predriver to the line injects a charge on every
transition, and a small transconductance Gm with the large receiver load RL holds the DC level.
With Cs/Gm = RL x Cwire the response is flat: the level after a long run of equal bits equals the
level right after the edge. All figures below are from the schematic (transistor-level ngspice
runs of the benches named), typical corner unless a corner is named. Each results table names
its run; the unit and code tables (and G x RL) are from a DC deck of the blocks run when the
driver was designed, which the project does not keep: they were not rerun since.

## Blocks and topology

```
 in, in_b ──► predrv ──out_p/out_n──► capdrv ──tx_p/tx_n──► pad ═ channel ═ pad ──► rxterm + slicers
 (CMOS)       2 inverters + 2 weak      per side: Cs array (4 binary segments)    per side: 7 unit
              cross-coupled pairs                + Gm (linear, 3 binary segments)  Thevenin pairs
```

- **predrv** (`spice/predrv.spice`): two matched two-inverter chains (in -> out_p, in_b -> out_n)
  with weak cross-coupled inverter pairs on the middle nodes and on the outputs, so that the pair
  crosses together.
- **capdrv** (`spice/capdrv.spice`), each side:
  - Cs: segment i (weight 2^i units) is NAND2(in_p, en_i) -> inverter -> bottom plate (metal3) ->
    MIM -> line. Enabled, the bottom plate follows the data; disabled, it is held at vss.
  - Gm: a rail-to-rail copy of the data (NOR2 of the complement and idle) drives chains of unit
    xhigh_po resistors (4, 2, 1 in series for weights 1, 2, 4), each joined to the line by a PMOS
    switch. The Gm is a linear conductance from a rail-level source, so its DC swing has the same
    form as the capacitive divider's; the switch sits at the line end so that no resistor end ever
    floats (docs/failures/capdrv-floating-resistor-chain.md).
  - idle = 1: all bottom plates at vss, Gm switches off, Gm driver at vss: no current, no charge.
- **rxterm** (`spice/rxterm.spice`), each side: 7 unit pairs R_up (from vdd) and R_dn (to vss),
  xhigh_po, each joined to the line by a PMOS switch (on with Vsg = v(line) ~ 1.1 V); Thevenin
  63.6 kOhm at 0.622 vdd per unit.

Why a resistor Gm rather than a weak transistor: the flat condition is a ratio of G x RL to
Cs/Cwire. With G and RL both xhigh_po their product holds within 1.5% over the corners (table
below); a transistor Gm would move by tens of % against a poly RL. What moves is the MIM (+18% /
-16%) against the channel's fixed capacitance; the cs code takes that back.

## Units and code tables (typical)

Codes are binary, LSB first; code value = sum of bit_k x 2^k.

| code | unit | segment weights | value of code k | typical | slow | fast |
|---|---|---|---|---|---|---|
| cs0..cs3 | MIM 2.7 x 2.7 um | 1, 2, 4, 8 | Cs = 16.2 fF x k per side | 16.2 fF | 19.2 fF | 13.6 fF |
| gm0..gm2 | 4 x xhigh_po 0.35 x 30.6 um in series + switch | 1, 2, 4 | G = 1.08 uS x g per side | 1.080 uS | 0.941 uS | 1.264 uS |
| rl0..rl2 | R_up 13.2 um + R_dn 22.0 um xhigh_po, PMOS switches | 1, 2, 4 (parallel) | RL = 63.6 kOhm / r per side | 15.9 kOhm at r = 4 | 18.4 kOhm | 13.4 kOhm |

G x RL (one gm unit x RL at r = 4): 0.0172 typical, 0.0173 slow (+0.7%), 0.0169 fast (-1.5%).
Measured with a DC deck of the blocks (G from the current into a line held at 1.1 V; RL and the
level from a 1 uA injection), corners as locked: slow = ss 1.71 V 105 C res/cap high, fast = ff
1.89 V -40 C res/cap low.

### Cwire per side (what the Cs divides against)

| part | long (8 mm) | short (2 mm) | source |
|---|---|---|---|
| channel C' at DC, 0.1946 pF/mm | 1557 fF | 389 fF | spice/channel.spice header |
| two pads (150 fF each at 1.1 V) | 300 fF | 300 fF | spice/pad.spice header |
| slicer input | 5 fF | 5 fF | lane contract |
| capdrv tx route, rxterm route (estimates) | 15 fF | 15 fF | blocks' cw_ loads |
| rxterm and Gm switch junctions, resistor poly (estimate) | 15 fF | 15 fF | |
| **sum without Cs** | **1892 fF** | **724 fF** | |
| disabled Cs, (15 - k) x 16.2 fF | 49 fF (k = 12) | 146 fF (k = 6) | held at vss |
| **Cwire at the route's code** | **1941 fF** | **870 fF** | |
| n side only: coupling to the neighbouring pair (quiet) | +152 fF | +38 fF | channel header (Cm) |

### cs code -> swing per side (vdd x Cs/(Cs + Cwire), disabled segments in Cwire)

| k | Cs fF | long: Cwire fF | long: swing mV | long: Cs/Cwire | short: Cwire fF | short: swing mV | short: Cs/Cwire |
|---|---|---|---|---|---|---|---|
| 4 | 64.8 | 2070 | 55 | 0.031 | 902 | 121 | 0.072 |
| 5 | 81.0 | 2054 | 68 | 0.039 | 886 | 151 | 0.091 |
| **6** | 97.2 | 2038 | 82 | 0.048 | **870** | **181** | **0.112** |
| 7 | 113.4 | 2022 | 96 | 0.056 | 854 | 211 | 0.133 |
| 8 | 129.6 | 2005 | 109 | 0.065 | 837 | 241 | 0.155 |
| 10 | 162.0 | 1973 | 137 | 0.082 | 805 | 302 | 0.201 |
| 11 | 178.2 | 1957 | 150 | 0.091 | 789 | 332 | 0.226 |
| **12** | 194.4 | **1941** | **164** | **0.100** | 773 | 362 | 0.252 |
| 13 | 210.6 | 1924 | 178 | 0.109 | 756 | 392 | 0.278 |
| 14 | 226.8 | 1908 | 191 | 0.119 | 740 | 422 | 0.306 |
| 15 | 243.0 | 1892 | 205 | 0.128 | 724 | 452 | 0.336 |

Each side moves by the swing, so the differential levels are about +-swing (the n side's swing
is ~6% lower on the long route, from its coupling capacitance).

### G x RL for the gm and rl codes (typical; the flat condition is G x RL = Cs/Cwire)

| rl \ gm | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| 2 (31.8 kOhm) | 0.034 | 0.069 | 0.103 | 0.137 | 0.172 | 0.206 | 0.240 |
| 3 (21.2 kOhm) | 0.023 | 0.046 | 0.069 | 0.092 | **0.115** | 0.137 | 0.160 |
| 4 (15.9 kOhm) | 0.017 | 0.034 | 0.052 | 0.069 | 0.086 | **0.103** | 0.120 |

### rl code -> static current and power of rxterm (both sides, typical)

| r | RL per side | current | power |
|---|---|---|---|
| 1 | 63.6 kOhm | 13 uA | 24 uW |
| 2 | 31.8 kOhm | 26 uA | 48 uW |
| 3 | 21.2 kOhm | 40 uA | 71 uW |
| 4 | 15.9 kOhm | 53 uA | 95 uW |
| 7 | 9.1 kOhm | 92 uA | 166 uW |

## The route code sets

**Long route (8 mm): cs = 12, gm = 6, rl = 4.**
- Swing: Cs = 194 fF on Cwire = 1941 fF gives 1.8 x 194/2135 = 164 mV per side (154 mV on the n
  side with its 152 fF of coupling), a differential level of about +-159 mV: after 32 equal bits
  the level must stay >= 100 mV with margin, the eye >= 200 mV.
- Three codes (+25%) stay above cs = 12 for the fast corner, where the MIM is 16% lower.
- Flat: Cs/Cwire = 0.100 (p), 0.093 (n); the nearest G x RL is gm = 6 at rl = 4, 0.103 (+3% on
  p). rl = 3 would need gm 4.4 (4: -9%, 5: +14%).
- RL = 15.9 kOhm: tau = RL x Cwire = 31 ns = 62 UI, and a static 95 uW in rxterm (the paper's
  choice is the same order: 16 kOhm with 5 uS).

**Short route (2 mm): cs = 6, gm = 5, rl = 3.**
- Swing: Cs = 97 fF on 870 fF (of which 146 fF are the nine disabled units) gives 181 mV per
  side: the pad eye >= 150 mV differential with margin. cs = 5 (151 mV) would also do and save
  ~40 fJ per transition; 6 keeps margin for the slow and fast corners.
- Flat: Cs/Cwire = 0.112; gm = 5 at rl = 3 gives 0.115 (+2.5%), the closest pair of the 3-bit
  codes (rl = 2 with gm = 3: 0.103, -8%; rl = 4 with gm = 6: -8%, gm = 7: +7%).
- RL = 21.2 kOhm: tau = 21.2k x 0.87 pF = 18 ns = 37 UI, 71 uW static.

The same codes drive the forwarded-clock pair (a 1 GHz clock has no long runs; the Gm only sets
its DC level).

The forwarded clock is launched in quadrature: its predriver takes the bench's ck_q (ck1g delayed
250 ps, 0.5 UI, spice/clk_tx.spice), so its edges leave the transmitter half a UI after the data's.
That does not make it land mid-eye at the slicers: the receive clock path (rxterm, clkrx, clkbuf)
adds a delay that the data path does not have. Before clkbuf had a delay code, the first lane's
sampling instant lay 0.80 / 0.92 / 0.69 UI after the data crossing at typical / slow / fast (read on
the first lane's own waveforms: lane bench, schematic, trained codes, the clock's crossing at each
slicer's clk pin plus the slicer's sampling offset from its block bench, against the slicer-input
data crossings). clkbuf's delay code (dly0..dly3) now compensates the path's delay, and the training
centres it.

## Results

### Flat response with the route as a lumped capacitor (benches/capdrv_tb.sp)

Each side loaded by the route's capacitance as one capacitor (1.86 pF long, 0.69 pF short) and
rxterm, so the line's ringing does not hide the driver. dc = |vdiff| with static data (the Gm/RL
level), hf = half the differential step over one edge from a long run (the edge's level), lvl32
= vdiff 32 UI after the edge (the first bit after a long run starts at 2 hf - dc and moves
towards dc with tau = RL x Cwire).

| corner | route | dc mV | hf mV | first bit mV | after 32 bits mV | after 199 bits mV | flat (dc/hf) |
|---|---|---|---|---|---|---|---|
| typical | long | 163.3 | 161.5 | 159.6 | 161.1 | 163.2 | 101% |
| typical | short | 178.6 | 176.0 | 173.3 | 175.9 | 178.6 | 102% |
| slow | long | 158.3 | 175.0 | 191.8 | 184.7 | 161.0 | 90% |
| slow | short | 174.0 | 187.6 | 201.2 | 188.9 | 174.3 | 93% |
| fast | long | 164.1 | 144.2 | 124.3 | 144.2 | 163.6 | 114% |
| fast | short | 178.1 | 160.9 | 143.7 | 167.8 | 178.0 | 111% |

Run: `python -m gapcap.runbench benches/capdrv_tb.sp --corner C` at typical, slow and fast,
schematic, in this work tree: every figure of the table and of the idle paragraph below as
printed, to the digits shown.

At typical the response is flat within 2%. At slow the MIM is 18% up while G x RL stays, so the
edge's level is 10% above the DC level (a mild pre-emphasis peak that decays over ~30 ns); at fast
the reverse (the level grows by ~14% after the edge). One cs step (8% at cs = 12) takes back most
of either; the code search in the logic can find it.

Idle (every code bit on, idle = 1, data toggling at 2 Gb/s): each line side moves by less than
0.2 mV (0.17 mV typical, 0.17 slow, 0.14 fast; differential peak-to-peak 0.52 / 0.58 / 0.43 mV),
the lines rest at rxterm's level (1119 mV typical, 1063 slow, 1176 fast).

### Driver and channel, PRBS with 32-bit runs (benches/driver_line_tb.sp)

predrv + capdrv + pads + spice/channel.spice (8 and 2 mm, quiet neighbour held at the DC level
at both ends) + pads + rxterm + a 5 fF slicer input, 168 bits at 2 Gb/s through a 100-ohm
source with 30 ps edges. Differential at the rxterm node.

| corner | route | after 32 equal bits (cid) mV | first bit of the run mV | peak after the edge mV | eye height mV | min |vdiff| at centre mV | eye width ps | delay ps | CM mV |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | long | 157.2 | 167.6 | 211.7 | 309.0 | 152.0 | >= 495 | 250 | 1100 |
| typical | short | 175.0 | 173.7 | 178.0 | 339.2 | 168.1 | >= 495 | 219 | 1099 |
| slow | long | 161.7 | 165.1 | 184.1 | 330.0 | 158.8 | >= 495 | 316 | 1044 |
| slow | short | 176.4 | 182.2 | 189.5 | 354.4 | 174.3 | >= 495 | 297 | 1041 |
| fast | long | 147.7 | 161.3 | 279.3 | 254.9 | 120.4 | >= 495 | 205 | 1159 |
| fast | short | 170.9 | 159.1 | 171.5 | 294.4 | 144.3 | >= 495 | 163 | 1158 |

Run: `python -m gapcap.runbench benches/driver_line_tb.sp --corner C` at typical, slow and fast,
schematic, with the driver blocks, pads and channel as they are now (typical gave the earlier
table's figures to the last digit; slow and fast moved by up to 6 mV: the rows above are these
runs).

- The level after 32 equal bits is 148-176 mV at every corner (the specification's limit is
  50 mV at slow and fast); the eye is 255-354 mV high.
- The long route's "peak" is ringing, not pre-emphasis: the 8 mm route is an LC line (48.7 ohm)
  between a capacitive source and a 16-kOhm load, and rings at ~3 GHz for about one UI after
  each edge (largest at fast, where the edges are fastest). At this bench's best phase (250 to
  310 ps after the receiver's crossing, about mid-bit) it has decayed: the first-bit sample is
  2-9% above the 32-bit level on the long route. Where the slicers sample in the lane is not
  this bench's best phase but the forwarded clock's instant, which clkbuf's trained delay code
  sets (see the route code sets above).
- Eye width is printed as the phases (5 ps steps, up to 495 ps after the crossing) at which every
  bit is on its side of zero: the eye is open for all but < 10 ps of the UI (no jitter sources in
  this bench).

### Energy (predrv + capdrv, one bit)

| corner | route | per bit, PRBS (36 bits, transition density 0.58) | per transition | rxterm static |
|---|---|---|---|---|
| typical | long | 696 fJ | 1.19 pJ | 97 uW |
| typical | short | 436 fJ | 0.75 pJ | 73 uW |
| slow | long | 689 fJ | 1.18 pJ | 77 uW |
| slow | short | 426 fJ | 0.73 pJ | 57 uW |
| fast | long | 699 fJ | 1.20 pJ | 125 uW |
| fast | short | 445 fJ | 0.76 pJ | 94 uW |

Run: the same driver_line_tb runs as the table above (energy_fj, etrans_fj, prx_uw; each row
as printed, to the digits shown). At random data (transition density 0.5): 0.60 pJ/bit long,
0.37 pJ/bit short (typical).
Breakdown per transition at typical on the long codes (the capdrv_tb run above): Cs charge
C_ser x vdd^2 = (194 x 1860/2054 fF) x 3.24 V^2 = 0.57 pJ; capdrv's segment gates and Gm ~0.33 pJ
(capdrv total 0.90 pJ); predrv 0.29 pJ. The Gm's DC current is 4.0 uA for the pair (7 uW) on the
long codes, 3.3 uA on the short. rxterm's static power is 48 fJ/bit (long) at 2 Gb/s.

### predrv (benches/driver_predrv_tb.sp, loaded by capdrv on the long codes)

| corner | in -> out_p delay | out_p/out_n skew | skew with in_b 20 ps late | input capacitance |
|---|---|---|---|---|
| typical | 87.3 ps rise / 87.8 ps fall | 0.5 ps | 7.9 ps | 8.8 fF |
| slow | 109.7 / 109.8 ps | 0.1 ps | 8.0 ps | 8.8 fF |
| fast | 70.3 / 70.2 ps | 0.1 ps | 7.3 ps | 8.8 fF |

Run: `python -m gapcap.runbench benches/driver_predrv_tb.sp --corner C` at typical, slow and
fast, schematic, in this work tree (the figures as printed, to the digits shown).

### rxterm

DC level 1.119 V with the driver idle (0.622 vdd: 1.063 V slow, 1.176 V fast); 1.100 V with the
Gm on (typical). Static current 53 uA (r = 4) / 40 uA (r = 3) for the pair at typical. (Runs:
the levels are the capdrv_tb runs above; the currents are the DC deck's, and the driver_line_tb
runs' rxterm power, 97.0 / 72.8 uW at typical, gives 53.9 / 40.4 uA at 1.8 V.)

## What was run, what was not

- Run: the three benches above at typical, slow and fast (the runs named under each table), and
  a DC deck of the blocks for the unit values (at design time; not kept). Not run: mismatch, the
  lane deck, an active aggressor on the neighbouring pair (the neighbour is quiet in
  benches/driver_line_tb.sp).
- The lane's cid figure (the `cid` deck) is not this bench; this bench prints the same quantity
  on both routes (cid_mv_long, cid_mv_short) with the pattern described in its header.
- Known limits: disabled Cs units load the line (-15% swing on the short route); the long route
  rings for about one UI after each edge; the flatness moves +-10-14% over the corners with the
  MIM unless the cs code follows.
