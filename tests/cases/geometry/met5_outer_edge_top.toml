says = "on the top side, the outer edge is 166 um from the centre at x 60 to 80 um, recorded ODM / 2 = 167 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# 1 um off the outer edge of turn 0 on the top, at ODM / 2 = 334 / 2 = 167 um
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [60.0, 166.0, 80.0, 167.0]
