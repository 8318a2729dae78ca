"""sc2_core: integrator 2's switches and capacitors (circuits/sc2_core.spice), drawn with klayout.db.

Run:  $PYTHON_EXE layout/sc2_core.py build/layout/sc2_core.gds

Floor plan, left to right (layout/sc1_core.py's, at integrator 2's sizes):
  MIM array | bus band | switch column | right edge (sump, sumn, outp, outn for OTA2)
- MIM array: CS2 and CI2 of both sides, 6.92 um units (0.1 pF), in 5 columns x 7 rows inside a full ring of dummy
  units (both plates on vss); every unit has the same pitch, plate, strip and met4 cover, so the same surroundings.
  CI2 (10 units a side) fills whole rows: p (sump over outp) at rows 0 and 6, n (sumn over outn) at rows 1 and 5,
  so both sides' centroid is the array's centre (column 2, row 3), and turning the array upside down swaps p and n.
  CS2 (3 units a side) sits in the 3 x 3 block of columns 1..3, rows 2..4 (block rows bottom to top):
      p n D  /  n D p  /  D p n        (D: dummy, both plates on vss)
  p at block (0,0) (2,1) (1,2) and n at (1,0) (0,1) (2,2): both centroids are the block's centre, the array's
  centre, the same point as CI2's (the ratio a2 = CS2/CI2 of each side sees no linear gradient, nor does p
  against n). Columns 0 and 4 of those rows are dummies.
  Bottom plates (met3) reach met2 tracks under their row through via2 in a 0.36 um met3 strip on the unit's left
  side; tops (capm) reach, through via3, the same met4 patch on every active unit, whose stub drops to a met4
  corridor line in the gap between two rows (no met3 under it), one net a corridor (STUB below).
- bus band: one vertical met3 bus a net. Array met2 tracks (0.9 um grid) and switch met2 stubs (the same grid
  shifted by 0.45 um) come in from opposite sides and drop a via2 on their own bus; the corridor lines drop a via3
  on the top-plate buses, which are next to the array; the outputs' buses come after vcmi, away from the summing
  nodes.
- switch column: one transmission gate a row (nfet left, pfet in a shared n-well strip right), ptap strip (vss)
  left, ntap strip (vddd) right. Each gate's terminals leave as met2 stubs to the band, in the order c, a, b, cb
  (c, cb: the gate's controls; a, b: its two sides), with a vss line between c and a and another between b and
  cb, tied to the ptap strip: no clock or control stub runs beside a summing-node, top-plate, reference or input
  stub without a grounded line between them.
Ports: controls, references and inputs at the bottom ends of their buses (met3); sump, sumn, outp, outn on met4
at the right edge; vddd on the ntap strip; vss on its bus.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import box, via, label, mos, tap, g  # noqa: E402

# ---------------------------------------------------------------- MIM array geometry (um)
CU = 6.92          # unit capm side (schematic w = l = 6.92)
PX, PY = CU + 1.85, CU + 1.55   # layout/sc1_core.py's gaps: capm to the neighbour's met3 strip 1.34; plates 1.2 apart
STRIP = 0.50       # met3 bottom plate reaches 0.5 left of the capm (via2 / via3 landing strip), 0.14 elsewhere
NC, NR = 5, 7      # active columns and rows; the dummy ring adds one each side
GRID = 0.9         # met2 track grid: array tracks at k*0.9, switch stubs at k*0.9 + 0.45
PATCH = (0.3, 0.3, CU - 0.3, CU - 0.7)   # every active unit's met4 top-plate patch over its capm (x0, y0, x1, y1)
WCOR = 0.4                  # a corridor's met4 line, in the gap between two rows (no met3 under it)


def cap_x(c):      # capm left edge of column c (-1 .. NC)
    return (c + 1) * PX


def cap_y(r):      # capm bottom edge of row r (-1 .. NR)
    return (r + 1) * PY


CI_ROWS = {0: "p", 1: "n", 5: "n", 6: "p"}
TOPN = {"p": "sump", "n": "sumn"}
BOTN = {"p": "outp", "n": "outn"}
# CS2 block: array rows 2..4, columns 1..3; "p", "n" or "D"
CS_BLOCK = {2: "pnD", 3: "nDp", 4: "Dpn"}


def unit_nets(r, c):
    """(top net, bottom net) of the active unit at row r, column c; None for a dummy"""
    if r in CI_ROWS:
        return TOPN[CI_ROWS[r]], BOTN[CI_ROWS[r]]
    if c in (0, NC - 1) or CS_BLOCK[r][c - 1] == "D":
        return None
    s = CS_BLOCK[r][c - 1]
    return "tp_" + s, "bp_" + s


# Each active unit's top plate: the same met4 patch over its capm (PATCH) and a met4 stub from the patch's centre
# up or down to a corridor line in the gap between its row and the next, which runs to its bus. No unit has another
# net's met4 over it and every unit has the same cover, so CS2 and CI2 carry the same top-to-bottom parasitic per
# unit and a2 keeps the ratio of unit counts (a sheet over the whole row, as in layout/sc1_core.py, put 5.6 % of
# parasitic on CI2 and 4 % on CS2, whose right-hand units had less of it: int2_a2 0.292 at ff_hot, extracted).
# A corridor holds one net: the row below reaches it from under, the row above from over it.
# (row, "up" | "down") for each top net's units in the row
STUB = {0: {"sump": "down"}, 1: {"sumn": "down"}, 2: {"tp_p": "down", "tp_n": "up"},
        3: {"tp_n": "down", "tp_p": "up"}, 4: {"tp_p": "down", "tp_n": "up"}, 5: {"sumn": "up"}, 6: {"sump": "up"}}


def corridor(r, d):
    """the y of the corridor line above (d = "up") or below ("down") row r"""
    return cap_y(r) + CU + (PY - CU) / 2 if d == "up" else cap_y(r) - (PY - CU) / 2


# ---------------------------------------------------------------- switches (circuits/sc2_core.spice order)
# (instance, kind, a, b, c, cb): a is the array side
TGS = [("SBP1", "l", "bp_p", "vinp", "ph1d", "ph1db"), ("SBP2", "l", "bp_p", "vrefp", "c_dp", "c_dpb"),
       ("SBP3", "l", "bp_p", "vrefn", "c_dn", "c_dnb"), ("SBN1", "l", "bp_n", "vinn", "ph1d", "ph1db"),
       ("SBN2", "l", "bp_n", "vrefn", "c_dp", "c_dpb"), ("SBN3", "l", "bp_n", "vrefp", "c_dn", "c_dnb"),
       ("STP1", "l", "tp_p", "vcmi", "ph1", "ph1b"), ("STN1", "l", "tp_n", "vcmi", "ph1", "ph1b"),
       ("STP2", "s", "tp_p", "sump", "ph2", "ph2b"), ("STN2", "s", "tp_n", "sumn", "ph2", "ph2b"),
       ("SRP1", "s", "sump", "vcmi", "irst", "irstb"), ("SRN1", "s", "sumn", "vcmi", "irst", "irstb"),
       ("SRO", "l", "outp", "outn", "irst", "irstb")]
# device sizes of circuits/tgl.spice and circuits/tgs.spice: (nfet w, l, lvt), (pfet w, l, lvt)
SIZE = {"l": ((0.42, 0.15, True), (0.42, 0.35, True)), "s": ((2.0, 0.15, False), (0.42, 0.15, False))}

PORTS_BOTTOM = ["vinp", "vinn", "vrefp", "vrefn", "vcmi", "ph1d", "ph1db", "c_dp", "c_dpb", "c_dn", "c_dnb",
                "irst", "irstb", "ph1", "ph1b", "ph2", "ph2b"]
PORTS_RIGHT = ["sump", "outp", "outn", "sumn"]   # bottom to top: the summing nodes' lines apart


def draw(top):
    conn = {}      # net -> the y of every via that lands on its bus (its bus spans them)

    # ------------------------------------------------------------ MIM units
    xr = cap_x(NC) + CU                      # right edge of the array's capm
    cors = {}                                # (net, y) -> xs of the stubs on that corridor line
    tracks = {}                              # row -> {net: y} met2 tracks
    for r in range(-1, NR + 1):
        y0 = cap_y(r)
        ring = r in (-1, NR)
        if ring:
            nets2 = ["vss"]
        elif r in CI_ROWS:
            nets2 = ["vss", BOTN[CI_ROWS[r]]]
        else:
            nets2 = ["vss", "bp_p", "bp_n"]
        k0 = int((y0 + 0.8) / GRID) + 1
        tracks[r] = {n: g((k0 + i) * GRID) for i, n in enumerate(nets2)}
        for c in range(-1, NC + 1):
            x0 = cap_x(c)
            nets = None if ring or c in (-1, NC) else unit_nets(r, c)
            box(top, "capm", x0, y0, x0 + CU, y0 + CU)
            box(top, "m3", x0 - STRIP, y0 - 0.14, x0 + CU + 0.14, y0 + CU + 0.14)
            if nets is None:
                # dummy: top plate shorted to its own bottom plate by a met4 link at the unit's top-left corner
                box(top, "via3", x0 + 0.2, y0 + CU - 0.35, x0 + 0.4, y0 + CU - 0.15)
                box(top, "via3", x0 - 0.4, y0 + CU - 0.35, x0 - 0.2, y0 + CU - 0.15)
                box(top, "m4", x0 - 0.465, y0 + CU - 0.415, x0 + 0.465, y0 + CU - 0.085)
                bnet = "vss"
            else:
                tnet, bnet = nets
                # the patch, its via3 array onto the capm, its stub to the corridor
                px0, py0, px1, py1 = PATCH
                box(top, "m4", x0 + px0, y0 + py0, x0 + px1, y0 + py1)
                yy = y0 + py0 + 0.2
                while yy + 0.2 <= y0 + py1 - 0.2:
                    xx = x0 + px0 + 0.2
                    while xx + 0.2 <= x0 + px1 - 0.2:
                        box(top, "via3", xx, yy, xx + 0.2, yy + 0.2)
                        xx += 0.8
                    yy += 0.8
                yc = corridor(r, STUB[r][tnet])
                xm = x0 + CU / 2
                box(top, "m4", xm - WCOR / 2, min(yc, y0 + py0), xm + WCOR / 2, max(yc, y0 + py1))
                cors.setdefault((tnet, round(yc, 3)), []).append(xm)
            yt = tracks[r][bnet]
            box(top, "via2", x0 - 0.36, yt - 0.1, x0 - 0.16, yt + 0.1)

    # ------------------------------------------------------------ bus band
    tg_nets = []
    for t in TGS:
        for n in t[2:]:
            if n not in tg_nets:
                tg_nets.append(n)
    # the top-plate buses first, in mirror order about vss, each summing node beside its own CS2 top only; the
    # outputs (CI2 bottoms) after vcmi, a quiet reference: beside the summing node, the outp bus added 5 fF to
    # CI2's 1 pF (extracted), where CS2 gets no such wire
    first = ["sump", "tp_p", "vss", "tp_n", "sumn", "vcmi", "outp", "outn", "bp_p", "bp_n"]
    order = first + [n for n in tg_nets if n not in first]
    bx0 = xr + 1.34 + 0.8
    BUS = {n: bx0 + 0.7 * i for i, n in enumerate(order)}
    xband = bx0 + 0.7 * (len(order) - 1)

    # array met2 tracks run from the left strip to their bus
    for r, tr in tracks.items():
        xl = cap_x(-1) - 0.45
        for n, y in tr.items():
            box(top, "m2", xl, y - 0.15, BUS[n] + 0.185, y + 0.15)
            box(top, "via2", BUS[n] - 0.1, y - 0.1, BUS[n] + 0.1, y + 0.1)
            conn.setdefault(n, []).append(y)
    # corridor lines run from their first stub to their bus, a via3 on it
    for (n, y), xs in cors.items():
        box(top, "m4", min(xs) - WCOR / 2, y - WCOR / 2, BUS[n] + 0.3, y + WCOR / 2)
        box(top, "via3", BUS[n] - 0.1, y - 0.1, BUS[n] + 0.1, y + 0.1)
        conn.setdefault(n, []).append(y)

    # ------------------------------------------------------------ switch column (prims.mos devices)
    # one gate a row, schematic order from the bottom; stub tracks c (the nfet gate strap's own met2 pad), a, b,
    # cb (the pfet gate strap's pad) at 0.9 um, with a vss line half-way between c and a and between b and cb
    xt = xband + 1.2                         # ptap strip
    xn = xt + 1.0                            # nfet diffusion left edge
    xp = xn + 0.72 + 0.9                     # pfet diffusion left edge
    xnt = xp + 0.92 + 0.6                    # ntap strip
    yb = 0.0
    shields = []
    for name, kind, na, nb, nc, ncb in TGS:
        (wn, ln, lvn), (wp, lp, lvp) = SIZE[kind]
        s = [yb + 0.45 + GRID * i for i in range(4)]   # stubs: c, a, b, cb
        mn = mos(top, xn, s[0] + 0.505, "n", wn, ln, [nc], [na, nb], lvt=lvn, gside={nc: "b"},
                 cside={na: "t", nb: "t"}, stub=0.5)
        mp = mos(top, xp, s[3] - 0.505 - wp, "p", wp, lp, [ncb], [na, nb], lvt=lvp, gside={ncb: "t"},
                 cside={na: "b", nb: "b"}, stub=0.5)
        for x in (mn["x"][0], mp["x"][0]):
            via(top, x, s[1], "m1", "m2")
        for x in (mn["x"][1], mp["x"][1]):
            via(top, x, s[2], "m1", "m2")
        ends = {nc: (s[0], mn["gx"][0]), na: (s[1], mp["x"][0]), nb: (s[2], mp["x"][1]),
                ncb: (s[3], mp["gx"][0])}
        for n, (y, x) in ends.items():
            box(top, "m2", BUS[n] - 0.185, y - 0.15, x, y + 0.15)
            box(top, "via2", BUS[n] - 0.1, y - 0.1, BUS[n] + 0.1, y + 0.1)
            conn.setdefault(n, []).append(y)
        # the vss lines: along the whole run that the two stubs beside each share (from the further of their two
        # buses to the ptap strip); they lie on the array tracks' grid, whose buses all come before the controls'
        shields.append((max(BUS[nc], BUS[na]), s[0] + 0.45))
        shields.append((max(BUS[nb], BUS[ncb]), s[2] + 0.45))
        yb += GRID * (5 if kind == "s" else 4)
    ytg = yb
    for x0, y in shields:
        box(top, "m2", x0 - 0.3, y - 0.1, xt + 0.2, y + 0.1)
        via(top, xt + 0.2, y, "m1", "m2")
    # body ties: ptap strip (vss) left of the nfets, n-well strip with ntap (vddd) over the pfets
    tap(top, xt, -0.5, xt + 0.4, ytg + 0.5, "p")
    box(top, "nwell", xp - 0.4, -0.7, xnt + 0.4 + 0.4, ytg + 0.7)
    tap(top, xnt, -0.5, xnt + 0.4, ytg + 0.5, "n")
    # vss: the ptap strip meets the vss bus through a met2 stub below the switches
    yv = -0.45
    via(top, xt + 0.2, yv, "m1", "m2")
    box(top, "m2", BUS["vss"] - 0.185, yv - 0.15, xt + 0.2, yv + 0.15)
    box(top, "via2", BUS["vss"] - 0.1, yv - 0.1, BUS["vss"] + 0.1, yv + 0.1)
    conn["vss"].append(yv)

    # ------------------------------------------------------------ buses and ports
    ybot = -3.0
    xedge = xnt + 2.0
    # sump's line 1.4 um from outp's (edge to edge), the others 0.9: the lines run on under OTA2 in int2
    yport = dict(zip(PORTS_RIGHT, (cap_y(-1) + 1.0, cap_y(-1) + 3.0, cap_y(-1) + 4.5, cap_y(-1) + 6.0)))
    for n, y in yport.items():
        conn[n].append(y)
    for n, x in BUS.items():
        ys = conn[n]
        lo = ybot if n in PORTS_BOTTOM or n == "vss" else min(ys) - 0.3
        box(top, "m3", x - 0.2, lo, x + 0.2, max(ys) + 0.3)
        if n in PORTS_BOTTOM or n == "vss":
            label(top, "m3", x, ybot + 0.2, n)
    # sump, outp, outn, sumn to the right edge on met4 (OTA2's side), level with the bottom dummy row, where no
    # top sheet runs; they cross the switch column's met1/met2 at right angles
    for n, y in yport.items():
        box(top, "m4", BUS[n] - 0.3, y - 0.3, xedge, y + 0.3)
        via(top, BUS[n], y, "m3", "m4")
        label(top, "m4", xedge - 0.3, y, n)
    label(top, "m1", xnt + 0.2, 0.0, "vddd")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sc2_core.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("sc2_core")
    draw(top)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print("sc2_core: %.2f x %.2f um = %.0f um2" % (bb.width(), bb.height(), bb.width() * bb.height()))


if __name__ == "__main__":
    main()
