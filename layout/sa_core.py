#!/usr/bin/env python3
# ==============================================================================
# sa_core.py: drawn sense amplifier core and trim array
# ==============================================================================
# Draws ip/sa_core.spice on sky130A with klayout.db and writes a flat GDS:
#   python3 layout/sa_core.py [build/layout/sa_core.gds]
#   klayout -zz -r layout/sa_core.py -rd png=doc/sa_core_layout.png
#
# The left half is drawn once and mirrored about x = 0, so every net has its
# image on the other side (x/xb, sa/sab, ma/mb, dl/dlb, tp/tn, hp/hn, out/outb).
# Floorplan, bottom to top, about the centre line: trim array (one row a
# side, current devices above their steering switches), se inverter, tail,
# dl band, input quad with the feeds beside it, x band, latch nmos, latch pmos
# with the precharge and output buffers beside it, sa band.
#
# Every wire on an internal node slows the decision or eats the trim span:
# sa's sets the decision time, ma's and seb's (the feeds' gate line) the span,
# so the se inverter sits under the tail and the feeds beside it. A pair that
# must cross the centre line (both nets live on both sides) does so once, in a
# band of two tracks: each net has one met1 and one met3 piece of equal length,
# so the band is its own mirror with its tracks exchanged. Shields above and
# below (x and sa bands) give both tracks one surrounding.
#
# Units are um. Met2 carries vertical trunks (0.14 wide, padded at vias), met1
# horizontal jogs, rails and the own trim strap, li the device straps; met3
# band pieces and shields, seb's crossing and the feed's drop to the own strap.

import os
import sys
import klayout.db as db

# ==============================================================================
# Device sizes (ip/sa_core.spice): W and L of one drawn finger, and fingers
# ==============================================================================
# name   role                           W      L     fingers
SIZE = {
    'pc':  ('precharge sa/sab',         0.84,  0.15, 1),
    'px':  ('reset x/xb',               0.42,  0.15, 1),
    'fa':  ('precharge feed ma/mb',     1.00,  0.15, 1),
    'ea':  ('evaluation feed, 2.0',     1.00,  0.15, 2),
    'pl':  ('latch pmos, 1.0 total',    0.50,  0.15, 2),
    'nl':  ('latch nmos lvt, 4.0',      2.00,  0.25, 2),
    'in':  ('input pair, 2.0 total',    1.00,  1.00, 2),
    'tl':  ('tail lvt, 16.0 total',     4.00,  0.15, 4),
    'bn1': ('buffer 1 nmos',            1.60,  0.15, 1),
    'bp1': ('buffer 1 pmos',            1.60,  0.15, 1),
    'bn3': ('buffer 2 nmos',            0.84,  0.15, 1),
    'bp3': ('buffer 2 pmos',            1.26,  0.15, 1),
    'sbn': ('se inverter nmos',         0.42,  0.15, 1),
    'sbp': ('se inverter pmos, 0.84',   0.42,  0.15, 2),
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
PAIRS = [('x', 'xb'), ('sa', 'sab'), ('ma', 'mb'), ('dl', 'dlb'),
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
        self.diffs = []            # (x1, y1, x2, y2, kind, lvt), left half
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


def island(x0, y0, w, seq, kind, lvt=False):
    """Diffusion from x0 (left) and y0 (bottom), height w (the width W).
    seq: region nets (str, or (net, length) for a longer one) and gates
    (net, L, side 'T'/'B'/None, level).
    Returns the terminals: regions {x, ylo, yhi, ymid, net} and gates
    {x, y (pad centre), net, side}, and the right edge."""
    terms = []
    x = x0
    for item in seq:
        if isinstance(item, str) or len(item) == 2:
            net, wide = (item, CR) if isinstance(item, str) else item
            xc = x + wide / 2
            n = n_contacts(w)
            tot = n * LIC + (n - 1) * LIC
            c0 = y0 + (w - tot) / 2
            for i in range(n):
                sq('licon', xc, c0 + i * 2 * LIC + LIC / 2, LIC, net)
            ylo, yhi = c0 - 0.08, c0 + tot + 0.08
            if yhi - ylo < 0.36:
                ylo, yhi = (ylo + yhi) / 2 - 0.18, (ylo + yhi) / 2 + 0.18
            S.rect('li', xc - 0.085, ylo, xc + 0.085, yhi, net)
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
            S.rect('poly', x, bot, x + l, top, net)
            if py is not None:
                poly_contact(gx, py, net, wide=l)
            terms.append(dict(kind='g', x=gx, y=py, net=net, side=side,
                              x1=x, x2=x + l))
            x += l
    S.rect('diff', x0, y0, x, y0 + w)
    S.diffs.append((x0, y0, x, y0 + w, kind, lvt))
    return terms, x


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
# Latch columns about the centre: inner islands 0.27 apart across the line.
# The drains sit on the inner contact of each island, so that sa crosses the
# centre in the shorter band (sa's wire sets the decision time); x takes the
# longer one.
G0     = 0.135                            # inner island edge from centre
X_SAB  = -(G0 + CR / 2)                   # B (inner): xb | sa gate | sab
X_XB   = X_SAB - CR - L['nl']
X_SA   = X_XB - CR / 2 - 0.27 - CR / 2    # A (outer): x | sab gate | sa
X_X    = X_SA - CR - L['nl']
X_GB   = X_SAB - CR / 2 - L['nl'] / 2     # gate columns
X_GA   = X_SA - CR / 2 - L['nl'] / 2
# Side channel: se, vss and vdd spines (met2) outside the core.
X_SE, X_VSS, X_VDD = -6.55, -7.05, -7.55
XC     = 1.20                             # trim rows from the centre
UP     = 0.88                             # unit pitch: contact, gate, d, gate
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
Y_VR = YV1 + CR / 2                       # vss rail over the arm tops
YT1, YT2 = YM2 + 0.55, YM2 + 1.25         # ma band tracks, in the centre gap
NU   = len(TRIM_BITS)
X_ROW = xc(NU) - CR / 2                   # outer end of the steering row
track_x = {net: [] for net in TRACKS}

S.rect('diff', X_ROW, YS, -XC, YS + W['us'])
S.diffs.append((X_ROW, YS, -XC, YS + W['us'], 'n', False))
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
    for gx, net, lev in ((xc(u) - 0.22, b if own_in else b + 'b', 1),
                         (xc(u) - 0.66, b + 'b' if own_in else b, 2)):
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
    top = YA + CR + lc + CR
    S.rect('diff', xd - 0.21, YA, xd + 0.21, top)
    S.diffs.append((xd - 0.21, YA, xd + 0.21, top, 'n', False))
    sq('licon', xd, YA + CR / 2, LIC, dnet)
    sq('licon', xd, top - CR / 2, LIC, 'vss')
    S.rect('li', xd - 0.085, min(top - CR / 2, Y_VR) - 0.165, xd + 0.085,
           top - CR / 2 + 0.165, 'vss')
    sq('mcon', xd, Y_VR, LIC, 'vss')
    if bit == 'H':
        S.rect('poly', xd - 0.34, YV1 - 0.01, xd + 0.34, YV0 + lc, 'vbt')
    arms.append(xd)
npc_band(X_ROW - 0.2, YS - PAD2 - LIC - 0.1, -XC + 0.2, YS - PAD1 + 0.1)
# vbt strip over the arms; across the centre gap only a narrow poly, with
# the contact, above the ma band
S.rect('poly', arms[-1] - 0.34, YV0, arms[0] + 0.34, YV1, 'vbt')
Y_VBT = YV0 + 1.415
S.rect('poly', arms[0], Y_VBT - 0.165, 0.0, Y_VBT + 0.165, 'vbt')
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
# se inverter under the tail: seb stays short, the feeds' timing is set by it
# ==============================================================================
# nmos: vertical channel on the centre line, vss down to the trim's rail,
# seb up to the pmos; pmos: two fingers about the centre, their gates down to
# the nmos gate and up to the tail's se bar, n-tap beside them.
Y_SN = Y_VR + 0.3
S.rect('diff', -W['sbn'] / 2, Y_SN, W['sbn'] / 2, Y_SN + 2 * CR + L['sbn'])
S.diffs.append((-W['sbn'] / 2, Y_SN, W['sbn'] / 2, Y_SN + 2 * CR + L['sbn'], 'n', False))
Y_SNG = Y_SN + CR + L['sbn'] / 2
X_SPG = 0.30 + L['sbp'] / 2               # pmos gates clear of the nmos
S.rect('poly', -X_SPG - L['sbp'] / 2, Y_SNG - L['sbn'] / 2, 0.0, Y_SNG + L['sbn'] / 2, 'se')
for y, net in ((Y_SN + CR / 2, 'vss'), (Y_SN + CR + L['sbn'] + CR / 2, 'seb')):
    sq('licon', 0.0, y, LIC, net, whole=True)
    S.rect('li', -0.165, y - 0.085, 0.165, y + 0.085, net, whole=True)
S.rect('li', -0.085, Y_VR - 0.1, 0.085, Y_SN + CR / 2, 'vss', whole=True)
sq('mcon', 0.0, Y_VR, LIC, 'vss', whole=True)
Y_SP = Y_SN + 2 * CR + L['sbn'] + 0.34 + 0.21
sp, _ = island(-X_SPG - L['sbp'] / 2 - CR, Y_SP, W['sbp'],
               ['vdd', ('se', L['sbp'], None, 0), ('seb', 2 * X_SPG - L['sbp']),
                ('se', L['sbp'], None, 0), 'vdd'], 'p')
S.rect('poly', -X_SPG - L['sbp'] / 2, Y_SNG, -X_SPG + L['sbp'] / 2, Y_SP, 'se')
S.rect('li', -0.085, Y_SN + CR + L['sbn'] + CR / 2, 0.085, sp[2]['ymid'], 'seb', whole=True)
X_STAP = sp[0]['x'] - CR / 2 - 0.35 - 0.41
tap(X_STAP, Y_SP, X_STAP + 0.41, Y_SP + W['sbp'], 'n')
li_fill(X_STAP + 0.12, sp[0]['ymid'] - 0.085, sp[0]['x'] + 0.085, sp[0]['ymid'] + 0.085, 'vdd')
Y_SVDD = Y_SP - 0.35
S.rect('li', X_STAP + 0.12, Y_SVDD - 0.085, X_STAP + 0.29, Y_SP + 0.2, 'vdd')
rail(Y_SVDD, X_VDD - 0.17, X_STAP + 0.36, 'vdd', mcons=[X_STAP + 0.205])
via1(X_VDD, Y_SVDD, 'vdd')
trunk_point(X_VDD, Y_SVDD, 'vdd')
S.rect('nwell', X_STAP - 0.2, Y_SP - 0.21, 0.0, Y_SP + W['sbp'] + 0.21)
# seb: met2 up the centre line over the tail, met3 across to both feeds
Y_SEB = Y_SP + W['sbp'] / 2

# ==============================================================================
# Tail: four fingers about the centre, gates joined below
# ==============================================================================
YT = Y_SP + W['sbp'] + 0.68           # se pad clear of the pmos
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
S.rect('poly', -X_SPG - L['sbp'] / 2, Y_SP + W['sbp'], -X_SPG + L['sbp'] / 2, Y_SE_T, 'se')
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
# dl band and input pair: cross-quad, x | dl | tail | dlb | xb below,
# xb | dlb | tail | dl | x above, dummies at the row ends
# ==============================================================================
Y_DL  = YT + W['tl'] + 0.95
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
# tail: centre strips joined in li down to the tail bar
S.rect('li', -0.085, Y_TB - 0.085, 0.085, q2[2]['yhi'], 'tail')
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
# Feeds beside the quad: evaluation feed, ma precharge beside, x reset above
# ==============================================================================
# Evaluation feed: ma | seb | x, level with the tail: its gate pad then sits on
# seb's crossing and its ma trunk is short; x comes down to it on met2 from
# the quad's lower row. The reset's x stands on it, the precharge shares ma.
X_NW = X_QTAP - 0.13                      # nwell edge: 0.13 from the p-tap
seq = ['ma']
for i in range(SIZE['ea'][3]):
    seq += [('seb', L['ea'], None, 0), 'x' if i % 2 == 0 else 'ma']
YE = YT + 0.55
XE0 = X_NW - 0.18 - width(seq, L['ea'])
pe, e_r = island(XE0, YE, W['ea'], seq, 'p')
eg = [g for g in pe if g['kind'] == 'g']
ema = [r for r in pe if r['kind'] == 's' and r['net'] == 'ma']
ex = [r for r in pe if r['kind'] == 's' and r['net'] == 'x']
Y_EG = YE - PAD1 - LIC / 2
S.rect('poly', min(eg[0]['x1'], ex[0]['x'] - 0.135), Y_EG - 0.165,
       max(eg[-1]['x2'], ex[0]['x'] + 0.135), Y_EG + 0.165, 'seb')
for g in eg:
    S.rect('poly', g['x1'], Y_EG, g['x2'], YE, 'seb')
poly_contact(ex[0]['x'], Y_EG, 'seb')
# seb: met3 from the feed's pad across the tail, met2 down the centre line
mcon_pad(ex[0]['x'], Y_EG, 'seb')
via1(ex[0]['x'], Y_EG, 'seb')
via2(ex[0]['x'], Y_EG, 'seb')
S.rect('m3', ex[0]['x'] - 0.2, Y_EG - 0.17, 0.0, Y_EG + 0.17, 'seb')
mcon_pad(0.0, Y_SEB, 'seb', whole=True)
via1(0.0, Y_SEB, 'seb', whole=True)
S.rect('m2', -0.07, Y_SEB, 0.07, Y_EG, 'seb', whole=True)
via2(0.0, Y_EG, 'seb', whole=True)
# x: jog from the quad's lower row, met2 down to the feed's x contact
jog(Y_QX, 'x', vias=[X_X, ex[0]['x']], trunks=False)
Y_EX = YE + W['ea'] - 0.25
S.rect('m2', ex[0]['x'] - 0.07, Y_EX, ex[0]['x'] + 0.07, Y_QX, 'x')
via1(ex[0]['x'], Y_EX, 'x')
mcon_pad(ex[0]['x'], Y_EX, 'x')
# precharge feed: vdd | se | ma, beside the feed's outer ma contact
pfa, _ = island(XE0 - 0.27 - width(['vdd', 0, 'ma'], L['fa']), YE, W['fa'],
                ['vdd', ('se', L['fa'], 'B', 2), 'ma'], 'p')
jog(YE + 0.3, 'ma', mcons=[pfa[2]['x']] + [r['x'] for r in ema], vias=[ema[-1]['x']])
S.rect('li', pfa[1]['x'] - 0.085, Y_SE_T - 0.085, pfa[1]['x'] + 0.085,
       pfa[1]['y'], 'se')                  # down to the tail's se jog
sq('mcon', pfa[1]['x'], Y_SE_T, LIC, 'se')
# down to the own strap: met3 across the other strap
X_EM, Y_EM = ema[-1]['x'], YM2 + 0.50
trunk_point(X_EM, Y_EM, 'ma')
via2(X_EM, Y_EM, 'ma')
S.rect('m3', X_EM - 0.17, YCT - 0.2, X_EM + 0.17, Y_EM + 0.2, 'ma')
via2(X_EM, YCT, 'ma')
via1(X_EM, YCT, 'ma')
# reset: vdd | se | x, x over the feed's x contact
YPX = YE + W['ea'] + 0.50
ppx, _ = island(ex[0]['x'] - CR / 2 - L['px'] - CR, YPX, W['px'],
                ['vdd', ('se', L['px'], 'T', 1), 'x'], 'p')
strip_li(ppx[2], ex[0]['yhi'] - 0.1, ppx[2]['ymid'])
jog(ppx[1]['y'], 'se', mcons=[ppx[1]['x']], vias=[X_SE])
npc_band(pfa[0]['x'] - 0.3, Y_EG - 0.25, e_r + 0.1, Y_EG + 0.25)
# n-tap beside the precharge, sources to it, vdd out to the spine
X_NT = pfa[0]['x'] - CR / 2 - 0.27 - 0.41
tap(X_NT, YE, X_NT + 0.41, YPX + W['px'], 'n')
li_fill(X_NT + 0.12, pfa[0]['ymid'] - 0.085, pfa[0]['x'] + 0.085,
        pfa[0]['ymid'] + 0.085, 'vdd')
li_fill(X_NT + 0.12, ppx[0]['ymid'] - 0.085, ppx[0]['x'] + 0.085,
        ppx[0]['ymid'] + 0.085, 'vdd')
jog(YE + 1.5, 'vdd', mcons=[X_NT + 0.205], vias=[X_VDD])
S.rect('nwell', X_NT - 0.2, YE - 0.2, X_NW, YPX + W['px'] + 0.2)

# ==============================================================================
# x band, latch nmos and the first buffer nmos
# ==============================================================================
Y_XB = YQ2 + W['in'] + 1.8
SPAN_X = -X_X + 0.75
band(Y_XB, 'x', -X_X, -X_XB, span=SPAN_X, tie='vss')
# quad tap up to the lower shield: the dummies' vss joins the shields
S.rect('li', X_QTAP + 0.12, YQ2 + W['in'] - 0.1, X_QTAP + 0.29, Y_XB - BS + 0.1, 'vss')
S.rect('m1', X_QTAP + 0.05, Y_XB - BS - 0.13, -SPAN_X, Y_XB - BS + 0.13, 'vss')
sq('mcon', X_QTAP + 0.205, Y_XB - BS, LIC, 'vss')
Y_N = Y_XB + BS + 0.12
nB, _ = island(X_XB - CR / 2, Y_N, W['nl'],
               ['xb', ('sa', L['nl'], 'T', 1), 'sab'], 'n', lvt=True)
nA, _ = island(X_X - CR / 2, Y_N, W['nl'],
               ['x', ('sab', L['nl'], 'T', 1), 'sa'], 'n', lvt=True)
assert abs(nA[2]['x'] - X_SA) < 1e-6 and abs(nB[1]['x'] - X_GB) < 1e-6
strip_via(nA[0], Y_N + 0.35)
strip_via(nB[0], Y_N + 0.35)
strip_via(nA[2], Y_N + 1.65)
strip_via(nB[2], Y_N + 1.65)
# buffers: sai = !sa and out = !sai, each an nmos under a pmos on one gate
# column; the sa precharge sits between them in the pmos row
YB_N = Y_N + W['nl'] - W['bn1']
X_B1 = X_GA - 0.415 - 0.27 - width(['vss', 0, 'sai'], L['bn1'])
bn1, _ = island(X_B1, YB_N, W['bn1'], ['vss', ('sa', L['bn1'], None, 0), 'sai'], 'n')
X_PC = X_B1 - 0.27 - width(['vdd', 0, 'sa'], L['pc'])
X_B3 = X_PC - 0.27 - width(['out', 0, 'vss'], L['bn3'])
bn3, _ = island(X_B3, YB_N, W['bn3'], ['out', ('sai', L['bn3'], None, 0), 'vss'], 'n')
Y_BT = YB_N - 0.27 - 0.205                # their tap
tap(X_B3 - 0.1, Y_BT - 0.205, X_B1 + 0.5, Y_BT + 0.205, 'p')
for s in (bn1[0], bn3[2]):
    strip_li(s, Y_BT, s['yhi'])
rail(Y_BT, X_VSS - 0.17, X_B1 + 0.4, 'vss', mcons=[bn1[0]['x'], bn3[2]['x']])
via1(X_VSS, Y_BT, 'vss')
trunk_point(X_VSS, Y_BT, 'vss')

# ==============================================================================
# Gap: latch gate pads, cross connections and the buffer inputs
# ==============================================================================
L1 = Y_N + W['nl'] + PAD1 + LIC / 2      # pads: latch gates, buffer inputs
L2 = L1 + 0.40                           # sab to A's gate; sai to buffer 2
Y_P = Y_N + 3.03                         # pmos row: its 0.5 um contacts clear of L2
X_PCS = X_PC + width(['vdd', 0, 'sa'], L['pc']) - CR / 2     # precharge's sa
jog(L1, 'sa', mcons=[X_GB, bn1[1]['x'] - 0.15, X_PCS], vias=[X_SA])
gate_li(nA[1], L2)
jog(L2, 'sab', mcons=[X_GA], vias=[X_SAB])
poly_contact(bn1[1]['x'] - 0.15, L1, 'sa')
poly_contact(bn3[1]['x'] + 0.15, L1, 'sai')
S.rect('li', bn3[1]['x'] + 0.065, L1, bn3[1]['x'] + 0.235, L2 + 0.085, 'sai')
jog(L2, 'sai', mcons=[bn3[1]['x'] + 0.15, bn1[2]['x']])
npc_band(X_B3 - 0.1, L1 - 0.25, -0.3, L1 + 0.25)

# ==============================================================================
# Pmos row: latch pair, sa precharge, buffer pmos
# ==============================================================================
pB, _ = island(X_GB - L['pl'] / 2 - CR, Y_P, W['pl'],
               ['vdd', ('sa', L['pl'], None, 0), 'sab'], 'p')
pA, _ = island(X_GA - L['pl'] / 2 - CR, Y_P, W['pl'],
               ['vdd', ('sab', L['pl'], None, 0), 'sa'], 'p')
for xg, net in ((X_GA, 'sab'), (X_GB, 'sa')):      # latch gates through the gap
    S.rect('poly', xg - L['pl'] / 2, L1, xg + L['pl'] / 2, Y_P, net)
pc, _ = island(X_PC, Y_P, W['pc'], ['vdd', ('se', L['pc'], 'T', 1), 'sa'], 'p')
bp1, _ = island(X_B1, Y_P, W['bp1'], ['vdd', ('sa', L['bp1'], None, 0), 'sai'], 'p')
bp3, _ = island(X_B3, Y_P, W['bp3'], ['out', ('sai', L['bp3'], None, 0), 'vdd'], 'p')
for gn, gp in ((bn1[1], bp1[1]), (bn3[1], bp3[1])):
    S.rect('poly', gn['x1'], YB_N + W['bn3'], gn['x2'], Y_P, gn['net'])
strip_li(bn1[2], bn1[2]['ymid'], bp1[2]['ymid'])    # sai
strip_li(bn3[0], bn3[0]['ymid'], bp3[0]['ymid'])    # out
strip_li(pc[2], L1 - 0.085, pc[2]['ymid'])          # sa down to the jog
strip_via(pA[2], Y_P + 0.26, X_SA)
strip_via(pB[2], Y_P + 0.26, X_SAB)
# pc's gate: pad above the row, se on met2 out to the spine
Y_PCG, X_PCG = pc[1]['y'], pc[1]['x']
mcon_pad(X_PCG, Y_PCG, 'se')
via1(X_PCG, Y_PCG, 'se')
S.rect('m2', X_SE - 0.07, Y_PCG - 0.07, X_PCG, Y_PCG + 0.07, 'se')
trunk_point(X_SE, Y_PCG, 'se')
# vdd rail over the row's top: the sa band's lower shield; n-tap at the end
Y_NT = Y_P + 0.70                        # over the top contacts
X_PT = X_B3 - 0.27 - 0.41
tap(X_PT, Y_P, X_PT + 0.41, Y_NT + 0.2, 'n')
for s in (pA[0], pB[0], pc[0], bp1[0], bp3[2]):
    strip_li(s, s['ylo'], Y_NT + 0.085)
rail(Y_NT, X_VDD - 0.17, 0.0, 'vdd',
     mcons=[X_PT + 0.205] + [r['x'] for r in (pA[0], pB[0], pc[0], bp1[0], bp3[2])])
via1(X_VDD, Y_NT, 'vdd')
trunk_point(X_VDD, Y_NT, 'vdd')
S.rect('nwell', X_PT - 0.2, Y_N + W['nl'] + 0.34, 0.0,
       max(Y_NT + 0.4, Y_P + W['bp3'] + 0.2, Y_P + W['bp1'] + 0.2, Y_PCG + 0.2))

# ==============================================================================
# sa band on top
# ==============================================================================
Y_SAB = Y_NT + BS
SPAN_S = -X_SA + 0.75
band(Y_SAB, 'sa', -X_SA, -X_SAB, span=SPAN_S, tie='vdd')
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
    for x1, y1, x2, y2, kind, lvt in S.diffs:
        b = db.Box(snap(x1), snap(y1), snap(x2), snap(y2))
        for r in (nd if kind == 'n' else pd,) + ((lv,) if lvt else ()):
            r.insert(b)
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
