# Substrate-tie ring farther than the Si bulk is thick
# expect: coil_lg ground_distance
# says: is over 750 um

[coil_lg]
turns = 5.5
width = 12.0
spacing = 5.0
inner_diameter = 108.0
ground_distance = 800.0
lead_length = 900.0
lead_width = 20.0

[coil_ls]
turns = 2.0
width = 15.0
spacing = 5.0
inner_diameter = 48.0
ground_distance = 40.0
lead_length = 40.0
lead_width = 15.0
