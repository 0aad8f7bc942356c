"""Draw a PNG of a built GDS with KLayout's layout view (no GUI).

Usage: $PYTHON_EXE tools/layout_png.py LAYOUT.gds OUT.png [WIDTH]
"""
import sys
import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]\n")
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 1000
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    # Size the image to the cell, since the view's own box is square.
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width()) if box.width() > 0 else width
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print("layout_png: %s written, %d x %d pixels" % (png, width, height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
