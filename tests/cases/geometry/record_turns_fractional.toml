says = "'params.turns' is 2.5, not a whole number"
status = 2

[params]
turns = 2
width = 30.0
spacing = 2.0
inner = 210.0

[record]
"params.turns" = 2.5
