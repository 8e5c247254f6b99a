"""Command line of the coil calculator"""

import argparse
import os
import sys

from mazecoil import process
from mazecoil.coilfile import GeometryError, load
from mazecoil.emit import subcircuit, write_all
from mazecoil.spiral import Coil, skin_depth

FREQUENCY = 2.44e9


def run_coils(path):
    try:
        geometries = load(path)
    except GeometryError as error:
        for message in error.messages:
            print(f"refused: {message}", file=sys.stderr)
        print("refused: no coil file written", file=sys.stderr)
        return 1

    command = f"python3 -m mazecoil coils {path}"
    folder = os.path.dirname(path) or "."
    coils = [Coil(geometry) for geometry in geometries]
    texts = {os.path.join(folder, f"{coil.geometry.name}.spice"): subcircuit(coil, command) for coil in coils}

    # Report at the typical corner
    corner = process.TYPICAL
    print(f"corner tt: tm2_rsheet {corner['tm2_rsheet']:g} ohm/sq, sub_rho {corner['sub_rho']:g} ohm m, "
          f"{corner['temperature']:g} C")
    print(f"substrate depth cap {process.SUBSTRATE_THICKNESS * 1e6:g} um, the {process.SUBSTRATE_THICKNESS_SOURCE}")
    silicon = skin_depth(10e9, 1 / corner["sub_rho"]) * 1e3
    print(f"silicon skin depth at 10 GHz {silicon:.2f} mm, deeper than the substrate, so Rsi is quasi-static")
    header = f"{'coil':<9}{'L 2.44G':>10}{'Ls0':>9}{'R_dc':>10}{'peak Q':>8}{'f_peak':>10}{'Q 2.44G':>9}"
    print(header)
    print(f"{'':<9}{'nH':>10}{'nH':>9}{'ohm':>10}{'':>8}{'GHz':>10}{'':>9}")
    for coil in coils:
        inductance = float(coil.inductance(FREQUENCY)) * 1e9
        q_peak, f_peak = coil.peak_q()
        q_band = float(coil.quality_factor(FREQUENCY))
        print(f"{coil.geometry.name:<9}{inductance:>10.3f}{coil.ls0 * 1e9:>9.3f}{coil.dc_resistance():>10.3f}"
              f"{q_peak:>8.2f}{f_peak / 1e9:>10.2f}{q_band:>9.2f}")

    write_all(texts)
    for file in texts:
        print(f"wrote {file}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mazecoil", description="Spiral coil calculator")
    commands = parser.add_subparsers(dest="command", required=True)
    coils = commands.add_parser("coils", help="check a coil geometry file and write its subcircuits beside it")
    coils.add_argument("geometry", help="TOML file of coil geometries, e.g. coils/coils.toml")
    arguments = parser.parse_args(argv)
    if arguments.command == "coils":
        return run_coils(arguments.geometry)
    return 2


if __name__ == "__main__":
    sys.exit(main())
