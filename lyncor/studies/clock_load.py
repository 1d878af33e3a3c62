"""Clock load of the slice column"""
import argparse
import re
import sys
import tempfile
from pathlib import Path

from lyncor.studies.offset_study import KIT, MODELS, corners, printed, run_deck

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted" / "adc_slice.spice"
LADDER_GDS = ROOT / "build" / "gds" / "ladder.gds"
SLICE_GDS = ROOT / "build" / "gds" / "adc_slice.gds"
EXTRACT_TECH = KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"

SLICES = 15
EPSILON_OX = 3.9 * 8.854e-12
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?$")

# Oxide and overlap length of the hv devices, from sg13g2_moshv_mod.lib.
# lov shrinks by lov_extracted when pre_layout = 0, as on Magic's devices.
GATE = {
    "n": {"tox": 7.4256e-9, "lov": 63.866e-9, "lov_extracted": 10e-9},
    "p": {"tox": 6.945e-9, "lov": 34.71e-9, "lov_extracted": 24e-9},
}

# Top clock wiring for one slice pitch. The spine runs on Metal2 beside the
# column with quiet Metal2 at 1 um on both sides. Each slice gets a Metal4
# branch from the spine to its CLK pin over the slice's own Metal3.
SPINE_WIDTH = 1.0
SPINE_SPACE = 1.0
BRANCH_WIDTH = 0.5
BRANCH_GAP = 1.0

# Magic's variants for the kit's resistor and capacitor corners
CORNER_VARIANT = {"typ": "()", "wcs": "(hrhc)", "bcs": "(lrlc)"}

# Charge bench timing: the second cycle is integrated, each edge over its
# whole half period, so that the decision and precharge settle inside it.
PERIOD = 100e-9
EDGE = 0.25e-9
FIRST_EDGE = 5e-9
SETTLE_SHARE = 0.01


class LoadError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise LoadError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def on_net(node, net):
    """True for the net itself and for Magic's NET__piece names."""
    return node == net or node.startswith(net + "__")


def read_netlist(path):
    """Capacitors (a, b, farad) and MOS devices of an extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    capacitors, devices = [], []
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise LoadError(f"{path}: no subcircuit")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) < 4:
                raise LoadError(f"{path}:{number}: capacitor line too short")
            capacitors.append((fields[1], fields[2], spice_number(fields[3])))
        elif kind == "x" and len(fields) >= 6 and fields[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            try:
                devices.append({
                    "kind": "n" if fields[5] == "sg13_hv_nmos" else "p",
                    "gate": fields[2],
                    "w": spice_number(values["w"]),
                    "l": spice_number(values["l"]),
                    "m": spice_number(values.get("m", "1")),
                    "pre_layout": spice_number(values.get("pre_layout", "1")),
                })
            except KeyError as missing:
                raise LoadError(f"{path}:{number}: device without {missing}") from None
    if not capacitors or not devices:
        raise LoadError(f"{path}: {len(capacitors)} capacitors and {len(devices)} devices")
    return capacitors, devices


def wiring_capacitance(capacitors, net="CLK"):
    """Extracted capacitance from the net's pieces to every other net, in F."""
    total = 0.0
    for a, b, value in capacitors:
        if on_net(a, net) != on_net(b, net):
            total += value
    return total


def gate_capacitance(devices, net="CLK"):
    """Gate capacitance at full inversion, channel and both overlaps, in F."""
    total = 0.0
    for device in devices:
        if not on_net(device["gate"], net):
            continue
        oxide = GATE[device["kind"]]
        cox = EPSILON_OX / oxide["tox"]
        overlap = oxide["lov"] - (1 - device["pre_layout"]) * oxide["lov_extracted"]
        total += device["m"] * cox * device["w"] * (device["l"] + 2 * overlap)
    if total == 0:
        raise LoadError(f"no gate on {net}")
    return total


def read_tech(path=EXTRACT_TECH):
    """Metal resistance and capacitance rules of Magic's extract section, by variant.

    Sheet resistance is in ohm/sq, capacitance in aF/um^2 and aF/um.
    """
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no tech file")
    tables = {}
    variants = ["*"]
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "variants":
            variants = "".join(fields[1:]).split(",")
            continue
        if fields[0] == "resist" and len(fields) == 3 and "/metal" in fields[1]:
            key, value = ("resist", fields[1].split("/")[1]), float(fields[2]) / 1000
        elif fields[0] in ("defaultareacap", "defaultperimeter") and len(fields) == 4:
            key, value = (fields[0], fields[2]), float(fields[3])
        elif fields[0] == "defaultsidewall" and len(fields) == 5:
            key, value = (fields[0], fields[2]), (float(fields[3]), float(fields[4]))
        elif fields[0] in ("defaultoverlap", "defaultsideoverlap") and len(fields) == 6:
            key, value = (fields[0], fields[2], fields[4]), float(fields[5])
        else:
            continue
        for variant in variants:
            tables.setdefault(variant, {})[key] = value

    # check every rule the estimate uses
    needed = [("resist", "metal2"), ("defaultareacap", "metal2"), ("defaultperimeter", "metal2"),
              ("defaultsidewall", "metal2"), ("defaultoverlap", "metal4", "metal3"),
              ("defaultsideoverlap", "metal4", "metal3")]
    rules = {}
    for corner, variant in CORNER_VARIANT.items():
        rules[corner] = {**tables.get("*", {}), **tables.get(variant, {})}
        missing = [key for key in needed if key not in rules[corner]]
        if missing:
            raise LoadError(f"{path}: variant {variant} has no rule for {missing}")
    return rules


def read_geometry(ladder_gds=LADDER_GDS, slice_gds=SLICE_GDS):
    """Tap pitch from the ladder's TAP labels, and the slice's size and CLK pin, in um."""
    import klayout.db as db

    def labels(layout):
        found = {}
        for index in layout.layer_indexes():
            for shape in layout.top_cell().shapes(index).each():
                if shape.is_text():
                    found[shape.text.string] = shape.dtext
        return found

    layouts = {}
    for name, path in (("ladder", ladder_gds), ("slice", slice_gds)):
        if not Path(path).is_file():
            raise LoadError(f"{path}: no layout")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise LoadError(f"{path}: {error}") from None
        if layout.top_cell() is None:
            raise LoadError(f"{path}: no top cell")
        layouts[name] = layout

    # tap pitch
    taps = labels(layouts["ladder"])
    heights = []
    for index in range(1, SLICES + 1):
        if f"TAP{index}" not in taps:
            raise LoadError(f"{ladder_gds}: no label TAP{index}")
        heights.append(taps[f"TAP{index}"].y)
    steps = [b - a for a, b in zip(heights, heights[1:])]
    pitch = steps[0]
    if pitch <= 0 or any(abs(step - pitch) > 1e-3 for step in steps):
        raise LoadError(f"{ladder_gds}: taps not at one pitch ({min(steps):g} to {max(steps):g} um)")

    # slice outline and pin
    outline = layouts["slice"].top_cell().dbbox()
    pins = labels(layouts["slice"])
    if "CLK" not in pins:
        raise LoadError(f"{slice_gds}: no label CLK")
    if outline.height() > pitch:
        raise LoadError(f"{slice_gds}: {outline.height():g} um tall, above the {pitch:g} um pitch")
    return {"pitch": pitch, "width": outline.width(), "height": outline.height(),
            "branch": outline.right - pins["CLK"].x + BRANCH_GAP}


def spine_capacitance(rules, width, space=None):
    """Metal2 capacitance per length in aF/um: area, both fringes and, if given, a neighbour on each side.

    Magic's own extraction shields part of the fringe by the neighbours, so
    with neighbours this reads high.
    """
    total = rules[("defaultareacap", "metal2")] * width + 2 * rules[("defaultperimeter", "metal2")]
    if space is not None:
        sidewall, offset = rules[("defaultsidewall", "metal2")]
        total += 2 * sidewall / (space + offset)
    return total


def wire_per_pitch(rules, geometry):
    """Spine R (ohm) and C (F), branch C (F) for one slice pitch, from one variant's rules."""
    pitch = geometry["pitch"]
    branch = (rules[("defaultoverlap", "metal4", "metal3")] * BRANCH_WIDTH
              + 2 * rules[("defaultsideoverlap", "metal4", "metal3")])
    return {
        "spine_r": rules[("resist", "metal2")] * pitch / SPINE_WIDTH,
        "spine_c": 1e-18 * spine_capacitance(rules, SPINE_WIDTH, SPINE_SPACE) * pitch,
        "branch_c": 1e-18 * branch * geometry["branch"],
    }


def header(corner):
    """MOS models, temperature and supply of a corner."""
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}",
        ".option klu rshunt=1e12",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def charge_deck(head, netlist, vin=1.66, vref=1.65):
    """Deck that drives the slice's CLK with a ramp and integrates the charge of each edge."""
    rising = FIRST_EDGE + PERIOD
    falling = rising + PERIOD / 2
    stop = falling + PERIOD / 2
    ends = (falling - 1.1e-9, stop - 0.1e-9)
    return f"""* slice clock charge
{head}
{netlist}
VDD vddd 0 {{vdd}}
VIN vin 0 {vin}
VREF vref 0 {vref}
VCLK clk 0 PULSE(0 {{vdd}} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
XDUT vin vref clk t vddd 0 adc_slice
.control
set noaskquit
let q_rise = 0
let q_fall = 0
tran 10p {stop}
meas tran q_rise integ i(vclk) from={rising - 1e-9} to={falling - 1e-9}
meas tran q_fall integ i(vclk) from={falling - 1e-9} to={stop}
meas tran i_rise find i(vclk) at={ends[0]}
meas tran i_fall find i(vclk) at={ends[1]}
meas tran vddd_end find v(vddd) at={stop}
echo charge_rise = $&q_rise
echo charge_fall = $&q_fall
echo end_rise = $&i_rise
echo end_fall = $&i_fall
echo supply = $&vddd_end
.endc
.end
"""


def charge_capacitance(output):
    """Q / VDD of the rising and the falling CLK edge, in F, from the charge deck's output."""
    values = {name: printed(output, name) for name in ("charge_rise", "charge_fall", "end_rise", "end_fall", "supply")}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise LoadError(f"the charge run printed no {', '.join(missing)}")
    vdd = values["supply"]
    if vdd < 0.5:
        raise LoadError(f"supply at {vdd:g} V")

    # The source delivers charge on the rising edge, so i(vclk) integrates negative there.
    rise, fall = -values["charge_rise"], values["charge_fall"]
    if rise <= 0 or fall <= 0:
        raise LoadError(f"charge of the wrong sign: {rise:g} C rising, {fall:g} C falling")

    # A current left at the end of an edge's window is a DC path, not a load.
    window = PERIOD / 2
    for name, charge in (("end_rise", rise), ("end_fall", fall)):
        if abs(values[name]) * window > SETTLE_SHARE * charge:
            raise LoadError(f"{abs(values[name]):g} A still flows into CLK at the end of the window ({name})")
    return rise / vdd, fall / vdd


def simulate(corner, netlist_path, folder):
    deck = charge_deck(header(corner), Path(netlist_path).read_text())
    return charge_capacitance(run_deck(deck, Path(folder)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock load of the slice column")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted adc_slice")
    parser.add_argument("--ladder", default=str(LADDER_GDS))
    parser.add_argument("--slice", default=str(SLICE_GDS))
    parser.add_argument("--tech", default=str(EXTRACT_TECH), help="Magic extract tech file of the kit")
    parser.add_argument("--corner", action="append", help="simulate the slice's CLK charge at this corner")
    args = parser.parse_args(argv)

    try:
        # static sum on the slice's CLK
        print(f"reading {args.netlist}", flush=True)
        capacitors, devices = read_netlist(args.netlist)
        wiring = wiring_capacitance(capacitors)
        gate = gate_capacitance(devices)
        figures = {"clk_wiring_ff": 1e15 * wiring, "clk_gate_ff": 1e15 * gate, "clk_static_ff": 1e15 * (wiring + gate)}

        # top wiring per pitch
        print(f"reading {args.ladder}, {args.slice} and {args.tech}", flush=True)
        geometry = read_geometry(args.ladder, args.slice)
        rules = read_tech(args.tech)
        figures.update({"pitch_um": geometry["pitch"], "slice_height_um": geometry["height"],
                        "branch_um": geometry["branch"]})
        wires = {corner: wire_per_pitch(rules[corner], geometry) for corner in CORNER_VARIANT}
        for corner, wire in wires.items():
            figures[f"spine_r_{corner}_ohm"] = wire["spine_r"]
            figures[f"spine_c_{corner}_ff"] = 1e15 * wire["spine_c"]
            figures[f"branch_c_{corner}_ff"] = 1e15 * wire["branch_c"]
            figures[f"wire_c_{corner}_ff"] = 1e15 * (wire["spine_c"] + wire["branch_c"])

        # simulated charge at each corner
        simulated = []
        table = corners()
        with tempfile.TemporaryDirectory() as scratch:
            for name in args.corner or []:
                if name not in table:
                    raise LoadError(f"no corner {name}")
                print(f"simulating the CLK charge at {name}", flush=True)
                rise, fall = simulate(table[name], args.netlist, Path(scratch) / name)
                figures[f"clk_rise_{name}_ff"] = 1e15 * rise
                figures[f"clk_fall_{name}_ff"] = 1e15 * fall
                figures[f"clk_charge_{name}_ff"] = 1e15 * max(rise, fall)
                simulated.append(max(rise, fall))
    except LoadError as error:
        print(f"clock_load: {error}", file=sys.stderr)
        return 1

    # column total at the largest slice load and the wcs wiring
    load = max(simulated) if simulated else wiring + gate
    tap = load + wires["wcs"]["spine_c"] + wires["wcs"]["branch_c"]
    figures["tap_ff"] = 1e15 * tap
    figures["column_ff"] = 1e15 * SLICES * tap
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
