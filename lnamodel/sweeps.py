"""Two-tone and dynamic-range sweeps of the model"""

import csv
import tomllib
from pathlib import Path

import numpy as np

from lnamodel import amplifier, model
from lnamodel.corners import worst

RUNS = Path("build/signoff/lna/spec/model")
LOW_GAIN_RUNS = Path("build/signoff/lna/spec/model_low_gain")
LOW_GAIN_TWO_TONE = LOW_GAIN_RUNS / "tt/transistor_two_tone.csv"
TRANSISTOR_TWO_TONE = Path("build/signoff/two_tone.sim.two_tone/spec/two_tone/tt/two_tone.csv")
TRANSISTOR_COLUMNS = ("p_in_dbm", "p_2440mhz_dbm", "p_2460mhz_dbm", "p_im3_2420mhz_dbm", "p_im3_2480mhz_dbm")
OUTPUT = Path("build/sweeps")
PLOTS = Path("doc")
POWERS = np.arange(-40.0, -4.0, 1.0)
LOW_GAIN_POWERS = np.arange(-40.0, 6.0, 1.0)
BANDWIDTHS = np.geomspace(1e6, 80e6, 41)


def corners(configuration):
    """Corner names of the configuration and of the files it includes, in their order."""
    names = []
    path = Path(configuration)
    data = tomllib.loads(path.read_text())
    if "include" in data:
        names += corners(data["include"])
    names += [corner["name"] for corner in data.get("corner", [])]
    return names


def load_corner(name, root, runs=RUNS):
    folder = runs / name
    record_path = folder / "model.json"
    netlist = folder / "cells.spice"
    for path in (record_path, netlist):
        if not path.is_file():
            raise SystemExit(f"sweeps: {path} is missing; run `signoff run signoff/lna.toml` (make signoff) first")
    record = model.load(record_path)
    return record, model.Model(record, netlist, root, amplifier.Corner(**record["corner"]))


def transistor_points(path=TRANSISTOR_TWO_TONE, command="make two-tone"):
    if not path.is_file():
        raise SystemExit(f"sweeps: {path} is missing; run {command} first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"sweeps: {path} holds no level")
    missing = [column for column in TRANSISTOR_COLUMNS if column not in rows[0]]
    if missing:
        raise SystemExit(f"sweeps: {path} has no column {', '.join(missing)}")
    # As the two-tone's intercept takes them: the mean of the two fundamentals
    # and the larger of the two IM3 products
    points = []
    for row in rows:
        try:
            power, low, high, im3_low, im3_high = (float(row[column]) for column in TRANSISTOR_COLUMNS)
        except ValueError:
            raise SystemExit(f"sweeps: {path} has an unreadable row {row}")
        points.append((power, (low + high) / 2, max(im3_low, im3_high)))
    return np.array(points)


def sweep_two_tone(corner_model, powers, file_name, mode):
    """The model's two-tone rows and compression point, written to a CSV and summarised."""
    stages, iip3 = corner_model.intercepts()
    rows, p1db = corner_model.two_tone(powers, iip3)
    with open(OUTPUT / file_name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["p_in_dbm", "fundamental_dbm", "im3_dbm"])
        writer.writerows([[f"{v:.3f}" for v in row] for row in rows])
    print(f"sweeps: model in {mode} at tt, IIP3 {iip3:.2f} dBm ("
          + ", ".join(f"{name} {value:.2f}" for name, value in stages.items())
          + "), 1 dB compression per tone " + (f"{p1db:.2f} dBm" if p1db is not None else "not reached"))
    return rows, p1db


def run(configuration, root):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    OUTPUT.mkdir(parents=True, exist_ok=True)
    names = corners(configuration)
    models = {name: load_corner(name, root)[1] for name in names}
    low_gain_models = {name: load_corner(name, root, LOW_GAIN_RUNS)[1] for name in names}

    # Two-tone sweeps at tt in both gain modes
    rows, p1db = sweep_two_tone(models["tt"], POWERS, "two_tone_tt.csv", "high gain")
    low_rows, low_p1db = sweep_two_tone(low_gain_models["tt"], LOW_GAIN_POWERS, "two_tone_low_gain_tt.csv",
                                        "low gain")

    points = transistor_points()
    low_points = transistor_points(LOW_GAIN_TWO_TONE, f"signoff run {configuration}")
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for label, table, compression, measured, style in (
            ("high gain", rows, p1db, points, "-"), ("low gain", low_rows, low_p1db, low_points, "--")):
        power, fundamental, im3 = np.array(table).T
        keep = power <= (compression + 3 if compression is not None else power[-1])
        axes.plot(power[keep], fundamental[keep], style, color="C0", label=f"model, fundamental, {label}")
        axes.plot(power[keep], im3[keep], style, color="C1", label=f"model, IM3, {label}")
        marker = "o" if label == "high gain" else "^"
        axes.plot(measured[:, 0], measured[:, 1], marker, color="C2", label=f"transistors, fundamental, {label}")
        axes.plot(measured[:, 0], measured[:, 2], marker, color="C3", label=f"transistors, IM3, {label}")
    axes.set_xlabel("input power per tone (dBm)")
    axes.set_ylabel("output power per tone (dBm)")
    axes.set_title("Two tones at 2.44 and 2.46 GHz, tt (model; transistors from make two-tone\n"
                   "in high gain and from the model_low_gain bench in low gain)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "sweeps_two_tone.png")
    plt.close(figure)

    # SFDR against channel bandwidth at every corner
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    table, at_channel = {}, {}
    for index, name in enumerate(names):
        for mode, corner_model, style in (("", models[name], "-"), (" low gain", low_gain_models[name], "--")):
            _, intercept = corner_model.intercepts()
            noise = max(corner_model.nf_db(f) for f in model.BAND)
            table[name + mode] = [model.sfdr_db(intercept, noise, b) for b in BANDWIDTHS]
            at_channel[name + mode] = model.sfdr_db(intercept, noise, model.CHANNEL)
            axes.semilogx(BANDWIDTHS / 1e6, table[name + mode], style, color=f"C{index}", label=name + mode)
    for mode in ("", " low gain"):
        corner, value = worst({name: at_channel[name + mode] for name in names}, lower_is_worse=True)
        print(f"sweeps: SFDR in 20 MHz in {mode.strip() or 'high gain'}, worst {value:.1f} dB at {corner}")
    with open(OUTPUT / "sfdr.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bandwidth_mhz", *table])
        for i, bandwidth in enumerate(BANDWIDTHS):
            writer.writerow([f"{bandwidth / 1e6:.3f}", *(f"{table[name][i]:.2f}" for name in table)])
    axes.axhline(58, color="grey", linestyle="--", linewidth=1, label="58 dB in 20 MHz (stretch row)")
    axes.set_xlabel("channel bandwidth (MHz)")
    axes.set_ylabel("SFDR (dB)")
    axes.set_title("Spurious-free dynamic range, model, high gain solid and low gain dashed", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "sweeps_sfdr.png")
    plt.close(figure)
    print(f"sweeps: wrote {OUTPUT / 'two_tone_tt.csv'}, {OUTPUT / 'two_tone_low_gain_tt.csv'}, {OUTPUT / 'sfdr.csv'}, "
          f"{PLOTS / 'sweeps_two_tone.png'} and {PLOTS / 'sweeps_sfdr.png'}")
    return 0
