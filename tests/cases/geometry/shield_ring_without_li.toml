says = "no li (67/20) outside the shield, so the guard ring is missing on li"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shield = "li"

# all li farther than 200 um from the centre, which takes the ring and the outer part of the tie
[[change]]
action = "remove"
layers = [[67, 20]]
box_um = [-300.0, -300.0, 300.0, -200.0]

[[change]]
action = "remove"
layers = [[67, 20]]
box_um = [-300.0, 200.0, 300.0, 300.0]

[[change]]
action = "remove"
layers = [[67, 20]]
box_um = [-300.0, -200.0, -200.0, 200.0]

[[change]]
action = "remove"
layers = [[67, 20]]
box_um = [200.0, -200.0, 300.0, 200.0]
