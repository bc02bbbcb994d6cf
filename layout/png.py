#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP_UM = 5.0
WIDTH_PX = 1200
USAGE = "usage: png.py OUT.png FILE.gds [FILE.gds ...]   (the top cells side by side in x)"


def main(argv):
    if len(argv) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    out, paths = argv[1], argv[2:]
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("sheet")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        if len(part.top_cells()) != 1:
            print(f"error: {path}: expected exactly one top cell", file=sys.stderr)
            return 1
        src = part.top_cells()[0]
        cell = sheet.create_cell(src.name)
        cell.copy_tree(src)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    view = lay.LayoutView()
    index = view.load_layout(_save(sheet, out), True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(WIDTH_PX * box.height() / max(box.width(), 1e-3)))
    view.save_image(out, WIDTH_PX, min(height, 4 * WIDTH_PX))
    os.remove(out + ".gds")
    return 0


def _save(layout, out):
    path = out + ".gds"
    layout.write(path)
    return path


if __name__ == "__main__":
    sys.exit(main(sys.argv))
