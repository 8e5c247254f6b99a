# Path share given as a percentage
# expect: path bus: share must be a number above 0 and at most 1

[[path]]
name = "bus"
current = "i_bus"
share = 50

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "x"
