{%- import "magic/layout.tcl.j2" as layout -%}
{{ layout.begin(cell) }}

# DEVICES
{%- for item in devices %}
{{ layout.device(item.name, item.generator, item.parameters) }}
{%- endfor %}
{{ layout.place(instances) }}

# WIRING, SHEETS AND RINGS
{{- layout.paint(shapes) }}

# PINS
{{- layout.pins(pins) }}

{{ layout.write(gds) }}
