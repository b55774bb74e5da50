# sc2 (the second integrator's switches and capacitors) drawn from the kit's PCells (IHP SG13G2,
# KLayout):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/sc2.py
# writes build/gds/sc2.gds and doc/sc2_layout.png. Sizes and nets are read from cells/sc2.spice on
# each run; every device of the netlist is drawn whole (checked).
# Plan:
# - Switches of the input branch and of wd: three rows of PCell MOS drawn by layout/rows.py (input
#   NMOS, input PMOS, wd's NMOS and PMOS), each terminal on Metal2 up to one Metal3 track a net in
#   the channel above its row, Metal4 trunks in a column right of the rows, ports labelled on the
#   trunks at the top edge.
# - Capacitor array, right of the trunks and above the rows: 4 rows x 10 slots of 12.9 um (the
#   unit), smaller units (Cwd, Cwb) centred in their slots, so that a netlist with larger units
#   (up to the unit) is drawn in the same grid. Rows 0|1 face channel A, rows 2|3 channel B, and a
#   channel C between rows 1 and 2 holds Cwb's switches and plate wires. The grid's map is its own
#   180-degree image about the centre of channel C (slot (r, c) and (3 - r, 9 - c) hold the same
#   group), so every group (C2 A/B of each side, Cf2 of each side) is common-centroid; Cwd of P
#   and N at (1,3) and (2,6), images of each other; the two slots left over hold full dummies on VSS.
# - Each unit reaches its channel with two tabs (as layout/int1.py): the bottom plate (Metal5)
#   directly, the top plate (TopMetal1) through a TopVia1 onto a Metal5 island; both drop on Metal4
#   to the net's Metal3 track in the channel, which runs left to the net's trunk.
# - Cwb (design review L1, M2): the four centre slots, all facing channel C; each side's two
#   anti-parallel half-units are 180-degree images of each other (P: (1,4) and (2,5); N: (1,5) and
#   (2,4)). Plate a's switches of both sides are one rows.py row drawn in its own cell (sc2_cwb_a),
#   plate b's the same drawing with the b devices (sc2_cwb_b), placed in channel C as the 180-degree
#   image of the first about the array centre; the plate tracks are each half's first tracks (over
#   the switches, 1.4 um from the next), and each tab drops to its plate's track on Metal5. So
#   plate a and plate b have the same tabs, drops, tracks, switches and neighbours; only the feed
#   tracks (gates, sources, supplies) that run left to the trunks differ. No grounded shield along
#   a plate; all of a plate's wiring stays in channel C (no trunk).
# - A ring of half-width dummy units (both plates on VSS) around the array, on one Metal5 strip
#   tied to the VSS trunk.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import rows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

M5E = 0.6              # PCell Metal5 enclosure of the MIM (Mim_c)
TAB_W = 3.0            # TopMetal1 tab width (TM1.a >= 1.64 um)
ISL = (1.9, 4.9)       # Metal5 island of a top-plate tab, distance from the plate's Metal5 edge
TAB_END = 5.4          # TopMetal1 tab end beyond the plate's Metal5 edge
VIA_AT = 3.4           # TopVia1 / Via4 stack beyond the Metal5 edge
XT = 4.45              # top-plate tab's distance from its slot's centre (left for tabs up)
XB = 0.85              # bottom-plate tab's distance from its slot's centre
TRP = 1.0              # Metal3 track pitch in the array's channels
TW = 0.4               # Metal3 track and Metal4 drop width
GAP = 2.0 + 2 * M5E    # MIM to MIM across a plain gap (2 um between Metal5 plates)
RW = M5E + 5.0         # ring Metal5: the plates plus a 5 um strip outside

# The grid's lower half by group (rows 0 and 1); rows 2 and 3 are its 180-degree image.
# a, b: C2 A and B of the P side; c, d: of the N side; F, G: Cf2 of P and N; W1/W2: Cwb P units,
# V1/V2: Cwb N units, D/E: Cwd P/N, Z: a dummy on VSS.
MAP0 = ['F', 'G', 'a', 'b', 'c', 'd', 'a', 'b', 'F', 'G']
MAP1 = ['F', 'c', 'G', 'D', 'W1', 'V1', 'Z', 'G', 'd', 'F']
IMAGE = {'W1': 'W2', 'W2': 'W1', 'V1': 'V2', 'V2': 'V1', 'D': 'E', 'E': 'D', 'Z': 'Z'}
CWB = ('W1', 'W2', 'V1', 'V2')
# Cwb's tabs (top, bottom plate; from the slot's centre, as XT and XB): each column of channel C
# holds one P and one N unit facing each other; their bottom-plate tabs, whose drops cross the
# channel, are 6 um apart (at 1.7 um, as the other units' tabs, the P and N plates had 1.1 fF
# between them), the short top-plate drops 2.4 um from them
CWB_TABS = {'W': (0.6, -3.0), 'V': (0.6, -3.0)}
GROUPS = {'a': 'XC2AP', 'b': 'XC2BP', 'c': 'XC2AN', 'd': 'XC2BN', 'F': 'XCFP', 'G': 'XCFN',
          'W1': 'XCWBP1', 'W2': 'XCWBP2', 'V1': 'XCWBN1', 'V2': 'XCWBN2', 'D': 'XCWDP', 'E': 'XCWDN'}


def grid():
    g = [MAP0, MAP1, None, None]
    g[2] = [IMAGE.get(k, k) for k in reversed(MAP1)]
    g[3] = [IMAGE.get(k, k) for k in reversed(MAP0)]
    return g


class Sc2(rows.Block):
    def via(self, x, y, lo, hi, n=1, pad=0.4):
        for k in range(lo, hi + 1):
            self.box('m%d' % k, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for k in range(lo, hi):
            for i in range(n):
                for j in range(n):
                    self.cut('v%d' % k, x + (i - (n - 1) / 2) * 0.41, y + (j - (n - 1) / 2) * 0.41)

    def tabs(self, x, y, w, side, cx, off=(XT, XB)):
        """Tabs of a unit whose MIM lower-left corner is (x, y) and size w, facing side (+1 up,
        -1 down); cx is its slot's centre. Returns the top and bottom plates' via points."""
        edge = y + w + M5E if side > 0 else y - M5E
        inner = y + w - 2.0 if side > 0 else y + 2.0
        s = side
        xt = cx - s * off[0]
        xb = cx - s * off[1]
        self.box('tm1', xt - TAB_W / 2, inner, xt + TAB_W / 2, edge + s * TAB_END)
        self.box('m5', xt - 1.5, edge + s * ISL[0], xt + 1.5, edge + s * ISL[1])
        self.box('tv1', xt - 0.21, edge + s * VIA_AT - 0.21, xt + 0.21, edge + s * VIA_AT + 0.21)
        self.box('m5', xb - 1.5, edge, xb + 1.5, edge + s * ISL[1])
        return (xt, edge + s * VIA_AT), (xb, edge + s * VIA_AT)

    def array_plan(self, x0, chc):
        """Places the capacitor array right of x0 and above the rows, with a centre channel C of
        chc um between rows 1 and 2 (Metal5 edge to edge) for Cwb's switches and plates; returns
        the stubs (channel, net, x, y) of every tab, the tracks, the ring's data and the origin
        of channel C's switch row."""
        dev = self.dev
        caps = [n for n in dev if dev[n]['model'] == 'cap_cmim']
        unit = max(dev[n]['w'] for n in caps)
        assert unit <= 12.9 + 1e-6, 'the grid is drawn for units up to 12.9 um'
        UNIT = 12.9
        CP = UNIT + GAP
        g = grid()
        want = {}
        for r in range(4):
            for k in g[r]:
                want[k] = want.get(k, 0) + 1
        pool = {}
        for k, pre in GROUPS.items():
            if k in ('W1', 'W2', 'V1', 'V2', 'D', 'E'):
                pool[k] = [pre] if pre in dev else []
            else:
                pool[k] = sorted(n for n in caps if n.startswith(pre) and n[len(pre):].isdigit())
        placed = set(sum(pool.values(), []))
        assert placed == set(caps), ('capacitors not in the grid', set(caps) - placed)
        for k, lst in pool.items():
            assert len(lst) == want.get(k, 0), (k, lst, want.get(k))
        # channel nets
        chan = {'A': [], 'B': []}
        for r in range(4):
            ch = 'A' if r < 2 else 'B'
            for k in g[r]:
                if k in CWB:
                    continue
                nodes = ['VSS', 'VSS'] if k == 'Z' else dev[pool[k][0]]['nodes']
                for n in nodes:
                    if n not in chan[ch]:
                        chan[ch].append(n)
        # channel B's tracks are the 180-degree image of channel A's: the track of a net in A at
        # offset o from the channel's centre is its image net's at -o in B (the Cwb plates: wap's
        # track in A is wbp's in B, wan's is wbn's)
        sub = {'wap': 'wbp', 'wbp': 'wap', 'wan': 'wbn', 'wbn': 'wan', 'wdp': 'wdn', 'wdn': 'wdp'}
        imgB = [sub.get(n, n) for n in reversed(chan['A'])]
        chan['B'] = [n for n in imgB if n in chan['B']] + [n for n in chan['B'] if n not in imgB]
        ntr = max(len(v) for v in chan.values())
        CH = 2 * (ISL[1] + M5E) + TRP * (ntr + 1)     # channel, Metal5 edge to Metal5 edge
        y0 = self.y + 20.0
        ys = [y0]
        ys.append(ys[0] + UNIT + 2 * M5E + CH)
        ys.append(ys[1] + UNIT + 2 * M5E + chc)
        ys.append(ys[2] + UNIT + 2 * M5E + CH)
        chan_c = {'A': (ys[0] + UNIT + ys[1]) / 2, 'B': (ys[2] + UNIT + ys[3]) / 2}
        track = {}
        for ch, lst in chan.items():
            for i, n in enumerate(lst):
                track[(ch, n)] = chan_c[ch] + (i - (len(lst) - 1) / 2) * TRP
        X0 = x0 + 12.0
        stubs = []
        take = {k: list(v) for k, v in pool.items()}
        for r in range(4):
            for c, k in enumerate(g[r]):
                ch = 'A' if r < 2 else 'B'
                side = +1 if r in (0, 2) else -1
                if k in CWB:                      # Cwb faces channel C
                    ch, side = 'C', -side
                sx = X0 + c * CP
                cxs = sx + UNIT / 2
                if k == 'Z':
                    nodes, w = ['VSS', 'VSS'], UNIT
                else:
                    name = take[k].pop(0)
                    d = dev[name]
                    nodes, w = d['nodes'], d['w']
                    assert abs(d['l'] - w) < 1e-6, (name, 'square units only')
                    self.drawn[name] = 1
                # a smaller unit is centred in x and keeps the channel-facing edge of its slot
                x = cxs - w / 2
                y = ys[r] if side < 0 else ys[r] + UNIT - w
                self.pcell('cmim', {'w': rows.um(w), 'l': rows.um(w)}, db.DTrans(x, y))
                (tx, ty), (bx, by) = self.tabs(x, y, w, side, cxs, CWB_TABS.get(k[0], (XT, XB)))
                stubs.append((ch, nodes[0], tx, ty))
                stubs.append((ch, nodes[1], bx, by))
        ring = (X0, ys, UNIT, CP)
        yc0 = ys[1] + UNIT + M5E                  # channel C's lower Metal5 edge
        return stubs, track, ring, (X0 + (9 * CP + UNIT) / 2, yc0 + chc / 2)

    def draw_ring(self, ring):
        X0, ys, UNIT, CP = ring
        DW = round(UNIT / 2, 1)
        xl, xr = X0 - GAP - DW, X0 + 9 * CP + UNIT + GAP
        yb, yt = ys[0] - GAP - DW, ys[3] + UNIT + GAP
        units = []
        for c in range(10):
            units += [(X0 + c * CP, yb, UNIT, DW, 'down'), (X0 + c * CP, yt, UNIT, DW, 'up')]
        for r in range(4):
            units += [(xl, ys[r], DW, UNIT, 'left'), (xr, ys[r], DW, UNIT, 'right')]
        for xx in (xl, xr):
            units += [(xx, yb, DW, DW, 'down'), (xx, yt, DW, DW, 'up')]
        for x, yy, w, l, side in units:
            self.pcell('cmim', {'w': rows.um(w), 'l': rows.um(l)}, db.DTrans(x, yy))
            cx, cy = x + w / 2, yy + l / 2
            if side == 'down':
                self.box('tm1', cx - 1.5, yy + 2.0, cx + 1.5, yy - M5E - TAB_END)
                self.cut('tv1', cx, yy - M5E - VIA_AT, 0.42)
            elif side == 'up':
                self.box('tm1', cx - 1.5, yy + l - 2.0, cx + 1.5, yy + l + M5E + TAB_END)
                self.cut('tv1', cx, yy + l + M5E + VIA_AT, 0.42)
            elif side == 'left':
                self.box('tm1', x + 2.0, cy - 1.5, x - M5E - TAB_END, cy + 1.5)
                self.cut('tv1', x - M5E - VIA_AT, cy, 0.42)
            else:
                self.box('tm1', x + w - 2.0, cy - 1.5, x + w + M5E + TAB_END, cy + 1.5)
                self.cut('tv1', x + w + M5E + VIA_AT, cy, 0.42)
        x0, x1 = xl, xr + DW
        y0, y1 = yb, yt + DW
        self.box('m5', x0 - RW, y0 - RW, x1 + RW, y0 + DW + M5E)
        self.box('m5', x0 - RW, y1 - DW - M5E, x1 + RW, y1 + RW)
        self.box('m5', x0 - RW, y0 - RW, x0 + DW + M5E, y1 + RW)
        self.box('m5', x1 - DW - M5E, y0 - RW, x1 + RW, y1 + RW)
        return x0 - RW, y0 - RW + 2.5, y1 + RW        # the strip's left edge, a tie height, top

    def finish(self):
        """Trunks, the capacitor array and port labels; checks that every device is drawn whole."""
        dev, ports = self.dev, self.ports
        caps = [n for n in dev if dev[n]['model'] == 'cap_cmim']
        count = self.track_count()
        plates = set()
        for n in caps:
            if any(n == GROUPS[k] for k in CWB):
                plates.update(dev[n]['nodes'])    # local to channel C
                continue
            for net in dev[n]['nodes']:
                count[net] = count.get(net, 0) + 2
        for n in ports:
            count[n] = 2
        count['VSS'] = count.get('VSS', 0) + 2
        trunks = self.trunk_order(list(ports) + sorted(n for n in count if count[n] > 1 and n not in ports
                                                       and n not in plates))
        xt, x = self.trunk_x(trunks)
        span = {n: [] for n in trunks}
        # Cwb's switches: plate a's of both sides in one row drawn apart (cell sc2_cwb_a), plate
        # b's likewise (sc2_cwb_b, the same drawing with the other devices' names), placed in
        # channel C as 180-degree images of each other about the array centre
        keep = self.top, self.y, self.xmax, self.slow
        halves = []
        for h, segs in (('a', self.centre_a), ('b', self.centre_b)):
            sub = self.ly.create_cell('sc2_cwb_' + h)
            self.top, self.y, self.xmax = sub, 0.0, 0.0
            self.slow = ['w%sp' % h, 'w%sn' % h]      # plate tracks first (P, N), spaced
            self.row(segs)
            halves.append((sub,) + self.channels.pop() + (self.y, self.xmax))
        self.top, self.y, self.xmax, self.slow = keep
        hc, wc = halves[0][3], halves[0][4]
        assert abs(halves[1][3] - hc) < 1e-6 and abs(halves[1][4] - wc) < 1e-6, 'halves differ'
        # the rows lie under the Cwb units' tabs (Metal5 and TopMetal1 over Metal1-3): a short channel
        chc = 2 * (0.3 + hc) + 1.0
        print("sc2.py: channel C %.1f um (a half row %.1f x %.1f um)" % (chc, wc, hc))
        stubs, track, ring, (xm, ym) = self.array_plan(x, chc)
        place = db.DCplxTrans(1, 0, False, xm - wc / 2, ym - chc / 2 + 0.3)
        for k, (sub, ctracks, cstubs, _, _) in enumerate(halves):
            t = place if k == 0 else db.DCplxTrans(1, 180, False, 2 * xm, 2 * ym) * place
            self.top.insert(db.DCellInstArray(sub.cell_index(), t))
            ctracks = {n: (t * db.DPoint(0, y)).y for n, y in ctracks.items()}
            cst = []
            for n, x0, y0 in cstubs:
                q = t * db.DPoint(x0, y0)
                cst.append((n, q.x, q.y))
            cst += [(n, sx, sy, 'tab') for ch, n, sx, sy in stubs if ch == 'C' and n in ctracks]
            self.channels.append((ctracks, cst))
        for tracks, stubs_ in self.channels:
            xs = {n: [] for n in tracks}
            for st in stubs_:
                n, x0, y0 = st[:3]
                if len(st) == 4:                  # a Cwb tab: Metal5 (far from the substrate and
                    ty = tracks[n]                # from the Metal3 tracks it crosses) to the track
                    self.via(x0, ty, 3, 5, pad=0.5)
                    self.box('m5', x0 - 0.3, min(y0, ty - 0.25), x0 + 0.3, max(y0, ty + 0.25))
                else:
                    self.box('m2', x0 - 0.1, min(y0, tracks[n] - 0.145), x0 + 0.1, max(y0, tracks[n] + 0.145))
                    self.cut('v2', x0, tracks[n])
                xs[n].append(x0)
            for n, ty in tracks.items():
                x0, x1 = min(xs[n]), max(xs[n])
                if n in xt:
                    x0, x1 = min(x0, xt[n]), max(x1, xt[n])
                    self.cut('v3', xt[n], ty)
                    span[n].append(ty)
                x1 = max(x1, x0 + 0.3)
                self.box('m3', x0 - 0.2, ty - self.wd(n) / 2, x1 + 0.2, ty + self.wd(n) / 2)
        # the capacitor array
        xend = {}
        for ch, n, sx, sy in stubs:
            if ch == 'C':
                continue
            ty = track[(ch, n)]
            self.via(sx, sy, 4, 5, n=2, pad=0.8)
            self.via(sx, ty, 3, 4)
            self.box('m4', sx - TW / 2, min(sy, ty), sx + TW / 2, max(sy, ty))
            xend[(ch, n)] = max(xend.get((ch, n), sx), sx)
        for (ch, n), ty in track.items():
            self.box('m3', xt[n] - 0.2, ty - TW / 2, xend[(ch, n)] + 0.2, ty + TW / 2)
            self.via(xt[n], ty, 3, 4, pad=0.4)
            span[n].append(ty)
        xs5, ytie, yarr = self.draw_ring(ring)
        self.box('m5', xt['VSS'] - 0.4, ytie - 0.4, xs5 + 0.5, ytie + 0.4)
        self.via(xt['VSS'], ytie, 4, 5, n=1, pad=0.8)
        span['VSS'].append(ytie)
        self.draw_trunks(trunks, xt, span, max(self.y, yarr) + 1.0)
        self.check_whole(lambda n: dev[n]['ng'] if dev[n]['model'].startswith('sg13_lv') else 1)
        return self.top


def draw_sc2(ly, spice=None):
    b = Sc2(ly, 'sc2', spice or os.path.join(ROOT, 'cells', 'sc2.spice'),
            sides=[('VGP', 'VGN'), ('OUTP', 'OUTN'), ('X1P', 'X1N'), ('wap', 'wbp'), ('wan', 'wbn')])
    br = ['AP', 'BP', 'AN', 'BN']
    b.row([('nmos', 'VSS', ['X%s%s' % (k, s) for s in br for k in ('NX', 'NO', 'MVCM', 'MVG')], False)])
    b.row([('pmos', 'VDDA', ['X%s%s' % (k, s) for s in br for k in ('PX', 'PO')], False)])
    b.row([('nmos', 'VSS', ['XNRPDP', 'XMRNDP', 'XNRPDN', 'XMRNDN'], False),
           ('pmos', 'VDDA', ['XPRPDP', 'XPRPDN'], False)])
    # Cwb's switches (channel C): plate a's of both sides (P, N), and plate b's in the same order
    for h in 'AB':
        setattr(b, 'centre_' + h.lower(),
                [('nmos', 'VSS', ['X%s%s%s' % (k, h, sd) for sd in 'PN' for k in ('NDRP', 'MDRN', 'MDVG')], False),
                 ('pmos', 'VDDA', ['XPDRP%s%s' % (h, sd) for sd in 'PN'], False)])
    return b.finish() and b


if __name__ == '__main__':
    ly = db.Layout()
    ly.dbu = 0.001
    rows.write(draw_sc2(ly), ROOT)
