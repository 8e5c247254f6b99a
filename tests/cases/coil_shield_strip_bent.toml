# Metal1 strips under the 45-degree width (M1.g)
# expect: coil_lg shield.strip_width
# says: (M1.g)

[coil_lg]
turns = 5.5
width = 12.0
spacing = 5.0
inner_diameter = 117.0
ground_distance = 200.0
lead_length = 200.0
lead_width = 20.0

[coil_lg.shield]
layer = "Metal1"
strip_width = 0.18
slot_width = 0.3
ring_width = 10.0

[coil_ls]
turns = 2.0
width = 15.0
spacing = 5.0
inner_diameter = 52.0
ground_distance = 40.0
lead_length = 40.0
lead_width = 15.0
