# Lyncor flash ADC

Lyncor is a 4-bit flash ADC for a die-temperature monitor, drawn on IHP SG13G2
with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). It works from -40 °C to
125 °C with VDD between 3.0 V and 3.6 V. Every layout and netlist is generated
from the Python sources here, and every block is judged on its extracted
netlist by `signoff run`.

The comparator slice, adc_slice, contains a StrongARM comparator, two skewed
inverters, the six-transistor stacked S-R latch and an output inverter pair.
doc/comparator.md gives its sizing and its figures. The parts of the analog
half are the rppd reference ladder, the MOS tap capacitors, the cap_cmim
reservoir on VIN and the guard rings, and substrate_test shows how two grounds
share one substrate. doc/analog_half.md gives their sizing and figures.

The digital half's logic is drawn from seven gate cells of the project (INV,
NAND2, NOR2, NOR4, XOR2, MAJ3 and the output buffer), which abut in rows.
backend turns the slices' thermometer code T1 to T15 into D[3:0] with bubble
correction, and clock_buffer drives the fifteen slices' clock.
doc/digital_half.md gives their layout, sizing and figures.

flash_adc is the whole converter, drawn from those cells and wired by the
project's grid router (lyncor/layout/router.py), with the analog half in a
double guard ring and the digital half in its own ring under a GDS 16/0 box.
flash_adc_rc is the same layout under another name, extracted with Magic's
resistance. doc/adc_top.md gives the floorplan, pins, area, router, the two
views, the VIN reservoir's ground return, the return_path and decision
benches, a comparison of the slice bench with the top, and the first timing.

## Set-up and use

On a fresh machine, two commands do all of the work:

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist, then runs `signoff run` on each configuration (`make MC=full VIEW=rc` for a release's runs) |
| `make test` | runs the unit tests |
| `make floorplan` | draws doc/flash_adc_floorplan.png from the top's GDS |

`bash .ci/run` installs the Python packages in requirements.txt (and the
Debian package `time` where /usr/bin/time is missing), runs both commands,
prints the open items of signoff/pending, the core count and the CPU-minutes
of each sign-off run.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches over corners and mismatch, the faults |
| KLayout with the SG13_dev PCells | the layout generators, run as `klayout -zz -r` |
| ngspice with the kit's OSDI models | the benches and the unit tests that simulate |
| Python 3.11 with numpy, scipy, jinja2, pytest, klayout, matplotlib | netlist writer, post scripts, studies, the guard-ring check, plots, tests |

`signoff` is a tool that the project needs. A block is signed off only when
the last line of its run reads SIGNOFF PASS. SIGNOFF OPEN means that every
failing item is still listed in signoff/pending.

Note that `klayout -zz` runs the system Python 3.13, not the Python 3.11 of
`python3`, and that Python has no jinja2. The layout generators in
lyncor/layout/ therefore use only the standard library and pya, and the
netlists are written by `python3` from the jinja2 templates. Both read the
same sizes from lyncor/design/CELL.toml. KLayout finds the PCells through
KLAYOUT_PATH, which the Makefile sets to the kit's libs.tech/klayout.

ngspice starts two threads a simulation unless told otherwise, and
OMP_NUM_THREADS does not change that. signoff/flash_adc.toml and the study
scripts therefore set `num_threads=1` in ngspice's start-up file, so that
every run uses one thread while the runs go in parallel.

## Sign-off configurations

| Configuration | File | Cells |
|---|---|---|
| flash_adc | signoff/flash_adc.toml | adc_slice, adc_slice_boxed, ladder, tap_cap, tap_cap_1, tap_cap_2, vin_reservoir, ring_pplus, ring_nwell, ring_double, substrate_test, substrate_test_c, gate_inv, gate_nand2, gate_nor2, gate_nor4, gate_xor2, gate_maj3, gate_outbuf, gate_row, backend, clock_buffer, flash_adc, flash_adc_rc |
| primitives | signoff/primitives.toml | router_4, router_16, router_64 |

The locked specification is copied into signoff/ unchanged (the files
*.limits.toml). The flash_adc configuration is named flash_adc-$mc and
includes flash_adc.limits.toml and flash_adc-$mc.limits.toml. With mc = short
(the default) the full-ADC Monte Carlo rows run 2 samples; `make MC=full`
runs the 40 of a release.

The top is signed off on two views of one layout. flash_adc is extracted with
`parasitics = "$view"`, "c" by default, and its conversion benches run on it
in CI: ramp (rows dnl, inl, t_valid and their Monte Carlo rows, the own copy
dnl_tt, and the stretch rows offset_error, gain_error and monotonic), power
(idd, idd_mc, energy, and the own row power_code_errors, which holds at
zero the conversions whose code, read 1 ns before the next rising edge,
differs from the ideal code of their VIN, at each corner's own supply) and
kickback (stretch row kickback). A release runs
them on "rc" with `-D view=rc` (`make VIEW=rc`). The ramp's samples a code
and its ends are the [vars] per_code, ramp_low and ramp_high, 4 over 0.70 V
to 2.60 V by default. The release corners take
`-D per_code=16 -D ramp_low=0.525 -D ramp_high=2.775`, and the release Monte
Carlo `-D per_code=8`. flash_adc_rc is always extracted with "rc" and
carries the checks that need the wiring's resistance: the return_path bench
(own row return_ohm, at most 1 Ω from the VIN reservoir's bottom plates to
the tap capacitors' VSSA terminals) and the decision bench (own rows
vin_error, at most 0.25 LSB, and code_errors, at most 0). return_path,
decision and ramp are command benches (lyncor/analysis/return_path.py,
decision.py and ramp.py) that write and run their own decks. power and
kickback are the decks benches/power.sp and benches/kickback.sp, run as
command benches by lyncor/analysis/deck_bench.py, because signoff writes no
[vars] entry into a plain deck. kickback's figures come from
lyncor/analysis/kickback_bench.py. The ramp, power and kickback benches take
ngspice's trtol from the [vars] entry trtol, which stays 1 on both views,
because trtol = 3 and 7 stopped with "timestep too small" in the count of
doc/adc_top.md (Stops of the conversion benches). The decision bench keeps
trtol = 1 in its own deck. doc/adc_top.md describes them all, with
the figures of each run and the plots of the tt ramp, which
`python3 -m lyncor.analysis.ramp_plot` draws from a ramp run's codes.txt.

adc_slice_boxed is adc_slice under a GDS 16/0 box, as it sits in the digital
half of the ADC, so that the kit's DigiBnd rules are checked on it too.
substrate_test_c is substrate_test extracted with parasitics = "c", because
Magic's resistance extraction joins the two grounds of substrate_test (an open
item of the tool in signoff/pending). gate_row holds every gate cell as drawn
and mirrored, abutting in one row, so that drc sees each cell edge against a
neighbour. backend and clock_buffer lie under the 16/0 box too.

offset_3sigma_tt is an own copy of the locked row offset_3sigma at tt and
vcm = 1.65 V only, for the fault half_width_input_offset, which then reruns
40 slice runs in place of 120 (doc/comparator.md gives the fault's margin at
each common mode). dnl_tt is the locked dnl at tt only, for the fault
ladder_tap_short. The fault half_width_input_dnl names dnl itself, because
it fails only at ff_hot (doc/adc_top.md, Faults of the top). `python3 -m
lyncor.checks.own_copies signoff/flash_adc.toml` compares every such copy with its locked row, and
tests/test_own_copies.py runs it in `make test`. offset_sigma_hot_low and
offset_3sigma_hot_low are own rows of another kind. They hold the slice's
offset at the top tap at ff, 125 °C and 3.0 V, a crossing that the
specification's corners leave out, with the limits, samples and statistic of
offset_sigma and offset_3sigma. Because they set a supply of their own they
are not copies, and no fault may name them.

The ADC's two DNL faults patch the top's generators and rerun the ramp on
the re-extracted "c" view. half_width_input_dnl was chosen from six ramps
with comparator 12's VIN-side or tap-side input fingers halved, each in a
copy of the project with `signoff sim ... ramp --corner C --samples 0`.
The table gives dnl_lsb at 4 samples a code, where a code fails at 0.75 LSB.

| Case | tt | ff_hot | ss_cold |
|---|---|---|---|
| comparator 12, VIN side (MINV) halved | 0.25 | 0.50 | 0.25 |
| comparator 12, tap side (MINR) halved, the fault's case | 0.50 | 0.75 | 0.25 |
| taps 7 and 8 shorted (ladder_tap_short) | 1.0 | | |

In the clean-clone CI run of ef11909, ladder_tap_short failed dnl_tt with
1 LSB in 5.0 CPU-minutes of runs, and half_width_input_dnl failed dnl with
0.75 LSB at ff_hot in 14.5 (three ramps). No VIN-side case is caught at
any corner.

The guard-ring check reads a GDS and prints `faults = N` for the rings of one
cell, for example:

    python3 -m lyncor.checks.rings build/gds/ring_double.gds --cell ring_double --expect pplus=1 --expect nwell=1

With `--netlist FILE` it also counts a ring whose label names no port of the
cell's subcircuit in FILE. The kinds are pplus, nwell and ntap (an n+ ring
in a solid n-well, as round a PMOS), and a ring counts as closed only
without corner-to-corner joins and at the kit's minimum width. Each side of
the ring's own outline must have contacts on the ring's Metal1
(doc/analog_half.md, Guard-ring check). The rings bench of flash_adc runs it
on the top with the extracted netlist, for the row guard_ring, and the fault
ring_gap must fail that row.

lyncor/studies/slice_kick.toml is a study configuration, run by hand and not
by `make`, for lyncor/studies/slice_kick.py (doc/adc_top.md, Slice bench
against the top). lyncor/studies/stop_shuffle.py reruns a decision bench's
run folder on netlists shuffled by fixed seeds, to test a cure for the
bench's "timestep too small" stops (doc/adc_top.md, decision bench, Stops).
lyncor/studies/stop_count.py runs the ramp deck in segments at each corner
and trtol and counts the edges and stops (doc/adc_top.md, Stops of the
conversion benches). lyncor/studies/moscap_cv.py and moscap_nqs.py give the
tap capacitors' C-V curve and the charging time of their channels
(doc/analog_half.md, Tap capacitors).

signoff/pending lists every row that is not met yet and every part that is
not built yet (rows starting with unbuilt:). A row is dropped once its item
passes.

The CPU-minutes below are from `bash .ci/run` in a clean clone of commit
ef11909 on the 8-core machine with nothing else running (2026-12-24, empty
HOME, `cores: 8`). CI took 32.2 minutes wall and 149.6 CPU-minutes in all,
and signoff printed 27.5 minutes wall and 144.5 CPU-minutes for flash_adc and
1.2 minutes wall and 1.5 CPU-minutes for primitives. Each line is the sum,
over the bench's run folders, of the time from the first file being written
to the last, printed by `python3 -m lyncor.studies.run_minutes
build/signoff/flash_adc-short/spec --group "hot_low=offset/.*vdd_3.0"` and,
for the faults, by the same command on each
build/signoff/flash_adc-short/faults/NAME/run/spec. In this run the faults
ran beside the benches, and the run folders of flash_adc add up to 145.4
minutes, 0.9 more than signoff's CPU total, which also holds DRC, LVS,
extraction and the four copies' `make layouts netlists`. At times more runs
than cores were busy, so a folder's time also counts waiting, and each line
is an upper bound of its CPU time. DRC, LVS and extraction are not split out
for that reason. The column dcab427 is a second clean-clone run on the idle
machine of the same product (dcab427 changed only notes and
signoff/pending after ef11909). It took 36.3 minutes wall and 163.0
CPU-minutes, 9 % more than the first and 3.0 under the cap, with 157.6 for
flash_adc and 1.8 for primitives, and its run folders of flash_adc add up
to 155.1. The column 3510a70 is the run of the item
before, and the last column the target of each line in the plan's CI
budget.

| Run | Runs | CPU-minutes | dcab427 | 3510a70 | Target |
|---|---|---|---|---|---|
| ramp on "c", 3 corners and 2 samples | 5 | 28.7 | 30.0 | 23.4 | 28 |
| power on "c", 3 corners and 2 samples at 3.3 V, and tt, ff_hot and ss_cold at their own supplies for power_code_errors | 8 | 15.9 | 16.9 | 8.3 (5 runs) | 12 |
| kickback on "c", 3 corners | 3 | 5.5 | 5.9 | 4.6 | 6 |
| decision and return_path on flash_adc_rc | 6 | 19.5 | 21.3 | 14.8 | 20 |
| slice offset rows and the hot, low-supply rows | 400 | 26.5 | 26.4 | 21.5 | 36 |
| slice hold and hold_mc | 43 | 11.7 | 10.9 | 9.3 | 17 |
| back end, gates, clock and ladder benches | 52 | 16.0 | 16.8 | 12.8 | 17 |
| fault half_width_input_dnl (ramp at 3 corners) | 3 | 14.5 | 18.2 | | 14 for both DNL faults |
| fault ladder_tap_short (ramp at tt) | 1 | 5.0 | 6.3 | | |
| faults half_width_input_offset and ring_gap, and the rings bench | 46 | 2.1 | 2.5 | 4.6 with DRC, LVS, extraction and rebuilds | 8 |
| package install, layouts, netlists, unit tests and primitives | | 5.1 | 5.4 | 4.4 | 8 |
| whole CI | | 149.6 | 163.0 | 103.7 | 166 |

CI is inside the 166 CPU-minutes that the plan sets after the ADC faults
and the power bench's code check in both runs, by 16.4 and 3.0 minutes.
Three lines are past their own targets in both runs, and decision and
return_path (21.3 against 20) in the second.
The DNL faults take 19.5 and 24.5 against 14, because half_width_input_dnl fails
only at ff_hot and so reruns dnl at all three corners (doc/adc_top.md,
Faults of the top), where the target counted one ramp at tt for each fault.
power takes 15.9 and 16.9 against 12 in 8 runs. signoff runs the tt point twice,
once for idd at vdd = 3.3 and once for power_code_errors, whose `at` names
no supply, although both are at 3.3 V. Every power run now also saves
VIN and the four D bits, whose cost was not measured apart. The ramp takes 28.7 and 30.0 against 28. Every bench line
whose deck and cell did not change grew by 20 % (kickback) to 32 %
(decision) against 3510a70, more than the 14 % by which a second run of
3510a70's product differed (below). The faults ran beside the benches in
this run, which is the likely cause, but it was not measured apart.

The clean-clone run of 98277d9, before the tap capacitors were redrawn
(doc/analog_half.md, Tap capacitors), took 183.8 CPU-minutes, and that of
3510a70 103.7. A second clean-clone run on the idle machine, of 9e076a2
(notes and signoff/pending changed after 3510a70), took 22.1 minutes wall and
117.9 CPU-minutes, 14 % more for the same product, so two runs of the same
product on this machine can differ that much.

Parallel runs cost more CPU time than one run alone, because they share the
memory system. The tt ramp deck of the run of 3510a70 (64 conversions on
the "c" view), run with ngspice alone on the idle machine, took 298.7
CPU-seconds, and eight copies of it run together took 332.3 to 341.0, 335.3
on average, 12 % more.

Pinned to 2 cores (`taskset -c 0,1`, clean clone of ef11909, empty HOME,
the other six cores idle) CI took 73.9 minutes wall and 131.1 CPU-minutes,
with 1.8 cores busy, 12 % fewer CPU-minutes than the 8-core run of the same
commit. That is over the specification's 60 minutes, so signoff/pending
keeps the row ci:two_core_minutes. The run of 01d938e before this item took
60.6 minutes and 110.6 CPU-minutes pinned the same way.

## Repository

| Path | Contents |
|---|---|
| lyncor/design/ | one TOML file of sizes per cell; study/ holds the sizings tried |
| lyncor/layout/ | KLayout generators |
| lyncor/netlist/ | jinja2 templates and the netlist writer |
| lyncor/analysis/ | command benches and post scripts, the back end's reference model and vectors, kickback figures, the ramp plots |
| lyncor/studies/ | studies that are run by hand and not by signoff (offset sizing, kickback, clock load, corner crossings and others); their tests run in `make test` |
| benches/ | ngspice decks |
| signoff/ | configurations, locked copies and pending |
| tests/ | unit tests; cases/ holds inputs written here, faults/ the deliberate test bugs |
| doc/ | design notes and the design review table |
| build/ | everything generated (not committed) |
