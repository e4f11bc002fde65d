says = "on the left side, turn 1 is 31 um wide at y -5 to 5 um, recorded 30 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# met5 tab from the inner turn into the gap at y = 0
[[change]]
action = "add"
layers = [[72, 20]]
box_um = [-136.0, -5.0, -135.0, 5.0]
