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
# A net pair that must cross the centre line (both nets of a pair live on both
# sides) does so in a twisted band: two tracks, each a met1 wire of one net
# under a met3 wire of the other, with the layers swapped on the second track.
# Each net then has one met1 and one met3 crossing of equal length: the band is
# the mirror of itself with its two tracks exchanged.
#
# Units are um. Met2 carries vertical trunks, met1 horizontal jogs and rails,
# li the device straps; met3 only the band crossings.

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
    'ea':  ('evaluation feed, 6.0',     1.50,  0.15, 4),
    'pl':  ('latch pmos, 2.0 total',    1.00,  0.15, 2),
    'nl':  ('latch nmos lvt, 4.0',      2.00,  0.25, 2),
    'in':  ('input pair, 2.0 total',    1.00,  1.00, 2),
    'tl':  ('tail lvt, 4.0 total',      2.00,  0.15, 2),
    'bn1': ('buffer 1 nmos',            0.84,  0.15, 1),
    'bp1': ('buffer 1 pmos',            0.84,  0.15, 1),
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

# Trim units of one side, outer end to centre: bit of each unit (H = half).
# Bits 3, 2 and 1 are common-centroid about the row's middle; 0 and H sit there.
TRIM_BITS = [3, 2, 3, 1, 3, 2, 3, 0, 'H', 3, 2, 3, 1, 3, 2, 3]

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
TRK    = 0.30    # met2 trunk width
SP_M2  = 0.14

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
        self.trunks = {}           # x -> [net, [y points]]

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
    sq('via1', x, y, 0.15, net, whole)


def via2(x, y, net, whole=False):
    sq('via2', x, y, 0.20, net, whole)


def trunk_point(x, y, net):
    """Record a via on the met2 trunk at x (left half); trunks drawn at end."""
    S.trunks.setdefault((round(x, 4), net), []).append(y)


def strip_via(term, y=None):
    """Trunk straight over a contacted region: mcon, met1 pad, via1."""
    y = term['ymid'] if y is None else y
    assert term['ylo'] + 0.085 <= y <= term['yhi'] - 0.085, term
    mcon_pad(term['x'], y, term['net'])
    via1(term['x'], y, term['net'])
    trunk_point(term['x'], y, term['net'])


def jog(y, net, mcons=(), vias=(), whole=False):
    """Horizontal met1 at y joining mcons (li below) and via1s (trunks)."""
    xs = list(mcons) + list(vias)
    S.rect('m1', min(xs) - 0.17, y - 0.13, max(xs) + 0.17, y + 0.13, net, whole)
    for x in mcons:
        sq('mcon', x, y, LIC, net, whole)
    for x in vias:
        via1(x, y, net, whole)
        if not whole:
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
    {x, y (pad centre), net, side}."""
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
            terms.append(dict(kind='g', x=gx, y=py, net=net, side=side))
            x += l
    S.rect('diff', x0, y0, x, y0 + w)
    S.diffs.append((x0, y0, x, y0 + w, kind, lvt))
    return terms, x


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
    S.rect('tap', x1, y1, x2, y2, 'vss' if kind == 'p' else 'vdd', whole)
    S.taps.append((x1, y1, x2, y2, kind, whole))
    net = 'vss' if kind == 'p' else 'vdd'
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


# ==============================================================================
# Twisted band: a crossing pair n (left trunk -a, right +b) and its image n'
# ==============================================================================
def band(yc, n, a, b):
    """n's trunks at -a and +b, its image's at -b and +a (mirror of the left
    trunks). Upper track: n on met1, n' on met3; lower: the reverse. A vss
    shield (met1 under met3) at equal distance above and below, and all four
    trunks carried through both shields, give both tracks one surrounding:
    without them the band saw its neighbour rows, 0.1 to 0.3 fF apart."""
    m = image(n)
    for y in (yc + BAND_SH, yc - BAND_SH):
        S.rect('m1', X_VSS - 0.17, y - 0.13, 0.0, y + 0.13, 'vss')
        S.rect('m3', X_VSS - 0.2, y - 0.2, 0.0, y + 0.2, 'vss')
        via1(X_VSS, y, 'vss')
        via2(X_VSS, y, 'vss')
        trunk_point(X_VSS, y, 'vss')
        trunk_point(-a, y, n)
        trunk_point(-b, y, m)
    y1, y2 = yc + 0.45, yc - 0.45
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
    for y in (y1, y2):
        trunk_point(-a, y, n)
        trunk_point(-b, y, m)


# ==============================================================================
# Floorplan, bottom to top: tail row, dl band, quad, x band, nmos row, sa band,
# pmos row, ma band, code complements beside the trim channel, trim array
# ==============================================================================
BAND_SH = 1.15                              # shield from band centre
X_VSS   = -10.8                             # vss spine
YT_TAP  = 0.0
Y_DLB   = 4.7                               # dl band
YQ2     = 6.6                               # quad rows
YQ1     = YQ2 + W['in'] + 0.5
Y_XB    = YQ1 + W['in'] + 2.9               # x band
YN_TAP  = Y_XB + 1.4
YN_TOP  = YN_TAP + 0.71 + W['nl'] + 0.09
Y_SAB   = YN_TOP + 2.45                     # sa band
YP      = Y_SAB + 3.25
Y_MAB   = YP + 4.4                          # ma band
YB      = Y_MAB + 6.7                       # trim bar
# trunks of the latch nets: over the nmos latch strips, which set them
X_SAB   = -1.585
X_XB    = X_SAB + CR + L['nl']
X_X     = X_SAB - CR - 0.27
X_SA    = X_X - CR - L['nl']
X_SE    = -0.55
X_BUF   = -10.15                            # buffers' left edge (pmos row's end)

# ==============================================================================
# Tail row: tail device about the centre, substrate tap below
# ==============================================================================
tap(-3.0, YT_TAP, 0.0, YT_TAP + 0.41, 'p')
YT = 0.75
t, _ = island(-0.585, YT, W['tl'],
              ['vss', ('se', L['tl'], None, 0), 'tail', ('se', L['tl'], None, 0),
               'vss'], 'n', lvt=True)
# Both gates meet over the tail strip in one poly pad.
Y_SE_T = YT + W['tl'] + PAD1 + LIC / 2
S.rect('poly', -0.295, YT + W['tl'], -0.145, Y_SE_T + 0.165, 'se')
S.rect('poly', -0.295, Y_SE_T - 0.165, 0.295, Y_SE_T + 0.165, 'se')
poly_contact(0.0, Y_SE_T, 'se', wide=0.59)
jog(Y_SE_T, 'se', mcons=[0.0], vias=[X_SE])
strip_via(t[2])                                     # tail trunk, x = 0
strip_li(t[0], YT_TAP + 0.2, t[0]['yhi'])           # sources to the tap
# substrate rail: tap li to met1, out to the vss spine
for x in (-2.5, -1.5, -0.5):
    sq('mcon', x, YT_TAP + 0.205, LIC, 'vss')
S.rect('m1', X_VSS - 0.17, YT_TAP + 0.075, 0.0, YT_TAP + 0.335, 'vss')
via1(X_VSS, YT_TAP + 0.205, 'vss')
trunk_point(X_VSS, YT_TAP + 0.205, 'vss')

# ---- dl band ------------------------------------------------------------------
X_DL, X_DLB = -1.65, -2.7
band(Y_DLB, 'dl', -X_DL, -X_DLB)

# ==============================================================================
# Input pair: cross-quad, AB over BA, dummies at the row ends
# ==============================================================================
qx0 = -(CR + L['in'] + CR / 2)                      # active row about x = 0
q2, _ = island(qx0, YQ2, W['in'],
               ['xb', ('dlb', L['in'], 'B', 1), 'tail', ('dl', L['in'], 'B', 1),
                'x'], 'n')
q1, _ = island(qx0, YQ1, W['in'],
               ['x', ('dl', L['in'], 'T', 1), 'tail', ('dlb', L['in'], 'T', 1),
                'xb'], 'n')
dx0 = qx0 - 0.27 - (2 * CR + L['in'])
d2, _ = island(dx0, YQ2, W['in'], ['vss', ('vss', L['in'], 'B', 1), 'vss'], 'n')
d1, _ = island(dx0, YQ1, W['in'], ['vss', ('vss', L['in'], 'T', 1), 'vss'], 'n')
# quad drains and gates to their trunks
jog(q1[0]['ymid'], 'x', mcons=[q1[0]['x']], vias=[X_X])
jog(q2[0]['ymid'], 'xb', mcons=[q2[0]['x']], vias=[X_XB])
jog(q1[1]['y'], 'dl', mcons=[q1[1]['x']], vias=[X_DL])
jog(q2[1]['y'], 'dlb', mcons=[q2[1]['x']], vias=[X_DLB])
# tail: the two centre strips joined in li, trunk down to the tail device
S.rect('li', -0.085, q2[2]['ylo'], 0.085, q1[2]['yhi'], 'tail')
strip_via(q2[2])
# dummies: gates and diffusions to the tap beside them, all in li
Y_QGAP = (YQ2 + W['in'] + YQ1) / 2
X_QTAP = dx0 - 0.3 - 0.41
tap(X_QTAP, YQ2, X_QTAP + 0.41, YQ1 + W['in'], 'p')
for d in (d1, d2):
    strip_li(d[0], Y_QGAP, d[1]['y'])
    strip_li(d[2], Y_QGAP, d[2]['ymid'])
    li_fill(d[0]['x'] - 0.085, d[1]['y'] - 0.175, d[1]['x'] + 0.085, d[1]['y'] + 0.175, 'vss')
li_fill(X_QTAP + 0.12, Y_QGAP - 0.085, d1[2]['x'] + 0.085, Y_QGAP + 0.085, 'vss')
sq('mcon', X_QTAP + 0.205, Y_QGAP, LIC, 'vss')
S.rect('m1', X_VSS - 0.17, Y_QGAP - 0.13, X_QTAP + 0.4, Y_QGAP + 0.13, 'vss')
via1(X_VSS, Y_QGAP, 'vss')
trunk_point(X_VSS, Y_QGAP, 'vss')

# ---- x band -------------------------------------------------------------------
band(Y_XB, 'x', -X_X, -X_XB)

# ==============================================================================
# Nmos row: latch pair (lvt), se inverter nmos at the centre, first buffers
# ==============================================================================
tap(X_VSS + 0.4, YN_TAP, 0.0, YN_TAP + 0.41, 'p')
for i in range(int(-X_VSS / 0.5) - 1):
    sq('mcon', X_VSS + 0.8 + i * 0.5, YN_TAP + 0.205, LIC, 'vss')
S.rect('m1', X_VSS - 0.17, YN_TAP + 0.075, 0.0, YN_TAP + 0.335, 'vss')
via1(X_VSS, YN_TAP + 0.205, 'vss')
trunk_point(X_VSS, YN_TAP + 0.205, 'vss')
# se inverter nmos: vertical channel on the centre line, seb at the top
n0y = YN_TOP - 2 * CR - L['sbn']
S.rect('diff', -W['sbn'] / 2, n0y, W['sbn'] / 2, YN_TOP)
S.diffs.append((-W['sbn'] / 2, n0y, W['sbn'] / 2, YN_TOP, 'n', False))
gy = n0y + CR + L['sbn'] / 2
S.rect('poly', -0.755, n0y + CR, 0.755, n0y + CR + L['sbn'], 'se')
poly_contact(X_SE, gy, 'se')
mcon_pad(X_SE, gy, 'se')
via1(X_SE, gy, 'se')
trunk_point(X_SE, gy, 'se')
# li overlaps these two contacts across the channel: 0.08 along it leaves
# less than the li space between them
sq('licon', 0.0, n0y + CR / 2, LIC, 'vss')
S.rect('li', -0.085, YN_TAP + 0.2, 0.085, n0y + CR / 2 + 0.085, 'vss')
S.rect('li', -0.165, n0y + CR / 2 - 0.085, 0.165, n0y + CR / 2 + 0.085, 'vss')
Y_SEB_N = YN_TOP - CR / 2
sq('licon', 0.0, Y_SEB_N, LIC, 'seb')
S.rect('li', -0.165, Y_SEB_N - 0.085, 0.165, Y_SEB_N + 0.085, 'seb')
mcon_pad(0.0, Y_SEB_N, 'seb')
via1(0.0, Y_SEB_N, 'seb')
trunk_point(0.0, Y_SEB_N, 'seb')
# latch nmos: island A (sa | sab gate | x) outside island B (sab | sa gate | xb)
n1, _ = island(X_SAB - CR / 2, YN_TOP - W['nl'], W['nl'],
               ['sab', ('sa', L['nl'], 'T', 1), 'xb'], 'n', lvt=True)
n2, _ = island(X_SA - CR / 2, YN_TOP - W['nl'], W['nl'],
               ['sa', ('sab', L['nl'], 'T', 2), 'x'], 'n', lvt=True)
# buffers: out = !sai, sai = !sa
assert abs(n1[2]['x'] - X_XB) < 1e-6 and abs(n2[2]['x'] - X_X) < 1e-6
n3, _ = island(X_BUF, YN_TOP - W['bn1'], W['bn1'],
               ['out', ('sai', L['bn3'], 'T', 2), 'vss', ('sa', L['bn1'], 'T', 1),
                'sai'], 'n')
npc_band(X_BUF - 0.1, YN_TOP + PAD1 - 0.1, -0.9, YN_TOP + PAD2 + LIC + 0.1)
Y_NV = YN_TOP - 0.5
for term in (n1[0], n1[2], n2[0], n2[2], n3[0], n3[4]):
    strip_via(term, Y_NV)
strip_li(n3[2], YN_TAP + 0.2, n3[2]['yhi'])
X_SAI, X_OUT = n3[4]['x'], n3[0]['x']
jog(n1[1]['y'], 'sa', mcons=[n1[1]['x'], n3[3]['x']], vias=[X_SA])
jog(n2[1]['y'], 'sab', mcons=[n2[1]['x']], vias=[X_SAB])
jog(n3[1]['y'], 'sai', mcons=[n3[1]['x']], vias=[X_SAI])

# ---- sa band ------------------------------------------------------------------
band(Y_SAB, 'sa', -X_SA, -X_SAB)

# ==============================================================================
# Pmos row: latch pair, se inverter pmos, precharge, feeds, second buffers
# ==============================================================================
G1, G2 = YP - PAD1 - LIC / 2, YP - PAD2 - LIC / 2
G3, G4 = YP - 1.285, YP - 1.685
U1, U2 = YP + 1.76, YP + 2.16
YP_TAP = YP + 2.6
# se inverter pmos: two fingers about the centre, gates joined below
p0, _ = island(-0.585, YP, W['sbp'],
               ['vdd', ('se', L['sbp'], None, 0), 'seb', ('se', L['sbp'], None, 0),
                'vdd'], 'p')
S.rect('poly', -0.295, G1 - 0.165, -0.145, YP, 'se')
S.rect('poly', -0.295, G1 - 0.165, 0.295, G1 + 0.165, 'se')
poly_contact(0.0, G1, 'se', wide=0.59)
jog(G1, 'se', mcons=[0.0], vias=[X_SE])
strip_via(p0[2])
# latch: sa | sab gate | vdd | sa gate | sab, sa and sab under their trunks
p1, _ = island(X_SA - CR / 2, YP, W['pl'],
               ['sa', ('sab', L['pl'], 'B', 1),
                ('vdd', X_SAB - X_SA - CR - 2 * L['pl']), ('sa', L['pl'], 'B', 2),
                'sab'], 'p')
assert abs(p1[4]['x'] - X_SAB) < 1e-6
strip_via(p1[0])
strip_via(p1[4])
jog(G1, 'sab', mcons=[p1[1]['x']], vias=[X_SAB])
# evaluation feed: ma | seb | x | seb | ma ..., ma at both ends, gates joined
# below in one poly bar
def left_of(x_right, seq, l):
    n_reg = sum(1 for i in seq if isinstance(i, str))
    return x_right - 0.27 - n_reg * CR - (len(seq) - n_reg) * l


seq = ['ma']
for i in range(SIZE['ea'][3]):
    seq += [('seb', L['ea'], None, 0), 'x' if i % 2 == 0 else 'ma']
pe, e_r = island(left_of(p1[0]['x'] - CR / 2, seq, L['ea']), YP, W['ea'], seq, 'p')
eg = [t for t in pe if t['kind'] == 'g']
S.rect('poly', eg[0]['x'] - L['ea'] / 2, G1 - 0.165, eg[-1]['x'] + L['ea'] / 2,
       G1 + 0.165, 'seb')
for g in eg:
    S.rect('poly', g['x'] - L['ea'] / 2, G1, g['x'] + L['ea'] / 2, YP, 'seb')
poly_contact(eg[1]['x'], G1, 'seb')
eg[1]['y'] = G1
ema = [t for t in pe if t['kind'] == 's' and t['net'] == 'ma']
ex = [t for t in pe if t['kind'] == 's' and t['net'] == 'x']
# precharge feed: vdd | se | ma
p2, _ = island(left_of(pe[0]['x'] - CR / 2, ['vdd', 0, 'ma'], L['fa']), YP, W['fa'],
               ['vdd', ('se', L['fa'], 'B', 1), 'ma'], 'p')
X_MA = ema[len(ema) // 2]['x']
X_MB = X_MA - 0.515
Y_MAL = YP + 0.5
jog(Y_MAL, 'ma', mcons=[t['x'] for t in ema] + [p2[2]['x']], vias=[X_MA])
# x reset and sa precharge
p3, _ = island(left_of(p2[0]['x'] - CR / 2, ['x', 0, 'vdd'], L['px']), YP, W['px'],
               ['x', ('se', L['px'], 'B', 1), 'vdd'], 'p')
p4, _ = island(left_of(p3[0]['x'] - CR / 2, ['sa', 0, 'vdd'], L['pc']), YP, W['pc'],
               ['sa', ('se', L['pc'], 'B', 1), 'vdd'], 'p')
# second buffer stage: sai = !sa, out = !sai
p5, _ = island(left_of(p4[0]['x'] - CR / 2, ['sai', 0, 'vdd'], L['bp1']), YP, W['bp1'],
               ['sai', ('sa', L['bp1'], 'B', 2), 'vdd'], 'p')
p6, _ = island(left_of(p5[0]['x'] - CR / 2, ['out', 0, 'vdd'], L['bp3']), YP, W['bp3'],
               ['out', ('sai', L['bp3'], 'B', 1), 'vdd'], 'p')
assert abs(p6[0]['x'] - CR / 2 - X_BUF) < 1e-6, (p6[0]['x'], X_BUF)
strip_via(p6[0])
# gate lanes below the row
jog(G2, 'sa', mcons=[p1[3]['x'], p5[1]['x']], vias=[X_SA])
jog(G1, 'sai', mcons=[p6[1]['x']], vias=[X_SAI])
for g in (p2[1], p3[1], p4[1]):
    gate_li(g, G3)
jog(G3, 'se', mcons=[p2[1]['x'], p3[1]['x'], p4[1]['x']], vias=[X_SE])
gate_li(eg[1], G4)
jog(G4, 'seb', mcons=[eg[1]['x']], vias=[0.0])
npc_band(X_BUF - 0.1, YP - PAD2 - LIC - 0.1, 0.0, YP - PAD1 + 0.1)
# drain lanes above the row
for term in ex + [p3[0], p5[0]]:
    strip_li(term, term['ylo'], U1 + 0.085)
strip_li(p4[0], p4[0]['ylo'], U2 + 0.085)
jog(U1, 'x', mcons=[t['x'] for t in ex] + [p3[0]['x']], vias=[X_X])
jog(U1, 'sai', mcons=[p5[0]['x']], vias=[X_SAI])
jog(U2, 'sa', mcons=[p4[0]['x']], vias=[X_SA])
# sources up to the n-tap; vdd rail across the whole width
tap(X_BUF - 0.1, YP_TAP, 0.0, YP_TAP + 0.41, 'n')
for term in (p0[0], p1[2], p2[0], p3[2], p4[2], p5[2], p6[2]):
    strip_li(term, term['ylo'], YP_TAP + 0.2)
Y_VDD = YP_TAP + 0.205
for i in range(int(-X_BUF / 0.5) - 1):
    sq('mcon', X_BUF + 0.3 + i * 0.5, Y_VDD, LIC, 'vdd')
S.rect('nwell', X_BUF - 0.3, YP - 0.2, 0.0, YP_TAP + 0.41 + 0.2)

# ---- ma band ------------------------------------------------------------------
band(Y_MAB, 'ma', -X_MA, -X_MB)

# ==============================================================================
# Code complements: five inverters beside the core, under the trim channel
# ==============================================================================
YC_P = Y_VDD - 0.42                       # pmos bottom: vdd rail at its middle
YC_N = YC_P - 1.12
CINV = ['hp', 'tp0', 'tp1', 'tp2', 'tp3']
X_C0 = -20.4
cin, cout = {}, {}
for i, net in enumerate(CINV):
    x0 = X_C0 + i * 1.0
    nb = net + 'b'
    cn, _ = island(x0, YC_N, W['cn'], ['vss', (net, L['cn'], 'B', 1), nb], 'n')
    cp, _ = island(x0, YC_P, W['cp'], ['vdd', (net, L['cp'], 'T', 1), nb], 'p')
    xi, xo = cn[1]['x'], cn[1]['x'] + 0.5
    for g in (cn[1], cp[1]):
        mcon_pad(g['x'], g['y'], net)
        via1(g['x'], g['y'], net)
        trunk_point(xi, g['y'], net)
    S.rect('li', cn[2]['x'] - 0.085, cn[2]['ylo'], cn[2]['x'] + 0.085, cp[2]['yhi'], nb)
    jog((YC_N + W['cn'] + YC_P) / 2, nb, mcons=[cn[2]['x']], vias=[xo])
    sq('mcon', cp[0]['x'], Y_VDD, LIC, 'vdd')
    sq('mcon', cn[0]['x'], YC_N + W['cn'] / 2, LIC, 'vss')
    cin[net], cout[nb] = xi, xo
Y_CVSS = YC_N + W['cn'] / 2
tap(X_C0 - 0.27 - 0.41, YC_P, X_C0 - 0.27, YC_P + W['cp'], 'n')
tap(X_C0 - 0.27 - 0.41, YC_N, X_C0 - 0.27, YC_N + W['cn'], 'p')
sq('mcon', X_C0 - 0.475, Y_VDD, LIC, 'vdd')
sq('mcon', X_C0 - 0.475, Y_CVSS, LIC, 'vss')
S.rect('m1', X_C0 - 0.7, Y_VDD - 0.13, 0.0, Y_VDD + 0.13, 'vdd')
S.rect('m1', X_C0 - 0.7, Y_CVSS - 0.13, X_VSS + 0.17, Y_CVSS + 0.13, 'vss')
via1(X_VSS, Y_CVSS, 'vss')
trunk_point(X_VSS, Y_CVSS, 'vss')
S.rect('nwell', X_C0 - 0.27 - 0.41 - 0.2, YC_P - 0.2,
       X_C0 + 4.0 + 0.73 + 0.2, YC_P + W['cp'] + 0.2)

# ==============================================================================
# Trim array: 16 units a side in one row, arms up to the vbt strip
# ==============================================================================
# Unit (left to right): own | bit | d | bitb | other, with d's arm crossing
# the vbt strip (the current device); odd units are flipped so neighbours
# share their own or other contact. Half unit: the same with a 4 um arm.
XC = 0.6                                  # half the gap at the centre
PITCH = CR + 2 * L['us'] + 0.60
X_BAR = -XC - 16 * PITCH - CR
DW = 0.60                                 # d between the steer gates
Y_ARM0 = YB + W['us'] + 0.34              # vbt strip bottom
Y_ARM1 = Y_ARM0 + L['uc']
Y_HALF1 = Y_ARM0 + L['hc']
Y_BUS_A, Y_BUS_B = YB + 1.25, YB + 1.95
Y_TRK0 = YB - 1.45
TRACKS = ['tp3', 'tp3b', 'tp2', 'tp2b', 'tp1', 'tp1b', 'tp0', 'tp0b', 'hp', 'hpb']
TY = {net: Y_TRK0 - 0.4 * i for i, net in enumerate(TRACKS)}
track_x = {net: [] for net in TRACKS}

S.rect('diff', X_BAR, YB, -XC, YB + W['us'])
S.diffs.append((X_BAR, YB, -XC, YB + W['us'], 'n', False))
for j in range(17):                       # contacts: own (even), other (odd)
    xc = X_BAR + j * PITCH + CR / 2
    net = 'ma' if j % 2 == 0 else 'mb'
    sq('licon', xc, YB + W['us'] / 2, LIC, net)
    ybus = Y_BUS_A if j % 2 == 0 else Y_BUS_B
    S.rect('li', xc - 0.085, YB + 0.03, xc + 0.085, ybus + 0.1, net)
    sq('mcon', xc, ybus, LIC, net)
for k, bit in enumerate(TRIM_BITS):
    xl = X_BAR + k * PITCH + CR
    xd = xl + L['us'] + DW / 2
    b = 'hp' if bit == 'H' else 'tp%d' % bit
    gl, gr = (b, b + 'b') if k % 2 == 0 else (b + 'b', b)
    level = 1 if k % 2 == 0 else 2
    for gx, net in ((xl + L['us'] / 2, gl), (xl + L['us'] + DW + L['us'] / 2, gr)):
        py = YB - (PAD1 if level == 1 else PAD2) - LIC / 2
        S.rect('poly', gx - L['us'] / 2, py, gx + L['us'] / 2,
               YB + W['us'] + ENDCAP, net)
        poly_contact(gx, py, net)
        S.rect('li', gx - 0.085, TY[net] - 0.1, gx + 0.085, py, net)
        sq('mcon', gx, TY[net], LIC, net)
        track_x[net].append(gx)
    # arm: current device drain, channel under the vbt strip, vss at the top
    top = (Y_HALF1 if bit == 'H' else Y_ARM1) + CR
    S.rect('diff', xd - 0.21, YB + W['us'], xd + 0.21, top)
    S.diffs.append((xd - 0.21, YB, xd + 0.21, top, 'n', False))
    sq('licon', xd, top - CR / 2, LIC, 'vss')
    if bit == 'H':
        S.rect('poly', xd - 0.34, Y_ARM1 - 0.01, xd + 0.34, Y_HALF1, 'vbt')
        S.rect('li', xd - 0.085, top - CR / 2 - 0.165, xd + 0.085, YB + 5.55, 'vss')
    else:
        S.rect('li', xd - 0.085, top - CR / 2 - 0.165, xd + 0.085, YB + 5.55, 'vss')
npc_band(X_BAR - 1.1, YB - PAD2 - LIC - 0.1, 0.0, YB - PAD1 + 0.1)
# vbt strip: one poly across both halves, contact on the centre line
X_ARM0 = X_BAR + CR + L['us'] + DW / 2
S.rect('poly', X_ARM0 - 0.34, Y_ARM0, 0.0, Y_ARM1, 'vbt')
Y_VBT = YB + 2.45
poly_contact(0.0, Y_VBT, 'vbt', whole=True)
mcon_pad(0.0, Y_VBT, 'vbt', whole=True)
# own and other buses
for j0, y, net, xv in ((0, Y_BUS_A, 'ma', X_MA), (1, Y_BUS_B, 'mb', X_MB)):
    xs = [X_BAR + j * PITCH + CR / 2 for j in range(j0, 17, 2)]
    jog(y, net, mcons=[], vias=[xv])
    S.rect('m1', xs[0] - 0.17, y - 0.13, xs[-1] + 0.17, y + 0.13, net)
# outer dummy: gates and diffusion on vss
dxt = X_BAR - 0.27 - (2 * CR + L['us'])
dm, _ = island(dxt, YB, W['us'], ['vss', ('vss', L['us'], 'B', 1), 'vss'], 'n')
li_fill(dm[0]['x'] - 0.085, dm[1]['y'] - 0.175, dm[1]['x'] + 0.085, dm[1]['y'] + 0.175, 'vss')
strip_li(dm[0], dm[1]['y'], dm[0]['yhi'])
# substrate taps: along the top and down the outer end
Y_TTAP = YB + 5.35
X_TTAP = dxt - 0.3 - 0.41
tap(X_TTAP, Y_TTAP, 0.0, Y_TTAP + 0.41, 'p')
tap(X_TTAP, YB, X_TTAP + 0.41, Y_TTAP + 0.41, 'p')
li_fill(X_TTAP + 0.12, dm[0]['ymid'] - 0.085, dm[0]['x'] + 0.085, dm[0]['ymid'] + 0.085, 'vss')
strip_li(dm[2], dm[2]['ylo'], YB + 3.5)
li_fill(dm[2]['x'] - 0.085, YB + 3.415, X_ARM0 + 0.085, YB + 3.585, 'vss')
Y_TVSS = Y_TTAP + 0.205
for i in range(40):
    sq('mcon', X_TTAP + 0.5 + i * 0.5, Y_TVSS, LIC, 'vss')
S.rect('m1', X_TTAP, Y_TVSS - 0.13, 0.0, Y_TVSS + 0.13, 'vss')
via1(X_VSS, Y_TVSS, 'vss')
trunk_point(X_VSS, Y_TVSS, 'vss')
# channel tracks: from the complements to the innermost gate of each net
for net in TRACKS:
    xi = cin.get(net, cout.get(net))
    via1(xi, TY[net], net)
    trunk_point(xi, TY[net], net)
    xs = track_x[net] + [xi]
    S.rect('m1', min(xs) - 0.17, TY[net] - 0.13, max(xs) + 0.17, TY[net] + 0.13, net)

# ==============================================================================
# Trunks, mirror, implants and wells
# ==============================================================================
for (x, net), ys in S.trunks.items():
    S.rect('m2', x - TRK / 2, min(ys) - 0.2, x + TRK / 2, max(ys) + 0.2, net,
           whole=(abs(x) < 1e-9))

# ---- Port labels --------------------------------------------------------------
def port(text, x, y, layer='m1_lbl'):
    S.label(layer, text, x, y)
    if abs(x) > 1e-9:
        S.label(layer, image(text), -x, y)


port('dl', X_DL, q1[1]['y'], 'm1_lbl')
port('out', X_OUT, p6[0]['ymid'])
for net in CINV:
    port(net, cin[net], TY[net])
port('se', 0.0, Y_SE_T)
port('vbt', 0.0, Y_VBT)
port('vdd', 0.0, Y_VDD)
port('vss', 0.0, YT_TAP + 0.205)


def build():
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell('sa_core')
    li = {k: lay.layer(*v) for k, v in LAY.items()}
    reg = {k: db.Region() for k in LAY}
    mir = db.Trans(db.Trans.M90)
    for layer, x1, y1, x2, y2, net, whole in S.shapes:
        b = db.Box(snap(x1), snap(y1), snap(x2), snap(y2))
        reg[layer].insert(b)
        if not whole:
            reg[layer].insert(b.transformed(mir))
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
    bad = 0
    for i, a in enumerate(items):
        for b in items[i + 1:]:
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
    view.save_image(png, 1100, 1000)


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
