"""Strap calculator tests"""

import math
import subprocess
from pathlib import Path

import pytest

from mazecoil import strap

ROOT = Path(__file__).resolve().parents[1]
MU0 = 4e-7 * math.pi


def write(tmp_path, text):
    path = tmp_path / "straps.toml"
    path.write_text(text)
    return str(path)


# Partial self inductance of a bar, against Grover's formula worked by hand
def test_bar_inductance_by_hand():
    length, width, thickness = 100e-6, 20e-6, 3e-6
    expected = MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.5
                                               + (width + thickness) / (3 * length))
    print(f"100 x 20 um bar: {strap.inductance(100, 20) * 1e12:.2f} pH, by hand {expected * 1e12:.2f} pH")
    assert strap.inductance(100, 20) == pytest.approx(expected, rel=1e-9, abs=0)
    assert 50e-12 < strap.inductance(100, 20) < 60e-12


# Pieces in file order, in series from P1 to P2
def test_subcircuit_pieces_in_series(tmp_path):
    chains = strap.load(write(tmp_path, "[run]\nfirst = {length = 50, width = 10}\nsecond = {length = 20, width = 40}\n"))
    text = strap.subcircuit("run", chains["run"], "test")
    lines = [line.split() for line in text.splitlines() if line[:1] in "RL"]
    print(text)
    assert [line[0] for line in lines] == ["R0", "L0", "R1", "L1"]
    assert lines[0][1] == "P1" and lines[-1][2] == "P2"
    assert all(lines[k][2] == lines[k + 1][1] for k in range(3))
    assert lines[0][3] == "r={tm2_rsheet*5}" and lines[2][3] == "r={tm2_rsheet*0.5}"


# DC resistance of the emitted chain, from ngspice
def test_dc_resistance_in_ngspice(tmp_path):
    chains = strap.load(write(tmp_path, "[run]\nfirst = {length = 50, width = 10}\nsecond = {length = 20, width = 40}\n"))
    deck = tmp_path / "deck.sp"
    deck.write_text("strap DC resistance\n.param tm2_rsheet=0.011\n" + strap.subcircuit("run", chains["run"], "test")
                    + "x1 a 0 run\ni1 0 a dc 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = [line for line in result.stdout.splitlines() if line.strip().startswith("v(a)")]
    print(found)
    assert found, result.stdout + result.stderr
    assert float(found[0].split("=")[1]) == pytest.approx(0.011 * (5 + 0.5), rel=1e-6)


# Refusals, each naming the piece and field
@pytest.mark.parametrize("text, says", [
    ("[run]\nfirst = {length = 50}\n", "run.first: needs exactly length and width"),
    ("[run]\nfirst = {length = 50, width = true}\n", "run.first: width: not a number"),
    ("[run]\nfirst = {length = 1e308, width = 10}\n", "run.first: length: must be above 0"),
    ("[run]\nfirst = {length = 50, width = 1}\n", "run.first: width: under TopMetal2 minimum width"),
    ("[run]\nfirst = {length = 50, width = 10\n", "unreadable"),
    ("", "holds no strap"),
])
def test_refused(tmp_path, text, says):
    with pytest.raises(strap.StrapError) as error:
        strap.load(write(tmp_path, text))
    print(f"refused: {error.value}")
    assert says in str(error.value)


def test_missing_file_refused(tmp_path):
    with pytest.raises(strap.StrapError, match="unreadable"):
        strap.load(str(tmp_path / "absent.toml"))
