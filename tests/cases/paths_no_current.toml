# Path without its current figure
# expect: path bus: current missing

[[path]]
name = "bus"

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "x"
