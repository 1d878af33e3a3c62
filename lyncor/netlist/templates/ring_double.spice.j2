* {{ name }}: p+ substrate ring inside an n-well ring, around one rppd segment
.subckt {{ name }} VSSA VDDA RES
{%- set r = sizes.enclosed.rppd %}
XR1 RES VSSA VSSA rppd w={{ "%.3f"|format(r.w) }}u l={{ "%.3f"|format(r.l) }}u
.ends {{ name }}
