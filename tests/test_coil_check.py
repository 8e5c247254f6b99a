"""Drawn coil check tests"""

import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mazecoil.coilfile import load
from mazecoil.spiral import Geometry, outline, wire_length

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import coil_check  # noqa: E402
from layers import GDS, text  # noqa: E402

ACTIV, GATPOLY, CONT, METAL1, PSD, TOPMETAL2 = (GDS[name] for name in
                                                ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "TopMetal2"))
METAL1_TEXT = text("Metal1")

# TopMetal2 to substrate in the kit's Magic extraction rules, style ngspice(),
# typical variant (defaultareacap allm7), in F/um^2
TOPMETAL2_AREA_CAP = 3.233e-18

# Two and a half turns, D_out = 40 + 2 * 2.5 * 5 + 2 * 1.5 * 2 = 71 um
SMALL = Geometry(name="coil_lg", turns=2.5, width=5.0, spacing=2.0, inner_diameter=40.0,
                 ground_distance=20.0, lead_length=40.0, lead_width=5.0)


def centre_line(geometry):
    """Length in um of the polyline that draw_coil draws."""
    return sum(math.dist(first, second) for first, second in zip(outline(geometry), outline(geometry)[1:]))


def tie_ring(layout, cell, half, width=1.0, contacts=True, gap=4.0):
    """Square ptap ring open on its +x side, its inner edge at +-half, labelled SUB."""
    outer = half + width
    ring = db.Region(db.DBox(-outer, -outer, outer, outer).to_itype(layout.dbu))
    ring -= db.Region(db.DBox(-half, -half, half, half).to_itype(layout.dbu))
    ring -= db.Region(db.DBox(half - 1, -gap / 2, outer + 1, gap / 2).to_itype(layout.dbu))
    for layer in (ACTIV, METAL1):
        cell.shapes(layout.layer(*layer)).insert(ring)
    cell.shapes(layout.layer(*PSD)).insert(ring.sized(100))
    if contacts:
        for step in range(10):
            y = -half + 2 + 2 * step
            cell.shapes(layout.layer(*CONT)).insert(db.DBox(-outer + 0.42, y, -outer + 0.58, y + 0.16))
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("SUB", -outer + width / 2, 0))


def draw_coil(tmp_path, geometry, width=None, name="coil"):
    """The spiral through the calculator's outline in its subcell, and a tie ring around it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(geometry.name)
    spiral = layout.create_cell(f"{geometry.name}_spiral")
    points = [db.DPoint(x, y) for x, y in outline(geometry)]
    spiral.shapes(layout.layer(*TOPMETAL2)).insert(db.DPath(points, width or geometry.width))
    top.insert(db.DCellInstArray(spiral.cell_index(), db.DTrans()))
    tie_ring(layout, top, geometry.outer_diameter / 2 + geometry.ground_distance)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def draw(tmp_path, shapes, name="case", cell="coil_lg"):
    """Write boxes given in um as (layer, (x1, y1, x2, y2)) into one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def drawn(path, cell="coil_lg"):
    layout = coil_check.read_layout(path)
    return layout, layout.cell(cell)


# Wire length and diameters
def test_small_spiral(tmp_path):
    layout, _ = drawn(draw_coil(tmp_path, SMALL))
    length = coil_check.check_length(layout, SMALL)
    outer, inner = coil_check.check_diameters(layout, SMALL)
    for result in (length, outer, inner):
        print(result.line())
    print(f"drawn centre line {centre_line(SMALL):.3f} um, D_out 71 um, D_in 40 um")
    assert length.passed and outer.passed and inner.passed
    assert length.drawn == pytest.approx(centre_line(SMALL), rel=2e-4)
    assert length.calculated == pytest.approx(centre_line(SMALL), rel=1e-9)
    assert outer.drawn == pytest.approx(71.0, abs=0.01)
    assert inner.drawn == pytest.approx(40.0, abs=0.01)


def test_project_coil_flats(tmp_path):
    geometry = next(item for item in load(str(ROOT / "coils" / "coils.toml")) if item.name == "coil_lg")
    geometry = dataclasses.replace(geometry, shield=None)
    layout, _ = drawn(draw_coil(tmp_path, geometry))
    found = coil_check.extents(coil_check.spiral_region(layout, "coil_lg"), layout.dbu)
    for angle, (outer, inner) in found.items():
        print(f"coil_lg at {angle} deg: outer {outer:.2f} um, inner {inner:.2f} um")
    assert found[90] == pytest.approx((geometry.outer_diameter, geometry.inner_diameter), abs=0.01)
    assert all(outer > geometry.outer_diameter - 0.01 and inner > geometry.inner_diameter - 0.01
               for outer, inner in found.values())
    assert all(result.passed for result in coil_check.check_diameters(layout, geometry))


@pytest.mark.parametrize("case", ["width 2 % wide", "D_in 3 % large"])
def test_small_spiral_off(tmp_path, case):
    if case.startswith("width"):
        path = draw_coil(tmp_path, SMALL, width=SMALL.width * 1.02)
    else:
        path = draw_coil(tmp_path, dataclasses.replace(SMALL, inner_diameter=SMALL.inner_diameter * 1.03))
    layout, _ = drawn(path)
    length = coil_check.check_length(layout, SMALL)
    outer, inner = coil_check.check_diameters(layout, SMALL)
    for result in (length, outer, inner):
        print(f"{case}: {result.line()}")
    assert not length.passed
    if case.startswith("D_in"):
        assert not inner.passed


# Closed loops
def shield(ring_closed=False, diagonal=False, layer=METAL1):
    """A square ring of width 4 around +-40 um, open at +x unless closed, with strips from top and bottom."""
    shapes = [(layer, (-40, -40, 40, -36)), (layer, (-40, 36, 40, 40)), (layer, (-40, -36, -36, 36)),
              (layer, (36, -36, 40, -2)), (layer, (36, 2, 40, 36))]
    if ring_closed:
        shapes.append((layer, (36, -2, 40, 2)))
    for offset in (-24, -12, 0, 12, 24):
        shapes += [(layer, (offset - 2, -36, offset + 2, -4)), (layer, (offset - 2, 4, offset + 2, 36))]
    if diagonal:
        # A square whose corners meet the two strips at x = -24, one at (-22, -4) and one at (-22, 4)
        shapes.append((layer, (-22, -4, -18, 4)))
    return shapes


def test_open_shield(tmp_path):
    layout, cell = drawn(draw(tmp_path, shield()))
    result = coil_check.check_loops(layout, cell)
    print(result.line())
    assert result.passed


@pytest.mark.parametrize("layer", ["Metal1", "GatPoly", "Activ"])
def test_closed_ring(tmp_path, layer):
    layout, cell = drawn(draw(tmp_path, shield(ring_closed=True, layer=coil_check.LOOP_LAYERS[layer])))
    result = coil_check.check_loops(layout, cell)
    loops, _ = coil_check.find_loops(layout, cell)
    print(result.line())
    assert not result.passed
    assert [name for name, _ in loops] == [layer]
    box = loops[0][1]
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((-36, -36, 36, 36), abs=0.001)


def test_diagonal_touch(tmp_path):
    shapes = shield(diagonal=True) + [(GATPOLY, (100, 100, 110, 110))]
    layout, cell = drawn(draw(tmp_path, shapes))
    result = coil_check.check_loops(layout, cell)
    loops, _ = coil_check.find_loops(layout, cell)
    print(result.line())
    assert not result.passed
    assert [name for name, _ in loops] == ["Metal1"]


# Magic on a plate of known area
def plate(tmp_path, contacts=True, shapes=()):
    """A 200 um TopMetal2 plate as the spiral, a tie ring, and a 60 um plate far away on no net."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plate")
    spiral = layout.create_cell("plate_spiral")
    spiral.shapes(layout.layer(*TOPMETAL2)).insert(db.DBox(-100, -100, 100, 100))
    top.insert(db.DCellInstArray(spiral.cell_index(), db.DTrans()))
    top.shapes(layout.layer(*TOPMETAL2)).insert(db.DBox(300, 300, 360, 360))
    tie_ring(layout, top, 150, contacts=contacts)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "plate.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("contacts", [True, False], ids=["tie contacted", "substrate named by Magic"])
def test_magic_plate(tmp_path, contacts):
    capacitance, seconds = coil_check.magic_capacitance(plate(tmp_path, contacts), "plate", print)
    area = 200 * 200 * TOPMETAL2_AREA_CAP
    ratio = capacitance / area
    print(f"plate 200 by 200 um: Magic {capacitance * 1e15:.1f} fF, area times {TOPMETAL2_AREA_CAP * 1e18:g} aF/um^2 "
          f"{area * 1e15:.1f} fF, ratio {ratio:.3f} ({seconds:.1f} s)")
    assert 0.9 < ratio < 1.5


def test_magic_floating_shield(tmp_path):
    path = plate(tmp_path, shapes=[(METAL1, (-90, -90, 0, 90))])
    print("plate over a Metal1 piece on no net")
    with pytest.raises(coil_check.CheckError, match="couple to the winding") as error:
        coil_check.magic_capacitance(path, "plate", print)
    print(error.value)


def test_spread():
    within = coil_check.spread_result({"bare": (0.755, 1.0), "shielded": (0.76, 1.0)})
    beyond = coil_check.spread_result({"bare": (0.755, 1.0), "shielded": (0.60, 1.0)})
    print(within.line())
    print(beyond.line())
    assert within.passed and not beyond.passed


# Command line
def run_command(path, bare=None):
    process = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "coil_check.py"), str(ROOT / "coils" / "coils.toml"), "coil_lg",
         str(path), "--bare", str(bare or path)],
        capture_output=True, text=True, timeout=600,
    )
    print(f"coil_check.py on {Path(path).name} exit {process.returncode}")
    print(process.stdout + process.stderr)
    return process


def test_command_no_spiral(tmp_path):
    process = run_command(draw(tmp_path, [(METAL1, (0, 0, 10, 10))]))
    assert process.returncode == 1
    assert "no spiral subcell coil_lg_spiral" in process.stdout
    assert "wire length" in process.stdout and "FAIL" in process.stdout


def test_command_no_topmetal2(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("coil_lg")
    spiral = layout.create_cell("coil_lg_spiral")
    spiral.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 10, 10))
    top.insert(db.DCellInstArray(spiral.cell_index(), db.DTrans()))
    path = tmp_path / "no_topmetal2.gds"
    layout.write(str(path))
    process = run_command(path)
    assert process.returncode == 1
    assert "no TopMetal2 in coil_lg_spiral" in process.stdout


def test_command_unreadable(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02junk" + bytes(range(256)) * 4)
    process = run_command(path)
    assert process.returncode == 2
    assert "cannot read" in process.stderr


def test_command_missing(tmp_path):
    good = draw_coil(tmp_path, SMALL)
    process = run_command(tmp_path / "absent.gds", good)
    assert process.returncode == 2
    assert "absent.gds: no such file" in process.stderr
    process = run_command(good, tmp_path / "absent_bare.gds")
    assert process.returncode == 2
    assert "absent_bare.gds: no such file" in process.stderr
