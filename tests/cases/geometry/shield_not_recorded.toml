says = "400 um2 of li lies inside the guard ring, within x -10 to 10 um, y -10 to 10 um, but the record has no shield"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[[change]]
action = "add"
layers = [[67, 20]]
box_um = [-10.0, -10.0, 10.0, 10.0]
