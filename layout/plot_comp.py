"""A picture of the drawn comparator: doc/layout_comp.png from build/layout/comp.gds, its two blocks named on it.
Run:  $PYTHON_EXE layout/plot_comp.py build/layout/comp.gds doc/layout_comp.png
As layout/plot.py: KLayout's LayoutView with the kit's layer colours (sky130A.lyp), headless. The blocks come
from the layout itself: the diffusions either side of the widest empty gap across the cell (the StrongARM core
left, the SR latch and output stage right).
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOW = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}   # n-well to met3
WIDTH = 800


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comp.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_comp.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    ly = view.cellview(0).layout()
    top = ly.top_cell()
    bb = top.dbbox().enlarged(2.0, 2.0)
    h = round(WIDTH * bb.height() / bb.width())
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for it in view.each_layer():
        it.visible = (it.source_layer, it.source_datatype) in SHOW
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    diffs = sorted((p.bbox().to_dtype(ly.dbu) for p in
                    db.Region(top.begin_shapes_rec(ly.layer(65, 20))).merged().each()), key=lambda b: b.left)
    right, gap, split = diffs[0].right, 0.0, None
    for b in diffs[1:]:
        if b.left - right > gap:
            gap, split = b.left - right, (right + b.left) / 2
        right = max(right, b.right)
    core, latch = db.DBox(), db.DBox()
    for b in diffs:
        if b.center().x < split:
            core += b
        else:
            latch += b
    for name, b in (("StrongARM core (mirrored)", core.enlarged(0.5, 0.5)),
                    ("SR latch, outputs", latch.enlarged(0.5, 0.5))):
        a = lay.Annotation()
        a.p1, a.p2 = b.p1, b.p2
        a.outline = lay.Annotation.OutlineBox
        a.style = lay.Annotation.StyleLine
        a.fmt, a.fmt_x, a.fmt_y = name, "", ""
        a.main_position = lay.Annotation.PositionCenter
        a.main_xalign, a.main_yalign = lay.Annotation.AlignCenter, lay.Annotation.AlignCenter
        view.insert_annotation(a)
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", "2")
    view.zoom_box(bb)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, WIDTH, h)
    print("%s: %d x %d px, comp %.2f x %.2f um" % (png, WIDTH, h, top.dbbox().width(), top.dbbox().height()))


if __name__ == "__main__":
    main()
