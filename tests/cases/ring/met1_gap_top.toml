says = "open on met1: no met1 (68/20) runs all round it over the tap; its top side has a gap at x -0.5 to 0.5 um"
count = 1

# the top side's met1 runs from y 6.26 to 6.55 um
[[change]]
action = "remove"
layers = [[68, 20]]
box_um = [-0.5, 6.24, 0.5, 6.6]
