"""SG13G2 constants for the coil models"""

import math

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# TopMetal2 (SG13G2 process specification, section 2)
TM2_THICKNESS = 3.0e-6
TM2_RSHEET_TYPICAL = 0.011
TM2_TC1 = 3.8e-3
TNOM = 27.0

# Oxide below TopMetal2 and the substrate (same source)
OXIDE_THICKNESS = 10.8e-6
OXIDE_EPS_R = 4.1
SILICON_EPS_R = 11.9
SUB_RHO_TYPICAL = 0.5

# Cap on the substrate depth seen by a coil: the Si bulk of the SG13G2 process
# specification, section 1.1 (cross-section for passive modelling)
SUBSTRATE_THICKNESS = 750e-6
SUBSTRATE_THICKNESS_SOURCE = "Si bulk thickness of the SG13G2 process specification, section 1.1"

# TopMetal2 layout rules, in um (SG13G2 layout rules, section 5.25). TM2.bR is
# applied although the kit waives it inside an IND region, so that a coil passes
# whether or not it is drawn with the inductor marker.
TM2_MIN_WIDTH = 2.0
TM2_MIN_SPACE = 2.0
TM2_WIDE_LINE = 5.0
TM2_WIDE_SPACE = 5.0

# Width of each coil's substrate-tie ring, drawn at D_ground from its outer edge
TIE_RING_WIDTH = 1.0

# Largest outer diameter the floorplan allows, in um
MAX_OUTER_DIAMETER = 300.0

# Upper bounds of the other fields, in turns or um. With no centre and at the
# minimum width and space, D_out = 8 n - 4 um, so more turns cannot fit.
MAX_TURNS = (MAX_OUTER_DIAMETER + 2 * TM2_MIN_SPACE) / (2 * (TM2_MIN_WIDTH + TM2_MIN_SPACE))

# D_out spans two widths, and two spacings from the second turn on
MAX_WIDTH = MAX_OUTER_DIAMETER / 2
MAX_SPACING = MAX_OUTER_DIAMETER / 2
MAX_INNER_DIAMETER = MAX_OUTER_DIAMETER

# The leads are lumped into the coil's pi model, which holds only while they are
# short against the wavelength. 1 mm is about a fifteenth of it in the oxide at
# 10 GHz, the top of the stability sweep.
MAX_LEAD_LENGTH = 1000.0

# The substrate depth is capped at the Si bulk, so a tie ring farther away than
# the bulk is thick changes nothing
MAX_GROUND_DISTANCE = SUBSTRATE_THICKNESS * 1e6

# A coil's centre lies within this distance of the macro's origin, in um
MAX_MACRO_COORDINATE = 10000.0

# Every drawn feature sits on a 5 nm grid (SG13G2 layout rules, rule 3.1, as
# the kit's KLayout deck names it), so a coil's centre must too, in um
DRAWING_GRID = 0.005

# Typical corner
TYPICAL = {"tm2_rsheet": TM2_RSHEET_TYPICAL, "sub_rho": SUB_RHO_TYPICAL, "temperature": TNOM}
