# ==============================================================================
# rf_balun.py   layout of the RF active balun
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import steps  # noqa: E402

# ------------------------------------------------------------------------------
# Device sizes, as in cells/rf_balun.spice
# ------------------------------------------------------------------------------
#             w (um)   l (um)
TERM     = (3.0,     0.66)
EMITTER  = (3.0,     0.66)
LOAD     = (4.0,     1.43)
COMMON   = (8.0,     1.20)
DROP     = (6.0,     2.73)
DECOUPLE = (75.0,    75.0)
MOS      = (480.0,   0.5)       # cascode and mirror, 40 fingers each
FINGERS  = 40

# ------------------------------------------------------------------------------
# Design currents, mA
# ------------------------------------------------------------------------------
# The tail reads 7.02 mA at fast_hot on the extracted chain (6.56 mA at tt).
TAIL   = 7.2
HBT    = TAIL / 16
SIDE   = TAIL / 2
STRIP  = TAIL / 20         # an inner S/D strip serves two fingers

# ------------------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------------------
PITCH       = 7.5              # HBT columns
ORDER       = "DABBAABBAABBAABBAD"   # A driven (Q1), B reference (Q2), D tied-off dummy
EDGE_LEFT   = -16.6            # pins of in, vgc, vb, vgt, vss
EDGE_TOP    = 23.0             # pins of vcc, outn, outp
COMMON_Y    = 18.6
LOAD_Y      = 14.9
LOAD_GAP    = 3.0
COLL_OUTP   = 12.5             # Metal3 collector buses
COLL_OUTN   = 9.5
RISER       = 12.0             # outn and outp risers, either side of the centre
TAP_TOP     = 5.6              # substrate tap rows
HBT_Y       = 0.0
TAP_BELOW   = -5.93
BASE_IN     = -4.5             # Metal3 base buses
BASE_VB     = -6.5
BASE_WIDTH  = 1.0
TERM_X      = -9.0
TERM_Y      = -5.9
EMITTER_Y   = -10.0
TAIL_HEIGHT = 4.5
DROP_Y      = -16.89
PLATE       = 7.6              # vcc and tail drop plates
CASCODE_Y   = -34.5
STRIP_CUTS  = 28               # Via1 along each S/D strip
MIRROR_Y    = -48.5            # 2 um below the cascode, room for a tap row between them
COLLECT     = 4.0              # cascode drain collector
TAP_BOTTOM  = -58.6
CAP_Y       = -136.6
CAP_PITCH   = 78.0
VB_X        = -14.0            # TopMetal1 from vb to the top plates
VB_PIN      = -35.0
VSS_SIDE    = 4.5              # vss risers beyond the dummies

drawing = steps.Drawing("rf_balun")
box, via, strap, pin = drawing.box, drawing.via, drawing.strap, drawing.pin


def resistor(size, x, y):
    """Places an rppd and returns the centre heights of its bottom and top terminals."""
    w, l = size
    drawing.place(drawing.device("rppd", w=f"{w}u", l=f"{l}u", b=0), x, y)
    return y - 0.28, y + l + 0.28


def terminal(path, current, x, y, size):
    """Three Via1 rows over an rppd terminal: one on the contacts and one either side of them.

    Via resistance dominates, so each row takes about a third of the current,
    and the Metal1 either side of the contact row carries a third across the
    terminal's length.
    """
    columns = int((size[0] - 0.24 + 0.22) / 0.41)
    via(x, y, "Metal1", "Metal2", columns, 3, path=path, current=current)
    drawing.carry(f"{path}, Metal1 beside the contacts", current / 3, metal="Metal1", width=size[0] - 0.04)


# ------------------------------------------------------------------------------
# Pair with a dummy at either end
# ------------------------------------------------------------------------------
npn = drawing.device("npn13G2")
columns = [PITCH * index for index in range(len(ORDER))]
first, last = columns[1], columns[-2]
centre = (columns[0] + columns[-1]) / 2
emitter_pad = EMITTER_Y + EMITTER[1] + 0.28
tail_pad = EMITTER_Y - 0.28
loads = {"outn": centre - LOAD_GAP / 2 - LOAD[0], "outp": centre + LOAD_GAP / 2}
on_bus = {"outn": [], "outp": []}

# npn13G2 PCell: collector strip at y 1.01 to 1.25, base strip at -1.26 to
# -1.02, the emitter on Metal2 in between.
for x, side in zip(columns, ORDER):
    drawing.place(npn, x, HBT_Y)
    # dummy collector, base and emitter to the top tap row
    if side == "D":
        box("Metal1", x - 0.975, -1.26, x + 0.975, TAP_TOP + 0.5)
        continue

    # collector to its bus, or straight into its load's strap where that lies above it
    net, bus = ("outn", COLL_OUTN) if side == "A" else ("outp", COLL_OUTP)
    strap("Metal1", x - 0.925, 1.01, x + 0.925, 2.6, "collector, each HBT", HBT, across=1.85)
    via(x, 2.1, "Metal1", "Metal2", 3, 2, path="collector, each HBT", current=HBT)
    strap("Metal2", x - 0.5, 1.75, x + 0.5, bus, "collector, each HBT", HBT)
    if not loads[net] < x < loads[net] + LOAD[0]:
        via(x, bus, "Metal2", "Metal3", 2, 2, path="collector, each HBT", current=HBT)
        on_bus[net].append(x)

    # base to its bus
    bus = BASE_IN if side == "A" else BASE_VB
    box("Metal1", x - 0.975, -2.6, x + 0.975, -1.02)
    via(x, -2.1, "Metal1", "Metal2", 3, 2)
    box("Metal2", x - 0.5, -1.8, x + 0.5, bus)
    via(x, bus, "Metal2", "Metal3")

    # emitter through its resistor to the tail
    resistor(EMITTER, x + 0.75, EMITTER_Y)
    strap("Metal2", x + 0.925, -0.785, x + 2.6, 0.77, "emitter, each HBT", HBT)
    strap("Metal2", x + 1.9, emitter_pad, x + 2.6, 0.77, "emitter, each HBT", HBT)
    via(x + 2.25, emitter_pad, "Metal1", "Metal2", 7, 1, path="emitter, each HBT", current=HBT)
    via(x + 2.25, tail_pad, "Metal1", "Metal2", 7, 1, path="emitter, each HBT", current=HBT)

box("Metal3", EDGE_LEFT, BASE_IN - BASE_WIDTH / 2, last + 1.0, BASE_IN + BASE_WIDTH / 2)
box("Metal3", VB_X - 1.0, BASE_VB - BASE_WIDTH / 2, last + 1.0, BASE_VB + BASE_WIDTH / 2)
# Each bus segment is only as wide as the collectors beyond it need, because
# the bus capacitance costs gain at 8 GHz.
for net, y in (("outn", COLL_OUTN), ("outp", COLL_OUTP)):
    feed = loads[net] + LOAD[0] / 2
    for direction in (-1, 1):
        outboard = sorted((x for x in on_bus[net] if (x - feed) * direction > 0), key=lambda x: -direction * x)
        for count, (far, near) in enumerate(zip(outboard, outboard[1:] + [feed]), start=1):
            width = steps.width_for(count * HBT, "Metal3") + 0.1
            strap("Metal3", far, y - width / 2, near, y + width / 2, f"{net} bus", count * HBT, across=width)

# tail bus over the lower terminals
tail_top = tail_pad + 0.25
strap("Metal2", first + 0.825, tail_top - TAIL_HEIGHT, last + 3.675, tail_top, "tail bus, each half", SIDE)

# ------------------------------------------------------------------------------
# Termination beside the input
# ------------------------------------------------------------------------------
lower, upper = resistor(TERM, TERM_X, TERM_Y)
box("Metal1", TERM_X + 0.02, upper - 0.15, TERM_X + TERM[0] - 0.02, BASE_IN + BASE_WIDTH / 2)
box("Metal1", TERM_X + 0.02, BASE_VB - BASE_WIDTH / 2, TERM_X + TERM[0] - 0.02, lower + 0.15)
via(TERM_X + 1.5, BASE_IN, "Metal1", "Metal3")
via(TERM_X + 1.5, BASE_VB - 0.15, "Metal1", "Metal3")
pin("Metal3", "in", EDGE_LEFT, BASE_IN - BASE_WIDTH / 2, EDGE_LEFT + 2.0, BASE_IN + BASE_WIDTH / 2)

# ------------------------------------------------------------------------------
# Loads and common-mode resistor, mirrored about the centre
# ------------------------------------------------------------------------------
for net, bus, riser in (("outn", COLL_OUTN, centre - RISER), ("outp", COLL_OUTP, centre + RISER)):
    x = loads[net]
    lower, upper = resistor(LOAD, x, LOAD_Y)
    middle = x + LOAD[0] / 2
    terminal(f"load, {net}", SIDE, middle, lower, LOAD)
    terminal(f"load, {net}", SIDE, middle, upper, LOAD)
    strap("Metal2", x, bus, x + LOAD[0], lower, f"load, {net}", SIDE, across=LOAD[0])
    via(middle, bus, "Metal2", "Metal3", 9, 3, path=f"load, {net}", current=SIDE)

    via(riser, bus, "Metal3", "Metal4")
    box("Metal4", riser - 0.5, bus, riser + 0.5, EDGE_TOP)
    pin("Metal4", net, riser - 0.5, EDGE_TOP - 2.0, riser + 0.5, EDGE_TOP)

lower, upper = resistor(COMMON, centre - COMMON[0] / 2, COMMON_Y)
terminal("common-mode resistor", TAIL, centre, lower, COMMON)
terminal("common-mode resistor", TAIL, centre, upper, COMMON)
span = LOAD_GAP / 2 + LOAD[0]
strap("Metal2", centre - span, LOAD_Y + LOAD[1] + 0.28, centre + span, lower,
      "common-mode resistor", TAIL, across=2 * span)
strap("Metal2", centre - PLATE / 2, upper, centre + PLATE / 2, EDGE_TOP, "vcc", TAIL, across=PLATE)
pin("Metal2", "vcc", centre - PLATE / 2, EDGE_TOP - 2.0, centre + PLATE / 2, EDGE_TOP)

# ------------------------------------------------------------------------------
# Tail drop
# ------------------------------------------------------------------------------
lower, upper = resistor(DROP, centre - DROP[0] / 2, DROP_Y)
terminal("tail drop", TAIL, centre, upper, DROP)
terminal("tail drop", TAIL, centre, lower, DROP)

# ------------------------------------------------------------------------------
# Cascode and mirror
# ------------------------------------------------------------------------------
mos = drawing.device("nmos", w=f"{MOS[0]}u", l=f"{MOS[1]}u", ng=FINGERS)
mos_x = centre - mos.dbbox().center().x
finger = MOS[0] / FINGERS
strips = sorted(mos_x + b.center().x for b in drawing.boxes_of(mos, "Metal1") if b.height() > 1.0)
left, right = strips[0] - 0.25, strips[-1] + 0.25
reach = (STRIP_CUTS * 0.41 - 0.22) / 2 + 0.1


def device(y, drain_to, source_to, drain, source):
    """Places one nmos with its S/D columns; drains reach up to drain_to, sources down to source_to."""
    drawing.place(mos, mos_x, y)
    middle = y + finger / 2
    for index, x in enumerate(strips):
        # Cuts run the strip's whole length, so that its 0.16 um Metal1 carries
        # only the current between two cuts.
        path = drain if index % 2 else source
        via(x, middle, "Metal1", "Metal2", 1, STRIP_CUTS, path=path, current=STRIP)
        if index % 2:
            strap("Metal2", x - 0.25, middle + reach, x + 0.25, drain_to, path, STRIP)
        else:
            strap("Metal2", x - 0.25, source_to, x + 0.25, middle - reach, path, STRIP)


def gate_strap(y, on_top, net):
    """Poly strap, contacts and Metal1 across every gate, out to the pin at the left edge."""
    edge = y + finger + 0.18 if on_top else y - 0.78
    box("GatPoly", strips[0] + 0.19, edge, strips[-1] - 0.19, edge + 0.6)
    for left_strip, right_strip in zip(strips, strips[1:]):
        middle = (left_strip + right_strip) / 2
        box("Cont", middle - 0.08, edge + 0.22, middle + 0.08, edge + 0.38)
    box("Metal1", EDGE_LEFT, edge + 0.15, strips[-1] + 0.19, edge + 0.45)
    pin("Metal1", net, EDGE_LEFT, edge - 0.2, EDGE_LEFT + 2.0, edge + 0.8)


collect_bottom = CASCODE_Y + finger + 1.2
plate_bottom = MIRROR_Y + finger + 0.33
plate_top = CASCODE_Y - 0.33
vss_top = MIRROR_Y - 1.2

device(CASCODE_Y, collect_bottom, plate_top, "cascode drain, each strip", "cascode source, each strip")
device(MIRROR_Y, plate_bottom, vss_top, "mirror drain, each strip", "mirror source, each strip")
gate_strap(CASCODE_Y, True, "vgc")
gate_strap(MIRROR_Y, False, "vgt")

strap("Metal2", left, collect_bottom, right, collect_bottom + COLLECT, "cascode drains, each half", SIDE)
strap("Metal2", centre - PLATE / 2, collect_bottom, centre + PLATE / 2, lower, "tail drop", TAIL, across=PLATE)
strap("Metal2", left, plate_bottom, right, plate_top, "cascode source to mirror drain", STRIP)

# ------------------------------------------------------------------------------
# Substrate taps and vss
# ------------------------------------------------------------------------------
vss_left, vss_right = columns[0] - VSS_SIDE, columns[-1] + VSS_SIDE
vss_bottom = TAP_BOTTOM - 0.1
strap("Metal2", EDGE_LEFT, vss_bottom, vss_right + 0.5, vss_top, "vss", TAIL)
pin("Metal2", "vss", EDGE_LEFT, vss_bottom, EDGE_LEFT + 2.0, vss_top)

# The middle row sits in the 2 um between the cascode and the mirror, so that
# no part of either device is more than 20 um from a tie.
tap_middle = (CASCODE_Y + MIRROR_Y + finger) / 2 - 0.39
for row in (TAP_TOP, TAP_BELOW, tap_middle):
    drawing.taps(vss_left - 0.5, vss_right + 0.5, row)
    for x in (vss_left, vss_right):
        via(x, row + 0.39, "Metal1", "Metal2", 2, 1)
for x in (vss_left, vss_right):
    box("Metal2", x - 0.5, vss_top - 0.5, x + 0.5, TAP_TOP + 0.69)

drawing.taps(EDGE_LEFT + 1.0, vss_right + 0.5, TAP_BOTTOM)
for x in range(int(EDGE_LEFT) + 4, int(vss_right), 12):
    via(x, TAP_BOTTOM + 0.39, "Metal1", "Metal2", 2, 1)

# ------------------------------------------------------------------------------
# vb decoupling
# ------------------------------------------------------------------------------
cap = drawing.device("cmim", w=f"{DECOUPLE[0]}u", l=f"{DECOUPLE[1]}u")
cap_x = EDGE_LEFT + 0.6
cap_top = CAP_Y + DECOUPLE[1]
for index in range(5):
    plate = cap_x + index * CAP_PITCH
    drawing.place(cap, plate, CAP_Y)
    if index:
        box("TopMetal1", plate - CAP_PITCH + DECOUPLE[0] - 1.33, CAP_Y + 30.0, plate + 1.33, CAP_Y + 45.0)

# bottom plates to vss
box("Metal5", cap_x - 0.6, cap_top + 0.6, cap_x + 4 * CAP_PITCH + DECOUPLE[0] + 0.6, cap_top + 2.2)
for x in (-4.0, 30.0, 80.0):
    box("Metal1", x - 0.6, cap_top + 1.0, x + 0.6, TAP_BOTTOM + 0.4)
    via(x, cap_top + 1.4, "Metal1", "Metal5")

# top plates to vb
via(VB_X, BASE_VB, "Metal3", "TopMetal1", 3, 3)
box("TopMetal1", VB_X - 1.0, cap_top - 1.0, VB_X + 1.0, BASE_VB + 1.0)
pin("TopMetal1", "vb", EDGE_LEFT, VB_PIN - 1.0, VB_X + 1.0, VB_PIN + 1.0)

drawing.write(sys.argv[1])
