says = "the innermost turn gives l_in = 210 um, but ODM - 2 N W - 2 (N - 1) S gives 243 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[figures]
odm_um = "367"

# Stray met5 right of the winding stretches the ODM to 167 + 200 = 367 um, and
# 367 - 2 * 2 * 30 - 2 * 1 * 2 = 243 um.
[[change]]
action = "add"
layers = [[72, 20]]
box_um = [190.0, 100.0, 200.0, 110.0]
