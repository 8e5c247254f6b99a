"""Datasheet generator tests"""

import json
import os
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
import pytest

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))

import datasheet  # noqa: E402

SPEC = "build/signoff/lna/spec"
TWO_TONE_LOG = "build/signoff/two_tone.sim.two_tone/spec/two_tone/tt/command.log"
COPIED = ["signoff/lna.toml", "signoff/lna.limits.toml", "benches", "netlist", "layout/lna_core.py",
          "coils/coils.toml", "doc/lna_core_layout.png", "doc/lna_macro_layout.png"]
MACRO_GDS = "build/gds/lna_macro.gds"
TEMPERATURE_CSV = "build/temperature/temperature.csv"

FIGURES = {
    "sparam": {"s21_db": 14.5, "s11_max_db": -13.8, "s21_min_band_db": 14.4, "s11_min_freq_ghz": 2.43,
               "s21_peak_freq_ghz": 2.425, "k_min": 2.38, "mu_min": 1.017, "s22_db": -4.37, "s21_low_gain_db": 4.4,
               "gain_step_db": 10.0},
    "noise": {"nf_max_db": 2.55, "nf_center_db": 2.51},
    "supply": {"idd_ma": 11.89, "i_m1_ma": 5.1, "i_follower_ma": 6.2, "i_vss_ma": 7.0, "m1_margin_v": 0.4,
               "m2_margin_v": 0.39, "m6_margin_v": 0.35, "ibias_compliance_v": 0.52},
    "modes": {"idd_on_ma": 11.7, "off_current_ua": 0.027, "turn_off_us": 0.053, "current_wake_up_us": 0.66,
              "gate_wake_up_us": 0.64, "vb6_wake_up_us": 0.6, "wake_up_us": 0.66, "low_gain_current_change_pct": 0.08},
    "off": {"off_current_ua": 0.09},
    "model": {"s21_db": 14.6, "s21_error_db": 0.1, "nf_db": 2.4, "iip3_dbm": -5.0, "iip3_input_dbm": 2.0,
              "iip3_follower_dbm": -3.0, "sfdr_db": 60.0, "transistor_s21_db": 14.5, "s11_max_db": -13.5},
    "model_two_tone": {"s21_db": 14.6, "nf_db": 2.4, "iip3_dbm": -5.0, "iip3_input_dbm": 2.0,
                       "iip3_follower_dbm": -3.0, "sfdr_db": 60.0, "s11_max_db": -13.5, "iip3_error_db": 0.4,
                       "transistor_iip3_dbm": -5.4, "transistor_iip3_spread_db": 0.05},
    "model_low_gain": {"s21_db": 4.4, "s21_error_db": 0.02, "nf_db": 5.9, "iip3_dbm": 3.5, "iip3_input_dbm": 6.1,
                       "iip3_follower_dbm": 7.6, "iip3_switch_dbm": 16.5, "iip3_error_db": 0.02, "sfdr_db": 65.8,
                       "transistor_s21_db": 4.36, "transistor_iip3_dbm": 3.5, "transistor_iip3_spread_db": 0.05,
                       "s11_max_db": -21.6},
}

MODEL_BENCH = """
[[bench]]
name = "model"
command = "python3 -m lnamodel"
cell = "lna_core"
"""

TWO_TONE_CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "lna_core"
schematic = "netlist/lna_*.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "two_tone"
command = "python3 -m lnamodel.two_tone"
cell = "lna_core"
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def picture(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    plt.imsave(path, np.zeros((4, 4)))


def macro(path, ports=datasheet.MACRO_PORTS, twice=()):
    """A made-up lna_macro, 500 by 300 um, with each port a labelled 10 um TopMetal2 pin box."""
    import klayout.db as db
    from layers import GDS, PIN, TEXT

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(datasheet.MACRO)
    number, datatype = GDS["TopMetal2"]
    top.shapes(layout.layer(GDS["Metal1"][0], GDS["Metal1"][1])).insert(db.DBox(0, 0, 500, 300))
    for index, name in enumerate(list(ports) + list(twice)):
        box = db.DBox(20 + 40 * index, 0, 30 + 40 * index, 2)
        for purpose in (datatype, PIN):
            top.shapes(layout.layer(number, purpose)).insert(box)
        for purpose in (PIN, TEXT):
            top.shapes(layout.layer(number, purpose)).insert(db.DText(name, db.DTrans(box.center() - db.DPoint(0, 0))))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def log(figures, scale=1.0):
    lines = ["Note: No compatibility mode selected!", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value * scale:g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def curves(folder, bench):
    if bench == "sparam":
        frequency = np.geomspace(1e8, 1e10, 401)
        columns = [frequency, -10 + 0 * frequency, 14 + 0 * frequency, -4 + 0 * frequency,
                   2 + 1e9 / frequency, 1.02 + 0 * frequency]
        name, header = "sparam_curves.dat", "frequency s11db s21db s22db k mu"
    elif bench == "noise":
        frequency = np.linspace(1e9, 4e9, 301)
        columns = [frequency, 2 + ((frequency - 2.44e9) / 1e9) ** 2]
        name, header = "noise_curve.dat", "frequency nf"
    else:
        return
    np.savetxt(folder / name, np.column_stack(columns), header=header, comments=" ")


def temperature_sweep(path, left_out=()):
    """A made-up make temperature CSV, S21 falling and NF rising with temperature."""
    lines = ["# made-up sweep for the datasheet tests", "temp_c,vdd_v,s21_db,nf_center_db"]
    for temperature in (-40, -15, 10, 35, 60, 85):
        for supply in (1.08, 1.2, 1.32):
            if (temperature, supply) not in left_out:
                lines.append(f"{temperature},{supply:g},{15 - temperature / 50 + supply - 1.2:.4f},"
                             f"{2.6 + temperature / 100:.4f}")
    write(path, "\n".join(lines) + "\n")


def fake_project(root, model=True, two_tone=True, sweeps=True, large_signal=True, temperature=True):
    """A project tree with made-up results at every corner."""
    for relative in COPIED:
        source, target = ROOT / relative, root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    # Take the model bench out of the copied configuration, and put it back if asked
    config_path = root / "signoff/lna.toml"
    text = re.sub(r'\[\[bench\]\]\nname = "model"\n(?:[^\[\n][^\n]*\n)*', "", config_path.read_text())
    config_path.write_text(text + (MODEL_BENCH if model else ""))

    config = datasheet.load_config(datasheet.Inputs(root), "signoff/lna.toml")
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]

    # Write the nominal run of every bench at every corner
    values = ["row,where,value,unit,netlist"]
    for bench in benches:
        log_name = "command.log" if bench.startswith("model") else "run.log"
        for index, corner in enumerate(corners):
            folder = root / SPEC / bench / corner
            write(folder / log_name, log(FIGURES[bench], 1 + 0.01 * index))
            curves(folder, bench)

    # Write each row's runs and values
    for row in config["spec"]:
        bench, _, figure = row["figure"].partition(".")
        if bench not in benches:
            continue
        places = row.get("corners", corners)
        if row.get("samples"):
            places = [f"tt sample {sample}" for sample in range(1, row["samples"] + 1)]
        elif row.get("at"):
            places = [corner + "".join(f" {key}={value:g}" for key, value in row["at"].items()) for corner in places]
        for place in places:
            folder = root / SPEC / bench / datasheet.run_folder(place)
            log_name = "command.log" if bench.startswith("model") else "run.log"
            if not (folder / log_name).exists():
                write(folder / log_name, log(FIGURES[bench], 0.99))
                curves(folder, bench)
            printed = datasheet.read_figures(datasheet.Inputs(root), folder.relative_to(root) / log_name, "")
            values.append(f"{row['name']},{place},{printed[figure]:g},{row.get('unit', '')},schematic")
    write(root / SPEC / "values.csv", "\n".join(values) + "\n")
    write(root / "build/signoff/lna/report.json", json.dumps({"verdict": "OPEN"}))
    macro(root / MACRO_GDS)

    # Write the runs that the model brings
    if two_tone:
        write(root / "benches/two_tone.toml", TWO_TONE_CONFIG)
        write(root / TWO_TONE_LOG, "iip3_dbm = -5.3\np1db_in_dbm = -16.2\n")
    if large_signal:
        for bench, log_name, places, text in (
                ("wake_envelope", "post.log", ("tt", "ss_cold"), "envelope_settle_us = 0.57\noutput_power_dbm = -25.9\n"),
                ("max_input", "run.log", ("tt_max_input_enable_1.0", "ff_cold_max_input_enable_1.0"),
                 "max_input: EN high, set by m2 db_reverse\nmax_input_dbm_on = -18.3\n"),
                ("max_input", "run.log", ("tt_max_input_enable_0.0", "ff_cold_max_input_enable_0.0"),
                 "max_input: EN low, set by m_en_n ds\nmax_input_dbm_off = -1.3\n")):
            for corner in places:
                write(root / f"build/signoff/large_signal.sim.{bench}/spec/{bench}/{corner}/{log_name}", text)
    if sweeps:
        picture(root / "doc/sweeps_two_tone.png")
        picture(root / "doc/sweeps_sfdr.png")
    if temperature:
        temperature_sweep(root / TEMPERATURE_CSV)
        picture(root / "doc/temperature.png")
    return corners


def generate(root, capsys):
    status = datasheet.main(["--root", str(root)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.err


def written(root):
    return sorted(path.name for path in (root / "doc").glob("datasheet*"))


def test_writes_datasheet(tmp_path, capsys):
    corners = fake_project(tmp_path)
    status, _ = generate(tmp_path, capsys)
    assert status == 0

    text = (tmp_path / "doc/datasheet.md").read_text()
    assert text.startswith("# mazecoil-lna datasheet\n\nThis file is generated by `make datasheet`")
    assert "extracted core, coil models" in text
    assert "| model |" in text and "`make two-tone`" in text
    for corner in corners:
        assert f"| {corner} |" in text
    for pin in ("IN", "DEGEN", "IBIAS", "OUT", "TANK", "VDD", "VDDO", "VSS", "EN", "LOWGAIN"):
        assert f"| {pin} |" in text
    modes = text.split("## Modes")[1].split("\n## ")[0]
    assert "| EN | LOWGAIN | Mode |" in modes
    assert "| EN rising until the supply current is within 1 %" in modes
    assert "| S21 at 2.44 GHz in high gain less S21 there in low gain |" in modes
    assert "| IIP3 of the low-gain switch, model |" in modes
    assert "| ss_cold | 0.5700 |" in modes
    maximum = text.split("## Maximum input")[1].split("\n## ")[0]
    assert "| EN high | tt | -18.30 dBm | m2 db_reverse |" in maximum
    assert "| EN low | ff_cold | -1.300 dBm | m_en_n ds |" in maximum
    assert "Keep the input below -18.30 dBm" in maximum
    assert "| Input third-order intercept in low gain, from the model |" in modes
    assert "$" not in text.replace("$ROOT", "")
    placed = text.split("## The macro")[1].split("\n## ")[0]
    assert "lna_macro is 500.00 by 300.00 um, 0.1500 mm^2" in placed
    assert "| RFIN | TopMetal2 | 25.00 | 1.00 | 10 by 2 |" in placed and "| VSS | TopMetal2 |" in placed
    assert "| coil_lg, coil_ls |" in placed and "| coil_ls, coil_ld |" in placed
    swept = text.split("## Gain and noise against temperature")[1].split("\n## ")[0]
    assert "![S21 and NF against temperature](temperature.png)" in swept
    assert "from -40 to 85 C, with VDD and VDDO at 1.08, 1.2 and 1.32 V (extracted core, coil models)" in swept
    assert "| -40 | 1.08 | 15.68 | 2.200 | extracted core, coil models | `make temperature` |" in swept
    assert "| 35 | 1.2 | 14.30 | 2.950 |" in swept and "| 85 | 1.32 | 13.42 | 3.450 |" in swept
    assert "| 10 |" not in swept and "| 60 |" not in swept

    for name in ("s21", "s11", "s22", "nf", "stability", "coils"):
        image = plt.imread(tmp_path / f"doc/datasheet_{name}.png")
        assert image.shape[:2] == (420, 640)


def test_refuses_without_model(tmp_path, capsys):
    fake_project(tmp_path, model=False, two_tone=False, sweeps=False, large_signal=False, temperature=False)
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert "has no bench model" in errors
    assert "max_input/tt_max_input_enable_1.0/run.log: missing (make large-signal)" in errors
    assert "two_tone/tt/command.log: missing (make two-tone)" in errors
    assert "doc/sweeps_sfdr.png: missing (make sweeps)" in errors
    assert f"{TEMPERATURE_CSV}: missing (make temperature)" in errors
    assert "doc/temperature.png: missing (make temperature)" in errors
    assert written(tmp_path) == []


def test_refuses_temperature_sweep_with_a_point_left_out(tmp_path, capsys):
    fake_project(tmp_path)
    temperature_sweep(tmp_path / TEMPERATURE_CSV, left_out=[(85, 1.2)])
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert f"{TEMPERATURE_CSV}: holds no point at 85 C and 1.2 V (make temperature)" in errors
    assert written(tmp_path) == []


def test_refuses_temperature_sweep_without_its_comment(tmp_path, capsys):
    fake_project(tmp_path)
    path = tmp_path / TEMPERATURE_CSV
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert f"{TEMPERATURE_CSV}: does not begin with a comment that names its run (make temperature)" in errors


@pytest.mark.parametrize("relative, message", [
    ("noise/ss_hot/run.log", "noise/ss_hot/run.log: missing (signoff run signoff/lna.toml)"),
    ("sparam/ff_cold/sparam_curves.dat", "sparam/ff_cold/sparam_curves.dat: missing"),
    ("sparam/ss_hot_lowgain_1/sparam_curves.dat", "sparam/ss_hot_lowgain_1/sparam_curves.dat: missing"),
    ("modes/tt/run.log", "modes/tt/run.log: missing (signoff run signoff/lna.toml)"),
], ids=["log", "curve", "low-gain curve", "modes log"])
def test_refuses_a_missing_run_file(tmp_path, capsys, relative, message):
    fake_project(tmp_path)
    (tmp_path / SPEC / relative).unlink()
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert f"{SPEC}/{message}" in errors
    assert written(tmp_path) == []


def test_refuses_values_from_another_run(tmp_path, capsys):
    fake_project(tmp_path)
    values = tmp_path / SPEC / "values.csv"
    values.write_text(values.read_text().replace("nf,ss_hot,", "nf,ss_hot,9"))
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert "row nf at ss_hot differs" in errors


def test_refuses_figure_left_out_at_one_corner(tmp_path, capsys):
    fake_project(tmp_path)
    path = tmp_path / SPEC / "model/tt/command.log"
    path.write_text(path.read_text().replace("sfdr_db", "# sfdr_db"))
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert "prints sfdr_db, which another corner does not" in errors


def test_refuses_two_tone_without_p1db(tmp_path, capsys):
    fake_project(tmp_path)
    (tmp_path / TWO_TONE_LOG).write_text("iip3_dbm = -5.3\n")
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert "prints no p1db_in_dbm (make two-tone)" in errors


def test_refuses_stale_results(tmp_path, capsys):
    fake_project(tmp_path)
    later = time.time() + 10
    os.utime(tmp_path / "netlist/lna_tank.spice", (later, later))
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert "older than netlist/lna_tank.spice" in errors


@pytest.mark.parametrize("relative", ["doc/lna_core_layout.png", "layout/lna_core.py", "benches/board.spice",
                                      "doc/lna_macro_layout.png", MACRO_GDS])
def test_refuses_missing_input(tmp_path, capsys, relative):
    fake_project(tmp_path)
    (tmp_path / relative).unlink()
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert f"{relative}: missing" in errors
    assert written(tmp_path) == []


def test_refuses_macro_port_left_out_or_twice(tmp_path, capsys):
    fake_project(tmp_path)
    macro(tmp_path / MACRO_GDS, ports=[port for port in datasheet.MACRO_PORTS if port != "IBIAS"], twice=["EN"])
    status, errors = generate(tmp_path, capsys)
    assert status == 1
    assert "labels port IBIAS 0 times, not once (make macro)" in errors
    assert "labels port EN 2 times, not once (make macro)" in errors
    assert written(tmp_path) == []


def test_pins_follow_the_layout():
    inputs = datasheet.Inputs(ROOT)
    cells = {cell["name"]: cell for cell in tomllib.loads((ROOT / "signoff/lna.toml").read_text())["cell"]}
    pins, size = datasheet.read_pins(inputs, "layout/lna_core.py", cells["lna_core"]["ports"].split())
    assert inputs.problems == []
    assert size == (396.0, 221.0)
    assert [(pin["edge"], pin["pin"]) for pin in pins] == [
        ("left", "IN"), ("left", "DEGEN"), ("left", "VSS"),
        ("bottom", "EN"), ("bottom", "IBIAS"), ("bottom", "LOWGAIN"), ("bottom", "OUT"), ("bottom", "VSS"),
        ("top", "TANK"), ("top", "VDD"), ("top", "VDDO")]


def test_run_log_figures():
    print("test: a figure printed twice must agree to rounding, and the first value is kept")
    import runlog
    found, clashes = runlog.figures("a = 1.5\nnoise\n  a = 1.500001\nb = 2 V\nb = 3\nc = nan\n")
    assert found == {"a": 1.5, "b": 2.0}
    assert clashes == [("b", 2.0, 3.0)]
