says = "has 30 um2 outside met5, within x -170 to -167 um, y 50 to 60 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# met4 out past the outer edge of turn 0, at x = -167 um
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [-170.0, 50.0, -167.0, 60.0]
