# Nuncal unit current-source array, drawn from the IHP SG13G2 PCells (klayout -zz -r layout/array.py)
import os
import klayout.db as db

OUTPUT = os.environ.get("ARRAY_GDS", "build/layout/array.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("array")

ACTIV, POLY, CONT, PSD = (layout.layer(n, 0) for n in (1, 5, 6, 14))
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0), 4: layout.layer(50, 0)}
LABEL = {1: layout.layer(8, 25), 2: layout.layer(10, 25), 3: layout.layer(30, 25), 4: layout.layer(50, 25)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0)}

# metal drawn on each net, in um, for the wire-load estimates
wire_length = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(net, level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)
    wire_length[net] = wire_length.get(net, 0.0) + max(abs(x2 - x1), abs(y2 - y1))


def label(net, level, x, y):
    top.shapes(LABEL[level]).insert(db.DText(net, x, y))


def contacts(x1, x2, y1, y2):
    x = x1
    while x + 0.16 <= x2 + 1e-6:
        box(CONT, x, y1, x + 0.16, y2)
        x += 0.36


def via(level, x, y):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y, upto):
    """Vias from Metal1 at (x, y) up to Metal `upto`, with square pads between."""
    box(METAL[1], x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    for level in range(1, upto):
        via(level, x, y)
        box(METAL[level + 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


pcells = {}


def nmos(x, y, w, l, ng=1):
    key = (w, l, ng)
    if key not in pcells:
        pcells[key] = layout.create_cell("nmos", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    top.insert(db.CellInstArray(pcells[key].cell_index(), db.Trans(db.DTrans(x, y).to_itype(layout.dbu))))
    strips = sorted(s.bbox().left * layout.dbu for s in pcells[key].shapes(METAL[1]).each())
    return [x + s for s in strips]


# Unit cells: a row band holds a substrate-tap rail (VSS), the device and a gate rail above it.
# The device's drain strip (right) carries the stub vias; its source strip drops to the tap rail.
class Grid:
    def __init__(self, w, l, pitch_y, extension, tracks):
        self.w, self.l, self.pitch_y = w, l, pitch_y
        self.length = 0.68 + l
        self.drain_top = 1.0 + w + extension
        self.rail = (self.drain_top + 0.25, self.drain_top + 0.55)
        self.tracks = [1.2 + (self.drain_top - 1.4) * t / max(tracks - 1, 1) for t in range(tracks)]

    def tap_rail(self, x1, x2, y):
        box(PSD, x1, y, x2, y + 0.6)
        box(ACTIV, x1 + 0.1, y + 0.1, x2 - 0.1, y + 0.5)
        contacts(x1 + 0.22, x2 - 0.22, y + 0.22, y + 0.38)
        wire("VSS", 1, x1 + 0.1, y + 0.15, x2 - 0.1, y + 0.45)

    def gate_head(self, x, y, l):
        gate_top = y + self.rail[1] + 0.07
        if self.drain_top > 1.0 + self.w:
            centre = x + 0.34 + l / 2
            box(POLY, centre - 0.33, y + 1.0 + self.w, centre + 0.33, gate_top)
            contacts(centre - 0.26, centre + 0.26, y + self.rail[0] + 0.07, y + self.rail[0] + 0.23)
        else:
            box(POLY, x + 0.34, y + 1.0 + self.w, x + 0.34 + l, gate_top)
            contacts(x + 0.5, x + 0.34 + l - 0.07, y + self.rail[0] + 0.07, y + self.rail[0] + 0.23)

    def unit(self, x, y, l=None):
        """Active device; returns the drain strip's centre x."""
        l = self.l if l is None else l
        source, drain = nmos(x, y + 1.0, self.w, l)
        self.gate_head(x, y, l)
        box(METAL[1], source, y + 0.45, source + 0.16, y + 1.0)
        box(METAL[1], drain, y + 1.0, drain + 0.21, y + self.drain_top)
        return drain + 0.105

    def dummy(self, x, y):
        source, drain = nmos(x, y + 1.0, self.w, self.l)
        self.gate_head(x, y, self.l)
        box(METAL[1], source, y + 0.45, source + 0.16, y + self.rail[1])
        box(METAL[1], drain, y + 1.0, drain + 0.16, y + self.rail[1])
        box(METAL[1], source, y + self.rail[0], drain + 0.16, y + self.rail[1])


def draw_grid(grid, x0, columns, rows, channel_after, trunks, cells, bias, top_y):
    """Draws one common-centroid grid with its dummy ring, straps, stubs and trunks.

    cells maps (column, row) of the active area to a drain net; trunks lists the channel's nets
    from left to right, with None for an empty track.
    Returns the trunk x of each net, the grid's outline and its column origins.
    """
    gap = 1.22
    channel = 0.6 + 0.5 * len(trunks) + 0.38

    # column origins, dummy columns at both ends
    xs, x = [], x0 + gap
    for column in range(columns + 2):
        xs.append(x)
        x += grid.length + (channel if column == channel_after + 1 else gap)
    x1 = x
    channel_x = xs[channel_after + 1] + grid.length
    trunk_x = {net: channel_x + 0.74 + 0.5 * i for i, net in enumerate(trunks) if net}
    strap_x = (xs[0] + grid.length + gap / 2, xs[-2] + grid.length + gap / 2)
    vss_x = [x0 + gap / 2, x1 - gap / 2] + [
        xs[c] + grid.length + gap / 2 for c in range(1, columns) if c != channel_after + 1]
    height = grid.pitch_y * (rows + 2)

    # Left-half stubs take the even tracks and right-half stubs the odd ones, so stubs on
    # neighbouring tracks run over different halves and barely overlap
    half = channel_after + 1
    track_of = [2 * c for c in range(half)] + [2 * c + 1 for c in range(columns - half)]

    for row in range(rows + 2):
        y = row * grid.pitch_y
        grid.tap_rail(x0, x1, y)
        for column in range(columns + 2):
            ring = row in (0, rows + 1) or column in (0, columns + 1)
            if ring:
                grid.dummy(xs[column], y)
                continue
            net = cells[(column - 1, row - 1)]
            drain = grid.unit(xs[column], y)
            track = y + grid.tracks[track_of[column - 1]]
            via(1, drain, track)
            # Every stub reaches from its trunk to the outermost drain of its half, so each unit
            # carries the same length of Metal2 wherever its segments sit
            end = trunk_x[net]
            offset = drain - xs[column]
            if end > drain:
                wire(net, 2, xs[1] + offset - 0.145, track - 0.1, end + 0.145, track + 0.1)
            else:
                wire(net, 2, end - 0.145, track - 0.1, xs[columns] + offset + 0.145, track + 0.1)
            via(2, end, track)
        if 0 < row < rows + 1:
            rail_y = y + sum(grid.rail) / 2
            wire(bias, 1, strap_x[0] - 0.15, y + grid.rail[0], strap_x[1] + 0.15, y + grid.rail[1])
            for x in strap_x:
                via(1, x, rail_y)
        for x in vss_x:
            stack(x, y + 0.3, 4)

    # VSS mesh straps and bias straps on both sides
    for x in vss_x:
        wire("VSS", 4, x - 0.3, 0.1, x + 0.3, height - grid.pitch_y + 0.5)
    bottom = grid.pitch_y
    for x in strap_x:
        wire(bias, 2, x - 0.15, bottom, x + 0.15, height + 0.8)
    wire(bias, 2, strap_x[0] - 0.15, height + 0.5, strap_x[1] + 0.15, height + 0.8)

    # trunks from the lowest stub row to their ends
    for net, x in trunk_x.items():
        wire(net, 3, x - 0.14, bottom + grid.tracks[0] - 0.2, x + 0.14, top_y.get(net, top_y["edge"]))
    return trunk_x, (x0, x1, height), xs


def quads(columns, rows):
    """Quadruples of cells placed symmetrically about the grid centre, keyed by offset."""
    result = {}
    for dx in range(columns // 2):
        for dy in range(rows // 2):
            left, right = columns // 2 - 1 - dx, columns // 2 + dx
            low, high = rows // 2 - 1 - dy, rows // 2 + dy
            result[(dx + 0.5, dy + 0.5)] = [(left, low), (right, high), (right, low), (left, high)]
    return result


# MSB grid: 6 x 12 segments, 15 units and the VBM replica, four segments each at (+-dx, +-dy)
MSB = Grid(w=4, l=5, pitch_y=5.9, extension=0, tracks=6)
msb_quads = quads(6, 12)

# The replica takes three quads whose mean dx^2 and dy^2 equal the grid's, so its centroid and
# second moments match the units'
replica_quads = [(0.5, 3.5), (1.5, 4.5), (2.5, 1.5)]
free = [q for q in sorted(msb_quads) if q not in replica_quads]

# Thermometer order: the next unit sits at least two cells away from the last one, and of those
# it is the one that keeps the running sums of dx^2 - mean and dy^2 - mean nearest zero, so a
# quadratic gradient does not build up along the code
mean_x = sum(q[0] ** 2 for q in free) / len(free)
mean_y = sum(q[1] ** 2 for q in free) / len(free)
order, sum_x, sum_y = [], 0.0, 0.0
while free:
    last = order[-1] if order else None
    far = [q for q in free if last is None or max(abs(q[0] - last[0]), abs(q[1] - last[1])) >= 2] or free
    best = min(far, key=lambda q: (max(abs(sum_x + q[0] ** 2 - mean_x), abs(sum_y + q[1] ** 2 - mean_y) / 4), q))
    free.remove(best)
    order.append(best)
    sum_x += best[0] ** 2 - mean_x
    sum_y += best[1] ** 2 - mean_y

msb_cells = {}
for unit, offset in enumerate(order, start=1):
    for cell in msb_quads[offset]:
        msb_cells[cell] = f"CM{unit}"
for offset in replica_quads:
    for cell in msb_quads[offset]:
        msb_cells[cell] = "YM"

# LSB grid: 4 x 24 cells; bits 2 to 5 and the VBL replica in quads, bit 1 as a diagonal pair,
# bit 0 and the dummy on the other diagonal of the centre quad
LSB = Grid(w=0.9, l=18, pitch_y=3.8, extension=1.0, tracks=4)
lsb_quads = quads(4, 24)
centre = lsb_quads.pop((0.5, 0.5))
lsb_cells = {centre[0]: "CL1", centre[1]: "CL1", centre[2]: "CL0", centre[3]: "CDUM"}
pattern = ["YL", "CL5", "CL4", "YL", "CL5", "CL3", "YL", "CL5", "CL4", "YL", "CL5", "CL2",
           "YL", "CL5", "CL4", "YL", "CL5", "CL3", "YL", "CL5", "CL4", "YL", "CL5"]
for net, offset in zip(pattern, sorted(lsb_quads, key=lambda q: (q[0] ** 2 + q[1] ** 2, q))):
    for cell in lsb_quads[offset]:
        lsb_cells[cell] = net

# Three empty tracks part each replica trunk from the unit trunks. A replica node is quiet, so
# coupling into it would load the common-source nodes of its neighbours more than the others.
units = [f"CM{unit}" for unit in range(1, 16)]
bits = [f"CL{bit}" for bit in range(6)]
msb_trunks = units + [None] * 3 + ["YM"]
lsb_trunks = ["CDUM"] + [None] * 3 + bits + [None] * 3 + ["YL"]

lsb_height = LSB.pitch_y * 26
edge = lsb_height + 8.2
msb_height = MSB.pitch_y * 14
switch_y = {"YM": msb_height + 1.6, "YL": lsb_height + 1.6, "CDUM": lsb_height + 2.5}
top_y = {"edge": edge, "YM": switch_y["YM"] + 5.65, "YL": switch_y["YL"] + 3.65, "CDUM": switch_y["CDUM"] - 0.05}

msb_trunk_x, msb_box, msb_xs = draw_grid(MSB, 0.0, 6, 12, 2, msb_trunks, msb_cells, "VBM", top_y)
lsb_x0 = msb_box[1] + 1.0
lsb_trunk_x, lsb_box, lsb_xs = draw_grid(LSB, lsb_x0, 4, 24, 1, lsb_trunks, lsb_cells, "VBL", top_y)

# the bottom tap rails of both grids joined
box(PSD, msb_box[1] - 0.5, 0.0, lsb_x0 + 0.5, 0.6)
box(ACTIV, msb_box[1] - 0.5, 0.1, lsb_x0 + 0.5, 0.5)
wire("VSS", 1, msb_box[1] - 0.5, 0.15, lsb_x0 + 0.5, 0.45)


def switch(x, y, w, ng, drain_net, drain_bus_y, source_net, source_x):
    """Replica switch with gate at VDDD: drains down to the bias line, sources to the replica trunk."""
    strips = nmos(x, y, w, 0.13, ng)
    finger = w / ng
    for index, strip in enumerate(strips):
        centre = strip + 0.08
        is_drain = index % 2 == 1
        level = y + (0.5 if is_drain else finger - 0.5)
        box(METAL[1], centre - 0.105, level - 0.145, centre + 0.105, level + 0.145)
        via(1, centre, level)
    drains = [s + 0.08 for s in strips[1::2]]
    sources = [s + 0.08 for s in strips[0::2]]
    wire(drain_net, 2, drains[0] - 0.15, y + 0.35, drains[-1] + 0.15, y + 0.65)
    wire(drain_net, 2, drains[0] - 0.15, drain_bus_y, drains[0] + 0.15, y + 0.65)
    wire(source_net, 2, source_x - 0.145, y + finger - 0.65, sources[-1] + 0.15, y + finger - 0.35)
    via(2, source_x, y + finger - 0.5)

    # gate fingers joined by a poly bar above the device
    left, right = strips[0] + 0.27, strips[-1] - 0.11
    box(POLY, left, y + finger + 0.15, right, y + finger + 0.6)
    middle = (left + right) / 2
    contacts(max(left + 0.07, middle - 0.44), min(right - 0.07, middle + 0.44), y + finger + 0.3, y + finger + 0.46)
    box(METAL[1], middle - 0.5, y + finger + 0.25, middle + 0.5, y + finger + 0.51)
    stack(middle, y + finger + 0.38, 4)
    return middle, y + finger + 0.38


vddd_y = lsb_height + 7.3
gates = []

# VBM replica switch, right of the MSB channel
gates.append(switch(msb_xs[4], switch_y["YM"], 48, 8, "VBM", msb_height + 0.5, "YM", msb_trunk_x["YM"]))

# VBL replica switch, right of the LSB channel
gates.append(switch(lsb_xs[3], switch_y["YL"], 8, 2, "VBL", lsb_height + 0.5, "YL", lsb_trunk_x["YL"]))

# dummy cell switch into TRIMN, left of the LSB channel
x, y = lsb_trunk_x["CDUM"] - 4.0, switch_y["CDUM"]
source, drain = nmos(x, y, 0.25, 0.13)
box(POLY, x + 0.37, y + 0.4, x + 0.50, y + 0.5)
box(POLY, x + 0.285, y + 0.49, x + 0.585, y + 0.79)
box(CONT, x + 0.355, y + 0.56, x + 0.515, y + 0.72)
box(METAL[1], x + 0.285, y + 0.51, x + 0.585, y + 0.83)
stack(x + 0.435, y + 0.655, 4)
gates.append((x + 0.435, y + 0.655))
box(METAL[1], source - 0.025, y - 0.4, source + 0.185, y + 0.28)
via(1, source + 0.08, y - 0.2)
wire("CDUM", 2, source + 0.08 - 0.145, y - 0.3, lsb_trunk_x["CDUM"] + 0.145, y - 0.1)
via(2, lsb_trunk_x["CDUM"], y - 0.2)
box(METAL[1], drain - 0.025, y - 0.9, drain + 0.185, y + 0.28)
via(1, drain + 0.08, y - 0.7)
trimn_x = x + 1.5
wire("TRIMN", 2, drain + 0.08 - 0.145, y - 0.8, trimn_x + 0.145, y - 0.6)
via(2, trimn_x, y - 0.7)
wire("TRIMN", 3, trimn_x - 0.14, y - 0.85, trimn_x + 0.14, edge)

# VDDD line over the switches, on Metal4 above the VSS straps
for gx, gy in gates:
    wire("VDDD", 4, gx - 0.3, gy - 0.2, gx + 0.3, vddd_y)
wire("VDDD", 4, min(g[0] for g in gates) - 0.3, vddd_y - 0.3, max(g[0] for g in gates) + 0.3, vddd_y + 0.3)

# port labels
for net, x in list(msb_trunk_x.items()) + list(lsb_trunk_x.items()):
    if net.startswith("C") and net != "CDUM":
        label(net, 3, x, edge - 0.2)
label("TRIMN", 3, trimn_x, edge - 0.2)
label("VBM", 2, msb_trunk_x["CM1"] - 1.0, msb_height + 0.65)
label("VBL", 2, lsb_trunk_x["CDUM"] - 1.0, lsb_height + 0.65)
label("VDDD", 4, gates[0][0], vddd_y)
label("VSS", 1, msb_box[1], 0.3)

top.flatten(-1, True)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

bbox = top.dbbox()
print(f"array: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um^2")
for net in sorted(wire_length):
    print(f"{net}: {wire_length[net]:.1f} um of metal")
for net in units + bits + ["TRIMN"]:
    x = msb_trunk_x.get(net, lsb_trunk_x.get(net, trimn_x))
    print(f"port {net}: x = {x:.2f} um on the top edge")
