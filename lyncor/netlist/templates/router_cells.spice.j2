{%- from "devices.j2" import mos -%}
{%- set size = sizes[name] -%}
{%- set group = sizes.top_drain | length -%}
{%- set device = {"w": size.w, "l": size.l, "fingers": 1} -%}
* {{ name }}: {{ size.nets }} nets joined by the grid router, two rows of sg13_hv_nmos on VSSA
.subckt {{ name }} {% for net in range(size.nets) %}NET{{ net }} {% endfor %}VSSA
{% for index in range(size.nets) -%}
{%- set base = index - index % group -%}
{%- set slot = index % group -%}
{{ mos("TOP" ~ index, "n", "NET" ~ (base + sizes.top_drain[slot]), "NET" ~ index, "VSSA", "VSSA", device) }}
{{- mos("BOTTOM" ~ index, "n", "NET" ~ index, "NET" ~ (base + sizes.bottom_gate[slot]), "VSSA", "VSSA", device) }}
{%- endfor %}
{%- if size.cmim is defined -%}
{%- set cmim = size.cmim -%}
XC1 NET{{ cmim.plus }} NET{{ cmim.minus }} cap_cmim w={{ "%.3f"|format(cmim.w) }}u l={{ "%.3f"|format(cmim.l) }}u
{% endif -%}
.ends {{ name }}
