says = "the li shield has no tie to the guard ring's li, so it floats"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shield = "li"

[figures]
shield_ties = "0"
ring_distance_um = "60"

# the tie at x -1 to 1 um, from the ring's inner edge at y = -227 um to 2 um inside the extent
[[change]]
action = "remove"
layers = [[67, 20]]
box_um = [-2.0, -227.0, 2.0, -184.0]
