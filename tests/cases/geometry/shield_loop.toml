says = "the li shield closes 1 loop around x 31 to 32 um, y 90 to 180 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shield = "li"

[figures]
shield_ties = "1"

# Fingers stand every 3 um from x = -180 um, 2 um wide, and on the top run from the rib at
# y = 90 um out to the extent at 182 um. An li bar across the ends of the fingers at x = 30 and
# 33 um closes the slot between them.
[[change]]
action = "add"
layers = [[67, 20]]
box_um = [29.0, 180.0, 34.0, 182.0]
