says = "on the left side, turn 0 is 31 um wide at y -5 to 5 um, recorded 30 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

# met5 tab from the outer turn into the gap at y = 0
[[change]]
action = "add"
layers = [[72, 20]]
box_um = [-137.0, -5.0, -136.0, 5.0]
