# The first integrator drawn from the kit's PCells (IHP SG13G2, KLayout):
#   make layout   (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/int1.py)
# writes build/gds/ota1.gds (drawn by layout/ota1_part.py, when that file exists),
# build/gds/sc1.gds and doc/sc1_layout.png.
#
# sc1 plan (devices, sizes and nets are read from cells/sc1.spice on each run):
# - Capacitor array: the 60 ratio-setting units (C1 A/B of both sides, the DAC pairs Cd1, Cf1) in
#   6 rows x 10 columns inside a ring of half-width dummy units (both plates on VSS; full-size
#   dummies put the block over the kit's recommended MIM area, MIM.gR). Rows come in pairs facing
#   a routing channel (rows 1|2: Cf1, 3|4: C1 and Cd1, 5|6: Cf1); the lower half is the upper half
#   turned by 180 degrees about the array centre (common centroid for every group). Each unit
#   reaches its channel with two tabs: the bottom plate (Metal5) directly, the top plate
#   (TopMetal1) through a TopVia1 onto a Metal5 island; both then drop on Metal4 to a Metal3 track.
# - The DAC (design review L1, M2): Cd1's four units sit at the array centre (rows 3|4, columns
#   4|5); each branch is an anti-parallel pair, unit 1 above channel B and unit 2 at its
#   180-degree image below it. The DAC's switches sit in channel B right beside them, four
#   switches a plate, stacked with their fingers across the channel: the plate-a group of the P
#   branch and the plate-b group of the N branch left of the centre, and their 180-degree images
#   (plate b of P, plate a of N) right of it. Everything of the centre (tabs, switches, plate
#   wires, their feeds) is drawn once and again turned by 180 degrees, so dap and dbp (and dan and
#   dbn) are one drawing: same lengths, layers, crossings and neighbours. Each plate is one Metal4
#   spine down from its TopMetal1 tab, one Metal3 run across the centre and one Metal4 drop to the
#   Metal5 tab of its other unit (34-37 um), plus a 2.6 um Metal2 stub from each switch's drain; the
#   P and N plates cross each other once each (Metal4 over Metal3), are >= 2 um from every other
#   wire elsewhere, and no grounded wire runs along a plate. The switches lie with their fingers
#   along channel B, drain (the plate) at the end facing the plate's spine, gate, source and well
#   or substrate tie at the other end.
# - Feeds of the DAC switches: two streets through the array (between columns 3|4 and 5|6, the
#   image of each other) carry the switches' gates, sources and wells on Metal4 from the switch
#   channel below the array; each switch terminal reaches its street on Metal2 across channel B.
#   The streets' lines run on up past rows 3|4 on both sides, so the Cd1 units' surroundings stay
#   the 180-degree image of each other, and keep 8 um (the extraction's side halo) from the Cd1
#   units' edges. Beside the streets, row 3|4's C1 units are BP and BN alike (P/N balance).
# - C1 tracks: channel B's left arm (columns 0..3) joins Metal4 trunks left of the array, its right
#   arm (columns 6..9) trunks right of it, both down to the switch channel; VSS shield tracks run
#   between all tracks of the arms.
# - Other switches (input branch): one row of PCell MOS (gate bar contacted at the device's left),
#   each terminal climbing on Metal2 (fanned out to >= 1.2 um pitch just above the device) into a
#   channel of Metal3 tracks, one per net. PMOS in one NWell tied to VDDA by an ntap1 at each end;
#   ptap1 substrate ties below the row on a Metal1 strap (VSS).
# - Decoupling: 12 units of 57.7 um in 2 rows x 6 below the switches, bottom plates on one Metal5
#   sheet (VSS), top plates of a net joined on TopMetal1 and taken to their tracks.
# Judged by signoff/sc1.toml (`signoff run signoff/sc1.toml`: DRC, LVS, extraction, bench plates1).
import math
import os
import sys
import traceback

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__)) if '__file__' in globals() else os.path.abspath('layout')
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import rows  # noqa: E402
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


def read_netlist(path, name):
    """Ports, MOS devices and MIM capacitors of .subckt name (layout/rows.py reads the netlist)."""
    ports, dev = rows.read_spice(path, name)
    mos, caps = [], []
    for n, d in dev.items():
        if d['model'] in ('sg13_lv_nmos', 'sg13_lv_pmos'):
            dd, g, s, b = d['nodes'][:4]
            mos.append(dict(name=n, d=dd, g=g, s=s, b=b, model=d['model'], w=d['w'], l=d['l'], ng=d['ng']))
        elif d['model'] == 'cap_cmim':
            caps.append(dict(name=n, p=d['nodes'][0], m=d['nodes'][1], w=d['w']))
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


class Turned(Draw):
    """The same drawing calls, turned about the origin by rot degrees (0 or 180): the DAC centre
    is drawn once in the frame of its left half and again turned, so its two halves are one
    drawing (design review L1)."""

    def __init__(self, d, rot):
        Draw.__init__(self, d.ly, d.c)
        self.t = db.DCplxTrans(1, rot, False, 0, 0)

    def box(self, lay, x1, y1, x2, y2):
        b = self.t * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        Draw.box(self, lay, b.left, b.bottom, b.right, b.top)

    def place_rot(self, pcell, params, x, y, rot):
        sub = self.ly.create_cell(pcell, 'SG13_dev', params)
        self.c.insert(db.DCellInstArray(sub.cell_index(), self.t * db.DCplxTrans(1, rot, False, x, y)))
        return sub


# ---------------------------------------------------------------- capacitor unit geometry
M5E = 0.6              # PCell Metal5 enclosure of the MIM (Mim_c)
TAB_W = 3.0            # tab width (TopMetal1 >= 1.64 um, TM1.a)
ISL = (1.9, 4.9)       # Metal5 island, distance from the plate's Metal5 edge
TAB_END = 5.4          # TopMetal1 tab end beyond the plate's Metal5 edge
VIA_AT = 3.4           # centre of the TopVia1 / Via4 stack beyond the Metal5 edge


def cap_tabs(d, x, y, side, xt, xb, sz):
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


# ---------------------------------------------------------------- the DAC centre (channel B)
# Its frame: the array centre at (0, 0), channel B from y = -CB to CB. The plates' tabs and wires
# (x, y in um) of the left half, the P branch's plate a and the N branch's plate b; the other two
# plates are their 180-degree images.
CGAP = 2.0             # Metal5 gap between columns 4|5, as everywhere in the array. 9 um (beyond the
                       # extraction's 8 um side halo) took dap-dan's 2.8 fF away but moved the
                       # fringe to the substrate: -0.3 fF net (notes/failures.md)
RGAP = 2.0             # Metal5 gap between rows 2|3 and 4|5, likewise (9 um: -0.7 fF net)
XM = CGAP / 2 + 2.0    # |x| of every Cd1 unit's Metal5 tab, 0.5 um inside its unit's Metal5
XT_N = XM + 5.0        # |x| of the N units' TopMetal1 tabs (D1N: plate a at +, D2N: plate b at -)
XT_P = XM + 8.0        # |x| of the P units' TopMetal1 tabs (D1P: plate a at -, D2P: plate b at +)
YA = 1.5               # |y| of the P plates' Metal3 runs (a at -1.5, b at +1.5)
YN = 4.5               # |y| of the N plates' Metal3 runs (b at +4.5, a at -4.5)
WP = 0.4               # plate wire width (Metal3 / Metal4)
XDEV = -XT_P - 2.0     # right end of the switches' Activ, left half: 2 um from plate a's spine
DGAP = 1.0             # Activ to Activ between stacked switches (NWell 0.31 + 0.31, gate contact 0.66)
STACK = ('tgp', 'vg', 'refn', 'tgn')   # from the channel edge inwards: TG PMOS, VG, REFN, TG NMOS
SW_PITCH = 1.2         # street line pitch (Metal4, 0.5 wide)
STREET_CLEAR = 8.0     # street lines to a Cd1 unit's Metal5 edge: beyond the extraction's side halo


def role(m):
    """A DAC switch's role in its plate's group, by model and source net."""
    if m['model'].endswith('pmos'):
        return 'tgp'
    return {'REFP': 'tgn', 'REFN': 'refn'}.get(m['s'], 'vg')


def dac_device(f, m, xr, y0, tie, lines):
    """One DAC switch in the centre's frame f, fingers along x, Activ right end at xr, bottom at
    y0. Drain (the plate) on the middle strip, taken right at the device's end; gate bar and
    source bar at the left end, with a tie ('ntap': NWell to VDDA, 'ptap': substrate to VSS)
    further left. Each gate, source and tie is listed in lines (net, x, y) for its Metal2 run to
    the street. Returns (drain y, bottom, top) of the device's extent."""
    nf, lf = m['ng'], m['w'] / m['ng']
    pmos = m['model'].endswith('pmos')
    sub = f.place_rot('pmos' if pmos else 'nmos',
                      {'w': '%gu' % m['w'], 'l': '%gu' % m['l'], 'ng': str(nf)}, xr, y0, 90)
    act = sub.dbbox_per_layer(f.li['Activ'])
    H = act.width()                                       # across the fingers (before turning)
    strips = sorted({round(s.dbbox().center().x, 3) for s in sub.each_shape(f.li['M1'])})
    polys = [s.dbbox() for s in sub.each_shape(f.li['GatPoly'])]
    assert nf in (1, 2) and len(strips) == nf + 1, (m['name'], strips)
    L = xr - lf                                           # Activ left end
    src = [strips[0], strips[2]] if nf == 2 else [strips[0]]
    yd = y0 + strips[1]
    # gate: a poly bar over the finger ends, contacted below the device
    f.box('GatPoly', L - 0.6, y0 - 0.66, L - 0.18, y0 + max(b.right for b in polys))
    gx, gy = L - 0.39, y0 - 0.45
    f.box('Cont', gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    f.box('M1', gx - 0.17, gy - 0.17, gx + 0.17, gy + 0.17)
    f.cuts('V1', gx, gy, 1)
    lines.append((m['g'], gx, gy))
    # sources: strips carried left past the gate contact and joined on a Metal1 bar
    for s in src:
        f.box('M1', L - 1.2, y0 + s - 0.08, L + 0.1, y0 + s + 0.08)
    f.box('M1', L - 1.2, y0 + src[0] - 0.15, L - 0.9, y0 + src[-1] + 0.15)
    sx, sy = L - 1.05, y0 + src[-1]
    f.cuts('V1', sx, sy, 1)
    lines.append((m['s'], sx, sy))
    # drain: Via1 at the strip's right end, Metal2 on to the plate's spine (drawn by the caller)
    f.box('M1', xr - 0.395, yd - 0.145, xr - 0.105, yd + 0.145)
    f.cuts('V1', xr - 0.25, yd, 1)
    lo, hi = y0 - 0.66, y0 + H
    if tie == 'ntap':                                     # NWell tie, in the PMOS's own well
        xa, ya = L - 2.7, y0 + 0.4 - 0.5
        nt = f.place_rot('ntap1', {'w': '1u', 'l': '1u'}, xa, ya, 0)
        f.cuts('V1', xa + 0.5, y0 + 0.4, 1)
        lines.append(('VDDA', xa + 0.5, y0 + 0.4))
        f.box('NWell', xa - 0.24, min(y0 - 0.31, ya - 0.24), xr + 0.31, y0 + H + 0.31)
        lo, hi = min(lo, ya - 0.24), y0 + H + 0.31
    elif tie == 'ptap':                                   # substrate tie beside the NMOS
        xa, ya = L - 2.5, y0 + 0.1
        f.place_rot('ptap1', {'w': '0.78u', 'l': '0.78u'}, xa, ya, 0)
        f.cuts('V1', xa + 0.39, ya + 0.39, 1)
        lines.append(('VSS', xa + 0.39, ya + 0.39))
    return yd, lo, hi


def dac_half(f, cb, groups, pa, pb, land):
    """The left half of the DAC centre in frame f (channel B from -cb to cb): plate pa (P branch,
    plate a) and plate pb (N branch, plate b), their tabs' vias, wires and switch groups. land(net)
    gives the x of a net's street line. Returns the via points of the drains (for checks)."""
    ytab = cb - VIA_AT                                    # tab vias: +ytab (upper units), -ytab
    # plate a of P: spine down from D1P's TopMetal1 tab, run right, drop to D2P's Metal5 tab
    f.via(-XT_P, ytab, 4, 5, n=2)
    f.via(XM, -ytab, 4, 5, n=2)
    f.box('M4', -XT_P - WP / 2, -YA, -XT_P + WP / 2, ytab)
    f.via(-XT_P, -YA, 3, 4)
    f.box('M3', -XT_P, -YA - WP / 2, XM, -YA + WP / 2)
    f.via(XM, -YA, 3, 4)
    f.box('M4', XM - WP / 2, -ytab, XM + WP / 2, -YA)
    # plate b of N: spine up from D2N's TopMetal1 tab, run right, rise to D1N's Metal5 tab
    f.via(-XT_N, -ytab, 4, 5, n=2)
    f.via(XM, ytab, 4, 5, n=2)
    f.box('M4', -XT_N - WP / 2, -ytab, -XT_N + WP / 2, YN)
    f.via(-XT_N, YN, 3, 4)
    f.box('M3', -XT_N, YN - WP / 2, XM, YN + WP / 2)
    f.via(XM, YN, 3, 4)
    f.box('M4', XM - WP / 2, YN, XM + WP / 2, ytab)
    # switch groups: pa's stacked down from the top edge, pb's up from the bottom edge, each
    # drain on a Metal2 stub to its plate's spine
    lines, drains = [], []
    ties = {'tgp': 'ntap', 'tgn': 'ptap'}
    top = ytab - 5.0 + 0.66                               # pa's first drain 5 um below its tab via:
                                                          # every switch > 2 um from the TopMetal1 tab
    for r in STACK:                                       # downwards from the top edge
        m = groups[pa][r]
        H = m['_H']
        y0 = top - H
        yd, lo, hi = dac_device(f, m, XDEV, y0, ties.get(r), lines)
        drains.append((pa, yd))
        f.box('M2', XDEV - 0.395, yd - 0.145, -XT_P + 0.2, yd + 0.145)
        f.via(-XT_P, yd, 2, 4)
        top = y0 - DGAP
    bot = -ytab + 0.8 - 0.66                              # pb's first drain 0.8 um above its tab via
    for r in STACK:                                       # upwards from the bottom edge
        m = groups[pb][r]
        y0 = bot
        yd, lo, hi = dac_device(f, m, XDEV, y0, ties.get(r), lines)
        drains.append((pb, yd))
        f.box('M2', XDEV - 0.395, yd - 0.145, -XT_N + 0.2, yd + 0.145)
        f.via(-XT_N, yd, 2, 4)
        bot = y0 + m['_H'] + DGAP
    # every gate, source and tie on Metal2 to its street line
    for net, x, y in lines:
        xs = land(net)
        f.box('M2', xs - 0.2, y - 0.145, x + 0.145, y + 0.145)
        f.via(xs, y, 2, 4)
    return drains


def draw_sc1(ly):
    ports, mos, caps = read_netlist(os.path.join(ROOT, 'cells', 'sc1.spice'), 'sc1')
    top = ly.create_cell('sc1')
    d = Draw(ly, top)
    TRP = 1.2                                # track pitch: signal and VSS shield tracks alternate
    W3 = 0.35                                # half width of a Metal3 track

    # ------------------------------------------------------------ capacitor groups
    widths = {}
    for c in caps:
        widths[c['w']] = widths.get(c['w'], 0) + 1
    UNIT = max(widths, key=widths.get)      # the ratio-setting unit: the most common size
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
    assert all(len(q) == 1 for q in (D1P, D2P, D1N, D2N)), 'Cd1: one anti-parallel unit pair a side'
    plates = ('dap', 'dbp', 'dan', 'dbn')
    image = {'dap': 'dbp', 'dbp': 'dap', 'dan': 'dbn', 'dbn': 'dan'}    # the 180-degree image

    # ------------------------------------------------------------ the DAC's switches
    dac = [m for m in mos if m['d'] in plates]
    assert all(m['s'] not in plates for m in dac)
    groups = {p: {} for p in plates}
    for m in dac:
        assert role(m) not in groups[m['d']], m['name']
        groups[m['d']][role(m)] = m
    assert all(sorted(groups[p]) == sorted(STACK) for p in plates), groups
    for m in dac:                            # each switch's Activ size across its fingers
        probe = ly.create_cell(m['model'][-4:], 'SG13_dev',
                               {'w': '%gu' % m['w'], 'l': '%gu' % m['l'], 'ng': str(m['ng'])})
        m['_H'] = probe.dbbox_per_layer(d.li['Activ']).width()
    # the nets of the image half: gate, source (and the ties) of the same role in the image plate
    turn = {'VDDA': 'VDDA', 'VSS': 'VSS'}
    for p in ('dap', 'dbn'):
        for r in STACK:
            for k in ('g', 's'):
                a, b = groups[p][r][k], groups[image[p]][r][k]
                assert turn.get(a, b) == b and turn.get(b, a) == a, (a, b)
                turn[a], turn[b] = b, a
    street = ['VSS', 'REFN', 'REFP', 'VGN', 'VGP']        # the left street's lines, outside in
    for p in ('dap', 'dbn'):
        for r in STACK:
            if groups[p][r]['g'] not in street:
                street.append(groups[p][r]['g'])
    street.append('VDDA')

    # ------------------------------------------------------------ nets and the switch channel
    low = [m for m in mos if m not in dac]   # the input branch's switches: the row below
    nmos = [m for m in low if m['model'].endswith('nmos')]
    pmos = [m for m in low if m['model'].endswith('pmos')]
    sw_nets = []
    for m in low:
        for k in ('d', 'g', 's'):
            if m[k] not in sw_nets:
                sw_nets.append(m[k])
    everywhere = set(sw_nets) | {c['p'] for c in caps} | {c['m'] for c in caps} | \
        {m['b'] for m in mos} | {m[k] for m in dac for k in 'dgs'}
    unused = [p for p in ports if p not in everywhere]       # ports the schematic leaves open
    inputs = ['lap', 'lan', 'lbp', 'lbn', 'rap', 'ran', 'rbp', 'rbn']
    street_nets = sorted({turn[n] for n in street} | set(street), key=lambda n: (n not in street, n))
    order = inputs + [n for n in sw_nets if n not in inputs] + \
        [n for n in street_nets if n != 'VSS'] + [n for n in ('REFP', 'REFN', 'VCM')] + ['VDDA'] + unused
    order = [n for i, n in enumerate(order) if n not in order[:i]]

    # ------------------------------------------------------------ coordinates of the array
    GAP = 2.0 + 2 * M5E                      # MIM to MIM across a plain gap
    CP = UNIT + GAP                          # column pitch (2 um between Metal5 plates)
    WS = STREET_CLEAR + SW_PITCH * (len(street) - 1) + 0.25 + 2.0 + 0.25   # street, Metal5 to Metal5
    chan_nets = {'A': ['OUTP', 'VGP', 'VGN', 'OUTN'],
                 'B': ['lap', 'rap', 'lbp', 'rbp', 'lan', 'ran', 'lbn', 'rbn'],   # each arm
                 'C': ['OUTN', 'VGN', 'VGP', 'OUTP']}
    # channel heights: A and C from their tracks and tabs; B also from the DAC's switch stacks
    CH = {k: max(17.0, TRP * 2 * (len(v) + 1) + 2.0) for k, v in chan_nets.items()}
    # plate b of N's switches stack up from its tab via (first drain 0.8 um above it); the last
    # drain's stub must pass >= 2 um under plate a of P's corner at y = -YA (pad 0.2, stub 0.145)
    hs = [groups['dbn'][r]['_H'] for r in STACK]
    rise = 0.8 - hs[0] / 2 + sum(hs[:-1]) + DGAP * (len(STACK) - 1) + hs[-1] / 2
    CB = max(CH['B'] / 2, math.ceil((VIA_AT + rise + YA + 0.2 + 2.0 + 0.145) * 10) / 10)
    CH['B'] = 2 * CB
    NCOL = 12                                # 10 active + 2 dummy columns
    colx = [0.0] * NCOL                      # MIM left of column i (0 and 11: dummies)
    colx[5] = -UNIT - M5E - CGAP / 2         # column 4 (D1P above channel B, D2N below)
    colx[4] = colx[5] - WS - 2 * M5E - UNIT  # column 3, across the left street
    for i in range(3, -1, -1):
        colx[i] = colx[i + 1] - CP
    for i in range(6, NCOL):
        colx[i] = -colx[NCOL - 1 - i] - UNIT  # the 180-degree image
    RW = M5E + 5.0                           # ring Metal5: the plates plus a 5 um strip outside
    ys = {}
    ys[3] = CB + M5E
    ys[2] = ys[3] + UNIT + 2 * M5E + RGAP
    ys[1] = ys[2] + UNIT + 2 * M5E + CH['A']
    ys['Dtop'] = ys[1] + UNIT + GAP
    for r, q in ((4, 3), (5, 2), (6, 1), ('Dbot', 'Dtop')):
        ys[r] = -ys[q] - UNIT
    chan_c = {'A': (ys[2] + UNIT + ys[1]) / 2, 'B': 0.0, 'C': (ys[6] + UNIT + ys[5]) / 2}
    XA, XB = colx[1] - GAP - round(UNIT / 2, 1), colx[-2] + UNIT + GAP + round(UNIT / 2, 1)   # MIM extent
    x_st = {n: colx[5] - M5E - STREET_CLEAR - SW_PITCH * k for k, n in
            enumerate(reversed(street))}     # left street lines; the right street is the image

    def track_y(ch, net, arm=0):             # symmetric about the channel's centre line
        lst = chan_nets[ch]
        y = chan_c[ch] + (len(lst) - 1 - 2 * lst.index(net)) * TRP
        return -y if arm > 0 else y          # channel B's right arm: the image of the left one

    def shields_y(ch):
        n = len(chan_nets[ch])
        return [chan_c[ch] + (n - 2 * i) * TRP for i in range(n + 1)]

    # rows 1..6, top to bottom; the upper rows of each pair (1, 3, 5) face down
    row1 = [FP, FN] * 5
    row2 = [FN, FP] * 5
    row3 = [AP, AN, BN, BP, D1P, D1N, BN, BP, AN, AP]   # beside the streets: BP and BN alike
    turned = {id(D1P): D2P, id(D1N): D2N}    # the DAC pair: the image is the other unit
    img = lambda row: [turned.get(id(q), q) for q in reversed(row)]
    rows = [row1, row2, row3, img(row3), img(row2), img(row1)]
    used = {}

    def take(q):
        used[id(q)] = used.get(id(q), 0) + 1
        return q[used[id(q)] - 1]

    # tab offsets: upper rows (tabs down) top at 5, bottom at 11; lower rows their 180-degree image;
    # the Cd1 units' tabs near the array centre (x = +-XT_P, +-XT_N, +-XM)
    XT_UP, XB_UP = 5.0, 11.0
    cd_tabs = {id(D1P[0]): (-XT_P, -XM), id(D2P[0]): (XT_P, XM),
               id(D1N[0]): (XT_N, XM), id(D2N[0]): (-XT_N, -XM)}
    stubs = []                               # (channel, arm, net, x, y_from)
    for r in range(6):
        chname = 'ABC'[r // 2]
        upper = (r % 2 == 0)
        for ci in range(10):
            u = take(rows[r][ci])
            x, yy = colx[ci + 1], ys[r + 1]
            d.place('cmim', {'w': '%gu' % UNIT, 'l': '%gu' % UNIT}, x, yy)
            if id(u) in cd_tabs:
                xt, xb = cd_tabs[id(u)]
                cap_tabs(d, x, yy, -1 if upper else +1, xt - x, xb - x, UNIT)
                continue                     # their vias and wires: dac_half()
            if upper:
                (tx, ty), (bx, by) = cap_tabs(d, x, yy, -1, XT_UP, XB_UP, UNIT)
            else:
                (tx, ty), (bx, by) = cap_tabs(d, x, yy, +1, UNIT - XT_UP, UNIT - XB_UP, UNIT)
            arm = 0 if chname != 'B' else (-1 if ci < 4 else +1)
            stubs.append((chname, arm, u['p'], tx, ty))
            stubs.append((chname, arm, u['m'], bx, by))
    assert sum(used.values()) == len(units) == 60, 'array expects 60 units'

    # ------------------------------------------------------------ the DAC centre
    land = lambda net: x_st[net]
    drains = dac_half(Turned(d, 0), CB, groups, 'dap', 'dbn', land)
    drains += dac_half(Turned(d, 180), CB, groups, 'dbp', 'dan', lambda net: x_st[turn[net]])

    # ------------------------------------------------------------ trunks and tracks
    XV = XA - 3.0                            # VSS trunk, under the ring's left Metal5 strip
    TP = 3.2
    left_trunks = ['VGP', 'OUTP', 'VGN', 'OUTN'] + chan_nets['B']
    right_trunks = list(chan_nets['B'])
    trunk_x = {(-1, n): XA - 9.0 - TP / 2 - TP * i for i, n in enumerate(left_trunks)}
    trunk_x.update({(+1, n): XB + 9.0 + TP / 2 + TP * i for i, n in enumerate(right_trunks)})
    shield_x = {-1: [XA - 9.0 - TP * i for i in range(len(left_trunks) + 1)],
                +1: [XB + 9.0 + TP * i for i in range(len(right_trunks) + 1)]}
    XL = min(shield_x[-1]) - 1.0             # left end of every track
    XR2 = max(shield_x[+1]) + 1.0            # right end of the right arm and the switch channel
    XAL = colx[4] + UNIT + M5E               # left arm's end (column 3's Metal5 edge)
    XAR = colx[7] - M5E                      # right arm's start
    XR = colx[10] + UNIT + M5E               # right end of the A and C tracks
    trunk_pts = {k: [] for k in trunk_x}
    vss_tracks = {-1: [], +1: []}            # shield tracks reached by each side's shield trunks
    for ch in 'AC':
        for n in chan_nets[ch]:
            yt = track_y(ch, n)
            d.box('M3', XL, yt - W3, XR, yt + W3)
            trunk_pts[(-1, n)].append(yt)
    for arm, (x1, x2) in ((-1, (XL, XAL)), (+1, (XAR, XR2))):
        for n in chan_nets['B']:
            yt = track_y('B', n, arm)
            d.box('M3', x1, yt - W3, x2, yt + W3)
            trunk_pts[(arm, n)].append(yt)
        for yt in shields_y('B'):
            d.box('M3', x1, yt - W3, x2, yt + W3)
            vss_tracks[arm].append(yt)
    for ch, arm, n, x, y0 in stubs:
        yt = track_y(ch, n, arm)
        d.via(x, y0, 4, 5, n=2)
        d.via(x, yt, 3, 4, n=2)
        d.box('M4', x - 0.4, min(y0, yt) - 0.4, x + 0.4, max(y0, yt) + 0.4)

    # ------------------------------------------------------------ dummy ring (VSS)
    # Half-width dummies: each keeps the 2 um gap and the full unit's edge beside the array's outer
    # units, at half the MIM area (38.6 um units with full dummies exceeded MIM.gR, 174,800 um2)
    DW = round(UNIT / 2, 1)                  # dummy depth, away from the array
    ring = []                                # (x, y, w, l, side of the TopMetal1 tab)
    xl_d, xr_d = colx[1] - GAP - DW, colx[10] + UNIT + GAP
    yb_d, yt_d = ys[6] - GAP - DW, ys[1] + UNIT + GAP
    for ci in range(1, NCOL - 1):
        ring += [(colx[ci], yb_d, UNIT, DW, 'down'), (colx[ci], yt_d, UNIT, DW, 'up')]
    for r in range(1, 7):
        ring += [(xl_d, ys[r], DW, UNIT, 'left'), (xr_d, ys[r], DW, UNIT, 'right')]
    for xx in (xl_d, xr_d):
        ring += [(xx, yb_d, DW, DW, 'down'), (xx, yt_d, DW, DW, 'up')]
    for x, yy, w, l, side in ring:
        d.place('cmim', {'w': '%gu' % w, 'l': '%gu' % l}, x, yy)
        # top plate onto the ring's own Metal5 through a TopMetal1 tab and a TopVia1
        cx, cy = x + w / 2, yy + l / 2
        if side == 'down':
            d.box('TM1', cx - 1.5, yy + 2.0, cx + 1.5, yy - M5E - TAB_END)
            d.box('TV1', cx - 0.21, yy - M5E - VIA_AT - 0.21, cx + 0.21, yy - M5E - VIA_AT + 0.21)
        elif side == 'up':
            d.box('TM1', cx - 1.5, yy + l - 2.0, cx + 1.5, yy + l + M5E + TAB_END)
            d.box('TV1', cx - 0.21, yy + l + M5E + VIA_AT - 0.21, cx + 0.21, yy + l + M5E + VIA_AT + 0.21)
        elif side == 'left':
            d.box('TM1', x + 2.0, cy - 1.5, x - M5E - TAB_END, cy + 1.5)
            d.box('TV1', x - M5E - VIA_AT - 0.21, cy - 0.21, x - M5E - VIA_AT + 0.21, cy + 0.21)
        else:
            d.box('TM1', x + w - 2.0, cy - 1.5, x + w + M5E + TAB_END, cy + 1.5)
            d.box('TV1', x + w + M5E + VIA_AT - 0.21, cy - 0.21, x + w + M5E + VIA_AT + 0.21, cy + 0.21)
    x0, x1 = xl_d, xr_d + DW
    yb, yt_ = yb_d, yt_d + DW                # the ring's MIM extent
    d.box('M5', x0 - RW, yb - RW, x1 + RW, yb + DW + M5E)             # bottom row
    d.box('M5', x0 - RW, yt_ - DW - M5E, x1 + RW, yt_ + RW)           # top row
    d.box('M5', x0 - RW, yb - RW, x0 + DW + M5E, yt_ + RW)            # left column
    d.box('M5', x1 - DW - M5E, yb - RW, x1 + RW, yt_ + RW)            # right column

    # ------------------------------------------------------------ the switch channel, below the array
    Ysw_top = yb - RW - 6.0                  # last (shield) track of the switch channel
    Y0 = Ysw_top - TRP * 2 * len(order)      # first (shield) track
    swy = {n: Y0 + TRP * (2 * i + 1) for i, n in enumerate(order)}
    sw_shields = [Y0 + TRP * 2 * i for i in range(len(order) + 1)]
    YT = Y0 - 3.0                            # top of every device's Activ

    # ------------------------------------------------------------ switches of the input branch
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
    YP = YT - max(m['w'] / m['ng'] for m in nmos) - 2.5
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
    d.box('NWell', xw0 - 0.6, YT - max(m['w'] / m['ng'] for m in pmos) - 0.6, x + 1.0 + 0.6, YT + 1.0)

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

    # ------------------------------------------------------------ the streets (DAC feeds)
    # Each line on Metal4 from its switch-channel track (VSS: the top shield track) up past rows
    # 3|4 into row 2's street: the image of the other street's line wherever the Cd1 units are.
    y_st_top = ys[2] - M5E + 8.0
    st_pts = []                              # (net, x, y) where a street line meets its track
    for n, xs in x_st.items():
        for net, xx in ((n, xs), (turn[n], -xs)):
            yl = Ysw_top if net == 'VSS' else swy[net]
            d.box('M4', xx - 0.25, yl - 0.25, xx + 0.25, y_st_top)
            d.via(xx, yl, 3, 4)
            st_pts.append((net, xx, yl))

    # ------------------------------------------------------------ switch channel and trunks
    xend = {}                                # each track ends just past its last connection
    for net, px, py in dev_pts + dec_pts + st_pts:
        xend[net] = max(xend.get(net, XL + 3.0), px + 1.0)
    for (side, n), tx in trunk_x.items():
        if n in swy:
            xend[n] = max(xend.get(n, XL + 3.0), tx + 1.0)
    for n in order:
        d.box('M3', XL, swy[n] - W3, xend.get(n, XL + 3.0), swy[n] + W3)
    for yt in sw_shields:
        d.box('M3', XL, yt - W3, XR2, yt + W3)
        vss_tracks[-1].append(yt)
        vss_tracks[+1].append(yt)
    for net, px, py in dev_pts:                # Metal2 from each terminal up to its track
        yt = swy[net]
        d.box('M2', px - 0.145, py, px + 0.145, yt + 0.2)
        d.cuts('V2', px, yt, 1)
    for net, px, py in dec_pts:                # decoupling: Metal4 from the island up to its track
        yt = swy[net]
        d.via(px, py, 4, 5, n=2)
        d.via(px, yt, 3, 4, n=2)
        d.box('M4', px - 0.4, py - 0.4, px + 0.4, yt + 0.4)
    for (side, n), tx in trunk_x.items():
        pts = list(trunk_pts[(side, n)]) + ([swy[n]] if n in swy else [])
        for yy in pts:
            d.via(tx, yy, 3, 4, n=2)
        d.box('M4', tx - 0.4, min(pts) - 0.4, tx + 0.4, max(pts) + 0.4)
        if n in ('OUTP', 'OUTN'):
            d.label('M4', n, tx, min(pts))
    # VSS: shield trunks and the main trunk, on every shield track
    for side in (-1, +1):
        for sx in shield_x[side]:
            for yy in vss_tracks[side]:
                d.via(sx, yy, 3, 4, n=2)
            d.box('M4', sx - 0.4, min(vss_tracks[side]) - 0.4, sx + 0.4, max(vss_tracks[side]) + 0.4)
    # main trunk: decoupling sheet (Metal5) -> ptap strap (Metal1) -> shields -> ring (Metal5)
    yv_ring = yb - M5E - 2.5
    d.via(XV, yv_ring, 4, 5, n=2)
    d.via(XV, YP + 0.39, 1, 4, n=1, pad=0.5)
    d.via(XV, YD + 13.0, 4, 5, n=2)
    for yy in vss_tracks[-1]:
        d.via(XV, yy, 3, 4, n=2)
    d.box('M4', XV - 0.4, YD + 12.6, XV + 0.4, max(vss_tracks[-1]) + 0.4)

    # ------------------------------------------------------------ port labels
    for p in ports:
        if p in swy:
            d.label('M3', p, XL + 0.3, swy[p])
    d.label('M1', 'VSS', XV + 1.0, YP + 0.39)
    missing = [p for p in ports if p not in swy and p not in ('VSS', 'OUTP', 'OUTN')]
    assert not missing, missing
    assert len(drains) == 16
    print('int1.py: sc1 channel B %.1f um, streets %.1f um' % (2 * CB, WS))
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
    rows.png(out, os.path.join(ROOT, 'doc', 'sc1_layout.png'), 900, 900)
    print('int1.py: wrote doc/sc1_layout.png')
    if failed:
        sys.exit(1)


main()
