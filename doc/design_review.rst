Design review table
===================

The review of the plan found eight serious cases (R1 to R8) and eleven minor
ones. The review of the revised plan found four more serious cases (R9 to
R12) and the review of the top's views and CI budget five more (R13 to R17).
The review of the temperature front end (R18 to R22) and the review of the
CI budget and the next work items (R23 to R27) found five serious and five
minor cases each. Each row below names the failing case, its severity, the
fix or the reason for none, and the test or sign-off run that covers it. A
row whose test is not built yet says so and names the block or work item that
will build it, with its line in signoff/pending where that file has one.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Offset rows at vcm = 2.525 V with the first sizing (input 4/1, latch
       pairs 1/0.45 and 1/0.4), where the input pair has little gain.
     - serious
     - Input pair 16/1 in four fingers, cross-coupled NMOS 2/0.9, PMOS 1/0.4.
       doc/comparator.md holds the schematic Monte Carlo table of each sizing
       tried at the three common modes. The corner crossings later showed a
       miss at 125 °C and 3.0 V (mean - 3 sigma of -41.7 mV at ff), and the
       tail was narrowed from 2/0.45 to 0.5/0.45.
     - Rows offset_sigma and offset_3sigma, 40 samples at each corner and at
       0.775, 1.65 and 2.525 V, on the extracted slice, and the own rows
       offset_sigma_hot_low and offset_3sigma_hot_low at ff, 125 °C and
       3.0 V.
   * - R2
     - Kickback on VIN, which feeds fifteen gates while each tap feeds one.
     - serious
     - The VIN reservoir is 30 pF (cap_cmim) and each tap holds at least
       1.5 pF. A schematic study of fifteen slices on the ladder
       (doc/analog_half.md) showed that the plan's 15:1 ratio fails at the
       top tap (0.45 LSB at ff_hot), so the ratio is 20:1. The offset bench
       drives VIN and the tap through the impedances that they see in the
       ADC, and decides on the second evaluation, so that the first kick
       leaves the same residue on both inputs as in a running ADC.
     - Offset rows for the slice. The study's figures (worst 0.132 LSB) in
       doc/analog_half.md and tests/test_kickback.py for the figures'
       arithmetic. Row vin_error and the ramp rows are pending until the ADC
       top exists.
   * - R3
     - CI time with the ramp at three corners, Monte Carlo and the DNL faults.
     - serious
     - CI prints the core count and the CPU-minutes of each sign-off run.
       Eight conversions on the extracted top took 31 to 33 CPU-seconds each
       at the three corners, so the CI ramp of 122 conversions would take
       about 65 CPU-minutes a run, over its budget (doc/adc_top.md, First
       timing).
     - .ci/run output, and the first timing in doc/adc_top.md. The CI form
       of the ramp, on the "c" view, is pending with the ramp bench.
   * - R4
     - PTAT span and range with a gain of 27.
     - serious
     - Gain from the simulated slope of the core, output referred to VREFN,
       PMOS amplifier input, mismatch budget in the sizing script.
     - Rows span, range and range_mc of temp_sensor, pending until the front
       end is built.
   * - R5
     - The behavioural model check could not see a one-code error.
     - serious
     - The counting rule of model_match compares VIN with the transition
       between the two codes.
     - Row model_match, pending until the Verilog model and the ramp post
       script exist.
   * - R6
     - Two grounds on one substrate are extracted as one net.
     - serious
     - The digital half lies under a GDS 16/0 box. adc_slice_boxed is the
       slice under that box. substrate_test holds an NMOS and an rppd in
       each of two p+ rings on VSSA and VSSD with the box over the VSSD
       part. drc with the DigiBnd rules and lvs pass, and extraction with
       parasitics = "c" gives two grounds. Magic's resistance extraction
       ("rc") joins the two grounds, which stays open as a fault of the tool.
     - drc, lvs and pex of adc_slice_boxed, substrate_test_c and the top,
       flash_adc, in flash_adc. The top keeps VSSA and VSSD apart under
       "rc" too. The pending row flash_adc:pex:substrate_test.
   * - R7
     - A miss in samples 3 to 40 only, and a locked file that did not match its
       configuration's name.
     - serious
     - The configuration is named flash_adc-$mc and includes
       flash_adc-$mc.limits.toml, so the lock check fails where the include is
       dropped.
     - The lock check of every run.
   * - R8
     - Latch trip measured from the power-up state Q = QB = high.
     - serious
     - The hold bench counts flips, droop and both_high only from the first
       rising clock edge. The trip bench with its R pulse and precondition
       comes with the latch comparison.
     - tests/test_hold.py (test_power_up_state_is_not_counted), rows hold and
       hold_mc. Row trip_order is pending until the latch variants exist.
   * - R9
     - The half-width DNL fault at tt reads exactly 0.5 LSB for every shift
       from 58 mV to 73 mV, so a one-corner copy of dnl could miss it.
     - serious
     - An own one-corner copy of a locked row is used only where a measurement
       shows the catch. The slice fault uses offset_3sigma_tt, whose tt shift
       (+26.9 mV to +78.2 mV in the run of doc/comparator.md) fails it.
       lyncor/checks/own_copies.py compares every copy with its locked row.
     - tests/test_own_copies.py (a tighter limit, another statistic, an extra
       common mode and a missing sample count all fail). The fault
       half_width_input_dnl was measured on the extracted top at all three
       corners for both sides of comparator 12 and reached 0.75 LSB only
       with the tap side halved at ff_hot, so it names dnl, not dnl_tt.
       ladder_tap_short names dnl_tt, where it read 1 LSB
       (doc/adc_top.md, Faults of the top).
   * - R10
     - vin_error judged with VIN at one end of full scale, where the kick
       cannot be common mode.
     - serious
     - vin_error is taken with VIN parked within 2 mV of taps 1, 8 and 15.
     - Own row vin_error on flash_adc_rc, from the decision bench
       (doc/adc_top.md); tests/test_decision.py.
   * - R11
     - The CI budget did not close, and the offset bench failed to converge at
       ff and -40 °C.
     - serious
     - Every configuration sets ``options = "klu rshunt=1e12"``. The slice rows
       run before and after it are compared in doc/comparator.md (section
       Solver options).
     - The CPU-minute table of README.md, from the CI run.
   * - R12
     - The router's via stacks stopped at Metal5, below the reservoir's top
       plate.
     - serious
     - The via stack goes through TopVia1 to TopMetal1.
     - router_16 in signoff/primitives.toml, whose cap_cmim plates the
       router wires (PLUS through TopVia1 on TopMetal1), and LVS of
       flash_adc, whose VIN bus reaches the reservoir's top plate through
       one stack from Metal2 to TopMetal1 (doc/adc_top.md).
   * - R13
     - The CI budget did not close with the ADC benches at 8 samples a code,
       and a 2-core run could pass the two-hour cut-off.
     - serious
     - CI is budgeted at 160 CPU-minutes as its own clean-clone run measures
       them; the CI histogram uses 4 samples a code.
     - The CPU-minute table of README.md. The ramp is pending.
   * - R14
     - The locked kickback row would get no value on the rc cell.
     - serious
     - settle_lsb stays on flash_adc; vin_error and code_errors are own rows
       of flash_adc_rc, from the decision bench.
     - signoff/flash_adc.toml; the kickback bench is pending.
   * - R15
     - The release ramp could pass its time limit.
     - serious
     - The ramp bench sets minutes = 240; the release runs are recounted.
     - Pending with the ramp bench and the release runs.
   * - R16
     - One "timestep too small" fails CI, and trtol = 1 is not shown to
       prevent it.
     - serious
     - Stops are counted over the first full runs of every bench. Five
       runs of the decision bench stopped, all at ss_cold, the last three
       with gear or gmin = 1e-13 set after the earlier stops. The bench now
       limits the step to 0.5 ns, which ran through on the last failing
       netlist, on six shuffled copies of it and on five new extractions
       (doc/adc_top.md, decision bench, Stops).
     - The ramp issue counts the ramp's stops.
   * - R17
     - Nothing held the reservoir's return to its rule, and "c" is blind to
       the wiring's resistance.
     - serious
     - The return is mended (Metal5 straps and cut rows, 12.35 Ω to
       0.135 Ω); the return_path bench holds it to 1 Ω and prints the VIN
       path; the decision bench converts levels 25 mV on each side of
       transitions 1, 8 and 15.
     - Own rows return_ohm and code_errors on flash_adc_rc;
       tests/test_return_path.py and tests/test_decision.py.
   * - R18
     - range_mc with VOFF set from the ideal intercept. In the kit's models
       V(PTAT) lies about 3 mV to 7 mV above UT·ln 8 and shifts with the
       core's current, which puts VOUT at 2.42 V to 2.52 V at 125 °C, so
       one of the 40 samples would pass 2.65 V with a probability of about
       90 %.
     - serious
     - The sizing script keeps the inversion coefficient of M1 and M2 below
       0.05 at every corner, -40 °C included, takes VOFF from the simulated
       intercept at tt, and budgets the intercept's spread over the corners
       against the room at each end of full scale.
     - Rows range and range_mc of temp_sensor (frontend bench,
       range_margin_mv) and lyncor/analysis/ptat_sizing.py with its test,
       pending with the temperature front end (item 11). Listed as
       temp_sensor:spec:range, temp_sensor:spec:range_mc and
       unbuilt:temp_sensor:sizing.
   * - R19
     - Readings at 3.0 V and 3.6 V after a trim at 3.3 V. With a bare PMOS
       mirror the drain of M2 follows VDDA, and the drain sensitivity moves
       VOUT by about 92 mV/V, some 3.7 °C at each supply end against the
       2 °C of trim_error.
     - serious
     - Matched NMOS cascodes with one common gate on the drains of M1 and
       M2. The sizing script holds the two drains within 20 mV of each
       other at 3.0 V and at 3.6 V.
     - Rows trim_error and trim_error_mc and the printed supply_c_per_v of
       the frontend bench at 3.0, 3.3 and 3.6 V, and the sizing script's
       drain check, pending with the temperature front end (item 11).
       Listed as unbuilt:temp_sensor:ptat_core and
       unbuilt:temp_sensor:sizing.
   * - R20
     - The code sweep in CI, with an operating point and two conversions of
       the whole ADC at ten temperatures, three corners and three supplies
       (about 30 CPU-minutes under load), on top of a second DRC, LVS and
       extraction of the ADC in temp_sensor.
     - serious
     - The latches are preset by .nodeset, so the first conversion after
       the operating point is the one read. CI reads four temperatures
       (-40, 15, 70 and 125 °C) and a release every 5 °C, and a release
       checks once that the first and second conversions agree at every
       point. The own row min_step_mv keeps every rise of VOUT on the
       front end's 5 °C sweep above zero, which covers the gaps between the
       four CI points. The front end and temp_sensor have a line of
       13 CPU-minutes in the CI budget, and the cap after their item is
       190.
     - Rows monotonic and span of temp_sensor (tempsweep bench), the own
       row min_step_mv (frontend bench) and the README's CPU-minute table,
       pending with the temperature front end (item 11). Listed as
       temp_sensor:spec:monotonic and temp_sensor:spec:span.
   * - R21
     - A core whose start-up device never conducts. Supply ramps of 1 µs
       and 100 µs started the probe core at tt, ss and ff through coupling
       and leakage, so the startup bench passed it, while silicon can stay
       at zero current.
     - serious
     - The startup bench also starts from the zero-current state (the
       core's gates set by .ic) with VDDA already up. A test patch that
       disconnects the injector must fail the own row start_error_mv
       (at most 1 mV, 50 µs after the start).
     - Own row start_error_mv of the startup bench and the injector fault,
       pending with the temperature front end (item 11). Listed as
       unbuilt:temp_sensor:ptat_core.
   * - R22
     - The comparators' kick on VIN when the scaler drives it. Near 2.5 V
       each evaluate edge takes about 2 pC from the 30 pF reservoir, and a
       Miller output stage of a few µA leaves about half of it at the next
       sampling edge, about 0.3 LSB (5 °C) that rises with VIN and that no
       trim removes. The tempsweep reads the first conversions after an
       operating point, before this error builds up.
     - serious
     - The output stage is sized for the kick (its sink current and gm,
       with a local cap_cmim on VOUT where that is cheaper). An own row
       vin_hold_lsb holds VIN's error at the sampling edge to 0.1 LSB over
       at least 20 edges of continuous conversion with VOUT at its 125 °C
       level, at ff_hot and ss_cold.
     - Own row vin_hold_lsb of the vin_hold bench on temp_sensor, pending
       with the temperature front end (item 11). Listed as
       unbuilt:temp_sensor:scaler.
   * - R23
     - The centroid fault and its test case. Moving one finger of an
       n-finger device by d grid steps leaves each device d/(2n) steps from
       the pair's mean, so a move of two steps reads 0.5, 0.25 and 0.125
       steps at 2, 4 and 8 fingers and never reaches the one-step limit.
     - serious
     - The pair axis is the mean of the gate centres of every finger,
       dummies left out. At 2 fingers a device a move of 4 steps (1.0) must
       pass and a move of 5 steps (1.25) must fail, and the centroid fault
       moves a finger by 5 steps.
     - The centroid check's tests and its fault, with the primitives and
       the centroid check (item 9). Listed as primitives:spec:centroid and
       unbuilt:check:centroid.
   * - R24
     - The release made with ``make VIEW=rc``, which also reruns the two
       short samples and the two faults on rc (seven rc ramps of 111 to
       122 CPU-minutes each), and a 40-sample Monte Carlo of about
       1,000 CPU-minutes, which takes about 500 minutes on 2 cores.
     - serious
     - The release is two ``signoff sim`` runs, each with its own ``--out``
       folder: the corners on rc with ``--samples 0``, and the Monte Carlo
       on "c" with ``-D mc=full --samples 40``. Both run on 8 cores with the
       core count recorded, and a run whose ramps would pass
       ``minutes = 240`` on the cores it has is not started.
     - The release runs and their committed short reports, with the release
       item (item 8). Listed as unbuilt:study:release_mc.
   * - R25
     - A trtol above 1 chosen from CI's runs and carried into the release.
       No stop in 1,000 edges still leaves room for about 18 stops in the
       6,000 edges of the Monte Carlo run (95 % bound), and one stop voids
       a corner that takes two hours.
     - serious
     - trtol is an entry of [vars], so each view and run sets its own. The
       rc runs and the release runs keep trtol = 1 until a full release
       ramp on each rc corner and 1,000 edges across the Monte Carlo samples
       have run clean with the larger value. A CI bench on "c" takes a
       larger trtol only where the stop count in doc/adc_top.md (section
       Stops of the conversion benches) shows no stop.
     - The [vars] entry trtol of signoff/flash_adc.toml, and
       ``make VIEW=rc`` and ``make MC=full``, which pass ``-D trtol=1``.
       The stop count of doc/adc_top.md (Stops of the conversion benches)
       found stops with trtol = 3 and 7 on "c", so every bench keeps 1.
   * - R26
     - A conversion slower than one period only at ss_cold's 3.0 V. The
       power bench ran at 3.3 V at every corner for idd, so its code check
       would pass it.
     - serious
     - power_code_errors has no vdd in its ``at`` and runs at each corner's
       own supply, which adds two power runs (about 2 CPU-minutes, in the
       CI budget).
     - Own row power_code_errors of signoff/flash_adc.toml, met at tt
       (3.3 V), ff_hot (3.6 V) and ss_cold (3.0 V), and the stand-in cases
       of tests/test_power.py, with the D bits delayed past one period
       (fails) and just inside it (passes) (doc/adc_top.md, Power bench).
   * - R27
     - One cap of 150 CPU-minutes for every later item. Without trtol = 7
       the Room in CI item lands near 163 CPU-minutes and the faults item
       adds 14, so neither could meet the cap.
     - serious
     - The plan sets a cap after each item (150, 166, 167, 170, 177 and
       190 CPU-minutes), measured by a clean-clone run on an otherwise idle
       8-core machine. An item that misses its cap records its best figure
       and each attempt in the README, and the next item starts by
       recovering the difference.
     - The README's CPU-minute table. The clean-clone CI run of 3510a70
       after the Room in CI item took 103.7 CPU-minutes on 8 cores,
       against its cap of 150.

Minor findings
--------------

The first eleven rows come from the review of the plan, the next five from
the review of the temperature front end, and the last five from the review
of the CI budget and the next work items.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Fix
     - Covered by
   * - The ramp put a sample on every ideal transition.
     - Half-step phase in the ramp.
     - Ramp bench, pending with the ADC top.
   * - H15 used an undefined C16.
     - C16 is tied low.
     - XOR15 of backend has its B input on VSSD, in the netlist and the
       layout (lvs). Row backend_errors and the model's case of code 15 with
       T15 flipped in tests/test_backend.py.
   * - The sense of S, R, Q and QB was reversed and the chain unstated.
     - VIN above the tap makes out_vin fall, its inverter drives S high, S
       pulls Q low and T follows QB through two inverters, as the netlist
       template names them.
     - The bisection of benches/offset.sp takes T high as VIN above the tap,
       and tests/test_offset_ramp.py shows T rising once on a rising VIN ramp.
   * - An inverter trip near VDD/4 is too close to VT at ss_cold.
     - Skewed inverters of NMOS 2/0.45 and PMOS 0.5/0.6, with a trip of
       0.95 V at each corner.
     - ``python3 -m lyncor.studies.inverter_trip``, recorded in
       doc/comparator.md.
   * - Histogram DNL resolution is ±2/H LSB.
     - Budget corrected in the plan.
     - Ramp bench, pending.
   * - both_high was printed but gated nothing.
     - Own row both_high, at most 0.
     - Row both_high in flash_adc.
   * - The slowest ladder mode was misquoted.
     - Basis corrected in the plan.
     - The settling figure of the kickback study, 0.155 LSB at worst with
       1.5 pF taps (doc/analog_half.md). The kickback bench on the top is
       pending.
   * - The lowest tap decides late at ss_cold with extracted load.
     - The wider input pair of R1.
     - Row t_valid, pending with the ADC top.
   * - A one-point trim must correct offset only.
     - Stated in the front end's plan.
     - Row trim_error, pending with the front end.
   * - The run count omitted idd_mc and the offset fault.
     - Counted in the CI budget.
     - CPU-minutes printed by .ci/run.
   * - The hidden-open check splits the substrate only on 60/0.
     - Part of the substrate test cell.
     - substrate_test with a 60/0 box in place of 16/0 gave "the ports VSSA
       and VSSD are shorted" in lvs and pex (doc/analog_half.md), so the
       16/0 box is kept.
   * - The plan gave the VIN reservoir as 15 pF in one place and 30 pF in
       another.
     - The plan gives 30 pF, as drawn.
     - The 30.0 pF reservoir of flash_adc (doc/adc_top.md), which
       temp_sensor holds. The vin_hold bench is pending with the
       temperature front end (item 11).
   * - The current ratio of the core's PMOS mirror had no budget. In weak
       inversion 25 µm² devices give about 3.6 % σ, or 1.7 °C at 125 °C,
       as a slope error that the trim cannot remove.
     - The mirror runs in strong inversion, with at least 0.3 V of
       overdrive and devices large enough for σ below 1 %.
     - Rows trim_error and trim_error_mc over 40 Monte Carlo samples, and
       the sizing script's saturation check, pending with the temperature
       front end (item 11).
   * - Four code points in CI cannot see a reversal narrower than their
       spacing.
     - The own row min_step_mv on the front end's 5 °C sweep.
     - Row min_step_mv, pending with the temperature front end (item 11).
   * - The tempsweep would run the ADC at crossing corners that no ADC bench
       has run.
     - Those corners are run only where the crossings study asks for them.
     - The crossings study, listed as unbuilt:study:corner_crossings.
   * - The Thevenin resistance of the scaler's divider makes the source
       resistance of VREFN part of the gain.
     - The datasheet states the largest output resistance of the reference
       for a given error.
     - The datasheet, listed as unbuilt:views:datasheet.
   * - At 190 CPU-minutes CI takes about 102 minutes on 2 cores, past the
       specification's 60.
     - The 2-core time stands in signoff/pending as ci:two_core_minutes,
       with its measured figure, and the README says so.
     - The row ci:two_core_minutes, which signoff/pending does not hold
       yet.
   * - The margin to the two-hour cut-off is only about 15 %.
     - Each cap is measured by a clean-clone run on an otherwise idle
       8-core machine.
     - The README's CPU-minute table, filled by each work item in turn.
   * - The plan's Faults section still gave the CI histogram 8 samples a
       code.
     - It gives 4, so a code fails at 7 hits or more, or at 1 or fewer.
     - per_code = 4 in the [vars] of signoff/flash_adc.toml. The DNL faults
       are pending with the ADC faults item (issue 22).
   * - A fault's own copy could be cut to one common mode without a
       measurement at the others.
     - A copy is cut to one common mode only where the fault was measured
       at every common mode.
     - The shift of half_width_input_offset at 0.775, 1.65 and 2.525 V in
       doc/comparator.md. The copy at one common mode comes with the Room
       in CI item (issue 21).
   * - The centroid item could redraw the slice's input pair after the
       release runs.
     - The GDS of adc_slice stays unchanged.
     - The centroid item (item 9), listed as unbuilt:check:centroid.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - A centroid check that groups gate regions by gate net cannot see a
       misplaced device of a pair with common gates (the PTAT core, every
       mirror), and a distance from one axis misses a quad drawn AA over BB.
     - The centroid check must group gate regions by transistor, with the
       drain and source nets as well as the gate, and measure each centroid's
       distance from the common centre in x and in y.
     - Not built yet. The centroid check is listed as unbuilt:check:centroid.
   * - D has no output register, so nothing bounds how soon after a rising
       edge the code starts to change.
     - The shortest time from a rising CLK edge to the first change of D,
       at every corner and with full-scale steps, is to be given as a hold
       time in the datasheet and the Verilog model.
     - Not built yet. It belongs to the ramp bench and the hand-over views,
       listed as unbuilt:flash_adc:top and unbuilt:views:verilog.
