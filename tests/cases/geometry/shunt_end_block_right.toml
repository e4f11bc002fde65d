says = "shunt piece 13 (met4 x -96.3 to -48.6 um, y 137 to 167 um) has no via4 within half the recorded pitch of 20 um of its end at x = -48.6 um on the top side"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# the via4 block at the crossing end of the piece, x -51.62 to -48.6 um
[[change]]
action = "remove"
layers = [[71, 44]]
box_um = [-52.0, 137.0, -48.6, 167.0]
