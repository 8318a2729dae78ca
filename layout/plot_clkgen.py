"""A picture of the drawn clock generator: doc/layout_clkgen.png from build/layout/clkgen.gds.
Run:  $PYTHON_EXE layout/plot_clkgen.py build/layout/clkgen.gds doc/layout_clkgen.png
KLayout's LayoutView renders the kit's layer colours (sky130A.lyp) headless: wells, diffusion, poly, the
poly-resistor implant and metals 1 to 3; the resistor strip and the two rows of gates are outlined and named.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOW = {(64, 20), (65, 20), (66, 20), (86, 20), (68, 20), (69, 20), (70, 20)}
WIDTH = 1200


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/clkgen.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_clkgen.png"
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

    def extent(layer):
        return db.Region(top.begin_shapes_rec(ly.layer(*layer))).bbox().to_dtype(ly.dbu)
    strip = extent((86, 20))
    gates = extent((65, 20)) & db.DBox(bb.left, strip.top, bb.right, bb.top)
    for name, b in (("res_high_po strip: phase 1's string, phase 2's, a dummy at each end", strip),
                    ("phase 1 delay + gates | buffer, phc | phase 2 gates + delay", gates)):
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
    print("%s: %d x %d px, clkgen %.1f x %.1f um" % (png, WIDTH, h, top.dbbox().width(), top.dbbox().height()))


if __name__ == "__main__":
    main()
