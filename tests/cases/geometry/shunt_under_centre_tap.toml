says = "runs under the centre-tap strap"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# The centre tap leaves turn 1 at the bottom (y -135 to -105 um) between the links at x -17 to -15
# and 15 to 17 um. met4 under the strap between them.
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [-12.0, -130.0, 12.0, -110.0]
