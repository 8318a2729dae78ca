"""Drawing primitives for lagoon_dsm's analog layouts (sky130A, klayout.db, all sizes in um).

API (every function draws into a klayout.db.Cell `c`; coordinates in um):
  box(c, lay, x0, y0, x1, y1)          rectangle on layer name lay (keys of LAY); returns klayout.db.DBox
  wire(c, lay, pts, w)                 Manhattan path of width w through points [(x, y), ...]
  via(c, x, y, lo, hi)                 contact/via stack centred at (x, y) from layer lo up to hi
                                       (lo/hi in "li", "m1", "m2", "m3", "m4"), with legal landing pads
  label(c, lay, x, y, text)            port label (text on the metal's label purpose), lay in li/m1..m4
  mos(c, x0, y0, pol, w, l, gates, cols, ...)  one diffusion row of fingers: vertical gates, shared
                                       source/drain columns; returns pin geometry (see its docstring)
  comb(c, x0, y0, pol, w, l, nets_b, nets_t, ...)  separate stripes of width w under one horizontal gate (long-L units)
  tap(c, x0, y0, x1, y1, kind, metal)  substrate ("p") or n-well ("n") tap strip with li1 and met1 over it
  ring(c, x0, y0, x1, y1, kind, t)     tap ring of width t around a box (guard ring)
  mim(c, x0, y0, w, l)                 cap_mim_m3_1 of w x l: capm on met3, via3 array, met4 top plate;
                                       returns {"top": met4 box, "bot": met3 box}
  hipo(c, x0, y0, n, l)                n res_high_po units (0.35 um wide, body l) as one strip of horizontal
                                       poly bars at the kit's 0.83 um pitch; returns each bar's head pads
"""
import math
import klayout.db as db

LAY = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20), "licon": (66, 44),
       "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
       "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
       "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "npc": (95, 20),
       "rpm": (86, 20), "polyres": (66, 13)}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
DBU = 0.001


def g(v):
    """snap to the 5 nm grid"""
    return round(v / 0.005) * 0.005


def _li(c, lay):
    return c.layout().layer(*LAY[lay])


def box(c, lay, x0, y0, x1, y1):
    b = db.DBox(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1)))
    c.shapes(_li(c, lay)).insert(b)
    return b


def wire(c, lay, pts, w):
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        box(c, lay, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2)


def label(c, lay, x, y, text):
    l, d = LABEL[lay]
    c.shapes(c.layout().layer(l, d)).insert(db.DText(text, db.DTrans(g(x), g(y))))


# cut size, lower-layer pad half-size (x, y), upper-layer pad half-size (x, y): enclosures with the
# larger one on the y sides (mcon 0.03/0.06, via 0.055/0.085, via2 0.04/0.085 and 0.065, via3 0.06/0.09, 0.065)
_CUT = {("li", "m1"): ("mcon", 0.17, (0.085, 0.085), (0.115, 0.145)),
        ("m1", "m2"): ("via", 0.15, (0.13, 0.16), (0.13, 0.16)),
        ("m2", "m3"): ("via2", 0.20, (0.14, 0.185), (0.165, 0.165)),
        ("m3", "m4"): ("via3", 0.20, (0.16, 0.19), (0.165, 0.165))}
_ORDER = ["li", "m1", "m2", "m3", "m4"]


def via(c, x, y, lo, hi):
    i0, i1 = _ORDER.index(lo), _ORDER.index(hi)
    for a, b in zip(_ORDER[i0:i1], _ORDER[i0 + 1:i1 + 1]):
        cut, s, (lx, ly), (ux, uy) = _CUT[(a, b)]
        box(c, cut, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
        box(c, a, x - lx, y - ly, x + lx, y + ly)
        box(c, b, x - ux, y - uy, x + ux, y + uy)


def _cuts(a0, a1, s, space, enc):
    """centres of cuts of size s at pitch s+space inside [a0, a1] with enclosure enc"""
    n = max(1, int((a1 - a0 - 2 * enc - s) / (s + space) + 1e-6) + 1)
    span = (n - 1) * (s + space)
    m = (a0 + a1) / 2
    y0 = g(m - span / 2)     # snap once, so that the pitch stays exact
    return [round(y0 + k * (s + space), 4) for k in range(n)]


def _implant(c, pol, lvt, x0, y0, x1, y1):
    box(c, "nsdm" if pol == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def mos(c, x0, y0, pol, w, l, gates, cols, lvt=False, gside=None, cside=None, gpin=None, stub=1.6, gap=0.0,
        lipad=False):
    """One row of len(gates) fingers (width w, length l) on one diffusion from (x0, y0), gates vertical.
    gates[i]: gate net of finger i, "~" for an end dummy (gate tied to its outer column: all its terminals on
      one net, so LVS drops it); cols[k]: net of source/drain column k (len(gates) + 1 columns).
    gside[net] = "t" | "b": poly strap above/below the diffusion joining that net's gates.
    cside[net] = "t" | "b": met1 strap above/below joining those columns; "m": met2 strap along the
      middle of the diffusion; "T" | "B": each column's own met2 stub up/down to the row's edge.
    gpin[net] = x of the gate pin (met2 stub to the row edge on the strap's side), or an int: the index of
      the finger it sits on, or a list of those (one pin each); default: the strap's centre.
    lipad: gates joined in li1 over a poly pad each, in place of a poly strap (a lighter gate node).
    gap: extra source/drain width, so that gate pins and column stubs of short devices clear each other.
    Returns {"pins": {net: [(layer, DBox)]}, "box": DBox of the row with its straps, "x": column xs,
             "gx": gate xs}. Implants and lvtn are drawn; the well and taps are the caller's."""
    n = len(gates)
    gside, cside, gpin = gside or {}, cside or {}, gpin or {}
    p = l + 0.28 + gap
    cx = [x0 + 0.145 + k * p for k in range(n + 1)]
    gx = [cx[k] + 0.14 + gap / 2 + l / 2 for k in range(n)]
    x1 = cx[-1] + 0.145
    yt = y0 + w
    box(c, "diff", x0, y0, x1, yt)
    _implant(c, pol, lvt, x0, y0, x1, yt)
    if lvt:
        box(c, "lvtn", x0 - 0.18, y0 - 0.7, x1 + 0.18, yt + 0.7)
    pins = {}
    top_e, bot_e = yt + stub, y0 - stub

    def pin(net, lay, b):
        pins.setdefault(net, []).append((lay, b))
    # gates and their straps
    for i in [i for i in range(n) if gates[i] == "~"]:   # dummy: gate tied by li1 to its outer column
        k = 0 if i == 0 else i + 1
        side = gside.get("~", "t")
        ys = yt + 0.505 if side == "t" else y0 - 0.505
        ya, yb = (y0 - 0.13, yt + 0.67) if side == "t" else (y0 - 0.67, yt + 0.13)
        box(c, "poly", gx[i] - l / 2, ya, gx[i] + l / 2, yb)
        box(c, "poly", gx[i] - max(l / 2, 0.135), ys - 0.165, gx[i] + max(l / 2, 0.135), ys + 0.165)
        box(c, "licon", gx[i] - 0.085, ys - 0.085, gx[i] + 0.085, ys + 0.085)
        into = p if i == 0 else -p       # npc reaches toward the row, merging with a gate strap's npc
        box(c, "npc", gx[i] - 0.185 + min(into, 0), ys - 0.185, gx[i] + 0.185 + max(into, 0), ys + 0.185)
        box(c, "li", min(gx[i], cx[k]) - 0.165, ys - 0.085, max(gx[i], cx[k]) + 0.165, ys + 0.085)
        box(c, "li", cx[k] - 0.085, min(ys, y0), cx[k] + 0.085, max(ys, yt))
    for net in set(gates) - {"~"}:
        idx = [i for i in range(n) if gates[i] == net]
        side = gside.get(net, "t")
        for i in idx:
            ya, yb = (y0 - 0.13, yt + 0.67) if side == "t" else (y0 - 0.67, yt + 0.13)
            box(c, "poly", gx[i] - l / 2, ya, gx[i] + l / 2, yb)
        xa, xb = gx[idx[0]] - l / 2, gx[idx[-1]] + l / 2
        xa, xb = min(xa, gx[idx[0]] - 0.135), max(xb, gx[idx[-1]] + 0.135)
        ys = yt + 0.505 if side == "t" else y0 - 0.505
        if lipad:      # a contact pad of poly on each gate, joined in li1 only: less poly, less capacitance
            hw = max(l / 2, 0.135)
            runs = [[idx[0]]]
            for i in idx[1:]:
                if i == runs[-1][-1] + 1 and p - 2 * hw < 0.21:
                    runs[-1].append(i)
                else:
                    runs.append([i])
            for r in runs:
                box(c, "poly", gx[r[0]] - hw, ys - 0.165, gx[r[-1]] + hw, ys + 0.165)
        else:
            box(c, "poly", xa, ys - 0.165, xb, ys + 0.165)
        for i in idx:
            box(c, "licon", gx[i] - 0.085, ys - 0.085, gx[i] + 0.085, ys + 0.085)
        box(c, "npc", gx[idx[0]] - 0.185, ys - 0.185, gx[idx[-1]] + 0.185, ys + 0.185)
        box(c, "li", gx[idx[0]] - 0.165, ys - 0.085, gx[idx[-1]] + 0.165, ys + 0.085)
        xps = gpin.get(net, (gx[idx[0]] + gx[idx[-1]]) / 2)
        for xp in (xps if isinstance(xps, (list, tuple)) else [xps]):
            xp = gx[xp] if isinstance(xp, int) else xp
            xp = min(max(xp, gx[idx[0]] - 0.08), gx[idx[-1]] + 0.08)
            box(c, "mcon", xp - 0.085, ys - 0.085, xp + 0.085, ys + 0.085)
            box(c, "li", xp - 0.085, ys - 0.085, xp + 0.085, ys + 0.085)
            box(c, "m1", xp - 0.13, ys - 0.16, xp + 0.13, ys + 0.16)
            box(c, "via", xp - 0.075, ys - 0.075, xp + 0.075, ys + 0.075)
            e = top_e if side == "t" else bot_e
            pin(net, "m2", box(c, "m2", xp - 0.13, min(ys - 0.16, e), xp + 0.13, max(ys + 0.16, e)))
    # source/drain columns
    lic = _cuts(y0, yt, 0.17, 0.17, 0.06)
    ly0, ly1 = lic[0] - 0.165, lic[-1] + 0.165
    mc = _cuts(ly0, ly1, 0.17, 0.19, 0.0)
    straps = {}
    for k, net in enumerate(cols):
        x = cx[k]
        for yy in lic:
            box(c, "licon", x - 0.085, yy - 0.085, x + 0.085, yy + 0.085)
        box(c, "li", x - 0.085, ly0, x + 0.085, ly1)
        for yy in mc:
            box(c, "mcon", x - 0.085, yy - 0.085, x + 0.085, yy + 0.085)
        m0, m1 = mc[0] - 0.145, mc[-1] + 0.145
        if m1 - m0 < 0.37:                 # met1 minimum area and the via's 0.085 end enclosure
            m0, m1 = (m0 + m1) / 2 - 0.185, (m0 + m1) / 2 + 0.185
        side = cside.get(net, "T")
        if side == "t":
            box(c, "m1", x - 0.115, m0, x + 0.115, yt + 1.08)
        elif side == "b":
            box(c, "m1", x - 0.115, y0 - 1.08, x + 0.115, m1)
        elif side == "m":
            ym = (y0 + yt) / 2
            box(c, "m1", x - 0.13, min(m0, ym - 0.16), x + 0.13, max(m1, ym + 0.16))
            box(c, "via", x - 0.075, ym - 0.075, x + 0.075, ym + 0.075)
        else:
            box(c, "m1", x - 0.13, m0, x + 0.13, m1)
            yv = m1 - 0.16 if side == "T" else m0 + 0.16
            box(c, "via", x - 0.075, yv - 0.075, x + 0.075, yv + 0.075)
            if side == "T":
                pin(net, "m2", box(c, "m2", x - 0.13, yv - 0.16, x + 0.13, top_e))
            else:
                pin(net, "m2", box(c, "m2", x - 0.13, bot_e, x + 0.13, yv + 0.16))
        straps.setdefault(net, []).append(x)
    for net, xs in straps.items():
        side = cside.get(net, "T")
        if side == "t":
            pin(net, "m1", box(c, "m1", xs[0] - 0.115, yt + 0.82, xs[-1] + 0.115, yt + 1.08))
        elif side == "b":
            pin(net, "m1", box(c, "m1", xs[0] - 0.115, y0 - 1.08, xs[-1] + 0.115, y0 - 0.82))
        elif side == "m":
            ym = (y0 + yt) / 2
            pin(net, "m2", box(c, "m2", xs[0] - 0.16, ym - 0.13, xs[-1] + 0.16, ym + 0.13))
    return {"pins": pins, "box": db.DBox(x0, bot_e, x1, top_e), "x": cx, "gx": gx, "diff": db.DBox(x0, y0, x1, yt)}


def comb(c, x0, y0, pol, w, l, nets_b, nets_t, lvt=False, dummies=False):
    """len(nets_b) stripes of width w, pitch w + 0.5, under one horizontal gate of length l: stripe i has
    its bottom terminal on nets_b[i] and its top terminal on nets_t[i]; each terminal is a met1 pad with a
    via to a met2 pad. Gate contacts at both ends of the poly. Returns {"b": [DBox], "t": [DBox] (met1 pads),
    "g": [DBox] (met1 pads at the poly's ends), "box": DBox}. dummies: one more stripe each side under its
    own poly, gate tied to its bottom terminal; their pads in "db" and "dt"."""
    n = len(nets_b)
    pitch = w + 0.5
    xe = x0 + n * pitch - 0.5
    ya, yb = y0 + 0.29 + 0.055, y0 + 0.29 + 0.055 + l       # gate from ya to yb
    yt = yb + 0.055 + 0.29
    out = {"b": [], "t": [], "g": []}
    for i in range(n):
        xa = x0 + i * pitch
        box(c, "diff", xa, y0, xa + w, yt)
        lic = _cuts(xa, xa + w, 0.17, 0.17, 0.06)
        mc = _cuts(lic[0] - 0.085, lic[-1] + 0.085, 0.17, 0.19, 0.0)
        for key, yc in (("b", y0 + 0.145), ("t", yt - 0.145)):
            for xx in lic:
                box(c, "licon", xx - 0.085, yc - 0.085, xx + 0.085, yc + 0.085)
            box(c, "li", lic[0] - 0.165, yc - 0.085, lic[-1] + 0.165, yc + 0.085)
            for xx in mc:
                box(c, "mcon", xx - 0.085, yc - 0.085, xx + 0.085, yc + 0.085)
            out[key].append(box(c, "m1", mc[0] - 0.145, yc - 0.115, mc[-1] + 0.145, yc + 0.115))
    _implant(c, pol, lvt, x0, y0, xe, yt)
    if lvt:
        box(c, "lvtn", x0 - 0.18, y0 - 0.18, xe + 0.18, yt + 0.18)
    px0, px1 = x0 - 0.6, xe + 0.6
    box(c, "poly", px0, ya, px1, yb)
    for xp in (px0 + 0.2, px1 - 0.2):
        lc = _cuts(ya, yb, 0.17, 0.17, 0.08)
        for yy in lc:
            box(c, "licon", xp - 0.085, yy - 0.085, xp + 0.085, yy + 0.085)
        box(c, "npc", xp - 0.2, lc[0] - 0.185, xp + 0.2, lc[-1] + 0.185)
        box(c, "li", xp - 0.085, lc[0] - 0.165, xp + 0.085, lc[-1] + 0.165)
        mc = _cuts(lc[0] - 0.165, lc[-1] + 0.165, 0.17, 0.19, 0.0)
        for yy in mc:
            box(c, "mcon", xp - 0.085, yy - 0.085, xp + 0.085, yy + 0.085)
        out["g"].append(box(c, "m1", xp - 0.115, mc[0] - 0.145, xp + 0.115, mc[-1] + 0.145))
    out["db"], out["dt"] = [], []
    if dummies:   # an end stripe each side under its own poly, tied by li1 to its bottom contact: all on one net
        for xd in (px0 - 0.5 - w, px1 + 0.5):
            box(c, "diff", xd, y0, xd + w, yt)
            _implant(c, pol, lvt, xd, y0, xd + w, yt)
            if lvt:
                box(c, "lvtn", xd - 0.18, y0 - 0.18, xd + w + 0.18, yt + 0.18)
            lic = _cuts(xd, xd + w, 0.17, 0.17, 0.06)
            mc = _cuts(lic[0] - 0.085, lic[-1] + 0.085, 0.17, 0.19, 0.0)
            left = xd < x0
            xc = xd - 0.45 if left else xd + w + 0.45
            box(c, "poly", min(xd - 0.13, xc - 0.2), ya, max(xd + w + 0.13, xc + 0.2), yb)
            box(c, "licon", xc - 0.085, ya + 0.2, xc + 0.085, ya + 0.37)
            box(c, "npc", xc - 0.2, ya + 0.1, xc + 0.2, ya + 0.47)
            box(c, "li", xc - 0.085, y0 + 0.06, xc + 0.085, ya + 0.45)
            for key, yc in (("db", y0 + 0.145), ("dt", yt - 0.145)):
                for xx in lic:
                    box(c, "licon", xx - 0.085, yc - 0.085, xx + 0.085, yc + 0.085)
                box(c, "li", min(lic[0] - 0.165, xc - 0.085) if key == "db" else lic[0] - 0.165, yc - 0.085,
                    max(lic[-1] + 0.165, xc + 0.085) if key == "db" else lic[-1] + 0.165, yc + 0.085)
                for xx in mc:
                    box(c, "mcon", xx - 0.085, yc - 0.085, xx + 0.085, yc + 0.085)
                out[key].append(box(c, "m1", mc[0] - 0.145, yc - 0.115, mc[-1] + 0.145, yc + 0.115))
        px0, px1 = px0 - 1.6 - w, px1 + 1.6 + w
    out["box"] = db.DBox(px0, y0, px1, yt)
    return out


def tap(c, x0, y0, x1, y1, kind, metal=True):
    """tap strip (kind "p": ptap in p-substrate, "n": ntap, the caller's n-well around it), li1 and met1
    over its whole length; returns the met1 box"""
    box(c, "tap", x0, y0, x1, y1)
    box(c, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horiz = (x1 - x0) >= (y1 - y0)
    a0, a1 = (x0, x1) if horiz else (y0, y1)
    m = (y0 + y1) / 2 if horiz else (x0 + x1) / 2
    for t in _cuts(a0, a1, 0.17, 0.17, 0.12):
        xx, yy = (t, m) if horiz else (m, t)
        box(c, "licon", xx - 0.085, yy - 0.085, xx + 0.085, yy + 0.085)
    box(c, "li", x0, y0, x1, y1)
    for t in _cuts(a0 + 0.03, a1 - 0.03, 0.17, 0.19, 0.06):
        xx, yy = (t, m) if horiz else (m, t)
        if metal:
            box(c, "mcon", xx - 0.085, yy - 0.085, xx + 0.085, yy + 0.085)
    return box(c, "m1", x0, y0, x1, y1) if metal else None


def ring(c, x0, y0, x1, y1, kind, t=0.5):
    """tap ring of width t whose inner edge is the box (x0, y0, x1, y1); met1 on the top and bottom sides
    only (returned), li1 all round, so that horizontal met1 may leave the ring's inside"""
    return [tap(c, x0 - t, y1, x1 + t, y1 + t, kind), tap(c, x0 - t, y0 - t, x1 + t, y0, kind),
            tap(c, x0 - t, y0, x0, y1, kind, False), tap(c, x1, y0, x1 + t, y1, kind, False)]


def mim(c, x0, y0, w, l):
    """cap_mim_m3_1, w x l of capm from (x0, y0); met3 bottom plate 0.14 around it; via3 array on a
    0.2 um cut at 0.6 pitch, 0.2 inside the capm; met4 top plate (first terminal) over the capm"""
    box(c, "capm", x0, y0, x0 + w, y0 + l)
    bot = box(c, "m3", x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    for xx in _cuts(x0, x0 + w, 0.2, 0.4, 0.2):
        for yy in _cuts(y0, y0 + l, 0.2, 0.4, 0.2):
            box(c, "via3", xx - 0.1, yy - 0.1, xx + 0.1, yy + 0.1)
    top = box(c, "m4", x0 + 0.05, y0 + 0.05, x0 + w - 0.05, y0 + l - 0.05)
    return {"top": top, "bot": bot}


def hipo(c, x0, y0, n, l):
    """n units of sky130_fd_pr__res_high_po, w = 0.35 um, body length l (between the head contacts), as
    horizontal poly bars stacked at the kit's 0.83 um pitch (0.48 um apart), bar i centred on y0 + 0.83 i,
    poly from x0 to x0 + l + 4.16. Heads as the kit draws them (Magic's res_high_po_0p35 generator): a
    0.19 x 2.0 um licon 0.08 um inside each end, li1 over the head, an mcon column and a met1 pad; npc 0.095
    around each bar, one psdm (0.11) and one rpm (0.2 at the ends, 0.46 at the sides) over the strip, and the
    poly-resistor marker (66/13) on the body, which is the l that Magic extracts and the kit's model takes.
    Returns [{"l": met1 box of the left head, "r": right head, "y": centre}] bottom to top."""
    w, head = 0.35, 2.08
    x1 = x0 + l + 2 * head
    out = []
    for i in range(n):
        yc = y0 + 0.83 * i
        ya, yb = yc - w / 2, yc + w / 2
        box(c, "poly", x0, ya, x1, yb)
        box(c, "npc", x0 - 0.095, ya - 0.095, x1 + 0.095, yb + 0.095)
        box(c, "polyres", x0 + head, ya, x1 - head, yb)
        pads = {"y": yc}
        for side in ("l", "r"):
            xb = x0 + head if side == "l" else x1 - head       # the head's edge on the body side
            sg = -1 if side == "l" else 1                       # from there toward the bar's end
            box(c, "licon", xb, yc - 0.095, xb + sg * 2.0, yc + 0.095)
            box(c, "li", xb - sg * 0.08, ya, xb + sg * head, yb)
            for k in range(6):
                xm = xb + sg * (0.095 + 0.36 * k)
                box(c, "mcon", xm - 0.085, yc - 0.085, xm + 0.085, yc + 0.085)
            pads[side] = box(c, "m1", xb - sg * 0.055, yc - 0.125, xb + sg * 2.05, yc + 0.125)
        out.append(pads)
    yt = y0 + 0.83 * (n - 1)
    box(c, "psdm", x0 - 0.11, y0 - w / 2 - 0.11, x1 + 0.11, yt + w / 2 + 0.11)
    box(c, "rpm", x0 - 0.2, y0 - w / 2 - 0.46, x1 + 0.2, yt + w / 2 + 0.46)
    return out
