#!/usr/bin/env python3
"""fiel_dco_core: the drawn DCO core (FIEL) on IHP SG13G2, from the device lines of spice/fiel_dco_core.spice.

Floorplan (um; y = 0 is the mirror axis): the a half (a1, a2, outp, a4, the even fine units and the dither unit,
the a1 coarse caps) above the axis, the b half its mirror image below. Left to right: the ring (stages 4, 3, 2, 1),
the fine bank (a column a unit: the gate capacitor on the tuned node, its two-inverter driver above it, its input
at the edge), the coarse bank (each cap_cmim over its bottom-plate switch). a1 and b1 leave stage 1 on one track
each, cross every fine capacitor's strips and climb to TopMetal1, which joins the caps' top plates. Ring: PMOS rows
on both sides of the axis in one n-well with vr along the axis; NMOS rows outside; vss along the cell's top and
bottom edges. Each half's channel, between its PMOS and NMOS rows, wires the stages on Metal2 (vertical) and
Metal3 (horizontal); Metal4 crosses the axis for the latch pairs and for stage 1's inputs. Sizes come from the
subcircuit and positions from the device cells' extents, so a re-sized schematic is redrawn by running this again.

Run by `make layout`: KLayout draws the kit's PCells (build/layout/devices.gds, then the ties, whose lengths follow
the plan, in taps.gds and wtaps.gds), gdstk places them and draws the wiring into build/layout/fiel_dco_core.gds
(top cell fiel_dco_core), and `klayout -zz -r build/layout/png.py` (pya.LayoutView with the kit's layer colours)
writes docs/plots/layout_dco.png. `signoff run signoff/fiel_dco.toml --only drc,lvs,pex` passes on the result:
97.3 x 30.5 um (2969 um2), 213 devices matched, 203 fF of extracted wiring; redrawn with the ring, both banks and
the units scaled by 2 and by 3, it passes the same three.
"""
import json
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
         "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
         "TV1": (125, 0), "TM1": (126, 0), "NWell": (31, 0), "pSD": (14, 0), "MIM": (36, 0)}
METAL = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIA = ["V1", "V2", "V3", "V4", "TV1"]
TEXT = 25                  # the kit's label purpose on each metal (Metal1 text is 8/25)

# Rule figures of the kit's DRC deck (rule names as there), um
CUT, TCUT = 0.19, 0.42     # V1.a-V4.a; TV1.a
PAD = 0.30                 # a via's pad on a wire: 0.055 around the cut (V*.c1 endcap 0.05)
PADS = 0.38                # a pad on its own: M2.d-M5.d area 0.144
PAD5, PADT = 0.62, 1.64    # TV1.c Metal5 enclosure 0.1; TM1.a width (covers TV1.d 0.42)
W23 = 0.20                 # M2.a, M3.a, M4.a
PITCH = 0.55               # Metal3 tracks, Metal2 verticals: pad 0.30 + M2.b/M3.b 0.21, rounded up
POLY_BAR = (0.07, 0.41)    # gate bar beyond the Activ edge: Gat.d 0.07; 0.34 holds a contact with Cnt.d 0.07
CONT_AT = 0.18             # gate contact beyond the Activ edge: Cnt.e 0.14; its Metal1 0.18 from the strips (M1.b)
TAP = 1.0                  # ptap1/ntap1 across: NBL.a 1 um for the ntap's buried layer
TAP_P = 0.80               # vr tie's Activ to the PMOS Activ: their pSD 0.3 out and pSD.d1 0.03, with margin
TAP_N = 0.40               # NMOS Activ to a ptap's Activ: pSD.j 0.3 from the NFET gate, the ptap's pSD 0.03 out
WELL_GAP = 0.70            # NMOS to PMOS Activ across a well edge: NW.c/NW.d 0.31 each side; pSD.j 0.3
GAP_DEV = 0.60             # Activ to Activ in a ring row: keeps the gate bars 0.18 apart (Gat.b)
NBL_N = 1.30               # an ntap's Activ to unrelated N+ Activ: NBL.e 1.0 from its nBuLay (0.24 out)
M5_GAP = 0.60              # the caps' bottom plates: M5.f 0.6 between plates over 10 um
MIM_TM1 = 0.60             # MIM.e: TopMetal1 0.6 from a MIM it does not enter
Y_SW = 0.90                # switches' Activ above the axis: the axis tie's pSD (0.53) plus pSD.j 0.3
Y_M5 = 0.40                # caps' bottom plates above the axis: 0.8 apart across it (M5.e)


# ---------------------------------------------------------------- the schematic's device lines
def subckt(path, name="fiel_dco_core"):
    """{instance: (nodes, model, {w, l, ng} in um)} of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.S | re.M | re.I).group(1)
    found = {}
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or "cparasitic" in words:
            continue   # comments, and the estimated wire loads (not drawn)
        params = {k: float(v.rstrip("u")) for k, v in (w.split("=") for w in words if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        found[words[0]] = (plain[:-1], plain[-1], params)
    return found


NET = subckt(ROOT / "spice" / "fiel_dco_core.spice")


def pcell(inst):
    """(cell name, (PCell, parameters)) of one instance."""
    _, model, p = NET[inst]
    if model == "cap_cmim":
        name, spec = f"cmim_{p['w']:g}x{p['l']:g}", ("cmim", {"w": f"{p['w']:g}u", "l": f"{p['l']:g}u"})
    else:
        kind, ng = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model], int(p.get("ng", 1))
        name = f"{kind}_w{p['w']:g}_l{p['l']:g}_ng{ng}"
        spec = (kind, {"w": f"{p['w']:g}u", "l": f"{p['l']:g}u", "ng": str(ng)})
    return name.replace(".", "p"), spec


def tap(kind, w, l):
    """A ptap1 or ntap1 of w x l um (w along x)."""
    return f"{kind}_{w:.2f}x{l:.2f}".replace(".", "p"), (kind, {"w": f"{w:.2f}u", "l": f"{l:.2f}u"})


GENERATOR = """
import json, pya
ly = pya.Layout(); ly.technology_name = 'sg13g2'
for name, (pcell, params) in json.load(open(specs)).items():
    index = ly.convert_cell_to_static(ly.create_cell(pcell, 'SG13_dev', params).cell_index())
    ly.cell(index).name = name
ly.write(out)
"""


def make_cells(specs, name):
    """The kit's PCells, drawn by KLayout into build/layout/NAME.gds; {cell name: gdstk cell}."""
    (BUILD / f"{name}.json").write_text(json.dumps(specs))
    (BUILD / "pcells.py").write_text(GENERATOR)
    subprocess.run(["klayout", "-zz", "-rd", f"specs={BUILD / name}.json", "-rd", f"out={BUILD / name}.gds",
                    "-r", str(BUILD / "pcells.py")], check=True, env={**os.environ, "KLAYOUT_PATH": str(KIT)})
    return {cell.name: cell for cell in gdstk.read_gds(str(BUILD / f"{name}.gds")).cells}


def boxes(cell, layer):
    """The distinct rectangles of one layer in a device cell, (x0, y0, x1, y1), sorted by x."""
    found = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer]}
    return sorted(found)


class Geo:
    """A MOS cell's extents: Activ box, source/drain strip and gate finger x ranges, the gate poly's y range."""
    def __init__(self, cell):
        act = boxes(cell, "Activ")                             # the union: a narrow device is a dogbone
        self.act = (min(b[0] for b in act), min(b[1] for b in act), max(b[2] for b in act), max(b[3] for b in act))
        x0, y0, x1, y1 = self.act
        self.w, self.h = x1 - x0, y1 - y0
        self.strips = [(b[0], b[2]) for b in boxes(cell, "M1") if b[0] >= x0 and b[2] <= x1]
        self.fingers = [(b[0], b[2]) for b in boxes(cell, "GatPoly")]
        self.poly_y = (min(b[1] for b in boxes(cell, "GatPoly")), max(b[3] for b in boxes(cell, "GatPoly")))
        self.ext = y0 - self.poly_y[0]                          # the gate's end cap beyond the Activ
        self.xg = (self.fingers[0][0] + self.fingers[0][1]) / 2  # first finger's centre


# ---------------------------------------------------------------- the devices and their cells
STAGES = [("a1", "b1"), ("a2", "b2"), ("outp", "outn"), ("a4", "b4")]   # stage 1..4: (a node, b node)
FINE = [[str(k) for k in range(0, 32, 2)] + ["dith"], [str(k) for k in range(1, 32, 2)]]   # each half's columns
COARSE = sorted((int(m.group(1)) for m in (re.match(r"XCC(\d+)a1$", n) for n in NET) if m), reverse=True)


def ring_devs(k, h):
    """Stage k's devices in half h: main and latch pairs, named by their output node."""
    out = STAGES[k][h]
    return {role: f"X{role}{out}" for role in ("MP", "MN", "MLP", "MLN")}


def unit_devs(unit):
    """A fine unit's capacitor and driver devices (the dither unit is a copy of a fine unit)."""
    f = "dith" if unit == "dith" else f"f{unit}"
    return {"cap": "XMFD" if unit == "dith" else f"XMF{unit}",
            **{t: f"X{t}{f}" for t in ("DON", "DOP", "DIP", "DIN")}}


KEY = {inst: pcell(inst)[0] for inst in NET}
for k in range(4):   # the halves are mirror images: each a device has a b twin of the same size
    a, b = ring_devs(k, 0), ring_devs(k, 1)
    assert all(KEY[a[r]] == KEY[b[r]] for r in a), f"stage {k + 1}: a and b devices differ"
BUILD.mkdir(parents=True, exist_ok=True)
CELLS = make_cells(dict(pcell(inst) for inst in NET), "devices")
GEO = {key: Geo(CELLS[key]) for key in set(KEY.values()) if not key.startswith("cmim")}


def geo(inst):
    return GEO[KEY[inst]]


def cap_boxes(inst):
    """A cap_cmim cell's MIM, Metal5 (bottom plate) and TopMetal1 (top plate) boxes."""
    cell = CELLS[KEY[inst]]
    return boxes(cell, "MIM")[0], boxes(cell, "M5")[0], boxes(cell, "TM1")[0]


# ---------------------------------------------------------------- vertical plan of the a half (um)
ring = [ring_devs(k, 0) for k in range(4)]
P_H = max(geo(r[t]).h for r in ring for t in ("MP", "MLP"))
N_H = max(geo(r[t]).h for r in ring for t in ("MN", "MLN"))
Y_P0 = TAP / 2 + TAP_P                        # lowest PMOS Activ edge, above the vr tie on the axis
P_TOP = Y_P0 + P_H                            # PMOS Activ tops, gate bars above them
SLOT = [P_TOP + 0.60 + PITCH * i for i in range(4)]   # the channel's Metal3 tracks
N_BOT = SLOT[-1] + 0.60                       # NMOS Activ bottoms, gate bars below them
Y_C = SLOT[0]                                 # the tuned node's track: a1 leaves stage 1 along it

unit0 = unit_devs("0")
CAP = geo(unit0["cap"])
DRV = {t: geo(unit0[t]) for t in ("DON", "DOP", "DIP", "DIN")}
CAP_Y = Y_C - 0.45                            # capacitor's Activ bottom: the a1 wire crosses its strips at Y_C
E = CAP_Y + CAP.h                             # its Activ top; its gate contact above it
Y_DON = E + POLY_BAR[1] + 0.18 + DRV["DON"].ext                 # Gat.b 0.18 from the capacitor's gate pad
Y_DOP = Y_DON + DRV["DON"].h + WELL_GAP
C_HK = Y_DOP + DRV["DOP"].h + 0.20                              # hk contact on the output inverter's poly
Y_DIP = C_HK + 0.23 + 0.18 + DRV["DIP"].ext
Y_DIN = Y_DIP + DRV["DIP"].h + WELL_GAP
C_FK = Y_DIN + DRV["DIN"].h + CONT_AT                           # f contact on the input inverter's poly
F_PAD = 0.45                                                   # the f pad's Metal1, Via1 at its top
Y_TAP = max(N_BOT + N_H + TAP_N, C_FK + F_PAD + 0.21)           # vss tie: Metal1 0.18 from the f pads
Y_VSS = Y_TAP + TAP / 2
M5_H = max(cap_boxes(f"XCC{j}a1")[1][3] - cap_boxes(f"XCC{j}a1")[1][1] for j in COARSE)
Y_TOP = max(Y_TAP + TAP + 0.03, Y_M5 + M5_H)                    # the cell's top edge (ptap's pSD 0.03 out)

# ---------------------------------------------------------------- horizontal plan: ring, fine bank, coarse bank
X0 = 1.0                                      # the ring's first Activ; rails and ports start at x = 0
STAGE_X, x = {}, X0                           # stage k: (x of its latch pair, x of its main pair)
for k in (3, 2, 1, 0):
    r = ring[k]
    wl = max(geo(r["MLP"]).w, geo(r["MLN"]).w)
    wm = max(geo(r["MP"]).w, geo(r["MN"]).w)
    STAGE_X[k] = (x, x + wl + GAP_DEV)
    x += wl + GAP_DEV + wm + GAP_DEV
RING_END = x - GAP_DEV
FP = max([CAP.w] + [g.w for g in DRV.values()]) + 0.26          # column pitch: Act.b 0.21 with margin
NCOL = max(map(len, FINE))
X_NTAP0 = RING_END + NBL_N                    # left vdco tie, NBL.e from the ring's NMOS
XG = [X_NTAP0 + TAP + NBL_N + CAP.w / 2 + i * FP for i in range(NCOL)]   # columns' gate x
X_NTAP1 = XG[-1] + CAP.w / 2 + NBL_N          # right vdco tie
X_VSS_F = X_NTAP0 - 0.60                      # the fine bank's vss riser (Metal2), left of its left tie
X_VDCO = X_NTAP1 + TAP + 0.60                 # vdco riser (Metal3), right of the right tie
X_ST = X_VDCO + 1.10                          # a1 climbs to TopMetal1 here
X_VSS_C = X_ST + 0.70                         # the coarse bank's vss riser (Metal2)
X_CAP, x = {}, X_ST + PADT / 2 + MIM_TM1      # each cap's MIM left edge
for j in COARSE:
    mim, m5, _ = cap_boxes(f"XCC{j}a1")
    X_CAP[j] = x
    x += (m5[2] - mim[0]) + M5_GAP + (mim[0] - m5[0])
X_END = x - M5_GAP - (mim[0] - m5[0]) + 0.20  # the cell's right edge
CELLS.update(make_cells(dict([tap("ptap1", X_END - 0.06, TAP), tap("ptap1", X_END - X_VSS_C + 0.30, TAP),
                              tap("ntap1", RING_END - X0 + 1.0, TAP)]), "taps"))
WELL = ((Y_DON + DRV["DON"].h + Y_DOP) / 2, (Y_DIP + DRV["DIP"].h + Y_DIN) / 2)   # the drivers' vdco well
CELLS.update(make_cells(dict([tap("ntap1", TAP, WELL[1] - WELL[0] - 1.2)]), "wtaps"))

# ---------------------------------------------------------------- drawing
TOP = gdstk.Cell("fiel_dco_core")


class Draw:
    """Draws in the a half's coordinates; s = -1 mirrors every shape and device about the axis (the b half)."""
    def __init__(self, s=1):
        self.s = s

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = self.s * y0, self.s * y1
        TOP.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *LAYER[layer]))

    def sq(self, layer, x, y, w, h=None):
        h = w if h is None else h
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def place(self, key, x, y):
        TOP.add(gdstk.Reference(CELLS[key], (x, self.s * y), x_reflection=self.s < 0))

    def via(self, n, x, y, lo=PAD, hi=PAD):
        """Via n (1 = Via1 ... 5 = TopVia1) at (x, y), with pads on the metals below and above (0: none)."""
        self.sq(VIA[n - 1], x, y, TCUT if n == 5 else CUT)
        if lo:
            self.sq(METAL[n - 1], x, y, lo)
        if hi:
            self.sq(METAL[n], x, y, hi)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo up to metal hi (1 = Metal1 ... 6 = TopMetal1) at one point."""
        size = {2: PADS, 3: PADS, 4: PADS, 5: PAD5, 6: PADT}
        for n in range(lo, hi):
            self.via(n, x, y, size[n] if n > lo else PAD, size[n + 1] if n + 1 < hi or n + 1 >= 5 else PAD)

    def hwire(self, layer, x0, x1, y, w=W23):
        self.box(layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vwire(self, layer, x, y0, y1, w=W23):
        self.box(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))

    def label(self, layer, text, x, y):
        TOP.add(gdstk.Label(text, (x, self.s * y), layer=LAYER[layer][0], texttype=TEXT))


class Placed:
    """A MOS placed with its first finger at x and its Activ bottom at y: Activ, strips and fingers there."""
    def __init__(self, d, inst, x, y):
        self.g = g = geo(inst)
        ox, oy = x - g.xg, y - g.act[1]
        d.place(KEY[inst], ox, oy)
        self.x0, self.y0, self.x1, self.y1 = g.act[0] + ox, g.act[1] + oy, g.act[2] + ox, g.act[3] + oy
        self.strips = [(s0 + s1) / 2 + ox for s0, s1 in g.strips]
        self.fingers = [(f0 + f1) / 2 + ox for f0, f1 in g.fingers]
        self.half_l = (g.fingers[0][1] - g.fingers[0][0]) / 2
        self.poly = (g.poly_y[0] + oy, g.poly_y[1] + oy)


def at_left(inst, x):
    """The first finger's x for a device whose Activ starts at x."""
    g = geo(inst)
    return x + g.xg - g.act[0]


def gate_bar(d, m, up, xp):
    """Joins a device's gate fingers by a poly bar beyond its Activ (top if up, else bottom) that overlaps their
    end caps, with a contact, Metal1 and Via1 at xp; returns the pad's centre y."""
    e, k = (m.y1, 1) if up else (m.y0, -1)
    x0, x1 = min(m.fingers[0] - m.half_l, xp - 0.15), max(m.fingers[-1] + m.half_l, xp + 0.15)
    d.box("GatPoly", x0, e + k * POLY_BAR[0], x1, e + k * POLY_BAR[1])
    d.box("Cont", xp - 0.08, e + k * CONT_AT, xp + 0.08, e + k * (CONT_AT + 0.16))
    d.box("M1", xp - 0.17, e + k * CONT_AT, xp + 0.17, e + k * (CONT_AT + 0.29))
    y = e + k * (CONT_AT + 0.145)
    d.via(1, xp, y, lo=0)
    return y


def strap(d, m, y, which):
    """Via1 on every other strip (which = 0: sources, 1: drains) at height y; returns their x."""
    xs = m.strips[which::2]
    for x in xs:
        d.box("M1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)      # 0.093 um2 (M1.d) on a short strip
        d.via(1, x, y, lo=0)
    return xs


def to_rail(d, m, y_rail, which=0):
    """Metal1 from every other strip (which = 0: the sources) to a rail at y_rail."""
    for x in m.strips[which::2]:
        d.box("M1", x - 0.08, min(m.y0, y_rail), x + 0.08, max(m.y1, y_rail))


def apart(xs, away, gap=PITCH):
    """The first x of xs at least gap from all of away, else gap left of them."""
    return next((x for x in xs if all(abs(x - a) >= gap for a in away)), min(away) - gap)


PINS = {}                                     # stage k: x of its Metal2 verticals (latch in, out, main in)
GATE = {}                                     # coarse bit j: x and |y| of its switches' gate pads


def draw_ring(d, h):
    """The ring's devices in half h, with their gate bars, drain straps, sources to the rails, and each stage's
    three Metal2 verticals across the channel."""
    for k, (xl, xm) in STAGE_X.items():
        r = ring_devs(k, h)
        mp = Placed(d, r["MP"], at_left(r["MP"], xm), P_TOP - geo(r["MP"]).h)
        mn = Placed(d, r["MN"], at_left(r["MN"], xm), N_BOT)
        lp = Placed(d, r["MLP"], at_left(r["MLP"], xl), P_TOP - geo(r["MLP"]).h)
        ln = Placed(d, r["MLN"], at_left(r["MLN"], xl), N_BOT)
        x_out = max(mp.strips[1], mn.strips[1])                  # the mains' first drain strip
        x_in = apart([f for f in mp.fingers if f > x_out], [x_out])
        x_inl = lp.fingers[0]
        PINS[k] = (x_inl, x_out, x_in)
        y_pd, y_nd = P_TOP - 0.30, N_BOT + 0.30                  # drain straps, inside the Activ
        px = strap(d, mp, y_pd, 1) + strap(d, lp, y_pd, 1) + [x_out]
        nx = strap(d, mn, y_nd, 1) + strap(d, ln, y_nd, 1) + [x_out]
        d.hwire("M2", min(px), max(px), y_pd, PAD)
        d.hwire("M2", min(nx), max(nx), y_nd, PAD)
        d.vwire("M2", x_out, y_pd, y_nd)
        for p, n, xg in ((mp, mn, x_in), (lp, ln, x_inl)):
            d.vwire("M2", xg, gate_bar(d, p, True, xg), gate_bar(d, n, False, xg))
        for m in (mp, lp):
            to_rail(d, m, 0.0)
        for m in (mn, ln):
            to_rail(d, m, Y_VSS)
    d.box("pSD", X0 - 0.18, Y_P0 - 0.30, RING_END + 0.18, P_TOP + 0.30)   # one piece: no pSD.b notches


def draw_fine(d, h):
    """The fine bank's columns in half h; the b half's last slot stays empty (the dither unit is on a1)."""
    cols = []
    for i, unit in enumerate(FINE[h]):
        xg, u = XG[i], unit_devs(unit)
        cap = Placed(d, u["cap"], xg, CAP_Y)
        don, dop = Placed(d, u["DON"], xg, Y_DON), Placed(d, u["DOP"], xg, Y_DOP)
        dip, din = Placed(d, u["DIP"], xg, Y_DIP), Placed(d, u["DIN"], xg, Y_DIN)
        strap(d, cap, Y_C, 0), strap(d, cap, Y_C, 1)             # both strips on the tuned node
        # the capacitor's gate (gk): poly pad and contact above it, Metal1 to the output inverter's drains
        d.box("GatPoly", xg - 0.15, E + 0.11, xg + 0.15, E + POLY_BAR[1])
        d.box("Cont", xg - 0.08, E + CONT_AT, xg + 0.08, E + CONT_AT + 0.16)
        xr = dop.strips[1]
        d.box("M1", xg - 0.13, E + CONT_AT, xr + 0.08, E + CONT_AT + 0.16)
        d.box("M1", xr - 0.08, E + CONT_AT, xr + 0.08, dop.y1)
        # output inverter (hk -> gk): poly joined across the well edge; hk contact above its PMOS
        d.box("GatPoly", xg - 0.065, don.poly[1] - 0.05, xg + 0.065, dop.poly[0] + 0.05)
        d.box("GatPoly", xg - 0.15, C_HK - 0.07, xg + 0.15, C_HK + 0.23)
        d.box("Cont", xg - 0.08, C_HK, xg + 0.08, C_HK + 0.16)
        xh = max(dip.strips[1], din.strips[1])
        d.box("M1", xg - 0.13, C_HK, dip.strips[1] + 0.08, C_HK + 0.16)
        d.box("M1", dip.strips[1] - 0.08, C_HK, dip.strips[1] + 0.08, dip.y1)
        # input inverter (f -> hk): poly joined across the well edge, drains joined, f contact above its NMOS
        d.box("GatPoly", xg - 0.065, dip.poly[1] - 0.05, xg + 0.065, din.poly[0] + 0.05)
        d.box("M1", min(dip.strips[1], din.strips[1]) - 0.08, dip.y1 - 0.10, xh + 0.08, din.y0 + 0.10)
        d.box("GatPoly", xg - 0.15, C_FK - 0.07, xg + 0.15, C_FK + 0.23)
        d.box("GatPoly", xg - 0.065, din.poly[1] - 0.05, xg + 0.065, C_FK)      # a short end cap reaches it
        d.box("Cont", xg - 0.08, C_FK, xg + 0.08, C_FK + 0.16)
        d.box("M1", xg - 0.17, C_FK, xg + 0.17, C_FK + F_PAD)
        d.via(1, xg, C_FK + F_PAD - 0.145, lo=0)                  # its Metal2 0.21 above the vss rail (M2.b)
        d.vwire("M2", xg, C_FK + F_PAD - 0.145, Y_TOP)                   # the unit's input, out at the edge
        d.label("M2", "dith" if unit == "dith" else f"f{unit}", xg, Y_TOP - 0.10)
        # sources: vss over each NMOS, vdco over both PMOS
        for m, y in ((don, (don.y0 + don.y1) / 2), (din, (din.y0 + din.y1) / 2),
                     (dop, dop.y1 - 0.20), (dip, (dip.y0 + dip.y1) / 2)):
            strap(d, m, y, 0)
        cols.append((don, dop, dip, din))
    don, dop, dip, din = cols[0]
    y_vss = ((don.y0 + don.y1) / 2, (din.y0 + din.y1) / 2)
    y_vdco = (dop.y1 - 0.20, (dip.y0 + dip.y1) / 2)
    for y in y_vss:
        d.hwire("M2", X_VSS_F, XG[-1] + 0.5, y, PAD)
    d.vwire("M2", X_VSS_F, y_vss[0] - 0.15, Y_VSS, PAD)
    d.via(1, X_VSS_F, Y_VSS)
    d.box("M2", X_NTAP0 + 0.2, y_vdco[0] - 0.15, X_VDCO + 0.15, y_vdco[1] + 0.15)
    d.via(2, X_VDCO, (y_vdco[0] + y_vdco[1]) / 2)
    d.box("NWell", X_NTAP0 - 0.5, WELL[0], X_NTAP1 + TAP + 0.5, WELL[1])
    d.box("pSD", XG[0] - FP / 2, dop.y0 - 0.30, XG[-1] + FP / 2, dip.y1 + 0.30)   # covers the cells' pSD
    for xt in (X_NTAP0, X_NTAP1):            # vdco ties at both ends of the well (LU.a: 20 um)
        d.place(tap("ntap1", TAP, WELL[1] - WELL[0] - 1.2)[0], xt, WELL[0] + 0.6)
        d.via(1, xt + TAP / 2, y_vdco[0])
    return (X_VDCO, (y_vdco[0] + y_vdco[1]) / 2)


def draw_coarse(d, h):
    """The coarse caps in a row (bit 3 first), each over its switch; TopMetal1 joins their top plates and takes
    the tuned node down to its Metal2 wire at X_ST."""
    tm = []
    for j in COARSE:
        cap, sw = (f"XCC{j}{'ab'[h]}1", f"XMS{j}{'ab'[h]}1")
        mim, m5, tp = cap_boxes(cap)
        ox, oy = X_CAP[j] - mim[0], Y_M5 + (mim[1] - m5[1]) - mim[1]
        d.place(KEY[cap], ox, oy)
        tm.append((tp[0] + ox, tp[1] + oy, tp[2] + ox, tp[3] + oy))
        g = geo(sw)
        m = Placed(d, sw, X_CAP[j] + (mim[2] - mim[0]) / 2 - g.w / 2 + (g.xg - g.act[0]), Y_SW)
        xd = strap(d, m, m.y1 - 0.30, 1)
        d.hwire("M2", min(xd) - 0.10, max(xd) + 0.10, m.y1 - 0.30, PAD)   # M2.d 0.144 with one strip
        d.stack(xd[0], m.y1 - 0.30, 2, 5)                      # the drain up to the bottom plate above it
        xg = apart(m.fingers, [xd[0]])
        yg = gate_bar(d, m, True, xg)
        d.via(2, xg, yg, lo=PADS)
        to_rail(d, m, 0.0)
        GATE[j] = (xg, yg)
    d.hwire("M2", RING_END + 0.6, X_ST, Y_C, PAD)                # the tuned node along the fine capacitors
    d.via(2, RING_END + 0.6, Y_C)
    d.stack(X_ST, Y_C, 2, 6)
    # the strap runs inside the smallest top plate, off the plates' edges that face the b half (a1-b1 coupling)
    y0 = min(t[3] for t in tm) - PADT - 0.10
    d.box("TM1", X_ST - PADT / 2, min(y0, Y_C - PADT / 2), tm[0][0] + 0.10,
          max(y0 + PADT, Y_C + PADT / 2))                        # from the climb into the top plate: no TM1.b notch
    d.box("TM1", X_ST - PADT / 2, y0, (tm[-1][0] + tm[-1][2]) / 2, y0 + PADT)


def draw_edges(d):
    """vss along the top edge (ptap1 and Metal1) from x = 0 to the right edge."""
    d.place(tap("ptap1", X_END - 0.06, TAP)[0], 0.03, Y_TAP)
    d.box("M1", 0.0, Y_TAP + 0.03, X_END, Y_TAP + TAP - 0.03)


def draw_channels():
    """Metal3 tracks in both channels and the Metal4 crossings (stage k = 0..3 is stage 1..4).

    a channel: slot 0 the chain (outp to the left edge, a2, a1 on to the fine bank), slot 1 landings, slot 2 b4
    from stage 4's latch to stage 1's main input. b channel: slot 0 the chain, slot 1 the b_k jogs (beside the
    chain's own b_k), slot 2 a4 likewise, slot 3 the a_k jogs. So the chains a1 and b1 run beside no other ring
    node. Metal4: a_k leaves at its output's x, b_k at its latch input's x."""
    a, b = Draw(1), Draw(-1)
    L, O, M = (lambda k: PINS[k][0]), (lambda k: PINS[k][1]), (lambda k: PINS[k][2])
    for d in (a, b):
        y = SLOT[0]
        d.hwire("M3", 0.0, O(2), y)                                  # outp / outn: stage 3 -> stage 4, and out
        d.label("M3", "outp" if d is a else "outn", 0.1, y)
        d.hwire("M3", M(2), O(1), y)                                 # a2 / b2: stage 2 -> stage 3
        d.hwire("M3", M(1), RING_END + 0.6, y)                       # a1 / b1: stage 1 -> stage 2, the banks
        for x in (M(3), O(2), M(2), O(1), M(1), O(0)):
            d.via(2, x, y)
        y = SLOT[2]                                                  # b4 (a channel) / a4 (b channel)
        d.hwire("M3", L(3), M(0), y)
        d.via(2, L(3), y), d.via(2, M(0), y)
    for k in range(3):
        a.via(3, O(k), SLOT[0])                                      # a_k down
        a.via(2, L(k), SLOT[1], hi=0), a.via(3, L(k), SLOT[1], lo=0)  # b_k arrives
        a.sq("M3", L(k), SLOT[1], 0.50, PAD)
        b.hwire("M3", L(k), O(k), SLOT[3]), b.via(3, O(k), SLOT[3]), b.via(2, L(k), SLOT[3])
        a.vwire("M4", O(k), SLOT[0], -SLOT[3])
        a.vwire("M4", L(k), -SLOT[1], SLOT[1])
    for k in range(4):                                               # b_k up from the b channel
        b.hwire("M3", L(k), O(k), SLOT[1]), b.via(2, O(k), SLOT[1]), b.via(3, L(k), SLOT[1])
    a.via(2, O(3), SLOT[1], hi=0), a.via(3, O(3), SLOT[1], lo=0)      # a4 down, onto b channel's slot 2
    a.sq("M3", O(3), SLOT[1], 0.50, PAD)
    b.via(3, O(3), SLOT[2])
    a.vwire("M4", O(3), SLOT[1], -SLOT[2])
    a.via(3, L(3), SLOT[2])                                          # b4 up, onto a channel's slot 2
    a.vwire("M4", L(3), -SLOT[1], SLOT[2])


def draw_shared(vdco):
    """What spans the axis: the vr tie and rail, the coarse bank's vss tie and risers, the switches' gates, vdco."""
    d = Draw(1)
    d.place(tap("ntap1", RING_END - X0 + 1.0, TAP)[0], X0 - 0.5, -TAP / 2)
    d.box("M1", 0.0, -TAP / 2 + 0.03, RING_END + 0.5, TAP / 2 - 0.03)
    d.box("NWell", X0 - 0.8, -(P_TOP + 0.31), RING_END + 0.8, P_TOP + 0.31)
    d.label("M1", "vr", 0.1, 0.0)
    d.label("M1", "vss", 0.1, Y_VSS)
    d.place(tap("ptap1", X_END - X_VSS_C + 0.30, TAP)[0], X_VSS_C - 0.30, -TAP / 2)
    d.box("M1", X_VSS_C - 0.30, -TAP / 2 + 0.03, X_END, TAP / 2 - 0.03)
    d.vwire("M2", X_VSS_C, -Y_VSS, Y_VSS, PAD)
    for y in (-Y_VSS, 0.0, Y_VSS):
        d.via(1, X_VSS_C, y)
    for j, (xg, yg) in GATE.items():                             # c_j: both switches' gates, out at the top edge
        d.vwire("M3", xg, -yg, Y_TOP)
        d.label("M3", f"c{j}", xg, Y_TOP - 0.10)
    x, y = vdco
    d.vwire("M3", x, -y, Y_TOP)
    d.label("M3", "vdco", x, Y_TOP - 0.10)


for h in (0, 1):
    d = Draw(1 - 2 * h)
    draw_ring(d, h)
    vdco = draw_fine(d, h)
    draw_coarse(d, h)
    draw_edges(d)
draw_channels()
draw_shared(vdco)

lib = gdstk.Library("fiel_dco_core", unit=1e-6, precision=1e-9)
lib.add(TOP, *TOP.dependencies(True))
lib.write_gds(str(BUILD / "fiel_dco_core.gds"))
(x0, y0), (x1, y1) = TOP.bounding_box()
print(f"fiel_dco_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(TOP.references)} devices and taps placed")

PNG = f"""
import pya
view = pya.LayoutView()
view.load_layout({str(BUILD / 'fiel_dco_core.gds')!r}, 0)
view.load_layer_props({str(KIT / 'tech' / 'sg13g2.lyp')!r})
view.max_hier()
view.zoom_fit()
view.save_image({str(ROOT / 'docs' / 'plots' / 'layout_dco.png')!r}, 1600, 520)
"""
(BUILD / "png.py").write_text(PNG)
subprocess.run(["klayout", "-zz", "-r", str(BUILD / "png.py")], check=True)
