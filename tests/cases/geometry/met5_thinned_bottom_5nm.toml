says = "on the bottom side, turn 0 is 29.995 um wide at x 60 to 80 um, recorded 30 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# one met5 grid step (5 nm) off the inner edge of turn 0, which runs y -167 to -137 um
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [60.0, -137.005, 80.0, -137.0]
