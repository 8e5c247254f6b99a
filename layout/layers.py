"""SG13G2 GDS layers"""

# Layer and datatype of each drawing layer, as the kit's KLayout technology
# (sg13g2.lyp) numbers them. Pin and text shapes sit on the same layer with
# datatypes 2 and 25.
GDS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "IND": (27, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

PIN = 2
TEXT = 25


def text(name):
    """Text purpose of a drawing layer."""
    return (GDS[name][0], TEXT)
