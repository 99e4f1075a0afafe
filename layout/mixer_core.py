#!/usr/bin/env python3
# ==============================================================================
# mixer_core.py   layout of the mixer quad and PMOS load
# ==============================================================================

import os
import sys

import gdstk

# ---- device sizes ------------------------------------------------------------
# Keep in step with circuit/mixer.sp. Width and length in um, fingers per device.
#            w      l     ng
QUAD = {"w": 24.0, "l": 0.30, "ng": 8}     # XM1..XM4  sg13_lv_nmos
LOAD = {"w": 60.0, "l": 0.30, "ng": 12}    # XM5, XM6  sg13_lv_pmos

# ---- layers ------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
PIN     = 2
LABEL   = 25

# ---- rules (um) --------------------------------------------------------------
GRID       = 0.005
CUT        = 0.16     # Cnt.a
CUT_SPACE  = 0.18     # Cnt.b
CUT_ACTIV  = 0.07     # Cnt.c
CUT_GATE   = 0.11     # Cnt.f
GATE_END   = 0.18     # Gat.c
VIA        = 0.19     # V1.a, V2.a
STRIP      = 0.26     # Metal1 on source and drain, holds a Via1
PAD        = 0.30     # poly around a gate contact
PAD_GAP    = 0.16     # poly pad to Activ
BAR        = 0.26     # Metal1 gate bar
BAR_END    = 0.18     # bar beyond its last contact, room for a Via1 end cap
TRACK_QUAD = 0.40     # Metal2 tracks over the quad
TRACK_LOAD = 0.50     # Metal2 tracks over the load
STUB       = 0.30     # Metal2 gate exits
SPINE      = 0.38     # Metal3 verticals
TAP        = 0.60     # guard ring width

# ---- floorplan (um) ----------------------------------------------------------
QUAD_GAP   = 2.80     # between the two quad rows, holds the LO crossing
LOAD_GAP   = 0.80     # between the two load rows, holds the shared gate bar
RING_ROOM  = 0.60     # devices to the inner edge of a guard ring
LO_X       = 0.35     # LO verticals at +-LO_X
IF_X       = 1.05     # IF verticals at +-IF_X
EDGE       = 0.50     # guard rings to the cell edge


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, x, y0, y1):
        """Column of contacts spread evenly between y0 and y1."""
        count = max(1, int((y1 - y0 + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6))
        step = (y1 - y0 - CUT) / (count - 1) if count > 1 else 0.0
        start = y0 if count > 1 else (y0 + y1 - CUT) / 2
        for index in range(count):
            bottom = snap(start + index * step)
            self.box(CONT, x - CUT / 2, bottom, x + CUT / 2, bottom + CUT)

    def pin(self, layer, net, x0, y0, x1, y1):
        self.box((layer[0], PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=layer[0], texttype=LABEL))

    def extent(self, layers):
        boxes = [polygon.bounding_box() for polygon in self.cell.polygons
                 if (polygon.layer, polygon.datatype) in layers]
        return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
                max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))

    def track_y(self, net, above=None, below=None):
        return [y for name, y in self.tracks if name == net
                and (above is None or y > above) and (below is None or y < below)]


# ==============================================================================
# Device rows
# ==============================================================================

class Row:
    """One diffusion strip: source and drain columns with gates between them."""

    def __init__(self, drawing, y0, width, length, strips, gates):
        self.y0, self.y1 = y0, y0 + width
        self.pitch = CUT + 2 * CUT_GATE + length
        middle = (len(strips) - 1) / 2
        self.strips = [((index - middle) * self.pitch, net) for index, net in enumerate(strips)]
        self.gates = [((self.strips[index][0] + self.strips[index + 1][0]) / 2, net, pad)
                      for index, (net, pad) in enumerate(gates)]
        self.pad_y = {"top": self.y1 + PAD_GAP + PAD / 2, "bottom": self.y0 - PAD_GAP - PAD / 2}
        left, right = self.strips[0][0], self.strips[-1][0]
        drawing.box(ACTIV, left - CUT / 2 - CUT_ACTIV, self.y0, right + CUT / 2 + CUT_ACTIV, self.y1)

        # source and drain columns
        for x, _ in self.strips:
            drawing.cuts(x, self.y0 + CUT_ACTIV, self.y1 - CUT_ACTIV)
            drawing.box(METAL1, x - STRIP / 2, self.y0, x + STRIP / 2, self.y1)

        # gates, with a contacted pad at one end or running on into a shared bar
        half = max(length, PAD) / 2
        for x, net, pad in self.gates:
            bottom, top = self.y0 - GATE_END, self.y1 + GATE_END
            if pad in self.pad_y:
                y = self.pad_y[pad]
                drawing.box(GATPOLY, x - half, y - PAD / 2, x + half, y + PAD / 2)
                drawing.square(CONT, x, y, CUT)
                if pad == "top":
                    top = y
                else:
                    bottom = y
            elif pad == "bar_top":
                top = self.y1 + PAD_GAP + PAD / 2
            elif pad == "bar_bottom":
                bottom = self.y0 - PAD_GAP - PAD / 2
            drawing.box(GATPOLY, x - length / 2, bottom, x + length / 2, top)

    def gate_x(self, net, pad):
        return [x for x, gate_net, gate_pad in self.gates if gate_net == net and gate_pad == pad]

    def strip_x(self, net):
        return [x for x, strip_net in self.strips if strip_net == net]

    def bar(self, drawing, net, pad):
        """Metal1 across the contacted pads of one gate net; returns its ends and height."""
        xs = self.gate_x(net, pad)
        y = self.pad_y[pad]
        drawing.box(METAL1, min(xs) - BAR_END, y - BAR / 2, max(xs) + BAR_END, y + BAR / 2)
        return min(xs), max(xs), y

    def tie_dummies(self, drawing, pad):
        """Shorts each end dummy's gate to the two columns around it."""
        y = self.pad_y[pad]
        for outer, inner in ((0, 1), (-1, -2)):
            x0, x1 = sorted((self.strips[outer][0], self.strips[inner][0]))
            edge = self.y1 if pad == "top" else self.y0
            drawing.box(METAL1, x0 - STRIP / 2, edge, x1 + STRIP / 2, y + (BAR / 2 if pad == "top" else -BAR / 2))

    def track(self, drawing, net, y, width, x0=None, x1=None):
        """Metal2 along the row with a Via1 on every column of the net."""
        left = self.strips[0][0] - width / 2 if x0 is None else x0
        right = self.strips[-1][0] + width / 2 if x1 is None else x1
        drawing.box(METAL2, left, y - width / 2, right, y + width / 2)
        drawing.tracks.append((net, y))
        for x in self.strip_x(net):
            drawing.square(VIA1, x, y, VIA)


def quad_row(drawing, y0, first):
    """Quad fingers in one row, mirrored about its middle column.

    Each step between columns is one finger of the device whose drain and
    source sit on either side, so the four devices share one diffusion.
    """
    ng = QUAD["ng"]
    if ng % 4:
        raise SystemExit("quad ng must be a multiple of 4 for the two mirrored rows")
    cycle = {"lop": ["lop", "ifp", "lon", "ifn"], "lon": ["lon", "ifn", "lop", "ifp"]}[first]
    half = (cycle * (ng // 4)) + [first]
    strips = [first] + half + half[-2::-1] + [first]
    gate_of = {frozenset(("ifp", "lop")): "gp", frozenset(("ifn", "lon")): "gp",
               frozenset(("ifn", "lop")): "gn", frozenset(("ifp", "lon")): "gn"}
    gates = []
    for left, right in zip(strips[1:-2], strips[2:-1]):
        net = gate_of[frozenset((left, right))]
        gates.append((net, "top" if net == "gp" else "bottom"))

    # end dummies share the end column and take its net
    dummy_pad = "bottom" if gates[0][1] == "top" else "top"
    gates = [(first, dummy_pad)] + gates + [(first, dummy_pad)]
    width = QUAD["w"] / ng
    row = Row(drawing, y0, width, QUAD["l"], strips, gates)
    row.tie_dummies(drawing, dummy_pad)
    return row


def load_row(drawing, y0, units, bar_side):
    """Load fingers in pairs that share a drain, all gates on the shared bar."""
    width = LOAD["w"] / LOAD["ng"]
    drains = {"A": "ifp", "B": "ifn"}
    strips = ["vdd", "vdd"]
    for unit in units:
        strips += [drains[unit], "vdd"]
    strips.append("vdd")
    dummy_pad = "bottom" if bar_side == "top" else "top"
    active = [("vcmfb", "bar_" + bar_side)] * (len(strips) - 3)
    gates = [("vdd", dummy_pad)] + active + [("vdd", dummy_pad)]
    row = Row(drawing, y0, width, LOAD["l"], strips, gates)
    row.tie_dummies(drawing, dummy_pad)
    return row


def ring(drawing, x0, y0, x1, y1, ptap):
    """Tap ring with one row of contacts; x0..y1 is its inner edge."""
    sides = [(x0 - TAP, y0 - TAP, x1 + TAP, y0), (x0 - TAP, y1, x1 + TAP, y1 + TAP),
             (x0 - TAP, y0, x0, y1), (x1, y0, x1 + TAP, y1)]
    for left, bottom, right, top in sides:
        drawing.box(ACTIV, left, bottom, right, top)
        drawing.box(METAL1, left, bottom, right, top)
        if ptap:
            drawing.box(PSD, left - 0.05, bottom - 0.05, right + 0.05, top + 0.05)
    pitch = CUT + CUT_SPACE
    for left, bottom, right, top in sides[:2]:
        count = int((right - left - 0.2 + CUT_SPACE) / pitch)
        start = snap((left + right) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            drawing.square(CONT, start + index * pitch, (bottom + top) / 2, CUT)
    for left, bottom, right, top in sides[2:]:
        drawing.cuts((left + right) / 2, bottom + 0.2, top - 0.2)


# ==============================================================================
# Core
# ==============================================================================

def draw(name="mixer"):
    core = Drawing(name)

    # ---- quad ----------------------------------------------------------------
    # Row B (lower) ends on LON and row A (upper) on LOP, so both LO nets carry
    # the same diffusion and dummy load.
    quad_width = QUAD["w"] / QUAD["ng"]
    row_b = quad_row(core, 0.0, "lon")
    row_a = quad_row(core, quad_width + QUAD_GAP, "lop")
    middle = (row_b.y1 + row_a.y0) / 2

    for row, order in ((row_a, ["ifp", "lop", "lon", "ifn"]), (row_b, ["ifp", "lon", "lop", "ifn"])):
        for index, net in enumerate(order):
            row.track(core, net, row.y1 - (2 * index + 1) * quad_width / 8, TRACK_QUAD)

    # gate bars leave on Metal2, GP to the left and GN to the right
    rail_x = row_a.strips[-1][0] + TRACK_QUAD / 2 + 0.45 + TRACK_QUAD / 2
    rails = {"gp": [], "gn": []}
    for row in (row_a, row_b):
        for net, pad, side in (("gp", "top", -1), ("gn", "bottom", 1)):
            left, right, y = row.bar(core, net, pad)
            end = right if side > 0 else left
            core.square(VIA1, end, y, VIA)
            core.box(METAL2, end - side * VIA, y - STUB / 2, side * rail_x, y + STUB / 2)
            rails[net].append(y)
    for net, side in (("gp", -1), ("gn", 1)):
        core.box(METAL2, side * rail_x - TRACK_QUAD / 2, min(rails[net]) - STUB / 2,
                 side * rail_x + TRACK_QUAD / 2, max(rails[net]) + STUB / 2)

    x0, y0, x1, y1 = core.extent([ACTIV, GATPOLY, METAL1])
    quad_ring = (x0 - RING_ROOM, y0 - RING_ROOM, x1 + RING_ROOM, y1 + RING_ROOM)
    ring(core, *quad_ring, ptap=True)

    # ---- load ----------------------------------------------------------------
    load_width = LOAD["w"] / LOAD["ng"]
    units = ("ABBA" * LOAD["ng"])[: LOAD["ng"] // 2]
    well_bottom = quad_ring[3] + TAP + 0.50
    ring_bottom = well_bottom + 0.40 + TAP
    row_d = load_row(core, ring_bottom + 1.20, units.translate(str.maketrans("AB", "BA")), "top")
    row_c = load_row(core, row_d.y1 + LOAD_GAP, units, "bottom")

    # shared gate bar between the two rows
    gate_x = [x for x, net, _ in row_c.gates if net == "vcmfb"]
    bar_y = (row_d.y1 + row_c.y0) / 2
    core.box(GATPOLY, min(gate_x) - LOAD["l"] / 2, row_d.y1 + PAD_GAP, max(gate_x) + LOAD["l"] / 2,
             row_c.y0 - PAD_GAP)
    for x in gate_x:
        core.square(CONT, x, bar_y, CUT)
    core.box(METAL1, min(gate_x) - BAR_END, row_d.y1 + 0.20, max(gate_x) + BAR_END, row_c.y0 - 0.20)

    edge = row_c.strips[-1][0] + CUT / 2 + CUT_ACTIV
    load_box = (-edge, row_d.y0 - PAD_GAP - PAD, edge, row_c.y1 + PAD_GAP + PAD)
    core.box(PSD, load_box[0] - 0.30, load_box[1] - 0.30, load_box[2] + 0.30, load_box[3] + 0.30)
    load_ring = (load_box[0] - 0.70, ring_bottom, load_box[2] + 0.70, load_box[3] + 0.70)
    ring(core, *load_ring, ptap=False)
    well = (load_ring[0] - TAP - 0.40, well_bottom, load_ring[2] + TAP + 0.40, load_ring[3] + TAP + 0.40)
    core.box(NWELL, *well)

    for row, order in ((row_c, ["ifp", "vdd", "ifn"]), (row_d, ["ifp", "vdd", "ifn"])):
        for index, net in enumerate(order):
            y = row.y1 - (2 * index + 1) * load_width / 6
            if net == "vdd":
                row.track(core, net, y, TRACK_LOAD, load_ring[0] - TAP, load_ring[2] + TAP)
                for x in (load_ring[0] - TAP / 2, load_ring[2] + TAP / 2):
                    core.square(VIA1, x, y, VIA)
            else:
                row.track(core, net, y, TRACK_LOAD)

    # ---- outline -------------------------------------------------------------
    left = min(quad_ring[0] - TAP, well[0]) - EDGE
    right = max(quad_ring[2] + TAP, well[2]) + EDGE
    bottom = quad_ring[1] - TAP - EDGE
    top = well[3] + EDGE

    # ---- IF verticals --------------------------------------------------------
    low = min(core.track_y("ifp") + core.track_y("ifn")) - TRACK_QUAD / 2
    for net, x in (("ifp", -IF_X), ("ifn", IF_X)):
        core.box(METAL3, x - SPINE / 2, low, x + SPINE / 2, top)
        for y in core.track_y(net):
            core.square(VIA2, x, y, VIA)
        core.pin(METAL3, net, x - SPINE / 2, top - 0.50, x + SPINE / 2, top)

    # ---- LO verticals and their crossing -------------------------------------
    # LOP runs on the IFP side over row A and on the IFN side over row B, and
    # LON the other way round. Both halves run the same length beside the IF
    # verticals, so the LO couples alike into both IF nets.
    a_top = 2 * middle - low
    hop = SPINE / 2 + 0.25 + VIA / 2 + 0.05

    # LOP jogs on Metal3
    core.box(METAL3, -LO_X - SPINE / 2, middle - SPINE / 2, -LO_X + SPINE / 2, a_top)
    core.box(METAL3, -LO_X - SPINE / 2, middle - SPINE / 2, LO_X + SPINE / 2, middle + SPINE / 2)
    core.box(METAL3, LO_X - SPINE / 2, bottom, LO_X + SPINE / 2, middle + SPINE / 2)
    for y in core.track_y("lop", above=middle):
        core.square(VIA2, -LO_X, y, VIA)
    for y in core.track_y("lop", below=middle):
        core.square(VIA2, LO_X, y, VIA)

    # LON drops to Metal2 under it
    reach = VIA / 2 + 0.05
    core.box(METAL3, LO_X - SPINE / 2, middle + hop - reach, LO_X + SPINE / 2, a_top)
    core.box(METAL3, -LO_X - SPINE / 2, bottom, -LO_X + SPINE / 2, middle - hop + reach)
    core.square(VIA2, LO_X, middle + hop, VIA)
    core.square(VIA2, -LO_X, middle - hop, VIA)
    core.box(METAL2, LO_X - SPINE / 2, middle - SPINE / 2, LO_X + SPINE / 2, middle + hop + reach)
    core.box(METAL2, -LO_X - SPINE / 2, middle - SPINE / 2, LO_X + SPINE / 2, middle + SPINE / 2)
    core.box(METAL2, -LO_X - SPINE / 2, middle - hop - reach, -LO_X + SPINE / 2, middle + SPINE / 2)
    for y in core.track_y("lon", above=middle):
        core.square(VIA2, LO_X, y, VIA)
    for y in core.track_y("lon", below=middle):
        core.square(VIA2, -LO_X, y, VIA)

    core.pin(METAL3, "lop", LO_X - SPINE / 2, bottom, LO_X + SPINE / 2, bottom + 0.50)
    core.pin(METAL3, "lon", -LO_X - SPINE / 2, bottom, -LO_X + SPINE / 2, bottom + 0.50)

    # ---- gate, bias and supply pins ------------------------------------------
    core.box(METAL2, left, middle - STUB / 2, -rail_x, middle + STUB / 2)
    core.box(METAL2, rail_x, middle - STUB / 2, right, middle + STUB / 2)
    core.pin(METAL2, "gp", left, middle - STUB / 2, left + 0.50, middle + STUB / 2)
    core.pin(METAL2, "gn", right - 0.50, middle - STUB / 2, right, middle + STUB / 2)

    exit_x = max(gate_x)
    core.square(VIA1, exit_x, bar_y, VIA)
    core.box(METAL2, exit_x - VIA, bar_y - STUB / 2, right, bar_y + STUB / 2)
    core.pin(METAL2, "vcmfb", right - 0.50, bar_y - STUB / 2, right, bar_y + STUB / 2)

    core.pin(METAL1, "vdd", load_ring[0] - TAP, load_ring[3], load_ring[0] + 1.5, load_ring[3] + TAP)
    core.pin(METAL1, "vss", quad_ring[0] - TAP, quad_ring[1] - TAP, quad_ring[0] + 1.5, quad_ring[1])
    return core, (left, bottom, right, top)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: mixer_core.py OUT.gds")
    core, (left, bottom, right, top) = draw()
    library = gdstk.Library("docmixfe", unit=1e-6, precision=1e-9)
    library.add(core.cell)
    os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
    library.write_gds(sys.argv[1])
    print(f"mixer: {right - left:.2f} x {top - bottom:.2f} um")


if __name__ == "__main__":
    main()
