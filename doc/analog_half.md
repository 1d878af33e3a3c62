# Reference ladder, capacitors and guard rings

The analog half of the ADC holds the reference ladder, a MOS capacitor on each
tap, the cap_cmim reservoir on VIN, and the guard rings around them. Each part
is drawn by its own generator and signed off on its own in the flash_adc
configuration, before the ADC top places them. substrate_test shows how the
top keeps two grounds (VSSA and VSSD) on one substrate.

| Cell | Ports | Contents | Size (µm) | Extraction |
|---|---|---|---|---|
| ladder | VREFN TAP1 … TAP15 VREFP VSSA | 16 rppd segments and 2 dummies, ptap rail | 6.63 × 316.68 | "c" |
| tap_cap | TAP VSSA | 6 sg13_hv_nmos gate fingers of 4.2 µm, taps 3 to 15 | 29.02 × 16.76 | "rc" |
| tap_cap_1 | TAP VSSA | 13 fingers of 2.1 µm, tap 1 | 33.78 × 16.86 | "rc" |
| tap_cap_2 | TAP VSSA | 12 fingers of 2.1 µm, tap 2 | 31.30 × 16.76 | "rc" |
| vin_reservoir | VIN VSSA | 4 cap_cmim of 70.7 × 70.7 µm | 143.80 × 143.80 | "c" |
| ring_pplus | VSSA RES | p+ ring around one rppd | 21.06 × 21.06 | "c" |
| ring_nwell | VDDA PLUS MINUS | n-well ring around one cap_cmim | 23.24 × 23.24 | "c" |
| ring_double | VSSA VDDA RES | p+ ring inside an n-well ring, around one rppd | 27.48 × 27.48 | "c" |
| substrate_test | VSSA VSSD GATE_A DRAIN_A RES_A GATE_D DRAIN_D RES_D | an NMOS and an rppd in each of two p+ rings | 19.34 × 9.52 | "rc" (open, see below) |
| substrate_test_c | as substrate_test | the same layout | 19.34 × 9.52 | "c" |

The sizes are kept in lyncor/design/ladder.toml, tap_cap.toml,
vin_reservoir.toml, rings.toml and substrate_test.toml, which the layout
generators and the netlist templates both read.

## Ladder

The ladder is a column of 16 equal rppd segments (w = 2 µm, l = 9.4 µm, b = 0)
from VREFN to VREFP, with one more segment below VREFN and one above VREFP as
dummies. Both ends of a dummy are tied to its end tap, so it carries no
current. Each segment gets the PCell's own l, so LVS and simulation see the
same resistor. The kit's model adds 17.5 Ω of head resistance at each end and
widens the body by 12 nm, which gives 1249.7 Ω a segment at tt, where
260 Ω/sq alone would have asked for l = 9.6 µm.

The taps leave the column on Metal1 at a pitch of 18 µm, because the
comparator slices (17.18 µm tall) stack at the same pitch beside them. TAPk
sits k × 18 µm above VREFN. A ptap rail on VSSA runs the full height on the
left and ties the resistors' substrate.

The ladder bench (benches/ladder.sp) drives 2.65 V and 0.65 V from ideal
sources and prints the current from VREFP and the worst tap error against
VREFN + k × 125 mV. On the extracted ladder (`signoff sim signoff/flash_adc.toml
ladder --corner NAME`) it gave:

| Corner | Current (µA) | Worst tap error (LSB) |
|---|---|---|
| tt | 100.02 | 1.2e-5 |
| ff_hot | 108.94 | 1.4e-5 |
| ss_cold | 91.87 | 1.2e-5 |

The ff_hot figure is 2.9 µA above the 106 µA that the IDD budget assumes. The
kit gives 234 Ω/sq (bcs) and 286 Ω/sq (wcs) against 260 Ω/sq, plus a
temperature coefficient of 170 ppm/K. Under rppd mismatch, 40 samples at tt
gave a worst tap error of 0.0056 LSB to 0.0178 LSB (sigma 0.0027 LSB), so the
ladder's share of INL is up to about 0.02 LSB, not the 0.01 LSB of the plan.
The stretch rows ladder_current and ladder_tap_error_mc print both figures in
every sign-off run.

tests/test_ladder.py compares the simulated current with the hand calculation
from rsh, w, l and the head resistance (within 2 %), and the tap error of a
ladder with one segment 20 % longer or shorter with its hand calculation.

## Tap capacitors

Each tap has an sg13_hv_nmos gate capacitor to VSSA, drawn by the MOS-cap
filler (lyncor/layout/moscap.py). The gates are joined by a poly bar and a
Metal1 strap (TAP) along the top, and every source and drain strip runs down
to a ptap rail (VSSA) along the bottom. Fingers are up to 14.8 µm wide, the
widest that keeps the cell within 17 µm of height. Taps 3 to 15 (tap_cap)
use 6 fingers of 14.57 µm by 4.2 µm. Taps 1 and 2 (tap_cap_1 and tap_cap_2),
which sit near threshold at ss_cold, use 13 and 12 fingers of about 14.6 µm
by 2.1 µm.

Every finger is one device of the extracted top, and each device costs a
model evaluation at every time step of the ADC benches. The first drawing
used 1 µm channels, 349 fingers in all (23 to 26 a tap), a quarter of the
top's 1,348 MOS. The long channels bring that to 103 fingers and the top to
1,102 MOS. The power bench at tt with trtol = 1 took 130.4 CPU-s on the
top of 98277d9 and 109.1 CPU-s on the new one, 7.7 and 6.4 CPU-s for each of
its 17 conversions, 16 % less. Both ran the same deck with ngspice on one
core, side by side while other simulations loaded the machine, and both read
idd_ua = 177.94 µA.

### Sizing

The lowest taps sit near threshold at ss_cold, so each cell is sized from the
least capacitance that the C-V curve gives at its own tap over the three
corners. `python3 -m lyncor.studies.moscap_cv --w 14.8 --l 4.2 --target
1.5e-12` (and `--l 2.1`) sweeps one finger at 1 MHz and gave, in fF/µm² of
gate area:

| Gate (V) | 2.1 µm tt | ff_hot | ss_cold | 4.2 µm tt | ff_hot | ss_cold |
|---|---|---|---|---|---|---|
| 0.65 | 3.504 | 4.007 | 2.451 | 3.469 | 3.911 | 2.559 |
| 0.775 (tap 1) | 4.030 | 4.253 | 3.747 | 3.921 | 4.131 | 3.664 |
| 0.9 (tap 2) | 4.241 | 4.394 | 4.086 | 4.111 | 4.260 | 3.961 |
| 1.025 (tap 3) | 4.353 | 4.485 | 4.223 | 4.214 | 4.345 | 4.086 |
| 1.65 (tap 8) | 4.557 | 4.692 | 4.423 | 4.409 | 4.541 | 4.277 |
| 2.525 (tap 15) | 4.642 | 4.792 | 4.495 | 4.491 | 4.638 | 4.347 |

The longer channel reads about 6 % less per µm² than the 1 µm finger of the
first drawing (4.517 fF/µm² at tap 3 and ss_cold), because the overlap and
fringe capacitance of the gate edges is a smaller share of a long gate. For
1.5 pF at every corner this gives 400.4 µm² for tap 1, 367.1 µm² for tap 2
and 367.1 µm² for taps 3 to 15 (sized at tap 3, the lowest of them), against
384.6, 344.5 and 332.1 µm² before. At tt and ff_hot every tap holds more than
1.5 pF, up to 1.70 pF at tap 15 at ff_hot. The cells are narrower than before
(29.02, 33.78 and 31.30 µm), because fewer fingers need fewer source and
drain strips. The top reads each cell's strap height and rail length from
the same sizes file, through moscap.tap_cap_pins.

### Charging of the channel

A long channel charges more slowly, and the kit's quasi-static PSP model,
used by every bench, does not show it. `python3 -m lyncor.studies.moscap_nqs`
sweeps one finger of each cell at its lowest tap with the kit's
non-quasi-static model (rfmode = 1) and converts the frequency at which the
capacitance falls to 90 % of its 1 MHz value into the time constant of a
single RC. tests/test_moscap_nqs.py checks that conversion against a series
RC of 0.2 ns.

| Cell | Finger (µm) | Gate (V) | tt (ns) | ff_hot (ns) | ss_cold (ns) | 1 µm finger, ss_cold (ns) |
|---|---|---|---|---|---|---|
| tap_cap | 14.57 / 4.2 | 1.025 | 0.114 | 0.120 | 0.123 | 0.009 |
| tap_cap_1 | 14.67 / 2.1 | 0.775 | 0.064 | 0.051 | 0.101 | 0.024 |
| tap_cap_2 | 14.57 / 2.1 | 0.9 | 0.041 | 0.039 | 0.050 | 0.013 |

The hand estimate L² / (12 µ Vov) with µ = 300 cm²/Vs gives 0.16 ns for
4.2 µm at 0.3 V above threshold (tap 3, ss_cold) and 0.15 ns for 2.1 µm at
80 mV (tap 1, ss_cold), against 0.123 and 0.101 ns simulated. The slowest
channel charges within about 0.12 ns, so about three time constants pass
within the 0.5 ns kick itself and the channel has settled long before the
comparator decides, several nanoseconds after the edge (doc/adc_top.md). The
gate poly of a long finger is also wide, so the six 4.2 µm fingers of tap_cap
hold about the same poly squares (W / 3L over six fingers, 0.19) as the 23
fingers of 1 µm did (0.21).

## VIN reservoir

vin_reservoir is four cap_cmim units of 70.7 × 70.7 µm in a 2 × 2 grid, 30 pF
between VIN and VSSA. The top plates (PLUS, TopMetal1) are joined in
TopMetal1 and the bottom plates (MINUS) in one Metal5 plane. The cell has no
substrate tie, so Magic puts the plates' substrate capacitance on an untied
node, which signoff ties to ground. In the ADC the reservoir can sit over the
tap capacitors, because it uses only Metal5 and above.

## Sizing from kickback

At each rising edge every comparator's tail node falls by about 1 V, and the
input gates couple that step onto VIN and the taps. VIN feeds fifteen gates
and a tap feeds one, so VIN gets a reservoir many times a tap's capacitance,
and the kick is then nearly common mode. The two were sized together with
`python3 -m lyncor.studies.kickback_study`, which builds fifteen schematic
adc_slice instances on the ladder, the tap capacitors and the reservoir from
the cells' own templates, scales the capacitors, and runs one ngspice session
a case and corner:

- VIN toggles between 0.65 V and 2.65 V through 1 kΩ, 5 ns after each of six
  rising edges. settle_lsb is the worst tap error 1 ns before edges 2 to 6,
  against the tap's level before edge 1.
- VIN is then parked 1 mV above tap 1, 8 and 15 in turn for three edges.
  vin_error_lsb is the change of VIN - tap k from 1 ns before edges 2 and 3 to
  the moment comparator k decides (S or R crossing VDD/2). The input error is
  the distance of VIN - tap k at that moment from its undisturbed 1 mV, so it
  also holds what earlier kicks left on VIN and on the tap.

lyncor/analysis/kickback.py derives the figures. tests/test_kickback.py checks
them on hand-made waveforms (the edge before or after, the worst tap and edge
in both orders, a residue before the edge, an undecided comparator, a missing
node) and against an ngspice run in which known charges land on 15 pF and
1 pF, where the hand calculation gives 0.032 LSB.

The table was made with `python3 -m lyncor.studies.kickback_study --tap 1,1.5
--ratio 15,18,20 --jobs 8`. All figures are in LSB.

| Tap (pF) | Reservoir (pF) | Corner | settle | vin_error tap 1 | tap 8 | tap 15 | input error tap 1 | tap 8 | tap 15 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 15 | tt | 0.157 | 0.085 | 0.044 | 0.290 | 0.102 | 0.162 | 0.278 |
| 1 | 15 | ff_hot | 0.160 | 0.145 | 0.113 | 0.446 | 0.162 | 0.239 | 0.440 |
| 1 | 15 | ss_cold | 0.155 | 0.041 | 0.014 | 0.185 | 0.057 | 0.101 | 0.168 |
| 1 | 18 | tt | 0.157 | 0.060 | 0.035 | 0.181 | 0.073 | 0.076 | 0.154 |
| 1 | 18 | ff_hot | 0.160 | 0.104 | 0.025 | 0.311 | 0.117 | 0.138 | 0.289 |
| 1 | 18 | ss_cold | 0.156 | 0.027 | 0.080 | 0.146 | 0.041 | 0.028 | 0.117 |
| 1 | 20 | tt | 0.157 | 0.046 | 0.074 | 0.139 | 0.057 | 0.032 | 0.104 |
| 1 | 20 | ff_hot | 0.160 | 0.071 | 0.027 | 0.251 | 0.081 | 0.084 | 0.219 |
| 1 | 20 | ss_cold | 0.156 | 0.016 | 0.116 | 0.017 | 0.028 | 0.019 | 0.023 |
| 1.5 | 22.5 | tt | 0.149 | 0.064 | 0.039 | 0.197 | 0.069 | 0.126 | 0.150 |
| 1.5 | 22.5 | ff_hot | 0.155 | 0.105 | 0.091 | 0.301 | 0.110 | 0.187 | 0.258 |
| 1.5 | 22.5 | ss_cold | 0.144 | 0.037 | 0.005 | 0.117 | 0.043 | 0.081 | 0.073 |
| 1.5 | 27 | tt | 0.149 | 0.034 | 0.018 | 0.089 | 0.037 | 0.066 | 0.036 |
| 1.5 | 27 | ff_hot | 0.155 | 0.063 | 0.027 | 0.210 | 0.064 | 0.113 | 0.156 |
| 1.5 | 27 | ss_cold | 0.144 | 0.021 | 0.052 | 0.016 | 0.025 | 0.029 | 0.038 |
| 1.5 | 30 | tt | 0.149 | 0.024 | 0.046 | 0.034 | 0.026 | 0.036 | 0.025 |
| 1.5 | 30 | ff_hot | 0.155 | 0.048 | 0.011 | 0.132 | 0.048 | 0.075 | 0.072 |
| 1.5 | 30 | ss_cold | 0.143 | 0.014 | 0.076 | 0.030 | 0.018 | 0.010 | 0.083 |

The plan's 15:1 ratio fails at the top tap. With VIN near 2.525 V the
VIN-side devices of the fourteen other comparators run in strong inversion
and take more charge from VIN than one balanced device takes from tap 15,
and tap 15 (1.17 kΩ to the ladder's end) recovers faster than VIN (1 kΩ
into the whole reservoir). A larger ratio helps the top tap, and ff_hot
(bcs capacitors) is the worst corner. At tap 8 the change up to the decision
grows with the ratio at ss_cold, while the input error falls. 1.5 pF a tap and
30 pF on VIN leave the worst case at 0.132 LSB (ff_hot, tap 15) against the
own row's 0.25 LSB, the settling at 0.155 LSB against the stretch row's
0.25 LSB, and the lowest input error of the cases tried, 0.083 LSB at worst.
The larger reservoir recovers more slowly through the 1 kΩ source (30 ns),
which shows in the offset rows of the slice (doc/comparator.md). The MOS
gate area is about 5,000 µm² in all, and the reservoir about 20,700 µm², over
the tap capacitors.

A first sweep modelled each tap capacitor as one wide finger (w up to 332 µm)
and read up to 0.29 LSB at tap 8, in a different order of cases. The kit's
model gives such a finger a gate resistance of 572 Ω, against 36 Ω for the
same width in 23 fingers (AC probe at 1.65 V), which slows the capacitor at
the nanosecond scale. Only the sweep above, with the cells' own fingers,
counts.

The sweep above was made with the earlier comparator tail of 2 µm by 0.45 µm.
The chosen case, 1.5 pF taps and 30 pF on VIN, was run again with the tail of
0.5 µm by 0.45 µm in lyncor/design/adc_slice.toml and the capacitors
unchanged, with `python3 -m lyncor.studies.kickback_study --tap 1.5 --ratio 20
--jobs 3`, which took about 8.3 CPU-minutes. All figures are in LSB.

| Corner | settle | vin_error tap 1 | tap 8 | tap 15 | input error tap 1 | tap 8 | tap 15 |
|---|---|---|---|---|---|---|---|
| tt | 0.147 | 0.030 | 0.019 | 0.090 | 0.032 | 0.062 | 0.033 |
| ff_hot | 0.153 | 0.057 | 0.005 | 0.158 | 0.057 | 0.086 | 0.098 |
| ss_cold | 0.142 | 0.015 | 0.041 | 0.046 | 0.019 | 0.038 | 0.008 |

Against the 1.5 / 30 lines of the table above, the settling is 0.001 to
0.002 LSB lower, while the worst vin_error rises from 0.132 to 0.158 LSB and
the worst input error from 0.083 to 0.098 LSB, both now at ff_hot and tap 15.
Every figure stays below the own row's and the stretch row's 0.25 LSB.

The offset bench (benches/offset.sp) models the two inputs of one slice after
these sizes: 1.5 pF on the tap, and one fifteenth of the reservoir (2 pF)
behind fifteen times the 1 kΩ source on VIN.

These figures are schematic, and they were made with the 1 µm tap
capacitor fingers of the first drawing. kickback_study now sizes the taps
with the 2.1 µm and 4.2 µm fingers and has not been rerun with them. On the
extracted top, the decision bench holds the row vin_error and the kickback
bench the stretch row kickback (doc/adc_top.md).

## Guard rings

The rings are drawn from plain boxes by lyncor/layout/rings.py, so that the
same code draws them in KLayout and in the tests. Each ring is an Activ frame
with Metal1 over it and rows of contacts along all four sides, at a pitch of
0.36 µm.

| Ring | Tie | Width (µm) | Notes |
|---|---|---|---|
| p+ | Activ under pSD, on VSSA | 0.5 | pSD 0.03 µm past the Activ |
| n-well | Activ in NWell, on VDDA | 1.0 | NWell 0.62 µm and nBuLay 0.24 µm past the Activ, as the kit's ntap1 draws it |
| double | p+ ring inside the n-well ring | | 1.0 µm from the p+ Activ to the NWell |

The three ring cells enclose a 20 × 20 µm area. signoff's LVS refuses a
schematic that holds no device, so each ring cell also encloses one device
for LVS to match: an rppd segment with one end on VSSA in ring_pplus and
ring_double, and a 10 × 10 µm cap_cmim in ring_nwell, whose inside has no
substrate tie.

## Guard-ring check

lyncor/checks/rings.py reads a GDS, flattens one cell, and counts faults in
its guard rings:

    python3 -m lyncor.checks.rings build/gds/ring_double.gds --cell ring_double --expect pplus=1 --expect nwell=1

Tie diffusion is Activ that no GatPoly touches. Each --expect names a kind
and how many closed rings of it the cell must hold. Only the kinds named are
judged.

| Kind | Tie diffusion | Closed when |
|---|---|---|
| pplus | under pSD and out of NWell | the diffusion encloses a hole |
| nwell | in NWell and out of pSD | the diffusion encloses a hole, and its NWell encloses a hole inside that one |
| ntap | in NWell and out of pSD | the diffusion encloses a hole that lies wholly in NWell |

| Rule | Fault |
|---|---|
| Shapes that touch only at a corner are not joined, on any layer. A ring whose arms meet at a single point is open. | |
| A closed ring's diffusion is nowhere narrower than 0.15 µm (Act.a), and an n-well ring's NWell nowhere narrower than 0.62 µm (NW.a). A narrower neck opens the ring. | each expected ring not found closed |
| Each edge of the hole is a side. The side's band is the ring swept outward from that edge, less the part that another side reaches first. The squares at the hole's corners belong to no side. An edge shorter than a contact (0.16 µm, Cnt.a), or shorter than the ring is deep in front of it, is a jog and no side. | each side with no contact that lies inside the diffusion and under the ring's Metal1 |
| The ring's Metal1 is the Metal1 that carries a label standing on its diffusion. | |

It prints a line for each ring and then `faults = N`, which a command bench
named rings turns into the figure rings.faults. It exits with 1 and prints no
count for a missing or unreadable GDS, a missing cell, or more closed rings of
a kind than expected, and with 2 for a missing or malformed --expect. A gap
one grid step (5 nm) wide in the Activ, the pSD or the NWell opens a ring,
and a neck one grid step under its minimum width does too. A single gap in
the Metal1 is not a fault, because the ring's Metal1 stays in one piece. When
two gaps cut a side's Metal1 off from the label, that side is a fault,
because its contacts then reach the net only through the diffusion.

A ring with no label on its diffusion is judged against the Metal1 piece
that covers most of its contacts, and the check prints a line saying so. The
missing label is not a fault of its own here, because the label matters to
the check only with --netlist, where a ring that carries no port's label is
counted already. Taking the piece with most contacts keeps an unlabelled ring
in a part cell judged, and still catches a side left on an island.

An n+ ring in a solid NWell, the usual guard round a PMOS, is the kind ntap.
It ties the well rather than the substrate and encloses no p-substrate, so it
is not an n-well ring, but you would still expect a check run on a PMOS
primitive to find it and judge its sides. It is judged only when named, and
the PMOS guards of a larger cell then leave the counts of an existing command,
such as the one for flash_adc, unchanged.

tests/test_rings.py builds the rings in a temporary GDS. It checks a clean
ring of each kind, a one-step gap in each layer, each side without contacts
in turn, a side whose contacts lack Metal1, two faults at once, a ring that
is not there, and a missing or garbled GDS. It also checks a ring with a
corner square removed and one whose corner square overlaps both arms by one
grid step, necks at and one step under Act.a and NW.a, a side on a
Metal1 island with and without a strap joining it back, an L-shaped ring with
each of its six sides bare in turn, and an n+ ring in a solid NWell. On the
built ring cells and on substrate_test (two p+ rings) the check reports no
fault.

## Two grounds on one substrate

VSSA and VSSD both tap the p-substrate. substrate_test holds an analog part in
a p+ ring on VSSA and a digital part in a p+ ring on VSSD, 3 µm apart, each
with an sg13_hv_nmos (source and bulk on its ground) and an rppd segment (one
end on its ground). A GDS 16/0 box covers the whole digital part, ring
included, and nothing of the analog part. Magic reads that box as DIGITALID
and extracts the substrate under it as a net of its own, and the kit's
KLayout DRC deck checks it as DigiBnd.

| Form | drc | lvs | pex |
|---|---|---|---|
| 16/0 box, "c" (substrate_test_c) | pass, DigiBnd rules NW.f1.digibnd and Cnt.c.digibnd run | pass, 4 devices and 8 ports | pass, VSSA and VSSD are two nets and each device's bulk is on its own ground |
| 16/0 box, "rc" (substrate_test) | pass | pass | fails: "Magic changed the circuit: 7 nets in the layout, 8 in the schematic" |
| no box, "c" or "rc" | pass | fails: "the ports VSSA and VSSD are shorted (that net is the substrate's)" | fails the same way |
| 60/0 box in place of 16/0 | pass | fails as without a box | fails as without a box |

The "rc" failure is Magic's resistance extraction, which does not keep the
DIGITALID split that its plain extraction keeps. Its output ties VSSA to
nodes of the VSSD network through 0.42 Ω and 1.1 Ω. It failed the same way
with only the NMOS, with only the rppd, with the box grown by 1 µm or shrunk
by 0.5 µm, and with the parts 23 µm apart. signoff/pending keeps
flash_adc:pex:substrate_test open as a fault of the tool, and
substrate_test_c, the same layout extracted with "c", stands in for it.

For the ADC top this means that a layout with MOS devices and two grounds
extracts today only with parasitics = "c".
