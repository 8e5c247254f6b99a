"""Figures of a signoff run's log"""

import re

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")

# Columns of the sweep over temperature that make temperature writes
TEMPERATURE_COLUMNS = ["temp_c", "vdd_v", "s21_db", "nf_center_db"]


def figures(text):
    """The figures printed as name = number, and the names printed twice with different values.

    A deck's meas line and its echo print one figure at different precision,
    so a repeated name must agree to rounding, and the first value is kept.
    """
    found, clashes = {}, []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found and abs(found[name] - value) > 1e-4 * max(abs(value), abs(found[name])) + 1e-12:
            clashes.append((name, found[name], value))
            continue
        found.setdefault(name, value)
    return found, clashes
