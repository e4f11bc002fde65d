{%- macro begin(cell) -%}
cellname rename (UNNAMED) {{ cell }}
load {{ cell }}
box values 0 0 0 0
{%- endmacro %}

{%- macro device(name, generator, parameters) -%}
if {[info commands sky130::{{ generator }}_draw] eq ""} {
    error "no device generator sky130::{{ generator }} in Magic's sky130 library"
}
set given [dict create{% for key, value in parameters %} {{ key }} {{ value }}{% endfor %}]
# gencell_makecell skips the generator's own check, which would clamp a size and only say so
set checked [sky130::{{ generator }}_check [dict merge [sky130::{{ generator }}_defaults] $given]]
dict for {key value} $given {
    if {[dict get $checked $key] != $value} {
        error "the generator of {{ generator }} would draw $key = [dict get $checked $key], not $value"
    }
}
set {{ name }} [magic::gencell_makecell sky130::{{ generator }} {*}$given]
{%- endmacro %}

{%- macro place(instances) -%}
{%- for item in instances %}
box values 0 0 0 0
getcell ${{ item.cell }} {{ item.magic_orientation }} child 0 0 parent {{ item.x }} {{ item.y }}
identify {{ item.name }}
{%- endfor %}
{%- endmacro %}

{%- macro paint(shapes) -%}
{%- for type, box in shapes %}
box values {{ box }}
paint {{ type }}
{%- endfor %}
{%- endmacro %}

{%- macro pins(items) -%}
{%- for text, type, box in items %}
box values {{ box }}
label {{ text }} c {{ type }}
port make
{%- endfor %}
{%- endmacro %}

{%- macro write(gds) -%}
select top cell
box values 0 0 0 0
gds write {{ gds }}
{%- endmacro %}
