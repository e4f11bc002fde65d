says = "ends 1.995 um from the rm5 link at x -167 to -137 um, y -1 to 1 um, less than the recorded gap of 2 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# The shunt on the left side of turn 0 starts again at y = 3 um, 2 um past the link at y -1 to 1 um.
# Drawn out by 5 nm, it comes 1.995 um short.
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [-167.0, 2.995, -137.0, 3.0]
