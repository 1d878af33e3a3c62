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
| Tail | MTAIL | 2 / 0.45 | 1 |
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
inverter gives the trip levels below (`python3 -m lyncor.analysis.inverter_trip`).

| Corner | Trip (V) |
|---|---|
| tt | 0.951 |
| ff_hot | 0.949 |
| ss_cold | 0.947 |

## Offset sizing

The input-referred offset was first taken on the schematic with fixed seeds 1
to 40, at the three common modes of the offset rows. Each sample runs the
offset bench (benches/offset.sp) once. The table was made with

    python3 -m lyncor.analysis.offset_study --jobs 5 lyncor/design/adc_slice.toml \
        lyncor/design/study/first_plan.toml lyncor/design/study/long_latch.toml
    python3 -m lyncor.analysis.offset_study --jobs 5 --corner ss_cold
    python3 -m lyncor.analysis.offset_study --jobs 5 --corner ff_hot

The sizings differ only in the comparator. adc_slice is the sizing in use
(input 16/1, cross-coupled NMOS 2/0.9, PMOS 1/0.4). first_plan is the plan's
first sizing (input 4/1, cross-coupled NMOS 1/0.45, PMOS 1/0.4). long_latch
keeps the 16/1 input with cross-coupled NMOS 2/2 and PMOS 2/1. The limits are
a sigma of 12 mV and a mean ± 3 sigma within ±36 mV.

| Sizing | Corner | vcm (V) | Mean (mV) | Sigma (mV) | Mean ± 3 sigma (mV) |
|---|---|---|---|---|---|
| adc_slice | tt | 0.775 | 2.35 | 2.87 | -6.3 to 10.9 |
| adc_slice | tt | 1.65 | -2.53 | 3.73 | -13.7 to 8.7 |
| adc_slice | tt | 2.525 | -4.08 | 5.95 | -21.9 to 13.8 |
| adc_slice | ss_cold | 0.775 | 3.30 | 2.79 | -5.1 to 11.7 |
| adc_slice | ss_cold | 1.65 | -2.26 | 3.56 | -12.9 to 8.4 |
| adc_slice | ss_cold | 2.525 | -3.85 | 6.34 | -22.9 to 15.2 |
| adc_slice | ff_hot | 0.775 | 1.73 | 3.03 | -7.4 to 10.8 |
| adc_slice | ff_hot | 1.65 | -2.84 | 4.09 | -15.1 to 9.4 |
| adc_slice | ff_hot | 2.525 | -4.38 | 6.45 | -23.7 to 15.0 |
| first_plan | tt | 0.775 | 1.05 | 5.74 | -16.2 to 18.3 |
| first_plan | tt | 1.65 | -0.06 | 7.80 | -23.5 to 23.3 |
| first_plan | tt | 2.525 | -0.52 | 13.24 | -40.3 to 39.2 |
| long_latch | tt | 0.775 | 3.96 | 2.88 | -4.7 to 12.6 |
| long_latch | tt | 1.65 | -2.55 | 4.30 | -15.4 to 10.4 |
| long_latch | tt | 2.525 | -4.51 | 10.51 | -36.0 to 27.0 |

The top tap sets the sizing. There the input pair runs at a large overdrive,
so the mismatch of the cross-coupled pairs reaches the input almost
undivided. The first sizing misses the sigma row there, and longer latch
devices make it worse. The sizing in use leaves about half of the sigma limit
and a third of the mean ± 3 sigma limit free at every corner on the
schematic. The mean of a few mV comes from the two input networks, which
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
the top tap in a first layout. `python3 -m lyncor.analysis.balance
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

These figures come from `signoff run signoff/flash_adc.toml` on the netlist
that signoff extracts from the layout with parasitics = "rc", 40 samples with
fixed seeds at each corner and common mode, in the run that brought the
1.5 pF taps and the 30 pF reservoir into the offset bench (9.0 minutes and
66.6 CPU-minutes on 8 cores). The run's report is
build/signoff/flash_adc-short/report.json.

| Corner | vcm (V) | Mean (mV) | Sigma (mV) | Mean ± 3 sigma (mV) |
|---|---|---|---|---|
| tt | 0.775 | -0.51 | 2.35 | -7.6 to 6.5 |
| tt | 1.65 | -8.04 | 2.99 | -17.0 to 0.9 |
| tt | 2.525 | -13.27 | 5.47 | -29.7 to 3.1 |
| ff_hot | 0.775 | -1.71 | 2.47 | -9.1 to 5.7 |
| ff_hot | 1.65 | -9.18 | 3.47 | -19.6 to 1.2 |
| ff_hot | 2.525 | -14.78 | 6.39 | -34.0 to 4.4 |
| ss_cold | 0.775 | 0.64 | 2.32 | -6.3 to 7.6 |
| ss_cold | 1.65 | -7.19 | 2.82 | -15.6 to 1.3 |
| ss_cold | 2.525 | -12.15 | 5.33 | -28.1 to 3.8 |

The worst case is ff_hot at the top tap, with a sigma of 6.39 mV against
12 mV and -34.0 mV against -36 mV. The sigmas are the same as with the former
1 pF tap and 1 pF VIN share (6.43 mV at the same point), but the means at
1.65 V and 2.525 V moved by about -7 mV to -9 mV. The 30 ns time constant of
the VIN side leaves more of the previous cycle's kick on VIN at the next edge
than the 15 ns of before, and the kickback study shows a residue of the same
size in the ADC. The plan's 10 mV budget for the systematic offset is
exceeded by up to 4.8 mV, and the mean ± 3 sigma row now holds with 2.0 mV
to spare.

The hold bench gives no flip and no cycle with S and R high together at any
corner, nor in any of the 40 samples at tt.

| Corner | flips | both_high | droop_mv |
|---|---|---|---|
| tt | 0 | 0 | 34.6 |
| ff_hot | 0 | 0 | 95.3 |
| ss_cold | 0 | 0 | 3.4 |
| tt, 40 samples | 0 in each | 0 in each | 41.0 at most |

The droop is the recovery of the held-low node from its undershoot below
ground, which is fastest at 125 °C.

The fault half_width_input_offset (tests/faults/half_width_input_offset.patch)
draws the four VIN-side input fingers at 2 µm instead of 4 µm, in both the
netlist and the layout. signoff plants it in a copy and requires
offset_3sigma to fail there.
