says = "ends 1.995 um from crossunder 1, less than the recorded gap of 2 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shunt = "met4"

# The shunt under turn 0 (y 137 to 167 um) starts at x = 48.6 um, 2 um past the crossunder's end at
# 46.6 um. Drawn out by 5 nm, it comes 1.995 um short.
[[change]]
action = "add"
layers = [[71, 20]]
box_um = [48.595, 137.0, 48.6, 167.0]
