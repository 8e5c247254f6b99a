# Carried by a subcircuit instance instead of a resistor
# expect: path bus: carried must name a resistor, not 'xbus'

[[path]]
name = "bus"
current = "i_bus"
carried = "xbus"

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "x"
