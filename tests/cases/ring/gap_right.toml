says = ["open on tap", "open on li", "open on met1"]
count = 3

# a 1 um gap through every layer of the right side
[[change]]
action = "remove"
layers = [[65, 44], [66, 44], [67, 20], [67, 44], [68, 20]]
box_um = [5.1, -0.5, 5.6, 0.5]
