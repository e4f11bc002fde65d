says = "runs under the rm5 link at x -167 to -137 um, y -1 to 1 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# The shunt on the left side of turn 0 (x -167 to -137 um) stops at y = -3 and 3 um, 2 um short of
# the link at y -1 to 1 um. met4 bridges it.
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [-167.0, -3.0, -137.0, 3.0]
