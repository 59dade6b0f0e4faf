# ==============================================================================
# gilbert_core.py   Gilbert cell layout from the kit's PCells
# ==============================================================================
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers the SG13_dev library

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
SIZES = {
    "hbt":      ("npn13G2", {}),
    "ccouple":  ("cmim",    {"w": "52u",   "l": "52u"}),
    "rbias":    ("rppd",    {"w": "1u",    "l": "7.5u",  "b": 0}),
    "rdeg":     ("rppd",    {"w": "4u",    "l": "2.35u", "b": 0}),
    "tail":     ("nmos",    {"w": "160u",  "l": "0.5u",  "ng": 20}),
    "cascode":  ("nmos",    {"w": "120u",  "l": "0.5u",  "ng": 15}),
    "rload":    ("rppd",    {"w": "4u",    "l": "4.5u",  "b": 0}),
    "cload":    ("cmim",    {"w": "22u",   "l": "22u"}),
    "tap":      ("ptap1",   {"w": "0.78u", "l": "20u"}),
    "dummytap": ("ptap1",   {"w": "0.78u", "l": "2u"}),
}

# ------------------------------------------------------------------------------
# Floorplan, in um
# ------------------------------------------------------------------------------
PITCH        = 7.1      # HBT pitch in a row, pSD apart by 0.4
RF_INNER     = 7.55     # centre line to the inner RF HBTs, room for Xrdeg
MOS_GAP      = 1.0      # centre line to the sinks
Y_RF         = 0.0
Y_QUAD_LOWER = 13.0
Y_QUAD_UPPER = 24.6
Y_CASCODE    = -18.0
Y_TAIL       = -28.8
WIRE         = 0.6
STUB         = 0.4

# Tracks are Metal3 lines, keyed by band and net.
TRACKS = {
    ("rf_collector",    "cp"):   5.0,
    ("rf_collector",    "cn"):   6.2,
    ("lower_base",      "lop"):  7.6,
    ("lower_base",      "lon"):  8.8,
    ("lower_collector", "outp"): Y_QUAD_LOWER + 4.0,
    ("lower_collector", "outn"): Y_QUAD_LOWER + 5.2,
    ("upper_base",      "lop"):  Y_QUAD_LOWER + 6.4,
    ("upper_base",      "lon"):  Y_QUAD_LOWER + 7.6,
    ("upper_collector", "outn"): Y_QUAD_UPPER + 4.0,
    ("upper_collector", "outp"): Y_QUAD_UPPER + 5.2,
    ("rf_emitter",      "ep"):   -4.5,
    ("rf_emitter",      "en"):   -5.7,
    ("rf_base",         "bp"):   -6.9,
    ("rf_base",         "bn"):   -8.1,
}

# Rows from left to right. Each HBT is (collector, base, emitter), as in the schematic.
RF_ROW     = ["q1a", "q2a", "q1b", "q2b", "q2c", "q1c", "q2d", "q1d"]
QUAD_UPPER = ["q3a", "q5a", "q6a", "q4a"]
QUAD_LOWER = ["q4b", "q6b", "q5b", "q3b"]
HBT_NETS = {
    "q1": ("cp", "bp", "ep"),
    "q2": ("cn", "bn", "en"),
    "q3": ("outp", "lop", "cp"),
    "q4": ("outn", "lon", "cp"),
    "q5": ("outn", "lop", "cn"),
    "q6": ("outp", "lon", "cn"),
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gilbert_core")
cells = {}


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def grid(value, step=0.005):
    return round(value / step) * step


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (grid(value) for value in (x1, y1, x2, y2))
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, y, x1, x2, width=WIRE):
    box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=WIRE):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def label(name, x, y, text):
    top.shapes(layer(name, 25)).insert(db.DText(text, db.DTrans(x, y)))


def via(x, y, bottom, upper, columns=2, rows=2):
    """Cut arrays and landing pads from one metal to a higher one."""
    low, high = METALS.index(bottom), METALS.index(upper)
    x, y = grid(x, 0.01), grid(y, 0.01)
    for level in range(low, high):
        cut = CUTS[level]
        size, space, inner, outer = (0.42, 0.42, 0.1, 0.42) if cut == "TopVia1" else (0.19, 0.22, 0.1, 0.1)
        pitch = size + space
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                cx = x - width / 2 + column * pitch
                cy = y - height / 2 + row * pitch
                box(cut, cx, cy, cx + size, cy + size)
        for metal, enclosure in ((METALS[level], inner), (METALS[level + 1], outer)):
            least = 1.64 if metal == "TopMetal1" else 0.5
            half_w = max(width / 2 + enclosure, least / 2)
            half_h = max(height / 2 + enclosure, least / 2)
            box(metal, x - half_w, y - half_h, x + half_w, y + half_h)


def um(kind, key):
    return float(SIZES[kind][1][key].rstrip("u"))


def device(kind):
    if kind not in cells:
        pcell, params = SIZES[kind]
        cells[kind] = layout.create_cell(pcell, "SG13_dev", params)
    return cells[kind]


def place(kind, x, y, rotation=0, mirror=False):
    """Places a PCell and returns its transform, for the terminal boxes."""
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    top.insert(db.DCellInstArray(device(kind).cell_index(), trans))
    return trans


def boxes_of(kind, name, trans=None):
    region = db.Region(device(kind).begin_shapes_rec(layer(name))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    if trans is not None:
        boxes = [trans * b for b in boxes]
    return sorted(boxes, key=lambda b: (b.center().y, b.center().x))


track_points = {}


def reach(band, net, x):
    track_points.setdefault((band, net), []).append(x)
    return TRACKS[(band, net)]


# ------------------------------------------------------------------------------
# HBT rows
# ------------------------------------------------------------------------------
# Collector strip on top, base strip below, emitter on Metal2 in the middle.
hbt_m1 = boxes_of("hbt", "Metal1")
COLLECTOR, BASE = hbt_m1[-1], hbt_m1[0]
EMITTER = boxes_of("hbt", "Metal2")[0]


def hbt(name, x, y, collector_band, base_band, emitter):
    """One npn13G2, collector stub up at the outer end, base stub down at the inner end."""
    collector, base, emitter_net = HBT_NETS[name[:2]]
    side = -1 if x < 0 else 1
    place("hbt", x, y)

    cx = x + side * (COLLECTOR.right - STUB / 2 - 0.05)
    ty = reach(collector_band, collector, cx)
    vwire("Metal1", cx, y + COLLECTOR.center().y, ty, STUB)
    via(cx, ty, "Metal1", "Metal3", 1, 1)

    bx = x - side * (BASE.right - STUB / 2)
    ty = reach(base_band, base, bx)
    vwire("Metal1", bx, y + BASE.center().y, ty, STUB)
    via(bx, ty, "Metal1", "Metal3", 1, 1)

    if emitter == "down":
        ty = reach("rf_emitter", emitter_net, x)
        vwire("Metal2", x, y + EMITTER.bottom + WIRE / 2, ty)
        via(x, ty, "Metal2", "Metal3", 1, 2)
    else:
        via(x, y + EMITTER.center().y, "Metal2", "Metal4")


def dummy(x, y):
    """An npn13G2 at a row end, shorted on Metal1 and tied to the substrate beside it."""
    side = -1 if x < 0 else 1
    place("hbt", x, y)
    box("Metal1", x - BASE.right, y + BASE.bottom, x + BASE.right, y + COLLECTOR.top)
    tap_x = x + side * (device("hbt").dbbox().right + 0.8)
    place("dummytap", tap_x - 0.39, y - 1.0)
    hwire("Metal1", y, x, tap_x)


half_row = [RF_INNER + index * PITCH for index in range(len(RF_ROW) // 2)]
rf_x = [-x for x in reversed(half_row)] + half_row
for name, x in zip(RF_ROW, rf_x):
    hbt(name, x, Y_RF, "rf_collector", "rf_base", "down")
for side in (-1, 1):
    dummy(side * (rf_x[-1] + PITCH), Y_RF)

quad_x = [(column - 1.5) * PITCH for column in range(4)]
for column, x in enumerate(quad_x):
    hbt(QUAD_LOWER[column], x, Y_QUAD_LOWER, "lower_collector", "lower_base", "column")
    hbt(QUAD_UPPER[column], x, Y_QUAD_UPPER, "upper_collector", "upper_base", "column")
    # both rows of a column share their emitter net
    net = HBT_NETS[QUAD_UPPER[column][:2]][2]
    ty = reach("rf_collector", net, x)
    vwire("Metal4", x, ty, Y_QUAD_UPPER, 0.8)
    via(x, ty, "Metal3", "Metal4", 2, 1)
for side in (-1, 1):
    dummy(side * 2.5 * PITCH, Y_QUAD_LOWER)
    dummy(side * 2.5 * PITCH, Y_QUAD_UPPER)

# ------------------------------------------------------------------------------
# Degeneration between the RF halves
# ------------------------------------------------------------------------------
rdeg_body = boxes_of("rdeg", "Metal1")
rdeg_span = rdeg_body[-1].top + rdeg_body[0].bottom
trans = place("rdeg", rdeg_span / 2, Y_RF - um("rdeg", "w") / 2, 90)
for terminal, net in zip(sorted(boxes_of("rdeg", "Metal1", trans), key=lambda b: b.center().x), ("ep", "en")):
    tx = terminal.center().x
    ty = reach("rf_emitter", net, tx)
    vwire("Metal1", tx, terminal.bottom + STUB / 2, ty, terminal.width())
    via(tx, ty, "Metal1", "Metal3", 1, 2)

# ------------------------------------------------------------------------------
# Emitter sinks, cascode over mirror, mirrored about the centre line
# ------------------------------------------------------------------------------
GATE_Y = 8.18            # poly finger ends above the active area
TAIL_W = device("tail").dbbox().width()
CASCODE_W = device("cascode").dbbox().width()


def sink(kind, side, y):
    """One nmos, gate strap on top, even strips down to a Metal1 bar, odd strips to Metal2."""
    trans = place(kind, side * MOS_GAP, y, 180 if side < 0 else 0, side < 0)
    strips = sorted(boxes_of(kind, "Metal1", trans), key=lambda b: abs(b.center().x))
    fingers = sorted(boxes_of(kind, "GatPoly", trans), key=lambda b: b.center().x)
    left, right = min(b.left for b in strips), max(b.right for b in strips)

    box("GatPoly", fingers[0].left, y + GATE_Y, fingers[-1].right, y + GATE_Y + 0.5)
    for finger in fingers:
        fx = finger.center().x
        box("Cont", fx - 0.08, y + GATE_Y + 0.17, fx + 0.08, y + GATE_Y + 0.33)
    gate_y = y + GATE_Y + 0.25
    box("Metal1", left, gate_y - 0.15, right, gate_y + 0.15)

    for index, strip in enumerate(strips):
        sx = strip.center().x
        if index % 2 == 0:
            box("Metal1", strip.left, y - 1.0, strip.right, y)
        else:
            box("Metal1", sx - 0.15, y + 6.35, sx + 0.15, y + 7.65)
            for vy in (6.5, 7.0, 7.5):
                box("Via1", sx - 0.095, y + vy - 0.095, sx + 0.095, y + vy + 0.095)
    box("Metal1", left, y - 1.6, right, y - 1.0)
    box("Metal2", left - 0.2, y + 6.3, right + 0.2, y + 7.7)
    return left, right, gate_y


# mirror from vss to tp, cascode from tp to the emitter node
for side, drain in ((-1, "ep"), (1, "en")):
    _, _, vgt_y = sink("tail", side, Y_TAIL)
    casc_left, casc_right, vgc_y = sink("cascode", side, Y_CASCODE)

    # tail drains up to the cascode sources
    for fraction in (0.15, 0.5, 0.85):
        sx = casc_left + fraction * (casc_right - casc_left)
        vwire("Metal2", sx, Y_TAIL + 7.0, Y_CASCODE - 1.3)
        via(sx, Y_CASCODE - 1.3, "Metal1", "Metal2", 1, 1)

    # cascode drains up to the RF emitter track
    for fraction in (0.2, 0.5, 0.8):
        sx = casc_left + fraction * (casc_right - casc_left)
        ty = reach("rf_emitter", drain, sx)
        via(sx, Y_CASCODE + 7.0, "Metal2", "Metal4")
        vwire("Metal4", sx, Y_CASCODE + 7.0, ty, 0.8)
        via(sx, ty, "Metal3", "Metal4", 2, 1)

# gate straps cross the centre line
hwire("Metal1", vgt_y, -MOS_GAP - 0.5, MOS_GAP + 0.5, 0.3)
hwire("Metal1", vgc_y, -MOS_GAP - 0.5, MOS_GAP + 0.5, 0.3)
label("Metal1", 0, vgt_y, "vgt")
label("Metal1", 0, vgc_y, "vgc")

# ------------------------------------------------------------------------------
# Base bias resistors beside the cascodes
# ------------------------------------------------------------------------------
rbias_terminals = boxes_of("rbias", "Metal1")
vbp_y = Y_CASCODE - 0.8
for side, net in ((-1, "bp"), (1, "bn")):
    x = side * (MOS_GAP + CASCODE_W + 2.5)
    trans = place("rbias", x - 0.5, Y_CASCODE)
    low, high = [trans * b for b in rbias_terminals]
    tx = low.center().x
    ty = reach("rf_base", net, tx)
    vwire("Metal1", tx, high.center().y, ty, 0.8)
    via(tx, ty, "Metal1", "Metal3", 2, 1)
    box("Metal1", low.left, vbp_y - 0.3, low.right, low.top)
    via(tx, vbp_y, "Metal1", "Metal3", 2, 1)
hwire("Metal3", vbp_y, -(MOS_GAP + CASCODE_W + 2.5), MOS_GAP + CASCODE_W + 2.5)
label("Metal3", -(MOS_GAP + CASCODE_W + 2.5), vbp_y, "vbp")

# ------------------------------------------------------------------------------
# Ground and substrate ties
# ------------------------------------------------------------------------------
vss_y = Y_TAIL - 1.3
hwire("Metal1", vss_y, -(MOS_GAP + TAIL_W), MOS_GAP + TAIL_W)
label("Metal1", 0, vss_y, "vss")
for side in (-1, 1):
    place("tap", side * (MOS_GAP + TAIL_W + 1.1) - 0.39, vss_y - 0.5)
    box("Metal1", side * (MOS_GAP + TAIL_W), vss_y - 0.3, side * (MOS_GAP + TAIL_W + 1.1), vss_y + 0.3)

# ------------------------------------------------------------------------------
# RF coupling capacitors, top plate on the RF port
# ------------------------------------------------------------------------------
CCOUPLE = um("ccouple", "w")
for side, net, port in ((-1, "bp", "rfp"), (1, "bn", "rfn")):
    inner = side * (rf_x[-1] + PITCH + 7.5)
    origin = inner if side > 0 else inner - CCOUPLE
    place("ccouple", origin, -36.0)
    ty = TRACKS[("rf_base", net)]
    tab = inner - side * 0.6
    box("Metal5", tab, ty - 0.6, inner - side * 2.4, ty + 0.6)
    via(inner - side * 1.9, ty, "Metal3", "Metal5")
    reach("rf_base", net, inner - side * 1.9)
    label("TopMetal1", origin + CCOUPLE / 2, -36.0 + CCOUPLE / 2, port)

# ------------------------------------------------------------------------------
# Loads and IF outputs
# ------------------------------------------------------------------------------
# The LO lines and the outputs turn up on Metal4 beyond the quad's ends.
LO_X, OUT_X = 2.5 * PITCH + 5.5, 2.5 * PITCH + 7.0
CLOAD = um("cload", "w")
rload_terminals = boxes_of("rload", "Metal1")
rload_w = um("rload", "w")
y_load = Y_QUAD_UPPER + 7.5
vcc_y = y_load + rload_terminals[-1].top + 1.6
for side, lo, out in ((-1, "lop", "outp"), (1, "lon", "outn")):
    lx, ox = side * LO_X, side * OUT_X
    lower = reach("lower_base", lo, lx)
    upper = reach("upper_base", lo, lx)
    vwire("Metal4", lx, lower, upper, 0.8)
    via(lx, lower, "Metal3", "Metal4", 2, 1)
    via(lx, upper, "Metal3", "Metal4", 2, 1)
    label("Metal3", lx, lower, lo)

    lower = reach("lower_collector", out, ox)
    upper = reach("upper_collector", out, ox)
    via(ox, lower, "Metal3", "Metal4", 2, 1)
    via(ox, upper, "Metal3", "Metal4", 2, 1)

    trans = place("rload", ox - rload_w / 2, y_load)
    low, high = [trans * b for b in rload_terminals]
    out_y = low.bottom - 0.6
    box("Metal1", low.left, out_y - 0.3, low.right, low.top)
    vwire("Metal4", ox, lower, out_y, 0.8)
    via(ox, out_y, "Metal1", "Metal5")
    label("Metal4", ox, (lower + upper) / 2, out)

    vwire("Metal1", ox, high.center().y, vcc_y, 0.8)
    via(ox, vcc_y, "Metal1", "Metal3", 2, 1)

    # capacitor beyond the resistor, bottom plate tab to the output, top plate tab to the rail
    inner = ox + side * (rload_w / 2 + 2.0)
    origin = inner if side > 0 else inner - CLOAD
    place("cload", origin, y_load - 2.0)
    box("Metal5", inner - side * 0.6, out_y - 0.35, ox, out_y + 0.35)
    island = ox + side * 1.0
    box("TopMetal1", inner + side * 1.29, vcc_y - 1.0, island - side * 0.9, vcc_y + 1.0)
    box("Metal5", island - 0.85, vcc_y - 0.7, island + 0.85, vcc_y + 0.7)
    via(island, vcc_y, "Metal5", "TopMetal1", 1, 1)
    via(island, vcc_y, "Metal3", "Metal5")

hwire("Metal3", vcc_y, -(OUT_X + 1.0), OUT_X + 1.0, 1.0)
label("Metal3", 0, vcc_y, "vcc")

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
for (band, net), points in track_points.items():
    hwire("Metal3", TRACKS[(band, net)], min(points), max(points))

layout.write(sys.argv[1])
