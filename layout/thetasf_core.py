#!/usr/bin/env python3
"""thetasf_core: draws the core of thetasf, the leaf cells sf_biquad and sf_replica.

One klayout.db script, specific to these two blocks: it places the kit's own PCells (library
SG13_dev: pmos, nmos, cmim, ntap1, ptap1, via_stack), one at a time, and wires them with
straight metal. Every port is labelled on metal in the top of each cell. Run by `make layout`
with $PYTHON_EXE (which has the klayout module); writes build/layout/CELL.gds (never committed).

    $PYTHON_EXE layout/thetasf_core.py [OUTDIR]

Units are um throughout; the database unit is 1 nm.
"""

import os
import sys

_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [_PY, os.path.join(_PY, "pycell4klayout-api", "source", "python")]

import atexit  # noqa: E402
import shutil  # noqa: E402
import tempfile  # noqa: E402

# The kit's PCell library writes preprocessed modules into the temp folder under fixed names and
# removes them; two runs at once (the planted faults' builds run side by side) removed each
# other's files. Each run takes a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="thetasf_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# Drawing layers (layer, datatype) of the kit's layer map, and the text layers for port labels.
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {name: (num, 25) for name, (num, _) in LAYER.items() if name.startswith(("Metal", "TopMetal"))}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def um(v):
    """um to database units (1 nm)."""
    return int(round(v * 1000))


class Drawer:
    """One cell of the layout, with the few ways this script draws into it."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.lib = db.Library.library_by_name("SG13_dev", "sg13g2")
        self._pcells = {}

    def layer(self, name, text=False):
        num, dt = TEXT[name] if text else LAYER[name]
        return self.ly.layer(num, dt)

    def pcell(self, kind, **params):
        """A variant of the kit's PCell KIND; parameters as strings ('2u'), as the kit expects."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self._pcells:
            decl = self.lib.layout().pcell_declaration(kind)
            pid = self.lib.layout().pcell_id(kind)
            vals = {p.name: p.default for p in decl.get_parameters()}
            vals.update(params)
            lib_cell = self.lib.layout().add_pcell_variant(pid, [vals[p.name] for p in decl.get_parameters()])
            self._pcells[key] = self.ly.add_lib_cell(self.lib, lib_cell)
        return self._pcells[key]

    def place(self, kind, x, y, rot=0, mirror=False, **params):
        """Places one PCell with its origin at (x, y) um; returns the instance."""
        ci = self.pcell(kind, **params)
        t = db.Trans(rot, mirror, um(x), um(y))
        inst = self.cell.insert(db.CellInstArray(ci, t))
        if kind in ("ntap1", "ptap1"):
            # The kit's KLayout LVS deck reads the PCell's 'well' / 'sub!' labels as the mark of
            # an ntap1 / ptap1 device between the tie and a well net of its own; the schematics
            # (and Magic) take a tap as a contact. So a tap is drawn as the PCell's shapes
            # without those labels: the same geometry, a contact in both LVS decks.
            inst.flatten()
            for num, dt in ((63, 0), (31, 0), (40, 0)):
                shapes = self.cell.shapes(self.ly.layer(num, dt))
                for s in [s for s in shapes.each() if s.is_text() and s.text_string in ("well", "sub!")]:
                    shapes.erase(s)
            return None
        return inst

    def bbox(self, inst, layer=None):
        """Bounding box of an instance (of one layer if given), in um."""
        if layer is None:
            b = inst.bbox()
        else:
            b = inst.bbox(self.layer(layer))
        return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def wire(self, layer, x1, y1, x2, y2, w):
        """A straight wire of width w from (x1, y1) to (x2, y2): horizontal or vertical."""
        h = w / 2
        if y1 == y2:
            self.rect(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
        elif x1 == x2:
            self.rect(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)
        else:
            raise ValueError("wires are straight")

    def via(self, x, y, bottom, top, cols=1, rows=1):
        """A via stack (kit PCell) centred at (x, y) from metal BOTTOM to metal TOP."""
        inst = self.place("via_stack", 0, 0, b_layer=bottom, t_layer=top,
                          vn_columns=cols, vn_rows=rows, vt1_columns=cols, vt1_rows=rows,
                          vt2_columns=cols, vt2_rows=rows)
        x1, y1, x2, y2 = self.bbox(inst)
        inst.transform(db.Trans(um(x - (x1 + x2) / 2), um(y - (y1 + y2) / 2)))
        return inst

    def label(self, layer, text, x, y):
        """A port label on metal LAYER at (x, y): the point must lie on that net's metal."""
        self.cell.shapes(self.layer(layer, text=True)).insert(db.Text(text, um(x), um(y)))


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


def write(ly, cell, outdir):
    """Writes CELL alone (with its PCell subcells) to OUTDIR/CELL.gds."""
    os.makedirs(outdir, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.clear_cells()
    opt.add_cell(cell.cell_index())
    path = os.path.join(outdir, cell.name + ".gds")
    ly.write(path, opt)
    return path


# =============================================================================================
# sf_biquad: the filter core (ip/sf_biquad.spice), drawn with the kit's PCells.
#
# draw_sf_biquad(ly) returns the cell "sf_biquad"; thetasf_core.py imports it. Units are um.
#
# Floorplan, bottom to top: the MIM array (29 x 11 units of cap_cmim 10u x 10u at a 12 um pitch,
# y 0..131), a channel of tracks (TopMetal1 ap and an at y 138 and 142, then twelve Metal3 tracks
# outp outn vss pm pmb vcn xr yr nbias inp inn vdd at y 146..162.5), and one row of transistors
# (active from y 166) whose every terminal drops straight down to its track (Metal2; Metal4 from a
# Metal3 bar, turned to Metal2 at y 164.6). The ports are labelled on the Metal3 tracks at their left
# ends (x = -184.5, the cell's left edge).
#
# Matching, and the gradient each arrangement cancels:
# - MIM array. The active units fill 27 columns x 9 rows; a ring of dummies surrounds them, so every
#   active unit has a unit on each side. Column by column (x grows to the right, C = Cd block):
#       ppp nnnnnn ppp  C C C  nnn pppppp nnn          p = Ca_p (A = ap on the top plate, O = outp)
#                                                      n = Ca_n (A = an, O = outn)
#   Each Ca column holds 9 units, rows 0..8, so every column is symmetric about the centre row: a
#   linear gradient in y changes every column, hence Ca_p, Ca_n and Cd, by the same fraction. The
#   right half is the left half mirrored with p and n exchanged, and within the left half the p
#   and n columns have equal sums of x (also with the 4 um extra space, G_X, at each p/n boundary,
#   placed mirror-symmetrically): the centroids of Ca_p and Ca_n are both at x = 0, so a linear
#   gradient in x changes neither. Cd (22 units) is rows 0..7 of the centre column (8) and rows
#   1..7 of the two next columns (7 + 7): its centroid is the array's centre in x, and 0.18 of a
#   pitch (2.2 um) below Ca's in y, so a linear gradient of 1 %/mm in y changes Cd against Ca by
#   22 ppm (before, with 23 units, it cancelled).
#   Dummies: the ring (vss, plates merged); the top row's dummies are shorted to their column's A
#   (its top plate runs through them to the channel), (0, 9) and (-1, 9) to outp, (1, 9) to outn;
#   (-1, 0) and (1, 0) inside the array are vss; (0, 8) and (-1, 8) are shorted to outp, (1, 8) to
#   outn, their bottom plates joined to the dummy above them (Cg_p, Cg_n and one Cd unit until the
#   neutralisers of design review R14 re-centred Cb). Shorted dummies leave the LVS match.
#   The columns come in groups of three and six (not p n n p ...) and the p/n boundaries have G_X of
#   extra space: the side coupling of the thick TopMetal1 plates is about 0.1 fF/um, and the finer
#   pattern gave 142 fF from ap to an and 147 fF from outp to outn (extraction, first cut); this
#   one gives 39 and 62 fF.
# - Wiring of the array: in each column the top plates (TopMetal1) and the bottom plates (Metal5)
#   are merged into straight stripes; A leaves upward on TopMetal1 through the column's top dummy
#   to the TopMetal1 tracks (the n columns pass under the ap track on a Metal5 bridge); O leaves on
#   a Metal4 line under the column's top dummy to its Metal3 track. The Cd block's columns are joined
#   by straps in the gaps. The bottom plates are the outputs (as the schematic orients the units),
#   so the plates' capacitance to the substrate lands on outp/outn (adds to Cb), not on A.
# - M1p and M1n: ABBA in one row: M1p in two halves (W=16u L=2u ng=2 each, its own n-well each,
#   centres at x = -12.64 and +12.64), M1n whole (W=32u ng=4) in the middle well (centre x = 0).
#   The centroids coincide (x = 0): a linear x gradient cancels; all sit at one y, so a linear y
#   gradient moves both alike. Each well is tied to its own source (outp, outn) by an ntap1 strip
#   on the source stripes; the wells are 4 um apart (different nets).
# - The neutralisers MNn and MNp (design review R14; three of M1's 8u x 2u fingers each, own
#   n-well on their output): MNn (gate inp, on outn) | M1p | M1n | M1p | MNp (gate inn, on outp),
#   in M1's row, mirrored about x = 0, each beside an outer half of M1p, 4 um from it. The
#   differential feedthrough goes as (C_M1p + C_M1n) - (C_MNp + C_MNn): the neutralisers' pair
#   has its centroid on M1's (x = 0) and all sit at one y, so a linear gradient of the gate
#   capacitance in x or y cancels in it; it moves C_MNp against C_MNn, which is common mode.
# - Top sources: MPB MT1p MT1n MPD MT2n MT2p MQ in one n-well at vdd: MT1p/MT2p and MT1n/MT2n
#   both have their centroid on MPD, the reference: a linear x gradient cancels in each side's 2:1
#   mirror; one y for all.
# - Not common-centroid (beyond what was asked): the unit sinks MB MSp MR MSn sit in one row with
#   MSp and MSn one pitch (17.7 um) either side of MR, so a linear x gradient cancels in their sum
#   but not in their difference; M2p and M2n (8 segments each) are side by side, 29 um apart.



# ---------------------------------------------------------------------------------------------
# Small helpers of this cell (um throughout)
# ---------------------------------------------------------------------------------------------

def mos(d, kind, x, y, w, l, ng=1):
    """Places a MOS PCell with its active's lower-left corner at (x, y). Returns its geometry:
    t0 = x of the stripes 0, 2, 4.. (one terminal), t1 = stripes 1, 3.. (the other), the
    fingers' x spans, the active's extent."""
    d.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    p = l + 0.38
    fw = w / ng
    stripes = [x + 0.15 + i * p for i in range(ng + 1)]
    return dict(kind=kind, x0=x, y0=y, x1=x + ng * p + 0.3, y1=y + fw, fw=fw, l=l, ng=ng,
                t0=stripes[0::2], t1=stripes[1::2],
                fingers=[(x + 0.34 + i * p, x + 0.34 + i * p + l) for i in range(ng)])


def cont(d, x, y):
    d.cell.shapes(d.ly.layer(6, 0)).insert(db.Box(um(x - 0.08), um(y - 0.08), um(x + 0.08), um(y + 0.08)))


def gate_bar(d, m, top=True):
    """Joins the gate fingers by a poly bar beyond the active (top or bottom) with contacts and a
    Metal1 bar over them; m['gy'] is the Metal1 bar's centre line, m['gx'] its x span."""
    xa, xb = m["fingers"][0][0], m["fingers"][-1][1]
    if xb - xa < 0.6:
        c = (xa + xb) / 2
        xa, xb = c - 0.3, c + 0.3
    if top:
        yb = m["y1"] + 0.14
    else:
        yb = m["y0"] - 0.58
    d.rect("GatPoly", xa, yb, xb, yb + 0.44)
    if not top:
        for fa, fb in m["fingers"]:
            d.rect("GatPoly", fa, yb + 0.3, fb, m["y0"])
    yc = yb + 0.22
    n = max(1, int((xb - xa - 0.28) / 0.5) + 1)
    x0 = (xa + xb) / 2 - (n - 1) * 0.25
    for i in range(n):
        cont(d, x0 + 0.5 * i, yc)
    d.rect("Metal1", xa, yc - 0.14, xb, yc + 0.14)
    m["gy"] = yc
    m["gx"] = (xa, xb)
    return yc


def vstack(d, x, y, bottom, top, cols=1, rows=1):
    """A via stack with pads (0.62 x 0.26) on the metals between BOTTOM and TOP (min. area)."""
    d.via(x, y, bottom, top, cols, rows)
    i0, i1 = METALS.index(bottom), METALS.index(top)
    for name in METALS[i0 + 1:i1]:
        d.rect(name, x - 0.31, y - 0.13, x + 0.31, y + 0.13)


def vwire(d, layer, x, ya, yb, w=0.28):
    d.rect(layer, x - w / 2, min(ya, yb), x + w / 2, max(ya, yb))


def hwire(d, layer, xa, xb, y, w=0.28):
    d.rect(layer, min(xa, xb), y - w / 2, max(xa, xb), y + w / 2)


def sd_bars2(d, m, f0=0.25, f1=0.75):
    """Terminal t0 on a Metal2 bar (at f0 of the finger width), t1 on a Metal3 bar (at f1)."""
    y0 = m["y0"] + f0 * m["fw"]
    y1 = m["y0"] + f1 * m["fw"]
    for x in m["t0"]:
        d.via(x, y0, "Metal1", "Metal2")
    if len(m["t0"]) > 1:
        hwire(d, "Metal2", m["t0"][0], m["t0"][-1], y0, 0.3)
    for x in m["t1"]:
        vstack(d, x, y1, "Metal1", "Metal3")
    if len(m["t1"]) > 1:
        hwire(d, "Metal3", m["t1"][0], m["t1"][-1], y1, 0.3)
    else:
        d.rect("Metal3", m["t1"][0] - 0.31, y1 - 0.13, m["t1"][0] + 0.31, y1 + 0.13)
    m["bar0"], m["bar1"] = y0, y1


def gate_row(d, ms, x_lo=None, x_hi=None):
    """One poly bar below a row of devices (their fingers joined), contacts, a Metal1 bar."""
    xa = ms[0]["fingers"][0][0] if x_lo is None else x_lo
    xb = ms[-1]["fingers"][-1][1] if x_hi is None else x_hi
    y0 = ms[0]["y0"]
    d.rect("GatPoly", xa, y0 - 0.58, xb, y0 - 0.14)
    n = max(1, int((xb - xa - 0.28) / 0.5) + 1)
    c0 = (xa + xb) / 2 - (n - 1) * 0.25
    for i in range(n):
        cont(d, c0 + 0.5 * i, y0 - 0.36)
    d.rect("Metal1", xa, y0 - 0.5, xb, y0 - 0.22)
    for m in ms:
        m["gy"] = y0 - 0.36
    return y0 - 0.36


# ---------------------------------------------------------------------------------------------
# sf_biquad
# ---------------------------------------------------------------------------------------------

P = 12.0                                            # MIM unit pitch, x and y (10u x 10u units)
P_COLS = [-13, -12, -11, -4, -3, -2, 5, 6, 7, 8, 9, 10]      # Ca_p columns (A = ap, O = outp)
N_COLS = [-10, -9, -8, -7, -6, -5, 2, 3, 4, 11, 12, 13]      # Ca_n columns (A = an, O = outn)
G_X = 4.0                                           # extra space where a p column meets an n one


def X(c):
    """x of column c's centre: pitch P, and G_X more at each boundary between the groups of
    columns (|c| = 1|2, 4|5, 10|11), mirrored about x = 0."""
    k = sum(1 for b in (2, 5, 11) if abs(c) >= b)
    return c * P + (1 if c > 0 else -1) * k * G_X
Y_AP, Y_AN = 138.0, 142.0                           # TopMetal1 tracks of the A nodes
TRACKS = ["outp", "outn", "vss", "pm", "pmb", "vcn", "xr", "yr", "nbias", "inp", "inn", "vdd"]
Y_TRACK = {n: 146.0 + 1.5 * i for i, n in enumerate(TRACKS)}   # Metal3 tracks of the channel
Y_CV = 164.6                                        # Metal4 drops turn to Metal2 here
Y_DEV = 166.0                                       # bottom of every device's active
X_PORT = -184.5                                     # ports: left ends of the tracks


def _mim_ll(c, r):
    return X(c) - 5.0, (r + 1) * P + 1.0


def draw_sf_biquad(ly):
    d = Drawer(ly, "sf_biquad")
    drops = []        # (net, x, y_from, layer): vertical wires from a device to its track
    track_x = {n: [] for n in TRACKS + ["ap", "an"]}
    m4_cap = []       # x of the array's Metal4 lines (kept clear by the A nodes' via stacks)
    m5_bridge = []    # x spans of Metal5 at the A tracks' height

    # ---------------- the MIM array ----------------
    def tm1(c, r0, r1):
        d.rect("TopMetal1", X(c) - 5.04, _mim_ll(c, r0)[1] - 0.04, X(c) + 5.04, _mim_ll(c, r1)[1] + 10.04)

    def m5(c, r0, r1):
        d.rect("Metal5", X(c) - 5.6, _mim_ll(c, r0)[1] - 0.6, X(c) + 5.6, _mim_ll(c, r1)[1] + 10.6)

    y_top = _mim_ll(0, 9)[1] + 10.0                 # 131.0: top of the dummy row

    def stub(c, top):
        """TopMetal1 stub up from column c's top plate; Metal5 tie of its top dummy (TopVia1)."""
        d.rect("TopMetal1", X(c) + 1.0, y_top, X(c) + 4.0, top)
        d.rect("Metal5", X(c) + 1.5, y_top, X(c) + 3.5, 134.5)
        d.via(X(c) + 2.5, 133.8, "Metal5", "TopMetal1")

    def m4_line(x, y0, net):
        """Metal4 from a plate's Metal5 (Via4 at y0) up to the channel track of net."""
        d.via(x, y0, "Metal4", "Metal5", 2, 2)
        vwire(d, "Metal4", x, y0, Y_TRACK[net], 0.6)
        d.via(x, Y_TRACK[net], "Metal3", "Metal4")
        track_x[net].append(x)
        m4_cap.append(x)

    for c in range(-14, 15):
        for r in range(-1, 10):
            x, y = _mim_ll(c, r)
            d.place("cmim", x, y, w="10u", l="10u")
    y_row8 = _mim_ll(0, 8)[1] + 5.0
    # Ca columns: plates merged along the column, top dummy shorted to A
    for c in P_COLS + N_COLS:
        tm1(c, 0, 9)
        m5(c, 0, 8)
        p = c in P_COLS
        stub(c, Y_AP + 1.0 if p else 135.0)
        if not p:   # Metal5 bridge under the ap track up to the an track
            d.rect("Metal5", X(c) + 1.5, 134.0, X(c) + 3.5, Y_AN + 0.9)
            d.via(X(c) + 2.5, Y_AN, "Metal5", "TopMetal1")
            m5_bridge.append((X(c) + 1.5, X(c) + 3.5))
        track_x["ap" if p else "an"].append(X(c) + 2.5)
        m4_line(X(c) - 3.0, y_row8, "outp" if p else "outn")
    # Cd block (columns -1..1), Cg_p at (-1, 8), Cg_n at (1, 8), inner dummies at (+-1, 0)
    y_row7 = _mim_ll(0, 7)[1] + 5.0
    tm1(0, 0, 9)
    m5(0, 0, 7)
    m5(0, 8, 9)                                     # (0, 8): a dummy, its bottom plate on its top's net (outp)
    stub(0, 135.0)
    m4_line(2.5, 132.2, "outp")                     # Cd top plates (their dummy tie)
    m4_line(-3.0, y_row7, "outn")                   # Cd bottom plates
    tm1(-1, 1, 9)
    m5(-1, 1, 7)
    m5(-1, 8, 9)                                    # (-1, 8): a dummy on outp (Cg_p until R14)
    stub(-1, 135.0)
    tm1(1, 1, 7)
    m5(1, 1, 7)
    tm1(1, 8, 9)                                    # (1, 8) and its top dummy: outn
    m5(1, 8, 9)                                     # (1, 8): a dummy on outn (Cg_n until R14)
    stub(1, 135.0)
    m4_line(14.5, 132.2, "outn")
    for r in range(1, 8):
        yc = _mim_ll(0, r)[1] + 5.0
        for s in (-1, 1):
            d.rect("TopMetal1", s * 4.0, yc - 2.0, s * 8.0, yc + 2.0)
            d.rect("Metal5", s * 4.0, yc - 2.0, s * 8.0, yc + 2.0)
    for c in (-1, 1):
        tm1(c, -1, 0)
        m5(c, -1, 0)
    # the ring of dummies (vss): bottom row and both side columns, plates merged
    d.rect("TopMetal1", X(-14) - 5.04, _mim_ll(0, -1)[1] - 0.04, X(14) + 5.04, _mim_ll(0, -1)[1] + 10.04)
    d.rect("Metal5", X(-14) - 5.6, _mim_ll(0, -1)[1] - 0.6, X(14) + 5.6, _mim_ll(0, -1)[1] + 10.6)
    for c in (-14, 14):
        tm1(c, -1, 9)
        m5(c, -1, 9)
        stub(c, 135.0)
        m4_line(X(c) + 2.5, 132.2, "vss")
    # TopMetal1 tracks of the A nodes
    for net, y in (("ap", Y_AP), ("an", Y_AN)):
        xs = track_x[net]
        d.rect("TopMetal1", min(xs) - 1.5, y - 1.0, max(xs) + 1.5, y + 1.0)

    _devices(d, drops)
    _channel(d, drops, track_x, m4_cap, m5_bridge)
    return d.cell


def _ntap_well(d, ms, net_stripes, y_tap, well=True):
    """An ntap1 strip over a group of PMOS at y_tap, the stripes given joined to it by Metal1,
    and one n-well around all of them."""
    xa, xb = ms[0]["x0"], ms[-1]["x1"]
    d.place("ntap1", xa, y_tap, w=f"{xb - xa:.3f}u", l="1u")
    for x, y in net_stripes:
        d.rect("Metal1", x - 0.08, y, x + 0.08, y_tap + 0.5)
    if well:
        d.rect("NWell", xa - 0.6, Y_DEV - 0.7, xb + 0.6, y_tap + 1.4)


def _ptap(d, xa, xb, stripes, y_tap):
    d.place("ptap1", xa, y_tap, w=f"{xb - xa:.3f}u", l="1u")
    for x, y in stripes:
        d.rect("Metal1", x - 0.08, y, x + 0.08, y_tap + 0.5)


def _devices(d, drops):
    """The transistors, in one row above the channel; every terminal drops to its track."""
    y = Y_DEV
    # ---- M1 pair: ABBA in one row, A = M1p in two halves (outer wells), B = M1n (middle well)
    b = mos(d, "pmos", -4.91, y, 32, 2, 4)
    al = mos(d, "pmos", -15.17, y, 16, 2, 2)
    ar = mos(d, "pmos", 10.11, y, 16, 2, 2)
    for m, s in ((al, "p"), (b, "n"), (ar, "p")):
        gate_bar(d, m, top=False)
        sd_bars2(d, m)
        drops.append(("in" + s, m["fingers"][0][0] + 1.0, m["gy"], "Metal1"))
        drops.append(("out" + s, m["t0"][0], m["bar0"], "Metal2"))
        d.via(m["t1"][0], m["bar1"], "Metal3", "Metal4")
        drops.append(("a" + s, m["t1"][0], m["bar1"], "Metal4"))
        _ntap_well(d, [m], [(x, m["y1"]) for x in m["t0"]], m["y1"] + 1.0)

    # ---- the neutralisers (design review R14), one either side of the M1 row, mirrored about
    # x = 0: MNn (gate inp, on outn) left of M1p's left half, MNp (gate inn, on outp) right of its
    # right half; each W=24u ng=3 (three of M1's 8u x 2u fingers) in an n-well of its own, 4 um
    # from M1's. Source, drain and well are one net: every stripe is joined to the tap strip.
    for s, g, x0 in (("n", "inp", -15.77 - 4.0 - 0.6 - 7.44), ("p", "inn", 15.77 + 4.0 + 0.6)):
        m = mos(d, "pmos", x0, y, 24, 2, 3)
        gate_bar(d, m, top=False)
        drops.append((g, m["fingers"][0][0] + 1.0, m["gy"], "Metal1"))
        yb = m["y0"] + 0.25 * m["fw"]
        d.via(m["t0"][0], yb, "Metal1", "Metal2")
        drops.append(("out" + s, m["t0"][0], yb, "Metal2"))
        _ntap_well(d, [m], [(x, m["y1"]) for x in m["t0"] + m["t1"]], m["y1"] + 1.0)
    x_m1_lo, x_m1_hi = -15.77 - 4.0 - 8.64, 15.77 + 4.0 + 8.64     # the row's outer well edges

    # ---- left of M1: NMOS unit sinks (MB, MSp, MR, MSn), M2p and M2n chains, one ptap strip
    x = x_m1_lo - 3.0 - (7 * 3.4 + 2.62)
    chains = {}
    for side in ("n", "p"):
        segs = [mos(d, "nmos", x + 3.4 * k, y, 4, 0.2, 4) for k in range(8)]
        chains[side] = segs
        gate_row(d, segs)
        for m in segs:
            for xs in m["t0"]:
                d.via(xs, y + 0.25, "Metal1", "Metal2")
        for m in segs[:7]:
            for xs in m["t1"]:
                vstack(d, xs, y + 0.75, "Metal1", "Metal3")
        for k in range(0, 8, 2):      # (a,b) (c,d) (e,f) (g,h) share t0 (Metal2)
            hwire(d, "Metal2", segs[k]["t0"][0], segs[k + 1]["t0"][-1], y + 0.25, 0.3)
        hwire(d, "Metal3", segs[0]["t1"][0], segs[0]["t1"][-1], y + 0.75, 0.3)
        for k in range(1, 7, 2):      # (b,c) (d,e) (f,g) share t1 (Metal3)
            hwire(d, "Metal3", segs[k]["t1"][0], segs[k + 1]["t1"][-1], y + 0.75, 0.3)
        d.via(segs[0]["t1"][0], y + 0.75, "Metal3", "Metal4")
        drops.append(("out" + side, segs[0]["t1"][0], y + 0.75, "Metal4"))
        drops.append(("a" + side, segs[3]["x0"] + 1.3, segs[0]["gy"], "Metal1"))
        x -= 1.6 + (7 * 3.4 + 2.62)
    x_chain_hi = chains["n"][-1]["x1"]
    x = chains["p"][0]["x0"] - 2.0 - (4 * 16.68 + 3 * 1.0)
    sinks = {}
    for name in ("b", "sp", "r", "sn"):
        sinks[name] = mos(d, "nmos", x, y, 2, 16, 1)
        x += 16.68 + 1.0
    sk = [sinks[k] for k in ("b", "sp", "r", "sn")]
    gate_row(d, sk)
    for m, dn in zip(sk, ("pmb", "ap", "xr", "an")):
        d.via(m["t1"][0], y + 0.3, "Metal1", "Metal2")
        drops.append((dn, m["t1"][0], y + 0.3, "Metal2"))
        drops.append(("nbias", m["x0"] + 8.34, m["gy"], "Metal1"))
    for m in (sinks["b"], sinks["sn"]):
        d.via(m["t0"][0], y + 0.3, "Metal1", "Metal2")
        drops.append(("vss", m["t0"][0], y + 0.3, "Metal2"))
    vss_stripes = [(m["t0"][0], m["y1"]) for m in sk]
    for segs in chains.values():
        vss_stripes += [(xs, segs[7]["y1"]) for xs in segs[7]["t1"]]
    _ptap(d, sk[0]["x0"], x_chain_hi, vss_stripes, y + 3.0)

    # ---- right of M1: PMOS mirror (MPB MT1p MT1n MPD MT2n MT2p MQ) in one vdd well
    x = x_m1_hi + 4.0 + 0.6
    pm_ = []
    for name, w, gn, dn in (("pb", 3, "pmb", "pmb"), ("t1p", 3, "pm", "outp"), ("t1n", 3, "pm", "outn"),
                            ("pd", 3, "pm", "pm"), ("t2n", 3, "pm", "outn"), ("t2p", 3, "pm", "outp"),
                            ("q", 0.75, "pmb", "vcn")):
        m = mos(d, "pmos", x, y, w, 10, 1)
        gate_bar(d, m, top=False)
        d.via(m["t1"][0], y + 0.3, "Metal1", "Metal2")
        drops.append((dn, m["t1"][0], y + 0.3, "Metal2"))
        drops.append((gn, m["x0"] + 5.34, m["gy"], "Metal1"))
        pm_.append(m)
        x += 10.68 + 1.0
    for m in (pm_[0], pm_[-1]):
        d.via(m["t0"][0], y + 0.3, "Metal1", "Metal2")
        drops.append(("vdd", m["t0"][0], y + 0.3, "Metal2"))
    _ntap_well(d, pm_, [(m["t0"][0], m["y1"]) for m in pm_], y + 4.0)

    # ---- right of the mirror: XMC, XMCB, the M2 replica stack (NMOS), one ptap strip
    x = pm_[-1]["x1"] + 0.6 + 3.0
    mc = mos(d, "nmos", x, y, 4, 1, 4)
    gate_bar(d, mc, top=False)
    sd_bars2(d, mc)
    drops.append(("vcn", mc["fingers"][0][0] + 0.5, mc["gy"], "Metal1"))
    drops.append(("xr", mc["t0"][0], mc["bar0"], "Metal2"))
    d.via(mc["t1"][0], mc["bar1"], "Metal3", "Metal4")
    drops.append(("pm", mc["t1"][0], mc["bar1"], "Metal4"))
    x = mc["x1"] + 1.0
    mcb = mos(d, "nmos", x, y, 1, 1, 1)
    gate_bar(d, mcb, top=False)
    d.rect("Metal1", mcb["gx"][0], mcb["gy"] - 0.14, mcb["t1"][0] + 0.08, mcb["gy"] + 0.14)
    d.rect("Metal1", mcb["t1"][0] - 0.08, mcb["gy"], mcb["t1"][0] + 0.08, y + 0.1)   # diode
    for t, net in ((mcb["t0"][0], "yr"), (mcb["t1"][0], "vcn")):
        d.via(t, y + 0.5, "Metal1", "Metal2")
        drops.append((net, t, y + 0.5, "Metal2"))
    x = mcb["x1"] + 1.0
    rep = [mos(d, "nmos", x + 1.6 * k, y, 1, 0.2, 1) for k in range(8)]
    gate_row(d, rep, x_lo=rep[0]["t0"][0] - 0.08)
    d.rect("Metal1", rep[0]["t0"][0] - 0.08, rep[0]["gy"], rep[0]["t0"][0] + 0.08, y + 0.1)  # diode
    for k in range(7):
        hwire(d, "Metal1", rep[k]["t1"][0], rep[k + 1]["t0"][0], y + 0.5, 0.2)
    drops.append(("yr", rep[1]["x0"] + 0.44, rep[0]["gy"], "Metal1"))
    d.via(rep[7]["t1"][0], y + 0.5, "Metal1", "Metal2")
    drops.append(("vss", rep[7]["t1"][0], y + 0.5, "Metal2"))
    _ptap(d, mc["x0"], rep[-1]["x1"], [(rep[7]["t1"][0], rep[7]["y1"])], y + 2.0)


def _channel(d, drops, track_x, m4_cap, m5_bridge):
    """Drops from the devices to the channel: Metal4 drops turn to Metal2 at Y_CV; Metal2 down
    to a Metal3 track (via2) or to a TopMetal1 A track (via stack at a place clear of the
    array's Metal4 lines and Metal5 bridges, reached by a short Metal3 jog)."""
    m2 = []
    jogs = {"ap": [], "an": []}

    def clear(x):
        if any(abs(x - xm) < 1.0 for xm in m4_cap):
            return False
        return not any(a - 0.7 < x < b + 0.7 for a, b in m5_bridge)

    for net, x, y0, layer in drops:
        if layer == "Metal1":       # from a gate's Metal1 bar
            d.via(x, y0, "Metal1", "Metal2")
        if layer == "Metal4":
            vwire(d, "Metal4", x, y0, Y_CV, 0.28)
            vstack(d, x, Y_CV, "Metal2", "Metal4")
            y0 = Y_CV
        yt = Y_TRACK[net] if net in Y_TRACK else (Y_AP if net == "ap" else Y_AN)
        vwire(d, "Metal2", x, y0, yt, 0.28)
        m2.append((x, yt, y0, net))
        if net in Y_TRACK:
            d.via(x, yt, "Metal2", "Metal3")
            track_x[net].append(x)
            continue
        xf = x
        if not clear(x):
            cands = [X(c) + o for c in range(-14, 15) for o in (-0.6, -1.6, 0.4)]
            xf = min((c for c in cands if clear(c)), key=lambda c: abs(c - x))
        d.via(x, yt, "Metal2", "Metal3")
        if xf != x:
            hwire(d, "Metal3", x, xf, yt, 0.4)
        else:
            d.rect("Metal3", x - 0.35, yt - 0.25, x + 0.35, yt + 0.25)
        vstack(d, xf, yt, "Metal3", "TopMetal1")
        jogs[net].append((min(x, xf) - 0.5, max(x, xf) + 0.5))
    # checks of this script's own wiring: no two Metal2 drops, no two jogs, touch
    for i, (xa, ya, yb, na) in enumerate(m2):
        for xb, yc, yd, nb in m2[i + 1:]:
            if abs(xa - xb) < 0.56 and min(yb, yd) > max(ya, yc) and na != nb:
                raise ValueError(f"Metal2 drops of {na} and {nb} collide at x={xa:.2f}")
    for net, js in jogs.items():
        js.sort()
        for (a0, a1), (b0, b1) in zip(js, js[1:]):
            if b0 < a1:
                raise ValueError(f"jogs of {net} overlap")
    for net in TRACKS:
        xs = track_x[net] + [X_PORT]
        hwire(d, "Metal3", min(xs) - 0.3, max(xs) + 0.3, Y_TRACK[net], 0.6)
        d.label("Metal3", net, X_PORT + 0.3, Y_TRACK[net])


# =============================================================================================
# sf_replica: the calibration replica of thetasf, drawn with the kit's PCells (klayout.db).
#
# Imported by thetasf_core.py (`from draw_replica import draw_sf_replica`); the lead merges it into
# that one script. Schematic and LVS reference: ip/sf_replica.spice. Units are um.
#
# Floor plan (x to the right, y up):
#
#     +--------------------------------------------+-------------------------------+
#     | vx  follower array F: 8 x 8 units of the    | output capacitors C: 6 x 5     |
#     | vref filter's M1 (pmos W=32u L=2u ng=4),    | cap_cmim 10u x 10u, 20 on vr1, |
#     |     64 on vrk in one ring-shaped n-well,    | 10 on vrk, on one Metal5 (vss) |
#     |     the 1-unit (vr1) in its own well in     | bottom-plate plane; TopMetal1  |
#     |     the middle                              | lanes: vr1 above each row,     |
#     |                                             | vrk below it              vr1 -|
#     +------------------------------------+--------+-------------------------------+
#     | mirror M: PMOS copy of I_F (vdd well), NMOS sinks, enable, pull-downs   |
#     +---- vdd  en_cal  nbias ------------------------------ vss ----------------+
#
# Which gradient each arrangement cancels:
# - Followers: the 64 K-units sit on an 8 x 8 grid whose middle column gap and middle row gap are
#   widened to hold the 1-unit, in its own n-well, exactly at the grid's centroid (x and y). A linear
#   gradient of V_T, oxide thickness or mobility, in any direction, moves the mean of the 64 units
#   and the 1-unit alike, so it cancels in vrk - vr1 (the comparator's input), which the design needs
#   to a fraction of U_T * ln 64. The grid is also mirror-symmetric in x and in y, so a quadratic
#   gradient centred on the array (the common case for stress around a block) cancels too; one
#   centred elsewhere leaves only its curvature across half the array.
#   Every unit, the 1-unit included, has the same surroundings: the same PCell, the same gate bar,
#   the same n-tap row 2 um below it, and M2 rails drawn alike, so their edges and wiring match;
#   and no n-well edge within 2.5 um of any of the 65 Activs (WELL_M: the 1-unit's own well is that
#   wide around it, the ring well's outer edge and hole keep it too), so a well-proximity shift of
#   V_T, which the gradient symmetry would not cancel, is alike for the 1-unit and the 64.
# - Capacitors: 30 units in one 6 x 5 array, 2 of every 3 on vr1 and 1 of every 3 on vrk, placed so
#   that each pattern is mirror-symmetric about both array axes:
#         row 4:  A B A A B A
#         row 3:  B A A A A B        A = vr1 (20 units), B = vrk (10 units)
#         row 2:  A A B B A A
#         row 1:  B A A A A B
#         row 0:  A B A A B A
#   Both centroids fall on the array's centre, so a linear gradient of the MIM's capacitance per area
#   (oxide thickness) scales vr1's and vrk's capacitors by the same factor, and a kick or ripple that
#   the caps filter stays common-mode to first order; the symmetry cancels a centred quadratic
#   gradient as well. The ratio 2:1 is the schematic's; only its tracking matters.
# - PMOS copy of I_F (vdd well): XPU XPD1 XPO1 | XPOK XPD2 XPI with an n-tap in the middle; the
#   diodes XPD1, XPD2 stand at the ends of the four mirror devices, so their centroid is the row's
#   centre, midway between the two outputs XPO1 and XPOK: a linear gradient along the row raises
#   one output and lowers the other by the same amount, so the mean current (the replica's I_F)
#   does not move; the outputs differ by one pitch of gradient (the residual, tiny against the
#   devices' own mismatch). The two NMOS sinks XNS1 | XNS2 stand side by side about the middle
#   p-tap (their currents are summed in the diode, so only their mean matters).
#
# Wiring, by layer: Metal1 device strips, gate bars and stubs; Metal2 horizontal rails and lanes;
# Metal3 vertical columns; Metal5 the capacitors' bottom plate (vss); TopMetal1 their top plates
# and lanes. Ports: vx (Metal3) and vref (Metal2) on the left edge; vdd, en_cal, nbias, vss (Metal3)
# on the bottom edge; vrk and vr1 (TopMetal1) on the top edge, vr1's collector on the right edge.


# ---------------------------------------------------------------------------------------------
# small helpers, specific to this cell


def _u(v):
    """A PCell length parameter as the kit wants it: 2 -> '2u'."""
    return f"{v:g}u"


def _mos(d, kind, x, y, w, l, ng=1):
    """Places a kit MOS with its Activ's lower left at (x, y); returns its geometry.

    The IHP PCell draws ng fingers of w/ng at a pitch of l + 0.38, a 0.16 um Metal1 strip over
    each source/drain (strip i at x + 0.15 + i*pitch) and no gate contact."""
    d.place(kind, x, y, w=_u(w), l=_u(l), ng=str(ng))
    p = l + 0.38
    return dict(x0=x, y0=y, y1=y + w / ng, x1=x + ng * p + 0.3,
                s=[x + 0.15 + i * p for i in range(ng + 1)],
                f=[(x + 0.34 + i * p, x + 0.34 + i * p + l) for i in range(ng)])


def _gate(d, m, top=True):
    """Poly bar joining the fingers beyond the Activ, contacts, and a Metal1 bar over them.

    Poly 0.12 um off the Activ (Gat.d 0.07), contacts 0.23 um off it (Cnt.e 0.14), Metal1 0.19 um
    off the source/drain strips (M1.b 0.18). Returns the Metal1 bar (x0, y0, x1, y1)."""
    xa, xb = m["f"][0][0], m["f"][-1][1]
    xc = (xa + xb) / 2
    xa, xb = min(xa, xc - 0.2), max(xb, xc + 0.2)
    e, s = (m["y1"], 1) if top else (m["y0"], -1)
    d.rect("GatPoly", xa, e + s * 0.12, xb, e + s * 0.50)
    for fa, fb in m["f"]:
        c = (fa + fb) / 2
        for cx in ([c] if fb - fa < 0.6 else [c - 0.17, c + 0.17]):
            d.rect("Cont", cx - 0.08, e + s * 0.23, cx + 0.08, e + s * 0.39)
    y0, y1 = sorted((e + s * 0.19, e + s * 0.47))
    d.rect("Metal1", xa, y0, xb, y1)
    return (xa, y0, xb, y1)


def _stub(d, x, ya, yb, w=0.16):
    """A vertical Metal1 stub from ya to yb (either order)."""
    d.rect("Metal1", x - w / 2, min(ya, yb), x + w / 2, max(ya, yb))


class _Lanes:
    """Horizontal Metal2 lanes, one per net, each joined by Via1 to the Metal1 stubs that reach it
    and by Via2 to the net's vertical Metal3 column."""

    def __init__(self, d, ys, w=0.3):
        self.d, self.y, self.w = d, dict(ys), w
        self.span = {}

    def _grow(self, net, x):
        a, b = self.span.get(net, (x, x))
        self.span[net] = (min(a, x), max(b, x))

    def tap(self, net, x, y_from):
        """A Metal1 stub from y_from (the end of a strip or gate bar) to the lane, and Via1."""
        y = self.y[net]
        _stub(self.d, x, y_from, y)
        self.d.via(x, y, "Metal1", "Metal2")
        self._grow(net, x)

    def col(self, net, x):
        """Via2 onto the net's Metal3 column at x."""
        self.d.via(x, self.y[net], "Metal2", "Metal3")
        self._grow(net, x)

    def draw(self):
        for net, (a, b) in self.span.items():
            self.d.wire("Metal2", a, self.y[net], b, self.y[net], self.w)


# ---------------------------------------------------------------------------------------------
# the follower array

FW, FL, FNG = 32, 2, 4           # the filter's M1 unit: W=32u L=2u ng=4 (Activ 9.82 x 8.0 um)
UW, UH = 9.82, 8.0               # its Activ
PX = 10.6                        # unit pitch in x: 0.78 um between Activs, 1.46 um between poly bars
PY = 11.2                        # unit pitch in y: Activ 8.0, gate bar, n-tap row 2 um below each row
MARGIN = 3.0                     # the 1-unit's well to the ring well: NW.b1 1.8, NBL.d 2.2 (its tap)
WELL_M = 2.5                     # NWell edge kept >= 2.5 um from every follower's Activ (well
                                 # proximity: all 65 units see no well edge nearby, alike)
NTAP_DY = 2.0                    # n-tap row 1 um high, 1 um below the Activ (NBL.f 0.5 to P+)
RAIL_S, RAIL_D = 1.6, 6.0        # M2 rails over the Activ: source (y + 1.6), drain (y + 6.0)
RAIL_W = 0.4                      # narrow: each rail crosses the 4 gates of every unit (M2-poly)


def _unit(d, x, y):
    """One follower unit at (x, y): Activ, gate bar on top, strips 0/2/4 = source to the source
    rail and down to the n-tap row below, strips 1/3 = drain to the drain rail. Returns the gate
    bar's Metal1 box."""
    m = _mos(d, "pmos", x, y, FW, FL, FNG)
    g = _gate(d, m, top=True)
    for i, sx in enumerate(m["s"]):
        if i % 2 == 0:
            d.via(sx, y + RAIL_S, "Metal1", "Metal2", 1, 2)
            _stub(d, sx, y - NTAP_DY + 0.9, y + 0.1)      # to the n-tap's Metal1 below
        else:
            d.via(sx, y + RAIL_D, "Metal1", "Metal2", 1, 2)
    return g


def _followers(d):
    """The 64 + 1 followers. Returns the x of the right edge columns and other anchors."""
    # unit origins: 8 columns, 8 rows, the middle gaps widened for the 1-unit's well.
    # 1-unit's well, relative to its origin: WELL_M around its Activ and its n-tap row
    # (-0.3..10.12 in x, -2.0 below); the ring well keeps MARGIN from it, and the K-units'
    # Activs keep WELL_M from the ring well's hole.
    wx0, wx1 = -0.3 - WELL_M, UW + 0.3 + WELL_M
    wy0, wy1 = -NTAP_DY - WELL_M, UH + WELL_M
    hx0, hx1 = wx0 - MARGIN, wx1 + MARGIN
    hy0, hy1 = wy0 - MARGIN, wy1 + MARGIN
    gap_x = round(2 * max(UW + WELL_M - hx0, hx1 + WELL_M) + 0.05, 1)   # ux4 - ux3
    gap_y = round(2 * max(UH + WELL_M - hy0, hy1 + WELL_M) + 0.05, 1)   # uy4 - uy3
    xs_ = [c * PX + (gap_x - PX if c >= 4 else 0) for c in range(8)]
    ys_ = [r * PY + (gap_y - PY if r >= 4 else 0) for r in range(8)]
    xs1 = (xs_[3] + xs_[4]) / 2                   # the 1-unit at the centroid of the 64
    ys1 = (ys_[3] + ys_[4]) / 2
    xr = xs_[7] + UW                              # right edge of the Activs

    # Metal3 columns beside the array
    vx_l, vss_l, vrk_l = -5.5, -4.0, -2.5
    vss_r, vrk_r, vr1_c = xr + 2.5, xr + 4.0, xr + 5.5

    for r, y in enumerate(ys_):
        for x in xs_:
            _unit(d, x, y)
        # n-tap row below the units (vrk: well tied to the source), continuous over the row
        d.place("ntap1", -0.3, y - NTAP_DY, w=_u(round(xr + 0.6, 3)), l="1u")
        # gate bar continuous over the row (vx), to the vx column on the left
        d.rect("Metal1", vx_l - 0.3, y + UH + 0.19, xr, y + UH + 0.47)
        d.via(vx_l, y + UH + 0.33, "Metal1", "Metal3")
        d.rect("Metal2", vx_l - 0.4, y + UH + 0.13, vx_l + 0.4, y + UH + 0.53)   # M2.d area
        # rails: source (vrk) and drain (vss), to the columns on both sides
        d.wire("Metal2", vrk_l, y + RAIL_S, vrk_r, y + RAIL_S, RAIL_W)
        d.wire("Metal2", vss_l, y + RAIL_D, vss_r, y + RAIL_D, RAIL_W)
        for xc in (vrk_l, vrk_r):
            d.via(xc, y + RAIL_S, "Metal2", "Metal3", 1, 2)
        for xc in (vss_l, vss_r):
            d.via(xc, y + RAIL_D, "Metal2", "Metal3", 1, 2)

    # the 1-unit (vr1) in its own well, tied to vr1 by its own n-tap row
    g = _unit(d, xs1, ys1)
    d.place("ntap1", xs1 - 0.3, ys1 - NTAP_DY, w=_u(UW + 0.6), l="1u")
    d.rect("NWell", xs1 + wx0, ys1 + wy0, xs1 + wx1, ys1 + wy1)
    # its rails: vr1 to the vr1 column (right), vss to both vss columns; its gate (vref) to the
    # left edge on Metal2
    d.wire("Metal2", xs1, ys1 + RAIL_S, vr1_c, ys1 + RAIL_S, RAIL_W)
    d.via(vr1_c, ys1 + RAIL_S, "Metal2", "Metal3", 1, 2)
    d.wire("Metal2", vss_l, ys1 + RAIL_D, vss_r, ys1 + RAIL_D, RAIL_W)
    for xc in (vss_l, vss_r):
        d.via(xc, ys1 + RAIL_D, "Metal2", "Metal3", 1, 2)
    gy = (g[1] + g[3]) / 2
    xg = xs1 + UW / 2
    d.via(xg, gy, "Metal1", "Metal2")
    d.wire("Metal2", vx_l - 1.5, gy, xg, gy, 0.4)
    d.label("Metal2", "vref", vx_l - 1.3, gy)

    # the ring well of the 64 (vrk): one NWell with the 1-unit's hole in the middle
    outer = db.Region(db.Box(um(-WELL_M), um(ys_[0] - NTAP_DY - WELL_M), um(xr + WELL_M),
                             um(ys_[7] + UH + WELL_M)))
    hole = db.Region(db.Box(um(xs1 + hx0), um(ys1 + hy0), um(xs1 + hx1), um(ys1 + hy1)))
    d.cell.shapes(d.layer("NWell")).insert(outer - hole)

    # Metal3 columns: left vx, vss, vrk over the array's height; right vss, vrk, vr1 go on down
    top = ys_[7] + UH + 0.5
    d.wire("Metal3", vx_l, ys_[0] + UH + 0.33, vx_l, ys_[7] + UH + 0.33, 1.0)
    d.wire("Metal3", vss_l, ys_[0] + RAIL_D, vss_l, ys_[7] + RAIL_D, 1.0)
    d.wire("Metal3", vrk_l, ys_[0] + RAIL_S, vrk_l, ys_[7] + RAIL_S, 1.0)
    d.label("Metal3", "vx", vx_l, (ys_[3] + ys_[4]) / 2 + 20)
    return dict(xr=xr, vss_r=vss_r, vrk_r=vrk_r, vr1_c=vr1_c, top=top,
                vss_top=ys_[7] + RAIL_D, vrk_top=ys_[7] + RAIL_S, vr1_top=ys1 + RAIL_S,
                bottom=ys_[0] - NTAP_DY - WELL_M)


# ---------------------------------------------------------------------------------------------
# the mirror block: PMOS copy of I_F, NMOS sinks and enable switches, inverter, pull-downs

GAP = 1.6                        # between devices in a row (taps' NBL 0.24 + NBL.f 0.5 to P+)


def _mirror(d, f):
    ym = f["bottom"] - 6.0       # PMOS row's Activ bottom: its well 3.6 um below F's (NBL.d 2.2)
    lp = 0.8                     # lane pitch (0.3 um Metal2, 0.5 um apart)
    pl = _Lanes(d, {"vdd": ym - 1.0, "pg": ym - 1.8, "vr1": ym - 2.6, "vrk": ym - 3.4,
                    "enb": ym - 4.2})
    pgl = _Lanes(d, {"pg": ym + 2.47 + 0.73, "en_cal": ym + 2.47 + 0.73 + lp})
    yn1 = ym - 10.6              # NMOS Activ tops
    nl = _Lanes(d, {"enb": ym - 5.0, "vrk": ym - 5.8, "vr1": ym - 6.6, "pg": ym - 7.4,
                    "ds2": ym - 8.2, "ds1": ym - 9.0, "vss": ym - 9.8})
    ng = _Lanes(d, {"nbias": yn1 - 3.2, "en_cal": yn1 - 4.0, "enb": yn1 - 4.8})

    # PMOS row (vdd well): strip 0 = source (vdd), strip 1 = drain; gates on top
    prow = [("tap",), ("XPU", 0.5, 0.13, "pg", "en_cal"), ("XPD1", 2, 10, "pg", "pg"),
            ("XPO1", 2, 10, "vr1", "pg"), ("tap",), ("XPOK", 2, 10, "vrk", "pg"),
            ("XPD2", 2, 10, "pg", "pg"), ("XPI", 0.5, 0.13, "enb", "en_cal"), ("tap",)]
    x = 6.0
    x_first = x
    for item in prow:
        if item[0] == "tap":
            d.place("ntap1", x, ym, w="1u", l="2u")
            pl.tap("vdd", x + 0.5, ym + 1.0)      # from the tap's Metal1
            x += 1.0 + GAP
            continue
        name, w, l, drain, gate = item
        m = _mos(d, "pmos", x, ym, w, l)
        g = _gate(d, m, top=True)
        pl.tap("vdd", m["s"][0], ym)
        pl.tap(drain, m["s"][1], ym)
        pgl.tap(gate, (g[0] + g[2]) / 2, g[3])
        x = m["x1"] + GAP
    x_last_p = x - GAP
    d.rect("NWell", x_first - 0.4, ym - 0.4, x_last_p + 0.4, ym + 2.4)

    # NMOS row (substrate): strip 0 = source, strip 1 = drain; gates below; p-taps (vss)
    nrow = [("tap",), ("XNP1", 0.3, 0.13, "vss", "vr1", "enb"),
            ("XNI", 0.3, 0.13, "vss", "enb", "en_cal"),
            ("XNE1", 1, 0.13, "ds1", "pg", "en_cal"), ("XNS1", 2, 16, "vss", "ds1", "nbias"),
            ("tap",), ("XNS2", 2, 16, "vss", "ds2", "nbias"),
            ("XNE2", 1, 0.13, "ds2", "pg", "en_cal"), ("XNPK", 0.3, 0.13, "vss", "vrk", "enb"),
            ("tap",)]
    x = x_first
    for item in nrow:
        if item[0] == "tap":
            d.place("ptap1", x, yn1 - 2.0, w="1u", l="2u")
            nl.tap("vss", x + 0.5, yn1 - 1.0)     # from the tap's Metal1
            x += 1.0 + GAP
            continue
        name, w, l, src, drain, gate = item
        m = _mos(d, "nmos", x, yn1 - w, w, l)
        g = _gate(d, m, top=False)
        if name in ("XNS1", "XNE1"):      # ds1 on the facing strips of XNE1 | XNS1, as in
            src, drain = drain, src       # XNS2 | XNE2 (the row is symmetric about its middle)
        nl.tap(src, m["s"][0], yn1)
        nl.tap(drain, m["s"][1], yn1)
        ng.tap(gate, (g[0] + g[2]) / 2, g[1])
        x = m["x1"] + GAP

    # the field: Metal3 columns right of the rows, one per net that joins lane sets or a port
    xb = max(x, x_last_p + GAP) + 1.0
    fx = {"pg": xb, "enb": xb + 1.2, "en_cal": xb + 2.4, "vdd": xb + 3.6, "nbias": xb + 4.8}
    ybot = ng.y["enb"] - 1.5
    for lanes in (pl, pgl, nl, ng):
        for net in list(lanes.y):
            if net in fx and net in lanes.span:
                lanes.col(net, fx[net])
    for net, xc in fx.items():
        ys = [ls.y[net] for ls in (pl, pgl, nl, ng) if net in ls.span]
        lo = ybot if net in ("en_cal", "vdd", "nbias") else min(ys)
        d.wire("Metal3", xc, lo, xc, max(ys), 0.4)
        if net in ("en_cal", "vdd", "nbias"):
            d.label("Metal3", net, xc, ybot + 0.3)
    # vss, vrk, vr1: the follower array's right columns come down to these lanes
    for lanes, net, xc in ((nl, "vss", f["vss_r"]), (pl, "vrk", f["vrk_r"]),
                           (nl, "vrk", f["vrk_r"]), (pl, "vr1", f["vr1_c"]),
                           (nl, "vr1", f["vr1_c"])):
        lanes.col(net, xc)
    for lanes in (pl, pgl, nl, ng):
        lanes.draw()
    d.wire("Metal3", f["vss_r"], ybot, f["vss_r"], f["vss_top"], 1.0)
    d.wire("Metal3", f["vrk_r"], nl.y["vrk"], f["vrk_r"], f["vrk_top"], 1.0)
    d.wire("Metal3", f["vr1_c"], nl.y["vr1"], f["vr1_c"], f["vr1_top"], 1.0)
    d.label("Metal3", "vss", f["vss_r"], ybot + 0.3)
    return dict(ybot=ybot)


# ---------------------------------------------------------------------------------------------
# the output capacitors

CAP_PATTERN = ["ABAABA", "BAAAAB", "AABBAA", "BAAAAB", "ABAABA"]   # rows 0..4, A = vr1, B = vrk
CPX = 12.0                       # 10u MIM + 2 um: TopMetal1 1.92 apart (TM1.b 1.64)
TM = 1.64                        # TopMetal1 width and space (TM1.a, TM1.b)
CPY = 10.08 + 5 * TM + 0.08      # a row, then space, lane, space, lane, space


def _caps(d, f):
    x0 = f["xr"] + 8.0           # left collector (vrk)
    cy0 = 4.0
    ccol = 3.0                   # collector width
    cx0 = x0 + ccol + TM + 0.54  # first cap's MIM origin
    ncol, nrow = len(CAP_PATTERN[0]), len(CAP_PATTERN)
    xcr = cx0 + (ncol - 1) * CPX + 10.04 + TM + 0.5    # right collector (vr1)
    ytop = max(f["top"], cy0 + (nrow - 1) * CPY + 10.04 + 2 * TM + 2.0)
    ydrop_k, ydrop_1, ydrop_s = -3.0, -4.4, -5.8
    for r, row in enumerate(CAP_PATTERN):
        cy = cy0 + r * CPY
        for c, kind in enumerate(row):
            cx = cx0 + c * CPX
            d.place("cmim", cx, cy, w="10u", l="10u")
            if kind == "A":      # tab up to the vr1 lane above the row
                d.rect("TopMetal1", cx + 3, cy + 9.0, cx + 7, cy + 10.04 + TM + 0.5)
            else:                # tab down to the vrk lane below the row
                d.rect("TopMetal1", cx + 3, cy - TM - 0.5, cx + 7, cy + 1.0)
        # lanes: vr1 above the row (to the right collector), vrk below it (to the left one)
        y1a = cy + 10.04 + TM
        d.rect("TopMetal1", cx0 - 0.04, y1a, xcr + 0.1, y1a + TM)
        yka = cy - 0.04 - TM
        d.rect("TopMetal1", x0, yka - TM, cx0 + (ncol - 1) * CPX + 10.04, yka)
    # collectors, from below the array (drops) to the top edge
    d.rect("TopMetal1", x0, ydrop_k - 1.05, x0 + ccol, ytop)
    d.rect("TopMetal1", xcr, ydrop_1 - 1.05, xcr + ccol, ytop)
    d.label("TopMetal1", "vrk", x0 + ccol / 2, ytop - 0.8)
    d.label("TopMetal1", "vr1", xcr + ccol / 2, ytop - 0.8)
    # bottom plates: one Metal5 plane (vss) under the whole array, with a tab down to the drop
    d.rect("Metal5", cx0 - 0.6, cy0 - 0.6, cx0 + (ncol - 1) * CPX + 10.6,
           cy0 + (nrow - 1) * CPY + 10.6)
    xs_tab = cx0 + 2.5 * CPX + 5.0
    d.rect("Metal5", xs_tab - 1.0, ydrop_s - 0.8, xs_tab + 1.0, cy0)
    # drops to Metal2 and across to the follower array's right columns
    d.via(x0 + ccol / 2, ydrop_k, "Metal2", "TopMetal1", 2, 2)
    d.wire("Metal2", f["vrk_r"], ydrop_k, x0 + ccol / 2, ydrop_k, 0.6)
    d.via(f["vrk_r"], ydrop_k, "Metal2", "Metal3", 1, 2)
    d.via(xcr + ccol / 2, ydrop_1, "Metal2", "TopMetal1", 2, 2)
    d.wire("Metal2", f["vr1_c"], ydrop_1, xcr + ccol / 2, ydrop_1, 0.6)
    d.via(f["vr1_c"], ydrop_1, "Metal2", "Metal3", 1, 2)
    d.via(xs_tab, ydrop_s, "Metal2", "Metal5", 2, 2)
    d.wire("Metal2", f["vss_r"], ydrop_s, xs_tab, ydrop_s, 0.6)
    d.via(f["vss_r"], ydrop_s, "Metal2", "Metal3", 1, 2)


def draw_sf_replica(ly):
    """Draws the cell sf_replica into the layout ly and returns it."""
    d = Drawer(ly, "sf_replica")
    f = _followers(d)
    _mirror(d, f)
    _caps(d, f)
    return d.cell


def main(argv):
    outdir = argv[1] if len(argv) > 1 else os.path.join("build", "layout")
    for draw in (draw_sf_biquad, draw_sf_replica):
        ly = new_layout()
        cell = draw(ly)
        print(write(ly, cell, outdir))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
