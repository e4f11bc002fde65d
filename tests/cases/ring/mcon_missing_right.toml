says = "no mcon (67/44) joins the p+ guard ring's li and met1 on its right side"
count = 1

[[change]]
action = "remove"
layers = [[67, 44]]
box_um = [5.1, -6.7, 5.6, 6.7]
