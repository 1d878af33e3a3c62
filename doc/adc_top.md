# ADC top and router

flash_adc is the whole converter, drawn from the cells that are signed off on
their own and wired by the project's router. lyncor/layout/flash_adc.py
places the cells, draws the rings, supplies and pins, and writes a flat GDS.
flash_adc_rc is the same layout and schematic under another cell name
(`-rd cell=flash_adc_rc`, `--name flash_adc_rc`), for the checks that need
the resistance of the wiring (section Views of the top).
Its schematic (lyncor/netlist/templates/flash_adc.spice.j2) instantiates the
same cells, so LVS compares every device of the flattened layout with the
cells' own netlists.

![Floorplan of flash_adc](flash_adc_floorplan.png)

The picture is drawn from build/gds/flash_adc.gds by `make floorplan`
(lyncor/layout/floorplan.py).

## Ports

| Pin | Layer | Place |
|---|---|---|
| VIN | TopMetal1 | top edge, above the reservoir |
| VREFP | Metal3 | top edge, above the ladder |
| VREFN | Metal3 | bottom edge, below the ladder |
| CLK | Metal3 | bottom edge, below the clock buffer |
| D3, D2, D1, D0 | Metal3 | right edge, beyond the digital ring |
| VDDA | Metal1 | the n-well ring of the analog half |
| VSSA | Metal1 | the p+ ring of the analog half |
| VDDD | Metal2 | the VDDD strap beside the slices |
| VSSD | Metal1 | the p+ ring of the digital half |

The schematic's port order is VIN VREFP VREFN CLK D3 D2 D1 D0 VDDA VSSA VDDD
VSSD.

## Floorplan

The analog half holds, from left to right, the VIN reservoir (four 70.7 µm
cap_cmim units in one column), the ladder, the fifteen tap capacitors and the
VIN bus. Each tap capacitor sits beside its ladder tap and is joined to it on
Metal1. The reservoir's top plate feeds the VIN bus, a TopMetal1 strap 4 µm
wide beside the capacitors. The ladder's substrate strip and every
capacitor's VSSA strip are tied to the p+ ring. The reservoir's bottom plate
(Metal5) is tied to the ring's left side and, through fifteen Metal5 straps
over the ladder, to every tap capacitor's VSSA rail (section The reservoir's
return). The half is enclosed by the double ring, a p+ ring on VSSA inside an
n-well ring on VDDA.

The digital half holds the fifteen slices at the 18 µm tap pitch, the clock
buffer below the first slice and the back end, turned by 270° so that its
Metal4 input levels face the slices. It has its own p+ ring on VSSD, 3 µm
from the analog n-well, and lies under one GDS 16/0 box, in the form that
substrate_test showed. VSSD and VDDD reach each slice and the clock buffer
through Metal1 rails and two Metal2 straps on the left; the back end's VDDD
strap runs to a third strap on the right, which is joined to the left one on
Metal4 below the clock buffer.

Each tap runs straight from its ladder pin to its slice's VREF input on
Metal4, and VIN runs from the bus to each slice's VIN input on Metal3 at the
same height, so both cross the rings on metal above Metal1. Both wires are
0.6 µm wide, and their via stacks hold arrays of cuts (three in a row at the
ladder and at the slices, two by two under the VIN bus). The slices' clock
comes from the clock buffer on a 1 µm Metal5 spine over the slices' centres.

All fifteen slices kick VIN at the same clock edge, so the wiring between the
reservoir and the slices' input gates must stay low in resistance. In the
first drawing, with a 1 µm Metal2 bus, 0.2 µm branches and single cuts, the
extracted resistance from the VIN pin to the input gates was 84 Ω to 95 Ω,
of which 25 Ω to 27 Ω lie inside the slice (gate wiring and poly). The first
extracted ramp then read every sample 26 mV to 28 mV above a transition one
code low at ff_hot and ss_cold. With the TopMetal1 bus, the wide branches
and the cut arrays, the resistance from each reservoir plate to the input
gates is 37 Ω to 38 Ω, and three of those four samples read right (section
First timing). The resistances come from the extracted netlist of
`signoff run signoff/flash_adc.toml --only drc,lvs,pex`, solved as a
resistor network from the plate's node to each gate node.

| Figure | Value | Source |
|---|---|---|
| Size | 217.4 µm × 346.5 µm | the generator's output |
| Area | 75,315 µm² (0.075 mm²) | flash_adc.area_um2 of `signoff run`, stretch row area |
| Reservoir | 30.0 pF in 4 units | the vin_reservoir generator |

## Router

lyncor/layout/router.py routes nets on a grid of two metals with a 0.5 µm
pitch, the lower metal horizontal and the upper vertical. A net is a list of
pin shapes, and the router joins them one at a time to the growing tree with
an A* search. Every metal shape of the cell inside the routing area is an
obstacle for every net except the one whose pin touches it. Via pads are
0.26 µm × 0.56 µm, long along their track, and a net keeps other nets one
grid node away along each track, so that neighbouring tracks hold the kit's
spaces. A pin on another metal is reached by a via stack, and a pin that no
grid node lies in is reached by a short stub on its own metal. A net that
cannot be joined raises an error that names it, and nothing is drawn until
every net of the router is routed, so a failure never leaves an open or a
short in the GDS.

The same module draws straight runs and via stacks on any metal, through
TopVia1 up to TopMetal1. In the top, the taps, VIN, the clock spine, the
supplies and the pins are drawn with those, and the thermometer bits T1 to T15
and the output bits D0 to D3 are routed by the router on Metal3 and Metal4
(Metal3 horizontal, Metal4 vertical). The back end's inputs are Metal4 levels
above its own Metal1 and Metal2, and the slices use Metal1 to Metal3, so the
channel between them is routed one pair of metals higher than the default.

The router's test cells router_4, router_16 and router_64 hold 4, 16 and 64
nets. Each is two rows of single-finger sg13_hv_nmos facing a routing
channel, and the router joins gates and drains in groups of four nets that
cross each other. router_16 also holds a cap_cmim whose PLUS plate (on
TopMetal1) leaves through a stack down to Metal5 and whose MINUS plate (on
Metal5) the router reaches through a stack from Metal2. All three pass drc,
lvs and pex in signoff/primitives.toml, and the fault spacing_cut, which
routes them on a 0.45 µm grid so that wires on neighbouring tracks stand
0.19 µm apart, fails drc. tests/test_router.py covers a blocked track, two
crossing nets, an off-grid pin, a pin on Metal5, a walled-in pin, a failed
net that must leave its track free, and a pin above the metals that the
router reads.

## Sign-off

flash_adc and flash_adc_rc pass drc (the kit's deck, DigiBnd rules
included), lvs with pins and device sizes, and pex in the flash_adc
configuration, flash_adc with parasitics = "c" and flash_adc_rc with "rc".
Magic's resistance extraction keeps VSSA and VSSD apart here, unlike in
substrate_test.

The rings bench runs the guard-ring check on the top's GDS, with the ports of
the extracted netlist:

    python3 -m lyncor.checks.rings build/gds/flash_adc.gds --cell flash_adc --netlist NETLIST --expect pplus=2 --expect nwell=1

It finds the analog p+ ring, the n-well ring and the digital p+ ring closed
and contacted on all four sides, each labelled with a port, and prints
`faults = 0`, which the locked row guard_ring holds at zero. The fault
ring_gap (tests/faults/ring_gap.patch) cuts a slot one grid step high across
the VSSA ring's Activ on the side that faces the digital half. The check
then finds one p+ ring fewer than expected and prints `faults = 1`.

## Faults of the top

Two faults plant a bug in the top's generators and rerun the ramp bench on
the re-extracted "c" view. Each patch in tests/faults/ begins with lines
that say it is a deliberate test bug. signoff applies it to a copy of the
project, runs `make layouts netlists` there, and requires the named row to
fail.

| Fault | What the patch does | Row it must fail | Corners rerun |
|---|---|---|---|
| ladder_tap_short | a Metal1 bar joins taps 7 and 8 at the ladder's pins | dnl_tt | tt |
| half_width_input_dnl | comparator 12's tap-side fingers (MINR) at 2 µm in place of 4 µm, in its layout and in the top's netlist | dnl | tt, ff_hot, ss_cold |

### Tap short

With taps 7 and 8 joined, the ladder has 15 segments of 2.0 V / 15 =
133.3 mV. Codes 1 to 6 and 8 to 14 are then 1.067 LSB wide and code 7 keeps
only the offset difference of comparators 7 and 8. Against their mean of
13 × 1.067 / 14 = 0.990 LSB, each wide code reads a DNL of +0.077 and code 7
reads -1. The ramp at tt on the patched top (`signoff sim
signoff/flash_adc.toml ramp --corner tt --samples 0` in a copy with the
patch applied) gave code 7 no hit and codes 2, 6 and 10 five hits each, so
dnl_lsb = 1.0 and inl_lsb = 0.618, where the hand figure is an INL of
6 × 0.077 - 1 = -0.54 LSB at transition 8. The fault run of `signoff run
signoff/flash_adc.toml --only faults` failed dnl_tt with 1 LSB. The
schematic keeps the two taps apart, and the fault run does not run lvs.

### Half-width input device

The comparator, its side and the row were chosen from six ramps on the
patched top, comparator 12 with its VIN-side fingers (MINV) or its tap-side
fingers (MINR) halved, at each corner (`signoff sim` as above, one copy of
the project for each side). The VIN-side copy was the fault's patch with
`-rd half=vin` in the Makefile's rule for adc_slice_half and MINV in place
of MINR halved in the slice's template, which is why the patched
adc_slice.py still takes half=vin. Every other code of 1 to 14 read its four
hits.

| Side halved in comparator 12 | tt | ff_hot | ss_cold |
|---|---|---|---|
| VIN (MINV) | 0.25 (5, 3) | 0.50 (6, 2) | 0.25 (5, 3) |
| tap (MINR) | 0.50 (2, 6) | 0.75 (1, 7) | 0.25 (3, 5) |

The table gives dnl_lsb with the hits of codes 11 and 12. A halved VIN-side
device raises transition 12 and a halved tap-side device lowers it. Each hit
that moves from one code to the other stands for a quarter of an LSB
(31 mV), so the tap side moved transition 12 by about 0.75 LSB at ff_hot
and 0.5 LSB at tt, and the VIN side by 0.25 LSB to 0.5 LSB. That is less
than the plan's probe on 15 extracted slices, which read 0.75 LSB at tt and
1.0 LSB at ff_hot for the VIN side, and the real top does not confirm it.

With 4 samples a code, a code fails at 7 hits or more, or 1 hit or fewer.
Only the tap side at ff_hot gets there, so the entry halves MINR and names
the locked row dnl, which the fault reruns at all three corners. The tt copy
dnl_tt would have missed it (0.5 LSB), and no VIN-side case is caught at any
corner.

### Fault runs

In the clean-clone CI run of ef11909 every fault failed its row.

| Fault | Row | Figure | CPU-minutes of its runs |
|---|---|---|---|
| ladder_tap_short | dnl_tt | 1 LSB at tt | 5.0 (one ramp) |
| half_width_input_dnl | dnl | 0.75 LSB at ff_hot, 0.25 to 0.75 LSB over the three corners | 14.5 (three ramps) |
| half_width_input_offset | offset_3sigma_tt | 52.6 mV | 2.0 (40 slice runs) |
| ring_gap | guard_ring | 1 at every corner | less than 0.1 |

The CPU-minutes are the time from the first file to the last of each run
folder, summed, as in the README's table. A second clean-clone run of the
same product (dcab427) gave 6.3, 18.2, 2.4 and less than 0.1, with the same
figures failed. Each fault also runs `make
layouts netlists` in its copy of the project before its runs, which that
sum leaves out.

## Views of the top

The top is signed off on two views of one layout. flash_adc takes
`parasitics = "$view"`, with `view = "c"` in the [vars] of
signoff/flash_adc.toml, and flash_adc_rc, the same layout under another cell
name, is always extracted with "rc". "c" keeps every device and every
capacitance but no wire resistance, so it cannot see a drop across the
wiring that the comparators' kick current flows through. The checks of such
drops run on flash_adc_rc.

| Bench | Cell | View in CI | View at a release |
|---|---|---|---|
| rings (row guard_ring) | flash_adc | "c" (the check reads the GDS) | "rc" |
| return_path (row return_ohm) | flash_adc_rc | "rc" | "rc" |
| decision (rows vin_error and code_errors) | flash_adc_rc | "rc" | "rc" |
| ramp, power and kickback | flash_adc | "c" | "rc" |

A release runs `make MC=full VIEW=rc`, which passes `-D mc=full -D view=rc`
to `signoff run signoff/flash_adc.toml`.

## Ramp bench

The ramp bench measures the transfer of the extracted top. VIN ramps through
1 kΩ at 10 MS/s, and the comparators sample it at each rising CLK edge. The
source passes vlow + (n - ½)·step at the 50 % point of the rising CLK of
conversion n, with step = LSB/H. Conversion 0 only sets the latches and is
not counted. The samples a code H and the ramp's ends come from the [vars]
of signoff/flash_adc.toml:

| Run | per_code | ramp_low (V) | ramp_high (V) | Counted conversions |
|---|---|---|---|---|
| CI (default) | 4 | 0.70 | 2.60 | 61 |
| release corners on rc (`-D per_code=16 -D ramp_low=0.525 -D ramp_high=2.775 -D view=rc`) | 16 | 0.525 | 2.775 | 288 |
| release Monte Carlo (`-D per_code=8`, with `-D mc=full`) | 8 | 0.70 | 2.60 | 122 |

At H = 16 from 0.525 V the samples lie half a step from every ideal
transition. At H = 4 from 0.70 V the source lies 3.1 mV (a tenth of a step) above
each ideal transition, so a transition that moves up by more than 3.1 mV
takes a sample from the code above it.

The bench is a command bench. lyncor/analysis/ramp.py writes
benches/ramp.sp into the run folder with the run's header, the extracted
netlist and the ramp in place of the deck's `.param per_code=` line, runs
ngspice and reads what the deck wrote. The deck limits the step to 2 ns with
trtol = 1, saves only VIN, CLK and D[3:0], and writes one line a conversion
to codes.txt, the code read 1 ns before the next rising edge and VIN at the
50 % point of its own rising edge. The bench sets `minutes = 240` for the
release ramp on rc. A run that stopped early writes no codes, and a code
file with a missing, extra or unreadable line, or a code outside 0 to 15,
gives no figure and fails the run.

| Figure | Definition |
|---|---|
| dnl_lsb | largest \|DNL\| of codes 1 to 14, each code's hits divided by the mean hits of codes 1 to 14, less 1 |
| inl_lsb | largest \|INL\| at transitions 1 to 15, where INL at transition k is the sum of the DNL of codes 1 to k - 1; the DNL of codes 1 to 14 sums to zero, so INL is zero at transitions 1 and 15 (terminal-based) |
| offset_lsb | transition 1 against 0.775 V, with the transition taken halfway between the sampled VIN of the last conversion below it and the next one, so within half a step |
| gain_error_lsb | transitions 1 and 15 apart, less 14 LSB, taken the same way |
| t_valid_ns | rising CLK at VDD/2 to the last crossing of VDD/2 by any D bit before the next rising edge, worst counted conversion |
| t_hold_ns | rising CLK at VDD/2 to the first such crossing, shortest counted conversion |
| code_reversals | counted conversions whose code is below the code before, printed only |
| hits_K | the histogram |

The histogram needs hits in codes 0 and 15, so that transitions 1 and 15 lie
inside the ramp. It cannot see D bits in the wrong order, because every code
still gets its share of hits. code_reversals shows that case (seven
reversals when D3 to D0 are reversed), and the stretch row monotonic prints
it against zero. A D crossing that comes after the next rising edge is
counted to the next conversion, so a conversion slower than a clock period
would read fast. tests/test_ramp.py keeps that case as a listed miss
(xfail). t_hold_ns would then read the late crossing as a short hold. On a
ramp, a conversion one period late also looks like an offset of one step,
so the histogram cannot see it either. The row power_code_errors of the
power bench covers the case (section Power bench).

The deck also measures t_valid of the first counted conversion that reads
code 8 or more, with ngspice's `meas ... when v(d)=VDD/2 cross=last` on every
D bit that crosses inside that conversion. The script prints that figure
(t_valid_measured_ns) and its own for the same conversion (t_valid_same_ns),
and fails the run where they differ by more than 0.05 ns.

tests/test_ramp.py checks the figures on code streams made from known
transition levels, with DNL and INL worked out in the test: a missing code
(DNL -1), a code exactly 0.5 LSB wide (reported as 0.5) and one sample wider
(0.5625), two wide codes of unequal width in both orders, an INL step and an
INL bow, the offset and gain from the sampled VIN, and damaged code files. The
timing cases are hand-made waveforms (t_valid and t_hold from the rising
edge, the slower of two conversions in both orders, an inverted clock). The
deck itself runs on tests/cases/flash_adc_stand_in.sp, a flash_adc of ideal
elements whose D bits follow the quantised sample through RC of 5 ns to
20 ns (plus the 50 fF load), where t_valid must read 20 kΩ × 1.05 pF × ln 2
= 14.56 ns and t_hold 3.64 ns, both within 0.05 ns, and the deck's measure
must agree.

### Figures

| View | Corner | dnl_lsb | inl_lsb | t_valid_ns | t_hold_ns | offset_lsb | gain_error_lsb | code_reversals | Hits of codes 0, 14, 15 |
|---|---|---|---|---|---|---|---|---|---|
| "c" | tt | 0 | 0 | 9.24 | 3.66 | 0.089 | 0.063 | 0 | 3, 4, 2 |
| "c" | tt, sample 1 | 0.236 | 0.236 | 9.12 | 3.68 | 0.089 | -0.188 | 0 | 3, 3, 3 |
| "c" | tt, sample 2 | 0 | 0 | 9.43 | 3.65 | 0.089 | 0.063 | 0 | 3, 4, 2 |
| "c" | ff_hot | 0 | 0 | 7.71 | 3.94 | 0.100 | 0.062 | 0 | 3, 4, 2 |
| "c" | ss_cold | 0 | 0 | 13.39 | 3.81 | 0.078 | 0.062 | 0 | 3, 4, 2 |
| rc | tt | 0.236 | 0.236 | 9.42 | 3.72 | 0.089 | -0.188 | 0 | 3, 3, 3 |
| rc | ff_hot | 0 | 0 | 7.85 | 4.00 | 0.100 | 0.062 | 0 | 3, 4, 2 |
| rc | ss_cold | 0 | 0 | 13.60 | 3.86 | 0.078 | 0.062 | 0 | 3, 4, 2 |
| "c", 3510a70 | tt | 0 | 0 | 9.25 | 3.66 | 0.089 | 0.063 | 0 | 3, 4, 2 |
| "c", 3510a70 | tt, sample 1 | 0 | 0 | 9.14 | 3.66 | 0.089 | 0.063 | 0 | 3, 4, 2 |
| "c", 3510a70 | tt, sample 2 | 0 | 0 | 8.96 | 3.64 | 0.089 | 0.063 | 0 | 3, 4, 2 |
| "c", 3510a70 | ff_hot | 0 | 0 | 7.71 | 3.94 | 0.100 | 0.062 | 0 | 3, 4, 2 |
| "c", 3510a70 | ss_cold | 0 | 0 | 13.39 | 3.81 | 0.078 | 0.062 | 0 | 3, 4, 2 |

The "c" rows are from the clean-clone CI run of cbcbc0e, and the `signoff
sim` runs of the same benches on the working tree before that commit gave
the same figures. The rc rows are from `signoff sim signoff/flash_adc.toml
ramp -D view=rc --samples 0 -j 3` on the same tree. The rows marked 3510a70
are from the clean-clone CI run of that commit, with the long-channel tap
capacitors (doc/analog_half.md). They differ from the cbcbc0e rows only in
sample 1, whose code 14 now reads its four hits, and in t_valid of sample 2
(8.96 ns against 9.43 ns), both within the histogram's step and the spread of
the samples. Every code of codes 1 to
13 read its four hits in every run. The one narrow code is code 14 at tt on
rc and in Monte Carlo sample 1 on "c". There the sample with VIN at
2.5282 V at its sampling edge, 3.2 mV above transition 15, reads 15, its
ideal code, while the other runs read 14, so code 14 gets 3 hits (DNL
-0.236) in the runs whose transition 15 is nearer its ideal place. With 4
samples a code the histogram cannot say more. The sampled VIN lags the
source by 7.8 mV at 0.77 V and by nothing at 2.53 V (the tt code file), so
the samples at the pin are not evenly spaced. That spread, 0.13 mV a
sample, is below the histogram's resolution here.
t_valid is 7.7 ns to 13.6 ns against the 100 ns limit, and the deck's
measure and the script agreed within 0.005 ns in every run (conversion 32,
the first to read code 8, 4.05 ns to 4.45 ns). The gain error of 0.06 LSB
is half a step of 0.25 LSB, the resolution of the estimate, and so is the
offset of 0.08 LSB to 0.10 LSB.

`python3 -m lyncor.analysis.ramp_plot` draws the transfer curve and the
linearity of a run from its codes.txt. The pictures below are of the tt run
of the clean-clone CI run of cbcbc0e, drawn from its run folder with

    python3 -m lyncor.analysis.ramp_plot RUN_FOLDER --per-code 4 --low 0.70 --high 2.60 --title "..." --prefix doc/ramp_tt

![Transfer of the tt ramp](ramp_tt_transfer.png)

![DNL and INL of the tt ramp](ramp_tt_linearity.png)

## Power bench

benches/power.sp runs sixteen counted conversions at 3.3 V and 10 MS/s after
an uncounted first one, with VIN ramping one code a conversion through 1 kΩ,
so that every comparator and every output bit toggles. The source runs
R·C·slope = 37.5 mV above the code centres to make up for the reservoir's
lag. The deck prints idd_ua, the mean of the currents delivered by VDDA,
VDDD and VREFP over the sixteen conversions, energy_pj, the energy from the
three sources over the same window divided by 16 (VREFP at 2.65 V), and
each source's own mean.

tests/test_power.py runs the deck on the stand-in, where the hand
calculation is exact: 2.0 V / 20 kΩ = 100 µA from VREFP, 258 fF × 3.3 V ×
10 MHz = 8.51 µA from VDDD for the clock load, and 26.5 pJ + 2.81 pJ a
conversion. Every figure must agree within 2 %, and a case with a 33 kΩ load
on VDDA shows that VDDA is counted.

| View | Corner (3.3 V) | idd_ua | energy_pj | vddd_ua | vrefp_ua | vdda_ua |
|---|---|---|---|---|---|---|
| "c" | tt | 177.9 | 52.22 | 77.97 | 99.98 | -0.007 |
| "c" | tt, sample 1 | 177.9 | 52.21 | 77.99 | 99.90 | -0.007 |
| "c" | tt, sample 2 | 177.7 | 52.15 | 77.95 | 99.73 | -0.007 |
| "c" | ff_hot | 192.6 | 56.49 | 83.75 | 108.90 | -0.007 |
| "c" | ss_cold | 166.0 | 48.80 | 74.13 | 91.83 | -0.007 |
| rc | tt | 177.6 | 52.12 | 77.90 | 99.70 | -0.007 |
| rc | ff_hot | 192.2 | 56.37 | 83.68 | 108.53 | -0.007 |
| rc | ss_cold | 165.7 | 48.73 | 74.10 | 91.61 | -0.007 |
| "c", 3510a70 | tt | 177.9 | 52.22 | 77.97 | 99.98 | -0.007 |
| "c", 3510a70 | tt, sample 1 | 177.5 | 52.11 | 77.93 | 99.60 | -0.007 |
| "c", 3510a70 | tt, sample 2 | 177.8 | 52.18 | 77.98 | 99.82 | -0.007 |
| "c", 3510a70 | ff_hot | 192.6 | 56.49 | 83.75 | 108.90 | -0.007 |
| "c", 3510a70 | ss_cold | 166.0 | 48.80 | 74.13 | 91.83 | -0.007 |

The "c" rows are from the CI run of cbcbc0e and the rc rows from `signoff sim
signoff/flash_adc.toml power kickback -D view=rc --samples 0 -j 3` on the
working tree before that commit. idd is met at every corner with more than
half of the 400 µA limit to spare. VDDA delivers nothing and reads 7 nA
flowing back into the source at every corner and on both views, which was
not traced further.

The hand calculation at tt counts the ladder and the clock load. The
ladder's sixteen extracted segments of 1249.7 Ω draw 2.0 V / 19.995 kΩ =
100.0 µA, against 99.98 µA from VREFP. The clock load of
doc/digital_half.md, 258 fF for the slice column, draws 258 fF × 3.3 V ×
10 MHz = 8.5 µA, so the two give 108.5 µA against 177.9 µA simulated, 1.64
times as much. The hand figure leaves out the comparators' own nodes, the
latches and the logic, so it is a lower bound. A halved simulated figure
(89 µA) would fall below it, and a doubled one (356 µA) would be 3.3 times
it. The rest, 69.5 µA from VDDD, is 463 fC a conversion a comparator, or
about 140 fF switched through 3.3 V by each slice and its share of the
logic.

### Code check

The power bench's VIN sits at a new code centre in every conversion, so the
deck also checks each code. It reads D[3:0] 1 ns before the 50 % point of
the next rising CLK edge, each bit high above VDD/2, and compares it with
the code of the VIN sampled at the conversion's own edge. It prints a line
for each conversion that differs and `code_errors = N`. A conversion that
settles after the next rising edge reads the code before it and fails, the
case that the ramp's t_valid and histogram cannot see. The own row
power_code_errors holds code_errors at zero at the three corners. Its `at`
names no supply, so each corner runs at its own (ss_cold at 3.0 V, where
the comparators are slowest), while idd keeps its 3.3 V.

tests/test_power.py runs the check on the stand-in. There every bit is
replaced by an ideal delay line, and a delay of 98 ns must give no error
while 100.5 ns, past one period, must give 15 (conversion 0 then reads the
uncounted conversion's code 0, which is also its own). Because the read is
1 ns before the edge, a bit that settles in the last nanosecond of the
period fails too (99.5 ns gives 15). D1 inverted must give 16 errors and D1
stuck low 8, and one test recomputes the expected codes in Python from the
deck's printed lines. A missing save of VIN or of a D bit prints no figure.

| Corner | Supply (V) | code_errors | idd_ua at that supply |
|---|---|---|---|
| tt | 3.3 | 0 | 177.9 |
| ff_hot | 3.6 | 0 | 199.5 |
| ss_cold | 3.0 | 0 | 159.6 |

These are from the clean-clone CI run of ef11909 on the "c" view, and
`signoff sim signoff/flash_adc.toml power --corner C --samples 0` on the
working tree before that commit gave the same figures. The runs at 3.3 V
for idd and idd_mc also read no code error. The idd of the last column is
printed only, because the row idd is judged at 3.3 V.

## Kickback bench

benches/kickback.sp toggles VIN between 0.65 V and 2.65 V at every edge for
eight edges after a first edge at 0.65 V, so that every comparator flips at
every edge. VIN comes through 1 kΩ, and a 10 Ω path of the bench, on only
inside the precharge, moves it to the new end within the cycle. The post
script lyncor/analysis/kickback_bench.py prints settle_lsb, the worst tap
error 1 ns before edges 2 to 9 against that tap's level 1 ns before edge 1,
the tap that gives it, and each tap's peak kick after the last falling and
the last rising edge. tests/test_kickback_bench.py checks it on hand-made
waveforms (just inside and just past 0.25 LSB, the worse of two taps in both
orders, damaged and missing files, a missing tap) and on the stand-in.

| View | Corner | settle_lsb | Worst tap | Tap 8 kick after the falling edge (mV) | after the rising edge (mV) | Tap 14 after the falling edge (mV) |
|---|---|---|---|---|---|---|
| "c" | tt | 0.152 | 8 | +29.9 | -31.1 | +59.0 |
| "c" | ff_hot | 0.157 | 8 | +33.1 | -34.8 | +62.4 |
| "c" | ss_cold | 0.148 | 8 | +27.3 | -28.7 | +55.5 |
| rc, 2 ns step | tt | 0.149 | 8 | +29.7 | -30.8 | +58.7 |
| rc, 2 ns step | ff_hot | 0.155 | 8 | +32.9 | -34.5 | +62.1 |
| rc, 0.5 ns step | ss_cold | 0.145 | 8 | +27.1 | -28.4 | |
| "c", 3510a70 | tt | 0.149 | 8 | +28.3 | -29.6 | +56.5 |
| "c", 3510a70 | ff_hot | 0.154 | 8 | +31.3 | -33.0 | +59.7 |
| "c", 3510a70 | ss_cold | 0.145 | 8 | +25.9 | -27.3 | +53.2 |

The "c" rows are from the CI runs of cbcbc0e and 3510a70, with the 0.5 ns step. The rc
rows at tt and ff_hot are from the `signoff sim` run above, with the 2 ns
step, and the rc row at ss_cold is the rerun of that run's folder with a
0.5 ns step (section Stops of the conversion benches). The stretch row
kickback (0.25 LSB) is met everywhere.

The plan's budget estimates the settling from the ladder's slowest mode,
R_seg·C/(4 sin²(π/32)), 48.8 ns with 1.25 kΩ segments and the 1.5 pF tap
capacitors (32 ns at the plan's 1 pF). At tap 8 at tt the falling edge
leaves +29.9 mV, which that mode brings down to 29.9 mV × e^(-49/48.8) =
11.0 mV by the next rising edge, and the rising edge's -31.1 mV leaves
-31.1 mV × e^(-99/48.8) = -4.1 mV, so the estimate is about 7 mV
(0.055 LSB). The bench reads 12.7 mV before the edges at which VIN falls and
18.9 mV before those at which it rises (0.152 LSB), 1.8 to 2.7 times the
estimate. The kick's faster modes die sooner than the slowest one, so the
single mode is an upper bound for the decay of the edges' kicks alone. The
difference comes from what the estimate leaves out: VIN moves 2 V inside the
precharge, which couples onto the taps through the comparators, and tap 8
decays from there with about 63 ns (a fit from 10 ns after the falling edge
to 1 ns before the next rising one), slower than the 48.8 ns mode. That
difference was not broken down further.

## Stops of the conversion benches

Any "timestep too small" voids a run, so the first full runs of the
conversion benches on both views were counted. Each line is one run of one
corner or sample, run through signoff.

| Bench | View | Runs | Step limit | Stops | Run |
|---|---|---|---|---|---|
| ramp | "c" | 5 (3 corners, 2 samples) | 2 ns | 0 | `signoff sim` probes and the CI run of cbcbc0e |
| power | "c" | 5 | 2 ns | 0 | the CI run of cbcbc0e |
| kickback | "c" | 1 at tt, then 3 | 2 ns, then 0.5 ns | 0 | a `signoff sim` probe, then the CI run of cbcbc0e |
| ramp | rc | 3 corners | 2 ns | 0 | `signoff sim ... ramp -D view=rc --samples 0` |
| power | rc | 3 corners | 2 ns | 0 | `signoff sim ... power kickback -D view=rc --samples 0` |
| kickback | rc | 3 corners | 2 ns | 1, ss_cold at 418.1 ns | the same |
| decision | rc | 3 corners | 0.5 ns | 0 | the CI run of cbcbc0e |

The one stop came in the kickback bench on the rc view at ss_cold, at
418.1 ns, 13 ns after the rising edge at which VIN returns to 0.65 V, with
ngspice naming VIN as the node in trouble. Comparator 1 decides slowly there
(its tap at 0.775 V, VIN 125 mV below it, the input pair at ss and -40 °C
barely on), the same place as the decision bench's stops (decision bench,
Stops). The failing run folder was copied and run again with ngspice
directly, one change at a time:

| Change | Outcome | CPU-seconds |
|---|---|---|
| none (2 ns step) | stopped at 418.127 ns again | 328 to the stop |
| step limited to 0.5 ns | ran through, settle_lsb 0.145 | 612 |
| `maxord = 1`, 2 ns step | stopped by hand after 11.5 minutes, unfinished | 690 before it was stopped |

The kickback bench now limits the step to 0.5 ns on both views, as the
decision bench does. The ramp and power benches keep the 2 ns step, and no
run of them has stopped so far. A later stop is to be cured in the bench and
recorded here with the run that showed it. The clean-clone CI runs of
01d938e (pinned to 2 cores) and 3510a70 (8 cores), with the long-channel tap
capacitors, ran every ramp, power, kickback and decision run without a stop.

### trtol of the ramp, power and kickback benches

trtol is the [vars] entry trtol of signoff/flash_adc.toml. ramp.py and
lyncor/analysis/deck_bench.py, which runs benches/power.sp and
benches/kickback.sp as command benches, write it over the deck's
`.options trtol=1` line, and a run whose log shows "timestep too small"
fails even where ngspice exits with 0. The decision bench keeps trtol = 1 in
its own deck. `make VIEW=rc` and `make MC=full` pass `-D trtol=1`.

`python3 -m lyncor.studies.stop_count` counted the stops on the "c" netlist
of bdd056b (1,102 MOS) with the 2 ns step limit. It runs the ramp deck in
eight segments a corner and trtol, 56 samples a code over 0.525 V to
2.775 V, 127 rising edges a segment with its uncounted first conversion, so
1,016 edges a corner. Six segments ran at a time on six cores while a CI run
used the other two (2026-12-24). A stop ends its segment, so a corner with a
stop crossed fewer edges.

| Corner | trtol | Edges crossed | Stops | CPU-s an edge |
|---|---|---|---|---|
| tt | 1 | 1,016 | 0 | 4.48 |
| tt | 3 | 1,016 | 0 | 3.47 |
| tt | 7 | 924 | 2 | 2.57 |
| ff_hot | 1 | 1,016 | 0 | 4.26 |
| ff_hot | 3 | 1,016 | 0 | 3.25 |
| ff_hot | 7 | 942 | 1 | 2.57 |
| ss_cold | 1 | 1,016 | 0 | 4.52 |
| ss_cold | 3 | 831 | 2 | 3.42 |
| ss_cold | 7 | 1,016 | 0 | 2.75 |

Both larger values stopped, so trtol stays 1 for every bench. The stops
were "timestep too small" with VIN named as the node in trouble:

| Corner | trtol | Segment | Stop | Source at the edge |
|---|---|---|---|---|
| tt | 7 | 0.525 V to 0.806 V | 8.1 ns after edge 115 | 0.778 V, 3 mV above tap 1 |
| tt | 7 | 1.369 V to 1.650 V | on edge 48, before its 50 % point | 1.473 V |
| ff_hot | 7 | 1.650 V to 1.931 V | on edge 54, before its 50 % point | 1.767 V, 8 mV below tap 9 |
| ss_cold | 3 | 0.806 V to 1.088 V | 9.9 ns after edge 1 | 0.805 V, 30 mV above tap 1 |
| ss_cold | 3 | 0.525 V to 0.806 V | 12.7 ns after edge 68 | 0.673 V |

The stops do not fall with trtol in order (trtol = 7 ran clean at ss_cold,
where 3 stopped twice), which matches the step-history dependence seen in
the first timing (First timing, Convergence). trtol = 3 took about 24 %
and trtol = 7 about 40 % less CPU time an edge than trtol = 1, which is what
CI gives up. The segments with a stop were not rerun, so trtol = 7 crossed
fewer than 1,000 edges at tt and ff_hot. A rerun of the first ss_cold stop
with trtol = 3 and a 1 ns step limit ran past it, as did trtol = 2 with the
2 ns limit, but neither has been counted over 1,000 edges, so neither is
used.

Where a segment ran through at both values, its codes were compared sample
by sample with those of trtol = 1 (`--compare 1`). One sample in 756 to
1,008 read another code with trtol = 3 at ff_hot and with trtol = 7 at tt
and ff_hot, and none elsewhere, so the codes do not bar a larger trtol. The
stops do.

## The reservoir's return

At each rising edge the fifteen comparators draw the kick charge out of VIN,
and the reservoir's top plate gives most of it. The same current enters the
reservoir's bottom plates from VSSA. Any resistance in that return which the
tap capacitors' return does not share moves VIN against every tap by the
current times that resistance, while the comparators decide.

In the first drawing the bottom plates (Metal5, joined in one box over the
four units) reached VSSA only through a Metal5 strip on the reservoir's left
and three single-cut stacks from Metal1 to Metal5 into the left side of the
p+ ring, at y = 20, 140 and 260 µm. Magic's extraction rules
(ihp-sg13g2-extract.tech) give each of Via1 to Via4 9 Ω a cut, so each stack
was 36 Ω and the three in parallel 12 Ω. The tap capacitors' VSSA rails run
to the ring's right side, so the plates' current crossed the ring too. By hand
that is 12 Ω plus a few tenths of an ohm of ring; the return_path bench gave
12.35 Ω.

The mend (reservoir_return in lyncor/layout/flash_adc.py) leaves those
stacks and adds a Metal5 strap 12 µm wide from the plate over the ladder to
each tap capacitor, and under each strap a row of 78 cuts on every level
from Metal1 to Metal5 along the capacitor's VSSA rail. By hand one row is
4 × 9 Ω / 78 = 0.46 Ω and one strap (about 3.7 squares at 88 mΩ a square)
0.32 Ω, so the fifteen in parallel give about 0.05 Ω, before the spreading
in the plates and rails. The straps stay below the 30 µm of Metal5 that the
kit's deck allows without a slit (Slt.c.M5): a first drawing as one sheet
45 µm wide failed drc there. The outline of the top is unchanged.

| Layout | return_ohm (worst unit) | Units 1 to 4 | Source |
|---|---|---|---|
| first drawing | 12.35 Ω | 12.33, 12.32, 12.35, 12.35 Ω | `signoff sim signoff/flash_adc.toml return_path` on this tree before the mend, with the layout of commit 80725a1 |
| with the straps | 0.135 Ω | 0.098, 0.095, 0.120, 0.135 Ω | the same command after the mend, and the CI runs of 58871ff and 6950f4f (0.1346 Ω at each corner) |

The same runs print, for the record, the resistance from the reservoir's top
plates to each slice's VIN-side input gates (19.1 Ω at slice 1 to 18.5 Ω at
slice 8, 19.0 Ω at slice 15) and from each tap capacitor's gates to its
slice's tap-side gates (37.2 Ω to 37.4 Ω). The mend does not change them.

## return_path bench

The return_path bench is a command bench of flash_adc_rc with no corners:

    python3 -m lyncor.analysis.return_path "$SIGNOFF_NETLIST"

lyncor/analysis/network.py reads the rc netlist (one flat subcircuit of R, C
and X lines; any other line fails) and solves its resistors as a network:
the source nodes are joined, the sink nodes are joined and grounded, one
ampere goes in at the sources, and the resistance is the voltage there. A
node with no resistor, or no resistive path between the two sets, fails the
run. lyncor/analysis/return_path.py finds the reservoir's units (cap_cmim
between VIN and VSSA), the tap capacitors (NMOS with the gate on tapK and
drain and source on VSSA, whose drain, source and bulk pieces on VSSA are
their terminals) and each slice's input devices (NMOS on xsliceK_tail, with
the gate on VIN or on tapK). It prints return_ohm, the worst of the units'
resistances from their bottom plate to the tap capacitors' terminals,
joined, which the own row return_ohm holds to 1 Ω, and the VIN and tap path
resistances above. tests/test_return_path.py checks the solve against hand
calculations (series, parallel, a bridge of five resistors at 170/71 Ω,
joined ends), two plates of unequal resistance in both orders, a value just
past 1 Ω, a missing tap capacitor, a plate without a path, no reservoir, a
garbled netlist in five ways and a missing file.

## decision bench

The decision bench is a command bench of flash_adc_rc at the three corners
(lyncor/analysis/decision.py). It reads the rc netlist for the input gates
of slices 1, 8 and 15 and the reservoir's units, writes one deck and runs it
as one transient without reset, because an operating point on rc can take
89 CPU-seconds. The step is limited to 0.5 ns, with trtol = 1 and
gmin = 1e-13 (section Stops), and only the vectors that the deck reads are
saved. Conversion 0 sets the latches. Then VIN
parks within 2 mV of taps 1, 8 and 15 and is converted 25 mV below and
25 mV above transitions 1, 8 and 15, one conversion each, from its source
through 1 kΩ.

A level must be reached within one cycle, and VIN's 1 kΩ with the 30 pF
reservoir is a 30 ns time constant. The deck's fixture (ideal elements in the
bench only) therefore adds a 10 Ω path from the source to VIN that is on
only inside the precharge, from 5 ns after the falling edge to 1.5 ns before
the rising one. At a parked tap the source is not the ideal tap: the taps
still carry part of the last falling edge's kick at the next rising edge
(16.6 mV at tap 8 at tt, tap_shift_mv_8 below), because all fifteen taps are
kicked together and the ladder's slowest mode settles in tens of
nanoseconds. The source there is a hold of the tap-side gates, tracked until
1 ns before the edge, plus 0.5 mV. The run fails where VIN is not within
2 mV of the tap just before the edge.

The bench prints, for each parked tap K, vin_change_mv_K (the change of
comparator K's gate-to-gate difference, VIN-side gates less tap-side gates,
from 1 ns before its slice clock rises to the moment its S or R crosses
VDD/2), drop_mv_K (the same change up to the moment of the largest current
into the reservoir's bottom plates), peak_ma_K (that current, the sum of the
kit's cap_cmim series resistors' currents), gap_mv_K, tap_shift_mv_K and
decide_ns_K; vin_error_lsb, the worst |vin_change_mv_K| in LSB, for the own
row vin_error (at most 0.25 LSB); and code_errors, the conversions 25 mV
from a transition whose code differs from the ideal code of VIN at the 50 %
point of the rising CLK, for the own row code_errors (at most 0). The parked
conversions' codes are printed but not judged, because VIN is within 2 mV of
the tap there. tests/test_decision.py checks the figures on waveforms built
by hand.

| Run | Corner | vin_change_mv 1 / 8 / 15 | drop_mv 1 / 8 / 15 | peak_ma 1 / 8 / 15 | vin_error_lsb | code_errors |
|---|---|---|---|---|---|---|
| first drawing | tt | -0.66 / -0.59 / -12.46 | -2.02 / -7.63 / -20.49 | 0.172 / 0.801 / 1.741 | 0.100 | 0 |
| first drawing | ff_hot | -3.28 / -1.58 / -18.58 | -2.01 / -8.20 / -22.44 | 0.189 / 0.830 / 1.860 | 0.149 | 0 |
| first drawing | ss_cold | +0.67 / +1.81 / -7.89 | +0.87 / -6.97 / -17.38 | 0.175 / 0.717 / 1.495 | 0.063 | 0 |
| with the straps | tt | -0.98 / +2.80 / -10.18 | -0.18 / +1.51 / -0.19 | 0.222 / 0.829 / 1.806 | 0.081 | 0 |
| with the straps | ff_hot | -3.65 / +0.42 / -16.72 | -0.06 / +1.27 / -0.37 | 0.214 / 0.866 / 1.860 | 0.134 | 0 |
| with the straps | ss_cold | +0.55 / +5.40 / -6.36 | -0.26 / +1.72 / -0.29 | 0.204 / 0.766 / 1.546 | 0.051 | 0 |
| long-channel tap capacitors | tt | -1.24 / +1.95 / -11.11 | -0.17 / +1.69 / +0.06 | 0.220 / 0.828 / 1.806 | 0.089 | 0 |
| long-channel tap capacitors | ff_hot | -3.98 / -0.65 / -17.66 | -0.08 / +1.44 / -0.11 | 0.220 / 0.865 / 1.861 | 0.141 | 0 |
| long-channel tap capacitors | ss_cold | +0.30 / +4.61 / -9.34 | -0.25 / +1.84 / -0.11 | 0.202 / 0.764 / 1.546 | 0.075 | 0 |

The first drawing's rows are from `signoff sim signoff/flash_adc.toml
decision -j 3` on a copy of the tree with the layout of commit 80725a1 and
the bench as committed in 052fea2, which integrated with gear (2026-12-24,
three runs in parallel on the 8-core machine, 10.7 minutes wall and 26.2
CPU-minutes with the extraction). The rows with the straps are from the
clean-clone `bash .ci/run` of commit 6950f4f, whose bench integrates with
the trapezoidal rule, gmin = 1e-13 and a 0.5 ns step limit (section Stops;
at the time). With the straps every row is met at every corner, and the
worst vin_error is 0.134 LSB at ff_hot, at tap 15, against 0.25. The rows
with the long-channel tap capacitors are from the clean-clone CI run of
3510a70. Every row is still met. vin_error rose by 0.007 to 0.024 LSB, most
at ss_cold, where tap 15 moved from -6.36 mV to -9.34 mV. The tap capacitors
hold the same capacitance at their taps as before, within 0.5 %, so the
change comes from the wiring of the new cells, which was not traced further.
return_ohm is 0.154 Ω against 0.135 Ω, because the narrower cells' VSSA
rails carry shorter rows of cuts.

The code check has less room than its 25 mV suggest at transition 8: tap 8
still sits about 16 mV above its ideal level at the edge, so the level 25 mV
above transition 8 is only about 9 mV above the tap there (9.4 mV at tt in
the waveforms of the first trapezoidal run with the straps). It read right
at every corner, before and after the mend.

The other figures of the runs with the straps: gap_mv 0.56 to 0.59 mV at
tap 1, 1.17 to 1.28 mV at tap 8 and 0.69 to 0.70 mV at tap 15; tap_shift_mv
3.76 to 4.49, 16.11 to 17.36 and 1.82 to 1.96 mV; decide_ns 6.7 to 15.0 ns
at tap 1 and 1.5 to 2.1 ns at taps 8 and 15. The operating point puts tap 1
1.8 mV above and tap 15 1.8 mV below its ideal level before any kick, which
is part of tap_shift there.

### Stops

With the step limited to 2 ns, five runs of the bench stopped with
"timestep too small", all at ss_cold, 13 ns to 15 ns after the rising edge of
conversion 1 or 2, where comparator 1 decides, and each named a gate piece of
tap 1 as the node in trouble.

| Run | Integration | Stop |
|---|---|---|
| `signoff sim` of the first drawing | trapezoidal | 219.5 ns |
| `signoff run` of the mended layout | trapezoidal | 120.0 ns |
| clean-clone CI of 052fea2 | gear | 218.0 ns |
| clean-clone CI of 9174dc9 | trapezoidal, gmin = 1e-13 | 218.8 ns |
| `signoff sim signoff/flash_adc.toml decision --corner ss_cold` of 9174dc9, second of three runs | trapezoidal, gmin = 1e-13 | 120.04 ns |

Comparator 1 works at the lowest common mode, 0.78 V, where the input pair
at ss_cold is barely on, so S or R takes 13 ns to 15 ns to rise, with VIN
parked at the tap (decide_ns_1, 15.0 ns) and 25 mV below it (about 14 ns in
the waveforms of the abstol probe below). In the saved waveforms
of the last stop the solver climbed that slow rise in steps of about 1 ns
and took S from 0.07 V to 0.50 V in one step of 1.1 ns, and no step from
there converged. Each extraction holds the same circuit, but Magic ties
devices to other pieces of a net and numbers the pieces differently from run
to run, so whether a run stops changes from one extraction to the next. Of
the three runs of that `signoff sim`, the first and third ran through.

The first probes were made on copies of the first three failing run folders,
options changed one set at a time and ngspice run directly:

| Options | Mended, trapezoidal stop at 120.0 ns | First drawing, stop at 219.5 ns | Mended, gear stop at 218.0 ns | CPU time against the trapezoidal run |
|---|---|---|---|---|
| xmu = 0.2 | stopped at 119.9 ns | not run | not run | |
| reltol = 1e-4 | ran through | not run | stopped by hand after 8 minutes | about 2.4 times |
| maxord = 1 | stopped by hand after 8 minutes | ran through | stopped by hand after 8 minutes | about 5 times (31 CPU-minutes) |
| method = gear | ran through | ran through | the failing run | about 1.3 to 1.5 times |
| gmin = 1e-13 | ran through | ran through | ran through | about the same |
| method = gear and gmin = 1e-13 | not run | not run | ran through | about 1.3 times |

The bench took gear after the first two stops and gmin = 1e-13 after the
third, and each stopped again on a later extraction. The probes of the last
stop, on a copy of its run folder, changed one thing each:

| Change | Outcome | CPU-seconds |
|---|---|---|
| none | stopped at 120.04 ns | 112 |
| abstol = 1e-11 | stopped at 218.8 ns | 151 |
| ngspice's sparse solver in place of KLU | stopped at 120.04 ns | 903 |
| vntol = 1e-5 | ran through | 363 |
| step limit 1 ns | ran through | 400 |
| step limit 0.5 ns | ran through | 446 |

The bench therefore limits the step to 0.5 ns, which stops the solver from
crossing the latch's rise in one long step, and keeps trtol = 1 and
gmin = 1e-13. The bench's step limit was set at 2 ns at most, and 0.5 ns
is within it. Because stopping extractions come only by chance,
lyncor/studies/stop_shuffle.py reruns the deck of one run folder on copies
of its netlist whose subcircuit lines are shuffled by fixed seeds (seed 0
keeps Magic's order), which changes the order in which ngspice numbers the
nodes. On the folder of the last stop:

| Seeds | Step limit 2 ns | Step limit 0.5 ns |
|---|---|---|
| 1 to 4 | stopped at 120.04 ns, 116 to 123 CPU-s | ran through, 466 to 489 CPU-s |
| 5 | stopped at 219.51 ns, 143 CPU-s | ran through, 472 CPU-s |
| 6 | ran through, 385 CPU-s | ran through, 481 CPU-s |

The table was made by `python3 -m lyncor.studies.stop_shuffle RUN_FOLDER --spiceinit
build/sim_ss2/spice --seeds 1 2 3 4 5 6 --tran "tran 0.5n 1.005e-06 0 2n"
--tran "tran 0.5n 1.005e-06 0 0.5n" --jobs 7`. Four of the six seeds
stopped exactly where Magic's order did, so a shuffle moves the solver's
path less than a new extraction does. Five new extractions, each
from `signoff sim signoff/flash_adc.toml decision --corner ss_cold` with the
0.5 ns bench, all ran through, in 7.5 to 9.9 minutes wall with the
extraction, with vin_error 0.048 to 0.050 LSB and code_errors 0. The same
five folders rerun with the 2 ns step (stop_shuffle, seed 0) stopped in
four, at 218.78 ns or 218.79 ns, and ran through in the fifth in 320
CPU-seconds.

The shorter step costs about a quarter more CPU time at ss_cold (481
against 385 CPU-seconds on seed 6), and the three corners of the bench took
22.4 CPU-minutes in the CI run of 6950f4f against 19.2 in that of 58871ff.
It moves vin_change by under 0.3 mV
and vin_error by under 0.002 LSB against the 2 ns runs that ran through,
but drop_mv_1 from +2.8 mV to -0.3 mV, because drop_mv is read at one
instant of a pulse half a nanosecond long. None of this proves that a
later extraction cannot stop. A later stop is to be cured in the bench and
recorded here.

### Second calculation at tap 8

The return drop should be the plates' current times the return resistance of
the return_path bench. At tap 8 in the first drawing at tt, the plates' peak
current was 0.801 mA, and 0.801 mA × 12.35 Ω = 9.89 mV. drop_mv_8 read
-7.63 mV, which is 0.77 of it with the right sign. The part of the drop that
does not come from the return is the run with the straps (+1.29 mV there),
and the difference of the two runs, -8.92 mV, is 0.91 of 0.801 mA × (12.35 Ω
- 0.135 Ω) = 9.78 mV. At ff_hot the same difference is -9.35 mV against
10.13 mV (0.92), and at tap 15 at tt -20.22 mV against 21.27 mV (0.95).
These four runs all integrate with gear, the bench of commit 052fea2: the
first drawing's from the table above, and the mended layout's from the
probes of section Stops at tt and ff_hot. drop_mv moves with the integration
method by up to 3 mV at tap 1 (+2.79 mV with gear against -0.17 mV with the
trapezoidal rule at tt), because it is read at one instant of a pulse half a
nanosecond long; at tap 8 the two methods gave +1.29 and +1.53 mV.

vin_error, taken at the moment S or R crosses VDD/2, did not carry the drop:
vin_change_mv_8 read -0.59 mV in the first drawing at tt against the 9.89 mV
above, a factor of about 17. The plates' current flows for about half a
nanosecond from 0.4 ns after the slice clock rises, and the outputs cross
VDD/2 1.5 ns to 2.1 ns after the edge at taps 8 and 15, by which time VIN has
come back. The first drawing's 12 Ω therefore gave vin_error 0.100, 0.149
and 0.063 LSB, all within the row. The return is held by the row return_ohm,
and drop_mv is printed so that the drop during the comparators' first phase
stays in view.

## Slice bench against the top

The slice offset bench (benches/offset.sp) drives each input through a
network meant to stand for the ADC: VIN through 15 kΩ with 2 pF (one
fifteenth of the reservoir behind fifteen times the source) and the tap
through the ladder's Thevenin resistance at that tap with 1.5 pF.
lyncor/studies/slice_kick.py runs the extracted slice through those networks
with VIN 0.5 mV above VREF, two evaluations as in the offset bench, and
prints for the second the same quantities as the decision bench:

    signoff sim lyncor/studies/slice_kick.toml slice_kick --at vcm=0.775,1.65,2.525 -j 2

| Corner | Tap | Tap residue before the edge, top / slice bench (mV) | vin_change at the decision, top / slice bench (mV) | VIN residue before the edge, slice bench (mV) |
|---|---|---|---|---|
| tt | 1 | +2.3 / 0.0 | -0.96 / -4.17 | +1.62 |
| tt | 8 | +16.6 / +0.1 | +2.84 / +4.28 | +5.37 |
| tt | 15 | +3.7 / 0.0 | -10.27 / -3.79 | +9.54 |
| ff_hot | 1 | +2.7 / 0.0 | -3.65 / -4.50 | +2.15 |
| ff_hot | 8 | +17.4 / +0.1 | +0.42 / +4.29 | +6.07 |
| ff_hot | 15 | +3.6 / 0.0 | -16.72 / -6.27 | +10.37 |
| ss_cold | 1 | +2.0 / 0.0 | +0.54 / -3.64 | +1.23 |
| ss_cold | 8 | +16.1 / +0.1 | +5.39 / +4.02 | +4.83 |
| ss_cold | 15 | +3.8 / 0.0 | -6.21 / -3.63 | +8.87 |

The top's figures are from the clean-clone CI run of commit 58871ff, the
slice bench's from the command above (2026-12-24), on the same slice layout.
The top's tap residue is tap_shift_mv of the decision bench less the
operating point's own error of the ladder (+1.8 mV at tap 1, 0 at tap 8,
-1.8 mV at tap 15 at tt, taken as the same at the other corners). The top's
VIN residue cannot be read from the decision bench, whose fixture sets VIN.

Two differences stand out:

- **The tap side at tap 8.** In the top all fifteen taps are kicked up at
  the falling edge at once, and that pattern decays through the ladder's
  slowest modes, so 16 mV to 17 mV are left at tap 8 at the next rising edge.
  The slice bench's Thevenin network (5 kΩ with 1.5 pF at tap 8, 7.5 ns)
  leaves 0.1 mV. Transition 8 of the top therefore sits about 16 mV higher
  than the slice bench's offset says.
- **The VIN side at tap 15.** With VIN at tap 15 the other fourteen
  comparators have their VIN-side device on and their tap-side device off,
  so they draw more from VIN than the slice bench's fifteen equal slices: the
  top's vin_change there is 2.6 mV to 10.5 mV more negative. That moves
  transition 15 up by about as much.

Both move the top's transitions 8 and 15 up. A transition moves by the tap
residue's difference less the vin_change difference (top less slice bench):
+18.0 mV at transition 8 and +10.1 mV at transition 15 at tt, +21.1 mV and
+14.1 mV at ff_hot. Added to the slice bench's mean ± 3 sigma (-13.8 to
0.9 mV at 1.65 V and -19.5 to -1.6 mV at 2.525 V at tt, -15.2 to 0.5 mV and
-21.4 to -1.9 mV at ff_hot, doc/comparator.md), that gives about +4.2 to
+18.9 mV and -9.4 to +8.5 mV at tt, and +5.9 to +21.6 mV and -7.3 to
+12.2 mV at ff_hot, which leaves at least 14 mV of the ±36 mV limit. The
estimate leaves out the VIN residue of the top, which nothing here
measures, and it is no offset row: the rows stay on the slice bench.

The slice bench was not changed. One attempt at a correction, the tap
resistance times eight (the resistance that a kick shared by all fifteen taps
sees at tap 8, R_seg × 8 × 8 / 2 = 40 kΩ), gave a tap residue of 10.8 mV at
tap 8 at tt, but moved vin_change at tap 15 from -3.79 mV to +10.13 mV,
away from the top's -10.18 mV (`signoff sim lyncor/studies/slice_kick.toml
slice_kick --at vcm=0.775,1.65,2.525 --at rtap_scale=8`). A network of one
slice cannot carry the kicks of the other fourteen, and the ramp bench on
the top, which converts every transition, is the measurement of the
transitions. The offset rows were therefore not run again.

## First timing

The first timing came from tests/cases/ramp_short.sp, a first form of the
ramp bench that the decision bench has since replaced (both files are in
commit 80725a1 and were then removed). It ran one
conversion that only sets the latches and then eight counted ones at
10 MS/s, with VIN ramping through 1 kΩ so that it is sampled twice in each
of the codes 6 to 9, 26 mV or more from a transition. It prints each code and
sampled VIN, the count of codes that differ from the ideal code of that VIN,
and ngspice's statistics (`rusage all`). tests/cases/ramp_short.toml was the
flash_adc configuration's library, cells and [spice] table with this one
bench, so that it ran on the extracted top with `options = "klu rshunt=1e12"`:

    signoff sim tests/cases/ramp_short.toml ramp_short -j 3

Each corner is one ngspice run of one thread, 905 ns of transient.

| Corner | Converged | Codes (ideal 6 6 7 7 8 8 9 9) | Errors | Operating point | Transient | CPU s per conversion | Time points |
|---|---|---|---|---|---|---|---|
| tt | yes | 6 6 7 7 7 8 8 9 | 2 | 16.0 s | 293.5 s | 32.6 | 3212 |
| ff_hot | yes | 6 6 7 7 7 8 8 9 | 2 | 95.7 s | 286.4 s | 31.8 | 3179 |
| ss_cold | yes | 6 6 7 7 7 8 8 9 | 2 | 13.1 s | 279.6 s | 31.1 | 3230 |

The figures are from that command on commit 564a6ec's layout with the deck's
`.options trtol=1` (2026-12-23, three runs in parallel on the 8-core
machine, 456 s wall and 1070 CPU-seconds with the extractions). Every corner
converged at ngspice's default reltol. The operating point at ff_hot needed
source stepping after gmin stepping had failed, which is most of its 96 s.

The operating point is the total analysis time less the transient analysis
time. CPU seconds per conversion are the transient time over the nine
simulated conversions.

### Convergence

The deck first ran at ngspice's defaults, and not every corner finished:

| Run | tt | ff_hot | ss_cold |
|---|---|---|---|
| first drawing (VIN bus on Metal2), default trtol | stopped at 405.6 ns | converged, 4 errors | converged, 4 errors |
| VIN bus on TopMetal1, default trtol | converged, 1 error, 196.6 s of transient, 10.1 s operating point | stopped at 205.6 ns | converged, 1 error |
| the same with `.options trtol=1` | converged, 2 errors | converged, 2 errors | converged, 2 errors |

Each stop was "timestep too small" within a nanosecond after a clock edge
(5 ns + k·50 ns), with the last time point taking 1313 Newton iterations.
On the schematic top the deck stopped at ss_cold at 55.6 ns, the falling
edge that ends the first cycle. A floating-point trap in that run stopped
inside the PSP model's evaluation, on a comparator's precharge PMOS, while
the slice clock stood 24 mV above VDD. The kit's psp103.va has no voltage
limiting ($limit), so nothing keeps a Newton iterate inside the model's
range, and once the evaluation had returned NaN every shorter step failed
too. The failure followed the step history rather than the corner: on the
schematic at ss_cold, gmin = 1e-9, rshunt = 1e9, a 2 ns clock edge and gear
integration each moved the stop to another edge, and Sparse in place of KLU
stopped at the same one. Two settings took the schematic past every edge of
the window tried: `maxord=1` (backward Euler, twice the time) and
`trtol=1`. With trtol = 1 the schematic deck converged at tt and ss_cold
with every code right, and the extracted deck converged at all three
corners. The deck therefore sets `.options trtol=1`, which keeps the time
steps short at the clock edges. reltol keeps its default. These probes ran
ngspice directly on copies of the run folders of `signoff sim`, with one
option changed at a time.

### What the eight codes show

With trtol = 1 the extracted top read code 4's second sample as 7 instead of
8 (VIN 25.9 mV above the 1.65 V transition) and code 6's first sample as 8
instead of 9 (26.5 mV above 1.775 V), at all three corners. With the default
trtol, code 4's sample read right at tt and ss_cold. Samples that lie 26 mV
above a transition are therefore read low by some comparators, and how low
depends on the integration's accuracy at the edge. The slice offset bench
gives a mean offset of a few mV at these common modes, so the kick that the
ADC's wiring adds is the likely cause: VIN is kicked by fifteen slices
through the shared bus, each tap by one slice through its own line. It is
not resolved here. The ramp bench's DNL and INL rows will measure it, and
the kickback bench's vin_error row measures the kick itself.

The CPU time is far above the architecture's estimate. The schematic top
took 8 s a conversion in this deck at tt (72 CPU-seconds at the default
trtol), against 3.3 s in the architecture's probe, and the extracted top
22 s at the default trtol and 33 s with trtol = 1. The extracted netlist
holds about 10,000 resistors of Magic's "rc" extraction, and the matrix
factor took 124 of the 207 s of analysis at tt at the default trtol. At
33 s a conversion the CI ramp of 122 conversions would take about 65
CPU-minutes a run, and its five runs about 330, against the 40 CPU-minutes
that the architecture's budget gives them and the 150 of the whole CI. The
ramp bench's issue must cut that cost (for example fewer conversions in CI,
or the top extracted with "c") before the ramp rows can run in CI.
