# Rows of devices for the small blocks of sdm (bias, clkgen, dacdrv), drawn from the kit's PCells
# and standard cells (IHP SG13G2, KLayout). A block script lists its rows; this file places them.
#
# Plan: each row is a list of segments, each segment one kind (nmos, pmos, rsil or kit standard
# cells) on one bulk net with its own tap strip (and n-well), dummies at both ends where matching
# asks for them. A device may be split into units (one PCell each) shared out along a row in the
# order the block script gives (its common-centroid order). Every terminal (each source/drain
# strip, each gate, each resistor end, each standard-cell pin, each tap) climbs on Metal2 into the
# channel above its row, where each net has one Metal3 track. Nets that leave their channel, the
# capacitors' nets and every port get a Metal4 trunk in a column right of the rows; a port's trunk
# runs to the top edge and is labelled there. MIM capacitors stand in a column right of the trunks
# and reach them on Metal5. Sizes and nets are read from cells/<block>.spice on each run; every
# device of the netlist must be drawn whole (checked).
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
STD = os.path.join(KIT, 'libs.ref', 'sg13g2_stdcell')
LAYERS = dict(act=(1, 0), gp=(5, 0), cnt=(6, 0), m1=(8, 0), m1pin=(8, 2), v1=(19, 0), m2=(10, 0),
              v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0),
              tv1=(125, 0), tm1=(126, 0), psd=(14, 0), nw=(31, 0), mim=(36, 0), m4pin=(50, 2),
              m4txt=(50, 25))
SUPPLIES = ('VDDA', 'VDDD', 'VSS')


def kit_pcells():
    """Register the kit's PCell library SG13_dev (batch mode skips KLayout's autorun)."""
    if db.Library.library_by_name('SG13_dev') is None:
        kp = os.path.join(os.environ.get('KLAYOUT_PATH', os.path.join(KIT, 'libs.tech', 'klayout'))
                          .split(':')[0], 'python')
        sys.path += [kp, os.path.join(kp, 'pycell4klayout-api', 'source', 'python')]
        import sg13g2_pycell_lib  # noqa: F401


def si(v):
    """'16u' -> 16.0 (um); a bare number is in metres."""
    mult = {'u': 1.0, 'n': 1e-3, 'p': 1e-6, 'm': 1e3}
    return float(v[:-1]) * mult[v[-1]] if v[-1] in mult else float(v) * 1e6


def um(x):
    """PCell parameter string on the 5 nm grid."""
    return ('%.3f' % (round(x * 200) / 200)).rstrip('0').rstrip('.') + 'u'


def std_ports():
    """Port order of every kit standard cell, from the kit's SPICE library."""
    ports = {}
    for line in open(os.path.join(STD, 'spice', 'sg13g2_stdcell.spice')):
        t = line.split()
        if t and t[0].lower() == '.subckt':
            ports[t[1]] = t[2:]
    return ports


def read_spice(path, name):
    """Ports and devices of .subckt name: {inst: {nodes, model, w, l, ng}}; wire loads skipped."""
    ports, dev, inside, lines = [], {}, False, []
    for line in open(path):
        line = line.split('$')[0].split(';')[0]
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    for line in lines:
        t = line.split()
        if not t or t[0].startswith('*'):
            continue
        if t[0].lower() == '.subckt' and t[1] == name:
            ports, inside = t[2:], True
        elif t[0].lower() == '.ends':
            inside = False
        elif inside and t[0][0] in 'Xx':
            pos = [x for x in t[1:] if '=' not in x]
            kv = dict(x.split('=', 1) for x in t[1:] if '=' in x)
            if pos[-1] == 'cparasitic':
                continue
            d = {'nodes': pos[:-1], 'model': pos[-1], 'ng': int(kv.get('ng', '1'))}
            d.update({k: si(kv[k]) for k in ('w', 'l') if k in kv})
            dev[t[0]] = d
    return ports, dev


class Block:
    def __init__(self, ly, name, spice, sides=(), slow=()):
        kit_pcells()
        if not ly.technology_name:
            ly.technology_name = 'sg13g2'
        self.ly, self.name = ly, name
        self.ports, self.dev = read_spice(spice, name)
        self.top = ly.create_cell(name)
        self.li = {k: ly.layer(*v) for k, v in LAYERS.items()}
        self.partner = dict(list(sides) + [(b, a) for a, b in sides])
        self.slow = list(slow)             # slow ramps: tracks and trunks beside supplies only
        self.std = None
        self.drawn = {}
        self.channels = []                 # per row: ({net: track y}, [(net, x, y)])
        self.y, self.xmax = 0.0, 0.0

    # ---- drawing primitives ----
    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.li[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y, s=0.19):
        self.box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def pcell(self, kind, params, trans):
        c = self.ly.create_cell(kind, 'SG13_dev', params)
        self.top.insert(db.DCellInstArray(c.cell_index(), trans))
        return c

    def std_cell(self, kind):
        if self.std is None:
            self.std = db.Layout()
            self.std.read(os.path.join(STD, 'gds', 'sg13g2_stdcell.gds'))
            self.std_port = std_ports()
        c = self.ly.cell(kind)
        if c is None:
            c = self.ly.create_cell(kind)
            c.copy_tree(self.std.cell(kind))
        return c

    # ---- units ----
    def mos(self, kind, wf, l, nf, fl, y0, s, d, g, stubs, flip=False):
        """A PCell MOS of nf fingers of wf, footprint left at fl, Activ bottom at y0; its gate strip
        joins the fingers above the Activ, contacted over the first finger (or left of the Activ);
        returns the footprint's right edge and top. flip: mirrored in its footprint."""
        wf = round(wf, 2) if wf < 0.3 else round(wf * 200) / 200     # a thin finger on 10 nm
        c = self.ly.create_cell(kind, 'SG13_dev', {'w': um(wf * nf), 'l': um(l), 'ng': str(nf)})
        a = c.dbbox_per_layer(self.li['act'])
        strips = sorted({round(sh.shape().dbox.center().x - a.left, 3)
                         for sh in c.begin_shapes_rec(self.li['m1'])
                         if sh.shape().dbox.height() > 0.8 * a.height()})
        polys = sorted({(round(sh.shape().dbox.left - a.left, 3), round(sh.shape().dbox.right - a.left, 3))
                        for sh in c.begin_shapes_rec(self.li['gp'])})
        pc = (polys[0][0] + polys[0][1]) / 2
        on_top = min(abs(pc - x) for x in strips) >= 0.42
        lm, rm = (0.25, 0.25) if on_top else (0.85, 0.7)
        fr, al = fl + lm + a.width() + rm, fl + lm

        def X(x):
            return fl + fr - x if flip else x
        dy = y0 - a.bottom
        if flip:
            self.top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DTrans.M90, fr - lm + a.left, dy)))
        else:
            self.top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(al - a.left, dy)))
        at = a.top + dy
        for k, xs in enumerate(strips):                # S D S D ...: via1 near the strip's top
            x, yv = X(xs + al), at - 0.2
            self.box('m1', x - 0.145, yv - 0.145, x + 0.145, yv + 0.145)
            self.cut('v1', x, yv)
            stubs.append((s if k % 2 == 0 else d, x, yv - 0.145))
        xg = al + pc if on_top else fl + 0.3
        self.box('gp', X(min(xg - 0.18, al + polys[0][0])), at + 0.1, X(al + polys[-1][1]), at + 0.56)
        xg = X(xg)
        self.cut('cnt', xg, at + 0.38, 0.16)
        self.box('m1', xg - 0.15, at + 0.25, xg + 0.15, at + 0.65)
        self.cut('v1', xg, at + 0.45)
        stubs.append((g, xg, at + 0.305))
        return fr, at + 0.65

    def res(self, name, segs, fl, y0, stubs, nets=None, seg_l=None):
        """An rsil PCell of segs series segments (the device's l shared out equally, or seg_l
        each), ends contacted on Metal1 (the PCell's own pads) and climbing from their pads."""
        group = name if isinstance(name, list) else None   # segments in series, as one PCell
        if group:
            d = dict(self.dev[group[0]], nodes=[self.dev[group[0]]['nodes'][0], self.dev[group[-1]]['nodes'][1]])
            seg_l = seg_l or d['l']
        else:
            d = self.dev.get(name)
        if d is None:                                    # a dummy: one segment of the first's size
            d, nets = nets, None
        c = self.ly.create_cell('rsil', 'SG13_dev', {'w': um(d['w']), 'l': um(seg_l or d['l'] / segs),
                                'NumberOfSegments': str(segs), 'SegmentConnection': 'Serial'})
        b = c.dbbox()
        self.top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(fl + 0.3 - b.left, y0 - b.bottom)))
        m1 = [sh.shape().dbox.moved(db.DVector(fl + 0.3 - b.left, y0 - b.bottom))
              for sh in c.begin_shapes_rec(self.li['m1'])]
        straps = [m for m in m1 if m.width() >= 1.0]     # the serial joints between segments
        pads = sorted(set((round(p.center().x, 3), round(p.center().y, 3)) for p in m1
                          if p.width() < 1.0 and not any(s.contains(p.center()) for s in straps)))
        assert len(pads) == 2, (name, 'resistor ends', pads)
        ends = pads
        terms = nets or d['nodes'][:2]
        for net, (x, y) in zip(terms, ends):
            self.cut('v1', x, y)
            if y < y0 + 1:                               # the bottom pad: Metal2 up past the body
                self.box('m2', x - 0.1, y - 0.145, x + 0.1, y + 0.145)
            stubs.append((net, x, y - 0.145))
        for n in group or ([name] if name in self.dev else []):
            self.drawn[n] = self.drawn.get(n, 0) + self.dev[n]['ng']
        return fl + 0.6 + b.width(), y0 + b.height()

    def stdcell(self, name, fl, y0, stubs, used_x):
        """A kit standard cell on its boundary (VSS rail on y0, VDD rail 3.78 um up, both Metal1);
        each signal pin climbs from a via on its pin shape, >= 0.45 um from the cell row's other
        climbs."""
        d = self.dev[name]
        c = self.std_cell(d['model'])
        src = self.std.cell(d['model'])
        bnd = src.dbbox_per_layer(self.std.layer(189, 4))
        self.top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(fl - bnd.left, y0 - bnd.bottom)))
        net = dict(zip(self.std_port[d['model']], d['nodes']))
        dbu = self.std.dbu
        pins = {sh.text_string: db.Point(sh.text_pos.x, sh.text_pos.y)
                for sh in src.shapes(self.std.layer(8, 25)).each()
                if sh.is_text() and sh.text_string not in ('VDD', 'VSS')}
        shapes = [db.Region(sh.polygon) for sh in src.shapes(self.std.layer(8, 2)).each()
                  if sh.is_box() or sh.is_polygon()]
        for pin in sorted(pins, key=lambda p: pins[p].x):
            hit = db.Region(db.Box(pins[pin], pins[pin] + db.Vector(1, 1)))
            reg = [r for r in shapes if not r.interacting(hit).is_empty()]
            assert reg, (name, pin, 'no pin shape')
            room = reg[0].sized(-105, -145) + reg[0].sized(-145, -105)   # a via's enclosure fits
            full = reg[0].sized(-145)                    # 0.05 um on every side: no endcap trap
            best = None
            for p in room.each_merged():
                bb = p.bbox()
                for i in range(bb.width() // 5 + 1):
                    for j in range(bb.height() // 10 + 1):
                        q = db.Point(bb.left + 5 * i, bb.bottom + 10 * j)
                        if not p.inside(q):
                            continue
                        x = fl + (q.x - bnd.left / dbu) * dbu
                        gap = min([abs(x - u) for u in used_x] + [9.0])
                        inside = not full.interacting(db.Region(db.Box(q, q + db.Vector(1, 1)))).is_empty()
                        score = (gap >= 0.45, inside, -abs(q.y * dbu - 1.9), min(gap, 0.6))
                        if best is None or score > best[0]:
                            best = (score, x, y0 + q.y * dbu)
            assert best and best[0][0], (name, pin, 'no room for a climb')
            _, x, y = best
            used_x.append(x)
            self.cut('v1', x, y)
            stubs.append((net[pin], x, y - 0.145))
        self.drawn[name] = 1
        return fl + bnd.width(), y0 + 4.0, net['VDD'], net['VSS']

    # ---- rows ----
    def row(self, segs):
        """segs: [(kind, bulk, items, dummies)]; kind nmos, pmos, rsil or std; an item is a device
        name, or (name, fingers) for a unit of part of it (or (name, fingers, True): flipped); for
        rsil (name, segments) or (name, segments, segment length in um), where name may be a list of
        devices in series, drawn as one PCell of that many segments."""
        y0 = self.y + 2.0
        stubs, rtop, x = [], y0, 0.0
        for kind, bulk, items, dummies in segs:
            sx0 = x
            x = sx0 + 0.9
            if kind == 'std':
                rails, used = set(), []
                for it in items:
                    x, t, vdd, vss = self.stdcell(it, x, y0, stubs, used)
                    rails.add((vdd, vss))
                    rtop = max(rtop, t)
                assert len(rails) == 1, ('one supply a cell row', rails)
                vdd, vss = rails.pop()                   # rails out past the row's end, then up
                self.box('m1', x - 0.3, y0 - 0.22, x + 1.6, y0 + 0.22)
                self.box('m1', x - 0.3, y0 + 3.56, x + 1.6, y0 + 4.0)
                for net, xx, yy in ((vss, x + 0.5, y0), (vdd, x + 1.2, y0 + 3.78)):
                    self.cut('v1', xx, yy)
                    stubs.append((net, xx, yy - 0.145))
                x += 2.2
                continue
            seq = [it if isinstance(it, tuple) else (it, self.dev[it]['ng']) for it in items]
            if kind == 'rsil':
                f = seq[0][0][0] if isinstance(seq[0][0], list) else seq[0][0]
                first = dict(self.dev[f])                  # a dummy: one segment of the first's
                first['l'] = seq[0][2] if len(seq[0]) > 2 else first['l'] / seq[0][1]
                if dummies:
                    seq = [('DUMMY', 1)] + seq + [('DUMMY', 1)]
                for name, segs_, *seg_l in seq:
                    x, t = self.res(name, segs_, x, y0, stubs,
                                    dict(first, ng=1, nodes=[bulk, bulk]) if name == 'DUMMY' else None,
                                    *seg_l)
                    rtop = max(rtop, t)
                    x += 0.6
            else:
                first, last = self.dev[seq[0][0]], self.dev[seq[-1][0]]
                if dummies:
                    seq = [('DUMMY', first)] + seq + [('DUMMY', last) + tuple(seq[-1][2:])]
                for name, nf, *flip in seq:
                    if name == 'DUMMY':
                        x, t = self.mos(kind, nf['w'] / nf['ng'], nf['l'], 1, x, y0, bulk, bulk, bulk,
                                        stubs, *flip)
                    else:
                        d = self.dev[name]
                        self.drawn[name] = self.drawn.get(name, 0) + nf
                        dn, gn, sn, bn = d['nodes']
                        assert d['model'].endswith(kind) and bn == bulk, (name, bulk)
                        x, t = self.mos(kind, d['w'] / d['ng'], d['l'], nf, x, y0, sn, dn, gn, stubs, *flip)
                    rtop = max(rtop, t)
            sx1 = x - 0.2
            self.pcell('ntap1' if kind == 'pmos' else 'ptap1', {'w': um(sx1 - sx0), 'l': '1u'},
                       db.DTrans(sx0, y0 - 1.8))
            self.cut('v1', sx0 + 0.45, y0 - 1.3)
            stubs.append((bulk, sx0 + 0.45, y0 - 1.3 - 0.145))
            if kind == 'pmos':
                self.box('nw', sx0 - 0.4, y0 - 2.2, sx1 + 0.4, rtop + 0.4)
                self.box('psd', sx0 + 0.9, y0 - 0.3, x, rtop)
            x = sx1 + 4.0
        self.xmax = max(self.xmax, x)
        nets = []
        for n, _, _ in stubs:
            if n not in nets:
                nets.append(n)
        sup = [n for n in nets if n in SUPPLIES]      # a slow ramp's track by the row, under the
        low = [n for n in self.slow if n in nets]     # supplies' tracks: no moving net beside it
        nets = low + sup + [n for n in nets if n not in sup and n not in low]
        tracks, ty = {}, rtop + 0.3
        for i, n in enumerate(nets):
            ty += 0.4 + (self.wd(n) + self.wd(nets[i - 1] if i else n)) / 2
            ty += 1.0 if i and nets[i - 1] in self.slow else 0.0   # a slow ramp 1.4 um off
            tracks[n] = ty
        self.channels.append((tracks, stubs))
        self.y = ty + 1.2

    @staticmethod
    def wd(net):
        return 0.8 if net in SUPPLIES else 0.3

    def finish(self):
        """Trunks, capacitors and port labels; checks that every device is drawn whole."""
        dev, ports = self.dev, self.ports
        caps = [n for n in dev if dev[n]['model'] == 'cap_cmim']
        count = self.track_count()
        for n in caps:
            for net in dev[n]['nodes']:
                count[net] = count.get(net, 0) + 2
        trunks = self.trunk_order(list(ports) + sorted(n for n in count if count[n] > 1 and n not in ports))
        xt, x = self.trunk_x(trunks)
        span = {n: [] for n in trunks}
        for tracks, stubs in self.channels:
            xs = {n: [] for n in tracks}
            for n, x0, y0 in stubs:
                self.box('m2', x0 - 0.1, y0, x0 + 0.1, tracks[n] + 0.145)
                self.cut('v2', x0, tracks[n])
                xs[n].append(x0)
            for n, ty in tracks.items():
                x0, x1 = min(xs[n]), max(xs[n])
                if n in xt:
                    x1 = max(x1, xt[n])
                    self.cut('v3', xt[n], ty)
                    span[n].append(ty)
                x1 = max(x1, x0 + 0.3)
                self.box('m3', x0 - 0.2, ty - self.wd(n) / 2, x1 + 0.2, ty + self.wd(n) / 2)
        xc, yc = x + 6.0, 1.0
        for n in caps:
            d = dev[n]
            plus, minus = d['nodes']
            c = self.pcell('cmim', {'w': um(d['w']), 'l': um(d['l'])}, db.DTrans(xc, yc))
            h = c.dbbox_per_layer(self.li['mim']).height()
            yb, ytp = yc - 0.3, yc + h - 1.5
            self.box('tm1', xc - 4.5, ytp - 1.0, xc + 1.0, ytp + 1.0)
            self.box('tv1', xc - 3.71, ytp - 0.21, xc - 3.29, ytp + 0.21)
            self.box('m5', xc - 4.3, ytp - 0.8, xc - 2.7, ytp + 0.8)
            self.box('m5', xt[plus] - 0.25, ytp - 0.25, xc - 3.0, ytp + 0.25)
            self.box('m5', xt[minus] - 0.25, yb - 0.25, xc, yb + 0.25)
            for net, yy in ((plus, ytp), (minus, yb)):
                self.cut('v4', xt[net], yy)
                span[net].append(yy)
            yc += h + 4.0
            self.drawn[n] = 1
        self.draw_trunks(trunks, xt, span, max(self.y, yc) + 1.0)
        self.check_whole(lambda n: dev[n]['ng'] if dev[n]['model'].startswith('sg13_lv')
                         or dev[n]['model'] == 'rsil' else 1)
        return self.top

    def track_count(self):
        """How many channels each net has a track in."""
        count = {}
        for tracks, _ in self.channels:
            for n in tracks:
                count[n] = count.get(n, 0) + 1
        return count

    def trunk_order(self, trunks):
        """The trunks with the slow ramps first, then the supplies, then the rest in order."""
        first = [n for n in self.slow if n in trunks] + [n for n in SUPPLIES if n in trunks]
        return first + [n for n in trunks if n not in first]

    def trunk_x(self, trunks):
        """Each trunk's x, right of the rows (the two sides' trunks side by side), and the x just
        right of the last."""
        xt, x = {}, self.xmax + 1.5
        for n in trunks:
            if n in xt:
                continue
            for m in (n, self.partner.get(n)):
                if m in trunks and m not in xt:
                    x += self.wd(m) / 2
                    xt[m] = x
                    x += self.wd(m) / 2 + (2.0 if m in self.slow else 0.6)
        return xt, x

    def draw_trunks(self, trunks, xt, span, ytop):
        """Each trunk in Metal4 over the heights it is tapped at; a port's reaches ytop with its
        pin and label (a port that no device uses: its pin only)."""
        for n in trunks:
            y0, y1 = min(span[n] or [ytop - 2.0]) - 0.2, max(span[n] or [ytop]) + 0.2
            if n in self.ports:
                y1 = ytop
                self.box('m4pin', xt[n] - self.wd(n) / 2, ytop - 1.0, xt[n] + self.wd(n) / 2, ytop)
                self.top.shapes(self.li['m4txt']).insert(db.DText(n, db.DTrans(xt[n], ytop - 0.5)))
            self.box('m4', xt[n] - self.wd(n) / 2, y0, xt[n] + self.wd(n) / 2, y1)

    def check_whole(self, full):
        """Every device drawn whole: full(name) is how many pieces it must have."""
        wrong = ['%s (%d of %d)' % (n, self.drawn.get(n, 0), full(n)) for n in self.dev
                 if self.drawn.get(n, 0) != full(n)]
        assert not wrong, 'devices not drawn whole: %s' % ', '.join(wrong)


def write(block, root):
    """build/gds/<name>.gds and a small picture doc/<name>_layout.png."""
    cell = block.top
    os.makedirs(os.path.join(root, 'build', 'gds'), exist_ok=True)
    gds = os.path.join(root, 'build', 'gds', block.name + '.gds')
    cell.write(gds)
    bb = cell.dbbox()
    print('wrote %s, %.1f x %.1f um' % (os.path.relpath(gds, root), bb.width(), bb.height()))
    try:
        png_path = os.path.join(root, 'doc', block.name + '_layout.png')
        w = 600
        png(gds, png_path, w, max(200, int(w * bb.height() / bb.width())))
        print('wrote', os.path.relpath(png_path, root))
    except Exception as e:                               # the GDS is what matters
        print('no picture:', e)


def png(gds, path, width, height):
    """A small picture of a layout, in the kit's layer colours."""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(gds, True)
    lyp = os.path.join(os.environ.get('KLAYOUT_PATH', '').split(':')[0], 'tech', 'sg13g2.lyp')
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(path, width, height)
