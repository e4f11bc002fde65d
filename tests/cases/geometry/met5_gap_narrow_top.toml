says = "on the top side, the gap between turns 0 and 1 is 3 um at x -70 to -40 um, recorded 4 um"

[params]
turns = 3
width = 20.0
spacing = 4.0
inner = 160.0

[figures]
spacing_um = "4"

# Turn 1 runs y 104 to 124 um on the top, between turn 0 (y 128 to 148 um) and
# turn 2 (y 80 to 100 um). Moved 1 um outwards, it leaves gaps of 3 and 5 um.
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [-70.0, 104.0, -40.0, 105.0]

[[change]]
action = "add"
layers = [[72, 20]]
box_um = [-70.0, 124.0, -40.0, 125.0]
