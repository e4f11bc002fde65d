says = "tap has 2 holes, expected exactly one"
count = 1

# a tap bar across the hole from the left side to the right, 0.04 um below the top side and
# inside the ring's psdm, which reaches 0.125 um into the hole
[[change]]
action = "add"
layers = [[65, 44]]
box_um = [-5.2, 6.12, 5.2, 6.18]
