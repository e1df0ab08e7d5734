"""Plot the drawn core cells side by side at one scale, or the drawn macro, as a PNG."""
from __future__ import annotations

import argparse
import math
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
OUTLINE = (255, 1)
BACKDROP = (255, 2)

WIDTH = 1600
GAP = 18.0
MARGIN = 5.0
TEXT_HEIGHT = 3.0
SCALE_BAR = 20.0
MACRO_WIDTH = 1400
MACRO_TEXT = 4.0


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


def placed_text(region, string, x, y, height, rotate=False, align="left"):
    """Text with its baseline start at (x, y), turned a quarter left when rotate is set;
    align right ends it at x (or at y when turned). Returns its box."""
    glyphs = db.Region()
    length = text(glyphs, string, 0.0, 0.0, height)
    start = -length if align == "right" else 0.0
    turn = db.ICplxTrans(1.0, 90.0 if rotate else 0.0, False, 0, 0)
    glyphs = glyphs.moved(db.Vector(int(start * 1000), 0)).transformed(turn)
    glyphs = glyphs.moved(db.Vector(int(x * 1000), int(y * 1000)))
    region.insert(glyphs)
    return glyphs.bbox().to_dtype(0.001)


def frame_box(region, box, line):
    """A hollow rectangle of the given line width inside a box."""
    outer = db.Region(box.to_itype(0.001))
    region.insert(outer - outer.sized(-int(line * 1000)))


def scale_bar(words, x, y, length):
    """A bar with end ticks from (x, y), and its length after it; returns the text's end."""
    words.insert(db.DBox(x, y, x + length, y + 0.8).to_itype(0.001))
    for end in (x, x + length):
        words.insert(db.DBox(end - 0.3, y - 0.6, end + 0.3, y + 1.4).to_itype(0.001))
    return text(words, f"{length:.0f} µm", x + length + 2.0, y - 0.6, TEXT_HEIGHT)


def ports(top):
    """Labels of the top cell: (name, x, y), each once."""
    found = {}
    for index in top.layout().layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text_string, (shape.text_dpos.x, shape.text_dpos.y))
    return [(name, x, y) for name, (x, y) in found.items()]


def spread(positions, pitch):
    """Positions of labels in rising order at least pitch apart, centred on the given ones."""
    placed = []
    for position in sorted(positions):
        placed.append(max(position, placed[-1] + pitch) if placed else position)
    shift = (sum(positions) - sum(placed)) / len(placed) if placed else 0.0
    return [position + shift for position in placed]


def point(outline, side, along, out):
    """A point a distance out beyond one side of the outline, at a position along it."""
    if side == "left":
        return db.DPoint(outline.left - out, along)
    if side == "right":
        return db.DPoint(outline.right + out, along)
    if side == "bottom":
        return db.DPoint(along, outline.bottom - out)
    return db.DPoint(along, outline.top + out)


def compose_macro(path, height=MACRO_TEXT):
    """The macro with its leaf outlines named, the port labels beyond its edges, a scale bar
    and the legend."""
    source, source_top = read(path)
    layout = db.Layout()
    layout.dbu = 0.001
    macro = layout.create_cell(source_top.name)
    macro.copy_tree(source_top)
    top = layout.create_cell("plot")
    top.insert(db.DCellInstArray(macro.cell_index(), db.DTrans()))
    outline = macro.dbbox()
    words, frames, backdrop = db.Region(), db.Region(), db.Region()
    frame_box(frames, outline, 0.6)

    # leaf outlines, each named inside its top left corner, turned where that fits better
    for instance in macro.each_inst():
        box = instance.dbbox()
        frame_box(frames, box, 0.4)
        name = instance.cell.name
        advance = 0.6 / 0.7 * len(name)
        across = min(height, 0.9 * box.width() / advance, 0.5 * box.height())
        along = min(height, 0.9 * box.height() / advance, 0.5 * box.width())
        if along > across:
            size = along
            placed = placed_text(words, name, box.left + 1.2 * size, box.top - 0.5 * size, size,
                                 rotate=True, align="right")
        else:
            size = across
            placed = placed_text(words, name, box.left + 0.5 * size, box.top - 1.2 * size, size)
        backdrop.insert(placed.enlarged(0.3 * size, 0.3 * size).to_itype(0.001))

    # port labels beyond the nearest edge, spread apart and led back to their pins,
    # turned on the top and bottom edges
    sides = {"left": [], "right": [], "bottom": [], "top": []}
    labels = ports(macro)
    if not labels:
        sys.exit(f"plot.py: {path} has no port labels in {macro.name}")
    for name, x, y in labels:
        distances = {"left": x - outline.left, "right": outline.right - x,
                     "bottom": y - outline.bottom, "top": outline.top - y}
        side = min(distances, key=distances.get)
        sides[side].append((y if side in ("left", "right") else x, name))
    for side, pins in sides.items():
        pins.sort()
        labels = spread([along for along, _ in pins], 1.4 * height)
        for (along, name), label in zip(pins, labels):
            leader = [point(outline, side, along, 0.0), point(outline, side, along, 0.6 * height),
                      point(outline, side, label, 2.0 * height),
                      point(outline, side, label, 2.4 * height)]
            words.insert(db.DPath(leader, 0.3).polygon().to_itype(0.001))
            anchor = point(outline, side, label, 2.8 * height)
            x, y = anchor.x, anchor.y
            if side == "left":
                placed_text(words, name, x, y - height / 2, height, align="right")
            elif side == "right":
                placed_text(words, name, x, y - height / 2, height)
            elif side == "bottom":
                placed_text(words, name, x + height / 2, y, height, rotate=True, align="right")
            else:
                placed_text(words, name, x + height / 2, y, height, rotate=True)

    # title above, scale bar and legend below
    area = words.bbox().to_dtype(0.001) + outline
    title = f"{macro.name}  {outline.width():.1f} x {outline.height():.1f} µm"
    placed_text(words, title, area.left, area.top + 1.5 * height, 1.5 * height)
    bar = 10 ** int(math.log10(outline.width() / 4))
    bar *= 5 if 5 * bar <= outline.width() / 4 else 2 if 2 * bar <= outline.width() / 4 else 1
    y = area.bottom - 2.5 * height
    x = scale_bar(words, area.left, y, bar) + 2 * height
    start = x
    for number, name, *_ in LAYERS + ((OUTLINE, "cell outline", 0, 1),):
        width = height + 1.0 + 0.6 * height / 0.7 * len(name)
        if x + width > area.right:
            x = start
            y -= 2.0 * height
        swatch = db.DBox(x, y - 0.6, x + height, y - 0.6 + height)
        if number == OUTLINE:
            frame_box(frames, swatch, 0.4)
        else:
            top.shapes(layout.layer(*number)).insert(swatch)
        x = text(words, name, x + height + 1.0, y - 0.6, height) + 0.7 * height
    top.shapes(layout.layer(*TEXT)).insert(words.merged())
    top.shapes(layout.layer(*OUTLINE)).insert(frames.merged())
    top.shapes(layout.layer(*BACKDROP)).insert(backdrop.merged())
    frame = (words.bbox().to_dtype(0.001) + outline).enlarged(MARGIN, MARGIN)
    return layout, top, frame


def render(layout, top, frame, out, width=WIDTH, extra=()):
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
    styles += list(extra)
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
    height = round(width * frame.height() / frame.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 1, 0, frame, False)
    return height


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="plot the drawn core cells or the macro as a PNG")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--macro", help="the macro's GDS, plotted alone")
    parser.add_argument("--out", default="doc/img/core.png")
    args = parser.parse_args(argv)
    if args.macro:
        layout, top, frame = compose_macro(Path(args.macro))
        # leaf names sit on white, painted over the layers
        extra = ((BACKDROP, 0xffffff, 0), (OUTLINE, 0x000000, 0))
        width = MACRO_WIDTH
        height = render(layout, top, frame, Path(args.out), width, extra)
    else:
        layout, top, frame = compose(Path(args.gds))
        width = WIDTH
        height = render(layout, top, frame, Path(args.out))
    print(f"{args.out}: {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
