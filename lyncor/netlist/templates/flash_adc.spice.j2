* {{ name }}: 4-bit flash ADC, analog half (ladder, tap capacitors, VIN reservoir) and digital half (slices, clock buffer, back end)
.subckt {{ name }} VIN VREFP VREFN CLK D3 D2 D1 D0 VDDA VSSA VDDD VSSD
* reference ladder and tap capacitors
XLADDER VREFN{% for k in range(1, 16) %} TAP{{ k }}{% endfor %} VREFP VSSA ladder
{%- for k in range(1, 16) %}
XCAP{{ k }} TAP{{ k }} VSSA {{ "tap_cap_" ~ k if k <= 2 else "tap_cap" }}
{%- endfor %}
XRESERVOIR VIN VSSA vin_reservoir
* comparator slices, one a tap
{%- for k in range(1, 16) %}
XSLICE{{ k }} VIN TAP{{ k }} SLICE_CLK T{{ k }} VDDD VSSD adc_slice
{%- endfor %}
* clock buffer and back end
XCLOCK CLK SLICE_CLK VDDD VSSD clock_buffer
XBACKEND{% for k in range(1, 16) %} T{{ k }}{% endfor %} D0 D1 D2 D3 VDDD VSSD backend
.ends {{ name }}
