# Floorplan picture of a GDS cell

import sys
from pathlib import Path

import pya

DEFAULT_WIDTH = 1200
MARGIN = 0.03
MAX_ASPECT = 4
TEXT_PURPOSE = 25
LABEL_PIXELS = 14

# Take font 2, a sans stroke font that scales with the text size, because font 0 is a fixed bitmap and font 1 is
# blackletter.
STROKE_FONT = 2

# layer, name, colour, stipple, labelled; later rows are drawn on top
LAYERS = [
    ((31, 0), "NWell", 0xe8e8b8, 0, False),
    ((14, 0), "pSD", 0xc08080, 12, False),
    ((1, 0), "Activ", 0x00b000, 0, False),
    ((5, 0), "GatPoly", 0xe00000, 0, False),
    ((8, 0), "Metal1", 0x4060e0, 5, True),
    ((10, 0), "Metal2", 0x00a0ff, 8, True),
    ((30, 0), "Metal3", 0xe07000, 4, True),
    ((50, 0), "Metal4", 0x00a0a0, 9, True),
    ((67, 0), "Metal5", 0x8000c0, 5, True),
    ((126, 0), "TopMetal1", 0xb08000, 5, True),
    ((16, 0), "DigiBnd", 0x404040, 1, False),
]
TEXT_COLOUR = 0x000000


def fail(message):
    """Print the reason and leave with a non-zero code."""
    # SystemExit with a message leaves klayout -zz with code 0, so exit with a number instead.
    print(f"floorplan: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name, default=None):
    """A value passed with -rd, or the default."""
    value = globals().get(name)
    return default if value in (None, "") else value


def picture_width():
    text = setting("width", str(DEFAULT_WIDTH))
    try:
        width = int(text)
    except ValueError:
        fail(f"width must be a whole number of pixels, not {text!r}")
    if width < 16:
        fail(f"width of {width} pixels is too small")
    return width


def load(view, path):
    """The layout of the GDS, loaded into the view."""
    if not path.is_file():
        fail(f"no GDS file at {path}")
    try:
        index = view.load_layout(str(path), True)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    return index, view.cellview(index).layout()


def find_cell(layout, path, name):
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path.name} has {len(tops)} top cells, so name one with -rd cell=NAME")
        return tops[0]
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path.name} has no cell {name}")
    return cell


def show_layers(view, index):
    view.clear_layers()
    labels = []
    for (layer, datatype), name, colour, stipple, labelled in LAYERS:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 2 if stipple == 1 else 1
        view.insert_layer(view.end_layers(), node)

        if labelled:
            labels.append((layer, name))

    # draw labels in black above every drawing layer
    for layer, name in labels:
        text = pya.LayerPropertiesNode()
        text.source = f"{layer}/{TEXT_PURPOSE}@{index + 1}"
        text.name = f"{name} text"
        text.fill_color = TEXT_COLOUR
        text.frame_color = TEXT_COLOUR
        text.dither_pattern = 1
        view.insert_layer(view.end_layers(), text)


def drop_drawing_texts(layout):
    """Remove texts on the drawing layers, such as the well names of standard cells."""
    for (layer, datatype), _, _, _, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            for cell in layout.each_cell():
                cell.shapes(index).clear(pya.Shapes.STexts)


def configure(view):
    for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                        ("text-color", "#000000"), ("text-font", str(STROKE_FONT)), ("apply-text-trans", "true"),
                        ("text-lazy-rendering", "false"), ("markers-visible", "false"), ("no-stipple", "false"),
                        ("stipple-offset", "false"), ("bitmap-oversampling", "1")):
        view.set_config(name, value)


def shapes_shown(layout, cell):
    """Shape counts of the shown drawing layers that hold any."""
    counts = {}
    for (layer, datatype), name, _, _, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            count = sum(1 for _ in cell.begin_shapes_rec(index).each())
            if count:
                counts[name] = count
    return counts


def main():
    path = Path(setting("gds", ""))
    name = setting("cell")
    output = setting("output")
    if not setting("gds"):
        fail("give the GDS with -rd gds=FILE")
    if not output:
        fail("give the picture with -rd output=FILE.png")
    width = picture_width()

    # load and pick the cell
    view = pya.LayoutView()
    configure(view)
    index, layout = load(view, path)
    if layout.cells() == 0:
        fail(f"{path.name} holds no cells")
    cell = find_cell(layout, path, name)
    extent = cell.dbbox()
    if extent.empty() or extent.width() <= 0 or extent.height() <= 0:
        fail(f"cell {cell.name} in {path.name} is empty")
    counts = shapes_shown(layout, cell)
    if not counts:
        fail(f"cell {cell.name} has no shapes on the layers shown")
    print(f"floorplan: {cell.name} from {path}, " + ", ".join(f"{count} {layer}" for layer, count in counts.items()))

    # show the cell and its layers
    drop_drawing_texts(layout)
    view.cellview(index).cell = cell
    view.max_hier()
    show_layers(view, index)

    # frame the cell with a margin and keep its aspect up to MAX_ASPECT
    margin = MARGIN * max(extent.width(), extent.height())
    frame = extent.enlarged(margin, margin)
    height = round(width * frame.height() / frame.width())
    height = min(max(height, round(width / MAX_ASPECT)), width * MAX_ASPECT)
    scale = min(width / frame.width(), height / frame.height())
    frame = pya.DBox(frame.center().x - width / scale / 2, frame.center().y - height / scale / 2,
                     frame.center().x + width / scale / 2, frame.center().y + height / scale / 2)

    # size labels of no own size to LABEL_PIXELS
    view.set_config("default-text-size", f"{LABEL_PIXELS / scale:.4f}")

    # render and report
    view.zoom_box(frame)
    try:
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        Path(output).unlink(missing_ok=True)
        view.save_image_with_options(str(output), width, height, 0, 1, 0, frame, False)
    except (OSError, RuntimeError) as error:
        fail(f"cannot write {output}: {error}")
    if not Path(output).is_file():
        fail(f"KLayout wrote no picture to {output}")
    print(f"floorplan: wrote {output}, {frame.width():.2f} x {frame.height():.2f} um in {width} x {height} pixels, "
          f"{scale:.2f} pixels per um")


main()
