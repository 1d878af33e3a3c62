"""Decision time of adc_slice sizings"""
import argparse
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lyncor.studies.offset_study import MODELS, corner_at, printed, run_deck
from lyncor.netlist import write

# The input steps from -dv to +dv between the two evaluations, so T must
# change at the second rising edge.
DECK = """* decision time of adc_slice
.lib {models}/cornerMOShv.lib mos_{process}
.temp {temp}
.param vdd={vdd}
.options reltol=3e-5 klu rshunt=1e12
{netlist}
VDD vddd 0 {{vdd}}
VCLK clk 0 PULSE(0 {{vdd}} 5n 0.3n 0.3n 49.7n 100n)
VIN vin 0 PWL(0 {before} 60n {before} 61n {after})
VREF vref 0 {vcm}
XDUT vin vref clk t vddd 0 adc_slice
.control
tran 0.02n 160n
meas tran delay_ns trig v(clk) val={half} rise=2 targ v(t) val={half} {edge}=1 td=100n
let decision_ns = delay_ns * 1e9
echo decision_ns = $&decision_ns
.endc
.end
"""


def deck(netlist, corner, vcm, dv):
    return DECK.format(models=MODELS, process=corner["process"], temp=corner["temp"], vdd=corner["vdd"],
                       netlist=netlist, before=vcm - dv / 2, after=vcm + dv / 2, vcm=vcm,
                       half=corner["vdd"] / 2, edge="rise" if dv > 0 else "fall")


def main(argv=None):
    parser = argparse.ArgumentParser(description="rising CLK to T of adc_slice sizings")
    parser.add_argument("sizes", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vcm", default="0.775,1.65,2.525")
    parser.add_argument("--dv", type=float, default=2e-3, help="input step in V, both signs are run")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    corner = corner_at(args.corner, args.temp, args.vdd)
    levels = [float(value) for value in args.vcm.split(",")]

    print(f"rising CLK to T at {corner['process']}, {corner['temp']:g} °C, {corner['vdd']:g} V, "
          f"input {args.dv * 1e3:g} mV")
    print("| Sizing | vcm (V) | T rising (ns) | T falling (ns) |")
    print("|---|---|---|---|")
    failed = 0
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.jobs) as pool:
        jobs = {}
        for path in args.sizes:
            with open(path, "rb") as handle:
                netlist = write.render("adc_slice", tomllib.load(handle))
            for vcm in levels:
                for sign in (1, -1):
                    folder = Path(scratch) / f"{Path(path).stem}_{vcm}_{sign}"
                    text = deck(netlist, corner, vcm, sign * args.dv)
                    jobs[path, vcm, sign] = pool.submit(run_deck, text, folder)
        for path in args.sizes:
            for vcm in levels:
                times = [printed(jobs[path, vcm, sign].result(), "decision_ns") for sign in (1, -1)]
                failed += times.count(None)
                cells = " | ".join("failed" if time is None else f"{time:.2f}" for time in times)
                print(f"| {Path(path).stem} | {vcm} | {cells} |", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
