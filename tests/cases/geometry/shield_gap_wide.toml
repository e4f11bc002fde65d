says = "the li shield leaves 75.15 um2 uncovered in gaps wider than a slot and half a finger pitch (2.5 um), within x 31 to 33.505 um, y 120 to 150 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shield = "li"

# The slot between the top fingers at x 29 to 31 and 32 to 34 um widened from 1 um to
# 2.505 um, 5 nm past slot + (finger + slot) / 2 = 1 + 1.5 um.
[[change]]
action = "remove"
layers = [[67, 20]]
box_um = [32.0, 120.0, 33.505, 150.0]
