# ADC top and router

flash_adc is the whole converter, drawn from the cells that are signed off on
their own and wired by the project's router. lyncor/layout/flash_adc.py
places the cells, draws the rings, supplies and pins, and writes a flat GDS.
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
wide beside the capacitors. Its bottom plate, the ladder's substrate strip and every capacitor's VSSA
strip are tied to the p+ ring. The half is enclosed by the double ring, a p+
ring on VSSA inside an n-well ring on VDDA.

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

flash_adc passes drc (the kit's deck, DigiBnd rules included), lvs with
pins and device sizes, and pex with parasitics = "rc" in the flash_adc
configuration. Magic's resistance extraction keeps VSSA and VSSD apart here,
unlike in substrate_test.

The rings bench runs the guard-ring check on the top's GDS, with the ports of
the extracted netlist:

    python3 -m lyncor.checks.rings build/gds/flash_adc.gds --cell flash_adc --netlist NETLIST --expect pplus=2 --expect nwell=1

It finds the analog p+ ring, the n-well ring and the digital p+ ring closed
and contacted on all four sides, each labelled with a port, and prints
`faults = 0`, which the locked row guard_ring holds at zero. The fault
ring_gap (tests/faults/ring_gap.patch) cuts a slot one grid step high across
the VSSA ring's Activ on the side that faces the digital half. The check
then finds one p+ ring fewer than expected and prints `faults = 1`.

## First timing

tests/cases/ramp_short.sp is a first form of the ramp bench. It runs one
conversion that only sets the latches and then eight counted ones at
10 MS/s, with VIN ramping through 1 kΩ so that it is sampled twice in each
of the codes 6 to 9, 26 mV or more from a transition. It prints each code and
sampled VIN, the count of codes that differ from the ideal code of that VIN,
and ngspice's statistics (`rusage all`). tests/cases/ramp_short.toml is the
flash_adc configuration's library, cells and [spice] table with this one
bench, so that it runs on the extracted top with `options = "klu rshunt=1e12"`:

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
