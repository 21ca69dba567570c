# Sactick drawn core: rro, hrro, cro, lvlshift, bias and ldo on IHP SG13G2, one GDS each in
# build/gds/.
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
# Devices are the kit's PCells (SG13_dev: nmos, pmos = sg13_lv_nmos / sg13_lv_pmos, ptap1, ntap1),
# placed one at a time; wires, contacts and vias are plain rectangles. Each top cell is flattened
# and written alone, named as its subcircuit in spice/.
#
# Floor plan of every cell (y grows upward, units nm):
#   VSS rail on a ptap1 strip | NMOS row | gap: gate pads and stage wires | PMOS row | rail on an
#   ntap1 strip in the NWell.
# Stage outputs are vertical Metal1 strips from the NMOS drain to the PMOS drain; the next stage's
# gate pad sits in the gap to the right, so a stage feeds the next by one short Metal1 piece.
# A ring closes on Metal2. Source and drain of a kit MOS are interchangeable: "left"/"right" below
# are the PCell's two diffusion columns.
import os
import pya

OUT = os.environ.get("SACTICK_GDS", "build/gds")
LIB = "SG13_dev"

ly = None          # the layout being drawn (one per cell)
top = None
_pc = {}           # PCell variants of this layout


def L(n, d=0):
    return ly.layer(n, d)


def rect(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def um(v):
    return "%gu" % (v / 1000.0)


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _pc:
        _pc[key] = ly.create_cell(name, LIB, {k: um(v) if isinstance(v, int) else v
                                                for k, v in p.items()})
    return _pc[key]


def boxes(cell, layer):
    r = pya.Region(cell.begin_shapes_rec(layer)).merged()
    return sorted([p.bbox() for p in r.each()], key=lambda b: (b.left, b.bottom))


class Mos:
    """One kit MOS PCell placed at (x, y): its Activ starts at (x, y)."""
    def __init__(self, typ, w, l, x, y):
        c = pcell(typ, w=w, l=l, ng="1")
        top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(x, y)))
        t = pya.Trans(x, y)
        self.poly = boxes(c, L(5)).pop().transformed(t)       # the gate
        cols = boxes(c, L(8))
        self.left, self.right = cols[0].transformed(t), cols[-1].transformed(t)
        self.act = pya.Region(c.begin_shapes_rec(L(1))).bbox().transformed(t)
        self.gc = self.poly.center().x
        self.pitch = self.right.left - self.left.left         # to share a diffusion column


def chain(typ, w, l, n, x, y):
    """n devices in a row, each sharing a diffusion column with the next."""
    d0 = Mos(typ, w, l, x, y)
    out = [d0]
    for k in range(1, n):
        out.append(Mos(typ, w, l, x + k * d0.pitch, y))
    return out


# ---- small drawing rules (nm) ----
CNT = 160      # contact
V1 = 190       # via1
PAD = 300      # gate pad, poly and Metal1 (a via1 fits on it)


def vstrip(box, y0, y1):
    """Metal1 column extended from its device to y0..y1 (either way)."""
    rect(L(8), box.left, min(y0, box.bottom), box.right, max(y1, box.top))


def gate_pad(xc, yc, poly_w=None):
    """Poly pad with one contact and a Metal1 pad, centred at (xc, yc)."""
    h = PAD // 2
    rect(L(5), xc - h, yc - h, xc + h, yc + h)
    rect(L(6), xc - CNT // 2, yc - CNT // 2, xc + CNT // 2, yc + CNT // 2)
    rect(L(8), xc - h, yc - h, xc + h, yc + h)
    return pya.Box(xc - h, yc - h, xc + h, yc + h)


def via1(xc, yc, m1=True):
    """Via1 with its Metal1 (210 x 290) and Metal2 (290 x 200) landings."""
    rect(L(19), xc - V1 // 2, yc - V1 // 2, xc + V1 // 2, yc + V1 // 2)
    if m1:
        rect(L(8), xc - 105, yc - 145, xc + 105, yc + 145)
    rect(L(10), xc - 145, yc - 100, xc + 145, yc + 100)


def m2(x0, y0, x1, y1):
    """Metal2 wire 200 wide between two via centres (horizontal or vertical)."""
    if y0 == y1:
        rect(L(10), min(x0, x1) - 145, y0 - 100, max(x0, x1) + 145, y0 + 100)
    else:
        rect(L(10), x0 - 100, min(y0, y1) - 145, x0 + 100, max(y0, y1) + 145)


def via2_m3(x0, x1, yc):
    """Metal3 wire 200 wide from x0 to x1 at yc, with a Via2 down to Metal2 at each end."""
    for x in (x0, x1):
        rect(L(29), x - V1 // 2, yc - V1 // 2, x + V1 // 2, yc + V1 // 2)
    rect(L(30), min(x0, x1) - 145, yc - 100, max(x0, x1) + 145, yc + 100)


def hwire(x0, x1, yc):
    """Metal1 wire 160 wide at the pad row."""
    rect(L(8), x0, yc - 80, x1, yc + 80)


def label(net, box, port):
    """Port: text on Metal1 pin (8/2) over a pin shape; inner net: text on Metal1 text (8/25)."""
    if port:
        top.shapes(L(8, 2)).insert(box)
        top.shapes(L(8, 2)).insert(pya.Text(net, pya.Trans(box.center().x, box.center().y)))
    else:
        top.shapes(L(8, 25)).insert(pya.Text(net, pya.Trans(box.center().x, box.center().y)))


def rails(x0, x1, y_vss, y_well, wells):
    """ptap1 strip under the VSS rail; for each (x0, x1, net) an ntap1 strip under its rail in one
    NWell that covers the PMOS row from y_well up. Returns the rail boxes."""
    out = {}
    tap = pcell("ptap1", w=x1 - x0, l=780)
    top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(x0, 0)))
    out["VSS"] = pya.Box(x0, 0, x1, 780)
    rect(L(8), x0, 0, x1, 780)
    for (a, b, net) in wells:
        nt = pcell("ntap1", w=b - a, l=1000)
        top.insert(pya.CellInstArray(nt.cell_index(), pya.Trans(a, y_vss)))
        out[net] = pya.Box(a, y_vss, b, y_vss + 1000)
        rect(L(8), a, y_vss, b, y_vss + 1000)
        rect(L(31), a - 310, y_well, b + 310, y_vss + 1000 + 310)
    return out


def save(name):
    top.flatten(True)
    ly.cleanup()
    os.makedirs(OUT, exist_ok=True)
    ly.write(os.path.join(OUT, name + ".gds"))
    print("wrote", os.path.join(OUT, name + ".gds"), top.bbox().width() / 1000.0,
          "x", top.bbox().height() / 1000.0, "um")


def new(name):
    global ly, top, _pc
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(name)
    _pc = {}


# ============================================================================================
# Inverter rings RRO and HRRO. Heights (nm): NMOS Activ from YN, gate pads at YG, the NAND's
# second Metal1 track at YT, PMOS Activ from YP, ntap1 from YT1.
# ============================================================================================
R_L = 530                   # ring stage channel length (spec/rro.sp, spice/hrro.sp)
R_WN, R_WP, R_WS = 300, 600, 600   # inverter NMOS, PMOS; NAND2 series NMOS
YN = 1400
YG = YN + R_WS + 200 + 80           # pad centre: contact 200 above the widest NMOS
YT = YG + 150 + 180 + 80            # track centre, 180 above the pad
YP = YT + 80 + 180                  # PMOS columns 180 above the track
YT1 = YP + R_WP + 300 + 250         # ntap1 above the PMOS's pSD


def join_poly(n, p):
    rect(L(5), n.poly.left, n.poly.top, n.poly.right, p.poly.bottom)


def ring_stage(x, nand, rail_vss, rail_vdd):
    """One ring stage at x, the same function for every stage of RRO and HRRO.
    nand=False: inverter (NMOS 0.3/0.53, PMOS 0.6/0.53).
    nand=True: NAND2, NMOS series 0.6/0.53 (enable at VSS, loop input next to the output),
    PMOS parallel 0.6/0.53 sharing the output column.
    Returns (input pads left to right, output strip, right edge)."""
    if not nand:
        n = Mos("nmos", R_WN, R_L, x, YN)
        p = Mos("pmos", R_WP, R_L, x, YP)
        join_poly(n, p)
        pad = gate_pad(n.gc, YG)
        vstrip(n.left, rail_vss.top, n.left.top)            # source to VSS
        vstrip(p.left, p.left.bottom, rail_vdd.bottom)      # source to vrail
        out = pya.Box(n.right.left, n.right.bottom, n.right.right, p.right.top)
        rect(L(8), out.left, n.right.top - 10, out.right, p.right.bottom + 10)
        return [pad], out, max(n.act.right, p.act.right)
    ns = chain("nmos", R_WS, R_L, 2, x, YN)      # [VSS] enable [m0] loop [n0]
    ps = chain("pmos", R_WP, R_L, 2, x, YP)      # [vrail] enable [n0] loop [vrail]
    pads = []
    for n, p in zip(ns, ps):
        join_poly(n, p)
        pads.append(gate_pad(n.gc, YG))
    vstrip(ns[0].left, rail_vss.top, ns[0].left.top)
    vstrip(ps[0].left, ps[0].left.bottom, rail_vdd.bottom)
    vstrip(ps[1].right, ps[1].right.bottom, rail_vdd.bottom)
    # output n0: NMOS right column and PMOS middle column meet on a track above the pads
    o = ns[1].right
    rect(L(8), o.left, o.top, o.right, YT + 80)
    rect(L(8), ps[0].right.left, YT - 80, o.right, YT + 80)
    rect(L(8), ps[0].right.left, YT - 80, ps[0].right.right, ps[0].right.bottom + 10)
    out = pya.Box(o.left, o.bottom, o.right, YT + 80)
    return pads, out, max(ns[1].act.right, ps[1].act.right)


def dummy_stage(x, rail_vss, rail_vdd):
    """An inverter stage's devices, every terminal on its own rail (LVS drops shorted devices):
    the ring's end stages see the same neighbours as the middle ones."""
    n = Mos("nmos", R_WN, R_L, x, YN)
    p = Mos("pmos", R_WP, R_L, x, YP)
    # NMOS gate: poly down to a contact under the device, Metal1 block to the VSS rail
    yc = YN - 140 - CNT // 2
    rect(L(5), n.poly.left, yc - 150, n.poly.right, n.poly.bottom)
    rect(L(6), n.gc - 80, yc - 80, n.gc + 80, yc + 80)
    rect(L(8), n.left.left, rail_vss.top - 10, n.right.right, yc + 80)
    vstrip(n.left, rail_vss.top, n.left.top)
    vstrip(n.right, rail_vss.top, n.right.top)
    # PMOS gate: poly up to a contact over the device, Metal1 block to the vrail rail
    yc = p.act.top + 140 + CNT // 2
    rect(L(5), p.poly.left, p.poly.top, p.poly.right, yc + 150)
    rect(L(6), p.gc - 80, yc - 80, p.gc + 80, yc + 80)
    rect(L(8), p.left.left, yc - 80, p.right.right, rail_vdd.bottom + 10)
    vstrip(p.left, p.left.bottom, rail_vdd.bottom)
    vstrip(p.right, p.right.bottom, rail_vdd.bottom)
    return max(n.act.right, p.act.right)


def ring(name, nstages):
    """RRO (7 stages) and HRRO (3): enable pair | dummy | NAND2 + inverters | dummy | buffer."""
    new(name)
    # cell extent is found after placement; rails are drawn last over the whole width
    vss = pya.Box(0, 0, 0, 780)
    vdd = pya.Box(0, YT1, 0, YT1 + 1000)
    x = 400
    GAP = 300                                   # Activ to Activ between stages
    # enable path: two minimum inverters on vrail (en -> enb -> enr)
    e1n, e1p = inv_at(x, 150, 150, 130, vss, vdd)
    x = max(e1n.act.right, e1p.act.right) + GAP
    e2n, e2p = inv_at(x, 150, 150, 130, vss, vdd)
    hwire(e1n.right.left, e2n.pad_x, YG)
    x = max(e2n.act.right, e2p.act.right) + GAP
    xd0 = x
    x = dummy_stage(x, vss, vdd) + GAP
    outs = []
    pads0 = None
    prev = pya.Box(e2n.right.left, 0, e2n.right.right, 0)
    for k in range(nstages):
        pads, out, xr = ring_stage(x, k == 0, vss, vdd)
        if k == 0:
            pads0 = pads
            hwire(prev.left, pads[0].center().x, YG)        # enr to the NAND's enable
        else:
            hwire(prev.left, pads[0].center().x, YG)
        prev = out
        outs.append(out)
        x = xr + GAP
    x = dummy_stage(x, vss, vdd) + GAP
    bn, bp = inv_at(x, 150, 300, 130, vss, vdd)
    hwire(prev.left, bn.pad_x, YG)
    xend = max(bn.act.right, bp.act.right) + 400
    # loop: last stage's output to the NAND's loop input, on Metal2 along the pad row
    xo = outs[-1].center().x
    via1(xo, YG)
    via1(pads0[1].center().x, YG, m1=False)
    m2(xo, YG, pads0[1].center().x, YG)
    r = rails(0, xend, YT1, YP - 310, [(0, xend, "vrail")])
    # labels
    label("VSS", r["VSS"], True)
    label("vrail", r["vrail"], True)
    label("en", pya.Box(e1n.pad_x - 150, YG - 150, e1n.pad_x + 150, YG + 150), True)
    label("out", pya.Box(bn.right.left, YG - 80, bn.right.right, YG + 80), True)
    for k, o in enumerate(outs):
        label("n%d" % k, pya.Box(o.left, YG - 80, o.right, YG + 80), False)
    save(name)


def inv_at(x, wn, wp, l, rail_vss, rail_vdd, yn=YN, yp=YP, yg=YG, src_left=True, pad=True):
    """Inverter: NMOS at (x, yn), PMOS above with its gate on the same line, poly joined, gate pad
    at yg, sources (left columns, or right ones with src_left=False) to the rails, output strip."""
    n = Mos("nmos", wn, l, x, yn)
    cp = pcell("pmos", w=wp, l=l, ng="1")
    pg = boxes(cp, L(5))[0].center().x
    p = Mos("pmos", wp, l, n.gc - pg, yp)
    join_poly(n, p)
    # a short gate leaves no room for the pad between its columns: shift the pad over the
    # source side, whose columns leave the gap free
    n.pad_x = n.gc + (0 if l >= 300 else (-160 if src_left else 160))
    if pad:
        gate_pad(n.pad_x, yg)
    sn, sp = (n.left, p.left) if src_left else (n.right, p.right)
    dn, dp = (n.right, p.right) if src_left else (n.left, p.left)
    vstrip(sn, rail_vss.top, sn.top)
    vstrip(sp, sp.bottom, rail_vdd.bottom)
    rect(L(8), min(dn.left, dp.left), dn.top - 10, max(dn.left, dp.left) + 160, dp.bottom + 10)
    return n, p


# ============================================================================================
# CRO: five NOR4 stages in one row, one orientation.
# ============================================================================================
C_L, C_WN, C_WP = 1600, 150, 300       # spice/cro.sp: NMOS 0.15/1.6, PMOS 0.3/1.6
CYN = 1400
CYA = CYN + 280 + 180 + 80             # n0 track: joins the NMOS output columns
CYG = CYA + 80 + 180 + 150             # gate pads
CYP = CYG + 150 + 180                  # PMOS columns
CYT1 = CYP + C_WP + 300 + 250          # ntap1


def tie_low(gate, n, rail_vss):
    """A spare NOR input on VSS: gate poly down past the NMOS to a contact, Metal1 to the rail."""
    yc = CYN - 220
    rect(L(5), gate[0], yc - 150, gate[1], n.poly.bottom)
    rect(L(6), (gate[0] + gate[1]) // 2 - 80, yc - 80, (gate[0] + gate[1]) // 2 + 80, yc + 80)
    xc = (gate[0] + gate[1]) // 2
    rect(L(8), xc - 150, rail_vss.top - 10, xc + 150, yc + 80)


def nor4_stage(x, first, rail_vss, rail_vdd):
    """One NOR4 stage at x, the same function for all five.
    PMOS stack from vrail, gates left to right: loop input, stop (stage 0) or VSS, VSS, VSS.
    NMOS: four in parallel, columns VSS n0 VSS n0 VSS, gates in the same order; the n0 track joins
    columns 1 and 3 and the stack's output over the VSS column 4, and crosses no loop-input poly.
    Returns (loop-input pad, stop pad or None, output strip, right edge)."""
    ns = chain("nmos", C_WN, C_L, 4, x, CYN)
    pn, pp = ns[0].pitch, pcell_pitch("pmos", C_WP, C_L)
    # PMOS chain shifted so that its gates straddle the NMOS gates (the pitches differ by 60 nm)
    xp = x + (ns[0].gc - x) - pgate_off("pmos", C_WP, C_L) + 3 * (pn - pp) // 2
    ps = chain("pmos", C_WP, C_L, 4, xp, CYP)
    gates = []
    for n, p in zip(ns, ps):
        g = (min(n.poly.left, p.poly.left), max(n.poly.right, p.poly.right))
        rect(L(5), g[0], n.poly.top, g[1], p.poly.bottom)
        gates.append(g)
    gc = [(g[0] + g[1]) // 2 for g in gates]
    pad_in = gate_pad(gc[0], CYG)
    pad_stop = gate_pad(gc[1], CYG) if first else None
    for k in ([2, 3] if first else [1, 2, 3]):
        tie_low(gates[k], ns[k], rail_vss)
    ncol = [ns[0].left] + [n.right for n in ns]
    pcol = [ps[0].left] + [p.right for p in ps]
    for k in (0, 2, 4):
        vstrip(ncol[k], rail_vss.top, ncol[k].top)              # NMOS sources to VSS
    vstrip(pcol[0], pcol[0].bottom, rail_vdd.bottom)            # stack top to vrail
    for k in (1, 2, 3):                                         # stack nodes: Metal1 area (M1.d)
        vstrip(pcol[k], pcol[k].bottom, pcol[k].top + 300)
    for k in (1, 3):
        rect(L(8), ncol[k].left, ncol[k].top - 10, ncol[k].right, CYA + 80)
    rect(L(8), ncol[1].left, CYA - 80, pcol[4].right, CYA + 80)
    rect(L(8), pcol[4].left, CYA - 80, pcol[4].right, pcol[4].bottom + 10)
    out = pya.Box(pcol[4].left, CYA - 80, pcol[4].right, pcol[4].top)
    return pad_in, pad_stop, out, max(ns[3].act.right, ps[3].act.right)


def pcell_pitch(typ, w, l):
    c = pcell(typ, w=w, l=l, ng="1")
    cols = boxes(c, L(8))
    return cols[-1].left - cols[0].left


def pgate_off(typ, w, l):
    return boxes(pcell(typ, w=w, l=l, ng="1"), L(5))[0].center().x


def cro():
    new("cro")
    vss = pya.Box(0, 0, 0, 780)
    vdd = pya.Box(0, CYT1, 0, CYT1 + 1000)
    kw = dict(yn=CYN, yp=CYP, yg=CYG)
    GAP = 300
    # enable: one minimum inverter on vrail, en -> stop
    en_n, en_p = inv_at(400, 150, 150, 130, vss, vdd, **kw)
    x = max(en_n.act.right, en_p.act.right) + GAP
    stages = []
    for k in range(5):
        pi, psn, out, xr = nor4_stage(x, k == 0, vss, vdd)
        if k > 0:
            hwire(stages[-1][2].left, pi.center().x, CYG)
        stages.append((pi, psn, out))
        x = xr + GAP
    bn, bp = inv_at(x, 150, 300, 130, vss, vdd, **kw)
    hwire(stages[-1][2].left, bn.pad_x, CYG)
    xend = max(bn.act.right, bp.act.right) + 400
    # stop: inverter output down to Metal2 below the pads, over to stage 0's second input
    xs = (min(en_n.right.left, en_p.right.left) + max(en_n.right.right, en_p.right.right)) // 2
    ys = CYG - 500
    g1 = stages[0][1].center().x
    via1(xs, CYG)
    m2(xs, CYG, xs, ys)
    m2(xs, ys, g1, ys)
    m2(g1, ys, g1, CYG)
    via1(g1, CYG, m1=False)
    # loop: stage 4's output up on Metal2 above the pads, back along the row on Metal3 (further
    # from the Metal1 and poly below than Metal2: less capacitance on n4), down to stage 0's
    # loop input
    xo = stages[-1][2].center().x
    g0 = stages[0][0].center().x
    ya = CYG + 500
    via1(xo, CYG)
    m2(xo, CYG, xo, ya)
    via2_m3(xo, g0, ya)
    m2(g0, ya, g0, CYG)
    via1(g0, CYG, m1=False)
    r = rails(0, xend, CYT1, CYP - 310, [(0, xend, "vrail")])
    # one pSD over the PMOS row: the stages' own pSD would leave slivers between them (pSD.b)
    rect(L(14), en_p.act.left - 180, CYP - 300, bp.act.right + 180, CYP + C_WP + 300)
    label("VSS", r["VSS"], True)
    label("vrail", r["vrail"], True)
    label("en", pya.Box(en_n.pad_x - 150, CYG - 150, en_n.pad_x + 150, CYG + 150), True)
    label("out", pya.Box(bn.right.left, CYG - 80, bn.right.right, CYG + 80), True)
    label("stop", pya.Box(xs - 80, CYG - 80, xs + 80, CYG + 80), False)
    for k, st in enumerate(stages):
        o = st[2]
        label("n%d" % k, pya.Box(o.left, CYG - 80, o.right, CYG + 80), False)
    save("cro")


# ============================================================================================
# Level shifter. Left: the input inverter on vrail in its own NWell. Middle: the pull-downs Mna,
# Mnb mirrored about their shared VSS column, under the cross-coupled Mpa, Mpb mirrored about their
# shared VDDA column. Right: the output inverter on VDDA.
# Gate pads of the pull-downs and the input inverter sit under the NMOS row ('in' on Metal1
# there); x and y cross over on Metal2, one above and one below the PMOS gate pads, mirror images.
# ============================================================================================
SYN = 1700                         # NMOS Activ (room below for pads and inb's via)
SYJ = SYN + 800 + 180 + 145        # x and y jogs, y's Metal2
SYG = SYJ + 500                    # PMOS gate pads, output inverter pad
SYP = SYG + 400                    # PMOS Activ
SYX = SYG + 500                    # x's Metal2
SYT1 = SYP + 600 + 300 + 250       # ntap1 strips
NWSP = 1800                        # NWell to NWell of another net (NW.b1)


STD_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
STD_Y0 = 390                       # a kit cell's origin: its VSS rail on the cell's (0..780)


def kit_cell(name, x, y):
    """The kit's standard cell NAME from its GDS, placed at (x, y) without its text labels (the
    ports are labelled in the top cell). Returns the instance and, in the top cell's
    coordinates, the A pin, the X pin and the VDD rail (their Metal1 pin shapes, 8/2)."""
    src = pya.Layout()
    src.read(STD_GDS)
    c = ly.create_cell(name)
    c.copy_tree(src.cell(name))
    for li in ly.layer_indexes():
        texts = [sh for sh in c.shapes(li).each() if sh.is_text()]
        for sh in texts:
            c.shapes(li).erase(sh)
    t = pya.Trans(x, y)
    inst = top.insert(pya.CellInstArray(c.cell_index(), t))
    pins = [b.transformed(t) for b in boxes(c, L(8, 2))]
    top_y = max(b.top for b in pins)
    rail = [b for b in pins if b.top == top_y][0]
    inner = [b for b in pins if b.bottom > y + 300 and b.top < top_y - 300]
    assert len(inner) == 2, f"{name}: expected the A and X pins, found {inner}"
    src_pins = {sh.text.string: sh.text for sh in src.cell(name).shapes(src.layer(8, 25)).each()
                if sh.is_text()}
    xa = src_pins["A"].x + x
    a_pin = min(inner, key=lambda b: abs(b.center().x - xa))
    x_pin = [b for b in inner if b != a_pin][0]
    return inst, a_pin, x_pin, rail


def pad_below(gate, xc, yn):
    """Gate contact under the NMOS row: poly from the gate down to a 300 x 300 pad at xc, Metal1
    260 x 160 (kept 180 below the drain columns)."""
    yc = yn - 260
    rect(L(5), gate.left, yc, gate.right, gate.bottom)
    rect(L(5), xc - 150, yc - 150, xc + 150, yc + 150)
    rect(L(6), xc - 80, yc - 80, xc + 80, yc + 80)
    rect(L(8), xc - 130, yc - 80, xc + 130, yc + 80)
    return pya.Box(xc - 130, yc - 80, xc + 130, yc + 80)


def lvlshift():
    new("lvlshift")
    vss = pya.Box(0, 0, 0, 780)
    vdd = pya.Box(0, SYT1, 0, SYT1 + 1000)
    # input inverter on vrail, source on the left: in -> inb
    i0n = Mos("nmos", 300, 130, 400, SYN)
    cp = pcell("pmos", w=600, l=130, ng="1")
    i0p = Mos("pmos", 600, 130, i0n.gc - boxes(cp, L(5))[0].center().x, SYP)
    join_poly(i0n, i0p)
    vstrip(i0n.left, vss.top, i0n.left.top)
    vstrip(i0p.left, i0p.left.bottom, vdd.bottom)
    rect(L(8), min(i0n.right.left, i0p.right.left), i0n.right.top - 10,
         max(i0n.right.right, i0p.right.right), i0p.right.bottom + 10)
    pin = pad_below(i0n.poly, i0n.gc + 160, SYN)
    # cross-coupled PMOS: Mpa (x | gate y | VDDA) and Mpb (VDDA | gate x | y), in the VDDA well
    xpa = i0p.act.right + 310 + NWSP + 310
    pa, pb = chain("pmos", 150, 500, 2, xpa, SYP)
    # pull-downs: Mna (x | gate in | VSS) and Mnb (VSS | gate inb | y), centred under the PMOS
    cn = pcell("nmos", w=800, l=130, ng="1")
    ncols = boxes(cn, L(8))
    npitch = ncols[-1].left - ncols[0].left
    xna = pa.right.center().x - (ncols[-1].center().x)
    na, nb = chain("nmos", 800, 130, 2, xna, SYN)
    assert na.pitch == npitch
    vstrip(na.right, vss.top, na.right.top)                  # shared VSS column
    vstrip(pa.right, pa.right.bottom, vdd.bottom)            # shared VDDA column
    pad_a = pad_below(na.poly, na.gc - 160, SYN)
    pad_b = pad_below(nb.poly, nb.gc + 160, SYN)
    # 'in' on Metal1 under the NMOS row, from the inverter's pad to Mna's
    rect(L(8), pin.left, pin.bottom, pad_a.right, pin.top)
    # x: Mna's drain up to the jog, over to Mpa's drain column; y the mirror image
    for ncol, pcol in ((na.left, pa.left), (nb.right, pb.right)):
        rect(L(8), ncol.left, ncol.top - 10, ncol.right, SYJ + 80)
        rect(L(8), min(ncol.left, pcol.left), SYJ - 80, max(ncol.right, pcol.right), SYJ + 80)
        rect(L(8), pcol.left, SYJ - 80, pcol.right, pcol.bottom + 10)
    # PMOS gates down to pads in the gap
    for p in (pa, pb):
        rect(L(5), p.poly.left, SYG - 150, p.poly.right, p.poly.bottom)
        rect(L(6), p.gc - 80, SYG - 80, p.gc + 80, SYG + 80)
        rect(L(8), p.gc - 150, SYG - 150, p.gc + 150, SYG + 150)
    # cross-coupling on Metal2: y (Mpb's drain) below the pads to Mpa's gate, x (Mpa's drain)
    # above the pads to Mpb's gate
    xy, xx = pb.right.center().x, pa.left.center().x
    via1(xy, SYJ)
    m2(xy, SYJ, pa.gc, SYJ)
    m2(pa.gc, SYJ, pa.gc, SYG)
    via1(pa.gc, SYG, m1=False)
    via1(xx, SYX)
    m2(xx, SYX, pb.gc, SYX)
    m2(pb.gc, SYX, pb.gc, SYG)
    via1(pb.gc, SYG, m1=False)
    # inb: from the inverter's drain (via on the NMOS drain column) to Mnb's pad
    xi = i0n.right.center().x
    yi = SYN + 150
    via1(xi, yi)
    yv = SYN - 520
    rect(L(8), pad_b.center().x - 105, yv - 145, pad_b.center().x + 105, pad_b.top)
    via1(pad_b.center().x, yv, m1=False)
    m2(xi, yi, pad_b.center().x, yi)
    m2(pad_b.center().x, yi, pad_b.center().x, yv)
    # output inverter on VDDA from y
    x = max(nb.act.right, pb.act.right) + 400
    on, op = inv_at(x, 400, 300, 130, vss, vdd, yn=SYN, yp=SYP, yg=SYG)
    hwire(pb.right.left, on.pad_x, SYG)
    xend = max(on.act.right, op.act.right) + 400
    rect(L(14), pa.act.left - 180, SYP - 300, op.act.right + 180, SYP + 300 + 300)   # pSD.b
    # rails and wells: vrail over the inverter, VDDA over the rest
    r = rails(0, xend, SYT1, SYP - 310,
              [(i0p.act.left, i0p.act.right, "vrail"), (xpa, xend, "VDDA")])
    # the clock driver on VDD: the kit's sg13g2_buf_2 (spice/lvlshift.sp), its VSS rail on the
    # shifter's, its NWell (VDD) NW.b1 from the shifter's VDDA well
    xb = xend + 310 + NWSP + 240
    drv, a_pin, x_pin, vdd_rail = kit_cell("sg13g2_buf_2", xb, STD_Y0)
    rect(L(8), xend - 100, STD_Y0 - 220, xb + 300, STD_Y0 + 220)
    # oa: the output inverter's drain strip to the driver's A pin on Metal2
    xo, yo = on.right.center().x, SYJ - 400
    xa, ya = a_pin.center().x // 10 * 10, a_pin.center().y // 10 * 10
    via1(xo, yo)
    rect(L(10), xo - 145, yo - 100, xa + 100, yo + 100)
    rect(L(10), xa - 100, ya - 145, xa + 100, yo + 100)
    rect(L(19), xa - V1 // 2, ya - V1 // 2, xa + V1 // 2, ya + V1 // 2)
    label("VSS", r["VSS"], True)
    label("vrail", r["vrail"], True)
    label("VDDA", r["VDDA"], True)
    label("VDD", vdd_rail, True)
    label("in", pin, True)
    label("out", x_pin, True)
    label("oa", pya.Box(on.right.left, SYG - 80, on.right.right, SYG + 80), False)
    label("inb", pya.Box(i0n.right.left, SYJ - 80, i0n.right.right, SYJ + 80), False)
    label("x", pya.Box(pa.left.left, SYJ - 80, pa.left.right, SYJ + 80), False)
    label("y", pya.Box(pb.right.left, SYG - 80, pb.right.right, SYG + 80), False)
    save("lvlshift")


# ============================================================================================
# Bias and regulator. Devices stand in rows, every MOS finger its own PCell in one orientation
# (source column left, drain right), dummies at the row ends; rppd segments are the kit's straight
# PCell (b = 0) side by side; the cap_cmim plates are placed whole. Each terminal leaves its row by
# a Metal1 stub (diffusion columns and resistor tops up, gates and resistor bottoms down) to its
# net's Metal2 track in the channel beside the row; nets whose x spans do not overlap share a
# track. A net in more than one channel, and every port, has a Metal3 spine to the right of the
# rows, joined to each of its tracks by a Via2. NMOS rows and resistor rows have a ptap1 (VSS) at
# each end, PMOS rows an ntap1 (VDDA) at each end in one NWell over the row; a "tap" entry in a
# row puts one more between two devices, where a row is too long for its end ties alone.
# ============================================================================================
A_GAP = 600        # Activ to Activ between fingers (no shared columns)
R_PITCH = 1400     # rppd segment pitch (SalBlock 900 wide)
CH_IN = 700        # device edge to the channel's first track
TRK = 500          # track pitch (Metal2 200 wide)
SPN = 600          # spine pitch (Metal3 200 wide)
TAP_GAP = 1000     # tap to the first device


class Part:
    """A placed device or tap: its PCell at (x, 0) of its row, terminals as (net, x, side)."""
    def __init__(self, cell, x, terms, extra=None):
        self.cell, self.x, self.terms, self.extra = cell, x, terms, extra or []


def row_mos(typ, devs, rail):
    """devs: (w, l, (s, g, d)) per finger, left to right; dummies are given with every net on
    rail. Returns (parts, right edge, (bottom, top) of the devices)."""
    x = 0
    tap = pcell("ptap1" if typ == "nmos" else "ntap1", w=1000,
                l=max(d[0] for d in devs if d != "tap"))
    parts = [Part(tap, x, [(rail, x + 500, "up")])]
    x += 1000 + TAP_GAP
    spans = [[x, x]]
    for dv in devs:
        if dv == "tap":                  # a tap between devices (LU.a, LU.b: a tie within 20 um)
            x += TAP_GAP - A_GAP
            parts.append(Part(tap, x, [(rail, x + 500, "up")]))
            x += 1000 + TAP_GAP
            spans.append([x, x])
            continue
        (w, l, (s, g, d)) = dv
        c = pcell(typ, w=w, l=l, ng="1")
        cols = boxes(c, L(8))
        act = pya.Region(c.begin_shapes_rec(L(1))).bbox()
        poly = boxes(c, L(5))[0]
        xs, xd = x + cols[0].center().x, x + cols[-1].center().x
        parts.append(Part(c, x, [(s, xs, "up"), (d, xd, "up"), (g, x + poly.center().x, "dn")],
                          [("gate", x + poly.left, x + poly.right, poly.bottom),
                           ("cols", x + cols[0].left, x + cols[-1].left, max(cl.top for cl in cols))]))
        x += act.width() + A_GAP
        spans[-1][1] = x - A_GAP
    parts.append(Part(tap, x - A_GAP + TAP_GAP, [(rail, x - A_GAP + TAP_GAP + 500, "up")]))
    top_y = max(d[0] for d in devs if d != "tap")
    return parts, x - A_GAP + TAP_GAP + 1000, spans, top_y


def row_res(segs):
    """segs: (l, bottom net, top net) per rppd segment, left to right (w = 0.5 um, b = 0)."""
    x = 0
    lmax = max(s[0] for s in segs)
    tap = pcell("ptap1", w=1000, l=lmax)
    parts = [Part(tap, x, [("VSS", x + 500, "up")])]
    x += 1000 + TAP_GAP
    for (l, nb, nt) in segs:
        c = pcell("rppd", w=500, l=l, b="0")
        parts.append(Part(c, x, [(nb, x + 250, "dn"), (nt, x + 250, "up")], [("res", l)]))
        x += R_PITCH
    x += TAP_GAP - (R_PITCH - 900)
    parts.append(Part(tap, x, [("VSS", x + 500, "up")]))
    return parts, x + 1000, None, lmax + 430


def block(name, rows, ports, wells, apart=()):
    """rows bottom to top: (kind, parts, width, span, top of the devices). wells: kinds that get
    an NWell (pmos). apart: pairs of nets whose spines stand at least 4 um apart (a swinging
    node beside a high-impedance one)."""
    # channels: per row a lower ('dn') and an upper ('up') one
    chans = []
    for ri, (kind, parts, width, span, ytop) in enumerate(rows):
        for side in ("dn", "up"):
            nets = {}
            for p in parts:
                for t in p.terms:
                    (n, x, s) = t[:3]
                    if s == side:
                        nets.setdefault(n, []).append(x)
            chans.append((ri, side, nets))
    count = {}
    for (_, _, nets) in chans:
        for n in nets:
            count[n] = count.get(n, 0) + 1
    spined = sorted([n for n in count if count[n] > 1 or n in ports],
                    key=lambda n: (n not in ports, n))
    # each spine at the mean x of its net's terminals (short tracks, little capacitance), moved
    # right until it is a spine pitch from every other spine
    want = {}
    for (_, _, nets) in chans:
        for nn, xs in nets.items():
            want.setdefault(nn, []).extend(xs)
    spine_x = {}
    for nn in sorted(spined, key=lambda q: sum(want[q]) / len(want[q])):
        x = (sum(want[nn]) // len(want[nn])) // 10 * 10
        def near(o):
            d = 4000 if (nn, o) in apart or (o, nn) in apart else SPN
            return abs(x - spine_x[o]) < d
        while any(near(o) for o in spine_x):
            x += 100
        spine_x[nn] = x
    # track levels: left-edge packing of each channel's net spans
    levels = {}
    for ci, (ri, side, nets) in enumerate(chans):
        spans = []
        for n, xs in nets.items():
            a, b = min(xs), max(xs)
            if n in spine_x:
                a, b = min(a, spine_x[n]), max(b, spine_x[n])
            b = max(b, a + 600)                     # M2.d: a one-via track is 890 nm long
            spans.append((a, b, n))
        spans.sort()
        ends = []
        for (a, b, n) in spans:
            for k, e in enumerate(ends):
                if e + 700 < a:
                    ends[k] = b
                    levels[(ci, n)] = (k, a, b)
                    break
            else:
                ends.append(b)
                levels[(ci, n)] = (len(ends) - 1, a, b)
        chans[ci] = (ri, side, nets, len(ends))
    # rows bottom to top
    y = 1000
    ytrack = {}
    row_y = []
    for ri, (kind, parts, width, span, ytop) in enumerate(rows):
        ndn = chans[2 * ri][3]
        nup = chans[2 * ri + 1][3]
        below = {"res": 900, "cap": 900}.get(kind, 1300)      # device origin to its lowest part
        ybot_dev = y + CH_IN + max(ndn - 1, 0) * TRK + below
        for (n, (ci, nn)) in [(k[1], k) for k in levels if k[0] == 2 * ri]:
            lev = levels[(ci, nn)][0]
            ytrack[(ci, nn)] = ybot_dev - below - CH_IN - lev * TRK
        yt = ybot_dev + ytop + CH_IN + (400 if kind == "res" else 0)
        for k in levels:
            if k[0] == 2 * ri + 1:
                ytrack[k] = yt + levels[k][0] * TRK
        row_y.append(ybot_dev)
        y = yt + max(nup - 1, 0) * TRK + 1200
    ytop_cell = y
    # devices and stubs
    for ri, (kind, parts, width, span, ytop) in enumerate(rows):
        y0 = row_y[ri]
        for p in parts:
            top.insert(pya.CellInstArray(p.cell.cell_index(),
                                         pya.Trans(p.x, y0 + getattr(p, "y", 0))))
            tb = p.cell.bbox()
            for (lay, bx) in (p.extra if kind == "cap" else []):
                rect(lay, bx.left, y0 + bx.bottom, bx.right, y0 + bx.top)
            if p.cell.name.startswith(("ptap", "ntap")):
                rect(L(8), p.x + 80, y0 + 150, p.x + 920, y0 + tb.top - 150)
            for t in p.terms:
                (n, x, side) = t[:3]
                ci = 2 * ri + (1 if side == "up" else 0)
                yt = ytrack[(ci, n)]
                if len(t) > 3:                               # a via stack's Metal1 pad
                    rect(L(8), x - 80, yt, x + 80, y0 + t[3])
                elif kind == "res" and p.extra:
                    l = p.extra[0][1]
                    ye = y0 + (l + 430 if side == "up" else -430)
                    rect(L(8), x - 80, min(ye, yt), x + 80, max(ye, yt))
                elif p.extra and side == "dn":
                    g = p.extra[0]
                    yc = y0 - 700
                    rect(L(5), g[1], yc, g[2], y0 + g[3])
                    rect(L(5), x - 150, yc - 150, x + 150, yc + 150)
                    rect(L(6), x - 80, yc - 80, x + 80, yc + 80)
                    rect(L(8), x - 150, yc - 150, x + 150, yc + 150)
                    rect(L(8), x - 80, yt, x + 80, yc)
                else:
                    ytopc = y0 + (p.extra[1][3] if p.extra else tb.top - 150)
                    rect(L(8), x - 80, ytopc - 100, x + 80, yt)
                via1(x, yt)
        if kind == "pmos":
            rect(L(31), -310 + 0, y0 - 310 - 0, width + 310 - 0, y0 + ytop + 310)
            for (a, b) in span:
                rect(L(14), a - 180, y0 - 300, b + 180, y0 + ytop + 300)
    # tracks and spines
    for (ci, n), (lev, a, b) in levels.items():
        yt = ytrack[(ci, n)]
        m2(a, yt, b, yt)
    for n, xs in spine_x.items():
        ys = [ytrack[k] for k in ytrack if k[1] == n]
        for yt in ys:
            rect(L(29), xs - V1 // 2, yt - V1 // 2, xs + V1 // 2, yt + V1 // 2)
        rect(L(30), xs - 100, min(ys) - 400, xs + 100, max(ys) + 400)     # M3.d: area
    # port labels on the Metal1 landing of each port's first via
    for n in ports:
        k = sorted([k for k in ytrack if k[1] == n])[0]
        a = min(chans[k[0]][2][n])                  # a terminal's via: Metal1 under the pin
        label(n, pya.Box(a - 105, ytrack[k] - 145, a + 105, ytrack[k] + 145), True)
    return ytop_cell


def dummy(w, l, rail):
    return (w, l, (rail, rail, rail))


def bias():
    """spice/bias.sp. Rows bottom to top: Rs (10 segments and a dummy at each end); the core
    pair M2 (8 fingers) around M1, a ptap1, then MN3 and Msn, L = 3 um; the NMOS cascode MN2c,
    MN1c and the start-up Mst; the PMOS mirrors MP1, MP2 and the pcas diode MP3, L = 4 um; the
    PMOS cascodes MPC1, MPC2 and the start-up's long Msd, Msp."""
    global ly
    new("bias")
    n, p = "VSS", "VDDA"
    segs = [(14605, n, n)]
    nodes = ["s2"] + ["rs%d" % k for k in range(1, 10)] + [n]
    for k in range(10):
        a, b = nodes[k], nodes[k + 1]
        segs.append((14605, a, b) if k % 2 == 0 else (14605, b, a))
    segs.append((14605, n, n))
    m2f = (6000, 3000, ("s2", "n1", "y"))
    # a ptap1 between M2's last finger and MN3: with ties at the row's ends alone its right half
    # lies up to 20.7 um from a tie (LU.b: 20); M2's fingers stay four each side of M1
    core = [dummy(6000, 3000, n)] + [m2f] * 4 + [(6000, 3000, (n, "n1", "n1"))] + [m2f] * 4 + \
        ["tap", (3000, 3000, (n, "n1", "pcas")), (3000, 3000, (n, "n1", "st")),
         dummy(3000, 3000, n)]
    casn = [dummy(4000, 1000, n), (4000, 1000, ("y", "ncas", "pbias")),
            (4000, 1000, ("y", "ncas", "pbias")), (1000, 2000, ("n1", "ncas", "ncas")),
            (500, 500, ("n1", "st", "pbias")), dummy(500, 500, n)]
    mir = [dummy(4000, 4000, p), (4000, 4000, (p, "pbias", "a1")), (4000, 4000, (p, "pbias", "a2")),
           dummy(4000, 4000, p), (500, 4000, (p, "pcas", "pcas")), dummy(500, 4000, p)]
    casp = [dummy(4000, 1000, p), (4000, 1000, ("a1", "pcas", "ncas")),
            (4000, 1000, ("a2", "pcas", "pbias")), dummy(4000, 1000, p),
            "tap", (150, 30000, (p, "sd", "sd")), "tap", (150, 30000, ("sd", "VSS", "st"))]
    rows = []
    pr = row_res(segs)
    rows.append(("res",) + pr)
    for devs, typ, rail in ((core, "nmos", n), (casn, "nmos", n), (mir, "pmos", p), (casp, "pmos", p)):
        rows.append((typ,) + row_mos(typ, devs, rail))
    block("bias", rows, ["VDDA", "VSS", "pbias", "pcas"], ["pmos"])
    save("bias")


def row_caps(caps):
    """caps: (w, l, top net, bottom net) per cap_cmim, left to right, each placed whole. Both
    plates leave upwards: the bottom plate (Metal5) by a tab to a via stack, the top plate
    (TopMetal1) by a 2 um tab past the Metal5 plate to a via stack from TopMetal1."""
    x = 0
    parts = []
    # the via stack's counts are integers, not lengths: straight to create_cell
    stk5 = ly.create_cell("via_stack", LIB, {"b_layer": "Metal1", "t_layer": "Metal5",
                                             "vn_columns": 2, "vn_rows": 2})
    stkt = ly.create_cell("via_stack", LIB, {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                             "vn_columns": 2, "vn_rows": 2})
    for (w, l, nt, nb) in caps:
        c = pcell("cmim", w=w, l=l)
        x += 600
        xb, xt = x + w // 2 - 3000, x + w // 2 + 3000
        yb, yt = l + 1300, l + 3000
        ext = [(L(67), pya.Box(xb - 350, l + 600, xb + 350, yb)),
               (L(126), pya.Box(xt - 1000, l - 1000, xt + 1000, yt))]
        parts.append(Part(c, x, [(nb, xb, "up", yb), (nt, xt, "up", yt)], ext))
        parts.append(Part(stk5, xb, [], []))
        parts[-1].y = yb
        parts.append(Part(stkt, xt, [], []))
        parts[-1].y = yt
        x += w + 600 + 2000
    return parts, x, None, max(c[1] for c in caps) + 3600


def ldo():
    """spice/ldo.sp. Rows bottom to top: the caps Cc and Cl; Rr and Rz; R1 and R2 interdigitated
    segment by segment (dummy at each end); the input pair Ma, Mb as A B B A; the tail Mt
    around the diode MNd; the mirror load Mla, Mlb as A B B A with the reference's cascode Mr2;
    the pass device Mp (4 fingers) and the reference's mirror Mr1."""
    new("ldo")
    n, p = "VSS", "VDDA"
    l1, l2, lr, lz = 28630, 36530, 17530, 22300
    # R1: vfb -> fbn left to right, R2: fbn -> VSS right to left, 20 segments each, alternating
    # A B A B ...; both chains start and end at the segments' tops, so fbn is one short track
    # at the row's right end, in the channel under the input pair
    segs = [(l1, n, n)]
    na = ["vfb"] + ["r1_%d" % k for k in range(1, 20)] + ["fbn"]
    nb = [n] + ["r2_%d" % k for k in range(1, 20)] + ["fbn"]
    for k in range(20):
        for (l, nodes) in ((l1, na), (l2, nb)):
            a, b = nodes[k], nodes[k + 1]
            segs.append((l, b, a) if k % 2 == 0 else (l, a, b))
    segs.append((l2, n, n))
    # Rr: vref -> nd, 20 segments; Rz: pg -> cz, 3 segments
    segr = [(lr, n, n)]
    nr = ["vref"] + ["rr_%d" % k for k in range(1, 20)] + ["nd"]
    for k in range(20):
        a, b = nr[k], nr[k + 1]
        segr.append((lr, a, b) if k % 2 == 0 else (lr, b, a))
    segr += [(lr, n, n), (lz, n, n)]
    nz = ["pg", "rz_1", "rz_2", "cz"]
    for k in range(3):
        a, b = nz[k], nz[k + 1]
        segr.append((lz, a, b) if k % 2 == 0 else (lz, b, a))
    segr.append((lz, n, n))
    fa, fb = (5000, 1000, ("tl", "fbn", "da")), (5000, 1000, ("tl", "vref", "pg"))
    pair = [dummy(5000, 1000, n), fa, fb, fb, fa, dummy(5000, 1000, n)]
    mt = (4000, 1000, (n, "nd", "tl"))
    tail = [dummy(4000, 1000, n), mt, mt, (4000, 1000, (n, "nd", "nd")), mt, mt, mt,
            dummy(4000, 1000, n)]
    la, lb = (3300, 1000, (p, "da", "da")), (3300, 1000, (p, "da", "pg"))
    load = [dummy(3300, 1000, p), la, lb, lb, la, dummy(3300, 1000, p),
            dummy(4000, 1000, p), (4000, 1000, ("ar", "pcas", "vref")), dummy(4000, 1000, p)]
    mp = (5000, 500, (p, "pg", "vrail"))
    pas = [dummy(5000, 500, p), mp, mp, mp, mp, dummy(5000, 500, p),
           dummy(4000, 4000, p), (4000, 4000, (p, "pbias", "ar")), dummy(4000, 4000, p)]
    rows = [("cap",) + row_caps([(27000, 27000, "cz", "vrail"), (40000, 40000, "vrail", n)]),
            ("res",) + row_res(segr), ("res",) + row_res(segs)]
    for devs, typ, rail in ((pair, "nmos", n), (tail, "nmos", n), (load, "pmos", p),
                            (pas, "pmos", p)):
        rows.append((typ,) + row_mos(typ, devs, rail))
    # pg swings with the loop; vref and fbn are the pair's inputs on 180 k and 160 k: 11 fF
    # from pg to vref along neighbouring spines cost 2.6 deg of margin (failures F22)
    block("ldo", rows, ["VDDA", "VSS", "pbias", "pcas", "vrail", "vfb"], ["pmos"],
          apart=[("pg", "vref"), ("pg", "fbn"), ("pg", "nd")])
    save("ldo")


if __name__ == "__main__":
    ring("hrro", 3)
    ring("rro", 7)
    cro()
    lvlshift()
    bias()
    ldo()
