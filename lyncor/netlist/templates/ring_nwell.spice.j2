* {{ name }}: n-well tie ring around one cap_cmim
.subckt {{ name }} VDDA PLUS MINUS
{%- set c = sizes.enclosed.cmim %}
XC1 PLUS MINUS cap_cmim w={{ "%.3f"|format(c.w) }}u l={{ "%.3f"|format(c.l) }}u
.ends {{ name }}
