# Misspelt share key, which would otherwise fall back to 1
# expect: path bus, strap bus: unknown key shares

[[path]]
name = "bus"
current = "i_bus"

  [[path.strap]]
  name = "bus"
  layer = "Metal2"
  box = [0.0, 0.0, 10.0, 1.0]
  along = "x"
  shares = 0.5
