# ==============================================================================
# gilbert_core.py   Gilbert cell layout from the kit's PCells
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import steps  # noqa: E402

# ------------------------------------------------------------------------------
# Device sizes, as in cells/gilbert_core.spice
# ------------------------------------------------------------------------------
SIZES = {
    "hbt":     ("npn13G2", {}),
    "ccouple": ("cmim",    {"w": "52u",  "l": "52u"}),
    "rbias":   ("rppd",    {"w": "1u",   "l": "7.5u",  "b": 0}),
    "rdeg":    ("rppd",    {"w": "4u",   "l": "2.35u", "b": 0}),
    "tail":    ("nmos",    {"w": "160u", "l": "0.5u",  "ng": 20}),
    "cascode": ("nmos",    {"w": "120u", "l": "0.5u",  "ng": 15}),
    "rload":   ("rppd",    {"w": "4u",   "l": "4.5u",  "b": 0}),
    "cload":   ("cmim",    {"w": "22u",  "l": "22u"}),
    "tap":     ("ptap1",   {"w": "0.78u", "l": "20u"}),
}

# ------------------------------------------------------------------------------
# Design currents, mA
# ------------------------------------------------------------------------------
# A sink runs 2.11 mA at fast_hot (make block-currents); one quad device
# carries its whole pair's share when the LO is fully switched.
SINK   = 2.2
RF_HBT = SINK / 4
QUAD   = SINK / 2
LOAD   = SINK
SUPPLY = 2 * SINK

# ------------------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------------------
PITCH     = 7.1        # HBT pitch in a row, pSD apart by 0.4
RF_INNER  = 7.55       # centre line to the inner RF HBTs, room for Xrdeg
MOS_GAP   = 1.0        # centre line to the sinks
CROSS     = 1.2        # centre line to the jogs where a track pair crosses
SPINE     = 25.3       # vss spines on Metal4, tying every shield
JOIN      = 7.1        # output joins between the quad rows, and the loads
CN_STUB   = 3.0        # cn track past its outer collectors, to match cp's capacitance

Y_LOAD    = 38.0
Y_UPPER   = 29.04      # upper quad row, bases down
Y_LOWER   = 14.6       # lower quad row, flipped, bases up
Y_RF      = 0.0
Y_CASCODE = -23.3
Y_TAIL    = -34.5
Y_BOTTOM  = -36.6      # vss rail and the lower pins

# Metal3 tracks: y, width
UPPER_NEAR  = (33.8, 1.2)
UPPER_FAR   = (35.4, 1.2)
SHIELD_HIGH = (24.52, 0.6)
LO_HIGH     = (23.17, 0.5)
SHIELD_MID  = (21.82, 0.6)
LO_LOW      = (20.47, 0.5)
SHIELD_LOW  = (19.12, 0.6)
LOWER_NEAR  = (10.0, 1.2)
LOWER_FAR   = (8.4, 1.2)
CN_TRACK    = (6.6, 1.2)
CP_TRACK    = (5.0, 1.2)
SHIELD_RF   = (-4.52, 0.6)
EP_TRACK    = (-6.8, 2.4)
EN_TRACK    = (-9.8, 2.4)
BP_TRACK    = (-11.9, 0.6)
BN_TRACK    = (-13.1, 0.6)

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

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
drawing = steps.Drawing("gilbert_core")
box, hwire, vwire, via, strap = drawing.box, drawing.hwire, drawing.vwire, drawing.via, drawing.strap


def device(kind):
    pcell, params = SIZES[kind]
    return drawing.device(pcell, **params)


def place(kind, x, y, rotation=0, mirror=False):
    return drawing.place(device(kind), x, y, rotation, mirror)


def boxes_of(kind, name, trans=None):
    return drawing.boxes_of(device(kind), name, trans)


def um(kind, key):
    return float(SIZES[kind][1][key].rstrip("u"))


def track(band, x1, x2):
    y, width = band
    hwire("Metal3", y, x1, x2, width)


def cross(high, low, width=0.5, path=None, current=None):
    """Swaps two tracks at the centre line: the net high on the left jogs down on Metal5, the other up on Metal2."""
    middle = (high[0] + low[0]) / 2
    columns = 3 if path else 1
    rows = 2 if path else 1
    # Metal4 is left out because the quad's emitter columns run on it.
    for metal, start, end in (("Metal5", high[0], low[0]), ("Metal2", low[0], high[0])):
        vwire(metal, -CROSS, start, middle, width)
        hwire(metal, middle, -CROSS, CROSS, width)
        vwire(metal, CROSS, middle, end, width)
        if path:
            strap(metal, -CROSS - width / 2, middle - width / 2, CROSS + width / 2, middle + width / 2,
                  path, current)
    via(-CROSS, high[0], "Metal3", "Metal5", columns, rows, path=path, current=current)
    via(CROSS, low[0], "Metal3", "Metal5", columns, rows, path=path, current=current)
    via(-CROSS, low[0], "Metal2", "Metal3", columns, rows, path=path, current=current)
    via(CROSS, high[0], "Metal2", "Metal3", columns, rows, path=path, current=current)


def tie(x, y):
    """A tap row's Metal1 up to the vss shield above it."""
    via(x, y, "Metal1", "Metal3", 1, 1)


# ------------------------------------------------------------------------------
# HBT geometry
# ------------------------------------------------------------------------------
# Collector strip on top, base strip below, emitter on Metal2 in the middle.
hbt_m1 = boxes_of("hbt", "Metal1")
COLLECTOR, BASE = hbt_m1[-1], hbt_m1[0]
HBT_BOX = device("hbt").dbbox()
TAP_GAP = 0.8
TAP_W = 0.78


def hbt(name, x, y, flip, collector_band, base_band):
    """One npn13G2 with its collector and base lifted to Metal2 stubs; flip turns the base up."""
    up = -1 if flip else 1
    place("hbt", x, y, 0, flip)
    if name[:2] in ("q1", "q2"):
        path, current, landing, wire, columns = "RF collectors", RF_HBT, 1.85, 0.8, 2
    else:
        path, current, landing, wire, columns = "quad collectors", QUAD, 2.4, 1.2, 3

    # collector straight out to its track
    strap("Metal1", x - landing / 2, y + up * COLLECTOR.bottom, x + landing / 2, y + up * 2.6, path, current,
          across=landing)
    pad_y = y + up * 2.0
    via(x, pad_y, "Metal1", "Metal2", 3, 2, path=path, current=current)
    vwire("Metal2", x, pad_y, collector_band[0], wire)
    strap("Metal2", x - wire / 2, pad_y, x + wire / 2, pad_y + up, path, current, across=wire)
    via(x, collector_band[0], "Metal2", "Metal3", columns, 2, path=path, current=current)

    # The base leaves at the inner end of its strip, or the outer end in a
    # flipped row, so that the two base stubs of a quad column never line up.
    side = -1 if x < 0 else 1
    bx = x - side * up * (BASE.right - 0.2)
    vwire("Metal1", bx, y + up * BASE.center().y, y - up * 2.1, 0.4)
    via(bx, y - up * 2.0, "Metal1", "Metal2", 1, 1)
    vwire("Metal2", bx, y - up * 2.0, base_band[0], 0.4)
    via(bx, base_band[0], "Metal2", "Metal3", 1, 1)


def dummy(x, y, flip, tap_y):
    """An npn13G2 at a row end, all three terminals shorted and strapped to the tap row."""
    place("hbt", x, y, 0, flip)
    up = -1 if flip else 1
    box("Metal1", x - BASE.right, y + up * BASE.bottom, x + BASE.right, y + up * COLLECTOR.top)
    vwire("Metal1", x, y, tap_y, 1.0)


def tap_row(x1, x2, y_edge, below):
    """A ptap1 row 0.8 um beside an HBT row edge; returns the y of its Metal1 strap."""
    y = y_edge - TAP_GAP - TAP_W if below else y_edge + TAP_GAP
    drawing.taps(min(x1, x2), max(x1, x2), y)
    return y + 0.39


# ------------------------------------------------------------------------------
# RF pair, emitters down, collectors up
# ------------------------------------------------------------------------------
half_row = [RF_INNER + index * PITCH for index in range(len(RF_ROW) // 2)]
rf_x = [-x for x in reversed(half_row)] + half_row
RF_END = rf_x[-1] + PITCH
for name, x in zip(RF_ROW, rf_x):
    collector, base, emitter = HBT_NETS[name[:2]]
    hbt(name, x, Y_RF, False, CP_TRACK if collector == "cp" else CN_TRACK,
        BP_TRACK if base == "bp" else BN_TRACK)
    band = EP_TRACK if emitter == "ep" else EN_TRACK
    vwire("Metal2", x, Y_RF - 0.7, band[0], 0.6)
    strap("Metal2", x - 0.3, Y_RF - 2.0, x + 0.3, Y_RF - 1.0, "RF emitters", RF_HBT)
    via(x, band[0], "Metal2", "Metal3", 1, 3, path="RF emitters", current=RF_HBT)

# The tap row is split at the centre line to clear Xrdeg's terminals.
for side in (-1, 1):
    rf_tap = tap_row(side * 3.0, side * (RF_END + HBT_BOX.right), Y_RF + HBT_BOX.bottom, True)
    dummy(side * RF_END, Y_RF, False, rf_tap)
row = [-RF_END] + rf_x + [RF_END]
for x in [(a + b) / 2 for a, b in zip(row, row[1:]) if a * b > 0]:
    tie(x, rf_tap)
track(SHIELD_RF, -RF_END, RF_END)

track(CP_TRACK, rf_x[0], rf_x[-1])
track(CN_TRACK, rf_x[1] - CN_STUB, rf_x[-2] + CN_STUB)
for band in (CP_TRACK, CN_TRACK):
    strap("Metal3", -1, band[0] - band[1] / 2, 1, band[0] + band[1] / 2, "cp and cn tracks", QUAD,
          across=band[1])
track(BP_TRACK, -(RF_END + 5.6), rf_x[-1])
track(BN_TRACK, rf_x[1], RF_END + 5.6)
track(EP_TRACK, rf_x[0], rf_x[-1])
track(EN_TRACK, rf_x[1], rf_x[-2])
for band in (EP_TRACK, EN_TRACK):
    strap("Metal3", -1, band[0] - band[1] / 2, 1, band[0] + band[1] / 2, "emitter tracks", SINK, across=band[1])

# ------------------------------------------------------------------------------
# Degeneration between the RF halves
# ------------------------------------------------------------------------------
rdeg_body = boxes_of("rdeg", "Metal1")
rdeg_span = rdeg_body[-1].top + rdeg_body[0].bottom
trans = place("rdeg", rdeg_span / 2, Y_RF - um("rdeg", "w") / 2, 90)
terminals = sorted(boxes_of("rdeg", "Metal1", trans), key=lambda b: b.center().x)
for terminal, band in zip(terminals, (EP_TRACK, EN_TRACK)):
    tx = terminal.center().x
    vwire("Metal1", tx, terminal.bottom + 0.15, band[0], terminal.width())
    via(tx, band[0], "Metal1", "Metal3", 1, 2)

# ------------------------------------------------------------------------------
# Switching quad, a common-centroid cross-quad
# ------------------------------------------------------------------------------
# The rows face each other across the LO band, so each LO track serves a
# row half on either side and the pair crosses at the centre line.
quad_x = [(column - 1.5) * PITCH for column in range(4)]
QUAD_END = 2.5 * PITCH
lower_tap = tap_row(-QUAD_END - HBT_BOX.right, QUAD_END + HBT_BOX.right, Y_LOWER - HBT_BOX.bottom, False)
upper_tap = tap_row(-QUAD_END - HBT_BOX.right, QUAD_END + HBT_BOX.right, Y_UPPER + HBT_BOX.bottom, True)

# track of each net on the left (-1) and the right (+1) half
LO_SIDES = {-1: {"lop": LO_HIGH, "lon": LO_LOW}, 1: {"lon": LO_HIGH, "lop": LO_LOW}}
UPPER_SIDES = {-1: {"outp": UPPER_NEAR, "outn": UPPER_FAR}, 1: {"outn": UPPER_NEAR, "outp": UPPER_FAR}}
LOWER_SIDES = {-1: {"outp": LOWER_NEAR, "outn": LOWER_FAR}, 1: {"outn": LOWER_NEAR, "outp": LOWER_FAR}}

for column, x in enumerate(quad_x):
    side = -1 if x < 0 else 1
    for name, y, flip, outputs in ((QUAD_LOWER[column], Y_LOWER, True, LOWER_SIDES),
                                   (QUAD_UPPER[column], Y_UPPER, False, UPPER_SIDES)):
        collector, base, _ = HBT_NETS[name[:2]]
        hbt(name, x, y, flip, outputs[side][collector], LO_SIDES[side][base])
        via(x, y, "Metal2", "Metal4", 3, 3, path="quad emitters", current=QUAD)

    # both rows of a column share their emitter net
    band = CP_TRACK if HBT_NETS[QUAD_UPPER[column][:2]][2] == "cp" else CN_TRACK
    vwire("Metal4", x, band[0], Y_UPPER, 1.2)
    strap("Metal4", x - 0.6, band[0], x + 0.6, Y_LOWER, "quad emitters", QUAD)
    via(x, band[0], "Metal3", "Metal4", 3, 2, path="quad emitters", current=QUAD)

for side in (-1, 1):
    dummy(side * QUAD_END, Y_LOWER, True, lower_tap)
    dummy(side * QUAD_END, Y_UPPER, False, upper_tap)
for x in (-2 * PITCH, 0, 2 * PITCH):
    tie(x, lower_tap)
    tie(x, upper_tap)

# ------------------------------------------------------------------------------
# LO band and output tracks, crossed at the centre line
# ------------------------------------------------------------------------------
# The middle shield stops short of the crossing, so neither jog runs along it.
for band in (SHIELD_LOW, SHIELD_HIGH):
    track(band, -SPINE, SPINE)
for side in (-1, 1):
    track(SHIELD_MID, side * (CROSS + 1.5), side * SPINE)

# High tracks run out to the pins; low tracks reach the outer bases.
cross(LO_HIGH, LO_LOW)
for side in (-1, 1):
    track(LO_LOW, side * CROSS, side * (QUAD_END - PITCH + BASE.right))

# outp is the near track on the left, outn on the right
cross(UPPER_NEAR, UPPER_FAR, 1.2, "output tracks", QUAD)
cross(LOWER_NEAR, LOWER_FAR, 1.2, "output tracks", QUAD)
for side in (-1, 1):
    for band in (UPPER_FAR, LOWER_NEAR, LOWER_FAR):
        track(band, side * CROSS, side * (QUAD_END - PITCH))
    strap("Metal3", side * 2.5, UPPER_FAR[0] - 0.6, side * 3.0, UPPER_FAR[0] + 0.6, "output tracks", QUAD,
          across=UPPER_FAR[1])

# The lower row's output joins its load on Metal4 through the gaps of both rows.
for side in (-1, 1):
    x = side * JOIN
    vwire("Metal4", x, LOWER_NEAR[0], UPPER_NEAR[0], 1.2)
    strap("Metal4", x - 0.6, LOWER_NEAR[0], x + 0.6, LOWER_NEAR[0] + 2, "output joins", QUAD)
    via(x, LOWER_NEAR[0], "Metal3", "Metal4", 3, 2, path="output joins", current=QUAD)
    via(x, UPPER_NEAR[0], "Metal3", "Metal4", 3, 2, path="output joins", current=QUAD)

# ------------------------------------------------------------------------------
# Loads and their capacitors
# ------------------------------------------------------------------------------
CLOAD = um("cload", "w")
rload_terminals = boxes_of("rload", "Metal1")
rload_w = um("rload", "w")
out_y = Y_LOAD - 0.9
vcc_y = Y_LOAD + 6.5
for side in (-1, 1):
    ox = side * JOIN
    trans = place("rload", ox - rload_w / 2, Y_LOAD)
    low, high = [trans * b for b in rload_terminals]
    landing = rload_w + 0.6

    # output: both rows' currents on a Metal4 stub up to the resistor
    strap("Metal4", ox - 1.2, UPPER_NEAR[0], ox + 1.2, out_y, "load terminals", LOAD, across=2.4)
    strap("Metal1", ox - landing / 2, out_y - 0.6, ox + landing / 2, low.top, "load terminals", LOAD,
          across=landing)
    via(ox, out_y, "Metal1", "Metal4", 4, 3, path="load terminals", current=LOAD)
    via(ox, out_y, "Metal4", "Metal5", 1, 1)

    # supply side up to the vcc rail
    strap("Metal1", ox - landing / 2, high.bottom, ox + landing / 2, vcc_y + 0.6, "load terminals", LOAD,
          across=landing)
    via(ox, vcc_y, "Metal1", "Metal3", 4, 3, path="load terminals", current=LOAD)

    # capacitor beyond the resistor, bottom plate tab to the output, top plate tab to the rail
    inner = ox + side * (rload_w / 2 + 2.0)
    origin = inner if side > 0 else inner - CLOAD
    place("cload", origin, Y_LOAD - 2.0)
    box("Metal5", inner - side * 0.6, out_y - 0.35, ox, out_y + 0.35)
    island = ox + side * 1.0
    box("TopMetal1", inner + side * 1.29, vcc_y - 1.0, island - side * 0.9, vcc_y + 1.0)
    box("Metal5", island - 0.85, vcc_y - 0.7, island + 0.85, vcc_y + 0.7)
    via(island, vcc_y, "Metal5", "TopMetal1", 1, 1)
    via(island, vcc_y, "Metal3", "Metal5")

strap("Metal3", -JOIN - 2.3, vcc_y - 1.2, JOIN + 2.3, vcc_y + 1.2, "vcc rail", LOAD, across=2.4)
via(0, vcc_y, "Metal3", "TopMetal1", 8, 3, path="vcc pin", current=SUPPLY)
LOAD_TOP = Y_LOAD - 2.0 + CLOAD + 0.6

# ------------------------------------------------------------------------------
# Emitter sinks, cascode over mirror, mirrored about the centre line
# ------------------------------------------------------------------------------
GATE_Y = 8.18            # poly finger ends above the active area
LANDING = 0.7            # finger landings, wide enough for a finger's current
TAIL_W = device("tail").dbbox().width()
CASCODE_W = device("cascode").dbbox().width()


def sink(kind, side, y, fingers, source_bar):
    """One nmos, gate strap on top, sources down to a Metal1 bar, drains to a Metal2 bar."""
    trans = place(kind, side * MOS_GAP, y, 180 if side < 0 else 0, side < 0)
    strips = sorted(boxes_of(kind, "Metal1", trans), key=lambda b: abs(b.center().x))
    gates = sorted(boxes_of(kind, "GatPoly", trans), key=lambda b: b.center().x)
    left, right = min(b.left for b in strips), max(b.right for b in strips)
    finger = SINK / (fingers / 2)

    box("GatPoly", gates[0].left, y + GATE_Y, gates[-1].right, y + GATE_Y + 0.5)
    for gate in gates:
        gx = gate.center().x
        box("Cont", gx - 0.08, y + GATE_Y + 0.17, gx + 0.08, y + GATE_Y + 0.33)
    gate_y = y + GATE_Y + 0.25
    box("Metal1", left, gate_y - 0.15, right, gate_y + 0.15)

    for index, strip in enumerate(strips):
        sx = strip.center().x
        if index % 2 == 0:
            strap("Metal1", sx - LANDING / 2, y - 0.4, sx + LANDING / 2, y, f"{kind} fingers", finger,
                  across=LANDING)
        else:
            strap("Metal1", sx - LANDING / 2, y + 6.35, sx + LANDING / 2, y + 7.65, f"{kind} fingers", finger)
            for vy in (6.5, 7.0, 7.5):
                box("Via1", sx - 0.095, y + vy - 0.095, sx + 0.095, y + vy + 0.095)
            drawing.carry(f"{kind} fingers", finger, cut="Via1", cuts=3)
    strap("Metal1", left, y - 0.4 - source_bar, right, y - 0.4, f"{kind} source bar",
          SINK / 3 if kind == "cascode" else finger, across=source_bar)
    strap("Metal2", left - 0.2, y + 6.3, right + 0.2, y + 7.7, f"{kind} drain bar", SINK / 2)
    return left, right, gate_y


for side, band in ((-1, EP_TRACK), (1, EN_TRACK)):
    tail_left, tail_right, vgt_y = sink("tail", side, Y_TAIL, 20, 1.2)
    casc_left, casc_right, vgc_y = sink("cascode", side, Y_CASCODE, 15, 1.6)

    # tail sources into the vss rail
    via((tail_left + tail_right) / 2, Y_TAIL - 1.0, "Metal1", "Metal2", 40, 2, path="tail to vss", current=SINK)

    # tail drains up to the cascode sources
    for fraction in (0.15, 0.5, 0.85):
        sx = casc_left + fraction * (casc_right - casc_left)
        vwire("Metal2", sx, Y_TAIL + 7.0, Y_CASCODE - 1.2, 1.2)
        strap("Metal2", sx - 0.6, Y_TAIL + 7.7, sx + 0.6, Y_CASCODE - 2.0, "tail to cascode", SINK / 2)
        via(sx, Y_CASCODE - 1.2, "Metal1", "Metal2", 3, 2, path="tail to cascode", current=SINK / 2)

    # cascode drains up to the RF emitter track
    for fraction in (0.2, 0.5, 0.8):
        sx = casc_left + fraction * (casc_right - casc_left)
        via(sx, Y_CASCODE + 7.0, "Metal2", "Metal4", 3, 2, path="cascode to emitters", current=SINK / 2)
        vwire("Metal4", sx, Y_CASCODE + 7.0, band[0], 1.2)
        strap("Metal4", sx - 0.6, Y_CASCODE + 7.5, sx + 0.6, band[0] - 1.2, "cascode to emitters", SINK / 2)
        via(sx, band[0], "Metal3", "Metal4", 3, 2, path="cascode to emitters", current=SINK / 2)

    # substrate tap beside the mirror, on its source bar
    edge = side * (MOS_GAP + TAIL_W)
    place("tap", edge + side * 1.1 - 0.39, Y_TAIL - 0.4)
    box("Metal1", edge - side * 0.5, Y_TAIL - 1.6, edge + side * 1.1, Y_TAIL - 0.4)

# gate straps cross the centre line
hwire("Metal1", vgt_y, -MOS_GAP - 0.5, MOS_GAP + 0.5, 0.3)
hwire("Metal1", vgc_y, -MOS_GAP - 0.5, MOS_GAP + 0.5, 0.3)

# vss rail under the mirrors, tied to the spines
strap("Metal2", -SPINE - 0.6, Y_BOTTOM, SPINE + 0.6, Y_BOTTOM + 2.6, "vss rail", SINK, across=2.6)
for side in (-1, 1):
    via(side * SPINE, Y_BOTTOM + 1.3, "Metal2", "Metal4")
    vwire("Metal4", side * SPINE, Y_BOTTOM + 1.3, SHIELD_HIGH[0], 1.0)
    for band in (SHIELD_RF, SHIELD_LOW, SHIELD_MID, SHIELD_HIGH):
        via(side * SPINE, band[0], "Metal3", "Metal4", 2, 1)

# ------------------------------------------------------------------------------
# Base bias resistors beside the cascodes
# ------------------------------------------------------------------------------
rbias_terminals = boxes_of("rbias", "Metal1")
vbp_y = Y_CASCODE - 0.8
RBIAS_X = MOS_GAP + CASCODE_W + 2.5
for side, band in ((-1, BP_TRACK), (1, BN_TRACK)):
    x = side * RBIAS_X
    trans = place("rbias", x - 0.5, Y_CASCODE)
    low, high = [trans * b for b in rbias_terminals]
    tx = low.center().x
    vwire("Metal1", tx, high.center().y, band[0], 0.8)
    via(tx, band[0], "Metal1", "Metal3", 2, 1)
    box("Metal1", low.left, vbp_y - 0.3, low.right, low.top)
    via(tx, vbp_y, "Metal1", "Metal3", 2, 1)
hwire("Metal3", vbp_y, -RBIAS_X, RBIAS_X, 0.6)

# ------------------------------------------------------------------------------
# RF coupling capacitors, bottom plate on the base track
# ------------------------------------------------------------------------------
CCOUPLE = um("ccouple", "w")
CAP_Y = Y_BOTTOM + 0.6      # plate rim on the lower edge
for side, band in ((-1, BP_TRACK), (1, BN_TRACK)):
    inner = side * (RF_END + 7.5)
    origin = inner if side > 0 else inner - CCOUPLE
    place("ccouple", origin, CAP_Y)
    ty = band[0]
    box("Metal5", inner - side * 0.6, ty - 0.6, inner - side * 2.4, ty + 0.6)
    via(inner - side * 1.9, ty, "Metal3", "Metal5")
EDGE = RF_END + 7.5 + CCOUPLE + 0.6

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# The RF ports are the coupling capacitors' top plates, brought out to the side edges.
pin = drawing.pin
mid_cap = CAP_Y + CCOUPLE / 2
pin("TopMetal1", "rfp", -EDGE, mid_cap - 2, -EDGE + 2.5, mid_cap + 2)
pin("TopMetal1", "rfn", EDGE - 2.5, mid_cap - 2, EDGE, mid_cap + 2)
for net, band, side in (("lop", LO_HIGH, -1), ("lon", LO_HIGH, 1),
                        ("outp", UPPER_NEAR, -1), ("outn", UPPER_NEAR, 1)):
    # a high LO track or near output track, out to its side edge
    y, width = band
    box("Metal3", side * CROSS, y - width / 2, side * EDGE, y + width / 2)
    pin("Metal3", net, side * (EDGE - 1.0), y - width / 2, side * EDGE, y + width / 2)
pin("Metal2", "vss", -SPINE - 0.6, Y_BOTTOM, SPINE + 0.6, Y_BOTTOM + 2.6)

# bias inputs down to the lower edge
vbp_x = 0.0
vwire("Metal3", vbp_x, Y_BOTTOM + 0.5, vbp_y, 0.6)
pin("Metal3", "vbp", vbp_x - 0.3, Y_BOTTOM, vbp_x + 0.3, Y_BOTTOM + 1.0)
vgt_x = -(MOS_GAP + TAIL_W - 0.3)
via(vgt_x, vgt_y, "Metal1", "Metal3", 1, 1)
vwire("Metal3", vgt_x, Y_BOTTOM + 0.5, vgt_y, 0.6)
pin("Metal3", "vgt", vgt_x - 0.3, Y_BOTTOM, vgt_x + 0.3, Y_BOTTOM + 1.0)
vgc_x = MOS_GAP + CASCODE_W - 0.3
via(vgc_x, vgc_y, "Metal1", "Metal4", 1, 1)
vwire("Metal4", vgc_x, Y_BOTTOM + 0.5, vgc_y, 0.6)
pin("Metal4", "vgc", vgc_x - 0.3, Y_BOTTOM, vgc_x + 0.3, Y_BOTTOM + 1.0)

# supply up to the upper edge on TopMetal1
strap("TopMetal1", -2.3, vcc_y, 2.3, LOAD_TOP, "vcc pin", SUPPLY, across=4.6)
pin("TopMetal1", "vcc", -2.3, LOAD_TOP - 1.0, 2.3, LOAD_TOP)

drawing.write(sys.argv[1])
