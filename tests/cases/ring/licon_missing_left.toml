says = "no licon (66/44) joins the p+ guard ring's tap and li on its left side"
count = 1

# the left side's cuts and the corner cuts of the bottom and top runs
[[change]]
action = "remove"
layers = [[66, 44]]
box_um = [-5.6, -6.7, -5.1, 6.7]
