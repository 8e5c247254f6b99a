# A 10 cm lead
# expect: coil_lg lead_length
# says: is over 1000 um

[coil_lg]
turns = 5.5
width = 12.0
spacing = 5.0
inner_diameter = 108.0
ground_distance = 200.0
lead_length = 100000.0
lead_width = 20.0

[coil_ls]
turns = 2.0
width = 15.0
spacing = 5.0
inner_diameter = 48.0
ground_distance = 40.0
lead_length = 40.0
lead_width = 15.0
