"""Tests of the LNA model's equations"""

import math

import numpy as np
import pytest

from lnamodel import amplifier, blocks, distortion, nodal, spice
from lnamodel.corners import worst

Z0 = 50.0


def transconductor(gm, taylor=None, degeneration=None, load=200.0, gate_capacitance=0.0):
    """One device from the port-1 node to a resistor load at port 2, source to ground or through a resistor."""
    network = nodal.Network()
    source = "0" if degeneration is None else "s"
    if degeneration is not None:
        network.resistor("s", "0", degeneration)
    network.resistor("rfout", "0", load)
    if gate_capacitance:
        network.capacitor("rfin", "0", gate_capacitance)
    coefficients = {(0, 0, 0): 1e-3, (1, 0, 0): gm, (0, 1, 0): 0.0, (0, 0, 1): 0.0}
    coefficients.update(taylor or {})
    device = amplifier.Transistor("m", ("rfout", "rfin", source, "0"), coefficients, np.zeros((4, 4)), 0.0)
    network.terminal_matrix(device.nodes, device.conductance(), device.capacitance)
    return network, device


def test_single_stage_s21_into_a_resistor():
    print("test: S21 of one transconductor into a resistor")
    gm, load = 0.04, 200.0
    network, _ = transconductor(gm, load=load)
    s = nodal.s_parameters(network, 2.44e9, ("rfin", "rfout"))
    # the open gate takes the source's whole EMF
    expected = -2 * gm * (load * Z0 / (load + Z0))
    assert s[1, 0] == pytest.approx(expected, rel=1e-9)
    assert abs(s[0, 0]) == pytest.approx(1.0, rel=1e-9)
    assert abs(s[0, 1]) < 1e-12


def test_gate_capacitance_match():
    print("test: S11 of a gate capacitance")
    capacitance, frequency = 0.5e-12, 2.44e9
    network, _ = transconductor(0.04, gate_capacitance=capacitance)
    s11 = nodal.s_parameters(network, frequency, ("rfin", "rfout"))[0, 0]
    impedance = 1 / (2j * math.pi * frequency * capacitance)
    assert s11 == pytest.approx((impedance - Z0) / (impedance + Z0), rel=1e-9)


def test_series_resistor_noise_figure():
    print("test: noise figure of a series resistor at 290 K")
    resistance = 25.0
    network = nodal.Network()
    network.resistor("rfin", "rfout", resistance, temperature=nodal.T0)
    assert nodal.noise_figure(network, 1e9, "rfin", "rfout") == pytest.approx(
        10 * math.log10(1 + resistance / Z0), abs=1e-9)


def test_inductor_branch_at_dc_and_rf():
    print("test: an inductor is a short at DC and jwL at RF")
    network = nodal.Network()
    network.inductor("rfin", "rfout", 1e-9)
    s = nodal.s_parameters(network, 0.0, ("rfin", "rfout"))
    assert abs(s[1, 0]) == pytest.approx(1.0, rel=1e-12)
    frequency = 2e9
    s = nodal.s_parameters(network, frequency, ("rfin", "rfout"))
    impedance = 2j * math.pi * frequency * 1e-9
    assert s[1, 0] == pytest.approx(2 * Z0 / (2 * Z0 + impedance), rel=1e-9)


def closed_form_intercept(g1, g2, g3, degeneration):
    """IIP3 in dBm of available power per tone for i = g1 v + g2 v^2 + g3 v^3 with a source resistor.

    With loop gain T = g1 R the third-order coefficient seen from the gate is
    (g3 - 2 g2^2 R/(1 + T))/(1 + T)^4 against g1/(1 + T), so
    A^2 = 4/3 |g1 (1 + T)^3/(g3 - 2 g2^2 R/(1 + T))|. The open gate takes the
    whole EMF, so the available power E^2/(8 Z0) of the intercept is A^2/(8 Z0).
    """
    loop = g1 * degeneration
    effective = g3 - 2 * g2 ** 2 * degeneration / (1 + loop)
    amplitude_squared = 4 / 3 * abs(g1 * (1 + loop) ** 3 / effective)
    return 10 * math.log10(amplitude_squared / (8 * Z0) * 1e3)


@pytest.mark.parametrize("g2, g3, degeneration", [
    (0.0, -0.05, None),
    (0.0, 0.05, None),
    (0.1, -0.1, 20.0),
    (0.1, 0.5, 20.0),
])
def test_intercept_of_a_polynomial(g2, g3, degeneration):
    print(f"test: IIP3 of a polynomial transconductor, g2 {g2}, g3 {g3}, degeneration {degeneration}")
    g1 = 0.04
    network, device = transconductor(g1, {(2, 0, 0): g2, (3, 0, 0): g3}, degeneration)
    iip3, _ = distortion.input_intercept(network, [device])
    expected = closed_form_intercept(g1, g2, g3, degeneration or 0.0)
    assert iip3 == pytest.approx(expected, abs=0.1)

    # A cubic twice as large, or the interaction with the opposite sign, must show
    doubled = closed_form_intercept(g1, g2, 2 * g3, degeneration or 0.0)
    assert abs(iip3 - doubled) > 1.0
    if g2 and degeneration:
        flipped = closed_form_intercept(g1, g2, -g3, degeneration)
        assert abs(iip3 - flipped) > 1.0


@pytest.mark.parametrize("cubic", [-0.02, 0.05])
def test_intercept_of_a_shunt_switch(cubic):
    print(f"test: IIP3 of a conductance in triode across the load, cubic {cubic} A/V^3")
    gm, load, on = 0.04, 200.0, 1 / 30.0
    network, _ = transconductor(gm, load=load)

    # the switch's drain on the output, its gate, source and body at AC ground
    coefficients = {(0, 0, 0): 0.0, (1, 0, 0): 0.0, (0, 1, 0): on, (0, 0, 1): 0.0, (0, 3, 0): cubic}
    switch = amplifier.Transistor("mlg", ("rfout", "0", "0", "0"), coefficients, np.zeros((4, 4)), 0.0)
    network.terminal_matrix(switch.nodes, switch.conductance(), switch.capacitance)
    iip3, _ = distortion.input_intercept(network, [switch])

    # IM3 at the output is 3/4 k3 A^3 R with R the load, the port and the switch in parallel
    parallel = 1 / (1 / load + 1 / Z0 + on)
    emf_squared = 4 / (3 * abs(cubic) * parallel ** 3 * gm ** 2)
    assert iip3 == pytest.approx(10 * math.log10(emf_squared / (8 * Z0) * 1e3), abs=0.05)


def test_compression_point_of_a_cubic():
    print("test: two-tone compression of a compressive and an expansive cubic")
    g1, g3 = 0.04, -0.05
    network, device = transconductor(g1, {(3, 0, 0): g3})
    amplitude = 1e-3
    iip3, result = distortion.input_intercept(network, [device], amplitude=amplitude)
    point = distortion.compression_point(result, amplitude)

    # each tone sees 3/4 g3 A^2 of its own and 6/4 g3 A^2 from the other
    gate_squared = (1 - 10 ** (-1 / 20)) / (9 / 4 * abs(g3) / g1)
    expected = 10 * math.log10(gate_squared / (8 * Z0) * 1e3)
    assert point == pytest.approx(expected, abs=0.05)
    assert iip3 - point == pytest.approx(14.3, abs=0.2)

    network, device = transconductor(g1, {(3, 0, 0): -g3})
    _, result = distortion.input_intercept(network, [device], amplitude=amplitude)
    assert distortion.compression_point(result, amplitude) is None


def test_cascade_of_two_equal_stages():
    print("test: two stages of equal intercept at the source")
    assert distortion.cascade(0.0, 0.0) == pytest.approx(-10 * math.log10(2), abs=1e-12)
    assert distortion.cascade(5.0, -4.0) < -4.0


@pytest.mark.parametrize("values, lower_is_worse, expected", [
    ({"tt": 14.5, "ss_hot": 12.0}, True, ("ss_hot", 12.0)),
    ({"ss_hot": 12.0, "tt": 14.5}, True, ("ss_hot", 12.0)),
    ({"tt": 2.5, "ss_hot": 3.7}, False, ("ss_hot", 3.7)),
    ({"ss_hot": 3.7, "tt": 2.5}, False, ("ss_hot", 3.7)),
])
def test_worst_corner(values, lower_is_worse, expected):
    print(f"test: worst corner of {values}")
    assert worst(values, lower_is_worse) == expected


def test_worst_corner_of_nothing():
    with pytest.raises(ValueError):
        worst({}, True)


def test_failed_block_names_itself(tmp_path):
    print("test: a replica run that ngspice cannot load fails and names its block")
    device = blocks.Transistor("m1", "sg13_lv_nmos", "d", "g", "s", "b")
    with pytest.raises(spice.BlockError) as error:
        blocks.replicas(tmp_path, tmp_path / "missing_header.spice", [device], {"d": 0.6, "g": 0.7, "s": 0, "b": 0})
    assert "replicas" in str(error.value)


@pytest.mark.parametrize("log_text", ["node0 = 1.2\nnode1 = nan-ish\n", "node0 = 1.2\n"],
                         ids=["garbled", "short"])
def test_unreadable_block_output_names_itself(tmp_path, monkeypatch, log_text):
    print("test: an operating point whose log is garbled or lacks a node fails and names its block")

    def unreadable(block, folder, deck):
        log = tmp_path / "deck.log"
        log.write_text(log_text)
        return log

    monkeypatch.setattr(spice, "run", unreadable)
    with pytest.raises(spice.BlockError) as error:
        blocks.operating_point(tmp_path, "header", "netlist", tmp_path, {"a", "b"})
    assert "operating point" in str(error.value)


def test_taylor_fit_recovers_a_polynomial():
    print("test: the replica fit returns the coefficients of a known current")
    coordinates = [(g * blocks.STEP, d * blocks.STEP, b * blocks.STEP)
                   for b in blocks.POINTS for d in blocks.POINTS for g in blocks.POINTS]
    known = {(0, 0, 0): 5e-3, (1, 0, 0): 0.04, (0, 1, 0): 2e-3, (0, 0, 1): 5e-3,
             (2, 0, 0): 0.1, (1, 1, 0): 0.02, (3, 0, 0): 0.016, (2, 0, 1): -0.01}
    current = np.array([sum(k * x ** a * y ** b * z ** c for (a, b, c), k in known.items())
                        for x, y, z in coordinates])
    fit = blocks.taylor(coordinates, current)
    for powers, value in fit.items():
        assert value == pytest.approx(known.get(powers, 0.0), abs=1e-9)


@pytest.mark.parametrize("gate, drain, expected", [
    ("xdut.xcore.lgb", "xdut.xcore.xtank_lowgain_drain", "mlg"),
    ("xdut.xcore.xinput_gate", "xdut.xcore.xinput_cascode", "m1"),
    ("xdut.xcore.vdd", "xdut.xcore.tank", "m2"),
])
def test_device_names(gate, drain, expected):
    print(f"test: the device whose gate is {gate} is {expected}")
    device = blocks.Transistor("", "sg13_lv_pmos", drain, gate, "xdut.xcore.vdd", "xdut.xcore.vdd")
    assert amplifier.device_name(device) == expected


def test_low_gain_stages():
    print("test: the low-gain model adds the switch as a stage of its own")
    assert amplifier.LOW_GAIN_STAGES["switch"] == ("mlg",)
    assert {name: amplifier.LOW_GAIN_STAGES[name] for name in amplifier.STAGES} == amplifier.STAGES


@pytest.mark.parametrize("kind, size", [("rsil", "w=2u l=36.5u"), ("rppd", "w=3u l=1.15u")])
def test_kit_resistor_thermal_noise(tmp_path, kind, size):
    print(f"test: ngspice's {kind} makes the thermal noise 4kTR that the noise bench counts")
    models = spice.spiceinit().parent / "models"
    deck = f"""{kind} noise
.lib {models}/cornerRES.lib res_typ
.temp 27
ibias 0 a dc 1u ac 1
x1 a 0 0 {kind} {size}
.control
op
let resistance = v(a) / 1u
echo "resistance = $&resistance"
noise v(a) ibias lin 1 2.44e9 2.44e9
setplot noise1
let density = onoise_spectrum^2
echo "density = $&density"
.endc
.end
"""
    log = spice.run(kind, tmp_path, deck)
    figures = spice.read_figures(kind, log, ["resistance", "density"])
    thermal = 4 * 1.380649e-23 * 300.15 * figures["resistance"]
    assert figures["density"] == pytest.approx(thermal, rel=0.05)
