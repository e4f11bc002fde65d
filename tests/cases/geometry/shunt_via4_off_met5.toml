says = "has via4 that does not land on met5"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# met5 over the first via4 block of the piece that starts at the crossing, x 48.6 to 51.62 um on turn 0
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [48.6, 137.0, 52.0, 141.0]
