# Carried path checked without a netlist to read its resistor from
# expect: path bus: carried resistor rbus needs --netlist

[[path]]
name = "bus"
current = "i_bus"
carried = "rbus"

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "x"
