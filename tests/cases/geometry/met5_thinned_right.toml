says = "on the right side, turn 0 is 25 um wide at y -100 to 100 um, recorded 30 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[figures]
width_um = "30"

# Turn 0 runs x 137 to 167 um on the right (l_in / 2 + W + S = 105 + 30 + 2), so cutting
# x 137 to 142 um leaves 167 - 142 = 25 um and widens the gap to 142 - 135 = 7 um.
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [137.0, -100.0, 142.0, 100.0]
