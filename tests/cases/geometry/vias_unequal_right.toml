says = "has 162 via4 at its left end and 161 at its right end"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[figures]
vias_min_per_end = "161"

# the via4 at x 45.1 to 45.9 um, y 165.2 to 166 um, corner of the right array
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [45.0, 165.0, 46.0, 166.5]
