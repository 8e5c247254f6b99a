"""Coil geometry file reader"""

import math
import re
import tomllib

from mazecoil import process
from mazecoil.spiral import FIELDS, Geometry

COIL_NAMES = ("coil_lg", "coil_ls", "coil_ld")


class GeometryError(Exception):
    """One or more coils in a geometry file cannot be drawn or read."""

    def __init__(self, messages):
        super().__init__("\n".join(messages))
        self.messages = list(messages)


def _locate(text, line_number):
    # Find the coil table and the key on a line that the TOML parser rejected
    coil, field = "(no coil)", "(unknown field)"
    lines = text.splitlines()
    for line in lines[:line_number]:
        header = re.match(r"\s*\[\s*([^\]\s]+)\s*\]", line)
        if header:
            coil = header.group(1)
    if 0 < line_number <= len(lines):
        key = re.match(r"\s*([A-Za-z0-9_\-]+)\s*=", lines[line_number - 1])
        if key:
            field = key.group(1)
    return coil, field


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
        found = re.search(r"line (\d+)", str(error))
        line_number = int(found.group(1)) if found else 0
        coil, field = _locate(text, line_number)
        raise GeometryError([f"{path}: {coil}: {field}: unreadable, {error}"]) from None


def _number(table, name, field, problems):
    value = table.get(field)
    if field not in table:
        problems.append(f"{name}: {field}: missing")
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        problems.append(f"{name}: {field}: not a number ({value!r})")
        return None
    if not math.isfinite(value):
        problems.append(f"{name}: {field}: not a finite number ({value!r})")
        return None
    return float(value)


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

    # Ground distance and leads
    if geometry.lead_length <= 0:
        problems.append(f"{name}: lead_length: must be positive (got {geometry.lead_length:g})")
    if geometry.ground_distance <= 0:
        problems.append(f"{name}: ground_distance: must be positive (got {geometry.ground_distance:g})")
    elif geometry.lead_length > 0 and geometry.ground_distance > geometry.lead_length:
        problems.append(f"{name}: ground_distance: {geometry.ground_distance:g} um exceeds lead_length "
                        f"{geometry.lead_length:g} um. Floorplan rule: the core's own substrate ties sit at the "
                        "leads' far end, so D_ground can be at most the lead length")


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
            if field not in FIELDS:
                problems.append(f"{name}: {field}: unknown field")

        values = {field: _number(table, name, field, problems) for field in FIELDS}
        if any(value is None for value in values.values()):
            continue
        geometry = Geometry(name=name, **values)
        _check(geometry, problems)
        geometries.append(geometry)

    if problems:
        raise GeometryError([f"{path}: {problem}" for problem in problems])
    return geometries
