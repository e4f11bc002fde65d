{%- import "magic/layout.tcl.j2" as layout -%}
{{ layout.begin(cell) }}
{{ layout.device("unit", "sky130_fd_pr__nfet_nonesuch", [("w", "1.000"), ("l", "0.150")]) }}
{{ layout.write(gds) }}
