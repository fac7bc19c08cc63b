#!/usr/bin/env python3
"""The routed logic's layout as a small PNG: a GDS drawn by KLayout's Python module (run through
$PYTHON_EXE, which has it), every layer, the whole of its top cell.

usage: $PYTHON_EXE benches/plot_layout.py GDS OUT.png [--cell NAME] [--size PIXELS]
With no --cell the GDS must have one top cell (a routed design's 6_final.gds has); a cell library has many,
so name one. The GDS is read, never copied.
"""
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    raise SystemExit("plot_layout: no klayout module: run it through $PYTHON_EXE")


def main(argv):
    args, cell, size = [], None, 400
    i = 1
    while i < len(argv):
        if argv[i] in ("--cell", "--size") and i + 1 < len(argv):
            if argv[i] == "--cell":
                cell = argv[i + 1]
            else:
                size = int(argv[i + 1])
            i += 2
        else:
            args.append(argv[i])
            i += 1
    if len(args) != 2 or not 64 <= size <= 2000:
        raise SystemExit(__doc__)
    gds, out = args
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: missing file {gds}")
    layout = db.Layout()
    layout.read(gds)
    tops = [c.name for c in layout.top_cells()]
    if cell is None:
        if len(tops) != 1:
            raise SystemExit(f"plot_layout: {gds} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"plot_layout: {gds} has no cell {cell}")
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"plot_layout: cell {cell} is empty")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    cv = view.cellview(0)
    cv.cell_name = cell
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    h = max(64, int(round(size * box.height() / box.width()))) if box.width() > 0 else size
    view.save_image(out, size, min(h, 2000))
    print(f"wrote {out}: cell {cell}, {box.width():.2f} x {box.height():.2f} um ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
