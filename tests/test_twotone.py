"""Tests of the two-tone extraction"""

import math

import numpy as np
import pytest

from pathlib import Path

from lnamodel import twotone
from lnamodel.spice import BlockError, read_figures, read_table, run
from lnamodel.twotone import (IM3_HZ, TONES_HZ, WINDOW_S, CompressionNotReached, amplitude,
                              compression_point, intercept, tone_powers)

CASES = Path(__file__).resolve().parent / "cases"
STEP_S = 5e-12
INPUT_OHMS = 50.0
A1 = 5.0
A2 = 0.7
A3 = -50.0


def input_dbm(volts):
    """Available power of a tone whose peak voltage across the matched 50 ohm input is volts."""
    return 10 * math.log10(volts ** 2 / (2 * INPUT_OHMS) / 1e-3)


def closed_form_iip3(a1, a3):
    """IIP3 of the cubic, where the tone amplitude squared reaches (4/3)|a1/a3|."""
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / (2 * INPUT_OHMS) / 1e-3)


def polynomial_powers(p_in_dbm, a1=A1, a2=A2, a3=A3, settle_steps=400):
    """Tone and IM3 powers of a two-tone input through y = a1 x + a2 x^2 + a3 x^3."""
    volts = math.sqrt(2 * INPUT_OHMS * 1e-3 * 10 ** (p_in_dbm / 10))
    count = int(round(WINDOW_S / STEP_S)) + settle_steps
    time_s = np.arange(count) * STEP_S
    x = volts * (np.cos(2 * np.pi * TONES_HZ[0] * time_s) + np.cos(2 * np.pi * TONES_HZ[1] * time_s + 0.4))
    y = a1 * x + a2 * x ** 2 + a3 * x ** 3
    return tone_powers(time_s, y, TONES_HZ), tone_powers(time_s, y, IM3_HZ)


def sweep(levels_dbm, **coefficients):
    """Fundamental powers over a sweep of levels."""
    return [polynomial_powers(p, **coefficients)[0] for p in levels_dbm]


# DFT

def test_tone_power_of_one_volt_sine():
    print("twotone: a 1 V sine at 2.44 GHz into 50 ohm is 10 dBm")
    time_s = np.arange(10000) * STEP_S
    volts = np.sin(2 * np.pi * TONES_HZ[0] * time_s + 1.0)
    tone, other = tone_powers(time_s, volts, [TONES_HZ[0], TONES_HZ[1]])
    assert tone == pytest.approx(10.0, abs=1e-6)
    assert other < -200


def test_tone_off_bin_is_refused():
    print("twotone: a frequency off the 20 MHz grid is refused")
    time_s = np.arange(10000) * STEP_S
    with pytest.raises(ValueError, match="whole periods"):
        tone_powers(time_s, np.zeros_like(time_s), [2.45e9])


def test_source_amplitude():
    print("twotone: 0 dBm available from 50 ohm needs 0.632 V open-circuit")
    assert amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-9)
    assert amplitude(-20.0) == pytest.approx(math.sqrt(0.4) / 10, rel=1e-9)


# Intercept

def test_intercept_of_cubic_matches_closed_form():
    expected = closed_form_iip3(A1, A3)
    print(f"twotone: IIP3 of the cubic, closed form {expected:.2f} dBm")
    for p_in in (-40.0, -30.0):
        fundamental, products = polynomial_powers(p_in)
        found = float(intercept(p_in, fundamental, products))
        print(f"twotone: from {p_in:g} dBm, {found:.2f} dBm")
        assert found == pytest.approx(expected, abs=0.1)


def test_doubled_cubic_lowers_intercept_by_3_db():
    print("twotone: twice a3 lowers IIP3 by 3.01 dB")
    single = float(intercept(-35.0, *polynomial_powers(-35.0)))
    double = float(intercept(-35.0, *polynomial_powers(-35.0, a3=2 * A3)))
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.05)


def test_intercept_does_not_depend_on_sign_of_cubic():
    print("twotone: an expansive cubic has the same IIP3")
    compressive = float(intercept(-35.0, *polynomial_powers(-35.0)))
    expansive = float(intercept(-35.0, *polynomial_powers(-35.0, a3=-A3)))
    assert expansive == pytest.approx(compressive, abs=0.05)


def test_intercept_takes_worse_product():
    print("twotone: the larger IM3 product sets the intercept")
    assert float(intercept(-30.0, [-15.0, -15.0], [-70.0, -60.0])) == pytest.approx(-7.5)


# Compression

def test_compression_point_of_compressive_cubic():
    # the other tone adds twice the self-compression, so the gain of each tone is a1 + (9/4) a3 A^2
    amplitude_squared = (1 - 10 ** (-1 / 20)) / (9 / 4) * abs(A1 / A3)
    expected = input_dbm(math.sqrt(amplitude_squared))
    print(f"twotone: P1dB of the compressive cubic, closed form {expected:.2f} dBm")
    levels = np.arange(-40.0, -7.0, 1.0)
    found = compression_point(levels, sweep(levels))
    print(f"twotone: interpolated {found:.2f} dBm")
    assert found == pytest.approx(expected, abs=0.1)


def test_compression_point_absent_for_expansive_cubic():
    print("twotone: an expansive cubic never compresses")
    levels = np.arange(-40.0, -7.0, 1.0)
    with pytest.raises(CompressionNotReached):
        compression_point(levels, sweep(levels, a3=-A3))


def test_compression_point_absent_when_sweep_stops_short():
    print("twotone: a sweep that ends before compression reports no point")
    levels = np.arange(-40.0, -25.0, 1.0)
    with pytest.raises(CompressionNotReached, match="does not reach"):
        compression_point(levels, sweep(levels))


# ngspice outputs

def test_missing_table_names_block(tmp_path):
    print("twotone: a missing wrdata file raises BlockError")
    with pytest.raises(BlockError, match=r"^two-tone at -30 dBm: .*rfout.txt was not written") as caught:
        read_table("two-tone at -30 dBm", tmp_path / "rfout.txt", 2)
    assert caught.value.block == "two-tone at -30 dBm"


@pytest.mark.parametrize("text", ["", "1e-9 0.1\n2e-9\n", "1e-9 0.1\n2e-9 nan\n", "time v(rfout)\n1e-9 0.1\n"])
def test_garbled_table_names_block(tmp_path, text):
    print(f"twotone: a garbled wrdata file raises BlockError ({text!r})")
    path = tmp_path / "rfout.txt"
    path.write_text(text)
    with pytest.raises(BlockError, match=r"^two-tone at 0 dBm: .*rfout.txt") as caught:
        read_table("two-tone at 0 dBm", path, 2)
    assert caught.value.block == "two-tone at 0 dBm"


def test_figures(tmp_path):
    print("twotone: figures are read, and a missing or garbled one raises BlockError")
    log = tmp_path / "deck.log"
    log.write_text("s21 = 1.450345e+01\ngain_db         =  -3.2 at=  2.44e+09\nbad = *****\n")
    assert read_figures("transistor s21", log, ["s21", "gain_db"]) == {"s21": 14.50345, "gain_db": -3.2}
    with pytest.raises(BlockError, match="^transistor s21: figure nf_db is missing"):
        read_figures("transistor s21", log, ["nf_db"])
    with pytest.raises(BlockError, match="^transistor s21: figure bad is not a number"):
        read_figures("transistor s21", log, ["bad"])
    with pytest.raises(BlockError, match="^transistor s21: .*was not written"):
        read_figures("transistor s21", tmp_path / "absent.log", ["s21"])


def test_ngspice_error_names_block(tmp_path):
    print("twotone: an ngspice error raises BlockError")
    deck = "divider\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\nlet missing = v(nowhere) + 1\n.endc\n.end\n"
    with pytest.raises(BlockError, match="^divider run: ") as caught:
        run("divider run", tmp_path / "run", deck)
    assert caught.value.block == "divider run"


def test_core_without_switch():
    print("test: the core without its low-gain switch keeps every other device")
    text = (CASES / "core_with_switch.spice").read_text()
    bare, dropped = twotone.without_switch(text)
    assert dropped == 3
    removed = [line for line in text.splitlines() if line not in bare.splitlines()]
    assert [line.split()[0] for line in removed] == ["X14", "X15", "X16"]
    assert len(bare.splitlines()) == len(text.splitlines()) - 3


def test_core_without_switch_finds_nothing():
    print("test: a core with no switch finger leaves nothing out")
    text = "X1 a b c d sg13_lv_nmos w=1u l=0.13u\n"
    assert twotone.without_switch(text) == (text, 0)
