says = "one turn, and no pair of port leads below it to recover S from"

[params]
turns = 1
width = 20.0
spacing = 2.0
inner = 100.0

# the p lead below the winding, which ends at y -70 um (ODM / 2 = 140 / 2)
[[change]]
action = "remove"
layers = [[72, 20]]
box_um = [-33.0, -135.0, -11.0, -70.0]
