# ==============================================================================
# bgr_core.py    Hand-placed layout of the bandgap core
# ==============================================================================

import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS  = os.path.join(ROOT, "build", "gds", "bgr_core.gds")
PNG  = os.path.join(ROOT, "layout", "bgr_core.png")
LYP  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------

# npn array
Q1_UNITS      = 32
Q2_UNITS      = 256
Q2_NX         = 1
NPN_ROWS      = 16
ROWS_PER_TIE  = 3

# Resistors: name, ends, total length
RPPD_W        = 0.5
R_UNIT        = 33.0
MATCHED_R     = [("R0", "leg2", "q2", 67.0),
                 ("R1", "leg1", "vss", 561.0),
                 ("R2", "leg2", "vss", 561.0),
                 ("R3", "vinit", "vss", 321.0)]
LONE_R        = [("RF", "pg", "pg_filt", 396.0),
                 ("RZ", "zero", "amp_out", 99.0)]

# Mirror legs (gate pg, source vdda): name, drain, w, l
MIRROR_P      = [("MP1", "leg1", 16.0, 8.0),
                 ("MP2", "leg2", 16.0, 8.0),
                 ("MP3", "vinit", 16.0, 8.0)]
# Loads, input pair and the rest: name, drain, gate, [source,] w, l
LOAD_P        = [("ML1", "load", "load", 16.0, 6.0),
                 ("ML2", "a1", "load", 16.0, 6.0)]
PAIR_N        = [("MN1", "load", "leg1", 32.0, 15.0),
                 ("MN2", "a1", "leg2", 32.0, 15.0)]
SPLIT         = 2
OTHER_P       = [("MS",  "amp_out", "a1",      "vdda", 16.0, 1.5),
                 ("MB1", "nbias",   "pg_filt", "vdda", 9.0,  8.0),
                 ("MB3", "casc",    "pg_filt", "vdda", 4.5,  8.0),
                 ("MU5", "run",     "pg",      "vdda", 4.0,  8.0),
                 ("MU1", "startup", "run",     "vdda", 0.3,  20.0),
                 ("MU7", "startup", "vinit",   "vdda", 0.3,  20.0),
                 ("MU9", "a1",      "run",     "vdda", 0.3,  4.0),
                 ("MO1P", "ok_b",   "run",     "vdda", 0.6,  0.13),
                 ("MO2P", "ok",     "ok_b",    "vdda", 0.6,  0.13)]
OTHER_N       = [("MT",   "tail",    "nbias",   "vss",   2.0,  2.0),
                 ("MK",   "amp_out", "casc",    "sink",  4.0,  1.0),
                 ("MI",   "sink",    "nbias",   "vss",   4.0,  2.0),
                 ("MB2",  "nbias",   "nbias",   "vss",   2.0,  2.0),
                 ("MB4",  "casc",    "casc",    "vss",   0.5,  8.0),
                 ("MU6A", "run",     "vdda",    "leak1", 0.15, 20.0),
                 ("MU6B", "leak1",   "vdda",    "leak2", 0.15, 20.0),
                 ("MU6C", "leak2",   "vdda",    "vss",   0.15, 20.0),
                 ("MU2",  "startup", "run",     "sense", 2.0,  0.5),
                 ("MU8",  "sense",   "vinit",   "vss",   2.0,  0.5),
                 ("MU3",  "pg",      "startup", "vss",   0.3,  3.0),
                 ("MU4",  "leg2",    "startup", "vss",   0.3,  3.0),
                 ("MO1N", "ok_b",    "run",     "vss",   0.3,  0.13),
                 ("MO2N", "ok",      "ok_b",    "vss",   0.3,  0.13)]

# MIM caps: name, top plate, bottom plate, side length
CAPS_UP       = [("CV", "vinit", "vss", 64.0),
                 ("CC", "a1", "zero", 48.0)]
CAPS_DOWN     = [("CB", "leg1", "vss", 28.0),
                 ("CF", "pg_filt", "vdda", 26.0)]

PORTS         = ["vdda", "vss", "vinit", "amp_out", "pg", "nbias", "ok"]
TRACKS        = ["vss", "q2", "leg1", "leg2", "vinit", "pg", "pg_filt", "nbias",
                 "amp_out", "zero", "a1", "load", "tail", "casc", "sink", "run",
                 "leak1", "leak2", "startup", "sense", "ok_b", "ok", "vdda"]
WIDE_TRACKS   = {"vss", "vdda"}

# ------------------------------------------------------------------------------
# Drawing pitches (um)
# ------------------------------------------------------------------------------

NPN_W1        = 6.70
NPN_H         = 7.11
NPN_ORIGIN    = (3.35, 3.33)
EMITTER_PITCH = 1.85
TIE_GAP       = 2.0
DUMMY_TAP     = 1.075
DUMMY_SPINE_W = 0.5
RES_PITCH     = 2.0
LINK_PITCH    = 0.9
MOS_GAP       = 2.5
JOG           = 0.5
TRACK_W       = 0.5
TRACK_PITCH   = 1.0
WIDE_W        = 2.0
STUB_W        = 0.3
PAD           = 0.4
VIA           = 0.19
SECTION_GAP   = 4.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
METALS        = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS          = ["Via1", "Via2", "Via3", "Via4"]

# ------------------------------------------------------------------------------
# Layout and helpers
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bgr_core")
layer = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
pcells = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vias(x, y, lower, upper):
    """Via stack from metal index lower to upper, with pads on each metal."""
    for level in range(lower, upper + 1):
        square(METALS[level], x, y, PAD)
    for level in range(lower, upper):
        square(VIAS[level], x, y, VIA)


def cell_shapes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.to_dtype(layout.dbu).bbox() for box in region.each()), key=lambda b: (b.left, b.bottom))


def npn_width(nx):
    return NPN_W1 + (nx - 1) * EMITTER_PITCH


def spread(counts):
    """Interleave kinds so that each is spread evenly along the sequence."""
    total = sum(counts.values())
    placed = {kind: 0 for kind in counts}
    order = []
    for step in range(total):
        kind = max(counts, key=lambda k: (counts[k] * (step + 1) / total - placed[k], counts[k]))
        placed[kind] += 1
        order.append(kind)
    return order


# Every pin reaches its net's channel track through one straight stub.
stubs = []


def stub(net, x, y):
    stubs.append((net, x, y))


# ------------------------------------------------------------------------------
# npn array
# ------------------------------------------------------------------------------

# Each row alternates Q1 and Q2, and odd rows are mirrored, so both centroids
# sit at the array centre. A dummy unit closes each row and a dummy row closes
# each side, and a ptap strip runs under every third row.

# Dummies short collector, base and emitter to vdda. Extraction drops the
# schematic's selft=0, so the extracted dummies carry the kit's self-heating;
# in block runs of an earlier 128 + 128 array the extracted core's operating
# point converged at all three corners with the dummies on vdda and failed
# at tt with them on vss. The dummies' own row tracks and two thin Metal4
# spines over the end columns carry vdda.

q1_per_row = Q1_UNITS // NPN_ROWS
q2_per_row = Q2_UNITS // NPN_ROWS
row_order = spread({"q2": q2_per_row, "q1": q1_per_row})
array_w = (2 + q1_per_row) * npn_width(1) + q2_per_row * npn_width(Q2_NX)
npn_cells = {1: device("npn13G2", Nx=1), Q2_NX: device("npn13G2", Nx=Q2_NX)}
total_rows = NPN_ROWS + 2
tie_cell = device("ptap1", w=f"{array_w - 1.0:.3f}u", l="0.8u")


def npn_unit(role, nx, left, bottom, outer):
    ox, oy = left + NPN_ORIGIN[0], bottom + NPN_ORIGIN[1]
    centres.setdefault(role, []).append((left + npn_width(nx) / 2, bottom + NPN_H / 2))
    place(npn_cells[nx], ox, oy)
    last = (nx - 1) * EMITTER_PITCH

    # base to collector
    rect("Metal1", ox + last + 0.625, oy - 1.26, ox + last + 0.925, oy + 1.25)

    # emitters to the row track, vss inside and vdda in the outer rows
    if role != "dummy" or outer:
        for finger in range(nx):
            ex = ox + finger * EMITTER_PITCH
            for dx in (-0.35, 0.35):
                square("Via2", ex + dx, oy, VIA)

    if role == "q2":
        rect("Metal1", ox - 0.3, oy - 2.35, ox + 0.3, oy - 1.1)
        vias(ox, oy - 2.05, 0, 2)
    else:
        rect("Metal1", ox - 0.3, oy + 1.1, ox + 0.3, oy + 2.35)
        vias(ox, oy + 2.05, 0, 1 if role == "dummy" else 2)
        if role == "dummy":
            rect("Metal2", ox - 0.2, oy + 0.7, ox + 0.2, oy + 2.25)
            if not outer:
                vias(ox, oy + DUMMY_TAP, 1, 3)


row_bottoms = []
y = 0.0
for row in range(total_rows):
    if row % ROWS_PER_TIE == 0:
        place(tie_cell, 0.5, y + TIE_GAP / 2 - 0.4)
        y += TIE_GAP
    row_bottoms.append(y)
    y += NPN_H
place(tie_cell, 0.5, y + TIE_GAP / 2 - 0.4)
tie_ys = [b - TIE_GAP / 2 for b in row_bottoms[::ROWS_PER_TIE]] + [y + TIE_GAP / 2]
array_h = y + TIE_GAP

q1_spine = (1.0, 2.6)
vss_spine_left = (4.0, 5.6)
q2_spine = (array_w - 2.6, array_w - 1.0)
vss_spine_right = (array_w - 5.6, array_w - 4.0)
dummy_spines = [NPN_ORIGIN[0], array_w - NPN_ORIGIN[0]]
floor_plan = []
centres = {}

for row, bottom in enumerate(row_bottoms):
    inner = 0 < row < total_rows - 1
    order = row_order if min(max(row - 1, 0), NPN_ROWS - 1) % 2 == 0 else row_order[::-1]
    x = 0.0
    kinds = ["dummy"] + order + ["dummy"]
    line = []
    for position, kind in enumerate(kinds):
        nx = Q2_NX if kind == "q2" else 1
        role = kind if inner and 0 < position < len(kinds) - 1 else "dummy"
        npn_unit(role, nx, x, bottom, not inner)
        line.append({"q1": "1", "q2": "2"}[kind] if role != "dummy" else ("d" if nx == 1 else "D"))
        x += npn_width(nx)
    floor_plan.append(" ".join(line))

    # row tracks
    oy = bottom + NPN_ORIGIN[1]
    rect("Metal3", 0.0, oy - 0.4, array_w, oy + 0.4)
    if inner:
        for spine in (vss_spine_left, vss_spine_right):
            for dx in (0.4, 1.2):
                square("Via3", spine[0] + dx, oy, VIA)
    else:
        for sx in dummy_spines:
            square("Via3", sx, oy, VIA)
    if inner:
        rect("Metal3", 0.0, oy + 1.75, array_w, oy + 2.35)
        rect("Metal3", 0.0, oy - 2.35, array_w, oy - 1.75)
        for dx in (0.4, 1.2):
            square("Via3", q1_spine[0] + dx, oy + 2.05, VIA)
            square("Via3", q2_spine[0] + dx, oy - 2.05, VIA)

# ties to the vss spines
for ty in tie_ys:
    for spine in (vss_spine_left, vss_spine_right):
        for dx in (0.4, 1.2):
            vias(spine[0] + dx, ty, 0, 3)

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# Every resistor is an even number of units, so both of its ends come out at
# the top. R0 to R3 share one mirrored interleave with two dummies each side.


def split(total):
    count = max(2, 2 * round(total / R_UNIT / 2))
    return count, round(total / count, 2)


r_units = {name: split(length) for name, _, _, length in MATCHED_R + LONE_R}
r_nets = {name: (a, b) for name, a, b, _ in MATCHED_R + LONE_R}
half = spread({name: r_units[name][0] // 2 for name, _, _, _ in MATCHED_R})
stripes = ["dummy"] * 2 + half + half[::-1] + ["dummy"]
for name, _, _, _ in LONE_R:
    stripes += [name] * r_units[name][0]
stripes += ["dummy"] * 2

res_x0 = array_w + SECTION_GAP + 2.0
res_top = array_h - 12.0
longest = max(length for _, length in r_units.values())
res_bottom = res_top - longest - 0.85
links = {"top": [], "bottom": []}
link_tracks = {}

for index, name in enumerate(stripes):
    x = res_x0 + index * RES_PITCH
    length = r_units[name][1] if name != "dummy" else R_UNIT
    place(device("rppd", w=f"{RPPD_W}u", l=f"{length:.2f}u"), x, res_top - length)
    cx = x + RPPD_W / 2
    rect("Metal1", cx - 0.23, res_top + 0.13, cx + 0.23, res_top + 1.1)
    rect("Metal1", cx - 0.23, res_top - length - 1.1, cx + 0.23, res_top - length - 0.13)
    vias(cx, res_top + 0.85, 0, 1)
    vias(cx, res_top - length - 0.85, 0, 1)
    if name == "dummy":
        rect("Metal2", cx - STUB_W / 2, res_top - length - 0.85, cx + STUB_W / 2, res_top + 0.85)
        stub("vss", cx, res_top + 0.85)

for name, (first, last) in r_nets.items():
    xs = [res_x0 + i * RES_PITCH + RPPD_W / 2 for i, kind in enumerate(stripes) if kind == name]
    length = r_units[name][1]
    stub(first, xs[0], res_top + 0.85)
    stub(last, xs[-1], res_top + 0.85)
    for k in range(len(xs) - 1):
        side = "bottom" if k % 2 == 0 else "top"
        pad_y = res_top + 0.85 if side == "top" else res_top - length - 0.85
        links[side].append((xs[k], xs[k + 1], pad_y))

# Links go on Metal3 tracks, each on the first track free over its span.
for side, direction in (("top", 1), ("bottom", -1)):
    ends = []
    for x1, x2, pad_y in sorted(links[side]):
        track = next((t for t, end in enumerate(ends) if end < x1 - 1.0), len(ends))
        if track == len(ends):
            ends.append(0.0)
        ends[track] = x2
        base = res_top + 0.85 if side == "top" else res_bottom
        ty = base + direction * (2.0 + track * LINK_PITCH)
        rect("Metal3", x1 - 0.2, ty - 0.2, x2 + 0.2, ty + 0.2)
        for x in (x1, x2):
            rect("Metal2", x - STUB_W / 2, min(pad_y, ty), x + STUB_W / 2, max(pad_y, ty))
            vias(x, ty, 1, 2)
    link_tracks[side] = len(ends)

res_right = res_x0 + len(stripes) * RES_PITCH
res_high = res_top + 0.85 + 2.0 + link_tracks["top"] * LINK_PITCH

# ------------------------------------------------------------------------------
# MIM caps
# ------------------------------------------------------------------------------

# The bottom plate leaves on a Metal5 tab and the top plate on a TopMetal1
# strap, both on the side that faces the channel.


def mim(x, y, size, top_net, bottom_net, facing):
    place(device("cmim", w=f"{size}u", l=f"{size}u"), x, y)
    edge = y if facing < 0 else y + size
    out = facing
    rect("Metal5", x, edge + out * 0.5, x + 4.0, edge + out * 2.6)
    bx, by = x + 2.0, edge + out * 2.0
    vias(bx, by, 1, 4)
    stub(bottom_net, bx, by)
    rect("TopMetal1", x + size - 3.0, edge - out * 2.0, x + size, edge + out * 6.0)
    tx, ty = x + size - 1.5, edge + out * 5.0
    square("Metal5", tx, ty, 1.0)
    square("TopVia1", tx, ty, 0.42)
    vias(tx, ty, 1, 4)
    stub(top_net, tx, ty)


x = res_right + SECTION_GAP
for name, top_net, bottom_net, size in CAPS_DOWN:
    mim(x, res_high - 8.0 - size, size, top_net, bottom_net, 1)
    x += size + SECTION_GAP
bottom_high = max(array_h, res_high)

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

track_y = {}
y = bottom_high + 4.0
for net in TRACKS:
    width = WIDE_W if net in WIDE_TRACKS else TRACK_W
    track_y[net] = y + width / 2
    y += width + (TRACK_PITCH - TRACK_W)
channel_high = y

# ------------------------------------------------------------------------------
# MOS devices
# ------------------------------------------------------------------------------


def mos(kind, x, y, w, l, drain, gate, source, jog=JOG, gate_shift=0.0):
    cell = device(kind, w=f"{w}u", l=f"{l}u", ng="1")
    place(cell, x, y)
    bars = cell_shapes(cell, "Metal1")
    poly = cell_shapes(cell, "GatPoly")[0]

    # source and drain pads on top
    # Under a short gate the two pads would touch, so the drain's is lifted
    # above the source's on a narrow riser.
    short = bars[-1].center().x - bars[0].center().x < PAD + 0.18
    lift = 1.2 if short else 0.0
    for bar, net, side, rise in ((bars[0], source, -1, 0.0), (bars[-1], drain, 1, lift)):
        bx, bt = x + bar.center().x, y + bar.top
        if rise:
            rect("Metal1", bx - 0.08, bt - 0.05, bx + 0.08, bt + rise)
        rect("Metal1", bx - 0.2, bt - 0.05 + rise, bx + 0.2, bt + 0.9 + rise)
        vias(bx, bt + 0.65 + rise, 0, 1)
        sx = bx + side * jog
        rect("Metal2", min(bx, sx) - STUB_W / 2, bt + 0.45 + rise, max(bx, sx) + STUB_W / 2, bt + 0.85 + rise)
        stub(net, sx, bt + 0.65 + rise)

    # gate contact below
    gx, pb = x + poly.center().x + gate_shift, y + poly.bottom
    rect("GatPoly", x + poly.left, pb - 0.6, x + poly.right, pb + 0.05)
    rect("GatPoly", gx - 0.2, pb - 0.6, gx + 0.2, pb + 0.05)
    square("Cont", gx, pb - 0.38, 0.16)
    rect("Metal1", gx - 0.2, pb - 1.45, gx + 0.2, pb - 0.2)
    vias(gx, pb - 1.2, 0, 1)
    stub(gate, gx, pb - 1.2)
    return x + (bars[-1].right + 0.07), y + bars[-1].top + 0.9 + lift


def tie_strip(kind, x1, x2, y):
    place(device(kind, w=f"{x2 - x1:.2f}u", l="1u" if kind == "ntap1" else "0.8u"), x1, y)


row_y = channel_high + 6.0
x = 4.0
tie_x = x
x += 3.0

# Input pair: a cross-coupled quad of half-width units
nw, nl = PAIR_N[0][3] / SPLIT, PAIR_N[0][4]
upper_y = row_y + nw + 3.4
column = nl + 0.68 + 4.0
(_, drain_a, gate_a, _, _), (_, drain_b, gate_b, _, _) = PAIR_N
mos("nmos", x, row_y, nw, nl, drain_a, gate_a, "tail")
mos("nmos", x + column, row_y, nw, nl, drain_b, gate_b, "tail")
mos("nmos", x, upper_y, nw, nl, drain_b, gate_b, "tail", jog=1.1, gate_shift=1.0)
right, high = mos("nmos", x + column, upper_y, nw, nl, drain_a, gate_a, "tail", jog=1.1, gate_shift=1.0)
x = right + MOS_GAP
n_high = high
for name, drain, gate, source, w, l in OTHER_N:
    right, high = mos("nmos", x, row_y, w, l, drain, gate, source)
    x = right + MOS_GAP
    n_high = max(n_high, high)
n_right = x

# substrate ties below and above the NMOS row, joined at the left
low_tie = row_y - 2.8
high_tie = n_high + 1.0
for ty in (low_tie, high_tie):
    tie_strip("ptap1", tie_x - 1.0, n_right, ty - 0.4)
    vias(tie_x, ty, 0, 1)
rect("Metal2", tie_x - STUB_W / 2, low_tie, tie_x + STUB_W / 2, high_tie)
stub("vss", tie_x, low_tie)

# PMOS row: mirrors and loads interdigitated between dummies
x = n_right + 6.0
well_x = x
x += 3.0
p_high = row_y
mirror_w, mirror_l = MIRROR_P[0][2] / SPLIT, MIRROR_P[0][3]
load_w, load_l = LOAD_P[0][3] / SPLIT, LOAD_P[0][4]
mirror_order = [None] + MIRROR_P + MIRROR_P[::-1] + [None]
load_order = [None] + LOAD_P + LOAD_P[::-1] + [None]
for unit in mirror_order:
    net = unit[1] if unit else "vdda"
    gate = "pg" if unit else "vdda"
    right, high = mos("pmos", x, row_y, mirror_w, mirror_l, net, gate, "vdda")
    x, p_high = right + MOS_GAP, max(p_high, high)
for unit in load_order:
    drain, gate = (unit[1], unit[2]) if unit else ("vdda", "vdda")
    right, high = mos("pmos", x, row_y, load_w, load_l, drain, gate, "vdda")
    x, p_high = right + MOS_GAP, max(p_high, high)
for name, drain, gate, source, w, l in OTHER_P:
    right, high = mos("pmos", x, row_y, w, l, drain, gate, source)
    x, p_high = right + MOS_GAP, max(p_high, high)
p_right = x

low_tap = row_y - 3.0
high_tap = p_high + 1.2
for ty in (low_tap, high_tap):
    tie_strip("ntap1", well_x - 1.0, p_right, ty - 0.5)
    vias(well_x, ty, 0, 1)
rect("NWell", well_x - 1.6, low_tap - 1.2, p_right + 0.6, high_tap + 1.2)
rect("Metal2", well_x - STUB_W / 2, low_tap, well_x + STUB_W / 2, high_tap)
stub("vdda", well_x, low_tap)

# caps over the channel
x = p_right + 2.0 * SECTION_GAP
for name, top_net, bottom_net, size in CAPS_UP:
    mim(x, row_y + 4.0, size, top_net, bottom_net, -1)
    x += size + SECTION_GAP

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# npn spines rise on Metal4 into the channel
for spine, net in ((q1_spine, "leg1"), (q2_spine, "q2"), (vss_spine_left, "vss"), (vss_spine_right, "vss")):
    rect("Metal4", spine[0], 0.0, spine[1], track_y[net] + 0.5)
    for dx in (0.4, 1.2):
        square("Via3", spine[0] + dx, track_y[net], VIA)
for sx in dummy_spines:
    rect("Metal4", sx - DUMMY_SPINE_W / 2, row_bottoms[0], sx + DUMMY_SPINE_W / 2, track_y["vdda"] + 0.5)
    square("Via3", sx, track_y["vdda"], VIA)

# Stubs from above run on Metal2 and stubs from below on Metal4, so the two
# sets never meet. Within a set, two nets must not share a column.
for above in (True, False):
    runs = sorted((x, min(y, track_y[net]), max(y, track_y[net]), net)
                  for net, x, y in stubs if (y > track_y[net]) == above)
    for i, (x1, low1, high1, net1) in enumerate(runs):
        for x2, low2, high2, net2 in runs[i + 1:]:
            if x2 - x1 >= STUB_W / 2 + PAD / 2 + 0.21:
                break
            if net1 != net2 and low1 - PAD < high2 and low2 - PAD < high1:
                raise RuntimeError(f"stubs of {net1} and {net2} meet at x = {x1:.2f} and {x2:.2f}")

spans = {}
for net, x, y in stubs:
    ty = track_y[net]
    if y > ty:
        rect("Metal2", x - STUB_W / 2, ty, x + STUB_W / 2, y)
        square("Metal2", x, ty, PAD)
        square("Via2", x, ty, VIA)
    else:
        vias(x, y, 1, 3)
        rect("Metal4", x - STUB_W / 2, y, x + STUB_W / 2, ty)
        square("Metal4", x, ty, PAD)
        square("Via3", x, ty, VIA)
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))

# close neighbours on one net share their landing pad
for net in track_y:
    xs = sorted(x for n, x, y in stubs if n == net and y > track_y[net])
    for a, b in zip(xs, xs[1:]):
        if b - a < 1.0:
            rect("Metal2", a, track_y[net] - PAD / 2, b, track_y[net] + PAD / 2)
for spine, net in ((q1_spine, "leg1"), (q2_spine, "q2"), (vss_spine_left, "vss"), (vss_spine_right, "vss")):
    low, high = spans.get(net, (spine[0], spine[1]))
    spans[net] = (min(low, spine[0]), max(high, spine[1]))
for sx in dummy_spines:
    low, high = spans["vdda"]
    spans["vdda"] = (min(low, sx), max(high, sx))

for net, (low, high) in spans.items():
    width = WIDE_W if net in WIDE_TRACKS else TRACK_W
    rect("Metal3", low - 1.0, track_y[net] - width / 2, high + 1.0, track_y[net] + width / 2)

# port labels at the left end of each track
for net in PORTS:
    low = spans[net][0] - 1.0
    width = WIDE_W if net in WIDE_TRACKS else TRACK_W
    rect("Metal3.pin", low, track_y[net] - width / 2, low + 1.0, track_y[net] + width / 2)
    top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans(low + 0.5, track_y[net])))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 700)

box = top.dbbox()
print(f"bgr_core {box.width():.2f} x {box.height():.2f} um")
print("npn rows, top first (1 Q1, 2 Q2, d and D dummies):")
for line in floor_plan[::-1]:
    print("  " + line)
for role in ("q1", "q2"):
    points = centres[role]
    cx = sum(p[0] for p in points) / len(points)
    cy = sum(p[1] for p in points) / len(points)
    print(f"{role} centroid {cx:.3f}, {cy:.3f} of {len(points)} units")
print(f"array centre {array_w / 2:.3f}, {array_h / 2:.3f}")
print("resistor stripes:", " ".join(s if s != "dummy" else "d" for s in stripes))
