"""Coil calculator tests"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mazecoil import process
from mazecoil.coilfile import GeometryError, load
from mazecoil.spiral import FIELDS, Coil, Geometry, outline, skin_depth, wire_length

ROOT = Path(__file__).resolve().parents[1]
COILS = ROOT / "coils" / "coils.toml"
CASES = sorted((ROOT / "tests" / "cases").glob("coil_*.toml"))
TYPICAL_RSHEET = 0.011
TYPICAL_RHO = 0.5
MU0 = 4e-7 * math.pi


def project_coils():
    return {geometry.name: Coil(geometry) for geometry in load(str(COILS))}


def emitted_elements(name):
    """Element values of an emitted subcircuit at the typical corner."""
    text = (ROOT / "coils" / f"{name}.spice").read_text()
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0][0] not in "RLC" or len(parts) < 4:
            continue
        field = parts[3]
        found = re.fullmatch(r"r=\{(tm2_rsheet|sub_rho)\*([0-9.eE+-]+)\}", field)
        if found:
            scale = TYPICAL_RSHEET if found.group(1) == "tm2_rsheet" else TYPICAL_RHO
            values[parts[0]] = scale * float(found.group(2))
        else:
            values[parts[0]] = float(field)
    return values


def run_ngspice(deck, folder):
    """Run a deck in batch mode and return its printed scalars by name."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, so the check cannot run")
    path = folder / "deck.cir"
    path.write_text(deck)
    result = subprocess.run([executable, "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    scalars = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M):
        scalars[name] = float(value)
    return scalars


def coil_deck(name, analysis, temperature=27, spice=None):
    # Drive P1 with 1 A, so V(p1) is the input impedance with P2 and SUB grounded
    spice = spice or ROOT / "coils" / f"{name}.spice"
    return "\n".join([
        f"{name} testbench",
        f".include {spice}",
        f".param tm2_rsheet={TYPICAL_RSHEET} sub_rho={TYPICAL_RHO}",
        f".temp {temperature}",
        f"X1 p1 0 0 {name}",
        "I1 0 p1 DC 1 AC 1",
        ".control",
        "set num_threads=1",
        analysis,
        ".endc",
        ".end",
        "",
    ])


def test_skin_depth():
    depth = skin_depth(10e9, 5.0)
    print(f"silicon skin depth at 10 GHz, 5 S/m: {depth * 1e3:.4f} mm, expected 2.25 mm")
    assert depth == pytest.approx(2.25e-3, rel=5e-3)


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_series_branch_dc_and_rise(name):
    coil = project_coils()[name]
    geometry = coil.geometry
    expected = TYPICAL_RSHEET * wire_length(geometry) / (geometry.width * 1e-6)
    dc = coil.series_impedance(0.0).real
    print(f"{name}: series branch at DC {dc:.4f} ohm, sheet x length / width {expected:.4f} ohm")
    assert dc == pytest.approx(expected, rel=0.01)

    # Check the rise toward Rs0 + Rs1
    frequency = np.geomspace(1e6, 1e12, 600)
    resistance = coil.series_impedance(frequency).real
    values = coil.elements()
    limit = values["rs0"] + values["rs1"]
    print(f"{name}: R from {resistance[0]:.4f} to {resistance[-1]:.4f} ohm, Rs0 + Rs1 = {limit:.4f} ohm")
    assert np.all(np.diff(resistance) > 0)
    assert resistance[-1] < limit
    assert resistance[-1] == pytest.approx(limit, rel=1e-3)


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_q_matches_ngspice(name, tmp_path):
    coil = project_coils()[name]
    lines = []
    for index, frequency in enumerate((1e9, 2.44e9, 5e9)):
        lines += [
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let zr{index} = real(v(p1))",
            f"let zi{index} = imag(v(p1))",
            f"print zr{index} zi{index}",
        ]
    scalars = run_ngspice(coil_deck(name, "\n".join(lines)), tmp_path)
    for index, frequency in enumerate((1e9, 2.44e9, 5e9)):
        y11 = 1 / complex(scalars[f"zr{index}"], scalars[f"zi{index}"])
        simulated = -y11.imag / y11.real
        closed = float(coil.quality_factor(frequency))
        print(f"{name}: Q at {frequency / 1e9:g} GHz, closed form {closed:.4f}, ngspice {simulated:.4f}")
        assert closed == pytest.approx(simulated, rel=0.02)


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_peak_q_frequency_falls_with_area(name):
    geometry = project_coils()[name].geometry
    winding = geometry.outer_diameter - geometry.inner_diameter
    area = geometry.outer_diameter**2 - geometry.inner_diameter**2

    # Grow D_in until D_out^2 - D_in^2 doubles, turns unchanged
    inner = (2 * area / winding - winding) / 2
    larger = Geometry(**{**geometry.__dict__, "inner_diameter": inner})
    _, base = Coil(geometry).peak_q()
    _, grown = Coil(larger).peak_q()
    ratio = (larger.outer_diameter**2 - larger.inner_diameter**2) / area
    print(f"{name}: area x{ratio:.3f}, peak-Q frequency {base / 1e9:.3f} GHz -> {grown / 1e9:.3f} GHz")
    assert ratio == pytest.approx(2.0, rel=1e-9)
    assert grown < base


def test_substrate_depth_is_capped():
    geometry = project_coils()["coil_lg"].geometry
    far = Geometry(**{**geometry.__dict__, "ground_distance": 2000.0, "lead_length": 2000.0})
    near = Coil(geometry)
    capped = Coil(far)
    print(f"substrate depth {near.depth * 1e6:.1f} um at D_ground {geometry.ground_distance:g} um, "
          f"{capped.depth * 1e6:.1f} um at 2000 um, cap {process.SUBSTRATE_THICKNESS * 1e6:g} um")
    assert not near.depth_capped
    assert near.depth * 1e6 == pytest.approx(geometry.ground_distance
                                             + (geometry.outer_diameter - geometry.inner_diameter) / 2)
    assert capped.depth_capped
    assert capped.depth == process.SUBSTRATE_THICKNESS


def expected_refusal(case):
    text = case.read_text()
    found = re.search(r"^# expect: (\S+) (\S+)\s*$", text, re.M)
    assert found, f"{case.name} has no expect line"
    reason = re.search(r"^# says: (.+?)\s*$", text, re.M)
    return found.group(1), found.group(2), reason.group(1) if reason else None


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_refused_geometry(case, tmp_path):
    coil, field, reason = expected_refusal(case)
    geometry = tmp_path / "coils.toml"
    shutil.copy(case, geometry)

    # Leave an older output in place, which must survive
    existing = tmp_path / "coil_lg.spice"
    existing.write_text("* older coil_lg\n")

    result = subprocess.run([sys.executable, "-m", "mazecoil", "coils", str(geometry)],
                            capture_output=True, text=True, cwd=ROOT)
    message = result.stderr.strip()
    print(f"{case.name}: exit {result.returncode}, expected coil {coil} and field {field}")
    print(f"  {message.splitlines()[0][:200] if message else '(no message)'}")
    assert result.returncode != 0
    assert "Traceback" not in message
    named = [line for line in message.splitlines() if f"{coil}: {field}:" in line]
    assert named
    if reason:
        assert any(reason in line for line in named)
    assert existing.read_text() == "* older coil_lg\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["coil_lg.spice", "coils.toml"]


EXTREMES = {"largest_float": "1e308", "lowest_float": "-1e308", "digits_300": "9" * 300, "digits_400": "1" + "0" * 399}


@pytest.mark.parametrize("field", FIELDS)
@pytest.mark.parametrize("label", list(EXTREMES))
def test_extreme_value_is_refused(field, label, tmp_path):
    # Put the value into coil_ld, the last table, and keep the others as committed
    text = COILS.read_text()
    head, tail = text.split("[coil_ld]")
    tail, count = re.subn(rf"^{field} = .*$", f"{field} = {EXTREMES[label]}", tail, flags=re.M)
    assert count == 1
    geometry = tmp_path / "coils.toml"
    geometry.write_text(head + "[coil_ld]" + tail)

    with pytest.raises(GeometryError) as refusal:
        load(str(geometry))
    messages = refusal.value.messages
    print(f"coil_ld {field} = {label}: {messages[0].split(': ', 1)[1][:160]}")
    assert any(f"coil_ld: {field}:" in message for message in messages)
    assert all("coil_ld:" in message for message in messages)


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_series_branch_equals_thesis_network(name):
    coil = project_coils()[name]
    geometry = coil.geometry
    elements = emitted_elements(name)
    rdc = elements["RS0"]
    k = 1 + geometry.inner_diameter / geometry.outer_diameter

    # Thesis network A || (B + jwC), scaled so that its DC value is R_dc
    a = 1.33 * k * rdc
    b = 3.55 * k * rdc
    scale = rdc / (a * b / (a + b))
    for frequency in (0.1e9, 2.44e9, 10e9):
        jw = 2j * math.pi * frequency
        thesis = jw * elements["LS0"] + scale * a * (b + jw * 1.19 * elements["LS0"]) / (a + b + jw * 1.19 * elements["LS0"])
        emitted = (elements["RS0"] + jw * elements["LS0"]
                   + elements["RS1"] * jw * elements["LS1"] / (elements["RS1"] + jw * elements["LS1"]))
        error = abs(emitted - thesis) / abs(thesis)
        print(f"{name}: at {frequency / 1e9:g} GHz emitted {emitted:.5f}, thesis {thesis:.5f}, error {error:.2e}")
        assert error < 1e-3
        assert emitted.real == pytest.approx(thesis.real, rel=1e-3)


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_dc_resistance_follows_temperature(name, tmp_path):
    coil = project_coils()[name]
    resistance = {}
    for temperature in (27, 85):
        folder = tmp_path / f"t{temperature}"
        folder.mkdir()
        scalars = run_ngspice(coil_deck(name, "op\nlet rdc = v(p1)\nprint rdc", temperature), folder)
        resistance[temperature] = scalars["rdc"]
    ratio = resistance[85] / resistance[27]
    print(f"{name}: R_dc {resistance[27]:.4f} ohm at 27 C, {resistance[85]:.4f} ohm at 85 C, "
          f"ratio {ratio:.4f}, expected 1.22")
    assert ratio == pytest.approx(1 + 3.8e-3 * 58, rel=0.01)
    assert resistance[27] == pytest.approx(coil.dc_resistance(), rel=1e-3)


def current_sheet_octagon(geometry):
    # Current-sheet approximation of Mohan et al., IEEE JSSC 1999, octagon coefficients
    c1, c2, c3, c4 = 1.07, 2.29, 0.0, 0.19
    outer = geometry.outer_diameter * 1e-6
    inner = geometry.inner_diameter * 1e-6
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * drawn_turns(geometry)**2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)


def drawn_turns(geometry):
    """Turns as drawn: a whole last turn stops short of the step that opened it."""
    if geometry.sides % 8 or geometry.turns < 2:
        return geometry.turns
    vertices = outline(geometry)
    apothem = vertices[-2][0]
    drawn = np.hypot(*(vertices[-1] - vertices[-2]))
    return geometry.turns - (1 - drawn / (2 * apothem * math.tan(math.pi / 8))) / 8


SHEET_CASES = {
    "example_5_turns": Geometry("coil_lg", 5.0, 12.0, 3.0, 150.0, 100.0, 100.0, 20.0),
    "coil_lg": None,
    "coil_ld": None,
    "coil_ls": None,
}

@pytest.mark.parametrize("label", list(SHEET_CASES))
def test_ls0_against_current_sheet(label):
    geometry = SHEET_CASES[label] or project_coils()[label].geometry
    coil = Coil(geometry)
    reference = current_sheet_octagon(geometry)
    error = coil.ls0 / reference - 1
    print(f"{label}: Ls0 {coil.ls0 * 1e9:.3f} nH, current sheet {reference * 1e9:.3f} nH, "
          f"D_out {geometry.outer_diameter:g} um, error {error * 100:+.2f} %")
    assert abs(error) < 0.05


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_leads_are_included(name, tmp_path):
    coil = project_coils()[name]
    geometry = coil.geometry
    elements = emitted_elements(name)
    frequency = 10e6
    analysis = (f"op\nlet rdc = v(p1)\nprint rdc\nac lin 1 {frequency:g} {frequency:g}\n"
                "let zi = imag(v(p1))\nprint zi")
    scalars = run_ngspice(coil_deck(name, analysis), tmp_path)

    # Resistance share of the two leads
    spiral = TYPICAL_RSHEET * wire_length(geometry) / (geometry.width * 1e-6)
    lead = TYPICAL_RSHEET * 2 * geometry.lead_length / geometry.lead_width
    print(f"{name}: R_dc {scalars['rdc']:.4f} ohm, spiral {spiral:.4f} + leads {lead:.4f} ohm")
    assert lead > 0
    assert scalars["rdc"] == pytest.approx(spiral + lead, rel=0.01)

    # Inductance share: a pair of strips with opposite currents
    length = geometry.lead_length * 1e-6
    width = geometry.lead_width * 1e-6
    thick = 3.0e-6
    distance = (geometry.lead_width + geometry.spacing) * 1e-6
    bar = length * (math.log(2 * length / (width + thick)) + 0.5 + (width + thick) / (3 * length))
    mutual = length * (math.asinh(length / distance) - math.sqrt(1 + (distance / length) ** 2) + distance / length)
    loop = MU0 / (2 * math.pi) * 2 * (bar - mutual)
    low = scalars["zi"] / (2 * math.pi * frequency)
    spiral_l = elements["LS0"] + elements["LS1"]

    # C_ox at P1 shunts the input and takes R_dc^2 C_ox off the inductance read there
    shunt = scalars["rdc"] ** 2 * elements["COX1"]
    print(f"{name}: L at 10 MHz {low * 1e9:.4f} nH, spiral {spiral_l * 1e9:.4f} + leads {loop * 1e9:.4f} nH "
          f"- R_dc^2 C_ox {shunt * 1e12:.3f} pH")
    assert loop > 0
    assert low - spiral_l + shunt == pytest.approx(loop, rel=0.02, abs=0)


def test_coil_targets():
    coils = project_coils()
    targets = {"coil_lg": (7.0, 7.5, 10.0), "coil_ls": (0.75, 0.85, None), "coil_ld": (2.0, 4.0, None)}
    for name, (low, high, q_min) in targets.items():
        coil = coils[name]
        inductance = float(coil.inductance(2.44e9)) * 1e9
        q = float(coil.quality_factor(2.44e9))
        q_peak, f_peak = coil.peak_q()
        print(f"{name}: L {inductance:.3f} nH in [{low}, {high}], Q {q:.2f} at 2.44 GHz, "
              f"peak {q_peak:.2f} at {f_peak / 1e9:.2f} GHz, D_out {coil.geometry.outer_diameter:g} um")
        assert low <= inductance <= high
        assert f_peak >= 2.44e9
        assert coil.geometry.outer_diameter <= process.MAX_OUTER_DIAMETER
        if q_min is not None:
            assert q >= q_min


def test_emitted_files_are_current(tmp_path):
    shutil.copy(COILS, tmp_path / "coils.toml")
    result = subprocess.run([sys.executable, "-m", "mazecoil", "coils", str(tmp_path / "coils.toml")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 0
    for name in ("coil_lg", "coil_ls", "coil_ld", "coils_coupled"):
        fresh = (tmp_path / f"{name}.spice").read_text().splitlines()
        kept = (ROOT / "coils" / f"{name}.spice").read_text().splitlines()
        print(f"{name}: committed file matches a fresh run: {fresh[1:] == kept[1:]}")
        assert kept[0] == "* generated by python3 -m mazecoil coils coils/coils.toml; do not edit"
        assert fresh[1:] == kept[1:]
        assert not any(line.split()[0][0] in "XMQDJ" for line in kept if line and not line.startswith(("*", ".")))
