says = "the record has a met4 shunt winding, but no met4 lies under a single turn"

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[record]
"params.shunt" = "met4"
shunt = { layer = "met4", gap_um = 2.0, vias = 0, rects_um = [] }
