says = "no p implant over 0.82 um2 of the p+ guard ring's tap"
count = 1

# 2 um of the left side, which is 0.41 um wide
[[change]]
action = "remove"
layers = [[94, 20]]
box_um = [-6.0, -1.0, -5.0, 1.0]
