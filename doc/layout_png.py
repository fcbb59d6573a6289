# writes doc/vco_layout.png from build/layout/vco.gds, run with $PYTHON_EXE for its klayout module
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "vco"
WIDTH_PX = 800
MAX_HEIGHT_PX = 1200
MAX_BYTES = 150 * 1024

# hatching and oversampling cost bytes on a dense layout, so the drawing falls back to plainer styles until
# the file fits: oversampling factor, and whether every layer is filled solid
STYLES = ((2, False), (1, False), (1, True))

# name, GDS layer and datatype, colour and KLayout dither pattern, from the bottom up
# KLayout paints the last entry on top, and the hatching keeps the layers below visible
LAYERS = (
    ("nwell", 64, 20, 0x4f9a3f, 1),
    ("diff", 65, 20, 0x2ca02c, 2),
    ("poly", 66, 20, 0xd62728, 3),
    ("li1", 67, 20, 0x8c564b, 7),
    ("met1", 68, 20, 0x1f5fd6, 5),
    ("met2", 69, 20, 0x9467bd, 4),
    ("met3", 70, 20, 0xff7f0e, 8),
    ("met4", 71, 20, 0x17a2b8, 13),
    ("capm", 89, 44, 0xc8b400, 14),
)


def layout_bounds(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(TOP)
    if cell is None:
        raise SystemExit(f"{path} has no cell {TOP}")
    shown = [layout.find_layer(layer, datatype) for _, layer, datatype, _, _ in LAYERS]
    boxes = [cell.dbbox_per_layer(index) for index in shown if index is not None]
    boxes = [box for box in boxes if not box.empty()]
    if not boxes:
        raise SystemExit(f"{path}: cell {TOP} holds none of the layers to draw")
    bounds = boxes[0]
    for box in boxes[1:]:
        bounds += box
    return bounds


def draw(gds, png, bounds, height, oversampling, solid):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).set_cell_name(TOP)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if solid and name != "nwell" else pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.save_image_with_options(str(png), WIDTH_PX, height, 0, oversampling, 0, bounds, False)


def render(gds, png):
    bounds = layout_bounds(gds)
    margin = 0.02 * max(bounds.width(), bounds.height())
    bounds = bounds.enlarged(margin, margin)
    height = min(MAX_HEIGHT_PX, max(100, round(WIDTH_PX * bounds.height() / bounds.width())))

    png.parent.mkdir(parents=True, exist_ok=True)
    for oversampling, solid in STYLES:
        draw(gds, png, bounds, height, oversampling, solid)
        size = png.stat().st_size
        if size <= MAX_BYTES:
            break
    else:
        png.unlink()
        raise SystemExit(f"{png} takes {size / 1024:.0f} kB even with solid fills, over {MAX_BYTES // 1024} kB")
    style = "solid" if solid else "hatched"
    print(f"{png}: {WIDTH_PX} x {height} px, {bounds.width():.1f} x {bounds.height():.1f} um, {style}, "
          f"oversampling {oversampling}, {size / 1024:.0f} kB")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build/layout/vco.gds")
    parser.add_argument("--png", type=pathlib.Path, default=ROOT / "doc/vco_layout.png")
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        raise SystemExit(f"no layout at {arguments.gds}")
    render(arguments.gds, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
