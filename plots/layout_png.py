# Layout picture: a GDS drawn as a PNG with the kit's layer colours
# $PYTHON_EXE plots/layout_png.py [GDS [PNG]]  (defaults: build/gds/thurn_core.gds, doc/plots/layout.png)
# Every level of the hierarchy is drawn, on white, with a scale bar and the cell's name.
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 800, 500


def fail(msg):
    print(f"layout_png: {msg}", file=sys.stderr)
    sys.exit(1)


def top_cell(layout, gds):
    # the cell named as the file, else the one top cell
    stem = os.path.splitext(os.path.basename(gds))[0]
    cell = layout.cell(stem)
    if cell is not None:
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells and none named {stem}")
    return tops[0]


def scale_step(width_um):
    # a round length near a fifth of the width
    for step in (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000):
        if step >= width_um / 5:
            return step
    return 5000


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/thurn_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout.png"
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        fail(f"no GDS at {gds}")
    if not os.path.isfile(lyp):
        fail(f"no layer properties at {lyp}")

    # View on white, no grid
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")

    # Layout, its top cell and the kit's layer properties
    cv_index = view.load_layout(gds, True)
    cv = view.cellview(cv_index)
    cell = top_cell(cv.layout(), gds)
    cv.cell = cell
    view.load_layer_props(lyp, cv_index, True)
    bbox = cell.dbbox()
    if bbox.empty() or bbox.width() <= 0 or bbox.height() <= 0:
        fail(f"cell {cell.name} of {gds} is empty")

    # Hierarchy fully shown
    view.max_hier()

    # Scale bar under the cell, its name above
    step = scale_step(bbox.width())
    ybar = bbox.bottom - 0.08 * bbox.height()
    bar = lay.Annotation()
    bar.p1 = db.DPoint(bbox.left, ybar)
    bar.p2 = db.DPoint(bbox.left + step, ybar)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{step} um"
    bar.main_yalign = lay.Annotation.AlignDown
    view.insert_annotation(bar)
    ytop = bbox.top + 0.05 * bbox.height()
    name = lay.Annotation()
    name.p1 = db.DPoint(bbox.left, ytop)
    name.p2 = db.DPoint(bbox.left, ytop)
    name.style = lay.Annotation.StyleLine
    name.fmt = f"{cell.name}: {bbox.width():.1f} x {bbox.height():.1f} um, every level of hierarchy"
    name.main_position = lay.Annotation.PositionP1
    name.main_xalign = lay.Annotation.AlignLeft
    name.main_yalign = lay.Annotation.AlignUp
    view.insert_annotation(name)

    # Frame with a margin for both
    frame = bbox.enlarged(0.04 * bbox.width(), 0.2 * bbox.height())
    view.zoom_box(frame)

    # Image to a temporary file, then in place
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    tmp = png + ".tmp.png"
    view.save_image_with_options(tmp, WIDTH, HEIGHT, 0, 2, 0)
    if not os.path.isfile(tmp) or os.path.getsize(tmp) == 0:
        fail(f"no image written for {gds}")
    os.replace(tmp, png)
    print(f"layout_png: {png} from {gds} (cell {cell.name}, {bbox.width():.1f} x {bbox.height():.1f} um)")


main()
