# -----------------------------------------------------------------------------
# picture.py
# Renders a drawn cell's GDS to a captioned PNG
# -----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 800
MARGIN = 0.12

# Layers shown, bottom up: Activ, GatPoly, Metal1 to Metal5, MIM, TopMetal1
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def scale_length(width_um):
    """A round length near a fifth of the cell's width."""
    for length in (100, 50, 20, 10, 5, 2, 1):
        if length <= width_um / 4:
            return length
    return 1


def note(view, start, end, text, style):
    ruler = lay.Annotation()
    ruler.p1, ruler.p2 = start, end
    ruler.fmt = text
    ruler.style = style
    ruler.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(ruler)


def main(arguments):
    if len(arguments) != 3:
        print("usage: picture.py CELL.gds OUTPUT.png RUN_NAME", file=sys.stderr)
        return 2
    gds, png, run_name = arguments
    if not os.path.isfile(gds):
        print(f"picture: no layout {gds}", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"picture: no layer properties {properties} (PDK_ROOT)", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")

    # Caption and scale bar below the cell, placed in pixels
    cell = view.active_cellview().cell
    box = cell.dbbox()
    pixel = box.width() * (1 + 2 * MARGIN) / WIDTH
    length = scale_length(box.width())
    ruler_y = box.bottom - 32 * pixel
    caption_y = box.bottom - 64 * pixel
    note(view, db.DPoint(box.left, ruler_y), db.DPoint(box.left + length, ruler_y), f"{length} um", lay.Annotation.StyleRuler)
    caption = f"{cell.name}, {box.width():.1f} um by {box.height():.1f} um, {run_name}"
    note(view, db.DPoint(box.left, caption_y), db.DPoint(box.right, caption_y), caption, lay.Annotation.StyleLine)

    # Top-level labels only, which are the cell's ports. A label that would
    # overprint an earlier one is written below its mark.
    layout = view.active_cellview().layout()
    placed = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            spot = shape.dtext.trans.disp
            crowded = any(abs(spot.x - x) < 40 * pixel and abs(spot.y - y) < 14 * pixel for x, y in placed)
            lift = -14 * pixel if crowded else 2 * pixel
            note(view, db.DPoint(spot.x, spot.y), db.DPoint(spot.x + 2 * pixel, spot.y + lift),
                 shape.dtext.string, lay.Annotation.StyleCrossStart)
            placed.append((spot.x, spot.y))

    shown = db.DBox(box.left - MARGIN * box.width(), box.bottom - 76 * pixel,
                    box.right + MARGIN * box.width(), box.top + 12 * pixel)
    height = int(round(shown.height() / pixel))
    view.zoom_box(shown)
    view.save_image(png, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
