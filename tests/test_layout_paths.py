"""Current path measure tests"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import paths  # noqa: E402

CASES = sorted((ROOT / "tests" / "cases").glob("paths_*.toml"))
LAYERS = {name: entry[0] for name, entry in {**paths.METALS, **paths.CUTS}.items()}


def draw(tmp_path, shapes, name="case", cell="top"):
    """Write shapes in um as (layer name, (x1, y1, x2, y2) or a list of points) into a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, shape in shapes:
        polygon = isinstance(shape, list)
        shape = db.DPolygon([db.DPoint(*point) for point in shape]) if polygon else db.DBox(*shape)
        top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def toml_value(value):
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    return json.dumps(value) if isinstance(value, str) else repr(value)


def write_paths(tmp_path, tables, name="paths"):
    """Write path tables, each a dict with optional "strap" and "vias" lists, as TOML."""
    lines = []
    for table in tables:
        lines.append("[[path]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items() if key not in ("strap", "vias")]
        for kind in ("strap", "vias"):
            for element in table.get(kind, []):
                lines.append(f"\n  [[path.{kind}]]")
                lines += [f"  {key} = {toml_value(value)}" for key, value in element.items()]
        lines.append("")
    path = tmp_path / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_currents(tmp_path, figures, name="currents"):
    """Write figures in mA the way ngspice prints scalars, among other log lines."""
    lines = ["Circuit: current test", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{figure} = {value:e}" for figure, value in figures.items()]
    path = tmp_path / f"{name}.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def strap(name, layer, box, along="x", **extra):
    return {"name": name, "layer": layer, "box": list(box), "along": along, **extra}


def vias(name, layer, box, **extra):
    return {"name": name, "layer": layer, "box": list(box), **extra}


def single(tmp_path, shapes, elements, current, kind="strap"):
    """Measure one path named bus carrying current mA through the given elements."""
    gds = draw(tmp_path, shapes)
    file = write_paths(tmp_path, [{"name": "bus", "current": "i_bus", kind: elements}])
    currents = write_currents(tmp_path, {"i_bus": current})
    return gds, file, currents


def run_command(gds, file, currents, *extra):
    process = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "paths.py"), str(gds), str(file), "--currents", str(currents),
         *extra],
        capture_output=True, text=True, timeout=120,
    )
    print(f"paths.py {Path(file).name} exit {process.returncode}")
    return process


# Current density at the limit
# (layer, width, length, current in mA, expected limit in mA)
LIMIT_CASES = [
    ("Metal1", 2.0, 10.0, 1.98, 2.0),
    ("Metal1", 2.0, 10.0, 2.02, 2.0),
    ("TopMetal1", 4.0, 20.0, 59.5, 60.0),
    ("TopMetal1", 4.0, 20.0, 60.5, 60.0),
    ("Metal1", 0.3, 5.0, 0.35, 0.36),
    ("Metal1", 0.3, 5.0, 0.37, 0.36),
]


@pytest.mark.parametrize("case", LIMIT_CASES, ids=[f"{case[0]}-{case[1]}um-{case[3]}mA" for case in LIMIT_CASES])
def test_strap_limit(tmp_path, case):
    layer, width, length, current, limit = case
    box = (0.0, 0.0, length, width)
    inputs = single(tmp_path, [(layer, box)], [strap("bus", layer, box)], current)
    element = paths.measure(*inputs)[0].elements[0]
    sheet = paths.METALS[layer][1]
    print(f"{layer} {width} um at {current} mA: {element.line()}")
    assert element.size == pytest.approx(width, abs=1e-9)
    assert element.limit == pytest.approx(limit, rel=1e-9)
    assert element.ratio == pytest.approx(current / limit, rel=1e-9)
    assert element.resistance == pytest.approx(sheet * length / width, rel=1e-9)

    process = run_command(*inputs)
    print(process.stdout)
    assert process.returncode == (0 if current < limit else 1)
    assert process.stdout.splitlines()[-1] == f"paths: {0 if current < limit else 1} over their limit"


# Series resistance of a strap that narrows
# Each geometry is drawn along x and mirrored about the diagonal for along y.
# (name, Metal2 boxes along x, strap box, expected narrowest width, expected squares)
SHAPE_CASES = [
    ("narrowing", [(0, 0, 10, 4), (10, 1.5, 40, 2.5)], (0, 0, 30, 4), 1.0, 10 / 4 + 20 / 1),
    ("two fingers", [(0, 0, 10, 4), (10, 0, 20, 1), (10, 3, 20, 4), (20, 0, 30, 4)], (0, 0, 30, 4),
     2.0, 10 / 4 + 10 / 2 + 10 / 4),
]


def mirrored(box):
    x1, y1, x2, y2 = box
    return (y1, x1, y2, x2)


@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("case", SHAPE_CASES, ids=[case[0] for case in SHAPE_CASES])
def test_strap_resistance(tmp_path, case, along):
    name, boxes, box, narrowest, squares = case
    if along == "y":
        boxes, box = [mirrored(item) for item in boxes], mirrored(box)
    shapes = [("Metal2", item) for item in boxes]
    inputs = single(tmp_path, shapes, [strap("bus", "Metal2", box, along)], 1.0)
    result = paths.measure(*inputs)[0]
    element = result.elements[0]
    expected = 0.088 * squares
    print(f"{name} along {along}: {element.line()}, expected {narrowest} um and {expected:.4f} ohm")
    assert element.size == pytest.approx(narrowest, abs=1e-9)
    assert element.resistance == pytest.approx(expected, rel=1e-9)
    assert result.resistance == pytest.approx(expected, rel=1e-9)
    assert element.ratio == pytest.approx(1.0 / (2.0 * narrowest), rel=1e-9)


def via_array(columns, rows, size=0.19, pitch=0.48):
    return [("Via1", (column * pitch, row * pitch, column * pitch + size, row * pitch + size))
            for column in range(columns) for row in range(rows)]


# Via array one cut short
@pytest.mark.parametrize("extra", [-0.5, 0.5])
def test_via_array(tmp_path, extra):
    count = 12
    current = (count + extra) * 0.4
    box = (-0.1, -0.1, 1.3, 1.8)

    # Draw a cut across the box edge and one outside it, which must not count
    shapes = via_array(3, 4) + [("Via1", (1.25, 0, 1.44, 0.19)), ("Via1", (3.0, 0, 3.19, 0.19))]
    inputs = single(tmp_path, shapes, [vias("stack", "Via1", box)], current, kind="vias")
    element = paths.measure(*inputs)[0].elements[0]
    print(f"{count} Via1 cuts at {current:.2f} mA: {element.line()}")
    assert element.size == count
    assert element.resistance == pytest.approx(9.0 / count, rel=1e-9)
    assert element.ratio == pytest.approx((count + extra) / count, rel=1e-9)

    process = run_command(*inputs)
    print(process.stdout)
    assert process.returncode == (0 if extra < 0 else 1)


# Worst pick in either order
@pytest.mark.parametrize("order", ["light first", "heavy first"])
def test_worst_pick(tmp_path, order):
    shapes = [("Metal2", (0, 0, 10, 1)), ("Metal2", (0, 5, 10, 6)), ("Metal2", (0, 10, 10, 12))]
    light = {"name": "light", "current": "i_light", "strap": [strap("light bus", "Metal2", (0, 0, 10, 1))]}
    heavy_straps = [strap("wide", "Metal2", (0, 10, 10, 12)), strap("narrow", "Metal2", (0, 5, 10, 6))]
    heavy = {"name": "heavy", "current": "i_heavy", "strap": heavy_straps}
    if order == "heavy first":
        tables = [heavy, light]
    else:
        tables = [light, dict(heavy, strap=heavy_straps[::-1])]
    gds = draw(tmp_path, shapes)
    file = write_paths(tmp_path, tables)
    currents = write_currents(tmp_path, {"i_light": 1.0, "i_heavy": 2.4})

    process = run_command(gds, file, currents)
    print(process.stdout)
    assert process.returncode == 1
    lines = process.stdout.splitlines()
    table = lines[lines.index("worst ratio of each path") + 1:-1]
    assert len(table) == 2
    assert table[0].split()[:4] == ["heavy", "1.200", "strap", "narrow"]
    assert table[1].split()[:2] == ["light", "0.500"]
    assert lines[-1] == "paths: 1 over their limit"


# Straps and cuts in placed subcells
def test_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    child = layout.create_cell("segment")
    child.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.DBox(0, 0, 10, 1))
    child.shapes(layout.layer(*LAYERS["Via1"])).insert(db.DBox(0.1, 0.1, 0.29, 0.29))
    for offset in (0, 10):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(offset, 0))))
    gds = tmp_path / "hierarchy.gds"
    layout.write(str(gds))
    table = {"name": "bus", "current": "i_bus", "strap": [strap("bus", "Metal2", (0, 0, 20, 1))],
             "vias": [vias("stack", "Via1", (0, 0, 20, 1))]}
    process = run_command(gds, write_paths(tmp_path, [table]), write_currents(tmp_path, {"i_bus": 0.6}),
                          "--cell", "lna_core")
    print(process.stdout)
    assert process.returncode == 0
    assert f"  series resistance {0.088 * 20 + 9.0 / 2:.4f} ohm" in process.stdout
    assert "    2 cuts" in process.stdout


# Path and element shares
def test_shares(tmp_path):
    shapes = [("Metal2", (0, 0, 10, 1.6))] + via_array(2, 2)
    table = {
        "name": "half", "current": "i_bus", "share": 0.4,
        "strap": [strap("bus", "Metal2", (0, 0, 10, 1.6), share=0.5)],
        "vias": [vias("stack", "Via1", (-0.1, -0.1, 0.8, 0.8), share=0.25)],
    }
    gds = draw(tmp_path, shapes)
    result = paths.measure(gds, write_paths(tmp_path, [table]), write_currents(tmp_path, {"i_bus": 10.0}))[0]
    bus, stack = result.elements
    print(f"shares 0.4 of 10 mA: {bus.line()}")
    print(f"shares 0.4 of 10 mA: {stack.line()}")
    assert result.current == pytest.approx(4.0, rel=1e-9)
    assert bus.current == pytest.approx(2.0, rel=1e-9)
    assert bus.ratio == pytest.approx(2.0 / (2.0 * 1.6), rel=1e-9)
    assert stack.size == 4
    assert stack.current == pytest.approx(1.0, rel=1e-9)
    assert stack.ratio == pytest.approx(1.0 / (4 * 0.4), rel=1e-9)
    # The path's resistance is its IR drop over its current, each element weighted by its share
    assert result.resistance == pytest.approx(0.5 * 0.088 * 10 / 1.6 + 0.25 * 9.0 / 4, rel=1e-9)


# Currents from a real ngspice log
def test_ngspice_log(tmp_path):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, so the check cannot run")
    deck = tmp_path / "deck.cir"
    deck.write_text(
        "current test\nv1 a 0 dc 1.2\nr1 a 0 240\n.control\nop\n"
        "let i_print_ma = -i(v1) * 1000\nprint i_print_ma\n"
        "tran 1n 10n\nlet i_ma = i(v1) * 1000\nmeas tran i_meas_ma avg i_ma from=1n to=9n\n.endc\n.end\n"
    )
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.run([executable, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                             env=environment, timeout=120)
    log = tmp_path / "ngspice.log"
    log.write_text(process.stdout + process.stderr)
    print(log.read_text())
    assert process.returncode == 0

    # Read a printed scalar and a negative measure with trailing words
    tables = [{"name": name, "current": figure, "strap": [strap("bus", "Metal2", (0, 0, 10, 4))]}
              for name, figure in (("printed", "I_PRINT_MA"), ("measured", "i_meas_ma"))]
    gds = draw(tmp_path, [("Metal2", (0, 0, 10, 4))])
    file = write_paths(tmp_path, tables)
    results = paths.measure(gds, file, log)
    for result in results:
        print(f"{result.name}: {result.figure} = {result.value} mA, carried {result.current} mA")
        assert result.current == pytest.approx(5.0, rel=1e-6)
    assert results[1].value < 0

    process = run_command(gds, file, log, "--corner", "tt", "--run", "ngspice -b deck.cir")
    print(process.stdout)
    assert process.returncode == 0
    assert "  worst ratio 0.625 at strap bus (Metal2)" in process.stdout
    assert f"paths: currents at tt from `ngspice -b deck.cir`, {log}" in process.stdout


# Printed report
def test_command_report(tmp_path):
    shapes = [("Metal1", (0, 0, 10, 2)), ("Metal2", (0, 0, 10, 1)), ("TopMetal1", (0, 0, 20, 4))]
    shapes += via_array(2, 2)
    table = {
        "name": "m1", "current": "i_m1_ma",
        "strap": [strap("drain", "Metal1", (0, 0, 10, 2)), strap("riser", "Metal2", (0, 0, 10, 1), along="x"),
                  strap("bus", "TopMetal1", (0, 0, 20, 4))],
        "vias": [vias("drain to Metal2", "Via1", (-0.1, -0.1, 0.8, 0.8))],
    }
    inputs = (draw(tmp_path, shapes), write_paths(tmp_path, [table]), write_currents(tmp_path, {"i_m1_ma": 1.2}))
    process = run_command(*inputs, "--corner", "ff_cold")
    print(process.stdout)
    assert process.returncode == 0
    lines = process.stdout.splitlines()
    assert lines[0].startswith("paths: reading path file")
    assert f"paths: currents at ff_cold, {inputs[2]}" in lines
    assert "path m1: 1.200 mA (i_m1_ma = 1.2 mA, share 1)" in lines
    assert "  narrowest: Metal1 2.000 um, Metal2 1.000 um, TopMetal1 4.000 um" in lines
    resistance = 0.110 * 10 / 2 + 0.088 * 10 + 0.018 * 20 / 4 + 9.0 / 4
    assert any(line.startswith(f"  series resistance {resistance:.4f} ohm") for line in lines)
    assert "  worst ratio 0.750 at vias drain to Metal2 (Via1)" in lines
    assert lines[-1] == "paths: 0 over their limit"


# Refused path files
def expected_message(case):
    found = re.search(r"^# expect: (.+)$", case.read_text(), re.M)
    assert found, f"{case.name} has no expect line"
    return found.group(1)


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_refused_path_file(tmp_path, case):
    gds = draw(tmp_path, [("Metal2", (0, 0, 10, 1))])
    process = run_command(gds, case, write_currents(tmp_path, {"i_bus": 1.0}))
    print(process.stderr)
    assert process.returncode == 2
    assert expected_message(case) in process.stderr
    assert process.stdout.count("\npath ") == 0


# Refused layouts and currents
# (name, shapes, path elements of path bus, currents, words of the error)
BUS = [("Metal2", (0, 0, 10, 1))]
ERROR_CASES = [
    ("missing layer", BUS, {"strap": [strap("riser", "Metal3", (0, 0, 10, 1))]}, {"i_bus": 1.0},
     ["path bus, strap riser", "Metal3 (30, 0) is absent from cell top"]),
    ("box with no metal", BUS, {"strap": [strap("bus", "Metal2", (20, 0, 30, 1))]}, {"i_bus": 1.0},
     ["path bus, strap bus", "open, no Metal2 from x = 20.000 to 30.000 um"]),
    ("gap in the strap", [("Metal2", (0, 0, 4, 1)), ("Metal2", (6, 0, 10, 1))],
     {"strap": [strap("bus", "Metal2", (0, 0, 10, 1))]}, {"i_bus": 1.0},
     ["path bus, strap bus", "open, no Metal2 from x = 4.000 to 6.000 um"]),
    ("gap along y", [("Metal2", (0, 0, 1, 4)), ("Metal2", (0, 6, 1, 10))],
     {"strap": [strap("bus", "Metal2", (0, 0, 1, 10), along="y")]}, {"i_bus": 1.0},
     ["path bus, strap bus", "open, no Metal2 from y = 4.000 to 6.000 um"]),
    ("strap not Manhattan", [("Metal2", [(0, 0), (10, 0), (11, 1), (0, 1)])],
     {"strap": [strap("bus", "Metal2", (0, 0, 12, 1))]}, {"i_bus": 1.0},
     ["path bus, strap bus", "Metal2 in the box is not Manhattan"]),
    ("box under a database unit", BUS, {"strap": [strap("bus", "Metal2", (0, 0, 10, 0.0004))]}, {"i_bus": 1.0},
     ["path bus, strap bus", "box is narrower than one database unit"]),
    ("via box with no cut", BUS + via_array(1, 1),
     {"strap": [strap("bus", "Metal2", (0, 0, 10, 1))], "vias": [vias("stack", "Via1", (5, 0, 6, 1))]},
     {"i_bus": 1.0}, ["path bus, vias stack", "no Via1 cut wholly inside the box"]),
    ("missing current", BUS, {"strap": [strap("bus", "Metal2", (0, 0, 10, 1))]}, {"i_other": 1.0},
     ["path bus", "current i_bus is not in currents file"]),
]


@pytest.mark.parametrize("case", ERROR_CASES, ids=[case[0] for case in ERROR_CASES])
def test_refused_input(tmp_path, case):
    name, shapes, elements, figures, words = case
    gds = draw(tmp_path, shapes)
    file = write_paths(tmp_path, [{"name": "bus", "current": "i_bus", **elements}])
    process = run_command(gds, file, write_currents(tmp_path, figures))
    print(f"{name}: {process.stderr}")
    assert process.returncode == 2
    for word in words:
        assert word in process.stderr


def test_unreadable_inputs(tmp_path):
    gds, file, currents = single(tmp_path, BUS, [strap("bus", "Metal2", (0, 0, 10, 1))], 1.0)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no GDS stream\n" * 20)
    unparsed = tmp_path / "unparsed.log"
    unparsed.write_text("i_bus = ***\n")

    # (inputs, words of the error)
    checks = [
        ((garbled, file, currents), f"cannot read {garbled}"),
        ((tmp_path / "absent.gds", file, currents), "cannot read"),
        ((gds, tmp_path / "absent.toml", currents), "cannot read path file"),
        ((gds, file, tmp_path / "absent.log"), "cannot read currents file"),
        ((gds, file, unparsed), "i_bus is not a number in line 'i_bus = ***'"),
    ]
    for inputs, words in checks:
        process = run_command(*inputs)
        print(process.stderr)
        assert process.returncode == 2
        assert words in process.stderr

    # Refuse a cell that is not in the GDS
    process = run_command(gds, file, currents, "--cell", "lna_missing")
    print(process.stderr)
    assert process.returncode == 2
    assert "no cell lna_missing" in process.stderr


# Resistors that carry a path in the netlist
def carried(tmp_path, lines, current=1.0):
    """Inputs for path bus, 0.88 ohm of Metal2 carried by rbus, and a netlist of the given lines."""
    gds = draw(tmp_path, BUS)
    file = write_paths(tmp_path, [{"name": "bus", "current": "i_bus", "carried": "rbus",
                                   "strap": [strap("bus", "Metal2", (0, 0, 10, 1))]}])
    currents = write_currents(tmp_path, {"i_bus": current})
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n".join(["* bus metal", ".subckt pads a b", *lines, ".ends pads"]) + "\n")
    return gds, file, currents, "--netlist", netlist


def carried_line(stdout):
    lines = stdout.splitlines()
    return lines[lines.index("carried resistance of each path, allowed offset 10%") + 1]


# (typed value, offset in percent, exit code)
CARRIED_CASES = [
    ("0.88", 0.0, 0), ("880m", 0.0, 0), ("0.95", 8.0, 0), ("0.80", -9.1, 0),
    ("1.0", 13.6, 1), ("0.7", -20.5, 1), ("880", 99900.0, 1),
]


@pytest.mark.parametrize("value, offset, code", CARRIED_CASES, ids=[case[0] for case in CARRIED_CASES])
def test_carried_value(tmp_path, value, offset, code):
    process = run_command(*carried(tmp_path, [f"Rbus a b {value}"]))
    print(process.stdout + process.stderr)
    assert process.returncode == code
    words = carried_line(process.stdout).split()
    print(f"rbus = {value}: {' '.join(words)}")
    assert words[:3] == ["bus", "rbus", "typed"]
    assert words[6:8] == ["0.8800", "ohm"]
    assert float(words[8].rstrip("%")) == pytest.approx(offset, abs=0.05)
    assert words[9] == ("OFF" if code else "ok")
    lines = process.stdout.splitlines()
    assert lines[-2] == f"paths: {code} of 1 carried resistors off by more than 10%" + (", rbus (bus)" if code else "")
    assert lines[-1] == "paths: 0 over their limit"


# Netlist lines that hold the value in other forms
NETLIST_FORMS = {
    "continued": ["rbus a b", "+ 0.88"],
    "inline comment": ["rbus a b 0.88 ; metal inside the core", "rother a b 1k $ other metal"],
    "exponent": ["RBUS a b 8.8e-1"],
    "commented twin": ["* rbus a b 2.0", "rbus a b 0.9"],
}


@pytest.mark.parametrize("form", NETLIST_FORMS)
def test_carried_netlist_forms(tmp_path, form):
    process = run_command(*carried(tmp_path, NETLIST_FORMS[form]))
    print(process.stdout + process.stderr)
    assert process.returncode == 0
    print(f"{form}: {carried_line(process.stdout)}")
    assert carried_line(process.stdout).split()[9] == "ok"


# Exit 1 names its reason, a current over its limit or a carried value off
# (current in mA, typed value, summary lines)
REASON_CASES = [
    ("over limit", 2.4, "0.88", ["paths: 0 of 1 carried resistors off by more than 10%", "paths: 1 over their limit"]),
    ("value off", 1.0, "1.2", ["paths: 1 of 1 carried resistors off by more than 10%, rbus (bus)",
                               "paths: 0 over their limit"]),
    ("both", 2.4, "1.2", ["paths: 1 of 1 carried resistors off by more than 10%, rbus (bus)",
                          "paths: 1 over their limit"]),
]


@pytest.mark.parametrize("case", REASON_CASES, ids=[case[0] for case in REASON_CASES])
def test_carried_exit_reason(tmp_path, case):
    name, current, value, summary = case
    process = run_command(*carried(tmp_path, [f"rbus a b {value}"], current))
    print(process.stdout + process.stderr)
    assert process.returncode == 1
    assert process.stdout.splitlines()[-2:] == summary


# Refused netlists
# (name, netlist lines or None for no file, words of the error)
NETLIST_CASES = [
    ("resistor missing", ["rother a b 0.88"], "path bus: carried resistor rbus is not in netlist"),
    ("resistor commented out", ["* rbus a b 0.88"], "path bus: carried resistor rbus is not in netlist"),
    ("given twice", ["rbus a b 0.88", "RBUS c d 0.88"], "rbus is given twice"),
    ("decimal comma", ["rbus a b 0,88"], "rbus value '0,88' is not a number with an optional SPICE scale"),
    ("unit after the value", ["rbus a b 0.88ohm"], "rbus value '0.88ohm' is not a number"),
    ("parameter", ["rbus a b r={rmetal}"], "rbus value 'r={rmetal}' is not a number"),
    ("multiplier", ["rbus a b 1.76 m=2"], "rbus is not `name node node value`"),
    ("no value", ["rbus a b"], "rbus is not `name node node value` in line 'rbus a b'"),
    ("overflow", ["rbus a b 1e308meg"], "rbus is not a finite value"),
    ("no file", None, "cannot read netlist"),
]


@pytest.mark.parametrize("case", NETLIST_CASES, ids=[case[0] for case in NETLIST_CASES])
def test_refused_netlist(tmp_path, case):
    name, lines, words = case
    inputs = carried(tmp_path, lines or [])
    if lines is None:
        inputs[-1].unlink()
    process = run_command(*inputs)
    print(f"{name}: {process.stderr}")
    assert process.returncode == 2
    assert words in process.stderr
    assert process.stdout.count("\npath ") == 0
