says = "the guard ring is missing on tap"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# every ring layer is cleared
[[change]]
action = "remove"
layers = [[65, 44], [94, 20], [66, 44], [67, 20], [67, 44], [68, 20]]
box_um = [-300.0, -300.0, 300.0, 300.0]
