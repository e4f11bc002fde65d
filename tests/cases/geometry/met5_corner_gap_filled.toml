says = "in the bottom-right corner, 1 um2 of met5 differs from a square winding"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# 1 um square in the corner of the gap between turn 0 (from 137 um) and turn 1 (to 135 um)
[[change]]
action = "add"
layers = [[72, 20]]
box_um = [135.0, -136.0, 136.0, -135.0]
