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
                strips=sorted((b.bbox().left * dbu, b.bbox().right * dbu) for b in strips.each()),
                fingers=sorted((b.bbox().left * dbu, b.bbox().right * dbu) for b in fingers.each()),
                top=active.top * dbu, bottom=active.bottom * dbu, right=active.right * dbu)
    return kit_cells[key]


def mos(kind, w, l, ng=1):
    return pcell(kind, w=f'{w}u', l=f'{l}u', ng=ng)


def via(bottom, top, columns=1, rows=1):
    return pcell('via_stack', b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


names = {}
for kind in ('nmos', 'pmos'):
    for w, l, ng in [(0.15, 0.13, 1), (0.3, 0.13, 1), (0.6, 0.13, 1), (0.5, 0.13, 1), (1, 0.13, 1),
                     (2, 0.13, 1), (4, 0.13, 2), (0.15, 4, 1), (0.7, 4, 1), (80, 0.13, 16)]:
        names[kind, w, l, ng] = mos(kind, w, l, ng)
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
# Every device sits in a column, NMOS below the routing channel and PMOS above it. Source,
# drain and gate each drop a Metal1 stub to their net's Metal2 track, or reach the rail.
NMOS_BASE = 2.0
PMOS_BASE = 15.0
TRACK_BASE = 5.0
TRACK_PITCH = 0.6
TRACKS = ['vss', 'en', 'cut', 'on', 'a0', 'off', 'n0', 'out', 'x', 'y', 'n1', 'outb', 'a1',
          'vhead', 'vls']
track_y = {net: TRACK_BASE + TRACK_PITCH * index for index, net in enumerate(TRACKS)}
track_span = {}
track_vias = {}
RAIL_LOW = (0.3, 1.3)
RAIL_HIGH = (20.6, 21.6)


def track_via(net, x):
    if any(abs(x - other) < 0.5 for other in track_vias.setdefault(net, [])):
        return
    track_vias[net].append(x)
    place(VIA12, x, track_y[net])
    low, high = track_span.get(net, (x, x))
    track_span[net] = (min(low, x), max(high, x))


def device(kind, cell, x0, nets, gate_x, supply):
    shape = geometry[cell]
    source, gate, drain = nets
    if kind == 'nmos':
        y0 = NMOS_BASE
        edge = y0 + shape['top']
        bar = (edge + 0.1, edge + 0.4)
    else:
        y0 = PMOS_BASE
        edge = y0 + shape['bottom']
        bar = (edge - 0.4, edge - 0.1)
    place(cell, x0, y0)
    for index, (left, right) in enumerate(shape['strips']):
        net = source if index % 2 == 0 else drain
        x = x0 + (left + right) / 2
        if net == supply:
            if kind == 'nmos':
                rect(M1, x - 0.1, RAIL_LOW[1] - 0.1, x + 0.1, y0 + 0.3)
            else:
                rect(M1, x - 0.1, y0 + shape['top'] - 0.3, x + 0.1, RAIL_HIGH[0] + 0.1)
        else:
            stub(kind, x, edge, net)
    fingers = (x0 + shape['fingers'][0][0], x0 + shape['fingers'][-1][1])
    rect(POLY, min(fingers[0], gate_x - 0.15), bar[0], max(fingers[1], gate_x + 0.15), bar[1])
    middle = (bar[0] + bar[1]) / 2
    place(GATE, gate_x, middle)
    stub(kind, gate_x, middle, gate)


def stub(kind, x, edge, net):
    y = track_y[net]
    if kind == 'nmos':
        rect(M1, x - 0.1, edge - 0.1, x + 0.1, y + 0.105)
    else:
        rect(M1, x - 0.1, y - 0.105, x + 0.1, edge + 0.1)
    track_via(net, x)


def advance(x0, cells):
    return x0 + max(max(right for _, right in geometry[c]['strips']) for c in cells)


# column: (nmos, pmos), each (w, l, ng, source, gate, drain) or None
# The input inverters take their gate on the source side, away from the drain stub, so that
# a0 and a1 run beside quiet nets and not beside their own inverted output.
VLS_COLUMNS = [
    ((0.15, 0.13, 1, 'vss', 'off', 'a0'), (0.15, 0.13, 1, 'vls', 'vls', 'a0')),  # xnc0, xpc0
    ((1, 0.13, 1, 'vss', 'a0', 'n0'), (2, 0.13, 1, 'vls', 'a0', 'n0'), 'gate left'),  # xna0, xpa0
    ((0.15, 4, 1, 'a0', 'on', 'n0'), (0.7, 4, 1, 'a0', 'off', 'n0')),  # xnf0, xpf0
    ((0.15, 0.13, 1, 'vss', 'vss', 'a1'), (0.15, 0.13, 1, 'vls', 'on', 'a1')),  # xnc1, xpc1
    ((1, 0.13, 1, 'vss', 'a1', 'n1'), (2, 0.13, 1, 'vls', 'a1', 'n1'), 'gate left'),  # xna1, xpa1
    ((0.15, 4, 1, 'a1', 'on', 'n1'), (0.7, 4, 1, 'a1', 'off', 'n1')),  # xnf1, xpf1
    ((1, 0.13, 1, 'vss', 'n0', 'x'), (2, 0.13, 1, 'vls', 'n0', 'x')),  # xnx, xpx
    ((0.5, 0.13, 1, 'vss', 'y', 'x'), (1, 0.13, 1, 'vls', 'y', 'x')),  # xnlx, xplx
    ((0.5, 0.13, 1, 'vss', 'x', 'y'), (1, 0.13, 1, 'vls', 'x', 'y')),  # xnly, xply
    ((1, 0.13, 1, 'vss', 'n1', 'y'), (2, 0.13, 1, 'vls', 'n1', 'y')),  # xny, xpy
    ((2, 0.13, 1, 'vss', 'y', 'out'), (4, 0.13, 2, 'vls', 'y', 'out')),  # xno, xpo
    ((2, 0.13, 1, 'vss', 'x', 'outb'), (4, 0.13, 2, 'vls', 'x', 'outb')),  # xnob, xpob
    ((0.3, 0.13, 1, 'vss', 'cut', 'out'), None),  # xnhold
    ((0.3, 0.13, 1, 'vss', 'vss', 'outb'), None),  # xnholdb
    ((0.15, 0.13, 1, 'vss', 'en', 'off'), (0.3, 0.13, 1, 'vls', 'en', 'off')),  # xnoff, xpoff
    ((0.15, 0.13, 1, 'vss', 'off', 'on'), (0.3, 0.13, 1, 'vls', 'off', 'on')),  # xnon, xpon
]
VDD_COLUMNS = [
    ((0.3, 0.13, 1, 'vss', 'en', 'cut'), (0.6, 0.13, 1, 'vdd', 'en', 'cut')),  # xncut, xpcut
    (None, (80, 0.13, 16, 'vdd', 'cut', 'vhead')),  # xphead
]


def columns(specs, x0, pmos_supply):
    for pair in specs:
        cells = {}
        for kind, spec in zip(('nmos', 'pmos'), pair[:2]):
            if spec:
                cells[kind] = names[kind, spec[0], spec[1], spec[2]]
        if 'gate left' in pair:
            gate_x = x0 + 0.4
            x0 += 0.95
            end = advance(x0, cells.values()) + 0.3
        else:
            gate_x = advance(x0, cells.values()) + 0.45
            end = gate_x + 0.15
        for kind, spec in zip(('nmos', 'pmos'), pair[:2]):
            if spec:
                nmos_gate, pmos_gate = (pair[0] or [None] * 6)[4], (pair[1] or [None] * 6)[4]
                if pair[0] and pair[1] and nmos_gate != pmos_gate:
                    assert track_y[nmos_gate] < track_y[pmos_gate], pair
                supply = 'vss' if kind == 'nmos' else pmos_supply
                device(kind, cells[kind], x0, spec[3:], gate_x, supply)
        x0 = end + 0.3
    return x0


STRIP_LEFT = 10.6
vls_left = STRIP_LEFT
vls_right = columns(VLS_COLUMNS, vls_left, 'vls')
vdd_left = vls_right + 2.6
vdd_right = columns(VDD_COLUMNS, vdd_left, 'vdd')

# wells, implant and taps
for left, right in ((vls_left - 0.9, vls_right), (vdd_left - 0.4, vdd_right)):
    rect(NWELL, left - 0.1, PMOS_BASE - 0.6, right + 0.3, RAIL_HIGH[1] + 0.3)
    rect(PSD, left, PMOS_BASE - 0.5, right + 0.1, PMOS_BASE + 5.2 if left > vls_right else PMOS_BASE + 2.2)
    tap('ntap1', left, RAIL_HIGH[0], right - left, 1)
    rect(M1, left, RAIL_HIGH[0], right, RAIL_HIGH[1])

# supply connections of the channel
rect(M1, vls_left - 0.7, RAIL_LOW[1] - 0.1, vls_left - 0.5, track_y['vss'] + 0.105)
track_via('vss', vls_left - 0.6)
rect(M1, vls_left - 0.7, track_y['vls'] - 0.105, vls_left - 0.5, RAIL_HIGH[0] + 0.1)
track_via('vls', vls_left - 0.6)

# header resistor, vhead at the bottom head and vls at the top
RES_X = vdd_right + 2.0
RES_Y = 14.4
place(RES, RES_X, RES_Y)
rect(M1, RES_X + 3.9, track_y['vhead'] - 0.105, RES_X + 4.1, RES_Y - 0.2)
track_via('vhead', RES_X + 4.0)
STRIP_RIGHT = RES_X + 8.6

# DECOUPLING
# The rows alternate around the gaps: vss gaps carry a substrate tap under a Metal1 bar,
# vls gaps carry the poly bar that joins the gates, contacted along its length.
DECAP_X = 2.6
DECAP_Y = 26.6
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
    for left, right in decap_strips:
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
VDD_M3 = RAIL_HIGH
VLS_M3 = (23.2, 24.2)
RAIL_M3 = (24.8, 25.8)
rect(M1, VSS_STRAP[0], RAIL_LOW[0], STRIP_RIGHT, RAIL_LOW[1])
tap('ptap1', 2.0, RAIL_LOW[0] + 0.2, STRIP_RIGHT - 2.4, 0.6)
place(VIA12_BLOCK, (VSS_STRAP[0] + VSS_STRAP[1]) / 2, (RAIL_LOW[0] + RAIL_LOW[1]) / 2)
for strap in (VSS_M3, VDD_M3, VLS_M3, RAIL_M3):
    rect(M3, 0, strap[0], CELL_RIGHT, strap[1])
x = 3.0
while x < STRIP_RIGHT - 1:
    place(VIA13_WIDE, x, sum(VSS_M3) / 2)
    x += 6.0
x = vdd_left + 0.5
while x < vdd_right - 0.5:
    place(VIA13_WIDE, x, sum(VDD_M3) / 2)
    x += 3.0
x = vls_left
while x < vls_right:
    rect(M1, x - 0.25, RAIL_HIGH[1] - 0.1, x + 0.25, sum(VLS_M3) / 2 + 0.3)
    place(VIA13, x, sum(VLS_M3) / 2)
    pad([M2], x, sum(VLS_M3) / 2)
    x += 6.0
for x in (RES_X + 1.0, RES_X + 4.0, RES_X + 7.0):
    place(VIA13, x, RES_Y + 9.28)
    pad([M2], x, RES_Y + 9.28)
rect(M2, VLS_STRAP[0], VLS_M3[0], VLS_STRAP[1], DECAP_TOP)
place(via('Metal2', 'Metal3', 2, 2), sum(VLS_STRAP) / 2, sum(VLS_M3) / 2)

# INPUT CAPACITORS
# Top plates (p0, p1) come in from the left edge on TopMetal1, bottom plates drop to their
# tracks beside the first column.
for name, net, cap_y in (('p0', 'a0', track_y['a0'] - 3.2), ('p1', 'a1', track_y['a1'] - 0.4)):
    place(CAP, 4.0, cap_y)
    rect(M5, 7.6, track_y[net] - 0.4, 9.7, track_y[net] + 0.4)
    place(VIA25, 9.3, track_y[net])
    pad([M3, M4], 9.3, track_y[net])
    track_via_x = 9.3
    low, high = track_span[net]
    track_span[net] = (track_via_x, high)
    pad_y = cap_y + 0.54 + 0.82
    rect(TM1, 0.5, pad_y - 0.82, 4.6, pad_y + 0.82)
    place(VIA5T, 1.3, pad_y)
    place(VIA35, 1.3, pad_y)
    pad([M4], 1.3, pad_y)
    rect(M3, 0, pad_y - 0.15, 1.45, pad_y + 0.15)
    label(M3, name, 0, pad_y - 0.15, 0.3, pad_y + 0.15)

# TRACKS
for net in ('out', 'outb', 'en'):
    low, high = track_span[net]
    track_span[net] = (low, CELL_RIGHT)
for net, (low, high) in track_span.items():
    rect(M2, low - 0.2, track_y[net] - 0.12, high + 0.2, track_y[net] + 0.12)
for net in ('out', 'outb', 'en'):
    label(M2, net, CELL_RIGHT - 0.3, track_y[net] - 0.12, CELL_RIGHT, track_y[net] + 0.12)
label(M3, 'vss', 0, VSS_M3[0], 0.5, VSS_M3[1])
label(M3, 'vdd', CELL_RIGHT - 0.5, VDD_M3[0], CELL_RIGHT, VDD_M3[1])
label(M3, 'rail', 0, RAIL_M3[0], 0.5, RAIL_M3[1])

# TAPS AND KIT CELLS
for cell, x0, y0 in taps:
    place(cell, x0, y0)
with tempfile.TemporaryDirectory() as folder:
    path = folder + '/kit.gds'
    kit.write(path)
    library = gdstk.read_gds(path)
output = gdstk.Library('lvlshift', unit=1e-6, precision=1e-9)
for cell in library.cells:
    if cell.name != 'holder':
        cell.properties = []  # drop KLayout's PCell context, longer than GDSII allows
        output.add(cell)
for reference in top.references:
    reference.cell = library[reference.cell]
output.add(top)
output.write_gds(sys.argv[1])
