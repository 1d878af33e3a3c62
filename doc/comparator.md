# Comparator slice

adc_slice is one of the fifteen comparator slices of the ADC. It compares VIN
with one ladder tap (VREF) at each rising edge of CLK and holds the result on
T until the next rising edge. T is high when VIN was above the tap.

## Circuit

The comparator is a StrongARM latch with an NMOS input pair, an NMOS tail
switch, cross-coupled NMOS and PMOS pairs and four PMOS precharge switches.
While CLK is low both outputs (out_vin and out_ref) and both internal nodes
(drain_vin and drain_ref) are precharged to VDDD. When CLK rises, the side
whose input is higher discharges first, so VIN above the tap makes out_vin
fall. Each output drives a skewed inverter. The inverter of out_vin drives S
and that of out_ref drives R, so S and R are both low during precharge and
exactly one of them goes high in evaluation.

The latch is the six-transistor circuit of "Design of a 6-bit CMOS flash A/D
converter with a simplified S-R latch", section II. A cross-coupled PMOS pair
holds Q and QB, and each side has two series NMOS with both gates on the same
input. S pulls Q low, so the PMOS pair pulls QB high, and T follows QB through
two inverters. With S and R both low all four NMOS are off and the state is
kept. The low node is then held only by charge.

| Port | Direction | Description |
|---|---|---|
| VIN | input | ADC input |
| VREF | input | ladder tap |
| CLK | input | evaluate while high |
| T | output | thermometer bit, high when VIN was above VREF |
| VDDD, VSSD | supply | digital supply and ground |

## Sizes

The sizes are kept in lyncor/design/adc_slice.toml, which both the netlist
template and the layout generator read. A device of several fingers is drawn
and netlisted as that many single-finger devices in parallel.

| Device | Instances | W/L (µm) | Fingers |
|---|---|---|---|
| Input pair | MINV, MINR | 16 / 1 | 4 each |
| Tail | MTAIL | 0.5 / 0.45 | 1 |
| Cross-coupled NMOS | MXNV, MXNR | 2 / 0.9 | 1 |
| Cross-coupled PMOS | MXPV, MXPR | 1 / 0.4 | 1 |
| Precharge PMOS | MPOV, MPOR, MPDV, MPDR | 0.5 / 0.4 | 1 |
| Skewed inverters | MSN, MRN / MSP, MRP | 2 / 0.45 and 0.5 / 0.6 | 1 |
| Latch NMOS | MLQ1, MLQ2, MLB1, MLB2 | 1 / 0.45 | 1 |
| Latch PMOS | MLPQ, MLPB | 0.5 / 0.4 | 1 |
| Output inverters | MBN1, MBN2 / MBP1, MBP2 | 1 / 0.45 and 2 / 0.4 | 1 |

The skewed inverters must trip low, because at the top tap the losing
comparator output dips well below VDD/2 before it recovers. The PMOS is
made longer (0.6 µm) rather than narrower to set the trip. A DC sweep of the
inverter gives the trip levels below (`python3 -m lyncor.studies.inverter_trip`).

| Corner | Trip (V) |
|---|---|
| tt | 0.951 |
| ff_hot | 0.949 |
| ss_cold | 0.947 |

## Offset sizing

The input-referred offset was first taken on the schematic with fixed seeds 1
to 40, at the three common modes of the offset rows. Each sample runs the
offset bench (benches/offset.sp) once. The table was made with

    python3 -m lyncor.studies.offset_study --jobs 5 lyncor/design/adc_slice.toml \
        lyncor/design/study/first_plan.toml lyncor/design/study/long_latch.toml
    python3 -m lyncor.studies.offset_study --jobs 5 --corner ss_cold
    python3 -m lyncor.studies.offset_study --jobs 5 --corner ff_hot

These runs were made before the corner crossings below, when
lyncor/design/adc_slice.toml still had a tail of 2 µm by 0.45 µm, and with
an earlier form of the offset bench, before the 1.5 pF tap and the 2 pF VIN
share, so their means differ from those below. That sizing is
kept as lyncor/design/study/strong_tail.toml, and its rows are labelled
strong_tail here. The sizings differ only in the comparator. strong_tail has
the input 16/1, cross-coupled NMOS 2/0.9 and PMOS 1/0.4. first_plan is the plan's
first sizing (input 4/1, cross-coupled NMOS 1/0.45, PMOS 1/0.4). long_latch
keeps the 16/1 input with cross-coupled NMOS 2/2 and PMOS 2/1. The limits are
a sigma of 12 mV and a mean ± 3 sigma within ±36 mV.

| Sizing | Corner | vcm (V) | Mean (mV) | Sigma (mV) | Mean ± 3 sigma (mV) |
|---|---|---|---|---|---|
| strong_tail | tt | 0.775 | 2.35 | 2.87 | -6.3 to 10.9 |
| strong_tail | tt | 1.65 | -2.53 | 3.73 | -13.7 to 8.7 |
| strong_tail | tt | 2.525 | -4.08 | 5.95 | -21.9 to 13.8 |
| strong_tail | ss_cold | 0.775 | 3.30 | 2.79 | -5.1 to 11.7 |
| strong_tail | ss_cold | 1.65 | -2.26 | 3.56 | -12.9 to 8.4 |
| strong_tail | ss_cold | 2.525 | -3.85 | 6.34 | -22.9 to 15.2 |
| strong_tail | ff_hot | 0.775 | 1.73 | 3.03 | -7.4 to 10.8 |
| strong_tail | ff_hot | 1.65 | -2.84 | 4.09 | -15.1 to 9.4 |
| strong_tail | ff_hot | 2.525 | -4.38 | 6.45 | -23.7 to 15.0 |
| first_plan | tt | 0.775 | 1.05 | 5.74 | -16.2 to 18.3 |
| first_plan | tt | 1.65 | -0.06 | 7.80 | -23.5 to 23.3 |
| first_plan | tt | 2.525 | -0.52 | 13.24 | -40.3 to 39.2 |
| long_latch | tt | 0.775 | 3.96 | 2.88 | -4.7 to 12.6 |
| long_latch | tt | 1.65 | -2.55 | 4.30 | -15.4 to 10.4 |
| long_latch | tt | 2.525 | -4.51 | 10.51 | -36.0 to 27.0 |

The top tap sets the sizing. There the input pair runs at a large overdrive,
so the mismatch of the cross-coupled pairs reaches the input almost
undivided. The first sizing misses the sigma row there, and longer latch
devices make it worse. strong_tail leaves about half of the sigma limit
and a third of the mean ± 3 sigma limit free at every corner on the
schematic. At 125 °C and 3.0 V it does not, and the tail was narrowed to
0.5 µm (see Corner crossings). The mean of a few mV comes from the two input networks, which
differ (see the bench below), and changes sign between the bottom and the
middle tap.

## Offset bench

benches/offset.sp finds the input difference VIN - VREF at which T changes,
by bisection inside one ngspice run (alterparam and reset, so the mismatch
sample is kept). It searches ±100 mV in 10 steps, so the result lies within
0.1 mV of the trip point, and prints offset_mv. A positive offset means that
VIN must exceed the tap by that much to set T.

Both inputs are driven through what they see in the ADC. The tap side has the
ladder's Thevenin resistance at that tap (1.17 kΩ at the end taps, 5 kΩ in
the middle, from 1.25 kΩ segments) and the 1.5 pF tap capacitor. The VIN side
has 2 pF behind 15 kΩ, which is one fifteenth of the 30 pF reservoir behind
fifteen times the 1 kΩ source, because all fifteen slices kick VIN at once.
doc/analog_half.md gives the sizing of the two capacitors.

Each trial runs two clock cycles and reads T after the second evaluation. The
first evaluation leaves a kickback residue on both inputs, which the 30 ns
time constant of the VIN side has not removed by the next edge. A single
evaluation from the operating point missed that residue. In a probe of seeds
1 to 5 at tt and 1.65 V it read about 2.9 mV more positive than a slow ramp of
the same sample, while the two-cycle form agrees with the ramp within 0.15 mV.

The trip point also moved by up to 2 mV with the time step at ngspice's
default reltol of 1e-3, in a probe of seed 1 at tt and 2.525 V with steps from
0.01 ns to 2 ns. The deck sets reltol = 3e-5. In the same probe with seed 3,
reltol = 3e-5 gave -6.98 mV and reltol = 1e-5 gave -7.08 mV.

An undecided output (T within 30 % of VDD/2 of the middle) or a trip point
outside the search range leaves offset_mv unprinted, so the row fails.

Two tests check the bisection. tests/test_offset_bisection.py runs the deck on
a behavioural stand-in with a planted offset (both signs, just inside and just
outside the range, an inverted output and a half-rail output).
tests/test_offset_ramp.py runs the transistor netlist at tt, seed 1 and 1.65 V
twice, once with the bisection and once with a slow ramp of VIN - VREF
(0.2 mV a cycle, tests/cases/offset_ramp.sp), and requires the two to agree
within 0.25 mV. With the 1.5 pF tap and the 2 pF VIN share they gave
-10.84 mV and -11.09 mV.

## Hold bench

benches/hold.sp runs 64 cycles at 10 MS/s with the top tap's common mode
(2.525 V). It first finds the sample's own trip point with a bisection, then
repeats a pattern of eight cycles around it: full-scale steps of ±125 mV that
toggle the latch, repeats that keep it, and inputs within 0.5 mV of the trip
point that give slow decisions. The inputs change 5 ns after the falling
edge through 1 kΩ and 1 pF.

The post script (lyncor/analysis/hold.py) counts only from the first rising
edge, because every latch starts with Q and QB high. Precharge runs from the
falling edge of CLK (VDD/2) to the point where CLK starts to rise (0.1 VDD),
so that the next evaluation's clock feedthrough is not counted. A run that
stops short of its 64 rising edges, a failed trip search, or a missing or
garbled waveform file gives no figures, so the rows fail.

| Figure | Meaning |
|---|---|
| flips | changes of the latch state (QB above or below Q) during precharge |
| droop_mv | largest movement of Q or QB during precharge, from 5 ns after the falling edge |
| both_high | cycles in which S and R are above VDD/2 at the same time |
| cycles | rising edges counted |
| trip_mv | the trip point found first |

When S falls at the start of precharge, the gate-drain capacitance of the
stacked NMOS pulls the held-low node about 0.4 V below ground. The drain
junction then conducts, and the node recovers towards ground during the
precharge. droop_mv mostly measures that recovery. The state is not at risk,
because the node stays far below the threshold of the PMOS that it holds on.
The node would not hold with the clock stopped low for milliseconds.

## Layout

lyncor/layout/adc_slice.py draws the slice in one flat cell of
24.61 µm × 17.18 µm (422.68 µm²) from the kit's nmosHV and pmosHV PCells,
with gate contacts, vias and wiring drawn by the generator. From the bottom
up it has the input pair row, a ptap strip under the VSSD rail, the NMOS row,
a wiring channel, the PMOS row and an ntap strip under the VDDD rail, all in
one NWell for the PMOS. Every port is labelled on metal in the top cell.

The input pair is drawn by common_centroid_pair in lyncor/layout/primitives.py
as one row of single-finger devices, A B B A A B B A with a shorted dummy at
each end, so that both devices have their centroid on the row's axis. The
comparator halves mirror each other about that axis. The wiring was laid out
so that each matched net sees the same parasitics as its partner, because an
imbalance of 0.6 fF on the outputs gave a systematic offset of about +20 mV at
the top tap in a first layout. `python3 -m lyncor.studies.balance
build/signoff/flash_adc-short/netlists/adc_slice.spice` prints each pair's
capacitance from the extracted netlist. For the layout in use it gives:

| Pair | Total (fF) | Largest difference of a coupling (fF) |
|---|---|---|
| out_vin / out_ref | 6.135 / 6.138 | 0.004 (to the drains) |
| drain_vin / drain_ref | 7.413 / 7.395 | 0.037 (to the input gates) |
| VIN / VREF | 7.374 / 7.386 | 0.041 (to VSSD) |
| S / R | 2.470 / 2.467 | 0.037 (to VSSD) |

A coupling is compared with its mirror image, for example out_vin to S with
out_ref to R and out_vin to drain_vin with out_ref to drain_ref.

CLK runs on both sides of the two middle tracks of the channel as a shield,
and Q and QB cross above the VDDD rail under a VDDD shield, so that no latch
node couples more than 0.03 fF to a comparator output.

adc_slice_boxed is the same layout under a GDS 16/0 box, as the slice sits in
the digital half of the ADC. It passes the kit's DRC with the DigiBnd rules,
LVS and extraction in the same configuration.

## Results after extraction

These figures come from the clean-clone CI run of commit bb07af1 (`bash
.ci/run` with an empty HOME, 2026-12-24, 8 cores), which ran `signoff run
signoff/flash_adc.toml` on the netlist that signoff extracts from the layout
with parasitics = "rc", 40 samples with fixed seeds at each corner and common
mode. The slice has the tail of 0.5 µm by 0.45 µm.

| Corner | vcm (V) | Mean (mV) | Sigma (mV) | Mean ± 3 sigma (mV) |
|---|---|---|---|---|
| tt | 0.775 | -0.02 | 2.31 | -7.0 to 6.9 |
| tt | 1.65 | -6.48 | 2.45 | -13.8 to 0.9 |
| tt | 2.525 | -10.58 | 2.98 | -19.5 to -1.6 |
| ff_hot | 0.775 | -1.04 | 2.44 | -8.3 to 6.3 |
| ff_hot | 1.65 | -7.35 | 2.61 | -15.2 to 0.5 |
| ff_hot | 2.525 | -11.65 | 3.24 | -21.4 to -1.9 |
| ss_cold | 0.775 | 0.95 | 2.31 | -6.0 to 7.9 |
| ss_cold | 1.65 | -5.78 | 2.38 | -12.9 to 1.4 |
| ss_cold | 2.525 | -9.68 | 2.98 | -18.6 to -0.7 |
| ff_hot at 3.0 V (offset_sigma_hot_low, offset_3sigma_hot_low) | 2.525 | -11.68 | 4.29 | -24.5 to 1.2 |

The worst case of the specification's corners is ff_hot at the top tap, with
a sigma of 3.24 mV against 12 mV and -21.4 mV against -36 mV. With the 2 µm
tail the same run gave 6.39 mV and -34.0 mV there (mean -14.78 mV). The worst
crossing, ff at 125 °C and 3.0 V, leaves 7.7 mV of the sigma limit and
11.5 mV of the mean ± 3 sigma limit free.

The means at 1.65 V and 2.525 V come from the input networks of the bench.
The 30 ns time constant of the VIN side leaves more of the previous cycle's
kick on VIN at the next edge than the tap side keeps, and the kickback study
(doc/analog_half.md) shows a residue of the same size in the ADC. The plan's
10 mV budget for the systematic offset is exceeded by up to 1.7 mV at
ff_hot.

The hold bench gives no flip and no cycle with S and R high together at any
corner, nor in any of the 40 samples at tt.

| Corner | flips | both_high | droop_mv |
|---|---|---|---|
| tt | 0 | 0 | 30.9 |
| ff_hot | 0 | 0 | 95.0 |
| ss_cold | 0 | 0 | 3.6 |
| tt, 40 samples | 0 in each | 0 in each | 38.6 at most |

The droop is the recovery of the held-low node from its undershoot below
ground, which is fastest at 125 °C.

The fault half_width_input_offset (tests/faults/half_width_input_offset.patch)
draws the four VIN-side input fingers at 2 µm instead of 4 µm, in both the
netlist and the layout. signoff plants it in a copy and requires the own row
offset_3sigma_tt to fail there. That row is the locked row offset_3sigma cut
to tt and to the common mode of 1.65 V, so a miss of the copy is a miss of
the locked row, and the fault costs 40 runs instead of the 120 of all three
common modes at tt. The clean run keeps the locked row's 120 runs at each
corner. tests/test_own_copies.py compares every such copy with its locked
row, through lyncor/checks/own_copies.py. A copy may change its name,
corners, reason and about, and it may keep one value of one `at` list of
the locked row (vcm = 1.65 out of 0.775, 1.65 and 2.525 V). Any other
difference fails. You can run the same comparison with
`python3 -m lyncor.checks.own_copies signoff/flash_adc.toml`.

In the CI run of bb07af1 the fault was caught at tt, where signoff read
mean + 3 sigma up to 52.6 mV at 1.65 V. That run still held the copy at all
three common modes. The figures at each common mode come from a probe that
applied the patch to a clone of bb07af1, rebuilt the layouts and ran
`signoff sim signoff/flash_adc.toml offset --corner tt` (40 samples). The
shift is taken against the clean run above.

| vcm (V) | Mean shift (mV) | Mean ± 3 sigma with the fault (mV) | Past the ±36 mV limit (mV) |
|---|---|---|---|
| 0.775 | +22.3 | 13.8 to 30.8 | none |
| 1.65 | +50.0 | 34.5 to 52.6 | 16.6 |
| 2.525 | +49.2 | 27.7 to 49.6 | 13.6 |

The copy is cut to 1.65 V because the fault leaves its widest margin there.
At 0.775 V the fault stays within the limit and would not be caught. In the
clean-clone CI run of 3510a70 the fault ran its 40 runs at tt and 1.65 V and
failed the copy with mean ± 3 sigma of 34.5 to 52.6 mV, the probe's figures.

With the 2 µm tail the shifts were +26.9 mV, +74.7 mV and +78.2 mV (run of
`nice -n 5 signoff run signoff/flash_adc.toml` on commit d99297c). The
weaker tail lowers the input pair's overdrive, and a halved device then
shifts the threshold by less, so the catch now rests on 1.65 V and 2.525 V.
The bottom tap alone would no longer catch the fault.

## Corner crossings

The specification's corners pair ff with 125 °C and 3.6 V and ss with -40 °C
and 3.0 V, while your die can see any process with any temperature from
-40 °C to 125 °C and any supply from 3.0 V to 3.6 V. The offset and hold
benches were therefore run once, outside CI, at every combination of ss and
ff with -40 °C and 125 °C and 3.0 V and 3.6 V, and at tt (27 °C) with both
supplies. Each crossing ran 8 samples (seeds 1 to 8) on the extracted slice
and took the resistor and capacitor models of the corner of its process (bcs
for ff, wcs for ss). The tables are printed by

    python3 -m lyncor.studies.corner_crossings --jobs 8

which runs `signoff sim signoff/flash_adc.toml offset hold --corner C --at
temp=T --at vdd=V --samples 8` for each crossing. It reads every offset from
the run logs, stops if the sigma of any common mode differs from signoff's
own by more than 1 µV, and counts the runs that print no figure, the
operating points that needed ngspice's transient fallback and any "timestep
too small". Hold flips and both_high are the largest of the nominal run and
the 8 samples. The CPU-minutes are those of each signoff sim, on 8 cores.

The first run was made with the tail of 2 µm by 0.45 µm
(lyncor/design/study/strong_tail.toml), on commit 0055502 with the study
script added.

| Process | Temperature (°C) | VDD (V) | Sigma at 0.775 / 1.65 / 2.525 V (mV) | Mean at 2.525 V (mV) | Worst end of mean ± 3 sigma (mV) | Hold flips | both_high | Runs without a figure | Transient fallbacks | CPU-minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 3.0 | 2.68 / 3.36 / 7.01 | -11.28 | -32.3 | 0 | 0 | 0 of 33 | 0 | 4.0 |
| tt | 27 | 3.6 | 2.70 / 3.03 / 4.78 | -12.28 | -26.6 | 0 | 0 | 0 of 33 | 0 | 4.0 |
| ss | -40 | 3.0 | 2.60 / 3.10 / 5.74 | -10.55 | -27.8 | 0 | 0 | 0 of 33 | 0 | 4.4 |
| ss | -40 | 3.6 | 2.61 / 2.85 / 4.03 | -11.45 | -23.5 | 0 | 0 | 0 of 33 | 0 | 4.5 |
| ss | 125 | 3.0 | 2.73 / 3.62 / 8.05 | -10.89 | -35.0 | 0 | 0 | 0 of 33 | 0 | 4.5 |
| ss | 125 | 3.6 | 2.73 / 3.18 / 5.67 | -11.74 | -28.8 | 0 | 0 | 0 of 33 | 0 | 4.1 |
| ff | -40 | 3.0 | 2.68 / 3.21 / 6.02 | -12.01 | -30.1 | 0 | 0 | 0 of 33 | 0 | 4.1 |
| ff | -40 | 3.6 | 2.70 / 2.91 / 4.13 | -13.01 | -25.4 | 0 | 0 | 0 of 33 | 0 | 4.2 |
| ff | 125 | 3.0 | 2.78 / 3.94 / 8.70 | -12.30 | -38.4 | 0 | 0 | 0 of 33 | 0 | 4.3 |
| ff | 125 | 3.6 | 2.77 / 3.41 / 5.98 | -13.33 | -31.3 | 0 | 0 | 0 of 33 | 0 | 4.2 |

Every run of every crossing printed its figures, no operating point needed
the transient fallback, and no run logged "timestep too small". This holds
for ff, -40 °C and 3.6 V too, which lost 4 of 24 runs in an earlier probe
without `rshunt = 1e12`. Gmin stepping started in 101 of the 330 runs and
reached the operating point in each, once only in its second form (true gmin
stepping). No bench was changed.

The low supply is the hard case at the top tap. With VIN and VREF at 2.525 V
and VDDD at 3.0 V the input pair's drains start only 0.475 V above its gates,
so the pair leaves saturation early in the evaluation, and its gain before
the latch regenerates is small. Heat lowers it further. The offset rows at the
two hot, low-supply crossings, 40 samples at 2.525 V, gave

| Crossing | Command | Sigma (mV) | Mean ± 3 sigma (mV) |
|---|---|---|---|
| ff, 125 °C, 3.0 V | `signoff sim signoff/flash_adc.toml offset --corner ff_hot --at vdd=3.0 --at vcm=2.525` | 8.89 | -41.69 to 11.64 |
| ss, 125 °C, 3.0 V | `signoff sim signoff/flash_adc.toml offset --corner ss_cold --at temp=125 --at vdd=3.0 --at vcm=2.525` | 7.77 | -36.49 to 10.10 |

Both miss the ±36 mV of offset_3sigma, so the comparator was changed.

### Tail sizing

The offset at ff, 125 °C, 3.0 V and 2.525 V was taken on the schematic, 40
samples, for sizings that differ from strong_tail in one or two devices:

    python3 -m lyncor.studies.offset_study --jobs 3 --corner ff_hot --vdd 3.0 --vcm 2.525 \
        lyncor/design/adc_slice.toml lyncor/design/study/strong_tail.toml \
        lyncor/design/study/tail_1u.toml lyncor/design/study/tail_long.toml \
        lyncor/design/study/tail_1u_long.toml lyncor/design/study/cross_p_2u.toml \
        lyncor/design/study/cross_p_long.toml lyncor/design/study/cross_n_4u.toml \
        lyncor/design/study/cross_4u_2u.toml lyncor/design/study/tail_1u_cross_n_4u.toml

| Sizing | Change against strong_tail | Mean (mV) | Sigma (mV) | Mean ± 3 sigma (mV) |
|---|---|---|---|---|
| adc_slice | tail 0.5/0.45 (in use) | -12.32 | 4.98 | -27.3 to 2.6 |
| strong_tail | none (tail 2/0.45) | -13.68 | 9.10 | -41.0 to 13.6 |
| tail_1u | tail 1/0.45 | -13.00 | 6.62 | -32.9 to 6.9 |
| tail_long | tail 2/0.9 | -13.07 | 6.77 | -33.4 to 7.2 |
| tail_1u_long | tail 1/0.9 | -12.31 | 4.96 | -27.2 to 2.6 |
| cross_p_2u | cross-coupled PMOS 2/0.4 | -13.95 | 9.13 | -41.3 to 13.4 |
| cross_p_long | cross-coupled PMOS 1/0.8 | -13.69 | 9.63 | -42.6 to 15.2 |
| cross_n_4u | cross-coupled NMOS 4/0.9 | -13.65 | 7.77 | -37.0 to 9.7 |
| cross_4u_2u | cross-coupled NMOS 4/0.9 and PMOS 2/0.4 | -13.87 | 7.87 | -37.5 to 9.7 |
| tail_1u_cross_n_4u | tail 1/0.45 and cross-coupled NMOS 4/0.9 | -12.98 | 5.77 | -30.3 to 4.3 |

A wider cross-coupled NMOS helps a little and a wider or longer PMOS not at
all, but a weaker tail helps most. With less tail current the common source
falls more slowly, so the input pair integrates longer at a lower overdrive,
where its gm/ID is higher, before the latch takes over. The latch pairs'
mismatch is divided by that larger gain. The sigma follows the tail's W/L
(4.4, 2.2 and 1.1 for 2/0.45, 1/0.45 and 0.5/0.45), and 1/0.9 gives the same
as 0.5/0.45. The tail of 0.5 µm by 0.45 µm was taken, because it also cuts
the clock load of each slice by about 4 fF (doc/digital_half.md). The slice
keeps its outline of 24.61 µm × 17.18 µm.

A weaker tail makes the decision slower. The time from the rising CLK edge
to the change of T, with a 2 mV step and both inputs held by ideal sources
(no kickback networks), is printed by `python3 -m lyncor.studies.decision_time
--corner ss_cold lyncor/design/adc_slice.toml
lyncor/design/study/strong_tail.toml` and by the same command with `--corner
ff_hot --vdd 3.0`. tests/test_decision_time.py compares its measurement with
the crossing read off the waveform.

| Sizing | Process, temperature, supply | 0.775 V (ns) | 1.65 V (ns) | 2.525 V (ns) |
|---|---|---|---|---|
| adc_slice | ss, -40 °C, 3.0 V | 12.74 | 1.81 | 2.06 |
| strong_tail | ss, -40 °C, 3.0 V | 8.88 | 1.26 | 1.34 |
| adc_slice | ff, 125 °C, 3.0 V | 5.70 | 2.37 | 2.68 |
| strong_tail | ff, 125 °C, 3.0 V | 3.33 | 1.70 | 1.82 |

The times are for T rising, and T falling differs by 0.15 ns at most. The
bottom tap at ss_cold is the slowest case, 3.9 ns slower than with the 2 µm
tail and well inside the evaluation phase of 50 ns. The offset bench reads T
25 ns after its second edge, so every offset run also shows that its sample
decides in time.

### Crossings with the 0.5 µm tail

The same study with the tail in use, on commit bb07af1:

| Process | Temperature (°C) | VDD (V) | Sigma at 0.775 / 1.65 / 2.525 V (mV) | Mean at 2.525 V (mV) | Worst end of mean ± 3 sigma (mV) | Hold flips | both_high | Runs without a figure | Transient fallbacks | CPU-minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 3.0 | 2.65 / 2.75 / 3.95 | -9.62 | -21.5 | 0 | 0 | 0 of 33 | 0 | 3.9 |
| tt | 27 | 3.6 | 2.66 / 2.70 / 3.11 | -10.18 | -19.5 | 0 | 0 | 0 of 33 | 0 | 4.3 |
| ss | -40 | 3.0 | 2.63 / 2.66 / 3.44 | -8.96 | -19.3 | 0 | 0 | 0 of 33 | 0 | 4.3 |
| ss | -40 | 3.6 | 2.60 / 2.62 / 2.89 | -9.50 | -18.2 | 0 | 0 | 0 of 33 | 0 | 4.0 |
| ss | 125 | 3.0 | 2.69 / 2.83 / 4.22 | -8.94 | -21.6 | 0 | 0 | 0 of 33 | 0 | 4.1 |
| ss | 125 | 3.6 | 2.69 / 2.73 / 3.27 | -9.52 | -19.3 | 0 | 0 | 0 of 33 | 0 | 4.3 |
| ff | -40 | 3.0 | 2.66 / 2.76 / 3.80 | -10.38 | -21.8 | 0 | 0 | 0 of 33 | 0 | 4.3 |
| ff | -40 | 3.6 | 2.66 / 2.70 / 2.99 | -11.04 | -20.0 | 0 | 0 | 0 of 33 | 0 | 4.3 |
| ff | 125 | 3.0 | 2.73 / 2.97 / 4.77 | -10.30 | -24.6 | 0 | 0 | 0 of 33 | 0 | 4.2 |
| ff | 125 | 3.6 | 2.78 / 2.84 / 3.54 | -10.96 | -21.6 | 0 | 0 | 0 of 33 | 0 | 4.2 |

Every crossing again printed all of its figures without the transient
fallback or a "timestep too small", and gmin stepping, which started in 84 of
the 330 runs, completed in each. The sigma at the top tap at ff, 125 °C
and 3.0 V fell from 8.70 mV to 4.77 mV, and it is still the worst hot,
low-supply crossing. The own rows offset_sigma_hot_low and
offset_3sigma_hot_low hold it in CI, with the limits, samples and statistic
of offset_sigma and offset_3sigma, at ff_hot with vcm = 2.525 V and
VDD = 3.0 V. Their figures are given under Results after extraction.

## Solver options

signoff/flash_adc.toml sets `options = "klu rshunt=1e12"` in [spice]. KLU
replaces ngspice's default Sparse solver, and rshunt puts 1 TΩ from every node
to ground. That resistance gives the latch nodes, which only charge holds
while S and R are low, a DC path for the operating point, and it draws a few
pA at most.

The two runs below compare the slice rows without and with these options.
Both ran on 2026-12-23 on commit d99297c with the copy row offset_3sigma_tt
added to signoff/flash_adc.toml, each in its own copy of the project, one
after the other on the 8-core machine. The slice then had the tail of 2 µm,
so the figures differ from those above.

| Run | Copy | [spice] options | Command | Start (UTC) |
|---|---|---|---|---|
| before | /tmp/h9/main | line removed | `nice -n 5 signoff run signoff/flash_adc.toml --only spec -j 4` | 13:09 |
| after | /tmp/h10/main | `klu rshunt=1e12` | the same, with `--out build/signoff/flash_adc-short-only-spec` | 13:29 |

The offset rows read as follows (sigma and mean ± 3 sigma of 40 samples, in
mV).

| Corner | vcm (V) | Sigma before | Sigma after | Mean ± 3 sigma before | Mean ± 3 sigma after |
|---|---|---|---|---|---|
| tt | 0.775 | 2.352 | 2.352 | -7.563 to 6.547 | -7.563 to 6.547 |
| tt | 1.65 | 2.996 | 2.994 | -17.017 to 0.962 | -17.019 to 0.945 |
| tt | 2.525 | 5.466 | 5.473 | -29.644 to 3.150 | -29.690 to 3.147 |
| ff_hot | 0.775 | 2.472 | 2.472 | -9.124 to 5.706 | -9.124 to 5.706 |
| ff_hot | 1.65 | 3.463 | 3.466 | -19.564 to 1.215 | -19.577 to 1.218 |
| ff_hot | 2.525 | 6.387 | 6.393 | -33.941 to 4.381 | -33.958 to 4.398 |
| ss_cold | 0.775 | 2.327 | 2.321 | -6.307 to 7.655 | -6.319 to 7.608 |
| ss_cold | 1.65 | 2.817 | 2.816 | -15.638 to 1.263 | -15.641 to 1.256 |
| ss_cold | 2.525 | 5.332 | 5.329 | -28.138 to 3.851 | -28.135 to 3.838 |

offset_3sigma_tt gives the tt lines of offset_3sigma in both runs. The hold
rows did not change.

| Corner | hold (flips) before / after | both_high before / after | droop_mv before / after |
|---|---|---|---|
| tt | 0 / 0 | 0 / 0 | 35.10 / 34.59 |
| ff_hot | 0 / 0 | 0 / 0 | 96.47 / 95.29 |
| ss_cold | 0 / 0 | 0 / 0 | 3.44 / 3.41 |
| tt, 40 samples (hold_mc) | 0 in each / 0 in each | 0 in each / 0 in each | 41.61 / 40.96 at most |

The time and the convergence of the runs are given below. CPU-minutes of a
bench are summed over its run folders, from the deck being written to the
last log being written. The totals are the user and system time of the whole
signoff process, from /usr/bin/time. A run fails when its figure is missing.
A fallback is an operating point that ngspice reached only through its
transient fallback ("Transient op started"), after gmin and source stepping
had failed.

| Bench | Corner | Runs | CPU-minutes before | CPU-minutes after | Failed runs before / after | Fallbacks before / after |
|---|---|---|---|---|---|---|
| offset | tt | 120 | 13.01 | 7.64 | 0 / 0 | 38 in 7 runs / 0 |
| offset | ff_hot | 120 | 11.98 | 8.05 | 0 / 0 | 0 / 0 |
| offset | ss_cold | 120 | 29.96 | 7.79 | 0 / 0 | 1198 in 120 runs / 0 |
| hold | all | 43 | 16.94 | 11.03 | 0 / 0 | 14 in 2 runs / 0 |
| whole run | | | 72.2 (18.2 minutes wall) | 34.9 (8.8 minutes wall) | | |

Without the options signoff printed two notes, "bench offset: an operating
point converged only by ngspice's transient fallback, so a node may float or
be unsettled" and the same for bench hold. With the options neither note was
printed, and no log holds a transient fallback or a source-stepping attempt.
Gmin stepping still starts in 227 operating points (220 of them in the
offset runs at ff_hot), and it converged in every one. Neither run logged
"timestep too small". The options therefore stay. They halve the CPU time of
the slice rows, and they cut the ss_cold offset runs by a factor of 3.8,
where without them 1198 of the 1200 bisection steps needed the transient
fallback.

Each configuration gives the same figures when it is run again, because the
seeds are fixed. The after run gave exactly the per-run figures of the full
run above, and a first before run at `-j 8`, stopped during its hold runs,
gave exactly the 360 offsets and the 23 hold results that it had finished.
Every difference between the two tables is therefore caused by the options.

18 of the 360 offsets moved, each by exactly one bisection step (0.195 mV),
7 at tt, 3 at ff_hot and 8 at ss_cold. The bisection reports the middle of
its last interval, so a trip point that lies within the solvers' difference
of a tested input can land on either side of it. In tt, 2.525 V, sample 4
(-9.863 mV before, -10.059 mV after) a bisection of 14 more steps inside the
last interval put the trip point at -9.957 mV with Sparse and -9.968 mV with
KLU, 10 µV apart on either side of the tested input at -9.961 mV. The rows
moved by 0.047 mV at most.

The hold bench's trip_mv moved by up to 0.39 mV in 31 of its 43 runs. Its
search runs at ngspice's default reltol of 1e-3, where the trip point moves
by up to 2 mV with the time step (see the offset bench). droop_mv moved by
3.4 mV at most in 40 runs, but by -15.7 mV, -14.9 mV and +9.6 mV in samples
9, 19 and 37 at tt. Sample 9 was rerun with its trip search held at one trip
point, once for each solver. In most precharges with Q low the node
undershoots to about -373 mV and recovers by 18 mV to 19 mV, but in a few
cycles it undershoots to -400 mV to -416 mV and recovers by 28 mV to 37 mV.
Those cycles fall on different repeats of the same input pattern and differ
between the two solvers. At the trip point of the before run the two solvers
gave 37.07 mV and 37.14 mV, and at that of the after run 31.96 mV and
21.42 mV. droop_mv, the largest of the 64 cycles, therefore depends on the
integration by up to about 19 mV at tt. It has no row, and flips and
both_high did not move.
