says = "device diffusion outside the p+ guard ring: 1 shape"
count = 1

[[change]]
action = "add"
layers = [[65, 20]]
box_um = [6.5, 0.0, 7.5, 1.0]
