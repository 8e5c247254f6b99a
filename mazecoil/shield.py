"""Patterned ground shield under a coil"""

import math
from dataclasses import dataclass

from mazecoil import process

# Strips reach this far past the outer turn, so that its fringe also ends on
# the shield, in um
OVERHANG = 10.0

# Opening of the ring on its 0-degree flat, in um
RING_GAP = 5.0

# Shortest tap from the shield ring to the substrate-tie ring, in um. It keeps
# the two rings apart by more than the widest space rule of either shield
# layer (0.6 um, M1.f) and holds a row of contacts on GatPoly.
TAP_MIN_LENGTH = 1.0

HALF_SECTOR = math.pi / 8
SECTORS = 8

# Upper bounds, in um. A strip or slot wider than the apothem of the largest
# shield cannot be drawn, and the ring must fit inside the farthest tie ring.
MAX_STRIP_WIDTH = process.MAX_OUTER_DIAMETER / 2 + OVERHANG
MAX_SLOT_WIDTH = MAX_STRIP_WIDTH
MAX_RING_WIDTH = process.MAX_GROUND_DISTANCE


@dataclass(frozen=True)
class Layer:
    """Sheet, height and layout rules of one shield layer, lengths in um."""

    name: str
    rsheet: float
    tc1: float
    top: float
    min_width: float
    width_rule: str
    bent_width: float
    bent_rule: str
    min_space: float
    space_rule: str
    wide_spaces: tuple

    @property
    def oxide_thickness(self):
        """Oxide between TopMetal2 and the layer's top, in m."""
        return process.OXIDE_THICKNESS - self.top * 1e-6

    def slot_rule(self, strip_width):
        """Smallest slot beside strips of this width, as (um, rule)."""
        space, rule = self.min_space, self.space_rule
        for wider_than, wide_space, wide_rule in self.wide_spaces:
            if strip_width > wider_than and wide_space >= space:
                space, rule = wide_space, wide_rule
        return space, rule


# Sheets and heights from the SG13G2 process specification (sections 2.7, 2.13
# and 2.16), rules from the SG13G2 layout rules (sections 5.8 and 5.16). The
# strips of the odd sectors run at 45 degrees, so the 45-degree width and space
# rules (M1.g, M1.i, Gat.g) hold for every strip.
LAYERS = {
    "Metal1": Layer(
        name="Metal1", rsheet=0.110, tc1=3.4e-3, top=0.64 + 0.42,
        min_width=0.16, width_rule="M1.a", bent_width=0.20, bent_rule="M1.g",
        min_space=0.18, space_rule="M1.b",
        wide_spaces=((0.0, 0.22, "M1.i"), (0.3, 0.22, "M1.e"), (10.0, 0.60, "M1.f")),
    ),
    "GatPoly": Layer(
        name="GatPoly", rsheet=7.0, tc1=3.1e-3, top=0.16,
        min_width=0.13, width_rule="Gat.a", bent_width=0.16, bent_rule="Gat.g",
        min_space=0.18, space_rule="Gat.b", wide_spaces=(),
    ),
}

FIELDS = ("layer", "strip_width", "slot_width", "ring_width")


@dataclass(frozen=True)
class Shield:
    """Drawn dimensions of a patterned ground shield, lengths in um."""

    layer: str
    strip_width: float
    slot_width: float
    ring_width: float

    @property
    def pitch(self):
        return self.strip_width + self.slot_width

    @property
    def strip_share(self):
        """Share of the shield's area under strips."""
        return self.strip_width / self.pitch

    @property
    def material(self):
        return LAYERS[self.layer]


def apothem(geometry):
    """Apothem of the strips' octagon in um, the ring's inner edge.

    The outer half turn reaches farther on some flats than D_out/2, so the
    overhang is taken from the outermost turn's outer edge.
    """
    outermost = geometry.inner_diameter / 2 + geometry.width + geometry.pitch * (math.ceil(geometry.turns) - 1)
    return outermost + OVERHANG


def _rotate(points, angle):
    cosine, sine = math.cos(angle), math.sin(angle)
    return [(u * cosine - v * sine, u * sine + v * cosine) for u, v in points]


def strip_spans(geometry):
    """(sector, centre v, start u) of every drawn strip, in the sector's frame, um.

    A strip that would bridge or sit in the ring's gap is left out of sector 0,
    because it would close the ring or float. A strip whose end comes closer
    than one slot to the ring's neighbouring flat is left out as well (only
    strips under about twice a slot long are near enough).
    """
    shield = geometry.shield
    width, slot, pitch = shield.strip_width, shield.slot_width, shield.pitch
    outer = apothem(geometry)
    tangent = math.tan(HALF_SECTOR)
    count = int(outer * tangent / pitch) + 1
    spans = []
    for sector in range(SECTORS):
        for index in range(-count, count + 1):
            centre = index * pitch
            far = abs(centre) + width / 2

            # Keep the corner half a slot inside the sector
            start = (slot / 2 + far * math.cos(HALF_SECTOR)) / math.sin(HALF_SECTOR)
            if outer - start < width:
                continue
            if (outer * tangent - far) / math.sqrt(2) < slot:
                continue
            if sector == 0 and abs(centre) - width / 2 < RING_GAP / 2:
                continue
            spans.append((sector, centre, start))
    return spans


def strips(geometry):
    """Strip rectangles, each a list of (x, y) in um, counterclockwise.

    Each strip is drawn on into the ring for half the ring's width, so that the
    two overlap once snapped to the grid instead of abutting along a 45-degree
    edge. Its length in R_shield still ends at the ring's inner edge.
    """
    half = geometry.shield.strip_width / 2
    end = apothem(geometry) + geometry.shield.ring_width / 2
    polygons = []
    for sector, centre, start in strip_spans(geometry):
        corners = [(start, centre - half), (end, centre - half), (end, centre + half), (start, centre + half)]
        polygons.append(_rotate(corners, sector * math.pi / 4))
    return polygons


def strip_lengths(geometry):
    """Length of every strip in um, in the order of strips()."""
    outer = apothem(geometry)
    return [outer - start for _, _, start in strip_spans(geometry)]


def _octagon(apothem_um):
    radius = apothem_um / math.cos(HALF_SECTOR)
    return [(radius * math.cos(HALF_SECTOR + k * math.pi / 4), radius * math.sin(HALF_SECTOR + k * math.pi / 4))
            for k in range(SECTORS)]


def ring(geometry):
    """The open ring as one polygon of (x, y) in um, counterclockwise."""
    inner = apothem(geometry)
    outer = inner + geometry.shield.ring_width
    half_gap = RING_GAP / 2
    return ([(outer, half_gap)] + _octagon(outer) + [(outer, -half_gap), (inner, -half_gap)]
            + _octagon(inner)[::-1] + [(inner, half_gap)])


def tap_length(geometry):
    """Length of the tap from the ring's outer edge to the tie ring, in um."""
    return geometry.outer_diameter / 2 + geometry.ground_distance - apothem(geometry) - geometry.shield.ring_width


def tap(geometry):
    """The strap from the ring to the substrate-tie ring, (x, y) in um, counterclockwise."""
    half = geometry.shield.ring_width / 2
    start = -(apothem(geometry) + geometry.shield.ring_width)
    end = -(geometry.outer_diameter / 2 + geometry.ground_distance)
    return [(end, -half), (start, -half), (start, half), (end, half)]


def ring_arm(geometry):
    """Length of each arm of the ring along its centre line, tap to gap, in um."""
    middle = apothem(geometry) + geometry.shield.ring_width / 2
    return (2 * SECTORS * middle * math.tan(HALF_SECTOR) - RING_GAP) / 2


def resistance(geometry):
    """Parts of R_shield in ohm at the layer's typical sheet and 27 C.

    Each strip and each arm of the ring collects its current evenly along its
    length, so it counts a third of its end-to-end value. The strips combine
    weighted by their capacitance, which follows their area.
    """
    shield = geometry.shield
    rsheet = shield.material.rsheet

    # Strips
    lengths = strip_lengths(geometry)
    weighted = sum(rsheet * length / shield.strip_width / 3 * length**2 for length in lengths)
    strip_part = weighted / sum(lengths) ** 2

    # Two arms in parallel, and the tap
    arm = rsheet * ring_arm(geometry) / shield.ring_width
    tap_part = rsheet * tap_length(geometry) / shield.ring_width
    return {"strips": strip_part, "ring": arm / 6, "tap": tap_part}


def capacitance(geometry):
    """C_shield in F, the oxide from the winding to the strips."""
    shield = geometry.shield
    area = (geometry.outer_diameter**2 - geometry.inner_diameter**2) * 1e-12
    return process.EPS0 * process.OXIDE_EPS_R * area * shield.strip_share / shield.material.oxide_thickness
