"""Plot the drawn core cells side by side at one scale, as a PNG."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# columns of cells, each cell under its two title lines
COLUMNS = (("nutrex_ztc", "nutrex_trim"), ("nutrex_rref",), ("nutrex_ota",), ("nutrex_mirror",),
           ("nutrex_bias", "nutrex_startup"), ("nutrex_cvg",))

# layer, name, colour, dither pattern (0 solid, 1 hollow, others hatched), drawn bottom first
LAYERS = (
    ((64, 18), "deep n-well", 0x8c564b, 1),
    ((64, 20), "n-well", 0xd4a017, 1),
    ((65, 20), "diffusion", 0x5cb85c, 0),
    ((65, 44), "tap", 0xa6dba0, 0),
    ((66, 20), "poly", 0xd62728, 5),
    ((66, 13), "res_high_po marker", 0xff69b4, 0),
    ((67, 20), "li1", 0x9467bd, 9),
    ((68, 20), "met1", 0x1f77b4, 5),
    ((69, 20), "met2", 0xff7f0e, 8),
    ((70, 20), "met3", 0x17becf, 4),
    ((71, 20), "met4", 0x555555, 3),
    ((89, 44), "capm", 0x000000, 1),
)
TEXT = (255, 0)

WIDTH = 1600
GAP = 18.0
MARGIN = 5.0
TEXT_HEIGHT = 3.0
SCALE_BAR = 20.0


def text(region, string, x, y, height):
    """Upper-case polygon text with its baseline at y; returns its right edge."""
    generator = db.TextGenerator.default_generator()
    scale = height / 0.7
    advance = 0.6 * scale
    for character in string:
        # the font has no µ, so draw a u with a descender
        if character == "µ":
            glyph = generator.text("U", 0.001, scale)
            glyph += db.Region(db.Box(0, -int(250 * scale), int(100 * scale), 0))
        else:
            glyph = generator.text(character.upper(), 0.001, scale)
        region.insert(glyph.moved(db.Vector(int(x * 1000), int(y * 1000))))
        x += advance
    return x


def read(path):
    if not path.is_file():
        sys.exit(f"plot.py: missing {path} (run make gds)")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != path.stem:
        sys.exit(f"plot.py: {path} has top cells {[c.name for c in tops]}, expected {path.stem}")
    return layout, tops[0]


def compose(gds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    words = db.Region()
    shapes = {}
    for number, *_ in LAYERS:
        shapes[number] = layout.layer(*number)

    # columns top-aligned, each as wide as its widest cell or title
    x = 0.0
    bottom = 0.0
    for column in COLUMNS:
        y = 0.0
        width = 0.0
        for name in column:
            source, source_top = read(gds / f"{name}.gds")
            cell = layout.create_cell(name)
            cell.copy_tree(source_top)
            box = source_top.dbbox()
            shift = db.DCplxTrans(1.0, 0, False, x - box.left, y - box.top)
            top.insert(db.DCellInstArray(cell.cell_index(), shift))
            title = text(words, name, x, y + 2.2 * TEXT_HEIGHT, TEXT_HEIGHT)
            size = f"{box.width():.1f} x {box.height():.1f} µm"
            title = max(title, text(words, size, x, y + 0.7 * TEXT_HEIGHT, TEXT_HEIGHT))
            width = max(width, box.width(), title - x)
            bottom = min(bottom, y - box.height())
            y -= box.height() + 3.2 * TEXT_HEIGHT + MARGIN
        x += width + GAP
    right = x - GAP

    # scale bar
    y = bottom - 4.0 * TEXT_HEIGHT
    words.insert(db.Box(0, int(y * 1000), int(SCALE_BAR * 1000), int((y + 0.8) * 1000)))
    for end in (0.0, SCALE_BAR):
        words.insert(db.Box(int((end - 0.3) * 1000), int((y - 0.6) * 1000),
                            int((end + 0.3) * 1000), int((y + 1.4) * 1000)))
    start = text(words, f"{SCALE_BAR:.0f} µm", SCALE_BAR + 2.0, y - 0.6, TEXT_HEIGHT) + 2 * TEXT_HEIGHT

    # legend, swatches drawn on the layers themselves
    x = start
    swatch = TEXT_HEIGHT
    for number, name, *_ in LAYERS:
        width = swatch + 1.0 + 0.6 * TEXT_HEIGHT / 0.7 * len(name)
        if x + width > right:
            x = start
            y -= 2.0 * TEXT_HEIGHT
        top.shapes(shapes[number]).insert(db.DBox(x, y - 0.6, x + swatch, y - 0.6 + swatch))
        x = text(words, name, x + swatch + 1.0, y - 0.6, TEXT_HEIGHT) + 0.7 * TEXT_HEIGHT
    top.shapes(layout.layer(*TEXT)).insert(words.merged())
    frame = db.DBox(-MARGIN, y - 0.6 - MARGIN, right + MARGIN, 3.2 * TEXT_HEIGHT + MARGIN)
    return layout, top, frame


def render(layout, top, frame, out):
    view = lay.LayoutView()
    settings = {"background-color": "#ffffff", "grid-visible": "false", "grid-show-ruler": "false",
                "text-visible": "false", "cell-box-visible": "false"}
    for key, value in settings.items():
        view.set_config(key, value)
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.clear_layers()
    # the last entry of the layer list is painted on top
    styles = [(number, colour, pattern) for number, _, colour, pattern in LAYERS]
    styles.append((TEXT, 0x000000, 0))
    for (layer, datatype), colour, pattern in styles:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    height = round(WIDTH * frame.height() / frame.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), WIDTH, height, 0, 1, 0, frame, False)
    return height


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="plot the drawn core cells as a PNG")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/img/core.png")
    args = parser.parse_args(argv)
    layout, top, frame = compose(Path(args.gds))
    height = render(layout, top, frame, Path(args.out))
    print(f"{args.out}: {WIDTH} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
