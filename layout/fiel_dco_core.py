#!/usr/bin/env python3
"""fiel_dco_core: the drawn DCO core (FIEL) on IHP SG13G2, from the device lines of spice/fiel_dco_core.spice.

Floorplan (um; y = 0 is the mirror axis): the a half (a1, a2, outp, a4, the even fine units and the dither unit,
the a1 coarse caps) above the axis, the b half its mirror image below. Left to right: the ring (stages 4, 3, 2, 1),
the fine bank, the coarse bank (each cap_cmim over its bottom-plate switch). Fine bank: a tile a unit, six columns
by three rows in each half (the a half's 16 even fine units and the dither unit, the b half's 16 odd units; the a
half's last tile and the b half's last two are empty). Under each unit's cmim lie only its own devices: its
bottom-plate switch under the plate's edge, the drain climbing straight into the plate (Via1 to Via4 at one point),
its two-inverter driver beside it, and three Metal3 tracks (the inputs of the column's units, led down from the
edge, or vss below them). A vss guard runs round every tile on Metal5, F_GAP from the plate at its sides and 0.72
um above and below it, with vss lines under it on Metal4 and Metal3 (and Metal2 on the tie lines), so that no
unit's plate, drain or via pad has another unit's for its neighbour. a1 (b1) climbs to Metal5 at the ring's end and
to TopMetal1 beside the bank, where three strips, each as tall as a row's plates and over them, run to a bar along
the bank's right edge and on into the coarse bank's TopMetal1, which joins its caps' top plates; the strips stay
at least TM_OFF from the axis, so that a1's and b1's TopMetal1 stay apart. Every tile is one drawing (rows 0 and 2
its mirror image), so every unit, the dither unit too, has the same capacitance on its bottom plate. Ring: PMOS rows
on both sides of the axis in one n-well with vr along the axis; NMOS rows outside; vss along the cell's top and
bottom edges. Each half's channel, between its PMOS and NMOS rows, wires the stages on Metal2 (vertical) and Metal3
(horizontal); Metal4 crosses the axis for the latch pairs and for stage 1's inputs. Sizes come from the subcircuit
and positions from the device cells' extents, so a re-sized schematic is redrawn by running this again.

Run by `make layout`: KLayout draws the kit's PCells (build/layout/devices.gds, then the ties, whose lengths follow
the plan, in taps.gds), gdstk places them and draws the wiring into build/layout/fiel_dco_core.gds (top cell
fiel_dco_core), and `klayout -zz -r build/layout/png.py` (pya.LayoutView with the kit's layer colours) writes
docs/plots/layout_dco.png. `signoff run signoff/fiel_dco.toml --only drc,lvs,pex` passes on the result: 105.35 x
35.86 um (3777.9 um2), 246 devices matched, 387 fF of extracted wiring, of which 41.5 fF on a1 and 41.5 fF on b1
(5.4 fF of that to the fine units' bottom plates) and 3.9 fF between them. Each of the 33 bottom plates carries
2.33 fF of extracted wiring (all within 0.3 % of their mean), about 0.31 fF of it to its own tuned node, and none
over 0.002 fF to another unit's plate or to the other tuned node (sums of the extracted netlist's capacitors). It
passed the same three, the plates as even, redrawn with the fine cmims at 1.6 and 2.0 um and their switches at 0.3
and 0.6 um (2.0 um makes the cell 0.8 um taller), with the coarse caps 15 % larger in area (on an earlier set of
sizes), with every MOS width doubled, and with the coarse caps doubled (the planned fault coarse_unit_doubled).
"""
import json
import math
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
M5_GAP = 0.60              # the coarse caps' bottom plates: M5.f 0.6 between plates over 10 um
MIM_TM1 = 0.60             # MIM.e: TopMetal1 0.6 from a MIM it does not enter
Y_SW = 0.90                # coarse switches' Activ above the axis: the axis tie's pSD (0.53) plus pSD.j 0.3
Y_M5 = 0.40                # caps' bottom plates above the axis: 0.8 apart across it (M5.e)
TAP_F = 0.60               # the fine bank's vss ties (ptap1) across
F_GAP = 0.50               # a fine unit's bottom plate to the vss guard beside it (Metal5). The extraction couples a
                           # plate's side to its nearest Metal5 only, 53.1 aF/um over (gap + 0.02 um), the larger
                           # part of each unit's off-state parasitic: 2.47 / 2.29 / 2.17 fF on each bottom plate at
                           # 0.4 / 0.5 / 0.6 um, the cell 1 um wider each step
W_G = 0.20                 # the guard's lines (M5.a), and the vss lines under them on Metal4 and Metal3
TM_OFF = 4.20              # the fine bank's TopMetal1 at least this far from the axis: a1's and b1's 8.4 um apart,
                           # past the extraction's 8 um reach (fine-bank TopMetal1 drawn 5 and 7 um apart added 0.31
                           # and 0.23 fF of a1-b1 coupling)


def grid(v, step=0.005, up=False):
    """v on the drawing grid (the deck's 5 nm), rounded up or down."""
    n = v / step
    return round((math.ceil(n - 1e-6) if up else math.floor(n + 1e-6)) * step, 6)


# ---------------------------------------------------------------- the schematic's device lines
def subckt(path, name="fiel_dco_core"):
    """{instance: (nodes, model, {w, l, ng} in um)} of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.S | re.M | re.I).group(1)
    found = {}
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or "cparasitic" in words:
            continue   # comments, and any ideal wire load (cparasitic), which no layout draws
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
        psd = boxes(cell, "pSD")                                # a PMOS cell's own pSD, (x0, x1)
        self.psd = (min(b[0] for b in psd), max(b[2] for b in psd)) if psd else None


# ---------------------------------------------------------------- the devices and their cells
STAGES = [("a1", "b1"), ("a2", "b2"), ("outp", "outn"), ("a4", "b4")]   # stage 1..4: (a node, b node)
FINE = [[str(k) for k in range(0, 32, 2)] + ["dith"], [str(k) for k in range(1, 32, 2)]]   # each half's columns
COARSE = sorted((int(m.group(1)) for m in (re.match(r"XCC(\d+)a1$", n) for n in NET) if m), reverse=True)


def ring_devs(k, h):
    """Stage k's devices in half h: main and latch pairs, named by their output node."""
    out = STAGES[k][h]
    return {role: f"X{role}{out}" for role in ("MP", "MN", "MLP", "MLN")}


def unit_devs(unit):
    """A fine unit's cmim, its bottom-plate switch and its driver devices (the dither unit is a copy of a fine
    unit)."""
    f = "dith" if unit == "dith" else f"f{unit}"
    k = "D" if unit == "dith" else unit
    return {"cap": f"XCF{k}", "sw": f"XMF{k}", **{t: f"X{t}{f}" for t in ("DON", "DOP", "DIP", "DIN")}}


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
SW = geo(unit0["sw"])
DRV = {t: geo(unit0[t]) for t in ("DON", "DOP", "DIP", "DIN")}
for u in FINE[0] + FINE[1]:   # one unit drawn for all: every fine unit and the dither unit alike
    assert all(KEY[i] == KEY[j] for i, j in zip(unit_devs(u).values(), unit0.values())), f"unit {u} differs"
Y_TAP = N_BOT + N_H + TAP_N                   # the ring's vss tie along the top edge
Y_VSS = Y_TAP + TAP / 2

# ---------------------------------------------------------------- the fine bank: a tile a unit
# Each unit (and the dither unit) is a tile: its cmim's bottom plate in the middle; a vss guard on the tile's edges
# (Metal5, F_GAP from the plate's sides and (P_Y - F_PLATE - W_G) / 2 above and below it, with vss lines under it on
# Metal4 and Metal3, and Metal2 beside the drains); under the plate only the unit's own devices, its switch's drain
# climbing straight into the plate, and three Metal3 tracks. Every tile is the same drawing (rows 0 and 2 mirrored),
# so every unit's bottom plate sees the same capacitance, none of it to another unit. Tile coordinates: x from the
# tile's left guard line, y from its vss tie's centre line (the row's guard line) to the n-well's (the next guard
# line). Three devices side by side: R the input inverter (DIN below, DIP above in the well), L the output inverter
# (DON, DOP), S the switch, whose drain sits under the plate's right edge.
F_MIM, F_M5, _ = cap_boxes(unit0["cap"])
F_W = F_MIM[2] - F_MIM[0]                                      # the cmim's side
assert abs(F_W - (F_MIM[3] - F_MIM[1])) < 1e-6, "the fine cmims are drawn square"
F_PLATE = F_M5[2] - F_M5[0]                                    # its bottom plate's side (MIM.c 0.6 around)
FP = grid(max([SW.w] + [g.w for g in DRV.values()]) + 0.26, 0.01, up=True)   # R, L, S apart (Act.b, M1.b)
F_PAD = 0.45                                                   # the f pad's Metal1, Via1 at its top
P_X = grid(F_PLATE + 2 * F_GAP + W_G, 0.01, up=True)           # tile pitch along x
W_X = W_Y = W_G
Y_N = TAP_F / 2 + TAP_N                                        # NMOS Activ bottoms
P_Y = max(P_X, grid(F_PLATE + PADT, 0.01, up=True))            # along y: a plate and TM1.b (see T_S), or what the
                                                               # devices need
for _ in range(20):
    Y_D = max(Y_N + SW.h / 2, grid(P_Y / 2 - F_PLATE / 2 + 0.15, up=True))   # the switch's drain via stack: its
                                                               # Via4 inside the plate by 0.055 (V4.c)
    Y_S = Y_D - SW.h / 2                                       # the switch's Activ bottom
    E_S = Y_S + SW.h                                           # its top, its gate contact above
    Y_P = max(E_S, Y_N + DRV["DON"].h, Y_N + DRV["DIN"].h) + WELL_GAP   # PMOS Activ bottoms
    C_H = Y_P + DRV["DOP"].h + 0.20                            # the h and f contacts, above the PMOS
    Y_F = C_H + F_PAD - 0.145                                  # the f landing (Via1, Via2 onto its track)
    need = Y_F + 0.15 + 0.21 + W_G / 2 + 0.30                  # the landing's Metal3 pad, M3.b, and in row 0 the vss
    if need <= P_Y:                                            # track below it down to guard line 0's Metal3 (M2.b
        break                                                  # to the mirrored tile's landing needs less)
    P_Y = grid(need, 0.01, up=True)
T_S = round(P_Y - PADT, 6)       # the tuned node's TopMetal1 strip over each row: as tall as TM1.b allows, so that it
                                 # covers its plates whole and the strips leave no plate's edge between them
Y_V = Y_P + DRV["DIP"].h / 2                                   # the vdco rail (Metal2) over the PMOS sources
XD = round(P_X / 2 + F_PLATE / 2 - 0.20, 6)                    # the drain: its Via4 0.105 inside the plate (V4.c)
XG_S = round(XD - (sum(SW.strips[1]) / 2 - SW.xg), 6)
XG_L = round(XG_S - FP, 6)
XG_R = round(XG_L - FP, 6)
XF = round(XG_R - 0.20, 6)                                     # the f contact, left of the gate: M1.b to h
X_T = [round(XF + j * PITCH, 6) for j in range(3)]            # the tracks: j for the unit in row j below
ACT_R0 = XG_R - max(DRV["DIN"].xg - DRV["DIN"].act[0], DRV["DIP"].xg - DRV["DIP"].act[0])  # R's Activ left
ACT_S1 = XG_S + SW.act[2] - SW.xg                              # S's Activ right
SEG = (round(X_T[-1] + 0.36, 6), round(P_X + X_T[0] - 0.36, 6))   # Metal3 lane pieces between the tracks
assert X_T[0] - 0.36 >= W_X / 2, "the f tracks too near the tile's edge"
assert SEG[0] <= XD - 0.19 - 0.30, "the f tracks too near the drain's via stack"
assert XD + 0.19 + 0.21 <= P_X - W_X / 2, "the drain's via pads too near the guard's Metal3/Metal4 lines"
assert Y_D - 0.095 >= P_Y / 2 - F_PLATE / 2 + 0.05, "the drain's Via4 outside the plate"
assert ACT_R0 + P_X - ACT_S1 >= 0.5, "tiles' devices too close"
ROWS = 3
NCOL = -(-max(map(len, FINE)) // ROWS)                         # tile columns
TILE = [(i // ROWS, i % ROWS) for i in range(NCOL * ROWS)]    # unit i of a half: (column, row)
L_Y = [round(TM_OFF - P_Y / 2 + T_S / 2 + k * P_Y, 6) for k in range(ROWS + 1)]   # the guard's horizontal lines
                                                               # (a half): row 0's strip from TM_OFF up
ROW = [(L_Y[1], -1), (L_Y[1], 1), (L_Y[3], -1)]                # row r: its tie line and which way it faces
# rows 0 and 1 share the tie on line 1, rows 1 and 2 the well on line 2; row 0's well is on line 0, row 2's tie on
# line 3, the top one
WELL_A = (round(L_Y[0] - 1.20 - TAP, 6), round(L_Y[1] - (Y_P - 0.31), 6))   # row 0's n-well (NW.c 0.31 around
                                                               # the PMOS), its vdco tie along the bottom
WELL_B = (round(L_Y[1] + Y_P - 0.31, 6), round(L_Y[3] - (Y_P - 0.31), 6))   # rows 1 and 2's, ties at the ends
M5_H = max(cap_boxes(f"XCC{j}a1")[1][3] - cap_boxes(f"XCC{j}a1")[1][1] for j in COARSE)
Y_TOP = max(Y_TAP + TAP + 0.03, Y_M5 + M5_H, L_Y[3] + TAP_F / 2 + 0.03)   # the cell's top edge (pSD 0.03 out)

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
# left vdco ties, NBL.e from the ring's NMOS; further right if the upper well's ties would come within NW.b1 (1.8)
# of the ring's vr well
X_NTAP0 = RING_END + (NBL_N if WELL_B[0] - (P_TOP + 0.31) >= 1.80 else 0.80 + 1.80 + 0.50)
X_G = [round(X_NTAP0 + TAP + NBL_N - ACT_R0 + c * P_X, 6) for c in range(NCOL + 1)]   # the guard's vertical lines
X_NTAP1 = X_G[-2] + ACT_S1 + NBL_N            # right vdco ties
X_VSS_F = X_NTAP0 - 0.60                      # the fine bank's vss riser (Metal2), left of its left ties
X_VDCO = X_NTAP1 + TAP + 0.60                 # vdco riser (Metal3), right of the right ties
X_UP = RING_END + 0.60                        # a1 climbs from its Metal3 track to Metal5 here
X_TV = X_G[0] - W_X / 2 - 0.24 - PAD5 / 2     # ... and on to TopMetal1 here, next to the fine bank's guard (M5.e):
                                              # a1's TopMetal1 kept off stage 1's devices, whose b1 nodes it couples
X_ST = X_VDCO + 0.30                          # the fine bank's TopMetal1 meets the coarse bank's here
Y_STRIP = [oy + t * P_Y / 2 for oy, t in ROW]   # the tuned node's TopMetal1 strips, one over each row of plates
Y_SPINE = Y_STRIP[0]                          # the coarse bank's TopMetal1 meets the lowest
# the coarse caps' TopMetal1 strap: inside the smallest top plate, PADT tall, 0.10 below its top
Y_CSTRAP = min(cap_boxes(f"XCC{j}a1")[2][3] + Y_M5 - cap_boxes(f"XCC{j}a1")[1][1] for j in COARSE) - PADT - 0.10
# the junction of the fine bank's TopMetal1 with the coarse bank's: one bottom edge for both boxes there, so no
# TM1.b step between them whatever the caps' sizes
Y_JOIN = min(Y_CSTRAP, Y_SPINE - PADT / 2, Y_STRIP[0] - T_S / 2)
assert X_TV >= X_UP, "no room for a1's climb beside the fine bank"
X_VSS_C = X_ST + 0.70                         # the coarse bank's vss riser (Metal2)
X_CAP, x = {}, X_ST + PADT / 2 + MIM_TM1      # each cap's MIM left edge
for j in COARSE:
    mim, m5, _ = cap_boxes(f"XCC{j}a1")
    X_CAP[j] = x
    x += (m5[2] - mim[0]) + M5_GAP + (mim[0] - m5[0])
X_END = x - M5_GAP - (mim[0] - m5[0]) + 0.20  # the cell's right edge
X_TIE = (X_NTAP0 - 0.74, X_NTAP1 + TAP + 0.74)   # the top edge's ties end there, NBL.f from the vdco ties
T_TOP = [tap("ptap1", X_TIE[0] - 0.03, TAP), tap("ptap1", X_END - 0.03 - X_TIE[1], TAP)]
T_FINE = tap("ptap1", X_G[-1] - X_G[0] + 0.60, TAP_F)
X_WA = max(X_G[0], RING_END + 0.50 + 2 * 0.24 + 3.20)   # row 0's vdco tie starts here: its nBuLay and the ring's vr
                                              # tie's (each 0.24 out, the tie to RING_END + 0.5) 3.2 apart (NBL.c)
T_WELL = [tap("ntap1", X_NTAP1 + TAP - X_WA, TAP), tap("ntap1", TAP, WELL_B[1] - WELL_B[0] - 1.2)]
CELLS.update(make_cells(dict(T_TOP + T_WELL + [T_FINE, tap("ptap1", X_END - X_VSS_C + 0.30, TAP),
                                               tap("ntap1", RING_END - X0 + 1.0, TAP)]), "taps"))

# ---------------------------------------------------------------- drawing
TOP = gdstk.Cell("fiel_dco_core")


class Draw:
    """Draws in the a half's coordinates; s = -1 mirrors every shape and device about the axis (the b half). A fine
    tile's drawing has its own coordinates: x from ox, y from oy, facing up (t = 1) or down (t = -1)."""
    def __init__(self, s=1, ox=0.0, oy=0.0, t=1):
        self.s, self.ox, self.oy, self.t = s, ox, oy, t

    def tile(self, ox, oy, t):
        return Draw(self.s, ox, oy, t)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = self.ox + x0, self.ox + x1
        y0, y1 = self.s * (self.oy + self.t * y0), self.s * (self.oy + self.t * y1)
        TOP.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *LAYER[layer]))

    def sq(self, layer, x, y, w, h=None):
        h = w if h is None else h
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def place(self, key, x, y):
        TOP.add(gdstk.Reference(CELLS[key], (self.ox + x, self.s * (self.oy + self.t * y)),
                                x_reflection=self.s * self.t < 0))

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
        TOP.add(gdstk.Label(text, (self.ox + x, self.s * (self.oy + self.t * y)), layer=LAYER[layer][0],
                            texttype=TEXT))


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


def draw_unit(d, unit, r):
    """One fine tile in its own coordinates (see the fine bank's plan): the unit's cmim, its switch with the drain
    straight up into the cmim's bottom plate, its two-inverter driver, and the f input onto track r."""
    u = unit_devs(unit)
    sw = Placed(d, u["sw"], XG_S, Y_S)
    don, dop = Placed(d, u["DON"], XG_L, Y_N), Placed(d, u["DOP"], XG_L, Y_P)
    din, dip = Placed(d, u["DIN"], XG_R, Y_N), Placed(d, u["DIP"], XG_R, Y_P)
    d.place(KEY[u["cap"]], P_X / 2 - (F_MIM[0] + F_MIM[2]) / 2, P_Y / 2 - (F_MIM[1] + F_MIM[3]) / 2)
    # the switch's drain (right strip): Via1 to Via4 at one point, into the bottom plate above; its source (left
    # strip) down to the vss tie
    assert abs(sw.strips[1] - XD) < 1e-6
    strap(d, sw, Y_D, 1)
    d.via(2, XD, Y_D, lo=PADS, hi=PADS)
    d.via(3, XD, Y_D, lo=0, hi=PADS)
    d.via(4, XD, Y_D, lo=0, hi=0)
    # the switch's gate (gk): poly pad and contact above its Activ, Metal1 to the output inverter's drains
    d.box("GatPoly", XG_S - 0.15, E_S + 0.11, XG_S + 0.15, E_S + POLY_BAR[1])
    d.box("Cont", XG_S - 0.08, E_S + CONT_AT, XG_S + 0.08, E_S + CONT_AT + 0.16)
    xo = dop.strips[1]
    d.box("M1", xo - 0.08, E_S + CONT_AT, XG_S + 0.13, E_S + CONT_AT + 0.16)
    d.box("M1", xo - 0.08, don.y0, xo + 0.08, dop.y1)
    # output inverter (hk -> gk): poly joined across the well edge, hk contact above its PMOS
    d.box("GatPoly", XG_L - 0.065, don.poly[1] - 0.05, XG_L + 0.065, dop.poly[0] + 0.05)
    d.box("GatPoly", XG_L - 0.15, C_H - 0.07, XG_L + 0.15, C_H + 0.23)
    d.box("Cont", XG_L - 0.08, C_H, XG_L + 0.08, C_H + 0.16)
    # input inverter (f -> hk): drains joined up to the hk wire, which runs right to the output inverter's contact
    xh = sorted((din.strips[1], dip.strips[1]))
    d.box("M1", xh[0] - 0.08, din.y0, xh[1] + 0.08, C_H + 0.16)
    d.box("M1", xh[0] - 0.08, C_H, XG_L + 0.13, C_H + 0.16)
    # its gate: poly joined across the well edge and on up past the PMOS to the f contact, left of the gate
    d.box("GatPoly", XG_R - 0.065, din.poly[1] - 0.05, XG_R + 0.065, dip.poly[0] + 0.05)
    d.box("GatPoly", XG_R - 0.065, dip.poly[1] - 0.05, XG_R + 0.065, C_H)
    d.box("GatPoly", XF - 0.15, C_H - 0.07, XG_R + 0.065, C_H + 0.23)
    d.box("Cont", XF - 0.08, C_H, XF + 0.08, C_H + 0.16)
    d.box("M1", XF - 0.17, C_H, XF + 0.17, C_H + F_PAD)
    d.via(1, XF, Y_F, lo=0)
    d.hwire("M2", XF, X_T[r], Y_F, PAD)                       # onto track r
    d.via(2, X_T[r], Y_F, lo=PADS)                             # M2.d: 0.144 um2 where r = 0
    # sources: the NMOS down to the vss tie, the PMOS onto the vdco rail
    for m in (sw, don, din):
        d.box("M1", m.strips[0] - 0.08, 0.0, m.strips[0] + 0.08, m.y0 + 0.10)
    for m in (dop, dip):
        strap(d, m, Y_V, 0)
    d.box("pSD", dip.x0 - 0.18, Y_P - 0.30, dop.x1 + 0.18, dop.y1 + 0.30)   # both PMOS' pSD in one: no notch


def draw_fine(d, h):
    """The fine bank of half h: a tile a unit (the a half's last tile and the b half's last two empty: 17 and 16
    units in 6 x 3 tiles), the guard (Metal5) with vss lines under it on Metal4 and Metal3 (and Metal2 on the tie
    lines), the f tracks, the ties, wells and vdco rails, and the tuned node's TopMetal1 strips over the rows."""
    units = FINE[h]
    for i, (c, r) in enumerate(TILE):
        if i < len(units):
            draw_unit(d.tile(X_G[c], *ROW[r]), units[i], r)
    # the f tracks (Metal3), one for each row of a tile column: the unit's input from the edge down to its tile;
    # below that (and all of an empty tile's) the same track on vss, ending on guard line 0's Metal3, so that every
    # plate has the same three tracks under it
    for c in range(NCOL):
        for j in range(ROWS):
            x, i = X_G[c] + X_T[j], c * ROWS + j
            if i < len(units):
                oy, t = ROW[j]
                y = oy + t * Y_F
                d.vwire("M3", x, y, Y_TOP)
                d.label("M3", "dith" if units[i] == "dith" else f"f{units[i]}", x, Y_TOP - 0.10)
                if y - 0.40 > L_Y[0] + W23 / 2:
                    d.vwire("M3", x, L_Y[0], y - 0.40)
            else:
                d.vwire("M3", x, L_Y[0], L_Y[-1])
    # the guard: Metal5 lines around every tile, F_GAP from each plate's sides, with vss lines under them on Metal4
    # and Metal3 (pieces between the f tracks) and, on the tie lines, Metal2; stacked vias at every crossing
    x0, x1 = X_G[0] - W_X / 2, X_G[-1] + W_X / 2
    y0, y1 = L_Y[0] - W_Y / 2, L_Y[-1] + W_Y / 2
    for xg in X_G:
        d.box("M5", xg - W_X / 2, y0, xg + W_X / 2, y1)
        for layer in ("M4", "M3"):
            d.vwire(layer, xg, y0, y1)
    for k, y in enumerate(L_Y):
        d.box("M5", x0, y - W_Y / 2, x1, y + W_Y / 2)
        d.hwire("M4", x0, x1, y)
        if k == 0:
            d.hwire("M3", x0, x1, y)
        else:
            for c in range(-1, NCOL):
                d.box("M3", max(x0, X_G[0] + c * P_X + SEG[0]), y - W23 / 2, min(x1, X_G[0] + c * P_X + SEG[1]),
                      y + W23 / 2)
        for xg in X_G:
            d.via(4, xg, y)
            d.via(3, xg, y)
            if k % 2:
                d.via(2, xg, y)
                d.via(1, xg, y)
        if k % 2:                                              # lines 1 and 3: the vss ties
            d.hwire("M2", x0, x1, y)
            for xg in X_G:                                     # and up the vertical lines to below the vdco rails,
                d.vwire("M2", xg, y - (Y_P - 0.25), min(y + Y_P - 0.25, y1))   # beside the drains' Metal2 pads
            d.place(T_FINE[0], X_G[0] - 0.30, y - TAP_F / 2)
            d.box("M1", X_VSS_F - 0.15, y - TAP_F / 2 + 0.03, X_VSS_C + 0.15, y + TAP_F / 2 - 0.03)
            if abs(y - Y_VSS) < TAP / 2 + TAP_F / 2 + 0.15:        # near the top edge's tie: joined to it (M1.b)
                for xa, xb in ((X_VSS_F - 0.15, X_G[0] - 0.30), (X_G[-1] + 0.30, X_VSS_C + 0.15)):
                    d.box("M1", xa, min(y, Y_VSS) - 0.27, xb, max(y, Y_VSS) + 0.27)
            d.via(1, X_VSS_F, y)
    d.vwire("M2", X_VSS_F, L_Y[1], max(L_Y[3], Y_VSS), PAD)    # the fine bank's vss riser, on to the ring's tie
    d.via(1, X_VSS_F, Y_VSS)
    # n-wells with vdco ties at both ends, the vdco rails (Metal2) over the PMOS sources, out to the riser
    # (row 0's well, next to the ring's vr well, has its tie along its bottom instead: NW.b1 1.8 from that well)
    ys = [L_Y[1] - Y_V, L_Y[1] + Y_V, L_Y[3] - Y_V]
    ya, yb = WELL_A[0] + 0.60 + TAP / 2, (WELL_B[0] + WELL_B[1]) / 2
    d.box("NWell", X_G[0] - 0.30, WELL_A[0], X_NTAP1 + TAP + 0.50, WELL_A[1])
    d.place(T_WELL[0][0], X_WA, WELL_A[0] + 0.60)
    d.box("NWell", X_NTAP0 - 0.50, WELL_B[0], X_NTAP1 + TAP + 0.50, WELL_B[1])
    for xt in (X_NTAP0, X_NTAP1):
        d.place(T_WELL[1][0], xt, WELL_B[0] + 0.60)
        d.via(1, xt + TAP / 2, yb)
    d.via(1, X_NTAP1 + TAP / 2, ya)
    d.vwire("M2", X_NTAP0 + TAP / 2, ys[1], ys[2], PAD)
    d.vwire("M2", X_NTAP1 + TAP / 2, ya, ys[2], PAD)
    d.hwire("M2", X_G[0], X_VDCO, ys[0], PAD)
    for y in ys[1:]:
        d.hwire("M2", X_NTAP0 + TAP / 2, X_VDCO, y, PAD)
    for y in ys:
        d.via(2, X_VDCO, y)
    # the tuned node: up from its Metal3 track at X_UP to Metal5, and to TopMetal1 at X_TV, off stage 1; three
    # TopMetal1 strips, each over a row of plates and as tall as they are, so that no plate's edge lies between two
    # strips, joined by a bar along the bank's right edge (the strips' ends face only the guard there) and on to the
    # coarse bank's TopMetal1 at X_ST
    d.stack(X_UP, Y_C, 3, 5)
    d.vwire("M5", X_UP, Y_C, Y_STRIP[0], PAD5)
    d.hwire("M5", X_UP, X_TV, Y_STRIP[0], PAD5)
    d.via(5, X_TV, Y_STRIP[0], lo=PAD5, hi=PADT)
    for k, y in enumerate(Y_STRIP):
        d.box("TM1", X_TV - PADT / 2 if k == 0 else x0, y - T_S / 2, x1 + PADT, y + T_S / 2)
    d.box("TM1", x1, Y_STRIP[0] - T_S / 2, x1 + PADT, Y_STRIP[-1] + T_S / 2)
    d.box("TM1", x1, Y_JOIN, X_ST, Y_SPINE + PADT / 2)   # to the coarse bank's; no TM1.b notch by it
    return (X_VDCO, max(ys))


def draw_coarse(d, h):
    """The coarse caps in a row (bit 3 first), each over its switch; TopMetal1 joins their top plates and meets
    the fine bank's spine at X_ST."""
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
    # the strap (Y_CSTRAP) runs inside the smallest top plate, off the plates' edges that face the b half (a1-b1
    # coupling)
    d.box("TM1", X_ST - PADT / 2, Y_JOIN, tm[0][0] + 0.10,
          max(Y_CSTRAP + PADT, Y_SPINE + PADT / 2))              # from the spine into the top plate: no TM1.b notch
    d.box("TM1", X_ST - PADT / 2, Y_CSTRAP, (tm[-1][0] + tm[-1][2]) / 2, Y_CSTRAP + PADT)


def draw_edges(d):
    """vss along the top edge (ptap1 and Metal1) over the ring and over the coarse bank; the fine bank's own tie
    runs along its top (guard line 3), joined to both by the vss risers."""
    d.place(T_TOP[0][0], 0.03, Y_TAP)
    d.box("M1", 0.0, Y_TAP + 0.03, X_VSS_F + 0.15, Y_TAP + TAP - 0.03)
    d.place(T_TOP[1][0], X_TIE[1], Y_TAP)
    d.box("M1", X_TIE[1], Y_TAP + 0.03, X_END, Y_TAP + TAP - 0.03)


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
    y = max(Y_VSS, L_Y[3])
    d.vwire("M2", X_VSS_C, -y, y, PAD)
    for y in (Y_VSS, L_Y[1], L_Y[3]):
        d.via(1, X_VSS_C, y)
        d.via(1, X_VSS_C, -y)
    d.via(1, X_VSS_C, 0.0)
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
