"""clkgen (circuits/clkgen.spice, subcircuit clkgen) drawn with layout/prims.py.
Run: $PYTHON_EXE layout/clkgen.py build/layout/clkgen.gds  (top cell "clkgen").

Floor plan, bottom to top:
  R   the sixteen res_high_po units of the two non-overlap delays (clkgen_rcdly, 8 x 0.35/120 um each) in one
      strip of horizontal bars at the kit's pitch, a dummy bar at each end (both heads on vss), inside a ptap
      ring: bars 1..8 are phase 1's string, its two ends at the strip's left heads; bars 16..9 phase 2's, the
      same chain turned by 180 degrees, its ends at the right heads. Every unit has a bar at the same pitch on
      both sides. Each string's ends rise to the channel in met3 spines just outside the ring.
  N   nfets, diffusions' bottoms on one line, vss straps down to the ring's top side (the row's vss rail,
      carried on under every slot)
  C   the routing channel: a met1 track a net (tracks shared where nets do not overlap), met2 stubs from both
      rows, a track's height chosen so that no two nets' stubs cross (stubs from the p row come down, stubs
      from the n row come up: a net whose stub passes over another net's stub ends on the higher track)
  P   pfets in one n-well, diffusions' tops on one line, vddd straps up to the ntap rail (the cell's top edge)
Left to right, mirrored about the middle at the slot level (every device the same way round; phase 2's slots
in the reverse order of phase 1's): phase 1's spines, its delay's transistors (switch slot first), its path
(NOR first, next to its delay), the input buffer and the phc gates in the middle, then phase 2's path, delay
and spines, so that both phases' delays, NORs and crossing phases are wired alike.
Each stage of logic is a slot: its pfet above its nfet at the same x, so an inverter's gate and output stubs
from both rows meet on one track. Short devices' gate stubs stand 0.35 um or more from their column stubs,
and the capacitors are drawn as 1.5 um wide fingers (parallel devices, merged by LVS), so that the stubs,
most of the wiring's capacitance, stay short. The outputs and clk rise in met3 from their tracks over the p
row to the top edge, where they are labelled; vddd is labelled on the ntap rail (top edge), vss on the ring's
bottom side.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import box, via, label, mos, tap, hipo  # noqa: E402


def gap_for(l):
    """extra source/drain width: a gate's met2 pin stub 0.35 um or more from its columns' stubs (the least
    spacing is 0.14): an inverter's input and output stubs run side by side across the channel, and what
    couples them is charged twice over an edge"""
    return 0.8 if l < 0.2 else 0.7 if l < 0.3 else 0.5 if l < 0.6 else 0.3


def dev(w, l, gates, cols, hvt=False, gpin=None):
    return dict(w=w, l=l, gates=gates, cols=cols, hvt=hvt, gpin=gpin)


def width(d):
    return 0.29 + len(d["gates"]) * (d["l"] + 0.28 + gap_for(d["l"]))


def inv(pw, nw, a, y, hvt=True):
    """an inverter as one slot: (pfet, nfet)"""
    return (dev(pw, 0.15, [a], ["vddd", y], hvt), dev(nw, 0.15, [a], ["vss", y]))


def core(a, g, x, r, nb, rev=False):
    """clkgen_rcdly's transistors (in a, out g, timing node x, string end r): four slots, the switch slot
    nearest the string's spines (rev: phase 1's, left of them, in the reverse order; each device is the same
    in both, only the slots' order is mirrored, so that both timing nodes' tracks run alike)"""
    slots = [(dev(0.42, 0.15, [a], ["vddd", x], True), dev(0.42, 0.15, [a], ["vss", r])),   # XMPR | XMS
             (dev(1, 1, [x], ["vddd", g]), dev(0.42, 1, [x], ["vss", g])),                   # XMDP | XMDN
             (None, dev(0.42, 0.15, [g, a], [x, nb, "vss"])),                                 # XMB1, XMB2
             (None, dev(1.5, 1.3, [x, x], ["vss", "vss", "vss"]))]   # XMC 3 x 1.3 as two fingers
    return slots[::-1] if rev else slots


def path(k, i1, i2, rev=False):
    """phase k's gates after its delay: NOR, clkgen_invm, inverter, drivers, clkgen_dly, drivers (rev: in the
    reverse order, the NOR still next to its own delay's transistors)"""
    a, g, n, p, h, hb = ("%s%d" % (s, k) for s in ("a", "g", "n", "p", "h", "hb"))
    xd, mt, nbd, m = ("%s%d" % (s, k) for s in ("xd", "mt", "nbd", "m"))
    ph = "ph%d" % k
    return [(dev(1.5, 0.15, [i1, i2], ["vddd", m, a], True), dev(0.42, 0.15, [i1, i2], ["vss", a, "vss"])),
            inv(1.5, 0.84, g, n),                                                     # XIkN (clkgen_invm)
            inv(0.84, 0.42, n, p),                                                    # XIkP
            inv(0.84, 0.42, n, ph),                                                   # XDRk
            inv(0.84, 0.42, p, ph + "b"),                                             # XDRkB
            (dev(0.42, 0.25, [n], ["vddd", xd], True), dev(0.42, 4, [n, n], [xd, mt, "vss"], gpin={n: 0})),
            # XMPR | XMT1, XMT2 (the gate pin on XMT1, clear of the middle node's stub)
            (dev(0.42, 1, [xd], ["vddd", h], True), dev(0.84, 0.15, [xd], ["vss", h])),        # XMDP | XMDN
            (None, dev(1.0, 1.0, [xd], ["vss", "vss"])),                                      # XMC 1 x 1
            (None, dev(0.42, 0.15, [h, n], [xd, nbd, "vss"])),                                # XMB1, XMB2
            inv(0.84, 0.42, h, hb),                                                   # XIkH
            inv(0.84, 0.42, h, ph + "d"),                                             # XDRkD
            inv(0.84, 0.42, hb, ph + "db")][::-1 if rev else 1]                       # XDRkDB


BUF = [(dev(1, 0.5, ["clk"], ["vddd", "ckb"], True), dev(0.42, 0.5, ["clk"], ["vss", "ckb"])),   # XMI0P | XMI0N
       inv(0.84, 0.42, "ckb", "ck")]                                                           # XI1
PHC = [(dev(0.42, 1, ["ph2", "ph2d"], ["vddd", "mc", "pcb"], True),
        dev(0.42, 0.15, ["ph2", "ph2d"], ["vss", "pcb", "vss"])),                                # XNORC
       inv(0.84, 0.42, "pcb", "pcn"), inv(0.84, 0.42, "pcn", "phc")]                           # XIC1, XIC2

SPL, SPR = "spines_l", "spines_r"
GROUPS = [SPL, core("a1", "g1", "x1", "r1", "nb1"), path(1, "ckb", "ph2d"), BUF, PHC,
          path(2, "ck", "ph1d", rev=True), core("a2", "g2", "x2", "r2", "nb2", rev=True), SPR]
PORTS = ["clk", "ph1", "ph1b", "ph1d", "ph1db", "ph2", "ph2b", "ph2d", "ph2db", "phc"]
SUPPLY = ("vddd", "vss")
SLOT_GAP, GROUP_GAP = 0.8, 2.0
PITCH = 0.5                        # channel tracks 0.24 um apart
STUB = 1.0                         # a row's pin stubs reach 1 um beyond its diffusions
WN, WP = 1.5, 1.5                  # the widest nfet and pfet (the capacitors' fingers; NOR and clkgen_invm)

# ---------------------------------------------------------------- strip geometry
L_UNIT = 120.0                     # res_high_po body length (schematic l = 120): the strip as long as the gates
NU = 8                             # units a string
LP = L_UNIT + 4.16                 # bar length with its heads
SP_NETS = {SPL: ["r1", "x1"], SPR: ["x2", "r2"]}   # the strings' spines, left to right, 0.9 um apart
SP_W = 0.9 + 2.0                   # a band of two spines, 1 um from the nearest slot
NBAR = 2 * NU + 2                  # dummy, phase 1's eight, phase 2's eight, dummy
YR0 = 0.0                          # ring's inner bottom edge
ROW0 = YR0 + 1.3                   # centre of bar 0
YR1 = ROW0 + 0.83 * (NBAR - 1) + 1.3   # ring's inner top edge
Y0N = YR1 + 0.5 + 0.82             # n row: diffusions' bottoms (vss straps land on the ring's top side)
X_LOGIC = 0.0                      # first slot


def place(c, yp_top, yn_bot, pad=0.0):
    """draws every slot (yp_top: the pfets' diffusion tops, yn_bot: the nfets' diffusion bottoms); returns the
    stubs [(net, x, side, box)], side "T" (from the p row above the channel) or "B" (from the n row), the
    riser x of each port, the boxes of the hvt pfets' diffusions, and the rows' extents; pad: room left after
    the left spines and before the right ones, the same at both ends, so that the strip fits between them"""
    pins, risers, hv, pdiff, ntop, pbot, xr = [], {}, [], [], -1e9, 1e9, 0.0
    x = X_LOGIC
    for grp in GROUPS:
        if isinstance(grp, str):
            x0 = x if x == X_LOGIC else x - GROUP_GAP + pad   # the band starts at the last slot's edge
            for i, n_ in enumerate(SP_NETS[grp]):
                risers[n_] = x0 + 1.0 + 0.9 * i
            x = x0 + SP_W + (pad if grp == SPL else 0.0)
            xr = x + GROUP_GAP
            continue
        for pd, nd in grp:
            wd = max(width(d) for d in (pd, nd) if d)
            for d, side in ((pd, "T"), (nd, "B")):
                if not d:
                    continue
                pol = "p" if side == "T" else "n"
                sup = "vddd" if pol == "p" else "vss"
                y0 = yp_top - d["w"] if pol == "p" else yn_bot
                gs = {n_: ("b" if pol == "p" else "t") for n_ in d["gates"]}
                cs = {n_: ("B" if pol == "p" else "T") for n_ in d["cols"]}
                cs[sup] = "t" if pol == "p" else "b"
                res = mos(c, x, y0, pol, d["w"], d["l"], d["gates"], d["cols"], gside=gs, cside=cs,
                          gap=gap_for(d["l"]), gpin=d["gpin"], stub=STUB)
                for net, lst in res["pins"].items():
                    for lay, b in lst:
                        if lay == "m2" and net not in SUPPLY:
                            pins.append((net, b.center().x, side, b))
                if pol == "p":
                    pdiff.append(res["diff"])
                    pbot = min(pbot, res["box"].bottom)
                    if d["hvt"]:
                        hv.append(res["diff"])
                else:
                    ntop = max(ntop, res["box"].top)
                for net in d["cols"]:          # an output port rises over its driver's output column
                    if net in PORTS and net not in risers:
                        risers[net] = res["x"][d["cols"].index(net)]
                if d["gates"][0] == "clk":
                    risers["clk"] = res["gx"][0]
            x += wd + SLOT_GAP
        x += GROUP_GAP - SLOT_GAP
        xr = x
    return pins, risers, hv, pdiff, ntop, pbot, xr


# ---------------------------------------------------------------- pass 1: the stubs' x, the tracks
scratch = db.Layout()
scratch.dbu = 0.001
_, r0, _, _, _, _, _ = place(scratch.create_cell("s0"), 10.0, 0.0)
# the right band must start beyond the ring: x0R > LP + 4.9 (strip centred between r1 and r2, ring 1.5 um
# outside the bars, spines 0.5 um clear of the ring)
PAD = max(0.0, (LP + 5.0 - (r0["x2"] - 1.0)) / 2)
print("room at each end: %.2f um" % PAD)
pins0, risers, _, _, _, _, _ = place(scratch.create_cell("s"), 10.0, 0.0, PAD)
SPX = {n_: risers.pop(n_) for grp in SP_NETS.values() for n_ in grp}
XS0 = (SPX["r1"] + SPX["r2"]) / 2 - LP / 2   # the strip centred between the two bands
RX0, RX1 = XS0 - 1.0, XS0 + LP + 1.0         # ring's inner left / right edges
assert RX0 - 0.5 > SPX["x1"] + 0.5 and RX1 + 0.5 < SPX["x2"] - 0.5

nets = {}
for net, x, side, _ in pins0:
    nets.setdefault(net, []).append((x, side))
for net, x in risers.items():
    nets.setdefault(net, []).append((x, "R"))
for net, x in SPX.items():
    nets.setdefault(net, []).append((x, "S"))
# single-stub nets (the series stacks' middle nodes) stay inside their row
chan = {n_: p for n_, p in nets.items() if len(p) > 1}
span = {n_: (min(x for x, _ in p), max(x for x, _ in p)) for n_, p in chan.items()}
above = {n_: set() for n_ in chan}            # above[b]: nets whose track must be higher than b's
for a, pa in chan.items():
    for b, pb in chan.items():
        if a != b and any(sa == "T" and sb == "B" and abs(xa - xb) < 0.405 for xa, sa in pa for xb, sb in pb):
            above[b].add(a)
# tracks from the top down: a net is placed once every net that must lie above it is placed; nets that
# do not overlap share a track (left edge first)
order, placed, tracks = sorted(chan, key=lambda n_: span[n_][0]), set(), []
while len(placed) < len(chan):
    ready = [n_ for n_ in order if n_ not in placed and above[n_] <= placed]
    assert ready, "cyclic stub order: %s" % sorted(set(chan) - placed)
    row, xend = [], -1e9
    for n_ in ready:
        if span[n_][0] > xend + 0.7:
            row.append(n_)
            xend = span[n_][1]
    tracks.append(row)
    placed |= set(row)
NT = len(tracks)

# ---------------------------------------------------------------- pass 2: draw
ly = db.Layout()
ly.dbu = 0.001
c = ly.create_cell("clkgen")
CB = Y0N + WN + STUB + 0.3                   # channel bottom: above the tallest nfet's stubs
TY = {}
for j, row in enumerate(tracks):             # track 0 is the top one
    for n_ in row:
        TY[n_] = CB + 0.3 + PITCH * (NT - 1 - j)
CT = CB + 0.3 + PITCH * (NT - 1) + 0.3
YTP = CT + STUB + WP                         # pfets' diffusion tops: the widest pfet's stubs clear the channel
pins, risers, hv, pdiff, ntop, pbot, xr = place(c, YTP, Y0N, PAD)
for n_ in SPX:
    risers.pop(n_)
assert ntop <= CB + 1e-6 and pbot >= CT - 1e-6, (ntop, CB, pbot, CT)

# stubs down / up to their tracks; same-net stubs close together share one via and one met2 pad there
for net, x, side, b in pins:
    if net not in TY:
        continue
    ty = TY[net]
    if side == "T":
        box(c, "m2", x - 0.13, ty - 0.16, x + 0.13, b.bottom)
    else:
        box(c, "m2", x - 0.13, b.top, x + 0.13, ty + 0.16)
for net in TY:
    xs = sorted(set(round(x, 3) for n_, x, _, _ in pins if n_ == net))
    groups = []
    for x in xs:
        if groups and x - groups[-1][-1] < 0.7:
            groups[-1].append(x)
        else:
            groups.append([x])
    for grp in groups:
        via(c, grp[0], TY[net], "m1", "m2")
        box(c, "m2", grp[0] - 0.13, TY[net] - 0.16, grp[-1] + 0.13, TY[net] + 0.16)
for net, (xa, xb) in span.items():
    box(c, "m1", xa - 0.13, TY[net] - 0.13, xb + 0.13, TY[net] + 0.13)

# ---------------------------------------------------------------- p row: n-well, ntap rail, hvt marker
XL, XR = min(RX0 - 0.5, X_LOGIC - 1.0), max(RX1 + 0.5, xr)
rail = tap(c, X_LOGIC - 0.5, YTP + 0.82, xr - 1.5, YTP + 1.32, "n")
TOP = YTP + 1.32 + 0.2
box(c, "nwell", X_LOGIC - 0.7, min(b.bottom for b in pdiff) - 0.4, xr - 1.3, TOP)
for b in hv:
    box(c, "hvtp", b.left - 0.18, b.bottom - 0.18, b.right + 0.18, b.top + 0.18)
label(c, "m1", (rail.left + rail.right) / 2, (rail.bottom + rail.top) / 2, "vddd")

# ---------------------------------------------------------------- ports: met3 from the track to the top edge
for net, x in risers.items():
    via(c, x, TY[net], "m1", "m3")
    box(c, "m3", x - 0.15, TY[net] - 0.165, x + 0.15, TOP)
    label(c, "m3", x, TOP - 0.2, net)

# ---------------------------------------------------------------- resistor strip, ring, spines
bars = hipo(c, XS0, ROW0, NBAR, L_UNIT)
# ptap ring (as prims.ring draws it, met1 on the top and bottom sides): its top side, carried on under every
# slot, is the n row's vss rail
bot = tap(c, RX0 - 0.5, YR0 - 0.5, RX1 + 0.5, YR0, "p")
tap(c, min(X_LOGIC - 0.5, RX0 - 0.5), YR1, max(xr - 1.5, RX1 + 0.5), YR1 + 0.5, "p")
tap(c, RX0 - 0.5, YR0, RX0, YR1, "p", False)
tap(c, RX1, YR0, RX1 + 0.5, YR1, "p", False)
label(c, "m1", (bot.left + bot.right) / 2, (bot.bottom + bot.top) / 2, "vss")
# dummies: both heads joined in li1 to the ring's sides (all on vss)
for i in (0, NBAR - 1):
    yc = bars[i]["y"]
    box(c, "li", RX0 - 0.1, yc - 0.175, XS0 + 0.5, yc + 0.175)
    box(c, "li", XS0 + LP - 0.5, yc - 0.175, RX1 + 0.1, yc + 0.175)


def string(first, xnet, rnet, end):
    """NU bars from bar `first` up (end "l") or down (end "r") in series: x at the first bar's head at that end,
    jumpers at the other end, this end, .. and r at the last bar's head at that end; phase 2's string (end "r",
    bars 16 down to 9) is phase 1's (end "l", bars 1 up to 8) turned by 180 degrees"""
    step = 1 if end == "l" else -1
    other = "r" if end == "l" else "l"
    for k in range(NU - 1):
        lo, hi = bars[first + step * k], bars[first + step * (k + 1)]
        side = other if k % 2 == 0 else end
        xc = (lo[side].left + lo[side].right) / 2
        box(c, "m1", xc - 0.125, min(lo["y"], hi["y"]) - 0.125, xc + 0.125, max(lo["y"], hi["y"]) + 0.125)
    for b, net in ((bars[first], xnet), (bars[first + (NU - 1) * step], rnet)):
        y, hd = b["y"], b[end]
        box(c, "m1", min(SPX[net] - 0.13, hd.left), y - 0.125, max(SPX[net] + 0.13, hd.right), y + 0.125)
        via(c, SPX[net], y, "m1", "m3")
        via(c, SPX[net], TY[net], "m1", "m3")
        box(c, "m3", SPX[net] - 0.15, y - 0.165, SPX[net] + 0.15, TY[net] + 0.165)


string(1, "x1", "r1", "l")
string(2 * NU, "x2", "r2", "r")

ly.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/clkgen.gds")
bb = c.dbbox()
print("clkgen: %.2f x %.2f um = %.0f um2, %d tracks" % (bb.width(), bb.height(), bb.width() * bb.height(), NT))
