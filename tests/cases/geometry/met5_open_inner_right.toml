says = "on the right side at y -10 to 10 um, 1 band crosses, expected 2"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# turn 1 cut open on the right, where it runs x 105 to 135 um
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [105.0, -10.0, 135.0, 10.0]
