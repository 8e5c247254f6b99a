"""Coils as the kit's inductor2"""

import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mazecoil import inductor2
from mazecoil.coilfile import load
from mazecoil.spiral import Coil

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import coil  # noqa: E402
import coil_check  # noqa: E402
from layers import GDS, PIN, TEXT  # noqa: E402

FILES = [ROOT / "coils" / "shielded" / "coils.toml", ROOT / "coils" / "coils.toml"]
COMMAND = "python3 -m mazecoil inductor2 coils/inductor2 coils/shielded/coils.toml coils/coils.toml"
FREQUENCIES = (1e8, 2.44e9, 8e9)

# The slow corner's coil parameters, at which the shield's and the metal's
# temperature coefficients both act
CORNER = {"tm2_rsheet": 0.0145, "sub_rho": 0.375, "temperature": 85}


def signed_off():
    """The coils that signoff takes as inductor2, coil_lg in its shielded form."""
    geometries, _ = inductor2.gather([(str(path), load(str(path))) for path in FILES])
    return {geometry.name: geometry for geometry in geometries}


def own_file(geometry):
    folder = "shielded" if geometry.shield is not None else ""
    return ROOT / "coils" / folder / f"{geometry.name}.spice"


def impedances(tmp_path, includes, instance):
    """V(p1) with 1 A into P1, P2 and SUB grounded, at each of FREQUENCIES: ([complex], ngspice result)."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, so the check cannot run")
    lines = ["inductor2 testbench", *(f".include {path}" for path in includes),
             f".param tm2_rsheet={CORNER['tm2_rsheet']} sub_rho={CORNER['sub_rho']}",
             f".temp {CORNER['temperature']}", instance, "I1 0 p1 DC 0 AC 1", ".control", "set num_threads=1"]
    for index, frequency in enumerate(FREQUENCIES):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let zr{index} = real(v(p1))",
                  f"let zi{index} = imag(v(p1))", f"print zr{index} zi{index}"]
    deck = tmp_path / "deck.cir"
    deck.write_text("\n".join(lines + [".endc", ".end", ""]))
    result = subprocess.run([executable, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    scalars = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            scalars[words[0]] = float(words[2])
    found = [complex(scalars[f"zr{index}"], scalars[f"zi{index}"])
             for index in range(len(FREQUENCIES)) if f"zr{index}" in scalars]
    return found, result


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inductor2")
    path = folder / "inductor2.spice"
    coils = [Coil(geometry) for geometry in signed_off().values()]
    path.write_text(inductor2.model(coils, COMMAND))
    print(f"wrote a fresh inductor2 model for {', '.join(signed_off())}")
    return path


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_instance_gives_its_own_coil(name, model, tmp_path):
    geometry = signed_off()[name]
    picked, result = impedances(tmp_path, [model], inductor2.instance(geometry).replace("P1 P2 SUB", "p1 0 0"))
    assert result.returncode == 0, result.stdout + result.stderr
    own, result = impedances(tmp_path, [own_file(geometry)], f"X1 p1 0 0 {name}")
    assert result.returncode == 0, result.stdout + result.stderr
    for frequency, first, second in zip(FREQUENCIES, picked, own):
        print(f"{name} at {frequency / 1e9:g} GHz: inductor2 {first:.6g} ohm, own subcircuit {second:.6g} ohm")
        assert abs(first - second) <= 1e-9 * abs(second)
    assert len(picked) == len(own) == len(FREQUENCIES)


@pytest.mark.parametrize("change", [
    {"d": 118.0},
    {"turns": 1.5},
    {"width": 12.0},
    {"spacing": 2.0},
], ids=["d", "turns", "w", "s"])
def test_unknown_dimensions_fail(change, model, tmp_path):
    fields = {"d": "inner_diameter"}
    geometry = dataclasses.replace(signed_off()["coil_lg"], **{fields.get(key, key): value
                                                               for key, value in change.items()})
    line = inductor2.instance(geometry).replace("P1 P2 SUB", "p1 0 0")
    found, result = impedances(tmp_path, [model], line)
    print(f"{line}: ngspice exit {result.returncode}, {len(found)} of {len(FREQUENCIES)} points")
    assert result.returncode != 0 or "error" in (result.stdout + result.stderr).lower()
    assert not found


def test_same_dimensions_are_refused():
    geometry = signed_off()["coil_ls"]
    twin = dataclasses.replace(geometry, name="coil_twin", lead_length=geometry.lead_length + 10)
    with pytest.raises(inductor2.InductorError, match="coil_ls and coil_twin|coil_twin and coil_ls"):
        inductor2.model([Coil(geometry), Coil(twin)], COMMAND)
    print("two coils with one w, s, d and nr_r are refused")


def test_first_file_takes_the_coil():
    geometries = signed_off()
    print(f"coil_lg's shield: {geometries['coil_lg'].shield}")
    assert list(geometries) == ["coil_lg", "coil_ls", "coil_ld"]
    assert geometries["coil_lg"].shield is not None


def test_committed_files_are_current(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mazecoil", "inductor2", str(tmp_path),
                             *map(str, FILES)], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    for name in ("inductor2", "coil_lg", "coil_ls", "coil_ld"):
        fresh = (tmp_path / f"{name}.spice").read_text().splitlines()
        kept = (ROOT / "coils" / "inductor2" / f"{name}.spice").read_text().splitlines()
        print(f"{name}: committed file matches a fresh run: {fresh[1:] == kept[1:]}")
        assert kept[0] == f"* generated by {COMMAND}; do not edit"
        assert fresh[1:] == kept[1:]


def test_schematic_holds_one_inductor2():
    for name, geometry in signed_off().items():
        lines = [line for line in (ROOT / "coils" / "inductor2" / f"{name}.spice").read_text().splitlines()
                 if line and not line.startswith(("*", "."))]
        print(f"{name}: {lines}")
        assert lines == [f"XL1 P1 P2 SUB inductor2 w={geometry.width:g}u s={geometry.spacing:g}u "
                         f"d={geometry.inner_diameter:g}u nr_r={geometry.turns:g}"]


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_drawn_recognition(name):
    geometry = signed_off()[name]
    drawing, _ = coil.draw(geometry)
    layout, top = drawing.layout, drawing.top

    def region(layer):
        index = layout.find_layer(db.LayerInfo(*layer))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    def texts(layer):
        index = layout.find_layer(db.LayerInfo(*layer))
        return [] if index is None else list(db.Texts(top.begin_shapes_rec(index)).each())

    marker = region(GDS["IND"])
    pins = region((GDS["IND"][0], PIN))
    leads = region(GDS["TopMetal2"]).merged()
    labels = {text.string: text.position() for text in texts((GDS["IND"][0], TEXT))}
    names = [text for text in texts((63, 0)) if text.string == "inductor2"]
    print(f"{name}: IND {marker.bbox()}, {pins.count()} pins, labels {sorted(labels)}, "
          f"{len(names)} inductor2 texts")
    assert marker.count() == 1 and pins.count() == 2
    assert sorted(labels) == ["LA", "LB"]
    assert len(names) == 1 and marker.interacting(db.Region(db.Box(names[0].position(), names[0].position())
                                                            .enlarged(1))).count() == 1

    # Each pin lies on TopMetal2 inside IND and touches its edge
    edge = marker.edges()
    for pin in pins.each():
        assert (db.Region(pin) - leads).is_empty()
        assert (db.Region(pin) - marker).is_empty()
        assert not db.Region(pin).interacting(edge).is_empty()
    for label, port in (("LA", "P1"), ("LB", "P2")):
        bottom, top_y = (value * 1000 for value in coil.placement.leads(geometry)[port])
        assert bottom <= labels[label].y <= top_y


def test_extraction_adds_what_the_circuit_leaves_out(tmp_path):
    geometry = signed_off()["coil_ls"]
    drawing, _ = coil.draw(geometry)
    path = tmp_path / "coil_ls.gds"
    drawing.layout.write(str(path))
    text, drawn, own = coil_check.extraction(ROOT / "coils" / "coils.toml", "coil_ls", path, print)
    print(text)
    elements = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]
    assert " ".join(elements[0]) == inductor2.instance(geometry)
    capacitors = {words[1]: float(words[3]) for words in elements[1:] if words[0].startswith("C")}
    assert len(elements) == 3 and sorted(capacitors) == ["P1", "P2"]
    assert own == Coil(geometry).capacitance_to_sub()
    assert capacitors["P1"] == capacitors["P2"]
    assert sum(capacitors.values()) == pytest.approx(drawn - own, rel=1e-5, abs=0)
    assert drawn > own > 0
