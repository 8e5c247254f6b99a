"""DC current path measure"""

# The path file (TOML, lengths in um) lists each DC path as its series
# elements, straps of metal and boxes of via cuts:
#
#   [[path]]
#   name = "m1"
#   current = "i_m1_ma"           # figure in the currents file, in mA
#   share = 1.0                   # optional, fraction of the figure in this path
#   carried = "rdegen"            # optional, netlist resistor that stands for the path
#
#     [[path.strap]]
#     name = "degen bus"
#     layer = "TopMetal1"         # Metal1 to Metal5, TopMetal1, TopMetal2
#     box = [0.0, 70.0, 60.0, 80.0]   # x1, y1, x2, y2
#     along = "x"                 # direction of the current, "x" or "y"
#     share = 1.0                 # optional, fraction of the path's current
#
#     [[path.vias]]
#     name = "degen to TopMetal1"
#     layer = "TopVia1"           # Cont, Via1 to Via4, TopVia1, TopVia2
#     box = [0.0, 70.0, 10.0, 80.0]
#     share = 1.0                 # optional
#
# A strap counts every piece of its layer inside the box, so the box must hold
# the path's own metal only, and that metal must be Manhattan. A via box counts
# the cuts wholly inside it. The currents file is an ngspice log with lines
# `name = number`, matched without case and taken as a magnitude, because
# ngspice lowercases names and gives a source's current a sign.
#
# A carried path's resistor is read from the --netlist file as a plain line
# `name node node value`, the value a number with an optional SPICE scale
# (f, p, n, u, m, k, meg, g, t) and nothing after it, so that a parameter, an
# expression or a multiplier is refused rather than misread. The typed value
# must lie within 10 % of the measured series resistance.

import argparse
import functools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field

import klayout.db as db

from layers import GDS
from rules import Flat, RulesError

# Metals: GDS layer, sheet resistance (ohm/sq), current density (mA/um), from the SG13G2
# process specification, section 2.13 (resistance) and section 2.15 (11 years at 105 C)
METALS = {"Metal1": (GDS["Metal1"], 0.110, 1.0)}
METALS.update({f"Metal{number}": (GDS[f"Metal{number}"], 0.088, 2.0) for number in range(2, 6)})
METALS.update({"TopMetal1": (GDS["TopMetal1"], 0.018, 15.0), "TopMetal2": (GDS["TopMetal2"], 0.011, 16.0)})

# Cuts: GDS layer, resistance per cut (ohm), current per cut (mA), same sections
CUTS = {"Cont": (GDS["Cont"], 17.0, 0.3)}
CUTS.update({f"Via{number}": (GDS[f"Via{number}"], 9.0, 0.4) for number in range(1, 5)})
CUTS.update({"TopVia1": (GDS["TopVia1"], 2.2, 1.4), "TopVia2": (GDS["TopVia2"], 1.1, 10.0)})

# Carried resistors: SPICE scale factors and the allowed offset from the drawing
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)
TOLERANCE = 0.10


@dataclass
class Element:
    kind: str
    where: str
    name: str
    layer: str
    box: tuple
    along: str
    share: float
    current: float = 0.0
    size: float = 0.0
    limit: float = 0.0
    resistance: float = 0.0
    ratio: float = 0.0

    def line(self):
        if self.kind == "strap":
            size, unit = f"narrowest {self.size:7.3f} um", "mA/um "
        else:
            size, unit = f"{int(self.size):5d} cuts        ", "mA/cut"
        return (f"  {self.kind:5} {self.name:24} {self.layer:9} {size}  {self.current:8.3f} mA  "
                f"{self.current / self.size:7.3f} {unit} of {self.limit / self.size:6.3f}  "
                f"ratio {self.ratio:6.3f}  {self.resistance:8.4f} ohm")


@dataclass
class Path:
    name: str
    figure: str
    share: float
    carried: str = None
    elements: list = field(default_factory=list)
    value: float = 0.0
    current: float = 0.0
    resistance: float = 0.0
    worst: Element = None
    typed: float = 0.0
    offset: float = 0.0


def checked(table, where, required, optional):
    if not isinstance(table, dict):
        raise RulesError(f"{where} is not a table")
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise RulesError(f"{where}: unknown key {', '.join(unknown)}")
    missing = [key for key in required if key not in table]
    if missing:
        raise RulesError(f"{where}: {', '.join(missing)} missing")
    values = {"share": 1.0, **table}
    number = lambda value: isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    for key, value in values.items():
        if key == "share" and not (number(value) and 0 < value <= 1):
            raise RulesError(f"{where}: share must be a number above 0 and at most 1, not {value!r}")
        if key == "box" and not (isinstance(value, list) and len(value) == 4 and all(map(number, value))):
            raise RulesError(f"{where}: box must be four numbers x1, y1, x2, y2")
        if key in ("name", "current", "layer", "carried") and not (isinstance(value, str) and value.strip()):
            raise RulesError(f"{where}: {key} must be a non-empty string")
        if key == "box" and not (value[0] < value[2] and value[1] < value[3]):
            raise RulesError(f"{where}: box must have x1 < x2 and y1 < y2")
        if key in ("path", "strap", "vias") and not isinstance(value, list):
            raise RulesError(f"{where}: {key} must be an array of tables")
    return values


def read_paths(file):
    try:
        with open(file, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise RulesError(f"cannot read path file {file}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RulesError(f"path file {file} is not valid TOML: {error}") from None
    tables = checked(data, f"path file {file}", ("path",), ())["path"]
    if not tables:
        raise RulesError(f"path file {file} holds no [[path]] table")

    paths = []
    for number, table in enumerate(tables, 1):
        where = f"path {table.get('name', number) if isinstance(table, dict) else number}"
        values = checked(table, where, ("name", "current"), ("share", "carried", "strap", "vias"))
        if not values.get("carried", "r").lower().startswith("r"):
            raise RulesError(f"{where}: carried must name a resistor, not {values['carried']!r}")
        path = Path(values["name"], values["current"], float(values["share"]), values.get("carried"))

        # Read straps, then via boxes
        for kind, layers, extra in (("strap", METALS, ("along",)), ("vias", CUTS, ())):
            for count, entry in enumerate(values.get(kind, []), 1):
                label = f"{where}, {kind} {entry.get('name', count) if isinstance(entry, dict) else count}"
                item = checked(entry, label, ("name", "layer", "box") + extra, ("share",))
                if item["layer"] not in layers:
                    raise RulesError(f"{label}: unknown layer {item['layer']}, expected one of {', '.join(layers)}")
                if kind == "strap" and item["along"] not in ("x", "y"):
                    raise RulesError(f"{label}: along must be \"x\" or \"y\", not {item['along']!r}")
                path.elements.append(Element(kind, label, item["name"], item["layer"], tuple(item["box"]),
                                             item.get("along"), float(item["share"])))
        if not path.elements:
            raise RulesError(f"{where}: no strap or via box")
        paths.append(path)
    return paths


def read_lines(file, what):
    try:
        with open(file, errors="replace") as stream:
            return stream.read().splitlines()
    except OSError as error:
        raise RulesError(f"cannot read {what} {file}: {error.strerror}") from None


def read_currents(file, paths):
    lines = read_lines(file, "currents file")
    wanted = {path.figure.lower() for path in paths}
    values = {}
    for line in lines:
        name, equals, rest = line.partition("=")
        name = name.strip().lower()
        if not equals or name not in wanted:
            continue

        # Take the first word, because ngspice's meas adds "from= ... to= ..."
        try:
            value = float((rest.split() or ["none"])[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RulesError(f"currents file {file}: {name} is not a number in line {line.strip()!r}")
        if values.setdefault(name, value) != value:
            raise RulesError(f"currents file {file}: {name} is given twice with different values")
    for path in paths:
        if path.figure.lower() not in values:
            raise RulesError(f"path {path.name}: current {path.figure} is not in currents file {file}")
        path.value = values[path.figure.lower()]
        path.current = abs(path.value) * path.share


def read_netlist(file, paths):
    lines = read_lines(file, "netlist")

    # Join continuation lines and drop comments
    statements = []
    for line in lines:
        line = re.split(r";|\s\$", line)[0].strip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)

    wanted = {path.carried.lower() for path in paths if path.carried}
    values = {}
    for statement in statements:
        words = statement.split()
        name = words[0].lower()
        if name not in wanted:
            continue
        if name in values:
            raise RulesError(f"netlist {file}: {name} is given twice")
        if len(words) != 4:
            raise RulesError(f"netlist {file}: {name} is not `name node node value` in line {statement!r}")
        found = VALUE.fullmatch(words[3])
        if not found:
            raise RulesError(f"netlist {file}: {name} value {words[3]!r} is not a number with an optional SPICE scale")
        number, scale = found.groups()
        values[name] = float(number) * SCALES.get((scale or "").lower(), 1.0)
        if not math.isfinite(values[name]):
            raise RulesError(f"netlist {file}: {name} is not a finite value in line {statement!r}")
    for path in paths:
        if path.carried and path.carried.lower() not in values:
            raise RulesError(f"path {path.name}: carried resistor {path.carried} is not in netlist {file}")
        path.typed = values.get(path.carried.lower()) if path.carried else 0.0


def measure_strap(flat, element, metal, window):
    """Narrowest width (um) and squares of the metal in the box, slice by slice."""
    inside = metal & db.Region(window)

    # Mirror a strap along y about the diagonal, so the current always runs along x
    if element.along == "y":
        inside, window = inside.transformed(db.Trans.M45), window.transformed(db.Trans.M45)
    edges = list(inside.edges().each())
    if any(edge.dx() and edge.dy() for edge in edges):
        raise RulesError(f"{element.where}: {element.layer} in the box is not Manhattan")

    # Cut the box at every vertex and sum the squares of the slices
    stops = sorted({window.left, window.right} | {point.x for edge in edges for point in (edge.p1, edge.p2)})
    narrowest, squares = math.inf, 0.0
    for low, high in zip(stops, stops[1:]):
        width = (inside & db.Region(db.Box(low, window.bottom, high, window.top))).area() / (high - low)
        if width == 0:
            raise RulesError(f"{element.where}: open, no {element.layer} from {element.along} = "
                             f"{low * flat.dbu:.3f} to {high * flat.dbu:.3f} um")
        narrowest = min(narrowest, width)
        squares += (high - low) / width
    return narrowest * flat.dbu, squares


def measure(gds, paths_file, currents_file, cell=None, progress=None, netlist=None):
    """Read the inputs and measure every element of every path."""
    report = progress or (lambda text: None)
    report(f"reading path file {paths_file}")
    paths = read_paths(paths_file)
    report(f"{len(paths)} paths, {sum(len(path.elements) for path in paths)} elements")
    report(f"reading currents file {currents_file}")
    read_currents(currents_file, paths)
    if netlist is not None:
        report(f"reading netlist {netlist}")
        read_netlist(netlist, paths)
    else:
        for path in paths:
            if path.carried:
                raise RulesError(f"path {path.name}: carried resistor {path.carried} needs --netlist")
    report(f"reading {gds}")
    flat = Flat(gds, cell)
    report(f"measuring cell {flat.cell.name}")

    regions = functools.cache(flat.region)
    for path in paths:
        for element in path.elements:
            number, resistance, limit = (METALS if element.kind == "strap" else CUTS)[element.layer]
            region = regions(number)
            if region.is_empty():
                raise RulesError(f"{element.where}: {element.layer} {number} is absent from cell {flat.cell.name}")
            window = db.Box(*(flat.units(value) for value in element.box))
            if window.area() == 0:
                raise RulesError(f"{element.where}: box is narrower than one database unit")
            element.current = path.current * element.share
            if element.kind == "strap":
                element.size, squares = measure_strap(flat, element, region, window)
                element.resistance = resistance * squares
                # Hold a Metal1 line under 0.36 um wide to 0.36 mA, as section 2.15 does
                narrow = element.layer == "Metal1" and element.size < 0.36
                element.limit = 0.36 if narrow else limit * element.size
            else:
                element.size = region.inside(db.Region(window)).count()
                if element.size == 0:
                    raise RulesError(f"{element.where}: no {element.layer} cut wholly inside the box")
                element.resistance = resistance / element.size
                element.limit = limit * element.size
            element.ratio = element.current / element.limit
        # Weight each element by its share, so the sum is the path's IR drop over its current
        path.resistance = sum(element.resistance * element.share for element in path.elements)
        path.worst = max(path.elements, key=lambda element: (element.ratio, element.kind, element.name))
        if path.carried:
            path.offset = (path.typed - path.resistance) / path.resistance
        report(f"path {path.name} measured")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure current density and resistance of the drawn DC paths.")
    parser.add_argument("gds")
    parser.add_argument("paths")
    parser.add_argument("--currents", required=True, help="ngspice log with lines `name = number` in mA")
    parser.add_argument("--corner", help="corner of the currents, printed only")
    parser.add_argument("--run", help="command that wrote the currents, printed only")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="netlist that holds the resistors of the carried paths")
    arguments = parser.parse_args(argv)

    try:
        paths = measure(arguments.gds, arguments.paths, arguments.currents, arguments.cell,
                        lambda text: print(f"paths: {text}", flush=True), arguments.netlist)
    except Exception as error:
        # Exit 2 on a crash too, because exit 1 means a path over its limit or a carried value off
        print(f"paths: error: {error if isinstance(error, RulesError) else repr(error)}", file=sys.stderr)
        return 2
    source = (f" at {arguments.corner}" if arguments.corner else "")
    source += f" from `{arguments.run}`" if arguments.run else ""
    print(f"paths: currents{source}, {arguments.currents}")

    # Report each path
    for path in paths:
        print(f"\npath {path.name}: {path.current:.3f} mA ({path.figure} = {path.value:g} mA, share {path.share:g})")
        narrowest = {}
        for element in path.elements:
            print(element.line())
            if element.kind == "strap":
                narrowest[element.layer] = min(narrowest.get(element.layer, math.inf), element.size)
        if narrowest:
            print("  narrowest: " + ", ".join(f"{layer} {width:.3f} um" for layer, width in narrowest.items()))
        print(f"  series resistance {path.resistance:.4f} ohm, {path.resistance * path.current:.2f} mV "
              "(each element weighted by its share of the path's current)")
        print(f"  worst ratio {path.worst.ratio:.3f} at {path.worst.kind} {path.worst.name} ({path.worst.layer})")

    # Rank the paths by worst ratio, so the table does not follow the file order
    print("\nworst ratio of each path")
    for path in sorted(paths, key=lambda path: (-path.worst.ratio, path.name)):
        worst = path.worst
        print(f"  {path.name:20} {worst.ratio:6.3f}  {worst.kind} {worst.name} ({worst.layer})  "
              + ("OVER" if worst.ratio > 1 else "ok"))
    over = [path for path in paths if path.worst.ratio > 1]

    # Compare each carried resistor with the drawing
    carried = [path for path in paths if path.carried]
    off = [path for path in carried if abs(path.offset) > TOLERANCE]
    if carried:
        print(f"\ncarried resistance of each path, allowed offset {TOLERANCE:.0%}")
        for path in carried:
            print(f"  {path.name:20} {path.carried:10} typed {path.typed:8.4f} ohm  measured {path.resistance:8.4f} "
                  f"ohm  {path.offset:+7.1%}  " + ("OFF" if path in off else "ok"))
        names = "".join(f", {path.carried} ({path.name})" for path in off)
        print(f"paths: {len(off)} of {len(carried)} carried resistors off by more than {TOLERANCE:.0%}{names}")
    print(f"paths: {len(over)} over their limit")
    return 1 if over or off else 0


if __name__ == "__main__":
    sys.exit(main())
