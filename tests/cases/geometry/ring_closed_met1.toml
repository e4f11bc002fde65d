says = "the guard ring is closed on met1"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# met1 bridge filling the slit on the left side
[[change]]
action = "add"
layers = [[68, 20]]
box_um = [-228.0, -1.0, -227.0, 1.0]
