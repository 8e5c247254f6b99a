# Turns at the largest float, past every bound
# expect: coil_lg turns
# says: is over 38 turns

[coil_lg]
turns = 1e308
width = 12.0
spacing = 5.0
inner_diameter = 108.0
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
