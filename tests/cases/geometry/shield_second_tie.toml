says = "the li shield is tied to the guard ring's li at 2 places (0, -212), (30, -212) um, expected exactly one"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shield = "li"

[figures]
shield_ties = "2"

# The bottom finger at x = 30 um runs on from the extent at y = -182 um to the ring, whose inner
# edge is at y = -227 um. The ties are placed by the middle of their li between 197 um
# (ODM / 2 + W) and 227 um from the centre.
[[change]]
action = "add"
layers = [[67, 20]]
box_um = [29.0, -228.0, 31.0, -182.0]
