"""return_path bench: the VIN reservoir's ground return and the VIN and tap paths

Reads the rc netlist of the ADC top ($SIGNOFF_NETLIST) and solves its
resistors as a network (lyncor/analysis/network.py). It prints

    return_ohm          the worst over the reservoir's cap_cmim units of the
                        resistance from the unit's bottom plate (MINUS) to the
                        tap capacitors' VSSA terminals, joined
    return_ohm_unit_N   the same for each unit, in the netlist's order
    vin_path_ohm_K      from the reservoir's top plates, joined, to the
                        VIN-side input gates of slice K, joined
    tap_path_ohm_K      from tap capacitor K's gates, joined, to the
                        tap-side input gates of slice K, joined

The tap capacitors are the NMOS whose gate is on a net tapK and whose drain
and source are on VSSA; their drain, source and bulk pieces on VSSA are their
VSSA terminals. Slice K's input devices are the NMOS whose source or drain is
on xsliceK_tail, with the gate on VIN or on tapK.
"""
import argparse
import sys
from pathlib import Path

from lyncor.analysis.network import Netlist, NetlistError, Network, family

NMOS = "sg13_hv_nmos"
MIM = "cap_cmim"
TAPS = 15


def reservoir_plates(netlist):
    """(top plate, bottom plate) of each cap_cmim between VIN and VSSA."""
    plates = []
    for name, nodes, _ in netlist.devices(MIM):
        if len(nodes) != 2:
            raise NetlistError(f"{name}: a cap_cmim with {len(nodes)} terminals")
        if family(nodes[0]) == "VIN" and family(nodes[1]) == "VSSA":
            plates.append((nodes[0], nodes[1]))
    if not plates:
        raise NetlistError("no cap_cmim between VIN and VSSA")
    return plates


def mos(netlist):
    """Drain, gate, source and bulk of each NMOS."""
    devices = []
    for name, nodes, _ in netlist.devices(NMOS):
        if len(nodes) != 4:
            raise NetlistError(f"{name}: an NMOS with {len(nodes)} terminals")
        devices.append(tuple(nodes))
    return devices


def tap_capacitors(devices, k):
    """Gate pieces and VSSA pieces of tap capacitor k."""
    gates, grounds = set(), set()
    for drain, gate, source, bulk in devices:
        if family(gate) == f"tap{k}" and family(drain) == "VSSA" and family(source) == "VSSA":
            gates.add(gate)
            grounds |= {node for node in (drain, source, bulk) if family(node) == "VSSA"}
    if not gates:
        raise NetlistError(f"no tap capacitor on tap{k}")
    return gates, grounds


def input_gates(devices, k, side):
    """Gate pieces of slice k's input devices on VIN (side "VIN") or on its tap (side "tap")."""
    net = "VIN" if side == "VIN" else f"tap{k}"
    tail = f"xslice{k}_tail"
    gates = {gate for drain, gate, source, _ in devices
             if family(gate) == net and tail in (family(drain), family(source))}
    if not gates:
        raise NetlistError(f"no {side}-side input device of slice {k} (gate on {net}, source on {tail})")
    return gates


def figures(text, taps=TAPS):
    netlist = Netlist(text)
    network = Network(netlist.resistors)
    devices = mos(netlist)
    plates = reservoir_plates(netlist)

    grounds = set()
    for k in range(1, taps + 1):
        grounds |= tap_capacitors(devices, k)[1]
    units = [network.resistance([bottom], grounds) for _, bottom in plates]

    values = {"return_ohm": max(units)}
    for n, ohms in enumerate(units, 1):
        values[f"return_ohm_unit_{n}"] = ohms
    tops = {top for top, _ in plates}
    for k in range(1, taps + 1):
        values[f"vin_path_ohm_{k}"] = network.resistance(tops, input_gates(devices, k, "VIN"))
        values[f"tap_path_ohm_{k}"] = network.resistance(tap_capacitors(devices, k)[0], input_gates(devices, k, "tap"))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the rc netlist of the ADC top")
    parser.add_argument("--taps", type=int, default=TAPS)
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        values = figures(text, args.taps)
    except (OSError, NetlistError) as error:
        print(f"return_path: {error}", file=sys.stderr)
        return 1
    for name, ohms in values.items():
        print(f"{name} = {ohms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
