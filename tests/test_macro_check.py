"""Macro check tests"""

import dataclasses
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import macro_check  # noqa: E402
from layers import GDS, PIN, TEXT  # noqa: E402
from mazecoil.spiral import Geometry  # noqa: E402

# Two small coils, each leading to a pin of a stand-in core
COILS = [
    Geometry("coil_lg", 2.5, 5.0, 2.0, 40.0, 20.0, 60.0, 8.0, centre=(100.0, 100.0), orientation="M90",
             ports=("IN", "RFIN")),
    Geometry("coil_ld", 2.5, 5.0, 2.0, 40.0, 20.0, 60.0, 8.0, centre=(600.0, 100.0), orientation="R0",
             ports=("VDD", "TANK")),
]
HALF = 50.0
PAIR = {"P1": (-10.0, -2.0), "P2": (-20.0, -12.0)}


def draw(path, coils=COILS, lead_scale=1.0, swap_pins=False, shift=(0.0, 0.0)):
    """A macro of the coils and a core cell with a pin at each lead's end."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(macro_check.MACRO)
    core = layout.create_cell("lna_core")
    metal = layout.layer(*GDS["TopMetal2"])
    text = layout.layer(GDS["TopMetal2"][0], TEXT)
    pin = layout.layer(GDS["TopMetal2"][0], PIN)
    for geometry in coils:
        cell = layout.create_cell(geometry.name)
        cell.shapes(layout.layer(*GDS["Activ"])).insert(db.DBox(-HALF, -HALF, HALF, -HALF + 1))
        cell.shapes(layout.layer(*GDS["Activ"])).insert(db.DBox(-HALF, HALF - 1, HALF, HALF))
        where = db.DTrans(getattr(db.DTrans, geometry.orientation),
                          db.DVector(geometry.centre[0] + shift[0], geometry.centre[1] + shift[1]))
        top.insert(db.DCellInstArray(cell.cell_index(), where))
        nets = list(reversed(geometry.ports)) if swap_pins else list(geometry.ports)
        for port, net in zip(("P1", "P2"), nets):
            low, high = PAIR[port]
            far = -30.0 - geometry.lead_length * lead_scale
            cell.shapes(metal).insert(db.DBox(far, low, -30.0, high))
            cell.shapes(text).insert(db.DText(port, db.DTrans(db.DVector(far + 1, (low + high) / 2))))

            # Pin of the stand-in core under the lead's far end
            end = where * db.DBox(far, low, far + 2, high)
            core.shapes(metal).insert(end)
            core.shapes(pin).insert(end)
            core.shapes(text).insert(db.DText(net, db.DTrans(end.center() - db.DPoint(0, 0))))
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def results(path, coils=COILS):
    layout, top = macro_check.read(path)
    found = [macro_check.check_area(top), macro_check.check_spacing(coils)]
    for geometry in coils:
        found.append(macro_check.check_centre(layout, top, geometry))
        found += macro_check.check_leads(layout, top, geometry)
    found += macro_check.check_landings(layout, top, coils)
    for result in found:
        print(result.line())
    return {result.name: result for result in found}


def test_matching_macro_passes(tmp_path):
    found = results(draw(tmp_path / "macro.gds"))
    assert all(result.passed for result in found.values())
    assert "ends on IN" in found["coil_lg P1 landing"].text


def test_lead_twice_as_long_is_caught(tmp_path):
    found = results(draw(tmp_path / "macro.gds", lead_scale=2.0))
    assert not found["coil_lg P1 lead"].passed
    assert not found["coil_ld P2 lead"].passed


def test_swapped_ends_are_caught(tmp_path):
    found = results(draw(tmp_path / "macro.gds", swap_pins=True))
    assert not found["coil_lg P1 landing"].passed
    assert "ends on RFIN, wanted IN" in found["coil_lg P1 landing"].text
    assert not found["coil_ld P2 landing"].passed


def test_moved_coil_is_caught(tmp_path):
    found = results(draw(tmp_path / "macro.gds", shift=(3.0, 0.0)))
    assert not found["coil_lg centre"].passed
    assert found["coil_ld centre"].passed


def test_other_orientation_is_caught(tmp_path):
    turned = [dataclasses.replace(COILS[0], orientation="R0"), COILS[1]]
    found = results(draw(tmp_path / "macro.gds"), turned)
    assert not found["coil_lg centre"].passed


def test_close_coils_and_large_area_are_caught(tmp_path):
    close = [COILS[0], dataclasses.replace(COILS[1], centre=(300.0, 100.0))]
    found = results(draw(tmp_path / "macro.gds", close), close)
    assert not found["coil_lg to coil_ld"].passed
    wide = [COILS[0], dataclasses.replace(COILS[1], centre=(1500.0, 400.0))]
    found = results(draw(tmp_path / "wide.gds", wide), wide)
    assert not found["area"].passed


def test_missing_or_garbled_macro_fails(tmp_path):
    with pytest.raises(macro_check.CheckError, match="no such file"):
        macro_check.read(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(macro_check.CheckError, match="cannot read"):
        macro_check.read(garbled)
