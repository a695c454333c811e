#!/usr/bin/env python3
# Generates doc/img/mpro4.png and doc/img/mpro4_channel.png from mpro4's GDS (make layout-png).
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# name, layer, colour and KLayout stipple index (0 solid, 5 and 9 light hatches, 12 cross
# hatch), in process order
LAYERS = [
    ("diffusion", "65/20", 0x6fbf5a, 0),
    ("tap", "65/44", 0x9ed98f, 0),
    ("poly", "66/20", 0xd8322f, 0),
    ("metal 1", "68/20", 0x2b63d6, 5),
    ("metal 2", "69/20", 0xf28c1b, 9),
    ("metal 3", "70/20", 0x8a3fc4, 5),
    ("metal 4", "71/20", 0x14a3a0, 12),
]

WIDTH = 1600
CHANNEL_WIDTH = 1200
# the channel picture reaches this far past the buses, um
CHANNEL_MARGIN = 3.0
# legend texts, on a layer the kit does not use
LEGEND = (255, 0)


def view_of(gds, labels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("text-visible", "true")
    # the bitmap font, upright in mirrored stages too
    view.set_config("text-font", "0")
    view.set_config("default-font-size", "4")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-color", "#000000")
    view.load_layout(str(gds), False)
    view.max_hier()
    view.clear_layers()
    for name, source, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{source}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    for source in labels + [f"{LEGEND[0]}/{LEGEND[1]}"]:
        node = lay.LayerPropertiesNode()
        node.name = f"labels {source}"
        node.source = f"{source}@1"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    return view


def add_legend(layout, below, step, size):
    """A row of swatches, one a layer, under the box `below` (um)."""
    top = layout.top_cell()
    scale = 1 / layout.dbu
    y = below.bottom - 1.5 * size
    text_index = layout.layer(*LEGEND)
    x = below.left + size
    for name, source, _, _ in LAYERS:
        layer, datatype = (int(n) for n in source.split("/"))
        swatch = db.DBox(x, y - size / 2, x + 2 * size, y + size / 2)
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(swatch * scale))
        top.shapes(text_index).insert(db.Text(name, db.Trans(round((x + 2.5 * size) * scale), round((y - 0.3 * size) * scale))))
        x += step
    return below + db.DBox(below.left, y - size, below.right, below.top)


def channel_box(layout):
    """The channel between the stage columns, as far up and down as its metal 3 runs."""
    top = layout.top_cell()
    stage = layout.cell("mpro_stage")
    if stage is None:
        raise SystemExit("mpro4_png: no cell mpro_stage in the layout")
    boxes = [i.dbbox() for i in top.each_inst() if i.cell_index == stage.cell_index()]
    if len(boxes) != 4:
        raise SystemExit(f"mpro4_png: {len(boxes)} stage instances, the quad has 4")
    middle = sum(b.center().x for b in boxes) / len(boxes)
    left = max(b.right for b in boxes if b.center().x < middle)
    right = min(b.left for b in boxes if b.center().x > middle)
    bottom = min(b.bottom for b in boxes)
    top_edge = max(b.top for b in boxes)
    metal3 = layout.find_layer(70, 20)
    buses = db.DBox()
    for shape in top.shapes(metal3).each():
        box = shape.dbbox()
        if left < box.left and box.right < right and bottom < box.bottom and box.top < top_edge:
            buses += box
    if buses.empty():
        raise SystemExit("mpro4_png: no metal 3 in the channel")
    return db.DBox(left - CHANNEL_MARGIN, buses.bottom - CHANNEL_MARGIN, right + CHANNEL_MARGIN, buses.top + CHANNEL_MARGIN)


def save(view, box, width, path):
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(path), width, height, 1, 2, 0, box, False)
    print(f"mpro4_png: wrote {path} ({width} x {height} px)")


def main():
    parser = argparse.ArgumentParser(description="Pictures of mpro4's layout")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "mpro4.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"), help="folder for the PNG files")
    args = parser.parse_args()
    gds = Path(args.gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SystemExit(f"mpro4_png: {gds}: no layout")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    whole = view_of(gds, [])
    layout = whole.active_cellview().layout()
    box = add_legend(layout, layout.top_cell().dbbox().enlarged(1.0, 1.0), 18.5, 1.6)
    save(whole, box, WIDTH, out / "mpro4.png")

    channel = view_of(gds, ["71/5", "70/5"])
    save(channel, channel_box(channel.active_cellview().layout()), CHANNEL_WIDTH, out / "mpro4_channel.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
