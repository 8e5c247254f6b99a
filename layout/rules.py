"""Latch-up and wide-line spacing measure"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from layers import GDS

LATCHUP_LIMIT = 20.0

# Wide-line spacing rules
# (name, metal layer, least space, wider than, parallel run above, exempt layer)
SPACING = [
    ("M1.e", GDS["Metal1"], 0.22, 0.3, 1.0, None),
    ("M1.f", GDS["Metal1"], 0.6, 10.0, 10.0, None),
]
for number in range(2, 6):
    SPACING += [
        (f"M{number}.e", GDS[f"Metal{number}"], 0.24, 0.39, 1.0, None),
        (f"M{number}.f", GDS[f"Metal{number}"], 0.6, 10.0, 10.0, None),
    ]
SPACING.append(("TM2.bR", GDS["TopMetal2"], 5.0, 5.0, 50.0, GDS["IND"]))


class RulesError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    bound: float
    worst: float = None
    place: tuple = None
    passed: bool = True
    note: str = ""

    def line(self):
        figure = self.note if self.worst is None else f"worst {self.worst:.3f} um"
        where = f"at ({self.place[0]:.3f}, {self.place[1]:.3f})" if self.place else ""
        verdict = "pass" if self.passed else "FAIL"
        return f"{self.rule:7} {figure:20}  bound {self.bound:.3f} um  {where}  {verdict}"


class Flat:
    def __init__(self, path, cell=None):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except Exception as error:
            raise RulesError(f"cannot read {path}: {error}") from None
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(top.name for top in tops) or "none"
                raise RulesError(f"{path} needs --cell, its top cells are: {names}")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell)
            if self.cell is None:
                raise RulesError(f"{path} has no cell {cell}")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(db.LayerInfo(*layer))
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return int(round(microns / self.dbu))

    def centre(self, box):
        return (box.center().x * self.dbu, box.center().y * self.dbu)


def dilated(region, radius):
    # Round dilation by a Minkowski sum with an inscribed polygon, fine enough
    # that the chord error stays under half a database unit.
    if radius <= 0:
        return region.dup()
    count = min(2048, max(16, math.ceil(math.pi * math.sqrt(radius))))
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                 round(radius * math.sin(2 * math.pi * k / count)))
        for k in range(count)
    ]
    return region.minkowski_sum(db.Polygon(points)).merged()


def latchup(flat):
    finding = Finding("LU.b", LATCHUP_LIMIT)
    activ = flat.region(GDS["Activ"])
    psd = flat.region(GDS["pSD"])
    if activ.is_empty():
        finding.passed, finding.note = False, "Activ layer absent"
        return finding

    # Derive N+ area and substrate tie
    # Follows the common derivations (Pwell, n activ, p activ, p tap) and rule
    # LU.b of section 7.2 Latch-up in the IHP-SG13G2 KLayout DRC rule deck.
    chip = db.Region(flat.cell.bbox())
    digisub = flat.region(GDS["DigiSub"])
    digisub_gap = digisub - digisub.sized(-max(1, flat.units(0.001)))
    pwell = chip - flat.region(GDS["PWell.block"]) - flat.region(GDS["NWell"]) - digisub_gap
    nactiv = activ - (psd + flat.region(GDS["nSD.block"]))
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell

    if nact_fet.is_empty():
        finding.note = "no N+ area outside a well"
        return finding
    if psd.is_empty():
        finding.passed, finding.note = False, "pSD layer absent, so no substrate tie"
        return finding
    if ptap.is_empty():
        finding.passed, finding.note = False, "no substrate tie"
        return finding

    # Bracket the farthest N+ point
    limit = flat.units(LATCHUP_LIMIT)
    finding.passed = (nact_fet - dilated(ptap, limit)).is_empty()
    if finding.passed:
        low, high = 0, limit
    else:
        box = nact_fet.bbox() + ptap.bbox()
        low, high = limit, math.ceil(math.hypot(box.width(), box.height())) + 1

    # Bisect to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        if (nact_fet - dilated(ptap, middle)).is_empty():
            high = middle
        else:
            low = middle

    left = nact_fet - dilated(ptap, low)
    finding.worst = high * flat.dbu
    finding.place = flat.centre(next(left.each()).bbox()) if not left.is_empty() else None
    return finding


def spacing(flat, rule, layer, bound, width, run, exempt):
    finding = Finding(rule, bound)
    metal = flat.region(layer)
    if metal.is_empty():
        finding.passed, finding.note = False, "layer absent"
        return finding

    # Keep lines wider than the width
    half = flat.units(width / 2)
    wide = metal if exempt is None else metal - flat.region(exempt)
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        finding.note = f"no line wider than {width:g} um"
        return finding

    # Look out to twice the bound, so a clean layout still reports its nearest space
    window = 2 * flat.units(bound)
    pairs = metal.separation_check(
        wide, window, False, db.Region.Euclidian, None, flat.units(run) + 1, None
    )
    if pairs.is_empty():
        finding.note = f"no pair closer than {2 * bound:g} um"
        return finding
    closest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
    finding.worst = closest.distance() * flat.dbu
    finding.place = flat.centre(closest.bbox())
    finding.passed = closest.distance() >= flat.units(bound)
    return finding


def measure(path, cell=None, progress=None):
    """Measure LU.b and every wide-line spacing rule on the flattened cell."""
    report = progress or (lambda text: None)
    report(f"reading {path}")
    flat = Flat(path, cell)
    report(f"measuring cell {flat.cell.name}")
    findings = [latchup(flat)]
    report("LU.b measured")
    for entry in SPACING:
        findings.append(spacing(flat, *entry))
    report(f"{len(SPACING)} spacing rules measured")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    def progress(text):
        print(f"rules: {text}", flush=True)

    try:
        findings = measure(arguments.gds, arguments.cell, progress)
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding.line())
    broken = [finding.rule for finding in findings if not finding.passed]
    print(f"rules: {len(broken)} broken" + (f" ({', '.join(broken)})" if broken else ""))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
