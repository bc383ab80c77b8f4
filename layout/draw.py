#!/usr/bin/env python3
"""ferdub's analog core drawn with klayout.db: the followers, the Gilbert cell and the splitter.

Writes build/gds/{follower,gilbert,splitter}.gds (or the blocks named on the command line). Each
block is one flat top cell named after its subcircuit in cells/, every port labelled on metal.
Sizes are the schematics' (cells/*.spice); a changed size is a change of one argument here.

Conventions: coordinates in nm (the database unit is 1 nm); devices have vertical poly fingers,
source/drain stripes of li and metal 1, horizontal metal-2 straps across them for each net, and a
metal-1 gate bar (with a metal-2 strap over it) above or below the diffusion. LVT devices whose
body is their source sit in deep n-well pockets (p taps on the source, an n-tap ring on VDD).
Blocks connect straps with vertical metal-3 columns to horizontal metal-2 tracks, placed by hand
in the follower and the Gilbert cell and by a small router in the splitter.
"""
import sys
from pathlib import Path

import klayout.db as db

LAYERS = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20),
              licon=(66, 44), npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44),
              li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20),
              via2=(69, 44), m3=(70, 20), rpm=(86, 20), polyres=(66, 13))
TEXT = dict(li=(67, 5), m1=(68, 5), m2=(69, 5), m3=(70, 5))

SD = 290        # source/drain diffusion between fingers (ad = 0.29 W)
BAR = 350       # gate bar's distance from the diffusion edge
TAPW = 340      # tap column width
TAPGAP = 300    # tap column to device diffusion


def snap(v):
    return int(round(v / 5.0)) * 5


class Block:
    """One flat cell and a transform (for mirrored halves)."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(name)
        self.t = db.Trans()

    def box(self, layer, x1, y1, x2, y2):
        b = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.ly.layer(*LAYERS[layer])).insert(b.transformed(self.t))
        return b

    def label(self, layer, text, x, y):
        self.cell.shapes(self.ly.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(snap(x), snap(y))).transformed(self.t))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred (at least one, centred, if none fits)."""
        nx = int(max(1, (x2 - x1 - size) // (size + space) + 1))
        ny = int(max(1, (y2 - y1 - size) // (size + space) + 1))
        x0 = (x1 + x2 - (nx * size + (nx - 1) * space)) / 2
        y0 = (y1 + y2 - (ny * size + (ny - 1) * space)) / 2
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    # ---- wiring
    def via1(self, x, y, m2=True):
        self.box("via1", x - 75, y - 75, x + 75, y + 75)
        if m2:
            self.box("m2", x - 160, y - 160, x + 160, y + 160)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("m2", x - 185, y - 185, x + 185, y + 185)
        self.box("m3", x - 200, y - 200, x + 200, y + 200)

    def m2h(self, x1, x2, y, w=320):
        self.box("m2", min(x1, x2) - 160, y - w / 2, max(x1, x2) + 160, y + w / 2)

    def m3v(self, x, y1, y2, w=400, vias=True):
        """A vertical metal-3 jumper with a via2 onto metal 2 at each end."""
        self.box("m3", x - w / 2, min(y1, y2) - 200, x + w / 2, max(y1, y2) + 200)
        if vias:
            self.via2(x, y1)
            self.via2(x, y2)

    def col(self, x, *ys):
        """A vertical metal-3 column at x with a via2 onto metal 2 at each of ys."""
        self.box("m3", x - 200, min(ys) - 200, x + 200, max(ys) + 200)
        for y in ys:
            self.via2(x, y)

    def m3h(self, x1, x2, y, w=400):
        self.box("m3", min(x1, x2) - 200, y - w / 2, max(x1, x2) + 200, y + w / 2)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(path))


class Pins(dict):
    """net -> list of (x1, x2, y) metal-2 straps a device offers."""

    def add(self, net, x1, x2, y):
        self.setdefault(net, []).append((x1, x2, y))

    def x(self, net, i=0):
        x1, x2, y = self[net][i]
        return (x1 + x2) / 2

    def y(self, net, i=0):
        return self[net][i][2]


def mos(b, x0, y0, kind, L, W, fingers, sd, straps, lvt=False, taps=None, strap_ext=0, lean=(), local=False, tapside=None,
        halves=None):
    """A MOS device (or an interdigitated group sharing one diffusion).

    kind 'n' or 'p'; L, W (one finger) in nm; fingers: one (gate net, side) a finger, side 't' or 'b'
    for the gate bar above or below, or (net, 'dt') for a dummy whose gate gets a pad of its own at
    the top, tied by metal 1 to the nearer tap column (its net is then the tap's); sd: the net of
    each source/drain stripe (len(fingers) + 1); straps: [(net, y)] metal-2 straps across the device
    at height y above its diffusion's bottom, via1 onto each stripe of that net; taps: the net of a
    tap column at each end (p taps for 'n', n taps for 'p'), or None; strap_ext: straps carried that
    far past the device each side (room for several columns on a small device).
    lean: nets whose stripes get metal 1 (and mcon) only around their own straps, li along the rest:
    for the drains of current sources and of the RF pairs, where the stripe's resistance is in
    series with a high impedance, it takes the metal-1 sidewalls off the RF node. local: each strap
    spans only its own net's stripes (not the whole device); a strap given as (net, y, 'l') or
    (net, y, 'r') reaches only the leftmost or rightmost stripe or tap of its net. tapside 'l' or 'r':
    one tap column only, at that end (a pocket needs one; the other's well area is capacitance).
    halves: {net: 'lo' or 'hi'}: that net's stripes get metal 1 over the lower or upper half of the
    diffusion only (the two nets of a wide switch, so that their metal-1 stripes never face).
    Returns (pins, bbox of everything but wells).
    """
    nf = len(fingers)
    pitch = L + SD
    xs = [x0 + SD / 2 + k * pitch for k in range(nf + 1)]          # stripe centres
    xg = [x0 + SD + k * pitch + L / 2 for k in range(nf)]           # finger centres
    x1d, x2d = x0, x0 + nf * pitch + SD
    imp = "nsdm" if kind == "n" else "psdm"
    timp = "psdm" if kind == "n" else "nsdm"
    b.box("diff", x1d, y0, x2d, y0 + W)
    b.box(imp, x1d - 125, y0 - 125, x2d + 125, y0 + W + 125)
    if lvt:
        b.box("lvtn", x1d - 180, y0 - 180, x2d + 180, y0 + W + 180)
    # metal 1 of the stripes reaches every strap, also straps beside the diffusion (small devices)
    m1lo = min([y0] + [y0 + st[1] - 160 for st in straps])
    m1hi = max([y0 + W] + [y0 + st[1] + 160 for st in straps])
    # source/drain stripes
    nl = int(max(1, (W - 240 - 170) // 340 + 1))
    ly1 = y0 + (W - (nl * 170 + (nl - 1) * 170)) / 2
    for x, net in zip(xs, sd):
        for j in range(nl):
            b.box("licon", x - 85, ly1 + j * 340, x + 85, ly1 + j * 340 + 170)
        lyb, lyt = ly1 - 80, ly1 + (nl - 1) * 340 + 170 + 80
        b.box("li", x - 85, min(lyb, y0), x + 85, max(lyt, y0 + W))
        own = [y for st in straps for n, y in [st[:2]] if n == net]
        if halves and net in halves:
            ya, yb_ = (y0, y0 + W / 2 - 200) if halves[net] == "lo" else (y0 + W / 2 + 200, y0 + W)
            b.cuts("mcon", x - 85, ya + 60, x + 85, yb_ - 60, 170, 190)
            b.box("m1", x - 130, ya, x + 130, yb_)
        elif net in lean and own and all(300 <= y <= W - 300 for y in own):
            for y in own:
                b.box("mcon", x - 85, y0 + y - 85, x + 85, y0 + y + 85)
                b.box("m1", x - 130, y0 + y - 200, x + 130, y0 + y + 200)
        else:
            b.cuts("mcon", x - 85, y0 + 60, x + 85, y0 + W - 60, 170, 190)
            b.box("m1", x - 130, m1lo, x + 130, m1hi)
    pins = Pins()
    stripes = list(zip(xs, sd))
    # tap columns
    if taps:
        for xt in [x for x, sd_ in ((x1d - TAPGAP - TAPW, "l"), (x2d + TAPGAP, "r")) if tapside in (None, sd_)]:
            b.box("tap", xt, y0, xt + TAPW, y0 + W)
            b.box(timp, xt - 125, y0 - 125, xt + TAPW + 125, y0 + W + 125)
            xc = xt + TAPW / 2
            b.cuts("licon", xc - 85, y0 + 130, xc + 85, y0 + W - 130, 170, 170)
            b.box("li", xc - 85, y0, xc + 85, y0 + W)
            b.cuts("mcon", xc - 85, y0 + 60, xc + 85, y0 + W - 60, 170, 190)
            b.box("m1", xc - 130, m1lo, xc + 130, m1hi)
            stripes.append((xc, taps))
    for st in straps:
        net, y = st[:2]
        own = sorted(x for x, n in stripes if n == net)
        if len(st) > 2:
            own = own[:1] if st[2] == "l" else own[-1:]
        xa = min(own) if own else x1d
        xb = max(own) if own else x2d
        if not (local or len(st) > 2):
            xa, xb = min(xa, x1d + 130), max(xb, x2d - 130)
        xa, xb = xa - strap_ext, xb + strap_ext
        b.m2h(xa, xb, y0 + y)
        for x in own:
            b.via1(x, y0 + y, m2=False)
        pins.add(net, xa, xb, y0 + y)
    # fingers and gate bars
    groups = {}
    for k, (net, side) in enumerate(fingers):
        groups.setdefault((net, side), []).append(k)
    for (net, side), ks in groups.items():
        top = side in ("t", "dt")
        yb = y0 + W + BAR if top else y0 - BAR          # bar edge nearest the diffusion
        sgn = 1 if top else -1
        ybar = yb + sgn * 200                            # bar centre line
        for k in ks:
            x = xg[k]
            if top:
                b.box("poly", x - L / 2, y0 - 130, x + L / 2, yb + 400)
            else:
                b.box("poly", x - L / 2, yb - 400, x + L / 2, y0 + W + 130)
        if side == "dt":
            for k in ks:
                x = xg[k]
                hw = max(L / 2, 135)
                b.box("poly", x - hw, ybar - 200, x + hw, ybar + 200)
                b.box("licon", x - 85, ybar - 85, x + 85, ybar + 85)
                b.box("npc", x - 185, ybar - 185, x + 185, ybar + 185)
                b.box("li", x - 85, ybar - 165, x + 85, ybar + 165)
                b.box("mcon", x - 85, ybar - 85, x + 85, ybar + 85)
                # tie to the nearer tap column with metal 1 above the stripes
                xt = (x1d - TAPGAP - TAPW / 2) if x - x1d < x2d - x else (x2d + TAPGAP + TAPW / 2)
                b.box("m1", min(x, xt) - 130, ybar - 145, max(x, xt) + 130, ybar + 145)
                b.box("m1", xt - 130, m1hi - 10, xt + 130, ybar + 145)
            continue
        xa = xg[ks[0]] - 185
        xb = xg[ks[-1]] + 185
        b.box("poly", xa, ybar - 200, xb, ybar + 200)
        b.box("npc", xa, ybar - 185, xb, ybar + 185)
        for k in ks:
            b.box("licon", xg[k] - 85, ybar - 85, xg[k] + 85, ybar + 85)
        b.box("li", xa + 20, ybar - 165, xb - 20, ybar + 165)
        b.cuts("mcon", xa + 80, ybar - 85, xb - 80, ybar + 85, 170, 190)
        b.box("m1", xa, ybar - 145, xb, ybar + 145)
        b.m2h(xa + 100, xb - 100, ybar)
        b.cuts("via1", xa + 100, ybar - 75, xb - 100, ybar + 75, 150, 400)
        pins.add(net, xa + 100, xb - 100, ybar)
    xl = x1d - (TAPGAP + TAPW if taps and tapside in (None, "l") else 0)
    xr = x2d + (TAPGAP + TAPW if taps and tapside in (None, "r") else 0)
    tops = [s for n, s in groups if s in ("t", "dt")]
    bots = [s for n, s in groups if s == "b"]
    bbox = db.Box(snap(xl), snap(y0 - (BAR + 400 if bots else 130)), snap(xr), snap(y0 + W + (BAR + 400 if tops else 130)))
    return pins, bbox


def res_hpo(b, x0, y0, w, l, n1, n2, pad=0):
    """res_high_po of width w (one of the kit's 350, 690, 1410, 2850, 5730) and body length l, vertical,
    lower-left of its poly at (x0, y0); heads of 2.08 um with the kit's 0.19 x 2 um contacts.
    Returns pins: n1 on the bottom head's metal-2 strap, n2 on the top one's; pad widens both
    straps by that much to each side, for metal-3 columns beside the resistor."""
    head = 2080
    y1, y2 = y0 + head, y0 + head + l                 # body
    yt = y2 + head
    b.box("poly", x0, y0, x0 + w, yt)
    b.box("polyres", x0, y1, x0 + w, y2)
    g = 460 if w < 1000 else 200
    b.box("rpm", x0 - g, y0 - 200, x0 + w + g, yt + 200)
    b.box("psdm", x0 - 110, y0 - 110, x0 + w + 110, yt + 110)
    b.box("npc", x0 - 95, y0 - 95, x0 + w + 95, yt + 95)
    n = int(max(1, (w - 190 - 160) // 710 + 1))
    xc = x0 + w / 2
    pins = Pins()
    for (ha, hb, net) in ((y0, y1, n1), (y2, yt, n2)):
        cy1 = ha + 80 if ha == y0 else ha
        for i in range(n):
            x = xc + (i - (n - 1) / 2) * 710
            b.box("licon", x - 95, cy1, x + 95, cy1 + 2000)
        b.box("li", x0, ha - (0 if ha == y0 else 80), x0 + w, hb + (80 if ha == y0 else 0))
        mb1, mb2 = (ha + 60, hb + 25) if ha == y0 else (ha - 25, hb - 60)
        hm = max(w / 2 - (20 if w > 1000 else 50), 160)
        b.box("m1", xc - hm, mb1, xc + hm, mb2)
        b.cuts("mcon", max(xc - hm, x0 + 40) + 30, mb1 + 60, min(xc + hm, x0 + w - 40) - 30, mb2 - 60, 170, 190)
        ym = (mb1 + mb2) / 2
        b.cuts("via1", xc - hm + 70, ym - 500, xc + hm - 70, ym + 500, 150, 250)
        b.box("m2", xc - hm - pad, ym - 650, xc + hm + pad, ym + 650)
        pins.add(net, xc - hm - pad + 200, xc + hm + pad - 200, ym)
    return pins, db.Box(snap(x0 - g), snap(y0 - 200), snap(x0 + w + g), snap(yt + 200))


def pocket(b, inner):
    """A deep n-well pocket around inner (a Box: the devices and p-tap columns inside it): the
    p-well hole clears inner by 0.35 um, deep n-well 1.1 um past the hole, an n-well ring from
    1.1 um inside to 0.45 um outside the deep n-well's edge, with an n-tap ring in it under a
    metal-1 ring (tied to VDD by the caller on its top side). Returns (outer box, top side's y)."""
    hole = inner.enlarged(350, 350)
    dn = hole.enlarged(1100, 1100)
    nw = dn.enlarged(450, 450)
    b.box("dnwell", dn.left, dn.bottom, dn.right, dn.top)
    for (x1, y1, x2, y2) in ((nw.left, nw.bottom, nw.right, hole.bottom), (nw.left, hole.top, nw.right, nw.top),
                             (nw.left, hole.bottom, hole.left, hole.top), (hole.right, hole.bottom, nw.right, hole.top)):
        b.box("nwell", x1, y1, x2, y2)
    yc = (hole.top + nw.top) / 2
    yb = (hole.bottom + nw.bottom) / 2
    xl, xr = (hole.left + nw.left) / 2, (hole.right + nw.right) / 2
    tapstrip(b, "n", xl - 200, xr + 200, yc)
    tapstrip(b, "n", xl - 200, xr + 200, yb)
    for x in (xl, xr):
        b.box("tap", x - 200, yb + 200, x + 200, yc - 200)
        b.box("nsdm", x - 325, yb + 200, x + 325, yc - 200)
        b.cuts("licon", x - 85, yb + 330, x + 85, yc - 330, 170, 170)
        b.box("li", x - 85, yb + 85, x + 85, yc - 85)
        b.cuts("mcon", x - 85, yb + 330, x + 85, yc - 330, 170, 190)
        b.box("m1", x - 145, yb, x + 145, yc)
    return nw, yc


def tapstrip(b, kind, x1, x2, yc, h=400):
    """A horizontal tap strip (p taps for kind 'p' in the substrate, n taps for 'n' in an n-well)
    with li and metal 1 along it."""
    b.box("tap", x1, yc - h / 2, x2, yc + h / 2)
    b.box("psdm" if kind == "p" else "nsdm", x1 - 125, yc - h / 2 - 125, x2 + 125, yc + h / 2 + 125)
    b.cuts("licon", x1 + 130, yc - 85, x2 - 130, yc + 85, 170, 170)
    b.box("li", x1, yc - 85, x2, yc + 85)
    b.cuts("mcon", x1 + 60, yc - 85, x2 - 60, yc + 85, 170, 190)
    b.box("m1", x1, yc - 145, x2, yc + 145)


BLOCKS = {}


def mirrored(b, fn, *args):
    """Runs fn(b, *args) mirrored about x = 0."""
    b.t = db.Trans(db.Trans.M90, 0, 0)
    try:
        return fn(b, *args)
    finally:
        b.t = db.Trans()


def block(fn):
    BLOCKS[fn.__name__] = fn
    return fn


# ---------------------------------------------------------------------------------------------
# follower (cells/follower.spice): two halves mirrored about x = 0, the N side (SN -> XN -> BN) at
# x > 0 and the P side at x < 0. Each half: the nfet_01v8_lvt follower in its deep n-well pocket
# (body and dummies on its source), the sink below it, RT and RI to its right, and a row with the
# step switch and its two inverters at the bottom.

FOLLOWER = dict(
    f=dict(L=350, W=10000, n=16),        # xfp1 + xfp2 (xfn1 + xfn2): 2 x W=80 as 16 fingers of 10 um
    k=dict(L=1000, W=10000, n=8),        # xkp (xkn): W=80 L=1 as 8 fingers
    rt=dict(w=2850, l=1500),             # xrtp (xrtn)
    ri=dict(w=350, l=1000),              # xrip (xrin)
    sw=dict(L=150, W=4000, n=2),         # xsbn (xsbp): W=8 L=0.15 as 2 fingers
    i1=dict(L=150, Wn=500, Wp=1000),     # xi1 (xi3): SB_P -> SBPN
    i2=dict(L=150, Wn=1500, Wp=3000),    # xi2 (xi4): SBPN -> GBN
)


def follower_half(b, n):
    """One follower half in the x > 0 frame; n maps the N side's nets to this half's."""
    S = FOLLOWER
    f, k = S["f"], S["k"]
    # follower in its pocket: dummies at both ends, every stripe from the outer ones on the source
    sd = [n["XN"]] + [n["XN"] if i % 2 == 0 else "VDD" for i in range(f["n"] + 1)] + [n["XN"]]
    fing = [(n["XN"], "dt")] + [(n["SN"], "t")] * f["n"] + [(n["XN"], "dt")]
    fp, fb = mos(b, 5300, 0, "n", f["L"], f["W"], fing, sd,
                 [(n["XN"], 1000), ("VDD", 3500), (n["XN"], 6000), ("VDD", 8500)], lvt=True, taps=n["XN"])
    nw, ytap = pocket(b, fb)
    fx = (fb.left + fb.right) / 2
    # sink below, centred under the follower
    kw = k["n"] * (k["L"] + SD) + SD
    ky = nw.bottom - 1000 - k["W"]
    ksd = ["VSS" if i % 2 == 0 else n["XN"] for i in range(k["n"] + 1)]
    kp, kb = mos(b, fx - kw / 2, ky, "n", k["L"], k["W"], [("IB", "b")] * k["n"], ksd,
                 [(n["XN"], k["W"] - 1000), ("VSS", k["W"] - 3500), (n["XN"], k["W"] - 6000), ("VSS", k["W"] - 8500)],
                 taps="VSS")
    # XN: follower source straps to sink drain straps; VDD: drain straps to the rail over the n-tap strip
    for x in (fx - 4200, fx, fx + 4200):
        b.col(x, *[y for _, _, y in fp[n["XN"]]], *[y for _, _, y in kp[n["XN"]]])
    for x in (fx - 2100, fx + 2100):
        b.col(x, *[y for _, _, y in fp["VDD"]], ytap)
        b.col(x, *[y for _, _, y in kp["VSS"]], kb.bottom - 1200)
    # RT and RI to the right of the sink; RI's top head level with RT's bottom head
    rt, ri = S["rt"], S["ri"]
    rx = kb.right + 1300
    ry = min(ky + 1000, ky + k["W"] - 2500 - (2080 + rt["l"] + 997))   # top head clear of the XN run
    rtp, rtb = res_hpo(b, rx, ry, rt["w"], rt["l"], n["BN"], n["XN"])
    ix = rtb.right + 900 + 460
    iy = rtp.y(n["BN"]) - 997 - 2080 - ri["l"]
    rip, rib = res_hpo(b, ix, iy, ri["w"], ri["l"], n["TB_N"], n["BN"])
    b.m2h(rtp.x(n["BN"]), rip.x(n["BN"]), rtp.y(n["BN"]))
    yx = kp.y(n["XN"])                                   # sink's top XN strap, carried out to RT's top head
    b.m2h(kp[n["XN"]][0][1], rtp.x(n["XN"]), yx)
    b.col(rtp.x(n["XN"]), yx, rtp.y(n["XN"]))
    # bottom row: inverters and the step switch, nfets (gate bars below) over pfets (gate bars above)
    yv = kb.bottom - 1200                                # VSS rail
    yn = yv - 4200                                       # nfets' diffusion bottom
    ys, yd = yv - 1600, yv - 2100                        # nfets' VSS and drain straps
    yp = yn - 3000                                       # pfets' diffusion top
    ypd, yps = yp - 3400, yp - 3900                      # pfets' drain and VDD straps
    yga, ygb = yn - 1110, yn - 1710                      # two metal-2 tracks between the gate bars
    sw, i1, i2 = S["sw"], S["i1"], S["i2"]
    cells_x = []
    x = fb.left + 700
    outs = {}
    for d, inp, out, yo in ((i1, n["SB_P"], n["SBPN"], yga), (i2, n["SBPN"], n["GBN"], ygb)):
        np_, nb = mos(b, x, yn, "n", d["L"], d["Wn"], [(inp, "b")], ["VSS", out], [(out, yd - yn), ("VSS", ys - yn)], taps="VSS")
        pp, pb = mos(b, x, yp - d["Wp"], "p", d["L"], d["Wp"], [(inp, "t")], ["VDD", out],
                     [(out, ypd - yp + d["Wp"]), ("VDD", yps - yp + d["Wp"])], taps="VDD")
        xg = x + SD + d["L"] / 2
        b.box("m1", xg - 130, yp + BAR + 200, xg + 130, yn - BAR - 200)      # gate: n bar to p bar
        xo = x + SD + d["L"] + SD / 2
        b.col(xo, np_.y(out), pp.y(out), yo)
        outs[out] = xo
        cells_x.append((nb.left, pb.left, nb.right, pb.right))
        if inp != n["SB_P"]:
            b.via1(xg, yga)
            b.m2h(outs[inp], xg, yga)
        else:
            b.label("m2", inp, np_.x(inp), np_.y(inp))
        x = max(nb.right, pb.right) + 1500
    # step switch under RT: its drain stripe right under RT's bottom head
    xs0 = rtp.x(n["BN"]) - SD / 2 - sw["L"] - SD
    swp, swb = mos(b, xs0, yn, "n", sw["L"], sw["W"], [(n["GBN"], "b")] * sw["n"], ["VSS", n["BN"], "VSS"],
                   [(n["BN"], yd - yn), ("VSS", ys - yn)], taps="VSS")
    xsd = xs0 + SD / 2 + sw["L"] + SD
    b.col(xsd, swp.y(n["BN"]), rtp.y(n["BN"]))
    xgs = swp.x(n["GBN"])
    b.box("m1", xgs - 130, ygb - 160, xgs + 130, yn - BAR - 200)
    b.via1(xgs, ygb)
    b.m2h(outs[n["GBN"]], xgs, ygb)
    # local VSS and VDD lines along the row, tied to the rails
    b.m2h(fb.left + 700, swb.right, ys)
    nwl = min(c[1] for c in cells_x) - 400
    b.m2h(nwl + 300, cells_x[-1][3], yps)
    xv = x - 750
    if abs(xv - (fx - 2100)) < 700:                       # meet the sinks' VSS column rather than crowd it
        xv = fx - 2100
    b.col(xv, ys, yv)
    b.col(swb.right - 300, ys, yv)
    nwr = max(c[3] for c in cells_x) + 400
    ybot = yps - 1500
    b.box("nwell", nwl, ybot - 700, nwr, yp + 200)
    tapstrip(b, "n", nwl + 500, nwr - 500, ybot)
    b.cuts("via1", nwl + 700, ybot - 75, nwr - 700, ybot + 75, 150, 850)
    b.m2h(nwl + 500, nwr - 500, ybot, w=600)
    b.col(nwl + 600, yps, ybot)
    # labels
    b.label("m2", n["SN"], fp.x(n["SN"]), fp.y(n["SN"]))
    b.label("m2", n["BN"], rtp.x(n["BN"]), rtp.y(n["BN"]))
    b.label("m2", n["TB_N"], rip.x(n["TB_N"]), rip.y(n["TB_N"]))
    return dict(ytap=ytap, right=max(nw.right, rib.right), nwr=nw.right, yv=yv, ib=kp.y("IB"), ibx=kp["IB"][0][0],
                ybot=ybot, vssr=swb.right, vddx=nwl + 500)


@block
def follower():
    b = Block("follower")
    nn = dict(SN="SN", XN="XN", BN="BN", TB_N="TB_N", SB_P="SB_P", SBPN="SBPN", GBN="GBN")
    pn = dict(SN="SP", XN="XP", BN="BP", TB_N="TB_P", SB_P="SB_N", SBPN="SBNN", GBN="GBP")
    h = follower_half(b, nn)
    mirrored(b, follower_half, pn)
    # rails across both halves: VDD over the pockets' n-tap strips and along the bottom, VSS between
    b.m2h(-h["right"] + 600, h["right"] - 600, h["ytap"], w=1000)
    for sx in (-1, 1):                                           # the pockets' n-tap rings onto it
        b.cuts("via1", sx * 3400, h["ytap"] - 75, sx * (h["nwr"] - 800), h["ytap"] + 75, 150, 850)
    b.m2h(-h["vssr"], h["vssr"], h["yv"], w=800)
    b.m2h(-h["ibx"], h["ibx"], h["ib"])
    b.col(0, h["ytap"], h["ybot"])
    b.m2h(-h["vddx"], h["vddx"], h["ybot"], w=600)
    b.label("m2", "VDD", 0, h["ytap"])
    b.label("m2", "VSS", 0, h["yv"])
    b.label("m2", "IB", 0, h["ib"])
    return b


def ctl_row(b, x, ys, stages, ytrack):
    """A row of CMOS stages left to right: nfets (gate bars below) over pfets (gate bars above), each
    stage's two gate bars joined by metal 1 at its first finger, each output a metal-3 column from the
    nfet's drain strap to the pfet's; an output feeds the next stage's gate over one of two metal-2
    tracks between the bars; the last output runs on to the track at ytrack. ys is the row's VSS line.
    stages: dicts L, Wn, Wp, np (pfet fingers), inp, out, src (pfet source net; VDD for an inverter).
    Returns the pins of the first stage's nfet (its input), the last stage's pfet, and the row's extent."""
    yd = ys - 500                                        # nfets' drain straps
    yn = ys - 2600                                       # nfets' diffusion bottom
    yp = yn - 3000                                       # pfets' diffusion top
    ypd, yps, ypx = yp - 3400, yp - 3900, yp - 4400      # pfets' drain straps, VDD line, other sources
    lev = (yn - 1110, yn - 1710)                         # the two tracks between the gate bars
    x0, prev, first, lastp, right = x, None, None, None, x
    for k, d in enumerate(stages):
        L = d["L"]
        np_, nb = mos(b, x, yn, "n", L, d["Wn"], [(d["inp"], "b")], ["VSS", d["out"]],
                      [(d["out"], yd - yn), ("VSS", ys - yn)], taps="VSS")
        nfp = d.get("np", 1)
        psd = [d["src"] if i % 2 == 0 else d["out"] for i in range(nfp + 1)]
        wf = d["Wp"] // nfp
        pstr = [(d["out"], ypd - yp + wf), ("VDD", yps - yp + wf)]
        if d["src"] != "VDD":
            pstr.append((d["src"], ypx - yp + wf))
        pp, pb = mos(b, x, yp - wf, "p", L, wf, [(d["inp"], "t")] * nfp, psd, pstr, taps="VDD")
        xg = x + SD + L / 2
        b.box("m1", xg - 130, yp + BAR + 200, xg + 130, yn - BAR - 200)
        xo = x + SD + L + SD / 2
        if k == len(stages) - 1:
            b.col(xo, np_.y(d["out"]), pp.y(d["out"]), ytrack)
        else:
            b.col(xo, np_.y(d["out"]), pp.y(d["out"]), lev[k % 2])
        if prev is None:
            first = np_
        else:
            b.via1(xg, lev[(k - 1) % 2])
            b.m2h(prev, xg, lev[(k - 1) % 2])
        prev, lastp = xo, pp
        right = max(nb.right, pb.right)
        x = right + 1500
    b.m2h(x0 - 300, right, ys)
    nwl, nwr = x0 - 1040, right + 400
    ybot = yps - 1500
    b.m2h(nwl + 300, right, yps)
    b.box("nwell", nwl, ybot - 700, nwr, yp + 200)
    tapstrip(b, "n", nwl + 500, nwr - 500, ybot)
    b.cuts("via1", nwl + 700, ybot - 75, nwr - 700, ybot + 75, 150, 850)
    b.m2h(nwl + 500, nwr - 500, ybot, w=600)
    b.col(nwl + 600, yps, ybot)
    return first, lastp, dict(left=nwl, right=nwr, ys=ys, yps=yps, bottom=ybot - 700)


# ---------------------------------------------------------------------------------------------
# gilbert (cells/gilbert.spice), mirrored about x = 0 where the circuit is. From the top: the loads
# (RLP left, RLN right) under the VDD rail; the GP and GN tracks; the QP pull-down at the centre on
# the QP track; the upper quad in two deep n-well pockets (X1 left: xm3/xm4, X2 right: xm5/xm6),
# each pair common-centroid (A A B B B B A A, a dummy at each end), the iso switches between them
# in the n-well that joins the two rings; the QN pull-down and track below; the X2 and X1 tracks;
# the lower pair in three pockets, S1 | S2 | S1 (xm1 split in two, xm2 whole in the middle:
# common centroid in one dimension); the BP track; the split tails in one diffusion (S1 S2 S1
# fingers) with RD at their right; the VSS rail. The RF nets QP/QN, GP/GN and BP each run on a
# short track of their own, away from the others. The SA_P/SA_N inverters sit in a row at each side.

GILBERT = dict(
    quad=dict(L=350, W=4000, n=4),       # xm3..xm6: W=16 as 4 fingers of 4 um
    pair=dict(L=350, W=6000, n=4),       # xm1, xm2: W=48 as 8 fingers of 6 um (xm1 in two pockets of 4)
    tail=dict(L=1000, W=10000, n=16),    # xt1a + xt1b (S1), xt2a + xt2b (S2): W=160 a side, 16 fingers
    rd=dict(w=2850, l=2300),             # xrd
    rl=dict(w=5730, l=5800),             # xrlp, xrln
    iso=dict(L=150, W=8000, n=4),        # xsp, xsn: W=8 as 4 fingers of 2 um
    pd=dict(L=150, W=2000),              # xpp, xpn
    i1=dict(L=150, Wn=840, Wp=1680),     # xi1/xi2 (xi5/xi6): SA_P -> sapb
    i2=dict(L=150, Wn=1680, Wp=3360),    # xi3/xi4 (xi7/xi8): sapb -> sap
)
GAP = 5400                               # between two pockets' n-well rings (deep n-well 6.3 um apart)


def centroid_pair(n):
    """Finger order of two devices A (gate bar above) and B (below) sharing a source in one
    diffusion: A x n/2, B x n, A x n/2."""
    return ["A"] * (n // 2) + ["B"] * n + ["A"] * (n // 2)


def gilbert_quad(b, x0, y0, n, tr):
    """A quad pocket in the x > 0 frame (X2: xm5 = A, xm6 = B; mirrored, X1: xm3 = A, xm4 = B).
    n: X, DA, DB (source, A's drain, B's drain). tr: track y by net. Returns the pocket's box."""
    q = GILBERT["quad"]
    g = centroid_pair(q["n"])
    fing = [(n["X"], "dt")] + [("QP", "t") if c == "A" else ("QN", "b") for c in g] + [(n["X"], "dt")]
    sd = [n["X"], n["X"]]
    for i, c in enumerate(g):
        sd.append(n["X"] if i % 2 else (n["DA"] if c == "A" else n["DB"]))
    sd.append(n["X"])
    W = q["W"]
    p, bb = mos(b, x0, y0, "n", q["L"], W, fing, sd, [(n["DA"], W - 700), (n["DB"], W // 2), (n["X"], 700)],
                lvt=True, taps=n["X"])
    nw, ytap = pocket(b, bb)
    pitch = q["L"] + SD
    xa = x0 + 1500                                   # drain A up, source down
    xg = x0 + SD + 3 * pitch + q["L"] / 2            # first B finger: QP above, QN below
    xbq = x0 + SD / 2 + (len(g) / 2 + 1) * pitch     # drain B up
    b.col(xa, p.y(n["DA"]), tr[n["DA"]])
    b.col(xbq, p.y(n["DB"]), tr[n["DB"]])
    b.col(xg, p.y("QP"), tr["QP"])
    b.col(xa, p.y(n["X"]), tr[n["X"]])
    b.col(xg, p.y("QN"), tr["QN"])
    # the ring's n taps to VDD, and the lower pockets' rings too
    b.m2h(nw.left + 700, nw.right - 700, ytap)
    b.cuts("via1", nw.left + 800, ytap - 75, nw.right - 800, ytap + 75, 150, 850)
    b.col(nw.right - 900, tr["RING"], ytap, tr["VDD"])
    return nw, xg, xbq


def gilbert_pair(b, x0, y0, nf, n, tr, cols):
    """One lower-pair pocket: nf fingers of xm1 (or xm2) between dummies, gate bar below; n: X, S, G.
    cols: x offsets (from x0) of the columns to the X track and to the tails' source strap."""
    d = GILBERT["pair"]
    W = d["W"]
    fing = [(n["S"], "dt")] + [(n["G"], "b")] * nf + [(n["S"], "dt")]
    sd = [n["S"]] + [n["S"] if i % 2 == 0 else n["X"] for i in range(nf + 1)] + [n["S"]]
    p, bb = mos(b, x0, y0, "n", d["L"], W, fing, sd, [(n["X"], W - 700), (n["S"], 700), (n["S"], W // 2)],
                lvt=True, taps=n["S"])
    nw, ytap = pocket(b, bb)
    for cx in cols:
        b.col(x0 + cx, p.y(n["X"]), tr[n["X"]])
        b.col(x0 + cx, *[y for _, _, y in p[n["S"]]], tr[n["S"]])
    b.m2h(nw.left + 700, nw.right - 700, ytap)
    b.cuts("via1", nw.left + 800, ytap - 75, nw.right - 800, ytap + 75, 150, 850)
    return p, nw, ytap


def gilbert_port_a(b, qtop, yq, n):
    """One side of port A at the centre, drawn for QP in the upper half (mirrored top to bottom
    for QN): the iso switch in the n-well between the pockets, its drain on the Q track at yq, and
    the pull-down beyond the track, its gate bar outermost. n: Q, S, G (gate: san or sap).
    Returns the y of the pull-down's VSS strap and of its gate strap."""
    iso, pd = GILBERT["iso"], GILBERT["pd"]
    L, nf, wf = iso["L"], iso["n"], iso["W"] // iso["n"]
    wi = nf * (L + SD) + SD
    yi = qtop - 1200 - BAR - 400 - wf                 # iso switch diffusion bottom
    sd = [n["S"] if i % 2 == 0 else n["Q"] for i in range(nf + 1)]
    ip, ib = mos(b, -wi / 2, yi, "p", L, wf, [(n["G"], "t")] * nf, sd, [(n["Q"], wf - 400), (n["S"], 400)])
    b.col(750, ip.y(n["Q"]), yq)
    wd = SD + pd["L"] + SD
    yd = yq + 700
    dp, db_ = mos(b, -wd / 2, yd, "n", pd["L"], pd["W"], [(n["G"], "t")], ["VSS", n["Q"]],
                  [(n["Q"], yq - yd), ("VSS", 1000)], taps="VSS")
    b.col(0, ip.y(n["G"]), dp.y(n["G"]))
    b.label("m2", n["S"], ip.x(n["S"]), ip.y(n["S"]))
    return dp.y("VSS"), dp.y(n["G"])


@block
def gilbert():
    G = GILBERT
    b = Block("gilbert")
    q, pr, t = G["quad"], G["pair"], G["tail"]
    # ---- vertical plan (y of rows and tracks)
    yq = 0                                                       # quad diffusion bottom
    qtop = yq + q["W"] + BAR + 400 + 1900
    qbot = yq - BAR - 400 - 1900
    tr = {"QP": qtop + 300, "GN": qtop + 4300, "GP": qtop + 5500,
          "QN": qbot - 300, "X2": qbot - 4300, "X1": qbot - 5500}
    ptop = tr["X1"] - 700
    yp0 = ptop - 1900 - BAR - 400 - pr["W"]                      # lower pair diffusion bottom
    pbot = yp0 - BAR - 400 - 1900
    tr["RING"] = ptop - 775                                      # the lower pockets' n-tap rings
    tr["BP"] = pbot - 900
    yt0 = tr["BP"] - 1200 - t["W"]                               # tails' diffusion bottom
    tr["S1"] = yt0 + t["W"] - 1000
    tr["S2"] = tr["S1"] - (G["rd"]["l"] + 1995)
    tr["VSSt"] = yt0 + t["W"] - 3000                             # a VSS strap of the tails
    yvss = yt0 - BAR - 400 - 1400
    rl = G["rl"]
    yl = tr["GP"] + 1200
    tr["VDD"] = yl + 2080 + rl["l"] + 997                        # the loads' top heads
    # ---- quad pockets: X2 at x > 0, X1 mirrored; the n-well between their rings joins them
    qx0 = GAP // 2 + 450 + 1100 + 350 + TAPW + TAPGAP
    nwq, xg, xbq = gilbert_quad(b, qx0, yq, dict(X="X2", DA="GN", DB="GP"), tr)
    mirrored(b, gilbert_quad, qx0, yq, dict(X="X1", DA="GP", DB="GN"), tr)
    b.box("nwell", -GAP / 2 - 10, qbot, GAP / 2 + 10, qtop)
    # port A: iso switches and pull-downs at the centre; one VSS column down to the tails
    xv = -750
    yvp, ysan = gilbert_port_a(b, qtop, tr["QP"], dict(Q="QP", S="SP", G="san"))
    b.t = db.Trans(db.Trans.M0, 0, 0)                            # QN side: mirrored top to bottom
    yvn, ysap = gilbert_port_a(b, -qbot, -tr["QN"], dict(Q="QN", S="SN", G="sap"))
    b.t = db.Trans()
    yvn, ysap = -yvn, -ysap
    b.col(xv, yvp, yvn, tr["VSSt"])
    # loads: RLN over X2 at x > 0, RLP mirrored, each on its pocket's drain-A column
    def load(b, net):
        lx = qx0 + 1500 - 1000
        p, bb = res_hpo(b, lx, yl, rl["w"], rl["l"], net, "VDD")
        b.col(qx0 + 1500, p.y(net), tr[net])
        return bb
    lb = load(b, "GN")
    mirrored(b, load, "GP")
    for net in ("GN", "GP"):
        b.m2h(-xbq, xbq, tr[net])
    b.m2h(-xg, xg, tr["QP"])
    b.m2h(-xg, xg, tr["QN"])
    b.m2h(-max(nwq.right, lb.right), max(nwq.right, lb.right), tr["VDD"], w=1300)
    # ---- lower pair: S2 (xm2 whole) in the middle, S1 (xm1 in two halves) at each side
    pitch = pr["L"] + SD
    n2 = 2 * pr["n"]
    w2 = (n2 + 2) * pitch + SD
    p2, nw2, yt2 = gilbert_pair(b, -w2 / 2, yp0, n2, dict(X="X2", S="S2", G="BN"), tr,
                                (SD / 2 + 2 * pitch + 375, w2 - SD / 2 - 2 * pitch - 375))
    x1 = nw2.right + GAP + 450 + 1100 + 350 + TAPW + TAPGAP
    w1 = (pr["n"] + 2) * pitch + SD
    def s1pocket(b):
        p1, nw1, yt1 = gilbert_pair(b, x1, yp0, pr["n"], dict(X="X1", S="S1", G="BP"), tr, (w1 / 2,))
        b.col(p1.x("BP") + 900, p1.y("BP"), tr["BP"])
        return nw1, yt1, p1.x("BP") + 900
    nw1, yt1, xbp = s1pocket(b)
    mirrored(b, s1pocket)
    b.m2h(-nw1.right + 700, nw1.right - 700, yt1)               # pockets' n taps, joined
    b.m2h(-x1 - w1 / 2, x1 + w1 / 2, tr["X1"])
    b.m2h(-w2 / 2 + SD / 2 + 2 * pitch + 375, qx0 + 1500, tr["X2"])
    b.m2h(-xbp, xbp, tr["BP"])
    # ---- tails: one diffusion, S1 S2 S1 groups, gate bar below; RD at their right
    tn = t["n"]
    groups = ["S1"] * (tn // 2) + ["S2"] * tn + ["S1"] * (tn // 2)
    tsd = ["VSS" if i % 2 == 0 else groups[i - 1] for i in range(len(groups) + 1)]
    tw = len(groups) * (t["L"] + SD) + SD
    tp, tb = mos(b, -tw / 2, yt0, "n", t["L"], t["W"], [("IB", "b")] * len(groups), tsd,
                 [("S1", tr["S1"] - yt0), ("VSS", tr["VSSt"] - yt0), ("S2", tr["S2"] - yt0), ("VSS", 2000)],
                 taps="VSS")
    rd = G["rd"]
    rdx = tb.right + 1500
    rdp, rdb = res_hpo(b, rdx, tr["S2"] - 1082, rd["w"], rd["l"], "S2", "S1")
    b.m2h(tp["S1"][0][1], rdp.x("S1"), tr["S1"])
    b.m2h(tp["S2"][0][1], rdp.x("S2"), tr["S2"])
    for x in (-tw / 2 + 3000, -tw / 4, tw / 4, tw / 2 - 3000):
        b.col(x, *[y for _, _, y in tp["VSS"]], yvss)
    b.m2h(-tw / 2 - 1500, rdb.right + 2000, yvss, w=800)
    tapstrip(b, "p", -tw / 2, tw / 2, yvss)                     # substrate taps under the tails' rail
    b.cuts("via1", -tw / 2 + 200, yvss - 75, tw / 2 - 200, yvss + 75, 150, 850)
    # ---- inverter rows: SA_N -> san at the left (top side), SA_P -> sap at the right (bottom side)
    i1, i2 = G["i1"], G["i2"]
    def ctl(b, sa, sab, sa_, yline, xmin):
        st = [dict(L=i1["L"], Wn=i1["Wn"], Wp=i1["Wp"], inp=sa, out=sab, src="VDD"),
              dict(L=i2["L"], Wn=i2["Wn"], Wp=i2["Wp"], inp=sab, out=sa_, src="VDD")]
        first, lastp, e = ctl_row(b, xmin, yline - 1000, st, yline)
        b.label("m2", sa, first.x(sa), first.y(sa))
        b.m2h(e["right"] - 400, e["right"] + 600, e["ys"])
        b.m2h(e["right"] - 400, e["right"] + 1300, e["yps"])
        b.col(e["right"] + 600, e["ys"], yvss)
        b.col(e["right"] + 1300, e["yps"], tr["VDD"])
        b.m2h(0, lastp[sa_][0][1], yline)
        return e
    eq = mirrored(b, ctl, "SA_N", "sanb", "san", ysan, max(nwq.right, lb.right) + 5100)
    e = ctl(b, "SA_P", "sapb", "sap", ysap, max(nw1.right, rdb.right, nwq.right) + 5100)
    right = max(e["right"], eq["right"]) + 1300
    b.m2h(-right, right, yvss, w=800)
    b.m2h(-right, right, tr["VDD"], w=1300)
    # labels (SP and SN are on the iso switches' sources)
    b.label("m2", "GP", -xbq, tr["GP"])
    b.label("m2", "GN", xbq, tr["GN"])
    b.label("m2", "QP", xg, tr["QP"])
    b.label("m2", "QN", xg, tr["QN"])
    b.label("m2", "BP", 0, tr["BP"])
    b.label("m2", "BN", p2.x("BN"), p2.y("BN"))
    b.label("m2", "IB", tp.x("IB"), tp.y("IB"))
    b.label("m2", "VDD", 0, tr["VDD"])
    b.label("m2", "VSS", 0, yvss)
    return b


class Router:
    """Vertical metal-3 columns from devices' metal-2 straps to one horizontal metal-2 track a net,
    each column at an x that keeps clear of every other column (and of blocked boxes) it meets."""

    def __init__(self, b):
        self.b, self.cols, self.blocked, self.tracks = b, [], [], {}

    def ok(self, x, y1, y2, net=None):
        if any(bx1 - 500 < x < bx2 + 500 and y1 - 500 < by2 and by1 < y2 + 500 for bx1, by1, bx2, by2 in self.blocked):
            return False
        return all((n == net and cx == x) or abs(cx - x) >= 700 or y2 + 700 <= a1 or a2 + 700 <= y1
                   for cx, a1, a2, n in self.cols)

    @staticmethod
    def base(key):
        """The net of a track key (VDDe, VSSm, IBb, hB: more tracks of VDD, VSS, IB, h)."""
        return {"VDDe": "VDD", "VDDf": "VDD", "VDDg": "VDD", "VDDh": "VDD", "VDDr": "VDD", "VSSc": "VSS", "VSSm": "VSS",
                "VSSb": "VSS", "IBb": "IB", "hB": "h"}.get(key, key)

    def drop(self, net, straps, ty, prefer=None):
        """One column from straps (a device's [(x1, x2, y)] of net) to net's track at ty."""
        x1 = max(s[0] for s in straps) + 30
        x2 = min(s[1] for s in straps) - 30
        if x1 > x2:
            x1 = x2 = (x1 + x2) / 2
        ys = [s[2] for s in straps] + [ty]
        y1, y2 = min(ys), max(ys)
        c = (x1 + x2) / 2 if prefer is None else prefer
        same = [cx for cx, _, _, n in self.cols if n == self.base(net) and x1 <= cx <= x2]
        for x in same + (sorted(range(int(x1), int(x2) + 1, 50), key=lambda v: abs(v - c)) or [c]):
            x = snap(x)
            if self.ok(x, y1, y2, self.base(net)):
                self.b.col(x, *ys)
                self.cols.append((x, y1, y2, self.base(net)))
                self.tracks.setdefault(net, [ty, []])[1].append(x)
                return x
        raise RuntimeError(f"no room for a column of {net} from {straps} to {ty}")

    def net(self, net, devices, ty):
        """Every device's straps of net (devices: Pins) to one track at ty."""
        for p in devices:
            self.drop(net, p[net], ty)

    def finish(self):
        for net, (ty, xs) in self.tracks.items():
            self.b.m2h(min(xs), max(xs), ty)


# ---------------------------------------------------------------------------------------------
# splitter (cells/splitter.spice); every size is one entry of SPLITTER. Rows from the top: the
# PMOS (output pull-ups, stage-1 loads, the reference diodes, the up-shift sources) in one n-well;
# the resistors RL, RF and the bias sinks; stage 2 (TIA pair and its tail); stage 1 (pair in deep
# n-well pockets, split tails); the neutralising caps (pocket AP) and the hold shunts (pocket REF,
# centred); the bypass caps (pockets GP, GN); the series switches (pockets B1, B1R); the clamps,
# the up-shift sinks and the HOLD inverters. The up-shift resistors RH (two segments each) and the
# hold network's resistors (two 60 um segments for 120 um) stand at the two sides. IN-side devices
# at x < 0, REF-side ones mirrored at x > 0. Nets go from straps to one metal-2 track each, by a
# small router; the RF nets (SP/SN, TA_P/TA_N, ap/an, gp/gn) sit on drain stripes inside their
# devices with metal 1 only at their straps, and on short tracks; IN and FB_P/FB_N are labelled on
# their devices' own metal and have no track.

SPLITTER = dict(
    pop=dict(L=500, W=25000, n=4),       # xpop, xpon: W=100 L=0.5 as 4 fingers of 25 um (SP inside)
    plp=dict(L=1000, W=17500, n=4),      # xplp, xpln: W=70 L=1 as 4 fingers of 17.5 um
    pbd=dict(L=500, W=5000, n=1),        # xpbd: W=5 L=0.5
    pbd2=dict(L=1000, W=10000, n=1),     # xpbd2: W=10 L=1
    jp=dict(L=8000, W=16000, n=2),       # xqd, xjp, xjn: W=32 L=8 as 2 fingers, drain in the middle
    rl=dict(w=1410, l=9640),             # xrlp, xrln
    rf=dict(w=1410, l=8770),             # xrfp, xrfn
    rs=dict(w=2850, l=4010),             # xrs
    rh=dict(w=1410, l=42250),            # xrhp, xrhn: l=84.5 as two segments in series
    s2=dict(L=150, W=9000, n=8),         # x2p, x2n: W=72 L=0.15
    t2=dict(L=1000, W=10000, n=27),      # xt2a + xt2b + xt2c: 3 x W=90 L=1
    s1=dict(L=350, W=8000, n=6),         # x1p, x1n: W=48 L=0.35 as 6 fingers of 8 um
    t1=dict(L=1000, W=10000, n=8),       # xt1p, xt1n: W=80 L=1
    cn=dict(L=1000, W=12000, n=1),       # xcnp, xcnn: W=12 L=1, one finger each
    sh=dict(L=350, W=10000, n=10),       # xh2, xd2: W=100 L=0.35, drain stripes inside
    sw=dict(L=350, W=10000, n=20),       # xs1p, xs1n: W=200 L=0.35, gp/gn stripes inside
    cb=dict(L=5000, W=20000, n=2),       # xcbp, xcbn: W=40 L=5
    hr=dict(w=350, l=60000),             # xrgp, xrgn: one segment; xrbp, xrbn: 120 um as two
    cg=dict(L=150, W=2000, n=1),         # xcgp, xcgn: W=2 L=0.15
    bc=dict(L=150, W=10000, n=3),        # xbcp, xbcn: W=30 L=0.15 as 3 fingers
    sk=dict(L=1000, W=2000),             # xqb, xkp, xkn: W=2 L=1
    pbn=dict(L=1000, W=10000),           # xpbn, xpbn2: W=10 L=1
    ih1=dict(L=150, Wn=1000, Wp=2000),   # xih1, xih2: HOLD -> hb
    ih2=dict(L=150, Wn=2000, Wp=4000),   # xih3, xih4: hb -> h
)


def width(d, taps=True):
    return d["n"] * (d["L"] + SD) + SD + (2 * (TAPW + TAPGAP) if taps else 0)


def alt(n, a, b):
    """Stripe nets of n fingers alternating a, b, a, ..."""
    return [a if i % 2 == 0 else b for i in range(n + 1)]


def res_chain(b, x0, y0, d, n, n1, n2, pitch):
    """n res_high_po segments (d: w, l each) side by side from x0 at pitch, in series: n1 on the
    first segment's bottom head, n2 on the last one's (bottom head for even n, top for odd), the
    segments joined by metal 2 at the top and the bottom heads in turn. One implant, marker and
    nitride-cut region covers the group. Returns (pins, bbox)."""
    w, l = d["w"], d["l"]
    pins, heads = Pins(), []
    for k in range(n):
        p, bb = res_hpo(b, x0 + k * pitch, y0, w, l, "lo", "hi")
        heads.append((p["lo"][0], p["hi"][0]))
        if k == 0:
            x1, y1 = bb.left, bb.bottom
        x2, y2 = bb.right, bb.top
    for k in range(n - 1):
        (lo, hi), (lo2, hi2) = heads[k], heads[k + 1]
        a, c = (hi, hi2) if k % 2 == 0 else (lo, lo2)
        b.m2h((a[0] + a[1]) / 2, (c[0] + c[1]) / 2, a[2], w=1300)
    g = 460 if w < 1000 else 200
    b.box("rpm", x1, y1, x2, y2)
    b.box("psdm", x1 + g - 110, y1 + 90, x2 - g + 110, y2 - 90)
    b.box("npc", x1 + g - 95, y1 + 105, x2 - g + 95, y2 - 105)
    last = heads[-1][0] if n % 2 == 0 else heads[-1][1]
    pins.add(n1, *heads[0][0])
    pins.add(n2, *last)
    return pins, db.Box(x1, y1, x2, y2)


class Rowp:
    """Places devices left to right in a row, centred on x = 0 once all are known."""

    def __init__(self):
        self.items = []

    def add(self, name, w, fn, gap=1000):
        self.items.append((name, w, fn, gap))

    def draw(self, xoff=0):
        total = sum(w + g for _, w, _, g in self.items) - self.items[-1][3]
        x = xoff - total / 2
        out = {}
        for name, w, fn, g in self.items:
            out[name] = fn(x)
            x += w + g
        return out


@block
def splitter():
    S = SPLITTER
    b = Block("splitter")
    r = Router(b)
    P = {}                                       # device -> Pins
    box = {}                                     # device or pocket -> Box
    def dev(name, x, y, kind, d, fingers, sd, straps, taps, lvt=False, W=None, ext=0, lean=(), local=False, tapside=None,
            halves=None):
        p, bb = mos(b, x + (TAPW + TAPGAP if taps and tapside != "r" else 0), y, kind, d["L"], W or d["W"], fingers, sd,
                    straps, lvt=lvt, taps=taps, strap_ext=ext, lean=lean, local=local, tapside=tapside, halves=halves)
        P[name], box[name] = p, bb
        return bb
    def pk(name, x, y, d, fingers, sd, straps, net, lean=(), local=False, tapside=None, halves=None):
        """A device in a deep n-well pocket whose p-well is net; its ring tied up to VDD's track."""
        bb = dev(name, x + 1900, y, "n", d, fingers, sd, straps, net, lvt=True, lean=lean, local=local, tapside=tapside,
                 halves=halves)
        nw, yt = pocket(b, bb)
        b.m2h(nw.left + 700, nw.right - 700, yt)
        b.cuts("via1", nw.left + 800, yt - 75, nw.right - 800, yt + 75, 150, 850)
        P[name].add("VDD", nw.left + 700, nw.right - 700, yt)
        box[name] = nw
        return nw
    T = {}                                        # net -> track y
    # ---- row A (PMOS, gate bars below): output pull-ups, stage-1 loads, the pb, qd and pb2 diodes
    # Wide fingers: the loads' and pull-ups' current, and so the gain, follow the finger width
    # through the models' narrow-width terms (design notes, "The drawn splitter against the drive":
    # the schematic split into 10 um fingers lost 5 % of the splitter bench's gain at 1.22 GHz, tt)
    W = 10000
    RA = S["pop"]["W"]                            # the row's height
    T["VDD"] = RA + 1500
    ra = Rowp()
    def pmos_a(name, d, dn, g):
        return lambda x: dev(name, x, 0, "p", d, [(g, "b")] * d["n"], alt(d["n"], "VDD", dn),
                             [(dn, 3000), ("VDD", d["W"] - 2500)], "VDD", lean=(dn,))
    ra.add("pop", width(S["pop"]), pmos_a("pop", S["pop"], "SP", "pb"))
    ra.add("plp", width(S["plp"]), pmos_a("plp", S["plp"], "TA_P", "pb2"))
    jw = S["jp"]["W"]
    ra.add("pbd", width(S["pbd"]), lambda x: dev("pbd", x, RA - S["pbd"]["W"], "p", S["pbd"], [("pb", "b")], ["VDD", "pb"],
                                                [("pb", S["pbd"]["W"] - 1000), ("VDD", S["pbd"]["W"] - 2500)], "VDD"))
    ra.add("pbd2", width(S["pbd2"]), lambda x: dev("pbd2", x, 0, "p", S["pbd2"], [("pb2", "b")], ["VDD", "pb2"],
                                                  [("pb2", W - 1000), ("VDD", W - 2500), ("pb2", 3000)], "VDD"))
    ra.add("qdd", width(S["jp"]), lambda x: dev("qdd", x, 0, "p", S["jp"], [("qd", "b")] * 2, ["VDD", "qd", "VDD"],
                                                [("qd", 3000), ("VDD", 6000)], "VDD"))
    ra.add("pln", width(S["plp"]), pmos_a("pln", S["plp"], "TA_N", "pb2"))
    ra.add("pon", width(S["pop"]), pmos_a("pon", S["pop"], "SN", "pb"))
    ra.draw()
    T["pb"], T["pb2"], T["qd"] = -750 - 700, -750 - 1300, -750 - 1900
    xl = min(bx.left for bx in box.values()) - 600
    xr = max(bx.right for bx in box.values()) + 600
    b.box("nwell", xl, -1000, xr, max(RA, jw) + 800)
    # ---- row C: RL, RF and the bias sinks (pb, pb2, qd) on NB
    yc = T["qd"] - 2200
    rl, rf, rs = S["rl"], S["rf"], S["rs"]
    hc = 2 * 2080 + rl["l"]
    rc = Rowp()
    def res(name, d, n1, n2, ytop):
        def f(x):
            p, bb = res_hpo(b, x + 1360, ytop - 2 * 2080 - d["l"], d["w"], d["l"], n1, n2, pad=900)
            P[name], box[name] = p, bb
            return bb
        return f
    def nsink(name, d, dn):
        return lambda x: dev(name, x + 1500, yc - d["W"], "n", d, [("IB", "b")], ["VSS", dn],
                             [(dn, d["W"] - 500), ("VSS", d["W"] - 1500)], "VSS", ext=1500)
    rc.add("rlp", rl["w"] + 2720, res("rlp", rl, "SP", "VDD", yc))
    rc.add("rfp", rf["w"] + 2720, res("rfp", rf, "FB_P", "SP", yc))
    rc.add("pbn", width(S["pbn"] | dict(n=1)) + 3000, nsink("pbn", S["pbn"], "pb"))
    rc.add("qb", width(S["sk"] | dict(n=1)) + 3000, nsink("qb", S["sk"], "qd"))
    rc.add("pbn2", width(S["pbn"] | dict(n=1)) + 3000, nsink("pbn2", S["pbn"], "pb2"))
    rc.add("rfn", rf["w"] + 2720, res("rfn", rf, "FB_N", "SN", yc))
    rc.add("rln", rl["w"] + 2720, res("rln", rl, "SN", "VDD", yc))
    rc.draw()
    ycb = yc - hc - 400
    # a P net and its N twin share one level (P at x < 0, N at x > 0), so both see the same neighbours
    T["SP"] = T["SN"] = ycb - 700
    T["VSSc"] = ycb - 1600
    T["TA_P"] = T["TA_N"] = ycb - 2500
    # ---- row D: stage 2, the TIA pair and its tail, gate bars above (TA_P, TA_N) and below (NB)
    s2, t2 = S["s2"], S["t2"]
    yd = T["TA_N"] - 700 - 750 - t2["W"]
    rd = Rowp()
    rd.add("x2p", width(s2), lambda x: dev("x2p", x, yd + t2["W"] - s2["W"], "n", s2, [("TA_P", "t")] * s2["n"],
                                           alt(s2["n"], "s2", "SP"), [("SP", s2["W"] - 1000), ("s2", 1000)], None, lean=("SP",)))
    for name, nt in (("t2a", (t2["n"] + 1) // 2), ("t2b", t2["n"] // 2)):     # two halves, taps between
        d = t2 | dict(n=nt)
        rd.add(name, width(d), (lambda name, d: lambda x: dev(name, x, yd, "n", d, [("IB", "b")] * d["n"], alt(d["n"], "VSS", "s2"),
                                                              [("s2", 8000), ("VSS", 4000)], "VSS", lean=("s2",)))(name, d))
    rd.add("x2n", width(s2), lambda x: dev("x2n", x, yd + t2["W"] - s2["W"], "n", s2, [("TA_N", "t")] * s2["n"],
                                           alt(s2["n"], "s2", "SN"), [("SN", s2["W"] - 1000), ("s2", 1000)], None, lean=("SN",)))
    rd.draw()
    T["IB"], T["s2"], T["VDDe"] = yd - 750 - 700, yd - 750 - 1300, yd - 750 - 1900
    # ---- row E: stage 1, the pair in pockets s1p and s1n (gate bars below), split tails beside them
    s1, t1 = S["s1"], S["t1"]
    ye = T["VDDe"] - 700 - 1900 - 750 - s1["W"]
    re_ = Rowp()
    pw1 = width(s1 | dict(n=s1["n"] + 2)) + 3800
    re_.add("t1p", width(t1), lambda x: dev("t1p", x, ye + s1["W"] - t1["W"], "n", t1, [("IB", "b")] * t1["n"],
                                            alt(t1["n"], "VSS", "s1p"), [("s1p", t1["W"] - 1000), ("VSS", t1["W"] - 4000)], "VSS",
                                            lean=("s1p",)))
    for name, g, dn, sn in (("x1p", "ap", "TA_P", "s1p"), ("x1n", "an", "TA_N", "s1n")):
        fing = [(sn, "dt")] + [(g, "b")] * s1["n"] + [(sn, "dt")]
        sd = [sn] + alt(s1["n"], sn, dn) + [sn]
        re_.add(name, pw1, (lambda name, fing, sd, dn, sn: lambda x: pk(name, x, ye, s1, fing, sd,
                                                                      [(dn, s1["W"] - 1000), (sn, s1["W"] // 2)], sn,
                                                                      lean=(dn, sn)))(name, fing, sd, dn, sn),
                gap=GAP if name == "x1p" else 1000)
    re_.add("t1n", width(t1), lambda x: dev("t1n", x, ye + s1["W"] - t1["W"], "n", t1, [("IB", "b")] * t1["n"],
                                            alt(t1["n"], "VSS", "s1n"), [("s1n", t1["W"] - 1000), ("VSS", t1["W"] - 4000)], "VSS",
                                            lean=("s1n",)))
    re_.draw()
    gx = (box["x1p"].right + box["x1n"].left) / 2              # RS in the gap between the pockets
    P["rs"], box["rs"] = res_hpo(b, gx - rs["w"] / 2, ye + s1["W"] / 2 - (2 * 2080 + rs["l"]) / 2,
                                 rs["w"], rs["l"], "s1p", "s1n")
    yeb = min(box["x1p"].bottom, box["t1p"].bottom)
    # s1n's other side kept clear of VSSm, as s1p's is of the pockets above (same capacitance)
    T["s1p"], T["s1n"], T["VSSm"], T["VDDf"], T["h"] = yeb - 700, yeb - 1300, yeb - 2500, yeb - 3100, yeb - 3700
    # ---- row F: pocket REF (the shunts xh2 | xd2, centred: gp stripes left, gn right) and pocket
    # ---- AP (neutralising caps, gates s1p above and s1n below) at its left
    cn, sh = S["cn"], S["sh"]
    hf = max(sh["W"], cn["W"])
    yf = min(T["h"] - 700, yeb - GAP) - 1900 - 750 - hf
    shf = [("h", "t")] * sh["n"] + [("VSS", "t")] * sh["n"]
    shd = alt(sh["n"], "REF", "gp")[:-1] + alt(sh["n"], "REF", "gn")
    wsh = width(sh | dict(n=2 * sh["n"])) + 3800
    pk("sh", -wsh / 2, yf, sh, shf, shd, [("gp", 1500), ("gn", 1500), ("REF", sh["W"] - 1500)], "REF", local=True)
    fing = [("s1p", "t")] * cn["n"] + [("s1n", "b")] * cn["n"]
    wcn = width(cn | dict(n=2 * cn["n"])) + 3800 - TAPW - TAPGAP
    pk("cn", -wsh / 2 - GAP - wcn, yf, cn, fing, ["ap"] * (2 * cn["n"] + 1), [("ap", cn["W"] // 2)], "ap", tapside="l")
    yfb = min(box["cn"].bottom, box["sh"].bottom)
    T["REF"] = yfb - 700
    T["ap"] = T["an"] = yfb - GAP / 2                   # midway between the pockets' rings
    T["VDDg"] = yfb - GAP + 700
    # ---- row G: the bypass caps in pockets GP and GN (gate ap / an above), the up-shift sources
    # ---- (PMOS, 2 fingers, drain in the middle) in n-wells of their own outside them
    cb = S["cb"]
    yg = min(T["VDDg"] - 700, yfb - GAP) - 1900 - 750 - cb["W"]
    rg = Rowp()
    def upshift(name, dn):
        def f(x):
            bb = dev(name, x + 400, yg + cb["W"] - jw, "p", S["jp"], [("qd", "t")] * 2, ["VDD", dn, "VDD"],
                     [(dn, jw - 1500), ("VDD", 1500)], "VDD", lean=(dn,))
            b.box("nwell", bb.left - 400, bb.bottom - 300, bb.right + 400, bb.top + 100)
            return bb
        return f
    rg.add("jp", width(S["jp"]) + 800, upshift("jp", "ap"), gap=GAP)
    for name, g, n, side in (("cbp", "ap", "gp", "l"), ("cbn", "an", "gn", "r")):        # one tap, outer side
        rg.add(name, width(cb) + 3800 - TAPW - TAPGAP, (lambda name, g, n, side: lambda x: pk(
            name, x, yg, cb, [(g, "t")] * cb["n"], [n] * (cb["n"] + 1), [(n, cb["W"] // 2)], n, tapside=side))(name, g, n, side),
            gap=GAP)
    rg.add("jn", width(S["jp"]) + 800, upshift("jn", "an"))
    rg.draw()
    ygb = min(box["cbp"].bottom, box["cbn"].bottom)
    T["gp"] = T["gn"] = ygb - GAP / 2
    T["VDDh"] = ygb - GAP + 700
    # ---- row H: the series switches in pockets B1 and B1R (gate bars below, body tap at the outer side)
    sw = S["sw"]
    yh = min(T["VDDh"] - 700, ygb - GAP) - 1900 - 130 - sw["W"]
    rh_ = Rowp()
    for name, dn, sn, g, bn, side in (("swp", "IN", "gp", "g1", "b1", "l"), ("swn", "REF", "gn", "g1r", "b1r", "r")):
        rh_.add(name, width(sw) + 3800, (lambda name, dn, sn, g, bn, side: lambda x: pk(
            name, x, yh, sw, [(g, "b")] * sw["n"], alt(sw["n"], dn, sn),
            [(sn, sw["W"] - 1500), (dn, 1500), (bn, sw["W"] // 2, side)], bn, halves={dn: "lo", sn: "hi"}))(name, dn, sn, g, bn, side),
            gap=GAP)
    rh_.draw()
    yhb = min(box["swp"].bottom, box["swn"].bottom)
    T["g1"], T["g1r"], T["b1"], T["b1r"], T["hb"] = yhb - 700, yhb - 1300, yhb - 1900, yhb - 2500, yhb - 3100
    T["IBb"], T["VSSb"], T["hB"] = yhb - 3700, yhb - 4300, yhb - 4900
    # ---- row I: the sinks of the up-shift (gp, gn), the clamps (g1, b1: gates h; g1r, b1r: gates
    # ---- VSS) and the HOLD inverters (HOLD -> hb -> h) at the centre
    sk, cg, bc = S["sk"], S["cg"], S["bc"]
    yi = T["hB"] - 1200 - sk["W"]
    ytop_i = yi + sk["W"]
    xg0 = 5500
    for side, (kn_, cgn_, bcn_, gnet, g1n, b1n, gate) in ((-1, ("kp", "cgp", "bcp", "gp", "g1", "b1", "h")),
                                                           (1, ("kn", "cgn", "bcn", "gn", "g1r", "b1r", "VSS"))):
        x = xg0
        for name, d, dn, yst in ((bcn_, bc, b1n, 8500), (cgn_, cg | dict(n=1), g1n, 1500), (kn_, sk | dict(n=1), gnet, 1500)):
            w = width(d)
            xd = x if side > 0 else -x - w
            g = "IB" if name in ("kp", "kn") else gate
            dev(name, xd, ytop_i - d["W"], "n", d, [(g, "t")] * d["n"], alt(d["n"], "VSS", dn),
                [(dn, yst), ("VSS", 500 if d["W"] <= 2000 else 1000)], "VSS", ext=1200)
            x += w + 3000
    ih1, ih2 = S["ih1"], S["ih2"]
    st = [dict(L=ih1["L"], Wn=ih1["Wn"], Wp=ih1["Wp"], inp="HOLD", out="hb", src="VDD"),
          dict(L=ih2["L"], Wn=ih2["Wn"], Wp=ih2["Wp"], inp="hb", out="h", src="VDD")]
    x0i = -2000
    first, lastp, e = ctl_row(b, x0i, yi - 1500, st, T["hB"])
    b.label("m2", "HOLD", first.x("HOLD"), first.y("HOLD"))
    r.blocked.append((e["left"], e["bottom"], e["right"], yi - 1500 + 400))
    xh = lastp["h"][0][0] + 400
    xhb = x0i + SD + ih1["L"] + SD / 2                # the first inverter's output column, on to hb's track
    b.col(xhb, yi - 1500 - 500, T["hb"])
    r.cols.append((xhb, yi - 2000, T["hb"], "hb"))
    r.tracks["hb"] = [T["hb"], [xhb]]
    eyps = e["yps"]
    b.m2h(e["right"] - 400, e["right"] + 300, eyps)
    # ---- the up-shift resistors RH (two segments, heads at the bottom: gp inside, ap outside) and
    # ---- the hold network's resistors (RG: one segment, g1 at the bottom; RB: two, both ends at
    # ---- the bottom) at the two sides
    rh, hr = S["rh"], S["hr"]
    xl = min(bx.left for bx in box.values()) - 1500
    xr = max(bx.right for bx in box.values()) + 1500
    yrh = T["gp"] + 1000 - 1080                    # the heads just over the tracks they drop to
    yhr = T["g1"] + 1000 - 1080
    ph = 1410 + 800
    for name, x, side in (("rhp", xl, -1), ("rhn", xr, 1)):
        n1, n2 = ("gp", "ap") if side < 0 else ("gn", "an")
        x0 = x if side > 0 else x - 2 * rh["w"] - 800
        first_, last_ = (n2, n1) if side < 0 else (n1, n2)
        P[name], box[name] = res_chain(b, x0, yrh, rh, 2, first_, last_, ph)
        xo = box[name].left - 1600 if side < 0 else box[name].right + 1600
        gnet, bnet, top = ("g1", "b1", "hb") if side < 0 else ("g1r", "b1r", "VDD")
        rg_, rb_ = ("rgp", "rbp") if side < 0 else ("rgn", "rbn")
        # RG next to RH, then RB's two segments outwards
        if side < 0:
            P[rg_], box[rg_] = res_chain(b, xo - hr["w"] - 460, yhr, hr, 1, gnet, top, 1200)
            P[rb_], box[rb_] = res_chain(b, xo - hr["w"] - 460 - 2 * 1200, yhr, hr, 2, "REF", bnet, 1200)
            x1_, x2_, yt_ = P[rg_][top][0]                 # hb's column beside RG, off g1's
            xc = (x1_ + x2_) / 2
            b.m2h(xc, xc + 800, yt_)
            P[rg_][top] = [(xc + 790, xc + 810, yt_)]
        else:
            P[rg_], box[rg_] = res_chain(b, xo + 460, yhr, hr, 1, gnet, top, 1200)
            P[rb_], box[rb_] = res_chain(b, xo + 460 + 1200, yhr, hr, 2, bnet, "REF", 1200)
    # the top heads of RG: hb runs down beside RG, VDD's from RGN to row E's VDD track
    T["VDDr"] = T["VDDe"]
    # ---- nets: each device's straps of a net to that net's track
    nets = {
        "VDD": ["pop", "plp", "pbd", "pbd2", "pln", "pon", "qdd", "rlp", "rln"],
        "VDDe": ["x1p", "x1n"], "VDDf": ["cn", "sh"], "VDDg": ["cbp", "cbn"], "VDDh": ["swp", "swn", "jp", "jn"],
        "pb": ["pop", "pon", "pbd", "pbn"], "pb2": ["plp", "pln", "pbd2", "pbn2"], "qd": ["jp", "qdd", "jn", "qb"],
        "ap": ["jp", "x1p", "cn", "cbp", "rhp"], "an": ["jn", "x1n", "cbn", "rhn"],
        "SP": ["pop", "rlp", "rfp", "x2p"], "SN": ["pon", "rln", "rfn", "x2n"],
        "TA_P": ["plp", "x2p", "x1p"], "TA_N": ["pln", "x2n", "x1n"],
        "s2": ["x2p", "x2n", "t2a", "t2b"], "IB": ["pbn", "qb", "pbn2", "t2a", "t2b", "t1p", "t1n"], "IBb": ["kp", "kn"],
        "s1p": ["x1p", "t1p", "rs", "cn"], "s1n": ["x1n", "t1n", "rs", "cn"],
        "VSSc": ["pbn", "qb", "pbn2", "t2a", "t2b"], "VSSm": ["t2a", "t2b", "t1p", "t1n", "sh"],
        "VSSb": ["kp", "kn", "cgp", "bcp", "cgn", "bcn"],
        "h": ["sh"], "hB": ["cgp", "bcp"], "REF": ["sh", "swn", "rbp", "rbn"],
        "gp": ["sh", "cbp", "swp", "rhp", "kp"], "gn": ["sh", "cbn", "swn", "rhn", "kn"],
        "g1": ["swp", "rgp", "cgp"], "g1r": ["swn", "rgn", "cgn"], "b1": ["swp", "rbp", "bcp"], "b1r": ["swn", "rbn", "bcn"],
        "hb": ["rgp"], "VDDr": ["rgn"],
    }
    alias = {"IBb": "IB", "VDDe": "VDD", "VDDf": "VDD", "VDDg": "VDD", "VDDh": "VDD", "VDDr": "VDD",
             "VSSc": "VSS", "VSSm": "VSS", "VSSb": "VSS", "hB": "h"}
    drops = []
    for key, devs in nets.items():
        net = alias.get(key, key)
        for d in devs:
            st = P[d][net]
            drops.append((min(x2 for _, x2, _ in st) - max(x1 for x1, _, _ in st), key, st))
    for _, key, st in sorted(drops, key=lambda t: t[0]):        # the narrowest pins first
        r.drop(key, st, T[key])
    # tracks of one net joined at the sides: VDD at the right, VSS, NB and h at the left
    r.tracks["hB"][1].append(xh)
    xe = max(bx.right for bx in box.values()) + 1000
    xw = min(bx.left for bx in box.values()) - 1000
    def join(a, c, x):
        r.drop(c, [(x - 100, x + 100, T[a])], T[c])
        r.tracks[a][1].append(x)
    for k in ("VDDe", "VDDf", "VDDg", "VDDh"):
        join("VDD", k, xe)
    join("VSSm", "VSSb", xw)
    join("IB", "IBb", xw - 800)
    join("h", "hB", xw - 1600)
    r.drop("VDDh", [(xe - 100, xe + 100, eyps)], T["VDDh"])
    b.m2h(e["right"] - 400, e["right"] + 1200, e["ys"])
    r.drop("VSSb", [(e["right"] + 800, e["right"] + 1200, e["ys"])], T["VSSb"])
    b.m2h(e["right"] - 400, xe, eyps)
    for pn, nn in (("SP", "SN"), ("TA_P", "TA_N"), ("ap", "an"), ("gp", "gn")):   # twins on one level stay apart
        assert max(r.tracks[pn][1]) + 1000 < min(r.tracks[nn][1]), (pn, nn)
    r.finish()
    for net in ("REF", "SP", "SN", "TA_P", "TA_N", "IB", "VDD"):
        b.label("m2", net, sum(r.tracks[net][1]) / len(r.tracks[net][1]), T[net])
    b.label("m2", "VSS", sum(r.tracks["VSSm"][1]) / len(r.tracks["VSSm"][1]), T["VSSm"])
    b.label("m2", "IN", P["swp"].x("IN"), P["swp"].y("IN"))
    b.label("m2", "FB_P", P["rfp"].x("FB_P"), P["rfp"].y("FB_P"))
    b.label("m2", "FB_N", P["rfn"].x("FB_N"), P["rfn"].y("FB_N"))
    return b


def main(argv):
    root = Path(__file__).resolve().parent.parent
    for name in argv or list(BLOCKS):
        b = BLOCKS[name]()
        b.write(root / "build" / "gds" / f"{name}.gds")
        bb = b.cell.bbox()
        print(f"{name}: {bb.width() / 1000:.2f} x {bb.height() / 1000:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
