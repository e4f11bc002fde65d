says = "open on li: no li (67/20) runs all round it over the tap; its left side has a gap at y -0.5 to 0.5 um"
count = 1

[[change]]
action = "remove"
layers = [[67, 20], [66, 44], [67, 44]]
box_um = [-5.6, -0.5, -5.1, 0.5]
