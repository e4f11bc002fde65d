says = "tap lies outside psdm, so the guard ring is not a p+ tap"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# psdm over the top side of the ring, which runs y 227 to 228 um
[[change]]
action = "remove"
layers = [[94, 20]]
box_um = [-2.0, 220.0, 2.0, 235.0]
