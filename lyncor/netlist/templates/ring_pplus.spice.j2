* {{ name }}: p+ substrate tie ring around one rppd segment
.subckt {{ name }} VSSA RES
{%- set r = sizes.enclosed.rppd %}
XR1 RES VSSA VSSA rppd w={{ "%.3f"|format(r.w) }}u l={{ "%.3f"|format(r.l) }}u
.ends {{ name }}
