says = "not at the origin"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[figures]
odm_um = "367"

# stray met5 square 23 um left of the winding
[[change]]
action = "add"
layers = [[72, 20]]
box_um = [-200.0, -100.0, -190.0, -90.0]
