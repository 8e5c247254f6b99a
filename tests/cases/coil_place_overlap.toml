# Footprints that overlap: coil_ls's tie ring reaches into coil_lg's
# expect: coil_lg centre
# says: overlaps coil_ls's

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
ports = ["IN", "RFIN"]

[coil_ls]
turns = 1.5
width = 15.0
spacing = 5.0
inner_diameter = 84.0
ground_distance = 15.0
lead_length = 45.0
lead_width = 15.0
centre = [460.0, 220.0]
orientation = "M90"
ports = ["VSS", "DEGEN"]
