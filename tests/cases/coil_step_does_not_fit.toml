# Spacing so wide against the inner flats that the turn-closing step cannot be drawn
# expect: coil_lg spacing

[coil_lg]
turns = 2.0
width = 2.0
spacing = 40.0
inner_diameter = 10.0
ground_distance = 40.0
lead_length = 40.0
lead_width = 2.0
