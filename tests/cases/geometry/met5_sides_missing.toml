says = "no met5 outside the central zone (|x| < 47 um), so there is no winding to check"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# Everything but the central zone, whose half width is set by the port leads at
# |pin x| + W / 2 = 32 + 15 = 47 um.
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [-300.0, -300.0, -47.0, 300.0]

[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [47.0, -300.0, 300.0, 300.0]
