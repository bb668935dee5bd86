import os
import sys
import tempfile

import gdstk

KLAYOUT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
sys.path.append(KLAYOUT + '/python')
sys.path.append(KLAYOUT + '/python/pycell4klayout-api/source/python')
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
M4 = (50, 0)
M5 = (67, 0)
TM1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)
PIN = {M1: 2, M2: 2, M3: 2}
TEXT = 25

# KIT PCELLS
kit = pya.Layout()
holder = kit.create_cell('holder')  # keeps unused variants from being cleaned up on write
kit_cells = {}
geometry = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in kit_cells:
        cell = kit.create_cell(name, 'SG13_dev', params)
        holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        kit_cells[key] = cell.name
        if name in ('nmos', 'pmos'):
            dbu = kit.dbu
            strips = pya.Region(cell.begin_shapes_rec(kit.layer(*M1))).merged()
            fingers = pya.Region(cell.begin_shapes_rec(kit.layer(*POLY))).merged()
            active = pya.Region(cell.begin_shapes_rec(kit.layer(*ACTIV))).bbox()
            geometry[cell.name] = dict(
                strips=sorted((b.bbox().left * dbu, b.bbox().right * dbu,
                               b.bbox().bottom * dbu, b.bbox().top * dbu) for b in strips.each()),
                fingers=sorted((b.bbox().left * dbu, b.bbox().right * dbu) for b in fingers.each()),
                top=active.top * dbu, bottom=active.bottom * dbu, right=active.right * dbu)
    return kit_cells[key]


def mos(kind, w, l, ng=1):
    return pcell(kind, w=f'{w}u', l=f'{l}u', ng=ng)


def via(bottom, top, columns=1, rows=1):
    return pcell('via_stack', b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


DECAP = mos('nmos', 100, 5, 20)
CAP = pcell('cmim', w='3.6u', l='3.6u')
RES = pcell('rppd', w='8u', l='9u', b=0)
VIA12 = via('Metal1', 'Metal2')
VIA13 = via('Metal1', 'Metal3')
VIA13_WIDE = via('Metal1', 'Metal3', 2, 2)
VIA12_BAR = via('Metal1', 'Metal2', 3, 1)
VIA12_BLOCK = via('Metal1', 'Metal2', 2, 4)
VIA25 = via('Metal2', 'Metal5')
VIA35 = via('Metal3', 'Metal5')
VIA5T = via('Metal5', 'TopMetal1')
GATE = via('GatPoly', 'Metal1')

top = gdstk.Cell('lvlshift')
taps = []


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(value / 0.005) * 0.005 for value in (x0, y0, x1, y1))
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def place(name, x, y):
    top.add(gdstk.Reference(name, (x, y)))


def pad(layers, x, y):
    for layer in layers:
        rect(layer, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def tap(kind, x0, y0, width, height):
    taps.append((pcell(kind, w=f'{width:.2f}u', l=f'{height}u'), x0, y0))


def label(layer, name, x0, y0, x1, y1):
    rect((layer[0], PIN[layer]), x0, y0, x1, y1)
    top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT))


# LOGIC STRIP
# NMOS and PMOS face each other across a narrow gap, joined by poly where they share a gate
# and by Metal1 where they share a drain. Each net is one Metal2 track laid over the devices,
# reached by Metal1 pins, so that the fast nets stay a few microns long.
RAIL_LOW = (0.8, 1.8)
NMOS_TOP = 4.0
PMOS_BOTTOM = 5.4
GAP_MIDDLE = (NMOS_TOP + PMOS_BOTTOM) / 2
RAIL_VLS = (8.0, 9.0)
RAIL_VDD = (11.0, 12.0)
LEVELS = [round(2.2 + 0.5 * index, 2) for index in range(11)]
groups = {}  # net: list of pin groups, each a list of Metal1 segments (x, bottom, top)


def pin_group(net, segments):
    groups.setdefault(net, []).append(segments)


def gate_pad(x, y, net, rail):
    place(GATE, x, y)
    if net == 'vss':
        rect(M1, x - 0.1, RAIL_LOW[1] - 0.1, x + 0.1, y)
    elif net == rail:
        rect(M1, x - 0.1, y, x + 0.1, RAIL_VLS[0] + 0.1)
    else:
        pin_group(net, [(x, y - 0.08, y + 0.08)])


def column(x0, nmos, pmos, pmos_rail, pmos_rail_y):
    placed = {}
    for kind, spec in (('nmos', nmos), ('pmos', pmos)):
        if spec:
            cell = mos(kind, *spec[:3])
            shape = geometry[cell]
            y0 = NMOS_TOP - shape['top'] if kind == 'nmos' else PMOS_BOTTOM - shape['bottom']
            place(cell, x0, y0)
            strips = [(x0 + left, x0 + right, y0 + bottom, y0 + top)
                      for left, right, bottom, top in shape['strips']]
            fingers = [(x0 + left, x0 + right) for left, right in shape['fingers']]
            placed[kind] = (spec, strips, fingers)
    right_edge = max(strip[1] for _, strips, _ in placed.values() for strip in strips)
    left_pad = x0 - 0.5
    right_pad = right_edge + 0.47

    # sources and drains
    shared = {}
    for kind, (spec, strips, _) in placed.items():
        rail = 'vss' if kind == 'nmos' else pmos_rail
        for index, (left, right, bottom, top) in enumerate(strips):
            net = spec[3] if index % 2 == 0 else spec[5]
            middle = (left + right) / 2
            if net == rail and kind == 'nmos':
                rect(M1, middle - 0.1, RAIL_LOW[1] - 0.1, middle + 0.1, bottom + 0.1)
            elif net == rail:
                rect(M1, middle - 0.1, top - 0.1, middle + 0.1, pmos_rail_y + 0.1)
            else:
                shared.setdefault((index, net), []).append((kind, left, right, bottom, top))
    for (index, net), pieces in shared.items():
        if len(pieces) == 2:
            for kind, left, right, _, _ in pieces:
                middle = (left + right) / 2
                if kind == 'nmos':
                    rect(M1, middle - 0.1, NMOS_TOP - 0.1, middle + 0.1, GAP_MIDDLE + 0.1)
                else:
                    rect(M1, middle - 0.1, GAP_MIDDLE - 0.1, middle + 0.1, PMOS_BOTTOM + 0.1)
        pin_group(net, [((left + right) / 2, bottom, top) for _, left, right, bottom, top in pieces])

    # gates
    nmos_gate = placed['nmos'][0][4] if 'nmos' in placed else None
    pmos_gate = placed['pmos'][0][4] if 'pmos' in placed else None
    if nmos_gate and nmos_gate == pmos_gate:
        low = left_pad - 0.15
        high = max(finger[1] for _, _, fingers in placed.values() for finger in fingers)
        rect(POLY, low, GAP_MIDDLE - 0.15, high, GAP_MIDDLE + 0.15)
        for kind, (_, _, fingers) in placed.items():
            for left, right in fingers:
                if kind == 'nmos':
                    rect(POLY, left, NMOS_TOP + 0.05, right, GAP_MIDDLE)
                else:
                    rect(POLY, left, GAP_MIDDLE, right, PMOS_BOTTOM - 0.05)
        gate_pad(left_pad, GAP_MIDDLE, nmos_gate, pmos_rail)
        return right_edge + 1.0
    if nmos_gate:
        fingers = placed['nmos'][2]
        rect(POLY, left_pad - 0.15, NMOS_TOP + 0.09, fingers[-1][1], NMOS_TOP + 0.39)
        gate_pad(left_pad, NMOS_TOP + 0.24, nmos_gate, pmos_rail)
    if pmos_gate:
        fingers = placed['pmos'][2]
        rect(POLY, fingers[0][0], PMOS_BOTTOM - 0.39, right_pad + 0.15, PMOS_BOTTOM - 0.09)
        gate_pad(right_pad, PMOS_BOTTOM - 0.24, pmos_gate, pmos_rail)
        return right_pad + 1.05
    return right_edge + 1.0


# column: (nmos, pmos), each (w, l, ng, source, gate, drain) or None
VLS_COLUMNS = [
    ((0.15, 0.13, 1, 'vss', 'off', 'a0'), (0.15, 0.13, 1, 'vls', 'vls', 'a0')),  # xnc0, xpc0
    ((0.15, 4, 1, 'a0', 'on', 'n0'), (0.7, 4, 1, 'a0', 'off', 'n0')),  # xnf0, xpf0
    ((1, 0.13, 1, 'vss', 'a0', 'n0'), (2, 0.13, 1, 'vls', 'a0', 'n0')),  # xna0, xpa0
    ((1, 0.13, 1, 'vss', 'n0', 'x'), (2, 0.13, 1, 'vls', 'n0', 'x')),  # xnx, xpx
    ((2, 0.13, 1, 'vss', 'x', 'outb'), (4, 0.13, 2, 'vls', 'x', 'outb')),  # xnob, xpob
    ((0.5, 0.13, 1, 'vss', 'y', 'x'), (1, 0.13, 1, 'vls', 'y', 'x')),  # xnlx, xplx
    ((0.5, 0.13, 1, 'vss', 'x', 'y'), (1, 0.13, 1, 'vls', 'x', 'y')),  # xnly, xply
    ((2, 0.13, 1, 'vss', 'y', 'out'), (4, 0.13, 2, 'vls', 'y', 'out')),  # xno, xpo
    ((1, 0.13, 1, 'vss', 'n1', 'y'), (2, 0.13, 1, 'vls', 'n1', 'y')),  # xny, xpy
    ((1, 0.13, 1, 'vss', 'a1', 'n1'), (2, 0.13, 1, 'vls', 'a1', 'n1')),  # xna1, xpa1
    ((0.15, 4, 1, 'a1', 'on', 'n1'), (0.7, 4, 1, 'a1', 'off', 'n1')),  # xnf1, xpf1
    ((0.15, 0.13, 1, 'vss', 'vss', 'a1'), (0.15, 0.13, 1, 'vls', 'on', 'a1')),  # xnc1, xpc1
    ((0.3, 0.13, 1, 'vss', 'cut', 'out'), None),  # xnhold
    ((0.3, 0.13, 1, 'vss', 'vss', 'outb'), None),  # xnholdb
    ((0.15, 0.13, 1, 'vss', 'en', 'off'), (0.3, 0.13, 1, 'vls', 'en', 'off')),  # xnoff, xpoff
    ((0.15, 0.13, 1, 'vss', 'off', 'on'), (0.3, 0.13, 1, 'vls', 'off', 'on')),  # xnon, xpon
]
VDD_COLUMNS = [
    ((0.3, 0.13, 1, 'vss', 'en', 'cut'), (0.6, 0.13, 1, 'vdd', 'en', 'cut')),  # xncut, xpcut
    (None, (80, 0.13, 16, 'vdd', 'cut', 'vhead')),  # xphead
]

vls_left = 5.6
x = vls_left
starts = []
for nmos, pmos in VLS_COLUMNS:
    starts.append(x)
    x = column(x, nmos, pmos, 'vls', RAIL_VLS[0])
vls_right = x - 0.5
vdd_left = vls_right + 3.0
x = vdd_left
for nmos, pmos in VDD_COLUMNS:
    x = column(x, nmos, pmos, 'vdd', RAIL_VDD[0])
vdd_right = x - 0.5

# wells, implant and taps
for left, right, rail, implant in ((vls_left - 1.0, vls_right, RAIL_VLS, 7.6),
                                   (vdd_left - 1.0, vdd_right, RAIL_VDD, 10.6)):
    rect(NWELL, left - 0.1, PMOS_BOTTOM - 0.4, right + 0.3, rail[1] + 0.3)
    rect(PSD, left, PMOS_BOTTOM - 0.2, right + 0.1, implant)
    tap('ntap1', left, rail[0], right - left, 1)
    rect(M1, left, rail[0], right, rail[1])

# header resistor, vhead at the bottom head and vls at the top
RES_X = vdd_right + 2.0
RES_Y = 2.6
place(RES, RES_X, RES_Y)
rect(M1, RES_X - 0.7, RES_Y - 0.43, RES_X + 0.3, RES_Y - 0.13)
pin_group('vhead', [(RES_X - 0.6, RES_Y - 0.43, RES_Y - 0.13)])
STRIP_RIGHT = RES_X + 8.6

# DECOUPLING
# The rows alternate around the gaps: vss gaps carry a substrate tap under a Metal1 bar,
# vls gaps carry the poly bar that joins the gates, contacted along its length.
DECAP_X = 2.6
DECAP_Y = 16.0
ROWS = 40
VSS_GAP = 1.4
VLS_GAP = 1.0
decap_width = geometry[DECAP]['right']
decap_strips = geometry[DECAP]['strips']
VSS_STRAP = (0.6, 1.6)
VLS_STRAP = (DECAP_X + decap_width + 1.0, DECAP_X + decap_width + 2.0)
y = DECAP_Y
for gap in range(ROWS + 1):
    if gap % 2 == 0:
        tap('ptap1', DECAP_X, y + 0.4, decap_width, 0.6)
        rect(M1, VSS_STRAP[0], y, DECAP_X + decap_width, y + VSS_GAP)
        place(VIA12_BLOCK, (VSS_STRAP[0] + VSS_STRAP[1]) / 2, y + VSS_GAP / 2)
        y += VSS_GAP
    else:
        rect(POLY, DECAP_X + 0.34, y + 0.1, DECAP_X + decap_width - 0.34, y + 0.9)
        x = DECAP_X + 0.6
        while x < DECAP_X + decap_width - 0.6:
            rect(CONT, x - 0.08, y + 0.42, x + 0.08, y + 0.58)
            x += 0.72
        rect(M1, DECAP_X + 0.3, y + 0.3, VLS_STRAP[1], y + 0.7)
        place(VIA12_BAR, (VLS_STRAP[0] + VLS_STRAP[1]) / 2, y + 0.5)
        y += VLS_GAP
    if gap == ROWS:
        break
    place(DECAP, DECAP_X, y)
    for left, right, _, _ in decap_strips:
        if gap % 2 == 0:
            rect(M1, DECAP_X + left, y - 0.1, DECAP_X + right, y + 0.3)
        else:
            rect(M1, DECAP_X + left, y + 4.7, DECAP_X + right, y + 5.1)
    y += 5.0
DECAP_TOP = y
CELL_RIGHT = max(VLS_STRAP[1], STRIP_RIGHT) + 0.4
rect(M2, VSS_STRAP[0], RAIL_LOW[0], VSS_STRAP[1], DECAP_TOP)

# STRAPS
VSS_M3 = RAIL_LOW
VDD_M3 = RAIL_VDD
VLS_M3 = (12.6, 13.6)
RAIL_M3 = (14.2, 15.2)
rect(M1, VSS_STRAP[0], RAIL_LOW[0], STRIP_RIGHT, RAIL_LOW[1])
tap('ptap1', 2.0, RAIL_LOW[0] + 0.2, STRIP_RIGHT - 2.4, 0.6)
place(VIA12_BLOCK, (VSS_STRAP[0] + VSS_STRAP[1]) / 2, (RAIL_LOW[0] + RAIL_LOW[1]) / 2)
for strap in (VSS_M3, VDD_M3, VLS_M3, RAIL_M3):
    rect(M3, 0, strap[0], CELL_RIGHT, strap[1])
x = 3.0
while x < STRIP_RIGHT - 1:
    place(VIA13_WIDE, x, sum(VSS_M3) / 2)
    x += 6.0
x = vdd_left
while x < vdd_right - 0.5:
    place(VIA13_WIDE, x, sum(VDD_M3) / 2)
    x += 3.0
tab_top = sum(VLS_M3) / 2
for x in [vls_left + 6.0 * index for index in range(int((vls_right - vls_left) / 6.0) + 1)]:
    rect(M1, x - 0.25, RAIL_VLS[1] - 0.1, x + 0.25, tab_top + 0.3)
    place(VIA13, x, tab_top)
    pad([M2], x, tab_top)
rect(M1, RES_X, RES_Y + 9.0, RES_X + 8.0, tab_top + 0.3)
for x in (RES_X + 1.0, RES_X + 4.0, RES_X + 7.0):
    place(VIA13, x, tab_top)
    pad([M2], x, tab_top)
rect(M2, VLS_STRAP[0], VLS_M3[0], VLS_STRAP[1], DECAP_TOP)
place(via('Metal2', 'Metal3', 2, 2), sum(VLS_STRAP) / 2, sum(VLS_M3) / 2)

# INPUT CAPACITORS
# Each MIM sits over its own input stage. The top plates (p0, p1) come in from the left edge
# on TopMetal1, at two heights so that p1 passes above the first capacitor.
CAPS = (('p0', 'a0', starts[0] - 1.6, 2.0), ('p1', 'a1', starts[9] - 0.8, 7.6))
cap_stack = {}
for name, net, cap_x, cap_y in CAPS:
    place(CAP, cap_x, cap_y)
    cap_stack[net] = cap_x - 0.35
    pad_y = cap_y + 0.54 + 0.82
    rect(TM1, 0.5, pad_y - 0.82, cap_x + 1.0, pad_y + 0.82)
    place(VIA5T, 1.3, pad_y)
    place(VIA35, 1.3, pad_y)
    pad([M4], 1.3, pad_y)
    rect(M3, 0, pad_y - 0.15, 1.45, pad_y + 0.15)
    label(M3, name, 0, pad_y - 0.15, 0.3, pad_y + 0.15)

# ROUTING
# Nets take a level in order of importance, each the one that needs the least Metal1. The
# outputs run to the right edge on the outer levels, with en between them, because at
# adjacent levels their coupling was 11 fF.
PORTS = {'out': 2.2, 'outb': 7.2, 'en': 4.7}
ORDER = ['out', 'outb', 'en', 'a0', 'a1', 'n0', 'n1', 'x', 'y', 'off', 'on', 'cut', 'vhead']
taken = {level: [] for level in LEVELS}
for net in ORDER:
    xs = [segment[0] for group in groups[net] for segment in group]
    low, high = min(xs), max(xs)
    if net in cap_stack:
        low = min(low, cap_stack[net])
    if net in PORTS:
        high = CELL_RIGHT

    def cost(level):
        return sum(min(max(segment[1] - level, level - segment[2], 0) for segment in group)
                   for group in groups[net])

    free = [level for level in LEVELS
            if all(high + 0.5 < other[0] or low - 0.5 > other[1] for other in taken[level])]
    level = PORTS[net] if net in PORTS else min(free, key=cost)
    taken[level].append((low, high))
    rect(M2, low - 0.2, level - 0.1, high + (0 if net in PORTS else 0.2), level + 0.1)
    for group in groups[net]:
        x, low, high = min(group, key=lambda segment: max(segment[1] - level, level - segment[2], 0))
        low, high = min(low, level - 0.105), max(high, level + 0.105)
        if high - low < 0.5:
            low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
        rect(M1, x - 0.1, low, x + 0.1, high)
        place(VIA12, x, level)
    if net in cap_stack:
        x = cap_stack[net]
        cap_bottom = [cap_y for _, other, _, cap_y in CAPS if other == net][0] - 0.6
        rect(M5, x - 0.3, min(level - 0.3, cap_bottom), x + 0.3, max(level + 0.3, cap_bottom + 0.6))
        place(VIA25, x, level)
        pad([M3, M4], x, level)
    if net in PORTS:
        label(M2, net, CELL_RIGHT - 0.3, level - 0.1, CELL_RIGHT, level + 0.1)
label(M3, 'vss', 0, VSS_M3[0], 0.5, VSS_M3[1])
label(M3, 'vdd', CELL_RIGHT - 0.5, VDD_M3[0], CELL_RIGHT, VDD_M3[1])
label(M3, 'rail', 0, RAIL_M3[0], 0.5, RAIL_M3[1])

# TAPS AND KIT CELLS
for cell, x0, y0 in taps:
    place(cell, x0, y0)
with tempfile.TemporaryDirectory() as folder:
    path = folder + '/kit.gds'
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    kit.write(path, options)
    library = gdstk.read_gds(path)
output = gdstk.Library('lvlshift', unit=1e-6, precision=1e-9)
for reference in top.references:
    reference.cell = library[reference.cell]
for cell in top.dependencies(True):
    cell.properties = []  # drop KLayout's PCell context, longer than GDSII allows
    output.add(cell)
output.add(top)
output.write_gds(sys.argv[1])
