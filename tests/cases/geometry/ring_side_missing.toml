says = "the guard ring on tap does not surround the winding"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# whole right side of the tap
[[change]]
action = "remove"
layers = [[65, 44]]
box_um = [220.0, -230.0, 230.0, 230.0]
