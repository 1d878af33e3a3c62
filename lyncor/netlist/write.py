"""Netlist writer"""
import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = Path(__file__).resolve().parent / "templates"
DESIGN = ROOT / "lyncor" / "design"


def load_sizes(cell, design=DESIGN):
    with open(Path(design) / f"{cell}.toml", "rb") as handle:
        return tomllib.load(handle)


def render(cell, sizes, name=None):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(f"{cell}.spice.j2").render(sizes=sizes, name=name or cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a cell's SPICE netlist")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--sizes", help="sizes file in place of lyncor/design/CELL.toml")
    parser.add_argument("--name", help="subcircuit name, if not the cell's")
    args = parser.parse_args(argv)

    # read sizes
    if args.sizes:
        with open(args.sizes, "rb") as handle:
            sizes = tomllib.load(handle)
    else:
        sizes = load_sizes(args.cell)

    # render and write
    text = render(args.cell, sizes, args.name)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
