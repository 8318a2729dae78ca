"""comp: the comparator (circuits/comp.spice, subcircuit comp) drawn with layout/prims.py.
Run: $PYTHON_EXE layout/comp.py build/layout/comp.gds  (top cell "comp"; prints its size).

The StrongARM core mirrors about x = 0: the left half holds the nodes of the "a" side (da, on, onb), the right
half those of the "b" side (db, op, opb). The SR latch and the output inverters stand beside it, to the right.
Bands, top to bottom (every gate a vertical poly finger, so every device has the same orientation):
  P   hvt pfets in the n-well. Core: XIBP | M6A M5A  M4A M4B  M5B M6B | XIAP (the precharge rows abut the
      cross-coupled pfets, their on/op drains next to M4's, no dummy between: on/op's tracks shorter); latch: XL4P XL3P XL1P XL2P
      (the two NOR gates' pfets, one chain), XQBIP XQIP, XONP XOPP
  N1  nfets. Core: XIBN | M3A M3B | XIAN; latch: the same gates, in the same places, as the pfet rows above
  N2  input pair M1A | M1B, sharing its source column (tail)
  N3  tail MT, its drain under that column on the axis (one straight met2 line, no track)
Every matched group of the core (M1, M3, the precharge and cross-coupled pfets as one group, the op/on inverters)
has a dummy at each end:
a finger of the same length on its own diffusion, all its terminals on the rail, so that LVS drops it.
Pins leave their rows as met2 stubs to a channel between two bands, where each net has a met1 track (see the
channels below); met3 segments near the pins join a net's tracks in successive channels, the two nets of a pair
at mirror positions. The checks at the end refuse clashing stubs, tracks and via stacks.
Ports: inp, inn, phc, dp, dn and vss at the bottom ends of their met3 segments (the cell's bottom edge); vddd on
the n-well tap strip at the cell's left edge (met1).
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import box, via, label, mos, tap  # noqa: E402

ly = db.Layout()
ly.dbu = 0.001
c = ly.create_cell("comp")

GAPX = 0.35       # between rows of a band
STUB = 0.7        # met2 stub of a pin beyond its row
PITCH = 0.5       # track pitch in a channel
INTERNAL = {"l1", "l2", "tail"}   # the NOR gates' series nodes (one shared column each) and the tail (a
                                  # straight met2 line from MT to M1's shared source): no track


def row(name, pol, w, l, gates, cols, gap=0.0, gside=None, cside=None, space=0.0):
    """a row of a band: by default every real gate strapped below the diffusion, every column up; gside and
    cside (prims.mos) say otherwise net by net"""
    gs = {n: "b" for n in gates if n != "~"}
    gs.update(gside or {})
    return dict(name=name, pol=pol, w=w, l=l, gates=gates, cols=cols, gap=gap, gside=gs, cside=cside or {}, space=space)


def width(r):
    return 0.29 + len(r["gates"]) * (r["l"] + 0.28 + r["gap"])


def place(rows, y0, x0=None):
    """rows left to right from x0, or centred on x = 0 (the core's row lists are mirror-symmetric, so each row
    lands at the mirror image of its twin); diffusion bottoms at y0"""
    ws = [width(r) for r in rows]
    x = -(sum(ws) + sum(r["space"] for r in rows) + GAPX * (len(rows) - 1)) / 2 if x0 is None else x0
    out = []
    for r, wd in zip(rows, ws):
        x += r["space"]
        res = mos(c, x, y0, r["pol"], r["w"], r["l"], r["gates"], r["cols"], gap=r["gap"], gside=r["gside"],
                  cside=r["cside"], stub=STUB)
        res["name"] = r["name"]
        out.append(res)
        x += wd + GAPX
    return out


HOOK = {}         # (net, y) -> xs of the pins that land on the net's track at y
STUBS = []        # (net, x, y0, y1) of every met2 stub, checked for clashes at the end


def hook(net, x, y):
    HOOK.setdefault((net, round(y, 3)), []).append(x)


def channel(ytop, table):
    """tracks from ytop down, PITCH apart; one entry of the table a track: a token for the whole width, or a
    pair (core's token, latch's token) for two tracks at one height, one over each block (None: none).
    Tokens: a net; "a|b": the mirror-image nets a (left half) and b (right half) on one track split at x = 0;
    "V": a vss track over the core, a shield between a crossing pair and its neighbours; "P" / "N": a p / n tap
    strip across the cell (the vss / vddd track of the pins). Returns the core's and the latch's tracks."""
    core, latch, y = {}, {}, ytop - 0.3
    for t in table:
        tc, tl = (t, t) if isinstance(t, str) else t
        if tc in ("P", "N"):
            y -= 0.2
            core[tc] = latch[tc] = core["vss" if tc == "P" else "vddd"] = latch["vss" if tc == "P" else "vddd"] = y
            y -= 0.2
        elif tc == "V":
            SHIELD.append(y)
        for tok, ys in ((tc, core), (tl, latch)):
            if tok is not None and tok not in ("P", "N", "V"):
                for part in tok.split("|"):
                    ys[part] = y
        y -= PITCH
    return core, latch, y + PITCH - 0.3


SHIELD = []       # ys of the vss shield tracks


def wire(results, up, down):
    """each pin's met2 stub on to its net's track: columns up (channel above), gates down (channel below)"""
    for r in results:
        top = r["box"].top
        for net, lst in r["pins"].items():
            if net in INTERNAL:
                continue
            for lay, b in lst:
                y = up[net] if b.top >= top - 0.01 else down[net]
                x = b.center().x
                # two stubs of one net that meet on its track at (nearly) one x get one via there
                x = next((xo for xo in HOOK.get((net, round(y, 3)), []) if abs(xo - x) < 0.05), x)
                y0, y1 = min(b.bottom, y - 0.16), max(b.top, y + 0.16)
                box(c, "m2", x - 0.13, y0, x + 0.13, y1)
                STUBS.append((net, x, y0, y1))
                via(c, x, y, "m1", "m2")
                hook(net, x, y)


P, N = "p", "n"
# ---------------------------------------------------------------- rows (left to right)
# sizes are circuits/comp.spice's; l = 0.15 rows with two gate nets side by side get gap = 0.4 (poly and li1
# straps of neighbouring fingers apart). M3A and M3B stand side by side with their sources (da, db) inner and
# their gates near the axis, so that the cross-coupling wires (op to M3A, on to M3B) stay short. The inverter
# pfets' drains (onb, opb) leave downwards, to the channel that the inverter nfets' drains reach (gap 0.3: the
# drain stubs clear the gate pins); so do the drains of M4 and of the precharge devices (gap 0.4), so that every
# pin of on, op, da and db in the pfet band lands in the channel under it.


def dummy(pol, w, l, cside=None):
    """an end dummy on its own diffusion, every terminal on the rail (vddd for a pfet, vss for an nfet), so that
    LVS drops it; its diffusion is apart from the devices' because the extraction sums the shared diffusion of a
    dummy tied to a device's own net differently at the row's two ends (signoff extract: 0.12 um2 more n junction
    on on than on op, doc/design-notes.md)"""
    rail = "vddd" if pol == P else "vss"
    return row("dummy", pol, w, l, ["~"], [rail, rail], cside={rail: cside} if cside else None)


DP = dummy(P, 0.42, 0.15)
DN = dummy(N, 0.84, 0.15)
ROWS_P = [
    DP,
    row("XIBP", P, 0.42, 0.3, ["on"], ["onb", "vddd"], gap=0.3, cside={"onb": "B"}),
    DP,
    row("XM6A_XM5A", P, 0.42, 0.15, ["phc", "phc"], ["da", "vddd", "on"], gap=0.4, cside={"on": "B", "da": "B"}),
    row("XM4A_XM4B", P, 0.84, 0.15, ["op", "on"], ["on", "vddd", "op"], gap=0.4, cside={"on": "B", "op": "B"}),
    row("XM5B_XM6B", P, 0.42, 0.15, ["phc", "phc"], ["op", "vddd", "db"], gap=0.4, cside={"op": "B", "db": "B"}),
    DP,
    row("XIAP", P, 0.42, 0.3, ["op"], ["vddd", "opb"], gap=0.3, cside={"opb": "B"}),
    DP,
]
ROWS_N1 = [
    DN,
    row("XIBN", N, 0.84, 0.15, ["on"], ["onb", "vss"]),
    dict(DN, space=0.6),          # XIBN's drain stub clear of M6A's da stub in the channel between
    row("XM3A", N, 0.84, 0.15, ["op"], ["on", "da"]),
    row("XM3B", N, 0.84, 0.15, ["on"], ["db", "op"], space=0.15),   # M3's drain stubs clear M4's gate stubs
    DN,
    row("XIAN", N, 0.84, 0.15, ["op"], ["vss", "opb"], space=0.6),
    DN,
]
# input pair: gates up (gap 0.1: gate pins clear of the drain stubs), the shared source (tail) down, straight
# onto the tail device's drain, which stands under it on the axis; its dummies' rail columns go down to the tap
DN2 = dummy(N, 2.0, 0.5, "B")
ROWS_N2 = [DN2, row("XM1A_XM1B", N, 2.0, 0.5, ["inp", "inn"], ["da", "tail", "db"], gap=0.1,
                    gside={"inp": "t", "inn": "t"}, cside={"tail": "B"}), DN2]
# tail: its source down to the bottom tap (clear of the input pair's dummies' stubs above it)
ROWS_N3 = [row("XMT", N, 0.42, 1.25, ["phc"], ["tail", "vss"], cside={"vss": "B"})]
# latch and output stage, beside the core (right), drawn like standard cells: each nfet row under the pfet row
# with the same gates at the same places (XL4 XL3 | XL1 XL2: the two NOR gates, sharing their supply column;
# XQBI | XQI; XON | XOP), so that each gate's pin from above and from below lands on one track between them.
# The nfets' sources (vss) go up to the p tap there too; the NOR gates' nfet drains go down. The inverters'
# drains (qbi, qi, dn, dp) stand at one x in both rows: the pfet's stub down and the nfet's up meet on one via
# on the net's track in the channel between (one track, no spine: qi/qbi 6.4/7.0 to 3.7/4.0 fF of wiring).
LN = dict(gside={"q": "t", "qb": "t", "onb": "t", "opb": "t", "qbi": "t", "qi": "t"},
          cside={"qb": "B", "q": "B", "qbi": "T", "qi": "T", "dn": "T", "dp": "T"})
ROWS_LP = [
    row("XL4P_XL3P_XL1P_XL2P", P, 0.84, 0.15, ["q", "onb", "opb", "qb"], ["qb", "l2", "vddd", "l1", "q"], gap=0.4),
    row("XQBIP_XQIP", P, 0.42, 0.15, ["qb", "q"], ["qbi", "vddd", "qi"], gap=0.4, cside={"qbi": "B", "qi": "B"}),
    row("XONP_XOPP", P, 0.84, 0.15, ["qbi", "qi"], ["dn", "vddd", "dp"], gap=0.4, cside={"dn": "B", "dp": "B"}),
]
ROWS_LN = [
    row("XL4N_XL3N_XL1N_XL2N", N, 0.42, 0.15, ["q", "onb", "opb", "qb"], ["vss", "qb", "vss", "q", "vss"], gap=0.4,
        **LN),
    row("XQBIN_XQIN", N, 0.42, 0.15, ["qb", "q"], ["qbi", "vss", "qi"], gap=0.4, **LN),
    row("XONN_XOPN", N, 0.42, 0.15, ["qbi", "qi"], ["dn", "vss", "dp"], gap=0.4, **LN),
]

# ---------------------------------------------------------------- channels and bands, top to bottom
# In the core, a pair whose nets each stay in their own half within a channel shares one split track there
# (exact mirror images); on/op, the crossing pair (the cross-coupled gates), take two adjacent tracks with no
# other net's track beside them over their length (an empty slot or a track that ends before theirs begin), so
# that each has its twin alone for a neighbour and every other net's stub that crosses one of them crosses the
# other at the mirror point; in C1 on is above op, in C2 op above on. (vss shield tracks there instead cost
# 0.4 ns at ss_cold for the same match: doc/design-notes.md.)
# The core's tracks lie nearest their own bands; the latch's tracks (right) share the channels' heights. The
# taps lie next to the bands whose rails they take, so that the many short rail stubs cross no track.
# onb and opb run on whole tracks of C1 from the inverters to the latch's gates.
C0 = [(None, "qb"), (None, "q"), "N"]
C1 = [("phc", "qbi"), "onb", "opb", (None, "qi"), ("on", "qb"), ("op", "q"), (None, "dn"), ("da|db", "dp"), "P"]
C2 = [(None, "qb"), ("op", "q"), ("on", None), (None, None), ("da|db", None), ("inp|inn", None)]
C3 = ["P"]
C4 = [("phc", None), "P"]

WC = max(sum(width(r) + r["space"] for r in rs) + GAPX * (len(rs) - 1) for rs in (ROWS_P, ROWS_N1, ROWS_N2)) / 2 + 0.3
X_VSS = WC + 0.8              # the vss spines at the core's sides
XL = X_VSS + 1.2              # the latch's left edge

ch0, lch0, ybot = channel(0.0, C0)
y_p = ybot - STUB - 0.84
res_p = place(ROWS_P, y_p)
res_lp = place(ROWS_LP, y_p, XL)
ch1, lch1, ybot = channel(y_p - STUB, C1)
y_n1 = ybot - STUB - 0.84
res_n1 = place(ROWS_N1, y_n1)
res_ln = place(ROWS_LN, y_n1 + 0.42, XL)        # 0.42 devices: diffusion tops aligned with the core's
ch2, lch2, ybot = channel(y_n1 - STUB, C2)
y_n2 = ybot - STUB - 2.0
res_n2 = place(ROWS_N2, y_n2)
ch3, lch3, ybot = channel(y_n2 - STUB, C3)
y_n3 = ybot - STUB - 0.42
res_n3 = place(ROWS_N3, y_n3, -0.145)           # the tail's drain column on the axis
ch4, lch4, ybot = channel(y_n3 - STUB, C4)

wire(res_p, ch0, ch1)
wire(res_lp, lch0, lch1)
wire(res_n1, ch1, ch2)
wire(res_ln, lch1, lch2)
wire(res_n2, ch2, ch3)
wire(res_n3, ch3, ch4)
# tail: M1's shared source (its stub down) straight onto MT's drain (its stub up), met2 on the axis
box(c, "m2", -0.13, res_n3[0]["box"].top - 0.3, 0.13, res_n2[0]["box"].bottom + 0.3)

# ---------------------------------------------------------------- taps, n-well, hvt implant
ALL = res_p + res_n1 + res_n2 + res_n3 + res_lp + res_ln
X0 = min(r["box"].left for r in ALL) - 0.3 - 1.7      # room for the left vss spine
X1 = max(r["box"].right for r in ALL) + 0.3
for ch in (ch0, ch1, ch3, ch4):
    for k in ("P", "N"):
        if k in ch:
            tap(c, X0, ch[k] - 0.21, X1, ch[k] + 0.21, k.lower())
            if k == "P":
                hook("vss", 0.0, ch[k])
for y in SHIELD:
    hook("vss", 0.0, y)
# one implant box over each band, so that the rows' own boxes merge (implant spacing)
for band, imp in ((res_p + res_lp, "psdm"), (res_n1 + res_ln, "nsdm"), (res_n2, "nsdm"), (res_n3, "nsdm")):
    box(c, imp, min(r["diff"].left for r in band) - 0.125, min(r["diff"].bottom for r in band) - 0.125,
        max(r["diff"].right for r in band) + 0.125, max(r["diff"].top for r in band) + 0.125)
res_pp = res_p + res_lp
y_ptop = max(r["diff"].top for r in res_pp)
box(c, "nwell", X0 - 0.5, y_p - 0.8, X1 + 0.5, 0.0)
# every pfet of the comparator is an hvt device: one hvtp box over the band's diffusions
box(c, "hvtp", min(r["diff"].left for r in res_pp) - 0.2, y_p - 0.2,
    max(r["diff"].right for r in res_pp) + 0.2, y_ptop + 0.2)

# ---------------------------------------------------------------- spines
# Vertical met3 (over the bands: nothing else of the cell is on met3) joins a net's tracks in successive channels,
# one segment for each two tracks, placed near the pins of those two tracks: the core's pairs at mirror positions
# over the core, the latch's nets over the latch. A segment stands where its via stacks clear every other net's
# met2 stub and 0.7 um from every other segment beside it. vss: a spine at each side of the core; phc on the axis.
# The ports' last segments run down to the cell's bottom edge.
PAIRS = [("on", "op"), ("da", "db"), ("inp", "inn")]
LATCH = ["qb", "q", "qbi", "qi", "dn", "dp"]
MIRROR = {}
for a, b in PAIRS:
    MIRROR[a], MIRROR[b] = b, a
PORTS = ["inp", "inn", "phc", "dp", "dn", "vss"]
y_cell = ch4["P"] - 0.21                      # the cell's bottom edge: the bottom tap's
TY = {}
for (net, y), xs in HOOK.items():
    TY.setdefault(net, set()).add(y)
SEGS = []         # (net, x, y low, y high, [ys of its via stacks])


def seg_ok(net, x, ylo, yhi, vias):
    for y in vias:
        for n, xs, y0, y1 in STUBS:       # its own net's stubs too, unless the via stack lands on the stub's via
            if (n != net or abs(xs - x) > 1e-6) and abs(xs - x) < 0.41 and y0 < y + 0.33 and y1 > y - 0.33:
                return False
    return all(abs(x - xo) >= 0.7 or yl > yhi + 0.6 or yh < ylo - 0.6 or (n == net and abs(x - xo) < 1e-6)
               for n, xo, yl, yh, v in SEGS)


def near(x0, first=()):
    """candidate places: first, then nearest x0 first, on a 0.05 grid"""
    yield from first
    for k in range(800):
        yield round((x0 + (k // 2 + 1) * 0.05 * (1 if k % 2 else -1)) / 0.05) * 0.05


def spans(net):
    """(y low, y high, via ys) of each segment the net needs: between successive tracks, then a port's drop"""
    ys = sorted(TY[net], reverse=True)
    out = [(yb, ya, [ya, yb]) for ya, yb in zip(ys, ys[1:])]
    if net in PORTS:
        out.append((y_cell, ys[-1], [ys[-1]]))
    return out


def pins_x(net, ys):
    return [x for y in ys for x in HOOK.get((net, round(y, 3)), [])]


SEGS.append(("vss", -X_VSS, y_cell, max(TY["vss"]), sorted(TY["vss"])))
SEGS.append(("vss", X_VSS, y_cell, max(TY["vss"]), sorted(TY["vss"])))
assert seg_ok("phc", 0.0, y_cell, max(TY["phc"]), TY["phc"]), "phc spine"
SEGS.append(("phc", 0.0, y_cell, max(TY["phc"]), sorted(TY["phc"])))
for a, b in PAIRS:
    for (ylo, yhi, vias), (blo, bhi, bvias) in zip(spans(a), spans(b)):    # b's tracks may lie at other heights
        xs = pins_x(a, vias)
        prev = [sg[1] for sg in SEGS if sg[0] == a]      # the segment above it first: one straight spine
        x = next((x for x in near(sum(xs) / len(xs), prev) if -WC < x < -0.35 and seg_ok(a, x, ylo, yhi, vias)
                  and seg_ok(b, -x, blo, bhi, bvias)), None)
        assert x is not None, (a, b, ylo, yhi)
        lo, hi = min(ylo, blo), max(yhi, bhi)             # the two segments span the same heights
        SEGS.append((a, x, lo, hi, vias))
        SEGS.append((b, -x, lo, hi, bvias))
for n in LATCH:
    for ylo, yhi, vias in spans(n):
        xs = pins_x(n, vias)
        prev = [sg[1] for sg in SEGS if sg[0] == n]
        x = next((x for x in near(sum(xs) / len(xs), prev) if x > XL - 0.3 and seg_ok(n, x, ylo, yhi, vias)),
                 None)
        assert x is not None, (n, ylo, yhi)
        SEGS.append((n, x, ylo, yhi, vias))

TRACKS = []
for (net, y), xs in HOOK.items():
    tx = [x for n, x, yl, yh, v in SEGS if n == net and any(abs(y - yv) < 1e-6 for yv in v)]
    xa, xb = min(xs + tx), max(xs + tx)
    box(c, "m1", xa - 0.13, y - 0.13, xb + 0.13, y + 0.13)
    TRACKS.append((net, y, xa, xb))
    for x in tx:
        via(c, x, y, "m1", "m3")
done = set()
for net, x, ylo, yhi, vias in SEGS:
    y0, y1 = ylo - (0 if ylo == y_cell else 0.19), yhi + 0.19
    y1 = max(y1, y0 + 1.0)
    box(c, "m3", x - 0.17, y0, x + 0.17, y1)
    if net in PORTS and ylo == y_cell and net not in done:
        label(c, "m3", x, y_cell + 0.3, net)
        done.add(net)
label(c, "m1", X0 + 0.3, ch0["N"], "vddd")     # the n tap strip at the cell's left edge

# ---------------------------------------------------------------- clash checks: split tracks, met2 stubs
for i, (na, ya, a0, a1) in enumerate(TRACKS):
    for nb, yb, b0, b1 in TRACKS[i + 1:]:
        if na != nb and abs(ya - yb) < 0.45 and a0 < b1 + 0.6 and b0 < a1 + 0.6:
            raise SystemExit("track clash: %s and %s at y %.3f" % (na, nb, ya))
for i, (na, xa, ya0, ya1) in enumerate(STUBS):
    for nb, xb, yb0, yb1 in STUBS[i + 1:]:
        if na != nb and abs(xa - xb) < 0.26 + 0.14 - 1e-6 and ya0 < yb1 + 0.14 and yb0 < ya1 + 0.14:
            raise SystemExit("met2 clash: %s at x %.3f and %s at x %.3f" % (na, xa, nb, xb))

if os.environ.get("COMP_DEBUG"):     # the segments and tracks, for looking at a change
    for sg in SEGS:
        print("seg %-5s x %6.2f  y %7.2f .. %7.2f" % sg[:4])
    for (n, y), xs in sorted(HOOK.items(), key=lambda t: -t[0][1]):
        print("%-5s y %7.2f  x %s" % (n, y, " ".join("%.2f" % x for x in sorted(xs))))
ly.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comp.gds")
bb = c.dbbox()
print("comp: %.2f x %.2f um = %.0f um2" % (bb.width(), bb.height(), bb.width() * bb.height()))
