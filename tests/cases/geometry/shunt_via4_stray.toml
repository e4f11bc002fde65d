says = "1 via4 lies outside every met4 crossunder and shunt piece"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# one via4 on turn 0 of the left side, in the shunt's gap around the link at y -1 to 1 um
[[change]]
action = "add"
layers = [[71, 44]]
box_um = [-150.4, -0.4, -149.6, 0.4]
