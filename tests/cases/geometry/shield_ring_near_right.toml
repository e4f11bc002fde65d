says = "less than 2 W = 60 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shield = "li"

[figures]
ring_distance_um = "59.995"
ring_slits = "1"
shield_ties = "1"

# li on the right side of the ring reaches 5 nm past the 2 W limit, with the shield tied to the ring
[[change]]
action = "add"
layers = [[67, 20]]
box_um = [226.995, 50.0, 227.0, 60.0]
