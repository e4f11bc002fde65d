says = "on the bottom side, the gap between turns 0 and 1 is 5 um at x 40 to 70 um, recorded 4 um"

[params]
turns = 3
width = 20.0
spacing = 4.0
inner = 160.0

[figures]
spacing_um = "4"

# Turn 1 runs y -124 to -104 um on the bottom, between turn 0 (y -148 to -128 um) and
# turn 2 (y -100 to -80 um). Moved 1 um inwards, it leaves gaps of 5 and 3 um.
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [40.0, -124.0, 70.0, -123.0]

[[change]]
action = "add"
layers = [[72, 20]]
box_um = [40.0, -104.0, 70.0, -103.0]
