"""Command line of the coil calculator"""

import argparse
import os
import sys

from mazecoil import coupling, inductor2, process
from mazecoil.coilfile import GeometryError, load
from mazecoil.emit import COUPLED, coupled_subcircuit, subcircuit, write_all
from mazecoil.spiral import Coil, Geometry, skin_depth
from mazecoil import strap

FREQUENCY = 2.44e9


def row(coil, label):
    inductance = float(coil.inductance(FREQUENCY)) * 1e9
    q_peak, f_peak = coil.peak_q()
    q_band = float(coil.quality_factor(FREQUENCY))
    resonance = coil.self_resonance()
    self_text = "-" if resonance is None else f"{resonance / 1e9:.2f}"
    return (f"{label:<14}{inductance:>10.3f}{coil.ls0 * 1e9:>9.3f}{coil.dc_resistance():>10.3f}"
            f"{q_peak:>8.2f}{f_peak / 1e9:>10.2f}{q_band:>9.2f}{self_text:>9}")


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

    # Couple the coils when the file places them in the macro
    placed = all(coil.geometry.centre is not None for coil in coils)
    pairs = coupling.pairs(coils) if placed else []
    if placed:
        texts[os.path.join(folder, f"{COUPLED}.spice")] = coupled_subcircuit(coils, pairs, command)

    # Report at the typical corner
    corner = process.TYPICAL
    print(f"corner tt: tm2_rsheet {corner['tm2_rsheet']:g} ohm/sq, sub_rho {corner['sub_rho']:g} ohm m, "
          f"{corner['temperature']:g} C")
    print(f"substrate depth cap {process.SUBSTRATE_THICKNESS * 1e6:g} um, the {process.SUBSTRATE_THICKNESS_SOURCE}")
    silicon = skin_depth(10e9, 1 / corner["sub_rho"]) * 1e3
    print(f"silicon skin depth at 10 GHz {silicon:.2f} mm, deeper than the substrate, so Rsi is quasi-static")
    header = (f"{'coil':<14}{'L 2.44G':>10}{'Ls0':>9}{'R_dc':>10}{'peak Q':>8}{'f_peak':>10}{'Q 2.44G':>9}"
              f"{'f_self':>9}")
    print(header)
    print(f"{'':<14}{'nH':>10}{'nH':>9}{'ohm':>10}{'':>8}{'GHz':>10}{'':>9}{'GHz':>9}")
    for coil in coils:
        print(row(coil, coil.geometry.name))

        # Show a shielded coil beside the same coil bare
        if coil.geometry.shield is not None:
            bare = Coil(Geometry(**{**coil.geometry.__dict__, "shield": None}))
            print(row(bare, f"{coil.geometry.name} bare"))
    for coil in coils:
        shield = coil.geometry.shield
        if shield is not None:
            parts = ", ".join(f"{part} {value:.3f}" for part, value in coil.shield_parts.items())
            print(f"{coil.geometry.name} shield on {shield.layer}: C_shield {coil.shield_capacitance * 1e15:.1f} fF, "
                  f"R_shield {coil.shield_resistance:.3f} ohm ({parts}), C to SUB "
                  f"{coil.capacitance_to_sub() * 1e15:.1f} fF")
    if pairs:
        print(f"{'pair':<20}{'M':>10}{'k':>9}{'distance':>10}")
        print(f"{'':<20}{'nH':>10}{'%':>9}{'um':>10}")
    for pair in pairs:
        print(f"{pair.first + ' ' + pair.second:<20}{pair.mutual * 1e9:>10.4f}{pair.k * 100:>9.3f}"
              f"{pair.distance:>10.1f}")

    write_all(texts)
    for file in texts:
        print(f"wrote {file}")
    return 0


def run_inductor2(folder, paths):
    files = []
    for path in paths:
        try:
            files.append((path, load(path)))
        except GeometryError as error:
            for message in error.messages:
                print(f"refused: {message}", file=sys.stderr)
            print("refused: no inductor2 file written", file=sys.stderr)
            return 1
    geometries, skipped = inductor2.gather(files)
    for name, path, earlier in skipped:
        print(f"{name} of {path} left out: taken from {earlier}")

    command = f"python3 -m mazecoil inductor2 {folder} {' '.join(paths)}"
    coils = [Coil(geometry) for geometry in geometries]
    try:
        texts = {os.path.join(folder, f"{inductor2.DEVICE}.spice"): inductor2.model(coils, command)}
    except inductor2.InductorError as error:
        print(f"refused: {error}", file=sys.stderr)
        print("refused: no inductor2 file written", file=sys.stderr)
        return 1
    texts.update({os.path.join(folder, f"{geometry.name}.spice"): inductor2.schematic(geometry, command)
                  for geometry in geometries})

    # Report each coil's instance
    for geometry in geometries:
        print(f"{geometry.name:<10}{inductor2.instance(geometry)}")

    os.makedirs(folder, exist_ok=True)
    write_all(texts)
    for file in texts:
        print(f"wrote {file}")
    return 0


def run_straps(path):
    try:
        chains = strap.load(path)
    except strap.StrapError as error:
        print(f"refused: {error}", file=sys.stderr)
        print("refused: no strap file written", file=sys.stderr)
        return 1

    command = f"python3 -m mazecoil straps {path}"
    folder = os.path.dirname(path) or "."
    texts = {os.path.join(folder, f"{chain}.spice"): strap.subcircuit(chain, pieces, command)
             for chain, pieces in chains.items()}

    # Report at the typical corner
    print(f"{'strap':<22}{'length':>8}{'width':>8}{'R':>9}{'L':>9}")
    print(f"{'':<22}{'um':>8}{'um':>8}{'mohm':>9}{'pH':>9}")
    for chain, pieces in chains.items():
        for piece, length, width in pieces:
            resistance = process.TM2_RSHEET_TYPICAL * length / width * 1e3
            print(f"{chain + '.' + piece:<22}{length:>8g}{width:>8g}{resistance:>9.1f}"
                  f"{strap.inductance(length, width) * 1e12:>9.1f}")

    write_all(texts)
    for file in texts:
        print(f"wrote {file}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mazecoil", description="Spiral coil calculator")
    commands = parser.add_subparsers(dest="command", required=True)
    coils = commands.add_parser("coils", help="check a coil geometry file and write its subcircuits beside it")
    coils.add_argument("geometry", help="TOML file of coil geometries, e.g. coils/coils.toml")
    straps = commands.add_parser("straps", help="write the subcircuits of straight TopMetal2 straps beside their file")
    straps.add_argument("geometry", help="TOML file of straps, e.g. coils/straps.toml")
    device = commands.add_parser("inductor2", help="write the kit's inductor2 as every coil's circuit, and each "
                                                    "coil's subcircuit as one inductor2, into a folder")
    device.add_argument("folder", help="folder to write, e.g. coils/inductor2")
    device.add_argument("geometry", nargs="+", help="coil files; a coil takes its first file's form, e.g. "
                                                    "coils/shielded/coils.toml coils/coils.toml")
    arguments = parser.parse_args(argv)
    if arguments.command == "inductor2":
        return run_inductor2(arguments.folder, arguments.geometry)
    if arguments.command == "coils":
        return run_coils(arguments.geometry)
    if arguments.command == "straps":
        return run_straps(arguments.geometry)
    return 2


if __name__ == "__main__":
    sys.exit(main())
