{%- import "magic/layout.tcl.j2" as layout -%}
{{ layout.begin(cell) }}
{{ layout.device("unit", "sky130_fd_pr__nfet_01v8", [("w", "0.200"), ("l", "0.150"), ("nf", 1), ("guard", 0)]) }}
{{ layout.write(gds) }}
