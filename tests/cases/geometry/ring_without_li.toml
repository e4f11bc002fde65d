says = "the guard ring is missing on li"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[[change]]
action = "remove"
layers = [[67, 20]]
box_um = [-300.0, -300.0, 300.0, 300.0]
