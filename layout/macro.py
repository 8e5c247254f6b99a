"""Macro placement"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mazecoil import placement, process  # noqa: E402
from mazecoil.coilfile import GeometryError, load  # noqa: E402
from layers import GDS, PIN, TEXT  # noqa: E402

NAME = "lna_macro"
CORE = "lna_core"

# Lower-left corner of the core in the macro, in um. The coils' centres in
# coils/coils.toml are placed so that every lead ends on its core pin.
CORE_ORIGIN = (594.0, 81.855)

# Macro port and the core pin it is, by the pin's label in the core
CORE_PORTS = {"RFOUT": "OUT", "IBIAS": "IBIAS", "EN": "EN", "LOWGAIN": "LOWGAIN", "VDD": "VDD",
              "VDDO": "VDDO", "VSS": "VSS"}

# The macro's VSS is the landing on the core's left edge, where coil_ls's
# ground end and the VSS pad's lead arrive, not the core's second VSS pin
LANDING_EDGE = "left"

# Length of a port's pin shape along its lead, in um
PIN_LENGTH = 2.0

# Metal1 tie from each coil's substrate-tie ring toward the core's ring, in um
TIE_STRAP = 2.0


class MacroError(Exception):
    pass


def microns(box, dbu):
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def layer(layout, name, purpose=0):
    number, _ = GDS[name]
    return layout.layer(number, purpose)


def pins(layout, cell):
    """Pin boxes of a cell by label: {text: [(metal, DBox)]}, in the cell's frame."""
    found = {}
    for metal, (number, _) in GDS.items():
        index = layout.find_layer(db.LayerInfo(number, PIN))
        if index is None:
            continue
        shapes = cell.shapes(index)
        boxes = [shape.dbbox() for shape in shapes.each() if shape.is_box() or shape.is_polygon()]
        for shape in shapes.each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            for box in boxes:
                if box.contains(point):
                    found.setdefault(shape.dtext.string, []).append((metal, box))
    return found


def lead_ends(layout, cell, geometry):
    """Each lead's far end as a DBox of PIN_LENGTH, in the coil's drawn frame: {"P1": box, "P2": box}."""
    index = layout.find_layer(db.LayerInfo(*GDS["TopMetal2"]))
    texts = layout.find_layer(db.LayerInfo(GDS["TopMetal2"][0], TEXT))
    if index is None or texts is None:
        raise MacroError(f"{cell.name} has no TopMetal2 leads or labels")
    boxes = [shape.dbbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]
    ends = {}
    for shape in cell.shapes(texts).each():
        name = shape.dtext.string if shape.is_text() else None
        if name not in ("P1", "P2"):
            continue
        point = db.DPoint(shape.dtext.x, shape.dtext.y)
        holding = [box for box in boxes if box.contains(point)]
        if len(holding) != 1:
            raise MacroError(f"{cell.name}: lead {name} is not one TopMetal2 box")
        box = holding[0]
        if abs(box.height() - geometry.lead_width) > 1e-3:
            raise MacroError(f"{cell.name}: lead {name} is {box.height():g} um wide, not {geometry.lead_width:g}")
        ends[name] = db.DBox(box.left, box.bottom, box.left + PIN_LENGTH, box.top)
    if set(ends) != {"P1", "P2"}:
        raise MacroError(f"{cell.name}: labels P1 and P2 not both found on its leads")
    return ends


def transform(geometry):
    return db.DTrans(getattr(db.DTrans, geometry.orientation), db.DVector(*geometry.centre))


def place_core(layout, top, core):
    grid = process.DRAWING_GRID
    if any(abs(value / grid - round(value / grid)) > 1e-6 for value in CORE_ORIGIN):
        raise MacroError(f"the core's origin {CORE_ORIGIN} is off the kit's {grid * 1000:g} nm drawing grid")
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DVector(*CORE_ORIGIN))))
    return db.DTrans(db.DVector(*CORE_ORIGIN))


def label_port(layout, top, metal, box, text):
    # Pin shape and text on the pin purpose (Magic), text on the text purpose (KLayout)
    top.shapes(layer(layout, metal)).insert(box)
    top.shapes(layer(layout, metal, PIN)).insert(box)
    where = db.DTrans(box.center() - db.DPoint(0, 0))
    top.shapes(layer(layout, metal, PIN)).insert(db.DText(text, where))
    top.shapes(layer(layout, metal, TEXT)).insert(db.DText(text, where))


def core_port(layout, core, placed, name, pin):
    """The core pin that a macro port is, in the macro's frame."""
    found = pins(layout, core).get(pin, [])
    if name == "VSS":
        left = min(box.left for _, box in found) if found else None
        found = [(metal, box) for metal, box in found if abs(box.left - left) < 1e-6]
    if len(found) != 1:
        raise MacroError(f"the core has {len(found)} pins {pin} for the macro's {name}, not one")
    metal, box = found[0]
    return metal, placed * box


def core_top(layout, core, placed, x):
    """Top of the core's Metal1 over x in the macro's frame: the ring's top edge there."""
    index = layout.find_layer(db.LayerInfo(*GDS["Metal1"]))
    tops = []
    for shape in core.shapes(index).each():
        if shape.is_box() or shape.is_polygon():
            box = placed * microns(shape.bbox(), layout.dbu)
            if box.left <= x <= box.right:
                tops.append(box.top)
    if not tops:
        raise MacroError(f"the core has no Metal1 over x = {x:g} um")
    return max(tops)


def tie_rings(layout, top, geometries, core, placed):
    """Metal1 straps from each coil's tie ring to the core's ring or to the next coil's ring."""
    straps = []
    core_box = placed * microns(core.bbox(), layout.dbu)
    rings = {name: db.DBox(*footprint) for name, footprint in geometries.items()}
    ls, lg, ld = rings["coil_ls"], rings["coil_lg"], rings["coil_ld"]

    # The core is higher on its right, so each strap ends on the ring's top edge where it lands
    left_top = core_top(layout, core, placed, core_box.left + 1)
    middle = (max(ls.bottom, core_box.bottom) + min(ls.top, left_top)) / 2
    straps.append(db.DBox(ls.right - 1, middle - TIE_STRAP / 2, core_box.left + 1, middle + TIE_STRAP / 2))

    # Keep clear of the gap in coil_ls's ring, which faces coil_lg at the coil's middle
    middle = max(lg.bottom, ls.bottom) + 20
    straps.append(db.DBox(lg.right - 1, middle - TIE_STRAP / 2, ls.left + 1, middle + TIE_STRAP / 2))
    middle = (max(ld.left, core_box.left) + min(ld.right, core_box.right)) / 2
    straps.append(db.DBox(middle - TIE_STRAP / 2, core_top(layout, core, placed, middle) - 1, middle + TIE_STRAP / 2,
                          ld.bottom + 1))
    for strap in straps:
        if strap.width() <= 0 or strap.height() <= 0:
            raise MacroError(f"a tie strap has no length: {strap}")
        top.shapes(layer(layout, "Metal1")).insert(strap)
    return straps


def build(coil_file, core_gds, coil_gds):
    try:
        geometries = {geometry.name: geometry for geometry in load(coil_file)}
    except GeometryError as error:
        raise MacroError("; ".join(error.messages)) from None
    unplaced = [name for name, geometry in geometries.items() if geometry.centre is None]
    if unplaced or set(geometries) != {"coil_lg", "coil_ls", "coil_ld"}:
        raise MacroError(f"{coil_file} must place coil_lg, coil_ls and coil_ld (unplaced: {unplaced})")

    # Read the core and the coils into one layout
    layout = db.Layout()
    layout.dbu = 0.001
    for path in [core_gds] + list(coil_gds):
        if not Path(path).is_file():
            raise MacroError(f"{path}: no such file, run make layout and make coil-layout")
        layout.read(str(path))
    cells = {}
    for name in [CORE] + list(geometries):
        cell = layout.cell(name)
        if cell is None:
            raise MacroError(f"no cell {name} in {', '.join([core_gds] + list(coil_gds))}")
        cells[name] = cell
    top = layout.create_cell(NAME)

    # Place the core and the coils
    placed_core = place_core(layout, top, cells[CORE])
    core_box = placed_core * microns(cells[CORE].bbox(), layout.dbu)
    ends = {}
    for name, geometry in geometries.items():
        where = transform(geometry)
        top.insert(db.DCellInstArray(cells[name].cell_index(), where))
        ends[name] = {port: where * box for port, box in lead_ends(layout, cells[name], geometry).items()}

    # Tie the coils' rings to the core's
    straps = tie_rings(layout, top, {name: placement.footprint(geometry) for name, geometry in geometries.items()},
                       cells[CORE], placed_core)

    # Label the ports: RFIN at coil_lg's lead end, the rest on the core's pins
    rfin = [end for port, end in ends["coil_lg"].items() if geometries["coil_lg"].ports[("P1", "P2").index(port)]
            == "RFIN"]
    if len(rfin) != 1:
        raise MacroError("coil_lg's ports in the coil file name no RFIN")
    label_port(layout, top, "TopMetal2", rfin[0], "RFIN")
    for name, pin in CORE_PORTS.items():
        metal, box = core_port(layout, cells[CORE], placed_core, name, pin)
        label_port(layout, top, metal, box, name)
    return layout, top, core_box, ends, straps


def main():
    parser = argparse.ArgumentParser(description="Place the core and the three coils into the macro.")
    parser.add_argument("coils", help="coil file with the placement, e.g. coils/coils.toml")
    parser.add_argument("core", help="GDS of the drawn core")
    parser.add_argument("coil_gds", nargs=3, help="GDS of coil_lg (bare), coil_ls and coil_ld")
    parser.add_argument("--gds", required=True, help="GDS file to write")
    arguments = parser.parse_args()

    try:
        layout, top, core_box, ends, straps = build(arguments.coils, arguments.core, arguments.coil_gds)
        layout.write(arguments.gds)
    except MacroError as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"macro: cannot write {arguments.gds}: {error}", file=sys.stderr)
        return 1

    box = top.dbbox()
    print(f"macro: core at ({CORE_ORIGIN[0]:g}, {CORE_ORIGIN[1]:g}) um, {core_box.width():g} by "
          f"{core_box.height():g} um")
    for name, coil in ends.items():
        text = ", ".join(f"{port} end at ({end.center().x:.3f}, {end.center().y:.3f})" for port, end in coil.items())
        print(f"macro: {name}: {text}")
    print(f"macro: {len(straps)} Metal1 ties from the coils' rings to the core's")
    print(f"macro: bounding box ({box.left:g}, {box.bottom:g}) to ({box.right:g}, {box.top:g}), "
          f"{box.width():.3f} by {box.height():.3f} um, {box.area() / 1e6:.4f} mm^2")
    print(f"macro: wrote {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
