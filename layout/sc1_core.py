"""sc1_core: integrator 1's switches and capacitors (circuits/sc1_core.spice), drawn with klayout.db.

Run:  $PYTHON_EXE layout/sc1_core.py build/layout/sc1_core.gds

Floor plan, left to right:
  MIM array | bus band | switch column | right edge (sump, sumn, outp, outn for OTA1)
- MIM array: CS1 (halves A, B) and CI1 of both sides in one 11 x 10 array of 9.85 um units (108 units and two
  inner dummies) inside a ring of dummies (both plates on vss): full units along the bottom, level with the
  channel to OTA1, and 2 um strips on the other three sides (DS); the assignment is described at CI_ROWS
  below. Every active unit has the same pitch, plate, strip and met4 cover, so the same surroundings.
  Bottom plates (met3) reach met2 tracks under their row through via2 in a 0.36 um met3 strip on the unit's left
  side; tops (capm) reach a met4 sheet over their row through via3. Each CI1/CS1 top plate therefore lies between
  its own bottom plate and its own met4: no bottom-plate, reference or clock net runs over or beside it inside
  the array (the only foreign met4 over a unit is the CS1 half-row band of the other side's CS1 top).
- trim array: above the main array at its right end, 2.35 um units in their own dummy ring (see below).
- bus band: one vertical met3 bus a net. Array met2 tracks (0.9 um grid) and switch met2 stubs (the same grid
  shifted by 0.45 um) come in from opposite sides and drop a via2 on their own bus; array met4 top sheets drop a
  via3 on the top-plate buses, which are among the first seven (next to the array) so that no top sheet crosses a
  CS1 bottom-plate or switch bus; the bottom-plate met2 tracks pass under the top buses at right angles.
- switch column: one transmission gate a row (nfet left, pfet in a shared n-well strip right), ptap strip (vss)
  left, ntap strip (vddd) right; each gate's four terminals leave as met2 stubs to the band.
Ports: controls, references and inputs at the bottom ends of their buses (met3); sump, sumn, outp, outn on met4
at the right edge; vddd on the ntap strip; vss on its bus.
"""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import box, via, label, mos, tap, g  # noqa: E402

# ---------------------------------------------------------------- MIM array geometry (um)
CU = 9.85          # unit capm side (schematic w = l = 9.85)
PX, PY = 11.7, 11.4  # pitch: capm to neighbour's met3 1.34 (Magic capm.11) with the 0.36 strip; plates 1.2 apart
STRIP = 0.50       # met3 bottom plate reaches 0.5 left of the capm (via2 / via3 landing strip), 0.14 elsewhere
NC, NR = 11, 10    # active columns and rows; the dummy ring adds one each side
GRID = 0.9         # met2 track grid: array tracks at k*0.9, switch stubs at k*0.9 + 0.45


def cap_x(c):      # capm left edge of column c (-1 .. NC)
    return (c + 1) * PX


def cap_y(r):      # capm bottom edge of row r (-1 .. NR)
    return (r + 1) * PY


# The dummy ring: strips of DS on the left, right and top (layout review R-8: the core smaller), at the units'
# own spacing from the active units, so that every outer unit still sees a capm edge at the pitch's gap; the
# bottom row stays full units, level with the channel that carries the summing nodes and shared nets to OTA1.
DS = 2.0


def unit_box(r, c):
    """(x0, y0, wx, wy) of the capm at row r, column c (-1 .. NR / NC)"""
    x0, wx = cap_x(c), CU
    if c == -1:
        x0, wx = CU - DS, DS
    elif c == NC:
        wx = DS
    return x0, cap_y(r), wx, DS if r == NR else CU


# ---- assignment. Every row carries one top-plate net, except the two CS1 rows (one net a half row), so a
# continuous met4 sheet over each row is its own top plate's wiring: the summing nodes are covered by their own
# metal, never crossed by another net's track.
# CI1 rows: p (sump over outp) at rows 1, 2, 6, 9, n (sumn over outn) at rows 0, 3, 7, 8: both row sets average
# 4.5, the array's centre, and the array turned upside down (r -> 9 - r) swaps p and n everywhere.
# CS1 rows 4 and 5 hold a cross-coupled quad: row 4 p | dummy | n, row 5 n | dummy | p, so both sides' CS1
# centroids are the array's centre, and the two rows are each other's p/n mirror image.
# Halves A and B of the p side alternate along the row: row 4 columns 0..4 A B A B A, row 5 columns 6..10
# B B A B A (A at (4,0) (4,2) (4,4) (5,8) (5,10): centroid column 4.8, row 4.4; B: 5.2, 4.6); the n units take
# the labels of their mirror images (row 4 <-> row 5), so each side's halves are placed alike. Five units a
# half on a grid centred between rows cannot share one exact centroid: they are 0.4 column and 0.2 row apart.
CI_ROWS = {0: "n", 1: "p", 2: "p", 3: "n", 6: "p", 7: "n", 8: "n", 9: "p"}
CS_LAB = {(4, c): "ABABA"[c] for c in range(5)}
CS_LAB.update({(5, c): "BBABA"[c - 6] for c in range(6, 11)})
TOPN = {"p": "sump", "n": "sumn"}
BOTN = {"p": "outp", "n": "outn"}


def unit_nets(r, c):
    """(top net, bottom net) of the active unit at row r, column c; None for a dummy"""
    if r in CI_ROWS:
        return TOPN[CI_ROWS[r]], BOTN[CI_ROWS[r]]
    if c == 5:
        return None
    p_side = (r == 4) == (c < 5)
    lab = CS_LAB.get((r, c)) or CS_LAB[(9 - r, c)]     # n units: the label of their mirror image
    side = "p" if p_side else "n"
    return "tp_" + side, ("bpa_" if lab == "A" else "bpb_") + side


def row_m4(r):
    """met4 of row r: [(net, x0, x1 or None (= to its bus), y0, y1)] with y relative to the capm bottom.
    CI1 rows: one sheet. CS1 rows: the left half's net is a sheet over its five units and leaves along a band at
    the bottom of the row over the right half; the right half's net covers the rest of its units."""
    if r in CI_ROWS:
        return [(TOPN[CI_ROWS[r]], cap_x(0), None, 0.35, 8.85)]
    left, right = ("tp_p", "tp_n") if r == 4 else ("tp_n", "tp_p")
    xs = cap_x(6) - 1.0
    return [(left, cap_x(0), xs, 0.35, 8.85), (left, xs - 0.5, None, 0.35, 1.95),
            (right, xs + 0.4, None, 2.65, 8.85)]


# ---------------------------------------------------------------- switches (circuits/sc1_core.spice order)
# (instance, kind, a, b, c, cb): a is the array side
TGS = [("SAP1", "l", "bpa_p", "ainp", "c_ext", "c_extb"), ("SAP2", "l", "bpa_p", "vcm", "c_sh", "c_shb"),
       ("SAP3", "l", "bpa_p", "vrefp", "c_ap", "c_apb"), ("SAP4", "l", "bpa_p", "vrefn", "c_am", "c_amb"),
       ("SAN1", "l", "bpa_n", "ainn", "c_ext", "c_extb"), ("SAN2", "l", "bpa_n", "vcm", "c_sh", "c_shb"),
       ("SAN3", "l", "bpa_n", "vrefn", "c_ap", "c_apb"), ("SAN4", "l", "bpa_n", "vrefp", "c_am", "c_amb"),
       ("SBP1", "l", "bpb_p", "ainp", "c_ext", "c_extb"), ("SBP2", "l", "bpb_p", "vcm", "c_nx", "c_nxb"),
       ("SBP3", "l", "bpb_p", "vrefp", "c_dp", "c_dpb"), ("SBP4", "l", "bpb_p", "vrefn", "c_dn", "c_dnb"),
       ("SBN1", "l", "bpb_n", "ainn", "c_ext", "c_extb"), ("SBN2", "l", "bpb_n", "vcm", "c_nx", "c_nxb"),
       ("SBN3", "l", "bpb_n", "vrefn", "c_dp", "c_dpb"), ("SBN4", "l", "bpb_n", "vrefp", "c_dn", "c_dnb"),
       ("STP1", "l", "tp_p", "vcmi", "ph1", "ph1b"), ("STN1", "l", "tp_n", "vcmi", "ph1", "ph1b"),
       ("STP2", "s", "tp_p", "sump", "ph2", "ph2b"), ("STN2", "s", "tp_n", "sumn", "ph2", "ph2b"),
       ("SRP1", "s", "sump", "vcmi", "irst", "irstb"), ("SRN1", "s", "sumn", "vcmi", "irst", "irstb"),
       ("SRO", "l", "outp", "outn", "irst", "irstb"),
       ("SQP1", "l", "tq_p", "vtp", "tp1", "tp1b"), ("SQP2", "l", "tq_p", "vtn", "tp2", "tp2b"),
       ("SQN1", "l", "tq_n", "vtp", "tp2", "tp2b"), ("SQN2", "l", "tq_n", "vtn", "tp1", "tp1b")]
for _b in (3, 2, 1, 0):
    for _s in ("p", "n"):
        TGS += [("SG%d%s1" % (_b, _s), "l", "tb%d_%s" % (_b, _s), "tq_%s" % _s, "trim%d" % _b, "trim%db" % _b),
                ("SG%d%s2" % (_b, _s), "l", "tb%d_%s" % (_b, _s), "vtn", "trim%db" % _b, "trim%d" % _b)]
# device sizes of circuits/tgl.spice and circuits/tgs.spice: (nfet w, l, lvt), (pfet w, l, lvt)
SIZE = {"l": ((0.42, 0.15, True), (0.42, 0.35, True)), "s": ((2.0, 0.15, False), (0.42, 0.15, False))}

PORTS_BOTTOM = ["ainp", "ainn", "vrefp", "vrefn", "vcm", "vcmi", "vtp", "vtn", "c_ext", "c_extb", "c_sh",
                "c_shb", "c_nx", "c_nxb", "c_ap", "c_apb", "c_am", "c_amb", "c_dp", "c_dpb", "c_dn", "c_dnb",
                "irst", "irstb", "tp1", "tp1b", "tp2", "tp2b", "trim3", "trim3b", "trim2", "trim2b", "trim1",
                "trim1b", "trim0", "trim0b", "ph1", "ph1b", "ph2", "ph2b"]
QUIET = {"sump", "sumn", "tp_p", "tp_n"}           # nodes whose stubs get a vss shield from the clock stubs
PORTS_RIGHT = ["sump", "outp", "outn", "sumn"]   # bottom to top: the summing nodes' lines apart


def draw(top):
    conn = {}      # net -> the y of every via that lands on its bus (its bus spans them)

    # ------------------------------------------------------------ MIM units
    # drawn here rather than with prims.mim, whose met4 plate covers the whole capm: these units need the via2
    # strip and share one met4 sheet a row
    xr = cap_x(NC) + DS                      # right edge of the array's capm (the right dummy strip)
    bands = {}                               # row -> met4 pieces (net, x0, x1, y0, y1), absolute y
    tracks = {}                              # row -> {net: y} met2 tracks
    for r in range(-1, NR + 1):
        y0 = cap_y(r)
        ring = r in (-1, NR)
        if ring:
            nets2 = ["vss"]
        elif r in CI_ROWS:
            nets2 = ["vss", BOTN[CI_ROWS[r]]]
        else:
            nets2 = ["vss", "bpa_p", "bpb_p", "bpa_n", "bpb_n"]
        k0 = int((y0 + 0.8) / GRID) + 1
        tracks[r] = {n: g((k0 + i) * GRID) for i, n in enumerate(nets2)}
        if not ring:
            bands[r] = [(n, x0, x1, y0 + t0, y0 + t1) for n, x0, x1, t0, t1 in row_m4(r)]
        for c in range(-1, NC + 1):
            x0, _, wx, wy = unit_box(r, c)
            nets = None if ring or c in (-1, NC) else unit_nets(r, c)
            box(top, "capm", x0, y0, x0 + wx, y0 + wy)
            box(top, "m3", x0 - STRIP, y0 - 0.14, x0 + wx + 0.14, y0 + wy + 0.14)
            if nets is None:
                # dummy: top plate shorted to its own bottom plate by a met4 link at the unit's top-left corner
                box(top, "via3", x0 + 0.2, y0 + wy - 0.35, x0 + 0.4, y0 + wy - 0.15)
                box(top, "via3", x0 - 0.4, y0 + wy - 0.35, x0 - 0.2, y0 + wy - 0.15)
                box(top, "m4", x0 - 0.465, y0 + wy - 0.415, x0 + 0.465, y0 + wy - 0.085)
                bnet = "vss"
            else:
                tnet, bnet = nets
                # via3 from the capm to every piece of its own net's met4 above it
                for n, bx0, bx1, by0, by1 in bands[r]:
                    if n != tnet:
                        continue
                    ux0, ux1 = max(x0 + 0.3, bx0 + 0.1), min(x0 + CU - 0.3, (bx1 or 1e9) - 0.1)
                    yy = by0 + 0.3
                    while yy + 0.2 <= by1 - 0.3:
                        xx = ux0
                        while xx + 0.2 <= ux1:
                            box(top, "via3", xx, yy, xx + 0.2, yy + 0.2)
                            xx += 0.8
                        yy += 0.8
            yt = tracks[r][bnet]
            box(top, "via2", x0 - 0.36, yt - 0.1, x0 - 0.16, yt + 0.1)

    # ------------------------------------------------------------ trim array (above the main array, right-aligned)
    # 8 x 4 active units of 2.35 um in a ring of dummies: rows 0, 1 the p side (tops tp_p), rows 2, 3 the n side
    # (tops tp_n), the n rows the mirror image of the p rows about the horizontal centre line. In each side's
    # 2 x 8 block, groups 8, 4, 2 are point-symmetric about the block's centre (common centroid); the unit group
    # and one dummy (D, both plates vss) take the two centre positions.
    # Each unit's met3 plate reaches 0.5 left of its capm (via2 strip), 1.6 below (met2 track access) and 0.6 above
    # (dummy top-to-bottom link); a single met4 track over each row carries its side's top plate.
    tu, tpx, tpy = 2.35, 4.4, 5.4
    trim_rows = ["3 2 3 1 0 2 3 3", "3 3 2 D 1 3 2 3"]
    trim_rows = trim_rows + trim_rows[::-1]
    tx0 = xr - (8 + 2) * tpx + (tpx - tu)
    ty0 = math.ceil((cap_y(NR) + DS + 1.34 + 1.6) / GRID) * GRID + 1.2   # tracks from 1.2 under each row
    for r in range(-1, 5):
        y0 = ty0 + (r + 1) * tpy
        ring = r in (-1, 4)
        side = "p" if r in (0, 1) else "n"
        nets2 = ["vss"] if ring else ["vss"] + ["tb%d_%s" % (b, side) for b in (3, 2, 1, 0)]
        k0 = round((y0 - 1.2) / GRID)
        tracks["t%d" % r] = {n: g((k0 + i) * GRID) for i, n in enumerate(nets2)}
        if not ring:
            bands["t%d" % r] = [("tp_" + side, tx0 + tpx, None, y0 + 0.15, y0 + 1.6)]
        pat = None if ring else trim_rows[r].split()
        for c in range(-1, 9):
            x0 = tx0 + (c + 1) * tpx
            box(top, "capm", x0, y0, x0 + tu, y0 + tu)
            box(top, "m3", x0 - STRIP, y0 - 1.6, x0 + tu + 0.14, y0 + tu + 0.6)
            dummy = ring or c in (-1, 8) or pat[c] == "D"
            if dummy:
                box(top, "via3", x0 + 0.2, y0 + tu - 0.34, x0 + 0.4, y0 + tu - 0.14)
                box(top, "via3", x0 + 0.2, y0 + tu + 0.24, x0 + 0.4, y0 + tu + 0.44)
                box(top, "m4", x0 + 0.135, y0 + tu - 0.405, x0 + 0.465, y0 + tu + 0.505)
                bnet = "vss"
            else:
                bnet = "tb%s_%s" % (pat[c], side)
                xx = x0 + 0.3
                while xx + 0.2 <= x0 + tu - 0.3:
                    box(top, "via3", xx, y0 + 0.775, xx + 0.2, y0 + 0.975)
                    xx += 0.6
            yt = tracks["t%d" % r][bnet]
            box(top, "via2", x0 - 0.36, yt - 0.1, x0 - 0.16, yt + 0.1)

    # ------------------------------------------------------------ bus band
    tg_nets = []
    for t in TGS:
        for n in t[2:]:
            if n not in tg_nets:
                tg_nets.append(n)
    # the two sides' buses in mirror order about vss: each summing node between its own output (CI1 bottom) and
    # its own CS1 top, the two summing nodes three buses apart; then vcmi (a quiet reference) between outn and the
    # CS1 bottom plates' buses
    first = ["outp", "sump", "tp_p", "vss", "tp_n", "sumn", "outn", "vcmi", "bpa_p", "bpb_p", "bpa_n", "bpb_n"]
    order = first + [n for n in tg_nets if n not in first]
    bx0 = xr + 1.34 + 0.8
    BUS = {n: bx0 + 0.7 * i for i, n in enumerate(order)}
    xband = bx0 + 0.7 * (len(order) - 1)

    # array met2 tracks run from the left strip to their bus
    for r, tr in tracks.items():
        xl = tx0 - 0.45 if str(r).startswith("t") else unit_box(0, -1)[0] - 0.45
        for n, y in tr.items():
            box(top, "m2", xl, y - 0.15, BUS[n] + 0.185, y + 0.15)
            box(top, "via2", BUS[n] - 0.1, y - 0.1, BUS[n] + 0.1, y + 0.1)
            conn.setdefault(n, []).append(y)
    # array met4 top sheets (trim: tracks) run from the first active column to their bus
    for r, bl in bands.items():
        for n, x0, x1, y0, y1 in bl:
            box(top, "m4", x0, y0, x1 or BUS[n] + 0.3, y1)
            if x1 is not None:
                continue
            yy = y0 + 0.3
            while yy + 0.2 <= y1 - 0.3:
                box(top, "via3", BUS[n] - 0.1, yy, BUS[n] + 0.1, yy + 0.2)
                conn.setdefault(n, []).append(yy + 0.1)
                yy += 0.4

    # ------------------------------------------------------------ switch column (prims.mos devices)
    # one gate a row, schematic order from the bottom; each row has 4 stub tracks (5 for the tgs rows, whose 2 um
    # nfet is taller): c (the nfet gate strap's own met2 pad), a, b, cb (the pfet gate strap's pad)
    xt = xband + 1.2                         # ptap strip
    xn = xt + 1.0                            # nfet diffusion left edge
    xp = xn + 0.72 + 0.9                     # pfet diffusion left edge
    xnt = xp + 0.92 + 0.6                    # ntap strip
    yb = 0.0
    for name, kind, na, nb, nc, ncb in TGS:
        (wn, ln, lvn), (wp, lp, lvp) = SIZE[kind]
        s = [yb + 0.45 + GRID * i for i in range(4)]   # stubs: c, a, b, cb
        # nfet: gate strap below (its met2 pad is the c stub), source/drain met1 straps up
        mn = mos(top, xn, s[0] + 0.505, "n", wn, ln, [nc], [na, nb], lvt=lvn, gside={nc: "b"},
                 cside={na: "t", nb: "t"}, stub=0.5)
        # pfet: gate strap above (the cb stub), source/drain met1 straps down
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
        # shields (layout review R-8): where a summing-node or top-plate stub runs beside its gate's clock stub
        # (c beside a, b beside cb), a 0.2 um vss line in met2 between them, from the clock's bus to the ptap
        # strip (vss) that it lands on; the lane is free there (array tracks end at their buses, further left)
        if {na, nb} & QUIET:
            for ya, nclk in ((s[0], nc), (s[2], ncb)):
                ym = ya + GRID / 2
                box(top, "m2", BUS[nclk] - 0.3, ym - 0.1, xt + 0.33, ym + 0.1)
                box(top, "m1", xt + 0.07, ym - 0.13, xt + 0.33, ym + 0.13)
                box(top, "via", xt + 0.125, ym - 0.075, xt + 0.275, ym + 0.075)
                box(top, "m2", xt + 0.04, ym - 0.13, xt + 0.36, ym + 0.13)      # the via's met2 enclosure
        yb += GRID * (5 if kind == "s" else 4)
    ytg = yb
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
    yport = {n: cap_y(-1) + 1.0 + 1.5 * i for i, n in enumerate(PORTS_RIGHT)}
    for n, y in yport.items():
        conn[n].append(y)
    for n, x in BUS.items():
        ys = conn[n]
        lo = ybot if n in PORTS_BOTTOM or n == "vss" else min(ys) - 0.3
        box(top, "m3", x - 0.2, lo, x + 0.2, max(ys) + 0.3)
        if n in PORTS_BOTTOM or n == "vss":
            label(top, "m3", x, ybot + 0.2, n)
    # sump, outp, outn, sumn to the right edge on met4 (OTA1's side), level with the bottom dummy row, where no
    # top sheet runs; they cross the switch column's met1/met2 at right angles
    for n, y in yport.items():
        box(top, "m4", BUS[n] - 0.3, y - 0.3, xedge, y + 0.3)
        via(top, BUS[n], y, "m3", "m4")
        label(top, "m4", xedge - 0.3, y, n)
    label(top, "m1", xnt + 0.2, 0.0, "vddd")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sc1_core.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("sc1_core")
    draw(top)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)


if __name__ == "__main__":
    main()
