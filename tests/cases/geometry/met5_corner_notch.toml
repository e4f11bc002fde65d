says = "in the top-left corner, 49 um2 of met5 differs from a square winding"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# 7 um by 7 um notch in the outer corner of turn 0
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [-167.0, 160.0, -160.0, 167.0]
