"""Two-tone runs of the whole amplifier"""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lnamodel.amplifier import SWITCH_GATE
from lnamodel.blocks import LOAD_OHMS, SOURCE_OHMS, amplifier
from lnamodel.distortion import intercept
from lnamodel.spice import BlockError, read_figures, read_table, run

CENTRE_HZ = 2.44e9

TONES_HZ = (2.44e9, 2.46e9)
IM3_HZ = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
WINDOW_S = 50e-9
SETTLE_S = 10e-9
STEP_S = 5e-12

# levels per tone, and the weakly nonlinear pair for IIP3
LEVELS_DBM = (-35.0, -30.0, -20.0, -19.0, -18.0, -16.0)
WEAK_LEVELS_DBM = (-35.0, -30.0)

# In low gain the products fall about 10 dB further below the fundamentals
LOW_GAIN_WEAK_LEVELS_DBM = (-30.0, -25.0)
INTERCEPT_AGREEMENT_DB = 0.3


class CompressionNotReached(ValueError):
    """The sweep ends before the gain falls by 1 dB"""


def amplitude(p_dbm):
    """Open-circuit peak voltage of a 50 ohm source whose available power is p_dbm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (p_dbm / 10))


def transistor_s21(folder, header, netlist, root, low_gain=False):
    """S21 in dB at 2.44 GHz from one AC run, as 2 V(rfout) over the source's open-circuit voltage."""
    lines = ["LNA gain at 2.44 GHz, 50 ohm ports"] + amplifier(header, netlist, root, low_gain=low_gain) + [
        "vsource source 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CENTRE_HZ:g} {CENTRE_HZ:g}",
        "let s21 = db(2 * v(rfout) / v(source))",
        "print s21",
        ".endc",
        ".end",
    ]
    log = run("transistor s21", folder, "\n".join(lines) + "\n")
    return read_figures("transistor s21", log, ["s21"])["s21"]


def two_tone_deck(header, netlist, root, p_dbm, step_s=STEP_S, low_gain=False):
    """Deck of one two-tone transient at p_dbm available per tone."""
    volts = amplitude(p_dbm)
    stop = SETTLE_S + WINDOW_S
    lines = [f"LNA two-tone transient, {p_dbm:g} dBm per tone"] + amplifier(header, netlist, root, low_gain=low_gain)

    # place both tones behind the source resistor, each at a fixed phase of 0
    lines += [
        f"vtone1 source tone2 dc 0 sin(0 {volts:.6e} {TONES_HZ[0]:g} 0 0 0)",
        f"vtone2 tone2 0 dc 0 sin(0 {volts:.6e} {TONES_HZ[1]:g} 0 0 0)",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran {step_s:g} {stop:g} {SETTLE_S:g} {step_s:g}",
        "linearize v(rfout)",
        "wrdata rfout.txt v(rfout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tone_powers(time_s, volts, frequencies_hz, window_s=WINDOW_S, load_ohms=LOAD_OHMS):
    """Power in dBm into the load at each frequency, from a DFT of the last window of a uniform waveform."""
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    step = (time_s[-1] - time_s[0]) / (len(time_s) - 1)
    if not np.allclose(np.diff(time_s), step, rtol=1e-4, atol=0):
        raise ValueError("the waveform is not sampled uniformly")
    count = int(round(window_s / step))
    if abs(count * step - window_s) > 1e-6 * window_s:
        raise ValueError(f"a window of {window_s:g} s is not a whole number of {step:g} s steps")
    if count > len(time_s):
        raise ValueError(f"the waveform is shorter than the {window_s:g} s window")

    # keep the last whole window
    time_s = time_s[-count:]
    volts = volts[-count:]
    powers = []
    for frequency in frequencies_hz:
        periods = frequency * window_s
        if abs(periods - round(periods)) > 1e-6:
            raise ValueError(f"{frequency:g} Hz does not fit whole periods into the window")
        phasor = 2 / count * np.sum(volts * np.exp(-2j * np.pi * frequency * time_s))
        power = abs(phasor) ** 2 / (2 * load_ohms)
        powers.append(10 * math.log10(power / 1e-3) if power > 0 else -math.inf)
    return powers


def two_tone(folder, header, netlist, root, levels_dbm, step_s=STEP_S, low_gain=False):
    """Powers in dBm of both tones and both IM3 products at the output, one transient for each level."""
    results = []
    for p_dbm in levels_dbm:
        block = f"two-tone at {p_dbm:g} dBm"
        level_folder = Path(folder) / f"p{p_dbm:+g}dBm"
        started = time.monotonic()
        run(block, level_folder, two_tone_deck(header, netlist, root, p_dbm, step_s, low_gain))
        table = read_table(block, level_folder / "rfout.txt", 2, min_rows=2)
        try:
            fundamentals = tone_powers(table[:, 0], table[:, 1], TONES_HZ)
            products = tone_powers(table[:, 0], table[:, 1], IM3_HZ)
        except ValueError as error:
            raise BlockError(block, f"{level_folder / 'rfout.txt'}: {error}") from error
        seconds = time.monotonic() - started
        print(f"two-tone: {p_dbm:g} dBm per tone, fundamentals {fundamentals[0]:.2f} {fundamentals[1]:.2f} dBm, "
              f"IM3 {products[0]:.2f} {products[1]:.2f} dBm, {seconds:.0f} s", flush=True)
        results.append({"p_in_dbm": p_dbm, "fundamental_dbm": fundamentals, "im3_dbm": products})
    return results


def compression_point(p_in_dbm, p_fund_dbm):
    """Input power per tone where the gain of either tone first falls 1 dB below its value at the lowest level."""
    p_in = np.asarray(p_in_dbm, dtype=float)
    order = np.argsort(p_in)
    p_in = p_in[order]
    gains = np.asarray(p_fund_dbm, dtype=float).reshape(len(p_in), -1)[order] - p_in[:, None]

    points = []
    for tone in range(gains.shape[1]):
        drop = gains[0, tone] - gains[:, tone]
        beyond = np.nonzero(drop >= 1.0)[0]
        if len(beyond) == 0:
            raise CompressionNotReached(
                f"the gain of tone {tone + 1} falls at most {drop.max():.2f} dB up to {p_in[-1]:g} dBm, "
                "so the sweep does not reach 1 dB compression")
        upper = beyond[0]
        lower = upper - 1
        fraction = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
        points.append(p_in[lower] + fraction * (p_in[upper] - p_in[lower]))
    return min(points)


def write_csv(path, results):
    """Write the swept levels and the output powers."""
    lines = ["p_in_dbm,p_2440mhz_dbm,p_2460mhz_dbm,p_im3_2420mhz_dbm,p_im3_2480mhz_dbm"]
    for row in results:
        values = [row["p_in_dbm"], *row["fundamental_dbm"], *row["im3_dbm"]]
        lines.append(",".join(f"{value:.4f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def weak_intercept(results, levels_dbm=WEAK_LEVELS_DBM):
    """IIP3 from the two weakly nonlinear levels: the mean of their intercepts, and their spread."""
    rows = {row["p_in_dbm"]: row for row in results}
    intercepts = [float(intercept(p, rows[p]["fundamental_dbm"], rows[p]["im3_dbm"])) for p in levels_dbm]
    for p, value in zip(levels_dbm, intercepts):
        print(f"two-tone: intercept from {p:g} dBm is {value:.2f} dBm", flush=True)
    return sum(intercepts) / len(intercepts), max(intercepts) - min(intercepts)


def sweep_figures(results):
    """IIP3, its spread and the 1 dB compression point of a sweep. Stops where the weak levels disagree."""
    iip3, spread = weak_intercept(results)
    if spread > INTERCEPT_AGREEMENT_DB:
        sys.exit(f"two-tone: the intercepts from {WEAK_LEVELS_DBM[0]:g} and {WEAK_LEVELS_DBM[1]:g} dBm differ by "
                 f"{spread:.2f} dB, more than {INTERCEPT_AGREEMENT_DB} dB, so these levels are not weakly "
                 "nonlinear here")
    try:
        p1db = compression_point([row["p_in_dbm"] for row in results], [row["fundamental_dbm"] for row in results])
    except ValueError as error:
        sys.exit(f"two-tone: {error}")
    return iip3, spread, p1db


def without_switch(netlist_text):
    """The extracted core with the low-gain switch's fingers left out, and how many were."""
    kept, dropped = [], 0
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and words[5] == "sg13_lv_pmos" and words[2] == SWITCH_GATE:
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def switch_comparison():
    """High-gain two-tone sweeps of the amplifier as drawn and with its low-gain switch left out."""
    from lnamodel import model

    folder, header, netlist = model.signoff_run()
    root = Path.cwd()

    # write the core without the switch
    text, dropped = without_switch(Path(netlist).read_text())
    if dropped == 0:
        sys.exit(f"two-tone: {netlist} holds no sg13_lv_pmos finger with its gate on {SWITCH_GATE}")
    bare = folder / "core_without_switch.spice"
    bare.write_text(text)
    print(f"two-tone: {dropped} fingers of the switch left out in {bare}", flush=True)

    # sweep both, one ngspice run for each at a time
    cases = {"with_switch": netlist, "without_switch": bare}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(two_tone, folder / name, header, path, root, LEVELS_DBM)
                   for name, path in cases.items()}
        try:
            results = {name: future.result() for name, future in futures.items()}
        except BlockError as error:
            sys.exit(f"{error}")

    # intercepts and compression of each
    figures = {}
    for name, rows in results.items():
        write_csv(folder / f"{name}.csv", rows)
        print(f"two-tone: {name.replace('_', ' ')}", flush=True)
        iip3, spread, p1db = sweep_figures(rows)
        figures[f"iip3_{name}_dbm"] = iip3
        figures[f"spread_{name}_db"] = spread
        figures[f"p1db_in_{name}_dbm"] = p1db
    for row, bare_row in zip(results["with_switch"], results["without_switch"]):
        level = row["p_in_dbm"]
        drawn = float(intercept(level, row["fundamental_dbm"], row["im3_dbm"]))
        left_out = float(intercept(level, bare_row["fundamental_dbm"], bare_row["im3_dbm"]))
        print(f"two-tone: {level:g} dBm per tone, intercept {drawn:.2f} dBm with the switch, "
              f"{left_out:.2f} dBm without", flush=True)
    figures["switch_iip3_change_db"] = figures["iip3_with_switch_dbm"] - figures["iip3_without_switch_dbm"]
    figures["switch_p1db_change_db"] = figures["p1db_in_with_switch_dbm"] - figures["p1db_in_without_switch_dbm"]
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def main():
    from lnamodel import model

    if sys.argv[1:] == ["switch"]:
        return switch_comparison()
    if sys.argv[1:]:
        sys.exit(f"two-tone: unknown arguments {' '.join(sys.argv[1:])}; give none, or switch")
    folder, header, netlist = model.signoff_run()
    root = Path.cwd()
    corner = model.corner_from_environment()

    # sweep the levels
    try:
        results = two_tone(folder, header, netlist, root, LEVELS_DBM)
    except BlockError as error:
        sys.exit(f"{error}")
    write_csv(folder / "two_tone.csv", results)
    print(f"two-tone: wrote {folder / 'two_tone.csv'}", flush=True)

    # extract the intercept and the compression point
    iip3, _, p1db = sweep_figures(results)

    # the model's figures at the same corner
    print("two-tone: block simulations of the model", flush=True)
    try:
        record = model.simulate_blocks(folder / "model", header, netlist, root, corner)
    except BlockError as error:
        sys.exit(f"{error}")
    amplifier_model = model.Model(record, netlist, root, corner)
    _, model_iip3 = amplifier_model.intercepts()
    _, model_p1db = amplifier_model.two_tone([], model_iip3)
    if model_p1db is None:
        sys.exit("two-tone: the model's third-order terms expand the gain, so it has no 1 dB compression point")

    print(f"iip3_dbm = {iip3:.3f}")
    print(f"p1db_in_dbm = {p1db:.3f}")
    print(f"model_iip3_dbm = {model_iip3:.3f}")
    print(f"model_p1db_in_dbm = {model_p1db:.3f}")
    print(f"iip3_error_db = {model_iip3 - iip3:.3f}")
    print(f"p1db_error_db = {model_p1db - p1db:.3f}")


if __name__ == "__main__":
    main()
