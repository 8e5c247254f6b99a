# Box with three coordinates
# expect: path bus, strap bus: box must be four numbers

[[path]]
name = "bus"
current = "i_bus"

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0]
  along = "x"
