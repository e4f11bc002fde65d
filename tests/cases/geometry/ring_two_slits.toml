says = "the guard ring has 2 slits on tap"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# second slit through the top side
[[change]]
action = "remove"
layers = [[65, 44], [67, 20], [68, 20]]
box_um = [-1.0, 226.0, 1.0, 229.0]
