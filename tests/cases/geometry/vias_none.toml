says = "has no via4 array at either end"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[figures]
crossunders = "1"
vias_min_per_end = "0"

# both via4 arrays of the crossunder, which keeps its met4
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [-50.0, 100.0, 50.0, 170.0]
