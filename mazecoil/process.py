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

# Largest outer diameter the floorplan allows, in um
MAX_OUTER_DIAMETER = 300.0

# Typical corner
TYPICAL = {"tm2_rsheet": TM2_RSHEET_TYPICAL, "sub_rho": SUB_RHO_TYPICAL, "temperature": TNOM}
