says = ["open on tap", "open on li", "open on met1"]
count = 3

[params]
pair_w = 40.0
pair_nf = 8

# the ring's bottom side runs from y -6.63 to -6.22 um at this size too; the gap keeps clear of
# the vss label at x = 0
[[change]]
action = "remove"
layers = [[65, 44], [66, 44], [67, 20], [67, 44], [68, 20]]
box_um = [2.0, -6.7, 3.0, -6.21]
