# The comparator drawn from the kit's PCells and standard cells (IHP SG13G2, KLayout):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/comparator.py
# writes build/gds/comparator.gds and doc/comparator_layout.png.
#
# Plan (sizes and nets read from cells/comparator.spice on each run; every MOS drawn whole):
# - Three rows of one-finger PCell units, symmetric about x = 0; the right half is the left half
#   mirrored (units drawn flipped), so each side's device and wire has its mirror image.
#   Row A: XM7 | dummy XM1 XM2 : XM2 XM1 dummy | XM7 (input pair common centroid ABBA, dummies
#   with every terminal on VSS at its ends, the tail switch's two halves outside them; XM2 drawn
#   flipped so that every pair drain has its own source on one side and the other net's drain
#   on the other). Row B: XM3 : XM4 (NMOS latch). Row C: XM10 XM8 XM5 : XM6 XM9 XM11 (PMOS).
# - Each terminal climbs on Metal2 to a Metal3 track of the channel above or below its row.
#   Shared nets (VSS, VDDA, STROBE, tail) have one track across the axis. The side nets have
#   half-tracks ('a|b': net a on the left, its mirror net b on the right at the same height),
#   each drawn as the mirror image of its partner, so xp/xn and outm/outp see the same wiring.
#   The nets that must reach both halves (the ABBA pair's drains, the cross-couple) swap half-
#   tracks in one crossing at the axis, drawn as mirror images but for the middle track each
#   runs on (see the crossing below), between shield tracks alike on both sides (VSS in channel
#   1, VDDA in channel 2).
# - The input pair's gates are drawn below the row (poly bar under the fingers): INP and INN
#   have channel 0 to themselves, between VSS shield tracks, away from xp/xn and outm/outp.
# - outm/outp reach the SR latch's inverters on Metal4 at mirror positions x = -/+ X.
# - Kit cells in one row above: XDUM . XIM XSR2 : XSR1 XIP . XFF, the four of the latch
#   mirror-symmetric about x = 0 (right ones flipped), XDUM at the mirror place of the
#   flip-flop's D input; the flip-flop on its own VDD rail (VDDD), 3 um from the VDDA rail.
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import rows  # noqa: E402
ROOT = os.path.dirname(HERE)
PDK = os.environ.get('PDK_ROOT', '/opt/pdk')
if db.Library.library_by_name('SG13_dev') is None:
    kp = os.path.join(os.environ.get('KLAYOUT_PATH', PDK + '/ihp-sg13g2/libs.tech/klayout').split(':')[0], 'python')
    sys.path += [kp, os.path.join(kp, 'pycell4klayout-api', 'source', 'python')]
    import sg13g2_pycell_lib  # noqa: F401
STD = os.path.join(PDK, 'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')
L = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0),
     'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0), 'M4': (50, 0), 'NWell': (31, 0)}
T = {'M1': (8, 25), 'M3': (30, 25), 'M4': (50, 25)}


def si(v):
    mult = {'u': 1.0, 'n': 1e-3, 'p': 1e-6}
    return float(v[:-1]) * mult[v[-1]] if v[-1] in mult else float(v) * 1e6


def read(path):
    ports, dev = [], {}
    for line in open(path):
        t = line.split('$')[0].split()
        if not t or t[0].startswith('*'):
            continue
        if t[0].lower() == '.subckt':
            ports = t[2:]
        elif t[0][0] in 'Xx':
            pos = [x for x in t[1:] if '=' not in x]
            kv = dict(x.split('=', 1) for x in t[1:] if '=' in x)
            if pos[-1] == 'cparasitic':
                continue
            d = dict(nodes=pos[:-1], model=pos[-1])
            if 'w' in kv:
                d.update(w=si(kv['w']), l=si(kv['l']), ng=int(kv.get('ng', '1')))
            dev[t[0]] = d
    return ports, dev


def draw(ly):
    ports, dev = read(os.path.join(ROOT, 'cells', 'comparator.spice'))
    top = ly.create_cell('comparator')
    li = {k: ly.layer(*v) for k, v in L.items()}
    lt = {k: ly.layer(*v) for k, v in T.items()}

    def g(v):                                 # the kit's 5 nm grid
        return round(v * 200) / 200

    def box(lay, x1, y1, x2, y2):
        x1, y1, x2, y2 = g(x1), g(y1), g(x2), g(y2)
        top.shapes(li[lay]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(lay, x, y, s=0.19):
        x, y = g(x), g(y)
        box(lay, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def label(lay, text, x, y):
        top.shapes(lt[lay]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    stubs = []          # (net, x, y): a Metal2 point that climbs to its track
    drawn = {}

    def unit(name, kind, w, l, x0, yb, flipx, gbot, nets):
        """One finger; Activ [x0, x0+wa] x [yb, yb+w] (flipx: mirrored about the unit, gate contact
        right); gbot: poly bar and gate contact below. nets = (d, g, s)."""
        wa = 0.3 + l + 0.36 + 0.15 + 0.06
        c = ly.create_cell(kind, 'SG13_dev', {'w': '%gu' % w, 'l': '%gu' % l, 'ng': '1'})
        a = c.dbbox_per_layer(ly.layer(1, 0))
        wa = a.width()
        X = (lambda x: x0 + wa - x) if flipx else (lambda x: x0 + x)
        Y = (lambda y: yb + w - y) if gbot else (lambda y: yb + y)
        t = db.DCplxTrans(1, 180 if flipx else 0, flipx != gbot, 0, 0)
        # place: map the PCell's local (0,0)-(wa,w) Activ onto the unit
        org = t * db.DPoint(0, 0)
        corner = db.DPoint(min(X(0), X(wa)), min(Y(0), Y(w)))
        tt = db.DCplxTrans(1, 180 if flipx else 0, flipx != gbot, 0, 0)
        bb = tt * db.DBox(0, 0, wa, w)
        tt = db.DCplxTrans(db.DVector(corner.x - bb.left, corner.y - bb.bottom)) * tt
        top.insert(db.DCellInstArray(c.cell_index(), tt))
        pr = 0.34 + l
        def lbox(lay, x1, y1, x2, y2):
            box(lay, X(x1), Y(y1), X(x2), Y(y2))
        lbox('GatPoly', -0.85, w + 0.18, pr, w + 0.6)
        gx, gy = X(-0.6), Y(w + 0.39)
        cut('Cont', gx, gy, 0.16)
        box('M1', gx - 0.17, gy - 0.17, gx + 0.17, gy + 0.17)
        cut('V1', gx, gy)
        box('M2', gx - 0.13, gy - 0.2, gx + 0.13, gy + 0.2)
        d, g, s = nets
        stubs.append((g, gx, gy))
        for sx, n in ((0.15, s), (0.15 + l + 0.36, d)):
            px, py = X(sx), yb + w / 2
            box('M1', px - 0.145, py - 0.145, px + 0.145, py + 0.145)
            cut('V1', px, py)
            box('M2', px - 0.13, py - 0.2, px + 0.13, py + 0.2)
            stubs.append((n, px, py))
        if name:
            drawn[name] = drawn.get(name, 0) + 1
        return wa

    def row(left, yb, kind, gap=0.3):
        """left: units from the axis outwards, (name or None for a dummy, nets, gbot, w, l); the
        right half is drawn mirrored with the partner's nets. Returns the outer Activ edges."""
        x = -gap
        for ent in left:
            nm, nets, gbot, w, l, mate, mnets = ent[:7]
            fl = len(ent) > 7 and ent[7]      # drawn flipped: source towards the axis
            wa = 0.81 if l < 0.2 else 1.18
            unit(nm, kind, w, l, x - wa, yb, fl, gbot, nets)
            unit(mate, kind, w, l, -x, yb, not fl, gbot, mnets)
            x = x - wa - 1.25
        return x + 1.25

    def m(name):
        dd = dev[name]
        d, g, s, b = dd['nodes']
        return name, (d, g, s), dd['w'] / dd['ng'], dd['l'], dd['ng']

    def pair(a, b, gbot, k=1):
        na, nets_a, w, l, _ = m(a)
        nb, nets_b, _, _, _ = m(b)
        return (na, nets_a, gbot, w, l, nb, nets_b)

    # ---- rows and channels (y of Activ bottoms / Metal3 tracks) ----
    P = 0.6                                   # track pitch
    # A lane 'a|b' is split at the axis: net a on the left half, its mirror net b on the right
    # (the half-core's wiring drawn once and mirrored); '' is the crossing lane (see cross()).
    ch0 = ['VSS', 'INP', 'INN', 'VSS']
    # xp on the left and xn on the right at one height, xn/xp above (the pair's ABBA drains reach
    # both halves), joined across the axis by one symmetric crossing
    ch1 = ['STROBE', 'tail', 'VSS', 'xp|xn', '', '', 'xn|xp', 'VSS']
    # outm/outp: own half-lane, crossing lane, the cross-coupled gates' half-lane above
    ch2 = ['xp|xn', 'VDDA', 'outm|outp', '', '', 'outp|outm', 'VDDA', 'STROBE']
    ch3 = ['sm', 'rm', 'qlb', 'ql', 'DCLK', 'RST_N', 'Q', 'VSS']
    y0 = 0.0
    trk = {}
    cross = []                                # (channel, y of lanes a, c1, c2, b)
    def chan(k, nets, ybase):
        ys = [ybase + P * i for i in range(len(nets))]
        trk[k] = []
        for nn, y in zip(nets, ys):
            if '|' in nn:
                a, b = nn.split('|')
                trk[k] += [(a, y, -1), (b, y, 1)]
            elif nn:
                trk[k].append((nn, y, 0))
        for i, nn in enumerate(nets):
            if nn == '' and nets[i + 1] == '':
                cross.append((k, ys[i - 1], ys[i], ys[i + 1], ys[i + 2]))
        return ys[-1]
    top0 = chan(0, ch0, y0)
    yA = top0 + 1.6
    wA = 2.0
    dumA = dev['XM1']
    dA = ('VSS', 'VSS', 'VSS')
    xa = row([pair('XM2', 'XM1', True) if False else (None, None, None, None, None, None, None)][:0] +
             [('XM2', m('XM2')[1], True, 2.0, 0.5, 'XM2', m('XM2')[1], True),
              ('XM1', m('XM1')[1], True, 2.0, 0.5, 'XM1', m('XM1')[1]),
              (None, dA, True, 2.0, 0.5, None, dA),
              ('XM7', m('XM7')[1], False, 2.0, 0.13, 'XM7', m('XM7')[1])], yA, 'nmos', gap=1.1)
    top1 = chan(1, ch1, yA + wA + 1.6)
    yB = top1 + 1.6
    xb = row([pair('XM3', 'XM4', False)], yB, 'nmos', gap=8.0)
    yC = yB + 1.0 + 0.6 + 0.6 + P * len(ch2) + 1.6
    chan(2, ch2, yB + 1.0 + 1.4)
    xc = row([pair('XM5', 'XM6', True), pair('XM8', 'XM9', True), pair('XM10', 'XM11', True)],
             yC, 'pmos', gap=1.3)  # axis kept free of climbs for the crossing
    # substrate and well ties at the rows' ends
    for xo, yr, h in ((xa, yA, 2.0), (xb, yB, 1.0)):
        for sgn in (-1, 1):
            tx = sgn * (-xo + 1.6) - 0.39
            c = ly.create_cell('ptap1', 'SG13_dev', {'w': '0.78u', 'l': '0.78u'})
            top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(tx, yr + h / 2 - 0.39))))
            cut('V1', tx + 0.39, yr + h / 2)
            box('M2', tx + 0.39 - 0.13, yr + h / 2 - 0.2, tx + 0.39 + 0.13, yr + h / 2 + 0.2)
            stubs.append(('VSS', tx + 0.39, yr + h / 2))
    for sgn in (-1, 1):
        tx = sgn * (-xc + 2.0) - 0.5
        c = ly.create_cell('ntap1', 'SG13_dev', {'w': '1u', 'l': '1u'})
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(tx, yC + 0.25))))
        cut('V1', tx + 0.5, yC + 0.75)
        box('M2', tx + 0.5 - 0.13, yC + 0.55, tx + 0.5 + 0.13, yC + 0.95)
        stubs.append(('VDDA', tx + 0.5, yC + 0.75))
    xw = -xc + 2.0 + 1.0
    box('NWell', -xw, yC - 0.9, xw, yC + 1.5 + 0.6)

    # ---- kit cells ----
    std = db.Layout()
    std.read(STD)
    lib = {}
    def cell(nm):
        if nm not in lib:
            sc = std.cell(nm)
            tc = ly.create_cell(nm)
            tc.copy_tree(sc)
            lib[nm] = tc
        return lib[nm]
    yS = yC + 1.5 + 0.6 + 2.5                 # VSS rail of the kit row
    PIN = {'sg13g2_inv_1': {'A': (0.4675, 1.685), 'Y': (0.97, 2.5)},
           'sg13g2_nor2_1': {'A': (0.515, 1.685), 'B': (1.4125, 1.685), 'Y': (1.41, 2.7)},
           'sg13g2_dfrbp_1': {'D': (0.4275, 1.48), 'RESET_B': (2.4475, 1.7375), 'CLK': (6.72, 1.68),
                              'Q': (13.35, 2.6)}}
    W = {'sg13g2_inv_1': 1.44, 'sg13g2_nor2_1': 1.92, 'sg13g2_dfrbp_1': 13.92}
    pins = {'sg13g2_inv_1': ['Y', 'A'], 'sg13g2_nor2_1': ['Y', 'A', 'B'],
            'sg13g2_dfrbp_1': ['Q', 'Q_N', 'CLK', 'D', 'RESET_B']}
    GAP = 3.0
    place = [('XSR2', 0.0, True), ('XIM', 1.92, True), ('XSR1', 0.0, False), ('XIP', 1.92, False)]
    # x: left edge distance from the axis; left ones mirrored (flipped) so the pair is symmetric
    at = {}
    for nm, off, left in place:
        kc = dev[nm]['model']
        w = W[kc]
        if left:
            x = -off                          # mirrored: occupies [-off-w, -off]
        else:
            x = off
        at[nm] = (kc, x, left)
    xff = 1.92 + 1.44 + GAP
    at['XFF'] = ('sg13g2_dfrbp_1', xff, False)
    at['XDUM'] = ('sg13g2_inv_1', -xff, True)
    conn = []                                 # (net, x, y, pin)
    for nm, (kc, x, mir) in at.items():
        if mir:
            tr = db.DTrans(db.DTrans.M90, db.DVector(x, yS))
        else:
            tr = db.DTrans(db.DVector(x, yS))
        top.insert(db.DCellInstArray(cell(kc).cell_index(), tr))
        nets = dict(zip(pins[kc], dev[nm]['nodes']))
        for p, (px, py) in PIN[kc].items():
            gx = (x - px) if mir else (x + px)
            conn.append((nets[p], g(gx), g(yS + py), p, kc))
        drawn[nm] = 1
    # rails: VSS across the whole row, VDDA from XDUM to XIP, VDDD on the flip-flop alone
    xl, xr = -xff - 1.44, xff + 13.92
    box('M1', xl - 6.0, yS - 0.22, xr + 2.0, yS + 0.22)
    box('M1', xl - 3.0, yS + 3.56, 3.36, yS + 4.0)
    box('M1', xff, yS + 3.56, xr + 2.0, yS + 4.0)
    box('NWell', xl - 0.24, yS + 1.75, 3.36 + 0.24, yS + 4.17)

    ytr3 = yS + 4.0 + 1.2
    chan(3, ch3, ytr3)
    extra = []                                # (net, x, y): a track reaches x, no Metal2
    for net, px, py, p, kc in conn:
        if net in ('qn', 'qlbd'):
            continue                          # unconnected outputs
        cut('V1', px, py)
        if net in ('outm', 'outp'):           # from the StrongARM on Metal4
            box('M2', px - 0.13, py - 0.28, px + 0.13, py + 0.28)   # 0.146 um2 (M2.d)
            cut('V2', px, py)
            box('M3', px - 0.13, py - 0.28, px + 0.13, py + 0.28)
            cut('V3', px, py)
            yt = [y for (n, y, sd) in trk[2] if n == net and sd in (0, 1 if px > 0 else -1)][0]
            box('M4', px - 0.15, yt - 0.2, px + 0.15, py + 0.2)
            cut('V3', px, yt)
            extra.append((net, px, yt))
            continue
        if kc == 'sg13g2_nor2_1' and p == 'B':  # B lies under Y: jog 0.49 um outwards on Metal2
            sgn = 1 if px > 0 else -1
            jx = px + sgn * 0.49
            box('M2', min(px, jx) - (0.2 if sgn > 0 else 0.13), py - 0.13,
                max(px, jx) + (0.13 if sgn > 0 else 0.2), py + 0.13)
            px = jx
        box('M2', px - 0.13, py - 0.2, px + 0.13, py + 0.2)
        stubs.append((net, px, py))
    # VDDD and VSS of the kit row: rails onto tracks
    box('M2', xr + 1.0 - 0.13, yS, xr + 1.0 + 0.13, yS + 0.2)
    cut('V1', xr + 1.0, yS)
    stubs.append(('VSS', xr + 1.0, yS))
    label('M1', 'VDDD', xr + 1.0, yS + 3.78)

    # ---- tracks: each from its first to its last connection ----
    segs = []
    ch_of = {}
    for k, lst in trk.items():
        for n, y, sd in lst:
            ch_of.setdefault(n, []).append((k, y, sd))
    xs = {}

    def side(x):
        return 1 if x > 0 else -1
    for net, px, py in stubs:
        if net not in ch_of:
            continue                           # no track: unconnected pin (qn, qlbd)
        mine = [(k, y) for (k, y, sd) in ch_of[net] if sd in (0, side(px))]
        k, yt = min(mine, key=lambda kv: abs(kv[1] - py))
        if net in ('xp', 'xn') and abs(py - yB - 0.5) < 0.01:
            both = [yy for kk, yy in mine]     # latch source: both channels' half-lanes
            y1, y2 = min(both + [py]), max(both + [py])
            for yy in both:
                cut('V2', px, yy)
                xs.setdefault((net, yy), []).append(px)
        else:
            y1, y2 = min(yt, py), max(yt, py)
            cut('V2', px, yt)
            xs.setdefault((net, yt), []).append(px)
        if y2 - y1 > 0.01:
            box('M2', px - 0.13, y1 - 0.2, px + 0.13, y2 + 0.2)
            segs.append((net, px, y1 - 0.2, y2 + 0.2))
    # The crossings at the axis: lanes a (lower), c1, c2 (crossing only), b (upper). N1 (a's left
    # net) climbs a -> c1 at x = -S1, runs along c1 to x = +S2 and climbs c1 -> b; N2 (a's right
    # net) is its mirror image except that it runs along c2: a -> c2 at +S1, c2 to -S2, c2 -> b.
    # So a and b are covered alike by the two nets (mirror images), each net has 3 pitches of
    # Metal2 and the same Metal3, and the two cross once (N2's Metal2 under N1's Metal3 at +S1).
    S1, S2 = 0.4, 0.9
    for k, ya, yc1, yc2, yb in cross:
        n1 = [n for (n, y, sd) in trk[k] if y == ya and sd == -1][0]
        n2 = [n for (n, y, sd) in trk[k] if y == ya and sd == 1][0]
        for net, x, ylo, yhi in ((n1, -S1, ya, yc1), (n1, S2, yc1, yb),
                                 (n2, S1, ya, yc2), (n2, -S2, yc2, yb)):
            cut('V2', x, ylo)
            cut('V2', x, yhi)
            box('M2', x - 0.13, ylo - 0.2, x + 0.13, yhi + 0.2)
            segs.append((net, x, ylo - 0.2, yhi + 0.2))
        xs.setdefault((n1, ya), []).append(-S1)
        xs.setdefault((n1, yb), []).append(S2)
        xs.setdefault((n2, ya), []).append(S1)
        xs.setdefault((n2, yb), []).append(-S2)
        box('M3', -S1 - 0.15, yc1 - 0.15, S2 + 0.15, yc1 + 0.15)
        box('M3', -S2 - 0.15, yc2 - 0.15, S1 + 0.15, yc2 + 0.15)
    for net, px, yt in extra:
        xs.setdefault((net, yt), []).append(px)
    # each half-lane drawn as the mirror image of its partner's: the span of the two, mirrored
    for k, lst in trk.items():
        for a, y, sd in lst:
            if sd == -1:
                b = [n for (n, yy, s2) in lst if yy == y and s2 == 1][0]
                va, vb = xs.get((a, y), []), xs.get((b, y), [])
                if va and vb:
                    lo, hi = min(min(va), -max(vb)), max(max(va), -min(vb))
                    va += [lo, hi]
                    vb += [-lo, -hi]
    bad = [(a, b) for i, a in enumerate(segs) for b in segs[i + 1:]
           if a[0] != b[0] and abs(a[1] - b[1]) < 0.47 and a[2] < b[3] and b[2] < a[3]]
    assert not bad, 'Metal2 clash: %s' % bad[:4]
    XE = max(abs(x) for v in xs.values() for x in v) + 3.0
    # supplies: Metal4 trunks at both sides on every VSS / VDDA track
    for net, xt in (('VSS', XE), ('VDDA', XE + 1.5)):
        for sgn in (-1, 1):
            yy = sorted({y for lst in trk.values() for (n, y, sd) in lst if n == net})
            X = sgn * xt                      # every shield track drawn, connected or not
            for y in yy:
                xs.setdefault((net, y), []).append(X)
                cut('V3', X, y)
            box('M4', X - 0.3, min(yy) - 0.3, X + 0.3, max(yy) + 0.3)
    for n in ('DCLK', 'RST_N', 'Q', 'INP', 'INN', 'STROBE'):
        for (nn, y), v in xs.items():
            if nn == n:
                if n in ('INP', 'INN', 'STROBE'):   # to both sides alike: the two halves see the same
                    v += [-XE - 3.0, XE + 3.0]
                else:
                    v.append(XE + 3.0)
    ys_st = [y for (n, y) in xs if n == 'STROBE']   # STROBE in channels 1 and 2: joined on Metal4
    for X in (-XE - 3.0, XE + 3.0):           # both sides, mirror images
        for y in ys_st:
            cut('V3', X, y)
        box('M4', X - 0.3, min(ys_st) - 0.3, X + 0.3, max(ys_st) + 0.3)
    for (n, y), v in xs.items():
        box('M3', min(v) - 0.25, y - 0.15, max(v) + 0.25, y + 0.15)
        if n in ports and n not in ('VDDD',):
            label('M3', n, min(v) if n in ('INP', 'INN', 'STROBE') else max(v), y)
            ports = [p for p in ports if p != n]
    # the VSS rail of the kit row onto the Metal4 trunks
    for sgn in (-1, 1):
        X = sgn * XE
        box('M1', X - 0.3, yS - 0.22, X + 0.3, yS + 0.22)
        cut('V1', X, yS); cut('V2', X, yS); cut('V3', X, yS)
        box('M2', X - 0.2, yS - 0.2, X + 0.2, yS + 0.2)
        box('M3', X - 0.2, yS - 0.2, X + 0.2, yS + 0.2)
        box('M4', X - 0.3, yS - 0.3, X + 0.3, min(y for (n, y) in xs if n == 'VSS') + 0.3)
    box('M1', -XE - 6.0, yS - 0.22, XE + 6.0, yS + 0.22)
    # the VDDA rail onto the left VDDA trunk
    X = -(XE + 1.5)
    box('M1', X - 0.3, yS + 3.56, xl, yS + 4.0)
    cut('V1', X, yS + 3.78); cut('V2', X, yS + 3.78); cut('V3', X, yS + 3.78)
    box('M2', X - 0.2, yS + 3.58, X + 0.2, yS + 3.98)
    box('M3', X - 0.2, yS + 3.58, X + 0.2, yS + 3.98)
    box('M4', X - 0.3, min(y for (n, y) in xs if n == 'VDDA') - 0.3, X + 0.3, yS + 4.0)
    mos = [n for n in dev if 'ng' in dev[n]]
    wrong = [n for n in mos if drawn.get(n, 0) != dev[n]['ng']]
    assert not wrong, 'devices not drawn whole: %s' % wrong
    assert all(n in drawn for n in dev), [n for n in dev if n not in drawn]
    return top


ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
cell = draw(ly)
os.makedirs(os.path.join(ROOT, 'build', 'gds'), exist_ok=True)
out = os.path.join(ROOT, 'build', 'gds', 'comparator.gds')
cell.write(out)
bb = cell.dbbox()
print('comparator.py: wrote build/gds/comparator.gds, %.2f x %.2f um' % (bb.width(), bb.height()))
try:
    rows.png(out, os.path.join(ROOT, 'doc', 'comparator_layout.png'), 600, 600)
except Exception as e:
    print('no picture:', e)
