# Path without a strap or a via box
# expect: path bus: no strap or via box

[[path]]
name = "bus"
current = "i_bus"
