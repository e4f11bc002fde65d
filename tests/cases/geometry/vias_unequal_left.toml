says = "has 161 via4 at its left end and 162 at its right end"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[figures]
vias_min_per_end = "161"

# the via4 at x -45.9 to -45.1 um, y 106 to 106.8 um, corner of the left array
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [-46.0, 105.5, -45.0, 107.0]
