# Carried resistor left blank
# expect: path bus: carried must be a non-empty string

[[path]]
name = "bus"
current = "i_bus"
carried = " "

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "x"
