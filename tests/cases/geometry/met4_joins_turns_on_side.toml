says = "met4 at x -167 to -86.3 um, y 3 to 167 um joins turns 0 and 1 away from every crossing"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# met4 across the 2 um gap between the shunt of turn 0 (to x = -137 um) and of turn 1 (from x = -135 um),
# which joins the two pieces above the links at y = 0
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [-138.0, 50.0, -134.0, 52.0]
