{%- from "devices.j2" import mos -%}
{%- set size = sizes[name] -%}
{%- set fingers = (size.area / (size.max_finger_width * size.l) - 1e-9) | round(0, "ceil") | int -%}
{%- set w = (size.area / (fingers * size.l)) | round(2) -%}
* {{ name }}: sg13_hv_nmos gate capacitor from TAP to VSSA, {{ fingers }} fingers
.subckt {{ name }} TAP VSSA
{{ mos("MCAP", "n", "VSSA", "TAP", "VSSA", "VSSA", {"w": w * fingers, "l": size.l, "fingers": fingers}) -}}
.ends {{ name }}
