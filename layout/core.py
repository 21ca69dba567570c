# Sactick drawn core: rro, hrro, cro and lvlshift on IHP SG13G2, one GDS each in build/gds/.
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


if __name__ == "__main__":
    ring("hrro", 3)
    ring("rro", 7)
