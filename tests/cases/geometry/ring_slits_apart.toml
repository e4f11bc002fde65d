says = "the slits in tap, li and met1 do not overlap"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# the met1 slit moves from the left side to the right side
[[change]]
action = "add"
layers = [[68, 20]]
box_um = [-228.0, -1.0, -227.0, 1.0]

[[change]]
action = "remove"
layers = [[68, 20]]
box_um = [226.0, 10.0, 229.0, 12.0]
