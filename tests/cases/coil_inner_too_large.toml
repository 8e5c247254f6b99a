# Inner diameter past the largest D_out
# expect: coil_lg inner_diameter
# says: is over 300 um

[coil_lg]
turns = 5.5
width = 12.0
spacing = 5.0
inner_diameter = 320.0
ground_distance = 200.0
lead_length = 200.0
lead_width = 20.0

[coil_ls]
turns = 2.0
width = 15.0
spacing = 5.0
inner_diameter = 48.0
ground_distance = 40.0
lead_length = 40.0
lead_width = 15.0
