says = "runs on past its crossing window (|x| <= 46.6 um) into met4 at x 46.6 to 96.3 um, y 137 to 167 um, so the shunt winding joins it and would hide an opened crossunder from LVS"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

[figures]
crossunders = "1"
shunt_pieces = "13"

# The crossunder ends at x = 46.6 um on turn 0 (y 137 to 167 um), and the shunt starts again at
# 46.6 + 2 = 48.6 um. met4 across the gap joins them.
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [46.6, 140.0, 48.6, 164.0]
