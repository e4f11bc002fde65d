says = "no met5 crosses any side of the winding between the corners"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# everything but the four corner squares beyond l_in / 2 = 105 um
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [-105.0, -300.0, 105.0, 300.0]

[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [-300.0, -105.0, 300.0, 105.0]
