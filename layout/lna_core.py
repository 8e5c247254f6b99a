# LNA core layout
#
# Run with KLAYOUT_PATH set to the kit's klayout folder:
#   klayout -zz -rd gds=build/gds/lna_core.gds -r layout/lna_core.py
# Lengths are in um. Every device is a kit PCell (library SG13_dev).

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import GDS as LAYERS, PIN, TEXT  # noqa: E402

GDS = globals().get("gds", "build/gds/lna_core.gds")


def fail(message):
    # SystemExit with a message exits 0 under klayout -zz, so print and exit 1
    print(f"layout: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut between METALS[i] and METALS[i + 1]: name, size, space, enclosure by both metals
CUTS = [("Via1", 0.19, 0.29, 0.05), ("Via2", 0.19, 0.29, 0.05), ("Via3", 0.19, 0.29, 0.05),
        ("Via4", 0.19, 0.29, 0.05), ("TopVia1", 0.42, 0.42, 0.42), ("TopVia2", 0.9, 1.06, 0.5)]


def index(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(index(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(head, size):
    """The box grown about its centre to at least size in each direction."""
    x1, y1, x2, y2 = head
    grow_x, grow_y = max(0.0, size - (x2 - x1)) / 2, max(0.0, size - (y2 - y1)) / 2
    return (round(x1 - grow_x, 3), round(y1 - grow_y, 3), round(x2 + grow_x, 3), round(y2 + grow_y, 3))


def cuts(name, x1, y1, x2, y2, size, space):
    pitch = size + space
    columns = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = round((x1 + x2 - columns * pitch + space) / 2, 3)
    y0 = round((y1 + y2 - rows * pitch + space) / 2, 3)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            box(name, x, y, x + size, y + size)


def via(x1, y1, x2, y2, lower, upper):
    # Stack cuts from metal `lower` up to metal `upper` over the box, metal on every level.
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        name, size, space, enclosure = CUTS[level]
        cuts(name, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure, size, space)


def label(metal, x1, y1, x2, y2, text):
    # Pin shape and text on the pin purpose (Magic), text on the text purpose (KLayout LVS)
    layer, _ = LAYERS[metal]
    centre = pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(index(metal)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(layer, PIN)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(layer, PIN)).insert(pya.DText(text, centre))
    top.shapes(layout.layer(layer, TEXT)).insert(pya.DText(text, centre))


def pcell(name, x, y, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        fail(f"PCell {name} did not build")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def shapes(cell, name, x, y):
    found = []
    for shape in cell.shapes(index(name)).each():
        if shape.is_box() or shape.is_polygon():
            b = shape.dbbox()
            found.append((round(b.left + x, 3), round(b.bottom + y, 3), round(b.right + x, 3), round(b.top + y, 3)))
    return sorted(set(found))


def mos(x, y, width, fingers, length=0.13, kind="nmos"):
    """Place a transistor and strap it: gate bar on top, source bar below, drain bar across."""
    finger = round(width / fingers, 3)
    cell = pcell(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    active_right = max(a[2] for a in shapes(cell, "Activ", x, y))
    strips = [s for s in shapes(cell, "Metal1", x, y) if s[3] - s[1] > 0.5]
    polys = shapes(cell, "GatPoly", x, y)
    sources, drains = strips[0::2], strips[1::2]
    top_y = y + finger

    # Run the source strips down to a bar on Metal1 and Metal2
    for s in sources:
        box("Metal1", s[0], y - 0.7, s[2], y)
    source = (x + 0.07, y - 1.7, active_right - 0.07, y - 0.7)
    box("Metal1", *source)
    via(source[0], source[1], source[2], source[3], "Metal1", "Metal2")

    # Widen the drain strips for a column of Via1 under the drain bar
    for d in drains:
        middle = (d[0] + d[2]) / 2
        box("Metal1", middle - 0.145, y + 0.1, middle + 0.145, top_y - 0.1)
        cuts("Via1", middle - 0.095, y + 0.15, middle + 0.095, top_y - 0.15, 0.19, 0.29)
    drain = (drains[0][0] - 0.1, y + 0.1, drains[-1][2] + 0.1, top_y - 0.1)
    box("Metal2", *drain)

    # Join the fingers with a poly bar above the active area
    left, _, right, _ = pad((polys[0][0], 0, polys[-1][2], 0), 0.5)
    box("GatPoly", left, top_y + 0.18, right, top_y + 0.58)
    cuts("Cont", left + 0.07, top_y + 0.3, right - 0.07, top_y + 0.46, 0.16, 0.2)
    box("Metal1", left, top_y + 0.25, right, top_y + 0.58)
    gate = (left, top_y + 0.27, right, top_y + 0.56)
    box("Metal2", *gate)
    cuts("Via1", left + 0.05, top_y + 0.32, right - 0.05, top_y + 0.51, 0.19, 0.29)
    return {"g": gate, "s": source, "d": drain}


def tap(x1, y1, x2, y2):
    # Drawn, not the ptap1 and ntap1 PCells: the kit's KLayout LVS takes those
    # for resistors between a net and the substrate or well.
    box("Activ", x1, y1, x2, y2)
    cuts("Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.2)
    box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def ptap(x1, y1, x2, y2):
    tap(x1, y1, x2, y2)
    box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def mim(x, y, width, height=None):
    """cap_cmim with its MIM corner at (x, y): returns the MIM box and the bottom plate (Metal5)."""
    height = height or width
    pcell("cmim", x, y, w=f"{width:g}u", l=f"{height:g}u")
    return (x, y, x + width, y + height), (x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)


def rppd(x, y, width, length):
    """Vertical rppd: returns the lower and upper Metal1 heads."""
    pcell("rppd", x, y, w=f"{width:g}u", l=f"{length:g}u")
    return (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13), (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)


def rsil(x, y, width, length):
    """Vertical rsil: returns the lower and upper Metal1 heads."""
    pcell("rsil", x, y, w=f"{width:g}u", l=f"{length:g}u")
    return (x + 0.02, y - 0.33, x + width - 0.02, y - 0.07), (x + 0.02, y + length + 0.07, x + width - 0.02, y + length + 0.33)


# The left edge starts at x = LEFT, so the coils and the VSS pad land on a
# column of their own beside the input stage. Right of x = BAND the core rises
# to TOP for the decoupling's upper row, which starts at DECAP_ROW.
LEFT, WIDTH, HEIGHT = -24.0, 372.0, 146.0
BAND, DECAP_ROW, TOP = 150.0, 151.0, 221.0

# Draw the substrate ring
ptap(LEFT, 0, WIDTH, 2)
ptap(LEFT, HEIGHT - 2, WIDTH, HEIGHT)
ptap(LEFT, 2.6, LEFT + 2, HEIGHT - 2.6)
ptap(WIDTH - 2, 2.6, WIDTH, HEIGHT - 2.6)
for x in (LEFT + 0.3, WIDTH - 1.7):
    box("Metal1", x, 1, x + 1.4, HEIGHT - 1)

# Carry the ring round the decoupling's band
ptap(BAND, TOP - 2, WIDTH, TOP)
ptap(BAND, HEIGHT + 0.6, BAND + 2, TOP - 2.6)
ptap(WIDTH - 2, HEIGHT + 0.6, WIDTH, TOP - 2.6)
for x in (BAND + 0.3, WIDTH - 1.7):
    box("Metal1", x, HEIGHT - 1, x + 1.4, TOP - 1)

# Land coil_lg on IN, 20 um of TopMetal2 like its lead, and feed C_in
box("TopMetal2", LEFT, 25, -4, 45)
label("TopMetal2", LEFT, 25, LEFT + 2, 45, "IN")
via(-10, 27, -4, 45, "TopMetal1", "TopMetal2")
box("TopMetal1", -10, 27, 14, 45)
cin, cin_plate = mim(6, 5, 64)

# Land coil_ls's ground end and the VSS pad's lead on one TopMetal2 landing
# above DEGEN, tied to the ring and to M1's substrate rows there and nowhere
# else. In the macro the pad's lead comes down to it between coil_ls and the
# core, and coil_lg's leads reach IN below DEGEN.
box("TopMetal2", LEFT, 90, 0, 109)
label("TopMetal2", LEFT, 90, LEFT + 2, 109, "VSS")
via(LEFT, 91, LEFT + 5, 108, "Metal1", "TopMetal2")
via(-4, 91, 0, 108, "Metal1", "TopMetal2")
ptap(4, 72, 76, 73)
ptap(4, 98, 76, 99)
box("Metal1", -3, 72.1, -1, 108)
box("Metal1", -3, 72.1, 4.5, 72.9)
box("Metal1", -3, 98.1, 4.5, 98.9)

# Run the VSS bus on TopMetal2 from the landing past the follower to the right edge
bus = (69.6, 73.2)
box("TopMetal2", -4, bus[0], 0, 90)
box("TopMetal2", -4, bus[0], 369.5, bus[1])

# Place M1 in two halves with the reference and a dummy between, a dummy at each end
row1 = 76.5
dummy_left = mos(6.0, row1, 2.3, 1)
m1a = mos(7.81, row1, 64.4, 28)
mb = mos(23.39, row1, 4.6, 2)
dummy_middle = mos(25.71, row1, 2.3, 1)
m1b = mos(27.52, row1, 64.4, 28)
dummy_right = mos(43.10, row1, 2.3, 1)
for device in (dummy_left, dummy_middle, dummy_right):
    box("Metal2", device["d"][0], device["s"][1], device["d"][2], device["g"][3])
for device in (dummy_left, mb, dummy_middle, dummy_right):
    box("Metal1", device["s"][0], 72.5, device["s"][2], device["s"][1] + 0.1)

# Place M2 directly above M1
row2 = 91.0
m2a = mos(6.0, row2, 320, 64)
m2b = mos(39.94, row2, 320, 64)
box("Metal2", m2a["g"][2], m2a["g"][1], m2b["g"][0], m2a["g"][3])

# Strap CASCODE from M1's drains to a Metal3 plate under the full width of M2's sources
for x in (9.0, 13.0, 17.0, 21.0, 28.5, 32.5, 36.5, 40.5):
    via(x, m1a["d"][1], x + 1, m1a["d"][3], "Metal2", "Metal3")
    box("Metal3", x, m1a["d"][1], x + 1, m2a["s"][3])
for device in (m2a, m2b):
    via(device["s"][0] + 0.1, device["s"][1], device["s"][2] - 0.1, device["s"][3], "Metal2", "Metal3")
box("Metal3", 7.0, 81.5, 73.0, m2a["s"][3])

# Run DEGEN on TopMetal1 from both halves of M1 to a 15 um TopMetal2 pin, the
# width of coil_ls's lead. The stacks skip GATE's Metal5 strap at x 10 to 16.
degen = (73.5, 78.5)
for x1, x2 in ((m1a["s"][0] + 0.1, 9.4), (16.8, m1a["s"][2] - 0.1), (m1b["s"][0] + 0.1, m1b["s"][2] - 0.1)):
    via(x1, m1a["s"][3] - 1.3, x2, m1a["s"][3], "Metal2", "TopMetal1")
box("TopMetal1", -10, degen[0], 46.4, degen[1])
via(-22, degen[0], -6, 86, "TopMetal1", "TopMetal2")
box("TopMetal2", LEFT, 72, -6, 87)
label("TopMetal2", LEFT, 72, LEFT + 2, 87, "DEGEN")
cex, cex_plate = mim(48, 73.5, 18, 12.5)
box("Metal4", 44, 73.3, 68, 75.8)
via(44, 73.5, 46.4, 75.8, "Metal4", "TopMetal1")
via(48.5, 73.3, 67.5, 75.8, "Metal4", "Metal5")

# Join GATE: M1's gate bars, C_in's bottom plate, C_ex's top plate and R_b1
for x in (11.2, 15.2, 19.2, 30.7, 34.7, 38.7):
    via(x, m1a["g"][1], x + 0.8, 80.9, "Metal2", "Metal4")
box("Metal4", 7.8, 79.9, 80.0, 80.9)
box("Metal5", 10, cin_plate[3] - 1, 16, 80.9)
via(10, 79.9, 16, 80.9, "Metal4", "Metal5")
via(69.6, 79.4, 73.2, 81.4, "Metal4", "TopMetal1")
box("TopMetal1", cex[2] - 6, 79.4, 73.2, 81.4)
rb1_gate, rb1_vb = (pad(head, 0.5) for head in rppd(79, 78, 0.5, 24))
box("Metal4", rb1_gate[0], 77.3, 80.0, 80.9)
via(*rb1_gate, "Metal1", "Metal4")

# Take the reference's drain and gate down under M1 and out along the gap between the bands
tracks = {"IBIAS": 69.9, "VB": 70.7, "REFDRAIN": 71.5}
box("Metal3", mb["d"][0], tracks["REFDRAIN"], mb["d"][2], mb["d"][3])
via(mb["d"][0], mb["d"][1], mb["d"][2], mb["d"][3], "Metal2", "Metal3")
box("Metal3", mb["d"][0], tracks["REFDRAIN"], 141.0, tracks["REFDRAIN"] + 0.4)
via(mb["g"][0], mb["g"][1], mb["g"][0] + 0.5, mb["g"][3], "Metal2", "Metal4")
box("Metal4", mb["g"][0], tracks["IBIAS"], mb["g"][0] + 0.5, mb["g"][3])
via(mb["g"][0], tracks["IBIAS"], mb["g"][0] + 0.5, tracks["IBIAS"] + 0.4, "Metal3", "Metal4")
box("Metal3", mb["g"][0], tracks["IBIAS"], 143.0, tracks["IBIAS"] + 0.4)
box("Metal3", 80.5, tracks["VB"], 344.0, tracks["VB"] + 0.4)

# Place R_f and R_f6 beside R_b1
rf_ibias, rf_vb = (pad(head, 0.5) for head in rppd(83, 78, 0.5, 5))
rf6_ibias, rf6_vb6 = (pad(head, 0.5) for head in rppd(87, 78, 0.5, 7.7))
via(rf_ibias[0], tracks["IBIAS"], rf_ibias[2], tracks["IBIAS"] + 0.4, "Metal3", "Metal4")
box("Metal4", rf_ibias[0], tracks["IBIAS"], rf_ibias[2], rf_ibias[3])
via(*rf_ibias, "Metal1", "Metal4")
via(rf6_ibias[0], tracks["IBIAS"], rf6_ibias[2], tracks["IBIAS"] + 0.4, "Metal3", "Metal4")
box("Metal4", rf6_ibias[0], tracks["IBIAS"], rf6_ibias[2], rf6_ibias[3])
via(*rf6_ibias, "Metal1", "Metal4")
via(81.0, tracks["VB"], 81.6, tracks["VB"] + 0.4, "Metal3", "Metal4")
box("Metal4", 81.0, tracks["VB"], 81.6, 102.5)
box("Metal4", rb1_vb[0], 102.0, 81.6, 102.55)
via(*rb1_vb, "Metal1", "Metal4")
box("Metal4", 81.0, rf_vb[1], rf_vb[2], rf_vb[3])
via(*rf_vb, "Metal1", "Metal4")

# Run IBIAS to the bottom edge
via(95.0, tracks["IBIAS"], 96.0, tracks["IBIAS"] + 0.4, "Metal3", "Metal4")
box("Metal4", 95.0, 0, 96.0, tracks["IBIAS"] + 0.4)
label("Metal4", 95.0, 0, 96.0, 2, "IBIAS")

# Place the follower: M6 in two halves, M5 above
ptap(100, 74, 146, 75)
ptap(100, 95, 146, 96)
box("Metal1", 145.5, 74.1, 147.6, 95.9)
row6, row5 = 78.0, 88.0
m6a = mos(101.0, row6, 71.3, 31)
m6b = mos(118.11, row6, 71.3, 31)
m5a = mos(101.0, row5, 200, 40)
m5b = mos(122.7, row5, 200, 40)
for device in (m6a, m6b):
    box("Metal1", device["s"][0], 74.5, device["s"][2], device["s"][1] + 0.1)
box("Metal2", m6a["g"][2], m6a["g"][1], m6b["g"][0], m6a["g"][3])
box("Metal2", m5a["s"][2], m5a["s"][1], m5b["s"][0], m5a["s"][3])
box("Metal2", m5a["g"][2], m5a["g"][1], m5b["g"][0], m5a["g"][3])

# Return M6's current on Metal4 under its sources to the VSS bus, clear of SOURCE's Metal5
for device in (m6a, m6b):
    via(device["s"][0] + 0.1, device["s"][1], device["s"][2] - 0.1, device["s"][3], "Metal2", "Metal4")
box("Metal4", 101.0, 73.8, 137.0, m6a["s"][3])
via(122.0, 72.0, 137.0, 76.6, "Metal4", "TopMetal2")

# Join SOURCE: M6's drains, M5's sources and C_out's top plate
for x in (103.0, 107.0, 111.0, 115.0, 121.0, 125.0, 129.0, 133.0):
    via(x, m6a["d"][1], x + 1, m6a["d"][3], "Metal2", "Metal3")
    box("Metal3", x, m6a["d"][1], x + 1, m5a["s"][3])
    if x > 120:
        via(x, m5a["s"][1], x + 1, m5a["s"][3], "Metal2", "Metal3")
via(102.0, m5a["s"][1], 120.0, m5a["s"][3], "Metal2", "Metal5")
box("Metal5", 102.0, 68.3, 120.0, m5a["s"][3])
via(102.0, 68.3, 120.0, 69.6, "Metal5", "TopMetal1")
box("TopMetal1", 102.0, 60.0, 120.0, 69.6)

# C_out has its bottom plate on OUT, so that the plate's substrate capacitance
# loads the 50 ohm port and not the follower's source.
# OUT leaves at the bottom edge right under the plate, so the output has no strap.
cout, cout_plate = mim(100, 4, 63)
box("Metal5", 125.0, 0, 135.0, cout_plate[1] + 1)
via(125.0, 0, 135.0, 2.3, "Metal5", "TopMetal2")
label("TopMetal2", 125.0, 0, 135.0, 2.3, "OUT")

# Join VB6: M6's gates, R_f6, the VB6 bypass and C_b6
for x in (105.2, 109.2, 113.2, 123.2, 127.2, 131.2):
    via(x, m6a["g"][1], x + 0.6, 83.2, "Metal2", "Metal4")
box("Metal4", 87.0, 82.2, 137.4, 83.2)
box("Metal4", rf6_vb6[0], 82.2, rf6_vb6[2], rf6_vb6[3])
via(*rf6_vb6, "Metal1", "Metal4")
via(134.0, 80.0, 137.4, 84.0, "Metal4", "TopMetal1")
box("TopMetal1", 134.0, 80.0, 148.0, 84.0)
box("TopMetal1", 145.0, 70.0, 148.0, 84.0)
box("TopMetal1", 145.0, 70.0, 175.0, 72.5)
box("TopMetal1", 170.0, 60.0, 175.0, 72.5)
cba, cba_plate = mim(167, 4, 63.6)
cbb, cbb_plate = mim(234.2, 4, 63.6)
box("TopMetal1", 225.0, 30.0, 240.0, 40.0)
cb6, cb6_plate = mim(301.4, 20, 62, 20.9)
box("TopMetal1", 290.0, 25.0, 310.0, 35.0)

# End the VB track on C_b
cb, cb_plate = mim(301.4, 44, 62, 20.9)
via(340.0, tracks["VB"] - 0.2, 344.0, tracks["VB"] + 1.8, "Metal3", "TopMetal1")
box("TopMetal1", 340.0, 60.0, 344.0, tracks["VB"] + 1.8)
box("Metal5", 300.8, 3.0, 364.0, cb_plate[3])

# Tie the band's bottom plates to the ring along the bottom edge
via(167.0, 0.2, 365.0, 1.8, "Metal1", "Metal5")
box("Metal5", 166.4, 0.2, 366.0, 4.0)

# Bring the VSS bus down the right edge to the band's plates and the bottom edge
via(364.0, 0.2, 369.5, 4.0, "Metal5", "TopMetal2")
box("TopMetal2", 364.0, 0, 369.5, bus[1])
label("TopMetal2", 364.0, 0, 369.5, 2.3, "VSS")

# Place the VB and VB6 pull-downs beside R_f6, their gate bars level with the inverters' NMOS
moff6 = mos(91.8, 76.0, 2, 1)
moffb = mos(93.4, 77.0, 1, 1)
via(*moff6["d"], "Metal2", "Metal4")
box("Metal4", moff6["d"][0], moff6["d"][1], moff6["d"][2], 83.2)
via(*moffb["d"], "Metal2", "Metal4")
box("Metal4", moffb["d"][0], tracks["VB"], moffb["d"][2], moffb["d"][3])
via(moffb["d"][0], tracks["VB"], moffb["d"][2], tracks["VB"] + 0.4, "Metal3", "Metal4")

# Place the EN and LOWGAIN inverters, NMOS in the pull-downs' row and PMOS under the VDD bar
menn = mos(89.3, 77.0, 1, 1)
menp = mos(89.3, 92.0, 2, 1, kind="pmos")
mlgn = mos(98.5, 77.0, 1, 1)
mlgp = mos(98.5, 92.0, 2, 1, kind="pmos")

# Tie the NMOS sources to the follower's substrate row
box("Metal1", 88.4, 74.1, 100.5, 74.9)
for device in (menn, moffb, mlgn):
    box("Metal1", device["s"][0], 74.5, device["s"][2], device["s"][1] + 0.1)

# Tie the PMOS well and sources to the VDD bar
box("NWell", 88.1, 91.69, 99.62, 96.5)
tap(88.7, 95.4, 98.4, 96.2)
via(88.7, 95.4, 98.4, 96.2, "Metal1", "Metal3")
via(92.5, 95.4, 95.0, 98.5, "Metal3", "TopMetal2")
for device, x in ((menp, 90.45), (mlgp, 96.7)):
    box("Metal2", min(x, device["s"][0]), device["s"][1], max(x + 0.45, device["s"][2]), device["s"][3])
    via(x, device["s"][1], x + 0.45, device["s"][3], "Metal2", "Metal3")
    box("Metal3", x, device["s"][1], x + 0.45, 96.0)

# Join each inverter's gates at its left and bring its input up from the bottom edge
for nmos, pmos, x in ((menn, menp, 88.4), (mlgn, mlgp, 97.6)):
    for device in (nmos, pmos):
        box("Metal2", x, device["g"][1], device["g"][2], device["g"][3])
    via(x, nmos["g"][1], x + 0.4, nmos["g"][3] + 0.1, "Metal2", "Metal4")
    via(x, pmos["g"][1], x + 0.4, pmos["g"][3] + 0.1, "Metal2", "Metal3")
    box("Metal3", x, nmos["g"][1], x + 0.4, pmos["g"][3] + 0.1)
    box("Metal4", x - 0.3, 0, x + 0.7, nmos["g"][3] + 0.1)

# Label the two inputs on the bottom edge
label("Metal4", 88.1, 0, 89.1, 2, "EN")
label("Metal4", 97.3, 0, 98.3, 2, "LOWGAIN")

# Join each inverter's drains, and run ENB on to the pull-downs' gates
for nmos, pmos in ((menn, menp), (mlgn, mlgp)):
    via(*nmos["d"], "Metal2", "Metal3")
    via(*pmos["d"], "Metal2", "Metal3")
    box("Metal3", nmos["d"][0], nmos["d"][1], nmos["d"][2], pmos["d"][3])
box("Metal3", menn["d"][0], menn["g"][1], moffb["g"][2], menn["g"][3] + 0.1)
for device in (moff6, moffb):
    via(device["g"][0], device["g"][1], device["g"][2], device["g"][3] + 0.1, "Metal2", "Metal3")

# Feed the follower's gate through R_g
rg_gate, rg_tank = rppd(101, 98.5, 3, 1.15)
box("Metal2", 101.1, m5a["g"][1], 103.9, 98.5)
via(*pad(rg_gate, 0.4), "Metal1", "Metal2")

# Place the reference's cascode above the follower, its gate on VDD, its source
# down to REFDRAIN and its drain down to IBIAS
mc = mos(118.0, 110.0, 25, 5)
ptap(117.0, 106.0, 122.0, 106.6)
via(mc["s"][0], mc["s"][1], mc["s"][2], mc["s"][3], "Metal2", "Metal4")
box("Metal4", mc["s"][0], mc["s"][1], mc["s"][2], 111.0)
box("Metal4", mc["s"][0], 110.4, 140.6, 111.0)
via(140.0, tracks["REFDRAIN"], 140.6, tracks["REFDRAIN"] + 0.4, "Metal3", "Metal4")
box("Metal4", 140.0, tracks["REFDRAIN"], 140.6, 111.0)
via(mc["d"][0], 112.0, mc["d"][2], 113.0, "Metal2", "Metal4")
box("Metal4", mc["d"][0], 112.0, 142.6, 113.0)
via(142.0, tracks["IBIAS"], 142.6, tracks["IBIAS"] + 0.4, "Metal3", "Metal4")
box("Metal4", 142.0, tracks["IBIAS"], 142.6, 113.0)
via(mc["g"][0] - 0.5, mc["g"][1], mc["g"][2] + 0.5, mc["g"][1] + 2.2, "Metal2", "TopMetal2")
box("TopMetal2", 112.0, 96.3, 114.2, mc["g"][1] + 2.2)
box("TopMetal2", 112.0, mc["g"][1], mc["g"][2] + 0.5, mc["g"][1] + 2.2)

# Place the decoupling: six plates on VSS in two rows, the upper row in a band
# of its own above the core's right half, beside coil_ld
for x in (150.0, 217.6, 285.2):
    mim(x, 78, 64)
for x in (157.0, 224.6, 292.2):
    mim(x, DECAP_ROW, 64)
for x1, x2 in ((205.0, 226.0), (275.0, 295.0)):
    box("TopMetal1", x1, 100.0, x2, 110.0)
    box("TopMetal1", x1 + 7.4, DECAP_ROW + 22.0, x2 + 7.4, DECAP_ROW + 32.0)
for x in (170.0, 240.0, 310.0):
    box("TopMetal1", x, 130.0, x + 20.0, DECAP_ROW + 10.0)

# Tie the bottom plates to the ring along both top edges and to the VSS bus
via(150.0, 144.2, 349.0, 145.8, "Metal1", "Metal5")
box("Metal5", 150.0, 141.0, 357.0, DECAP_ROW)
via(157.0, TOP - 1.8, 356.0, TOP - 0.2, "Metal1", "Metal5")
box("Metal5", 157.0, DECAP_ROW + 64.0, 356.0, TOP - 0.2)
for x in (180.0, 250.0, 318.0):
    box("Metal5", x, 73.5, x + 10.0, 78.5)
    via(x, 73.5, x + 10.0, 76.3, "Metal5", "TopMetal2")
    box("TopMetal2", x, bus[0], x + 10.0, 76.3)

# R_damp above the reference's cascode: VDD below, the plates' top plates above
rdamp_vdd, rdamp_damp = rsil(128.0, 124.0, 14, 4)
via(128.0, 121.5, 142.0, rdamp_vdd[3], "Metal1", "TopMetal2")
via(128.0, rdamp_damp[1], 142.0, 130.5, "Metal1", "TopMetal1")
box("TopMetal1", 128.0, rdamp_damp[1], 152.0, 130.5)

# Join TANK: M2's drains, C_t's bottom plate, R_t, R_g and the top edge
ct_side = 9.5
for x in (8.0, 16.0, 24.0, 32.0, 44.0, 52.0, 60.0, 68.0):
    via(x, m2a["d"][1] + 0.1, x + 1.5, m2a["d"][3] - 0.1, "Metal2", "Metal3")
    box("Metal3", x, m2a["d"][1] + 0.1, x + 1.5, 103.8)
    via(x, 101.2, x + 1.5, 103.8, "Metal3", "Metal5")
box("Metal5", 6.0, 101.0, 104.0, 104.0)
ct, ct_plate = mim(56, 108, ct_side)
box("Metal5", ct[0], 101.0, ct[2], ct_plate[1] + 1)
rt_tank, rt_vdd = rsil(12.0, 106.0, 1.15, 36)
via(rt_tank[0], rt_tank[1] - 0.2, rt_tank[2], rt_tank[3], "Metal1", "Metal5")
box("Metal5", rt_tank[0], 101.0, rt_tank[2], rt_tank[3])
box("Metal5", rg_tank[0], rg_tank[1], rg_tank[2], 104.0)
via(*rg_tank, "Metal1", "Metal5")
via(24.0, 101.0, 36.0, 104.0, "Metal5", "TopMetal1")
box("TopMetal1", 28.0, 101.0, 32.0, HEIGHT)
via(27.5, 120.0, 32.5, HEIGHT, "TopMetal1", "TopMetal2")
label("TopMetal2", 27.5, HEIGHT - 2, 32.5, HEIGHT, "TANK")

# Place R_lg under TANK's bus, where TANK gains only the stack on its head, and M_lg above the bus
rlg_tank, rlg_drain = rppd(82.2, 102.2, 16, 1.5)
via(rlg_tank[0], 100.2, rlg_tank[2], rlg_tank[3], "Metal1", "Metal5")
via(rlg_drain[0], rlg_drain[1], rlg_drain[2], 104.9, "Metal1", "Metal3")
mlg = mos(79.85, 109.4, 200, 40, kind="pmos")

# Strap LOWGAIN_DRAIN from R_lg's head over M_lg's source bar to its drains
for x in (82.3, 86.7, 91.1, 95.5):
    box("Metal3", x, rlg_drain[1], x + 2.0, mlg["d"][3])
    via(x, mlg["d"][1], x + 2.0, mlg["d"][3], "Metal2", "Metal3")

# Tie M_lg's well and sources to VDD: stacks between the drain straps, a plate over the
# source bar and TopMetal2 over the device to the VDD strap. Keep Metal4 and Metal5 off
# the drains, since LOWGAIN_DRAIN loads the tank through R_lg when M_lg is off.
box("NWell", 79.54, 106.45, 100.86, 110.0)
tap(80.0, 106.7, 100.4, 107.4)
box("Metal1", mlg["s"][0], 105.2, mlg["s"][2], mlg["s"][1])
via(mlg["s"][0], 105.2, mlg["s"][2], 107.45, "Metal1", "Metal2")
for x1, x2 in ((80.0, 82.0), (84.6, 86.4), (89.0, 90.8), (93.4, 95.2), (97.8, 98.7)):
    via(x1, 105.2, x2, mlg["s"][3], "Metal2", "Metal4")
via(79.9, 105.2, 100.5, mlg["s"][3], "Metal4", "TopMetal1")
via(79.9, 105.2, 100.5, mlg["d"][3], "TopMetal1", "TopMetal2")
box("TopMetal2", 62.0, 105.2, 79.9, mlg["d"][3])

# Run LGB from its inverter up beside the drain straps to M_lg's gate bar
box("Metal3", mlgn["d"][0], mlgp["d"][3], mlgn["d"][2], mlg["g"][3] + 0.1)
via(mlgn["d"][0], mlg["g"][1], mlgn["d"][2], mlg["g"][3] + 0.1, "Metal2", "Metal3")

# Run VDD on TopMetal2 straps from the top edge to M2's gates, C_t, R_t, M_c's
# gate and R_damp. coil_ld's VDD lead lands one coil spacing beside TANK.
box("TopMetal2", 62.0, m2a["g"][1], 65.0, HEIGHT)
box("TopMetal2", 34.5, 139.0, 66.0, HEIGHT)
label("TopMetal2", 34.5, HEIGHT - 2, 39.5, HEIGHT, "VDD")
via(62.0, m2a["g"][1], 65.0, m2a["g"][1] + 2.2, "Metal2", "TopMetal2")
box("TopMetal2", 62.0, 96.3, 142.0, 98.5)
box("TopMetal1", ct[0], ct[3] - 3, ct[2], 132.0)
via(62.0, 127.0, 65.0, 132.0, "TopMetal1", "TopMetal2")
via(rt_vdd[0], rt_vdd[1], rt_vdd[2], rt_vdd[3] + 0.2, "Metal1", "Metal4")
box("Metal4", rt_vdd[0], rt_vdd[3] - 2.5, 49.0, rt_vdd[3] + 0.2)
box("Metal4", 44.0, 127.0, 49.0, rt_vdd[3] + 0.2)
via(44.0, 127.0, 49.0, 132.0, "Metal4", "TopMetal1")
box("TopMetal1", 44.0, ct[3] - 3, ct[0] + 1, 132.0)

# Feed M5's drains from VDDO, a supply pin of the follower's own. Its current
# then never flows through the VDD wire that the tank shares.
drains5 = (m5a["d"][1] + 0.2, m5a["d"][3] - 0.2)
for x in (103.0, 113.0, 124.5, 135.0):
    via(x, drains5[0], x + 3.0, drains5[1], "Metal2", "TopMetal1")
box("TopMetal1", 101.5, drains5[0], 144.0, drains5[1])
box("TopMetal1", 105.0, drains5[0], 110.0, HEIGHT)
via(105.0, 139.0, 110.0, HEIGHT, "TopMetal1", "TopMetal2")
label("TopMetal2", 105.0, HEIGHT - 2, 110.0, HEIGHT, "VDDO")
box("TopMetal2", 62.0, 121.5, 142.0, 123.9)

layout.write(GDS)
print(f"layout: wrote {GDS}, {WIDTH - LEFT:g} x {TOP:g} um")
