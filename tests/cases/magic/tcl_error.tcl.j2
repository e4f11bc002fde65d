{%- import "magic/layout.tcl.j2" as layout -%}
{{ layout.begin(cell) }}
box values 0um 0um 1um 1um
paint metal1
no_such_command 1 2
{{ layout.write(gds) }}
