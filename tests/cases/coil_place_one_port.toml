# One net where P1 and P2 need two
# expect: coil_lg ports
# says: must be the two nets

[coil_lg]
turns = 5.5
width = 12.0
spacing = 5.0
inner_diameter = 117.0
ground_distance = 44.0
lead_length = 242.0
lead_width = 20.0
centre = [192.0, 192.0]
orientation = "M90"
ports = ["IN"]
