says = "met4 at x -10 to 10 um, y -10 to 10 um lies under no turn of the winding"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# met4 in the middle of the opening
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [-10.0, -10.0, 10.0, 10.0]
