says = "no p+ guard ring at all"
count = 1

# every tap shape of the cell
[[change]]
action = "remove"
layers = [[65, 44]]
box_um = [-10.0, -10.0, 10.0, 10.0]
