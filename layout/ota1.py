"""OTA1 (circuits/ota1.spice, subcircuit ota1) drawn with layout/prims.py.
Run: $PYTHON_EXE layout/ota1.py build/layout/ota1.gds  (top cell "ota1").

Floor plan, top to bottom, every band centred on x = 0 so that the two halves mirror about it:
  B1  pmos bias mirror (MB, M0, MB4, MBR, MBF) interleaved in one row, each unit a w=2 l=1 finger on an island
      of its own, all in one orientation, dummy islands at the ends; the SC-CMFB's pmos switches at its ends
      (half 1 left, half 2 right)
  M6  pull-ups M6/M6B, 26 fingers each, interleaved in pairs ABBA.., dummies at the ends
  Q   input pair M1/M1B as a cross-coupled quad (rows ABBA / BAAB), dummies, n-well guard ring
  M2  triode devices M2, M2B (single fingers of w=6, as drawn in the schematic: the kit's models are binned
      in w, and MF/M2 set the common mode of x), each with end dummies, drains on the same side; then the
      follower MF, MFB and MFR
  M5  gain copies M5_1..20 / M5B_1..20 interleaved in pairs ABBA.., dummies; replica M5R at the end
  L   long loads M4 / M4B / M4D / MS as stripes under one gate: A B B A D S S D A B B A, end dummies
  C   cascodes M5C | M5CR | M5CB, the nmos CMFB switches at the ends
Wiring: inside a band each net is a strap (met1 above/below the diffusion, met2 along it) or a met2 stub to
the channel between bands, where each net has one met1 track. Tracks and straps run out to vertical met3
spines: nets of half 1 (c1, outp, inp, sa1, sb1) on the left, half 2 mirrored on the right, shared nets
on both sides; node x (x1, x2), the second pole, has its spines over the bands beside the loads, so that
its wires stay short. The MIM capacitors stand beyond the spines (half-1 ones left, half-2 ones right),
joined to the spines in met4.
"""
import sys
import os
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import box, via, label, mos, comb, tap, ring, mim   # noqa: E402

ly = db.Layout()
ly.dbu = 0.001
c = ly.create_cell("ota1")

HOOK = {}     # (net, y, layer) -> xs to join at that y, and sides ("L", "R") of spines to reach
SIDES = {}


def hook(net, x, y, lay="m1", sides="LR"):
    k = (net, round(y, 3), lay)
    HOOK.setdefault(k, []).append(x)
    SIDES[k] = sides


def place(rows, y0, gapx=1.6):
    """place mos rows left to right, centred on x = 0, diffusions' bottoms at y0; returns the results"""
    widths = []
    for r in rows:
        n = len(r["gates"])
        widths.append(0.29 + n * (r["l"] + 0.28 + r.get("gap", 0.0)))
    gaps = [r.get("gapl", gapx) for r in rows[1:]]          # gapl: a row's own gap to the row on its left
    x = -(sum(widths) + sum(gaps)) / 2
    out = []
    for r, wd, gp in zip(rows, widths, gaps + [0.0]):
        kw = dict(r)
        kw.pop("gapl", None)
        out.append(mos(c, x, y0, kw.pop("pol"), kw.pop("w"), kw.pop("l"), kw.pop("gates"), kw.pop("cols"), **kw))
        x += wd + gp
    return out


def wire_row(res, up, down, sides):
    """straps to the spines; stubs to the tracks of the channel above (up[net] = y) or below (down)"""
    top = res["box"].top
    for net, lst in res["pins"].items():
        for lay, b in lst:
            if lay == "m1" or b.width() > b.height():      # strap
                hook(net, b.left + 0.2, b.center().y, lay, sides.get(net, "LR"))
            else:
                x = b.center().x
                y = up[net] if b.top >= top - 0.01 else down[net]
                box(c, "m2", x - 0.13, min(b.bottom, y - 0.16), x + 0.13, max(b.top, y + 0.16))
                via(c, x, y, "m1", "m2")
                hook(net, x, y)


def channel(ytop, nets):
    """one met1 track per net, 0.6 um apart from ytop down; "P"/"N": a p/n tap strip (vss/vdda track)"""
    ys, y = {}, ytop - 0.3
    for n in nets:
        if n in ("P", "N"):
            y -= 0.2
            ys[n] = ys["vss" if n == "P" else "vdda"] = y
            y -= 0.6
        elif n == "-":        # an empty slot: space beside a node-x track
            y -= 0.6
        else:
            ys[n] = y
            y -= 0.6
    return ys, y


TAPS = []     # (kind, y) strips, drawn across the full width at the end


def taps(ys):
    for k in ("P", "N"):
        if k in ys:
            TAPS.append((k, ys[k]))



V = "vdda"
# ---------------- B1: pmos bias mirror (gates ib), pmos switches of the CMFB at the ends ----------------
ch0, ybot = channel(0.0, ["N", "ib", "fd", "vn4", "ns", "vgf", "outp", "outn", "sa1", "sa2", "vcm", "cmfb",
                          "sb1", "sb2", "ph1b"])
taps(ch0)
y_b1 = ybot - 1.6 - 2.0
SWP = dict(pol="p", w=0.42, l=0.35, lvt=True, gap=0.4, gside={"ph1b": "t", "ph2b": "b"})
PB = dict(pol="p", w=2, l=1, gside={"ib": "t"}, cside={V: "b"})
# the mirror interleaved (layout review R-8): every unit is one finger of W = 2, the pull-ups' finger, on an
# island of its own (source left, drain right: all in the same orientation; a shared diffusion would give each
# drain column two gates), the islands 0.7 um apart in one row with a dummy island (all on vdda) at each end and
# one poly gate strap over them all. Order: MBF's two units at 1 and 8 about the centre (4.5), M0's five at
# 0, 2, 5, 7, 9 (centroid 4.6), the single units MB4, MB (the diode) and MBR at 3, 4 and 6 beside the centre.
# Not two fingers of W = 1 sharing a drain: the kit's W = 1 bin passes 1.6 times the current of one W = 2
# finger at the same Vgs near 50 nA (tt), so the pull-ups, fingers of W = 2 on cmfb, would no longer be a copy
# of the diode and the SC CMFB took up the difference (OTA1's output common mode 11 -> 32 mV, int1_cm at tt).
MIRROR = ["M0", "MBF", "M0", "MB4", "MB", "M0", "MBR", "M0", "MBF", "M0"]
DRAIN = {"M0": "ns", "MBF": "fd", "MB4": "vn4", "MB": "ib", "MBR": "vgf"}
ISLAND = 0.7                # islands 0.7 um apart: their p+ implants 0.45 apart (psdm.1: 0.38)
mirror = [dict(PB, gates=["~"], cols=[V, V], gapl=1.6)]
mirror += [dict(PB, gates=["ib"], cols=[V, DRAIN[u]], gapl=ISLAND, gpin={"ib": 0} if u == "MB" else {"ib": []})
           for u in MIRROR]
mirror += [dict(PB, gates=["~"], cols=[V, V], gapl=ISLAND)]
rows = [dict(SWP, gates=["ph1b", "ph2b"], cols=["outp", "sa1", "vcm"]),
        dict(SWP, gates=["ph1b", "ph2b"], cols=["cmfb", "sb1", "ib"])] + mirror + [
        dict(SWP, gates=["ph2b", "ph1b"], cols=["ib", "sb2", "cmfb"], gapl=1.6),
        dict(SWP, gates=["ph2b", "ph1b"], cols=["vcm", "sa2", "outn"])]
res_b1 = place(rows, y_b1)
isl = res_b1[3:3 + len(MIRROR)]             # the active islands; one poly strap joins their gates
ys_g = isl[0]["diff"].top + 0.505
box(c, "poly", isl[0]["gx"][0], ys_g - 0.165, isl[-1]["gx"][0], ys_g + 0.165)
ch1, ybot = channel(y_b1 - 1.6, ["ph2b", "N", "cmfb"])
taps(ch1)
for r in res_b1:
    wire_row(r, ch0, ch1, {V: "LR"})
BANDS = [r["box"] for r in res_b1]

# ---------------- M6: pull-ups, 26 fingers a side in pairs ABBA.., gates on cmfb ----------------
y_m6 = ybot - 1.6 - 2.0
cols = [V, V]
for s_ in ("ABBA" * 7)[:26]:
    cols += ["outp" if s_ == "A" else "outn", V]
cols += [V]
# cmfb: a pin at each end of the gate strap; the strap (li1 over poly) joins the two halves of cmfb, whose
# tracks then only run out to their own side (cmfb's wiring loads the SC-CMFB loop)
res_m6 = place([dict(pol="p", w=2, l=1, gates=["~"] + ["cmfb"] * 52 + ["~"], cols=cols, gside={"cmfb": "t"},
                     cside={V: "m", "outp": "t", "outn": "b"}, gpin={"cmfb": [1, 52]})], y_m6)[0]
wire_row(res_m6, ch1, {}, {"outp": "L", "outn": "R", V: "LR"})
BANDS.append(res_m6["box"])

# ---------------- Q: input pair, cross-coupled rows ABBA / BAAB, n-well guard ring ----------------
ring_top = y_m6 - 1.6 - 0.6
chq0, ybot = channel(ring_top - 0.3, ["inp"])
# each drain strap runs along the gate strap of the other input (x1 beside inn): the coupling then opposes
# (rather than multiplies) the gate-drain overlap, and node x is lighter
PQ = dict(pol="p", w=2, l=1.25, lvt=True, gside={"inp": "t", "inn": "b"}, cside={"ns": "m", "x1": "b", "x2": "t"})


def quad_row(pat, y0):
    """units of two fingers (M1 = A: x1/inp, M1B = B: x2/inn) sharing their drain, sources on ns"""
    cols, gates = ["ns", "ns"], ["~"]
    for s_ in pat:
        cols += ["x1" if s_ == "A" else "x2", "ns"]
        gates += ["inp", "inp"] if s_ == "A" else ["inn", "inn"]
    return place([dict(PQ, gates=gates + ["~"], cols=cols + ["ns"])], y0)[0]


y_qa = ybot - 1.6 - 2.0
qa = quad_row("ABBA", y_qa)
chq1, ybot = channel(y_qa - 1.6, ["inn", "inp"])
y_qb = ybot - 1.6 - 2.0
qb = quad_row("BAAB", y_qb)
chq2, ybot = channel(y_qb - 1.6, ["inn"])
wire_row(qa, chq0, chq1, {"x1": "L", "x2": "R", "ns": "L"})
wire_row(qb, chq1, chq2, {"x1": "L", "x2": "R", "ns": "L"})
rg = ring(c, qa["box"].left - 1.0, ybot, qa["box"].right + 1.0, ring_top, "n", 0.5)
for b in rg[:2]:
    hook(V, b.left + 0.2, b.center().y, "m1")
BANDS += [qa["box"], qb["box"], rg[0], rg[1]]
nwell_bot = rg[1].bottom - 1.0

# ---------------- M2 band: M2, M2B, MF (gates vgf), then MFB and MFR ----------------
ch3, ybot = channel(nwell_bot - 0.5, ["P", "vgf", "vbn", "c"])
taps(ch3)
y_m2 = ybot - 1.6 - 6.0
N2 = dict(pol="n", w=2.5, l=0.35)
res_m2 = place([
    # M2 and M2B: single fingers of w = 6 as in the schematic (the kit's models are binned in w), each on a
    # diffusion of its own, both with the source (c) on the left and the drain (x1, x2) on the right: the same
    # orientation (layout review R-8; they shared node c mirrored before). The end dummies are poly stripes
    # beside each diffusion (POLY_DUMMY below): a dummy transistor tied to x (or to c) added its channel and
    # junction to node x (node-x pole ratio 3.72 -> 3.11 at tt, extracted) or to c, the follower loop's node
    dict(N2, w=6, gates=["vgf"], cols=["c", "x1"], gside={"vgf": "b"}, cside={"c": "m", "x1": "t"}),
    dict(N2, w=6, gates=["vgf"], cols=["c", "x2"], gside={"vgf": "b"}, cside={"c": "m", "x2": "t"}),
    dict(N2, w=5, gates=["vgf"], cols=["c", "fd"], gside={"vgf": "t"}, cside={"c": "m", "fd": "B"}),   # MF
    dict(pol="n", w=0.42, l=4, gates=["fd"], cols=["c", "vss"], gside={"fd": "b"}),          # MFB
    dict(N2, gates=["vgf"], cols=["vgf", "vbn"], gside={"vgf": "b"}),                        # MFR
], y_m2)
# poly dummies of M2 and M2B: a stripe of the gate's length at each end of each diffusion, 0.075 um off it (the
# poly-to-diffusion space), as tall as the gate; floating, no device (LVS sees none)
for r in res_m2[:2]:
    d = r["diff"]
    for xc in (d.left - 0.075 - 0.175, d.right + 0.075 + 0.175):
        box(c, "poly", xc - 0.175, d.bottom - 0.13, xc + 0.175, d.top + 0.13)
ch4, ybot = channel(y_m2 - 1.6, ["vgf", "fd", "P", "-", "x1", "-", "c1r"])
taps(ch4)
for r in res_m2:
    wire_row(r, ch3, ch4, {"x1": "L", "x2": "R", "c": "L"})
BANDS += [r["box"] for r in res_m2]

# ---------------- M5 band: gain copies in pairs ABBA x5 (one diffusion), replica M5R at the end ----------------
y_m5 = ybot - 1.6 - 0.5
cols, gates = ["vss", "vss"], ["~"]
for s_ in "ABBA" * 5:
    cols += ["c1" if s_ == "A" else "c2", "vss"]
    gates += ["x1", "x1"] if s_ == "A" else ["x2", "x2"]
# gate pins above/below fingers of the other half, where no drain riser of the pin's own half passes, each
# at the end of the row nearer its node-x spine
res_m5 = place([
    dict(pol="n", w=0.5, l=0.35, lvt=True, gates=gates + ["~"], cols=cols + ["vss"], gside={"x1": "t", "x2": "b"},
         cside={"vss": "m", "c1": "t", "c2": "b"}, gpin={"x1": 3, "x2": 39}, lipad=True),
    dict(pol="n", w=0.5, l=0.35, lvt=True, gap=0.2, gates=["vbn"], cols=["vss", "c1r"], gside={"vbn": "b"},
         cside={"vss": "m", "c1r": "t"}),                                                   # M5R
], y_m5)
ch5, ybot = channel(y_m5 - 1.6, ["x2", "-", "vbn", "P", "vn4", "-", "x1", "-", "c"])   # x1, x2 kept apart
taps(ch5)
for r in res_m5:
    wire_row(r, ch4, ch5, {"c1": "L", "c2": "R", "vss": "LR", "c1r": "R"})
BANDS += [r["box"] for r in res_m5]

# ---------------- L band: long loads, stripes A B B A D S S D A B B A under one gate vn4 ----------------
tops = {"A": "x1", "B": "x2", "D": "vn4", "S": "c"}
pat = "ABBADSSDABBA"
y_l = ybot - 0.6 - 20.69
wl = len(pat) * 1.5 - 0.5
cb = comb(c, -wl / 2, y_l, "n", 1, 20, ["vss"] * len(pat), [tops[p] for p in pat], dummies=True)
for b, net in list(zip(cb["t"], [tops[p] for p in pat])) + [(b, "vss") for b in cb["dt"]] + \
        [(b, "vn4") for b in cb["g"]]:
    x, y = b.center().x, b.center().y
    via(c, x, y, "m1", "m2")
    yt = ch5[net]
    box(c, "m2", x - 0.13, y - 0.16, x + 0.13, yt + 0.16)
    via(c, x, yt, "m1", "m2")
    hook(net, x, yt)
bs = cb["b"] + cb["db"]
sb = box(c, "m1", min(b.left for b in bs), bs[0].bottom, max(b.right for b in bs), bs[0].top)
hook("vss", sb.left + 0.2, sb.center().y, "m1")
BANDS.append(cb["box"])
ch6, ybot = channel(y_l - 0.4, ["P", "vn4", "c1r", "vbn", "ph1", "outp", "sa1", "vcm", "cmfb", "sb1", "ib", "outn",
                                 "sa2", "sb2"])
taps(ch6)

# ---------------- C band: cascodes M5C | M5CR | M5CB, nmos CMFB switches at the ends ----------------
y_c = ybot - 1.6 - 3.125
SWN = dict(pol="n", w=0.42, l=0.15, lvt=True, gap=0.4, gside={"ph1": "t", "ph2": "b"})
CAS = dict(pol="n", w=3.125, l=0.5, lvt=True, gside={"vn4": "t"}, gpin={"vn4": 2})
res_c = place([
    dict(SWN, gates=["ph1", "ph2"], cols=["outp", "sa1", "vcm"]),
    dict(SWN, gates=["ph1", "ph2"], cols=["cmfb", "sb1", "ib"]),
    dict(CAS, gates=["~"] + ["vn4"] * 4 + ["~"], cols=["c1", "c1", "outp", "c1", "outp", "c1", "c1"],
         cside={"outp": "t", "c1": "b"}),
    dict(pol="n", w=0.5, l=0.5, lvt=True, gap=0.2, gates=["vn4"], cols=["c1r", "vbn"], gside={"vn4": "t"}),
    dict(CAS, gates=["~"] + ["vn4"] * 4 + ["~"], cols=["c2", "c2", "outn", "c2", "outn", "c2", "c2"],
         cside={"outn": "t", "c2": "b"}),
    dict(SWN, gates=["ph2", "ph1"], cols=["ib", "sb2", "cmfb"]),
    dict(SWN, gates=["ph2", "ph1"], cols=["vcm", "sa2", "outn"]),
], y_c)
ch7, ybot = channel(y_c - 1.6, ["ph2", "P"])
taps(ch7)
for r in res_c:
    wire_row(r, ch6, ch7, {"outp": "L", "c1": "L", "outn": "R", "c2": "R"})
BANDS += [r["box"] for r in res_c]

# ---------------- taps, n-well ----------------
W = max(max(abs(b.left), abs(b.right)) for b in BANDS) + 0.5
for k, y in TAPS:
    tap(c, -W, y - 0.21, W, y + 0.21, k.lower())
    hook("vss" if k == "P" else V, 0.0, y)
box(c, "nwell", -W - 1.0, nwell_bot, W + 1.0, ch0["N"] + 1.0)

# ---------------- spines: half 1 left, half 2 right (mirrored), shared nets both sides ----------------
SH = ["cmfb", "ib", "vn4", "vcm", "ph1", "ph2", "ph1b", "ph2b", "vss", V]
LEFT = ["c1", "outp", "inp", "ns", "c", "vgf", "sa1", "sb1"] + SH
RIGHT = ["c2", "outn", "inn", "fd", "vbn", "c1r", "sa2", "sb2"] + SH
SPX = {}
for i, n in enumerate(LEFT):
    SPX.setdefault(n, {})["L"] = -W - 1.5 - 0.9 * i
for i, n in enumerate(RIGHT):
    SPX.setdefault(n, {})["R"] = W + 1.5 + 0.9 * i
# node x: its spines run over the bands, just beside the loads' comb, so that its wires stay short (the
# node-x pole is the OTA's second pole)
SPX["x1"], SPX["x2"] = {"L": -11.5}, {"R": 11.5}
XL, XR = -W - 1.5 - 0.9 * len(LEFT) - 1.0, W + 1.5 + 0.9 * len(RIGHT) + 1.0

# ---------------- MIM capacitors beyond the spines ----------------
CAPS_L = [("XCB", 22.4, "ib", "vss"), ("XCS1", 17.2, "sb1", "sa1"), ("XCC1", 6.92, "cmfb", "outp")]
CAPS_R = [("XCF", 10.0, "fd", "vss"), ("XCS2", 17.2, "sb2", "sa2"), ("XCC2", 6.92, "cmfb", "outn")]
for caps, side in ((CAPS_L, "L"), (CAPS_R, "R")):
    y = 0.0
    for name, s_, top, bot in caps:
        x0 = XL - 1.5 - s_ if side == "L" else XR + 1.5
        y0 = y - s_
        m = mim(c, x0, y0, s_, s_)
        box(c, "m3", x0 - 0.14, y0 - 1.2, x0 + s_ + 0.14, y0)       # bottom plate's lead
        xe = x0 + s_ - 0.5 if side == "L" else x0 + 0.5
        via(c, xe, y0 - 0.75, "m3", "m4")
        hook(bot, xe, y0 - 0.75, "m4", side)
        hook(top, xe, y0 + s_ / 2, "m4", side)
        y = y0 - 3.0

# ---------------- draw the hooks: lines out to the spines, via stacks, the spines ----------------
SPY = {}
SPLIT = {"cmfb"}      # nets whose tracks go to the nearer spine only (joined elsewhere: M6's gate strap)
GROUPS = []
for (net, y, lay), xs in HOOK.items():
    tx = [SPX[net][s_] for s_ in SIDES[(net, y, lay)] if s_ in SPX.get(net, {})]
    assert tx, (net, y, lay)
    if net in SPLIT and len(tx) == 2:
        for part, t in (([x for x in xs if x < 0], min(tx)), ([x for x in xs if x >= 0], max(tx))):
            if part:
                GROUPS.append((net, y, lay, part, [t]))
    else:
        GROUPS.append((net, y, lay, xs, tx))
for net, y, lay, xs, tx in GROUPS:
    xa, xb = min(xs + tx), max(xs + tx)
    hw = 0.15 if lay == "m4" else 0.13
    box(c, lay, xa - 0.13, y - hw, xb + 0.13, y + hw)
    for x in tx:
        via(c, x, y, "m3", "m4") if lay == "m4" else via(c, x, y, lay, "m3")
        SPY.setdefault((net, x), []).append(y)
# two hooks of one net landing on one spine closer than a pad and a space: one met2/met1 pad spans both
PADS = {}
for net, y, lay, xs, tx in GROUPS:
    if lay != "m4":
        for x in tx:
            PADS.setdefault((net, x, lay), []).append(y)
for (net, x, lay), ys in PADS.items():
    ys.sort()
    for ya, yb in zip(ys, ys[1:]):
        if yb - ya < 1.0:
            box(c, lay, x - 0.14, ya - 0.185, x + 0.14, yb + 0.185)
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ib", "ph1", "ph1b", "ph2", "ph2b", "vdda", "vss"]
done = set()
for (net, x), ys in SPY.items():
    y0, y1 = min(ys) - 0.19, max(ys) + 0.19
    y1 = max(y1, y0 + 1.0)                       # met3 minimum area
    box(c, "m3", x - 0.17, y0, x + 0.17, y1)
    if net in PORTS and net not in done:
        label(c, "m3", x, max(ys), net)
        done.add(net)

ly.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota1.gds")
bb = c.dbbox()
print("ota1: %.2f x %.2f um = %.0f um2" % (bb.width(), bb.height(), bb.width() * bb.height()))
