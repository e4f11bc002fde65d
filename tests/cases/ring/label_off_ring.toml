says = "not tied to vss"
count = 1

[[change]]
action = "move_label"
text = "vss"
to_um = [0.0, 0.0]
