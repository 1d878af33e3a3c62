"""decision bench: VIN against the taps at the decision, on the rc view of the ADC top

A command bench of flash_adc_rc. It reads the rc netlist ($SIGNOFF_NETLIST)
for the input gates of slices 1, 8 and 15 and the reservoir's cap_cmim
units, writes one deck in $SIGNOFF_DIR, runs it in ngspice and prints

    vin_error_lsb      worst over the parked taps of |vin_change_mv_K| in LSB
    vin_change_mv_K    for VIN parked at tap K: the change of comparator K's
                       gate-to-gate difference (VIN-side gates less tap-side
                       gates, each the mean of its pieces) from LEAD before
                       its slice clock rises to the moment S or R of that
                       slice first crosses VDD/2
    gap_mv_K           that difference just before the edge; the run fails
                       where it is larger than PARK_MV
    tap_shift_mv_K     the tap-side gates just before the edge against the
                       ideal tap VREFN + K LSB: the residue of earlier kicks
                       and the ladder's own error, which moves transition K
    decide_ns_K        slice clock edge to that decision
    peak_ma_K          the peak current into the reservoir's bottom plates
                       (the sum over its units) between that edge and the
                       falling one
    drop_mv_K          the change of the same difference from LEAD before
                       the edge to the moment of that peak, where the plates'
                       return drop is largest
    code_errors        conversions 25 mV below or above a transition whose
                       D[3:0] differs from the ideal code of VIN sampled at
                       the 50 % point of the rising CLK
    code_N, vin_N      each conversion's code and sampled VIN; the parked
                       conversions sit within 2 mV of a tap, so their codes
                       are printed but not judged

The transient has no reset, because an operating point on rc can take 89 s.
Conversion 0 only sets the latches. VIN comes from its source through
1 kOhm, as in the product. The bench's fixture (ideal elements, in the deck
only) places each level within one cycle: a 10 ohm path (BFAST), on only
inside the precharge from 5 ns after the falling edge to 1.5 ns before the
rising one, moves VIN to the source. The source is the conversion's ideal
level, except at a parked tap: the taps still carry part of the last
falling edge's kick there (about 17 mV at tap 8 at tt), so the source is a
hold of the mean of the tap-side gates, tracked until 1 ns before the edge,
plus PARK. From the rising edge on only the 1 kOhm drives VIN, from a
source that does not move.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lyncor.analysis.command import run_ngspice, signoff_arguments
from lyncor.analysis.kickback import LEAD, KickbackError, decision, rising_edges, value_at
from lyncor.analysis.network import Netlist, NetlistError, family
from lyncor.analysis.return_path import MIM, input_gates, mos
from lyncor.analysis.waves import WaveError, interpolated_crossings, load

VREFN, VREFP = 0.65, 2.65
LSB = (VREFP - VREFN) / 16
PERIOD = 100e-9
DELAY = 5e-9
EDGE = 1e-9
PARKED = (1, 8, 15)
# VIN parks this far above its tap, and must be within PARK_MV of it
PARK = 0.5e-3
PARK_MV = 2.0
# largest transient step
MAX_STEP = "0.5n"
# levels on each side of a transition for the code check
SIDE = 25e-3
# fast settling path of the bench, on only inside the precharge
FAST_SIEMENS = 0.1
FAST_FROM = 5e-9
FAST_BEFORE = 1.5e-9
# The hold follows the parked tap's gates (5 mS into 1 pF) from the start of
# the window until just before the edge; VIN follows the hold once it has
# caught up. The taps still settle from the last falling edge's kick there,
# by about 0.3 mV/ns at tap 8 at tt, so the hold is taken late.
TRACK_SIEMENS = 5e-3
TRACK_BEFORE = 1e-9
PARK_AFTER = 5e-9
RAMP = 1e-9
WAVES = "decision.txt"


class DecisionError(WaveError):
    pass


def levels():
    """(level, parked tap or None) of each conversion; conversion 0 only sets the latches."""
    plan = []
    for k in PARKED:
        tap = VREFN + k * LSB
        plan += [(tap + PARK, k), (tap - SIDE, None), (tap + SIDE, None)]
    return [plan[0]] + plan


def probes(text):
    """Gate pieces of each parked slice's two sides, its S and R nodes, and the reservoir's units."""
    netlist = Netlist(text)
    devices = mos(netlist)
    nodes = {node for _, terminals, _, _ in netlist.instances for node in terminals}
    nodes |= {node for a, b, _ in netlist.resistors for node in (a, b)}
    found = {}
    for k in PARKED:
        sides = {side: sorted(input_gates(devices, k, side)) for side in ("VIN", "tap")}
        latch = {}
        for name in ("s", "r"):
            node = f"xslice{k}_{name}"
            if node not in nodes:
                raise NetlistError(f"slice {k} has no node {node}")
            latch[name] = node
        found[k] = {"VIN": sides["VIN"], "tap": sides["tap"], **latch}
    units = [name for name, terminals, _ in netlist.devices(MIM)
             if family(terminals[0]) == "VIN" and family(terminals[-1]) == "VSSA"]
    if not units:
        raise NetlistError("no cap_cmim between VIN and VSSA")
    return found, units


def edge_start(n):
    """Where CLK starts to rise for conversion n."""
    return DELAY + n * PERIOD


def fast_start(n):
    """Start of the precharge window before conversion n, in which VIN moves to its level."""
    return edge_start(n - 1) + PERIOD / 2 + FAST_FROM


def pwl(start, windows, high):
    """PWL points of a level that is high inside each window and 0 outside, with RAMP edges."""
    points = [(0.0, start)]
    for begin, end in windows:
        points += [(begin, 0.0), (begin + RAMP, high), (end - RAMP, high), (end, 0.0)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def level_pwl(plan):
    """VIN's ideal level of each conversion, from the start of its window."""
    points = [(0.0, plan[0][0])]
    for n in range(1, len(plan)):
        points += [(fast_start(n), plan[n - 1][0]), (fast_start(n) + RAMP, plan[n][0])]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def fixture(plan, found):
    """Bench elements that move VIN to each level, or to just above the parked tap, before each edge."""
    parked = [n for n in range(1, len(plan)) if plan[n][1] is not None]
    fast = [(fast_start(n), edge_start(n) - FAST_BEFORE) for n in range(1, len(plan))]
    park = [(fast_start(n) + PARK_AFTER, fast_start(n + 1) if n + 1 < len(plan) else edge_start(len(plan)))
            for n in parked]
    lines = [
        "* fixture: VIN's ideal level, and a track-and-hold of the parked tap's gates that VIN follows instead",
        f"VLEVEL level 0 PWL({level_pwl(plan)})",
        f"VPARK park 0 PWL({pwl(0.0, park, 1.0)})",
    ]
    terms = []
    for k in PARKED:
        windows = [(fast_start(n), edge_start(n) - TRACK_BEFORE) for n in parked if plan[n][1] == k]
        gates = found[k]["tap"]
        mean = "(" + " + ".join(f"v(xdut.{node})" for node in gates) + f") / {len(gates)}"
        lines.append(f"VTRACK{k} track{k} 0 PWL({pwl(0.0, windows, TRACK_SIEMENS)})")
        terms.append(f"v(track{k}) * ({mean} - v(held))")
    lines += [
        "BTRACK 0 held I = " + " + ".join(terms),
        "CHELD held 0 1p",
        f"BSOURCE source 0 V = v(level) + v(park) * (v(held) + {PARK:g} - v(level))",
        "RSOURCE source vin 1k",
        "* a 10 ohm path that moves VIN to the source inside the precharge only",
        f"VFAST fast 0 PWL({pwl(0.0, fast, FAST_SIEMENS)})",
        "BFAST source vin I = v(fast) * (v(source) - v(vin))",
    ]
    return lines


def deck(header, netlist, found, units, plan):
    stop = DELAY + len(plan) * PERIOD
    lets, columns = [], ["v(clk)", "v(vin)", "v(d3)", "v(d2)", "v(d1)", "v(d0)", "v(xdut.slice_clk)"]
    for k, nodes in found.items():
        for side in ("VIN", "tap"):
            pieces = " + ".join(f"v(xdut.{node})" for node in nodes[side])
            lets.append(f"let gate_{side.lower()}_{k} = ({pieces}) / {len(nodes[side])}")
            columns.append(f"gate_{side.lower()}_{k}")
        columns += [f"v(xdut.{nodes['s']})", f"v(xdut.{nodes['r']})"]
    # kit's cap_cmim: R1 from PLUS into the capacitor, so -i(R1) flows into MINUS from the wiring
    currents = " + ".join(f"@r.xdut.{unit.lower()}.r1[i]" for unit in units)
    lets.append(f"let iplates = -({currents})")
    columns.append("iplates")
    saves = [c for c in columns if c.startswith("v(")]
    for nodes in found.values():
        saves += [f"v(xdut.{node})" for side in ("VIN", "tap") for node in nodes[side]]
    saves += [f"@r.xdut.{unit.lower()}.r1[i]" for unit in units]
    lines = [
        "* decision bench, written by lyncor/analysis/decision.py",
        f".include {header}",
        f".include {netlist}",
        "* trtol = 1 keeps the steps short at the clock edges (doc/adc_top.md, Convergence). The step is",
        "* held to 0.5 ns because with 2 ns comparator 1's slow regeneration at ss_cold took one step from",
        "* under 0.1 V to about 0.5 V and the next step then stopped with timestep too small, with either",
        "* integration method and with gmin = 1e-13 (doc/adc_top.md, decision bench, Stops).",
        ".options trtol=1 gmin=1e-13",
        "VDDA vdda 0 {vdd}",
        "VDDD vddd 0 {vdd}",
        f"VREFP vrefp 0 {VREFP}",
        f"VREFN vrefn 0 {VREFN}",
        f"VCLK clk 0 PULSE(0 {{vdd}} {DELAY:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        *fixture(plan, found),
        "XDUT vin vrefp vrefn clk d3 d2 d1 d0 vdda 0 vddd 0 flash_adc_rc",
        "CD3 d3 0 50f", "CD2 d2 0 50f", "CD1 d1 0 50f", "CD0 d0 0 50f",
        ".save " + " ".join(saves),
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5n {stop:.6g} 0 {MAX_STEP}",
        *lets,
        f"wrdata {WAVES} " + " ".join(columns),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["time"] + columns


def figures(waves, plan, vdd):
    time = waves["time"]
    half = vdd / 2
    edges = interpolated_crossings(time, waves["v(clk)"], half, rising=True)
    if len(edges) < len(plan):
        raise DecisionError(f"{len(edges)} rising CLK edges, {len(plan)} expected")
    if time[-1] < DELAY + len(plan) * PERIOD - 1e-12:
        raise DecisionError(f"the transient stopped at {time[-1]:.4g} s")
    slice_edges = rising_edges(waves, "v(xdut.slice_clk)", vdd)
    slice_falls = interpolated_crossings(time, waves["v(xdut.slice_clk)"], half, rising=False)

    values = {}
    errors = 0
    for n in range(1, len(plan)):
        sampled = value_at(waves, "v(vin)", edges[n])
        moment = DELAY + (n + 1) * PERIOD - 1e-9
        code = sum(weight * int(value_at(waves, f"v(d{bit})", moment) > half)
                   for bit, weight in ((3, 8), (2, 4), (1, 2), (0, 1)))
        ideal = min(15, max(0, int(np.floor((sampled - VREFN) / LSB))))
        values[f"code_{n}"] = code
        values[f"vin_{n}"] = sampled
        k = plan[n][1]
        if k is None:
            errors += code != ideal
            continue
        edge = slice_edges[(slice_edges > edges[n] - 2e-9) & (slice_edges < edges[n] + 10e-9)]
        if len(edge) != 1:
            raise DecisionError(f"conversion {n}: {len(edge)} slice clock edges near the CLK edge")
        edge = edge[0]
        later = slice_falls[slice_falls > edge]
        stop = later[0] if len(later) else time[-1]
        nodes = (f"gate_vin_{k}", f"gate_tap_{k}")
        gap = value_at(waves, nodes[0], edge - LEAD) - value_at(waves, nodes[1], edge - LEAD)
        if abs(gap) * 1e3 > PARK_MV:
            raise DecisionError(f"tap {k}: VIN is {gap * 1e3:.2f} mV from the tap before the edge, not within {PARK_MV} mV")
        set_node, reset_node = f"v(xdut.xslice{k}_s)", f"v(xdut.xslice{k}_r)"
        moment = decision(waves, set_node, reset_node, edge, stop, vdd)
        after = value_at(waves, nodes[0], moment) - value_at(waves, nodes[1], moment)
        window = np.flatnonzero((time >= edge) & (time <= stop))
        peak = window[np.argmax(waves["iplates"][window])]
        at_peak = value_at(waves, nodes[0], time[peak]) - value_at(waves, nodes[1], time[peak])
        values[f"gap_mv_{k}"] = gap * 1e3
        values[f"tap_shift_mv_{k}"] = (value_at(waves, nodes[1], edge - LEAD) - (VREFN + k * LSB)) * 1e3
        values[f"vin_change_mv_{k}"] = (after - gap) * 1e3
        values[f"decide_ns_{k}"] = (moment - edge) * 1e9
        values[f"peak_ma_{k}"] = float(waves["iplates"][peak]) * 1e3
        values[f"drop_mv_{k}"] = (at_peak - gap) * 1e3
    values["vin_error_lsb"] = max(abs(values[f"vin_change_mv_{k}"]) for k in PARKED) / (LSB * 1e3)
    values["code_errors"] = errors
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    signoff_arguments(parser)
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK") or 1 / PERIOD))
    parser.add_argument("--read", action="store_true", help="only read the waveforms that a run left in --dir")
    args = parser.parse_args(argv)
    try:
        if not args.netlist or not args.header or not args.dir or args.vdd <= 0:
            raise DecisionError("the netlist, header, run folder and supply are all needed")
        if abs(args.fclk * PERIOD - 1) > 1e-9:
            raise DecisionError(f"the bench runs at {1 / PERIOD:g} Hz, not at fclk = {args.fclk:g}")
        folder = Path(args.dir)
        plan = levels()
        found, units = probes(Path(args.netlist).read_text())
        text, columns = deck(Path(args.header).resolve(), Path(args.netlist).resolve(), found, units, plan)
        if not args.read:
            (folder / WAVES).unlink(missing_ok=True)
            run_ngspice(folder, "decision.sp", text, DecisionError)
        waves = load(folder / WAVES, columns, exact=True, error=DecisionError)
        values = figures(waves, plan, args.vdd)
    except (OSError, NetlistError, KickbackError, WaveError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
