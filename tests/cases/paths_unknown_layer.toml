# Strap on a metal the kit does not have
# expect: path bus, strap bus: unknown layer Metal6

[[path]]
name = "bus"
current = "i_bus"

  [[path.strap]]
  name = "bus"
  layer = "Metal6"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "x"
