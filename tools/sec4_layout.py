"""sec4 layout from the kit's PCells."""

import re

import pya

# Run by make layout: klayout -zz -rd out=build/gds/sec4.gds [-rd png=doc/sec4_layout.png] -r tools/sec4_layout.py
# with KLAYOUT_PATH pointing at the kit's klayout folder; -rd rev=3 (make layout3) draws revision 3, the cells of
# cells/rev3, with its banks read from there.
#
# Floorplan: rows of devices stacked bottom to top, each row mirrored about the centre line x = 0 with the
# halves swapped, so that every p-half shape has an n-half twin at -x. Each integrating node has a cluster of
# rows of its own, with its devices nearest the centre line: node 2's at the bottom (C2, then the NMOS row
# with the cascode and B2, then the PMOS row with the fold), node 1's at the top (R4, then the PMOS row with
# the loads, the NMOS row with the common gate and B1, then C1), so that no spine passes a node's capacitor
# row but the cmfb's e (its capacitor rows lie on top). Each transconductor's gate-node devices sit in its
# node's rows; the cmfb, the X sinks and R1/R3 lie between the two clusters. Devices bring their terminals to
# Metal2 bars over themselves, a Metal3 stub per net rises to the row's own Metal4 channel, and a net used in
# several rows climbs between its channels on a Metal5 spine near the centre line. Resistors hang from their
# row's top line with their node ends up; the nodes' tracks lie lowest in each channel with free tracks beside
# them, the lower half alternating from channel to channel. The rtune banks' switched branches (R4's, R1's and
# R3's) are joined inside their rows, bar to bar and to their switches, so that only the resistor's two ends
# and the switches' gates rise from them. Every wire is one straight rectangle.

REV = int(globals().get('rev', 2))
CELLS = 'cells/rev3' if REV == 3 else 'cells'
NM = 1000                                   # database units per um
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
top = ly.create_cell('sec4')
LAY = {'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0), 'Via1': (19, 0), 'Via2': (29, 0),
       'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
       'NWell': (31, 0), 'pSD': (14, 0), 'TopMetal1': (126, 0), 'Activ': (1, 0), 'Metal4.pin': (50, 2)}
L = {k: ly.layer(*v) for k, v in LAY.items()}
CUR = [top]                                 # the cell that shapes go into: a row's own while it is placed


def box(layer, x1, y1, x2, y2):
    CUR[0].shapes(L[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def um(v):
    return int(round(v * NM))


def pcell(name, x, y, **params):
    """Place one kit PCell with its origin at (x, y) and return its cell."""
    cell = ly.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})
    CUR[0].insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
    return cell


def shapes_of(cell, layer):
    return sorted((s.bbox() for s in cell.shapes(L[layer]).each()), key=lambda b: (b.left, b.bottom))


def via(layer, x, y):
    box(layer, x - 95, y - 95, x + 95, y + 95)


# ---------------------------------------------------------------- rows of devices
STUB = 700          # pitch of the Metal3 stubs in a device's slot
GAP = 500           # space between slots
BAR = 150           # half height of a Metal2 bar
TRACK = 600         # pitch of the Metal4 tracks in a channel
SPINE = 1000        # pitch of the Metal5 spines at the centre line
NODE_PITCH = 2000   # wider pitch of the nodes' spines next to it
NODES = ('n1', 'n2', 'b1', 'out')    # the high-impedance nodes, in the order of their spines out from the centre


class Row:
    """Devices side by side in a cell of their own, active bottoms at y0, their nets rising as Metal3 stubs
    to the channel above; slots on the right half mirror their stubs."""

    def __init__(self, y0, kind):
        self.y0, self.kind = y0, kind
        self.cell = ly.create_cell(f'row{len(ROWCELLS)}')
        ROWCELLS.append(self.cell)
        CUR[0] = self.cell
        self.x = STUB + GAP if kind in 'np' else 0      # the first slot carries the row's tap stub
        self.top = y0
        self.stubs = []                 # (net, x, ylow) in the row's own coordinates
        self.flip = False
        self.rtop = 0                   # length of the row's longest resistor bar, in um

    def slot(self, width, nets, bars, local=()):
        """Reserve a slot for a device of this width whose Metal2 bars (net -> list of y) need stubs; a local
        net gets its bar only."""
        order = [n for n in nets if n in bars and n not in local]
        w = max(width, STUB * len(order))
        x0 = self.x
        for n in local:
            for y in bars.get(n, []):
                box('Metal2', x0, y - BAR, x0 + w, y + BAR)
        for i, n in enumerate(order):
            xs = x0 + w - STUB // 2 - i * STUB if self.flip else x0 + STUB // 2 + i * STUB
            for y in bars[n]:
                box('Metal2', x0, y - BAR, x0 + w, y + BAR)
                via('Via2', xs, y)
            self.stubs.append((n, xs, min(bars[n]) - BAR))
        self.x = x0 + w + GAP
        return x0

    def mos(self, model, w, l, ng, d, g, s, local=()):
        """One MOS PCell: Metal2 bars for source (low), drain (high) and gate (below the poly strap); returns
        the drain bar's y and the slot's x span."""
        x0 = self.x
        cell = pcell(model, x0, self.y0, w=f'{w}u', l=f'{l}u', ng=ng)
        act = max(shapes_of(cell, 'Activ'), key=lambda b: b.area())
        ws = act.height()
        strips = sorted({(b.left + b.right) // 2 for b in shapes_of(cell, 'Metal1') if b.height() >= ws})
        gates = sorted({(b.left, b.right) for b in shapes_of(cell, 'GatPoly')})
        y0 = self.y0
        ys, yd, yg = y0 + 200, y0 + ws - 200, y0 - 330
        for i, xc in enumerate(strips):
            y = ys if i % 2 == 0 else yd
            box('Metal1', x0 + xc - 105, y - 145, x0 + xc + 105, y + 145)
            via('Via1', x0 + xc, y)
        # poly strap under the fingers with a contact on each
        gl = min(a for a, b in gates)
        gr = max(b for a, b in gates)
        cx = [(a + b) // 2 for a, b in gates]
        box('GatPoly', x0 + min(gl, cx[0] - 150), y0 - 510, x0 + max(gr, cx[-1] + 150), y0 - 180)
        for c in cx:
            box('Cont', x0 + c - 80, y0 - 410, x0 + c + 80, y0 - 250)
        m1l, m1r = x0 + min(cx) - 180, x0 + max(cx) + 180
        box('Metal1', m1l, y0 - 460, m1r, y0 - 200)
        via('Via1', (m1l + m1r) // 2, yg)
        bars = {}
        for n, y in ((g, yg), (s, ys), (d, yd)):
            bars.setdefault(n, []).append(y)
        x1 = self.slot(act.width(), [g, s, d], bars, local)
        self.top = max(self.top, y0 + ws + 300)
        return yd, x1, self.x - GAP

    def res(self, w, l, a, b):
        """One rppd bar, straight and hung from the row's top line: Metal2 bars on its top (a), next to the
        channel, and bottom (b) contacts."""
        x0 = self.x
        wn, ln = um(w), um(l)
        y0 = self.y0 + um(self.rtop) - ln
        pcell('rppd', x0 + 200, y0, w=f'{w}u', l=f'{l}u', b=0)
        for y in (y0 - 280, y0 + ln + 280):
            via('Via1', x0 + 200 + wn // 2, y)
        bars = {}
        for n, y in ((b, y0 - 280), (a, y0 + ln + 280)):
            bars.setdefault(n, []).append(y)
        self.slot(wn + 400, [a, b], bars)
        self.top = max(self.top, y0 + ln + 700)

    def chain(self, w, l, k, a, b, wsw, g, s):
        """One switched branch of a resistor bank: k bars (k odd) of l/k side by side, joined by Metal2 at
        alternate ends, node a's end on top next to the channel and the far end at the bottom, where a Metal2
        link joins it to its switch's drain (b, gate g, source s) in the slot beside it, on the outer side.
        Only node a rises to the channel: the branch's own nets get no stub and no track, so an off branch
        hanging from node a carries little wiring. A switch too wide for one finger under the row's top line
        (whose bars the link would cross) gets as many as it needs."""
        lp = round(l / k, 2)
        wn, ln = um(w), um(lp)
        y0 = self.y0 + um(self.rtop) - ln
        ybot, ytop = y0 - 280, y0 + ln + 280
        pitch = wn + 400 + GAP
        ng = 1
        while um(wsw / ng) > um(self.rtop) - 500:
            ng += 1
        if not self.flip:
            yd, sx0, sx1 = self.mos('nmos', wsw, 0.13, ng, b, g, s, local=(b,))
        xs = [self.x + (i if self.flip else k - 1 - i) * pitch for i in range(k)]     # piece i's slot
        self.x += k * pitch
        if self.flip:
            yd, sx0, sx1 = self.mos('nmos', wsw, 0.13, ng, b, g, s, local=(b,))
        for i, x0 in enumerate(xs):
            pcell('rppd', x0 + 200, y0, w=f'{w}u', l=f'{lp}u', b=0)
            for y in (ybot, ytop):
                via('Via1', x0 + 200 + wn // 2, y)
                box('Metal2', x0, y - BAR, x0 + wn + 400, y + BAR)
            if i + 1 < k:                           # to the next piece: at the bottom after an even piece
                y = ybot if i % 2 == 0 else ytop
                box('Metal2', min(x0, xs[i + 1]), y - BAR, max(x0, xs[i + 1]) + wn + 400, y + BAR)
        # node a: a stub from the first piece's top
        xa = xs[0] + wn + 400 - STUB // 2 if self.flip else xs[0] + STUB // 2
        via('Via2', xa, ytop)
        self.stubs.append((a, xa, ytop - BAR))
        # the far end down (or up) its own piece to the drain's height, then across to the drain bar
        xe = xs[-1] + 200 + wn // 2
        box('Metal2', xe - BAR, min(ybot, yd) - BAR, xe + BAR, max(ybot, yd) + BAR)
        box('Metal2', min(xe, sx0, sx1), yd - BAR, max(xe, sx0, sx1), yd + BAR)
        self.top = max(self.top, y0 + ln + 700)

    def cap(self, w, t, b):
        """One square cmim: a Metal5 tab and stack under its lower left corner for the bottom plate (b),
        a TopMetal1 strap up to a stack over the plate for the top plate (t), next to the channel; both rise as
        Metal3 stubs."""
        x0, y0, wn = self.x, self.y0, um(w)
        plate = shapes_of(pcell('cmim', x0 + 1400, y0, w=f'{w}u', l=f'{w}u'), 'TopMetal1')[0]
        box('Metal5', x0, y0 - 1700, x0 + 1400, y0 - 600)
        xb, xt = x0 + 400, x0 + 1400 + wn // 2
        pcell('via_stack', xb, y0 - 1250, b_layer='Metal3', t_layer='Metal5')
        yt = y0 + wn + 3100
        pcell('via_stack', xt, yt, b_layer='Metal3', t_layer='TopMetal1')
        box('TopMetal1', xt - 820, y0 + (plate.bottom if plate.width() < 1640 else wn // 2), xt + 820, yt)
        self.stubs += [(b, xb, y0 - 1550), (t, xt, yt - 300)]
        self.x = x0 + wn + 2000 + GAP
        self.top = max(self.top, yt + 900)

    def space(self, width):
        """An empty slot: the way through a row of capacitors for the spines that pass it."""
        self.x += width + GAP

    def taps(self, net):
        """Substrate or well tap along the row, under the gate straps, with a stub at each end."""
        self.x += STUB + GAP
        x1, x2 = 0, self.x - GAP
        ytap = self.y0 - 1900
        if self.kind == 'p':
            pcell('ntap1', x1, ytap, w=f'{x2 / NM}u', l='1u')
            box('NWell', x1 - 400, ytap - 400, x2 + 400, self.top + 100)
            box('pSD', x1 + STUB + GAP - 180, self.y0 - 300, x2 - STUB - GAP + 180, self.top)
            yb = ytap + 500
        else:
            pcell('ptap1', x1, ytap, w=f'{x2 / NM}u', l='0.5u')
            yb = ytap + 250
        for x in range(x1 + 600, x2 - 400, 2000):
            via('Via1', x, yb)
        box('Metal2', x1, yb - BAR, x2, yb + BAR)
        for xs in (x1 + STUB // 2, x2 - STUB // 2):
            via('Via2', xs, yb)
            self.stubs.append((net, xs, yb - BAR))


ROWCELLS = []
TRACKS = {}         # net -> [(y, lo, hi)] of its Metal4 tracks, in the top cell


def pack(items, space):
    """Left-edge packing of (key, lo, hi, height): each item takes the first height free tracks."""
    ends, where = [], {}
    for key, lo, hi, h in sorted(items, key=lambda t: t[1]):
        k = 0
        while any(k + j < len(ends) and ends[k + j] + space > lo for j in range(h)):
            k += 1
        ends += [-10 ** 9] * (k + h - len(ends))
        for j in range(h):
            ends[k + j] = hi
        where[key] = k
    return where, len(ends)


def channel(r, dx, spines):
    """Metal4 tracks above a finished row, one per net, packed with each net of one half just under its twin
    (a node's two apart, with a free track below, between and above), the lower half alternating by row;
    returns the channel's top."""
    CUR[0] = top
    spans = {}
    for n, x, yl in r.stubs:
        lo, hi = spans.get(n, (x + dx, x + dx))
        spans[n] = (min(lo, x + dx, spines.get(n, lo)), max(hi, x + dx, spines.get(n, hi)))
    spans = {n: (lo - 150, max(hi, lo + 850) + 150) for n, (lo, hi) in spans.items()}
    items, seen = [], set()
    for n, (lo, hi) in spans.items():
        t = twin(n)
        if n in seen:
            continue
        if t in spans:
            seen.add(t)
            lo2, hi2 = spans[t]
            items.append(((n, t) if n < t else (t, n), min(lo, lo2), max(hi, hi2), 5 if n[:-1] in NODES else 2))
        else:
            items.append(((n,), lo, hi, 1))
    # the nodes' tracks lowest, nearest their devices
    where, count = pack([t for t in items if t[3] == 5], 300)
    rest, more = pack([t for t in items if t[3] != 5], 300)
    where.update({key: k + count for key, k in rest.items()})
    count += more
    ych = r.top + 700
    level = {}
    low = 'pn'[len(ROWCELLS) % 2]   # the half whose track lies lower alternates from channel to channel
    for key, k in where.items():
        for j, n in enumerate(sorted(key, key=lambda m: m[-1] != low)):
            level[n] = k + (2 * j + 1 if n[:-1] in NODES else j)    # a node's tracks with a free track above each
    for n, (lo, hi) in spans.items():
        yt = ych + 300 + level[n] * TRACK
        box('Metal4', lo, yt - 150, hi, yt + 150)
        TRACKS.setdefault(n, []).append((yt, lo, hi))
    for n, x, yl in r.stubs:
        yt = ych + 300 + level[n] * TRACK
        box('Metal3', x + dx - 150, yl, x + dx + 150, yt + 150)
        via('Via3', x + dx, yt)
    return ych + count * TRACK + 300


def twin(n):
    """The other half's name of a per-half net, or None."""
    return HALVES.get(n)


HALVES = {}


def spines_and_ports(spines, ports, ytop):
    """The Metal5 spines that join a net's channels, and the port labels on a track (a port that no
    device uses gets a Metal4 piece of its own above the cell)."""
    for n, x in spines.items():
        ys = [y for y, lo, hi in TRACKS[n]]
        box('Metal5', x - 150, min(ys) - 150, x + 150, max(ys) + 150)
        for y in ys:
            via('Via4', x, y)
    for k, n in enumerate(n for n in ports if n not in TRACKS):
        TRACKS[n] = [(ytop + 300, -k * 2000 - 1000, -k * 2000)]
        box('Metal4', -k * 2000 - 1000, ytop + 150, -k * 2000, ytop + 450)
    for n in ports:
        y, lo, hi = TRACKS[n][0]
        x = spines.get(n, lo + 300)
        box('Metal4.pin', x - 150, y - 150, x + 150, y + 150)
        top.shapes(L['Metal4.pin']).insert(pya.Text(n, pya.Trans(x, y)))


# ---------------------------------------------------------------- the section
def fmt(dev, h):
    """A device template with its nets in half h ({h} -> p or n)."""
    return tuple(v.format(h=h) if isinstance(v, str) and len(v) > 1 or v == '{h}' else v for v in dev)


def mirror(left):
    """The right half of a row: the left half's slots in reverse order with the halves swapped."""
    return [({'p': 'n', 'n': 'p'}.get(h), d) for h, d in reversed(left)]


def pair(model, w, l, ng, d, g, s):
    """The two halves' copies of one device, for a row's left half: one finger group of each half; the
    mirror adds the rest, so the row reads A B ... B A with the halves interdigitated."""
    ws = round(w / ng, 2)                           # finger widths on the 10 nm grid
    a, b = (ng + 1) // 2, ng // 2
    out = [('p', (model, round(ws * a, 3), l, a, d, g, s))]
    if b:
        out.append(('n', (model, round(ws * b, 3), l, b, d, g, s)))
    return out


def branch(w, l, a, b):
    """One resistor of each half in four series pieces, left half A0 B2 B3 A1 and so B1 A3 A2 B0 on
    the right: common centroid at the centre line and mirrored."""
    lp = round(l / 4, 2)
    node = [a, b + '{h}1', b + '{h}2', b + '{h}3', b]
    piece = [('r', w, lp, node[i], node[i + 1]) for i in range(4)]
    return [('p', piece[0]), ('n', piece[2]), ('n', piece[3]), ('p', piece[1])]


def base(w, l, a, b):
    """The main bar of a resistor of each half as two parallel bars of half the width, A B B A at the centre:
    common centroid with no more contact heads in series."""
    return [(h, ('r', w / 2, l, a.format(h=h), b.format(h=h))) for h in 'pnnp']


def capbank(name):
    """The units of a capacitor bank as cells/NAME.spice has them: (side, bottom net) and switch widths."""
    text = open(f'{CELLS}/{name}.spice').read()
    caps = [(float(s), 'vss' if p == 'vss' else f'q{name[-1]}{p[1]}{{h}}')
            for p, s in re.findall(r'^xc\d \S+ (\S+) cap_cmim w=([\d.]+)u', text, re.M)]
    switches = [float(s) for s in re.findall(r'^xs\d \S+ \S+ \S+ \S+ sg13_lv_nmos w=([\d.]+)u', text, re.M)]
    return caps, switches


def rbank(name):
    """Each resistor of a resistor bank as cells/NAME.spice has it: bars (w, l), main bar first, and the
    switch widths."""
    text = open(f'{CELLS}/{name}.spice').read()
    return {r: ([(float(w), float(l)) for w, l in re.findall(rf'^x{r}\d \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u', text, re.M)],
                [float(w) for w in re.findall(rf'^xs{r}\d \S+ \S+ \S+ \S+ sg13_lv_nmos w=([\d.]+)u', text, re.M)])
            for r in ('r4', 'r1', 'r3')}


def r4c(name):
    """R4's unswitched segment (revision 3), as a bar the kit can draw: l at least Rppd.e's 0.5 um, the same
    squares."""
    text = open(f'{CELLS}/{name}.spice').read()
    w, l = (float(v) for v in re.search(r'^xr4c \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u', text, re.M).groups())
    return (round(w * 0.5 / l, 2), 0.5) if l < 0.5 else (w, l)


RB = rbank('rbank_s4')
C1, SW1 = capbank('capbank_s4c1')
C2, SW2 = capbank('capbank_s4c2')
DUMMY = [(None, ('r', 0.5, 12.0, 'vss', 'vss'))]    # shorted dummy bar at a resistor row's ends

# each row: (kind, left half, centre); the right half is the left half mirrored. Node 2's cluster is the
# bottom of the stack (C2, then its NMOS and PMOS rows) and node 1's the top (R4, its PMOS and NMOS rows, then
# C1), so that no spine passes a node's capacitor row but the cmfb's e; each node's devices sit nearest the
# centre line of their rows, and the gate nodes' devices of each transconductor sit in its node's rows.
CMFB_CAP = ('c', [(None, ('c', 55, 'e', 'vss'))], [(None, ('s',))])
ROWS = [
    # C2 at node 2; C2's halves swap sides, so each half's capacitors share the array's centre
    ('c', [('n', ('c', s, 'n2{h}', q)) for s, q in C2], [(None, ('s',))]),
    # node 2's NMOS: C2's switches, B2's sink, Gm3's common gate and gate diode, then the cascode into node 2
    # and B2 with its gate on node 2 nearest the centre line
    ('n', [d for i, w in enumerate(SW2) for d in pair('n', w, 0.13, 1, f'q2{i}{{h}}', f'ct{i}', 'vss')]
     + pair('n', 335, 0.5, 34, 'out{h}', 'vbl', 'vss') + pair('n', 1.2, 0.13, 1, 'g3{h}', 'g3{h}', 'vss')
     + pair('n', 28, 0.13, 7, 'd1{h}', 'g3{h}', 'x3{h}')
     + pair('n', 45, 1, 6, 'n2{h}', 'vrl', 's7{h}') + pair('n', 150, 0.5, 15, 'vdd', 'n2{h}', 'out{h}'), []),
    # node 2's PMOS: Gm3's gate-node source and feedback, the fold diode, then the fold output into node 2
    ('p', pair('p', 10, 1, 2, 'g3{h}', 'vbp', 'vdd') + pair('p', 5, 0.26, 1, 'g3{h}', 'd1{h}', 'vdd')
     + pair('p', 40, 0.26, 8, 'd1{h}', 'd1{h}', 'vdd') + pair('p', 40, 0.26, 8, 'n2{h}', 'd1{h}', 'vdd'), []),
    # the cmfb: its NMOS with the node-1 load bias, and its PMOS (pair split A B B A)
    ('n', [], [(None, d) for d in [('n', 2, 1, 1, 'dt', 'ibias', 'vss'),              # tail bias input
                                   ('n', 5, 0.5, 1, 'da', 'da', 'vss'),               # mirror diode
                                   ('n', 8, 1, 2, 'dl', 'vbn', 'vss'),                # node-1 load bias
                                   ('n', 5, 0.5, 1, 'e', 'da', 'vss'),                # mirror output
                                   ('n', 17.5, 0.5, 2, 'ctl', 'e', 'vss')]]),         # output current
    ('p', [], [(None, d) for d in [('p', 20, 1, 2, 'dt', 'dt', 'vdd'),                # tail mirror diode
                                   ('p', 20, 1, 2, 'tail', 'dt', 'vdd'),              # tail
                                   ('p', 20, 0.5, 2, 'da', 'cm', 'tail'),
                                   ('p', 20, 0.5, 2, 'e', 'vref', 'tail'),
                                   ('p', 20, 0.5, 2, 'e', 'vref', 'tail'),
                                   ('p', 20, 0.5, 2, 'da', 'cm', 'tail')]]),
    # the X3 and node-2 sinks of Gm3 on one bias line
    ('n', pair('n', 190, 1, 27, 's7{h}', 'vbx', 'vss') + pair('n', 238, 1, 34, 'x3{h}', 'vbx', 'vss'), []),
    # the cmfb's sensing pair, and R1 from the input into X1 and R3 from B1 into X3, between the two X
    # sinks: each half's switched branches as serpentines beside their switches, as R4's, so that an off
    # branch, which hangs from the input or B1, carries no channel track; R3's nearer the centre line, so
    # that B1's track stays short, and in each resistor the longest branch outermost
    ('r', DUMMY + branch(0.5, 40, 'cm{h}', 'cm')
     + [('p', ('b', w, l, k, a, f'{r}s{i}{{h}}', ws, f'rtb{i}', b))
        for r, a, b in (('r1', 'in{h}', 'x1{h}'), ('r3', 'b1{h}', 'x3{h}'))
        for i, ((w, l), ws, k) in enumerate(zip(RB[r][0][1:], RB[r][1], (5, 3, 1)))],
     base(*RB['r1'][0][0], 'in{h}', 'x1{h}') + base(*RB['r3'][0][0], 'b1{h}', 'x3{h}')),
    # Gm1's X sink and its flat share, and B1's sink
    ('n', pair('n', 100, 0.5, 10, 'b1{h}', 'vbl', 'vss') + pair('n', 280, 1, 40, 'x1{h}', 'vbx', 'vss')
     + pair('n', 70, 0.5, 7, 'x1{h}', 'vbl', 'vss'), []),
    # R4 from node 1 to the output, node 1's ends on top: each half's switched branch as one serpentine
    # beside its switch, mirrored, so that an off branch, which hangs from node 1, carries no channel
    # track; an odd number of bars puts the far end at the bottom next to the switch, the longest branch
    # outermost so that node 1's track stays short
    ('r', DUMMY
     + [('p', ('b', w, l, k, 'n1{h}', f'r4s{i}{{h}}', ws, f'rtb{i}', 'out{h}'))
        for i, ((w, l), ws, k) in enumerate(zip(RB['r4'][0][1:], RB['r4'][1], (5, 3, 1)))],
     base(*RB['r4'][0][0], 'n1{h}', 'out{h}')),
    # node 1's PMOS: the load mirror and cmfb output diodes split to the row's ends, Gm1's replica and
    # gate-node sources, then the node-1 loads nearest the centre line
    ('p', [(None, ('p', 7, 0.5, 1, 'dl', 'dl', 'vdd')), (None, ('p', 4, 0.5, 1, 'ctl', 'ctl', 'vdd'))]
     + pair('p', 2, 0.13, 1, 'd2{h}', 'd2{h}', 'vdd') + pair('p', 2, 0.13, 1, 'g1{h}', 'd2{h}', 'vdd')
     + pair('p', 10, 1, 2, 'g1{h}', 'vbp', 'vdd')
     + pair('p', 48, 0.5, 6, 'n1{h}', 'ctl', 'vdd') + pair('p', 80, 0.5, 8, 'n1{h}', 'dl', 'vdd'), []),
    # node 1's NMOS: C1's switches, Gm1's gate diode and replica, then B1 with its gate on node 1
    # and the common gate into node 1 nearest the centre line
    ('n', [d for i, w in enumerate(SW1) for d in pair('n', w, 0.13, 1, f'q1{i}{{h}}', f'ct{i}', 'vss')]
     + pair('n', 1.2, 0.13, 1, 'g1{h}', 'g1{h}', 'vss')
     + pair('n', 3.5, 0.13, 1, 'd2{h}', 'g1{h}', 'x1{h}')
     + pair('n', 40, 0.5, 8, 'vdd', 'n1{h}', 'b1{h}') + pair('n', 28, 0.13, 7, 'n1{h}', 'g1{h}', 'x1{h}'), []),
    # C1 at node 1, each half's units mirrored, at the top of node 1's cluster
    ('c', [('p', ('c', s, 'n1{h}', q)) for s, q in C1], [(None, ('s',))]),
    # the cmfb's dominant-pole capacitor, eight 55 um squares (one square of the same area is over MIM.g's
    # 5625 um2), on top, where only its own net passes node 1's capacitor row
    CMFB_CAP, CMFB_CAP, CMFB_CAP, CMFB_CAP,
]
PORTS = ['inp', 'inn', 'outp', 'outn', 'cmp', 'cmn', 'ct0', 'ct1', 'ct2', 'rt0', 'rt1', 'rt2', 'rtb0', 'rtb1',
         'rtb2', 'ibias', 'vbn', 'vbp', 'vbx', 'vbl', 'vref', 'vrl', 'vdd', 'vss']

# revision 3 in the same floorplan. Gm3's fold is cascoded (xp6, its wide-swing gate xp7 with xm9 and C7) and its
# node-2 sink cascode regulated (xm8 driven by xm10, xp8 and C10), and node 1's loads are 1 um long; C7 and C10
# sit with C2, outside its units, so that no spine passes a node's capacitor row; xm9 mirrors the X sinks' line in
# their row. Gm1's replica folds through xd and xe, its X sink is one device on vbs; R4 gets its unswitched segment
# R4c from node 1 to R4m, where the main bar and the branches hang, nearest the centre line (R4's main bar around
# it, A B [C D D C] B A).
if REV == 3:
    assert [r[0] for r in ROWS] == list('cnpnpnrnrpnccccc')
    R4M = base(*RB['r4'][0][0], 'r4m{h}', 'out{h}')
    ROWS = [
        # C2 at node 2 with C7 and C10 outermost
        ('c', [('n', ('c', 14, 'vbc{h}', 'vdd')), ('n', ('c', 14, 'vbcn{h}', 'vss'))]
         + [('n', ('c', s, 'n2{h}', q)) for s, q in C2], [(None, ('s',))]),
        # node 2's NMOS: C2's switches, B2's sink, the regulating xm10, Gm3's gate diode and common gate, then
        # the cascode into node 2 and B2 with its gate on node 2 nearest the centre line
        ('n', [d for i, w in enumerate(SW2) for d in pair('n', w, 0.13, 1, f'q2{i}{{h}}', f'ct{i}', 'vss')]
         + pair('n', 550, 0.5, 55, 'out{h}', 'vbl', 'vss') + pair('n', 11, 1.5, 1, 'vbcn{h}', 's7{h}', 'vss')
         + pair('n', 1.2, 0.13, 1, 'g3{h}', 'g3{h}', 'vss') + pair('n', 28, 0.13, 7, 'd1{h}', 'g3{h}', 'x3{h}')
         + pair('n', 80, 0.26, 16, 'n2{h}', 'vbcn{h}', 's7{h}') + pair('n', 90, 0.35, 9, 'vdd', 'n2{h}', 'out{h}'),
         []),
        # node 2's PMOS: Gm3's gate-node source, xm10's load and the cascode's gate diode, the feedback and the
        # fold diode, then the fold output and its cascode into node 2
        ('p', pair('p', 12, 1, 2, 'g3{h}', 'vbp', 'vdd') + pair('p', 1, 0.5, 1, 'vbcn{h}', 'vbp', 'vdd')
         + pair('p', 1.27, 0.26, 1, 'vbc{h}', 'vbc{h}', 'vdd') + pair('p', 15, 0.26, 3, 'g3{h}', 'd1{h}', 'vdd')
         + pair('p', 120, 0.26, 24, 'd1{h}', 'd1{h}', 'vdd') + pair('p', 120, 0.26, 24, 'c3{h}', 'd1{h}', 'vdd')
         + pair('p', 200, 0.35, 40, 'n2{h}', 'vbc{h}', 'c3{h}'), []),
        ROWS[3], ROWS[4],                       # the cmfb
        # the cascode gate's sink and the node-2 and X3 sinks of Gm3 on one bias line
        ('n', pair('n', 20, 1, 2, 'vbc{h}', 'vbx', 'vss') + pair('n', 266, 1, 38, 's7{h}', 'vbx', 'vss')
         + pair('n', 329, 1, 47, 'x3{h}', 'vbx', 'vss'), []),
        ROWS[6],                                # the cmfb's sensing pair, R1 and R3
        # B1's sink and Gm1's X sink
        ('n', pair('n', 100, 0.5, 10, 'b1{h}', 'vbl', 'vss') + pair('n', 630, 1, 63, 'x1{h}', 'vbs', 'vss'), []),
        # R4 as in revision 2, its branches and main bar from R4m, R4c at the centre
        ('r', DUMMY
         + [('p', ('b', w, l, k, 'r4m{h}', f'r4s{i}{{h}}', ws, f'rtb{i}', 'out{h}'))
            for i, ((w, l), ws, k) in enumerate(zip(RB['r4'][0][1:], RB['r4'][1], (5, 3, 1)))],
         R4M[:2] + base(*r4c('rbank_s4'), 'n1{h}', 'r4m{h}') + R4M[2:]),
        # node 1's PMOS: the load mirror and cmfb output diodes at the row's ends, Gm1's replica and gate-node
        # sources, then the node-1 loads nearest the centre line
        ('p', [(None, ('p', 14, 1, 2, 'dl', 'dl', 'vdd')), (None, ('p', 4, 0.5, 1, 'ctl', 'ctl', 'vdd'))]
         + pair('p', 12, 1, 2, 'd2{h}', 'vbp', 'vdd') + pair('p', 12, 1, 2, 'g1{h}', 'vbp', 'vdd')
         + pair('p', 12, 1, 2, 'g1{h}', 'vbp', 'vdd')
         + pair('p', 96, 1, 12, 'n1{h}', 'ctl', 'vdd') + pair('p', 160, 1, 16, 'n1{h}', 'dl', 'vdd'), []),
        # node 1's NMOS: C1's switches, the replica's fold pair xd and xe, Gm1's gate diode and replica, then B1
        # with its gate on node 1 and the common gate into node 1 nearest the centre line
        ('n', [d for i, w in enumerate(SW1) for d in pair('n', w, 0.13, 1, f'q1{i}{{h}}', f'ct{i}', 'vss')]
         + pair('n', 2, 0.5, 1, 'd2{h}', 'd2{h}', 'vss') + pair('n', 2, 0.5, 1, 'g1{h}', 'd2{h}', 'vss')
         + pair('n', 1.2, 0.13, 1, 'g1{h}', 'g1{h}', 'vss')
         + pair('n', 3.5, 0.13, 1, 'd2{h}', 'g1{h}', 'x1{h}')
         + pair('n', 40, 0.5, 8, 'vdd', 'n1{h}', 'b1{h}') + pair('n', 28, 0.13, 7, 'n1{h}', 'g1{h}', 'x1{h}'), []),
        ROWS[11],                               # C1
        CMFB_CAP, CMFB_CAP, CMFB_CAP, CMFB_CAP,
    ]
    PORTS = PORTS[:-2] + ['vbs'] + PORTS[-2:]


def build(rows, ports):
    """Place the rows bottom to top, each centred on x = 0 with its channel, then the spines and labels."""
    placed = []
    for kind, left, centre in rows:
        slots = [(h, fmt(d, h or '')) for h, d in left] + [(h, d) for h, d in centre] \
            + [(h, fmt(d, h or '')) for h, d in mirror(left)]
        placed.append((kind, slots, len(left) + len(centre)))
    for kind, left, centre in rows:
        for h, d in left:
            for v in d:
                if isinstance(v, str) and '{h}' in v:
                    HALVES[v.format(h='p')], HALVES[v.format(h='n')] = v.format(h='n'), v.format(h='p')
    nets = [{n for h, d in s for n in d[1:] if isinstance(n, str)} | {'vdd' if k == 'p' else 'vss'}
            for k, s, _ in placed]
    multi = {n for s in nets for n in s if sum(n in t for t in nets) > 1}
    shared = sorted(n for n in multi if twin(n) is None)
    halves = sorted(n for n in multi if twin(n) and n.endswith('p'))
    # vss at the centre line between the halves, the nodes' spines next to it at a wide pitch, then the nets
    # that pass through a row of capacitors (so that its gap stays narrow), then the rest; each p net's spine
    # mirrored by its twin's, and the shared nets in pairs on either side
    rows_of = {n: [i for i, t in enumerate(nets) if n in t] for n in multi}
    caps = [i for i, (kind, _, _) in enumerate(placed) if kind == 'c']
    passes = {n for n, rs in rows_of.items() if any(rs[0] < i <= rs[-1] for i in caps)}
    nodes = sorted((n for n in halves if n[:-1] in NODES), key=lambda n: NODES.index(n[:-1]))
    others = [n for n in halves + shared if n not in nodes and n != 'vss']
    spines, x = {'vss': 0}, 0
    for group, pitch in (([n for n in others if n in passes], SPINE), (nodes, NODE_PITCH),
                         ([n for n in others if n not in passes], SPINE)):
        single = []
        for n in group:
            if twin(n) or single:
                x += pitch
                spines[n], spines[twin(n) or single.pop()] = -x, x
            else:
                single.append(n)
        for n in single:
            x += pitch
            spines[n] = x
    y = 0
    for i, (kind, slots, nright) in enumerate(placed):
        r = Row(y + 2600, kind)
        r.rtop = max([d[2] for h, d in slots if d[0] == 'r'] + [round(d[2] / d[3], 2) for h, d in slots
                                                                 if d[0] == 'b'] + [0])
        # a row of capacitors leaves room for the spines that pass through it
        passing = [abs(x) for n, x in spines.items() if rows_of[n][0] < i <= rows_of[n][-1]]
        gap = 2 * (max(passing) + SPINE) if passing else 0
        for j, (h, d) in enumerate(slots):
            r.flip = j >= nright
            {'r': lambda: r.res(*d[1:]), 'c': lambda: r.cap(*d[1:]), 's': lambda: r.space(gap),
             'b': lambda: r.chain(*d[1:])}.get(
                d[0], lambda: r.mos({'n': 'nmos', 'p': 'pmos'}[d[0]], *d[1:]))()
        if kind != 'c':
            r.taps('vdd' if kind == 'p' else 'vss')
        dx = -(r.x // 10) * 5
        top.insert(pya.CellInstArray(r.cell.cell_index(), pya.Trans(dx, 0)))
        y = channel(r, dx, spines)
    spines_and_ports({n: x for n, x in spines.items() if len(TRACKS.get(n, [])) > 1}, ports, y)


build(ROWS, PORTS)
top.flatten(True)
ly.write(out)


def picture(path):
    """A small PNG of the drawn cell, with a tEXt chunk naming the run that made it."""
    import os
    import struct
    import zlib
    view = pya.LayoutView()
    view.load_layout(out)
    view.load_layer_props(os.environ['KLAYOUT_PATH'] + '/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 500, 700)
    data = open(path, 'rb').read()
    text = b'Comment\0sec4 layout, drawn by tools/sec4_layout.py in make layout'
    chunk = struct.pack('>I', len(text)) + b'tEXt' + text + struct.pack('>I', zlib.crc32(b'tEXt' + text))
    open(path, 'wb').write(data[:33] + chunk + data[33:])


if 'png' in globals():
    picture(png)
