#!/usr/bin/env python3
"""Draws mlrow (16 camcell + mlsa, spice/mlrow.sp) or the replica row mlrep (spice/mlrep.sp:
camcell_weak at bits 15 and 14) on IHP SG13G2 with the kit's device PCells.

Usage: $PYTHON_EXE layout/mlrow.py OUT.gds [OUT.png]    (OUT named mlrow.gds or mlrep.gds)

Style: a small channel router, the same for both blocks. Each block has device rows (nmos, then
pmos mirrored); in row coordinates every gate leaves downwards through a poly contact and every
source/drain upwards, each on its own vertical Metal2 stub, to a horizontal Metal3 track of its net in
the channel beside the row (a net with tracks in one channel alone may take Metal1 on the same
grid). In camcell a net with tracks in several channels is joined by a vertical Metal4 column. In
mlsa (split mode) a net's terminals in a channel are cut into short pieces where they lie apart,
and every piece climbs on its own Metal4 column to the net's hub: its full-width rail, or its own
Metal5 line; the pairs' Metal5 lines are nested as mirror images. That keeps mlsa's channels to 14
tracks, under camcell's height, so the row pitch is the cell's.
Ports that cross a camcell (BL, BLB, SL, SLB) are full-height Metal4 columns; WL, VDD and VSS are
full-width Metal3 tracks, and the matchline runs on Metal5 above its own short Metal3 track and on
into mlsa, so cells abut into the row and rows stack into the array at the cell's height. The
sense amplifier's ports (PRE_B, STROBE, VREF, MATCH) run on Metal3 to the row's east edge, and the
supplies end on two Metal4 straps there (their width is argued at STRAP_W).
Neighbours that share a net of the same width share their diffusion strip (Dev share=True), and a
net wired by such a strip alone (camcell n1, n2; mlsa s1, s2) gets no metal.
Device sizes are the schematics' (spice/camcell.sp, spice/camcell_weak.sp, spice/mlsa.sp), where
the reasons stand. Only the drawing of a few mlsa devices differs, each as two parallel halves that
LVS merges back: XM1, XM2 and XMT as two devices (common centroid, split tail), and XM3 to XM6 and
XMB2P folded into two fingers (shared drain, lower row) where the schematic has one.
"""
import os
import sys

PY = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PY, PY + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

LAY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
       "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
       "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0)}
PIN = {"Metal3": (30, 2), "Metal4": (50, 2)}
TXT = {"Metal3": (30, 25), "Metal4": (50, 25)}
PITCH = 0.42        # Metal2..4 track pitch: 0.20 wide + 0.21 space (M2.b..M4.b), on the 5 nm grid
YG = -0.45          # gate contact centre below the active edge (Cnt on poly 0.37 from Activ)
GAP = 0.30          # Activ to Activ between devices (Act.b 0.21; keeps M1/M2 pads 0.39 apart)
TAPGAP = 0.45       # tap active to a device active (pSD/nSD and NWell margins)
STUB = 0.45         # pad to first track (Metal2 stub 0.435 + STUB long at least: M2.d 0.144 um2)
EDGE = 0.25         # outer track to the channel's edge: 0.3 between tracks of abutting channels

ly = db.Layout()
ly.dbu = 0.001
LI = {k: ly.layer(*v) for k, v in LAY.items()}
_variants = {}


def g5(v):
    """Snap a coordinate in um to the 5 nm grid, in dbu."""
    return int(round(v * 200.0)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LI[layer]).insert(db.Box(g5(min(x1, x2)), g5(min(y1, y2)), g5(max(x1, x2)), g5(max(y1, y2))))


def label(cell, layer, x, y, text):
    """A port: text and a small pin box on metal, in the given (top) cell."""
    cell.shapes(ly.layer(*PIN[layer])).insert(db.Box(g5(x - 0.1), g5(y - 0.1), g5(x + 0.1), g5(y + 0.1)))
    cell.shapes(ly.layer(*TXT[layer])).insert(db.Text(text, db.Trans(g5(x), g5(y))))


def pcell(kind, **p):
    key = (kind, tuple(sorted(p.items())))
    if key not in _variants:
        _variants[key] = ly.create_cell(kind, "SG13_dev", p)
    return _variants[key]


def boxes(cell, layer):
    out = set()
    for s in cell.each_shape(LI[layer]):
        if s.is_box():
            b = s.box
            out.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return sorted(out)


class Dev:
    """One device in row coordinates: active from y = 0 up, gates leave downwards.
    nets: for a MOS, source/drain strip nets left to right and the gate net; for a tap, its net.
    share: the device's left strip is the previous device's right strip (one diffusion: same width,
    same net; the two PCells overlap there exactly)."""

    def __init__(self, name, kind, nets, w=0.0, l=0.13, ng=1, share=False):
        self.name, self.kind, self.nets, self.w, self.l, self.ng = name, kind, nets, w, l, ng
        self.share = share
        if kind in ("nmos", "pmos"):
            self.cell = pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=ng)
        elif kind == "ptap1":
            self.cell = pcell("ptap1", w=0.5e-6, l=0.5e-6)  # Act.d, pSD.k areas
        else:  # its nBuLay 1 um wide both ways (NBL.a)
            self.cell = pcell("ntap1", w=1.0e-6, l=0.6e-6)
        act = boxes(self.cell, "Activ")
        self.x0 = min(b[0] for b in act)
        self.x1 = max(b[2] for b in act)
        self.top = max(b[3] for b in act)

    def terminals(self):
        """(x, y, 'sd' or 'g', net, poly box) in the device's own coordinates."""
        m1 = [b for b in boxes(self.cell, "Metal1")]
        cont = boxes(self.cell, "Cont")
        # source/drain strips: Metal1 boxes holding a contact, one per x
        strips = {}
        for b in m1:
            if any(c[0] >= b[0] and c[2] <= b[2] and c[1] >= b[1] and c[3] <= b[3] for c in cont):
                cx = round((b[0] + b[2]) / 2, 3)
                if cx not in strips or (b[3] - b[1]) > (strips[cx][3] - strips[cx][1]):
                    strips[cx] = b
        out = []
        if self.kind in ("ptap1", "ntap1"):
            b = list(strips.values())[0] if self.kind == "ptap1" else max(m1, key=lambda b: b[2] - b[0])
            out.append(((b[0] + b[2]) / 2, (b[1] + b[3]) / 2, "sd", self.nets[0], None))
            return out
        sd_nets, gnet = self.nets[:-1], self.nets[-1]
        xs = sorted(strips)
        # a broken PCell (no contacts: fingers under 0.3 um off the 10 nm grid) stops the script
        assert len(xs) == len(sd_nets), (self.name, xs)
        for x, n in zip(xs, sd_nets):
            b = strips[x]
            out.append((x, (b[1] + b[3]) / 2, "sd", n, None))
        for p in boxes(self.cell, "GatPoly"):
            out.append(((p[0] + p[2]) / 2, YG, "g", gnet, p))
        return out


def place(devs, x=0.0):
    """Offsets of a row's devices (left to right, the given gaps or a shared strip) and its end."""
    row = []
    for i, d in enumerate(devs):
        if i and d.share:
            p, pxo = row[-1]
            assert p.w == d.w and p.nets[-2] == d.nets[0], (p.name, d.name)
            right = max(t[0] for t in p.terminals() if t[2] == "sd")
            xo = pxo + right - min(t[0] for t in d.terminals() if t[2] == "sd")
        else:
            if i:
                x += TAPGAP if ("tap" in d.kind) != ("tap" in devs[i - 1].kind) else GAP
            xo = x - d.x0
        row.append((d, xo))
        x = xo + d.x1
    return row, x


def base(n):
    """The real net of a piece (net@...) or of a shield track (net#...)."""
    return n.split("#")[0].split("@")[0]


def split_pieces(terms, full, pairs, east, gap, X, whole=()):
    """Renames each terminal's net to its piece: the net's terminals in one channel, cut where
    they lie more than `gap` apart. A net's terminals on its own full-width track stay whole, and
    so do a net's terminals in one channel when it has no other, or when it is in `whole`.
    Returns the terminals, the pairs and east ports of pieces, and each joined net's hub."""
    out, byn = [], {}
    for t in terms:
        byn.setdefault((t[0], t[1], t[5]), []).append(t)
    pieces, nch = {}, {}
    for (r, k, n) in byn:
        nch[n] = nch.get(n, 0) + 1
    for (r, k, n), ts in sorted(byn.items(), key=lambda kv: str(kv[0])):
        if n in full.get((r, k), []):
            out += ts
            continue
        ts = sorted(ts, key=lambda t: t[2])
        grp = [[ts[0]]]
        for t in ts[1:]:  # a net in one channel alone stays one track (no column, no Metal5)
            if t[2] - grp[-1][-1][2] <= gap or nch[n] == 1 or n in whole:
                grp[-1].append(t)
            else:
                grp.append([t])
        for i, g in enumerate(grp):
            name = "%s@%d%s%d" % (n, r, k, i)
            pieces.setdefault(n, []).append(((r, k), name, g[0][2], g[-1][2]))
            out += [t[:5] + (name,) + t[6:] for t in g]
    hub = {}
    for n, ps in pieces.items():
        fch = [ch for ch, ns in full.items() if n in ns]
        if fch:
            hub[n] = ("full", fch[0])
        elif len(ps) > 1:
            hub[n] = ("m5", None)
    # pairs of pieces: each piece of a with the piece of b in the same channel whose span is the
    # nearest mirror image of its own
    pp = []
    for a, b in pairs:
        for ch, na, a0, a1 in pieces.get(a, []):
            cand = [(abs((2 * X - a1) - b0) + abs((2 * X - a0) - b1), nb) for chb, nb, b0, b1 in
                    pieces.get(b, []) if chb == ch]
            if cand and X is not None:
                nb = min(cand)[1]
                if all(nb != q for _, q in pp):
                    pp.append((na, nb))
    ea = {}
    for n, ch in east.items():  # the port's easternmost piece in that channel
        cand = [(x1, nm) for c, nm, x0, x1 in pieces.get(n, []) if c == ch]
        if cand:
            ea[max(cand)[1]] = ch
        else:
            ea[n] = ch
    return out, pp, ea, hub


def draw_hubs(cell, geo, cols, hub, m5_fixed, tracks, track_y, W, H, pairs=()):
    """Split mode: the Metal5 lines of joined nets (packed on slots 0.42 apart, clear of a fixed
    line's slot and of the slots beside it, along its run) and a Metal4 column from each piece's track to its net's hub. The pairs' lines
    are nested as a palindrome (.. a2 a1 b1 b2 ..) on whole slots with an empty slot either side,
    so each line of a pair has a neighbour of the same kind at the same run (their columns and
    spans are mirror images)."""
    yt = {}  # piece -> track y
    for (ch, n), _ in tracks.items():
        yt[n] = track_y(ch, n)
    bynet = {}
    for n, x in cols.items():
        bynet.setdefault(base(n), []).append((x, n))
    lines = {}
    for n, (kind, ch) in sorted(hub.items()):
        if kind == "full":
            y = [t[2] for t in geo["tracks"][n] if t[0] == 0.0 and t[1] >= W - 0.001][0]
            lines[n] = (y, None)
    y0 = round(min(m5_fixed.values()), 3) if m5_fixed else 0.5
    slots = [round(y0 + k * PITCH, 3) for k in range(-int(y0 / PITCH), int((H - y0) / PITCH) + 1)]
    slots = [y for y in slots if 0.35 <= y <= H - 0.35]
    occ = {y: [] for y in slots}
    for n, y in m5_fixed.items():
        y = round(y, 3)
        xs = [x for x, _ in bynet.get(n, [])]
        for yy in (round(y - PITCH, 3), y, round(y + PITCH, 3)):  # and no line beside it
            if yy in occ:
                occ[yy].append((0.0 - 1e3, max(xs) + 0.145))
        lines[n] = (y, (0.0, max(xs) + 0.145))
    # the first pair innermost (the input pair's gates: their outer neighbours are the next pair's)
    nest = [a for a, b in reversed(pairs) if hub.get(a, ("",))[0] == "m5" and hub.get(b, ("",))[0] == "m5"]
    nest = nest + [b for a, b in pairs if a in nest]
    if nest:
        ys = [yt[pn] for n in nest for _, pn in bynet[n]]
        want = (min(ys) + max(ys)) / 2
        k = len(nest) + 2
        starts = [i for i in range(len(slots) - k + 1) if all(not occ[y] for y in slots[i:i + k])]
        assert starts, "mlsa: no room for the pairs' Metal5 lines"
        i = min(starts, key=lambda i: abs(slots[i + k // 2] - want))
        for j, y in enumerate(slots[i:i + k]):
            occ[y].append((-1e3, 1e3))  # whole slots: the empty ends and the nest
            if 0 < j < k - 1:
                n = nest[j - 1]
                xs = [x for x, _ in bynet[n]]
                lines[n] = (y, (min(xs) - 0.145, max(xs) + 0.145))
    joined = sorted((n for n in hub if n not in lines), key=lambda n: min(x for x, _ in bynet[n]))
    mid = H / 2
    for n in joined:
        xs = [x for x, _ in bynet[n]]
        a, b = min(xs) - 0.145, max(xs) + 0.145
        if b - a < 0.8:
            a, b = (a + b) / 2 - 0.4, (a + b) / 2 + 0.4
        ys = [yt[pn] for _, pn in bynet[n]]
        want = (min(ys) + max(ys)) / 2  # the slot nearest the middle of its pieces: short columns
        free = [y for y in slots if all(a - q >= 0.25 or p - b >= 0.25 for p, q in occ[y])]
        assert free, "mlsa: no free Metal5 slot left"
        y = min(free, key=lambda y: (abs(y - want), abs(y - mid)))
        occ[y].append((a, b))
        lines[n] = (y, (a, b))
    geo["m5"] = {}
    for n, (y, span) in lines.items():
        if span:
            box(cell, "Metal5", span[0], y - 0.1, span[1], y + 0.1)
            geo["m5"][n] = y
        for x, pn in bynet.get(n, []):
            ty = yt[pn]
            lo, hi = min(ty, y) - 0.145, max(ty, y) + 0.145
            if hi - lo < 0.8:  # Metal4 minimum area
                lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
            box(cell, "Metal4", x - 0.1, lo, x + 0.1, hi)
            box(cell, "Via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
            box(cell, "Via4" if span else "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_block(name, rows, width=None, full=None, cols_fixed=None, m5=(), near=None, axis=None,
               pairs=(), twins=(), shield=None, cols_at=None, margin=0.35, m1local=False,
               east=None, tops=None, ntr_min=None, split=None, m5_fixed=None, whole=(),
               xshift=None):
    """rows: list of (list of Dev, mirrored). axis: {row index: (device, device)}: the rows are
    aligned on the midpoint of the two devices (one for a centre device), and the Metal4 grid is
    symmetric about it; other rows are centred. pairs: nets routed as mirror images about the
    axis where the grid allows (mirrored columns, the same track index), routed first. twins:
    nets shared by both halves, given a second Metal4 column at the mirror image of the first.
    shield: {channel: net} full-width tracks of that net on both sides of the nested pairs.
    full: {channel: [nets]} full-width tracks, channel = (row index, 'g' or 'sd').
    cols_fixed: {net: x} full-height Metal4 columns (ports); cols_at: {net: x} a net's column
    placed by hand (for its neighbours). east: {net: channel} a port's track that runs on to
    the block's east edge, where the periphery meets it. tops, ntr_min: a row's lowest track
    start and a channel's least track count (a variant cell drawn to its master's heights).
    split: a gap in um; a net's terminals in a channel are cut into pieces where they lie further
    apart, each piece on its own short track, and the pieces of a net are joined by a Metal4
    column each to a hub: the net's full-width track, or its own Metal5 line (m5_fixed: {net: y}
    a net's Metal5 line at a given height, from the west edge). This keeps the channels narrow.
    whole: nets never cut within a channel (the common-centroid pair's gates and drains, whose
    terminals interleave: one track each, mirror images, as before the cut). m1local: a net
    that has tracks in one channel only may run on Metal1 (same grid, under the Metal3 tracks).
    xshift: {row: dx} a centred row moved by dx. near: {channel: [nets]} tracks next to the row
    (short stubs). m5: nets that also run full
    width on Metal5, away from the substrate and the Metal3 tracks. Returns the cell and its geometry (tracks, columns by net)."""
    full = full or {}
    near = near or {}
    shield = shield or {}
    cols_fixed = dict(cols_fixed or {})
    cell = ly.create_cell(name)
    # place devices along each row
    placed = []  # per row: list of (dev, xoffset)
    for devs, _ in rows:
        placed.append(place(devs, margin))
    axis = axis or {}
    shifts = [0.0] * len(rows)
    X = None
    if axis:
        mids = {}
        for r, (a, b) in axis.items():
            c = {d.name: xo + (d.x0 + d.x1) / 2 for d, xo in placed[r][0]}
            mids[r] = (c[a] + c[b]) / 2
        X = max(mids.values())
        for r in mids:
            shifts[r] = X - mids[r]
    W = width or max(x + s for (_, x), s in zip(placed, shifts)) + margin
    for r, (row, x) in enumerate(placed):  # rows without an axis are centred
        s = shifts[r] if r in axis else (W - margin - x) / 2 + (xshift or {}).get(r, 0.0)
        for k, (d, xo) in enumerate(row):
            row[k] = (d, xo + round(s / 0.005) * 0.005)
    # terminals per channel
    terms = []  # (row, ch, x, yloc, kind, net, poly, dev, xo)
    for r, (row, _) in enumerate(placed):
        for d, xo in row:
            for (tx, ty, k, n, p) in d.terminals():
                terms.append((r, k, tx + xo, ty, k, n, p, d, xo))
    # a net that only joins devices on one shared strip is wired by the diffusion alone
    spots, count, lpads = {}, {}, []
    for t in terms:
        spots.setdefault(t[5], set()).add((t[0], t[1], round(t[2], 3)))
        count[t[5]] = count.get(t[5], 0) + 1
    local = {n for n, sp in spots.items() if len(sp) == 1 and count[n] > 1 and n not in cols_fixed
             and n not in m5 and all(n not in v for v in list(full.values()) + list(near.values()))}
    for t in terms:  # the shared strip keeps its Metal1 pad (M1.d area)
        if t[5] in local:
            r, yl, x = t[0], t[3], t[2]
            lpads.append((r, x, yl))
    terms = [t for t in terms if t[5] not in local]
    hub = {}  # split: real net -> ('full', channel) or ('m5', None)
    pairs0 = list(pairs)  # the nets' pairs (pairs becomes the pieces' pairs)
    if split:
        terms, pairs, east, hub = split_pieces(terms, full, pairs, east or {}, split, X, whole)
        shield, twins = {}, ()
    channels = sorted({(t[0], t[1]) for t in terms} | set(full))
    nets_in = {}
    for t in terms:
        nets_in.setdefault(t[5], set()).add((t[0], t[1]))
    for ch, ns in full.items():
        for n in ns:
            nets_in.setdefault(n, set()).add(ch)
    # Metal4 columns: ports fixed; a net in several channels gets the free grid x nearest its middle
    g0 = max(margin / 2 + 0.105, 0.25) if X is None else X - PITCH * int(X / PITCH)  # Via3 endcap
    grid = [round(g0 + k * PITCH, 3) for k in range(int(W / PITCH) + 1)]
    grid = [g for g in grid if 0.2 <= g <= W - 0.2]
    used = set()
    for n, x in cols_fixed.items():
        used |= {g for g in grid if abs(g - x) < PITCH - 0.001}
    cols = dict(cols_fixed)
    if split:  # every piece of a net that has a hub gets its own column, near its middle
        mate = {a: b for a, b in pairs}
        mate.update({b: a for a, b in pairs})
        order = sorted({t[5] for t in terms if "@" in t[5] and base(t[5]) in hub},
                       key=lambda n: (n not in mate, n))
        for n in order:
            if n in cols:
                continue
            xs = sorted(t[2] for t in terms if t[5] == n)
            mid = (xs[0] + xs[-1]) / 2
            near_own = [g for m, g in cols.items() if "@" in m and base(m) == base(n)
                        and xs[0] - 0.6 <= g <= xs[-1] + 0.6 and n not in mate]
            if near_own:  # a column of the same net passes by: the piece joins it
                cols[n] = min(near_own, key=lambda g: abs(g - mid))
                continue
            free = [g for g in grid if g not in used and 0.25 <= g <= W - 0.25]  # Via3 endcaps
            assert free, "no free Metal4 column left (%d of %d); widen the block" % (len(order), len(grid))
            if n in mate and X is not None:  # a pair's pieces get mirror-image columns
                both = [g for g in free if round(2 * X - g, 3) in free and abs(g - X) > 0.001]
                g = min(both or free, key=lambda g: abs(g - mid))
                cols[n] = g
                used.add(g)
                g2 = round(2 * X - g, 3)
                if g2 in free and mate[n] not in cols:
                    cols[mate[n]] = g2
                    used.add(g2)
                continue
            g = min(free, key=lambda g: abs(g - mid))
            cols[n] = g
            used.add(g)
    mate = {a: b for a, b in pairs}
    mate.update({b: a for a, b in pairs})
    paired = [n for p in pairs for n in p]
    cols2 = {}
    for n in paired + list(twins) + sorted((n for n in nets_in if n not in paired + list(twins)),
                                           key=lambda n: -len(nets_in[n])):
        if split or n in cols or n not in nets_in or (len(nets_in[n]) < 2 and n not in m5
                                             and n not in shield.values()):
            continue
        xs = sorted(t[2] for t in terms if t[5] == n)
        mid = (xs[(len(xs) - 1) // 2] + xs[len(xs) // 2]) / 2
        if n in mate and mate[n] in cols:  # the mirror image of its mate's column
            mid = 2 * X - cols[mate[n]]
        g = min((g for g in grid if g not in used), key=lambda g: abs(g - mid))
        if n in (cols_at or {}):
            g = cols_at[n]
        used.add(g)
        cols[n] = g
        if n in twins and abs(g - X) > 0.001:
            g2 = min((g for g in grid if g not in used), key=lambda g2: abs(g2 - (2 * X - g)))
            used.add(g2)
            cols2[n] = g2
    # tracks per channel: full and near tracks first, then pairs, then left-edge packing
    tracks = {}  # (ch, net) -> (index, interval, layer)
    ntr = {}

    def pack(ch, ivs, first, shnet, layer):
        """Packs one layer's tracks of a channel; returns the number of tracks used."""
        # pairs: side by side on one track where they do not overlap; overlapping pairs on new
        # tracks nested as a palindrome (a1 a2 .. b2 b1) between two tracks of the shield net,
        # so that each net of a pair has neighbours of the same kind (a shield track either side)
        sym = [(a, b) for a, b in pairs if a in ivs and b in ivs]
        lap = [(a, b) for a, b in sym if not (ivs[a][1] + 0.25 <= ivs[b][0] or ivs[b][1] + 0.25 <= ivs[a][0])]
        side = [p for p in sym if p not in lap]
        nest = [a for a, _ in lap] + [b for _, b in reversed(lap)]
        if lap and shnet:
            ivs[shnet + "#s"] = ivs[shnet + "#t"] = (0.0, W)
            nest = [shnet + "#s"] + nest + [shnet + "#t"]
        lone = [n for n in ivs if n not in first + nest and all(n not in p for p in side)]
        occ = []  # per track: occupied intervals

        def fits(i, n):
            return all(ivs[n][0] - b >= 0.25 or a - ivs[n][1] >= 0.25 for a, b in occ[i])

        def put(i, group, whole=False):
            while i >= len(occ):
                occ.append([])
            for g in group:
                occ[i].append((-1e3, 1e3) if whole else ivs[g])
                tracks[(ch, g)] = (i, ivs[g], layer)
        for n in first:
            put(len(occ), [n], True)
        for p in side:
            i = 0
            while i < len(occ) and not all(fits(i, g) for g in p):
                i += 1
            put(i, p)
        for n in nest:
            put(len(occ), [n], "#" in n)
        for n in sorted(lone, key=lambda n: ivs[n][0]):
            i = 0
            while i < len(occ) and not fits(i, n):
                i += 1
            put(i, [n])
        return len(occ)

    for ch, k in (ntr_min or {}).items():  # a variant cell keeps its master's channel heights
        ntr[ch] = k
    for ch in channels:
        ivs = {}
        for t in terms:
            if (t[0], t[1]) == ch:
                a, b = ivs.get(t[5], (1e9, -1e9))
                ivs[t[5]] = (min(a, t[2]), max(b, t[2]))
        for n in list(ivs) + [n for n in full.get(ch, []) if n not in ivs]:
            a, b = ivs.get(n, (1e9, -1e9))
            if n in cols:
                a, b = min(a, cols[n], cols2.get(n, cols[n])), max(b, cols[n], cols2.get(n, cols[n]))
            if n in full.get(ch, []):
                a, b = -1e3, 1e3
            a, b = a - 0.145, b + 0.145
            if b - a < 0.8:  # Metal3 minimum area
                c = (a + b) / 2
                a, b = c - 0.4, c + 0.4
            if n in full.get(ch, []):
                a, b = 0.0, W
            elif a < 0.105:  # inside the cell, still 0.8 um long
                a, b = 0.105, max(b, 0.905)
            elif b > W - 0.105:
                a, b = min(a, W - 0.905), W - 0.105
            ivs[n] = (a, b)
        first = [n for n in near.get(ch, []) if n in ivs] + [n for n in full.get(ch, [])]
        for a, b in pairs:  # a pair's tracks are exact mirror images (the shorter one runs on)
            if a in ivs and b in ivs and X is not None:
                lo, hi = min(ivs[a][0], 2 * X - ivs[b][1]), max(ivs[a][1], 2 * X - ivs[b][0])
                ivs[a], ivs[b] = (lo, hi), (2 * X - hi, 2 * X - lo)
        for n, c in (east or {}).items():  # a port's track runs on to the east edge
            if c == ch and n in ivs:
                ivs[n] = (min(ivs[n][0], W - 0.905), W)
        # a net that lives in this channel alone (no Metal4 column) may run on Metal1 under the
        # Metal3 tracks, on the same track grid: the Metal2 stubs reach both (Via1 or Via2)
        low = set()
        if m1local:
            low = {n for n in ivs if nets_in.get(n) == {ch} and n not in cols and n not in first
                   and n not in (east or {})}
            for a, b in pairs:  # a pair stays on one layer
                if (a in low) != (b in low):
                    low -= {a, b}
        n3 = pack(ch, {n: v for n, v in ivs.items() if n not in low}, first, shield.get(ch), "Metal3")
        n1 = pack(ch, {n: v for n, v in ivs.items() if n in low}, [], None, "Metal1")
        ntr[ch] = max(n3, n1, ntr.get(ch, 0))
    # vertical stacking of rows: local extents, then block y of each row origin
    yorig, y, sd_tops = [], 0.0, []
    geo_rows = []
    for r, ((row, _), (devs, mir)) in enumerate(zip(placed, rows)):
        sd_top = max(max(t[3] for t in terms if t[0] == r and t[4] == "sd") + 0.145,
                     max(d.top for d in devs) + 0.2, (tops or {}).get(r, 0.0))
        sd_tops.append(sd_top)
        t0_sd = sd_top + STUB  # first track: every Metal2 stub at least 0.72 um long (M2 area)
        t0_g = YG - 0.145 - STUB
        lo = t0_g - (ntr.get((r, "g"), 1) - 1) * PITCH - EDGE
        hi = t0_sd + (ntr.get((r, "sd"), 1) - 1) * PITCH + EDGE
        if not mir:
            y0 = y - lo
            y += hi - lo
        else:
            y0 = y + hi
            y += hi - lo
        yorig.append(y0)
        geo_rows.append((t0_sd, t0_g, mir, lo, hi))
    H = round(y / 0.005) * 0.005

    def Y(r, yl):
        return yorig[r] - yl if geo_rows[r][2] else yorig[r] + yl

    def track_y(ch, n):
        r, k = ch
        i = tracks[(ch, n)][0]
        t0_sd, t0_g = geo_rows[r][:2]
        return Y(r, t0_sd + i * PITCH) if k == "sd" else Y(r, t0_g - i * PITCH)

    # devices
    for r, (row, _) in enumerate(placed):
        mir = geo_rows[r][2]
        for d, xo in row:
            t = db.Trans(db.Trans.M0 if mir else db.Trans.R0, db.Vector(g5(xo), g5(yorig[r])))
            cell.insert(db.CellInstArray(d.cell.cell_index(), t))
        if any(d.kind in ("pmos", "ntap1") for d, _ in row):
            ys = [Y(r, -0.31), Y(r, max(d.top for d, _ in row) + 0.31)]
            box(cell, "NWell", 0.0, min(ys), W, max(ys))
    # stubs, contacts and vias
    for r, x, yl in lpads:
        box(cell, "Metal1", x - 0.125, Y(r, yl - 0.185), x + 0.125, Y(r, yl + 0.185))
    for (r, k, x, yl, _, n, p, d, xo) in terms:
        ty = track_y((r, k), n)
        if k == "sd":
            box(cell, "Metal1", x - 0.125, Y(r, yl - 0.185), x + 0.125, Y(r, yl + 0.185))  # M1.d area
            box(cell, "Via1", x - 0.095, Y(r, yl - 0.095), x + 0.095, Y(r, yl + 0.095))
            end = ty + (0.145 if not geo_rows[r][2] else -0.145)
            box(cell, "Metal2", x - 0.1, Y(r, yl - 0.145), x + 0.1, end)
        else:
            hw = max(0.15, (p[2] - p[0]) / 2)
            box(cell, "GatPoly", p[0] + xo, Y(r, YG), p[2] + xo, Y(r, p[1]))
            box(cell, "GatPoly", x - hw, Y(r, YG - 0.15), x + hw, Y(r, YG + 0.15))
            box(cell, "Cont", x - 0.08, Y(r, YG - 0.08), x + 0.08, Y(r, YG + 0.08))
            box(cell, "Metal1", x - 0.155, Y(r, YG - 0.155), x + 0.155, Y(r, YG + 0.155))
            box(cell, "Via1", x - 0.095, Y(r, YG - 0.095), x + 0.095, Y(r, YG + 0.095))
            end = ty + (-0.145 if not geo_rows[r][2] else 0.145)
            box(cell, "Metal2", x - 0.1, Y(r, YG + 0.145), x + 0.1, end)
        vl = "Via1" if tracks[((r, k), n)][2] == "Metal1" else "Via2"
        box(cell, vl, x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
    # tracks
    geo = {"W": W, "H": H, "tracks": {}, "cols": cols, "tops": dict(enumerate(sd_tops)),
           "ntr": ntr}
    for (ch, n), (i, (a, b), layer) in tracks.items():
        ty = track_y(ch, n)
        if layer == "Metal1":  # 0.21 wide: Via1 inside by 0.01 (V1.c)
            box(cell, "Metal1", a, ty - 0.105, b, ty + 0.105)
            continue
        box(cell, "Metal3", a, ty - 0.1, b, ty + 0.1)
        geo["tracks"].setdefault(base(n), []).append((a, b, ty))
    if split:
        draw_hubs(cell, geo, cols, hub, m5_fixed or {}, tracks, track_y, W, H, pairs0)
        return cell, geo
    # Metal5 lines, then Metal4 columns
    for n in m5:  # over the net's own first track: the shortest Metal4 column
        y5 = geo["tracks"][n][0][2] if n in geo["tracks"] else round(H / 2 / 0.005) * 0.005
        box(cell, "Metal5", 0.0, y5 - 0.1, W, y5 + 0.1)
        box(cell, "Via4", cols[n] - 0.095, y5 - 0.095, cols[n] + 0.095, y5 + 0.095)
        geo.setdefault("m5", {})[n] = y5
    for n, x in list(cols.items()) + list(cols2.items()):
        ys = [t[2] for t in geo["tracks"].get(n, [])]
        for ty in ys:
            box(cell, "Via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        ys += [y5] if n in m5 else []
        if n in cols_fixed:
            box(cell, "Metal4", x - 0.1, 0.0, x + 0.1, H)
        else:
            lo, hi = min(ys) - 0.145, max(ys) + 0.145
            if hi - lo < 0.8:  # Metal4 minimum area
                lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
            box(cell, "Metal4", x - 0.1, lo, x + 0.1, hi)
    return cell, geo


def N(name, d, s, g, w, l, ng=1, share=False):
    return Dev(name, "nmos", [d, s, g], w, l, ng, share)


def P(name, d, s, g, w, l, ng=1, share=False):
    return Dev(name, "pmos", [d, s, g], w, l, ng, share)


# ---------------------------------------------------------------- camcell (spice/camcell.sp)
# two nmos rows keep the cell, and so the matchline, short. The compare stacks are one diffusion,
# VSS n1 ML n2 VSS: n1 and n2 need no wire and ML is a single drain shared by XMC1 and XMC3. The
# latch pull-downs share their VDD strip, the pull-ups their VSS one.
cam_c = [
    N("XMC2", "VSS", "n1", "SL", 0.30, 0.13), N("XMC1", "n1", "ML", "qb", 0.30, 0.13, share=True),
    N("XMC3", "ML", "n2", "q", 0.30, 0.13, share=True), N("XMC4", "n2", "VSS", "SLB", 0.30, 0.13, share=True),
    Dev("TAPN", "ptap1", ["VSS"]),
]
cam_n = [
    N("XMA1", "BL", "q", "WL", 0.20, 0.13), N("XMN1", "q", "VSS", "qb", 0.36, 0.13),
    N("XMN2", "VSS", "qb", "q", 0.36, 0.13, share=True), N("XMA2", "qb", "BLB", "WL", 0.20, 0.13),
]
cam_p = [P("XMP1", "q", "VDD", "qb", 0.15, 0.13), P("XMP2", "VDD", "qb", "q", 0.15, 0.13, share=True),
         Dev("TAPP", "ntap1", ["VDD"])]


# camcell's device rows start this far from its sides: the widest row's actives are 2 x 0.2 +
# 0.1 um apart across abutting cells (Act.b 0.21), and the narrower rows (the taps) are centred,
# so a tap stays 0.77 um from the next cell's device (TAPGAP 0.45)
CAM_MARGIN = 0.2
# the compare row moved east by this much from the centre: SL's gate track (to its column west of
# the middle) and SLB's (east of it) then keep 0.25 um apart and share one track
CAM_C_SHIFT = 0.25


def cells():
    """Draws camcell, camcell_weak and mlsa once; returns them with their geometry."""
    # camcell: width from its widest row; ports BL left, SL and SLB near the middle, BLB right
    W = round((CAM_MARGIN * 2 + max(place(r)[1] for r in (cam_c, cam_n, cam_p)) + 0.1) / 0.005) * 0.005
    g0 = max(CAM_MARGIN / 2 + 0.105, 0.25)
    # ten Metal4 places, so that a free one parts the matchline's column from SL's (nine put
    # them side by side: 0.23 fF of SL on ML a cell, twice as much); the last 0.25 um from the
    # side, as the first, for the Via3 endcaps (V3.c1) of tracks clipped 0.105 um inside
    W = max(W, round(g0 + 9 * PITCH + 0.25, 3))
    grid = [round(g0 + k * PITCH, 3) for k in range(int((W - 0.2 - g0) / PITCH) + 1)]  # draw_block's
    # the storage nodes' columns beside the bit lines, VSS between the search lines, the matchline's
    # short column between q and a free track: SL and SLB run beside quiet lines, not beside q,
    # qb or ML
    cols = {"BL": grid[0], "SL": grid[len(grid) // 2 - 1], "SLB": grid[len(grid) // 2 + 1],
            "BLB": grid[-1]}
    cols_at = {"q": grid[1], "qb": grid[-2], "VSS": grid[len(grid) // 2], "ML": grid[2]}
    cam, cg = draw_block("camcell", [(cam_c, False), (cam_n, False), (cam_p, True)], width=W,
                         full={(1, "g"): ["WL"], (0, "sd"): ["VSS"], (1, "sd"): ["VSS"], (2, "sd"): ["VDD"]},
                         near={(0, "sd"): ["ML"]}, cols_fixed=cols, cols_at=cols_at, m5=["ML"],
                         margin=CAM_MARGIN, xshift={0: CAM_C_SHIFT})
    # camcell_weak (spice/camcell_weak.sp): the compare devices w=0.15u l=0.26u, everything else
    # camcell's, drawn to camcell's width, row heights and channel heights, so that its ports,
    # rails and matchline lie exactly where camcell's do and the replica row's wiring is the rows'
    # Its compare row (four l=0.26u gates) is too long for camcell's width with the substrate tap,
    # so camcell_weak has none: the replica's weak cells are bits 15 and 14, and bit 13's tap is
    # within 9 um of both (LU.b: 20 um, judged by layout/rules.py).
    weak_c = [N(d.name, d.nets[0], d.nets[1], d.nets[2], 0.15, 0.26, share=d.share)
              for d in cam_c if d.kind == "nmos"]
    wk, wg = draw_block("camcell_weak", [(weak_c, False), (cam_n, False), (cam_p, True)], width=W,
                        full={(1, "g"): ["WL"], (0, "sd"): ["VSS"], (1, "sd"): ["VSS"], (2, "sd"): ["VDD"]},
                        near={(0, "sd"): ["ML"]}, cols_fixed=cols, cols_at=cols_at, m5=["ML"],
                        tops=cg["tops"], ntr_min=cg["ntr"], margin=CAM_MARGIN, xshift={0: CAM_C_SHIFT})
    for n in ("WL", "VDD", "VSS", "ML"):  # the variant meets its neighbours as camcell does
        assert sorted(t[2] for t in wg["tracks"][n] if t[0] == 0.0 or n == "ML") == \
            sorted(t[2] for t in cg["tracks"][n] if t[0] == 0.0 or n == "ML"), n
    assert (wg["W"], wg["H"], wg["m5"]) == (cg["W"], cg["H"], cg["m5"])
    assert all(wg["cols"][n] == cg["cols"][n] for n in ("BL", "BLB", "SL", "SLB"))
    # mlsa: the input pair common-centroid (XM1 and XM2 each as two parallel halves, ABBA),
    # between two dummies of a half's size (all terminals on VSS), so every half has neighbours of
    # its own size at the same spacing; the tail (ng=2) as two halves and the latch pairs
    # mirror-symmetric about the same axis, in both rows
    def dum(i):  # the size of one pair finger
        return N("DUM%d" % i, "VSS", "VSS", "VSS", 0.75, 0.40)
    sa_n = [
        Dev("TAPS1", "ptap1", ["VSS"]),
        N("XMKN", "kg", "VSS", "ML", 0.15, 0.13), N("XMB1N", "VSS", "sb", "STROBE", 0.50, 0.13),
        N("XMB2N", "sd", "VSS", "sb", 1.20, 0.13),
        N("XMS4", "VSS", "s1", "on", 1.00, 0.13), N("XMS3", "s1", "MATCH", "qb", 1.00, 0.13, share=True),
        N("XMD1", "sd", "sd", "g1", 0.50, 0.40), N("XMTa", "VSS", "tail", "sd", 1.00, 0.13),
        Dev("XM3", "nmos", ["x1", "on", "x1", "op"], 1.60, 0.20, 2), dum(1),
        N("XM1a", "tail", "x1", "g1", 0.75, 0.40), N("XM2a", "x2", "tail", "g2", 0.75, 0.40),
        N("XM2b", "tail", "x2", "g2", 0.75, 0.40), N("XM1b", "x1", "tail", "g1", 0.75, 0.40),
        dum(2), Dev("XM4", "nmos", ["x2", "op", "x2", "on"], 1.60, 0.20, 2),
        N("XMTb", "tail", "VSS", "sd", 1.00, 0.13), N("XMD2", "sd", "sd", "g2", 0.50, 0.40),
        N("XMS7", "qb", "s2", "MATCH", 1.00, 0.13), N("XMS8", "s2", "VSS", "op", 1.00, 0.13, share=True),
        Dev("TAPS2", "ptap1", ["VSS"]),
    ]
    sa_p = [
        P("XMPC", "ML", "VDD", "PRE_B", 0.80, 0.13), P("XMK", "VDD", "ML", "kg", 0.15, 0.50),
        P("XMKP", "kg", "VDD", "ML", 0.15, 0.13), P("XMB1P", "VDD", "sb", "STROBE", 1.00, 0.13),
        Dev("XMB2P", "pmos", ["VDD", "sd", "VDD", "sb"], 2.40, 0.13, 2),
        Dev("TAPS3", "ntap1", ["VDD"]),
        P("XMJ1", "ML", "ML", "sb", 0.25, 0.13), P("XMI1", "ML", "g1", "STROBE", 0.50, 0.13),
        P("XMR3", "x1", "VDD", "sd", 0.30, 0.13), P("XMR1", "VDD", "on", "sd", 0.30, 0.13),
        P("XMS2", "MATCH", "VDD", "qb", 0.30, 0.13), P("XMS1", "VDD", "MATCH", "on", 1.00, 0.13),
        Dev("XM5", "pmos", ["VDD", "on", "VDD", "op"], 1.60, 0.20, 2),
        Dev("TAPS4", "ntap1", ["VDD"]),
        Dev("XM6", "pmos", ["VDD", "op", "VDD", "on"], 1.60, 0.20, 2),
        P("XMS5", "qb", "VDD", "op", 1.00, 0.13), P("XMS6", "VDD", "qb", "MATCH", 0.30, 0.13),
        P("XMR2", "op", "VDD", "sd", 0.30, 0.13), P("XMR4", "VDD", "x2", "sd", 0.30, 0.13),
        P("XMI2", "g2", "VREF", "STROBE", 0.50, 0.13), P("XMJ2", "VREF", "VREF", "sb", 0.25, 0.13),
    ]
    sa, sg = draw_block("mlsa", [(sa_n, False), (sa_p, True)],
                        axis={0: ("XM2a", "XM2b"), 1: ("TAPS4", "TAPS4")},
                        pairs=[("g1", "g2"), ("x1", "x2"), ("on", "op"), ("s1", "s2"), ("MATCH", "qb")],
                        twins=["VSS", "sd", "tail"],
                        shield={(0, "g"): "VSS", (0, "sd"): "VSS", (1, "sd"): "VDD", (1, "g"): "VDD"},
                        full={(0, "sd"): ["VSS"], (1, "sd"): ["VDD"]}, m1local=True,
                        east={"PRE_B": (1, "g"), "STROBE": (1, "g"), "VREF": (1, "sd"), "MATCH": (0, "g")},
                        split=2.0, m5_fixed={"ML": cg["m5"]["ML"]}, whole=("g1", "g2", "x1", "x2"))
    return (cam, cg), (wk, wg), (sa, sg)


# Supply straps at the row's east end, where the periphery meets the rows: Metal4, full height,
# so that stacked rows join them into one VDD and one VSS column for the 17 rows (16 and the
# replica). The largest current is the matchline precharge: about 26 fF to 1.2 V in 0.3 ns, 0.1 mA
# on average and about 0.2 mA at its start per row, so 3.5 mA for 17 rows at once (with the
# drains' capacitance on ML, say 40 fF, 5.4 mA). Fed from one end, a strap of width w over 17 rows
# of pitch P drops I * 0.088 ohm/sq (Metal4, typical, in the kit's Magic extraction deck; 0.103
# high) * 17 P / w / 2: at P = 11.83 um, 2.0 um gives 16 mV (24 mV at 5.4 mA), 2 % of VDD at most,
# only while ML precharges, and half that fed from both ends. Averaged over a search cycle (17 x
# 40 fF x 1.2 V in 2 ns: 0.4 mA) it is 0.2 mA per um of width. The kit's electromigration limits
# are in its process specification (a PDF; no reader on this machine): not checked here. The rows'
# own Metal3 rails (0.2 um) carry one row's current from the strap to the sense amplifier and the
# cells (0.3 mA over 30 um: 4 mV).
STRAP_W = 2.0
STRAP_GAP = 0.6    # strap to strap and to the sense amplifier (M4.e for wide lines: 0.24)


def build(name="mlrow", weak=()):
    """The row `name`: bits 15..0 (camcell_weak at the bits in `weak`), then mlsa, then the straps."""
    (cam, cg), (wk, wg), (sa, sg) = CELLS
    top = ly.create_cell(name)
    # row: bit 15 at x = 0, bit 0 next to the sense amplifier
    for b in range(16):
        x = (15 - b) * cg["W"]
        top.insert(db.CellInstArray((wk if b in weak else cam).cell_index(), db.Trans(g5(x), 0)))
        for p, c in (("BL", "BL"), ("BLB", "BLB"), ("SL", "SL"), ("SLB", "SLB")):
            label(top, "Metal4", x + cg["cols"][c], cg["H"] / 2, "%s%d" % (p, b))
    # the row pitch is the cell's height: the sense amplifier is no taller, so the column lines
    # (BL, BLB, SL, SLB) run through the cells alone when rows stack into the array
    H = cg["H"]
    assert sg["H"] <= H + 0.001, "mlsa (%.2f um) is taller than camcell (%.2f um)" % (sg["H"], H)
    xrow = 16 * cg["W"]
    jogs = ["VSS", "VDD"]
    xsa = xrow + 0.3 + len(jogs) * PITCH + 0.3
    ysa = 0.0
    top.insert(db.CellInstArray(sa.cell_index(), db.Trans(g5(xsa), g5(ysa))))
    for i, n in enumerate(jogs):
        xj = xrow + 0.3 + 0.105 + i * PITCH
        yr = [t[2] for t in cg["tracks"][n] if t[0] == 0.0][0]
        ys = min((t[2] + ysa for t in sg["tracks"][n] if t[0] == 0.0), key=lambda y: abs(y - yr))
        if abs(ys - yr) < 0.6:  # nearly in line: a Metal3 step 0.3 um clear of the cells' tracks
            box(top, "Metal3", xrow, yr - 0.1, xrow + 0.6, yr + 0.1)
            box(top, "Metal3", xrow + 0.4, min(yr, ys) - 0.1, xrow + 0.6, max(yr, ys) + 0.1)
            box(top, "Metal3", xrow + 0.4, ys - 0.1, xsa, ys + 0.1)
            continue
        box(top, "Metal3", xrow, yr - 0.1, xj + 0.145, yr + 0.1)
        box(top, "Metal3", xj - 0.145, ys - 0.1, xsa, ys + 0.1)
        for yy in (yr, ys):
            box(top, "Via3", xj - 0.095, yy - 0.095, xj + 0.095, yy + 0.095)
        box(top, "Metal4", xj - 0.1, min(yr, ys) - 0.145, xj + 0.1, max(yr, ys) + 0.145)
    # the matchline: the cells' Metal5 line runs on into the sense amplifier's own (same height)
    y5 = cg["m5"]["ML"]
    assert abs(sg["m5"]["ML"] - y5) < 0.001
    box(top, "Metal5", xrow - 0.5, y5 - 0.1, xsa + 0.5, y5 + 0.1)
    # the supply straps east of the sense amplifier; its rails (full-width Metal3) run on to them
    xs = {"VSS": xsa + sg["W"] + STRAP_GAP}
    xs["VDD"] = xs["VSS"] + STRAP_W + STRAP_GAP
    xe = xs["VDD"] + STRAP_W + 0.3  # the row's east edge
    for n, x0 in xs.items():
        box(top, "Metal4", x0, 0.0, x0 + STRAP_W, H)
        label(top, "Metal4", x0 + STRAP_W / 2, H / 2, n)
        for a, b, yt in sg["tracks"][n]:
            if b < sg["W"] - 0.001:
                continue
            box(top, "Metal3", xsa + sg["W"], ysa + yt - 0.1, x0 + STRAP_W, ysa + yt + 0.1)
            for k in range(int((STRAP_W - 0.29) / 0.41) + 1):  # Via3 0.19, space 0.22
                xv = x0 + 0.145 + k * 0.41
                box(top, "Via3", xv - 0.095, ysa + yt - 0.095, xv + 0.095, ysa + yt + 0.095)
    # the word line's port on bit 15's track (the west edge, where the word-line driver is); the
    # sense amplifier's ports on its tracks, run on to the row's east edge
    yt = [t[2] for t in cg["tracks"]["WL"] if t[0] == 0.0][0]
    label(top, "Metal3", 0.3, yt, "WL")
    for n in ("PRE_B", "STROBE", "VREF", "MATCH"):
        a, b, yt = [t for t in sg["tracks"][n] if t[1] > sg["W"] - 0.001][0]
        box(top, "Metal3", xsa + sg["W"], ysa + yt - 0.1, xe, ysa + yt + 0.1)
        label(top, "Metal3", xe - 0.15, ysa + yt, n)
    global CAM_W, CAM_H
    CAM_W, CAM_H = cg["W"], cg["H"]
    return top


def png(path, view):
    """The picture for the docs: the sense-amplifier end of the row (bits 1 and 0 and mlsa), which
    shows every kind of structure; the other 14 cells repeat bit 1."""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.show_layout(ly, False)
    lv.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    lv.max_hier()
    cap = lay.Annotation()  # the caption names the run that made the picture
    cap.p1 = cap.p2 = db.DPoint(view.left + 0.3, view.top - 0.6)
    cap.fmt = ("mlrow layout, bits 1 and 0 and mlsa (drawn, not extracted): "
               "layout/mlrow.py via make -f layout/mlrow.mk mlrow-png")
    cap.style = lay.Annotation.StyleLine
    cap.outline = lay.Annotation.OutlineDiag
    lv.insert_annotation(cap)
    lv.zoom_box(view)
    lv.save_image(path, 1400, int(1400 * view.height() / view.width()))


if __name__ == "__main__":
    # OUT.gds: mlrow.gds, or mlrep.gds for the replica row (spice/mlrep.sp: camcell_weak at bits 15
    # and 14); the top cell is named after the file
    out = sys.argv[1]
    name = os.path.splitext(os.path.basename(out))[0]
    assert name in ("mlrow", "mlrep"), "the output is named mlrow.gds or mlrep.gds"
    CELLS = cells()
    top = build(name, weak=(15, 14) if name == "mlrep" else ())
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(out, opt)
    bb = top.dbbox()
    print("%s: %.2f x %.2f um, camcell %.2f x %.2f um" % (name, bb.width(), bb.height(), CAM_W, CAM_H))
    if len(sys.argv) > 2:
        png(sys.argv[2], db.DBox(14 * CAM_W - 0.5, bb.bottom - 0.5, bb.right + 3.0, bb.top + 0.5))
