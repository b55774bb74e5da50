# The first integrator drawn from the kit's PCells (IHP SG13G2, KLayout):
#   make layout   (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/int1.py)
# writes build/gds/ota1.gds (drawn by layout/ota1_part.py, when that file exists),
# build/gds/sc1.gds and doc/sc1_layout.png.
#
# sc1 plan (devices, sizes and nets are read from cells/sc1.spice on each run):
# - Capacitor array: the 60 ratio-setting 28.8 um units (C1 A/B of both sides, the DAC pairs Cd1,
#   Cf1) in 6 rows x 10 columns inside a ring of dummy units (both plates on VSS). Rows come in
#   pairs facing a routing channel (rows 1|2: Cf1, 3|4: C1 and Cd1, 5|6: Cf1); the lower half is
#   the upper half turned by 180 degrees about the array centre (common centroid for every group).
#   Each unit reaches its channel with two tabs: the bottom plate (Metal5) directly, the top plate
#   (TopMetal1) through a TopVia1 onto a Metal5 island; both then drop on Metal4 to a Metal3 track.
# - DAC pairs (L1): unit 1 (top plate on plate a) sits above channel B, unit 2 (top plate on
#   plate b) at the 180-degree image below it, and the tracks of plates a and b lie symmetric about
#   the channel's centre line, so the two plates of a branch see the same tabs, stubs, crossings
#   and neighbours; their tracks and trunks have one length, and VSS shield tracks (and shield
#   trunks) run between all tracks of channel B and of the switch channel, so no plate couples to
#   another net along a track.
# - Switches: one row of PCell MOS (gate bar contacted at the device's left), each terminal
#   climbing on Metal2 (fanned out to >= 1.2 um pitch just above the device) into a channel of
#   Metal3 tracks, one per net; Metal4 trunks left of the array join the capacitor channels to it.
#   The DAC plates take the lowest switch tracks; the lower plate of a branch climbs on to its
#   partner's track height, so both plates' climbs are alike. PMOS in one NWell tied to VDDA by
#   an ntap1 at each end; ptap1 substrate ties below the row on a Metal1 strap (VSS).
# - Decoupling: 12 units of 57.7 um in 2 rows x 6 below the switches, bottom plates on one Metal5
#   sheet (VSS), top plates of a net joined on TopMetal1 and taken to their tracks.
# Judged by signoff/sc1.toml (`signoff run signoff/sc1.toml`: DRC, LVS, extraction, bench plates1).
import os
import sys
import traceback

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__)) if '__file__' in globals() else os.path.abspath('layout')
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
if db.Library.library_by_name('SG13_dev') is None:          # the kit's PCells (batch mode skips autorun)
    _kp = os.path.join(os.environ.get('KLAYOUT_PATH', os.path.join(
        os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout')).split(':')[0], 'python')
    sys.path += [_kp, os.path.join(_kp, 'pycell4klayout-api', 'source', 'python')]
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

GDS = os.path.join(ROOT, 'build', 'gds')
LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'pSD': (14, 0),
          'V1': (19, 0), 'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0), 'NWell': (31, 0),
          'V3': (49, 0), 'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0),
          'TM1': (126, 0)}
TEXT = {'M1': (8, 25), 'M2': (10, 25), 'M3': (30, 25), 'M4': (50, 25), 'M5': (67, 25),
        'TM1': (126, 25)}


def si(v):
    """'28.8u' -> 28.8 (um)."""
    mult = {'u': 1.0, 'n': 1e-3, 'p': 1e-6}
    return float(v[:-1]) * mult[v[-1]] if v[-1] in mult else float(v) * 1e6


def read_netlist(path, name):
    ports, mos, caps = [], [], []
    inside = False
    for line in open(path):
        t = line.split(';')[0].split()
        if not t or t[0].startswith('*'):
            continue
        if t[0].lower() == '.subckt' and t[1] == name:
            ports, inside = t[2:], True
        elif t[0].lower() == '.ends':
            inside = False
        elif inside and t[0][0] in 'Xx':
            pos = [x for x in t[1:] if '=' not in x]
            kv = dict(x.split('=', 1) for x in t[1:] if '=' in x)
            if pos[-1] in ('sg13_lv_nmos', 'sg13_lv_pmos'):
                mos.append(dict(name=t[0], d=pos[0], g=pos[1], s=pos[2], b=pos[3], model=pos[4],
                                w=si(kv['w']), l=si(kv['l']), ng=int(kv.get('ng', '1'))))
            elif pos[-1] == 'cap_cmim':
                caps.append(dict(name=t[0], p=pos[0], m=pos[1], w=si(kv['w'])))
    return ports, mos, caps


class Draw:
    def __init__(self, ly, cell):
        self.ly, self.c = ly, cell
        self.li = {k: ly.layer(*v) for k, v in LAYERS.items()}
        self.lt = {k: ly.layer(*v) for k, v in TEXT.items()}

    def box(self, lay, x1, y1, x2, y2):
        self.c.shapes(self.li[lay]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, lay, text, x, y):
        self.c.shapes(self.lt[lay]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, pcell, params, x, y):
        sub = self.ly.create_cell(pcell, 'SG13_dev', params)
        self.c.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(x, y))))
        return sub

    def cuts(self, lay, x, y, n):
        """n x n cuts of 0.19 um at 0.41 um pitch, centred on (x, y)."""
        for i in range(n):
            for j in range(n):
                cx, cy = x + (i - (n - 1) / 2) * 0.41, y + (j - (n - 1) / 2) * 0.41
                self.box(lay, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    def via(self, x, y, lo, hi, n=1, pad=None):
        """Via stack from Metal<lo> to Metal<hi> at (x, y), with square pads on every level."""
        pad = pad or (0.4 if n == 1 else 0.8)
        for k in range(lo, hi + 1):
            self.box('M%d' % k, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for k in range(lo, hi):
            self.cuts('V%d' % k, x, y, n)


# ---------------------------------------------------------------- capacitor unit geometry
UNIT = 28.8            # MIM side of the 1.25 pF unit (cells/sc1.spice)
M5E = 0.6              # PCell Metal5 enclosure of the MIM (Mim_c)
TAB_W = 3.0            # tab width (TopMetal1 >= 1.64 um, TM1.a)
ISL = (1.9, 4.9)       # Metal5 island, distance from the plate's Metal5 edge
TAB_END = 5.4          # TopMetal1 tab end beyond the plate's Metal5 edge
VIA_AT = 3.4           # centre of the TopVia1 / Via4 stack beyond the Metal5 edge


def cap_tabs(d, x, y, side, xt, xb, sz=UNIT):
    """Tabs of a unit whose MIM lower-left corner is (x, y): side = -1 (towards lower y) or +1.
    xt / xb: x offsets of the top-plate and bottom-plate tabs. Returns the two via points."""
    edge = y - M5E if side < 0 else y + sz + M5E          # Metal5 edge facing the channel
    inner = y + 2.0 if side < 0 else y + sz - 2.0         # inside the TopMetal1 plate
    s = side
    # top plate: TopMetal1 tab -> TopVia1 -> Metal5 island
    X = x + xt
    d.box('TM1', X - TAB_W / 2, inner, X + TAB_W / 2, edge + s * TAB_END)
    d.box('M5', X - 1.5, edge + s * ISL[0], X + 1.5, edge + s * ISL[1])
    d.box('TV1', X - 0.21, edge + s * VIA_AT - 0.21, X + 0.21, edge + s * VIA_AT + 0.21)
    # bottom plate: Metal5 tab
    Xb = x + xb
    d.box('M5', Xb - 1.5, edge, Xb + 1.5, edge + s * ISL[1])
    return (X, edge + s * VIA_AT), (Xb, edge + s * VIA_AT)


def draw_sc1(ly):
    ports, mos, caps = read_netlist(os.path.join(ROOT, 'cells', 'sc1.spice'), 'sc1')
    top = ly.create_cell('sc1')
    d = Draw(ly, top)
    TRP = 1.2                                # track pitch: signal and VSS shield tracks alternate
    W3 = 0.35                                # half width of a Metal3 track

    # ------------------------------------------------------------ nets and the switch channel
    nmos = [m for m in mos if m['model'].endswith('nmos')]
    pmos = [m for m in mos if m['model'].endswith('pmos')]
    sw_nets = []
    for m in mos:
        for k in ('d', 'g', 's'):
            if m[k] not in sw_nets:
                sw_nets.append(m[k])
    everywhere = set(sw_nets) | {c['p'] for c in caps} | {c['m'] for c in caps} | {m['b'] for m in mos}
    unused = [p for p in ports if p not in everywhere]       # ports the schematic leaves open
    # switch-channel tracks, bottom (next to the devices) to top: the DAC plates first, so that
    # their Metal2 climbs are short; the two plates of a branch on neighbouring tracks, and the
    # lower plate's climbs carried on up to its partner's track, so both climb alike
    plates = ['dbp', 'dap', 'dbn', 'dan']
    partner = {'dbp': 'dap', 'dap': 'dap', 'dbn': 'dan', 'dan': 'dan'}   # the height to climb to
    inputs = ['lap', 'lan', 'lbp', 'lbn', 'rap', 'ran', 'rbp', 'rbn']
    order = plates + inputs + [n for n in sw_nets if n not in plates + inputs] + ['VDDA'] + unused
    order = [n for i, n in enumerate(order) if n not in order[:i]]
    YT = 150.0                               # top of every device's Activ
    Y0 = YT + 3.0                            # first (shield) track of the switch channel
    swy = {n: Y0 + TRP * (2 * i + 1) for i, n in enumerate(order)}
    sw_shields = [Y0 + TRP * 2 * i for i in range(len(order) + 1)]
    Ysw_top = sw_shields[-1]

    # ------------------------------------------------------------ capacitor groups
    units = [c for c in caps if abs(c['w'] - UNIT) < 0.05]
    decs = [c for c in caps if abs(c['w'] - UNIT) >= 0.05]
    group = {}
    for c in units:
        group.setdefault((c['p'], c['m']), []).append(c)

    def g(p, m):
        return group[(p, m)]
    AP, BP, AN, BN = g('rap', 'lap'), g('rbp', 'lbp'), g('ran', 'lan'), g('rbn', 'lbn')
    FP, FN = g('VGP', 'OUTP'), g('VGN', 'OUTN')
    D1P, D2P, D1N, D2N = g('dap', 'dbp'), g('dbp', 'dap'), g('dan', 'dbn'), g('dbn', 'dan')
    # upper rows of each pair (1, 3, 5); the lower rows are their 180-degree images
    row1 = [FP, FN] * 5
    row2 = [FN, FP] * 5
    row3 = [AP, AN, BP, BN, D1P, D1N, BN, BP, AN, AP]
    turned = {id(D1P): D2P, id(D1N): D2N}    # the DAC pair: the image is the other unit
    img = lambda row: [turned.get(id(q), q) for q in reversed(row)]
    rows = [row1, row2, row3, img(row3), img(row2), img(row1)]   # rows 1..6, top to bottom
    used = {}

    def take(q):
        used[id(q)] = used.get(id(q), 0) + 1
        return q[used[id(q)] - 1]

    # ------------------------------------------------------------ coordinates of the array
    CP = 32.0                                # column pitch (2 um between Metal5 plates)
    GAP = 2.0 + 2 * M5E                      # MIM to MIM across a plain gap
    # Cf channels: the outputs outside, the summing nodes inside, P and N alike; channel C is the
    # 180-degree image of A. Channel B: the plates of each DAC branch symmetric about its centre line,
    # with VSS shields between all its tracks.
    chan_nets = {'A': ['OUTP', 'VGP', 'VGN', 'OUTN'],
                 'B': ['lap', 'rap', 'lbp', 'rbp', 'dan', 'dap', 'dbp', 'dbn', 'lan', 'ran', 'lbn', 'rbn'],
                 'C': ['OUTN', 'VGN', 'VGP', 'OUTP']}
    # channel height (Metal5 edge to Metal5 edge): its tracks and shields, and room for the tabs
    CH = {k: max(17.0, TRP * 2 * (len(v) + 1) + 2.0) for k, v in chan_nets.items()}
    NCOL = 12                                # 10 active + 2 dummy columns
    XA = 0.0                                 # MIM left of column 0 (dummy)
    colx = [XA + CP * i for i in range(NCOL)]
    RW = M5E + 5.0                           # ring Metal5: the plates plus a 5 um strip outside
    YA = Ysw_top + 6.0 + RW                  # MIM bottom of the lower dummy row
    ys = {}
    y = YA
    ys['Dbot'] = y
    y += UNIT + GAP; ys[6] = y
    y += UNIT + 2 * M5E + CH['C']; ys[5] = y
    y += UNIT + GAP; ys[4] = y
    y += UNIT + 2 * M5E + CH['B']; ys[3] = y
    y += UNIT + GAP; ys[2] = y
    y += UNIT + 2 * M5E + CH['A']; ys[1] = y
    y += UNIT + GAP; ys['Dtop'] = y
    chan_c = {'A': (ys[2] + UNIT + ys[1]) / 2, 'B': (ys[4] + UNIT + ys[3]) / 2,
              'C': (ys[6] + UNIT + ys[5]) / 2}

    def track_y(ch, net):                    # symmetric about the channel's centre line
        lst = chan_nets[ch]
        return chan_c[ch] + (len(lst) - 1 - 2 * lst.index(net)) * TRP

    def shields_y(ch):
        n = len(chan_nets[ch])
        return [chan_c[ch] + (n - 2 * i) * TRP for i in range(n + 1)]

    # tab offsets: upper rows (tabs down) top at 5, bottom at 11; lower rows their 180-degree image
    XT_UP, XB_UP = 5.0, 11.0
    XT_LO, XB_LO = UNIT - XT_UP, UNIT - XB_UP
    stubs = []                               # (channel, net, x, y_from)
    for r in range(6):
        chname = 'ABC'[r // 2]
        upper = (r % 2 == 0)
        for ci in range(10):
            u = take(rows[r][ci])
            x, yy = colx[ci + 1], ys[r + 1]
            d.place('cmim', {'w': '28.8u', 'l': '28.8u'}, x, yy)
            if upper:
                (tx, ty), (bx, by) = cap_tabs(d, x, yy, -1, XT_UP, XB_UP)
            else:
                (tx, ty), (bx, by) = cap_tabs(d, x, yy, +1, XT_LO, XB_LO)
            stubs.append((chname, u['p'], tx, ty))
            stubs.append((chname, u['m'], bx, by))
    assert sum(used.values()) == len(units) == 60, 'array expects 60 units'

    # trunks (Metal4) left of the array, each between two VSS shield trunks
    trunk_nets = ['VGP', 'OUTP', 'VGN', 'OUTN'] + chan_nets['B']
    XV = XA - 3.0                            # VSS trunk, under the ring's left Metal5 strip
    TP = 3.2
    trunk_x = {n: XA - 9.0 - TP / 2 - TP * i for i, n in enumerate(trunk_nets)}
    shield_x = [XA - 9.0 - TP * i for i in range(len(trunk_nets) + 1)]
    XL = min(shield_x) - 1.0                 # left end of every track
    XR = colx[10] + UNIT + M5E               # right end of the capacitor tracks
    trunk_pts = {n: [] for n in trunk_nets}
    vss_tracks = []
    for ch in 'ABC':
        for n in chan_nets[ch]:
            yt = track_y(ch, n)
            d.box('M3', XL, yt - W3, XR, yt + W3)
            trunk_pts[n].append(yt)
        for yt in (shields_y(ch) if ch == 'B' else []):   # shields where the DAC plates run
            d.box('M3', XL, yt - W3, XR, yt + W3)
            vss_tracks.append(yt)
    for ch, n, x, y0 in stubs:
        yt = track_y(ch, n)
        d.via(x, y0, 4, 5, n=2)
        d.via(x, yt, 3, 4, n=2)
        d.box('M4', x - 0.4, min(y0, yt) - 0.4, x + 0.4, max(y0, yt) + 0.4)

    # ------------------------------------------------------------ dummy ring (VSS)
    ring = []
    for ci in range(NCOL):
        ring += [(ci, 'Dbot'), (ci, 'Dtop')]
    for r in range(1, 7):
        ring += [(0, r), (NCOL - 1, r)]
    yb, yt_ = ys['Dbot'], ys['Dtop']
    for ci, r in ring:
        x, yy = colx[ci], ys[r]
        d.place('cmim', {'w': '28.8u', 'l': '28.8u'}, x, yy)
        # top plate onto the ring's own Metal5 through a TopMetal1 tab and a TopVia1
        if r == 'Dbot':
            d.box('TM1', x + 12.9, yy + 2.0, x + 15.9, yy - M5E - TAB_END)
            d.box('TV1', x + 14.19, yy - M5E - VIA_AT - 0.21, x + 14.61, yy - M5E - VIA_AT + 0.21)
        elif r == 'Dtop':
            d.box('TM1', x + 12.9, yy + UNIT - 2.0, x + 15.9, yy + UNIT + M5E + TAB_END)
            d.box('TV1', x + 14.19, yy + UNIT + M5E + VIA_AT - 0.21, x + 14.61, yy + UNIT + M5E + VIA_AT + 0.21)
        elif ci == 0:
            d.box('TM1', x + 2.0, yy + 12.9, x - M5E - TAB_END, yy + 15.9)
            d.box('TV1', x - M5E - VIA_AT - 0.21, yy + 14.19, x - M5E - VIA_AT + 0.21, yy + 14.61)
        else:
            d.box('TM1', x + UNIT - 2.0, yy + 12.9, x + UNIT + M5E + TAB_END, yy + 15.9)
            d.box('TV1', x + UNIT + M5E + VIA_AT - 0.21, yy + 14.19, x + UNIT + M5E + VIA_AT + 0.21, yy + 14.61)
    x0, x1 = colx[0], colx[-1] + UNIT
    d.box('M5', x0 - RW, yb - RW, x1 + RW, yb + UNIT + M5E)            # bottom row
    d.box('M5', x0 - RW, yt_ - M5E, x1 + RW, yt_ + UNIT + RW)          # top row
    d.box('M5', x0 - RW, yb - RW, x0 - M5E, yt_ + UNIT + RW)           # left column: a 5 um spine
    d.box('M5', x1 + M5E, yb - RW, x1 + RW, yt_ + UNIT + RW)           # right column (Slt.c: no wide M5)

    # ------------------------------------------------------------ switches
    DP = 4.5                                 # device pitch
    XD = XA + 2.0
    dev_pts = []                             # (net, x, y_from) on Metal2

    def switch(m, x):
        nf = m['ng']
        wf = m['w'] / nf
        sub = d.place(m['model'][-4:], {'w': '%gu' % m['w'], 'l': '%gu' % m['l'], 'ng': str(nf)}, x, YT - wf)
        # fingers: Metal1 strips of the PCell (source, drain, source, ...)
        strips = sorted({round(s.dbbox().center().x, 3) for s in sub.each_shape(d.li['M1'])})
        poly = sub.dbbox_per_layer(d.li['GatPoly'])
        # gate: a poly bar over the finger ends, contacted left of the device
        d.box('GatPoly', x - 0.85, YT + 0.18, x + poly.right, YT + 0.6)
        gx, gy = x - 0.6, YT + 0.39
        d.box('Cont', gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        d.box('M1', gx - 0.17, gy - 0.17, gx + 0.17, gy + 0.17)
        d.cuts('V1', gx, gy, 1)
        # the climbs fan out above the device (gate 0.5 um left, drain past the last strip), so
        # that no two run side by side at the strips' 0.5 um pitch through the channel
        YJ = YT + 2.0                        # height of the jogs (Metal2)
        assert nf in (1, 2) and len(strips) == nf + 1
        def jog(x1, x2, y1):                 # Metal2 up from y1 to YJ at x1, then across to x2
            d.box('M2', x1 - 0.145, y1 - 0.195, x1 + 0.145, YJ + 0.145)
            d.box('M2', min(x1, x2) - 0.145, YJ - 0.145, max(x1, x2) + 0.145, YJ + 0.145)
        jog(gx, gx - 0.5, gy)
        dev_pts.append((m['g'], gx - 0.5, YJ))
        sy = YT - 0.25
        for sx in strips:
            d.box('M1', x + sx - 0.145, sy - 0.145, x + sx + 0.145, sy + 0.145)
            d.cuts('V1', x + sx, sy, 1)
        xs0, xd = x + strips[0], x + strips[1]
        d.box('M2', xs0 - 0.145, sy - 0.195, xs0 + 0.145, sy + 0.195)
        dev_pts.append((m['s'], xs0, sy))
        if nf == 2:                          # second source strip: joined to the first on Metal3
            xs1, YS = x + strips[2], YT + 1.2
            d.box('M2', xs1 - 0.145, sy - 0.195, xs1 + 0.145, YS + 0.2)
            d.cuts('V2', xs1, YS, 1)
            d.cuts('V2', xs0, YS, 1)
            d.box('M3', xs0 - 0.2, YS - 0.2, xs1 + 0.2, YS + 0.2)
            xl = xs1
        else:
            xl = xd
        jog(xd, xl + 0.5, sy)
        dev_pts.append((m['d'], xl + 0.5, YJ))
        return sub

    x = XD
    for m in nmos:
        switch(m, x)
        x += DP
    xn_end = x
    # substrate ties: ptap1 every 8 um below the NMOS row, on a Metal1 strap (VSS)
    YP = YT - 4.0 - 2.5
    for xt in [XD + 8.0 * i for i in range(int((xn_end - XD) / 8.0) + 1)]:
        d.place('ptap1', {'w': '0.78u', 'l': '0.78u'}, xt, YP)
    d.box('M1', XV - 0.4, YP + 0.14, xn_end + 1.0, YP + 0.64)

    # PMOS in one NWell, tied to VDDA by an ntap1 at each end (LU.a: P+ within 20 um of a tie)
    def ntap(xt):
        nt = d.place('ntap1', {'w': '1u', 'l': '1u'}, xt, YT - 1.0)
        ntm1 = nt.dbbox_per_layer(d.li['M1'])
        ncx, ncy = xt + ntm1.center().x, YT - 1.0 + ntm1.center().y
        d.cuts('V1', ncx, ncy, 1)
        d.box('M2', ncx - 0.145, ncy - 0.195, ncx + 0.145, ncy + 0.195)
        dev_pts.append(('VDDA', ncx, ncy))
    x += 3.0
    xw0 = x
    ntap(x)
    x += 3.0
    for m in pmos:
        switch(m, x)
        x += DP
    ntap(x)
    d.box('NWell', xw0 - 0.6, YT - 2.0 - 0.6, x + 1.0 + 0.6, YT + 1.0)
    x_dev_end = x + 2.0

    # ------------------------------------------------------------ decoupling (below the switches)
    DEC = decs[0]['w']
    DPITCH = DEC + 2 * M5E                   # Metal5 plates abut: one VSS sheet
    dgroups = {}
    for c in decs:
        dgroups.setdefault(c['p'], []).append(c)
    dnets = list(dgroups)                    # REFP, REFN, VCM: 2 x 2 units each
    YD = YP - 12.0 - 2 * DPITCH              # MIM bottom of the lower decoupling row
    dec_pts = []
    for gi, net in enumerate(dnets):
        assert len(dgroups[net]) == 4
        for k in range(4):
            cx, ry = XA + DPITCH * (2 * gi + k % 2), YD + DPITCH * (k // 2)
            d.place('cmim', {'w': '%gu' % DEC, 'l': '%gu' % DEC}, cx, ry)
        xa, xb = XA + DPITCH * 2 * gi, XA + DPITCH * (2 * gi + 1)
        # join the four top plates on TopMetal1 (bridges over their own MIM edges only)
        for ry in (YD, YD + DPITCH):
            d.box('TM1', xa + DEC - 5.0, ry + DEC / 2 - 5.0, xb + 5.0, ry + DEC / 2 + 5.0)
        for cx in (xa, xb):
            d.box('TM1', cx + DEC / 2 - 5.0, YD + DEC - 5.0, cx + DEC / 2 + 5.0, YD + DPITCH + 5.0)
        # one tab up from the upper left unit of the group
        X = xa + 20.0
        edge = YD + DPITCH + DEC + M5E
        d.box('TM1', X - TAB_W / 2, YD + DPITCH + DEC - 2.0, X + TAB_W / 2, edge + TAB_END)
        d.box('M5', X - 1.5, edge + ISL[0], X + 1.5, edge + ISL[1])
        d.box('TV1', X - 0.21, edge + VIA_AT - 0.21, X + 0.21, edge + VIA_AT + 0.21)
        dec_pts.append((net, X, edge + VIA_AT))
    d.box('M5', XA - M5E, YD - M5E, XA - M5E + 6 * DPITCH, YD - M5E + 2 * DPITCH)   # VSS sheet
    d.box('M5', XV - 1.0, YD + 10.0, XA, YD + 16.0)                                 # to the VSS trunk

    # ------------------------------------------------------------ switch channel and trunks
    xend = {}                                # each track ends just past its last climb
    for net, px, py in dev_pts + dec_pts:
        xend[net] = max(xend.get(net, XL + 3.0), px + 1.0)
    for a, b in (('dap', 'dbp'), ('dan', 'dbn')):      # the plates of a branch alike
        xend[a] = xend[b] = max(xend[a], xend[b])
    XR2 = max(x_dev_end, max(xend.values()) + 1.0)
    for n in order:
        d.box('M3', XL, swy[n] - W3, xend.get(n, XL + 3.0), swy[n] + W3)
    for yt in sw_shields:
        d.box('M3', XL, yt - W3, XR2, yt + W3)
        vss_tracks.append(yt)
    for net, px, py in dev_pts:                # Metal2 from each terminal up to its track
        yt = swy[net]
        d.box('M2', px - 0.145, py, px + 0.145, swy[partner.get(net, net)] + 0.2)
        d.cuts('V2', px, yt, 1)
    for net, px, py in dec_pts:                # decoupling: Metal4 from the island up to its track
        yt = swy[net]
        d.via(px, py, 4, 5, n=2)
        d.via(px, yt, 3, 4, n=2)
        d.box('M4', px - 0.4, py - 0.4, px + 0.4, yt + 0.4)
    span = {}
    for n in trunk_nets:
        pts = list(trunk_pts[n]) + ([swy[n]] if n in swy else [])
        span[n] = [min(pts), max(pts)]
    for a, b in (('dap', 'dbp'), ('dan', 'dbn')):     # plates of a branch: trunks of one length
        la, lb = span[a][1] - span[a][0], span[b][1] - span[b][0]
        short = a if la < lb else b
        span[short][0] -= abs(la - lb)
    for n in trunk_nets:
        pts = list(trunk_pts[n]) + ([swy[n]] if n in swy else [])
        tx = trunk_x[n]
        for yy in pts:
            d.via(tx, yy, 3, 4, n=2)
        d.box('M4', tx - 0.4, span[n][0] - 0.4, tx + 0.4, span[n][1] + 0.4)
        if n in ('OUTP', 'OUTN'):
            d.label('M4', n, tx, min(pts))
    # VSS: shield trunks and the main trunk, on every shield track
    ytop = max(vss_tracks)
    for sx in shield_x:
        for yy in vss_tracks:
            d.via(sx, yy, 3, 4, n=2)
        d.box('M4', sx - 0.4, min(vss_tracks) - 0.4, sx + 0.4, ytop + 0.4)
    # main trunk: decoupling sheet (Metal5) -> ptap strap (Metal1) -> shields -> ring (Metal5)
    yv_ring = yb - M5E - 2.5
    d.via(XV, yv_ring, 4, 5, n=2)
    d.via(XV, YP + 0.39, 1, 4, n=1, pad=0.5)
    d.via(XV, YD + 13.0, 4, 5, n=2)
    for yy in vss_tracks:
        d.via(XV, yy, 3, 4, n=2)
    d.box('M4', XV - 0.4, YD + 12.6, XV + 0.4, ytop + 0.4)

    # ------------------------------------------------------------ port labels
    for p in ports:
        if p in swy:
            d.label('M3', p, XL + 0.3, swy[p])
    d.label('M1', 'VSS', XV + 1.0, YP + 0.39)
    missing = [p for p in ports if p not in swy and p not in ('VSS', 'OUTP', 'OUTN')]
    assert not missing, missing
    return top


def main():
    os.makedirs(GDS, exist_ok=True)
    failed = False
    if os.path.exists(os.path.join(HERE, 'ota1_part.py')):
        try:
            import ota1_part
            lo = db.Layout()
            lo.technology_name = 'sg13g2'
            ota1_part.draw_ota1(lo)
            lo.write(os.path.join(GDS, 'ota1.gds'))
            print('int1.py: wrote build/gds/ota1.gds')
        except Exception:
            traceback.print_exc()
            print('int1.py: ota1 FAILED (layout/ota1_part.py)')
            failed = True
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    top = draw_sc1(ly)
    out = os.path.join(GDS, 'sc1.gds')
    ly.write(out)
    print('int1.py: wrote build/gds/sc1.gds, %.0f x %.0f um' % (top.dbbox().width(), top.dbbox().height()))
    png(out, os.path.join(ROOT, 'doc', 'sc1_layout.png'))
    if failed:
        sys.exit(1)


def png(gds, path):
    """A small picture of the layout, in the kit's layer colours."""
    try:
        import klayout.lay as lay
    except ImportError:
        import pya as lay
    lv = lay.LayoutView()
    lv.load_layout(gds, True)
    lyp = os.path.join(os.environ.get('KLAYOUT_PATH', '').split(':')[0], 'tech', 'sg13g2.lyp')
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(path, 900, 900)
    print('int1.py: wrote', os.path.relpath(path, ROOT))


main()
