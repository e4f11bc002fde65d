says = "the record has an li ground shield, but no li lies inside the guard ring"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[record]
"params.shield" = "li"
shield = { layer = "li", finger_um = 2.0, slot_um = 1.0, extent_um = 182.0, rib_edge_um = 90.0, rib_um = 4.0, tie_um = [0.0, -227.0] }
