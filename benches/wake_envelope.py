"""RF envelope after EN rises"""

import math
import os
import sys
from pathlib import Path

import numpy as np

TONE_HZ = 2.44e9
WINDOW_PERIODS = 61
FINAL_WINDOWS = 8
LOAD_OHMS = 50.0
ENVELOPE_BAND_DB = 0.5
CURRENT_BAND = 0.01

# the slowest wake-up of the modes rows, at ss_cold
BIAS_SETTLED_S = 0.82e-6


def fail(message):
    sys.exit(f"wake_envelope: {message}")


def read_waveforms(path):
    """Time, EN at the pin, the output and the supply current, on a uniform step."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 2:
        fail(f"{path} does not hold four columns of samples")
    return table.T


def samples_per_period(time_s):
    step = (time_s[-1] - time_s[0]) / (len(time_s) - 1)
    if not np.allclose(np.diff(time_s), step, rtol=1e-3, atol=0):
        fail("the waveforms are not on a uniform step")
    points = step * TONE_HZ
    count = round(1 / points)
    if count < 8 or abs(count * points - 1) > 1e-4:
        fail(f"a step of {step:g} s does not divide the tone's period")
    return count, step


def rising_edge(time_s, volts):
    """Time at which EN first rises through half its final level, interpolated."""
    half = 0.5 * volts[-1]
    above = np.nonzero(volts >= half)[0]
    if len(above) == 0 or above[0] == 0:
        fail("EN never rises through half its final level")
    i = above[0]
    fraction = (half - volts[i - 1]) / (volts[i] - volts[i - 1])
    return time_s[i - 1] + fraction * (time_s[i] - time_s[i - 1])


def envelope(time_s, volts, points):
    """Tone amplitude over trailing windows of whole periods, slid by one period, with each window's end time."""
    length = WINDOW_PERIODS * points
    phasor = volts * np.exp(-2j * np.pi * TONE_HZ * time_s)
    running = np.concatenate(([0], np.cumsum(phasor)))
    ends = np.arange(length, len(time_s) + 1, points)
    amplitudes = 2 / length * np.abs(running[ends] - running[ends - length])
    return time_s[ends - 1], amplitudes


def period_mean(time_s, values, points):
    """Mean over one trailing period at every sample, with each window's end time."""
    running = np.concatenate(([0], np.cumsum(values)))
    ends = np.arange(points, len(values) + 1)
    return time_s[ends - 1], (running[ends] - running[ends - points]) / points


def settling_time(time_s, error, start_s):
    """End of the first window after which every later one stays inside the band, or start_s if all do."""
    later = time_s > start_s
    outside = np.nonzero(later & (error > 1))[0]
    if len(outside) == 0:
        return start_s
    last = outside[-1]
    if last + 1 >= len(time_s):
        fail("the run ends before the value stays inside its band")
    return time_s[last + 1]


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set, and the script must be run by signoff after the deck")
    folder = Path(os.environ["SIGNOFF_DIR"])
    time_s, enable, output, current = read_waveforms(folder / "wake.txt")
    points, step = samples_per_period(time_s)
    print(f"wake_envelope: {len(time_s)} samples, {points} per period, step {step * 1e12:.4f} ps", flush=True)
    en_rise = rising_edge(time_s, enable)

    # take the final amplitude from the last windows
    ends, amplitudes = envelope(time_s, output, points)
    final_windows = amplitudes[-1 - (FINAL_WINDOWS - 1) * WINDOW_PERIODS::WINDOW_PERIODS]
    if len(final_windows) != FINAL_WINDOWS or np.min(final_windows) <= 0:
        fail("the run is too short for the final windows")
    final = final_windows.mean()
    spread_db = 20 * np.log10(final_windows / final)
    span = FINAL_WINDOWS * WINDOW_PERIODS / TONE_HZ
    final_start = ends[-1] - span
    if final_start - en_rise < BIAS_SETTLED_S:
        fail(f"the final windows start {(final_start - en_rise) * 1e6:.3f} us after EN rises, "
             f"before the bias has settled ({BIAS_SETTLED_S * 1e6:g} us)")

    # time the envelope and the supply current
    error_db = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    settle = settling_time(ends, error_db / ENVELOPE_BAND_DB, en_rise)
    mean_ends, mean_current = period_mean(time_s, current, points)
    settled_current = mean_current[mean_ends > final_start].mean()
    current_error = np.abs(mean_current - settled_current) / (CURRENT_BAND * settled_current)
    current_settle = settling_time(mean_ends, current_error, en_rise)

    power_dbm = 10 * math.log10(final ** 2 / (2 * LOAD_OHMS) / 1e-3)
    print(f"wake_envelope: EN at half swing at {en_rise * 1e9:.3f} ns, final windows from "
          f"{(final_start - en_rise) * 1e6:.3f} us after it", flush=True)
    print("wake_envelope: final windows, dB from their mean: " + " ".join(f"{value:+.4f}" for value in spread_db))
    print(f"envelope_settle_us = {(settle - en_rise) * 1e6:.4f}")
    print(f"output_power_dbm = {power_dbm:.3f}")
    print(f"final_spread_db = {np.max(np.abs(spread_db)):.4f}")
    print(f"current_wake_up_us = {(current_settle - en_rise) * 1e6:.4f}")
    print(f"idd_settled_ma = {settled_current * 1e3:.3f}")


if __name__ == "__main__":
    main()
