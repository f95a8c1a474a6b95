#!/usr/bin/env python3
"""Draws mlrow (16 camcell + mlsa, spice/mlrow.sp), the replica row mlrep (spice/mlrep.sp:
camcell_weak at bits 15 and 14) or the sense amplifier mlsa alone (spice/mlsa.sp; the very cell
that both rows place, as the top cell of its own GDS) on IHP SG13G2 (mlsa from the kit's device
PCells).

Usage: $PYTHON_EXE layout/mlrow.py OUT.gds [OUT.png]    (OUT named mlrow.gds, mlrep.gds or mlsa.gds;
       no picture with mlsa.gds)

Style, camcell and camcell_weak: devices placed by hand and wired locally (draw_cam; the reasons
are at CAM_W): BL, BLB (Metal2), SL (Metal4) and SLB (Metal5) full-height columns, WL, VDD and
VSS full-width Metal1 lines and the matchline a full-width Metal3 line that runs on into mlsa's
Metal5, so cells abut into the row and rows stack into the array at the cell's height.
Style, mlsa: drawn with local wiring by its own function (draw_mlsa; the reasons are at its
head): an nmos and a pmos row facing one channel (the pmos row at the bottom, see FLIP), each
net one short Metal1 (or, with no gate, Metal3) track there with stubs straight from its
terminals, the StrongARM mirror-symmetric about the input pair and its outputs on and op on two
tracks that they swap on the axis (TRACKS, TWIST). Its ports: ML on Metal5 from
the west, PRE_B, STROBE, VREF and MATCH on Metal3 to the row's east edge, and the supplies on
rails that end on two Metal4 straps there (their width is argued at STRAP_W). mlsa has its own
substrate and well ties under its rails and its port labels in the cell (label_mlsa), so that it
is checked and extracted alone from mlsa.gds, the same cell as in the rows.
In mlsa, neighbours that share a net of the same width share their diffusion strip (Dev
share=True), and a net wired by such a strip alone (s1, s2) gets no metal.
Device sizes are the schematics' (spice/camcell.sp, spice/camcell_weak.sp, spice/mlsa.sp), where
the reasons stand. Only the drawing of a few mlsa devices differs, as parallel parts that LVS
merges back: XM1, XM2 and XMT as two devices each (common centroid, split tail), XM3 to XM6,
XMB2N, XMI1, XMI2, XMN1 and XMN2 in two fingers and XMB2P in three where the schematic has one
(fingers of 1 um at most).
"""
import os
import sys

PY = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PY, PY + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

LAY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
       "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
       "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "pSD": (14, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
TXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
YG = -0.45          # gate contact centre below the active edge (Cnt on poly 0.37 from Activ)
GAP = 0.30          # Activ to Activ between devices (Act.b 0.21; keeps M1/M2 pads 0.39 apart)
TAPGAP = 0.45       # tap active to a device active (pSD/nSD and NWell margins)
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


TIE_TEXT = (63, 0)  # the kit LVS deck's tap-device label layer ('sub!', 'well')


def pcell(kind, **p):
    key = (kind, tuple(sorted(p.items())))
    if key not in _variants:
        _variants[key] = ly.create_cell(kind, "SG13_dev", p)
        if kind in ("ptap1", "ntap1"):
            _variants[key] = tie(kind, _variants[key])
    return _variants[key]


def tie(kind, tap):
    """A plain substrate or well tie: the tap PCell's shapes without its TEXT label. The kit's
    KLayout LVS deck extracts a labelled tap as a ptap1/ntap1 device between the supply and the
    substrate or well; unlabelled, the same diffusion is a tie that joins them, as in the
    schematics (bulks on VSS and VDD)."""
    cell = ly.create_cell("tie_sub" if kind == "ptap1" else "tie_well")
    skip = ly.find_layer(*TIE_TEXT)
    for li in ly.layer_indexes():
        if li != skip:
            cell.shapes(li).insert(tap.shapes(li))
    return cell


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
            # one strip: the fingers as wide (p.w / p.ng), the same net
            assert abs(p.w / p.ng - d.w / d.ng) < 1e-9 and p.nets[-2] == d.nets[0], (p.name, d.name)
            right = max(t[0] for t in p.terminals() if t[2] == "sd")
            xo = pxo + right - min(t[0] for t in d.terminals() if t[2] == "sd")
        else:
            if i:
                x += TAPGAP if ("tap" in d.kind) != ("tap" in devs[i - 1].kind) else GAP
                x += getattr(d, "pre", 0.0)  # a row's own extra space before this device
            xo = x - d.x0
        row.append((d, xo))
        x = xo + d.x1
    return row, x


def N(name, d, s, g, w, l, ng=1, share=False):
    return Dev(name, "nmos", [d, s, g], w, l, ng, share)


def P(name, d, s, g, w, l, ng=1, share=False):
    return Dev(name, "pmos", [d, s, g], w, l, ng, share)


# ---------------------------------------------------------------- camcell (spice/camcell.sp)
# Drawn by placement with local wiring (draw_cam), for a row pitch of mlsa's height and the least
# width that the widest row allows. Cell coordinates in um, x from the cell's west edge, y from
# its south edge; everything is mirror-symmetric about x = CAM_W / 2 except the weak compare rows.
# Rows, south to north: the VDD rail with the well tie, the pull-ups (pmos row), the cross-coupling,
# the nmos latch row (BL | WL | q | qb | VSS | q | qb | WL | BLB, access and pull-downs on one
# diffusion), the word line, the VSS rail with the substrate tie, and the compare row
# (VSS | SL | n1 | qb | ML | q | n2 | SLB | VSS: n1 and n2 need no contact and ML is one drain for
# both stacks). The gates of q and qb are two straight poly lines from the pull-ups through the
# pull-downs to the compare devices, so q and qb carry no metal beyond the cross-coupling. Ports:
# BL and BLB full-height Metal2 columns over the latch's ends; SL (Metal4) and SLB (Metal5)
# full-height columns, each between a bit line and q's (qb's) Metal2, clear of both in plan; WL,
# VDD and VSS full-width Metal1 lines; the matchline a full-width Metal3 line over the compare row.
# SL and SLB on two layers keep each search line 2.67 um from the next on its layer (extracted
# wire a row, fF, SL/SLB: both on Metal4, 1.72/1.72 with SL 0.525 um from the west edge, 1.65 at
# 0.65; both on Metal5, 1.71 at 0.65; split, 1.33/1.29 at 0.65; 0.525 kept, clear of q's Metal2).
CAM_W = 2.67    # the nmos latch row, 2.46 um (dogbones of the 0.20 um access devices at both
#                 ends, contacted pitch 0.51 between), plus 0.21 between cells (Act.b)
CAM_H = 11.16   # the row pitch: mlsa's frame (draw_mlsa; 10.84 um drawn), which stacks legally
Y_VDD = 0.74    # VDD rail (Metal1, 0.30 wide), in line with mlsa's VDD rail
Y_P = 1.33      # pull-up row: its pSD 0.30 beyond the gates (pSD.i), 0.065 from the well tie (pSD.d1)
Y_Q = 1.76      # q's cross-coupling line (Metal1), 0.13 um poly pad clearance to the pmos row
Y_QB = 2.18     # qb's, 0.21 above q's (M1.b)
Y_N = 2.62      # nmos latch row, its pads 0.19 above qb's line
Y_WL = 3.07     # word line (Metal1, 0.21 wide), 0.20 above the latch row's pads
Y_VSS = 3.55    # VSS rail (Metal1, 0.30 wide), 0.225 above the word line (M1.e for a 0.30 line)
Y_C = 4.30      # compare row: its gates 0.32 from the substrate tie's pSD (pSD.j 0.30); the
#                 matchline's Metal3 line at this height, straight over its drain
Y_SG = 5.00     # SL and SLB gate contacts, 0.18 from the ends of q's and qb's poly (Gat.b)
# camcell_weak (compare devices w=0.20u l=0.26u): one compare row would need 2.58 um of active
# (dogbones at its three contacts) where camcell's has 2.46, so its two stacks take two rows:
# VSS | SL | n1 | qb | ML at Y_C and VSS | SLB | n2 | q | ML mirrored at Y_C2, q's poly passing
# the first row's east end. Outline, rails, columns and the matchline's line are camcell's.
Y_C2 = 5.40     # the weak cell's second compare row
Y_SGW = 6.00    # its SLB gate contact, its pad 0.18 (diagonal) from q's gate


def draw_cam(name, weak=False):
    """camcell (or camcell_weak) as the block comment above says; returns the cell and its
    geometry: width, height, column x of each crossing port, rail and line heights."""
    c = ly.create_cell(name)
    W, H = CAM_W, CAM_H

    def b(layer, x1, y1, x2, y2, mirror=False):
        box(c, layer, x1, y1, x2, y2)
        if mirror:
            box(c, layer, W - x2, y1, W - x1, y2)

    def cnt(x, y, mirror=False):
        b("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, mirror)

    def via(k, x, y, mirror=False):
        b("Via%d" % k, x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirror)

    # wells and implants: NWell full width (merges with the neighbours'), pSD over the pull-ups
    # and round the substrate tie (0.66 x 0.46: pSD.k area 0.25)
    b("NWell", 0.0, 0.20, W, 1.95)
    b("pSD", 0.435, Y_P - 0.375, W - 0.435, Y_P + 0.375)
    # rails and lines: Metal1, full width
    b("Metal1", 0.0, Y_VDD - 0.15, W, Y_VDD + 0.15)
    b("Metal1", 0.0, Y_WL - 0.105, W, Y_WL + 0.105)
    b("Metal1", 0.0, Y_VSS - 0.15, W, Y_VSS + 0.15)
    # well tie under the VDD rail, substrate tie under the VSS rail (0.6 x 0.4 active)
    b("Activ", 1.035, Y_VDD - 0.15, 1.635, Y_VDD + 0.15)
    cnt(W / 2, Y_VDD)
    b("Activ", 0.225, Y_VSS - 0.2, 0.825, Y_VSS + 0.2)
    b("pSD", 0.195, Y_VSS - 0.23, 0.855, Y_VSS + 0.23)
    cnt(0.525, Y_VSS)
    # pull-ups XMP1 (q | qb) and XMP2 (qb | q), w=0.15u: a 0.15 um channel between 0.30 um
    # contact squares (dogbones, the kit PCell's shape), sharing the VDD square
    for x in (0.615, 1.185, 1.755):
        b("Activ", x, Y_P - 0.15, x + 0.30, Y_P + 0.15)
        cnt(x + 0.15, Y_P)
    b("Activ", 0.615, Y_P - 0.075, 2.055, Y_P + 0.075)
    b("Metal1", 1.255, Y_VDD, 1.415, Y_P + 0.13)              # VDD square to the rail
    # the gates of qb (x 1.05 at the pull-ups, 1.08 above) and q (1.62, 1.59), one poly line each
    # up to the compare devices; each steps 0.03 um inside its cross-coupling pad
    top = Y_C + 0.38 if not weak else Y_C + 0.28
    b("GatPoly", 0.985, Y_P - 0.255, 1.115, Y_QB)
    b("GatPoly", 1.015, Y_QB, 1.145, top)
    b("GatPoly", 1.555, Y_P - 0.255, 1.685, Y_Q)
    b("GatPoly", 1.525, Y_Q, 1.655, top if not weak else 3.60)
    # cross-coupling: q's drains (pmos and nmos) on one Metal2 line, which drops at Y_Q onto a
    # Metal1 line to a contact on q's gate (x 1.62); qb's mirrored at Y_QB onto qb's gate (1.08)
    b("Metal2", 0.665, Y_P - 0.145, 0.925, Y_N + 0.145, mirror=True)
    for x, y in ((0.765, Y_P), (0.795, Y_Q), (0.825, Y_N)):
        via(1, x, y)
        via(1, W - x, {Y_Q: Y_QB}.get(y, y))
    b("Metal1", 0.62, Y_VDD + 0.33, 0.87, Y_P + 0.145, mirror=True)    # M1.d area
    b("GatPoly", 1.47, Y_Q - 0.15, 1.77, Y_Q + 0.15)
    cnt(1.62, Y_Q)
    b("Metal1", 0.65, Y_Q - 0.105, 1.75, Y_Q + 0.105)   # a 0.05 endcap at Via1 (V1.c1)
    b("GatPoly", 0.93, Y_QB - 0.15, 1.23, Y_QB + 0.15)
    cnt(1.08, Y_QB)
    b("Metal1", 0.95, Y_QB - 0.105, 2.02, Y_QB + 0.105)
    # nmos latch row: access XMA1 (BL | WL | q, w=0.20u in dogbones), pull-downs XMN1 (q | qb |
    # VSS) and XMN2 (VSS | q | qb) on 0.36 um, access XMA2 (qb | WL | BLB)
    b("Activ", 0.105, Y_N - 0.15, 0.405, Y_N + 0.15, mirror=True)
    b("Activ", 0.405, Y_N - 0.10, 0.675, Y_N + 0.10, mirror=True)
    b("Activ", 0.675, Y_N - 0.18, W - 0.675, Y_N + 0.18)
    for x in (0.255, 0.825, W / 2):
        cnt(x, Y_N, mirror=x < 1.0)
        via(1, x, Y_N, mirror=x < 1.0)
        b("Metal1", x - 0.15, Y_N - 0.15, x + 0.15, Y_N + 0.16, mirror=x < 1.0)  # M1.d area
    # word-line gates: poly up to a contact on the word line, clear of the latch row (Cnt.e)
    b("GatPoly", 0.475, Y_N - 0.28, 0.605, Y_WL, mirror=True)
    b("GatPoly", 0.39, Y_WL - 0.15, 0.69, Y_WL + 0.15, mirror=True)
    cnt(0.54, Y_WL, mirror=True)
    # bit lines: Metal2 columns over the access devices' outer squares
    b("Metal2", 0.155, 0.0, 0.355, H, mirror=True)
    # the pull-downs' VSS square up to the VSS rail on Metal2, under the word line
    b("Metal2", W / 2 - 0.1, Y_N - 0.145, W / 2 + 0.1, Y_VSS + 0.145)
    via(1, W / 2, Y_VSS)
    # search lines: SL on Metal4, SLB on Metal5, each midway between a bit line and q's (qb's) Metal2
    x_sl = 0.525
    b("Metal4", x_sl - 0.1, 0.0, x_sl + 0.1, H)
    b("Metal5", W - x_sl - 0.1, 0.0, W - x_sl + 0.1, H)
    if not weak:
        # compare row, w=0.40u: VSS | SL | n1 | qb | ML | q | n2 | SLB | VSS on one diffusion
        b("Activ", 0.365, Y_C - 0.20, W - 0.365, Y_C + 0.20)
        cnt(0.515, Y_C, mirror=True)
        b("Metal1", 0.435, Y_VSS, 0.595, Y_C + 0.13, mirror=True)    # to the VSS rail
        x_ml = W / 2
        # SL's gate (x 0.77) up to its contact, 0.18 um (diagonal) from qb's poly end
        b("GatPoly", 0.705, Y_C - 0.38, 0.835, Y_SG + 0.15, mirror=True)
        b("GatPoly", 0.62, Y_SG - 0.15, 0.92, Y_SG + 0.15, mirror=True)
        sg = [(0.77, 0.77, Y_SG)]  # (contact x, Via1..2 x, y) west; SLB's mirrored
    else:
        # C1 at Y_C: VSS | SL | n1 | qb | ML, w=0.20u l=0.26u, dogbones at the contacts
        b("Activ", 0.105, Y_C - 0.15, 0.405, Y_C + 0.15)
        b("Activ", 0.405, Y_C - 0.10, 1.245, Y_C + 0.10)
        b("Activ", 1.245, Y_C - 0.15, 1.545, Y_C + 0.15)
        b("GatPoly", 0.475, Y_C - 0.28, 0.735, Y_SG + 0.15)            # SL, to its contact
        b("GatPoly", 0.455, Y_SG - 0.15, 0.755, Y_SG + 0.15)
        b("GatPoly", 0.915, Y_C - 0.28, 1.175, Y_C + 0.28)             # qb
        cnt(0.255, Y_C)
        b("Metal1", 0.175, Y_VSS, 0.335, Y_C + 0.13)                   # to the VSS rail
        x_ml = 1.395
        # q's poly steps east at the VSS rail to pass C1's ML square (Gat.d 0.07)
        b("GatPoly", 1.525, 3.47, 1.745, 3.60)
        b("GatPoly", 1.615, 3.47, 1.745, Y_C2 - 0.28)
        # C2 at Y_C2: ML | q | n2 | SLB | VSS
        b("Activ", 1.115, Y_C2 - 0.15, 1.415, Y_C2 + 0.15)
        b("Activ", 1.415, Y_C2 - 0.10, 2.255, Y_C2 + 0.10)
        b("Activ", 2.255, Y_C2 - 0.15, 2.555, Y_C2 + 0.15)
        b("GatPoly", 1.485, Y_C2 - 0.28, 1.745, Y_C2 + 0.28)           # q
        b("GatPoly", 1.925, Y_C2 - 0.28, 2.185, Y_SGW + 0.15)          # SLB, to its contact
        b("GatPoly", 1.905, Y_SGW - 0.15, 2.205, Y_SGW + 0.15)
        cnt(1.265, Y_C2)
        cnt(2.405, Y_C2)
        b("Metal1", 2.325, Y_VSS, 2.485, Y_C2 + 0.13)                  # to the VSS rail
        b("Metal1", 1.29, Y_C - 0.145, 1.50, Y_C2 + 0.13)              # C2's ML square to C1's
        b("Metal1", 1.185, Y_C2 - 0.13, 1.50, Y_C2 + 0.13)
        # the contacts' Via1 0.095 um inward, so that their Metal2 keeps 0.21 from the bit lines
        sg = [(0.605, 0.70, Y_SG), (2.055, 1.95, Y_SGW)]
    # matchline: Via1 and Via2 on its drain contact, the full-width Metal3 line over it
    cnt(x_ml, Y_C)
    b("Metal1", x_ml - 0.15, Y_C - 0.17, x_ml + 0.15, Y_C + 0.17)
    via(1, x_ml, Y_C)
    via(2, x_ml, Y_C)
    b("Metal2", x_ml - 0.19, Y_C - 0.19, x_ml + 0.19, Y_C + 0.19)   # M2.d area
    b("Metal3", 0.0, Y_C - 0.1, W, Y_C + 0.1)
    # search-line gates: contact, Via1 and Via2 over it (or just inward), a Metal3 piece to
    # Via3 on SL's column, or Via3, a Metal4 square and Via4 on SLB's
    for i, (xc, xv, y) in enumerate(sg if weak else sg + [(W - 0.77, W - 0.77, Y_SG)]):
        mir = i == 1  # SLB: columns and pieces mirrored, east of the cell's middle
        xs = W - x_sl if mir else x_sl
        cnt(xc, y)
        b("Metal1", min(xc, xv) - 0.15, y - 0.17, max(xc, xv) + 0.15, y + 0.17)
        via(1, xv, y)
        via(2, xv, y)
        b("Metal2", xv - 0.1, y - 0.36, xv + 0.1, y + 0.36)
        b("Metal3", min(xs, xv) - 0.1, y - 0.2, max(xs, xv) + 0.1, y + 0.2)
        via(3, xs, y)
        if mir:
            via(4, xs, y)
            b("Metal4", xs - 0.19, y - 0.19, xs + 0.19, y + 0.19)
    geo = {"W": W, "H": H, "cols": {"BL": 0.255, "BLB": W - 0.255, "SL": x_sl, "SLB": W - x_sl},
           "layer": {"BL": "Metal2", "BLB": "Metal2", "SL": "Metal4", "SLB": "Metal5"},
           "rails": {"VDD": Y_VDD, "VSS": Y_VSS}, "WL": Y_WL, "ML": Y_C}
    return c, geo


# ---------------------------------------------------------------- mlsa (spice/mlsa.sp)
# Drawn by its own rules, not by the router: wiring is local, so that the StrongARM's nodes carry
# little more than their devices. Two device rows face each other across one channel: nmos below
# (active tops on one line), pmos above (active bottoms on one line), as drawn here and in the
# coordinates below (the finished cell is then turned upside down, see FLIP), VSS and VDD as rails on the
# outer sides, reached by the source strips' own Metal1 (no via, no track). In the channel every
# net has one track spanning just its terminals: a gate climbs to it on its own poly, a drain on
# a Metal2 stub. Fingers of one device, and the gates of XMR1/XMR3 and XMR2/XMR4 across their
# shared VDD strip, are joined first by a poly strap at their channel-side ends (one contact for
# them); the two source strips of XM3, XM4, XMD1 and XMD2 by a Metal1 loop under the device (one
# stub for them, and XM3's and XM4's drain stub no longer runs between two source stubs). A net
# with a gate takes Metal1 (poly contact straight onto it), a net of drains and sources only (x1,
# x2, tail) Metal3 over other nets' Metal1, which saves tracks. So each net is one short
# horizontal line and its stubs; a net joined by one shared diffusion strip (s1, s2) has no metal
# at all. The tracks' order is fixed (TRACKS, where the reasons stand): the latch's outputs on
# and op on two tracks that they swap on the axis, and every other line symmetric about the axis,
# so that a switching net couples alike to on and op, to x1 and x2 and to g1 and g2; it is
# checked against the stubs (an nmos stub below a pmos stub of another net where they would
# meet). A fingered gate's contact is on its finger farthest from the axis (mirror images). Only
# the ports leave: ML west to its Metal5 line, PRE_B,
# STROBE and MATCH east to the row's edge on Metal3 from their last terminal on, and VREF, every
# row's reference, on a Metal3 line of its own above the pmos row, away from the channel's
# switching lines (it took 0.9 fF from STROBE and 0.5 fF from PRE_B in the channel); in the
# channel VREF has only a short Metal1 piece at its east end, the mirror image of ML's track.
# Placement, left to right: the ML end (precharge, keeper, ML's half switch and isolation) at the
# west where the matchline arrives; the strobe buffer at the east where STROBE arrives; between
# them the StrongARM and its SR latch, mirror images about the input pair's centre (common
# centroid ABBA between two dummies, XM1a XM2a | XM2b XM1b: each half owns one drain strip and
# shares its tail strip with the outer half, so x1 and x2 have two strips each), so on/op, x1/x2,
# g1/g2, s1/s2 and MATCH/qb each see the same devices at the same distances. The cross-coupled
# inverters XM3/XM5 and XM4/XM6 stand beside the pair (XM5/XM6 share their VDD strip on the
# axis), the NAND latch (XMS*) next to them and the tail halves, resets (XMR*) and gate dummies
# (XMD*) one step out. The input switches' nmos halves stand between the NAND latch and the gate
# dummies: XMJN1 and XMN1 sharing an ML strip on the ML side, XMN2 and XMJN2 sharing a VREF strip
# as their mirror images, and the tail halves moved in beside the NAND latch, sharing its VSS
# strips (XMTa | XMS4, XMS8 | XMTb: the row 0.7 um shorter; this order and KPRE are what allow a
# track order). XMN1 and XMJN1 land on
# ML's track and g1's as XMI1 and XMJ1 do; XMN2 and XMJN2 on their own stubs up to VREF's Metal1
# piece on ML's track (its mirror image), which XMI2 and XMJ2 reach from above.
TP = 0.60       # channel track pitch: 0.50 keeps a poly contact (0.30 pad) or a Metal2 stub end
#                 (0.29) 0.20 from the next track's (Gat.b 0.18, M2.b 0.21); 0.60 uses the
#                 cell's spare height for wider spaces between tracks (less coupling; measured
#                 in a first cut: on/op 6.8/7.0 -> 6.7/6.7 fF). With the 8 tracks of TRACKS,
#                 0.65 gave on/op 6.57/6.76 fF against 6.63/6.84 but the row's matchline 19.77
#                 fF against 19.69 (its Metal4 drop longer)
TR0 = 0.51      # active edge to the nearest track: contact pad 0.36 from the gate's poly end
FMAX = 1.0      # widest finger: low rows leave the channel room for its tracks in the cell's height
RAIL = 0.30     # rail width on Metal1..3: not a wide line (M1.e above 0.30, Mn.e above 0.39)
RAILGAP = 0.45  # tap active to device active (pSD/nSD and NWell margins, as TAPGAP)
XIN = 0.7       # west margin (1.7 until ML's via stack moved east to its first terminal: the
#                 row 1.0 um shorter, matchline 17.56 -> 17.54 fF)
XOUT = 1.8      # east margin: the ports' via stacks after the buffer
TIE = ("XM3", "XM4", "XMD1", "XMD2")  # nmos whose outer strips join under the row (Metal1 loop)
PAIRGATE = {"XMR1": "XMR3", "XMR2": "XMR4"}  # a device whose gate joins its neighbour's (poly)
# the input pair's halves joined under the row (two bands, see draw_mlsa_at): x1
# and g1 then reach the channel from XM1a alone, west of the axis, x2 and g2 from XM2b alone,
# east of it, so each pair's tracks no longer overlap and take one height (the same stubs)
JOINED = {("XM1b", "x1"), ("XM1b", "g1"), ("XM2a", "x2"), ("XM2a", "g2")}
PAIRROOM = 1.35 # the nmos row raised by this much: room for the two bands under the pair, 0.47
#                 um apart, band B 0.70 um above the VSS rail (measured with the pair at 1.5 um,
#                 x1/x2: 5.20/4.71 fF with both spaces at 0.18 um, 4.50/4.13 fF at 0.47; at
#                 2.0 um, band B x1: 4.61/4.17 with it 0.40 above the rail, 4.43/4.16 at 0.70)

BANDB = 1.10    # band B (x2) reaches this far beyond the inner x2 strips, short of band A's ends
#                 (x1): x1's strips face the dummies' VSS strips, x2's each other, so equal bands
#                 left x2 0.17 fF over x1; measured x1/x2 (fF): 4.07/3.85 at 0.15, 4.10/3.99 at
#                 0.6, 4.13/4.11 at 1.0, 4.14/4.14 at 1.1

KPRE = 1.20     # extra space before XMJ1 (sa_rows): the precharge and keeper pmos 1.2 um further
#                 west, off the nmos stubs below them (the smallest that allows a track order
#                 with the input switches' nmos, XMJN1 and XMN1, between XMD1 and XMTa; the nmos
#                 row, not the pmos row, sets the cell's width). Of the orders of XMD1, the
#                 switches and XMTa+NAND latch that allow one, this is the shortest but one
#                 (28.47 um; 28.37 with the switches beside XM3, which moves on's gate at XMS4
#                 1.8 um west)

FLIP = True     # mlsa drawn upside down (pmos row and VDD rail at the bottom): ML's track, among
#                 the pmos drains, then lies 1.7 um above the cells' Metal5 line instead of 5.1 um
#                 (its Metal4 drop shorter; measured with NEAR_DROP 0.45, when the line lay 0.35
#                 um higher: matchline 18.54 -> 18.36 fF)

# The channel's tracks, the nmos row's side first, one tuple a track (Metal1 and Metal3 nets, or
# nets 0.25 um apart, share one). on and op cross over on the axis (TWIST, drawn in draw_mlsa_at):
# track oa holds on's west half and op's east half, ob op's west half and on's east half, each
# track's two halves equally long, so that a line beside either track (MATCH below oa, sd above
# ob) sees as much of on as of op. Before (one track a net, packed left-edge and moved to shorten
# stubs) sd ran beside op alone: extracted, sd coupled 1.115 fF to op and 0.115 to on, and as sd
# rises 1.2 V at the strobe the offset bench gave -46.2 mV at typical without mismatch
# (schematic -1.4 mV). Two VDD shields beside on and op, tried first, balanced sd as well
# (+2.3 mV) but took 10 tracks at 0.55 um and put 2.1 fF of VDD on each: on/op 7.2/7.3 fF
# against 6.6/6.8 so. sb, STROBE and sd lie above the pair, tail, qb, MATCH and the floating
# inputs g1/g2 below, and every line that crosses the axis spans it symmetrically (draw_mlsa_at:
# qb, MATCH, x1/x2, VREF's piece). What is left is mostly the NAND latch's own MATCH-on and qb-op
# coupling (its devices' drains beside their gates' climbs, XMS1, XMS2, XMS5, XMS6), about 0.2
# to 0.3 fF more than MATCH-op and qb-on, which mirror images keep.
TRACKS = (("qb", "tail"), ("g1", "g2", "x1", "x2"), ("MATCH",), ("oa", "kg"), ("ob", "ML", "VREF"), ("sd",),
          ("sb", "PRE_B"), ("STROBE",))
TWIST = {"on": ("oa", "ob"), "op": ("ob", "oa")}  # (track west of the axis, track east of it)


class Cyclic(Exception):
    """Vertical constraints that no track order meets (drain or gate stubs of two nets facing each
    other both ways)."""


def sa_rows(spread=0.0):
    """The two device rows (schematic sizes from spice/mlsa.sp; XM3..XM6, XMI1, XMI2, XMN1 and
    XMN2 in two fingers, XMB2N and XMB2P folded to keep fingers at FMAX or under; XM1, XM2 and XMT
    as two halves; XMN1 shares an ML strip with XMJN1, XMN2 a VREF strip with XMJN2)."""
    def dum(i):  # the size of one pair finger, every terminal on VSS
        return N("DUM%d" % i, "VSS", "VSS", "VSS", 1.00, 0.40)
    sa_n = [
        N("XMKN", "VSS", "kg", "ML", 0.15, 0.13),
        N("XMD1", "sd", "sd", "g1", 0.50, 0.40), N("XMJN1", "ML", "ML", "sd", 0.50, 0.13),
        Dev("XMN1", "nmos", ["ML", "g1", "ML", "sb"], 1.00, 0.13, 2, share=True),
        N("XMTa", "tail", "VSS", "sd", 1.00, 0.13), N("XMS4", "VSS", "s1", "on", 1.00, 0.13, share=True),
        N("XMS3", "s1", "MATCH", "qb", 1.00, 0.13, share=True),
        Dev("XM3", "nmos", ["x1", "on", "x1", "op"], 1.60, 0.20, 2), dum(1),
        N("XM1a", "x1", "tail", "g1", 1.00, 0.40), N("XM2a", "tail", "x2", "g2", 1.00, 0.40, share=True),
        N("XM2b", "x2", "tail", "g2", 1.00, 0.40), N("XM1b", "tail", "x1", "g1", 1.00, 0.40, share=True),
        dum(2), Dev("XM4", "nmos", ["x2", "op", "x2", "on"], 1.60, 0.20, 2),
        N("XMS7", "qb", "s2", "MATCH", 1.00, 0.13), N("XMS8", "s2", "VSS", "op", 1.00, 0.13, share=True),
        N("XMTb", "VSS", "tail", "sd", 1.00, 0.13, share=True),
        Dev("XMN2", "nmos", ["VREF", "g2", "VREF", "sb"], 1.00, 0.13, 2),
        N("XMJN2", "VREF", "VREF", "sd", 0.50, 0.13, share=True), N("XMD2", "sd", "sd", "g2", 0.50, 0.40),
        Dev("XMB2N", "nmos", ["VSS", "sd", "VSS", "sb"], 1.20, 0.13, 2),
        N("XMB1N", "sb", "VSS", "STROBE", 0.50, 0.13),
    ]
    sa_p = [
        P("XMPC", "VDD", "ML", "PRE_B", 0.80, 0.13), P("XMK", "ML", "VDD", "kg", 0.15, 0.50),
        P("XMKP", "VDD", "kg", "ML", 0.15, 0.13, share=True),
        P("XMJ1", "ML", "ML", "sb", 0.50, 0.13), Dev("XMI1", "pmos", ["ML", "g1", "ML", "STROBE"], 1.00, 0.13, 2),
        P("XMR3", "x1", "VDD", "sd", 0.30, 0.13), P("XMR1", "VDD", "on", "sd", 0.30, 0.13, share=True),
        P("XMS2", "VDD", "MATCH", "qb", 0.30, 0.13), P("XMS1", "MATCH", "VDD", "on", 1.00, 0.13),
        Dev("XM5", "pmos", ["VDD", "on", "VDD", "op"], 1.60, 0.20, 2),
        Dev("XM6", "pmos", ["VDD", "op", "VDD", "on"], 1.60, 0.20, 2, share=True),
        P("XMS5", "VDD", "qb", "op", 1.00, 0.13), P("XMS6", "qb", "VDD", "MATCH", 0.30, 0.13),
        P("XMR2", "op", "VDD", "sd", 0.30, 0.13), P("XMR4", "VDD", "x2", "sd", 0.30, 0.13, share=True),
        Dev("XMI2", "pmos", ["VREF", "g2", "VREF", "STROBE"], 1.00, 0.13, 2), P("XMJ2", "VREF", "VREF", "sb", 0.50, 0.13),
        Dev("XMB2P", "pmos", ["sd", "VDD", "sd", "VDD", "sb"], 2.40, 0.13, 3),
        P("XMB1P", "VDD", "sb", "STROBE", 1.00, 0.13),
    ]
    # spread: extra space either side of the pmos latch (XM5/XM6), which moves the pmos stubs
    # beside it off the nmos stubs below them where they would meet both ways
    for d in sa_p:
        if d.name in ("XM5", "XMS5"):
            d.pre = spread
    # KPRE: the precharge and keeper pmos moved west of ML's half switch, off the stubs of the
    # nmos input switches, tail half and gate dummy below them
    for d in sa_p:
        if d.name == "XMJ1":
            d.pre = KPRE
    return sa_n, sa_p


def apart(ivs, n, m):
    """Two nets may share a track where their spans on each layer are 0.25 um apart.
    ivs {net: {layer: (x0, x1)}}."""
    return all(a[0] >= b[1] + 0.25 or b[0] >= a[1] + 0.25
               for k, a in ivs[n].items() for j, b in ivs[m].items() if k == j)


def close(cell, layer, shapes):
    """Draws one net's boxes on a layer, merged and with gaps under 0.21 um filled (same net)."""
    r = db.Region()
    for b in shapes:
        r.insert(db.Box(g5(b[0]), g5(b[1]), g5(b[2]), g5(b[3])))
    r = r.sized(105).sized(-105)
    cell.shapes(LI[layer]).insert(r)


def draw_mlsa(H_max, y5):
    """mlsa within the row's height H_max, its ML on Metal5 at y5 from the west edge: the first
    spread of the pmos row (0, 0.05, .. 1 um) whose stubs allow a track order."""
    for k in range(21):
        try:
            return draw_mlsa_at(H_max, y5, 0.05 * k)
        except Cyclic:
            continue
    raise Cyclic("mlsa: no spread of the pmos row up to 1 um allows a track order")


def draw_mlsa_at(H_max, y5, spread):
    """mlsa as draw_mlsa says, the pmos latch spread by `spread` um."""
    sa_n, sa_p = sa_rows(spread)
    rn, xn = place(sa_n, XIN)
    rp, xp = place(sa_p, XIN)
    cn = {d.name: xo for d, xo in rn}
    cp = {d.name: xo for d, xo in rp}
    # the axis: midway between the x2 strips of XM2a and XM2b (the pair's two halves each own
    # one drain strip and share a tail strip with the outer half: x1 and x2 have two strips each),
    # and the centre of the VDD strip XM5 and XM6 share above
    dv = {d.name: d for d in sa_n + sa_p}
    ax_n = (cn["XM2a"] + max(t[0] for t in dv["XM2a"].terminals() if t[2] == "sd") +
            cn["XM2b"] + min(t[0] for t in dv["XM2b"].terminals() if t[2] == "sd")) / 2
    ax_p = cp["XM6"] + min(t[0] for t in dv["XM6"].terminals() if t[2] == "sd")
    dn, dp = max(0.0, ax_p - ax_n), max(0.0, ax_n - ax_p)
    rn = [(d, round((xo + dn) / 0.005) * 0.005) for d, xo in rn]
    rp = [(d, round((xo + dp) / 0.005) * 0.005) for d, xo in rp]
    W = round((max(xn + dn, xp + dp) + XOUT) / 0.005) * 0.005
    ax = ax_n + dn
    # heights: VSS rail, nmos row (tops at yN), channel, pmos row (bottoms at yP), VDD rail
    yR = 0.15 + 0.25                                   # ptap active 0.15..0.65
    yN = yR + 0.25 + RAILGAP + FMAX + PAIRROOM
    # terminals: (row, x, y, kind, net, width); kind 'sd' a strip, 'g' a gate's poly (x0..x1)
    terms, strap = [], {}
    pos = {d.name: (d, xo) for d, xo in rn + rp}
    for row, placed in (("n", rn), ("p", rp)):
        for d, xo in placed:
            assert d.top <= FMAX + 1e-6, d.name  # (narrow PCells draw 0.3 um of active)
            y0 = yN - d.top if row == "n" else 0.0  # p rows placed once yP is known
            gs = [t for t in d.terminals() if t[2] == "g"]
            if len(gs) > 1:  # fingers: one poly strap at the channel-side ends, one contact
                strap[d.name] = (min(t[4][0] for t in gs) + xo, max(t[4][2] for t in gs) + xo)
            if d.name in PAIRGATE:  # and two devices' gates across their shared supply strip
                g0 = [t for t in pos[PAIRGATE[d.name]][0].terminals() if t[2] == "g"][0]
                a, b = g0[4][0] + pos[PAIRGATE[d.name]][1], gs[0][4][2] + xo
                strap[PAIRGATE[d.name]] = (min(a, gs[0][4][0] + xo), max(b, g0[4][2] + pos[PAIRGATE[d.name]][1]))
                gs = gs + gs  # the gate is the neighbour's: dropped below
            sds = [t for t in d.terminals() if t[2] == "sd"]
            # a fingered gate's contact on its finger farthest from the axis (mirror images)
            gk = gs[0][0] if xo + (d.x0 + d.x1) / 2 < ax else gs[-1][0]
            for (tx, ty, k, n, p) in d.terminals():
                if k == "g" and len(gs) > 1 and (tx != gk or d.name in PAIRGATE):
                    continue
                if d.name in TIE and tx == (sds[-1][0] if xo + d.x0 < ax else sds[0][0]):
                    continue  # joined to the outer strip under the row (mirror images)
                if (d.name, n) in JOINED:
                    continue
                terms.append((row, tx + xo, ty, k, n, p, d, xo, y0))
    count = {}
    for t in terms:
        count.setdefault(t[4], set()).add((t[0], round(t[1], 3), t[3]))
    # nets wired in the channel: not the supplies, not a net on one shared strip only
    ports_e = ("PRE_B", "STROBE", "VREF", "MATCH")
    # VREF, every row's reference, stays out of the channel and its switching lines: its two pmos
    # leave upwards to a Metal3 line of its own between the pmos row and the VDD rail
    chan = sorted(n for n, s in count.items() if n not in ("VSS", "VDD", "VREF") and (len(s) > 1 or n in ports_e))
    ivs = {}
    for t in terms:
        if t[4] in chan:
            a, b = ivs.get(t[4], (1e9, -1e9))
            ivs[t[4]] = (min(a, t[1]), max(b, t[1]))
    # ML's via stack 0.6 um west of its first terminal: its Metal1 track no longer runs on to
    # the cell's west end beside sd and PRE_B (measured: matchline 17.65 fF with the stack at
    # x = 0.55 um, 1.9 um west of that terminal, 17.56 fF at 0.6 um)
    x_ml = max(0.55, ivs["ML"][0] - 0.6)
    # a net of drains and sources only (no gate) takes Metal3 on its track, over other nets'
    # Metal1 ones: the channel needs fewer tracks. An east port with a gate changes from Metal1
    # to Metal3 within 1.4 um east of its last terminal (where a Metal2 pad fits between the
    # stubs) and runs on to the edge
    gates = {t[4] for t in terms if t[3] == "g"}
    span = dict(ivs)
    for n, (a, b) in span.items():
        a = x_ml if n == "ML" else a
        if n not in gates:
            ivs[n] = {3: (a - 0.15, W if n in ports_e else b + 0.15)}
        elif n in ports_e:
            ivs[n] = {1: (a - 0.15, b + 1.6), 3: (b, W)}
        else:
            ivs[n] = {1: (a - 0.15, b + 0.15)}
    # mirror images: x1's Metal3 track as long as x2's mirror image and x2's as x1's (tail's
    # Metal3 track beside them: 0.93/0.94 fF to x1/x2), qb's Metal1 track symmetric about the
    # axis (MATCH's too, where it is drawn), so that the nets beside them see g1 as g2
    for n, m in (("x1", "x2"), ("qb", "qb")):
        (a1, b1), (a2, b2) = ivs[n][min(ivs[n])], ivs[m][min(ivs[m])]
        k = min(ivs[n])
        ivs[n][k], ivs[m][k] = (min(a1, 2 * ax - b2), max(b1, 2 * ax - a2)), \
            (min(a2, 2 * ax - b1), max(b2, 2 * ax - a1))
    a, b = ivs["MATCH"][1]  # (its Metal1 ends at most this far east)
    ivs["MATCH"][1] = (min(a, 2 * ax - b), b)
    # the latch's outputs cross over on the axis (TWIST): track oa holds on's west half and op's
    # east half, track ob op's west half and on's east half (op's Metal3 bridge over on's jog)
    span_on, span_op = list(ivs.pop("on")[1]), list(ivs.pop("op")[1])
    # each track's halves equally long (the crossover shortens op's on both): op's east half
    # lengthened east, its west half west as far as ML's track (which shares ob) allows
    xd = min(t[1] for t in terms if t[4] == "op" and t[3] == "sd" and t[1] > ax)
    wo = max(t[1] for t in terms if t[4] == "op" and t[1] < ax)  # op's last terminal west
    e1, s1, e2, s2 = ax + 0.145, min(xd - 0.145, ax + 0.33), wo + 0.155, ax - 0.145
    span_op[1] = max(span_op[1], s1 + (e1 - span_on[0]))
    span_op[0] = min(span_op[0], max(e2 - (span_on[1] - s2), ivs["ML"][1][1] + 0.255))
    ivs["oa"] = {1: (span_on[0], span_op[1])}
    # VREF, ML's mirror image: a Metal1 piece as ML's track mirrored, on ML's track (ob), fed by
    # stubs from XMI2 and XMJ2 as ML's from XMI1 and XMJ1, so that g2's stub from XMI2 crosses
    # the channel as g1's from XMI1 does (sd to g1/g2: 0.133/0.165 fF without it)
    ivs["VREF"] = {1: (2 * ax - ivs["ML"][1][1], 2 * ax - ivs["ML"][1][0])}
    ivs["ob"] = {1: (span_op[0], span_on[1]), 3: (ax - 1.6, ax + 1.0)}

    def tw(n, x):  # the track that a terminal of net n at x lands on
        return TWIST[n][0 if x < ax else 1] if n in TWIST else n
    # vertical constraints: an nmos gate's poly or drain stub and a pmos one of another net closer
    # than their spacing allow (poly pads 0.30 + 0.18, Metal2 0.20 + 0.21): the nmos one's track
    # lies lower
    cols = []
    for t in terms:
        if t[4] not in chan and not (t[4] == "VREF" and t[3] == "sd" and (t[0] == "n" or t[6].name in ("XMI2", "XMJ2"))):
            continue  # (VREF's stubs to its piece on ML's track: from XMN2, XMJN2 up, XMI2, XMJ2 down)
        hw = 0.15 if t[3] == "g" else 0.1
        cols.append((t[0], t[3], t[1], hw, tw(t[4], t[1])))
        if t[3] == "g" and t[6].name in strap:
            a, b = strap[t[6].name]
            cols.append((t[0], "g", (a + b) / 2, (b - a) / 2, tw(t[4], t[1])))
    below = {}
    for rn_, kn, xa, ha, na in cols:
        if rn_ != "n":
            continue
        for rp_, kp, xb, hb, nb in cols:
            if rp_ == "p" and kp == kn and nb != na:
                if abs(xa - xb) < ha + hb + (0.18 if kn == "g" else 0.21):
                    below.setdefault(nb, set()).add(na)
    track = {n: i for i, ns in enumerate(TRACKS) for n in ns}
    assert sorted(track) == sorted(ivs), ("mlsa: TRACKS", sorted(set(track) ^ set(ivs)))
    for n, ms in below.items():
        for m in ms:
            if track[m] >= track[n]:
                raise Cyclic("mlsa: %s's track must lie lower than %s's" % (m, n))
    for ns in TRACKS:
        for i, n in enumerate(ns):
            assert all(apart(ivs, n, m) for m in ns[i + 1:]), ("mlsa: TRACKS", n, ns)
    T = len(TRACKS)
    ty = {n: yN + TR0 + track[n] * TP for n in track}
    yP = yN + TR0 + (T - 1) * TP + TR0
    yT = yP + FMAX + RAILGAP + 0.3                     # ntap active 0.6 tall
    H = round((yT + 0.3 + 0.24 + 0.2) / 0.005) * 0.005  # ntap's NWell 0.24 beyond its active
    assert H <= H_max + 0.001, "mlsa (%.2f um, %d tracks) is taller than camcell (%.2f um)" % (H, T, H_max)
    cell = ly.create_cell("mlsa")
    for row, placed in (("n", rn), ("p", rp)):
        for d, xo in placed:
            y0 = yN - d.top if row == "n" else yP
            cell.insert(db.CellInstArray(d.cell.cell_index(), db.Trans(g5(xo), g5(y0))))
    box(cell, "NWell", 0.0, yP - 0.45, W, yT + 0.3 + 0.24)
    # one pSD over the pmos row: the spread leaves no narrow pSD gaps between devices (pSD.b)
    px = [xo + d.x0 for d, xo in rp] + [xo + d.x1 for d, xo in rp]
    box(cell, "pSD", min(px) - 0.18, yP - 0.3, max(px) + 0.18, yP + FMAX + 0.3)
    shapes = {}  # (layer, net) -> boxes, merged per net at the end

    def add(layer, net, x1, y1, x2, y2):
        shapes.setdefault((layer, net), []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    # rails: Metal1..3 with vias every 0.84 um, taps under Metal1 every 4 um
    for n, y in (("VSS", yR), ("VDD", yT)):
        for m in ("Metal1", "Metal2", "Metal3"):
            add(m, n, 0.0, y - RAIL / 2, W, y + RAIL / 2)
        for k in range(int((W - 0.6) / 0.84) + 1):
            x = 0.4 + k * 0.84
            for v in ("Via1", "Via2"):
                box(cell, v, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for k in range(int((W - 1.6) / 4.0) + 1):
            x = 0.5 + k * 4.0
            tap = pcell("ptap1", w=0.5e-6, l=0.5e-6) if n == "VSS" else pcell("ntap1", w=1.0e-6, l=0.6e-6)
            cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(g5(x), g5(y - (0.25 if n == "VSS" else 0.3)))))
    # terminals
    y_vref, x_vref = yP + FMAX + 0.2, W  # 0.3 under the VDD rail's Metal3
    onto = {}  # net -> x of its Metal2 stubs, which land on its track
    m2 = []  # the stubs: (x0, y0, x1, y1, net)
    for (row, x, yl, k, n, p, d, xo, _) in terms:
        y0 = yN - d.top if row == "n" else yP
        up = row == "n"  # towards the channel
        if k == "sd":
            yc = y0 + yl
            if n in ("VSS", "VDD"):  # the strip's own Metal1 runs on to its rail
                add("Metal1", n, x - 0.08, yc, x + 0.08, yR if up else yT)
            elif n == "VREF" and up:  # XMN2, XMJN2: a stub up to VREF's Metal1 piece (ML's
                add("Metal1", n, x - 0.125, yc - 0.185, x + 0.125, yc + 0.185)  # mirror image)
                box(cell, "Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
                b = (x - 0.1, yc - 0.145, x + 0.1, ty["VREF"] + 0.145)
                add("Metal2", n, *b)
                m2.append(b + (n,))
                onto.setdefault((n, "VREF"), []).append(x)
            elif n == "VREF":
                add("Metal1", n, x - 0.125, yc - 0.185, x + 0.125, yc + 0.185)
                box(cell, "Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
                add("Metal2", n, x - 0.1, yc - 0.145, x + 0.1, y_vref + 0.145)
                box(cell, "Via2", x - 0.095, y_vref - 0.095, x + 0.095, y_vref + 0.095)
                x_vref = min(x_vref, x)
                if d.name in ("XMI2", "XMJ2"):  # stubs down to VREF's Metal1 piece beside the
                    add("Metal2", n, x - 0.1, ty["VREF"] - 0.145, x + 0.1, yc)  # channel's east end
                    onto.setdefault((n, "VREF"), []).append(x)  # (its Via1 with XMN2's, XMJN2's)
            elif n in chan:
                add("Metal1", n, x - 0.125, yc - 0.185, x + 0.125, yc + 0.185)  # M1.d area
                box(cell, "Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
                yt = ty[tw(n, x)]
                b = (x - 0.1, yc - 0.145 if up else yt - 0.145, x + 0.1, yt + 0.145 if up else yc + 0.145)
                add("Metal2", n, *b)
                m2.append(b + (n,))
                onto.setdefault((n, tw(n, x)), []).append(x)
            continue
        px0, px1 = p[0] + xo, p[2] + xo
        hw = max(0.15, (px1 - px0) / 2)
        end = y0 + (p[3] if up else p[1])  # the gate's poly end on the channel side
        if n == "VSS":  # a dummy: poly down to a contact under its active, Metal1 to the rail
            yc = y0 - 0.45
            add("GatPoly", n, px0, yc, px1, y0 + p[1])
            add("GatPoly", n, x - hw, yc - 0.15, x + hw, yc + 0.15)
            box(cell, "Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
            add("Metal1", n, x - 0.13, yR, x + 0.13, yc + 0.105)
            continue
        yc = ty[tw(n, x)]
        # the climb on 0.16 um of poly whatever the gate's length (0.4 and 0.5 um gates would
        # carry three times the area), a 0.30 um pad round the contact
        add("GatPoly", n, x - 0.08, end - (0.05 if up else -0.05), x + 0.08, yc)
        if d.name in strap:
            add("GatPoly", n, strap[d.name][0], end, strap[d.name][1], end + (0.13 if up else -0.13))
        add("GatPoly", n, x - 0.15, yc - 0.15, x + 0.15, yc + 0.15)
        box(cell, "Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
        add("Metal1", n, x - 0.13, yc - 0.105, x + 0.13, yc + 0.105)
    # the latch's nmos: their two source strips (x1 or x2) joined by a Metal1 loop under the
    # drain, so that only one climbs to the channel beside the drain's stub
    for d, xo in rn:
        if d.name in TIE:
            sx = [t[0] + xo for t in d.terminals() if t[2] == "sd"]
            y0 = yN - d.top
            for x in (sx[0], sx[-1]):
                add("Metal1", d.nets[0], x - 0.08, y0 - 0.45, x + 0.08, y0 + 0.1)
            add("Metal1", d.nets[0], sx[0] - 0.08, y0 - 0.45, sx[-1] + 0.08, y0 - 0.25)
    # the pair (JOINED): under it two bands, each a Metal1 line over a poly line. Band A, as long
    # as the pair: x1 (outer strips, dropping on Metal1) over g2 (inner gates, on poly), just
    # under the pair. Band B, 0.47 um below: x2 (inner strips, dropping on Metal2 across band A)
    # over g1 (outer gates, on poly passing 0.26 um beyond the ends of g2's line). x1's strips
    # face the dummies' VSS strips and x2's each other, so x2's band is the lower one, nearer the
    # rail, and shortened to BANDB beyond its strips until x1 and x2 carry the same wire
    (d1a, o1a), (d1b, o1b), (d2a, o2a), (d2b, o2b) = (pos[n] for n in ("XM1a", "XM1b", "XM2a", "XM2b"))
    y0 = yN - d1a.top

    def sx(d, xo, net):
        return [t[0] + xo for t in d.terminals() if t[2] == "sd" and t[3] == net][0]

    def gx(d, xo):
        return [t[0] + xo for t in d.terminals() if t[2] == "g"][0]
    xa, xb, ga, gb = sx(d1a, o1a, "x1"), sx(d1b, o1b, "x1"), gx(d1a, o1a), gx(d1b, o1b)
    x2a, x2b = sx(d2a, o2a, "x2"), sx(d2b, o2b, "x2")
    add("Metal1", "x1", xa - 0.15, y0 - 0.52, xb + 0.15, y0 - 0.31)      # band A (0.31 clear of
    add("GatPoly", "g2", ga + 0.34, y0 - 0.52, gb - 0.34, y0 - 0.36)     # the strips, 0.18 of the
    for x in (xa, xb):                                                    # gates' ends)
        add("Metal1", "x1", x - 0.08, y0 - 0.52, x + 0.08, y0 + 0.1)
    for x in (gx(d2a, o2a), gx(d2b, o2b)):
        add("GatPoly", "g2", x - 0.08, y0 - 0.52, x + 0.08, y0 - 0.13)
    add("Metal1", "x2", x2a - BANDB, y0 - 1.20, x2b + BANDB, y0 - 0.99)  # band B, 0.47 under A
    add("GatPoly", "g1", ga - 0.08, y0 - 1.15, gb + 0.08, y0 - 0.99)
    yc = y0 + d1a.top / 2
    for x in (x2a, x2b):
        add("Metal1", "x2", x - 0.125, yc - 0.185, x + 0.125, yc + 0.185)
        add("Metal2", "x2", x - 0.1, y0 - 1.24, x + 0.1, yc + 0.145)
        box(cell, "Via1", x - 0.095, y0 - 1.19, x + 0.095, y0 - 1.00)
    box(cell, "Via1", x2a - 0.095, yc - 0.095, x2a + 0.095, yc + 0.095)  # (x2b's is its stub's)
    for x in (ga, gb):
        add("GatPoly", "g1", x - 0.08, y0 - 1.15, x + 0.08, y0 - 0.13)
    # dummies: their strips and gate contact joined to the rail in one Metal1 piece
    for d, xo in rn:
        if d.name.startswith("DUM"):
            sx = [t[0] + xo for t in d.terminals() if t[2] == "sd"]
            add("Metal1", "VSS", min(sx) - 0.08, yR, max(sx) + 0.08, yN - d.top)
    # stubs onto tracks (Via1 to Metal1, Via2 to Metal3): one via where an nmos and a pmos stub
    # of the net nearly meet (V1.b, V2.b), the other joined to it on Metal2
    for (n, k), xs in onto.items():
        kept = []
        for x in sorted(xs):
            if kept and x - kept[-1] < 0.45:
                add("Metal2", n, kept[-1] - 0.1, ty[k] - 0.1, x + 0.1, ty[k] + 0.1)
                continue
            v = "Via1" if 1 in ivs[k] else "Via2"
            box(cell, v, x - 0.095, ty[k] - 0.095, x + 0.095, ty[k] + 0.095)
            kept.append(x)
    # the crossover (TWIST): on's west half (oa) joins its east half (ob) by a Metal2 jog on the
    # axis; op's west half (ob) rises at xs to a Metal3 bridge over the jog, which drops onto the
    # stub from XM6's op drain (xd, east of the axis) on its way down to op's east half (oa)
    ya, yb = ty["oa"], ty["ob"]
    xs = min(ax - 0.6, wo - 0.3)
    while not all(q[4] == "op" or q[0] - (xs + 0.19) >= 0.21 or (xs - 0.19) - q[2] >= 0.21
                  or q[1] - (yb + 0.19) >= 0.21 or (yb - 0.19) - q[3] >= 0.21 for q in m2):
        xs -= 0.05
    assert xs > span_op[0] + 0.3, "mlsa: no room for op's crossover"
    add("Metal1", "on", span_on[0], ya - 0.105, ax + 0.145, ya + 0.105)
    add("Metal1", "on", ax - 0.145, yb - 0.105, span_on[1], yb + 0.105)
    add("Metal1", "op", span_op[0], yb - 0.105, max(wo + 0.155, xs + 0.145), yb + 0.105)
    add("Metal1", "op", min(xd - 0.145, ax + 0.33), ya - 0.105, span_op[1], ya + 0.105)
    assert min(xd - 0.145, ax + 0.33) >= ax + 0.145 + 0.18 - 1e-6, "mlsa: on and op apart on oa"
    assert ax - 0.145 - max(wo + 0.155, xs + 0.145) >= 0.18, "mlsa: on and op apart on ob"
    b = (ax - 0.1, ya - 0.145, ax + 0.1, yb + 0.145)
    add("Metal2", "on", *b)
    m2.append(b + ("on",))
    for y in (ya, yb):
        box(cell, "Via1", ax - 0.095, y - 0.095, ax + 0.095, y + 0.095)
    add("Metal2", "op", xs - 0.19, yb - 0.19, xs + 0.19, yb + 0.19)  # M2.d area
    m2.append((xs - 0.19, yb - 0.19, xs + 0.19, yb + 0.19, "op"))
    box(cell, "Via1", xs - 0.095, yb - 0.095, xs + 0.095, yb + 0.095)
    for x in (xs, xd):
        box(cell, "Via2", x - 0.095, yb - 0.095, x + 0.095, yb + 0.095)
    add("Metal3", "op", xs - 0.145, yb - 0.1, xd + 0.145, yb + 0.1)
    assert ivs["ob"][3][0] <= xs - 0.145 and xd + 0.145 <= ivs["ob"][3][1], "mlsa: op's bridge"
    # tracks; an east port with a gate changes to Metal3 at the first place east of its last
    # terminal where a Metal2 pad (0.8 um, M2.d area) clears the stubs that pass its track
    geo = {"W": W, "H": H, "m5": {"ML": y5}, "tracks": {"VSS": [(0.0, W, yR)], "VDD": [(0.0, W, yT)]},
           "ty": ty, "T": T, "x_ml": x_ml}
    for n, iv in ivs.items():
        y = ty[n]
        if n in ("oa", "ob"):  # drawn above
            continue
        if n == "VREF":
            add("Metal1", n, iv[1][0], y - 0.105, iv[1][1], y + 0.105)
            continue
        if 1 not in iv:
            a, b = iv[3]
            add("Metal3", n, a, y - 0.1, b, y + 0.1)
            if n in ports_e:
                geo["tracks"][n] = [(a, W, y)]
            continue
        a, b = iv[1]
        if n in ports_e:
            xs = span[n][1] + 0.3
            while xs < span[n][1] + 1.4 and not all(q[4] == n or q[0] - (xs + 0.19) >= 0.21 or (xs - 0.19) - q[2] >= 0.21
                                       or q[1] - (y + 0.19) >= 0.21 or (y - 0.19) - q[3] >= 0.21 for q in m2):
                xs += 0.05
            assert xs < span[n][1] + 1.4, "mlsa: no room for %s's Metal2 pad" % n
            b = xs + 0.15
            if n == "MATCH":  # symmetric about the axis (see the mirror images above)
                a = min(span[n][0] - 0.15, 2 * ax - b)
            for v in ("Via1", "Via2"):
                box(cell, v, xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
            add("Metal2", n, xs - 0.19, y - 0.19, xs + 0.19, y + 0.19)  # M2.d area
            add("Metal3", n, xs - 0.15, y - 0.1, W, y + 0.1)
            geo["tracks"][n] = [(xs - 0.15, W, y)]
        add("Metal1", n, a, y - 0.105, b, y + 0.105)
    # ML: a stack from its track to Metal4, up or down to its Metal5 line at y5 (the cells')
    y, yl5 = ty["ML"], H - y5 if FLIP else y5  # (yl5: y5 before the flip below)
    for v in ("Via1", "Via2", "Via3"):
        box(cell, v, x_ml - 0.095, y - 0.095, x_ml + 0.095, y + 0.095)
    add("Metal2", "ML", x_ml - 0.15, y - 0.1, x_ml + 0.65, y + 0.1)   # M2.d area along the track
    add("Metal3", "ML", x_ml - 0.15, y - 0.1, x_ml + 0.65, y + 0.1)
    add("Metal4", "ML", x_ml - 0.1, min(y, yl5) - 0.145, x_ml + 0.1,
        max(max(y, yl5) + 0.145, min(y, yl5) + 0.8))
    box(cell, "Via4", x_ml - 0.095, yl5 - 0.095, x_ml + 0.095, yl5 + 0.095)
    add("Metal5", "ML", 0.0, yl5 - 0.1, x_ml + 0.3, yl5 + 0.1)
    add("Metal3", "VREF", x_vref - 0.15, y_vref - 0.1, W, y_vref + 0.1)
    geo["tracks"]["VREF"] = [(x_vref - 0.15, W, y_vref)]
    for (layer, n), bs in shapes.items():
        close(cell, layer, bs)
    if FLIP:  # upside down: the pmos row and its ML drains at the bottom, near the cells' ML line
        cell.transform(db.Trans(db.Trans.M0, db.Vector(0, g5(H))))
        geo["tracks"] = {n: [(a, b, round(H - y, 3)) for a, b, y in ts] for n, ts in geo["tracks"].items()}
        geo["ty"] = {n: round(H - y, 3) for n, y in ty.items()}
    return cell, geo


def cells():
    """Draws camcell, camcell_weak and mlsa once; returns them with their geometry."""
    cam, cg = draw_cam("camcell")
    wk, wg = draw_cam("camcell_weak", weak=True)
    assert wg == cg, "camcell_weak's outline, ports and rails are camcell's"
    sa, sg = draw_mlsa(CAM_H, cg["ML"])
    label_mlsa(sa, sg)
    return (cam, cg), (wk, wg), (sa, sg)


def label_mlsa(sa, sg):
    """mlsa's ports (spice/mlsa.sp), labelled on Metal3 in the cell itself, so that its own GDS
    (mlsa.gds, for its DRC, LVS and extraction) and the rows hold one and the same cell: the
    supplies on their rails, PRE_B, STROBE, VREF and MATCH at the east edge, ML on the short
    Metal3 piece of its via stack."""
    W = sg["W"]
    for n in ("VSS", "VDD", "PRE_B", "STROBE", "VREF", "MATCH"):
        a, b, y = [t for t in sg["tracks"][n] if t[1] > W - 0.001][0]
        label(sa, "Metal3", W - 0.15, y, n)
    label(sa, "Metal3", sg["x_ml"] + 0.25, sg["ty"]["ML"], "ML")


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
        for p in ("BL", "BLB", "SL", "SLB"):
            label(top, cg["layer"][p], x + cg["cols"][p], cg["H"] / 2, "%s%d" % (p, b))
    # the row pitch is the cell's height: the sense amplifier is no taller, so the column lines
    # (BL, BLB, SL, SLB) run through the cells alone when rows stack into the array
    H = cg["H"]
    assert sg["H"] <= H + 0.001, "mlsa (%.2f um) is taller than camcell (%.2f um)" % (sg["H"], H)
    xrow = 16 * cg["W"]
    xj = xrow + 0.45   # VSS's Metal2 jog, 0.5 um from the last bit line (BLB0)
    xsa = xrow + 0.9   # mlsa, its Metal2 rails 0.35 um from the jog
    xm = xrow + 0.7    # the matchline's Via3 and Via4, 1.1 um from SLB0 (Metal5)
    ysa = 0.0
    top.insert(db.CellInstArray(sa.cell_index(), db.Trans(g5(xsa), g5(ysa))))
    # VDD: the cells' Metal1 rail runs on into mlsa's, in line with it; one NWell under both
    yr = cg["rails"]["VDD"]
    assert abs(sg["tracks"]["VDD"][0][2] - yr) < 0.001
    box(top, "Metal1", xrow, yr - 0.15, xsa + 0.3, yr + 0.15)
    box(top, "NWell", xrow, 0.20, xsa + 0.3, 1.95)
    # VSS: the cells' rail up a Metal2 jog to mlsa's (its rails are Metal1..3)
    yr, ys = cg["rails"]["VSS"], sg["tracks"]["VSS"][0][2]
    box(top, "Metal1", xrow, yr - 0.15, xj + 0.15, yr + 0.15)
    box(top, "Metal1", xj - 0.15, ys - 0.15, xsa + 0.3, ys + 0.15)
    for yy in (yr, ys):
        box(top, "Via1", xj - 0.095, yy - 0.095, xj + 0.095, yy + 0.095)
    box(top, "Metal2", xj - 0.1, min(yr, ys) - 0.145, xj + 0.1, max(yr, ys) + 0.145)
    # the matchline: the cells' Metal3 line up Via3 and Via4 to a Metal5 line into the sense
    # amplifier's own (same height)
    y5 = cg["ML"]
    assert abs(sg["m5"]["ML"] - y5) < 0.001
    box(top, "Metal3", xrow - 0.5, y5 - 0.1, xm + 0.19, y5 + 0.1)
    box(top, "Metal4", xm - 0.19, y5 - 0.19, xm + 0.19, y5 + 0.19)
    for v in ("Via3", "Via4"):
        box(top, v, xm - 0.095, y5 - 0.095, xm + 0.095, y5 + 0.095)
    box(top, "Metal5", xm - 0.19, y5 - 0.1, xsa + 0.5, y5 + 0.1)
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
    label(top, "Metal1", 0.3, cg["WL"], "WL")
    for n in ("PRE_B", "STROBE", "VREF", "MATCH"):
        a, b, yt = [t for t in sg["tracks"][n] if t[1] > sg["W"] - 0.001][0]
        box(top, "Metal3", xsa + sg["W"], ysa + yt - 0.1, xe, ysa + yt + 0.1)
        label(top, "Metal3", xe - 0.15, ysa + yt, n)
    return top


def png(path, view):
    """The picture for the docs: the sense-amplifier end of the row (bits 2 to 0 and the west end
    of mlsa, where the matchline and the rails meet it); the other 13 cells repeat bit 2."""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.show_layout(ly, False)
    lv.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    lv.max_hier()
    cap = lay.Annotation()  # the caption names the run that made the picture
    cap.p1 = cap.p2 = db.DPoint(view.left + 0.3, view.top - 0.6)
    cap.fmt = ("mlrow layout, bits 2 to 0 and the west end of mlsa (drawn, not extracted): "
               "layout/mlrow.py via make -f layout/mlrow.mk mlrow-png")
    cap.style = lay.Annotation.StyleLine
    cap.outline = lay.Annotation.OutlineDiag
    lv.insert_annotation(cap)
    lv.zoom_box(view)
    lv.save_image(path, 1400, int(1400 * view.height() / view.width()))


if __name__ == "__main__":
    # OUT.gds: mlrow.gds, mlrep.gds for the replica row (spice/mlrep.sp: camcell_weak at bits 15
    # and 14), or mlsa.gds for the sense amplifier alone; the top cell is named after the file
    out = sys.argv[1]
    name = os.path.splitext(os.path.basename(out))[0]
    assert name in ("mlrow", "mlrep", "mlsa"), "the output is named mlrow.gds, mlrep.gds or mlsa.gds"
    assert name != "mlsa" or len(sys.argv) < 3, "the picture shows a row, not mlsa alone"
    CELLS = cells()
    if name == "mlsa":  # the sense amplifier alone: the very cell that the rows place
        top = CELLS[2][0]
    else:
        top = build(name, weak=(15, 14) if name == "mlrep" else ())
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(out, opt)
    bb = top.dbbox()
    print("%s: %.2f x %.2f um, camcell %.2f x %.2f um" % (name, bb.width(), bb.height(), CAM_W, CAM_H))
    if len(sys.argv) > 2:
        png(sys.argv[2], db.DBox(13 * CAM_W - 0.3, bb.bottom - 0.3, 16 * CAM_W + 8.0, bb.top + 0.9))
