# Shield given as a value instead of a table
# expect: coil_lg shield
# says: must be a table

[coil_lg]
turns = 5.5
width = 12.0
spacing = 5.0
inner_diameter = 117.0
ground_distance = 200.0
lead_length = 200.0
lead_width = 20.0
shield = 5.0

[coil_ls]
turns = 2.0
width = 15.0
spacing = 5.0
inner_diameter = 52.0
ground_distance = 40.0
lead_length = 40.0
lead_width = 15.0
