# ota1 drawn from the kit's PCells (IHP SG13G2, KLayout).
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/ota1_part.py
# writes build/gds/ota1.gds and doc/ota1_layout.png. layout/int1.py imports draw_ota1(ly);
# layout/ota2.py draws ota2 with draw_ota(ly, spice, name, rows) and its own rows.
#
# Plan: rows of devices, each device split into units (one PCell each) placed side by side with
# their Activ bottoms on the row's line; matched pairs interleaved unit by unit in a common-centroid
# order (ABBA...), one dummy (all terminals on the bulk) at each end of a matched row. Each
# chopper's four switches are one group: every switch in four units, the two states interleaved,
# and the second half the first mirrored (units drawn flipped) with the sides swapped, so each
# switch's centroid is the group's centre and the two sides' nets take mirror-image places. Every
# source/drain strip and every gate (a poly strip over the fingers, contacted at the unit's left, or
# right when flipped) climbs on Metal2 into the channel above its row, where each net has one Metal3
# track. Tracks from the row up: clocks, the supply, the two sides' nets nested (each side's
# neighbours the mirror image of the other's), a second supply track as a shield, the rest; a
# side's climbs all reach its partner's track height, so both sides' Metal2 is alike. Nets that
# leave a channel (and every port) get a vertical Metal4 trunk near the middle of their climbs:
# the two sides' trunks side by side, flanked by quiet trunks (supplies, bias), moving nets 6 um
# off; the clocks' trunks left of the rows. The capacitors stand in a column right of the trunks
# and reach them on Metal5. Every port's trunk runs to the top edge, where it is labelled on
# Metal4. Sizes (w, l, ng) are read from cells/ota1.spice each run; placement follows each PCell's
# own Activ box; every MOS of the netlist must be drawn whole (checked).
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)) if '__file__' in globals() else 'layout')
from rows import read_spice  # noqa: E402


# ---- the rows (bottom to top), each a list of segments (kind, bulk net, items, dummies) ----
# A segment has its own tap strip (and n-well); dummies: one at each end, all on the bulk.
# An item is a device name; (name, k, K), its k-th part of K (fingers shared out); (A, B), a
# pair interleaved in common-centroid order (ABBA...); (A, B, h, k), row h of k rows of such a
# pair, A and B swapped in every other row (common centroid over the rows); (A, B, h) is k = 2;
# ('chop', A1, A2, B1, B2), a chopper's four switches (state A side 1, side 2, state B side 1,
# side 2; see chop_units).
CMFB_SWITCHES = ['XSA%d%d' % (i, j) for i in (1, 2) for j in (1, 2, 3, 4)] + \
    ['XSB%d%d' % (i, j) for i in (1, 2) for j in (1, 2, 3, 4)]
OTA1_ROWS = [
    [('nmos', 'VSS', [n + 'N' for n in CMFB_SWITCHES], False),        # CMFB switches
     ('pmos', 'VDDA', [n + 'P' for n in CMFB_SWITCHES], False),
     ('nmos', 'VSS', [('chop', 'XCGA1N', 'XCGA2N', 'XCGB1N', 'XCGB2N')], True),  # boost
     ('pmos', 'VDDA', [('chop', 'XCGA1P', 'XCGA2P', 'XCGB1P', 'XCGB2P')], True)],  # chopper
    [('nmos', 'VSS', [('chop', 'XCFA1', 'XCFA2', 'XCFB1', 'XCFB2')], True),  # folding chopper
     ('nmos', 'VSS', [('XMC1', 'XMC2'), 'XMDN', 'XMB2C'], True),        # cascodes, VCN diode
     ('nmos', 'VSS', ['XMAL11', 'XMAL12', 'XMAL22', 'XMAL21'], True)],  # boost mirrors
    [('nmos', 'VSS', [('XMN1A', 'XMN2A', 0), ('XMN1B', 'XMN2B', 0), 'XMBP'], True)],  # sinks
    [('nmos', 'VSS', [('XMN1A', 'XMN2A', 1), ('XMN1B', 'XMN2B', 1), 'XMB2'], True)],
    [('nmos', 'VSS', [('chop', 'XCIA1', 'XCIA2', 'XCIB1', 'XCIB2')], True),  # input chopper
     ('pmos', 'TAIL', [('XM1', 'XM2')], True),                         # input pair
     ('pmos', 'AT1', ['XMA11', 'XMA12'], True), ('pmos', 'AT2', ['XMA22', 'XMA21'], True)],
    [('pmos', 'VDDA', [('XMPC1', 'XMPC2'), 'XMDP', 'XMB0C', 'XMB1C'], True)],  # top cascodes
    [('pmos', 'VDDA', [('chop', 'XCPA1', 'XCPA2', 'XCPB1', 'XCPB2')], True),  # top chopper
     ('pmos', 'VDDA', [('XMP1', 'XMP2', 0, 3)], True)],                # top sources
    [('pmos', 'VDDA', [('XMP1', 'XMP2', 1, 3), ('XMT', 0, 2), 'XMB0', 'XMBN'], True)],  # tail
    [('pmos', 'VDDA', [('XMP1', 'XMP2', 2, 3), ('XMT', 1, 2), 'XMB1', 'XMAT1', 'XMAT2'], True)],
]                                                      # and the 10 uA units from IBP


def draw_ota1(ly, spice=None):
    """Draw ota1 into layout ly (technology sg13g2) and return its top cell 'ota1'."""
    here = os.path.dirname(os.path.abspath(__file__)) if '__file__' in globals() else 'layout'
    spice = spice or os.path.join(here, '..', 'cells', 'ota1.spice')
    return draw_ota(ly, spice, 'ota1', OTA1_ROWS)


def draw_ota(ly, spice, name, rows, cap_order=None):
    """Draw the OTA subcircuit `name` of netlist `spice` into layout ly in rows `rows` (see
    OTA1_ROWS) and return its top cell `name`. cap_order: the capacitors' order up the column
    (default: the cascode-gate capacitors first, then the netlist's order, VCN's and VCP's last)."""
    if db.Library.library_by_name('SG13_dev') is None:      # the kit's PCells, once
        kp = os.path.join(os.environ['KLAYOUT_PATH'].split(':')[0], 'python')
        sys.path += [kp, os.path.join(kp, 'pycell4klayout-api', 'source', 'python')]
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if not ly.technology_name:
        ly.technology_name = 'sg13g2'

    # ---- the netlist: ports and devices of .subckt <name> (wire loads are not drawn) ----
    ports, dev = read_spice(spice, name)

    top = ly.create_cell(name)
    lay = {n: ly.layer(a, b) for n, (a, b) in dict(
        act=(1, 0), gp=(5, 0), cnt=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0),
        m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
        psd=(14, 0), nw=(31, 0), m4pin=(50, 2), m4txt=(50, 25)).items()}

    def box(layer, x0, y0, x1, y1):
        top.shapes(lay[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def um(x):  # PCell parameter string, 5 nm grid
        return ('%.3f' % (round(x * 200) / 200)).rstrip('0').rstrip('.') + 'u'

    def place(pcell, params, x, y):
        c = ly.create_cell(pcell, 'SG13_dev', params)
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x, y)))
        return c

    def wd(net):  # Metal3 track and Metal4 trunk width: supplies (and their shields, 'VSS*') wider
        return 0.8 if net.rstrip('*') in ('VDDA', 'VSS') else 0.3

    def via(layer, x, y, s=0.19):
        box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    # ---- one unit: a PCell MOS, its gate strip and contact, and its climbing terminals ----
    def unit(kind, wf, l, nf, fl, y0, s, d, g, stubs, flip=False):
        """Footprint left at fl, Activ bottom at y0; returns the footprint's right edge and top.
        flip: the unit mirrored within its footprint (gate contact at its right)."""
        wf = round(wf, 2) if wf < 0.3 else round(wf * 200) / 200  # a thin finger on 10 nm (trap)
        c = ly.create_cell(kind, 'SG13_dev', {'w': um(wf * nf), 'l': um(l), 'ng': str(nf)})
        a = c.dbbox_per_layer(lay['act'])
        strips = sorted({round(sh.shape().dbox.center().x - a.left, 3)
                         for sh in c.begin_shapes_rec(lay['m1'])
                         if sh.shape().dbox.height() > 0.8 * a.height()})
        polys = sorted({(round(sh.shape().dbox.left - a.left, 3), round(sh.shape().dbox.right - a.left, 3))
                        for sh in c.begin_shapes_rec(lay['gp'])})
        pc = (polys[0][0] + polys[0][1]) / 2
        on_top = min(abs(pc - x) for x in strips) >= 0.42  # gate contact over the first finger
        lm, rm = (0.25, 0.25) if on_top else (0.85, 0.7)   # margins left and right of the Activ
        fr = fl + lm + a.width() + rm                      # footprint right
        al = fl + lm                                       # Activ left (unflipped)

        def X(x):                                          # unflipped place -> drawn place
            return fl + fr - x if flip else x
        dy = y0 - a.bottom
        if flip:
            t = db.DTrans(db.DTrans.M90, fr - lm + a.left, dy)   # x -> -x, Activ to [fl+rm, fr-lm]
            top.insert(db.DCellInstArray(c.cell_index(), t))
        else:
            top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(al - a.left, dy)))
        at = a.top + dy
        for k, xs in enumerate(strips):                    # S D S D ...: via1 near the top
            x, yv = X(xs + al), at - 0.2
            box('m1', x - 0.145, yv - 0.145, x + 0.145, yv + 0.145)
            via('v1', x, yv)
            stubs.append((s if k % 2 == 0 else d, x, yv - 0.145))
        xg = al + pc if on_top else fl + 0.3               # else left of the Activ
        box('gp', X(min(xg - 0.18, al + polys[0][0])), at + 0.1, X(al + polys[-1][1]), at + 0.56)
        xg = X(xg)
        via('cnt', xg, at + 0.38, 0.16)
        box('m1', xg - 0.15, at + 0.25, xg + 0.15, at + 0.65)
        via('v1', xg, at + 0.45)
        stubs.append((g, xg, at + 0.305))
        return fr, at + 0.65

    # the two sides' nets (nested tracks in a channel, neighbouring trunks), the first innermost
    sides = (('GA', 'GB'), ('INP', 'INN'), ('F1', 'F2'), ('S1', 'S2'), ('G1', 'G2'), ('B1', 'B2'),
             ('Q1', 'Q2'), ('P1', 'P2'), ('OUTN', 'OUTP'), ('AT1', 'AT2'), ('AD1', 'AD2'))

    clocks = ('CHA', 'CHA_B', 'CHB', 'CHB_B', 'PH1', 'PH1_B', 'PH2', 'PH2_B')

    def order_tracks(nets):
        """A channel's tracks from the row up: the clocks (short climbs, crossed alike by every
        other net's climbs), the supplies (wide), the two sides' nets nested (the first pair of
        sides innermost), so that each side's neighbours are the other side's mirror image, a
        second track of the row's supply over them (a shield, 'VSS*': the nest's outer neighbours
        are both quiet), and then the rest."""
        nest = []
        for a, b in sides:
            if a in nets and b in nets:
                nest = [a] + nest + [b]
        sup = [n for n in nets if n in ('VSS', 'VDDA')]
        low = [n for n in nets if n in clocks] + sup
        shield = [sup[-1] + '*'] if nest and sup else []
        return low + nest + shield + [n for n in nets if n not in low and n not in nest]

    def chop_units(a1, a2, b1, b2):
        """A chopper's switches (state A sides 1, 2; state B sides 1, 2) in one row: four units each
        (ng a multiple of 4), a1 b1 a2 b2 b2 a2 b1 a1 and then the same mirrored with the sides
        swapped (a2 b2 b1 a1 a1 b1 b2 a2): every switch's centroid is the group's centre, and each
        side's nets take the mirror image of the other side's places; the second half's units are
        drawn flipped (a third element True). One finger each: a1 b1 | b2 a2."""
        ng = dev[a1]['ng']
        assert all(dev[n]['ng'] == ng for n in (a2, b1, b2)), (a1, 'unequal switches')
        if ng % 4 == 0:
            half = [a1, b1, a2, b2, b2, a2, b1, a1]
            swap = {a1: a2, a2: a1, b1: b2, b2: b1}
            return [(n, ng // 4) for n in half] + [(swap[n], ng // 4, True) for n in reversed(half)]
        assert ng == 1, (a1, ng)
        return [(a1, 1), (b1, 1), (b2, 1, True), (a2, 1, True)]

    def units_of(item):
        """[(device, fingers[, flipped])] in placement order."""
        if isinstance(item, str):
            return [(item, dev[item]['ng'])]
        if item[0] == 'chop':
            return chop_units(*item[1:])
        if isinstance(item[1], int):                       # a part of one device
            name, k, parts = item
            ng = dev[name]['ng']
            return [(name, ng // parts + (1 if k < ng % parts else 0))]
        a, b = item[:2]
        h = item[2] if len(item) > 2 else 0                # row h of k
        k = item[3] if len(item) > 3 else (2 if len(item) > 2 else 1)
        ng = dev[a]['ng']
        if dev[b]['ng'] != ng:                             # unequal: side by side, in row 0
            return [(a, ng), (b, dev[b]['ng'])] if h == 0 else []
        uf = 2 if ng % (4 * k) == 0 else 1                 # 2-finger units if even counts a row
        n = ng // uf // k + (1 if h < ng // uf % k else 0)
        if h % 2:                                          # every other row mirrored
            a, b = b, a
        out = []
        for i in range(n):
            out += [(a, uf), (b, uf)] if i % 2 == 0 else [(b, uf), (a, uf)]
        return out

    drawn = {}             # fingers placed, per device
    channels = []          # per row: ({net: track y}, [nets], [(net, stub x, stub bottom y)])
    y = 0.0
    xmax = 0.0
    for segs in rows:
        y0 = y + 2.0                                       # room for the tap strip below
        stubs, rtop, x = [], y0, 0.0
        for kind, bulk, items, dummies in segs:
            sx0 = x
            x = sx0 + 0.9
            seq = [u for it in items for u in units_of(it)]
            first, last = dev[seq[0][0]], dev[seq[-1][0]]
            if dummies:                                    # the last flipped as its neighbour
                seq = [('DUMMY', first)] + seq + [('DUMMY', last) + tuple(seq[-1][2:])]
            for name, nf, *flip in seq:
                if name == 'DUMMY':
                    d = nf
                    x, t = unit(kind, d['w'] / d['ng'], d['l'], 1, x, y0, bulk, bulk, bulk, stubs,
                                *flip)
                else:
                    d = dev[name]
                    drawn[name] = drawn.get(name, 0) + nf
                    dn, gn, sn, bn = d['nodes']
                    assert d['model'].endswith(kind) and bn == bulk, (name, bulk)
                    x, t = unit(kind, d['w'] / d['ng'], d['l'], nf, x, y0, sn, dn, gn, stubs, *flip)
                rtop = max(rtop, t)
            sx1 = x - 0.2
            place('ntap1' if kind == 'pmos' else 'ptap1', {'w': um(sx1 - sx0), 'l': '1u'},
                  sx0, y0 - 1.8)                           # tap strip under the segment
            via('v1', sx0 + 0.45, y0 - 1.3)
            stubs.append((bulk, sx0 + 0.45, y0 - 1.3 - 0.145))
            if kind == 'pmos':                             # one well; p+ over all gate strips
                box('nw', sx0 - 0.4, y0 - 2.2, sx1 + 0.4, rtop + 0.4)
                box('psd', sx0 + 0.9, y0 - 0.3, x, rtop)
            x = sx1 + 4.0                                  # n-buried layers 3.2 um apart
        xmax = max(xmax, x)
        nets = []
        for n, _, _ in stubs:
            if n not in nets:
                nets.append(n)
        nets = order_tracks(nets)
        tracks, ty = {}, rtop + 1.0 - 0.7
        for i, n in enumerate(nets):                       # supplies wider
            ty += 0.4 + (wd(n) + wd(nets[i - 1] if i else n)) / 2
            tracks[n] = ty
        channels.append((tracks, nets, stubs))
        y = ty + 1.2

    # ---- trunks: nets in more than one channel, nets of the capacitors, and every port ----
    caps = [n for n in dev if dev[n]['model'] == 'cap_cmim']
    if cap_order:
        assert sorted(cap_order) == sorted(caps), ('capacitor order', cap_order, caps)
        caps = list(cap_order)
    else:
        caps.sort(key=lambda n: {'G1': 0, 'G2': 0, 'VCN': 2, 'VCP': 3}.get(dev[n]['nodes'][0], 1))
    count = {}
    for _, nets, _ in channels:
        for n in nets:
            if not n.endswith('*'):
                count[n] = count.get(n, 0) + 1
    for n in caps:
        for net in dev[n]['nodes']:
            count[net] = count.get(net, 0) + 2
    trunk_nets = [n for n in ports if n in count] + \
                 sorted(n for n in count if count[n] > 1 and n not in ports)
    sx = {n: sorted(x for _, _, st in channels for m, x, _ in st if m == n) for n in trunk_nets}
    key = {n: sx[n][len(sx[n]) // 2] for n in trunk_nets}   # each near the middle of its stubs,
    for a, b in sides:                                     # the two sides' trunks side by side
        if a in key and b in key:
            key[a] = key[b] = (key[a] + key[b]) / 2
    # Order: by key; each pair of sides' trunks flanked by quiet trunks (supplies, bias, common
    # mode: the nearest by key not yet placed, moved beside the pair), so that what couples to a
    # side's long Metal4 trunk is the same quiet kind of net on both sides; 1.3 um between trunks,
    # and FAR between a side's trunk and any moving net's but its partner's
    quiet = ('VDDA', 'VSS', 'IBP', 'VBN', 'VCN', 'VCP', 'NB2', 'PB0', 'PB1', 'VOCM', 'TAIL',
             'CMCTL', 'CMFB', 'VCASN', 'VCASP')
    partner = dict(sides + tuple((b, a) for a, b in sides))
    FAR = 6.0
    # the clocks' trunks left of the rows, the CMFB capacitors' switched nodes last (beside them)
    far = [n for n in trunk_nets if n in clocks]
    todo = sorted((n for n in trunk_nets if n not in far),
                  key=lambda m: (m.startswith(('CA', 'CB')), key[m], m))
    order, at = [], {}

    def flank(k):                                          # the nearest quiet trunk left
        qs = [m for m in todo if m in quiet]
        if not qs:
            return
        q = min(qs, key=lambda m: abs(key[m] - k))
        todo.remove(q)
        order.append(q)
        at[q] = k
    while todo:
        n = todo.pop(0)
        if n in partner and partner[n] in todo:
            m = partner[n]
            todo.remove(m)
            if not order or order[-1] not in quiet:
                flank(key[n])
            order += [n, m]
            flank(key[n])
        else:
            order.append(n)
        at.setdefault(n, key[n])
        if n in partner:
            at.setdefault(partner[n], key[n])
    xt = {n: -1.5 - 1.6 * i for i, n in enumerate(reversed(far))}
    xl, lw, xside, xnoisy = -1e9, 0.3, -1e9, max(xt.values(), default=-1e9)
    for n in order:
        x = max(round(at[n], 2) + 0.5, xl + 1.3 + (lw + wd(n)) / 2)
        if n in partner:                                   # a side's trunk: moving nets far off
            x = max(x, xnoisy + FAR)
        elif n not in quiet:
            x = max(x, xside + FAR)
        xt[n] = xl = x
        lw = wd(n)
        if n in partner:
            xside = x
        elif n not in quiet:
            xnoisy = x
    span = {n: [] for n in trunk_nets}

    for tracks, nets, stubs in channels:
        xs = {n: [] for n in nets}
        for n, x, y0 in stubs:                             # Metal2 up to the net's track; a
            yt = max(tracks[n], tracks.get(partner.get(n), 0))  # side's as high as its partner's
            box('m2', x - 0.1, y0, x + 0.1, yt + 0.145)
            via('v2', x, tracks[n])
            xs[n].append(x)
        ends = {}
        for n in nets:
            net = n.rstrip('*')
            if n != net:                                   # a shield: over the sides' tracks
                side = [ends[m] for m in ends if m in partner]
                x0, x1 = min(e[0] for e in side), max(e[1] for e in side)
            else:
                x0, x1 = min(xs[n]), max(xs[n])
            if net in xt:
                x0, x1 = min(x0, xt[net]), max(x1, xt[net])
                via('v3', xt[net], tracks[n])
                span[net].append(tracks[n])
            x1 = max(x1, x0 + 0.3)                         # Metal3 area >= 0.144 um2 (M3.d)
            ends[n] = (x0, x1)
            box('m3', x0 - 0.2, tracks[n] - wd(n) / 2, x1 + 0.2, tracks[n] + wd(n) / 2)

    # ---- capacitors: a column right of the trunks; Metal5 to the trunks ----
    xc = max(xmax, xl) + 6.0
    yc = 1.0
    for n in caps:
        d = dev[n]
        plus, minus = d['nodes']
        c = place('cmim', {'w': um(d['w']), 'l': um(d['l'])}, xc, yc)
        h = c.dbbox_per_layer(ly.layer(36, 0)).height()
        yb, ytp = yc - 0.3, yc + h - 1.5                   # bottom and top plate wires
        box('tm1', xc - 4.5, ytp - 1.0, xc + 1.0, ytp + 1.0)
        box('tv1', xc - 3.71, ytp - 0.21, xc - 3.29, ytp + 0.21)
        box('m5', xc - 4.3, ytp - 0.8, xc - 2.7, ytp + 0.8)
        box('m5', xt[plus] - 0.25, ytp - 0.25, xc - 3.0, ytp + 0.25)
        box('m5', xt[minus] - 0.25, yb - 0.25, xc, yb + 0.25)
        for net, yy in ((plus, ytp), (minus, yb)):
            via('v4', xt[net], yy)
            span[net].append(yy)
        yc += h + 4.0

    # ---- trunks on Metal4; ports run to the top edge and are labelled there ----
    ytop = max(y, yc) + 1.0
    for n in trunk_nets:
        y0, y1 = min(span[n]) - 0.2, max(span[n]) + 0.2
        if n in ports:
            y1 = ytop
            box('m4pin', xt[n] - wd(n) / 2, ytop - 1.0, xt[n] + wd(n) / 2, ytop)
            top.shapes(lay['m4txt']).insert(db.DText(n, db.DTrans(xt[n], ytop - 0.5)))
        box('m4', xt[n] - wd(n) / 2, y0, xt[n] + wd(n) / 2, y1)
    missing = [p for p in ports if p not in xt]
    assert not missing, 'ports with no device: %s' % missing
    mos = [n for n in dev if dev[n]['model'] != 'cap_cmim']
    wrong = ['%s (%d of %d fingers)' % (n, drawn.get(n, 0), dev[n]['ng'])
             for n in mos if drawn.get(n, 0) != dev[n]['ng']]
    assert not wrong, 'devices not drawn whole: %s' % ', '.join(wrong)
    return top


def write(name, draw, height=940):
    """Draw cell `name` with draw(ly, spice) from cells/<name>.spice; write build/gds/<name>.gds
    and a small picture doc/<name>_layout.png, `height` pixels high."""
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = 'sg13g2'
    cell = draw(ly, os.path.join(root, 'cells', name + '.spice'))
    os.makedirs(os.path.join(root, 'build', 'gds'), exist_ok=True)
    gds = os.path.join(root, 'build', 'gds', name + '.gds')
    cell.write(gds)
    print('wrote', os.path.normpath(gds), 'bbox um', cell.dbbox())
    try:                                                   # a small picture for the docs
        import klayout.lay as lay
        lv = lay.LayoutView()
        lv.load_layout(gds)
        lyp = os.path.join(os.environ['KLAYOUT_PATH'].split(':')[0], 'tech', 'sg13g2.lyp')
        if os.path.exists(lyp):
            lv.load_layer_props(lyp)
        lv.max_hier()
        lv.zoom_fit()
        png = os.path.join(root, 'doc', name + '_layout.png')
        bb = cell.dbbox()
        lv.save_image(png, int((height - 40) * bb.width() / bb.height()) + 40, height)
        print('wrote', os.path.normpath(png))
    except Exception as e:                                 # the GDS is what matters
        print('no picture:', e)


if __name__ == '__main__':
    write('ota1', draw_ota1)
