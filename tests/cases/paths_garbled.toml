# Box with a unit pasted into a value
# expect: is not valid TOML

[[path]]
name = "bus"
current = "i_bus"

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0 um, 1.0]
  along = "x"
