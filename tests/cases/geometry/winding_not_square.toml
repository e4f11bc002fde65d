says = "the winding is 357 um tall and 334 um wide, not square"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# stray met5 above the top side, so the winding spans y -167 to 190 um (190 + 167 = 357)
[[change]]
action = "add"
layers = [[72, 20]]
box_um = [100.0, 180.0, 110.0, 190.0]
