{%- from "devices.j2" import mos -%}
* {{ name }}: analog and digital grounds on one substrate, each part in its own p+ ring
.subckt {{ name }} VSSA VSSD GATE_A DRAIN_A RES_A GATE_D DRAIN_D RES_D
{%- set r = sizes.rppd %}
{%- for part in ["A", "D"] %}
{%- set ground = "VSSA" if part == "A" else "VSSD" %}
* {{ "analog" if part == "A" else "digital" }} part
{{ mos("MN_" ~ part, "n", "DRAIN_" ~ part, "GATE_" ~ part, ground, ground, sizes.nmos) -}}
XR_{{ part }} RES_{{ part }} {{ ground }} {{ ground }} rppd w={{ "%.3f"|format(r.w) }}u l={{ "%.3f"|format(r.l) }}u
{%- endfor %}
.ends {{ name }}
