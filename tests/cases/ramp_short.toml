# First timing of the extracted ADC top
include = ["signoff/flash_adc.limits.toml"]
name = "ramp_short"

[library]
cells = [
  "adc_slice", "adc_slice_boxed", "ladder", "tap_cap", "tap_cap_1", "tap_cap_2", "vin_reservoir",
  "ring_pplus", "ring_nwell", "ring_double", "substrate_test", "substrate_test_c",
  "gate_inv", "gate_nand2", "gate_nor2", "gate_nor4", "gate_xor2", "gate_maj3", "gate_outbuf", "gate_row",
  "backend", "clock_buffer", "flash_adc",
]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
parasitics = "rc"

# ngspice otherwise runs two threads a simulation while signoff runs one
# simulation a core. rshunt gives the latch nodes, which only charge holds
# while S and R are low, a DC path for the operating point.
[spice]
options = "klu rshunt=1e12"
init = ["set num_threads=1"]

[[cell]]
name = "adc_slice"
ports = "VIN VREF CLK T VDDD VSSD"

[[cell]]
name = "adc_slice_boxed"
ports = "VIN VREF CLK T VDDD VSSD"

[[cell]]
name = "ladder"
ports = "VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VREFP VSSA"
parasitics = "c"

[[cell]]
name = "tap_cap"
ports = "TAP VSSA"

[[cell]]
name = "tap_cap_1"
ports = "TAP VSSA"

[[cell]]
name = "tap_cap_2"
ports = "TAP VSSA"

[[cell]]
name = "vin_reservoir"
ports = "VIN VSSA"
parasitics = "c"

[[cell]]
name = "ring_pplus"
ports = "VSSA RES"
parasitics = "c"

[[cell]]
name = "ring_nwell"
ports = "VDDA PLUS MINUS"
parasitics = "c"

[[cell]]
name = "ring_double"
ports = "VSSA VDDA RES"
parasitics = "c"

# Magic's resistance extraction joins VSSA and VSSD across the DIGITALID
# split, so substrate_test stays on "rc" as an open item and the same layout
# as substrate_test_c is extracted with "c", the form the ADC top can use.
[[cell]]
name = "substrate_test"
ports = "VSSA VSSD GATE_A DRAIN_A RES_A GATE_D DRAIN_D RES_D"

[[cell]]
name = "substrate_test_c"
ports = "VSSA VSSD GATE_A DRAIN_A RES_A GATE_D DRAIN_D RES_D"
parasitics = "c"

# gate cells, each on its own and all of them abutting in gate_row, as
# drawn and mirrored
[[cell]]
name = "gate_inv"
ports = "A Y VDDD VSSD"

[[cell]]
name = "gate_nand2"
ports = "A B Y VDDD VSSD"

[[cell]]
name = "gate_nor2"
ports = "A B Y VDDD VSSD"

[[cell]]
name = "gate_nor4"
ports = "A B C D Y VDDD VSSD"

[[cell]]
name = "gate_xor2"
ports = "A B Y VDDD VSSD"

[[cell]]
name = "gate_maj3"
ports = "A B C Y VDDD VSSD"

[[cell]]
name = "gate_outbuf"
ports = "A Y VDDD VSSD"

[[cell]]
name = "gate_row"
ports = "A0 Y0 A1 Y1 A2 B2 Y2 A3 B3 Y3 A4 B4 Y4 A5 B5 Y5 A6 B6 C6 D6 Y6 A7 B7 C7 D7 Y7 A8 B8 Y8 A9 B9 Y9 A10 B10 C10 Y10 A11 B11 C11 Y11 A12 Y12 A13 Y13 VDDD VSSD"

[[cell]]
name = "backend"
ports = "T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 D0 D1 D2 D3 VDDD VSSD"

[[cell]]
name = "clock_buffer"
ports = "CLK SLICE_CLK VDDD VSSD"

# The top's resistance extraction keeps VSSA and VSSD apart, unlike
# substrate_test's, so it stays on the library's "rc".
[[cell]]
name = "flash_adc"
ports = "VIN VREFP VREFN CLK D3 D2 D1 D0 VDDA VSSA VDDD VSSD"

[[bench]]
name = "ramp_short"
deck = "tests/cases/ramp_short.sp"
cell = "flash_adc"
