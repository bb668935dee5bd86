import math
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
VIA23 = via('Metal2', 'Metal3')
VIA13_WIDE = via('Metal1', 'Metal3', 2, 2)
VIA12_BLOCK = via('Metal1', 'Metal2', 2, 4)
VIA12_ROW = via('Metal1', 'Metal2', 6, 1)
VIA23_BLOCK = via('Metal2', 'Metal3', 4, 2)
VIA25 = via('Metal2', 'Metal5')
VIA35 = via('Metal3', 'Metal5')
VIA5T = via('Metal5', 'TopMetal1')
GATE = via('GatPoly', 'Metal1')

top = gdstk.Cell('lvlshift')
taps = []
mirror_axis = None  # set while the second half is drawn, as the mirror image of the first


def mirror(x):
    return x if mirror_axis is None else 2 * mirror_axis - x


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (mirror(x0), y0, mirror(x1), y1))
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def place(name, x, y):
    if mirror_axis is None:
        top.add(gdstk.Reference(name, (snap(x), snap(y))))
    else:
        top.add(gdstk.Reference(name, (snap(mirror(x)), snap(y)), rotation=math.pi, x_reflection=True))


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
# and by Metal1 where they share a drain. Each fast net is one Metal2 track laid over the
# devices, reached by Metal1 pins. The static nets (on, off, cut) rise on Metal3 to their
# own tracks above the vls rail, so that no fast net runs beside them.
RAIL_LOW = (0.8, 1.8)
NMOS_TOP = 4.0
PMOS_BOTTOM = 5.4
GAP_MIDDLE = (NMOS_TOP + PMOS_BOTTOM) / 2
RAIL_VLS = (8.0, 9.0)
RAIL_VDD = (11.0, 12.0)
STATIC = {'off': 9.5, 'on': 10.0, 'cut': 10.5}  # track heights above the vls rail
groups = {}  # net: list of pin groups, each a list of Metal1 segments (x, bottom, top)
risers = []  # (x, y, net) of every static connection


def pin_group(net, segments):
    groups.setdefault(net, []).append([(mirror(x), low, high) for x, low, high in segments])


def riser(x, y, net):
    risers.append((mirror(x), y, net))


def gate_pad(x, y, net, rail):
    place(GATE, x, y)
    if net == 'vss':
        rect(M1, x - 0.1, RAIL_LOW[1] - 0.1, x + 0.1, y)
    elif net == rail:
        rect(M1, x - 0.1, y, x + 0.1, RAIL_VLS[0] + 0.1)
    elif net in STATIC:
        riser(x, y, net)
    else:
        pin_group(net, [(x, y - 0.08, y + 0.08)])


def column(x0, nmos, pmos, pmos_rail, pmos_rail_y, pad_right=False):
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
        if net in STATIC:
            left, right = pieces[0][1:3]
            riser((left + right) / 2, GAP_MIDDLE, net)
        else:
            pin_group(net, [((left + right) / 2, bottom, top) for _, left, right, bottom, top in pieces])

    # gates
    nmos_gate = placed['nmos'][0][4] if 'nmos' in placed else None
    pmos_gate = placed['pmos'][0][4] if 'pmos' in placed else None
    if nmos_gate and nmos_gate == pmos_gate:
        fingers = [finger for _, _, fingers in placed.values() for finger in fingers]
        if pad_right:
            rect(POLY, min(finger[0] for finger in fingers), GAP_MIDDLE - 0.15, right_pad + 0.15,
                 GAP_MIDDLE + 0.15)
        else:
            rect(POLY, left_pad - 0.15, GAP_MIDDLE - 0.15, max(finger[1] for finger in fingers),
                 GAP_MIDDLE + 0.15)
        for kind, (_, _, fingers) in placed.items():
            for left, right in fingers:
                if kind == 'nmos':
                    rect(POLY, left, NMOS_TOP + 0.05, right, GAP_MIDDLE)
                else:
                    rect(POLY, left, GAP_MIDDLE, right, PMOS_BOTTOM - 0.05)
        gate_pad(right_pad if pad_right else left_pad, GAP_MIDDLE, nmos_gate, pmos_rail)
        return right_edge + 1.0, right_pad
    if nmos_gate:
        fingers = placed['nmos'][2]
        rect(POLY, left_pad - 0.15, NMOS_TOP + 0.09, fingers[-1][1], NMOS_TOP + 0.39)
        gate_pad(left_pad, NMOS_TOP + 0.24, nmos_gate, pmos_rail)
    if pmos_gate:
        fingers = placed['pmos'][2]
        rect(POLY, fingers[0][0], PMOS_BOTTOM - 0.39, right_pad + 0.15, PMOS_BOTTOM - 0.09)
        gate_pad(right_pad, PMOS_BOTTOM - 0.24, pmos_gate, pmos_rail)
        return right_pad + 1.05, right_pad
    return right_edge + 1.0, right_pad


# HALVES
# The p1 half is the mirror image of the p0 half about the middle of the latch, so that the
# two inputs see the same wiring. The halves differ only in the gates of the clamps and
# holds, which are static, and in the two short legs that cross the latch.
def half(names, clamp_gates, hold_gate):
    a, n, own, other, output = names
    # column: (nmos, pmos), each (w, l, ng, source, gate, drain) or None
    return [
        ((0.15, 0.13, 1, 'vss', clamp_gates[0], a), (0.15, 0.13, 1, 'vls', clamp_gates[1], a)),  # xnc, xpc
        ((0.15, 4, 1, a, 'on', n), (0.7, 4, 1, a, 'off', n)),  # xnf, xpf
        ((1, 0.13, 1, 'vss', a, n), (2, 0.13, 1, 'vls', a, n)),  # xna, xpa
        ((1, 0.13, 1, 'vss', n, own), (2, 0.13, 1, 'vls', n, own)),  # xnx, xpx or xny, xpy
        ((0.3, 0.13, 1, 'vss', hold_gate, output), None),  # xnholdb or xnhold
        ((2, 0.13, 1, 'vss', own, output), (4, 0.13, 2, 'vls', own, output)),  # output driver
        ((0.5, 0.13, 1, 'vss', other, own), (1, 0.13, 1, 'vls', other, own)),  # weak latch
    ]


HALVES = (  # nets (a, n, own, other, output), clamp gates (NMOS, PMOS), hold gate
    (('a0', 'n0', 'x', 'y', 'outb'), ('off', 'vls'), 'vss'),
    (('a1', 'n1', 'y', 'x', 'out'), ('vss', 'on'), 'cut'),
)
CAP_X = 1.8  # MIM origin, the bottom plate starts 0.6 um further out
CAP_Y = 2.0
ISLAND = CAP_X + 4.9  # top plate's via to Metal5, clear of the bottom plate
HALF_START = ISLAND + 1.3
LEVEL = {'a': 7.2, 'n': 6.2, 'own': 5.2, 'output': 2.2}
LEG_X = 6.2  # x to the far latch gate, where no n track runs
LEG_Y = 3.7  # y to the far latch gate
SHIELD = 4.45  # vss between the legs

columns = half(*HALVES[0])
x = HALF_START
for index, (nmos, pmos) in enumerate(columns):
    x, latch_pad = column(x, nmos, pmos, 'vls', RAIL_VLS[0], pad_right=index == len(columns) - 1)
CENTER = snap(latch_pad + 0.75)
mirror_axis = CENTER
x = HALF_START
for index, (nmos, pmos) in enumerate(half(*HALVES[1])):
    x, _ = column(x, nmos, pmos, 'vls', RAIL_VLS[0], pad_right=index == len(columns) - 1)
mirror_axis = None

# input capacitors, top plate to the gate side
for side in (None, CENTER):
    mirror_axis = side
    place(CAP, CAP_X, CAP_Y)
    rect(TM1, CAP_X + 0.54, CAP_Y + 0.54, ISLAND + 0.82, CAP_Y + 3.06)
    place(VIA5T, ISLAND, CAP_Y + 1.8)
    rect(M5, ISLAND - 0.31, CAP_Y + 1.5, ISLAND + 0.31, LEVEL['a'] + 0.3)
    place(VIA25, ISLAND, LEVEL['a'])
    pad([M3, M4], ISLAND, LEVEL['a'])
    mirror_axis = None
for name in ('a0', 'a1'):
    pin_group(name, [(ISLAND if name == 'a0' else 2 * CENTER - ISLAND, LEVEL['a'], LEVEL['a'])])

# ENABLE AND HEADER
# The enable buffer follows the p1 half in the vls well, the cut inverter and the header sit
# in their own well on vdd.
ENABLE_COLUMNS = [
    ((0.15, 0.13, 1, 'vss', 'en', 'off'), (0.3, 0.13, 1, 'vls', 'en', 'off')),  # xnoff, xpoff
    ((0.15, 0.13, 1, 'vss', 'off', 'on'), (0.3, 0.13, 1, 'vls', 'off', 'on')),  # xnon, xpon
]
VDD_COLUMNS = [
    ((0.3, 0.13, 1, 'vss', 'en', 'cut'), (0.6, 0.13, 1, 'vdd', 'en', 'cut')),  # xncut, xpcut
    (None, (80, 0.13, 16, 'vdd', 'cut', 'vhead')),  # xphead
]
vls_left = HALF_START
x = 2 * CENTER - CAP_X + 1.6
for nmos, pmos in ENABLE_COLUMNS:
    x, _ = column(x, nmos, pmos, 'vls', RAIL_VLS[0])
vls_right = x - 0.5
vdd_left = vls_right + 3.0
x = vdd_left
for nmos, pmos in VDD_COLUMNS:
    x, _ = column(x, nmos, pmos, 'vdd', RAIL_VDD[0])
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
# vls gaps carry the poly bar that joins the gates, contacted along its length. Metal2 straps
# cross every vls bar at about 16 um spacing, so that no point of the gate is more than a few
# ohms from the Metal3 strap.
DECAP_X = 2.6
DECAP_Y = 16.0
ROWS = 40
VSS_GAP = 1.4
VLS_GAP = 1.0
decap_width = geometry[DECAP]['right']
decap_strips = geometry[DECAP]['strips']
VSS_STRAP = (0.6, 1.6)
VLS_STRAPS = [(DECAP_X + 9.0 + 16.0 * index, DECAP_X + 11.0 + 16.0 * index) for index in range(6)]
VLS_STRAPS.append((DECAP_X + decap_width + 0.6, DECAP_X + decap_width + 2.6))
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
        rect(M1, DECAP_X + 0.3, y + 0.3, VLS_STRAPS[-1][1], y + 0.7)
        for strap in VLS_STRAPS:
            place(VIA12_ROW, sum(strap) / 2, y + 0.5)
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
CELL_RIGHT = max(VLS_STRAPS[-1][1], STRIP_RIGHT) + 0.4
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
tabs = [vls_left + 6.0 * index for index in range(int((vls_right - vls_left) / 6.0) + 1)]
for x in tabs:
    rect(M1, x - 0.25, RAIL_VLS[1] - 0.1, x + 0.25, tab_top + 0.3)
    place(VIA13, x, tab_top)
    pad([M2], x, tab_top)
rect(M1, RES_X, RES_Y + 9.0, RES_X + 8.0, tab_top + 0.3)
for x in (RES_X + 1.0, RES_X + 4.0, RES_X + 7.0):
    place(VIA13, x, tab_top)
    pad([M2], x, tab_top)
    tabs.append(x)
for left, right in VLS_STRAPS:
    near = [tab for tab in tabs if left - 1.0 < tab < right + 1.0]
    if near:
        # the tab's own vias join this strap to Metal3
        rect(M2, min(left, min(near) - 0.21), VLS_M3[0], max(right, max(near) + 0.21), tab_top + 0.21)
    else:
        place(VIA23_BLOCK, (left + right) / 2, sum(VLS_M3) / 2)
    rect(M2, left, VLS_M3[0], right, DECAP_TOP)

# PORTS OF THE INPUTS
# p0 reaches its bottom plate on Metal5 from the left edge. p1 crosses the cell on TopMetal1
# above the vls rail, clear of both top plates, and drops to its bottom plate on Metal5.
P0_Y = CAP_Y + 1.8
P1_Y = 10.2
for name, y in (('p0', P0_Y), ('p1', P1_Y)):
    place(VIA35, 1.0, y)
    pad([M4], 1.0, y)
    rect(M3, 0, y - 0.15, 1.15, y + 0.15)
    label(M3, name, 0, y - 0.15, 0.3, y + 0.15)
rect(M5, 0.7, P0_Y - 0.3, CAP_X, P0_Y + 0.3)
P1_DROP = 2 * CENTER - CAP_X - 1.8
place(VIA5T, 1.0, P1_Y)
rect(TM1, 0.18, P1_Y - 0.82, P1_DROP + 0.82, P1_Y + 0.82)
place(VIA5T, P1_DROP, P1_Y)
rect(M5, P1_DROP - 0.31, CAP_Y + 3.6, P1_DROP + 0.31, P1_Y)

# ROUTING OF THE HALVES
# Each net of a half has one level, mirrored in the other half, with n and x 1 um apart.
# The latch's cross connections take the two free levels near the middle, with vss between.
TRACKS = {'a0': 'a', 'a1': 'a', 'n0': 'n', 'n1': 'n', 'x': 'own', 'y': 'own',
          'outb': 'output', 'out': 'output'}
output_pins = {}


def connect(group, level):
    x, low, high = min(group, key=lambda segment: max(segment[1] - level, level - segment[2], 0))
    low, high = min(low, level - 0.105), max(high, level + 0.105)
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    rect(M1, x - 0.1, low, x + 0.1, high)
    place(VIA12, x, level)
    return x


for net, role in TRACKS.items():
    level = LEVEL[role]
    left_side = net in ('a0', 'n0', 'x', 'outb')
    local = [group for group in groups[net] if all((x < CENTER) == left_side for x, _, _ in group)]
    far = [group for group in groups[net] if group not in local]
    xs = [connect(group, level) for group in local]
    rect(M2, min(xs) - 0.2, level - 0.1, max(xs) + 0.2, level + 0.1)
    if role == 'output':
        output_pins[net] = xs

    # latch crossing
    for group in far:
        leg = LEG_X if net == 'x' else LEG_Y
        segments = [segment for group in local for segment in group]
        closest = min(abs(segment[0] - CENTER) for segment in segments)
        near = connect([segment for segment in segments if abs(segment[0] - CENTER) == closest], leg)
        gate = connect(group, leg)
        rect(M2, min(near, gate) - 0.2, leg - 0.1, max(near, gate) + 0.2, leg + 0.1)
rect(M2, CENTER - 1.2, SHIELD - 0.1, CENTER + 1.2, SHIELD + 0.1)
rect(M1, CENTER - 0.1, RAIL_LOW[1] - 0.1, CENTER + 0.1, SHIELD + 0.1)
place(VIA12, CENTER, SHIELD)

# outputs leave at the bottom edge, under the drivers
for net, xs in output_pins.items():
    x = max(xs) if net == 'outb' else min(xs)
    rect(M2, x - 0.15, 0, x + 0.15, LEVEL['output'])
    label(M2, net, x - 0.15, 0, x + 0.15, 0.3)

# static nets
for net, height in STATIC.items():
    xs = [x for x, _, other in risers if other == net]
    rect(M2, min(xs) - 0.2, height - 0.1, max(xs) + 0.2, height + 0.1)
for x, y, net in risers:
    place(VIA13, x, y)
    rect(M1, x - 0.1, y - 0.25, x + 0.1, y + 0.25)
    rect(M2, x - 0.1, y - 0.375, x + 0.1, y + 0.375)
    rect(M3, x - 0.1, y, x + 0.1, STATIC[net])
    place(VIA23, x, STATIC[net])

# en and vhead
EN_LEVEL = 2.7
en_xs = [connect(group, EN_LEVEL) for group in groups['en']]
rect(M2, min(en_xs) - 0.2, EN_LEVEL - 0.1, CELL_RIGHT, EN_LEVEL + 0.1)
label(M2, 'en', CELL_RIGHT - 0.3, EN_LEVEL - 0.1, CELL_RIGHT, EN_LEVEL + 0.1)
VHEAD_LEVEL = 7.2
vhead_xs = [connect(group, VHEAD_LEVEL) for group in groups['vhead']]
rect(M2, min(vhead_xs) - 0.2, VHEAD_LEVEL - 0.1, max(vhead_xs) + 0.2, VHEAD_LEVEL + 0.1)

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
