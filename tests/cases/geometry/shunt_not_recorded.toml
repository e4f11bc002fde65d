says = "1 met4 piece lies under a single turn, within x -160 to -145 um, y -10 to 10 um, but the record has no shunt winding"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# met4 under the left side of turn 0, which runs x -167 to -137 um
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [-160.0, -10.0, -145.0, 10.0]
