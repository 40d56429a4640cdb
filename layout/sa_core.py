#!/usr/bin/env python3
# ==============================================================================
# sa_core.py: drawn sense amplifier core and trim array
# ==============================================================================
# Draws ip/sa_core.spice on sky130A with klayout.db and writes a flat GDS:
#   python3 layout/sa_core.py [build/layout/sa_core.gds]
#   klayout -zz -r layout/sa_core.py -rd png=doc/sa_core_layout.png
#
# The left half is drawn once and mirrored about x = 0, so every net has its
# image on the other side (x/xb, sa/sab, ka/kb, ma/mb, dl/dlb, tp/tn, hp/hn,
# out/outb, sai/sabi). Floorplan, bottom to top, about the centre line: trim
# array (one row a side, current devices above their steering switches),
# tail with the feeds and cascode beside it, tail precharge (one pmos on the
# centre line), dl band, input quad, x band, latch nmos with the buffer nmos
# beside it, latch pmos with the sa precharge and buffer pmos, sa band,
# decision logic (the nor of sai and sabi and its inverter, one of each for
# both sides).
#
# Every wire on x, sa and ka sets the decision time. Each latch device has
# all its fingers in its own half, so sa leaves its half only for the other
# device's gates; the first buffer and the precharge sit at the latch drains.
# The catch, the feed and the reset share one diffusion, so ka is one
# contact and x's reset costs no wire. ma/mb sit under the cascodes and matter less, but stay
# mirrored. A pair that must cross the centre line (both nets live on both
# sides) does so once, in a band of two tracks: each net has one met1 and one
# met3 piece of equal length, so the band is its own mirror with its tracks
# exchanged. Shields above and below (x and sa bands) give both tracks one
# surrounding.
#
# Sizes come from SIZE: a change of one W or L by up to about half is a table
# edit, within the limits the asserts state (catch and feed of one width,
# the reset no narrower, an even finger count of the latch nmos, the
# inverter's two gates of one length).
#
# Units are um. Met2 carries vertical trunks (0.14 wide, padded at vias), met1
# horizontal jogs, rails and the own trim strap, li the device straps; met3
# band pieces and shields, sai's riser, dn and dnb down the sides and ma's
# drop to the own strap.

import os
import sys
import klayout.db as db

# ==============================================================================
# Device sizes (ip/sa_core.spice): W and L of one drawn finger, and fingers
# ==============================================================================
# name   role                           W      L     fingers
SIZE = {
    'pc':  ('precharge sa/sab',         0.84,  0.15, 1),
    'px':  ('reset x/xb',               0.84,  0.15, 1),
    'ca':  ('catch ka/kb from vdd',     0.42,  0.15, 1),
    'ea':  ('feed ka/kb from x',        0.42,  0.15, 1),
    'ka':  ('cascode ka/ma',            0.42,  0.15, 1),
    'pl':  ('latch pmos',               1.00,  0.15, 1),
    'nl':  ('latch nmos lvt, 8.0',      2.00,  0.20, 4),
    'in':  ('input pair, 2.6 total',    1.30,  0.70, 2),
    'tl':  ('tail lvt, 16.0 total',     4.00,  0.15, 4),
    'pt':  ('tail precharge',           0.42,  0.15, 1),
    'bn1': ('buffer 1 nmos lvt',        0.84,  0.15, 1),
    'bp1': ('buffer 1 pmos',            1.60,  0.15, 1),
    'bn3': ('buffer 2 nmos',            1.26,  0.15, 1),
    'bp3': ('buffer 2 pmos',            0.84,  0.15, 1),
    'dn':  ('decision nor nmos',        0.42,  0.15, 1),
    'dp':  ('decision nor pmos',        0.84,  0.15, 1),
    'din': ('dnb inverter nmos',        0.42,  0.15, 1),
    'dip': ('dnb inverter pmos',        0.84,  0.15, 1),
    'cn':  ('code complement nmos',     0.42,  0.15, 1),
    'cp':  ('code complement pmos',     0.84,  0.15, 1),
    'uc':  ('trim unit current',        0.42,  2.00, 1),
    'us':  ('trim unit steer',          0.42,  0.15, 1),
    'hc':  ('trim half-unit current',   0.42,  4.00, 1),
}
W = {k: v[1] for k, v in SIZE.items()}
L = {k: v[2] for k, v in SIZE.items()}

# Trim units of one side, centre to outer end: bit of each unit (H = half).
# Bits 3, 2 and 1 are common-centroid about the row's middle; 0 and H sit there.
TRIM_BITS = [3, 2, 3, 1, 3, 2, 3, 'H', 0, 3, 2, 3, 1, 3, 2, 3]

# ==============================================================================
# Layers (sky130A GDS numbers) and rules used in drawing
# ==============================================================================
LAY = {
    'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44), 'poly': (66, 20),
    'licon': (66, 44), 'npc': (95, 20), 'li': (67, 20), 'mcon': (67, 44),
    'm1': (68, 20), 'via1': (68, 44), 'm2': (69, 20), 'via2': (69, 44),
    'm3': (70, 20), 'nsdm': (93, 44), 'psdm': (94, 20), 'lvtn': (125, 44),
    'li_lbl': (67, 5), 'm1_lbl': (68, 5), 'm2_lbl': (69, 5),
}
CR     = 0.29    # contacted diffusion: 0.06 + licon 0.17 + 0.06
ENDCAP = 0.13    # poly past diffusion
LIC    = 0.17    # licon and mcon
PAD1   = 0.26    # poly licon from diffusion, level 1 (0.235 to pdiff)
PAD2   = 0.80    # level 2: poly pads 0.21 apart
TRK    = 0.14    # met2 trunk width, pads at the vias
BT     = 0.35    # band track from band centre
BS     = 1.02    # band shield from band centre

# Net images under the mirror.
PAIRS = [('x', 'xb'), ('sa', 'sab'), ('ka', 'kb'), ('ma', 'mb'), ('dl', 'dlb'),
         ('out', 'outb'), ('sai', 'sabi'), ('hp', 'hn'), ('hpb', 'hnb')]
PAIRS += [('tp%d' % i, 'tn%d' % i) for i in range(4)]
PAIRS += [('tp%db' % i, 'tn%db' % i) for i in range(4)]
IMAGE = {}
for a, b in PAIRS:
    IMAGE[a], IMAGE[b] = b, a


def image(net):
    return IMAGE.get(net, net)


def snap(v):
    return int(round(v * 200.0)) * 5          # um to dbu on the 5 nm grid


# ==============================================================================
# Shape store: left half (mirrored) and whole (drawn as is)
# ==============================================================================
class Store:
    def __init__(self):
        self.shapes = []           # (layer, x1, y1, x2, y2, net, whole)
        self.labels = []           # (layer, text, x, y)
        self.diffs = []            # (x1, y1, x2, y2, kind, lvt, whole)
        self.taps = []             # (x1, y1, x2, y2, kind)
        self.trunks = {}           # (x, net) -> [y points]

    def rect(self, layer, x1, y1, x2, y2, net=None, whole=False):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2),
                            max(y1, y2), net, whole))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))


S = Store()


def sq(layer, x, y, a, net=None, whole=False):
    S.rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2, net, whole)


# ---- Contacts and vias --------------------------------------------------------
def mcon_pad(x, y, net, whole=False):
    """li to met1 at (x, y): mcon and a met1 pad; the li is drawn elsewhere."""
    sq('mcon', x, y, LIC, net, whole)
    S.rect('m1', x - 0.13, y - 0.17, x + 0.13, y + 0.17, net, whole)


def via1(x, y, net, whole=False):
    """via1 with its met2 pad; the met1 is drawn by the caller."""
    sq('via1', x, y, 0.15, net, whole)
    S.rect('m2', x - 0.13, y - 0.16, x + 0.13, y + 0.16, net, whole)


def via2(x, y, net, whole=False):
    """via2 with its met2 pad; the met3 is drawn by the caller."""
    sq('via2', x, y, 0.20, net, whole)
    S.rect('m2', x - 0.14, y - 0.185, x + 0.14, y + 0.185, net, whole)


def trunk_point(x, y, net):
    """Record a point on the met2 trunk at x (left half); trunks drawn at end."""
    S.trunks.setdefault((round(x, 4), net), []).append(y)


def strip_via(term, y=None, x=None):
    """Contacted region to the trunk at x (default: straight over it)."""
    y = term['ymid'] if y is None else y
    assert term['ylo'] + 0.085 <= y <= term['yhi'] - 0.085, term
    x = term['x'] if x is None else x
    sq('mcon', term['x'], y, LIC, term['net'])
    S.rect('m1', min(x, term['x']) - 0.13, y - 0.17, max(x, term['x']) + 0.13,
           y + 0.17, term['net'])
    via1(x, y, term['net'])
    trunk_point(x, y, term['net'])


def jog(y, net, mcons=(), vias=(), whole=False, trunks=True):
    """Horizontal met1 at y joining mcons (li below) and via1s (trunks)."""
    xs = list(mcons) + list(vias)
    S.rect('m1', min(xs) - 0.17, y - 0.13, max(xs) + 0.17, y + 0.13, net, whole)
    for x in mcons:
        sq('mcon', x, y, LIC, net, whole)
    for x in vias:
        via1(x, y, net, whole)
        if trunks and not whole:
            trunk_point(x, y, net)


# ---- Poly contact ------------------------------------------------------------
def npc_band(x1, y1, x2, y2):
    """One npc over a row of poly pads: separate squares would be too close."""
    S.rect('npc', x1, y1, x2, y2)


def li_fill(x1, y1, x2, y2, net):
    """li rectangle joining two li shapes with no notch between them."""
    S.rect('li', x1, y1, x2, y2, net)


def poly_contact(x, y, net, whole=False, wide=0.0):
    """Poly pad, licon, npc and li pad centred at (x, y); wide: poly width."""
    pw = max(0.27, wide)
    S.rect('poly', x - pw / 2, y - 0.165, x + pw / 2, y + 0.165, net, whole)
    sq('licon', x, y, LIC, net, whole)
    sq('npc', x, y, LIC + 0.2, None, whole)
    S.rect('li', x - 0.085, y - 0.175, x + 0.085, y + 0.175, net, whole)


# ==============================================================================
# Transistor island: horizontal diffusion, vertical gates
# ==============================================================================
def n_contacts(w):
    return max(1, int((w - 0.01) / 0.34 + 1e-9))


def island(x0, y0, w, seq, kind, lvt=False, whole=False):
    """Diffusion from x0 (left) and y0 (bottom), height w (the width W).
    seq: region nets (str, or (net, length) for a longer one, or (net, length,
    False) for a stack node with no contact) and gates (net, L, side
    'T'/'B'/None, level). whole: drawn as is, not mirrored.
    Returns the terminals: regions {x, ylo, yhi, ymid, net} and gates
    {x, y (pad centre), net, side}, and the right edge."""
    terms = []
    x = x0
    for item in seq:
        if isinstance(item, str) or len(item) <= 3:
            net, wide = (item, CR) if isinstance(item, str) else item[:2]
            xc = x + wide / 2
            if not isinstance(item, str) and len(item) == 3:
                terms.append(dict(kind='s', x=xc, ylo=y0, yhi=y0 + w,
                                  ymid=y0 + w / 2, net=net))
                x += wide
                continue
            n = n_contacts(w)
            tot = n * LIC + (n - 1) * LIC
            c0 = y0 + (w - tot) / 2
            for i in range(n):
                sq('licon', xc, c0 + i * 2 * LIC + LIC / 2, LIC, net, whole)
            ylo, yhi = c0 - 0.08, c0 + tot + 0.08
            if yhi - ylo < 0.36:
                ylo, yhi = (ylo + yhi) / 2 - 0.18, (ylo + yhi) / 2 + 0.18
            S.rect('li', xc - 0.085, ylo, xc + 0.085, yhi, net, whole)
            terms.append(dict(kind='s', x=xc, ylo=ylo, yhi=yhi,
                              ymid=(ylo + yhi) / 2, net=net))
            x += wide
        else:
            net, l, side, level = item
            gx = x + l / 2
            top, bot = y0 + w + ENDCAP, y0 - ENDCAP
            py = None
            if side == 'T':
                py = y0 + w + (PAD1 if level == 1 else PAD2) + LIC / 2
                top = py + 0.165
            elif side == 'B':
                py = y0 - (PAD1 if level == 1 else PAD2) - LIC / 2
                bot = py - 0.165
            S.rect('poly', x, bot, x + l, top, net, whole)
            if py is not None:
                poly_contact(gx, py, net, whole, wide=l)
            terms.append(dict(kind='g', x=gx, y=py, net=net, side=side,
                              x1=x, x2=x + l))
            x += l
    add_diff(x0, y0, x, y0 + w, kind, lvt, whole)
    return terms, x


def add_diff(x1, y1, x2, y2, kind, lvt=False, whole=False):
    """Diffusion and its implants (mirrored unless whole)."""
    S.rect('diff', x1, y1, x2, y2, None, whole)
    S.diffs.append((x1, y1, x2, y2, kind, lvt, whole))


def width(seq, l):
    """Length of an island of contacted regions and gates of length l."""
    n_reg = sum(1 for i in seq if isinstance(i, str))
    return n_reg * CR + (len(seq) - n_reg) * l


def gate_li(term, y):
    """Extend a gate's li pad to a lane at y."""
    S.rect('li', term['x'] - 0.085, min(y, term['y']) - 0.175,
           term['x'] + 0.085, max(y, term['y']) + 0.175, term['net'])


def strip_li(term, y1, y2):
    """Extend a region's li strip from y1 to y2."""
    S.rect('li', term['x'] - 0.085, min(y1, y2), term['x'] + 0.085,
           max(y1, y2), term['net'])


def tap(x1, y1, x2, y2, kind, whole=False):
    """Tap strip with a row of licons along its long side and li over it."""
    net = 'vss' if kind == 'p' else 'vdd'
    S.rect('tap', x1, y1, x2, y2, net, whole)
    S.taps.append((x1, y1, x2, y2, kind, whole))
    if x2 - x1 >= y2 - y1:
        yc = (y1 + y2) / 2
        n = int((x2 - x1 - 0.24 - LIC) / 0.5) + 1
        for i in range(max(1, n)):
            sq('licon', x1 + 0.12 + LIC / 2 + i * 0.5, yc, LIC, net, whole)
        S.rect('li', x1 + 0.04, yc - 0.085, x2 - (0.04 if x2 else 0), yc + 0.085,
               net, whole)
    else:
        xc = (x1 + x2) / 2
        n = int((y2 - y1 - 0.24 - LIC) / 0.5) + 1
        for i in range(max(1, n)):
            sq('licon', xc, y1 + 0.12 + LIC / 2 + i * 0.5, LIC, net, whole)
        S.rect('li', xc - 0.085, y1 + 0.04, xc + 0.085, y2 - 0.04, net, whole)


def rail(y, x1, x2, net, mcons=()):
    """Met1 rail at y from x1 to x2 with mcons on li below it."""
    S.rect('m1', x1, y - 0.13, x2, y + 0.13, net)
    for x in mcons:
        sq('mcon', x, y, LIC, net)


# ==============================================================================
# Band: a crossing pair n (left trunk -a, right +b) and its image n'
# ==============================================================================
def band(yc, n, a, b, span=None, tie=None):
    """n's trunks at -a and +b, its image's at -b and +a (mirror of the left
    trunks). Upper track: n on met1, n' on met3; lower: the reverse. With a
    shield net, shields (met1 under met3) at equal distance above and below
    from -span to span, tied by a met2 post at each end; all four trunks are
    carried through both shields, so both tracks see one surrounding."""
    m = image(n)
    ys = (yc + BS, yc - BS) if tie else (yc + BT, yc - BT)
    for y in ys:
        trunk_point(-a, y, n)
        trunk_point(-b, y, m)
    if tie:
        xt = -(span - 0.2)
        for y in ys:
            S.rect('m1', -span, y - 0.13, 0.0, y + 0.13, tie)
            S.rect('m3', -span, y - 0.17, 0.0, y + 0.17, tie)
            via1(xt, y, tie)
            via2(xt, y, tie)
            trunk_point(xt, y, tie)
    y1, y2 = yc + BT, yc - BT
    for y, lo_net, lo_x, hi_net, hi_x in ((y1, n, (-a, b), m, (-b, a)),
                                          (y2, m, (-b, a), n, (-a, b))):
        S.rect('m1', lo_x[0] - 0.17, y - 0.13, lo_x[1] + 0.17, y + 0.13,
               lo_net, True)
        for x in lo_x:
            via1(x, y, lo_net, True)
        S.rect('m3', hi_x[0] - 0.2, y - 0.2, hi_x[1] + 0.2, y + 0.2,
               hi_net, True)
        for x in hi_x:
            via2(x, y, hi_net, True)
    return ys


# ==============================================================================
# Floorplan constants
# ==============================================================================
# Latch nmos: this half's device alone, x | sab | sa | sab | x ... from the
# outer end, its inner edge 0.135 from the centre line. sa leaves its half
# only for the other device's gates, in the sa band: its trunk rises from the
# inner drain, the gate trunk (sab here) from over the inner source.
G0     = 0.135                            # inner island edge from centre
assert SIZE['nl'][3] % 2 == 0, 'latch nmos: an even number of fingers'
NL_SEQ = []
for i in range(SIZE['nl'][3]):
    NL_SEQ += ['x' if i % 2 == 0 else 'sa', ('sab', L['nl'], None, 0)]
NL_SEQ += ['x']
X_N0   = -G0 - width(NL_SEQ, L['nl'])     # outer edge
X_XC   = [X_N0 + CR / 2 + i * (CR + L['nl']) for i in range(0, SIZE['nl'][3] + 1, 2)]
X_SAC  = [X_N0 + CR / 2 + i * (CR + L['nl']) for i in range(1, SIZE['nl'][3], 2)]
X_SA   = X_SAC[-1]                        # sa trunk
X_GB   = X_XC[-1]                         # gate trunk
X_X    = X_SAC[0]                         # x trunk: clear of the quad's xb contact
X_XB   = -0.80                            # xb trunk: clear of dlb's at -0.40
# Side channel: se, vss and vdd spines (met2) outside the core.
X_SE, X_VSS, X_VDD = -6.55, -7.05, -7.55
XC     = 1.20                             # trim rows from the centre
UP     = max(2 * CR + 2 * L['us'],         # unit pitch: contact, gate, d, gate,
             max(W['uc'], W['hc']) + 0.27)  # or the arms' pitch
A_MA, B_MA = 0.35, 0.90                   # ma band trunks: own inner


def xc(j):
    """Trim contact j, j = 0 innermost."""
    return -(XC + CR / 2 + UP * j)


# ==============================================================================
# Trim array: steering switches in one row, current devices above
# ==============================================================================
# Unit u (u = 0 at the centre) lies between contacts u and u + 1: own |
# bit | d | bitb | other, every other unit flipped so that neighbours share a
# contact. The own strap runs in met1 straight over the row, touching its
# contacts through mcons only; the other contacts rise in li to the other
# strap, met2 above the row. The d contact's li rises past it to its current
# device, a vertical arm under the vbt strip with vss at the top.
TRACKS = ['tp3', 'tp3b', 'tp2', 'tp2b', 'tp1', 'tp1b', 'tp0', 'tp0b', 'hp', 'hpb']
TY = {net: 0.30 + 0.40 * (len(TRACKS) - 1 - i) for i, net in enumerate(TRACKS)}
YS   = TY['tp3'] + 1.20                   # steering row bottom
YCT  = YS + W['us'] / 2                   # its contacts; own strap (met1)
YM2  = YS + W['us'] + 0.40                # other strap (met2)
YA   = YM2 + 0.33                         # arm bottom
YV0  = YA + CR                            # vbt strip
YV1  = YV0 + L['uc']
Y_VBT = YV0 + 1.415                       # vbt contact, above the ma band
Y_VR = max(YV1 + CR / 2, Y_VBT + 0.73)    # vss rail over the arm tops
YT1, YT2 = YM2 + 0.55, YM2 + 1.25         # ma band tracks, in the centre gap
NU   = len(TRIM_BITS)
X_ROW = xc(NU) - CR / 2                   # outer end of the steering row
track_x = {net: [] for net in TRACKS}

add_diff(X_ROW, YS, -XC, YS + W['us'], 'n')
for j in range(NU + 1):                   # own (even) and other (odd) contacts
    net = 'ma' if j % 2 == 0 else 'mb'
    sq('licon', xc(j), YCT, LIC, net)
    if j % 2 == 0:
        S.rect('li', xc(j) - 0.085, YCT - 0.165, xc(j) + 0.085, YCT + 0.165, net)
        sq('mcon', xc(j), YCT, LIC, net)
    else:
        S.rect('li', xc(j) - 0.085, YCT - 0.165, xc(j) + 0.085, YM2 + 0.1, net)
        mcon_pad(xc(j), YM2, net)
        via1(xc(j), YM2, net)
arms = []
for u, bit in enumerate(TRIM_BITS):
    b = 'hp' if bit == 'H' else 'tp%d' % bit
    own_in = (u % 2 == 0)                 # contact u is own
    xd = xc(u) - UP / 2
    # steering gates: inner at level 1, outer at level 2
    for gx, net, lev in ((xc(u) - CR / 2 - L['us'] / 2, b if own_in else b + 'b', 1),
                         (xc(u) - UP + CR / 2 + L['us'] / 2, b + 'b' if own_in else b, 2)):
        py = YS - (PAD1 if lev == 1 else PAD2) - LIC / 2
        S.rect('poly', gx - L['us'] / 2, py, gx + L['us'] / 2,
               YS + W['us'] + ENDCAP, net)
        poly_contact(gx, py, net)
        S.rect('li', gx - 0.085, TY[net] - 0.1, gx + 0.085, py, net)
        sq('mcon', gx, TY[net], LIC, net)
        track_x[net].append(gx)
    # d: contact between the gates, li up to the arm
    dnet = 'd%d' % u
    sq('licon', xd, YCT, LIC, dnet)
    S.rect('li', xd - 0.085, YCT - 0.165, xd + 0.085, YA + CR / 2 + 0.165, dnet)
    # arm: the current device, drain at the bottom, vss at the top
    lc = L['hc'] if bit == 'H' else L['uc']
    wc = (W['hc'] if bit == 'H' else W['uc']) / 2
    top = YA + CR + lc + CR
    add_diff(xd - wc, YA, xd + wc, top, 'n')
    sq('licon', xd, YA + CR / 2, LIC, dnet)
    sq('licon', xd, top - CR / 2, LIC, 'vss')
    S.rect('li', xd - 0.085, min(top - CR / 2, Y_VR) - 0.165, xd + 0.085,
           max(top - CR / 2, Y_VR) + 0.165, 'vss')
    sq('mcon', xd, Y_VR, LIC, 'vss')
    if bit == 'H':
        S.rect('poly', xd - wc - ENDCAP, YV1 - 0.01, xd + wc + ENDCAP, YV0 + lc, 'vbt')
    arms.append(xd)
npc_band(X_ROW - 0.2, YS - PAD2 - LIC - 0.1, -XC + 0.2, YS - PAD1 + 0.1)
# vbt strip over the arms; across the centre gap only a narrow poly, with
# the contact, above the ma band, rising beside the inner arm (short arms end
# below it)
WC = max(W['uc'], W['hc']) / 2 + ENDCAP
XR = arms[0] + WC - ENDCAP + 0.075
S.rect('poly', arms[-1] - WC, YV0, max(arms[0] + WC, XR + 0.27), YV1, 'vbt')
S.rect('poly', XR, YV0, XR + 0.27, Y_VBT + 0.165, 'vbt')
S.rect('poly', XR, Y_VBT - 0.165, 0.0, Y_VBT + 0.165, 'vbt')
poly_contact(0.0, Y_VBT, 'vbt', whole=True)
mcon_pad(0.0, Y_VBT, 'vbt', whole=True)
# straps, and the ma band at the centre: trunks up from the strap ends
S.rect('m1', xc(NU) - 0.15, YCT - 0.13, -A_MA + 0.17, YCT + 0.13, 'ma')
S.rect('m2', xc(NU - 1) - 0.15, YM2 - 0.13, -B_MA, YM2 + 0.13, 'mb')
via1(-A_MA, YCT, 'ma')
for x, net, y0 in ((-A_MA, 'ma', YCT), (-B_MA, 'mb', YM2)):
    trunk_point(x, y0, net)
    trunk_point(x, YT2, net)
for y, lo_net, lo_x, hi_net, hi_x in ((YT1, 'ma', (-A_MA, B_MA), 'mb', (-B_MA, A_MA)),
                                      (YT2, 'mb', (-B_MA, A_MA), 'ma', (-A_MA, B_MA))):
    S.rect('m1', lo_x[0] - 0.17, y - 0.13, lo_x[1] + 0.17, y + 0.13, lo_net, True)
    for x in lo_x:
        via1(x, y, lo_net, True)
    S.rect('m3', hi_x[0] - 0.2, y - 0.2, hi_x[1] + 0.2, y + 0.2, hi_net, True)
    for x in hi_x:
        via2(x, y, hi_net, True)
# outer dummy and tap; vss rail over the arm tops
dxt = X_ROW - 0.27 - (2 * CR + L['us'])
dm, _ = island(dxt, YS, W['us'], ['vss', ('vss', L['us'], 'B', 1), 'vss'], 'n')
li_fill(dm[0]['x'] - 0.085, dm[1]['y'] - 0.175, dm[1]['x'] + 0.085,
        dm[1]['y'] + 0.175, 'vss')
strip_li(dm[0], dm[1]['y'], dm[0]['yhi'])
strip_li(dm[2], dm[1]['y'], dm[2]['yhi'])
li_fill(dm[1]['x'] - 0.085, dm[1]['y'] - 0.175, dm[2]['x'] + 0.085,
        dm[1]['y'] + 0.175, 'vss')
X_TO = dxt - 0.3 - 0.41
tap(X_TO, YS, X_TO + 0.41, Y_VR + 0.2, 'p')
li_fill(X_TO + 0.12, dm[0]['ymid'] - 0.085, dm[0]['x'] + 0.085,
        dm[0]['ymid'] + 0.085, 'vss')
sq('mcon', X_TO + 0.205, Y_VR, LIC, 'vss')
rail(Y_VR, X_TO + 0.05, 0.0, 'vss')

# ==============================================================================
# Code complements: five inverters beyond the row's outer end
# ==============================================================================
YC_N = YS + 0.2
YC_P = YC_N + 1.12
Y_CVDD = YC_P + 0.42                      # vdd rail: pmos sources
Y_CVSS = YC_N + W['cn'] / 2
CINV = ['tp3', 'tp2', 'tp1', 'tp0', 'hp']
X_C0 = X_TO - 0.9
cin, cout = {}, {}
for i, net in enumerate(CINV):
    x0 = X_C0 - 0.73 - i * 1.0
    nb = net + 'b'
    cn, _ = island(x0, YC_N, W['cn'], [nb, (net, L['cn'], 'B', 1), 'vss'], 'n')
    cp, _ = island(x0, YC_P, W['cp'], [nb, (net, L['cp'], 'T', 1), 'vdd'], 'p')
    xi, xo = cn[1]['x'], cn[1]['x'] - 0.5
    for g in (cn[1], cp[1]):
        mcon_pad(g['x'], g['y'], net)
        via1(g['x'], g['y'], net)
        trunk_point(xi, g['y'], net)
    S.rect('li', cn[0]['x'] - 0.085, cn[0]['ylo'], cn[0]['x'] + 0.085,
           cp[0]['yhi'], nb)
    jog((YC_N + W['cn'] + YC_P) / 2, nb, mcons=[cn[0]['x']], vias=[xo])
    sq('mcon', cp[2]['x'], Y_CVDD, LIC, 'vdd')
    sq('mcon', cn[2]['x'], Y_CVSS, LIC, 'vss')
    cin[net], cout[nb] = xi, xo
X_CT = X_C0 - 0.73 - 4 * 1.0 - 0.27 - 0.41   # taps beyond the last inverter
tap(X_CT, YC_P, X_CT + 0.41, YC_P + W['cp'], 'n')
tap(X_CT, YC_N, X_CT + 0.41, YC_N + W['cn'], 'p')
sq('mcon', X_CT + 0.205, Y_CVDD, LIC, 'vdd')
sq('mcon', X_CT + 0.205, Y_CVSS, LIC, 'vss')
rail(Y_CVDD, X_CT, X_C0 + 0.2, 'vdd')
rail(Y_CVSS, X_CT, X_TO + 0.41, 'vss', mcons=[X_TO + 0.205])
S.rect('nwell', X_CT - 0.2, YC_P - 0.2, X_C0 + 0.2, YC_P + W['cp'] + 0.2)
# channel tracks: from the complements to the innermost gate of each net
for net in TRACKS:
    xi = cin.get(net, cout.get(net))
    via1(xi, TY[net], net)
    trunk_point(xi, TY[net], net)
    xs = track_x[net] + [xi]
    S.rect('m1', min(xs) - 0.17, TY[net] - 0.13, max(xs) + 0.17,
           TY[net] + 0.13, net)

# ==============================================================================
# Tail: four fingers about the centre, gates joined below
# ==============================================================================
YT = Y_VR + 0.80                      # se jog clear of the vss rail
t, _ = island(-(5 * CR + 4 * L['tl']) / 2, YT, W['tl'],
              ['tail', ('se', L['tl'], None, 0), 'vss', ('se', L['tl'], None, 0),
               'tail', ('se', L['tl'], None, 0), 'vss', ('se', L['tl'], None, 0),
               'tail'], 'n', lvt=True)
tg = [g for g in t if g['kind'] == 'g']
Y_SE_T = YT - PAD1 - LIC / 2
S.rect('poly', tg[0]['x1'], Y_SE_T - 0.165, tg[-1]['x2'], Y_SE_T + 0.165, 'se')
poly_contact(0.0, Y_SE_T, 'se', whole=True)
for g in tg:
    S.rect('poly', g['x1'], Y_SE_T, g['x2'], YT, 'se')
jog(Y_SE_T, 'se', mcons=[0.0], vias=[X_SE])
# vss fingers: met1 out past the inverter, met2 down to the trim's rail
Y_TV = YT + 0.3
jog(Y_TV, 'vss', mcons=[t[2]['x']], vias=[-1.55], trunks=False)
S.rect('m2', -1.62, Y_VR, -1.48, Y_TV, 'vss')
via1(-1.55, Y_VR, 'vss')
Y_TB = YT + W['tl'] + 0.25                # tail bar above the fingers
for s in (t[0], t[4], t[8]):
    strip_li(s, s['ylo'], Y_TB + 0.085)
li_fill(t[0]['x'] - 0.085, Y_TB - 0.085, 0.0, Y_TB + 0.085, 'tail')

# ==============================================================================
# Tail precharge: one pmos on the centre line, its own mirror image
# ==============================================================================
# Diffusion upright, tail | se | vdd from the bottom, gate across. The drain
# meets the tail bar in li; a met2 stub over the source joins it to the
# quad's tail column. se pads at both gate ends, n-taps beside the source,
# both on met1 out to the spines: vdd's, static, lies between se's and the
# dl band, whose two tracks would otherwise see se unequally.
assert SIZE['pt'][3] == 1, 'tail precharge: one finger'
Y_PT  = YT + W['tl'] + 0.54               # diffusion bottom: se's li 0.17 off the bar
Y_PTD = Y_PT + CR / 2                     # tail drain contacts, se pads and met1
Y_PTS = Y_PT + CR + L['pt'] + CR / 2      # vdd source contacts, taps and met1
Y_PTT = Y_PT + 2 * CR + L['pt']           # diffusion top
Y_PTC = Y_PTS + 0.34                      # tail column's via, li 0.17 over vdd's
X_PTG = W['pt'] / 2 + PAD1 + LIC / 2      # se pads
X_PTT = X_PTG + 0.135 + 0.27              # n-tap inner edge
assert Y_PTS - Y_PTD >= 0.43, 'se pads clear of the vdd li'
add_diff(-W['pt'] / 2, Y_PT, W['pt'] / 2, Y_PTT, 'p')
npt = n_contacts(W['pt'])
XPT = [(2 * i - npt + 1) * LIC for i in range(npt)]
for y, net in ((Y_PTS, 'vdd'), (Y_PTD, 'tail')):
    for x in XPT:
        sq('licon', x, y, LIC, net)
S.rect('poly', -X_PTG - 0.135, Y_PT + CR, 0.0, Y_PT + CR + L['pt'], 'se')
S.rect('poly', -X_PTG - 0.135, Y_PTD, -X_PTG + 0.135, Y_PT + CR + L['pt'], 'se')
poly_contact(-X_PTG, Y_PTD, 'se')
jog(Y_PTD, 'se', mcons=[-X_PTG], vias=[X_SE])
tap(-X_PTT - 0.41, Y_PTS - 0.205, -X_PTT, Y_PTS + 0.205, 'n')
S.rect('li', -X_PTT - 0.205, Y_PTS - 0.085, 0.0, Y_PTS + 0.085, 'vdd')
jog(Y_PTS, 'vdd', mcons=[-X_PTT - 0.205], vias=[X_VDD])
S.rect('nwell', -X_PTT - 0.41 - 0.18, Y_PT - 0.18, 0.0,
       max(Y_PTT, Y_PTS + 0.205) + 0.18)
# tail: drain li down to the bar, met2 up to the column
S.rect('li', -XPT[-1] - 0.085, Y_TB, 0.0, Y_PTD + 0.165, 'tail')
for y in (Y_PTD, Y_PTC):
    mcon_pad(0.0, y, 'tail', whole=True)
    via1(0.0, y, 'tail', whole=True)
    trunk_point(0.0, y, 'tail')

# ==============================================================================
# dl band and input pair: cross-quad, x | dl | tail | dlb | xb below,
# xb | dlb | tail | dl | x above, dummies at the row ends
# ==============================================================================
Y_DL  = Y_PTC + 0.84                       # lower track's vias clear of tail's
A_DL, B_DL = 1.35, 0.40
band(Y_DL, 'dl', A_DL, B_DL)
YQ1 = Y_DL + 1.15                          # lower row
YQ2 = YQ1 + W['in'] + 0.5                  # upper row
qx0 = -(CR + L['in'] + CR / 2)
q1, _ = island(qx0, YQ1, W['in'],
               ['x', ('dl', L['in'], 'B', 1), 'tail', ('dlb', L['in'], 'B', 1),
                'xb'], 'n')
q2, _ = island(qx0, YQ2, W['in'],
               ['xb', ('dlb', L['in'], 'T', 1), 'tail', ('dl', L['in'], 'T', 1),
                'x'], 'n')
dx0 = qx0 - 0.27 - (2 * CR + L['in'])
d1, _ = island(dx0, YQ1, W['in'], ['vss', ('vss', L['in'], 'B', 1), 'vss'], 'n')
d2, _ = island(dx0, YQ2, W['in'], ['vss', ('vss', L['in'], 'T', 1), 'vss'], 'n')
# tail: centre strips joined in li down to the stub's via
S.rect('li', -0.085, Y_PTC - 0.085, 0.085, q2[2]['yhi'], 'tail')
# gates: dl (lower left) and dlb (upper left) to their band trunks
jog(q1[1]['y'], 'dl', mcons=[q1[1]['x']], vias=[-A_DL])
jog(q2[1]['y'], 'dlb', mcons=[q2[1]['x']], vias=[-B_DL])
trunk_point(-B_DL, q2[1]['y'], 'dlb')
# x (lower left) and xb (upper left) to their trunks
Y_QX = q1[0]['ymid']
strip_via(q1[0], Y_QX, X_X)
strip_via(q2[0], q2[0]['ymid'], X_XB)
# dummies: gates and diffusions to the tap beside them, all in li
Y_QGAP = (YQ1 + W['in'] + YQ2) / 2
X_QTAP = dx0 - 0.3 - 0.41
tap(X_QTAP, YQ1, X_QTAP + 0.41, YQ2 + W['in'], 'p')
for d in (d1, d2):
    strip_li(d[0], Y_QGAP, d[1]['y'])
    strip_li(d[2], Y_QGAP, d[2]['ymid'])
    li_fill(d[0]['x'] - 0.085, d[1]['y'] - 0.175, d[1]['x'] + 0.085,
            d[1]['y'] + 0.175, 'vss')
li_fill(X_QTAP + 0.12, Y_QGAP - 0.085, d1[2]['x'] + 0.085, Y_QGAP + 0.085, 'vss')

# ==============================================================================
# Feeds and cascode beside the tail: ka on one shared diffusion
# ==============================================================================
# One pmos island vdd | dnb | ka | dn | x | se | vdd: the catch and the feed
# from x share ka, the feed and x's reset share x. The reset is wider: its
# part of the island steps up at x, clear of the feed's gate. The cascode
# stands over it, its drain on ka's li column, its source ma on met2 and met3
# down to the own strap. dn and dnb come down the side in met3 from the
# decision logic on top; x rises on met2 to the quad.
assert W['ca'] == W['ea'] <= W['px'], 'catch and feed share the narrow part'
X_NW = X_QTAP - 0.13                      # nwell edge: 0.13 from the p-tap
YE = YT + 2.0
STEP = W['px'] > W['ea']
LXB = 0.25                                # diffusion past the reset's gate
LX = max(CR, LXB + 0.08) if STEP else CR  # x: the step 0.08 off the feed's gate
XP = X_NW - 0.18 - (3 * CR + LX + L['ca'] + L['ea'] + L['px'])
pf, xe = island(XP, YE, W['ea'], ['vdd', ('dnb', L['ca'], None, 0), 'ka',
                                  ('dn', L['ea'], None, 0), ('x', LX)], 'p')
pr, _ = island(xe - (LXB if STEP else LX), YE, W['px'],
               [('x', LXB, False) if STEP else 'x', ('se', L['px'], None, 0), 'vdd'], 'p')
p_vl, g_ca, p_ka, g_ea, p_x = pf
g_px, p_vr = pr[1], pr[2]
# pads: dnb's below and 0.15 off ka's li column, dn's under its gate; the
# reset's above, 0.15 off the right vdd column, at level 2 unless the step
# keeps it clear of the feed's gate
Y_EG = YE - PAD1 - LIC / 2
Y_PXG = YE + W['px'] + (PAD1 if W['px'] - W['ea'] >= 0.2 else PAD2) + LIC / 2
X_DNB, X_DN = g_ca['x'] - 0.15, g_ea['x']
X_DNBV = X_VDD - 0.45                     # dnb's via column, outside the spines
for g, xp, net in ((g_ca, X_DNB, 'dnb'), (g_ea, X_DN, 'dn')):
    S.rect('poly', g['x1'], Y_EG, g['x2'], YE, net)
    poly_contact(xp, Y_EG, net)
jog(Y_EG, 'dnb', mcons=[X_DNB], vias=[X_DNBV], trunks=False)
via2(X_DNBV, Y_EG, 'dnb')
mcon_pad(X_DN, Y_EG, 'dn')
via1(X_DN, Y_EG, 'dn')
via2(X_DN, Y_EG, 'dn')
S.rect('poly', g_px['x1'], YE + W['px'], g_px['x2'], Y_PXG, 'se')
poly_contact(g_px['x'] - 0.15, Y_PXG, 'se')
jog(Y_PXG, 'se', mcons=[g_px['x'] - 0.15], vias=[X_SE])
npc_band(X_DNB - 0.3, Y_EG - 0.25, X_DN + 0.3, Y_EG + 0.25)
# x: met2 up to the quad's lower row, met1 across to the x trunk
strip_via(p_x)
jog(Y_QX, 'x', vias=[X_X, p_x['x']])
# n-tap beside the island; left vdd out to the spine at the island's middle
X_NT = XP - 0.27 - 0.41
tap(X_NT, YE, X_NT + 0.41, YE + W['ea'], 'n')
li_fill(X_NT + 0.12, p_vl['ymid'] - 0.085, p_vl['x'] + 0.085, p_vl['ymid'] + 0.085, 'vdd')
jog(p_vl['ymid'], 'vdd', mcons=[p_vl['x']], vias=[X_VDD])
S.rect('nwell', X_NT - 0.2, YE - 0.18, X_NW, max(YE + W['px'] + 0.18, YE + 0.66))
# cascode over ka: ma | vdd | ka, gate pad above, ka's li column up from the feeds
YK = Y_PXG + 0.30
XK = p_ka['x'] + CR / 2 - (2 * CR + L['ka'])
kc, _ = island(XK, YK, W['ka'], ['ma', ('vdd', L['ka'], 'T', 1), 'ka'], 'n')
assert abs(kc[2]['x'] - p_ka['x']) < 1e-6
strip_li(p_ka, p_ka['ymid'], kc[2]['ymid'])
# its gate and the right vdd column: one met1 out to the vdd spine
Y_KG = kc[1]['y']
strip_li(p_vr, p_vr['ymid'], Y_KG + 0.165)
jog(Y_KG, 'vdd', mcons=[kc[1]['x'], p_vr['x']], vias=[X_VDD])
# ma: met2 down, met3 across the other strap to the own strap
X_EM, Y_EM = kc[0]['x'], YM2 + 0.50
strip_via(kc[0])
trunk_point(X_EM, Y_EM, 'ma')
via2(X_EM, Y_EM, 'ma')
S.rect('m3', X_EM - 0.17, YCT - 0.2, X_EM + 0.17, Y_EM + 0.2, 'ma')
via2(X_EM, YCT, 'ma')
via1(X_EM, YCT, 'ma')

# ==============================================================================
# x band, latch nmos (this half's device alone) and the buffer nmos
# ==============================================================================
Y_XB = YQ2 + W['in'] + 1.8
SPAN_X = -X_X + 0.75
band(Y_XB, 'x', -X_X, -X_XB, span=SPAN_X, tie='vss')
# quad tap up to the lower shield: the dummies' vss joins the shields
S.rect('li', X_QTAP + 0.12, YQ2 + W['in'] - 0.1, X_QTAP + 0.29, Y_XB - BS + 0.1, 'vss')
S.rect('m1', X_QTAP + 0.05, Y_XB - BS - 0.13, -SPAN_X, Y_XB - BS + 0.13, 'vss')
sq('mcon', X_QTAP + 0.205, Y_XB - BS, LIC, 'vss')
Y_N = Y_XB + BS + 0.12
Y_TN = Y_N + W['nl']                      # nmos row top: buffers aligned to it
nl, _ = island(X_N0, Y_N, W['nl'], NL_SEQ, 'n', lvt=True)
nls = [r for r in nl if r['kind'] == 's']
ngs = [r for r in nl if r['kind'] == 'g']
assert abs(nls[-2]['x'] - X_SA) < 1e-6 and abs(nls[-1]['x'] - X_GB) < 1e-6
jog(Y_N + 0.35, 'x', mcons=X_XC, vias=[X_X])
# buffers: sai = !sa and out = !sai, each an nmos under a pmos on one gate
# column, outside the latch; the sa precharge stands over the latch
B1_SEQ = ['vss', ('sa', L['bn1'], None, 0), 'sai']
B3_SEQ = ['out', ('sai', L['bn3'], None, 0), 'vss']
PC_SEQ = ['vdd', ('se', L['pc'], None, 0), 'sa']
X_PC = X_SAC[-2] + CR / 2 - width(PC_SEQ, L['pc'])      # sa over the outer drain
X_PL = X_SA - CR / 2                                     # sa over the inner drain
assert X_PC + width(PC_SEQ, L['pc']) + 0.27 <= X_PL, 'precharge meets the latch pmos'
X_B1 = min(X_N0, X_PC) - 0.27 - width(B1_SEQ, L['bn1'])
X_B3 = X_B1 - 0.50 - width(B3_SEQ, L['bn3'])           # clear of bn1's lvtn
bn1, _ = island(X_B1, Y_TN - W['bn1'], W['bn1'], B1_SEQ, 'n', lvt=True)
bn3, _ = island(X_B3, Y_TN - W['bn3'], W['bn3'], B3_SEQ, 'n')
Y_BT = Y_TN - max(W['bn1'], W['bn3']) - 0.27 - 0.205    # their tap
tap(X_B3 - 0.1, Y_BT - 0.205, X_B1 + 0.5, Y_BT + 0.205, 'p')
for s in (bn1[0], bn3[2]):
    strip_li(s, Y_BT, s['yhi'])
rail(Y_BT, X_VSS - 0.17, X_B1 + 0.4, 'vss', mcons=[bn1[0]['x'], bn3[2]['x']])
via1(X_VSS, Y_BT, 'vss')
trunk_point(X_VSS, Y_BT, 'vss')

# ==============================================================================
# Gap: latch gate bar, the sa jog and the buffer inputs
# ==============================================================================
# The latch gates (sab) join in a poly bar over the nmos; the pmos gate rises
# from it. sa's drains rise in li through the bar to the jog and on to the
# pmos and precharge drains over them.
L1 = Y_TN + PAD1 + LIC / 2               # gate bar, sa jog, buffer 1 input
L2 = L1 + 0.40                           # sai to buffer 2
Y_P = L1 + 0.685                         # pmos row
S.rect('poly', ngs[0]['x1'], L1 - 0.165, -G0 - 0.01, L1 + 0.165, 'sab')
for g in ngs:
    S.rect('poly', g['x1'], Y_TN, g['x2'], L1, 'sab')
poly_contact(X_GB, L1, 'sab')
mcon_pad(X_GB, L1, 'sab')
via1(X_GB, L1, 'sab')
trunk_point(X_GB, L1, 'sab')
for s in nls:
    if s['net'] == 'sa':
        strip_li(s, s['ymid'], L1)
jog(L1, 'sa', mcons=X_SAC + [bn1[1]['x'] - 0.15], vias=[X_SA])
poly_contact(bn1[1]['x'] - 0.15, L1, 'sa')
poly_contact(bn3[1]['x'] + 0.15, L1, 'sai')
S.rect('li', bn3[1]['x'] + 0.065, L1, bn3[1]['x'] + 0.235, L2 + 0.085, 'sai')
jog(L2, 'sai', mcons=[bn3[1]['x'] + 0.15, bn1[2]['x']])
npc_band(X_B3 - 0.1, L1 - 0.25, -G0 + 0.05, L1 + 0.25)

# ==============================================================================
# Pmos row: latch pmos, sa precharge, buffer pmos
# ==============================================================================
pl, _ = island(X_PL, Y_P, W['pl'], ['sa', ('sab', L['pl'], None, 0), 'vdd'], 'p')
S.rect('poly', pl[1]['x1'], L1, pl[1]['x2'], Y_P, 'sab')
pc, _ = island(X_PC, Y_P, W['pc'], PC_SEQ, 'p')
bp1, _ = island(X_B1, Y_P, W['bp1'], ['vdd', ('sa', L['bp1'], None, 0), 'sai'], 'p')
bp3, _ = island(X_B3, Y_P, W['bp3'], ['out', ('sai', L['bp3'], None, 0), 'vdd'], 'p')
for gn in (bn1[1], bn3[1]):
    S.rect('poly', gn['x1'], Y_TN, gn['x2'], Y_P, gn['net'])
strip_li(bn1[2], bn1[2]['ymid'], bp1[2]['ymid'])    # sai
strip_li(bn3[0], bn3[0]['ymid'], bp3[0]['ymid'])    # out
strip_li(pc[2], L1, pc[2]['ymid'])                  # sa down to the jog
strip_li(pl[0], L1, pl[0]['ymid'])
# pc's gate: pad above the row and its vdd rail, se on met2 out to the spine
Y_PCG, X_PCG = max(Y_P + W['pc'] + PAD1 + LIC / 2, Y_P + 1.17), pc[1]['x']
S.rect('poly', pc[1]['x1'], Y_P + W['pc'], pc[1]['x2'], Y_PCG, 'se')
poly_contact(X_PCG, Y_PCG, 'se')
mcon_pad(X_PCG, Y_PCG, 'se')
via1(X_PCG, Y_PCG, 'se')
S.rect('m2', X_SE - 0.07, Y_PCG - 0.07, X_PCG, Y_PCG + 0.07, 'se')
trunk_point(X_SE, Y_PCG, 'se')
# vdd rail over the row: the sa band's lower shield; n-tap at the end
Y_NT = Y_P + 0.70
X_PT = X_B3 - 0.27 - 0.41
tap(X_PT, Y_P, X_PT + 0.41, Y_NT + 0.2, 'n')
for s in (pl[2], pc[0], bp1[0], bp3[2]):
    strip_li(s, s['ylo'], Y_NT + 0.085)
rail(Y_NT, X_VDD - 0.17, 0.0, 'vdd',
     mcons=[X_PT + 0.205] + [r['x'] for r in (pl[2], pc[0], bp1[0], bp3[2])])
via1(X_VDD, Y_NT, 'vdd')
trunk_point(X_VDD, Y_NT, 'vdd')
S.rect('nwell', X_PT - 0.2, Y_TN + 0.34, 0.0,
       max(Y_NT + 0.4, Y_P + max(W['bp1'], W['bp3'], W['pc'], W['pl']) + 0.2, Y_PCG + 0.2))

# ==============================================================================
# sa band on top: the cross-coupled gates' one crossing
# ==============================================================================
Y_SAB = Y_NT + BS
SPAN_S = -X_SA + 0.75
band(Y_SAB, 'sa', -X_SA, -X_GB, span=SPAN_S, tie='vdd')
# ==============================================================================
# Decision logic on top: dnb = !(sai | sabi), dn = !dnb
# ==============================================================================
# The nor's nmos pair is one island, its own mirror: vss | sai | dnb | sabi |
# vss. Its series pmos pair stands over it, vdd | sai | dnp | sabi | dnb, the
# one part that cannot be mirrored. Each input's two gates share a poly
# column and one pad below the rows, the pads mirror images; sai and sabi
# rise in met3 from the buffers and come in on met1. The inverter stands to
# the right. dnb leaves on met1 between the rows, dn on met1 above, and both
# go down the sides in met3 to the feeds.
Y0 = Y_SAB + BS                           # top shield
WN = max(W['dn'], W['din'])
WP = max(W['dp'], W['dip'])
Y_DG = Y0 + 0.42                          # input pads, sai/sabi met1
Y_DNR = Y_DG + PAD1 + LIC / 2             # nmos row
Y_PAD2 = Y_DNR + WN + PAD1 + LIC / 2      # inverter pad, dnb met1
Y_DPR = Y_PAD2 + PAD1 + LIC / 2 + 0.02    # pmos row
Y_DNH = Y_DPR + WP + 0.30                 # dn met1
dn_n, _ = island(-(1.5 * CR + L['dn']), Y_DNR, W['dn'],
                 ['vss', ('sai', L['dn'], None, 0), 'dnb',
                  ('sabi', L['dn'], None, 0), 'vss'], 'n', whole=True)
dn_p, _ = island(-(0.105 + L['dp'] + CR), Y_DPR, W['dp'],
                 ['vdd', ('sai', L['dp'], None, 0), ('dnp', 0.21, False),
                  ('sabi', L['dp'], None, 0), 'dnb'], 'p', whole=True)
X_NE = max(dn_n[-1]['x'] + CR / 2, dn_p[-1]['x'] + CR / 2)   # nor's outer edge
# inputs: poly column from the nmos gate up to the pmos gate, pad below
gn, gp = dn_n[1], dn_p[1]
X_DG = gn['x'] - 0.15
S.rect('poly', min(gn['x1'], gp['x1']), Y_DNR + W['dn'] + ENDCAP,
       max(gn['x2'], gp['x2']), Y_DPR - ENDCAP, 'sai')
S.rect('poly', gn['x1'], Y_DG, gn['x2'], Y_DNR, 'sai')
poly_contact(X_DG, Y_DG, 'sai')
X_SAIV = bn1[2]['x']                      # sai's met3 riser at the buffer
via1(X_SAIV, L2, 'sai')
via2(X_SAIV, L2, 'sai')
S.rect('m3', X_SAIV - 0.17, L2 - 0.2, X_SAIV + 0.17, Y_DG + 0.2, 'sai')
via2(X_SAIV, Y_DG, 'sai')
jog(Y_DG, 'sai', mcons=[X_DG], vias=[X_SAIV], trunks=False)
# taps beside the nor, rails through the rows to the spines
X_DT = -(X_NE + 0.30 + 0.41)
tap(X_DT, Y_DNR, X_DT + 0.41, Y_DNR + WN, 'p')
tap(X_DT, Y_DPR, X_DT + 0.41, Y_DPR + WP, 'n')
Y_DVS, Y_DVD = Y_DNR + WN / 2, Y_DPR + WP / 2
li_fill(X_DT + 0.12, dn_n[0]['ymid'] - 0.085, dn_n[0]['x'] + 0.085,
        dn_n[0]['ymid'] + 0.085, 'vss')
rail(Y_DVS, X_VSS - 0.17, 0.0, 'vss', mcons=[X_DT + 0.205, dn_n[0]['x']])
rail(Y_DVD, X_VDD - 0.17, 0.0, 'vdd', mcons=[X_DT + 0.205])
strip_li(dn_n[0], min(Y_DVS - 0.1, dn_n[0]['ymid']), max(Y_DVS + 0.1, dn_n[0]['ymid']))
S.rect('li', dn_p[0]['x'] - 0.085, min(Y_DVD - 0.1, dn_p[0]['ymid']),
       dn_p[0]['x'] + 0.085, max(Y_DVD + 0.1, dn_p[0]['ymid']), 'vdd', whole=True)
sq('mcon', dn_p[0]['x'], Y_DVD, LIC, 'vdd', whole=True)
for x, y, net in ((X_VSS, Y_DVS, 'vss'), (X_VDD, Y_DVD, 'vdd')):
    via1(x, y, net)
    trunk_point(x, y, net)
# inverter to the right: nmos and pmos on one gate column, pad between them
X_IV = -X_DT + 0.30
iv_n, _ = island(X_IV, Y_DNR, W['din'], ['vss', ('dnb', L['din'], None, 0), 'dn'],
                 'n', whole=True)
iv_p, _ = island(X_IV, Y_DPR, W['dip'], ['vdd', ('dnb', L['dip'], None, 0), 'dn'],
                 'p', whole=True)
assert abs(iv_n[1]['x'] - iv_p[1]['x']) < 1e-6, 'inverter: one gate column'
S.rect('poly', min(iv_n[1]['x1'], iv_p[1]['x1']), Y_DNR + W['din'],
       max(iv_n[1]['x2'], iv_p[1]['x2']), Y_DPR, 'dnb', whole=True)
X_IG = iv_n[1]['x'] - 0.15
poly_contact(X_IG, Y_PAD2, 'dnb', whole=True)
for r, y, net in ((iv_n[0], Y_DVS, 'vss'), (iv_p[0], Y_DVD, 'vdd')):
    S.rect('li', r['x'] - 0.085, min(y - 0.1, r['ymid']), r['x'] + 0.085,
           max(y + 0.1, r['ymid']), net, whole=True)
    sq('mcon', r['x'], y, LIC, net, whole=True)
S.rect('nwell', -(iv_p[-1]['x'] + CR / 2 + 0.2), Y_DPR - 0.18,
       0.0, Y_DPR + WP + 0.18)
# dnb: nor's drains and the inverter's pad on met1 between the rows, out
# to both sides
S.rect('li', -0.085, dn_n[2]['ymid'], 0.085, Y_PAD2 + 0.1, 'dnb', whole=True)
S.rect('li', dn_p[-1]['x'] - 0.085, Y_PAD2 - 0.1, dn_p[-1]['x'] + 0.085,
       dn_p[-1]['ymid'], 'dnb', whole=True)
S.rect('m1', X_DNBV - 0.17, Y_PAD2 - 0.13, -X_DNBV + 0.17, Y_PAD2 + 0.13, 'dnb', whole=True)
for x in (0.0, dn_p[-1]['x'], X_IG):
    sq('mcon', x, Y_PAD2, LIC, 'dnb', whole=True)
# dn: the inverter's drains up to met1 above the rows, out to both sides
S.rect('li', iv_n[2]['x'] - 0.085, iv_n[2]['ymid'], iv_n[2]['x'] + 0.085,
       Y_DNH + 0.1, 'dn', whole=True)
sq('mcon', iv_n[2]['x'], Y_DNH, LIC, 'dn', whole=True)
S.rect('m1', X_DN - 0.17, Y_DNH - 0.13, -X_DN + 0.17, Y_DNH + 0.13, 'dn', whole=True)
# down the sides in met3 to the feeds' pads
for x, y, net in ((X_DNBV, Y_PAD2, 'dnb'), (X_DN, Y_DNH, 'dn')):
    via1(x, y, net)
    via2(x, y, net)
    S.rect('m3', x - 0.17, Y_EG - 0.2, x + 0.17, y + 0.2, net)

# ---- Spines and the vss/vdd ties ----------------------------------------------
via1(X_VSS, Y_VR, 'vss')
trunk_point(X_VSS, Y_VR, 'vss')
rail(Y_CVDD, X_C0, X_VDD + 0.17, 'vdd')
via1(X_VDD, Y_CVDD, 'vdd')
trunk_point(X_VDD, Y_CVDD, 'vdd')
S.rect('m1', X_VDD - 0.17, Y_SAB + BS - 0.13, -SPAN_S, Y_SAB + BS + 0.13, 'vdd')
via1(X_VDD, Y_SAB + BS, 'vdd')
trunk_point(X_VDD, Y_SAB + BS, 'vdd')

# ==============================================================================
# Build: trunks, mirror, implants and wells
# ==============================================================================
def draw_trunks():
    """Narrow met2 trunks, widened only at the via pads."""
    for (x, net), ys in S.trunks.items():
        S.rect('m2', x - TRK / 2, min(ys) - 0.2, x + TRK / 2, max(ys) + 0.2, net,
               whole=(abs(x) < 1e-9))


def port(text, x, y, layer='m1_lbl'):
    S.label(layer, text, x, y)
    if abs(x) > 1e-9:
        S.label(layer, image(text), -x, y)


def build():
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell('sa_core')
    li = {k: lay.layer(*v) for k, v in LAY.items()}
    reg = {k: db.Region() for k in LAY}
    mir = db.Trans(db.Trans.M90)
    bynet = {}                    # metal by net: notches within a net closed
    for layer, x1, y1, x2, y2, net, whole in S.shapes:
        b = db.Box(snap(x1), snap(y1), snap(x2), snap(y2))
        copies = [(b, net)] + ([] if whole else [(b.transformed(mir), image(net))])
        for box, n in copies:
            if layer in ('m1', 'm2', 'm3') and n is not None:
                bynet.setdefault((layer, n), db.Region()).insert(box)
            else:
                reg[layer].insert(box)
    for (layer, n), r in bynet.items():
        reg[layer] += r.merged().sized(70).sized(-70)
    # implants: 0.125 around diffusion and taps, gaps under 0.38 closed
    nd, pd, lv, ns, ps = (db.Region() for _ in range(5))
    for x1, y1, x2, y2, kind, lvt, whole in S.diffs:
        b = db.Box(snap(x1), snap(y1), snap(x2), snap(y2))
        for r in (nd if kind == 'n' else pd,) + ((lv,) if lvt else ()):
            r.insert(b)
            if not whole:
                r.insert(b.transformed(mir))
    for x1, y1, x2, y2, kind, whole in S.taps:
        b = db.Box(snap(x1), snap(y1), snap(x2), snap(y2))
        r = ps if kind == 'p' else ns
        r.insert(b)
        r.insert(b.transformed(mir))
    reg['nsdm'] = (nd + ns).sized(125).sized(190).sized(-190)
    reg['psdm'] = (pd + ps).sized(125).sized(190).sized(-190)
    reg['lvtn'] = lv.sized(180).sized(190).sized(-190)
    reg['npc'] = reg['npc'].merged().sized(135).sized(-135)
    assert (reg['nsdm'] & reg['psdm']).is_empty(), 'nsdm and psdm overlap'
    for k, r in reg.items():
        top.shapes(li[k]).insert(r.merged())
    for layer, text, x, y in S.labels:
        top.shapes(li[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))
    return lay


def check_nets():
    """Shapes of different nets on one conductor too close: print them."""
    rule = {'li': 0.17, 'm1': 0.14, 'm2': 0.14, 'm3': 0.3, 'poly': 0.21}
    items = []
    for layer, x1, y1, x2, y2, net, whole in S.shapes:
        if layer in rule and net is not None:
            items.append((layer, x1, y1, x2, y2, net))
            if not whole:
                items.append((layer, -x2, y1, -x1, y2, image(net)))
    items.sort(key=lambda i: i[1])
    bad = 0
    for i, a in enumerate(items):
        for b in items[i + 1:]:
            if b[1] > a[3] + 0.31:
                break
            if a[0] != b[0] or a[5] == b[5]:
                continue
            s = rule[a[0]] - 1e-6
            if a[1] - s < b[3] and b[1] - s < a[3] and a[2] - s < b[4] and b[2] - s < a[4]:
                bad += 1
                if bad <= 40:
                    print('net clash %s: %s %s / %s %s' % (a[0], a[5], a[1:5], b[5], b[1:5]))
    return bad


def render(gds, png):
    """PNG of the drawing with the kit's layer colours (under klayout -zz)."""
    import pya
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ['PDK_ROOT'],
                                       'sky130A/libs.tech/klayout/tech/sky130A.lyp'))
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.zoom_fit()
    bb = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(png, 1100, int(1100 * bb.height() / bb.width()) + 60)


draw_trunks()
port('dl', q1[1]['x'], q1[1]['y'])
port('out', bn3[0]['x'], bn3[0]['ymid'])
mcon_pad(bn3[0]['x'], bn3[0]['ymid'], 'out')
for net in CINV:
    port(net, cin[net], TY[net])
port('se', 0.0, Y_SE_T)
port('vbt', 0.0, Y_VBT)
port('vdd', 0.0, Y_NT)
port('vss', 0.0, Y_VR)
if 'png' in globals():            # klayout -zz -r layout/sa_core.py -rd png=FILE
    gds = globals().get('gds', 'build/layout/sa_core.gds')
    build().write(gds)
    render(gds, png)
elif __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/sa_core.gds'
    bad = check_nets()
    lay = build()
    lay.write(out)
    bb = lay.top_cell().bbox()
    print('sa_core: %.2f x %.2f um, %d net clashes -> %s'
          % (bb.width() / 1000, bb.height() / 1000, bad, out))
