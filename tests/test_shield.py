"""Patterned ground shield tests"""

import math
import re
import subprocess
import sys

import klayout.db as kdb
import numpy as np
import pytest

from lnamodel import amplifier, circuit, nodal
from mazecoil import shield
from mazecoil.coilfile import GeometryError, load
from mazecoil.emit import subcircuit
from mazecoil.spiral import CIRCUIT, FIELDS, Coil, Geometry
from test_coils import COILS, EXTREMES, ROOT, coil_deck, emitted_elements, project_coils, run_ngspice

EPS0 = 8.8541878128e-12
COMMAND = "python3 -m mazecoil coils coils/coils.toml"
METAL1 = shield.Shield("Metal1", 6.0, 1.5, 10.0)


def with_shield(geometry, drawn, **changes):
    return Geometry(**{**geometry.__dict__, "shield": drawn, **changes})


def coil_lg(drawn, ground_distance=200.0):
    geometry = project_coils()["coil_lg"].geometry
    return Coil(with_shield(geometry, drawn, ground_distance=ground_distance))


@pytest.mark.parametrize("layer, depth", [("Metal1", 10.8 - 0.64 - 0.42), ("GatPoly", 10.8 - 0.16)])
def test_oxide_against_hand_calculation(layer, depth):
    coil = coil_lg(shield.Shield(layer, 6.0, 1.5, 10.0))
    geometry = coil.geometry
    area = (geometry.outer_diameter**2 - geometry.inner_diameter**2) * 1e-12
    strips = 6.0 / 7.5
    slots = 1.5 / 7.5
    expected_shield = EPS0 * 4.1 * area * strips / (depth * 1e-6)
    expected_slots = EPS0 * 4.1 * area * slots / 10.8e-6
    values = coil.elements()
    print(f"{layer}: C_shield {coil.shield_capacitance * 1e15:.3f} fF, hand {expected_shield * 1e15:.3f} fF; "
          f"slots {2 * values['cox'] * 1e15:.3f} fF, hand {expected_slots * 1e15:.3f} fF")
    assert coil.shield_capacitance == pytest.approx(expected_shield, rel=1e-9, abs=0)
    assert values["cshield"] == pytest.approx(expected_shield / 2, rel=1e-9, abs=0)
    assert values["cox"] == pytest.approx(expected_slots / 2, rel=1e-9, abs=0)
    assert coil.capacitance_to_sub() == pytest.approx(expected_shield + expected_slots, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["coil_lg", "coil_ls", "coil_ld"])
def test_shield_off_reproduces_the_bare_coil(name):
    geometry = with_shield(project_coils()[name].geometry, None)
    coil = Coil(geometry)
    values = coil.elements()
    committed = emitted_elements(name)
    circuit = {element: (key, share) for _, branches in coil.circuit for element, _, _, key, share in branches}
    worst = max(abs(values[key] * share / committed[element] - 1) for element, (key, share) in circuit.items())
    text = subcircuit(coil, COMMAND)
    kept = (ROOT / "coils" / f"{name}.spice").read_text()
    print(f"{name}: {len(circuit)} elements, largest difference to the committed file {worst:.1e}, "
          f"text equal {text == kept}, C to SUB {coil.capacitance_to_sub() * 1e15:.2f} fF")
    assert coil.circuit is CIRCUIT
    assert set(circuit) == set(committed)
    assert worst < 1e-8
    assert text == kept
    assert coil.capacitance_to_sub() == 2 * values["cox"]


def test_shield_raises_q_and_lowers_self_resonance():
    bare = coil_lg(None)
    rows = [("bare", bare), ("Metal1 ring 10 um", coil_lg(METAL1)),
            ("Metal1 ring 2 um", coil_lg(shield.Shield("Metal1", 6.0, 1.5, 2.0))),
            ("GatPoly ring 10 um", coil_lg(shield.Shield("GatPoly", 6.0, 1.5, 10.0)))]
    results = {}
    for label, coil in rows:
        q = float(coil.quality_factor(2.44e9))
        q_peak, f_peak = coil.peak_q()
        resonance = coil.self_resonance()
        results[label] = (q, resonance)
        print(f"coil_lg {label}: Q {q:.2f} at 2.44 GHz, peak {q_peak:.2f} at {f_peak / 1e9:.2f} GHz, "
              f"self-resonance {resonance / 1e9:.2f} GHz, R_shield {coil.shield_resistance:.3f} ohm")
    assert results["Metal1 ring 10 um"][0] > results["bare"][0]
    assert results["Metal1 ring 10 um"][1] < results["bare"][1]


def test_self_resonance_is_where_q_crosses_zero():
    coil = coil_lg(METAL1)
    resonance = coil.self_resonance()
    below = float(coil.quality_factor(resonance * 0.999))
    above = float(coil.quality_factor(resonance * 1.001))
    print(f"self-resonance {resonance / 1e9:.4f} GHz, Q {below:+.4f} just below and {above:+.4f} just above")
    assert below > 0 > above


@pytest.mark.parametrize("drawn", [METAL1, shield.Shield("GatPoly", 6.0, 1.5, 10.0)], ids=["Metal1", "GatPoly"])
def test_shielded_q_matches_ngspice(drawn, tmp_path):
    coil = coil_lg(drawn)
    spice = tmp_path / "coil_lg.spice"
    spice.write_text(subcircuit(coil, COMMAND))
    frequencies = (1e9, 2.44e9, 5e9)
    for temperature in (27, 85):
        lines = []
        for index, frequency in enumerate(frequencies):
            lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let zr{index} = real(v(p1))",
                      f"let zi{index} = imag(v(p1))", f"print zr{index} zi{index}"]
        folder = tmp_path / f"t{temperature}"
        folder.mkdir()
        scalars = run_ngspice(coil_deck("coil_lg", "\n".join(lines), temperature, spice), folder)
        for index, frequency in enumerate(frequencies):
            y11 = 1 / complex(scalars[f"zr{index}"], scalars[f"zi{index}"])
            simulated = -y11.imag / y11.real
            closed = float(coil.quality_factor(frequency, temperature=temperature))
            print(f"{drawn.layer} at {temperature} C: Q at {frequency / 1e9:g} GHz, closed form {closed:.4f}, "
                  f"ngspice {simulated:.4f}")
            assert closed == pytest.approx(simulated, rel=0.02)


@pytest.mark.parametrize("drawn", [None, METAL1], ids=["bare", "Metal1"])
def test_amplifier_model_follows_the_coil(drawn):
    coil = coil_lg(drawn)
    corner = amplifier.Corner("hot", 1.2, 85.0, 0.0145, 0.4)
    network = nodal.Network()
    amplifier.add_coil(network, circuit.Element("x1", "coil_lg", ("p1", "0", "0")), coil, corner)
    for frequency in (1e9, 2.44e9, 5e9):
        solution = np.linalg.solve(network.matrix(frequency), network.injection({"p1": 1.0}))
        y11 = 1 / network.voltage(solution, "p1")
        model = -y11.imag / y11.real
        closed = float(coil.quality_factor(frequency, corner.tm2_rsheet, corner.sub_rho, corner.temperature))
        print(f"coil_lg {'bare' if drawn is None else drawn.layer} at 85 C: Q at {frequency / 1e9:g} GHz, "
              f"closed form {closed:.5f}, amplifier model {model:.5f}")
        assert model == pytest.approx(closed, rel=1e-9)


def test_shield_resistance_against_hand_calculation():
    # One turn, D_out 40 um, strips 10 um at a 12 um pitch: one strip per sector
    # and none in sector 0, whose strip would cross the ring's gap
    geometry = Geometry("coil_ls", 1.0, 5.0, 2.0, 30.0, 40.0, 40.0, 5.0, shield.Shield("Metal1", 10.0, 2.0, 4.0))
    coil = Coil(geometry)
    parts = shield.resistance(geometry)
    tangent = math.tan(math.pi / 8)

    # Seven equal strips, a third of each in parallel
    outer = 40.0 / 2 + 10.0
    start = (2.0 / 2 + 10.0 / 2 * math.cos(math.pi / 8)) / math.sin(math.pi / 8)
    length = outer - start
    strips = 0.110 * length / 10.0 / 3 / 7

    # Two arms from the tap to the gap, a third of each in parallel, and the tap
    arm = (16 * (outer + 4.0 / 2) * tangent - 5.0) / 2
    ring = 0.110 * arm / 4.0 / 6
    tap = 0.110 * (40.0 - 10.0 - 4.0) / 4.0
    print(f"strips {len(shield.strips(geometry))}, each {length:.3f} um long; R_strips {parts['strips']:.5f} ohm, "
          f"hand {strips:.5f}; R_ring {parts['ring']:.5f}, hand {ring:.5f}; R_tap {parts['tap']:.5f}, hand {tap:.5f}")
    assert len(shield.strips(geometry)) == 7
    assert shield.strip_lengths(geometry) == pytest.approx([length] * 7, rel=1e-12)
    assert parts["strips"] == pytest.approx(strips, rel=1e-9)
    assert parts["ring"] == pytest.approx(ring, rel=1e-9)
    assert parts["tap"] == pytest.approx(tap, rel=1e-9)

    # Scaled to the temperature with Metal1's coefficient
    total = strips + ring + tap
    hot = coil.elements(temperature=85.0)["rshield"]
    print(f"R_shield {coil.elements()['rshield']:.4f} ohm at 27 C, {hot:.4f} ohm at 85 C, "
          f"hand {total:.4f} and {total * (1 + 3.4e-3 * 58):.4f}")
    assert coil.elements()["rshield"] == pytest.approx(total, rel=1e-9)
    assert hot == pytest.approx(total * (1 + 3.4e-3 * 58), rel=1e-9)


def shield_region(geometry):
    # Snap to the 5 nm grid in 1 nm units
    region = kdb.Region()
    for polygon in shield.strips(geometry) + [shield.ring(geometry), shield.tap(geometry)]:
        region.insert(kdb.Polygon([kdb.Point(round(x / 0.005) * 5, round(y / 0.005) * 5) for x, y in polygon]))
    return region.merged()


@pytest.mark.parametrize("drawn", [METAL1, shield.Shield("Metal1", 0.5, 0.3, 0.5),
                                   shield.Shield("GatPoly", 0.16, 0.18, 0.16)], ids=["wide", "narrow", "gatpoly"])
def test_drawn_shield_is_one_open_piece(drawn):
    geometry = with_shield(project_coils()["coil_lg"].geometry, drawn, ground_distance=40.0)
    merged = shield_region(geometry)
    holes = sum(polygon.holes() for polygon in merged.each())

    # Skip the zero-distance pairs at corners that snapping bends off 90 degrees
    slot = round(drawn.slot_width * 1000) - 10
    close = [pair for pair in merged.space_check(slot).each() if pair.distance() > 0]
    box = merged.bbox()
    print(f"{drawn.layer} {drawn.strip_width:g}/{drawn.slot_width:g}/{drawn.ring_width:g}: "
          f"{len(shield.strips(geometry))} strips, {merged.count()} merged polygon(s), {holes} holes, "
          f"{len(close)} spaces under the slot, box {box.left / 1000:g} to {box.right / 1000:g} um")
    assert merged.count() == 1
    assert holes == 0
    assert not close
    assert box.left == round(-(geometry.outer_diameter / 2 + 40.0) * 1000)


def test_shielded_file_is_written(tmp_path):
    geometry = tmp_path / "coils.toml"
    geometry.write_text(COILS.read_text() + '\n[coil_lg.shield]\nlayer = "Metal1"\nstrip_width = 6.0\n'
                        "slot_width = 1.5\nring_width = 10.0\n")
    result = subprocess.run([sys.executable, "-m", "mazecoil", "coils", str(geometry)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 0
    assert re.search(r"^coil_lg bare ", result.stdout, re.M)
    text = (tmp_path / "coil_lg.spice").read_text()
    assert re.search(r"^RSH1 h1 SUB r=[0-9.e+-]+ tc1=0.0034$", text, re.M)
    assert (tmp_path / "coil_ls.spice").read_text() == (ROOT / "coils" / "coil_ls.spice").read_text().replace(
        "coils/coils.toml", str(geometry))


@pytest.mark.parametrize("field", shield.FIELDS[1:])
@pytest.mark.parametrize("label", list(EXTREMES))
def test_extreme_shield_value_is_refused(field, label, tmp_path):
    values = {"layer": '"Metal1"', "strip_width": "6.0", "slot_width": "1.5", "ring_width": "10.0", field: EXTREMES[label]}
    geometry = tmp_path / "coils.toml"
    geometry.write_text(COILS.read_text() + "\n[coil_lg.shield]\n"
                        + "".join(f"{key} = {value}\n" for key, value in values.items()))
    with pytest.raises(GeometryError) as refusal:
        load(str(geometry))
    messages = refusal.value.messages
    print(f"coil_lg shield.{field} = {label}: {messages[0].split(': ', 1)[1][:160]}")
    assert any(f"coil_lg: shield.{field}:" in message for message in messages)


def test_drawn_form_is_the_amplifier_coil_on_a_shield():
    drawn = {geometry.name: geometry for geometry in load(str(ROOT / "coils" / "shielded" / "coils.toml"))}
    bare = project_coils()["coil_lg"].geometry
    print(f"coils/shielded/coils.toml holds {sorted(drawn)}, shield {drawn['coil_lg'].shield}")
    assert sorted(drawn) == ["coil_lg"]
    assert drawn["coil_lg"].shield is not None

    # The same winding, leads and ring; where the coil sits is the macro's and
    # only coils/coils.toml gives it
    assert drawn["coil_lg"].centre is None
    assert [getattr(drawn["coil_lg"], field) for field in FIELDS] == [getattr(bare, field) for field in FIELDS]


def test_shielded_file_is_current(tmp_path):
    folder = tmp_path / "shielded"
    folder.mkdir()
    (folder / "coils.toml").write_text((ROOT / "coils" / "shielded" / "coils.toml").read_text())
    result = subprocess.run([sys.executable, "-m", "mazecoil", "coils", str(folder / "coils.toml")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    fresh = (folder / "coil_lg.spice").read_text().splitlines()
    kept = (ROOT / "coils" / "shielded" / "coil_lg.spice").read_text().splitlines()
    print(f"coils/shielded/coil_lg.spice matches a fresh run: {fresh[1:] == kept[1:]}")
    assert kept[0] == "* generated by python3 -m mazecoil coils coils/shielded/coils.toml; do not edit"
    assert fresh[1:] == kept[1:]
