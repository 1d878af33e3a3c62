"""The slice offset bench's inputs at the decision, for comparison with the ADC top

Runs as the command of the bench slice_kick in lyncor/studies/slice_kick.toml
(signoff sim lyncor/studies/slice_kick.toml slice_kick --at vcm=...), on the
extracted adc_slice. It drives the slice through the offset bench's input
networks (benches/offset.sp) with VIN PARK above VREF, runs two evaluations
as the offset bench does, and prints for the second

    ref_residue_mv   VREF's pin just before the edge against its source: the
                     residue of the first evaluation's kicks on the tap side
    vin_residue_mv   the same for VIN
    vin_change_mv    the change of the gate-to-gate difference (VIN-side gates
                     less VREF-side gates, each the mean of its pieces) from
                     LEAD before the edge to the moment S or R crosses VDD/2
    decide_ns        the edge to that moment

which the decision bench prints for the slices of the top as tap_shift_mv_K
and vin_change_mv_K. rtap_scale (from --at, default 1) multiplies the offset
bench's tap resistance.
"""
import argparse
import os
import sys
from pathlib import Path

from lyncor.analysis.command import run_ngspice, signoff_arguments
from lyncor.analysis.kickback import LEAD, KickbackError, decision, value_at
from lyncor.analysis.network import Netlist, NetlistError, family
from lyncor.analysis.waves import WaveError, interpolated_crossings, load

PARK = 0.5e-3
WAVES = "slice_kick.txt"


def gates(text):
    """Gate pieces of the input pair's VIN side and VREF side."""
    netlist = Netlist(text)
    found = {"VIN": set(), "VREF": set()}
    for name, nodes, _ in netlist.devices("sg13_hv_nmos"):
        drain, gate, source, _ = nodes
        if family(gate) in found and "tail" in (family(drain), family(source)):
            found[family(gate)].add(gate)
    if not found["VIN"] or not found["VREF"]:
        raise NetlistError("no input pair on the tail in the netlist")
    return {side: sorted(pieces) for side, pieces in found.items()}


def deck(header, netlist, pieces, vcm, rtap_scale):
    means = []
    for side in ("VIN", "VREF"):
        terms = " + ".join(f"v(xdut.{piece})" for piece in pieces[side])
        means.append(f"let gate_{side.lower()} = ({terms}) / {len(pieces[side])}")
    return "\n".join([
        "* slice_kick study, written by lyncor/studies/slice_kick.py",
        f".include {header}",
        f".include {netlist}",
        ".param rsegment=1.25k tap='({vcm} - 0.65) / 0.125'".format(vcm=vcm),
        f".param rtap='{rtap_scale} * rsegment * tap * (16 - tap) / 16' ctap=1.5p rvin=15k cvin=2p",
        ".options reltol=3e-5",
        "VDD vddd 0 {vdd}",
        "VCLK clk 0 PULSE(0 {vdd} 5n 0.3n 0.3n 49.7n 100n)",
        f"VSVIN source_vin 0 {vcm + PARK}",
        "RVIN source_vin vin {rvin}",
        "CVIN vin 0 {cvin}",
        f"VSREF source_ref 0 {vcm}",
        "RREF source_ref vref {rtap}",
        "CREF vref 0 {ctap}",
        "XDUT vin vref clk t vddd 0 adc_slice",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.02n 160n",
        *means,
        f"wrdata {WAVES} v(clk) v(vin) v(vref) v(xdut.s) v(xdut.r) gate_vin gate_vref",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def figures(waves, vcm, vdd):
    time = waves["time"]
    edges = interpolated_crossings(time, waves["v(clk)"], vdd / 2, rising=True)
    falls = interpolated_crossings(time, waves["v(clk)"], vdd / 2, rising=False)
    if len(edges) < 2:
        raise KickbackError("the second evaluation is missing")
    edge = edges[1]
    stop = falls[falls > edge][0] if len(falls[falls > edge]) else time[-1]
    before = edge - LEAD
    moment = decision(waves, "v(xdut.s)", "v(xdut.r)", edge, stop, vdd)
    gap = value_at(waves, "gate_vin", before) - value_at(waves, "gate_vref", before)
    after = value_at(waves, "gate_vin", moment) - value_at(waves, "gate_vref", moment)
    return {
        "ref_residue_mv": (value_at(waves, "v(vref)", before) - vcm) * 1e3,
        "vin_residue_mv": (value_at(waves, "v(vin)", before) - vcm - PARK) * 1e3,
        "vin_change_mv": (after - gap) * 1e3,
        "decide_ns": (moment - edge) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    signoff_arguments(parser)
    parser.add_argument("--vcm", type=float, default=float(os.environ.get("SIGNOFF_VCM") or 0))
    parser.add_argument("--rtap-scale", type=float, default=float(os.environ.get("SIGNOFF_RTAP_SCALE") or 1))
    args = parser.parse_args(argv)
    try:
        if not (args.netlist and args.header and args.dir and args.vdd > 0 and args.vcm > 0):
            raise NetlistError("the netlist, header, run folder, supply and vcm are all needed")
        folder = Path(args.dir)
        pieces = gates(Path(args.netlist).read_text())
        text = deck(Path(args.header).resolve(), Path(args.netlist).resolve(), pieces, args.vcm, args.rtap_scale)
        (folder / WAVES).unlink(missing_ok=True)
        run_ngspice(folder, "slice_kick.sp", text, NetlistError)
        columns = ["time", "v(clk)", "v(vin)", "v(vref)", "v(xdut.s)", "v(xdut.r)", "gate_vin", "gate_vref"]
        values = figures(load(folder / WAVES, columns, exact=True), args.vcm, args.vdd)
    except (OSError, NetlistError, KickbackError, WaveError) as error:
        print(f"slice_kick: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
