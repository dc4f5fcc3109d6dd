#!/usr/bin/env python3
# ==============================================================================
# plot.py                  PNG of a drawn layout with its layer key
# ==============================================================================

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LIMIT_BYTES = 200_000
KEY_LAYER   = (1000, 0)

# Drawn layers bottom to top: key, GDS layer and datatype, colour, dither pattern
# (0 solid, 1 hollow, 2 dotted, 5 and 9 hatched either way, 13 cross-hatched)
LAYERS = [
    ("nwell",                64, 20, 0xb0a060, 1),
    ("diff",                 65, 20, 0x40c040, 0),
    ("tap",                  65, 44, 0x208040, 0),
    ("poly",                 66, 20, 0xe03030, 0),
    ("li1",                  67, 20, 0xa060e0, 2),
    ("met1",                 68, 20, 0x3070ff, 5),
    ("met2",                 69, 20, 0xe08020, 9),
    ("met3",                 70, 20, 0x20a0a0, 13),
    ("met4",                 71, 20, 0xc040a0, 5),
    ("met5",                 72, 20, 0x707070, 9),
    ("capm",                 89, 44, 0xd0b000, 13),
]

# Contacts and vias share one key entry, drawn over every metal
CUTS = [(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)]
CUT_KEY = ("contacts and vias", 0x000000, 0)


class PlotError(Exception):
    pass


def top_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise PlotError(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)}); "
                        "name one with --cell")
    return tops[0]


def drawn(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    return index is not None and not cell.begin_shapes_rec(index).at_end()


def key_entries(layout, cell):
    """Key entries of the layers the cell draws: name, sources, colour, pattern."""
    entries = [(name, [(number, datatype)], colour, pattern)
               for name, number, datatype, colour, pattern in LAYERS
               if drawn(layout, cell, number, datatype)]
    cuts = [source for source in CUTS if drawn(layout, cell, *source)]
    if cuts:
        entries.append((CUT_KEY[0], cuts, CUT_KEY[1], CUT_KEY[2]))
    if not entries:
        raise PlotError(f"cell {cell.name} draws none of the plotted layers")
    return entries


# ------------------------------------------------------------------------------
# Plot cell: the layout, a title line and the key beside it
# ------------------------------------------------------------------------------

def plot_cell(layout, cell, entries, title):
    """Cell holding the layout with the title above it and the key to its right."""
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"cell {cell.name} is empty")
    size = max(box.height(), box.width() * 0.6) / 18
    text = layout.layer(*KEY_LAYER)
    plot = layout.create_cell("layout_plot")
    plot.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))

    plot.shapes(text).insert(db.DText(title, db.DTrans(box.left, box.top + 0.8 * size)))
    left = box.right + 1.5 * size
    for row, (name, sources, _, _) in enumerate(entries):
        bottom = box.top - (row + 1) * 1.6 * size
        number, datatype = sources[0]
        plot.shapes(layout.layer(number, datatype)).insert(
            db.DBox(left, bottom, left + size, bottom + size))
        plot.shapes(text).insert(db.DText(name, db.DTrans(left + 1.4 * size, bottom + 0.2 * size)))

    # Text extents are not in the cell's box, so they are taken as 0.9 of the text
    # height a character. The margin below keeps the scale bar off the layout.
    height = 0.7 * size
    longest = max(len(name) for name, _, _, _ in entries)
    right = max(left + 1.4 * size + 0.9 * height * longest, box.left + 0.9 * height * len(title))
    lowest = min(box.bottom, box.top - len(entries) * 1.6 * size)
    extent = db.DBox(box.left - size, lowest - 3.0 * size, right + size, box.top + 3.0 * size)
    return plot, extent, height


def layer_node(source, colour, pattern, width=1):
    node = lay.LayerPropertiesNode()
    node.source = f"{source[0]}/{source[1]}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = width
    return node


def render(layout, plot, extent, text_size, entries, out, width):
    """PNG of the plot cell. The view takes the layout over and frees it with itself."""
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = plot
    view.max_hier()
    view.clear_layers()
    for _, sources, colour, pattern in entries:
        for source in sources:
            view.insert_layer(view.end_layers(), layer_node(source, colour, pattern))
    # A frame width of 0 leaves out the dot that KLayout draws at each text's origin
    view.insert_layer(view.end_layers(), layer_node(KEY_LAYER, 0x000000, 1, width=0))

    settings = {
        "background-color": "#ffffff",
        "grid-visible": "true",
        "grid-style0": "invisible",
        "grid-style1": "invisible",
        "grid-style2": "invisible",
        "grid-show-ruler": "true",
        "text-font": "2",
        "default-text-size": f"{text_size:.4g}",
        "apply-text-trans": "true",
        "text-visible": "true",
    }
    for key, value in settings.items():
        view.set_config(key, value)
    height = int(round(width * extent.height() / extent.width()))
    view.save_image_with_options(str(out), width, height, 1, 1, 0, extent, False)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS layout into a PNG with its layer key")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    parser.add_argument("--cell", help="cell to draw, when the file has more than one top cell")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        raise PlotError(f"no layout {args.gds}")

    layout = db.Layout()
    layout.read(str(args.gds))
    cell = top_cell(layout, args.cell)
    name = cell.name
    entries = key_entries(layout, cell)
    box = cell.dbbox()
    title = f"{name}, drawn layout ({args.gds.name}, {box.width():.1f} x {box.height():.1f} um)"
    plot, extent, text_size = plot_cell(layout, cell, entries, title)

    args.output.parent.mkdir(parents=True, exist_ok=True)
    if args.output.exists():
        args.output.unlink()
    render(layout, plot, extent, text_size, entries, args.output, args.width)
    if not args.output.is_file():
        raise PlotError(f"KLayout wrote no {args.output}")
    size = args.output.stat().st_size
    if size > LIMIT_BYTES:
        raise PlotError(f"{args.output} holds {size} bytes, over {LIMIT_BYTES}; draw it narrower")
    print(f"{args.output}: {name}, {len(entries)} key entries, {size} bytes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        raise SystemExit(f"plot.py: {error}")
