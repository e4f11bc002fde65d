says = "has a via4 array at one end only"

[params]
turns = 4
width = 20.0
spacing = 2.0
inner = 200.0

[figures]
crossunders = "3"
vias_min_per_end = "0"

# via4 array at the left end of the bottom crossunder
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [-35.0, -145.0, -20.0, -120.0]
