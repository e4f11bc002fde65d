says = "has no via4 along its bottom run, x -137 to -95 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# Every via4 of the bottom run of the piece that turns the bottom-left corner of turn 0, whose
# straight part runs from the corner at x = -137 um to the link gap at x = -95 um.
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [-137.0, -167.0, -95.0, -137.0]
