"""Floorplan picture script"""
import os
import random
import struct
import subprocess
import zlib
from collections import Counter

import pya
import pytest

from conftest import KLAYOUT_PATH, ROOT

SCRIPT = ROOT / "lyncor" / "layout" / "floorplan.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
WHITE = (255, 255, 255)
BLACK = (0, 0, 0)
METAL1_COLOUR = (0x40, 0x60, 0xe0)
METAL2_COLOUR = (0x00, 0xa0, 0xff)


def small_gds(tmp_path, name="plan"):
    """A cell of a few Metal1 and Metal2 boxes with one label, 20 x 10 um."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal1 = layout.layer(8, 0)
    metal2 = layout.layer(10, 0)
    for x in (0, 6, 12):
        cell.shapes(metal1).insert(pya.DBox(x, 0, x + 4, 10))
    cell.shapes(metal2).insert(pya.DBox(0, 4, 20, 6))
    cell.shapes(layout.layer(10, 25)).insert(pya.DText("OUT", 10, 5))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def draw(tmp_path, gds, cell, width=None):
    """Run the script under klayout as the documents are built; return the result and the picture's path."""
    output = tmp_path / "picture" / "plan.png"
    command = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"cell={cell}",
               "-rd", f"output={output}"]
    if width:
        command += ["-rd", f"width={width}"]

    # Give each run its own TMPDIR, because the kit's PCell library writes fixed file names there as it loads.
    scratch = tmp_path / "scratch"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(scratch))
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result, output


def chunks(data):
    """Type and body of every chunk of a PNG file."""
    assert data[:8] == PNG_SIGNATURE, "not a PNG file"
    offset = 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        yield kind, data[offset + 8:offset + 8 + length]
        offset += 12 + length


def pixels(path):
    """Width, height and rows of (r, g, b) tuples of an 8-bit RGB or RGBA PNG."""
    data = path.read_bytes()
    width, height, depth, colour, _, _, interlace = struct.unpack(">IIBBBBB", next(chunks(data))[1])
    assert depth == 8 and colour in (2, 6) and interlace == 0, f"unexpected PNG format {depth}/{colour}/{interlace}"
    channels = 3 if colour == 2 else 4
    raw = zlib.decompress(b"".join(body for kind, body in chunks(data) if kind == b"IDAT"))

    # undo the row filters
    stride = width * channels
    rows = []
    previous = bytearray(stride)
    for y in range(height):
        start = y * (stride + 1)
        kind, row = raw[start], bytearray(raw[start + 1:start + 1 + stride])
        for i in range(stride):
            left = row[i - channels] if i >= channels else 0
            up = previous[i]
            corner = previous[i - channels] if i >= channels else 0
            if kind == 1:
                row[i] = (row[i] + left) & 0xff
            elif kind == 2:
                row[i] = (row[i] + up) & 0xff
            elif kind == 3:
                row[i] = (row[i] + (left + up) // 2) & 0xff
            elif kind == 4:
                guess = left + up - corner
                nearest = min((abs(guess - left), 0, left), (abs(guess - up), 1, up), (abs(guess - corner), 2, corner))
                row[i] = (row[i] + nearest[2]) & 0xff
        rows.append([tuple(row[x:x + 3]) for x in range(0, stride, channels)])
        previous = row
    return width, height, rows


@pytest.mark.parametrize("width", [None, 640])
def test_picture_of_the_requested_width(tmp_path, width):
    result, output = draw(tmp_path, small_gds(tmp_path), "plan", width)
    assert result.returncode == 0
    assert output.is_file()

    # check the header's size against the cell's 2:1 aspect
    expected = width or 1200
    drawn_width, drawn_height = struct.unpack(">II", output.read_bytes()[16:24])
    print(f"picture of {drawn_width} x {drawn_height} pixels")
    assert drawn_width == expected
    assert abs(drawn_height - expected / 2) <= 0.05 * expected
    assert f"in {drawn_width} x {drawn_height} pixels" in result.stdout


def test_picture_shows_the_shapes_on_white(tmp_path):
    result, output = draw(tmp_path, small_gds(tmp_path), "plan", 200)
    assert result.returncode == 0
    width, height, rows = pixels(output)

    # find white corners in the margin, both metals and the black label
    corners = [rows[0][0], rows[0][width - 1], rows[height - 1][0], rows[height - 1][width - 1]]
    assert corners == [WHITE] * 4
    counts = Counter(pixel for row in rows for pixel in row)
    print(f"{counts[METAL1_COLOUR]} Metal1, {counts[METAL2_COLOUR]} Metal2 and {counts[BLACK]} label pixels "
          f"of {width * height}")
    assert counts[METAL1_COLOUR] > 0.02 * width * height
    assert counts[METAL2_COLOUR] > 0.02 * width * height
    assert counts[BLACK] > 20


def refused(result, output):
    """The run failed with its own message and left no picture."""
    assert result.returncode != 0
    assert "floorplan:" in result.stderr
    assert not output.exists()


def test_missing_gds(tmp_path):
    refused(*draw(tmp_path, tmp_path / "none.gds", "plan"))


def test_missing_cell(tmp_path):
    refused(*draw(tmp_path, small_gds(tmp_path), "ladder"))


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    refused(*draw(tmp_path, path, "plan"))


def test_empty_cell(tmp_path):
    layout = pya.Layout()
    layout.create_cell("plan")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    refused(*draw(tmp_path, path, "plan"))
