# Current direction neither x nor y
# expect: path bus, strap bus: along must be "x" or "y", not 'z'

[[path]]
name = "bus"
current = "i_bus"

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "z"
