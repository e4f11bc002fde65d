says = "the li shield reaches 181 um from the centre on the top, short of the recorded extent of 182 um"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0
shield = "li"

# every top finger 1 um short of the extent, ODM / 2 + W / 2 = 167 + 15 um
[[change]]
action = "remove"
layers = [[67, 20]]
box_um = [-182.0, 181.0, 182.0, 182.0]
