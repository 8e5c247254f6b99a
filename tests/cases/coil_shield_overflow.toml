# Ring width as an integer too large for a float
# expect: coil_lg shield.ring_width
# says: out of range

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
strip_width = 6.0
slot_width = 1.5
ring_width = 10000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000

[coil_ls]
turns = 2.0
width = 15.0
spacing = 5.0
inner_diameter = 52.0
ground_distance = 40.0
lead_length = 40.0
lead_width = 15.0
