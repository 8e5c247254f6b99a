"""Mutual inductance between coils, and the coupled-coil subcircuit"""

import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mazecoil import coupling, emit, placement
from mazecoil.coilfile import load
from mazecoil.spiral import Coil

ROOT = Path(__file__).resolve().parents[1]
COILS = ROOT / "coils" / "coils.toml"
MU0 = 4e-7 * math.pi


def elliptic(k):
    """Complete elliptic integrals K(k) and E(k) by the arithmetic-geometric mean."""
    a, b, c = 1.0, math.sqrt(1 - k * k), k
    total, power = c * c / 2, 0.5
    while abs(c) > 1e-16:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += power * c * c
    whole = math.pi / (2 * a)
    return whole, whole * (1 - total)


def coaxial_loops(a, b, d):
    """M in H of two coaxial circular loops of radii a and b (m), d apart on their axis."""
    k = math.sqrt(4 * a * b / ((a + b) ** 2 + d ** 2))
    whole, second = elliptic(k)
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * whole - 2 / k * second)


def loop(radius, height, sides):
    """A closed polygon of many sides on a circle, in um, at a height, counter-clockwise."""
    angles = np.linspace(0, 2 * math.pi, sides + 1)
    return np.column_stack([radius * np.cos(angles), radius * np.sin(angles), np.full(sides + 1, height)])


def signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * np.sum(x[:-1] * y[1:] - x[1:] * y[:-1])


def project_geometries():
    return {geometry.name: geometry for geometry in load(str(COILS))}


def test_elliptic_integrals():
    # K(0) = E(0) = pi/2, and the tabulated K and E at k^2 = 0.5
    whole, second = elliptic(0.0)
    assert whole == pytest.approx(math.pi / 2) and second == pytest.approx(math.pi / 2)
    whole, second = elliptic(math.sqrt(0.5))
    print(f"K(1/sqrt 2) {whole:.10f}, E(1/sqrt 2) {second:.10f}")
    assert whole == pytest.approx(1.8540746773, rel=1e-9, abs=0)
    assert second == pytest.approx(1.3506438810, rel=1e-9, abs=0)


@pytest.mark.parametrize("a, b, d", [(100.0, 60.0, 5.0), (100.0, 100.0, 10.0), (150.0, 50.0, 100.0),
                                     (80.0, 80.0, 400.0)])
def test_coaxial_loops_against_closed_form(a, b, d):
    sides = 192
    computed = coupling.mutual_inductance(loop(a, 0.0, sides), loop(b, d, sides))
    exact = coaxial_loops(a * 1e-6, b * 1e-6, d * 1e-6)

    # Two polygons inscribed in the circles enclose a little less flux
    error = computed / exact - 1
    print(f"loops {a:g} and {b:g} um, {d:g} um apart: segment sums {computed * 1e12:.4f} pH, "
          f"elliptic {exact * 1e12:.4f} pH, {error * 100:+.3f} %")
    assert abs(error) < 0.01


def placed_copy(geometry, centre, orientation=None):
    return dataclasses.replace(geometry, centre=centre, orientation=orientation or geometry.orientation)


@pytest.mark.parametrize("name", ["coil_ld", "coil_ls", "coil_lg"])
def test_far_coplanar_coils_against_dipole(name):
    geometry = project_geometries()[name]
    size = geometry.outer_diameter + geometry.lead_length
    distance = 12 * size
    first = placed_copy(geometry, (0.0, 0.0), "R0")
    second = placed_copy(geometry, (0.0, distance), "R0")
    computed = coupling.placed_mutual(first, second)

    # Two equal magnetic moments side by side in one plane: the second sits in
    # the first's equatorial field, -mu0 m / (4 pi r^3), opposite its moment
    area = signed_area(placement.circuit(geometry)) * 1e-12
    dipole = -MU0 * area * area / (4 * math.pi * (distance * 1e-6) ** 3)
    error = computed / dipole - 1
    print(f"{name}: circuit area {area * 1e12:.0f} um^2, {distance:g} um apart: segment sums "
          f"{computed * 1e15:.4f} fH, dipole {dipole * 1e15:.4f} fH, {error * 100:+.2f} %")
    assert abs(error) < 0.05


def test_open_spiral_would_not_fall_as_a_dipole():
    # Without the underpass and the leads, a spiral is an open path whose
    # coupling falls as one over the distance: the reason the whole circuit is summed
    geometry = project_geometries()["coil_ld"]
    ratios = []
    for distance in (2000.0, 4000.0):
        first = placement.placed(placed_copy(geometry, (0.0, 0.0), "R0"), placement.drawn_outline(geometry))
        second = placement.placed(placed_copy(geometry, (0.0, distance), "R0"), placement.drawn_outline(geometry))
        whole = coupling.placed_mutual(placed_copy(geometry, (0.0, 0.0), "R0"),
                                       placed_copy(geometry, (0.0, distance), "R0"))
        ratios.append((coupling.mutual_inductance(first, second), whole))
    open_fall = ratios[0][0] / ratios[1][0]
    whole_fall = ratios[0][1] / ratios[1][1]
    print(f"doubling the distance divides the open spirals' M by {open_fall:.2f} and the circuits' by "
          f"{whole_fall:.2f}")
    assert whole_fall == pytest.approx(8, rel=0.05)
    assert open_fall < 4


def test_mutual_is_the_same_either_way():
    geometries = project_geometries()
    for first, second in (("coil_lg", "coil_ls"), ("coil_ls", "coil_ld"), ("coil_lg", "coil_ld")):
        forward = coupling.placed_mutual(geometries[first], geometries[second])
        backward = coupling.placed_mutual(geometries[second], geometries[first])
        print(f"{first} to {second} {forward * 1e12:+.4f} pH, {second} to {first} {backward * 1e12:+.4f} pH")
        assert backward == pytest.approx(forward, rel=1e-9, abs=0)


def test_sign_follows_the_winding():
    geometry = project_geometries()["coil_ld"]
    distance = 400.0
    same = coupling.placed_mutual(placed_copy(geometry, (0.0, 0.0), "R0"),
                                  placed_copy(geometry, (distance, 0.0), "R0"))

    # A mirrored copy winds the other way, and turning a coil does not change its sense
    mirrored = coupling.placed_mutual(placed_copy(geometry, (0.0, 0.0), "R0"),
                                      placed_copy(geometry, (distance, 0.0), "M0"))
    turned = coupling.placed_mutual(placed_copy(geometry, (0.0, 0.0), "R0"),
                                    placed_copy(geometry, (distance, 0.0), "R180"))
    print(f"side by side {same * 1e12:+.4f} pH, one mirrored {mirrored * 1e12:+.4f} pH, "
          f"one turned half round {turned * 1e12:+.4f} pH")
    assert same < 0 < mirrored
    assert turned < 0

    # Stacked on one axis, two coils of one sense aid each other
    flat = placement.circuit(geometry)
    stacked = coupling.mutual_inductance(np.column_stack([flat, np.zeros(len(flat))]),
                                         np.column_stack([flat, np.full(len(flat), 50.0)]))
    print(f"stacked 50 um apart {stacked * 1e9:+.4f} nH")
    assert stacked > 0


def test_touching_paths_are_refused():
    square = np.array([(0, 0), (10, 0), (10, 10), (0, 10), (0, 0)], dtype=float)
    with pytest.raises(ValueError, match="touch"):
        coupling.mutual_inductance(square, square + (10.0, 0.0))


def test_coupled_subcircuit_is_current_and_carries_each_pair():
    geometries = project_geometries()
    coils = [Coil(geometries[name]) for name in ("coil_lg", "coil_ls", "coil_ld")]
    pairs = coupling.pairs(coils)
    kept = (ROOT / "coils" / "coils_coupled.spice").read_text()
    fresh = emit.coupled_subcircuit(coils, pairs, "python3 -m mazecoil coils coils/coils.toml")
    print(f"coils_coupled.spice matches a fresh run: {fresh == kept}")
    assert fresh == kept
    cards = [line.split() for line in kept.splitlines() if line.startswith("K")]
    assert len(cards) == 3
    for pair, card in zip(pairs, cards):
        print(f"{card[0]}: {card[1]} {card[2]} k {float(card[3]):+.5f}, M {pair.mutual * 1e12:+.3f} pH")
        assert card[1:3] == [f"LS0_{pair.first}", f"LS0_{pair.second}"]
        assert float(card[3]) == pytest.approx(pair.k, rel=1e-6)
        assert abs(pair.k) < 0.05


def test_ngspice_holds_the_mutual(tmp_path):
    """An AC current into coil_lg's P1 gives an open coil_ld j w M across its ends."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, so the check cannot run")
    geometries = project_geometries()
    coils = [Coil(geometries[name]) for name in ("coil_lg", "coil_ls", "coil_ld")]
    pairs = {(pair.first, pair.second): pair for pair in coupling.pairs(coils)}
    frequency = 10e6
    deck = f"""mutual inductance through the coupled subcircuit
.param tm2_rsheet=0.011 sub_rho=0.5
.include {ROOT / 'coils' / 'coils_coupled.spice'}
* coil_ls open, so that no current of its own couples on to coil_ld
xcoils a 0 d e c 0 0 coils_coupled
rd d 0 1g
re e 0 1g
iin 0 a dc 0 ac 1
.control
ac lin 1 {frequency:g} {frequency:g}
let vm = imag(v(c))
print vm
.endc
.end
"""
    (tmp_path / "deck.cir").write_text(deck)
    result = subprocess.run([executable, "-b", "deck.cir"], capture_output=True, text=True, cwd=tmp_path)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().startswith("vm")]
    if len(values) != 1:
        pytest.fail(f"ngspice printed no vm:\n{result.stdout}")
    measured = float(values[0]) / (2 * math.pi * frequency)
    expected = pairs[("coil_lg", "coil_ld")].mutual
    print(f"coil_lg to coil_ld in ngspice {measured * 1e12:+.4f} pH, calculator {expected * 1e12:+.4f} pH")
    assert measured == pytest.approx(expected, rel=0.01, abs=0)


def test_printed_table_names_each_pair(tmp_path):
    shutil.copy(COILS, tmp_path / "coils.toml")
    result = subprocess.run([sys.executable, "-m", "mazecoil", "coils", str(tmp_path / "coils.toml")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 0
    for first, second in (("coil_lg", "coil_ls"), ("coil_lg", "coil_ld"), ("coil_ls", "coil_ld")):
        assert any(line.split()[:2] == [first, second] for line in result.stdout.splitlines())
