{%- import "magic/layout.tcl.j2" as layout -%}
{{ layout.begin(cell) }}

# DEVICES
{%- for item in devices %}
{{ layout.device(item.name, item.generator, item.parameters) }}
{%- endfor %}
{{ layout.place(instances) }}

# WIRING, PLATES AND GUARD RING
{{- layout.paint(shapes) }}

# PINS
{{- layout.pins(pins) }}

{{ layout.write(gds) }}
