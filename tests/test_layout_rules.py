"""Layout rule measure tests"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402
from layers import GDS  # noqa: E402

ACTIV, PSD, NWELL, IND = (GDS[name] for name in ("Activ", "pSD", "NWell", "IND"))
METAL = {f"M{number}": GDS[f"Metal{number}"] for number in range(1, 6)} | {"TM2": GDS["TopMetal2"]}

# A clean N+ area beside its tie, far from every other test shape
TIE_PAIR = [
    (ACTIV, (-500, -500, -498, -498)),
    (ACTIV, (-497, -500, -496, -498)),
    (PSD, (-497.1, -500.1, -495.9, -497.9)),
]

# (rule, metal, wide line, narrow line, threshold width, threshold run, bound)
SPACING_CASES = [
    ("M1.e", "M1", 0.5, 0.2, 0.3, 1.0, 0.22),
    ("M1.f", "M1", 10.5, 0.2, 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"M{n}", 0.5, 0.21, 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"M{n}", 10.5, 0.21, 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TM2", 6.0, 2.0, 5.0, 50.0, 5.0),
]


def draw(tmp_path, shapes, name="case", cell="top"):
    """Write boxes given in um as (layer, (x1, y1, x2, y2)) into a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def finding(path, rule, cell=None):
    return next(item for item in rules.measure(path, cell) if item.rule == rule)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def pair(metal, left, right, space, run, y=0.0):
    """Two lines of the given widths side by side, as long as the run."""
    layer = METAL[metal]
    return [(layer, (0, y, left, y + run)), (layer, (left + space, y, left + space + right, y + run))]


# LU.b at the bound
@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_latchup_straight(tmp_path, distance):
    gap = distance - 10
    path = draw(tmp_path, [(ACTIV, (0, 0, 10, 2))] + tie(-gap - 1, -5, -gap, 7))
    result = finding(path, "LU.b")
    print(f"LU.b straight at {distance} um: {result.line()}")
    assert result.passed == (distance < 20)
    assert result.worst == pytest.approx(distance, abs=0.003)
    assert result.place[0] == pytest.approx(10, abs=0.003)


@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_latchup_diagonal(tmp_path, distance):
    corner = (distance * 0.6, distance * 0.8)
    path = draw(tmp_path, [(ACTIV, (1, 1, *corner))] + tie(-1, -1, 0, 0))
    result = finding(path, "LU.b")
    print(f"LU.b diagonal at {distance} um: {result.line()}")
    assert result.passed == (distance < 20)
    assert result.worst == pytest.approx(distance, abs=0.003)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_latchup_worst_pick(tmp_path, order):
    near = (ACTIV, (11, 0, 22, 2))
    far = (ACTIV, (-23, 10, -13, 12))
    areas = [near, far] if order == "near first" else [far, near]
    path = draw(tmp_path, areas + tie(-1, -1, 1, 1))
    result = finding(path, "LU.b")
    print(f"LU.b two areas, {order}: {result.line()}")
    assert not result.passed
    assert result.worst == pytest.approx(math.hypot(22, 11), abs=0.003)
    assert result.place[0] < 0


def test_latchup_well_tie_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 2, 2)), (NWELL, (4, -2, 10, 4))] + tie(6, 0, 8, 2)
    result = finding(draw(tmp_path, shapes), "LU.b")
    print(f"LU.b P+ inside NWell only: {result.line()}")
    assert not result.passed
    assert result.note == "no substrate tie"


def test_latchup_ignores_well_area(tmp_path):
    shapes = [(ACTIV, (40, 0, 42, 2)), (NWELL, (38, -2, 44, 4))] + TIE_PAIR
    result = finding(draw(tmp_path, shapes), "LU.b")
    print(f"LU.b N+ inside NWell 540 um from a tie: {result.line()}")
    assert result.passed
    assert result.worst == pytest.approx(3, abs=0.003)


def test_latchup_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("device")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 2))
    for layer, box in tie(-1, 0, 0, 2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(20, 0))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    result = finding(path, "LU.b")
    print(f"LU.b N+ in a placed subcell: {result.line()}")
    assert not result.passed
    assert result.worst == pytest.approx(22, abs=0.003)


def test_latchup_missing_psd(tmp_path):
    result = finding(draw(tmp_path, [(ACTIV, (0, 0, 2, 2))]), "LU.b")
    print(f"LU.b without pSD: {result.line()}")
    assert not result.passed
    assert "pSD" in result.note


def test_latchup_missing_activ(tmp_path):
    result = finding(draw(tmp_path, pair("M2", 0.5, 0.21, 1.0, 2)), "LU.b")
    print(f"LU.b without Activ: {result.line()}")
    assert not result.passed
    assert "Activ" in result.note


# Wide-line spacing at the bound, wide line on either side
@pytest.mark.parametrize("side", ["wide left", "wide right"])
@pytest.mark.parametrize("offset", [0.01, -0.01])
@pytest.mark.parametrize("case", SPACING_CASES, ids=[case[0] for case in SPACING_CASES])
def test_spacing_bound(tmp_path, case, offset, side):
    rule, metal, wide, narrow, _, run, bound = case
    space = round(bound + offset, 3)
    left, right = (wide, narrow) if side == "wide left" else (narrow, wide)
    result = finding(draw(tmp_path, pair(metal, left, right, space, run + 1)), rule)
    print(f"{rule} space {space} um, {side}: {result.line()}")
    assert result.passed == (offset > 0)
    assert result.worst == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("case", SPACING_CASES, ids=[case[0] for case in SPACING_CASES])
def test_spacing_narrow_pair(tmp_path, case):
    rule, metal, _, _, width, run, bound = case
    space = round(bound - 0.02, 3)
    result = finding(draw(tmp_path, pair(metal, width, width, space, run + 1)), rule)
    print(f"{rule} two lines {width} um wide, space {space} um: {result.line()}")
    assert result.passed


@pytest.mark.parametrize("extra", [0.0, 0.01])
@pytest.mark.parametrize("case", SPACING_CASES, ids=[case[0] for case in SPACING_CASES])
def test_spacing_run(tmp_path, case, extra):
    rule, metal, wide, narrow, _, run, bound = case
    space = round(bound - 0.02, 3)
    overlap = run + extra
    layer = METAL[metal]
    shapes = [
        (layer, (0, 0, wide, run + 5)),
        (layer, (wide + space, run + 5 - overlap, wide + space + narrow, 2 * run + 10)),
    ]
    result = finding(draw(tmp_path, shapes), rule)
    print(f"{rule} run {overlap:g} um at space {space} um: {result.line()}")
    assert result.passed == (extra == 0)


def test_spacing_inductor_exempt(tmp_path):
    shapes = pair("TM2", 6, 2, 4, 60) + [(IND, (-10, -10, 20, 70))]
    result = finding(draw(tmp_path, shapes), "TM2.bR")
    print(f"TM2.bR inside IND at 4 um: {result.line()}")
    assert result.passed


@pytest.mark.parametrize("order", ["smaller first", "smaller last"])
def test_spacing_worst_pick(tmp_path, order):
    smaller = pair("M3", 0.5, 0.21, 0.20, 3, y=10)
    larger = pair("M3", 0.5, 0.21, 0.22, 3, y=0)
    shapes = smaller + larger if order == "smaller first" else larger + smaller
    result = finding(draw(tmp_path, shapes), "M3.e")
    print(f"M3.e spaces 0.20 and 0.22 um, {order}: {result.line()}")
    assert not result.passed
    assert result.worst == pytest.approx(0.20, abs=0.0005)
    assert result.place[1] == pytest.approx(11.5, abs=0.01)


def test_spacing_missing_layers(tmp_path):
    findings = rules.measure(draw(tmp_path, TIE_PAIR))
    for item in findings:
        print(f"only a tie pair: {item.line()}")
    spacing = [item for item in findings if item.rule != "LU.b"]
    assert all(not item.passed and item.note == "layer absent" for item in spacing)


# Unreadable input
def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02junk" + bytes(range(256)) * 4)
    print("garbled GDS")
    with pytest.raises(rules.RulesError):
        rules.measure(path)


def test_missing_cell(tmp_path):
    path = draw(tmp_path, TIE_PAIR)
    print("missing cell")
    with pytest.raises(rules.RulesError, match="no cell"):
        rules.measure(path, "lna_missing")


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    print("two top cells without a cell name")
    with pytest.raises(rules.RulesError, match="--cell"):
        rules.measure(path)


# Command line
def run_command(*arguments):
    process = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
        capture_output=True, text=True, timeout=120,
    )
    print(f"rules.py {' '.join(map(str, arguments[1:]))} exit {process.returncode}")
    return process


def lone_lines():
    """One narrow line on each metal, far from the other test shapes."""
    return [(layer, (300 + 10 * number, 300, 300.5 + 10 * number, 301)) for number, layer in enumerate(METAL.values())]


def test_command_clean(tmp_path):
    shapes = TIE_PAIR + pair("M2", 0.5, 0.21, 0.3, 3) + lone_lines()
    process = run_command(draw(tmp_path, shapes, cell="lna_core"), "--cell", "lna_core")
    print(process.stdout)
    assert process.returncode == 0
    lines = [line for line in process.stdout.splitlines() if not line.startswith("rules:")]
    assert len(lines) == 1 + len(rules.SPACING)
    assert any(line.startswith("M2.e") and "worst 0.300 um" in line for line in lines)


def test_command_broken(tmp_path):
    shapes = TIE_PAIR + pair("M1", 0.5, 0.2, 0.2, 3) + lone_lines()
    process = run_command(draw(tmp_path, shapes))
    print(process.stdout)
    assert process.returncode == 1
    assert any(line.startswith("M1.e") and line.endswith("FAIL") for line in process.stdout.splitlines())


def test_command_missing_layer(tmp_path):
    process = run_command(draw(tmp_path, [(ACTIV, (0, 0, 2, 2))]))
    print(process.stdout)
    assert process.returncode == 1


def test_command_unreadable(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no GDS stream\n" * 20)
    process = run_command(path)
    print(process.stderr)
    assert process.returncode == 2
    process = run_command(draw(tmp_path, TIE_PAIR), "--cell", "lna_missing")
    print(process.stderr)
    assert process.returncode == 2
    process = run_command(tmp_path / "absent.gds")
    print(process.stderr)
    assert process.returncode == 2
