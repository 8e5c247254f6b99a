# Via box given a metal layer
# expect: path bus, vias stack: unknown layer Metal2

[[path]]
name = "bus"
current = "i_bus"

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "x"

  [[path.vias]]
  name = "stack"
  layer = "Metal2"
  box = [0.0, 0.0, 1.0, 1.0]
