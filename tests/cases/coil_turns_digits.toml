# Turns given as a 400-digit integer, past the float range
# expect: coil_ld turns
# says: out of range

[coil_lg]
turns = 5.5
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

[coil_ld]
turns = 1000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000
width = 5.0
spacing = 2.0
inner_diameter = 52.0
ground_distance = 40.0
lead_length = 100.0
lead_width = 5.0
