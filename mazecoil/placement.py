"""Coil placement in the macro"""

import math

import numpy as np

from mazecoil import process
from mazecoil.spiral import outline

# Orientations as KLayout and GDS name them, each the matrix that takes the
# drawn frame into the macro's: R turns counter-clockwise, M mirrors across
# the line at that angle through the centre
ORIENTATIONS = {
    "R0": ((1, 0), (0, 1)),
    "R90": ((0, -1), (1, 0)),
    "R180": ((-1, 0), (0, -1)),
    "R270": ((0, 1), (-1, 0)),
    "M0": ((1, 0), (0, -1)),
    "M45": ((0, 1), (1, 0)),
    "M90": ((-1, 0), (0, 1)),
    "M135": ((0, -1), (-1, 0)),
}


def matrix(orientation):
    return np.array(ORIENTATIONS[orientation], dtype=float)


def drawn_outline(geometry):
    """Centre-line vertices in the drawn frame, in um, with the outer end at the
    bottom of the 180-degree flat, where the leads leave toward -x.

    A coil of whole turns ends on its 0-degree flat, so its drawn frame is the
    calculator's outline turned half a turn. Ls0 does not depend on the turn.
    """
    vertices = outline(geometry)
    if geometry.sides % 8 == 0:
        vertices = -vertices
    return vertices


def leads(geometry):
    """The two leads in the drawn frame, {"P1": (y bottom, y top), "P2": ...}, from
    x = -D_out/2 out to -D_out/2 - lead_length, in um. P1 carries on below the
    outer end, and P2 runs one spacing under it.
    """
    vertices = drawn_outline(geometry)
    (end_x, end_y), (before_x, before_y) = vertices[-1], vertices[-2]
    if not (end_x < 0 and abs(end_x - before_x) < 1e-9 and before_y > end_y):
        raise ValueError(f"{geometry.name}: the outer end is not at the bottom of the 180-degree flat, "
                         "so the leads cannot leave toward -x")
    width = geometry.lead_width
    return {"P1": (end_y - width, end_y),
            "P2": (end_y - 2 * width - geometry.spacing, end_y - width - geometry.spacing)}


def underpass(geometry):
    """Centre line of the underpass in the drawn frame, in um: from a width square
    at the inner end, flat across the open centre, then out at 45 degrees under
    the turns to a width square at the start of P2's lead.
    """
    vertices = drawn_outline(geometry)
    along = (vertices[1] - vertices[0]) / math.hypot(*(vertices[1] - vertices[0]))
    inner = vertices[0] + along * geometry.width / 2
    bottom, top = leads(geometry)["P2"]
    outer = np.array([-geometry.outer_diameter / 2 - geometry.width / 2, (bottom + top) / 2])
    rise = inner[1] - outer[1]
    knee = np.array([outer[0] + math.copysign(abs(rise), inner[0] - outer[0]), inner[1]])
    return np.array([inner, knee, outer])


def circuit(geometry):
    """Closed centre line of the coil's current from P1 to P2 in the drawn frame, in um.

    In along P1's lead, round the spiral from its outer end to its inner end,
    out under the turns by the underpass, back along P2's lead, and closed
    across the leads' far ends, where the core joins them. A spiral alone is an
    open path, whose coupling to a far coil would fall only as one over the
    distance instead of its cube.
    """
    lead = leads(geometry)
    start, end = -geometry.outer_diameter / 2, -geometry.outer_diameter / 2 - geometry.lead_length
    p1, p2 = sum(lead["P1"]) / 2, sum(lead["P2"]) / 2
    spiral = drawn_outline(geometry)[::-1]
    points = [(end, p1), (start, p1), tuple(spiral[0]), *map(tuple, spiral[1:]), *map(tuple, underpass(geometry)),
              (start, p2), (end, p2), (end, p1)]
    return np.array(points, dtype=float)


def placed(geometry, points):
    """Points of the drawn frame (um) in the macro's frame."""
    return np.asarray(points, dtype=float) @ matrix(geometry.orientation).T + np.asarray(geometry.centre)


def placed_outline(geometry):
    return placed(geometry, drawn_outline(geometry))


def placed_circuit(geometry):
    return placed(geometry, circuit(geometry))


def half_size(geometry):
    """Half the side of the coil's square footprint, its substrate-tie ring included, in um."""
    return geometry.outer_diameter / 2 + geometry.ground_distance + process.TIE_RING_WIDTH


def footprint(geometry):
    """(x1, y1, x2, y2) of the footprint in the macro, in um."""
    x, y = geometry.centre
    half = half_size(geometry)
    return (x - half, y - half, x + half, y + half)


def overlaps(geometries):
    """Pairs of placed coils whose footprints overlap, as (first, second) names."""
    found = []
    placed_ones = [geometry for geometry in geometries if geometry.centre is not None]
    for index, first in enumerate(placed_ones):
        for second in placed_ones[index + 1:]:
            a, b = footprint(first), footprint(second)
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                found.append((first.name, second.name))
    return found


def centre_distance(first, second):
    return math.dist(first.centre, second.centre)
