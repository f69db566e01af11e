import math
import os
import sys

import gdstk

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from devices import Design, mos_cell, npn_cell  # noqa: E402

ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
VIA3, M4, VIA4, M5 = (49, 0), (50, 0), (66, 0), (67, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25)}

STRAP = 0.42
TRUNK = 0.6
WIDE = 0.5
ROLES = ("pos", "neg", "dump")

netlist, pcells, output = sys.argv[1:4]
try:
    design = Design(netlist)
except ValueError as error:
    sys.exit(f"{netlist}: {error}")
library = gdstk.Library("vga")
top = library.new_cell("vga")
loaded = {}


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = grid(x0), grid(y0), grid(x1), grid(y1)
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


labelled = set()
taps = {}


def label(layer, text, x0, y0, x1, y1):
    labelled.add(text)
    box(PIN[layer], x0, y0, x1, y1)
    top.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cont(x, y, m1=(0.29, 0.33)):
    x, y = grid(x), grid(y)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(M1, x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)


def via1(x, y, m1=(0.29, 0.21), m2=(0.2, 0.29)):
    x, y = grid(x), grid(y)
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
    box(M2, x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)


def via2(x, y):
    x, y = grid(x), grid(y)
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def lift(x, y):
    """via2 on a via1, its Metal2 stretched to the minimum area, for a stripe that joins a Metal3 strap"""
    via2(x, y)
    box(M2, x - 0.1, y - 0.365, x + 0.1, y + 0.365)


def via_up(x, y, layer, base=M2):
    """stacked vias and square pads from a strap on base up to the trunk on layer"""
    if base == M2:
        via2(x, y)
    x, y = grid(x), grid(y)
    for cut, metal in ((VIA3, M3), (VIA4, M4)):
        if layer == metal:
            return
        box(metal, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
        box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name):
    if name not in loaded:
        path = os.path.join(pcells, name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"no PCell {path}: run layout/pcells.py first")
        cell = gdstk.read_gds(path).cells
        cell = next(c for c in cell if c.name == name)
        library.add(cell)
        loaded[name] = cell
    return loaded[name]


def shapes(cell, layer):
    found = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(found, key=lambda b: (b[0][0], b[0][1]))


def tap_strip(name, x0, x1, y):
    # 1 um tap tiles overlap at twice their contact pitch, so their contacts and metal coincide
    x = x0
    while x + 1.0 <= x1 + 0.34:
        top.add(gdstk.Reference(pcell(name), (grid(x), y)))
        x += 0.68
    return grid(x - 0.68 + 1.0)


class Mos:
    """a kit MOS PCell placed with its fingers across x (turned) or along y"""

    def __init__(self, instance, x, y, turned):
        name, _ = mos_cell(instance)
        cell = pcell(name)
        (_, ay0), (_, ay1) = max(shapes(cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.finger = ay1 - ay0
        self.stripes = [(b[0][0], b[1][0]) for b in shapes(cell, M1)]
        self.gates = [(b[0][0], b[1][0]) for b in shapes(cell, POLY)]
        self.overhang = -shapes(cell, POLY)[0][0][1]
        if turned:
            # quarter turn: the stripes run along x at heights y + stripe offset
            top.add(gdstk.Reference(cell, (x + self.finger, y), rotation=math.pi / 2))
        else:
            top.add(gdstk.Reference(cell, (x, y)))
        self.x, self.y = x, y


def mos_turned(instance, x, y):
    return Mos(instance, x, y, True)


def gate_pad(device, x, yc, via=True):
    """poly bar at x joining the fingers of a turned device, contacted at its middle"""
    low = min(device.y + device.gates[0][0], yc - 0.15)
    high = max(device.y + device.gates[-1][1], yc + 0.15)
    box(POLY, x - 0.15, low, x + 0.15, high)
    for g0, g1 in device.gates:
        box(POLY, x, device.y + g0, device.x - device.overhang + 0.01, device.y + g1)
    cont(x, yc)
    if via:
        via1(x, yc, m1=(0.29, 0.33))


# unit column: gate straps on the left, diffusion straps over the devices
# the pos gate strap, the shortest above its device, runs next to the output straps
GATE_X = {role: 0.25 + STRAP * i for i, role in enumerate(("dump", "neg", "pos"))}
ACTIVE_X = round(max(GATE_X.values()) + 0.145 + 0.185, 2)
DIFF_X = [ACTIVE_X + 0.3 + 0.8 * k for k in range(3)] + [ACTIVE_X + 2.6]
REACH = DIFF_X[-1] + 0.145
# the collector strap sits between the two output straps, so it couples to out_p and out_n alike
STRAP_X = {"pos": DIFF_X[0], "col": DIFF_X[1], "neg": DIFF_X[2], "dump": DIFF_X[3]}

sample = design.units[design.sides[0]][0]
stack = ("dump", "neg", "pos", "load")
finger = {}
height = {}
for role in stack:
    name, _ = mos_cell(sample[role])
    cell = pcell(name)
    (ax0, ay0), (ax1, ay1) = max(shapes(cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    finger[role], height[role] = ay1 - ay0, ax1 - ax0
for side in design.sides:
    for unit in design.units[side]:
        for role in stack:
            if mos_cell(unit[role])[0] != mos_cell(sample[role])[0]:
                raise SystemExit(f"{unit[role].name} differs in size from {sample[role].name}: every unit must be equal")
PITCH = round(max(ACTIVE_X + max(finger.values()) + 0.27, REACH + 0.08, ACTIVE_X + 1.63) + 0.005, 2)
GAP = 0.5

# rows, bottom up
TAP_LOW = 0.0
IN_Y = {design.npns[0].nodes[1]: 1.6}
for npn in design.npns:
    IN_Y.setdefault(npn.nodes[1], 2.2)
npn_geometry = pcell(npn_cell(design.npns[0])[0])
(nx0, ny0), (nx1, ny1) = npn_geometry.bounding_box()
NPN_Y = 2.7 - ny0
TAP_MID = NPN_Y + ny1 + 0.45
# collector trunks on Metal4 below the array, output trunks on Metal5 over it
COL_Y = {design.side_col[side]: TAP_MID + 1.6 + 2.4 * i for i, side in enumerate(design.sides)}
STACK_Y = max(COL_Y.values()) + 0.75
device_y = {}
y = STACK_Y
for role in stack:
    device_y[role] = y
    y += height[role] + GAP
# vdd over the line drivers and the dump return over the dump cascodes share one Metal3 track
RAIL_Y = device_y["dump"] + height["dump"] / 2
# the two output tracks lie at the ends of the output straps, over the replica load and the neg cascode
TRACK_Y = [device_y["load"] + height["load"] / 2, device_y["neg"] + 0.15]
gate_nets = [f"gate_{role}{group}" for role in ROLES for group in range(len(design.lines))]
GATE_Y = {net: y + 0.4 + TRUNK * i for i, net in enumerate(gate_nets)}
TOP_Y = max(GATE_Y.values())


# line drivers, one slice per steering line, inverters side by side
driver_x = 0.8
N_TOP = 6.0
P_BOTTOM = N_TOP + 1.6
GAP_Y = (N_TOP + P_BOTTOM) / 2
TAP_N = P_BOTTOM + max(parts["p2"].size_um("w") / parts["p2"].count("ng") for parts in design.drivers.values()) + 0.6
line_order = [f"{role}{group}" for role in ROLES for group in range(len(design.lines))]
for line in line_order:
    parts = design.drivers.get(line)
    if not parts or sorted(parts) != ["n1", "n2", "p1", "p2"]:
        raise SystemExit(f"line driver {line} is not two inverters n1/p1, n2/p2")
    n1, p1, n2, p2 = parts["n1"], parts["p1"], parts["n2"], parts["p2"]
    if n1.nodes[1] != line or p1.nodes[1] != line or not n1.nodes[0] == p1.nodes[0] == n2.nodes[1] == p2.nodes[1]:
        raise SystemExit(f"line driver {line}: first inverter is not {line} to the second inverter's gate")
    if n2.nodes[0] != f"gate_{line}" or p2.nodes[0] != n2.nodes[0]:
        raise SystemExit(f"line driver {line}: second inverter does not drive gate_{line}")
    for stage, (n, p) in enumerate(((n1, p1), (n2, p2))):
        x = driver_x + 1.6 * stage
        nmos = Mos(n, x, N_TOP - n.size_um("w") / n.count("ng"), False)
        pmos = Mos(p, x, P_BOTTOM, False)
        if len(nmos.stripes) != 2 or len(pmos.stripes) != 2:
            raise SystemExit(f"line driver {line}: drawn with one finger only, the netlist has ng above 1")
        source, drain = nmos.stripes
        box(POLY, x + nmos.gates[0][0], N_TOP, x + nmos.gates[0][1], P_BOTTOM)
        box(POLY, x - 0.45, GAP_Y - 0.15, x + nmos.gates[0][1], GAP_Y + 0.15)
        cont(x - 0.25, GAP_Y)
        box(M1, x + drain[0], N_TOP - 0.01, x + drain[1], P_BOTTOM + 0.01)
        box(M1, x + source[0], TAP_LOW + 0.9, x + source[1], nmos.y + 0.01)
        box(M1, x + source[0], P_BOTTOM + p.size_um("w") / p.count("ng") - 0.01, x + source[1], TAP_N + 0.1)
        if stage == 0:
            via1(x - 0.25, GAP_Y, m1=(0.29, 0.33))
            box(M2, x - 0.35, TAP_LOW + 0.2, x - 0.15, GAP_Y)
            label(M2, line, x - 0.35, TAP_LOW + 0.2, x - 0.15, TAP_LOW + 0.6)
            box(M1, x + drain[0], GAP_Y - 0.08, x + 1.6 - 0.25, GAP_Y + 0.08)
        else:
            middle = x + (drain[0] + drain[1]) / 2
            via1(middle, GAP_Y, m1=(0.21, 0.29))
            box(M2, middle - 0.1, GAP_Y, middle + 0.1, TOP_Y + 0.15)
            via2(middle, GATE_Y[f"gate_{line}"])
            # vdd from the well tap strip up to the vdd trunk, between slices
            via1(x + 1.2, TAP_N + 0.5, m1=(0.29, 0.29), m2=(0.2, 0.29))
            box(M2, x + 1.1, min(TAP_N + 0.5, RAIL_Y), x + 1.3, max(TAP_N + 0.5, RAIL_Y))
            via2(x + 1.2, RAIL_Y)
            taps.setdefault("vdd", []).append(x + 1.2)
    driver_x += 3.1
driver_right = driver_x - 1.5 + 0.81
well_right = tap_strip("ntap1", 0.0, driver_right + 1.0, TAP_N)
box(NWELL, -0.3, P_BOTTOM - 0.31, well_right + 0.24, TAP_N + 1.24)

# cascode array: dummy, then pairs of a and b units about the centre, dummy
ARRAY_X = math.ceil(driver_right + 3.0)
count = len(design.units[design.sides[0]])
centre = count // 2
groups = {}
for index, unit in enumerate(design.units[design.sides[0]]):
    groups.setdefault(design.group_of(unit["pos"])[0], []).append(index)
odd = [g for g, members in groups.items() if len(members) % 2]
if len(odd) != 1 or count % 2 == 0:
    raise SystemExit("common centroid needs an odd unit count with exactly one group of odd size")
slots = [None] * count
slots[centre] = odd[0]
pairs = [[g] * (len(m) // 2) for g, m in sorted(groups.items())]
for g in odd:
    pairs[sorted(groups).index(g)] = [g] * (len(groups[g]) // 2)
queue = []
while any(pairs):
    for members in sorted(pairs, key=len):
        if members:
            queue.append(members.pop())
for distance, group in enumerate(queue, start=1):
    slots[centre - distance] = slots[centre + distance] = group

taken = {side: {g: list(m) for g, m in groups.items()} for side in design.sides}
columns = ["dummy"]
for group in slots:
    for side in design.sides:
        columns.append((side, taken[side][group].pop(0)))
columns.append("dummy")
ARRAY_RIGHT = ARRAY_X + PITCH * len(columns)


def unit_column(xc, side, unit, out_y):
    devices = {role: mos_turned(unit[role], xc + ACTIVE_X, device_y[role]) for role in stack}
    col_net = design.side_col[side]
    for role in stack:
        device = devices[role]
        # a stripe runs past its diffusion only as far as its own strap
        for k, (s0, s1) in enumerate(device.stripes):
            tap = STRAP_X["pos" if role == "load" else "col" if k % 2 else role]
            box(M1, xc + ACTIVE_X, device.y + s0, max(xc + ACTIVE_X + device.finger, xc + tap + 0.145), device.y + s1)
        yc = device.y + height[role] / 2
        pad = GATE_X["dump" if role == "load" else role]
        gate_pad(device, xc + pad, yc)

    # stripe to strap taps: collector on the inner diffusions
    def middle(device, k):
        return device.y + sum(device.stripes[k]) / 2

    for role in ROLES:
        device = devices[role]
        for k in range(len(device.stripes)):
            via1(xc + STRAP_X["col" if k % 2 else role], middle(device, k))
            if role != "dump" and k % 2 == 0:
                lift(xc + STRAP_X[role], middle(device, k))
    load = devices["load"]
    for k in range(len(load.stripes)):
        if k % 2:
            via1(xc + STRAP_X["pos"], middle(load, k))
            lift(xc + STRAP_X["pos"], middle(load, k))
        else:
            box(M1, xc + GATE_X["dump"] - 0.08, middle(load, k) - 0.08, xc + ACTIVE_X, middle(load, k) + 0.08)
    box(M1, xc + GATE_X["dump"] - 0.145, middle(load, 0) - 0.08, xc + GATE_X["dump"] + 0.145,
        middle(load, len(load.stripes) - 1) + 0.08)

    # straps
    low_col = min(COL_Y.values()) - 0.195
    x = xc + STRAP_X["col"]
    # the collector strap overruns the pos cascode as it does the neg one, so both outputs see it alike
    box(M2, x - 0.1, low_col, x + 0.1, device_y["pos"] + height["pos"] + GAP / 2)
    via_up(x, COL_Y[col_net], M4)
    taps.setdefault(col_net, []).append(x)
    # output straps on Metal3, clear of the collector strap and the stripes below
    for role in ("pos", "neg"):
        x = xc + STRAP_X[role]
        box(M3, x - 0.1, middle(devices["neg"], 0) - 0.145, x + 0.1, middle(load, len(load.stripes) - 2) + 0.145)
        via_up(x, out_y[design.side_out[side][role]], M5, base=M3)
        taps.setdefault(design.side_out[side][role], []).append(x)
    x = xc + STRAP_X["dump"]
    dump = devices["dump"]
    box(M2, x - 0.1, middle(dump, 0) - 0.145, x + 0.1, middle(dump, len(dump.stripes) - 1) + 0.145)
    via2(x, RAIL_Y)
    taps.setdefault(design.side_out[side]["dump"], []).append(x)
    for role in ROLES:
        yc = devices[role].y + height[role] / 2
        box(M2, xc + GATE_X[role] - 0.1, yc - 0.145, xc + GATE_X[role] + 0.1, TOP_Y + 0.15)
        via2(xc + GATE_X[role], GATE_Y[unit[role].nodes[1]])


def dummy_column(xc):
    sample_unit = design.units[design.sides[0]][0]
    bar = xc + GATE_X["neg"]
    top_y = 0
    for role in stack:
        device = mos_turned(sample_unit[role], xc + ACTIVE_X, device_y[role])
        for s0, s1 in device.stripes:
            box(M1, bar - 0.08, device.y + s0, xc + ACTIVE_X + device.finger, device.y + s1)
        gate_pad(device, bar, device.y + height[role] / 2, via=False)
        box(M1, bar - 0.145, device.y + device.stripes[0][0], bar + 0.145, device.y + device.stripes[-1][1])
        top_y = device.y + height[role]
    box(M1, bar - 0.08, TAP_MID + 0.5, bar + 0.08, top_y - 0.07)


# the output trunks swap tracks at the array centre, so each sees the pos and the neg cascodes alike
SWAP = len(columns) // 2
SWAP_X = ARRAY_X + PITCH * SWAP
for i, column in enumerate(columns):
    xc = ARRAY_X + PITCH * i
    if column == "dummy":
        dummy_column(xc)
    else:
        side, index = column
        tracks = TRACK_Y if i < SWAP else TRACK_Y[::-1]
        unit_column(xc, side, design.units[side][index], dict(zip(("out_p", "out_n"), tracks)))

# transconductors: common centroid row, a b b a b a a b
per_side = {col: [n for n in design.npns if n.nodes[0] == col] for col in design.cols}
half = len(design.npns) // 2
first = ("ab" * half)[:half] if half % 2 else ("abba" * half)[:half]
order = first + first[::-1].translate(str.maketrans("ab", "ba"))
# collector stubs fall midway between a unit's dump strap and the next unit's collector strap, which share their height
NPN_PITCH = PITCH * math.ceil((nx1 - nx0 + 1.0) / PITCH)
npn_columns = round(NPN_PITCH / PITCH)
c_bar = max(shapes(npn_geometry, M1), key=lambda b: b[1][1])
b_bar = min(shapes(npn_geometry, M1), key=lambda b: b[0][1])
e_plate = shapes(npn_geometry, M2)[0]
c_mid = (c_bar[0][0] + c_bar[1][0]) / 2


def npn_origin(column):
    return ARRAY_X + PITCH * (column - 1) + (STRAP_X["dump"] + STRAP_X["col"] + PITCH) / 2 - c_mid


first_column = (len(columns) - npn_columns * (len(order) - 1)) // 2
while npn_origin(first_column) + nx0 < ARRAY_X + 0.5:
    first_column += 1
npn_left = npn_origin(first_column)
REGION_RIGHT = max(ARRAY_RIGHT, npn_left + NPN_PITCH * (len(order) - 1) + nx1 + 1.5)
for slot, letter in enumerate(order):
    col = design.side_col[design.sides["ab".index(letter)]]
    npn = per_side[col].pop(0)
    x = npn_left + NPN_PITCH * slot
    top.add(gdstk.Reference(npn_geometry, (x, NPN_Y)))
    (cx0, cy0), (cx1, cy1) = c_bar
    (bx0, by0), (bx1, by1) = b_bar
    (ex0, ey0), (ex1, ey1) = e_plate
    centre_x = x + (cx0 + cx1) / 2

    # collector: bar to a wide stub up across both collector trunks
    ym = NPN_Y + (cy0 + cy1) / 2
    box(M2, x + cx0, ym - 0.1, x + cx1, ym + 0.1)
    for k in range(int((cx1 - cx0 - 0.29) / 0.45) + 1):
        via1(x + cx0 + 0.145 + 0.45 * k, ym, m1=(0.29, cy1 - cy0), m2=(0.29, 0.2))
    # narrow stub, with two vias at each level where it meets its trunk
    top_y = COL_Y[col]
    box(M2, centre_x - 0.15, ym, centre_x + 0.15, max(COL_Y.values()) + 0.195)
    box(M2, centre_x - 0.35, top_y - 0.195, centre_x + 0.35, top_y + 0.195)
    box(M3, centre_x - 0.405, top_y - 0.195, centre_x + 0.405, top_y + 0.195)
    for dx in (-0.21, 0.21):
        box(VIA2, centre_x + dx - 0.095, top_y - 0.095, centre_x + dx + 0.095, top_y + 0.095)
        box(VIA3, centre_x + dx - 0.095, top_y - 0.095, centre_x + dx + 0.095, top_y + 0.095)
    taps.setdefault(col, []).append(centre_x)

    # emitter: plate down to the substrate tap strip, between the two base taps
    box(M2, centre_x - 0.35, TAP_LOW + 0.5, centre_x + 0.35, NPN_Y + ey0 + 0.01)
    for dx in (-0.21, 0.21):
        via1(centre_x + dx, TAP_LOW + 0.5, m1=(0.21, 0.29), m2=(0.21, 0.29))

    # base: both ends of the bar down across the input lines
    yb = NPN_Y + (by0 + by1) / 2
    for end0, end1 in ((x + bx0, centre_x - 0.6), (centre_x + 0.6, x + bx1)):
        box(M2, end0, yb - 0.1, end1, yb + 0.1)
        n_vias = max(1, int((end1 - end0 - 0.29) / 0.45) + 1)
        for k in range(n_vias):
            vx = end0 + 0.145 + 0.45 * k
            box(VIA1, vx - 0.095, yb - 0.095, vx + 0.095, yb + 0.095)
            box(M2, vx - 0.145, yb - 0.1, vx + 0.145, yb + 0.1)
        stub = grid((end0 + end1) / 2)
        box(M2, stub - 0.1, min(IN_Y.values()) - 0.15, stub + 0.1, yb + 0.1)
        via2(stub, IN_Y[npn.nodes[1]])

# substrate taps, low strip across everything and a strip under the array
low_right = tap_strip("ptap1", 0.0, REGION_RIGHT, TAP_LOW)
mid_right = tap_strip("ptap1", ARRAY_X, REGION_RIGHT, TAP_MID)
for x in (ARRAY_X + 0.5, min(low_right, mid_right) - 0.5):
    via1(x, TAP_LOW + 0.5, m1=(0.29, 0.29), m2=(0.29, 0.29))
    via1(x, TAP_MID + 0.5, m1=(0.29, 0.29), m2=(0.29, 0.29))
    box(M2, x - 0.145, TAP_LOW + 0.5, x + 0.145, TAP_MID + 0.5)

# trunks and port labels, each trunk only as long as its taps need
for net, y in COL_Y.items():
    left = min(taps[net]) - 0.7
    box(M4, left, y - WIDE / 2, max(taps[net]) + 0.2, y + WIDE / 2)
    if net in design.ports:
        label(M4, net, left, y - WIDE / 2, left + 0.5, y + WIDE / 2)
for net, y in IN_Y.items():
    box(M3, npn_left + nx0 - 0.5, y - 0.15, npn_left + nx0 + NPN_PITCH * len(order), y + 0.15)
    label(M3, net, npn_left + nx0 - 0.5, y - 0.15, npn_left + nx0, y + 0.15)
box(M3, 0.5, RAIL_Y - 0.15, max(taps["vdd"]) + 0.2, RAIL_Y + 0.15)
label(M3, "vdd", 0.5, RAIL_Y - 0.15, 1.0, RAIL_Y + 0.15)
sink = design.side_out[design.sides[0]]["dump"]
left = min(taps[sink]) - 0.7
box(M3, left, RAIL_Y - 0.15, max(taps[sink]) + 0.2, RAIL_Y + 0.15)
label(M3, sink, left, RAIL_Y - 0.15, left + 0.5, RAIL_Y + 0.15)
# out_n jogs on Metal5 at the swap, out_p dips to Metal4 to pass under it
upper, lower = TRACK_Y
start = min(taps["out_p"] + taps["out_n"]) - 0.2
right = max(taps["out_p"] + taps["out_n"]) + 0.7
box(M5, start, upper - WIDE / 2, SWAP_X - 0.5, upper + WIDE / 2)
box(M5, SWAP_X + 0.5, lower - WIDE / 2, right, lower + WIDE / 2)
middle_y = (upper + lower) / 2
box(M4, SWAP_X - 0.9, middle_y - 0.15, SWAP_X + 0.9, middle_y + 0.15)
for x, y in ((SWAP_X - 0.75, upper), (SWAP_X + 0.75, lower)):
    box(M4, x - 0.15, min(y, middle_y) - 0.15, x + 0.15, max(y, middle_y) + 0.15)
    box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
box(M5, start, lower - WIDE / 2, SWAP_X + 0.25, lower + WIDE / 2)
box(M5, SWAP_X - 0.25, lower - WIDE / 2, SWAP_X + 0.25, upper + WIDE / 2)
box(M5, SWAP_X - 0.25, upper - WIDE / 2, right, upper + WIDE / 2)
label(M5, "out_p", right - 0.5, lower - WIDE / 2, right, lower + WIDE / 2)
label(M5, "out_n", right - 0.5, upper - WIDE / 2, right, upper + WIDE / 2)
for net, y in GATE_Y.items():
    box(M3, 0.5, y - 0.15, ARRAY_RIGHT, y + 0.15)
label(M1, "vss", 0.1, TAP_LOW + 0.1, 0.9, TAP_LOW + 0.9)

missing = [port for port in design.ports if port not in labelled]
if missing:
    raise SystemExit(f"ports with no label: {' '.join(missing)}")

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
library.write_gds(output)
(x0, y0), (x1, y1) = top.bounding_box()
print(f"vga: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(columns)} array columns, pitch {PITCH} um")
