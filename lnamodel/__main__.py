"""Command line of the LNA model"""

import argparse
import math
import sys
from pathlib import Path

from lnamodel import model, spice, sweeps, twotone

ROOT = Path.cwd()


def bench(low_gain=False, runs=("ac", "two-tone")):
    """A command bench: block simulations, the model's figures, and the transistor runs it is held to.

    runs names the transistor runs of the whole amplifier: the AC run that the
    model's S21 is held to, the two-tone transients that its IIP3 is held to,
    or both.
    """
    folder, header, netlist = model.signoff_run()
    corner = model.corner_from_environment()
    mode = "low gain" if low_gain else "high gain"

    # Block simulations
    print(f"model: block simulations at {corner.name} in {mode}", flush=True)
    record = model.simulate_blocks(folder, header, netlist, ROOT, corner, low_gain)
    model.save(record, folder / "model.json")
    amplifier = model.Model(record, netlist, ROOT, corner)
    print_devices(amplifier)
    print_noise(amplifier)

    # Model figures
    s21 = amplifier.s21_db()
    s11 = max(20 * math.log10(abs(amplifier.s_parameters(f)[0, 0])) for f in model.BAND)
    nf = max(amplifier.nf_db(f) for f in model.BAND)
    stages, iip3 = amplifier.intercepts()
    sfdr = model.sfdr_db(iip3, nf, model.CHANNEL)
    figures = {"s21_db": s21, "s11_max_db": s11, "nf_db": nf}
    figures.update({f"iip3_{name}_dbm": value for name, value in stages.items()})
    figures.update({"iip3_dbm": iip3, "sfdr_db": sfdr})

    # Transistor runs of the whole amplifier, held against the model only
    if "ac" in runs:
        print(f"model: transistor AC run of the amplifier in {mode}", flush=True)
        transistor_s21 = twotone.transistor_s21(folder / "transistor_ac", header, netlist, ROOT, low_gain)
        figures.update({"transistor_s21_db": transistor_s21, "s21_error_db": s21 - transistor_s21})
    if "two-tone" in runs:
        print(f"model: two-tone transients of the amplifier in {mode}", flush=True)
        weak = twotone.LOW_GAIN_WEAK_LEVELS_DBM if low_gain else twotone.WEAK_LEVELS_DBM
        levels = twotone.two_tone(folder / "transistor_two_tone", header, netlist, ROOT, weak, low_gain=low_gain)
        twotone.write_csv(folder / "transistor_two_tone.csv", levels)
        transistor_iip3, spread = twotone.weak_intercept(levels, weak)
        figures.update({"transistor_iip3_dbm": transistor_iip3, "transistor_iip3_spread_db": spread,
                        "iip3_error_db": iip3 - transistor_iip3})
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


def print_devices(amplifier):
    print(f"{'device':<40}{'I_D mA':>8}{'g_m mS':>8}{'g_ds mS':>8}{'g_mb mS':>8}"
          f"{'g2 mA/V2':>10}{'g3 mA/V3':>10}{'gamma':>7}")
    boltzmann = 1.380649e-23
    for device in amplifier.devices:
        # Leave gamma out for a device that is off or in triode, such as a mode switch
        gamma = "-"
        if device.gm > max(device.gds, 1e-6):
            gamma = f"{device.drain_noise / (4 * boltzmann * amplifier.corner.kelvin * device.gm):.2f}"
        print(f"{device.name:<40}{device.current * 1e3:>8.3f}{device.gm * 1e3:>8.2f}{device.gds * 1e3:>8.2f}"
              f"{device.gmb * 1e3:>8.2f}{device.taylor[(2, 0, 0)] * 1e3:>10.2f}{device.taylor[(3, 0, 0)] * 1e3:>10.2f}"
              f"{gamma:>7}", flush=True)


def print_noise(amplifier):
    shares = amplifier.noise_contributions()
    added = sum(shares.values())
    print(f"noise at 2.44 GHz, noise factor {1 + added:.3f} ({10 * math.log10(1 + added):.2f} dB), "
          "and each source's part of F - 1")
    for label, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= 0.005 * added:
            print(f"  {label:<40}{share:>8.4f}{100 * share / added:>7.1f} %")
    rest = sum(share for share in shares.values() if share < 0.005 * added)
    print(f"  {'the rest, each under 0.5 %':<40}{rest:>8.4f}{100 * rest / added:>7.1f} %", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lnamodel")
    parser.add_argument("command", choices=["bench", "sweeps"])
    parser.add_argument("--config", default="signoff/lna.toml", help="configuration whose corners the sweeps cover")
    parser.add_argument("--low-gain", action="store_true", help="bench: the amplifier with LOWGAIN high")
    parser.add_argument("--transistors", choices=["ac", "two-tone", "both"], default="both",
                        help="bench: the transistor runs that the model is held to (default both)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            runs = ("ac", "two-tone") if arguments.transistors == "both" else (arguments.transistors,)
            return bench(arguments.low_gain, runs)
        return sweeps.run(arguments.config, ROOT)
    except spice.BlockError as error:
        print(f"model: block simulation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
