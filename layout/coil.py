"""Coil layout"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mazecoil import process  # noqa: E402
from mazecoil import shield as shield_model  # noqa: E402
from mazecoil import spiral  # noqa: E402
from mazecoil import placement  # noqa: E402
from mazecoil.placement import drawn_outline  # noqa: E402
from mazecoil.coilfile import GeometryError, load  # noqa: E402
from layers import GDS, PIN, text  # noqa: E402

LAYERS = {**GDS, "Metal1.text": text("Metal1"), "TopMetal2.text": text("TopMetal2"), "IND.pin": (GDS["IND"][0], PIN),
          "IND.text": text("IND"), "TEXT": (63, 0)}

# Device that the kit's LVS deck reads from the IND marker, and the length of
# each IND pin along its lead, in um
INDUCTOR = "inductor2"
IND_PIN_LENGTH = 2.0

# Drawing grid in nm. A diagonal edge keeps x + y or x - y on twice the grid,
# so that a corner where two diagonals meet lands on the grid as well.
GRID = 5

# Cuts as (size, space, enclosure) in um, from the SG13G2 layout rules
# (Cnt.a, Cnt.b1, Cnt.c and Cnt.d; TV2.a, TV2.b, TV2.c and TV2.d)
CONT = (0.16, 0.20, 0.07)
TOPVIA2 = (0.9, 1.06, 0.5)

# Substrate-tie ring, in um
TIE_GAP = 5.0
PSD_ENCLOSURE = 0.03

# Step the tie's Activ back from a GatPoly tap's end, which must keep 0.07 um
# from Activ (Gat.d) and 0.14 um from its contacts (Cnt.e)
GATPOLY_CLEARANCE = 0.3


class DrawError(Exception):
    pass


# Snapping
def _on(value, step):
    return step * round(value / step)


def _line(start, end):
    """Line of an edge as (a, b, c, fixed) with a x + b y = c in nm; fixed lines are snapped."""
    (x1, y1), (x2, y2) = start, end
    dx, dy = x2 - x1, y2 - y1
    for a, b, step in ((0, 1, GRID), (1, 0, GRID), (1, 1, 2 * GRID), (1, -1, 2 * GRID)):
        if abs(a * dx + b * dy) < 1e-9 * math.hypot(dx, dy):
            return a, b, _on(a * (x1 + x2) / 2 + b * (y1 + y2) / 2, step), True
    return dy, -dx, dy * x1 - dx * y1, False


def _slide(line, x, y):
    # Nearest grid point along a snapped line
    a, b, c, _ = line
    if b == 0:
        return c, _on(y, GRID)
    x = _on(x, GRID)
    return x, (c - a * x) * b


def polygon(points):
    """Polygon from (x, y) in um, on the grid, with every 0, 45 and 90 degree edge kept exact.

    Each such edge's line is snapped and every corner is found again where two
    snapped lines meet, so widths and spaces move by a few nm at most and edges
    that meet in the drawing still meet.
    """
    points = [(x * 1000, y * 1000) for x, y in points]
    lines = [_line(points[i], points[(i + 1) % len(points)]) for i in range(len(points))]
    corners = []
    for index, point in enumerate(points):
        before, after = lines[index - 1], lines[index]
        determinant = before[0] * after[1] - after[0] * before[1]
        parallel = abs(determinant) < 1e-9 * math.hypot(*before[:2]) * math.hypot(*after[:2])
        if parallel:
            x, y = point
        else:
            x = (before[2] * after[1] - after[2] * before[1]) / determinant
            y = (before[0] * after[2] - after[0] * before[2]) / determinant
        if before[3] and after[3] and not parallel:
            corners.append((round(x), round(y)))
        elif before[3] or after[3]:
            corners.append(tuple(round(value) for value in _slide(before if before[3] else after, x, y)))
        else:
            corners.append((_on(x, GRID), _on(y, GRID)))
    return db.Polygon([db.Point(x, y) for x, y in corners])


def rectangle(x1, y1, x2, y2):
    return polygon([(x1, y1), (x2, y1), (x2, y2), (x1, y2)])


# Drawing helpers
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shapes(self, layer, cell=None):
        return (cell or self.top).shapes(self.layout.layer(*LAYERS[layer]))

    def add(self, layer, shape, cell=None):
        self.shapes(layer, cell).insert(shape)

    def box(self, layer, x1, y1, x2, y2):
        self.add(layer, rectangle(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, cut):
        """A centred array of cuts inside the box, each enclosed as the rules ask."""
        size, space, enclosure = cut
        pitch = size + space
        x1, y1, x2, y2 = x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure
        columns = int((x2 - x1 + space) / pitch + 1e-9)
        rows = int((y2 - y1 + space) / pitch + 1e-9)
        if columns < 1 or rows < 1:
            raise DrawError(f"no {layer} cut fits in {x2 - x1:.3f} by {y2 - y1:.3f} um")
        left = _on((x1 + x2 - columns * pitch + space) / 2 * 1000, GRID) / 1000
        bottom = _on((y1 + y2 - rows * pitch + space) / 2 * 1000, GRID) / 1000
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.add(f"{layer}.text", db.Text(text, db.Trans(db.Point(_on(x * 1000, GRID), _on(y * 1000, GRID)))))


def draw_spiral(drawing, geometry):
    """The winding in its own cell, the outline of a flat-ended path through the calculator's vertices,
    turned into the drawn frame."""
    cell = drawing.layout.create_cell(f"{geometry.name}_spiral")

    # Draw the path's outline rather than the path, whose 45-degree edges sit
    # width / sqrt(2) off the centre line in x + y and so never on the grid
    vertices = [db.DPoint(float(x), float(y)) for x, y in drawn_outline(geometry)]
    outline = db.DPath(vertices, geometry.width).polygon()
    drawing.add("TopMetal2", polygon([(point.x, point.y) for point in outline.each_point_hull()]), cell)
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return cell


def draw_leads(drawing, geometry):
    """Two parallel leads toward -x, one spacing apart; returns each lead's (y bottom, y top)."""
    try:
        leads = placement.leads(geometry)
    except ValueError as error:
        raise DrawError(str(error)) from None
    inner = -geometry.outer_diameter / 2
    outer = inner - geometry.lead_length
    width = geometry.lead_width
    for name, (bottom, top) in leads.items():
        drawing.box("TopMetal2", outer, bottom, inner, top)
        drawing.label("TopMetal2", name, outer + width / 2, (bottom + top) / 2)
    return leads


def draw_underpass(drawing, geometry, lead):
    """TopMetal1 from under the inner end to under P2's lead; returns its centre-line length in um."""
    vertices = drawn_outline(geometry)
    width = geometry.width

    # Land on the square inscribed in the winding's first width, which keeps
    # every via enclosed by the winding's own edges and ends, and come up at the
    # start of P2's lead, a width square inside it. The route runs flat across
    # the open centre, then out at 45 degrees under the turns, which it crosses
    # nearly square.
    inner, knee, outer = placement.underpass(geometry)
    if abs(outer[1] - sum(lead) / 2) > 1e-9:
        raise DrawError(f"{geometry.name}: the underpass does not come up under P2's lead")
    along = (vertices[1] - vertices[0]) / math.hypot(*(vertices[1] - vertices[0]))
    side = width / (abs(along[0]) + abs(along[1]))
    route = [db.DPoint(*point) for point in (inner, knee, outer)]
    drawing.add("TopMetal1", polygon([(p.x, p.y) for p in db.DPath(route, width).polygon().each_point_hull()]))

    for (x, y), size in ((inner, side), (outer, width)):
        box = (x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        drawing.box("TopMetal1", *box)
        drawing.cuts("TopVia2", *box, TOPVIA2)
    return math.dist(inner, knee) + math.dist(knee, outer)


def _tie_sides(inner, outer):
    # Top and bottom run the full width, the sides between them, and the +x side is open
    return [(-outer, inner, outer, outer), (-outer, -outer, outer, -inner), (-outer, -inner, -inner, inner),
            (inner, TIE_GAP / 2, outer, inner), (inner, -inner, outer, -TIE_GAP / 2)]


def draw_tie_ring(drawing, geometry):
    """A ptap square around the coil, open on the +x side; returns its inner half-size."""
    inner = geometry.outer_diameter / 2 + geometry.ground_distance
    outer = inner + process.TIE_RING_WIDTH
    shield = geometry.shield
    step = GATPOLY_CLEARANCE if shield is not None and shield.layer == "GatPoly" else 0.0

    for x1, y1, x2, y2 in _tie_sides(inner, outer):
        drawing.box("Metal1", x1, y1, x2, y2)
    activ = db.Region()
    for index, (x1, y1, x2, y2) in enumerate(_tie_sides(inner + step, outer)):
        activ.insert(rectangle(x1, y1, x2, y2))

        # Keep the sides' contacts one space clear of the top's and bottom's
        if index >= 2:
            y1, y2 = y1 + CONT[1], y2 - CONT[1]
        drawing.cuts("Cont", x1, y1, x2, y2, CONT)
    drawing.shapes("Activ").insert(activ.merged())
    drawing.shapes("pSD").insert(activ.sized(round(PSD_ENCLOSURE * 1000)))
    drawing.label("Metal1", "SUB", -inner - process.TIE_RING_WIDTH / 2, inner / 2)
    return inner


def draw_shield(drawing, geometry, tie_inner):
    """Strips, ring and tap, exactly as the calculator sums them; returns the tap's length in um."""
    layer = geometry.shield.layer
    for points in shield_model.strips(geometry) + [shield_model.ring(geometry), shield_model.tap(geometry)]:
        drawing.add(layer, polygon(points))

    # A GatPoly tap reaches the tie ring's Metal1 through a row of contacts at its end
    tap = polygon(shield_model.tap(geometry)).bbox()
    x1, y1, x2, y2 = (value / 1000 for value in (tap.left, tap.bottom, tap.right, tap.top))
    if abs(x1 + tie_inner) > 1e-6:
        raise DrawError(f"{geometry.name}: the shield's tap ends at x = {x1:g} um, "
                        f"not at the tie ring ({-tie_inner:g} um)")
    if layer == "GatPoly":
        end = x1 + 2 * CONT[2] + CONT[0]
        drawing.box("Metal1", x1, y1, end, y2)
        drawing.cuts("Cont", x1, y1, end, y2, CONT)
    return x2 - x1


def check_gap(drawing, geometry, tie_inner):
    """Refuse leads, underpass or shield that reach the tie ring's open side.

    The leads leave toward -x and the ring is open on +x, so nothing should come
    near the gap. A shield tap across it would also close the ring.
    """
    outer = tie_inner + process.TIE_RING_WIDTH
    gap = db.Region(rectangle(tie_inner - TIE_GAP, -TIE_GAP, outer + TIE_GAP, TIE_GAP))
    found = {layer: db.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(*LAYERS[layer])))
             for layer in ("TopMetal2", "TopMetal1")}
    if geometry.shield is not None:
        pieces = shield_model.strips(geometry) + [shield_model.ring(geometry), shield_model.tap(geometry)]
        found["shield"] = db.Region([polygon(points) for points in pieces])
    for layer, shapes in found.items():
        if not shapes.interacting(gap).is_empty():
            raise DrawError(f"{geometry.name}: the {layer} reaches the tie ring's open side at "
                            f"x = {tie_inner:g} um, where the leads must not run")


def draw_recognition(drawing, geometry, marked, leads):
    """The kit's inductor recognition: IND over the coil, an IND pin labelled LA or LB where
    each lead crosses its edge, and the device's name inside it."""
    box = db.Box(marked.bbox())
    left = box.left / 1000
    start, end = -geometry.outer_diameter / 2, -geometry.outer_diameter / 2 - geometry.lead_length
    if not end + IND_PIN_LENGTH <= left < start:
        raise DrawError(f"{geometry.name}: the IND edge at x = {left:g} um does not cross the leads "
                        f"({end:g} to {start:g} um)")

    # Take in both leads' full width where they cross the edge
    box += rectangle(left, min(min(lead) for lead in leads.values()), start,
                     max(max(lead) for lead in leads.values())).bbox()
    drawing.add("IND", box)

    # Pin and label each lead at the edge, and name the device
    for port, name in (("P1", "LA"), ("P2", "LB")):
        bottom, top = leads[port]
        drawing.box("IND.pin", left, bottom, left + IND_PIN_LENGTH, top)
        drawing.label("IND", name, left + IND_PIN_LENGTH / 2, (bottom + top) / 2)
    drawing.add("TEXT", db.Text(INDUCTOR, db.Trans(db.Point(0, 0))))
    return box


def draw(geometry):
    drawing = Drawing(geometry.name)
    cell = draw_spiral(drawing, geometry)
    leads = draw_leads(drawing, geometry)
    underpass = draw_underpass(drawing, geometry, leads["P2"])
    tie_inner = draw_tie_ring(drawing, geometry)

    # Mark the inductor, with its shield, so the kit waives TM2.bR and the slit rules there
    marked = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*LAYERS["TopMetal2"])))
    tap = None
    if geometry.shield is not None:
        tap = draw_shield(drawing, geometry, tie_inner)
        marked.insert(polygon(shield_model.ring(geometry)))
    draw_recognition(drawing, geometry, marked, leads)
    check_gap(drawing, geometry, tie_inner)
    return drawing, {"underpass": underpass, "tap": tap}


def main():
    parser = argparse.ArgumentParser(description="Draw one coil of a coil file into a GDS file.")
    parser.add_argument("coils", help="coil geometry file, e.g. coils/coils.toml")
    parser.add_argument("name", help="coil to draw, e.g. coil_lg")
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--bare", action="store_true", help="leave the shield out")
    arguments = parser.parse_args()

    try:
        geometries = {geometry.name: geometry for geometry in load(arguments.coils)}
    except GeometryError as error:
        for message in error.messages:
            print(f"coil: refused: {message}", file=sys.stderr)
        return 1
    if arguments.name not in geometries:
        print(f"coil: {arguments.coils} holds no coil {arguments.name}", file=sys.stderr)
        return 1
    geometry = geometries[arguments.name]
    if arguments.bare:
        geometry = dataclasses.replace(geometry, shield=None)

    try:
        drawing, measures = draw(geometry)
        drawing.layout.write(arguments.gds)
    except DrawError as error:
        print(f"coil: {error}", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"coil: cannot write {arguments.gds}: {error}", file=sys.stderr)
        return 1

    # Report the drawn figures beside the calculator's
    layout, spiral_cell = drawing.layout, drawing.layout.cell(f"{geometry.name}_spiral")
    area = db.Region(spiral_cell.begin_shapes_rec(layout.layer(*LAYERS["TopMetal2"]))).area() * 1e-6
    box = drawing.top.dbbox()
    shield = geometry.shield
    if shield is None:
        print(f"coil: {geometry.name}, bare")
    else:
        print(f"coil: {geometry.name}, {shield.layer} shield, strip {shield.strip_width:g} um, "
              f"slot {shield.slot_width:g} um, ring {shield.ring_width:g} um")
    print(f"coil: wire length {area / geometry.width:.3f} um drawn (area / width), "
          f"{spiral.wire_length(geometry) * 1e6:.3f} um in the calculator")
    print(f"coil: underpass {measures['underpass']:.2f} by {geometry.width:g} um on TopMetal1")
    if measures["tap"] is not None:
        print(f"coil: tap {measures['tap']:.2f} by {shield.ring_width:g} um")
    print(f"coil: {box.width():.3f} by {box.height():.3f} um with the tie ring, {box.area():.0f} um^2")
    print(f"coil: wrote {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
