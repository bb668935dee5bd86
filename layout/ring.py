import math
import os
import sys

import gdstk

KLAYOUT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
sys.path.append(KLAYOUT + '/python')
sys.path.append(KLAYOUT + '/python/pycell4klayout-api/source/python')
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/ring.gds'

# LAYERS
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}

MIM_SIDES = [10.78, 11.89, 13.11, 14.46, 15.94, 17.58, 19.38]

top = gdstk.Cell('ring')


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def stack(x, y, low, high):
    """Cuts from metal low up to metal high at one point, with pads that meet the minimum areas."""
    pads = {1: 0.31, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.4, 6: 1.64}
    for level in range(low, high + 1):
        side = pads[level]
        if level == 5 and high == 6:
            side = 0.62
        square(METAL[level], x, y, side)
    for level in range(low, high):
        square(CUT[level], x, y, 0.42 if level == 5 else 0.19)


def via_block(x, y, low, high, columns):
    """Two rows of cuts from metal low up to metal high, for supply currents."""
    pitch = 0.41
    width, height = (columns - 1) * pitch + 0.19, pitch + 0.19
    for level in range(low, high + 1):
        rect(METAL[level], x - width / 2 - 0.05, y - height / 2 - 0.05, x + width / 2 + 0.05, y + height / 2 + 0.05)
    for level in range(low, high):
        for column in range(columns):
            for row in range(2):
                square(CUT[level], x - width / 2 + 0.095 + column * pitch, y - height / 2 + 0.095 + row * pitch, 0.19)


def label(level, name, x0, y0, x1, y1):
    rect(PIN[level], x0, y0, x1, y1)
    for layer in (PIN[level], (METAL[level][0], 25)):
        top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                            layer=layer[0], texttype=layer[1]))


# PCELLS
# The kit's PCells are built in KLayout, written to a side file and read back as gdstk cells.
layout = pya.Layout()
made = {}


def pcell(key, name, **params):
    proxy = layout.create_cell(name, 'SG13_dev', params)
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    static.name = f'ring_{name}_{len(made)}'
    made[key] = static.name


pcell('ring_p', 'pmos', w='120u', l='0.26u', ng=60)
pcell('ring_n', 'nmos', w='80u', l='0.26u', ng=40)
pcell('switch', 'nmos', w='5u', l='0.13u', ng=2)
pcell('dec_p', 'pmos', w='1u', l='0.13u', ng=1)
pcell('dec_n', 'nmos', w='0.5u', l='0.13u', ng=1)
pcell('cdec', 'nmos', w='20u', l='10u', ng=2)
pcell('rdec', 'rppd', w='1u', l='95u', b=0)
pcell('ntap', 'ntap1', w='1u', l='1u')
pcell('ptap', 'ptap1', w='1u', l='1u')
for side in MIM_SIDES:
    pcell(side, 'cmim', w=f'{side}u', l=f'{side}u')
side_file = OUT + '.pcells.gds'
layout.write(side_file)
cells = {cell.name: cell for cell in gdstk.read_gds(side_file).cells}
os.remove(side_file)


def place(key, x, y, rotation=0):
    top.add(gdstk.Reference(cells[made[key]], (snap(x), snap(y)), rotation=rotation))


# DECODER NETLIST
decoder = []
for line in open(os.path.join(HERE, '..', 'circuits', 'ring.sp')):
    words = line.split()
    if words and words[0].startswith('xd'):
        drain, gate, source = words[1:4]
        decoder.append((words[5].endswith('pmos'), drain, gate, source))

# FLOORPLAN
PITCH = 2.0                 # decoder device columns
DECODER_X = 6.0
TRACK_Y0, TRACK_PITCH = 2.2, 0.6
ROW_PITCH = 24.6
GAP = 2.0                   # between bottom plates, carries one thermometer line

mim_x = [5.0]
for side in MIM_SIDES[:-1]:
    mim_x.append(mim_x[-1] + side + 1.2 + GAP)
line_x = [x - 0.6 - GAP / 2 for x in mim_x]
bank_right = mim_x[-1] + MIM_SIDES[-1] + 0.6
stage_x = bank_right + 9.0

# DECODER DEVICES
# One row of minimum devices, PMOS on the left in the vdec well, each with its source,
# drain and gate on its own Metal2 riser into the channel above.
risers = []                 # (net, x, y)


def small_device(is_p, x, drain, gate, source):
    height = 1.0 if is_p else 0.5
    place('dec_p' if is_p else 'dec_n', x, 0)
    for strip, net in ((0.15, source), (0.66, drain)):
        rect(METAL[1], x + strip - 0.105, height / 2 - 0.145, x + strip + 0.105, height / 2 + 0.145)
        square(CUT[1], x + strip, height / 2, 0.19)
        risers.append((net, x + strip, height / 2))
    rect(POLY, x + 0.34, -0.3, x + 0.47, -0.18)
    rect(POLY, x + 0.255, -0.6, x + 0.555, -0.3)
    square(CONT, x + 0.405, -0.45, 0.16)
    rect(METAL[1], x + 0.325, -0.58, x + 1.4, -0.32)
    square(CUT[1], x + 1.25, -0.45, 0.19)
    risers.append((gate, x + 1.25, -0.45))


def tap(kind, x, y, net):
    place(kind, x, y)
    square(CUT[1], x + 0.5, y + 0.5, 0.19)
    risers.append((net, x + 0.5, y + 0.5))


x = DECODER_X
tap('ntap', x, 0, 'vdec')
x += 1.5
for is_p, drain, gate, source in decoder:
    if is_p:
        small_device(True, x, drain, gate, source)
        x += PITCH
tap('ntap', x, 0, 'vdec')
rect(NWELL, DECODER_X - 0.31, -0.31, x + 1.31, 1.31)
x += 2.5
tap('ptap', x, 0, 'vss')
x += 1.5
for is_p, drain, gate, source in decoder:
    if not is_p:
        small_device(False, x, drain, gate, source)
        x += PITCH
tap('ptap', x, 0, 'vss')

# DECODER FILTER
# rppd in two straight halves in series below the decoder, gate capacitor to the right
cdec_x = x + 3.5
rdec_x = 5.0
for y in (-5.5, -3.0):
    place('rdec', rdec_x, y, rotation=-math.pi / 2)
rect(METAL[1], rdec_x + 95.13, -6.48, rdec_x + 95.43, -3.02)
head = rdec_x - 0.28
stack(head, -6.0, 1, 3)
rect(METAL[3], head - 0.2, -9.5, head + 0.2, -6.0)
rect(METAL[3], 0, -9.5, 30.0, -8.0)
label(3, 'vdd', 0, -9.5, 2.0, -8.0)
square(METAL[1], head, -3.5, 0.31)
square(CUT[1], head, -3.5, 0.19)
risers.append(('vdec', head, -3.5))

place('cdec', cdec_x, 0)
for strip in (0.07, 10.45, 20.83):
    rect(METAL[1], cdec_x + strip, -0.6, cdec_x + strip + 0.16, 0)
rect(METAL[1], cdec_x - 1.5, -1.2, cdec_x + 22.5, -0.6)
place('ptap', cdec_x - 1.4, -1.4)
place('ptap', cdec_x + 21.4, -1.4)
square(CUT[1], cdec_x - 0.9, -0.9, 0.19)
risers.append(('vss', cdec_x - 0.9, -0.9))
rect(POLY, cdec_x + 0.34, 10.18, cdec_x + 20.72, 10.58)
rect(METAL[1], cdec_x + 0.34, 10.25, cdec_x + 20.72, 10.51)
for offset in (2.0, 5.0, 8.0, 13.0, 16.0, 19.0):
    square(CONT, cdec_x + offset, 10.38, 0.16)
square(CUT[1], cdec_x + 5.0, 10.38, 0.19)
risers.append(('vdec', cdec_x + 5.0, 10.38))

# CHANNEL
# Each net of the decoder gets a Metal3 track; nets that do not overlap share one.
extent = {}
for net, rx, _ in risers:
    low, high = extent.get(net, (rx, rx))
    extent[net] = (min(low, rx), max(high, rx))
outside = {'vss': 1.0, 'band0': 0.0, 'band1': 0.0, 'band2': 0.0}
for k in range(7):
    outside[f't{k + 1}'] = line_x[k]
for net, ox in outside.items():
    low, high = extent[net]
    extent[net] = (min(low, ox), max(high, ox))

track_of, track_end = {}, []
for net in sorted(extent, key=lambda n: extent[n]):
    low, high = extent[net]
    for index, end in enumerate(track_end):
        if end + 0.8 < low:
            break
    else:
        index = len(track_end)
        track_end.append(0)
    track_end[index] = high
    track_of[net] = TRACK_Y0 + index * TRACK_PITCH
for net, (low, high) in extent.items():
    y = track_of[net]
    rect(METAL[3], low - 0.2, y - 0.15, high + 0.2, y + 0.15)
for net, rx, ry in risers:
    y = track_of[net]
    rect(METAL[2], rx - 0.145, min(ry, y) - 0.145, rx + 0.145, max(ry, y) + 0.145)
    square(CUT[2], rx, y, 0.19)
stack(1.0, track_of['vss'], 3, 4)
for bit in range(3):
    y = track_of[f'band{bit}']
    label(3, f'band{bit}', 0, y - 0.15, 0.6, y + 0.15)
channel_top = max(TRACK_Y0 + (len(track_end) - 1) * TRACK_PITCH + 0.5, 10.6)

# BAND BANKS
# One row of seven MIMs a node, top plates joined on TopMetal1, each switch under its
# own bottom plate with the drain stacked straight up to Metal5.
bank_y = [channel_top + 1.0 + row * ROW_PITCH for row in range(3)]
for y in bank_y:
    rect(METAL[1], 0.2, y + 0.4, stage_x - 6.0, y + 1.4)
    stack(1.0, y + 0.9, 1, 4)
    for k, side in enumerate(MIM_SIDES):
        mx = mim_x[k]
        place(side, mx, y + 0.6)
        if k:
            rect(METAL[6], mim_x[k - 1] + MIM_SIDES[k - 1] - 1.0, y + 4.0, mx + 1.0, y + 5.64)
        sx, sy = mx + 0.4, y + 1.9
        place('switch', sx, sy)
        for strip in (0.07, 1.09):
            rect(METAL[1], sx + strip, sy - 0.5, sx + strip + 0.16, sy)
        rect(POLY, sx + 0.34, sy + 2.6, sx + 0.98, sy + 3.05)
        square(CONT, sx + 0.66, sy + 2.9, 0.16)
        rect(METAL[1], sx - 0.6, sy + 2.79, sx + 0.79, sy + 3.09)
        square(CUT[1], sx - 0.35, sy + 2.94, 0.19)
        rect(METAL[2], line_x[k], sy + 2.795, sx - 0.205, sy + 3.085)
        stack(line_x[k], sy + 2.94, 2, 4)
        stack(sx + 0.66, sy + 1.25, 1, 5)
        place('ptap', mx + 2.4, y + 0.4)
    rect(METAL[6], mim_x[-1] + MIM_SIDES[-1] - 1.0, y + 4.0, stage_x - 0.7, y + 5.64)

# THERMOMETER LINES
line_top = bank_y[2] + 1.9 + 2.94
for k in range(7):
    rect(METAL[4], line_x[k] - 0.2, track_of[f't{k + 1}'] - 0.2, line_x[k] + 0.2, line_top + 0.2)
    stack(line_x[k], track_of[f't{k + 1}'], 3, 4)

# RING STAGES
# Stage r drives node p(r) and takes p(r-1). The PMOS sits over the NMOS on one shared
# gate bar, with even strips as sources and odd strips as drains. Every node has the same
# drain straps, TopMetal1 drop, gate bar, two stubs of one length and one full-height track.
BUS = [stage_x + 41.75, stage_x + 44.25, stage_x + 46.75]
SHIELDS = [stage_x + 40.5, stage_x + 43.0, stage_x + 45.5, stage_x + 48.0]
BUS_END = stage_x + 47.45
N_OFFSET = 6.4


def strip_x(j):
    return 0.15 + 0.64 * j


def via_on_strip(x, y):
    rect(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square(CUT[1], x, y, 0.19)


stage_y = [y + 4.82 - 3.35 for y in bank_y]
for stage, gy in enumerate(stage_y):
    gx = stage_x
    place('ring_n', gx + N_OFFSET, gy)
    place('ring_p', gx, gy + 3.0)

    # gate bar
    rect(POLY, gx + 0.2, gy + 2.25, gx + 0.64 * 59 + 0.74, gy + 2.55)
    for j in range(60):
        rect(POLY, gx + 0.34 + 0.64 * j, gy + 2.5, gx + 0.6 + 0.64 * j, gy + 2.82)
        square(CONT, gx + 0.47 + 0.64 * j, gy + 2.4, 0.16)
    for j in range(40):
        rect(POLY, gx + N_OFFSET + 0.34 + 0.64 * j, gy + 2.18, gx + N_OFFSET + 0.6 + 0.64 * j, gy + 2.3)
    rect(METAL[1], gx + 0.34, gy + 2.27, gx + 39.5, gy + 2.53)
    square(CUT[1], gx + 39.3, gy + 2.4, 0.19)
    rect(METAL[2], gx + 39.155, gy + 2.255, BUS_END, gy + 2.545)

    # drains
    rect(METAL[2], gx - 1.7, gy + 3.205, BUS_END, gy + 3.495)
    rect(METAL[2], gx + N_OFFSET + strip_x(1) - 0.15, gy + 1.355, gx + N_OFFSET + strip_x(39) + 0.15, gy + 1.645)
    for j in range(1, 60, 2):
        via_on_strip(gx + strip_x(j), gy + 3.35)
    for j in range(1, 40, 2):
        via_on_strip(gx + N_OFFSET + strip_x(j), gy + 1.5)
    for j in (1, 13, 25, 39):
        jx = gx + N_OFFSET + strip_x(j)
        rect(METAL[3], jx - 0.145, gy + 1.355, jx + 0.145, gy + 3.495)
        square(CUT[2], jx, gy + 1.5, 0.19)
        square(CUT[2], jx, gy + 3.35, 0.19)
    stack(gx - 1.5, gy + 3.35, 2, 6)

    # sources, taps and supplies
    for j in range(0, 61, 2):
        rect(METAL[1], gx + strip_x(j) - 0.08, gy + 5.0, gx + strip_x(j) + 0.08, gy + 5.6)
    for j in range(0, 41, 2):
        rect(METAL[1], gx + N_OFFSET + strip_x(j) - 0.08, gy - 0.5, gx + N_OFFSET + strip_x(j) + 0.08, gy)
    rect(METAL[1], gx - 5.0, gy + 5.6, gx + 38.7, gy + 6.6)
    rect(METAL[1], gx - 8.0, gy - 1.5, gx + N_OFFSET + 25.9, gy - 0.5)
    for tx in (2.0, 10.0, 18.0, 26.0, 34.0):
        place('ntap', gx + tx, gy + 5.6)
    for tx in (1.0, 9.0, 17.0, 24.0):
        place('ptap', gx + N_OFFSET + tx, gy - 1.5)
    rect(NWELL, gx - 0.31, gy + 2.69, gx + 39.01, gy + 6.9)
    rect(METAL[4], gx - 5.0, gy + 5.6, gx + 38.7, gy + 6.6)
    rect(METAL[4], gx - 8.0, gy - 4.0, gx + N_OFFSET + 25.9, gy - 0.5)
    for tx in range(18):
        via_block(gx - 4.5 + 2.4 * tx, gy + 6.1, 1, 4, 2)
    via_block(gx - 4.0, gy + 6.1, 4, 5, 4)
    for tx in range(13):
        via_block(gx - 1.5 + 2.6 * tx, gy - 1.0, 1, 4, 2)
    via_block(gx - 7.0, gy - 1.0, 1, 4, 4)

    # stubs to the bus
    drives, takes = stage, (stage - 1) % 3
    square(CUT[2], BUS[drives], gy + 3.35, 0.19)
    square(CUT[2], BUS[takes], gy + 2.4, 0.19)

bus_low, bus_high = stage_y[0] + 2.4 - 0.25, stage_y[2] + 3.35 + 0.25
for node, bx in enumerate(BUS):
    rect(METAL[3], bx - 0.2, bus_low, bx + 0.2, bus_high)
    label(3, f'p{node}', bx - 0.2, bus_high - 1.0, bx + 0.2, bus_high)

# SHIELDS
# A grounded line on each side of every bus track and of every bank row, because three
# nodes side by side would leave the middle one coupled to both others and the outer pair to none.
shield_y = stage_y[0] - 2.25
rect(METAL[4], stage_x - 8.0, shield_y - 0.25, SHIELDS[-1] + 0.2, shield_y + 0.25)
for sx in SHIELDS:
    rect(METAL[3], sx - 0.2, shield_y - 0.2, sx + 0.2, bus_high)
    square(CUT[3], sx, shield_y, 0.19)
row_gap = ROW_PITCH - MIM_SIDES[-1] - 1.2
for y in [bank_y[0] - row_gap / 2] + [by + ROW_PITCH - row_gap / 2 for by in bank_y]:
    rect(METAL[6], 0.2, y - 0.82, stage_x - 6.2, y + 0.82)
    stack(1.0, y, 4, 6)
    stack(stage_x - 7.0, y, 4, 6)

# SUPPLY STRAPS
top_y = bank_y[2] + ROW_PITCH - row_gap / 2 + 0.82
rect(METAL[4], 0, -1.0, 2.0, top_y)
rect(METAL[4], stage_x - 8.0, shield_y - 0.25, stage_x - 6.0, top_y)
rect(METAL[5], stage_x - 6.2, stage_y[0] + 5.0, stage_x - 2.2, top_y)
label(4, 'vss', 0, top_y - 2.0, 2.0, top_y)
label(4, 'vss', stage_x - 8.0, stage_y[0] - 1.5, stage_x - 6.0, stage_y[2] - 0.5)
label(5, 'rail', stage_x - 6.2, stage_y[0] + 5.6, stage_x - 2.2, stage_y[2] + 6.6)

# OUTPUT
library = gdstk.Library('ring', unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
os.makedirs(os.path.dirname(OUT) or '.', exist_ok=True)
library.write_gds(OUT)
