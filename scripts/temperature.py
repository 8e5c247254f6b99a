#!/usr/bin/env python3
"""LNA gain and noise against temperature"""

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runlog  # noqa: E402
from runlog import TEMPERATURE_COLUMNS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lna.toml"
BOARD = "benches/board.spice"
CORE_GDS = "build/gds/lna_core.gds"
COMMAND = "make temperature"
CORNER = "tt"
TEMPERATURES = (-40, -15, 10, 35, 60, 85)
SUPPLIES = (1.08, 1.2, 1.32)
JOBS = 2
OUT = "build/temperature"
CSV_NAME = "temperature.csv"
PLOT = "doc/temperature.png"

# Bench and figure of each column. nf_center_db is point 8 of the noise
# bench's 17, which lies at exactly 2.44 GHz.
FIGURES = {"s21_db": ("sparam", "s21_db"), "nf_center_db": ("noise", "nf_center_db")}
COLUMNS = TEMPERATURE_COLUMNS
TITLES = {"s21_db": "S21 at 2.44 GHz (dB)", "nf_center_db": "NF at 2.44 GHz, 290 K source (dB)"}
COLOURS = ["tab:blue", "black", "tab:red"]
PLOT_SIZE = (6.4, 3.2)
PLOT_DPI = 100



class Failed(Exception):
    pass


def board_defaults():
    """The board's own .param values (lowgain and the VSS wire)."""
    defaults = {}
    for line in (ROOT / BOARD).read_text().splitlines():
        if line.lower().startswith(".param"):
            defaults |= dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    if not defaults:
        raise Failed(f"{BOARD} sets no .param, so the nominal board is not known")
    return defaults


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise Failed(f"{BOARD}: {text!r} is not a number")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short=7", "HEAD")
        changed = git("status", "--porcelain", "--", "netlist", "layout", "benches", "coils", "signoff")
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failed(f"git cannot name the commit ({error})")
    return head + (" with local changes to the design" if changed else "")


def simulate(pinned, log_path):
    command = ["signoff", "sim", CONFIG, *sorted({bench for bench, _ in FIGURES.values()}),
               "--corner", CORNER, "--samples", "0", "-j", str(JOBS), "--out", f"{OUT}/runs",
               "--at", "temp=" + ",".join(f"{value:g}" for value in TEMPERATURES),
               "--at", "vdd=" + ",".join(f"{value:g}" for value in SUPPLIES)]
    command += [f"--at={name}={value}" for name, value in pinned.items()]
    print("temperature: " + " ".join(command), flush=True)
    started = time.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise Failed(f"signoff cannot be started ({error})")
        lines = []
        for line in process.stdout:
            log.write(line)
            lines.append(line.rstrip("\n"))
        status = process.wait()
    print(f"temperature: signoff sim exited with {status} after {time.monotonic() - started:.0f} s, "
          f"log in {log_path.relative_to(ROOT)}", flush=True)
    if status not in (0, 1):
        tail = "\n".join(lines[-30:])
        raise Failed(f"signoff sim could not run (exit {status}), last lines:\n{tail}")
    return lines, status


def read_points(lines, pinned):
    """Figures of each (bench, temperature, supply) from signoff's summary lines."""
    points = {}
    for line in lines:
        label, separator, summary = line.partition(": ")
        words = label.split()
        if not separator or len(words) < 2 or words[0] not in {bench for bench, _ in FIGURES.values()}:
            continue
        bench, corner, settings = words[0], words[1], dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if corner != CORNER or set(settings) != {"temp", "vdd", *pinned}:
            continue
        if any(not math.isclose(float(settings[name]), value) for name, value in pinned.items()):
            continue
        key = (bench, float(settings["temp"]), float(settings["vdd"]))
        if key in points:
            raise Failed(f"signoff printed {bench} at {key[1]:g} C and {key[2]:g} V twice")
        folder = re.sub(r"[ =]", "_", " ".join(words[1:]))
        points[key] = (read_log(ROOT / OUT / "runs/spec" / bench / folder / "run.log"), summary)
    return points


def read_log(path):
    """Figures that a run printed as name = number."""
    try:
        text = path.read_text()
    except OSError:
        return {}
    figures, clashes = runlog.figures(text)
    for name, first, second in clashes:
        raise Failed(f"{path.relative_to(ROOT)} prints {name} as both {first:g} and {second:g}")
    return figures


def collect(points):
    rows, problems = [], []
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            row = {"temp_c": temperature, "vdd_v": supply}
            for column, (bench, figure) in FIGURES.items():
                found = next((value for (name, temp, vdd), value in points.items()
                              if name == bench and math.isclose(temp, temperature)
                              and math.isclose(vdd, supply)), None)
                if found is None:
                    problems.append(f"{bench} at {temperature} C and {supply:g} V: no run was printed")
                elif (figure not in found[0] or not math.isfinite(found[0][figure])
                      or not re.search(rf"(^|, ){figure}=[-+.\d]", found[1])):
                    problems.append(f"{bench} at {temperature} C and {supply:g} V printed no {figure}, signoff says: "
                                    f"{found[1]}")
                else:
                    row[column] = found[0][figure]
            rows.append(row)
    if problems:
        raise Failed("missing points:\n" + "\n".join(problems))
    return rows


def write_csv(path, rows, comment):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({"temp_c": f"{row['temp_c']:g}", "vdd_v": f"{row['vdd_v']:g}",
                             **{column: f"{row[column]:.4f}" for column in FIGURES}})


def read_csv(path):
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise Failed(f"{path}: unreadable ({error})")
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise Failed(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
    try:
        rows = [{name: float(value) for name, value in row.items()} for row in reader]
    except (TypeError, ValueError) as error:
        raise Failed(f"{path}: a value is not a number ({error})")
    missing = [f"{temperature} C and {supply:g} V" for temperature in TEMPERATURES for supply in SUPPLIES
               if not any(math.isclose(row["temp_c"], temperature) and math.isclose(row["vdd_v"], supply)
                          for row in rows)]
    if missing:
        raise Failed(f"{path}: holds no point at " + ", ".join(missing))
    return rows


def plot(path, rows, label, first_cut=None):
    figure, axes = plt.subplots(1, 2, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for axis, column in zip(axes, FIGURES):
        for index, supply in enumerate(SUPPLIES):
            for data, style, name in ((rows, "-", f"{supply:g} V"), (first_cut, "--", None)):
                if not data:
                    continue
                chosen = sorted((row["temp_c"], row[column]) for row in data if math.isclose(row["vdd_v"], supply))
                axis.plot(*zip(*chosen), style, color=COLOURS[index], lw=1, marker=".", ms=4, label=name)
        axis.set_xlabel("Temperature (C)", fontsize=8)
        axis.set_title(TITLES[column], fontsize=8)
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=7)
    if first_cut:
        axes[0].plot([], [], "-", color="0.4", lw=1, label=label)
        axes[0].plot([], [], "--", color="0.4", lw=1, label="first cut")
    axes[0].legend(fontsize=6)
    figure.suptitle(f"tt process, extracted core, {label} ({COMMAND})", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="S21 and NF at 2.44 GHz against temperature and supply at tt")
    parser.add_argument("--first-cut", type=Path, help="CSV of an earlier run, drawn dashed")
    parser.add_argument("--plot", default=PLOT, help=f"picture to write (default {PLOT})")
    arguments = parser.parse_args(argv)

    try:
        if not (ROOT / CORE_GDS).is_file():
            raise Failed(f"no {CORE_GDS}, run make layout")
        first_cut = read_csv(arguments.first_cut) if arguments.first_cut else None
        defaults = board_defaults()

        # Hold each row's own lowgain and VSS wire at the board's values, so
        # that every row of the two benches shares the same 36 runs
        pinned = {name: spice_number(value) for name, value in defaults.items()}

        out = ROOT / OUT
        out.mkdir(parents=True, exist_ok=True)
        revision = commit()
        lines, status = simulate(pinned, out / "signoff.log")
        rows = collect(read_points(lines, pinned))

        # Refuse a run on the core's schematic
        closing = next((line for line in lines if line.startswith("Not a sign-off.")), None)
        if closing is None or "lna_core" in closing:
            raise Failed(f"signoff does not say that lna_core was extracted: {closing or '(no closing line)'}")
        if status == 1:
            print("temperature: some rows are outside their limits at these conditions (not judged here):")
            for line in lines:
                if line.startswith("row ") and ", met" not in line.split(":")[0]:
                    print(f"  {line}")

        # Write the table and the picture
        comment = (f"S21 and NF at 2.44 GHz, tt process, extracted core, written by {COMMAND} "
                   f"(scripts/temperature.py) on commit {revision}")
        write_csv(out / CSV_NAME, rows, comment)
        print(f"temperature: wrote {OUT}/{CSV_NAME}")
        for row in rows:
            print(f"temperature: {row['temp_c']:4g} C {row['vdd_v']:4g} V  S21 {row['s21_db']:7.3f} dB  "
                  f"NF {row['nf_center_db']:6.3f} dB")
        plot(ROOT / arguments.plot, rows, f"commit {revision}", first_cut)
        print(f"temperature: wrote {arguments.plot}")
    except Failed as failure:
        print(f"temperature: failed, {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
