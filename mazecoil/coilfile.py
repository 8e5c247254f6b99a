"""Coil geometry file reader"""

import math
import re
import tomllib

from mazecoil import placement, process, shield
from mazecoil.spiral import FIELDS, Geometry, step_height

COIL_NAMES = ("coil_lg", "coil_ls", "coil_ld")

# Where a coil sits in the macro: its centre, its orientation from the drawn
# frame and the nets at P1 (outer end) and P2 (inner end)
PLACEMENT_FIELDS = ("centre", "orientation", "ports")


class GeometryError(Exception):
    """One or more coils in a geometry file cannot be drawn or read."""

    def __init__(self, messages):
        super().__init__("\n".join(messages))
        self.messages = list(messages)


HEADER = re.compile(r"\s*\[+\s*([^\]#]*?)\s*(\]|#|$)")
STATEMENT = re.compile(r"\s*(\[|[A-Za-z_\"'][^=#]*=)")


def _header(line):
    # Name the table of a header line, closed or not
    name = HEADER.match(line).group(1).strip("\"' ")
    return name or "(no coil)"


def _locate(text, line_number, unclosed=False):
    # Find the coil table and the key of the statement that the TOML parser rejected
    lines = text.splitlines()
    if not 0 < line_number <= len(lines):
        line_number = len(lines) + 1

    # The parser reports an unclosed array or inline table, and any error at the
    # end of the document, past the statement that caused it
    if unclosed or line_number > len(lines):
        earlier = [number for number in range(1, line_number) if STATEMENT.match(lines[number - 1])]
        if not earlier:
            return "(no coil)", "(unknown field)"
        line_number = earlier[-1]

    # A sub-table such as [coil_lg.shield] names its fields shield.*
    line = lines[line_number - 1]
    if line.lstrip().startswith("["):
        coil, _, table = _header(line).partition(".")
        return coil, table or "(header)"

    coil = "(no coil)"
    for earlier in lines[: line_number - 1]:
        if earlier.lstrip().startswith("["):
            coil = _header(earlier)
    coil, _, table = coil.partition(".")
    statement = line.split("#", 1)[0]
    words = statement.split("=", 1)[0].split() if "=" in statement else statement.split()[:1]
    key = " ".join(words).strip("\"'")
    if not key:
        return coil, "(unknown field)"
    return coil, f"{table}.{key}" if table else key


def _parse(path):
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise GeometryError([f"{path}: (no coil): (file): cannot be read ({error.strerror})"]) from None

    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line_number = raw[: error.start].count(b"\n") + 1
        coil, field = _locate(raw.decode("utf-8", "replace"), line_number)
        raise GeometryError([f"{path}: {coil}: {field}: unreadable, not UTF-8 text at line {line_number}"]) from None

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"at line (\d+), column (\d+)", str(error))
        line_number = int(found.group(1)) if found else 0
        unclosed = str(error).startswith("Unclosed") and (not found or found.group(2) == "1")
        coil, field = _locate(text, line_number, unclosed)
        raise GeometryError([f"{path}: {coil}: {field}: unreadable, {error}"]) from None
    except ValueError as error:
        # An integer past Python's digit limit raises a plain ValueError with no line
        found = re.search(r"[0-9_]{4300,}", text)
        line_number = text.count("\n", 0, found.start()) + 1 if found else 0
        coil, field = _locate(text, line_number)
        raise GeometryError([f"{path}: {coil}: {field}: unreadable, {error}"]) from None


def _number(table, name, field, problems, prefix=""):
    value = table.get(field)
    label = prefix + field
    if field not in table:
        problems.append(f"{name}: {label}: missing")
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        problems.append(f"{name}: {label}: not a number ({value!r})")
        return None
    try:
        number = float(value)
    except OverflowError:
        problems.append(f"{name}: {label}: out of range, an integer too large for a floating-point number")
        return None
    if not math.isfinite(number):
        problems.append(f"{name}: {label}: not a finite number ({value!r})")
        return None
    return number


def _bounds(values, name, problems):
    # Refuse values past the upper bounds before anything is computed from them
    count = len(problems)
    limits = (
        ("turns", process.MAX_TURNS, "turns, which at TopMetal2's minimum width and space already put D_out "
         f"past {process.MAX_OUTER_DIAMETER:g} um"),
        ("width", process.MAX_WIDTH, f"um, half the largest D_out ({process.MAX_OUTER_DIAMETER:g} um), "
         "which spans two widths"),
        ("spacing", process.MAX_SPACING, f"um, half the largest D_out ({process.MAX_OUTER_DIAMETER:g} um), "
         "which spans two spacings from the second turn on"),
        ("inner_diameter", process.MAX_INNER_DIAMETER, "um, the largest D_out"),
        ("lead_length", process.MAX_LEAD_LENGTH, "um, the longest lead that the coil's lumped model holds for "
         "(about a fifteenth of the wavelength in the oxide at 10 GHz)"),
        ("ground_distance", process.MAX_GROUND_DISTANCE, "um, the Si bulk thickness that caps the substrate "
         "depth, so a farther tie ring changes nothing"),
    )
    for field, limit, reason in limits:
        if values[field] > limit:
            problems.append(f"{name}: {field}: {values[field]:g} is over {limit:g} {reason}")

    # The leads' bar formula gives a wider lead more inductance once it is about
    # twice as wide as long, so a lead may be at most as wide as it is long
    if 0 < values["lead_length"] <= process.MAX_LEAD_LENGTH and values["lead_width"] > values["lead_length"]:
        problems.append(f"{name}: lead_width: {values['lead_width']:g} um is wider than lead_length "
                        f"{values['lead_length']:g} um, and the lead model holds only for a lead longer than wide")
    return len(problems) == count


def _check(geometry, problems):
    name = geometry.name
    count = len(problems)

    # Turns
    eighths = geometry.turns * 8
    if geometry.turns < 1:
        problems.append(f"{name}: turns: at least one turn is needed (got {geometry.turns:g})")
    elif abs(eighths - round(eighths)) > 1e-9:
        problems.append(f"{name}: turns: must end on an octagon side, a multiple of 0.125 (got {geometry.turns:g})")

    # TopMetal2 width and space (TM2.a, TM2.b, TM2.bR)
    if geometry.width < process.TM2_MIN_WIDTH:
        problems.append(f"{name}: width: {geometry.width:g} um is under TopMetal2 minimum width "
                        f"{process.TM2_MIN_WIDTH:g} um (TM2.a)")
    if geometry.lead_width < process.TM2_MIN_WIDTH:
        problems.append(f"{name}: lead_width: {geometry.lead_width:g} um is under TopMetal2 minimum width "
                        f"{process.TM2_MIN_WIDTH:g} um (TM2.a)")
    if geometry.spacing < process.TM2_MIN_SPACE:
        problems.append(f"{name}: spacing: {geometry.spacing:g} um is under TopMetal2 minimum space "
                        f"{process.TM2_MIN_SPACE:g} um (TM2.b)")
    elif max(geometry.width, geometry.lead_width) > process.TM2_WIDE_LINE and geometry.spacing < process.TM2_WIDE_SPACE:
        problems.append(f"{name}: spacing: {geometry.spacing:g} um is under {process.TM2_WIDE_SPACE:g} um, the "
                        f"TopMetal2 space beside lines wider than {process.TM2_WIDE_LINE:g} um (TM2.bR)")

    # Fit between D_in and D_out
    if geometry.inner_diameter <= 0:
        problems.append(f"{name}: inner_diameter: must be positive (got {geometry.inner_diameter:g})")
    elif geometry.inner_diameter * math.tan(math.pi / 8) < geometry.width:
        problems.append(f"{name}: inner_diameter: {geometry.inner_diameter:g} um leaves inner flats shorter than "
                        f"the width {geometry.width:g} um, so the inner end cannot be reached")
    if len(problems) == count and geometry.outer_diameter > process.MAX_OUTER_DIAMETER:
        problems.append(f"{name}: turns: {geometry.turns:g} turns do not fit, D_out is "
                        f"{geometry.outer_diameter:g} um and at most {process.MAX_OUTER_DIAMETER:g} um is allowed")
    if len(problems) == count and step_height(geometry) is None:
        problems.append(f"{name}: spacing: {geometry.spacing:g} um is too wide for the inner flats, so the "
                        "45-degree step that closes each turn does not fit on its flat")

    # Ground distance and leads
    if geometry.lead_length <= 0:
        problems.append(f"{name}: lead_length: must be positive (got {geometry.lead_length:g})")
    if geometry.ground_distance <= 0:
        problems.append(f"{name}: ground_distance: must be positive (got {geometry.ground_distance:g})")
    elif geometry.lead_length > 0 and geometry.ground_distance > geometry.lead_length:
        problems.append(f"{name}: ground_distance: {geometry.ground_distance:g} um exceeds lead_length "
                        f"{geometry.lead_length:g} um. Floorplan rule: the core's own substrate ties sit at the "
                        "leads' far end, so D_ground can be at most the lead length")


def _read_shield(table, name, problems):
    # Read the shield's fields and check what needs no coil geometry
    if not isinstance(table, dict):
        problems.append(f"{name}: shield: must be a table of fields, not {table!r}")
        return None
    count = len(problems)
    for field in table:
        if field not in shield.FIELDS:
            problems.append(f"{name}: shield.{field}: unknown field")

    layer = table.get("layer")
    if "layer" not in table:
        problems.append(f"{name}: shield.layer: missing")
    elif not isinstance(layer, str) or layer not in shield.LAYERS:
        problems.append(f"{name}: shield.layer: unknown layer {layer!r}, expected one of "
                        f"{', '.join(shield.LAYERS)}")
    values = {field: _number(table, name, field, problems, "shield.") for field in shield.FIELDS[1:]}
    if len(problems) > count:
        return None

    # Upper bounds
    limits = (
        ("strip_width", shield.MAX_STRIP_WIDTH, "um, the apothem of the shield under the largest D_out"),
        ("slot_width", shield.MAX_SLOT_WIDTH, "um, the apothem of the shield under the largest D_out"),
        ("ring_width", shield.MAX_RING_WIDTH, "um, the farthest tie ring, which the ring must fit inside"),
    )
    for field, limit, reason in limits:
        if values[field] > limit:
            problems.append(f"{name}: shield.{field}: {values[field]:g} is over {limit:g} {reason}")
    if len(problems) > count:
        return None

    # Width and space of the shield layer
    rules = shield.LAYERS[layer]
    for field in ("strip_width", "ring_width"):
        if values[field] < rules.min_width:
            problems.append(f"{name}: shield.{field}: {values[field]:g} um is under {layer} minimum width "
                            f"{rules.min_width:g} um ({rules.width_rule})")
        elif values[field] < rules.bent_width:
            problems.append(f"{name}: shield.{field}: {values[field]:g} um is under {rules.bent_width:g} um, the "
                            f"{layer} width of 45-degree shapes ({rules.bent_rule})")
    space, rule = rules.slot_rule(values["strip_width"])
    if values["slot_width"] < space:
        problems.append(f"{name}: shield.slot_width: {values['slot_width']:g} um is under {space:g} um, the {layer} "
                        f"space beside these strips ({rule})")
    if len(problems) > count:
        return None
    return shield.Shield(layer=layer, **values)


def _check_shield(geometry, problems):
    name = geometry.name

    # Tie ring outside the shield ring
    room = geometry.ground_distance - shield.tap_length(geometry) + shield.TAP_MIN_LENGTH
    if shield.tap_length(geometry) < shield.TAP_MIN_LENGTH:
        problems.append(f"{name}: ground_distance: {geometry.ground_distance:g} um leaves no room for the shield's "
                        f"tap, at least {room:g} um is needed (overhang {shield.OVERHANG:g} um past the outer "
                        f"turn, ring {geometry.shield.ring_width:g} um, tap {shield.TAP_MIN_LENGTH:g} um)")

    # Tap on the ring's outer flat
    outer = shield.apothem(geometry) + geometry.shield.ring_width
    if geometry.shield.ring_width > 2 * outer * math.tan(math.pi / 8):
        problems.append(f"{name}: shield.ring_width: {geometry.shield.ring_width:g} um is wider than the ring's "
                        "outer flat, so the tap as wide as the ring cannot be drawn")

    # At least one strip
    if not shield.strip_spans(geometry):
        problems.append(f"{name}: shield.strip_width: no strip of {geometry.shield.strip_width:g} um with slots of "
                        f"{geometry.shield.slot_width:g} um fits in the shield's sectors")


def _read_placement(table, name, problems):
    # Read centre, orientation and ports, which come together or not at all
    given = [field for field in PLACEMENT_FIELDS if field in table]
    if not given:
        return {}
    count = len(problems)
    for field in PLACEMENT_FIELDS:
        if field not in table:
            problems.append(f"{name}: {field}: missing, since {given[0]} places the coil in the macro")
    if len(problems) > count:
        return None

    centre = table["centre"]
    if not isinstance(centre, list) or len(centre) != 2:
        problems.append(f"{name}: centre: must be [x, y] in um, not {centre!r}")
    else:
        coordinates = {"x": centre[0], "y": centre[1]}
        values = [_number(coordinates, name, axis, problems, "centre.") for axis in coordinates]
        for axis, value in zip(coordinates, values):
            if value is not None and abs(value) > process.MAX_MACRO_COORDINATE:
                problems.append(f"{name}: centre.{axis}: {value:g} um is farther than "
                                f"{process.MAX_MACRO_COORDINATE:g} um from the macro's origin")
            elif value is not None and abs(value / process.DRAWING_GRID - round(value / process.DRAWING_GRID)) > 1e-6:
                problems.append(f"{name}: centre.{axis}: {value:g} um is off the kit's "
                                f"{process.DRAWING_GRID * 1000:g} nm drawing grid, so every vertex of the coil would be")

    orientation = table["orientation"]
    if not isinstance(orientation, str) or orientation not in placement.ORIENTATIONS:
        problems.append(f"{name}: orientation: unknown orientation {orientation!r}, expected one of "
                        f"{', '.join(placement.ORIENTATIONS)}")

    ports = table["ports"]
    if (not isinstance(ports, list) or len(ports) != 2
            or not all(isinstance(port, str) and re.fullmatch(r"[A-Za-z]\w*", port) for port in ports)):
        problems.append(f"{name}: ports: must be the two nets at P1 and P2, such as [\"IN\", \"RFIN\"], "
                        f"not {ports!r}")
    elif ports[0] == ports[1]:
        problems.append(f"{name}: ports: P1 and P2 are both {ports[0]}, so the coil would be shorted")
    if len(problems) > count:
        return None
    return {"centre": (float(centre[0]), float(centre[1])), "orientation": orientation, "ports": tuple(ports)}


def load(path):
    """Read and check every coil in a geometry file; return a list of Geometry."""
    data = _parse(path)
    problems = []
    geometries = []

    if not data:
        raise GeometryError([f"{path}: (no coil): (file): holds no coil"])

    for name, table in data.items():
        if name not in COIL_NAMES:
            problems.append(f"{name}: (name): unknown coil name, expected one of {', '.join(COIL_NAMES)}")
            continue
        if not isinstance(table, dict):
            problems.append(f"{name}: (table): must be a table of fields, not {table!r}")
            continue
        for field in table:
            if field not in FIELDS and field != "shield" and field not in PLACEMENT_FIELDS:
                problems.append(f"{name}: {field}: unknown field")

        values = {field: _number(table, name, field, problems) for field in FIELDS}
        drawn = _read_shield(table["shield"], name, problems) if "shield" in table else None
        place = _read_placement(table, name, problems)
        if any(value is None for value in values.values()) or not _bounds(values, name, problems):
            continue
        if ("shield" in table and drawn is None) or place is None:
            continue
        geometry = Geometry(name=name, **values, shield=drawn, **place)
        count = len(problems)
        _check(geometry, problems)
        if drawn is not None and len(problems) == count:
            _check_shield(geometry, problems)
        geometries.append(geometry)

    # Placement in the macro: every coil or none, and no two footprints overlapping
    placed = [geometry.name for geometry in geometries if geometry.centre is not None]
    if placed and not problems:
        for geometry in geometries:
            if geometry.centre is None:
                problems.append(f"{geometry.name}: centre: missing, while {', '.join(placed)} "
                                "are placed in the macro")
        for first, second in placement.overlaps(geometries):
            problems.append(f"{first}: centre: its footprint, tie ring included, overlaps {second}'s")

    if problems:
        raise GeometryError([f"{path}: {problem}" for problem in problems])
    return geometries
