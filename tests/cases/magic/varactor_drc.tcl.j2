{%- import "magic/layout.tcl.j2" as layout -%}
{%- if source %}
gds read {{ source }}
load {{ cell }}
{%- else %}
{{ layout.begin(cell) }}
{{ layout.device("var", "sky130_fd_pr__cap_var_lvt", parameters) }}
{{ layout.place(instances) }}
{%- endif %}

# FULL RULES
select top cell
drc style drc(full)
drc check
drc catchup
units microns print
set found [open drc.txt w]
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        puts $found "$why|[lmap value $box { string trimright $value um }]"
    }
}
close $found

{{ layout.write(gds) }}
