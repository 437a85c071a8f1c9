# Nuncal switch row, drawn from the IHP SG13G2 PCells (klayout -zz -r layout/switch_row.py)
import math
import os

import klayout.db as db

OUTPUT = os.environ.get("SWITCH_ROW_GDS", "build/layout/switch_row.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("switch_row")

ACTIV, POLY, CONT, PSD, NWELL = (layout.layer(n, 0) for n in (1, 5, 6, 14, 31))
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0), 4: layout.layer(50, 0), 5: layout.layer(67, 0)}
LABEL = {1: layout.layer(8, 25), 2: layout.layer(10, 25), 3: layout.layer(30, 25), 4: layout.layer(50, 25), 5: layout.layer(67, 25)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0), 4: layout.layer(66, 0)}

# metal drawn on each net, in um
wire_length = {}


def grid(value):
    nm = round(value * 1000)
    assert nm % 5 == 0, f"{value} is off the 5 nm grid"
    return nm


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def wire(net, level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)
    wire_length[net] = wire_length.get(net, 0.0) + max(abs(x2 - x1), abs(y2 - y1))


def label(net, level, x, y):
    top.shapes(LABEL[level]).insert(db.Text(net, db.Trans(grid(x), grid(y))))


def via(level, x, y):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contacts(x1, x2, y1, y2):
    x = x1
    while x + 0.16 <= x2 + 1e-6:
        box(CONT, x, y1, x + 0.16, y2)
        x += 0.36


def stack(x, y, lower, upper):
    """Vias from Metal `lower` to Metal `upper` at (x, y), with pads large enough for the area rules."""
    for level in range(lower, upper + 1):
        half = 0.145 if level == 1 else 0.2
        box(METAL[level], x - half, y - half, x + half, y + half)
        if level < upper:
            via(level, x, y)


def hline(net, level, x1, x2, y, half=0.1):
    """Horizontal track with its ends 0.145 beyond the outermost vias, and long enough for the area rule."""
    x1, x2 = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    short = max(0.0, math.ceil((0.75 - (x2 - x1)) * 100 - 1e-6) / 100)
    wire(net, level, x1 - short / 2, y - half, x2 + short / 2, y + half)


def vline(net, level, x, y1, y2, half=0.1):
    wire(net, level, x - half, min(y1, y2) - 0.145, x + half, max(y1, y2) + 0.145)


pcells = {}


class Device:
    """A placed PCell: its source/drain strip centres, gate fingers and active extent."""

    def __init__(self, strips, fingers, bottom, top):
        self.strips, self.fingers = strips, fingers
        self.bottom, self.top = bottom, top


def mos(kind, x, y, w, l=0.13, ng=1, align="bottom"):
    """Places a PCell centred on x with the bottom (or top) of its active at y."""
    key = (kind, w, l, ng)
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        active = cell.dbbox_per_layer(ACTIV)
        strips = sorted({round(s.dbbox().center().x, 3) for s in cell.shapes(METAL[1]).each()})
        fingers = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(POLY).each()})
        pcells[key] = (cell, active, strips, fingers)
    cell, active, strips, fingers = pcells[key]
    dx = x - active.center().x
    dy = y - (active.top if align == "top" else active.bottom)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(grid(dx), grid(dy))))
    return Device([round(s + dx, 3) for s in strips], [(round(a + dx, 3), round(b + dx, 3)) for a, b in fingers],
                  round(active.bottom + dy, 3), round(active.top + dy, 3))


def strip_to(net, x, y_device, y_row):
    """Metal1 from a source/drain strip to a channel row, with a Via1 there. The Metal1 reaches
    0.1 um into the device, because the narrow PCells start their strips inside the active."""
    inward = 0.1 if y_row < y_device else -0.1
    wire(net, 1, x - 0.105, min(y_device + inward, y_row - 0.145), x + 0.105, max(y_device + inward, y_row + 0.145))
    via(1, x, y_row)


def gate_contact(x, y, width=0.3):
    """Poly pad with one contact, its Metal1 pad and a Via1 to the Metal2 track through it."""
    box(POLY, x - width / 2, y - 0.15, x + width / 2, y + 0.15)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL[1], x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    via(1, x, y)


def tap_rail(net, y, x1, x2, well=False):
    """Tap along the row: substrate tie (pSD) or well tie (in NWell), Metal1 on top."""
    if not well:
        box(PSD, x1, y - 0.3, x2, y + 0.3)
    box(ACTIV, x1 + 0.1, y - 0.2, x2 - 0.1, y + 0.2)
    contacts(x1 + 0.22, x2 - 0.22, y - 0.08, y + 0.08)
    wire(net, 1, x1 + 0.1, y - 0.15, x2 - 0.1, y + 0.15)


PITCH = 6.93
CELLS = 28
WIDTH = PITCH * CELLS

# Cells in the order of the array's top-edge ports: instance suffix, CS, D and T ports, trim bus,
# switch width and drive, as in the schematic
cells = [(f"M{unit}", f"CM{unit}", f"MSB_D{unit}", f"MSB_T{unit}", "TRIMP", 16, 1) for unit in range(1, 16)]
cells += [(f"L{bit}", f"CL{bit}", f"LSB_D{bit}", "LSB_T", "TRIMN", 0.25 * 2 ** bit, 2 ** bit / 64) for bit in range(6)]
cal_widths = [0.15, 0.15, 0.25, 0.5, 1, 2, 4]
cells += [(f"C{bit}", f"CB{bit}", f"CAL_D{bit}", f"CAL_T{bit}", "TRIMP", cal_widths[bit], 2 ** bit / 256) for bit in range(7)]

# Heights, in um from the row's bottom edge (the array side)
SWITCH_TOP = 9.3
BUS_Y = {"TRIMP": 10.5, "OUTP": 12.0, "OUTN": 13.5, "TRIMN": 15.0}
BUS_TOP = 15.5
NOR_VSS = 16.3
NOR_LOW_ROW, NOR_NMOS, NOR_XY_ROW, NOR_T_ROW = 16.85, 17.1, 18.05, 18.55
NOR_PMOS_TOP, NOR_HIGH_ROW = 22.9, 23.3
VDDD_Y = 23.85
LATCH_PMOS = 25.7
CKD_ROW, CKDB_ROW = 26.65, 28.15
LATCH_NMOS_TOP = 29.05
LATCH_VSS = 30.85
NWELL_BAND = (18.59, 26.61)

# Both keeper gates are contacted below the PMOS row, KY's for X's cross line and KX's under it
# for Y's, so that the two cross lines run alike, below the latch and away from the clock drops.
X_CROSS_ROW = LATCH_PMOS - 0.6
Y_CROSS_ROW = LATCH_PMOS - 1.1

# Input inverters above the latch: NMOS over the latch's VSS rail, PMOS under a VDDD rail of
# their own, and two gate rows between them, D's and DN's
INPUT_NMOS = 31.65
INPUT_D_ROW, INPUT_DN_ROW = 32.55, 33.0
INPUT_PMOS = 33.45
INPUT_VDDD = 35.0
INPUT_NWELL = (32.9, 35.6)

# Clock trees on Metal5, CKD below the middle and CKDB above it, each with its level 5 next to the
# middle and its feed one track beyond its level 1. Every track runs over a VSS line on Metal4.
TRACK_PITCH = 0.75
CLOCK_SHIELD_Y = 27.95
CKD_TRACKS = {level: CLOCK_SHIELD_Y - TRACK_PITCH * (6 - level) for level in range(0, 6)}
CKDB_TRACKS = {level: CLOCK_SHIELD_Y + TRACK_PITCH * (6 - level) for level in range(0, 6)}

# Metal3 lines of each cell, as offsets from its centre. X and Y mirror each other about the
# centre, and so do XS and YS, the inverter outputs that feed the transmission gates, and the
# VSS lines between the two pairs.
GP_X, GN_X, T_X, X_X, Y_X = -2.61, 2.61, -0.51, 1.5, -1.5
CLOCK_X, XS_X, YS_X, D_X, SHIELD_X = 0.0, 2.965, -2.965, -1.7, 1.98

# Device columns of the latch and the input inverters
TG_X, KEEPER_X = 2.45, 0.85
INPUT_X, INPUT_DN_X = 2.655, -0.95


def switches(xc, wsw, cs, trim):
    """XSP, XST and XSN side by side, tops aligned, sources on one Metal2 strap, drains up on Metal3."""
    ng = 2 if wsw >= 0.3 else 1
    drains, sources = {}, []
    # The trim switch's drain sits on the cell's axis and its gate is fed from both sides, so
    # that the P and N drain stubs see the same quiet lines beside them
    trim_centre = xc if ng == 2 else xc - 0.255
    for name, centre, gate_xs, outer_left in (("OUTP", xc - 2.1, [xc + GP_X], True),
                                               (trim, trim_centre, [xc + T_X, xc - T_X], True),
                                               ("OUTN", xc + 2.1, [xc + GN_X], False)):
        device = mos("nmos", centre, SWITCH_TOP, wsw, 0.13, ng, align="top")
        strips = device.strips if outer_left else device.strips[::-1]
        sources += strips[0::2]
        drains[name] = strips[1::2]

        # gate fingers joined by a poly bar above the device, contacted beyond the outer strip
        for left, right in device.fingers:
            box(POLY, left, device.top, right, device.top + 0.3)
        lefts = [f[0] for f in device.fingers] + [x - 0.15 for x in gate_xs]
        rights = [f[1] for f in device.fingers] + [x + 0.15 for x in gate_xs]
        box(POLY, min(lefts), device.top + 0.2, max(rights), device.top + 0.5)
        gate_y = device.top + 0.35
        for gate_x in gate_xs:
            box(CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
            box(METAL[1], gate_x - 0.16, gate_y - 0.15, gate_x + 0.16, gate_y + 0.15)
            via(1, gate_x, gate_y)
            box(METAL[2], gate_x - 0.13, gate_y - 0.15, gate_x + 0.13, gate_y + 0.45)
            via(2, gate_x, gate_y)

        # drain stubs of equal length, from the strip tops to above the buses
        for x in drains[name]:
            y = device.top - 0.145
            box(METAL[1], x - 0.105, device.top - 0.45, x + 0.105, device.top)
            via(1, x, y)
            box(METAL[2], x - 0.13, y - 0.6, x + 0.13, y + 0.145)
            via(2, x, y)
            wire(name, 3, x - 0.1, y - 0.15, x + 0.1, BUS_TOP)
            via(3, x, BUS_Y[name])

    # common source strap below the devices, and the source down to the array edge
    strap_y = min(device.bottom - 0.45, SWITCH_TOP - 1.3)
    for x in sources:
        wire(cs, 1, x - 0.105, strap_y - 0.145, x + 0.105, device.bottom + 0.1)
        via(1, x, strap_y)
    hline(cs, 2, min(sources), max(sources), strap_y, half=0.15)
    via(2, xc, strap_y)
    wire(cs, 3, xc - 0.1, 0.0, xc + 0.1, strap_y + 0.15)
    label(cs, 3, xc, 0.1)
    return device.top + 0.35


def nor_stages(xc, drv):
    """GP = NOR(Y, T) on the left, GN = NOR(X, T) mirrored on the right."""
    wp, wn = max(0.3, 4 * drv), max(0.15, 0.6 * drv)
    for side, out, inner_gate in ((-1, "GP", "Y"), (1, "GN", "X")):
        t_col, in_col = xc + side * 1.7, xc + side * 0.6
        stack_node = out + "A"
        pmos_t = mos("pmos", t_col, NOR_PMOS_TOP, wp, align="top")
        pmos_in = mos("pmos", in_col, NOR_PMOS_TOP, wp, align="top")
        nmos_t = mos("nmos", t_col, NOR_NMOS, wn)
        nmos_in = mos("nmos", in_col, NOR_NMOS, wn)
        outer = 0 if side < 0 else 1
        inner = 1 - outer

        # poly columns through the middle, contacts at the T and X/Y rows
        for col, pmos, nmos, row in ((t_col, pmos_t, nmos_t, NOR_T_ROW), (in_col, pmos_in, nmos_in, NOR_XY_ROW)):
            box(POLY, col - 0.065, nmos.top, col + 0.065, pmos.bottom)
            gate_contact(col, row)

        # PMOS supply strip to the rail, series node bridged on Metal1
        vdd = pmos_t.strips[outer]
        wire("VDDD", 1, vdd - 0.08, pmos_t.bottom + 0.1, vdd + 0.08, VDDD_Y)
        a, b = pmos_t.strips[inner], pmos_in.strips[outer]
        wire(stack_node, 1, min(a, b) - 0.08, NOR_PMOS_TOP - 0.26, max(a, b) + 0.08, NOR_PMOS_TOP)
        out_p = pmos_in.strips[inner]
        strip_to(out, out_p, NOR_PMOS_TOP, NOR_HIGH_ROW)
        line_x = xc + (GP_X if side < 0 else GN_X)
        hline(out, 2, line_x, out_p, NOR_HIGH_ROW)

        # NMOS outputs on the facing strips
        out_n = [nmos_t.strips[inner], nmos_in.strips[outer]]
        for x in out_n:
            strip_to(out, x, NOR_NMOS, NOR_LOW_ROW)
        hline(out, 2, min(out_n + [line_x]), max(out_n + [line_x]), NOR_LOW_ROW)
        for x in (nmos_t.strips[outer], nmos_in.strips[inner]):
            wire("VSS", 1, x - 0.08, NOR_VSS, x + 0.08, NOR_NMOS + 0.1)

        # output line from the switch gate to the top row
        via(2, line_x, NOR_LOW_ROW)
        via(2, line_x, NOR_HIGH_ROW)
        hline(inner_gate, 2, xc + (Y_X if side < 0 else X_X), in_col, NOR_XY_ROW)
        via(2, xc + (Y_X if side < 0 else X_X), NOR_XY_ROW)

    hline("T", 2, xc - 1.7, xc + 1.7, NOR_T_ROW)
    via(2, xc + T_X, NOR_T_ROW)
    via(2, xc - T_X, NOR_T_ROW)


strip_trims, contact_trims = [], []


def latch(xc):
    """The transmission gates and the keeper pair, mirrored about the cell's centre: TGY and KY
    (output Y, gate X) on the left, KX (output X, gate Y) and TGX on the right."""
    # name, centre, PMOS and NMOS width, length, strip nets left to right
    specs = [("TGY", -TG_X, 0.6, 0.3, 0.13, ("YS", "Y")),
             ("KY", -KEEPER_X, 0.15, 0.15, 0.5, ("Y", "rail")),
             ("KX", KEEPER_X, 0.15, 0.15, 0.5, ("rail", "X")),
             ("TGX", TG_X, 0.6, 0.3, 0.13, ("X", "XS"))]
    column = {name: xc + centre for name, centre, *_ in specs}
    p = {name: mos("pmos", xc + centre, LATCH_PMOS, wp, l) for name, centre, wp, wn, l, _ in specs}
    n = {name: mos("nmos", xc + centre, LATCH_NMOS_TOP, wn, l, align="top") for name, centre, wp, wn, l, _ in specs}

    # The transmission gates are contacted at the far ends of diffusions drawn out to 0.665 um
    # from the gate's centre, which puts the Metal1 of the source side 0.82 um from that of the latch side
    # instead of the PCell's 0.35 um. The PCell's own strips and contacts are removed.
    gate_nets = dict((name, nets) for name, *_, nets in specs)
    contacts = {}
    for devices in (p, n):
        y = (devices["TGY"].bottom + devices["TGY"].top) / 2
        for name in ("TGY", "TGX"):
            device, centre = devices[name], column[name]
            for side, strip, net in zip((-1, 1), device.strips, gate_nets[name]):
                box(ACTIV, centre + side * 0.3, device.bottom, centre + side * 0.665, device.top)
                contacts[devices is p, net] = x = centre + side * 0.515
                box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                for trims in (strip_trims, contact_trims):
                    trims.append(db.DBox(strip - 0.08, device.bottom, strip + 0.08, device.top))

    for devices, edge, rail, rail_y in ((p, LATCH_PMOS, "VDDD", VDDD_Y), (n, LATCH_NMOS_TOP, "VSS", LATCH_VSS)):
        inward = 0.1 if rail_y < edge else -0.1
        outward = -1 if devices is p else 1
        y = (devices["TGY"].bottom + devices["TGY"].top) / 2

        # keeper sources to the rail
        for name in ("KY", "KX"):
            for x, net in zip(devices[name].strips, gate_nets[name]):
                if net == "rail":
                    wire(rail, 1, x - 0.08, min(rail_y, edge + inward), x + 0.08, max(rail_y, edge + inward))

        # each latch node joins its gate's contact to its keeper's drain on Metal1, and rises to
        # its Metal3 line through a via pair between the two
        for node, keeper, line_x in (("Y", "KY", Y_X), ("X", "KX", X_X)):
            gate_x = contacts[devices is p, node]
            drain_x = devices[keeper].strips[0 if node == "Y" else 1]
            wire(node, 1, min(gate_x, drain_x) - 0.105, y - 0.145, max(gate_x, drain_x) + 0.105, y + 0.145)
            via(1, xc + line_x, y)
            box(METAL[2], xc + line_x - 0.28, y - 0.13, xc + line_x + 0.28, y + 0.13)
            via(2, xc + line_x, y)

        # the source contacts take a Via1 onto Metal2 pads that reach away from the clock rows
        for node, line_x in (("YS", YS_X), ("XS", XS_X)):
            x = contacts[devices is p, node]
            outer = 1 if node == "XS" else -1
            box(METAL[1], min(x - 0.105 * outer, x + 0.25 * outer), y - 0.145,
                max(x - 0.105 * outer, x + 0.25 * outer), y + 0.145)
            via(1, x, y)
            line = xc + line_x
            box(METAL[2], min(x, line) - 0.14, y - 0.145 * outward, max(x, line) + 0.14, y + 0.41 * outward)
            via(2, line, y)

    # shared poly for the keepers, each gate contacted below the PMOS row at its cross line
    for name, row in (("KY", X_CROSS_ROW), ("KX", Y_CROSS_ROW)):
        left, right = p[name].fingers[0][0], p[name].fingers[-1][1]
        box(POLY, left, p[name].top, right, n[name].bottom)
        box(POLY, left, row, right, p[name].bottom)
        gate_contact(column[name], row)

    # cross lines on Metal2: X to KY's gate and Y to KX's
    hline("X", 2, column["KY"], xc + X_X, X_CROSS_ROW)
    via(2, xc + X_X, X_CROSS_ROW)
    hline("Y", 2, xc + Y_X, column["KX"], Y_CROSS_ROW)
    via(2, xc + Y_X, Y_CROSS_ROW)

    # Each transmission gate's poly is contacted under its own clock drops, so no clock line
    # runs across the cell beside X, Y and the keepers' gates
    for name in ("TGY", "TGX"):
        box(POLY, column[name] - 0.065, p[name].top, column[name] + 0.065, CKD_ROW)
        box(POLY, column[name] - 0.065, CKDB_ROW, column[name] + 0.065, n[name].bottom)
        for row in (CKD_ROW, CKDB_ROW):
            gate_contact(column[name], row)
            box(METAL[2], column[name] - 0.2, row - 0.2, column[name] + 0.2, row + 0.2)

        # Metal1 over each gate from its device to the rail beyond, between the latch side's
        # Metal1 and the source side's: it halves the extracted coupling of XS to X and of YS
        # to Y, which kicked the low latch node as data changed with the gates off
        wire("VDDD", 1, column[name] - 0.1, VDDD_Y, column[name] + 0.1, p[name].top)
        wire("VSS", 1, column[name] - 0.1, n[name].bottom, column[name] + 0.1, LATCH_VSS)


def inputs(xc):
    """The data inverters over the latch: INV_Y (D to YS) and INV_X (DN to XS) mirrored at the
    cell's ends, so that YS and XS see equal loads (the reason is in spice/switch_cell.spice),
    and INV_D (D to DN) left of the centre."""
    # name, centre, NMOS and PMOS width, strip nets left to right, gate row
    specs = [("INV_Y", -INPUT_X, 0.5, 1.0, ("YS", "rail"), INPUT_D_ROW),
             ("INV_D", INPUT_DN_X, 0.3, 0.6, ("rail", "DN"), INPUT_D_ROW),
             ("INV_X", INPUT_X, 0.5, 1.0, ("rail", "XS"), INPUT_DN_ROW)]
    for name, centre, wn, wp, nets, row in specs:
        column = xc + centre
        nmos = mos("nmos", column, INPUT_NMOS, wn)
        pmos = mos("pmos", column, INPUT_PMOS, wp)
        box(POLY, column - 0.065, nmos.top, column + 0.065, pmos.bottom)

        # gate contact beside the column on the side away from the output strip
        away = -1 if nets[1] != "rail" else 1
        contact_x = column + 0.2 * away
        box(POLY, min(column, contact_x) - 0.065, row - 0.15, max(column, contact_x) + 0.065, row + 0.15)
        gate_contact(contact_x, row)

        for x, net in zip(nmos.strips, nets):
            if net == "rail":
                wire("VSS", 1, x - 0.08, LATCH_VSS, x + 0.08, nmos.bottom + 0.1)
            else:
                wire(net, 1, x - 0.08, nmos.top - 0.1, x + 0.08, pmos.bottom + 0.1)
        for x, net in zip(pmos.strips, nets):
            if net == "rail":
                wire("VDDD", 1, x - 0.08, pmos.top - 0.1, x + 0.08, INPUT_VDDD)
        if name == "INV_D":
            d_contact = contact_x
            dn_x = nmos.strips[1]
        elif name == "INV_Y":
            y_contact = contact_x
        else:
            x_contact = contact_x

    # YS and XS rise from their NMOS drains to the Metal3 lines down to the transmission gates
    y = INPUT_NMOS + 0.25
    for line_x in (YS_X, XS_X):
        x = xc + line_x
        box(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        via(1, x, y)
        box(METAL[2], x - 0.28, y - 0.13, x + 0.28, y + 0.13)
        via(2, x, y)

    # D along its gate row to both inverters, DN along its own to INV_X
    hline("D", 2, y_contact, d_contact, INPUT_D_ROW)
    via(2, xc + D_X, INPUT_D_ROW)
    box(METAL[1], dn_x - 0.105, INPUT_DN_ROW - 0.145, dn_x + 0.105, INPUT_DN_ROW + 0.145)
    via(1, dn_x, INPUT_DN_ROW)
    hline("DN", 2, dn_x, x_contact, INPUT_DN_ROW)


# one switch cell per port, Metal3 lines between its tiers
pins_top = INPUT_NWELL[1] + 0.4
for index, (name, cs, d, t, trim, wsw, drv) in enumerate(cells):
    xc = PITCH * (index + 0.5)
    gate_y = switches(xc, wsw, cs, trim)
    nor_stages(xc, drv)
    latch(xc)
    inputs(xc)
    vline("GP", 3, xc + GP_X, gate_y, NOR_HIGH_ROW)
    vline("GN", 3, xc + GN_X, gate_y, NOR_HIGH_ROW)
    vline(t, 3, xc + T_X, gate_y, pins_top)
    vline(t, 3, xc - T_X, gate_y, NOR_T_ROW)
    vline(d, 3, xc + D_X, INPUT_D_ROW, pins_top)
    vline("X", 3, xc + X_X, NOR_XY_ROW, LATCH_NMOS_TOP - 0.15)
    vline("Y", 3, xc + Y_X, NOR_XY_ROW, LATCH_NMOS_TOP - 0.15)
    for net, line_x in (("YS", YS_X), ("XS", XS_X)):
        vline(net, 3, xc + line_x, LATCH_PMOS + 0.3, INPUT_NMOS + 0.25)

    # VSS lines between each latch node's line and its source's, and down the NOR stages between
    # it and the switch gate line, tied to the VSS line between the clock trees
    for side in (-1, 1):
        vline("VSS", 3, xc + side * SHIELD_X, NOR_XY_ROW - 0.3, LATCH_NMOS_TOP + 0.35)
        via(3, xc + side * SHIELD_X, CLOCK_SHIELD_Y)

    # VDDD line opposite the trim line from the NOR stages to the inputs' rail, which it feeds
    vline("VDDD", 3, xc - T_X, NOR_T_ROW + 0.5, INPUT_VDDD)
    for rail_y in (VDDD_Y, INPUT_VDDD):
        via(1, xc - T_X, rail_y)
        box(METAL[2], xc - T_X - 0.28, rail_y - 0.13, xc - T_X + 0.28, rail_y + 0.13)
        via(2, xc - T_X, rail_y)

    label(d, 3, xc + D_X, pins_top)
    label(t, 3, xc + T_X, pins_top)

    # Each cell's switch gates keep their names in the extraction, for benches that probe them
    label(f"XSW{name}_GP", 3, xc + GP_X, 16.0)
    label(f"XSW{name}_GN", 3, xc + GN_X, 16.0)

# supply rails, taps and wells along the row
tap_rail("VSS", 0.3, 0.0, WIDTH)
tap_rail("VSS", NOR_VSS, 0.0, WIDTH)
tap_rail("VSS", LATCH_VSS, 0.0, WIDTH)
tap_rail("VDDD", VDDD_Y, 0.0, WIDTH, well=True)
tap_rail("VDDD", INPUT_VDDD, 0.0, WIDTH, well=True)
box(NWELL, -0.2, NWELL_BAND[0], WIDTH + 0.2, NWELL_BAND[1])
box(NWELL, -0.2, INPUT_NWELL[0], WIDTH + 0.2, INPUT_NWELL[1])

# one pSD over each PMOS row, so the PCells' own pSD of different heights leaves no notches
box(PSD, 0.0, NOR_PMOS_TOP - 4.3, WIDTH, NOR_PMOS_TOP + 0.3)
box(PSD, 0.0, LATCH_PMOS - 0.3, WIDTH, LATCH_PMOS + 0.9)
box(PSD, 0.0, INPUT_PMOS - 0.3, WIDTH, INPUT_PMOS + 1.3)

# Metal2 straps on the cell boundaries join the three VSS rails
for boundary in range(1, CELLS):
    x = PITCH * boundary
    wire("VSS", 2, x - 0.15, 0.15, x + 0.15, LATCH_VSS + 0.15)
    for y in (0.3, NOR_VSS, LATCH_VSS):
        via(1, x, y)

# output and trim buses
for net, y in BUS_Y.items():
    wire(net, 4, 0.0, y - 0.5, WIDTH, y + 0.5)
    label(net, 4, 0.5, y)


# Clock trees on Metal5, jogs included, 32 leaf positions at the cell pitch, 28 of them used.
# Both are the same drawing, moved off the cell centre to the clock line of the latch.
def tree(track, row):
    """Draws one tree; returns the length of wire from the root to each latch."""
    segments = [(1, 14 * PITCH, 8 * PITCH, 0.0)]
    paths = []
    while segments:
        level, centre, half, path = segments.pop()
        y = track[level]
        for end in (centre - half, centre + half):
            # a branch is drawn only if one of its leaves is a cell
            reach = 0.0 if level == 5 else half - PITCH / 2
            if not (end - reach < WIDTH and end + reach > 0):
                continue
            x = end + CLOCK_X
            box(METAL[5], min(centre, end) + CLOCK_X - 0.15, y - 0.15, max(centre, end) + CLOCK_X + 0.15, y + 0.15)
            if level < 5:
                following = track[level + 1]
                box(METAL[5], x - 0.15, min(y, following) - 0.15, x + 0.15, max(y, following) + 0.15)
                segments.append((level + 1, end, half / 2, path + half + abs(y - following)))
            else:
                # a bar along the track to the two transmission gates, and down to each gate's
                # contact through a gap in the VSS line under the track
                box(METAL[5], x - TG_X - 0.15, y - 0.15, x + TG_X + 0.15, y + 0.15)
                for drop in (x - TG_X, x + TG_X):
                    via(4, drop, y)
                    box(METAL[4], drop - 0.2, y - 0.2, drop + 0.2, y + 0.2)
                    via(3, drop, y)
                    box(METAL[3], drop - 0.1, min(y, row) - 0.145, drop + 0.1, max(y, row) + 0.145)
                    via(2, drop, row)
                paths.append(path + half + TG_X + abs(y - row))
    assert max(paths) - min(paths) < 1e-6
    return paths[0]


ckd_path = tree(CKD_TRACKS, CKD_ROW)
ckdb_path = tree(CKDB_TRACKS, CKDB_ROW)
label("CKD", 5, 14 * PITCH + CLOCK_X, CKD_TRACKS[1])
label("CKDB", 5, 14 * PITCH + CLOCK_X, CKDB_TRACKS[1])

# VSS lines on Metal4 under every track and the CKD feed, and on Metal5 between the trees, tied
# at the cell boundaries to Metal3 lines over the VSS straps. The Metal3 lines also keep one
# cell's XS line from the next cell's YS line.
feed_start = 14 * PITCH + CLOCK_X + 0.6
shield_ys = sorted(set(CKD_TRACKS.values()) | set(CKDB_TRACKS.values()) - {CKDB_TRACKS[0]} | {CLOCK_SHIELD_Y})
drops = [PITCH * (index + 0.5) + CLOCK_X + side * TG_X for index in range(CELLS) for side in (-1, 1)]
for y in shield_ys:
    gaps = drops if y in (CKD_TRACKS[5], CKDB_TRACKS[5]) else []
    start = feed_start if y == CKD_TRACKS[0] else 0.0
    for left, right in zip([start] + [x + 0.41 for x in gaps], [x - 0.41 for x in gaps] + [WIDTH]):
        box(METAL[4], left, y - 0.2, right, y + 0.2)
wire("VSS", 5, 0.0, CLOCK_SHIELD_Y - 0.15, WIDTH, CLOCK_SHIELD_Y + 0.15)
for boundary in range(1, CELLS):
    x = PITCH * boundary
    vline("VSS", 3, x, CKD_TRACKS[0], CKDB_TRACKS[1])
    via(2, x, CLOCK_SHIELD_Y)
    via(4, x, CLOCK_SHIELD_Y)
    for y in shield_ys:
        if y != CKD_TRACKS[0] or x > feed_start:
            via(3, x, y)

# The LSB bits share one trim input, joined on Metal4 across the NOR stages
lsb_t = [PITCH * (index + 0.5) + T_X for index, cell in enumerate(cells) if cell[3] == "LSB_T"]
hline("LSB_T", 4, lsb_t[0], lsb_t[-1], 20.0, half=0.15)
for x in lsb_t:
    via(3, x, 20.0)

# Clock buffer beyond the calibration DAC end, with its NMOS row over the NOR stages' VSS rail
# and its PMOS row under a VDDD rail of its own
BUFFER_LOW = (16.85, 17.35, 17.85, 18.35)
BUFFER_NMOS = 18.6
BUFFER_MID = (19.95, 20.45, 20.95, 21.45)
BUFFER_PMOS_TOP = 23.8
BUFFER_HIGH = (24.05, 24.55, 25.05)
BUFFER_VDDD = 26.1
x = WIDTH + 1.46
columns = []
# PMOS width and fingers, NMOS width and fingers, strip nets of each, gate row and net
for spec in [(8, 4, 4, 4, "VDDD CKD VDDD CKD VDDD", "VSS CKD VSS CKD VSS", 1, "CKDB_PRE"),
             (8, 4, 4, 4, "VDDD CKDB VDDD CKDB VDDD", "VSS CKDB VSS CKDB VSS", 2, "CKNM"),
             (2, 1, 1, 1, "VDDD CKDB_PRE", "VSS CKDB_PRE", 0, "CKN"),
             (2, 1, 1, 1, "CKN CKNM", "CKN CKNM", None, None),
             (2.4, 2, 1.8, 2, "NA CKN NA", "VSS CKN VSS", 1, "CLKB"),
             (2.4, 2, 1.8, 2, "VDDD NA VDDD", "VSS CKN VSS", 2, "CMP_EN"),
             (2.4, 2, 1.2, 2, "VDDD CLKB VDDD", "VSS CLKB VSS", 1, "CLK"),
             (0.6, 1, 0.3, 1, "VDDD TMB", "VSS TMB", 2, "CMP_EN"),
             (2.4, 2, 0.6, 2, "SA STROBE SA", "VSS STROBE VSS", 1, "CLK"),
             (2.4, 2, 0.6, 2, "VDDD SA VDDD", "VSS STROBE VSS", 0, "TMB")]:
    width = 0.51 * spec[1] + 0.3
    centre = x + width / 2
    pmos = mos("pmos", centre, BUFFER_PMOS_TOP, spec[0], 0.13, spec[1], align="top")
    nmos = mos("nmos", centre, BUFFER_NMOS, spec[2], 0.13, spec[3])
    columns.append((centre, pmos, nmos, spec))
    x += width + 0.6
buffer_end = x - 0.6 + 0.5

# Metal3 line of each net, as offsets from the row's end
buffer_x = {net: WIDTH + offset for net, offset in (
    ("CKD", 3.9), ("CKDB", 4.4), ("CKDB_PRE", 7.04), ("CKN", 8.45), ("VSS", 9.155), ("CKNM", 9.86),
    ("VDDD", 10.36), ("CMP_EN", 11.78), ("CLKB", 13.7), ("CLK", 15.62), ("TMB", 17.03), ("STROBE", 18.95))}
high_rows = {"CKD": 0, "CKDB": 1, "CKDB_PRE": 0, "CKN": 1, "CKNM": 0, "NA": 2, "CLKB": 0, "TMB": 0, "SA": 2, "STROBE": 1}
low_rows = {"CKD": 3, "CKDB": 2, "CKDB_PRE": 3, "CKN": 2, "CKNM": 3, "CLKB": 3, "TMB": 3, "STROBE": 3}
mid_rows = {"CKDB_PRE": 1, "CKNM": 2, "CKN": 0, "CLKB": 1, "CMP_EN": 2, "CLK": 1, "TMB": 0, "VDDD": 0, "VSS": 3}

high, low, mid = {}, {}, {}
for centre, pmos, nmos, spec in columns:
    for x, net in zip(pmos.strips, spec[4].split()):
        if net == "VDDD":
            wire(net, 1, x - 0.08, pmos.top - 0.1, x + 0.08, BUFFER_VDDD)
        else:
            strip_to(net, x, pmos.top, BUFFER_HIGH[high_rows[net]])
            high.setdefault(net, []).append(x)
    for x, net in zip(nmos.strips, spec[5].split()):
        if net == "VSS":
            wire(net, 1, x - 0.08, NOR_VSS, x + 0.08, nmos.bottom + 0.1)
        else:
            strip_to(net, x, nmos.bottom, BUFFER_LOW[low_rows[net]])
            low.setdefault(net, []).append(x)

    # Gate fingers of both devices are joined by one poly bar at the gate net's row. The always-on
    # transmission gate has its PMOS gate at VSS on the top row and its NMOS gate at VDDD below.
    bars = [(pmos, nmos, spec[6], spec[7])] if spec[6] is not None else [(pmos, None, 3, "VSS"), (None, nmos, 0, "VDDD")]
    for upper, lower, row, net in bars:
        y = BUFFER_MID[row]
        fingers = (upper.fingers if upper else []) + (lower.fingers if lower else [])
        for left, right in upper.fingers if upper else []:
            box(POLY, left, y, right, upper.bottom)
        for left, right in lower.fingers if lower else []:
            box(POLY, left, lower.top, right, y)
        box(POLY, min(f[0] for f in fingers), y - 0.15, max(f[1] for f in fingers), y + 0.15)
        gate_contact(centre, y)
        mid.setdefault(net, []).append(centre)

for rows, ys, points in ((high_rows, BUFFER_HIGH, high), (low_rows, BUFFER_LOW, low), (mid_rows, BUFFER_MID, mid)):
    for net, xs in points.items():
        ends = xs + ([buffer_x[net]] if net in buffer_x else [])
        hline(net, 2, min(ends), max(ends), ys[rows[net]])
        if net in buffer_x:
            via(2, buffer_x[net], ys[rows[net]])

for net in ("CKDB_PRE", "CKN", "CKNM", "CLKB", "TMB"):
    vline(net, 3, buffer_x[net], BUFFER_LOW[low_rows[net]], BUFFER_HIGH[high_rows[net]])
vline("STROBE", 3, buffer_x["STROBE"], BUFFER_LOW[low_rows["STROBE"]], pins_top)
for net in ("CLK", "CMP_EN"):
    vline(net, 3, buffer_x[net], BUFFER_MID[mid_rows[net]], pins_top)
for net in ("CLK", "CMP_EN", "STROBE"):
    label(net, 3, buffer_x[net], pins_top)

# transmission gate's PMOS gate to VSS, NMOS gate to VDDD
vline("VSS", 3, buffer_x["VSS"], NOR_VSS, BUFFER_MID[3])
stack(buffer_x["VSS"], NOR_VSS, 1, 3)
vline("VDDD", 3, buffer_x["VDDD"], BUFFER_MID[0], BUFFER_VDDD)
stack(buffer_x["VDDD"], BUFFER_VDDD, 1, 3)

# buffer rails, well and implant, its VDDD rail joined to the cells' one on Metal2
tap_rail("VSS", NOR_VSS, WIDTH - 0.3, buffer_end)
tap_rail("VDDD", BUFFER_VDDD, WIDTH + 0.2, buffer_end, well=True)
box(NWELL, WIDTH + 0.2, BUFFER_PMOS_TOP - 2.31, buffer_end + 0.2, BUFFER_VDDD + 0.5)
box(PSD, WIDTH + 1.2, BUFFER_PMOS_TOP - 2.3, buffer_end - 0.2, BUFFER_PMOS_TOP + 0.3)
wire("VDDD", 1, WIDTH - 0.2, VDDD_Y - 0.15, WIDTH + 0.55, VDDD_Y + 0.15)
wire("VDDD", 1, WIDTH + 0.15, BUFFER_VDDD - 0.15, WIDTH + 0.55, BUFFER_VDDD + 0.15)
wire("VDDD", 2, WIDTH + 0.2, VDDD_Y - 0.15, WIDTH + 0.5, BUFFER_VDDD + 0.15)
via(1, WIDTH + 0.35, VDDD_Y)
via(1, WIDTH + 0.35, BUFFER_VDDD)

# Metal5 feeds from the buffer's outputs to the tree roots, one track beyond each tree's level 1
for net, tracks in (("CKD", CKD_TRACKS), ("CKDB", CKDB_TRACKS)):
    y, root, end = tracks[0], 14 * PITCH + CLOCK_X, buffer_x[net]
    wire(net, 5, root - 0.15, y - 0.15, end + 0.15, y + 0.15)
    wire(net, 5, root - 0.15, min(y, tracks[1]) - 0.15, root + 0.15, max(y, tracks[1]) + 0.15)
    via(4, end, y)
    box(METAL[4], end - 0.2, y - 0.2, end + 0.2, y + 0.2)
    via(3, end, y)
    vline(net, 3, end, BUFFER_LOW[low_rows[net]], max(y, BUFFER_HIGH[high_rows[net]]))

label("VDDD", 1, 1.0, VDDD_Y)
label("VSS", 1, 1.0, 0.3)

top.flatten(-1, True)
trimmed = db.Region(top.begin_shapes_rec(METAL[1])) - db.Region([db.Box(grid(b.left), grid(b.bottom), grid(b.right), grid(b.top)) for b in strip_trims])
top.shapes(METAL[1]).clear()
top.shapes(METAL[1]).insert(trimmed)
kept = db.Region(top.begin_shapes_rec(CONT)) - db.Region([db.Box(grid(b.left), grid(b.bottom), grid(b.right), grid(b.top)) for b in contact_trims])
top.shapes(CONT).clear()
top.shapes(CONT).insert(kept)
metal1_pins = layout.layer(8, 2)
kept = db.Region(top.begin_shapes_rec(metal1_pins)) & trimmed
top.shapes(metal1_pins).clear()
top.shapes(metal1_pins).insert(kept)
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

bbox = top.dbbox()
print(f"switch_row: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um^2")
for net in ("OUTP", "OUTN", "TRIMP", "TRIMN"):
    print(f"{net}: {wire_length[net]:.1f} um of metal")
print(f"CKD tree: {ckd_path:.2f} um from the root to every latch; CKDB tree: {ckdb_path:.2f} um")
