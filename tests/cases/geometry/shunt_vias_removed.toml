says = "shunt piece 13 (met4 x -96.3 to -48.6 um, y 137 to 167 um) carries no via4"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# the shunt piece of turn 0 between the link at x -100.3 to -98.3 um and the crossing
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [-96.3, 137.0, -48.6, 167.0]
