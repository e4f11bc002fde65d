says = "has a via4 array at one end only"

[params]
turns = 3
width = 20.0
spacing = 4.0
inner = 160.0

[figures]
crossunders = "2"
vias_min_per_end = "0"

# via4 array at the right end of the top crossunder
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [20.0, 125.0, 35.0, 150.0]
