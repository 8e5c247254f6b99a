"""Mutual inductance between placed coils"""

import itertools
import math
from dataclasses import dataclass

import numpy as np

from mazecoil import placement, process
from mazecoil.spiral import filament_mutual, quadrature_rule

# Cut each segment of a pair into pieces no longer than the pair's closest
# distance, up to this many. Gauss-Legendre points then never sit closer to
# the other segment than a piece is long, wherever the two segments lie.
MAX_PIECES = 64

# Point pairs summed in one stack of segment pairs
STACK_POINTS = 2_000_000


@dataclass(frozen=True)
class Pair:
    """Coupling of two placed coils, for currents from P1 to P2 in both."""

    first: str
    second: str
    mutual: float
    k: float
    distance: float


def segment_distances(first_starts, first_directions, second_starts, second_directions):
    """Closest distance between every segment of one set and every segment of
    the other, shape (first, second). Segments are start + s direction, s in [0, 1]."""
    u = first_directions[:, None, :]
    v = second_directions[None, :, :]
    w = first_starts[:, None, :] - second_starts[None, :, :]
    a = np.sum(u * u, axis=-1)
    b = np.sum(u * v, axis=-1)
    c = np.sum(v * v, axis=-1)
    d = np.sum(u * w, axis=-1)
    e = np.sum(v * w, axis=-1)

    # Closest points of the two lines, then clamped onto the segments
    denominator = a * c - b * b
    parallel = denominator <= 1e-12 * a * c
    s = np.where(parallel, 0.0, np.clip((b * e - c * d) / np.where(parallel, 1.0, denominator), 0.0, 1.0))
    t = (b * s + e) / c
    s = np.where(t < 0, np.clip(-d / a, 0.0, 1.0), np.where(t > 1, np.clip((b - d) / a, 0.0, 1.0), s))
    t = np.clip(t, 0.0, 1.0)
    gap = w + s[..., None] * u - t[..., None] * v
    return np.linalg.norm(gap, axis=-1)


def mutual_inductance(first, second):
    """M in H between two polylines of vertices in um, 2-D or 3-D, with the
    currents running along their vertex order.

    Every pair of straight segments couples by the Neumann integral, as the
    spiral's own sides do for Ls0. The polylines must not touch.
    """
    first = np.asarray(first, dtype=float) * 1e-6
    second = np.asarray(second, dtype=float) * 1e-6
    first_starts, first_directions = first[:-1], np.diff(first, axis=0)
    second_starts, second_directions = second[:-1], np.diff(second, axis=0)
    distance = segment_distances(first_starts, first_directions, second_starts, second_directions)
    if np.any(distance <= 0):
        raise ValueError("the two polylines touch, so their mutual inductance is not defined")

    # Pieces per segment and pair
    first_lengths = np.linalg.norm(first_directions, axis=1)[:, None]
    second_lengths = np.linalg.norm(second_directions, axis=1)[None, :]
    first_pieces = np.clip(np.ceil(first_lengths / distance), 1, MAX_PIECES).astype(int)
    second_pieces = np.clip(np.ceil(second_lengths / distance), 1, MAX_PIECES).astype(int)

    # Sum the pairs that share a number of pieces together, a bounded stack at a time
    total = 0.0
    for first_count, second_count in set(zip(first_pieces.ravel(), second_pieces.ravel())):
        first_rule, second_rule = quadrature_rule(first_count), quadrature_rule(second_count)
        i, j = np.nonzero((first_pieces == first_count) & (second_pieces == second_count))
        stack = max(1, STACK_POINTS // (len(first_rule[0]) * len(second_rule[0])))
        for start in range(0, len(i), stack):
            a, b = i[start:start + stack], j[start:start + stack]
            total += np.sum(filament_mutual((first_starts[a], first_directions[a]),
                                            (second_starts[b], second_directions[b]), first_rule, second_rule))
    return process.MU0 / (2 * math.pi) * total


def placed_mutual(first, second):
    """M in H between two placed coils, for currents from P1 to P2 in both.

    Each coil's path is its whole circuit, leads and underpass included and
    closed across the leads' far ends, so that a coil is a closed loop whose
    far field falls as a dipole's.
    """
    return mutual_inductance(placement.placed_circuit(first), placement.placed_circuit(second))


def pairs(coils):
    """Pair of every two placed coils, in the order given, with k against their Ls0."""
    found = []
    for first, second in itertools.combinations(coils, 2):
        mutual = placed_mutual(first.geometry, second.geometry)
        found.append(Pair(first.geometry.name, second.geometry.name, mutual,
                          mutual / math.sqrt(first.ls0 * second.ls0),
                          placement.centre_distance(first.geometry, second.geometry)))
    return found
