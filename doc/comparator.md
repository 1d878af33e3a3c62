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
netlist and the layout. signoff plants it in a copy and requires the own row
offset_3sigma_tt to fail there. That row is the locked row offset_3sigma with
its corners cut to tt, so a miss of the copy is a miss of the locked row, and
the fault costs 120 runs instead of 360. In the clean run the copy takes its
figures from the locked row's tt runs, so the offset bench still runs 120
times at each corner. tests/test_own_copies.py compares every such copy with
its locked row, through lyncor/checks/own_copies.py, and fails on any
difference other than the name, corners, reason and about. You can run the
same comparison with `python3 -m lyncor.checks.own_copies
signoff/flash_adc.toml`.

In the run of `nice -n 5 signoff run signoff/flash_adc.toml` on commit d99297c
with the copy added (2026-12-23, a copy of the project in /tmp/h10/main, 6.5
minutes wall and 44.3 CPU-minutes on 8 cores), the fault was caught at tt.

| vcm (V) | Mean shift (mV) | Mean ± 3 sigma with the fault (mV) |
|---|---|---|
| 0.775 | +26.9 | 18.0 to 34.9 |
| 1.65 | +74.7 | 55.9 to 77.3 |
| 2.525 | +78.2 | 45.9 to 83.9 |

The shifts of sample 1 alone were +25.8 mV, +73.2 mV and +77.0 mV, more than
the +21 mV and +60 mV of the earlier probe that chose the corner, because the
bench now carries the 1.5 pF taps and the 30 pF reservoir. The 120 runs of the
fault took 8.3 CPU-minutes, summed over its run folders from the deck being
written to the last log being written, and its patch and rebuild took another
28 s.

## Solver options

signoff/flash_adc.toml sets `options = "klu rshunt=1e12"` in [spice]. KLU
replaces ngspice's default Sparse solver, and rshunt puts 1 TΩ from every node
to ground. That resistance gives the latch nodes, which only charge holds
while S and R are low, a DC path for the operating point, and it draws a few
pA at most.

The two runs below compare the slice rows without and with these options.
Both ran on 2026-12-23 on commit d99297c with the copy row offset_3sigma_tt
added to signoff/flash_adc.toml, each in its own copy of the project, one
after the other on the 8-core machine.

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
