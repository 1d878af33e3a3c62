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
Metal1. The reservoir's top plate feeds the VIN bus (Metal2, 1 µm wide)
through a TopMetal1 strap and one via stack from TopMetal1 down to Metal2.
Its bottom plate, the ladder's substrate strip and every capacitor's VSSA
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
same height, so both cross the rings on metal above Metal1. The slices' clock
comes from the clock buffer on a 1 µm Metal5 spine over the slices' centres.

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

The router's test cells router_4, router_16 and router_64 are signed off in
signoff/primitives.toml.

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
