says = "1 via4 lies outside every met4 crossunder"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# one via4 on turn 0 of the left side, far from the crossunder
[[change]]
action = "add"
layers = [[71, 44]]
box_um = [-150.4, -0.4, -149.6, 0.4]
