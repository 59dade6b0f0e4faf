# ==============================================================================
# steps.py   drawing steps shared by the layout scripts
# ==============================================================================
import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN, LABEL = 2, 25

# DC current density of the technology LEF, mA/um of width and mA a cut
STRAP_RULE = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
CUT_RULE = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
MARGIN = 0.5              # a design current may use half of the rule
EDGE = 0.5                # a pin this close to the cell boundary is at the edge
TIE_REACH = 20.0          # um, latch-up rule LU.b: every part of N+ Activ outside NWell this near a substrate tie

# cut size, spacing, enclosure below and above
CUT_GEOMETRY = {"TopVia1": (0.42, 0.42, 0.1, 0.42)}
CUT_DEFAULT = (0.19, 0.22, 0.1, 0.1)


def grid(value, step=0.005):
    return round(value / step) * step


def cuts_for(current_ma, cut="Via1"):
    """Fewest cuts of one level that carry current_ma at half the rule."""
    return max(1, math.ceil(current_ma / (MARGIN * CUT_RULE[cut]) - 1e-9))


def width_for(current_ma, metal):
    """Narrowest strap, on a 10 nm grid, that carries current_ma at half the rule."""
    return math.ceil(current_ma / (MARGIN * STRAP_RULE[metal]) / 0.01 - 1e-9) * 0.01


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    """One top cell with its PCells, pins and current-density record."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.pins = []
        self.paths = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    # shapes
    def box(self, name, x1, y1, x2, y2, purpose=None):
        x1, y1, x2, y2 = (grid(value) for value in (x1, y1, x2, y2))
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name, purpose)).insert(shape)
        return shape

    def hwire(self, name, y, x1, x2, width):
        return self.box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        return self.box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def label(self, name, x, y, text):
        self.top.shapes(self.layer(name, LABEL)).insert(db.DText(text, db.DTrans(grid(x), grid(y))))

    def pin(self, name, net, x1, y1, x2, y2):
        """A port: metal, the same box on the pin purpose, and its label."""
        shape = self.box(name, x1, y1, x2, y2)
        self.box(name, x1, y1, x2, y2, PIN)
        self.label(name, shape.center().x, shape.center().y, net)
        self.pins.append((net, name, shape))
        return shape

    # PCells
    def device(self, pcell, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Places a cell and returns its transform, for the terminal boxes."""
        trans = db.DCplxTrans(1.0, rotation, mirror, grid(x), grid(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def boxes_of(self, cell, name, trans=None):
        region = self.region(name, cell)
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        if trans is not None:
            boxes = [trans * b for b in boxes]
        return sorted(boxes, key=lambda b: (b.center().y, b.center().x))

    def taps(self, x1, x2, y):
        """A horizontal ptap1 row from x1 to x2 with its bottom at y; returns its Metal1 strap."""
        if x2 - x1 < 0.78:
            raise ValueError(f"a tap row from {x1} to {x2} is shorter than one tap or runs backwards")
        span = grid(x2 - x1, 0.01)
        cell = self.device("ptap1", w="0.78u", l=f"{span:.2f}u")
        # turned by 90 degrees, the row spans x1 to x1 + span and y to y + 0.78
        self.place(cell, x1 + span, y, 90)
        return self.box("Metal1", x1 + 0.18, y + 0.14, x1 + span - 0.18, y + 0.64)

    # vias and straps that carry a design current
    def via(self, x, y, bottom, upper, columns=2, rows=2, path=None, current=None):
        """Cut arrays and landing pads from one metal to a higher one."""
        low, high = METALS.index(bottom), METALS.index(upper)
        x, y = grid(x, 0.01), grid(y, 0.01)
        for level in range(low, high):
            cut = CUTS[level]
            size, space, inner, outer = CUT_GEOMETRY.get(cut, CUT_DEFAULT)
            pitch = size + space
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            for column in range(columns):
                for row in range(rows):
                    cx = x - width / 2 + column * pitch
                    cy = y - height / 2 + row * pitch
                    self.box(cut, cx, cy, cx + size, cy + size)
            for metal, enclosure in ((METALS[level], inner), (METALS[level + 1], outer)):
                least = 1.64 if metal == "TopMetal1" else 0.5
                half_w = max(width / 2 + enclosure, least / 2)
                half_h = max(height / 2 + enclosure, least / 2)
                self.box(metal, x - half_w, y - half_h, x + half_w, y + half_h)
            if path is not None:
                self.carry(path, current, cut=cut, cuts=columns * rows)

    def strap(self, name, x1, y1, x2, y2, path, current, across=None):
        """A metal box that carries `current` mA; its width is the short side unless `across` says."""
        shape = self.box(name, x1, y1, x2, y2)
        width = across if across is not None else min(shape.width(), shape.height())
        self.carry(path, current, metal=name, width=width)
        return shape

    def carry(self, path, current, metal=None, width=None, cut=None, cuts=None):
        """Records one strap or cut array of a current path; the table keeps the tightest."""
        entry = self.paths.setdefault(path, {"current": current, "strap": None, "via": None})
        entry["current"] = max(entry["current"], current)
        if metal is not None:
            ratio = current / (STRAP_RULE[metal] * width)
            if entry["strap"] is None or ratio > entry["strap"][2]:
                entry["strap"] = (metal, width, ratio)
        if cut is not None:
            ratio = current / (CUT_RULE[cut] * cuts)
            if entry["via"] is None or ratio > entry["via"][2]:
                entry["via"] = (cut, cuts, ratio)

    # checks and output
    def density_rows(self):
        rows = []
        for path, entry in self.paths.items():
            strap, via = entry["strap"], entry["via"]
            ratio = max(item[2] for item in (strap, via) if item is not None)
            rows.append((path, entry["current"],
                         f"{strap[0]} {strap[1]:.2f} um" if strap else "none",
                         f"{via[1]} x {via[0]}" if via else "none", ratio))
        return rows

    def density_table(self):
        rows = self.density_rows()
        lines = [f"Current density of {self.name}, ratio of the design current to the technology LEF rule:",
                 "",
                 "| Path | Current (mA) | Narrowest strap | Fewest cuts | Ratio |",
                 "|---|---|---|---|---|"]
        lines += [f"| {path} | {current:.2f} | {strap} | {cuts} | {ratio:.2f} |"
                  for path, current, strap, cuts, ratio in rows]
        return "\n".join(lines)

    def region(self, name, cell=None):
        """The merged shapes of one layer in `cell` and below it, the top cell by default."""
        return db.Region((cell or self.top).begin_shapes_rec(self.layer(name))).merged()

    def far_from_ties(self, reach=TIE_REACH):
        """Parts of N+ Activ outside NWell farther than `reach` um from every substrate tie, as um boxes.

        N+ Activ is Activ without pSD or nSD block; a substrate tie is Activ
        under pSD, outside NWell. The ties grow by a 64-gon with its corners
        on the circle of radius `reach` (to the 1 nm grid) and one on each
        axis: exact along the axes, and at most 0.12% short of `reach`
        between them.
        """
        if not reach > 0:
            raise ValueError(f"tie reach {reach} um is not a positive distance")
        activ, psd, nwell = self.region("Activ"), self.region("pSD"), self.region("NWell")
        nplus = activ - psd - self.region("nSD.block") - nwell
        ties = (activ & psd) - nwell
        radius = reach / self.layout.dbu
        corners = [db.Point(round(radius * math.cos(math.pi * k / 32)), round(radius * math.sin(math.pi * k / 32)))
                   for k in range(64)]
        far = nplus - ties.minkowski_sum(db.Polygon(corners)).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in far.each()]
        return sorted(boxes, key=lambda b: (b.center().y, b.center().x))

    def farthest_from_ties(self, resolution=0.01):
        """Largest distance in um from a part of N+ Activ outside NWell to its nearest tie, to `resolution`.

        0 with no N+ Activ, infinity with N+ Activ and no tie.
        """
        if not self.far_from_ties(resolution):
            return 0.0
        low, high = 0.0, max(self.top.dbbox().width(), self.top.dbbox().height()) * 1.5 + resolution
        if self.far_from_ties(high):
            return math.inf
        while high - low > resolution:
            middle = (low + high) / 2
            low, high = (middle, high) if self.far_from_ties(middle) else (low, middle)
        return high

    def problems(self):
        """Ratios above the margin, pins away from the cell edge and N+ Activ far from a substrate tie."""
        found = [f"{path}: ratio {ratio:.2f} exceeds {MARGIN}"
                 for path, _, _, _, ratio in self.density_rows() if ratio > MARGIN + 1e-9]
        edge = self.top.dbbox()
        for net, name, shape in self.pins:
            if min(shape.left - edge.left, edge.right - shape.right,
                   shape.bottom - edge.bottom, edge.top - shape.top) > EDGE:
                found.append(f"pin {net} on {name} does not reach the cell edge")
        for part in self.far_from_ties():
            found.append(f"N+ Activ from ({part.left:.3f}, {part.bottom:.3f}) to ({part.right:.3f}, {part.top:.3f})"
                         f" is more than {TIE_REACH} um from a substrate tie")
        return found

    def write(self, path):
        """Writes the GDS and prints the density table; fails on any of the problems."""
        print(self.density_table())
        print(f"\nFarthest part of N+ Activ outside NWell from a substrate tie: "
              f"{self.farthest_from_ties():.2f} um, against {TIE_REACH} um.")
        found = self.problems()
        if found:
            for problem in found:
                print(f"error: {problem}", file=sys.stderr)
            sys.exit(1)
        self.layout.write(path)
