"""Back-end bench writer"""
import argparse
import sys
from pathlib import Path

from lyncor.analysis.backend_model import BITS, flipped, thermometer

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "backend.sp"
EDGE_NS = 0.3
LOAD = "50f"

# The extracted back end settles within 2.04 ns at ss_cold, so a 5 ns window
# leaves more than twice that. A 0.5 ns step reads the settling time 1.4 %
# longer than a 0.1 ns step does, for less than half the CPU time.
WINDOW_NS = 5
STEP_NS = 0.5
POINTS_A_LINE = 6


def sequence(codes=range(BITS + 1)):
    """(name, T1..T15) in the order applied: each code, then its flips of T1 to T15 in turn."""
    vectors = []
    for value in codes:
        vectors.append((f"code {value}", thermometer(value)))
        for bit in range(1, BITS + 1):
            vectors.append((f"code {value} T{bit} flipped", flipped(value, bit)))
    return vectors


def number(value):
    return f"{value:.6g}"


def pwl_points(levels, window_ns=WINDOW_NS, edge_ns=EDGE_NS):
    """PWL corners of one input, an edge only where its level changes."""
    points = [("0", levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * window_ns
            points.append((f"{number(start)}n", levels[index - 1]))
            points.append((f"{number(start + edge_ns)}n", levels[index]))
    return [f"{time} {'{vdd}' if high else '0'}" for time, high in points]


def source(bit, levels, window_ns=WINDOW_NS, edge_ns=EDGE_NS):
    points = pwl_points(levels, window_ns, edge_ns)
    lines = [" ".join(points[start:start + POINTS_A_LINE]) for start in range(0, len(points), POINTS_A_LINE)]
    return f"VT{bit} t{bit} 0 PWL(" + "\n+ ".join(lines) + ")"


def render(vectors=None, window_ns=WINDOW_NS, edge_ns=EDGE_NS, step_ns=STEP_NS):
    vectors = sequence() if vectors is None else vectors
    stop = len(vectors) * window_ns
    inputs = " ".join(f"t{k}" for k in range(1, BITS + 1))
    columns = " ".join([*(f"v(t{k})" for k in range(1, BITS + 1)), *(f"v(d{bit})" for bit in range(4))])
    lines = [
        "* backend bench: clean and single-flip thermometer codes",
        "* Written by python3 -m lyncor.analysis.backend_vectors, do not edit.",
        "",
        f"* Each {number(window_ns)} ns window holds one vector. Every clean code is followed by",
        "* its flips of T1 to T15 in turn, so one bit changes into the T1 flip and two",
        "* change between flips and into the next code. Code 14 with T15 flipped equals",
        "* code 15, so the code 15 window has no input change. The first window",
        "* settles from the operating point.",
        "",
        "* supply",
        "VDD vddd 0 {vdd}",
        "",
        "* thermometer inputs",
    ]
    for bit in range(1, BITS + 1):
        lines.append(source(bit, [levels[bit - 1] for _, levels in vectors], window_ns, edge_ns))
    lines += [
        "",
        f"XDUT {inputs} d0 d1 d2 d3 vddd 0 backend",
        "",
        "* output loads",
        *(f"CD{bit} d{bit} 0 {LOAD}" for bit in range(4)),
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {number(step_ns)}n {number(stop)}n",
        f"wrdata backend.txt {columns}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the back-end bench")
    parser.add_argument("-o", "--output", default=str(DECK))
    args = parser.parse_args(argv)
    vectors = sequence()
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(vectors))
    print(f"wrote {output}, {len(vectors)} vectors of {WINDOW_NS} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
