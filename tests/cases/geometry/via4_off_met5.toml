says = "has via4 that does not land on met5"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# met5 over the via4 at x 45.1 to 45.9 um, y 165.2 to 166 um, inside the central zone
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [45.0, 165.0, 46.6, 167.0]
