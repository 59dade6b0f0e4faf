# ==============================================================================
# rf_balun.py   layout of the RF active balun
# ==============================================================================

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Device sizes, as in cells/rf_balun.spice
# ------------------------------------------------------------------------------
#            device     w        l        fingers
TERM      = ("rppd",   "3u",    "0.66u")
EMITTER   = ("rppd",   "3u",    "0.66u")
LOAD      = ("rppd",   "4u",    "1.43u")
COMMON    = ("rppd",   "8u",    "1.20u")
DROP      = ("rppd",   "6u",    "2.04u")
DECOUPLE  = ("cmim",   "75u",   "75u")
CASCODE   = ("nmos",   "480u",  "0.5u",  40)
MIRROR    = ("nmos",   "480u",  "0.5u",  40)

# ------------------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------------------
PITCH      = 7.5            # HBT columns
ORDER      = "ABBAABBAABBAABBA"   # A driven side (Q1), B reference side (Q2)
BASE_IN    = -4.5           # M3 base buses
BASE_VB    = -6.5
COLL_OUTN  = 9.0            # M3 collector buses
COLL_OUTP  = 11.0
EMITTER_Y  = -10.0          # emitter resistor origin
TAP_TOP    = 5.6            # substrate tie rows
CASCODE_Y  = -30.0
MIRROR_Y   = -44.5
TAP_BOTTOM = -47.8
CAP_Y      = -126.5
CAP_PITCH  = 78.0
BUS        = 1.0            # width of the M3 buses

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rf_balun")
variants = {}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y):
    index = layout.layer(*LABELS[layer])
    top.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


def via(x, y, bottom, upper, columns=2, rows=2):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
                vt1_columns=2, vt1_rows=2), x, y)


def resistor(size):
    _, w, l = size
    return pcell("rppd", w=w, l=l, b=0)


def length(size):
    return float(size[2].rstrip("u"))


def width(size):
    return float(size[1].rstrip("u"))


def terminals(size, x, y):
    """Bottom and top Metal1 terminal boxes of an rppd placed at (x, y)."""
    w, l = width(size), length(size)
    return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


# ------------------------------------------------------------------------------
# Pair, interleaved
# ------------------------------------------------------------------------------
npn = pcell("npn13G2")
emitter_resistor = resistor(EMITTER)
columns = [PITCH * index for index in range(len(ORDER))]
first, last = columns[0], columns[-1]
centre = (first + last) / 2

# npn13G2 PCell: collector strip at y 1.01 to 1.25, base strip at -1.26 to
# -1.02 and the emitter on Metal2 in between.
for x, side in zip(columns, ORDER):
    place(npn, x, 0)

    # collector to its bus
    bus = COLL_OUTN if side == "A" else COLL_OUTP
    box("Metal1", x - 0.925, 1.01, x + 0.925, 2.6)
    via(x, 2.1, "Metal1", "Metal2", 3, 2)
    box("Metal2", x - 0.5, 1.75, x + 0.5, bus + BUS / 2)
    via(x, bus, "Metal2", "Metal3")

    # base to its bus
    bus = BASE_IN if side == "A" else BASE_VB
    box("Metal1", x - 0.975, -2.6, x + 0.975, -1.02)
    via(x, -2.1, "Metal1", "Metal2", 3, 2)
    box("Metal2", x - 0.5, -1.8, x + 0.5, bus - BUS / 2)
    via(x, bus, "Metal2", "Metal3")

    # emitter to its resistor
    place(emitter_resistor, x + 0.75, EMITTER_Y)
    _, upper = terminals(EMITTER, x + 0.75, EMITTER_Y)
    contact = (upper[1] + upper[3]) / 2
    box("Metal2", x + 0.925, -0.785, x + 2.6, 0.77)
    box("Metal2", x + 1.9, contact - 0.3, x + 2.6, 0.77)
    via(x + 2.25, contact, "Metal1", "Metal2", 2, 1)

# tail bus under the emitter resistors
lower, _ = terminals(EMITTER, first + 0.75, EMITTER_Y)
tail_top = lower[3]
box("Metal1", first + 0.77, tail_top - 1.27, last + 3.73, tail_top)

for y, start in ((BASE_IN, -9.5), (BASE_VB, -15.0), (COLL_OUTN, first - 1.0), (COLL_OUTP, first - 1.0)):
    box("Metal3", start, y - BUS / 2, last + 1.0, y + BUS / 2)

# ------------------------------------------------------------------------------
# Termination, beside the input
# ------------------------------------------------------------------------------
term_x, term_y = -9.0, -5.9
place(resistor(TERM), term_x, term_y)
lower, upper = terminals(TERM, term_x, term_y)
box("Metal1", upper[0], upper[1], upper[2], BASE_IN + BUS / 2)
box("Metal1", lower[0], BASE_VB - BUS / 2, lower[2], lower[3])
via(term_x + 1.5, BASE_IN, "Metal1", "Metal3")
via(term_x + 1.5, BASE_VB - 0.15, "Metal1", "Metal3")
label("Metal1", "in", term_x + 1.5, BASE_IN + 0.2)
label("Metal1", "vb", term_x + 1.5, BASE_VB - 0.35)

# ------------------------------------------------------------------------------
# Loads, mirrored about the centre
# ------------------------------------------------------------------------------
load = resistor(LOAD)
load_y = 13.5
load_w = width(LOAD)
spans = {"outn": centre - 1.5 - load_w, "outp": centre + 1.5}
for net, x in spans.items():
    place(load, x, load_y)
    lower, _ = terminals(LOAD, x, load_y)
    tap = centre - 2.0 if net == "outn" else centre + 2.0
    bus = COLL_OUTN if net == "outn" else COLL_OUTP
    via(tap, (lower[1] + lower[3]) / 2, "Metal1", "Metal2", 2, 1)
    box("Metal2", tap - 0.4, lower[3], tap + 0.4, bus - BUS / 2)
    via(tap, bus, "Metal2", "Metal3")
    label("Metal1", net, (lower[0] + lower[2]) / 2, (lower[1] + lower[3]) / 2)

common_y = load_y + length(LOAD) + 1.87
common_x = centre - width(COMMON) / 2
place(resistor(COMMON), common_x, common_y)
_, load_top = terminals(LOAD, spans["outn"], load_y)
lower, upper = terminals(COMMON, common_x, common_y)
box("Metal1", spans["outn"] + 0.02, load_top[1], spans["outp"] + load_w - 0.02, lower[3])
box("Metal1", upper[0], upper[1], upper[2], upper[3] + 1.0)
label("Metal1", "vcc", centre, upper[3] + 0.5)

# ------------------------------------------------------------------------------
# Tail drop, cascode and mirror
# ------------------------------------------------------------------------------
drop_x, drop_y = centre - width(DROP) / 2, tail_top - 2.33 - length(DROP)
place(resistor(DROP), drop_x, drop_y)
lower, upper = terminals(DROP, drop_x, drop_y)
box("Metal1", upper[0], upper[1], upper[2], tail_top - 1.27)
via(centre, (lower[1] + lower[3]) / 2, "Metal1", "Metal2", 3, 1)


def mos(size, y):
    """Places an nmos under the pair's centre and returns its S/D strip centres."""
    _, w, l, fingers = size
    cell = pcell("nmos", w=w, l=l, ng=fingers)
    x = centre - cell.dbbox().center().x
    place(cell, x, y)
    strips = []
    for shape in cell.shapes(layout.layer(*LAYERS["Metal1"])).each():
        strip = shape.dbbox()
        if strip.height() > 1.0:
            strips.append(x + strip.center().x)
    return sorted(strips), width(size) / fingers


def gate_strap(strips, y_device, finger, on_top):
    """Poly strap, contacts and Metal1 across every gate of one device."""
    edge = y_device + finger + 0.18 if on_top else y_device - 0.78
    box("GatPoly", strips[0] + 0.19, edge, strips[-1] - 0.19, edge + 0.6)
    for left, right in zip(strips, strips[1:]):
        middle = (left + right) / 2
        box("Cont", middle - 0.08, edge + 0.22, middle + 0.08, edge + 0.38)
    box("Metal1", strips[0] - 3.0, edge + 0.15, strips[-1] + 0.19, edge + 0.45)
    return edge + 0.3


def drain_pads(strips, y_pad, pick):
    """Metal1 pads with two Via1 cuts on every other S/D strip."""
    for index, x in enumerate(strips):
        if index % 2 == pick:
            box("Metal1", x - 0.155, y_pad, x + 0.155, y_pad + 1.0)
            for offset in (0.2, 0.61):
                box("Via1", x - 0.095, y_pad + offset, x + 0.095, y_pad + offset + 0.19)


cascode, finger = mos(CASCODE, CASCODE_Y)
mirror, _ = mos(MIRROR, MIRROR_Y)
left, right = cascode[0] - 0.3, cascode[-1] + 0.3

# cd: drop to the cascode drains
drain_pads(cascode, CASCODE_Y + finger - 1.6, 1)
box("Metal2", left, CASCODE_Y + finger - 1.8, right, CASCODE_Y + finger - 0.4)
box("Metal2", centre - 0.5, CASCODE_Y + finger - 1.0, centre + 0.5, lower[3])

# cs: cascode sources to the mirror drains
drain_pads(cascode, CASCODE_Y + 0.6, 0)
drain_pads(mirror, MIRROR_Y + finger - 1.6, 1)
box("Metal2", left, MIRROR_Y + finger - 1.8, right, CASCODE_Y + 1.8)

# vss: mirror sources
drain_pads(mirror, MIRROR_Y + 0.6, 0)
box("Metal2", left, MIRROR_Y + 0.4, right, MIRROR_Y + 1.8)

vgc = gate_strap(cascode, CASCODE_Y, finger, True)
vgt = gate_strap(mirror, MIRROR_Y, finger, False)
label("Metal1", "vgc", cascode[0] - 2.5, vgc)
label("Metal1", "vgt", mirror[0] - 2.5, vgt)

# ------------------------------------------------------------------------------
# Substrate ties and vss
# ------------------------------------------------------------------------------
tie = pcell("ptap1")
vss_right = last + 6.0
for row in (TAP_TOP, TAP_BOTTOM):
    box("Metal1", -10.0, row + 0.09, vss_right + 0.5, row + 0.69)
    for x in [c + PITCH / 2 for c in columns[:-1]] + [first - 4.0, last + 4.0]:
        place(tie, x - 0.39, row)
    via(vss_right, row + 0.39, "Metal1", "Metal2", 2, 1)
box("Metal2", vss_right - 0.5, TAP_BOTTOM + 0.09, vss_right + 0.5, TAP_TOP + 0.69)
label("Metal1", "vss", -8.0, TAP_BOTTOM + 0.39)

for x in (left + 4.0, centre, right - 4.0):
    via(x, TAP_BOTTOM + 0.39, "Metal1", "Metal2", 2, 1)
    box("Metal2", x - 0.5, TAP_BOTTOM + 0.09, x + 0.5, MIRROR_Y + 1.8)

# ------------------------------------------------------------------------------
# vb decoupling
# ------------------------------------------------------------------------------
cap = pcell("cmim", w=DECOUPLE[1], l=DECOUPLE[2])
side = width(DECOUPLE)
cap_x = -16.0
cap_top = CAP_Y + side
for index in range(5):
    place(cap, cap_x + index * CAP_PITCH, CAP_Y)
    plate = cap_x + index * CAP_PITCH
    if index:
        box("TopMetal1", plate - CAP_PITCH + side - 0.33 - 1.0, CAP_Y + 30.0, plate + 0.33 + 1.0, CAP_Y + 45.0)

# bottom plates to vss
box("Metal5", cap_x - 0.6, cap_top + 0.6, cap_x + 4 * CAP_PITCH + side + 0.6, cap_top + 2.2)
for x in (-4.0, 30.0, 80.0):
    box("Metal1", x - 0.6, cap_top + 1.0, x + 0.6, TAP_BOTTOM + 0.4)
    via(x, cap_top + 1.4, "Metal1", "Metal5")

# top plates to vb
via(-14.0, BASE_VB, "Metal3", "TopMetal1", 3, 3)
box("TopMetal1", -15.0, cap_top - 1.0, -13.0, BASE_VB + 1.0)

layout.write(sys.argv[1])
