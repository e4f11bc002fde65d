says = "via4 per crossunder end differs"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[figures]
vias_min_per_end = "81"

# lower nine rows of the left via4 array
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [-50.0, 100.0, -28.0, 120.0]
