Design review table
===================

The review of the plan found eight serious cases (R1 to R8) and eleven minor
ones, the review of the revised plan four more (R9 to R12), and the review
of the top's views and CI budget five more (R13 to R17). Each row below names the failing case, its severity, the fix or the
reason for none, and the test or sign-off run that covers it. A row whose test
belongs to a block that is not built yet says so. Every open row has a line in
signoff/pending.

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
       common mode and a missing sample count all fail). The DNL faults are
       pending with the ADC top.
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

Minor findings
--------------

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
