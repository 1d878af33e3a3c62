# Digital half

The digital half holds the fifteen comparator slices, the clock buffer that
drives them and the back end that turns the thermometer code into D[3:0]. It
is supplied from VDDD and VSSD and lies inside its own p+ ring on VSSD, under
a GDS 16/0 box. doc/comparator.md describes the slice.

## Gate cells

The logic is drawn from seven gate cells of the project, each made of
sg13_hv_nmos and sg13_hv_pmos only. lyncor/layout/stdcell.py draws them all
from one template, and lyncor/layout/gates.py lists the columns of each gate.

| Cell | Function | Ports | Columns | Width (µm) |
|---|---|---|---|---|
| gate_inv | Y = not A | A Y | 1 | 1.43 |
| gate_nand2 | Y = not (A and B) | A B Y | 2 | 2.86 |
| gate_nor2 | Y = not (A or B) | A B Y | 2 | 2.86 |
| gate_nor4 | Y = not (A or B or C or D) | A B C D Y | 4 | 5.72 |
| gate_xor2 | Y = A xor B | A B Y | 6 | 8.58 |
| gate_maj3 | Y = majority of A, B and C | A B C Y | 6 | 8.58 |
| gate_outbuf | Y = A, through two inverters | A Y | 3 | 4.29 |

Every cell also has VDDD and VSSD. XOR2 has its own input inverters and a
complementary core (pull-down through A and B or through their complements in
series). MAJ3 is a mirror carry stage followed by an inverter. The output
buffer's second inverter has two fingers for the 50 fF load on each D bit.

### Template

A cell is a row of columns 1.43 µm wide. Each column holds one NMOS finger and
one PMOS finger on the same gate net, placed from the kit's nmosHV and pmosHV
PCells at l = 0.45 µm, with an NMOS finger of up to 1 µm and a PMOS finger of
up to 2 µm. The gates of a column are joined in Metal1 straight across the
channel between the two rows. Neighbouring strips of one net in a row are
bridged in Metal1, and every other net runs on one of six Metal2 tracks of the
channel. The cells use Metal1 and Metal2 only, so the level above can route
over them on Metal3 and Metal4.

| Part | Position from the cell's bottom edge (µm) |
|---|---|
| VSSD rail on a ptap1 tie | 0 to 0.5 |
| NMOS row | 0.95 to 1.95 |
| Metal2 tracks | 2.8 to 5.3, at a pitch of 0.5 |
| PMOS row | 5.85 to 7.85 |
| VDDD rail on an ntap1 tie in the NWell | 8.65 to 9.8 (tie to 9.65) |

All cells are 9.8 µm high. The rails, ties, NWell and thick-oxide cover run
across the whole width, and every device keeps 0.15 µm from the side edges,
so cells abut in a row whether drawn or mirrored. Rows can also share a rail
when every other row is mirrored top to bottom. The ntap1 tie stops 0.15 µm
below the top edge, because two ties that meet there would put their contacts
closer than Cnt.b allows. The ports are labelled on their Metal2 tracks and the
rails on Metal1, in the top cell. The sizes are kept in lyncor/design/gates.toml,
which the netlist templates (lyncor/netlist/templates/gates.j2) and the layout
generator both read. The generator refuses a finger wider than the cell or
another length.

gate_row holds every gate twice, once as drawn and once mirrored left to
right, abutting in one row, so that drc checks every edge of every cell
against a neighbour. Its ports are the gates' pins numbered by position (A0,
Y0 for the first inverter and so on).

The gate bench (benches/gates.sp) counts four inputs through all sixteen
vectors, 20 ns each, so that every gate sees its whole truth table with 5 fF on
its output. lyncor/analysis/gates.py samples each output at the end of each
vector and counts a wrong or unsettled value (more than 10 % of VDD from its
rail) as an error. The own row gate_errors holds the count at zero at every
corner.

## Back end

backend turns the thermometer code T1 to T15 into D[3:0]. T0 is tied high and
T16 low inside the cell. The corrected bit Ck is the majority of T(k-1), Tk
and T(k+1), which removes a single bubble. The one-hot word is
Hk = Ck xor C(k+1), with C16 tied low. Each output bit is the OR of the eight
Hk whose index has that bit set, built as two NOR4 and a NAND2, and an output
buffer drives the pin.

| Port | Direction | Description |
|---|---|---|
| T1 to T15 | input | thermometer code from the slices, Tk high when VIN is above tap k |
| D0 to D3 | output | binary code, D3 the MSB |
| VDDD, VSSD | supply | digital supply and ground |

The cell has three rows of gate cells. The fifteen MAJ3 are in the bottom
row, the fifteen XOR2 above them in a mirrored row that shares its VDDD rail,
and the eight NOR4, four NAND2 and four output buffers in the top row, which
shares a VSSD rail with the middle one. Every connection between the gates
runs on one Metal4 level a net, reached from each pin by a Metal3 drop, and
lyncor/layout/backend.py assigns the levels and the drop positions. The rails
are joined by two Metal2 straps left of the rows. The T and D ports are
labelled on their Metal4 levels, VDDD and VSSD on their straps. The whole cell
lies under the GDS 16/0 box, as it will in the digital half. It is about
132 µm by 29.4 µm.

The back-end bench (benches/backend.sp, written by
`python3 -m lyncor.analysis.backend_vectors`) applies the sixteen clean codes
and each code with every single bit flipped, with 50 fF on each D bit. The
expected code comes from lyncor/analysis/backend_model.py, which is written
from the equations above and not from the netlist. lyncor/analysis/backend.py
prints the number of wrong or unsettled codes (errors, held at zero by the own
row backend_errors), the slowest settling from a T change to the last change
of D (t_backend_ns) and the shortest time from a T change to the first change
of any D bit, glitches included (t_backend_min_ns). The last two are stretch
rows, for the t_valid budget and for the hold time of D.

Each clean code is followed by its fifteen flips in turn, T1 first, so one bit
changes into the first flip and two between flips, in 256 windows of 5 ns.
That order costs about half the CPU time of returning to the clean code after
every flip (480 windows). It leaves out the steps from a flip back to its
clean code. In one comparison on the extracted back end at ff_hot the
shortest time read 0.958 ns with the longer order and 0.971 ns with this one,
so the fastest step can be among those left out, and t_backend_min reads
slightly long.

## Clock buffer

clock_buffer takes CLK from its pin and drives the CLK inputs of all fifteen
slices through one net, SLICE_CLK. It is a chain of an even number of
inverters, so SLICE_CLK is in phase with CLK. The slices evaluate while their
clock is high, so the rising edge sets the sampling instant and the falling
edge starts the precharge. The edge at the farthest slice must stay within
0.3 ns at every corner, so that the precharge switches are off before a fast
decision at the top tap.

| Port | Direction | Description |
|---|---|---|
| CLK | input | sample clock, 10 MHz, evaluate while high |
| SLICE_CLK | output | clock of the fifteen slices |
| VDDD, VSSD | supply | digital supply and ground |

### Stages

The sizes are kept in lyncor/design/clock_buffer.toml, which the netlist
template and the layout generator both read. Each stage is drawn as
single-finger devices in columns of the gate-cell layout, one NMOS finger of
1.0 µm and one PMOS finger of 2.0 µm per column, all at l = 0.45 µm. A column
is 1.43 µm wide.

| Stage | Columns | NMOS W/L (µm) | PMOS W/L (µm) | Drives |
|---|---|---|---|---|
| 1 | 4 | 4 / 0.45 | 8 / 0.45 | stage 2, a fan-out of 4 |
| 2 | 16 | 16 / 0.45 | 32 / 0.45 | the slice column, 258 fF, a fan-out of 2.1 |

The buffer takes 20 columns, about 29 µm. The fan-outs count 7.85 fF for the
gate of one column (2.69 fF NMOS and 5.17 fF PMOS), from the same
full-inversion estimate that clock_load uses for the slice. The CLK pin sees
four columns, about 31 fF.

### Load

The load is the CLK input of fifteen extracted slices plus the clock wiring of
the top. Every figure in this part is printed by

    signoff extract signoff/flash_adc.toml adc_slice
    python3 -m lyncor.studies.clock_load --corner tt --corner ff_hot --corner ss_cold

The first command writes build/extracted/adc_slice.spice, which the script
reads. The script takes about 33 s of CPU time for the three corners. The
figures are for the comparator tail of 0.5 µm by 0.45 µm. With the earlier
tail of 2 µm the largest slice load was 14.65 fF (ff_hot) and the column
303 fF.

The slice's CLK input is measured in two ways. The first sums the extracted
capacitance from every piece of the CLK net (CLK and CLK__*) to other nets.
It then adds the gate capacitance of the five devices whose gate is on CLK,
the tail NMOS and the four precharge PMOS, at full inversion, Cox·W·(L + 2·lov)
with tox and lov from the kit's sg13g2_moshv_mod.lib.

| Part | Capacitance (fF) |
|---|---|
| Extracted capacitance of the CLK net | 5.50 |
| Gates at full inversion | 5.49 |
| Sum | 10.99 |

The second method drives CLK of the extracted slice from an ideal source with
0.25 ns ramps, with VIN at 1.66 V and VREF at 1.65 V. The source current is
integrated over the rising and over the falling edge of the second cycle, each
over its whole half period, so that the decision and the precharge settle
inside the window. C is that charge divided by VDD. The script refuses a run
in which the current still flowing at the end of a window would add more than
1 % to the charge, because that is a DC path rather than a load.

| Corner | Rising edge (fF) | Falling edge (fF) |
|---|---|---|
| tt | 11.39 | 11.38 |
| ff_hot | 11.65 | 11.66 |
| ss_cold | 11.14 | 11.14 |

The sum reads 3.5 % below the simulation at tt. With the 2 µm tail it read
4 % above, because the tail's channel is not inverted over the whole swing,
and the narrower tail leaves little of that excess. What makes up the
remaining difference has not been broken down. The input difference does not
matter. A probe that ran the same deck (clock_load.charge_deck) on the
extracted slice at tt with VIN at 1.64 V, 1.65 V and 1.66 V gave the same
figures within 0.01 fF.

### Wiring of the top

The slices are stacked at the pitch of the ladder taps. The script reads that
pitch from the TAP1 to TAP15 labels in build/gds/ladder.gds (18.0 µm) and
checks that the slice in build/gds/adc_slice.gds (17.18 µm tall) fits in it.
The top is not drawn yet, so its clock wiring is assumed as follows, and you
should compare it with the real top once that exists.

- A spine on Metal2, 1.0 µm wide, runs beside the slice column from the
  buffer at the bottom to the top slice, with other Metal2 at 1.0 µm on both
  sides. Each slice adds one pitch of it.
- Each slice gets a branch on Metal4, 0.5 µm wide, from the spine to its CLK
  pin, over the slice's own Metal3. It runs from the pin to the slice's right
  edge and 1 µm beyond, 14.73 µm in all.

The rules are taken from the kit's Magic extraction file
(libs.tech/magic/ihp-sg13g2-extract.tech), in its nominal, maximum and
minimum variants, which go with the typ, wcs and bcs corners. The spine counts
its area, both fringes and the sidewall coupling to both neighbours. The
branch counts its overlap of Metal3 over its full width and both fringes. The
branch's own resistance is left out. It is about 3 Ω of Metal4 plus about
30 Ω of via stacks with single cuts, which delays one slice by about 0.5 ps.

| Variant | Metal2 (Ω/sq) | Spine R per pitch (Ω) | Spine C (fF) | Branch C (fF) | Wiring C per slice (fF) |
|---|---|---|---|---|---|
| typ | 0.088 | 1.58 | 3.11 | 1.96 | 5.06 |
| wcs | 0.103 | 1.85 | 3.41 | 2.15 | 5.56 |
| bcs | 0.073 | 1.31 | 2.80 | 1.76 | 4.56 |

The spine figure is on the high side. Magic shields part of the fringe by the
neighbours, while the estimate adds the full fringe to the sidewall coupling.
test_spine_rule_against_magic in tests/test_clock.py draws a Metal2 wire of
270 µm × 1 µm and extracts it with Magic and the kit's rules. On its own it
gave 23.77 fF (88.0 aF/µm, against 87.8 aF/µm from the rules). Between two
neighbours at 1 µm it gave 31.96 fF (118 aF/µm), against 172.5 aF/µm from
the estimate, so the spine is counted about 1 fF per slice high.

The clock bench loads each tap with the largest simulated slice load
(11.66 fF, ff_hot) plus the wcs wiring (5.56 fF), 17.2 fF a tap and 258 fF
for the column, behind 1.85 Ω per section. The plan's 0.4 pF was a rougher
estimate. The same load is used at every corner. With its own slice load
(11.14 fF) the ss_cold edge on the schematic reads 0.218 ns instead of
0.223 ns, in a probe run as
`signoff sim signoff/flash_adc.toml clock --schematic --corner ss_cold --at cslice=11.14f`.

### Clock bench

benches/clock.sp drives CLK from an ideal pulse source at VDD and 10 MHz, with
1 ns edges, through 100 Ω. It instantiates clock_buffer by name and loads
SLICE_CLK with fifteen RC sections, one per slice pitch, with a resistor of
rwire followed by a capacitor of cslice + cwire to ground. The deck runs two
cycles and measures the second at the last tap, the far slice.

| Figure | Meaning |
|---|---|
| rise_ns | 10 % to 90 % of VDD at the far slice, rising edge |
| fall_ns | 90 % to 10 % of VDD at the far slice, falling edge |
| edge_ns | the larger of the two, judged by the row clock_edge (at most 0.3 ns) |
| delay_ns | CLK at the buffer input crossing VDD/2 rising, to the far slice crossing VDD/2 rising |

delay_ns is the buffer's share of the t_valid budget (2 ns). The deck prints
none of the figures when a level is not crossed, when the far slice is not
low at the rising CLK edge and high at the falling one (as with an odd number
of stages), or when the rising edge has not reached 90 % by the falling CLK
edge. It runs with 10 ps steps. In a probe at ss_cold with the first sizing
(1, 3, 8 and 20 columns), 5 ps steps gave the same edges within 1 ps, and
50 ps steps read them up to 17 ps slow.

tests/test_clock.py runs the deck with stand-ins for the buffer, made of two
switches with set resistances. The edges and the delay agree with the hand
calculation of the column's far-end time constant within 3 %. The larger edge
is taken in both orders, and a swing that ends at 89 % of VDD, a rise that runs
past the high phase, an inverting chain and a stuck output all leave the
figures unprinted. The same file checks the load script against hand
calculations, linear and direction-dependent stand-in loads, a DC path just
past the 1 % bound and garbled netlists, tech files and layouts.

### Sizing

The trials ran on the schematic at ss_cold, the slowest corner, with

    python3 -m lyncor.netlist.write clock_buffer --sizes FILE -o build/netlist/clock_buffer.spice
    signoff sim build/dev/clock.toml clock --schematic --corner ss_cold

build/dev/clock.toml is a development configuration (dev_clock) that
includes the locked limits, lists only clock_buffer and adds the clock bench
and the row clock_edge.
Every sizing keeps one NMOS finger of 1.0 µm and one PMOS finger of 2.0 µm per
column. The trials ran with the load of the earlier 2 µm tail (cslice =
14.65f, 303 fF for the column), and the sizes were kept when the tail was
narrowed.

| Columns per stage | Columns in all | rise_ns | fall_ns | edge_ns | delay_ns |
|---|---|---|---|---|---|
| 1, 3, 8, 20 (first sizes) | 32 | 0.191 | 0.140 | 0.191 | 0.560 |
| 1, 3, 7, 16 | 27 | 0.226 | 0.159 | 0.226 | 0.557 |
| 1, 3, 6, 16 | 26 | 0.228 | 0.164 | 0.228 | 0.555 |
| 1, 3, 6, 15 | 25 | 0.239 | 0.169 | 0.239 | 0.556 |
| 1, 2, 4, 16 | 23 | 0.237 | 0.184 | 0.237 | 0.545 |
| 1, 2, 5, 15 | 23 | 0.243 | 0.176 | 0.243 | 0.542 |
| 1, 2, 6, 14 | 23 | 0.254 | 0.176 | 0.254 | 0.549 |
| 4, 18 | 22 | 0.233 | 0.194 | 0.233 | 0.394 |
| 4, 17 | 21 | 0.241 | 0.196 | 0.241 | 0.389 |
| 5, 16 | 21 | 0.243 | 0.188 | 0.243 | 0.348 |
| 4, 16 (in use) | 20 | 0.249 | 0.199 | 0.249 | 0.384 |
| 3, 16 | 19 | 0.258 | 0.216 | 0.258 | 0.437 |
| 4, 15 | 19 | 0.259 | 0.202 | 0.259 | 0.379 |
| 2, 8 | 10 | 0.428 | 0.304 | 0.428 | 0.475 |

The rising edge is the slower one in every trial, because at ss and -40 °C a
PMOS finger of 2 µm is weaker than an NMOS finger of 1 µm. The last stage sets
the edge almost alone, and 16 columns are the fewest that keep it within
0.25 ns behind a first stage of four. Four stages need about the same last
stage (15 or 16 columns), so the two stages in front of it only add columns
and delay. Two stages of 4 and 16 columns are therefore used, the fewest
columns of any trial within 0.25 ns. The second stage's fan-out, 2.4 in the
trials, is set by the edge, not by the delay.

### Results on the schematic

These figures come from

    signoff sim signoff/flash_adc.toml clock --schematic -j 3

with the sizes in use and cslice = 11.66f. The command took 19 s of CPU time
for the three corners, measured with /usr/bin/time.

| Corner | rise_ns | fall_ns | edge_ns | delay_ns |
|---|---|---|---|---|
| tt | 0.205 | 0.182 | 0.205 | 0.347 |
| ff_hot | 0.211 | 0.197 | 0.211 | 0.357 |
| ss_cold | 0.223 | 0.183 | 0.223 | 0.369 |

The ff_hot edge is slower than the tt edge, because the loss of mobility at
125 °C outweighs the fast process and the 3.6 V supply. With the 2 µm tail's
load the schematic gave edge_ns of 0.227, 0.231 and 0.249 ns at tt, ff_hot and
ss_cold, in the runs of build/dev/clock.toml on 2026-12-23. The layout adds
wiring on SLICE_CLK and on the node between the stages, which the extracted
figures below include.

### Results after extraction

These figures come from

    signoff sim signoff/flash_adc.toml clock -j 3

on the netlist that signoff extracted from the clock_buffer layout with
parasitics = "rc", and cslice = 11.66f. The command took 25 s of CPU time for
the three corners, measured with /usr/bin/time.

| Corner | rise_ns | fall_ns | edge_ns | delay_ns |
|---|---|---|---|---|
| tt | 0.216 | 0.194 | 0.216 | 0.363 |
| ff_hot | 0.221 | 0.208 | 0.221 | 0.370 |
| ss_cold | 0.235 | 0.198 | 0.235 | 0.389 |

The layout's wiring adds about 0.01 ns to each edge, so the row clock_edge
passes at every corner with 0.065 ns to spare at ss_cold. The clean-clone CI
run of commit ae26a76 (`bash .ci/run`, 2026-12-23) predates the tail change
and ran with cslice = 14.65f. It gave edge_ns of 0.238, 0.241 and 0.261 ns and
delay_ns of 0.376, 0.382 and 0.404 ns at tt, ff_hot and ss_cold.

## Results of the logic after extraction

The clean-clone CI run of commit ae26a76 gave the following for the gate
cells and the back end. The gate cells, gate_row, backend and clock_buffer
passed drc, lvs and pex. The run predates the tail change, which touches none
of these cells or their benches.

| Corner | gate_errors | backend_errors | t_backend_ns | t_backend_min_ns |
|---|---|---|---|---|
| tt | 0 | 0 | 1.753 | 0.967 |
| ff_hot | 0 | 0 | 1.724 | 0.971 |
| ss_cold | 0 | 0 | 1.994 | 1.065 |

The back end settles within 2 ns at ss_cold, well inside the 8 ns that the
t_valid budget gives to the latch and the logic. Together with the clock
buffer's 0.37 ns at ff_hot (delay_ns of the extracted clock bench above), D
can change no sooner than about 1.34 ns after a rising clock edge there,
before any slice delay is counted. The back-end bench takes about
4.4 CPU-minutes a corner, 13.3 in all.
