"""slicer layout -- the StrongARM slicer with its output latch and capacitive trim DAC (gdstk)

    python layout/slicer.py build/gds/slicer.gds        (make layout; make extract, make plot-layout)

One flat cell "slicer" whose devices, nets and ports are those of spice/slicer.spice (with
spice/trimdac.spice): sky130A layers as Magic and netgen read them (nfet_01v8 and pfet_01v8 from
diffusion, poly and the n+/p+ implants, the trim units as nfet_01v8 gates on x_p / x_n, p+ taps
to the substrate and n+ taps in the wells); ports labelled on metal in the top cell.

Floorplan (y up; x = 0 is the axis of symmetry; 44.6 x 23.8 um):
  y 0 - 3.6     met2 buses of the trim DAC's decode: trim0_b .. trim4_b, the NORs' sign input.
  y 3.6 - 9.9   the decode, one slice a bit on each side (bit 4 next to the axis, bit 0 at the
                edge): NOR(trim<k>_b, sign) and the drive inverter sd<k>; the six shared
                inverters (trim<k> -> trim<k>_b, trim5 -> sign_b) on the axis; li1 rails with
                a met1 strap (ground) and a met3 strap (supply).
  y 10.2 - 12.3 the 31 unit capacitors of each side in two rows about one poly bar, next to the
                axis: row A below (bit 4's 16 units), row B above (bits 3, 2, 1, 0); the met1 x
                bus over the bar is only as long as the block. The drive lines of bits 3..0 run
                in met2 over the p diffusions and rise to their groups; a lower bit lies further
                out and higher, so no rise crosses another bit's line.
  y 12.6 - 16.9 the StrongARM's bottom: the tail (10 fingers of 1 um) in one strip on the axis,
                min_p and min_n beside it (2 fingers of 3 um each, their own diffusions: the
                kit's mismatch grows for narrow fingers), the in_p, clk and in_n poly bars under
                them; met1 straps join the tail's columns, and x_p, x_n, vss.
  y 17.2 - 22.6 the latch over them, from the axis outward on each side: the cross-coupled
                inverter (xn, xp; its o output next to the axis), the precharge pair (x, o;
                its gates on a poly bar with a met2 drop to the clock's strip), the decision
                inverter (dec_p = not o_n on the x_n side: its input is the o the side already
                takes from the other, so only o and q cross), the q driver, the keeper.
  y 23.0 - 23.8 a short met2 channel for q and q_b, crossed at the axis.

Matching:
  - Mirror symmetry. The x_n side is drawn once and placed again mirrored about x = 0 for the
    x_p side (then flattened), so the input devices, the cross-coupled pairs, the precharge
    devices, the integrating nodes' wiring and the trim units are mirror images by
    construction: x_p and x_n see the same wiring (extracted: 6.88 fF each, equal to 0.005 fF).
    The input pair is mirrored, not common-centroid: each device has 2 fingers of 3 um in its
    own diffusion on either side of the tail's strip, 5.2 um apart.
  - The two integrating nodes are routed alike: each side's x bus, its drop (met2) to the input
    device's outer x column and its met1 to the cross nfet's source are mirror images.
  - The trim DAC's units are placed alike on both sides (same rows, same groups, same bar),
    and an unselected unit's drive node sits at vdd on either side, so the mid code is balanced.
  - The clock: one poly bar under the tail's strip on the axis, strapped in li1 and met1, feeds
    its ten fingers; a met2 drop on each side (mirrored) feeds the precharge pair's gate bar;
    clk's wiring couples 0.24 fF to x_p and to x_n alike (extracted).
  - The one asymmetry: the crossings on the axis of o (in the latch's gap) and q (in the
    channel). Each side's own net reaches the other side's gate through met2 (the x_n side's)
    or met3 (the x_p side's), about 1.5 um each; it leaves o_n 0.14 fF above o_p (extracted:
    3.87 / 3.73 fF) and q 0.18 fF above q_b (3.96 / 3.78 fF).

Sizes are the schematic's: every transistor is drawn at its W and L (multi-finger where the
schematic's W is wide; m units as m gates), so netgen's LVS matches them after parallel merging.

Rules followed (sky130 periphery): licon 0.17 with 0.06 / 0.04 diffusion enclosure and 0.055 to
gate; poly contacts with npc; li1 0.17; mcon 0.17 with met1 0.03 / 0.06; via 0.15 with 0.055 /
0.085; via2 0.2; n+ / p+ implants one piece a band; wells 0.18 beyond p diffusion and n taps;
p+ taps near every n diffusion and each capacitor row (Magic's latch-up distance).
"""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

# ---- sky130 layers (GDS layer, datatype) ----
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5)}

# ---- rules used (sky130 periphery rules, um) ----
GRID = 0.005
L = 0.15            # gate length
CT = 0.17           # licon and mcon size
SD_END = 0.29       # diffusion from an end contact's far edge: 0.06 enclosure + 0.17 + 0.055 to gate
SD_MID = 0.28       # contact column between two gates: 0.055 + 0.17 + 0.055
SD_NOCT = 0.21      # two gates with no contact between them: poly spacing
ENDCAP = 0.13       # poly beyond diffusion
IMP = 0.125         # implant beyond diffusion
NW_ENC = 0.18       # nwell beyond p diffusion and n tap


def snap(v: float) -> float:
    return round(v / GRID) * GRID


class Cell:
    """A gdstk cell with rectangle, contact and label helpers (coordinates in um)."""

    def __init__(self, name: str):
        self.c = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, cx, cy, w, h):
        self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def label(self, layer, x, y, text):
        la, dt = LABEL[layer]
        self.c.add(gdstk.Label(text, (snap(x), snap(y)), layer=la, texttype=dt))

    # -- contacts; each draws the cut and the pads of both layers it joins --
    def mcon(self, x, y, vert=True):
        """li1 to met1: li pad 0.17 x 0.33 (licon-style), met1 pad 0.23 x 0.29."""
        self.box(MCON, x, y, CT, CT)
        self.box(LI, x, y, 0.17, 0.33) if vert else self.box(LI, x, y, 0.33, 0.17)
        self.box(M1, x, y, 0.23, 0.29) if vert else self.box(M1, x, y, 0.29, 0.23)

    def via1(self, x, y, vert=True):
        """met1 to met2: 0.15 cut, pads 0.26 x 0.32 on both metals."""
        self.box(VIA1, x, y, 0.15, 0.15)
        w, h = (0.26, 0.34) if vert else (0.34, 0.26)
        self.box(M1, x, y, w, h)
        self.box(M2, x, y, w, h)

    def via2(self, x, y):
        """met2 to met3: 0.2 cut, met2 pad 0.28 x 0.37, met3 pad 0.33 x 0.33."""
        self.box(VIA2, x, y, 0.2, 0.2)
        self.box(M2, x, y, 0.28, 0.37)
        self.box(M3, x, y, 0.33, 0.33)

    def polycon(self, x, y, vert=True):
        """poly to li1: poly pad 0.27 x 0.33, licon, li 0.17 x 0.33, npc 0.37 square."""
        self.box(LICON, x, y, CT, CT)
        if vert:
            self.box(POLY, x, y, 0.27, 0.33)
            self.box(LI, x, y, 0.17, 0.33)
        else:
            self.box(POLY, x, y, 0.33, 0.27)
            self.box(LI, x, y, 0.33, 0.17)
        self.box(NPC, x, y, 0.37, 0.37)

    # -- wires --
    def hwire(self, layer, x0, x1, y, w):
        self.rect(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)

    def vwire(self, layer, x, y0, y1, w):
        self.rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def licons_along(y0: float, y1: float) -> list[float]:
    """Centres of licons in a contact column over diffusion from y0 to y1 (0.04 enclosure at the
    ends at least, 0.34 pitch, centred)."""
    h = y1 - y0
    n = int((h - 0.08 + 0.17 + 1e-9) // 0.34)
    if n < 1:
        raise ValueError(f"diffusion {h:.3f} um too narrow for a contact")
    span = n * 0.17 + (n - 1) * 0.17
    first = y0 + (h - span) / 2 + 0.085
    return [snap(first + i * 0.34) for i in range(n)]


class Mos:
    """One diffusion strip with poly gates across it, horizontal: columns left to right.

    cols: a list alternating contact columns and gates, starting and ending with a contact:
      contact: a net name (licons and an li1 column over the full width) or None (no contact,
      gates 0.21 apart); gate: 'G:net'.
    kind 'n' or 'p'; (x, y) is the strip's lower-left corner; w its height (the device width).
    After drawing: .x[i] the centre of column i, .gates [(net, x)], .contacts [(net, x)],
    .x0 .x1 .y0 .y1 the diffusion's extent.
    """

    def __init__(self, cell: Cell, kind: str, x: float, y: float, w: float, cols: list,
                 ext_top: float = ENDCAP, ext_bot: float = ENDCAP, implant: bool = True):
        assert cols[0] is None or not str(cols[0]).startswith("G:")
        self.kind, self.w = kind, w
        xs, cur = [], x
        for i, c in enumerate(cols):
            is_gate = isinstance(c, str) and c.startswith("G:")
            if is_gate:
                xs.append(cur + L / 2)
                cur += L
            else:
                if i == 0 or i == len(cols) - 1:
                    width = SD_END
                elif c is None:
                    width = SD_NOCT
                else:
                    width = SD_MID
                if i == 0:
                    xs.append(cur + width - 0.055 - CT / 2)
                elif i == len(cols) - 1:
                    xs.append(cur + 0.055 + CT / 2)
                else:
                    xs.append(cur + width / 2)
                cur += width
        self.x0, self.x1, self.y0, self.y1 = snap(x), snap(cur), snap(y), snap(y + w)
        self.x = [snap(v) for v in xs]
        cell.rect(DIFF, self.x0, self.y0, self.x1, self.y1)
        if implant:
            cell.rect(NSDM if kind == "n" else PSDM, self.x0 - IMP, self.y0 - IMP,
                      self.x1 + IMP, self.y1 + IMP)
        self.gates, self.contacts = [], []
        ys = licons_along(self.y0, self.y1)
        for c, xc in zip(cols, self.x):
            if isinstance(c, str) and c.startswith("G:"):
                cell.rect(POLY, xc - L / 2, self.y0 - ext_bot, xc + L / 2, self.y1 + ext_top)
                self.gates.append((c[2:], xc))
            elif c is not None:
                for yc in ys:
                    cell.box(LICON, xc, yc, CT, CT)
                cell.rect(LI, xc - 0.085, ys[0] - 0.085 - 0.08, xc + 0.085, ys[-1] + 0.085 + 0.08)
                self.contacts.append((c, xc))
        self.ys = ys

    def cols_of(self, net: str) -> list[float]:
        return [x for n, x in self.contacts if n == net]

    def gates_of(self, net: str) -> list[float]:
        return [x for n, x in self.gates if n == net]


def tap(cell: Cell, kind: str, x0: float, y0: float, x1: float, y1: float):
    """A tap strip: 'p' = p+ tap to the substrate (vss), 'n' = n+ tap in an nwell (vdd), with
    licons along its long side and li1 over them."""
    cell.rect(TAP, x0, y0, x1, y1)
    cell.rect(PSDM if kind == "p" else NSDM, x0 - IMP, y0 - IMP, x1 + IMP, y1 + IMP)
    horiz = (x1 - x0) >= (y1 - y0)
    if horiz:
        ys = (y0 + y1) / 2
        xs = licons_along(x0 + 0.08, x1 - 0.08)
        for xc in xs:
            cell.box(LICON, xc, ys, CT, CT)
        cell.rect(LI, xs[0] - 0.085 - 0.08, ys - 0.085, xs[-1] + 0.085 + 0.08, ys + 0.085)
    else:
        xc = (x0 + x1) / 2
        ys_ = licons_along(y0 + 0.08, y1 - 0.08)
        for yc in ys_:
            cell.box(LICON, xc, yc, CT, CT)
        cell.rect(LI, xc - 0.085, ys_[0] - 0.085 - 0.08, xc + 0.085, ys_[-1] + 0.085 + 0.08)


# =====================================================================================
# Floorplan heights (um). The block is mirror-symmetric about x = 0: the half cell HALF is
# drawn for the x_n side (x > 0) and placed again mirrored for the x_p side.
# =====================================================================================
Y_TRK = [0.4 + 0.6 * k for k in range(6)]   # met2 buses: trim0_b..trim4_b, then the NOR's sign input
Y_VSS = 4.10        # DAC ground rail (li1), p+ taps between slices
Y_N0 = 4.60         # DAC n diffusions start
Y_P0 = 7.30         # DAC p diffusions start (nwell from Y_P0 - 0.18)
Y_GAPM = 6.79       # middle of the n-p gap: gate contacts, sel wires
Y_VDD = 9.55        # DAC supply rail (li1 over an n+ tap strip)
NW_DAC = (Y_P0 - NW_ENC, 9.93)
Y_C0 = 10.40        # trim capacitors, row A (bit 4): diffusion 0.42 high, gates up to the bar
Y_SDBAR = 10.18     # li1 bar under row A joining its source/drain columns
Y_XBAR = 11.185     # poly bar of all capacitor gates, li1 and the met1 x bus over it
Y_CB0 = 11.55       # row B (bits 3..0, a diffusion each): gates down to the bar
Y_SDBAR_B = 12.20   # li1 bars over row B, one a group
Y_SDT = {3: 7.50, 2: 7.92, 1: 8.34, 0: 8.76}   # met2 from slice k's drive to its group in row B
U_SLICE0 = 3.5      # first slice of the half (the centre holds the shared inverters)
U_XBUS0 = 2.9       # the x bus starts here (never reaches the axis)
U_CB0 = 3.0         # the capacitor block starts here

# trim DAC sizes (spice/trimdac.spice): drive inverter of bit k, (wn, wp)
SD_W = [(0.42, 0.42), (0.42, 0.42), (0.42, 0.84), (0.84, 0.84), (1.68, 1.68)]
NOR_WN, NOR_WP = 0.42, 0.84
INV_WN, INV_WP = 0.42, 0.84


def gate_down_to_track(c: Cell, x: float, y_from: float, y_trk: float):
    """A gate's poly carried down to a met2 bus: poly, then poly-li-met1-met2 stacked at y_trk."""
    c.rect(POLY, x - L / 2, y_trk, x + L / 2, y_from)
    c.polycon(x, y_trk)
    c.mcon(x, y_trk)
    c.via1(x, y_trk)


def li_to(c: Cell, x: float, y_from: float, y_to: float):
    """An li1 column from a contact column to a rail."""
    c.rect(LI, x - 0.085, min(y_from, y_to), x + 0.085, max(y_from, y_to))


def gate_pad_left(c: Cell, x_gate: float, y: float) -> float:
    """A gate contact in the n-p gap, 0.22 um left of the gate (clear of the drain's column);
    returns the pad's centre."""
    gate_pad_at(c, x_gate, x_gate - 0.22, y)
    return x_gate - 0.22


def dac_slice(c: Cell, k: int, ux: float) -> tuple[float, float, float]:
    """Bit k's decode of the x_n side at x = ux: NOR(trim<k>_b, sign_b) -> sel, INV -> sd.
    Returns the slice's right edge, the sd column and the supply stack's x."""
    x0 = ux + 0.3
    nn = Mos(c, "n", x0, Y_N0, NOR_WN, ["vss", "G:s", "sel", "G:b", "vss"], ext_top=Y_P0 - Y_N0 - NOR_WN,
             ext_bot=0.0, implant=False)
    pp = Mos(c, "p", x0, Y_P0, NOR_WP, ["vdd", "G:s", "pstk", "G:b", "sel"], implant=False)
    xs, xb = nn.gates_of("s")[0], nn.gates_of("b")[0]
    gate_down_to_track(c, xs, Y_N0, Y_TRK[5])
    gate_down_to_track(c, xb, Y_N0, Y_TRK[k])
    c.rect(NPC, xs - 0.185, Y_TRK[k] - 0.185, xb + 0.185, Y_TRK[5] + 0.185)   # the two merged
    for x in nn.cols_of("vss"):
        li_to(c, x, Y_VSS, Y_N0 + 0.2)
    for x in pp.cols_of("vdd"):
        li_to(c, x, Y_P0 + NOR_WP - 0.2, Y_VDD)
    wn, wp = SD_W[k]
    xi = nn.x1 + 0.35
    ni = Mos(c, "n", xi, Y_N0, wn, ["vss", "G:sel", "sd"], ext_top=Y_P0 - Y_N0 - wn, implant=False)
    pi = Mos(c, "p", xi, Y_P0, wp, ["vdd", "G:sel", "sd"], implant=False)
    xg = ni.gates[0][1]
    xpad = gate_pad_left(c, xg, Y_GAPM)
    li_to(c, ni.cols_of("vss")[0], Y_VSS, Y_N0 + 0.2)
    li_to(c, pi.cols_of("vdd")[0], Y_P0 + wp - 0.2, Y_VDD)
    # sel: NOR's n middle column and p end column to the inverter's gate (met1)
    xsn, xsp = nn.cols_of("sel")[0], pp.cols_of("sel")[0]
    c.mcon(xsn, Y_N0 + NOR_WN / 2)
    c.mcon(xsp, Y_P0 + 0.3)
    c.vwire(M1, xsn, Y_N0 + NOR_WN / 2, Y_GAPM, 0.17)
    c.vwire(M1, xsp, Y_GAPM, Y_P0 + 0.3, 0.17)
    c.hwire(M1, xsn - 0.085, xpad, Y_GAPM, 0.23)
    # sd: the inverter's drains joined in met1; bit 4 goes straight up to row A's li1 bar, the
    # others to their met2 line over the p diffusions (the capacitor block is near the axis)
    xsd = ni.cols_of("sd")[0]
    c.mcon(xsd, Y_N0 + min(wn, 0.42) / 2)
    c.mcon(xsd, Y_P0 + min(wp, 0.42) / 2)
    y_top = Y_SDBAR if k == 4 else Y_SDT[k]
    c.vwire(M1, xsd, Y_N0 + min(wn, 0.42) / 2, y_top, 0.17)
    if k == 4:
        c.mcon(xsd, Y_SDBAR, vert=False)
    else:
        c.via1(xsd, y_top, vert=False)
        c.rect(M1, xsd - 0.17, Y_P0 + min(wp, 0.42) / 2, xsd + 0.17, y_top)   # no notch
    right = max(pi.x1, ni.x1) + 0.3
    # supply stack beside the slice (clear of the met2 lines rising to row B), p+ tap under
    # the ground rail
    vdd_stack(c, right + 0.25, Y_VDD)
    tap(c, "p", right, Y_VSS - 0.2, right + 0.5, Y_VSS + 0.2)
    return right + 0.8, xsd, right + 0.25


def cap_group(c: Cell, x0: float, y0: float, n: int, up: bool) -> tuple[Mos, list]:
    """n unit capacitors in one diffusion (every source/drain column one net), gates carried
    to the x bar (up from row A, down from row B); returns the strip and its sd columns."""
    cols = ["sd"]
    for _ in range(n):
        cols += ["G:x", "sd"]
    ext = Y_XBAR - (y0 + 0.42) if up else y0 - Y_XBAR
    m = Mos(c, "n", x0, y0, 0.42, cols, ext_top=ext if up else ENDCAP, ext_bot=ENDCAP if up else ext,
            implant=False)
    sdx = m.cols_of("sd")
    ybar = Y_SDBAR if up else Y_SDBAR_B
    for x in sdx:
        li_to(c, x, ybar, y0 + 0.21)
    c.rect(LI, sdx[0] - 0.085, ybar - 0.085, sdx[-1] + 0.085, ybar + 0.085)
    return m, sdx


def cap_block(c: Cell, sd_x: dict, stacks: list) -> float:
    """The 31 unit capacitors of the x_n side in two rows about one poly bar: row A below
    (bit 4's 16 units), row B above (bits 3, 2, 1, 0: 8, 4, 2, 1). The x bus over the bar is
    as long as the block. Returns the block's right end."""
    a, a_sd = cap_group(c, U_CB0, Y_C0, 16, up=True)
    assert a_sd[0] <= sd_x[4] <= a_sd[-1], "bit 4's drive must rise into row A's bar"
    gates = [x for _, x in a.gates]
    x = U_CB0
    groups = {}
    for k in (3, 2, 1, 0):
        m, sdx = cap_group(c, x, Y_CB0, 2 ** k, up=False)
        groups[k] = sdx
        gates += [g for _, g in m.gates]
        x = m.x1 + 0.3
    x_end = x - 0.3
    # the bar: poly over every gate, licons and mcons above row A's gates, li1 and the x bus
    g0, g1 = min(gates), max(gates)
    c.rect(POLY, g0 - 0.135, Y_XBAR - 0.165, g1 + 0.135, Y_XBAR + 0.165)
    ag = [x for _, x in a.gates]
    for xg in ag:
        c.box(LICON, xg, Y_XBAR, CT, CT)
        c.box(MCON, xg, Y_XBAR, CT, CT)
    c.rect(LI, ag[0] - 0.165, Y_XBAR - 0.085, ag[-1] + 0.165, Y_XBAR + 0.085)
    c.rect(NPC, ag[0] - 0.185, Y_XBAR - 0.185, ag[-1] + 0.185, Y_XBAR + 0.185)
    c.hwire(M1, U_XBUS0, ag[-1] + 0.2, Y_XBAR, 0.3)
    c.rect(NSDM, U_CB0 - IMP, Y_C0 - IMP, x_end + IMP, Y_CB0 + 0.42 + IMP)
    # p+ taps at the block's outer end, one a row
    tap(c, "p", x_end + 0.3, Y_C0, x_end + 0.8, Y_C0 + 0.42)
    tap(c, "p", x_end + 0.3, Y_CB0, x_end + 0.8, Y_CB0 + 0.42)
    # drives of bits 3..0: met2 inward at their own height, then up to the group's bar. Lower
    # bits sit further out and run higher, so no rise crosses another bit's line.
    keep_clear = list(stacks) + [STRIP_XN_MID]
    for k in (3, 2, 1, 0):
        sdx = groups[k]
        cand = [sdx[0] + i * 0.05 for i in range(int((sdx[-1] - sdx[0]) / 0.05) + 1)]
        xk = max(cand, key=lambda u: min(abs(u - q) for q in keep_clear))
        assert min(abs(xk - q) for q in keep_clear) >= 0.45, f"no clear rise for bit {k}"
        c.hwire(M2, xk - 0.1, sd_x[k] + 0.1, Y_SDT[k], 0.2)
        c.vwire(M2, xk, Y_SDT[k] - 0.1, Y_SDBAR_B, 0.2)
        c.via1(xk, Y_SDBAR_B, vert=False)
        c.mcon(xk, Y_SDBAR_B, vert=False)
    return x_end + 0.8


# ---- the latch's heights ----
Y_KVSS = 12.75      # core ground rail (met1, 0.3 high), the whole width
Y_INBAR = 13.35     # poly bars of in_p, clk, in_n (under the strip), li1 and met1 on each
Y_K0 = 13.90        # the tail strip (1.0 high) and the input devices (3.0 high) start here
STRIP_W = 1.0       # the tail: 10 fingers of 1 um
PAIR_W = 3.0        # min_p, min_n: 2 fingers of 3 um each (the kit's mismatch grows for narrow
                    # fingers: 6 fingers of 1 um gave 1.56 times the offset of one 6-um device)
U_PAIR0 = 2.60      # min_n's diffusion starts here (min_p's mirrored)
Y_TAILSTRAP = Y_K0 + 0.23
Y_XSTRAP = Y_K0 + 0.77
Y_XN = 17.20        # met1 from the input device's x column to the cross nfet and the precharge device;
                    # further out, the latch nfets' ground piece at the same height
Y_L0 = 17.45        # latch n diffusions (row K2)
Y_LP0 = 20.05       # latch p diffusions (row K3)
Y_AG = 19.50        # gate contacts of the cross-coupled and decision inverters; the o crossing
Y_CLKPRE = 19.05    # the precharge devices' gate bar
W_PRE = 1.68        # precharge devices (spice/slicer.spice: w_pre_um)
Y_KVDD = Y_LP0 + W_PRE + 0.47   # core supply rail: li1 over an n+ tap strip, met3 over it
NW_CORE = (Y_LP0 - NW_ENC, Y_KVDD + 0.38)
Y_Q = [Y_KVDD + 0.9, Y_KVDD + 1.6]   # q channel: own (q_b on this side), other (q)
E_CH = 1.2          # q channel tracks of a half start here; the centre crossing lies within


def stub_up(c: Cell, x: float, y0: float, y1: float, reach: dict | None = None):
    """met1 from a contact at y0 up to a channel track at y1, via1 onto the track; reach keeps
    each track's outermost stub (a track ends there)."""
    c.vwire(M1, x, y0, y1, 0.17)
    c.via1(x, y1)
    if reach is not None:
        reach[y1] = max(reach.get(y1, 0.0), x)


def vdd_stack(c: Cell, x: float, y: float):
    """li1 rail to the met3 supply: mcon, via1, via2 stacked."""
    c.mcon(x, y, vert=False)
    c.via1(x, y, vert=False)
    c.via2(x, y)


def gate_pad_at(c: Cell, x_gate: float, x_pad: float, y: float):
    """A gate contact (poly pad, licon, li1, mcon, met1) at (x_pad, y), joined to the gate's
    poly line at x_gate by poly."""
    x0, x1 = sorted((x_gate, x_pad))
    c.rect(POLY, x0 - 0.165 if x_pad < x_gate else x0 - 0.075, y - 0.135,
           x1 + 0.165 if x_pad > x_gate else x1 + 0.075, y + 0.135)
    c.polycon(x_pad, y, vert=False)
    c.mcon(x_pad, y, vert=False)


def core_half(c: Cell) -> dict:
    """The latch's x_n side above the strip, from the axis outward: A the cross-coupled inverter
    (xn_n, xp_n: input o_n from the other side, output o_p), the precharge pair (x_n, o_p), B the
    decision inverter (dec_p = not o_n, on this side so that its input is the o_n this side
    already takes), C the q_b driver (pull-down gated by dec_p, pull-up by o_p), D the keeper
    (q_b = not q). Returns the places the top cell needs."""
    pins = {}
    reach: dict = {}
    # A: o_p at the axis side, x_n outside
    an = Mos(c, "n", 0.35, Y_L0, 1.5, ["o_p", "G:o_n", "x_n"], ext_top=Y_LP0 - Y_L0 - 1.5,
             implant=False)
    ap = Mos(c, "p", 0.35, Y_LP0, 1.5, ["o_p", "G:o_n", "vdd"], implant=False)
    x_op, g_a, x_an = an.cols_of("o_p")[0], an.gates[0][1], an.cols_of("x_n")[0]
    c.mcon(x_op, Y_L0 + 0.3)
    c.mcon(x_op, Y_LP0 + 1.2)
    c.vwire(M1, x_op, Y_L0 + 0.3, Y_LP0 + 1.2, 0.17)          # o_p strap
    gate_pad_at(c, g_a, x_an, Y_AG)                             # o_n in, right of the gate
    li_to(c, ap.cols_of("vdd")[0], Y_LP0 + 1.3, Y_KVDD)
    # x_n: A's source and (below) the strip's first x_n column, in met1 under row K2
    sx = pair_xn_cols()
    c.mcon(x_an, Y_L0 + 0.2)
    c.vwire(M1, x_an, Y_XN, Y_L0 + 0.2, 0.17)
    c.hwire(M1, x_an - 0.085, sx[0] + 0.085, Y_XN, 0.23)
    c.vwire(M1, sx[0], Y_XSTRAP, Y_XN, 0.17)
    # precharge pair: o_p | clk | vdd | clk | x_n, gates joined by a poly bar under it
    pre = Mos(c, "p", ap.x1 + 0.3, Y_LP0, W_PRE, ["o_p", "G:clk", "vdd", "G:clk", "x_n"],
              ext_bot=Y_LP0 - Y_CLKPRE, implant=False)
    gx = [x for _, x in pre.gates]
    c.rect(POLY, gx[0] - 0.075, Y_CLKPRE - 0.135, gx[1] + 0.075, Y_CLKPRE + 0.135)
    xcl = pre.cols_of("vdd")[0]
    c.polycon(xcl, Y_CLKPRE, vert=False)
    c.mcon(xcl, Y_CLKPRE, vert=False)
    c.via1(xcl, Y_CLKPRE)
    c.vwire(M2, xcl, Y_INBAR, Y_CLKPRE, 0.2)                    # down to the clock's met1 strip
    c.via1(xcl, Y_INBAR)
    pins["x_clk_drop"] = xcl
    li_to(c, xcl, Y_LP0 + 1.4, Y_KVDD)
    xpo, xpx = pre.cols_of("o_p")[0], pre.cols_of("x_n")[0]
    c.mcon(xpo, Y_LP0 + 1.2)
    c.hwire(M1, x_op - 0.085, xpo + 0.085, Y_LP0 + 1.2, 0.23)    # precharge's o_p to A's
    c.mcon(xpx, Y_LP0 + 0.3)
    c.vwire(M1, xpx, Y_XN, Y_LP0 + 0.3, 0.17)                  # precharge's x_n down to Y_XN
    c.hwire(M1, xpx - 0.085, sx[0] + 0.085, Y_XN, 0.23)
    # B: decision inverter, gate o_n, output dec_p
    xb = pre.x1 + 0.6
    bn = Mos(c, "n", xb, Y_L0, 0.5, ["vss", "G:o_n", "dec_p"], ext_top=Y_LP0 - Y_L0 - 0.5,
             implant=False)
    bp = Mos(c, "p", xb, Y_LP0, 1.0, ["vdd", "G:o_n", "dec_p"], implant=False)
    g_b = bn.gates[0][1]
    x_bpad = g_b - 0.22
    gate_pad_at(c, g_b, x_bpad, Y_AG)
    c.via1(x_an, Y_AG)
    c.via1(x_bpad, Y_AG, vert=False)
    c.hwire(M2, x_an, x_bpad, Y_AG, 0.2)                        # o_n: A's gate to B's (met2)
    x_dec = bn.cols_of("dec_p")[0]
    c.mcon(x_dec, Y_L0 + 0.25)
    c.mcon(x_dec, Y_LP0 + 0.5)
    c.vwire(M1, x_dec, Y_L0 + 0.25, Y_LP0 + 0.5, 0.17)         # dec_p strap
    li_to(c, bp.cols_of("vdd")[0], Y_LP0 + 0.8, Y_KVDD)
    x_vss = [bn.cols_of("vss")[0]]
    # C: q_b driver, n gate dec_p (pad low in the gap), p gate o_p (pad high in the gap)
    xcc = bn.x1 + 0.4
    cn = Mos(c, "n", xcc, Y_L0, 1.0, ["vss", "G:dec_p", "q_b"], ext_top=ENDCAP, implant=False)
    cp = Mos(c, "p", xcc, Y_LP0, 1.0, ["vdd", "G:o_p", "q_b"], ext_bot=ENDCAP, implant=False)
    g_c = cn.gates[0][1]
    y_cn, y_cp = Y_AG - 0.35, Y_AG + 0.2
    c.rect(POLY, g_c - 0.075, Y_L0 + 1.0, g_c + 0.075, y_cn)
    c.rect(POLY, g_c - 0.075, y_cp, g_c + 0.075, Y_LP0)
    gate_pad_at(c, g_c, g_c - 0.22, y_cn)
    gate_pad_at(c, g_c, g_c - 0.22, y_cp)
    c.rect(NPC, g_c - 0.22 - 0.185, y_cn - 0.185, g_c - 0.22 + 0.185, y_cp + 0.185)   # merged
    c.hwire(M1, x_dec - 0.085, g_c - 0.22, y_cn, 0.23)          # dec_p to C's pull-down
    # o_p to C's pull-up: met2 from A's o_p strap, 0.5 um above the other side's o_n crossing
    # (met3), so that the two o nodes do not run one over the other
    y_op = Y_AG + 1.0
    c.via1(x_op, y_op, vert=False)
    c.hwire(M2, x_op, g_c - 0.22, y_op, 0.2)
    c.rect(M2, g_c - 0.22 - 0.13, y_cp, g_c - 0.22 + 0.13, y_op + 0.1)
    c.via1(g_c - 0.22, y_cp)
    x_qb = cn.cols_of("q_b")[0]
    li_to(c, cp.cols_of("vdd")[0], Y_LP0 + 0.8, Y_KVDD)
    x_vss.append(cn.cols_of("vss")[0])
    # D: keeper q_b = not q; gate pad over its p diffusion's top end
    xd = cn.x1 + 0.35
    dn = Mos(c, "n", xd, Y_L0, 0.42, ["vss", "G:q", "q_b"], ext_top=Y_LP0 - Y_L0 - 0.42,
             implant=False)
    dp = Mos(c, "p", xd, Y_LP0, 0.42, ["vdd", "G:q", "q_b"], ext_top=0.4, implant=False)
    g_d = dn.gates[0][1]
    x_dqb = dn.cols_of("q_b")[0]
    y_dpad = Y_LP0 + 0.42 + 0.4
    gate_pad_at(c, g_d, x_dqb, y_dpad)
    c.mcon(x_dqb, Y_L0 + 0.21)
    c.mcon(x_dqb, Y_LP0 + 0.21)
    c.mcon(x_qb, Y_L0 + 0.21)
    c.mcon(x_qb, Y_LP0 + 0.21)
    c.hwire(M1, x_qb - 0.085, x_dqb + 0.085, Y_L0 + 0.21, 0.23)   # q_b: C and D, n side
    c.hwire(M1, x_qb - 0.085, x_dqb + 0.085, Y_LP0 + 0.21, 0.23)  # and p side
    stub_up(c, x_qb, Y_L0 + 0.21, Y_Q[0], reach)                # q_b up to the q channel
    stub_up(c, x_dqb, y_dpad, Y_Q[1], reach)                    # q (other side) to D's gate
    li_to(c, dp.cols_of("vdd")[0], Y_LP0 + 0.2, Y_KVDD)
    x_vss.append(dn.cols_of("vss")[0])
    pins["q_b"] = (x_qb, Y_L0 + 1.2)
    # latch ground: li1 down to a met1 piece at Y_XN, a p+ tap, a met2 drop to the core rail
    x_tap = dn.x1 + 0.35
    tap(c, "p", x_tap, Y_L0, x_tap + 0.5, Y_L0 + 0.42)
    x_vss.append(x_tap + 0.25)
    for x in x_vss:
        li_to(c, x, Y_XN, Y_L0 + 0.2)
        c.mcon(x, Y_XN, vert=False)
    c.hwire(M1, x_vss[0] - 0.085, x_tap + 0.45, Y_XN, 0.23)
    c.via1(x_tap + 0.25, Y_XN, vert=False)
    c.vwire(M2, x_tap + 0.25, Y_KVSS, Y_XN, 0.2)
    c.via1(x_tap + 0.25, Y_KVSS, vert=False)
    u_end = x_tap + 0.9
    # implants: one n+ piece over row K2 (joining the strip's), one p+ piece over row K3
    c.rect(NSDM, 0, Y_K0 + STRIP_W, x_tap - IMP - 0.05, Y_L0 + 1.5 + IMP)
    c.rect(PSDM, 0, Y_LP0 - IMP, u_end, Y_LP0 + W_PRE + IMP)
    # supply: li1 rail over an n+ tap strip, met3 over it, stacks clear of the stubs
    c.rect(LI, 0, Y_KVDD - 0.15, u_end, Y_KVDD + 0.15)
    tap(c, "n", 0.0, Y_KVDD - 0.2, u_end - 0.25, Y_KVDD + 0.2)
    for xv in (ap.cols_of("vdd")[0], xcl, bp.cols_of("vdd")[0], cp.cols_of("vdd")[0],
               dp.cols_of("vdd")[0]):
        vdd_stack(c, xv, Y_KVDD)
    c.rect(NWELL, 0, NW_CORE[0], u_end, NW_CORE[1])
    # the q channel's tracks, each as far as its last stub
    for y in Y_Q:
        c.hwire(M2, E_CH, reach[y] + 0.13, y, 0.2)
    # the trim DAC's x bus up to the strip's middle x column (met2)
    xm = sx[1]
    c.vwire(M2, xm, Y_XBAR, Y_XSTRAP, 0.2)
    c.via1(xm, Y_XSTRAP)
    c.via1(xm, Y_XBAR)
    pins["u_end"] = u_end
    pins["x_op"], pins["x_an"] = x_op, x_an
    return pins


def draw_half() -> tuple[Cell, dict]:
    """The x_n half (x >= 0): the trim DAC's slices below, the latch's half above."""
    c = Cell("slicer_half")
    u = U_SLICE0
    sd_x, stacks = {}, []
    for k in (4, 3, 2, 1, 0):
        u, sd_x[k], st = dac_slice(c, k, u)
        stacks.append(st)
    cap_block(c, sd_x, stacks)
    u_end = u + 0.6
    # implants of the logic bands, whole width (the capacitors carry their own)
    c.rect(NSDM, 0, Y_N0 - IMP, u_end, Y_N0 + max(w for w, _ in SD_W) + IMP)
    c.rect(PSDM, 0, Y_P0 - IMP, u_end, Y_P0 + max(w for _, w in SD_W) + IMP)
    # rails, buses, wells
    c.rect(LI, 0, Y_VSS - 0.15, u_end, Y_VSS + 0.15)
    c.rect(LI, 0, Y_VDD - 0.15, u_end, Y_VDD + 0.15)
    tap(c, "n", 0.0, Y_VDD - 0.2, u_end - 0.2, Y_VDD + 0.2)
    c.rect(NWELL, 0, NW_DAC[0], u_end, NW_DAC[1])
    for k in range(5):
        c.hwire(M2, 0, u_end - 1.0, Y_TRK[k], 0.2)
    c.hwire(M2, U_SLICE0, u_end - 1.0, Y_TRK[5], 0.2)
    pins = core_half(c)
    pins["dac_end"] = u_end
    return c, pins


def strip_cols() -> list:
    """The tail in one strip on the axis, mirror-symmetric about x = 0: 10 fingers,
    tail | clk | vss | clk | tail ... tail."""
    cols = ["tail"]
    for i in range(10):
        cols += ["G:clk", "vss" if i % 2 == 0 else "tail"]
    return cols


def strip_width() -> float:
    return 10 * L + 9 * SD_MID + 2 * SD_END


PAIR_COLS = ["x_n", "G:in_n", "tail", "G:in_n", "x_n"]   # min_n; min_p the mirror image


def pair_xn_cols() -> list[float]:
    """Centres of min_n's two x_n columns (drawn on a scratch cell)."""
    m = Mos(Cell("scratch"), "n", U_PAIR0, Y_K0, PAIR_W, PAIR_COLS)
    return m.cols_of("x_n")


STRIP_XN_MID = pair_xn_cols()[1]   # the x bus's drop
CENTRE_INV = ["trim0", "trim1", "trim2", "trim5", "trim3", "trim4"]   # left to right


def draw_top(half: Cell, hp: dict) -> Cell:
    top = Cell("slicer")
    top.c.add(gdstk.Reference(half.c, (0, 0)))
    top.c.add(gdstk.Reference(half.c, (0, 0), rotation=3.141592653589793, x_reflection=True))
    top.c.flatten()   # one flat cell: each device sees its wells and implants in its own cell
    c = top
    # ---- the tail strip on the axis and the input devices beside it ----
    x0 = -strip_width() / 2
    st = Mos(c, "n", x0, Y_K0, STRIP_W, strip_cols(), implant=False)
    pn = Mos(c, "n", U_PAIR0, Y_K0, PAIR_W, PAIR_COLS, implant=False)
    wp = pn.x1 - pn.x0
    pp = Mos(c, "n", -U_PAIR0 - wp, Y_K0, PAIR_W, [n.replace("_n", "_p") if n else n for n in PAIR_COLS],
             implant=False)
    c.rect(NSDM, pp.x0 - IMP, Y_K0 - IMP, pn.x1 + IMP, Y_K0 + PAIR_W + IMP)
    gates = st.gates + pn.gates + pp.gates
    for net, xg in gates:
        c.rect(POLY, xg - L / 2, Y_INBAR, xg + L / 2, Y_K0)
    # one poly bar a net under them (in_p, clk, in_n side by side); licons on all gates of the
    # input devices, on all but the end gates of the clock's; li1 and a met1 strip on each
    for net in ("in_p", "clk", "in_n"):
        gx = sorted(x for n, x in gates if n == net)
        e = 0.135 if net != "clk" else 0.075          # 0.135 where the end gate has a licon
        c.rect(POLY, gx[0] - e, Y_INBAR - 0.165, gx[-1] + e, Y_INBAR + 0.165)
        cx = gx if net != "clk" else gx[1:-1]
        for x in cx:
            c.box(LICON, x, Y_INBAR, CT, CT)
            c.box(MCON, x, Y_INBAR, CT, CT)
        c.rect(LI, cx[0] - 0.165, Y_INBAR - 0.085, cx[-1] + 0.165, Y_INBAR + 0.085)
        c.rect(NPC, cx[0] - 0.185, Y_INBAR - 0.185, cx[-1] + 0.185, Y_INBAR + 0.185)
        m0, m1 = cx[0] - 0.145, cx[-1] + 0.145
        if net == "clk":                 # out to the precharge gates' drops
            m0, m1 = -hp["x_clk_drop"] - 0.2, hp["x_clk_drop"] + 0.2
        c.rect(M1, m0, Y_INBAR - 0.115, m1, Y_INBAR + 0.115)
        c.label(M1, (cx[0] + cx[-1]) / 2, Y_INBAR, net)
    # straps: the tail's columns low, x_p / vss / x_n high
    tx = sorted(st.cols_of("tail") + pn.cols_of("tail") + pp.cols_of("tail"))
    for x in tx:
        c.box(MCON, x, Y_TAILSTRAP, CT, CT)
    c.rect(M1, tx[0] - 0.115, Y_TAILSTRAP - 0.145, tx[-1] + 0.115, Y_TAILSTRAP + 0.145)
    for net, m in (("x_p", pp), ("vss", st), ("x_n", pn)):
        xs = m.cols_of(net)
        for x in xs:
            c.box(MCON, x, Y_XSTRAP, CT, CT)
        c.rect(M1, xs[0] - 0.115, Y_XSTRAP - 0.145, xs[-1] + 0.115, Y_XSTRAP + 0.145)
    # the tail's ground to the core ground rail, on the axis
    c.via1(0.0, Y_XSTRAP)
    c.vwire(M2, 0.0, Y_KVSS, Y_XSTRAP, 0.26)
    c.via1(0.0, Y_KVSS)
    # ---- the centre of the trim DAC: trim<k> -> trim<k>_b, trim5 -> sign_b ----
    for i, name in enumerate(CENTRE_INV):
        xa = -2.9 + i * 1.0
        n = Mos(c, "n", xa, Y_N0, INV_WN, ["vss", "G:" + name, "out"], ext_top=Y_P0 - Y_N0 - INV_WN,
                implant=False)
        p = Mos(c, "p", xa, Y_P0, INV_WP, ["vdd", "G:" + name, "out"], implant=False)
        xpad = gate_pad_left(c, n.gates[0][1], Y_GAPM)
        c.rect(M1, xpad - 0.145, Y_GAPM - 0.115, xpad + 0.2, Y_GAPM + 0.2)    # pin area
        c.label(M1, xpad, Y_GAPM, name)
        li_to(c, n.cols_of("vss")[0], Y_VSS, Y_N0 + 0.2)
        li_to(c, p.cols_of("vdd")[0], Y_P0 + INV_WP - 0.2, Y_VDD)
        xo = n.cols_of("out")[0]
        c.mcon(xo, Y_N0 + 0.21)
        c.mcon(xo, Y_P0 + 0.42)
        k = 5 if name == "trim5" else int(name[-1])
        c.vwire(M1, xo, Y_TRK[k], Y_P0 + 0.42, 0.17)
        c.via1(xo, Y_TRK[k])
        if name == "trim5":
            # sign_b to the x_n side's NORs; trim5 itself to the x_p side's
            c.hwire(M2, xo, U_SLICE0 + 0.1, Y_TRK[5], 0.2)
            c.vwire(M1, xpad, Y_TRK[5], Y_GAPM, 0.17)
            c.via1(xpad, Y_TRK[5])
            c.hwire(M2, -U_SLICE0 - 0.1, xpad, Y_TRK[5], 0.2)
    # ---- supplies ----
    dac_end = hp["dac_end"]
    xr = dac_end - 0.3
    c.rect(M1, -xr - 0.15, Y_KVSS - 0.15, xr + 0.15, Y_KVSS + 0.15)        # core ground
    c.rect(M3, -xr - 0.2, Y_KVDD - 0.2, xr + 0.2, Y_KVDD + 0.2)            # core supply
    c.rect(M3, -xr - 0.2, Y_VDD - 0.2, xr + 0.2, Y_VDD + 0.2)              # DAC supply
    for sgn in (-1, 1):
        c.rect(M1, sgn * xr - 0.15, Y_VSS, sgn * xr + 0.15, Y_KVSS)        # grounds joined
        c.mcon(sgn * xr, Y_VSS)
        c.rect(M3, sgn * xr - 0.2, Y_VDD, sgn * xr + 0.2, Y_KVDD)           # supplies joined
        # DAC ground rail strapped in met1 over the slices
        x_a, x_b = sgn * U_SLICE0, sgn * xr
        c.rect(M1, min(x_a, x_b), Y_VSS - 0.15, max(x_a, x_b), Y_VSS + 0.15)
        u = U_SLICE0 + 0.3
        while u < xr - 0.3:
            c.box(MCON, sgn * u, Y_VSS, CT, CT)
            u += 1.0
    c.label(M1, 0.0, Y_KVSS, "vss")
    c.label(M3, 0.0, Y_KVDD, "vdd")
    # ---- latch outputs ----
    xq, yq = hp["q_b"]
    c.label(M1, xq, yq, "q_b")
    c.label(M1, -xq, yq, "q")
    # ---- the crossings on the axis ----
    # o: the x_n side's o_p (its A strap) to the x_p side's A gate in met2 at Y_AG; the x_p
    # side's o_n (its strap, 0.5 um higher) to the x_n side's A gate in met3
    xo, xa = hp["x_op"], hp["x_an"]
    c.via1(xo, Y_AG)
    c.hwire(M2, -xa, xo, Y_AG, 0.2)
    c.via1(-xa, Y_AG)
    c.via1(-xo, Y_AG + 0.5, vert=False)
    c.via2(-xo, Y_AG + 0.5)
    c.rect(M3, -xo - 0.165, Y_AG + 0.35, xa + 0.165, Y_AG + 0.665)
    c.rect(M3, xa - 0.165, Y_AG - 0.165, xa + 0.165, Y_AG + 0.665)
    c.via2(xa, Y_AG)
    # q: the x_n side's q_b to the x_p side's keeper gate track (met2), the x_p side's q to the
    # x_n side's (met3)
    y_own, y_oth = Y_Q
    c.hwire(M2, -0.5 - 0.1, E_CH + 0.1, y_own, 0.2)
    c.vwire(M2, -0.5, y_oth, y_own, 0.2)
    c.hwire(M2, -E_CH - 0.1, -0.5 + 0.1, y_oth, 0.2)
    c.via2(-E_CH, y_own)
    c.hwire(M3, -E_CH, 0.5 + 0.15, y_own, 0.3)
    c.vwire(M3, 0.5, y_oth, y_own, 0.3)
    c.hwire(M3, 0.5 - 0.15, E_CH, y_oth, 0.3)
    c.via2(E_CH, y_oth)
    return top


def build(path: Path) -> tuple[float, float]:
    lib = gdstk.Library("slicer", unit=1e-6, precision=5e-9)
    half, hp = draw_half()
    top = draw_top(half, hp)
    lib.add(top.c)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    (x0, y0), (x1, y1) = top.c.bounding_box()
    return x1 - x0, y1 - y0


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/slicer.gds")
    w, h = build(out)
    print(f"{out}: slicer {w:.2f} x {h:.2f} um = {w * h:.0f} um^2")
