"""Kickback study of the tap and VIN capacitors"""
import argparse
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lyncor.analysis import kickback
from lyncor.studies.moscap_cv import TAPS
from lyncor.studies.offset_study import MODELS, corners, run_deck
from lyncor.analysis.waves import WaveError, load
from lyncor.netlist import write

PARKED = (1, 8, 15)
PARK_OFFSET = 1e-3
TOGGLE_EDGES = 6
PARKED_EDGES = 3
PERIOD = 100e-9

# gate area per pF at the least corner, from the C-V study of each cell's finger (14.8 um wide,
# 2.1 um long for taps 1 and 2 and 4.2 um for the others, 1 MHz)
AREA_PER_PF = {"tap_cap_1": 266.9, "tap_cap_2": 244.7, "tap_cap": 244.7}
CMIM_DENSITY = 1.5e-3
CMIM_UNITS = 4


def array_netlist(tap_pf, reservoir_pf):
    """Ladder, tap capacitors, VIN reservoir and fifteen slices from the cells' own templates."""
    cells = [write.render("adc_slice", write.load_sizes("adc_slice")), write.render("ladder", write.load_sizes("ladder"))]

    # tap capacitors scaled to the case
    tap_sizes = write.load_sizes("tap_cap")
    for name, area in AREA_PER_PF.items():
        tap_sizes[name]["area"] = area * tap_pf
        cells.append(write.render("tap_cap", tap_sizes, name))

    # reservoir of square units
    side = round(math.sqrt(reservoir_pf * 1e-12 / CMIM_DENSITY / CMIM_UNITS * 1e12), 2)
    reservoir = {"vin_reservoir": {"w": side, "l": side, "units": CMIM_UNITS}}
    cells.append(write.render("vin_reservoir", reservoir))

    # the array
    taps = " ".join(f"tap{k}" for k in range(1, 16))
    lines = [".subckt kick_array VIN VREFP VREFN CLK VDDA VSSA VDDD VSSD",
             f"XLADDER VREFN {taps} VREFP VSSA ladder",
             "XRESERVOIR VIN VSSA vin_reservoir"]
    for k in range(1, 16):
        cell = {1: "tap_cap_1", 2: "tap_cap_2"}.get(k, "tap_cap")
        lines.append(f"XCAP{k} tap{k} VSSA {cell}")
        lines.append(f"XSLICE{k} VIN tap{k} CLK t{k} VDDD VSSD adc_slice")
    lines.append(".ends kick_array")
    return "\n".join(cells + lines)


def deck(netlist, corner):
    vdd = corner["vdd"]
    saved = " ".join(["v(clk) v(vin)"] + [f"v(xdut.tap{k})" for k in range(1, 16)])
    parked = []
    for k in PARKED:
        level = TAPS[k] + PARK_OFFSET
        parked.append(f"""alterparam vlow = {level}
alterparam vhigh = {level}
reset
tran 0.1n {PARKED_EDGES * PERIOD * 1e9:g}n
wrdata parked{k}.txt v(clk) v(vin) v(xdut.tap{k}) v(xdut.xslice{k}.s) v(xdut.xslice{k}.r)""")
    parked_runs = "\n".join(parked)
    return f"""* kickback study
.lib {MODELS}/cornerMOShv.lib mos_{corner['process']}
.lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}
.lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}
.temp {corner['temp']}
.options klu rshunt=1e12
.param vlow=0.65 vhigh=2.65
{netlist}

* supplies, references and clock
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp 0 2.65
VREFN vrefn 0 0.65
VCLK clk 0 PULSE(0 {vdd} 5n 0.3n 0.3n 49.7n 100n)

* VIN toggles across full scale 5 ns after each rising edge
VSRC source 0 PULSE({{vlow}} {{vhigh}} 10n 1n 1n 99n 200n)
RSRC source vin 1k
XDUT vin vrefp vrefn clk vdda 0 vddd 0 kick_array

.control
set noaskquit
set wr_vecnames
set wr_singlescale
tran 0.1n {TOGGLE_EDGES * PERIOD * 1e9:g}n
wrdata toggle.txt {saved}
{parked_runs}
.endc
.end
"""


def figures(folder, vdd):
    """settle_lsb over the toggling run and vin_error_lsb at each parked tap."""
    taps = [f"v(xdut.tap{k})" for k in range(1, 16)]
    toggle = load(folder / "toggle.txt", ["v(clk)"] + taps)
    result = {"settle_lsb": kickback.settle_lsb(toggle, taps, "v(clk)", vdd)}
    for k in PARKED:
        nodes = ["v(clk)", "v(vin)", f"v(xdut.tap{k})", f"v(xdut.xslice{k}.s)", f"v(xdut.xslice{k}.r)"]
        waves = load(folder / f"parked{k}.txt", nodes)
        result[f"vin_error_lsb_tap{k}"] = kickback.vin_error_lsb(waves, *nodes[1:], "v(clk)", vdd)
        result[f"input_error_lsb_tap{k}"] = kickback.input_error_lsb(waves, *nodes[1:], "v(clk)", vdd, PARK_OFFSET)
    return result


def run(text, folder, vdd):
    run_deck(text, folder)
    try:
        return figures(folder, vdd)
    except WaveError as error:
        return str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="kickback of fifteen schematic slices on the ladder")
    parser.add_argument("--tap", default="0.5,1,2", help="tap capacitances in pF")
    parser.add_argument("--ratio", default="15", help="reservoir over tap capacitance")
    parser.add_argument("--corners", default="tt,ff_hot,ss_cold")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--keep", help="folder for the runs, kept afterwards")
    args = parser.parse_args(argv)
    cases = [(float(tap), float(ratio)) for tap in args.tap.split(",") for ratio in args.ratio.split(",")]
    names = args.corners.split(",")

    # one ngspice run a case and corner
    print("| Tap (pF) | Reservoir (pF) | Corner | settle (LSB) | "
          + " | ".join(f"vin_error tap {k} (LSB)" for k in PARKED) + " | "
          + " | ".join(f"input error tap {k} (LSB)" for k in PARKED) + " |")
    print("|---" * (4 + 2 * len(PARKED)) + "|", flush=True)
    failed = 0
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.jobs) as pool:
        base = Path(args.keep) if args.keep else Path(scratch)
        jobs = {}
        for tap_pf, ratio in cases:
            netlist = array_netlist(tap_pf, tap_pf * ratio)
            for name in names:
                corner = corners()[name]
                folder = base / f"tap{tap_pf:g}_ratio{ratio:g}_{name}"
                jobs[(tap_pf, ratio, name)] = pool.submit(run, deck(netlist, corner), folder, corner["vdd"])
        for (tap_pf, ratio, name), job in jobs.items():
            result = job.result()
            if isinstance(result, str):
                failed += 1
                print(f"| {tap_pf:g} | {tap_pf * ratio:g} | {name} | failed: {result} |", flush=True)
                continue
            errors = " | ".join(f"{result[f'{figure}_lsb_tap{k}']:.3f}" for figure in ("vin_error", "input_error")
                                for k in PARKED)
            print(f"| {tap_pf:g} | {tap_pf * ratio:g} | {name} | {result['settle_lsb']:.3f} | {errors} |", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
