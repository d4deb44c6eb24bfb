import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["dco_core", "dco_coarse_bank", "dco_fine_bank"]
TEXT_LAYER = (63, 0)
GAP_UM = 10.0


def read_cell(folder, name):
    path = Path(folder) / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"{path} is missing; write it with 'signoff extract signoff/{name}.toml {name}', "
                         f"or leave the cell out with --cells")
    layout = db.Layout()
    layout.read(str(path))
    top = [cell for cell in layout.top_cells() if cell.name == name]
    if not top:
        raise SystemExit(f"{path} has no top cell {name}")
    return layout, top[0]


def arrange(sizes):
    """Offsets (um) that put the cells left to right, starting a new row once a row would pass the widest cell."""
    limit = max(width for width, _ in sizes)
    offsets, x, y, row_height = [], 0.0, 0.0, 0.0
    for width, height in sizes:
        if x > 0 and x + width > limit:
            y -= row_height + 2 * GAP_UM
            x, row_height = 0.0, 0.0
        offsets.append((x, y - height))
        x += width + GAP_UM
        row_height = max(row_height, height)
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/plot.py")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--cells", nargs="+", default=CELLS, help="drawn cells to show (default: all three)")
    parser.add_argument("--gds", default="build/extracted", help="folder of CELL.gds")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    arguments = parser.parse_args(argv)

    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("drawn_dco_cells")
    text = combined.layer(*TEXT_LAYER)
    parts = [read_cell(arguments.gds, name) for name in arguments.cells]

    # PLACEMENT
    boxes = [cell.dbbox() for _, cell in parts]
    offsets = arrange([(box.width(), box.height()) for box in boxes])
    for (layout, cell), box, (x, y) in zip(parts, boxes, offsets):
        target = combined.create_cell(cell.name)
        target.copy_tree(cell)
        shift = db.DTrans(x - box.left, y - box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        label = f"{cell.name}  {box.width():.0f} x {box.height():.0f} um"
        top.shapes(text).insert(db.DText(label, db.DTrans(x, y + box.height() + 2.0)))

    # Port and device texts of the cells would cover the drawing at this scale.
    for cell in combined.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in combined.layer_indexes():
                texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
                for shape in texts:
                    cell.shapes(layer).erase(shape)

    # RENDERING
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "6")
    view.set_config("grid-visible", "false")
    index = view.show_layout(combined, False)
    view.active_cellview_index = index
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    extent = top.dbbox()
    height = max(120, int(arguments.width * extent.height() / extent.width()) + 40)
    view.save_image(arguments.image, arguments.width, height)
    print(f"wrote {arguments.image} ({', '.join(arguments.cells)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
