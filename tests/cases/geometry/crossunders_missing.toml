says = "0 met4 crossunders for N = 2 turns, expected 1"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[[change]]
action = "remove"
layers = [[71, 20], [71, 44]]
box_um = [-300.0, -300.0, 300.0, 300.0]
