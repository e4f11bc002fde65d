says = "no p implant"
count = 1

[[change]]
action = "remove"
layers = [[94, 20]]
box_um = [-10.0, -10.0, 10.0, 10.0]
