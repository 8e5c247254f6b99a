"""Drawn macro against the coil file"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mazecoil import placement  # noqa: E402
from mazecoil.coilfile import GeometryError, load  # noqa: E402
from layers import GDS, TEXT  # noqa: E402
import rules  # noqa: E402

MACRO = "lna_macro"
TOLERANCE = 0.01
AREA_LIMIT = 0.4e6
COUPLING_DISTANCE = 320.0


class CheckError(Exception):
    pass


@dataclass
class Result:
    name: str
    passed: bool
    text: str

    def line(self):
        return f"{self.name:26} {self.text}  {'pass' if self.passed else 'FAIL'}"


def read(path):
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    top = layout.cell(MACRO)
    if top is None:
        raise CheckError(f"{path} has no cell {MACRO}")
    return layout, top


def instances(layout, top, name):
    found = [instance for instance in top.each_inst() if instance.cell.name == name]
    if len(found) != 1:
        raise CheckError(f"{MACRO} holds {len(found)} instances of {name}, not one")
    return found[0]


def shapes_on(layout, cell, number, datatype):
    index = layout.find_layer(db.LayerInfo(number, datatype))
    return [] if index is None else list(cell.shapes(index).each())


# Measure each coil's centre from its tie ring
def check_centre(layout, top, geometry):
    instance = instances(layout, top, geometry.name)
    ring = [shape.dbbox() for shape in shapes_on(layout, instance.cell, *GDS["Activ"])]
    if not ring:
        return Result(f"{geometry.name} centre", False, "no Activ tie ring in the coil's cell")
    box = db.DBox()
    for part in ring:
        box += part
    centre = instance.dcplx_trans * box.center()
    drawn = (centre.x, centre.y)
    off = [abs(d - c) / abs(c) if c else abs(d) for d, c in zip(drawn, geometry.centre)]
    orientation = instance.dcplx_trans.to_s().split()[0].upper()
    same = orientation == geometry.orientation
    passed = max(off) <= TOLERANCE and same
    text = (f"drawn ({drawn[0]:.3f}, {drawn[1]:.3f}) {orientation}, coil file ({geometry.centre[0]:g}, "
            f"{geometry.centre[1]:g}) {geometry.orientation}, {100 * max(off):.3f} %, bound {100 * TOLERANCE:g} %")
    return Result(f"{geometry.name} centre", passed, text)


def leads(layout, top, geometry):
    """Each lead's box in the macro's frame: {"P1": DBox, "P2": DBox}, from its label in the coil's cell."""
    instance = instances(layout, top, geometry.name)
    number = GDS["TopMetal2"][0]
    boxes = [shape.dbbox() for shape in shapes_on(layout, instance.cell, *GDS["TopMetal2"])
             if shape.is_box() or shape.is_polygon()]
    found = {}
    for shape in shapes_on(layout, instance.cell, number, TEXT):
        if not shape.is_text() or shape.text_string not in ("P1", "P2"):
            continue
        point = db.DPoint(shape.dtext.x, shape.dtext.y)
        holding = [box for box in boxes if box.contains(point)]
        if len(holding) == 1:
            found[shape.text_string] = (holding[0], instance.dcplx_trans)
    return found


# Measure each lead's length along its run
def check_leads(layout, top, geometry):
    found = leads(layout, top, geometry)
    results = []
    for port in ("P1", "P2"):
        if port not in found:
            results.append(Result(f"{geometry.name} {port} lead", False, "no TopMetal2 lead labelled " + port))
            continue
        box, where = found[port]
        placed = where * box
        length = max(placed.width(), placed.height())
        width = min(placed.width(), placed.height())
        off = abs(length - geometry.lead_length) / geometry.lead_length
        passed = off <= TOLERANCE and abs(width - geometry.lead_width) <= TOLERANCE * geometry.lead_width
        results.append(Result(f"{geometry.name} {port} lead", passed,
                              f"{length:.3f} by {width:.3f} um drawn, {geometry.lead_length:g} by "
                              f"{geometry.lead_width:g} um in the coil file, {100 * off:.3f} %"))
    return results


def metal_nets(layout, top):
    """Merged TopMetal2 of the macro without the spirals, and the labels that each piece holds."""
    index = layout.find_layer(db.LayerInfo(*GDS["TopMetal2"]))
    if index is None:
        raise CheckError(f"{MACRO} has no TopMetal2")
    iterator = top.begin_shapes_rec(index)
    iterator.unselect_cells("*_spiral")
    pieces = list(db.Region(iterator).merged().each())
    texts = layout.find_layer(db.LayerInfo(GDS["TopMetal2"][0], TEXT))
    labels = [set() for _ in pieces]
    if texts is not None:
        # Leave out the coils' own P1, P2 and SUB labels
        labelled = top.begin_shapes_rec(texts)
        labelled.unselect_cells("coil_*")
        for text in db.Texts(labelled).each():
            point = text.position()
            for number, piece in enumerate(pieces):
                if piece.inside(point):
                    labels[number].add(text.string)
    return pieces, labels, layout.dbu


# Check that each lead ends on the metal of its own net and of no other
def check_landings(layout, top, geometries):
    pieces, labels, dbu = metal_nets(layout, top)
    results = []
    for geometry in geometries:
        found = leads(layout, top, geometry)
        for port, net in zip(("P1", "P2"), geometry.ports):
            if port not in found:
                results.append(Result(f"{geometry.name} {port} landing", False, "lead not found"))
                continue
            box, where = found[port]
            centre = where * box.center()
            point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
            holding = [number for number, piece in enumerate(pieces) if piece.inside(point)]
            if len(holding) != 1:
                results.append(Result(f"{geometry.name} {port} landing", False,
                                      f"the lead lies in {len(holding)} pieces of TopMetal2"))
                continue
            held = labels[holding[0]]
            others = sorted(held - {net})
            passed = net in held and not others
            text = (f"ends on {', '.join(sorted(held)) or 'no label'}, wanted {net}"
                    + (f", also {', '.join(others)}" if others else ""))
            results.append(Result(f"{geometry.name} {port} landing", passed, text))
    return results


def check_area(top):
    box = top.dbbox()
    area = box.width() * box.height()
    return Result("area", area <= AREA_LIMIT,
                  f"{box.width():.3f} by {box.height():.3f} um, {area / 1e6:.4f} mm^2, bound "
                  f"{AREA_LIMIT / 1e6:g} mm^2")


def check_spacing(geometries):
    named = {geometry.name: geometry for geometry in geometries}
    distance = placement.centre_distance(named["coil_lg"], named["coil_ld"])
    return Result("coil_lg to coil_ld", distance >= COUPLING_DISTANCE,
                  f"{distance:.1f} um between centres, at least {COUPLING_DISTANCE:g} um")


def check(coil_file, gds, progress=None):
    report = progress or (lambda text: None)
    report(f"reading {coil_file}")
    try:
        geometries = load(str(coil_file))
    except GeometryError as error:
        raise CheckError(f"{coil_file} is refused: {error}") from None
    if any(geometry.centre is None for geometry in geometries):
        raise CheckError(f"{coil_file} does not place every coil")
    report(f"reading {gds}")
    layout, top = read(gds)

    yield check_area(top)
    yield check_spacing(geometries)
    for geometry in geometries:
        yield check_centre(layout, top, geometry)
        yield from check_leads(layout, top, geometry)
    report("following the TopMetal2 at each lead's end")
    yield from check_landings(layout, top, geometries)
    report("measuring LU.b and the wide-line spacing rules")
    for finding in rules.measure(gds, MACRO):
        yield Result(f"rule {finding.rule}", finding.passed, finding.line().split("  bound")[0].split(None, 1)[1]
                     + f", bound {finding.bound:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the drawn macro against the coil file.")
    parser.add_argument("coil_file")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)

    def progress(text):
        print(f"macro_check: {text}", flush=True)

    results = []
    try:
        for result in check(arguments.coil_file, arguments.gds, progress):
            print(result.line(), flush=True)
            results.append(result)
    except (CheckError, rules.RulesError) as error:
        print(f"macro_check: error: {error}", file=sys.stderr)
        return 2
    failed = [result.name for result in results if not result.passed]
    print(f"macro_check: {len(failed)} failed" + (f" ({', '.join(failed)})" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
