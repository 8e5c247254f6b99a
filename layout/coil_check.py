"""Drawn coil against the calculator"""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mazecoil import inductor2  # noqa: E402
from mazecoil.coilfile import GeometryError, load  # noqa: E402
from mazecoil.spiral import Coil, wire_length  # noqa: E402
from layers import GDS, text  # noqa: E402

TOPMETAL2 = GDS["TopMetal2"]
TOPMETAL2_TEXT = text("TopMetal2")
LEAD_LAYERS = tuple(GDS[name] for name in ("TopMetal2", "TopVia2", "TopMetal1"))
LOOP_LAYERS = {name: GDS[name] for name in ("Metal1", "GatPoly", "Activ")}

# Flat directions of the octagon in degrees
FLATS = (0, 45, 90, 135)

DRAWN_TOLERANCE = 0.01
SPREAD_LIMIT = 0.10

WINDING = "P1"
GROUND = "SUB"
MAGICRC = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
MAGIC_TIMEOUT = 1800

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}


class CheckError(Exception):
    pass


@dataclass
class Result:
    name: str
    passed: bool
    text: str
    drawn: float = None
    calculated: float = None

    def line(self):
        return f"{self.name:18} {self.text}  {'pass' if self.passed else 'FAIL'}"


def read_layout(path, editable=False):
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout(editable)
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    return layout


def top_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} has no cell {name}")
    return cell


def spiral_region(layout, name):
    """TopMetal2 of the spiral subcell, merged, in the subcell's own frame."""
    cell = layout.cell(f"{name}_spiral")
    if cell is None:
        raise CheckError(f"no spiral subcell {name}_spiral")
    index = layout.find_layer(db.LayerInfo(*TOPMETAL2))
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise CheckError(f"no TopMetal2 in {name}_spiral")
    return region.merged()


def relative(drawn, calculated):
    return (drawn - calculated) / calculated


# Measure the wire length
def check_length(layout, geometry):
    try:
        region = spiral_region(layout, geometry.name)
    except CheckError as error:
        return Result("wire length", False, str(error))
    drawn = region.area() * layout.dbu**2 / geometry.width
    calculated = wire_length(geometry) * 1e6
    difference = relative(drawn, calculated)
    text = (f"drawn {drawn:.2f} um (area over {geometry.width:g} um), calculator {calculated:.2f} um, "
            f"{100 * difference:+.3f} %, bound {100 * DRAWN_TOLERANCE:g} %")
    return Result("wire length", abs(difference) <= DRAWN_TOLERANCE, text, drawn, calculated)


# Measure the diameters across the flats
def extents(region, dbu):
    """Outer and inner extent in um along each flat direction, by angle."""
    points = [point for polygon in region.each() for point in polygon.each_point_hull()]
    edges = [(edge.p1, edge.p2) for edge in region.edges().each()]
    found = {}
    for angle in FLATS:
        cosine, sine = math.cos(math.radians(angle)), math.sin(math.radians(angle))
        along = [point.x * cosine + point.y * sine for point in points]
        outer = (max(along) - min(along)) * dbu

        # Cross the line through the centre with every edge
        crossings = []
        for first, second in edges:
            across_first = -first.x * sine + first.y * cosine
            across_second = -second.x * sine + second.y * cosine
            if across_first == across_second or min(across_first, across_second) > 0 \
                    or max(across_first, across_second) < 0:
                continue
            share = across_first / (across_first - across_second)
            x = first.x + share * (second.x - first.x)
            y = first.y + share * (second.y - first.y)
            crossings.append(x * cosine + y * sine)
        ahead = [value for value in crossings if value > 0]
        behind = [value for value in crossings if value < 0]
        inner = (min(ahead) - max(behind)) * dbu if ahead and behind else None
        found[angle] = (outer, inner)
    return found


def check_diameters(layout, geometry):
    try:
        region = spiral_region(layout, geometry.name)
    except CheckError as error:
        return [Result("D_out", False, str(error)), Result("D_in", False, str(error))]

    # Take the subcell's origin as the centre, which must lie off the metal
    if not region.interacting(db.Region(db.Box(-1, -1, 1, 1))).is_empty():
        message = "the spiral subcell's origin lies on its metal, so it is not the spiral's centre"
        return [Result("D_out", False, message), Result("D_in", False, message)]

    found = extents(region, layout.dbu)
    results = []
    for name, position, calculated in (("D_out", 0, geometry.outer_diameter), ("D_in", 1, geometry.inner_diameter)):
        readings = {angle: values[position] for angle, values in found.items()}
        listed = ", ".join(f"{angle} deg " + ("none" if value is None else f"{value:.2f}")
                           for angle, value in readings.items())
        if any(value is None for value in readings.values()):
            results.append(Result(name, False, f"no empty interval through the centre on every flat ({listed})"))
            continue
        drawn = min(readings.values())
        difference = relative(drawn, calculated)
        text = (f"drawn {drawn:.2f} um ({listed}), calculator {calculated:.2f} um, "
                f"{100 * difference:+.3f} %, bound {100 * DRAWN_TOLERANCE:g} %")
        results.append(Result(name, abs(difference) <= DRAWN_TOLERANCE, text, drawn, calculated))
    return results


# Find closed loops under and around the spiral
def find_loops(layout, cell):
    """Holes of the merged shapes on each loop layer, as (layer, box in um); layers drawn."""
    loops, drawn = [], []
    for name, layer in LOOP_LAYERS.items():
        index = layout.find_layer(db.LayerInfo(*layer))
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        drawn.append(name)

        # Merge shapes that touch at a corner too, so a diagonal contact closes a loop
        for polygon in region.merged(False, 0).each():
            for hole in range(polygon.holes()):
                box = db.Polygon(list(polygon.each_point_hole(hole))).bbox().to_dtype(layout.dbu)
                loops.append((name, box))
    return loops, drawn


def check_loops(layout, cell, label="loops"):
    loops, drawn = find_loops(layout, cell)
    if not loops:
        listed = ", ".join(drawn) if drawn else "no loop layer"
        return Result(label, True, f"no closed loop on {listed}")
    listed = "; ".join(f"{name} around ({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f}) um"
                       for name, box in loops)
    return Result(label, False, f"{len(loops)} closed loop{'s' if len(loops) > 1 else ''}: {listed}")


# Label a flat copy for Magic
def winding_point(layout, top, name):
    """A point on the spiral's TopMetal2, in the top cell's frame."""
    spiral = layout.cell(f"{name}_spiral")
    index = layout.find_layer(db.LayerInfo(*TOPMETAL2))
    if spiral is None or index is None:
        raise CheckError(f"no spiral subcell {name}_spiral with TopMetal2 to label")
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.cell_index() == spiral.cell_index() and shapes.shape().is_valid():
            polygon = shapes.shape().polygon
            if polygon is not None and polygon.area() > 0:
                piece = polygon.transformed(shapes.trans()).decompose_convex()[0]
                corners = list(piece.each_point())
                return db.Point(round(sum(point.x for point in corners) / len(corners)),
                                round(sum(point.y for point in corners) / len(corners)))
        shapes.next()
    raise CheckError(f"no TopMetal2 of {name}_spiral is placed in {name}")


def winding_copy(source, name, target, whole=False):
    """Write a flat copy of the spiral alone, or of the whole coil, with one label on it, the SUB labels kept."""
    layout = read_layout(source, editable=True)
    top = top_cell(layout, name, source)
    point = winding_point(layout, top, name)

    # Drop the leads and the underpass, which the calculator's C_ox leaves out
    if not whole:
        for layer in LEAD_LAYERS:
            index = layout.find_layer(db.LayerInfo(*layer))
            if index is not None:
                top.shapes(index).clear()
    top.flatten(True)

    # Keep only the SUB labels
    grounds = 0
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        texts = [shape for shape in shapes.each(db.Shapes.STexts)]
        for shape in texts:
            if shape.text_string == GROUND:
                grounds += 1
            else:
                shapes.erase(shape)
    if grounds == 0:
        raise CheckError(f"{source} has no {GROUND} label on the tie ring")

    top.shapes(layout.layer(*TOPMETAL2_TEXT)).insert(db.Text(WINDING, db.Trans(point)))
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(target), options)


# Extract the copy with Magic
MAGIC_SCRIPT = """crashbackups stop
drc off
if {{[catch {{
    gds read {gds}
    if {{[cellname list exists {cell}] eq 0}} {{ error "the cell was not read" }}
    load {cell}
    select top cell
    extract style ngspice()
    extract all
    ext2spice cthresh 0
    ext2spice -o {cell}.spice
}} problem]}} {{
    puts "EXTRACTION FAILED: $problem"
}} else {{
    puts "EXTRACTION DONE"
}}
quit -noprompt
"""


def spice_value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if found is None:
        raise CheckError(f"unreadable capacitance {text!r} in Magic's netlist")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def read_extraction(folder, cell):
    """Capacitors as (node, node, F), the substrate's name and each node's type."""
    netlist, extracted = folder / f"{cell}.spice", folder / f"{cell}.ext"
    if not netlist.is_file() or not extracted.is_file():
        raise CheckError(f"Magic wrote no {netlist.name} or {extracted.name} in {folder}")

    # Substrate and node types from the extraction file
    substrate, types = None, {}
    for line in extracted.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 6 and words[0] in ("node", "substrate"):
            node = words[1].strip('"').rstrip("!")
            types[node] = words[6]
            if words[0] == "substrate":
                substrate = node
    if substrate is None:
        raise CheckError(f"{extracted} names no substrate node")

    capacitors = []
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            capacitors.append((words[1].rstrip("!"), words[2].rstrip("!"), spice_value(words[3])))
    return capacitors, substrate, types


def magic_capacitance(gds, cell, progress=None, whole=False):
    """Whole capacitance in F from the winding to SUB, from one Magic run on a flat copy.

    With whole, the copy keeps the leads and the underpass, which the winding
    then includes.

    The SUB net, the substrate node and any shield tied to them are one ground.
    Another net that couples to the winding fails the run, because its share
    would belong to neither side.
    """
    report = progress or (lambda text: None)
    executable = shutil.which("magic")
    if executable is None:
        raise CheckError("magic is not on PATH")
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / MAGICRC).is_file():
        raise CheckError(f"PDK_ROOT={kit or '(unset)'} holds no {MAGICRC}")

    # Run in a folder of its own under build/, kept only when Magic fails
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="coil_check.", dir=build))
    try:
        winding_copy(gds, cell, folder / "copy.gds", whole)
    except CheckError:
        shutil.rmtree(folder)
        raise
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds="copy.gds", cell=cell))
    report(f"Magic on {gds} in {folder.relative_to(ROOT)}")
    start = time.monotonic()
    try:
        process = subprocess.run(
            [executable, "-dnull", "-noconsole", "-rcfile", str(Path(kit) / MAGICRC), "extract.tcl"],
            cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired:
        raise CheckError(f"Magic ran past {MAGIC_TIMEOUT} s on {gds}, run in {folder}") from None
    seconds = time.monotonic() - start
    (folder / "magic.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0 or "EXTRACTION DONE" not in process.stdout:
        failed = [line for line in process.stdout.splitlines() if "EXTRACTION FAILED" in line]
        reason = failed[0] if failed else f"exit {process.returncode}"
        raise CheckError(f"Magic failed on {gds} ({reason}), log in {folder / 'magic.log'}")

    # Sum the winding's capacitance to the ground nets
    try:
        total, substrate = winding_total(folder, cell, gds)
    finally:
        shutil.rmtree(folder)
    report(f"Magic took {seconds:.1f} s, substrate node {substrate}")
    return total, seconds


def winding_total(folder, cell, gds):
    capacitors, substrate, types = read_extraction(folder, cell)
    grounds = {GROUND, substrate}
    total, strays = 0.0, {}
    for first, second, value in capacitors:
        if WINDING not in (first, second) or first == second:
            continue
        other = second if first == WINDING else first
        if other in grounds:
            total += value
        else:
            strays[other] = strays.get(other, 0.0) + value
    if strays:
        listed = ", ".join(f"{node} (Magic type {types.get(node, 'unknown')}, {value * 1e15:.3g} fF)"
                           for node, value in strays.items())
        raise CheckError(f"nets apart from {GROUND} couple to the winding in {gds}: {listed}")
    if total <= 0:
        raise CheckError(f"Magic found no capacitance between the winding and {GROUND} in {gds}")
    return total, substrate


def spread_result(figures, first="shielded", second="bare"):
    """Hold one coil's calculator-less-Magic difference to another's, from (calculator, Magic) pairs in F."""
    missing = [label for label in (first, second) if label not in figures]
    if missing:
        raise CheckError(f"no calculator and Magic figures for {' and '.join(missing)}")
    for label in (first, second):
        calculated, extracted = figures[label]
        if not (calculated > 0 and extracted > 0):
            raise CheckError(f"{label}: the calculator gives {calculated!r} F and Magic {extracted!r} F, "
                             "and both must be above zero")
    differences = {label: relative(*figures[label]) for label in (first, second)}
    spread = differences[first] - differences[second]
    text = (f"{first} {100 * differences[first]:+.1f} % less {second} {100 * differences[second]:+.1f} %: "
            f"{100 * spread:+.1f} points, bound {100 * SPREAD_LIMIT:g} points")
    return Result("C to SUB spread", abs(spread) <= SPREAD_LIMIT, text)


def extract_each(drawings, progress=None):
    """Extract each (label, geometry, GDS) in turn; yield a result for each, then their figures."""
    figures = {}
    for label, geometry, path in drawings:
        calculated = Coil(geometry).capacitance_to_sub()
        try:
            extracted, seconds = magic_capacitance(path, geometry.name, progress)
        except CheckError as error:
            yield Result(f"C to SUB {label}", False, str(error))
            continue
        figures[label] = (calculated, extracted)
        difference = relative(calculated, extracted)
        yield Result(f"C to SUB {label}", True,
                     f"Magic {extracted * 1e12:.4f} pF ({seconds:.1f} s), calculator "
                     f"{calculated * 1e12:.4f} pF, calculator less Magic {100 * difference:+.1f} %",
                     extracted, calculated)
    return figures


def check_capacitance(geometry, gds, bare_gds, progress=None):
    if geometry.shield is None:
        yield Result("C to SUB", False, f"{geometry.name} has no shield in the coil file, so the shielded "
                                        "coil has no calculator figure")
        return

    # Extract one coil at a time
    figures = yield from extract_each([("bare", dataclasses.replace(geometry, shield=None), bare_gds),
                                       ("shielded", geometry, gds)], progress)
    if len(figures) == 2:
        yield spread_result(figures)


def check_against(geometry, gds, reference, reference_gds, progress=None):
    """Hold a bare coil's capacitance to SUB to another bare coil's, the fringe being alike."""
    if geometry.shield is not None:
        yield Result("C to SUB", False, f"{geometry.name} has a shield in the coil file, so it is held to "
                                        "its own bare drawing (--bare)")
        return
    label, reference_label = geometry.name, f"{reference.name} bare"
    figures = yield from extract_each([(label, geometry, gds),
                                       (reference_label, dataclasses.replace(reference, shield=None),
                                        reference_gds)], progress)
    if len(figures) == 2:
        yield spread_result(figures, label, reference_label)


def read_geometry(coil_file, name, report):
    report(f"reading {coil_file}")
    try:
        geometries = {geometry.name: geometry for geometry in load(str(coil_file))}
    except GeometryError as error:
        raise CheckError(f"{coil_file} is refused: {error}") from None
    if name not in geometries:
        raise CheckError(f"{coil_file} has no coil {name}")
    return geometries[name]


def check(coil_file, name, gds, bare_gds=None, progress=None, reference=None):
    """Run every comparison of the drawn coil, yielding each result as it is made.

    A shielded coil is held to its own bare drawing (bare_gds). A bare coil is
    held to another bare coil, reference = (coil file, name, GDS).
    """
    report = progress or (lambda text: None)
    if (bare_gds is None) == (reference is None):
        raise CheckError("give either the coil's own bare drawing or a bare reference coil")

    # Read the geometry and the drawings
    geometry = read_geometry(coil_file, name, report)
    if reference is not None:
        reference_file, reference_name, reference_gds = reference
        reference_geometry = read_geometry(reference_file, reference_name, report)
        report(f"reading {gds} and {reference_gds}")
        layout = read_layout(gds)
        top = top_cell(layout, name, gds)
        top_cell(read_layout(reference_gds), reference_name, reference_gds)
    else:
        report(f"reading {gds} and {bare_gds}")
        layout = read_layout(gds)
        top = top_cell(layout, name, gds)
        bare = read_layout(bare_gds)
        bare_top = top_cell(bare, name, bare_gds)

    yield check_length(layout, geometry)
    yield from check_diameters(layout, geometry)
    yield check_loops(layout, top)
    if reference is not None:
        yield from check_against(geometry, gds, reference_geometry, reference_gds, progress)
    else:
        yield check_loops(bare, bare_top, "loops, bare")
        yield from check_capacitance(geometry, gds, bare_gds, progress)


def extraction(coil_file, name, gds, progress=None):
    """The project's extraction of a drawn coil: one inductor2 with the calculator's circuit, and
    the capacitance to SUB that Magic finds on the whole cell beyond that circuit's own, half at
    each port as the circuit splits its own."""
    report = progress or (lambda text: None)
    geometry = read_geometry(coil_file, name, report)
    drawn, _ = magic_capacitance(gds, name, progress, whole=True)
    own = Coil(geometry).capacitance_to_sub()
    wiring = drawn - own
    if wiring <= 0:
        raise CheckError(f"Magic finds {drawn * 1e15:.4g} fF from {name} to {GROUND}, no more than the "
                         f"calculator's own {own * 1e15:.4g} fF")
    text = "\n".join([
        f"* {name}, extracted by the project from {gds} with layout/coil_check.py",
        f"* Magic finds {drawn * 1e15:.4g} fF from the whole coil to {GROUND}, of which the calculator's circuit "
        f"holds {own * 1e15:.4g} fF",
        f".subckt {name} P1 P2 SUB",
        inductor2.instance(geometry),
        f"Cw1 P1 SUB {wiring / 2:.6g}",
        f"Cw2 P2 SUB {wiring / 2:.6g}",
        f".ends {name}",
    ]) + "\n"
    return text, drawn, own


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def read_pending(path, coil):
    """This coil's listed misses in the open-items file: {item: reason}, keys coil_check:COIL:ITEM."""
    listed = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if not words or line.startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[0] == "coil_check" and parts[1] == coil:
            listed[parts[2]] = words[1] if len(words) > 1 else ""
    return listed


def judge(results, listed):
    """Names of the failures: a miss not listed, or a listed row under which nothing fails."""
    failed = []
    for result in results:
        key = slug(result.name)
        if not result.passed and key not in listed:
            failed.append(result.name)
        elif result.passed and key in listed:
            failed.append(f"{result.name} (listed as open but met: remove its row)")
    named = {slug(result.name) for result in results}
    failed += [f"{key} (listed as open, but no such result)" for key in listed if key not in named]
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a drawn coil against the coil calculator.")
    parser.add_argument("coil_file")
    parser.add_argument("coil")
    parser.add_argument("gds")
    against = parser.add_mutually_exclusive_group()
    against.add_argument("--bare", help="the same coil drawn without its shield")
    against.add_argument("--reference", nargs=3, metavar=("COIL_FILE", "COIL", "GDS"),
                         help="a bare coil whose calculator-less-Magic difference this bare coil's "
                              f"must stay within {100 * SPREAD_LIMIT:g} points of")
    parser.add_argument("--pending", help="open-items file whose rows coil_check:COIL:ITEM are listed misses")
    parser.add_argument("--extracted", metavar="SPICE",
                        help="write the coil's extraction as the kit's inductor2 instead of checking it")
    arguments = parser.parse_args(argv)

    def progress(text):
        print(f"coil_check: {text}", flush=True)

    # Write the extraction
    if arguments.extracted:
        try:
            text, drawn, own = extraction(arguments.coil_file, arguments.coil, arguments.gds, progress)
            Path(arguments.extracted).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.extracted).write_text(text)
        except (CheckError, OSError) as error:
            print(f"coil_check: error: {error}", file=sys.stderr)
            return 2
        print(f"coil_check: {arguments.coil}: Magic {drawn * 1e15:.4g} fF to {GROUND}, calculator "
              f"{own * 1e15:.4g} fF, wrote {arguments.extracted}")
        return 0
    if arguments.bare is None and arguments.reference is None:
        parser.error("one of the arguments --bare --reference --extracted is required")

    results = []
    try:
        for result in check(arguments.coil_file, arguments.coil, arguments.gds, arguments.bare, progress,
                            arguments.reference):
            print(result.line(), flush=True)
            results.append(result)
    except CheckError as error:
        print(f"coil_check: error: {error}", file=sys.stderr)
        return 2
    listed = read_pending(arguments.pending, arguments.coil) if arguments.pending else {}
    for result in results:
        if not result.passed and slug(result.name) in listed:
            print(f"coil_check: listed miss, not failed: coil_check:{arguments.coil}:{slug(result.name)}")
    failed = judge(results, listed)
    print(f"coil_check: {len(failed)} failed" + (f" ({', '.join(failed)})" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
