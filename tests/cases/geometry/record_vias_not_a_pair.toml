says = "'crossings[0].vias' is not a pair of via counts"
status = 2

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[record]
"crossings.0.vias" = [162]
