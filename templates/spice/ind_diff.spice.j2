* {{ name }}: N = {{ params.turns }}, W = {{ params.width }} um, S = {{ params.spacing }} um, l_in = {{ params.inner }} um
.subckt {{ name }} p ct n vss
{%- for link in links %}
R{{ link.name }} {{ link.nets[0] }} {{ link.nets[1] }} sky130_fd_pr__res_generic_m5 w={{ link.w_um }} l={{ link.l_um }}
{%- endfor %}
.ends {{ name }}
