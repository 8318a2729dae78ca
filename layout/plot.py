"""A picture of a drawn integrator: doc/layout_int1.png from build/layout/int1.gds (or doc/layout_int2.png from
build/layout/int2.gds), blocks named on it.
Run:  $PYTHON_EXE layout/plot.py build/layout/int1.gds doc/layout_int1.png
KLayout's LayoutView renders the kit's layer colours (sky130A.lyp) headless; each block gets an outline and its
name as an annotation, placed from the layout itself (the MIM units by size, the switch diffusions, OTA1's
instance).
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOW = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}   # wells to met4, capm
WIDTH = 800


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/int1.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_int1.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    ly = view.cellview(0).layout()
    top = ly.top_cell()
    bb = top.dbbox().enlarged(4.0, 4.0)
    h = round(WIDTH * bb.height() / bb.width())
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for it in view.each_layer():
        it.visible = (it.source_layer, it.source_datatype) in SHOW
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    # the blocks, from the layout: MIM units by their capm size, the switches' diffusion, OTA1's instance
    def extent(cell, layer, keep):
        out = db.DBox()
        for p in db.Region(cell.begin_shapes_rec(ly.layer(*layer))).each():
            b = p.bbox().to_dtype(ly.dbu)
            if keep(b):
                out += b
        return out
    if top.name == "int2":       # integrator 2 (layout/int2.py): one unit size, OTA2
        sc = ly.cell("sc2_core")
        blocks = [("CS2 / CI2 array", extent(sc, (89, 44), lambda b: True)),
                  ("switches", extent(sc, (65, 20), lambda b: True))]
        blocks += [("OTA2", i.dbbox()) for i in top.each_inst() if i.cell.name == "ota2"]
    else:
        sc = ly.cell("sc1_core")
        def trim_unit(b):      # the trim DAC's units are 2.35 um squares (the array's dummy strips are 2 um)
            return abs(b.width() - 2.35) < 0.01 and abs(b.height() - 2.35) < 0.01
        blocks = [("CS1 / CI1 array", extent(sc, (89, 44), lambda b: not trim_unit(b))),
                  ("trim DAC", extent(sc, (89, 44), trim_unit)),
                  ("switches", extent(sc, (65, 20), lambda b: True))]
        blocks += [("OTA1", i.dbbox()) for i in top.each_inst() if i.cell.name == "ota1"]
    for name, b in blocks:
        a = lay.Annotation()
        a.p1, a.p2 = b.p1, b.p2
        a.outline = lay.Annotation.OutlineBox
        a.style = lay.Annotation.StyleLine
        a.fmt, a.fmt_x, a.fmt_y = name, "", ""
        a.main_position = lay.Annotation.PositionCenter
        a.main_xalign, a.main_yalign = lay.Annotation.AlignCenter, lay.Annotation.AlignCenter
        view.insert_annotation(a)
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", "2")      # the larger built-in font for the block names
    view.zoom_box(bb)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, WIDTH, h)
    print("%s: %d x %d px, %s %.1f x %.1f um" % (png, WIDTH, h, top.name, top.dbbox().width(), top.dbbox().height()))


if __name__ == "__main__":
    main()
