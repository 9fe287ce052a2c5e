# Pictures of the drawn arrays
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH, HEIGHT = 900, 700


def scale_length(span):
    """A round bar length near a fifth of the span: 1, 2 or 5 times a power of ten."""
    target, step = span / 5, 1.0
    while step * 10 <= target:
        step *= 10
    return max(step * factor for factor in (1, 2, 5) if step * factor <= target)


def ruler(view, x1, y1, x2, y2, text, style):
    mark = lay.Annotation()
    mark.p1, mark.p2 = db.DPoint(x1, y1), db.DPoint(x2, y2)
    mark.style, mark.outline, mark.fmt = style, lay.Annotation.OutlineDiag, text
    view.insert_annotation(mark)


def main():
    folder, output = sys.argv[1], sys.argv[2]
    os.makedirs(output, exist_ok=True)
    for name in ("precursor", "postcursor"):
        path = os.path.join(output, f"layout_{name}.png")
        view = lay.LayoutView()
        view.load_layout(os.path.join(folder, name + ".gds"), True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.set_config("ruler-color", "#000000")
        box = view.active_cellview().cell.dbbox()
        print(f"writing {path}: {name} cell {box.width():.1f} x {box.height():.1f} um")

        # scale bar under the cell, and its size above it
        length = scale_length(box.width())
        margin = box.height() * 0.08
        ruler(view, box.left, box.bottom - margin, box.left + length, box.bottom - margin, f"{length:g} um",
              lay.Annotation.StyleRuler)
        ruler(view, box.left, box.top + margin, box.right, box.top + margin,
              f"{name} {box.width():.1f} x {box.height():.1f} um", lay.Annotation.StyleArrowBoth)
        view.zoom_box(box.enlarged(box.width() * 0.03, margin * 2.2))
        view.save_image(path, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
