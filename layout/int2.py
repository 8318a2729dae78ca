"""int2: integrator 2 as drawn (circuits/int2.spice): sc2_core with OTA2 at its right edge, and their straps
(layout/core.py's assembly of int1, at integrator 2's blocks).
Run:  $PYTHON_EXE layout/int2.py build/layout/int2.gds   (reads build/layout/sc2_core.gds and ota2.gds)

Floor plan (sc2_core's own coordinates):
  sc2_core at the origin; OTA2 to its right, mirrored top to bottom, so that its supply-tap channel faces down and
  its input pair lies close to a channel under it. OTA2 keeps half 1 (inp, outp) on its left, half 2 (inn, outn)
  on its right, as drawn.
  The channel under OTA2 carries, bottom to top:
    y 1.0 / 3.0 / 4.5 / 6.0: sump / outp / outn / sumn, sc2_core's own met4 port lines carried straight on.
      sumn ends first, on OTA2's inp spine (left); outp on the outp spine beside it; outn and sump pass under
      OTA2 to its right-hand spines (outn, then inn). Each spine comes down in met3 to its own line only, so
      neither summing node crosses any other net's line; the one crossing in the channel is outp's spine under
      the outn line, at right angles.
    y 7.1 .. 9.9: the shared nets (vss lowest, a quiet line next to sumn; then the clocks), met4 from sc2_core's
      buses to OTA2's left spines of the same nets; they end left of the signal spines and never cross them.
Ports: the bottom-edge met3 ports of sc2_core (controls, references, inputs, clocks, vss) keep their places;
x2p, x2n on the outp/outn lines in the channel; vcm, ib and vdda on OTA2's spines (sc2_core has no vcm);
vddd on sc2_core's ntap strip. The straps are placed from the leaf cells' port labels and outlines.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import box, via, label  # noqa: E402
from core import load, ports, spine  # noqa: E402  (int1's assembly: the same leaf reading and spine lookup)

GAP = 1.0          # sc2_core's right edge to OTA2's left (cap) edge
SHARED = ["vss", "ph1b", "ph1", "ph2b", "ph2"]            # channel lines from the bottom up (vss beside sumn)
Y_SH0, P_SH = 7.1, 0.7                                      # first shared line, pitch (0.3 wire, 0.33 via pads)
W_SIG = 0.6                                                 # width of the signal lines (sc2_core's own)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/int2.gds"
    gdsdir = os.path.dirname(os.path.abspath(out))
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("int2")
    sc = load(ly, os.path.join(gdsdir, "sc2_core.gds"))
    ota = load(ly, os.path.join(gdsdir, "ota2.gds"))
    sp, op = ports(sc), ports(ota)
    sbb, obb = sc.dbbox(), ota.dbbox()

    # OTA2 mirrored about the x axis (y -> -y): its drawn top edge becomes its bottom, at Y_OTA above the channel
    y_top = Y_SH0 + P_SH * (len(SHARED) - 1) + 0.165        # top edge of the highest channel line's via pad
    x0 = sbb.right + GAP - obb.left
    y0 = y_top + 0.6 + obb.top                              # met4/met3 of OTA2 at least 0.6 above the channel
    tr = db.DCplxTrans(1.0, 0.0, True, db.DVector(x0, y0))  # mirror: (x, y) -> (x + x0, -y + y0)
    top.insert(db.DCellInstArray(sc.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(ota.cell_index(), tr))

    def ota_spine(net, side):
        """OTA2's met3 spine of net on its left ("L") or right ("R") side, in int2's frame"""
        pts = [p for p in op[("m3", net)] if (p.x < 0) == (side == "L")]
        return spine(ota, tr, pts[0])

    def drop(sp_box, y):
        """bring a spine down in met3 to a channel line at y, with a via3 onto the line"""
        x = sp_box.center().x
        box(top, "m3", x - 0.17, y - 0.19, x + 0.17, sp_box.bottom + 0.3)
        via(top, x, y, "m3", "m4")
        return x

    # ---- signal lines: sc2_core's met4 ports carried on at their own y to OTA2's spines
    x_edge = sbb.right
    sig = {"sumn": ("inp", "L"), "outp": ("outp", "L"), "outn": ("outn", "R"), "sump": ("inn", "R")}
    ends = {}
    for net, (onet, side) in sig.items():
        y = sp[("m4", net)][0].y
        xs = drop(ota_spine(onet, side), y)
        box(top, "m4", x_edge - 0.3, y - W_SIG / 2, xs + 0.165, y + W_SIG / 2)
        ends[net] = (xs, y)

    # ---- shared nets: sc2_core's met3 bus (its bottom-edge port) up to a channel line, across to OTA2's spine
    for i, net in enumerate(SHARED):
        y = Y_SH0 + P_SH * i
        xb = sp[("m3", net)][0].x
        via(top, xb, y, "m3", "m4")
        xs = drop(ota_spine(net, "L"), y)
        box(top, "m4", xb - 0.165, y - 0.15, xs + 0.165, y + 0.15)

    # ---- ports of int2, on metal drawn in this cell over the leaves' own
    for (lay, net), pts in sp.items():
        if lay == "m3":          # bottom edge: controls, references, inputs, clocks, vss
            p = pts[0]
            box(top, "m3", p.x - 0.2, sbb.bottom, p.x + 0.2, sbb.bottom + 0.6)
            label(top, "m3", p.x, p.y, net)
    p = sp[("m1", "vddd")][0]
    box(top, "m1", p.x - 0.2, p.y - 0.3, p.x + 0.2, p.y + 0.3)
    label(top, "m1", p.x, p.y, "vddd")
    for net, name in (("outp", "x2p"), ("outn", "x2n")):
        x, y = ends[net]
        label(top, "m4", x - 1.0, y, name)
    for net in ("vcm", "ib", "vdda"):
        b = ota_spine(net, "L")
        x, y = b.center().x, b.bottom + 0.5
        box(top, "m3", x - 0.17, b.bottom, x + 0.17, b.bottom + 1.0)
        label(top, "m3", x, y, net)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print("int2: %.2f x %.2f um = %.0f um2" % (bb.width(), bb.height(), bb.width() * bb.height()))


if __name__ == "__main__":
    main()
