import os
import sys
import tempfile

import gdstk

KLAYOUT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
sys.path.append(KLAYOUT + '/python')
sys.path.append(KLAYOUT + '/python/pycell4klayout-api/source/python')
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)

# FLOOR PLAN
# NMOS tops and PMOS bottoms face a channel of four Metal1 tracks. Drains reach the
# tracks by Metal2, gates by poly contacts on their own track. The clock track is kept
# off the st2 and q tracks, which run side by side with it for 3 um otherwise.
NMOS_TOP = 2.12
PMOS_BOTTOM = 3.88
TRACK_IN = 3.58
TRACK_ST1 = 3.19
TRACK_Q = 2.80
TRACK_LOW = 2.41  # st2 on the left, en in the middle, outb on the right
WIDTH = 8.1
VSS_RAIL = (0.09, 0.69)
NTAP_BOTTOM = 5.79
HEIGHT = NTAP_BOTTOM + 1.0 + 0.24
PITCH = 0.51  # gate to gate in a shared diffusion


# KIT DEVICES
layout = pya.Layout()
layout.dbu = 0.001


def pcell(name, **params):
    variant = layout.create_cell(name, 'SG13_dev', params)
    return layout.cell(layout.convert_cell_to_static(variant.cell_index()))


variants = {}


def mos(kind, width, fingers=1):
    key = (kind, width, fingers)
    if key not in variants:
        cell = pcell(kind, w=f'{width}u', l='0.13u', ng=fingers)
        variants[key] = cell
    return variants[key]


rows = {
    'ptap': pcell('ptap1', w=f'{WIDTH - 0.4:.2f}u', l='0.78u'),
    'ntap': pcell('ntap1', w=f'{WIDTH - 0.48:.2f}u', l='1u'),
}

# name: kind, width, fingers, x of the left edge of Activ
devices = {
    'xn3': ('nmos', 1.0, 1, 0.30),
    'xn2': ('nmos', 1.0, 1, 0.30 + PITCH),
    'xp3': ('pmos', 1.0, 1, 0.30),
    'xp2': ('pmos', 1.5, 1, 1.32),
    'xp1': ('pmos', 1.5, 1, 1.32 + PITCH),
    'xn1': ('nmos', 0.6, 1, 1.83),
    'xn4': ('nmos', 1.0, 1, 2.85),
    'xn5': ('nmos', 1.0, 1, 2.85 + PITCH),
    'xp4': ('pmos', 1.2, 1, 3.36),
    'xpq': ('pmos', 0.3, 1, 4.38),
    'xpob': ('pmos', 1.0, 1, 5.40),
    'xnob': ('nmos', 0.5, 1, 5.40),
    'xpo': ('pmos', 3.0, 2, 6.42),
    'xno': ('nmos', 1.5, 2, 6.42),
}
for kind, width, fingers, _ in devices.values():
    mos(kind, width, fingers)

library_file = tempfile.NamedTemporaryFile(suffix='.gds', delete=False).name
layout.write(library_file)
kit = {cell.name: cell for cell in gdstk.read_gds(library_file).cells}
os.unlink(library_file)

top = gdstk.Cell('div2')


def kit_cell(pya_cell):
    return kit[pya_cell.name]


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def place(name):
    kind, width, fingers, x = devices[name]
    finger = width / fingers
    y = PMOS_BOTTOM if kind == 'pmos' else NMOS_TOP - finger
    top.add(gdstk.Reference(kit_cell(mos(kind, width, fingers)), (x, y)))
    strips = [x + 0.15 + PITCH * index for index in range(fingers + 1)]
    gates = [x + 0.405 + PITCH * index for index in range(fingers)]
    return {'strips': strips, 'gates': gates, 'bottom': y, 'top': y + finger}


placed = {name: place(name) for name in devices}

# xpq is too short for a via pad of the least Metal1 area, so its drain strip runs on above it
x_hold = placed['xpq']['strips'][1]
rect(METAL1, x_hold - 0.125, PMOS_BOTTOM, x_hold + 0.125, PMOS_BOTTOM + 0.42)


# PRIMITIVES
def via1(x, y, along_track=False):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if along_track:
        rect(METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def gate_contact(x, y):
    rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.13, y - 0.105, x + 0.13, y + 0.105)


def gate(name, index, track):
    device = placed[name]
    x = device['gates'][index]
    if track > device['top']:
        rect(POLY, x - 0.065, device['top'], x + 0.065, track)
    else:
        rect(POLY, x - 0.065, track, x + 0.065, device['bottom'])
    gate_contact(x, track)


def shared_gate(pmos, nmos, index_p, index_n, track):
    x = placed[pmos]['gates'][index_p]
    assert abs(x - placed[nmos]['gates'][index_n]) < 1e-6
    rect(POLY, x - 0.065, placed[nmos]['top'], x + 0.065, placed[pmos]['bottom'])
    gate_contact(x, track)


def drain(name, index):
    # via on the strip at the channel side of the diffusion
    device = placed[name]
    x = device['strips'][index]
    y = device['bottom'] + 0.145 if device['bottom'] >= PMOS_BOTTOM else device['top'] - 0.145
    via1(x, y)
    return x, y


def drain_to_track(name, index, track):
    x, y = drain(name, index)
    rect(METAL2, x - 0.1, min(y, track), x + 0.1, max(y, track))
    via1(x, track, along_track=True)


def track(y, x0, x1):
    rect(METAL1, x0, y - 0.105, x1, y + 0.105)


def to_vss(name, index):
    device = placed[name]
    x = device['strips'][index]
    rect(METAL1, x - 0.08, VSS_RAIL[0], x + 0.08, device['bottom'] + 0.1)


def to_vdd(name, index):
    device = placed[name]
    x = device['strips'][index]
    rect(METAL1, x - 0.08, device['top'] - 0.1, x + 0.08, NTAP_BOTTOM + 0.5)


# WELLS AND RAILS
top.add(gdstk.Reference(kit_cell(rows['ptap']), (0.2, 0.0)))
top.add(gdstk.Reference(kit_cell(rows['ntap']), (0.24, NTAP_BOTTOM)))
rect(METAL1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
rect(METAL1, 0.0, NTAP_BOTTOM + 0.03, WIDTH, NTAP_BOTTOM + 0.97)
rect(NWELL, 0.0, PMOS_BOTTOM - 0.31, WIDTH, HEIGHT)

# SUPPLIES
for name, index in [('xn3', 0), ('xn1', 1), ('xn5', 1), ('xnob', 0), ('xno', 1)]:
    to_vss(name, index)
for name, index in [('xp3', 0), ('xp1', 1), ('xp4', 1), ('xpq', 0), ('xpob', 0), ('xpo', 1)]:
    to_vdd(name, index)

# CLOCK
x_in = placed['xp3']['gates'][0]
shared_gate('xp3', 'xn3', 0, 0, TRACK_IN)
gate('xp2', 0, TRACK_IN)
gate('xn4', 0, TRACK_IN)
track(TRACK_IN, 0.0, placed['xn4']['gates'][0] + 0.13)

# ST1
gate('xn2', 0, TRACK_ST1)
drain_to_track('xp2', 0, TRACK_ST1)
drain_to_track('xn1', 0, TRACK_ST1)
track(TRACK_ST1, placed['xn2']['gates'][0] - 0.13, placed['xn1']['strips'][0] + 0.105)

# ST2
drain_to_track('xp3', 1, TRACK_LOW)
drain_to_track('xn2', 1, TRACK_LOW)
shared_gate('xp4', 'xn5', 0, 0, TRACK_LOW)
track(TRACK_LOW, placed['xp3']['strips'][1] - 0.105, placed['xn5']['gates'][0] + 0.13)

# Q
shared_gate('xp1', 'xn1', 0, 0, TRACK_Q)
drain_to_track('xn4', 0, TRACK_Q)
drain_to_track('xp4', 0, TRACK_Q)
drain_to_track('xpq', 1, TRACK_Q)
shared_gate('xpob', 'xnob', 0, 0, TRACK_Q)
track(TRACK_Q, placed['xp1']['gates'][0] - 0.13, placed['xpob']['gates'][0] + 0.13)

# POWER-DOWN HOLD
# en leaves through the bottom edge on Metal2, where the NMOS row has a gap. Its via sits
# 0.3 um left of the gate to clear the Metal2 of xpq's drain.
gate('xpq', 0, TRACK_LOW)
x_en = placed['xpq']['gates'][0] - 0.3
via1(x_en, TRACK_LOW, along_track=True)
track(TRACK_LOW, x_en, placed['xpq']['gates'][0])
rect(METAL2, x_en - 0.1, 0.0, x_en + 0.1, TRACK_LOW)

# OUTB
x_outb = placed['xpob']['strips'][1]
x0, y0 = drain('xnob', 1)
x1, y1 = drain('xpob', 1)
rect(METAL2, x_outb - 0.1, y0, x_outb + 0.1, y1)
via1(x_outb, TRACK_LOW, along_track=True)
shared_gate('xpo', 'xno', 0, 0, TRACK_LOW)
shared_gate('xpo', 'xno', 1, 1, TRACK_LOW)
track(TRACK_LOW, x_outb - 0.105, WIDTH)

# OUT
for index in (0, 2):
    x0, y0 = drain('xno', index)
    x1, y1 = drain('xpo', index)
    rect(METAL2, x0 - 0.1, y0, x0 + 0.1, y1)
x_out = placed['xpo']['strips'][0]
rect(METAL2, x_out - 0.1, TRACK_Q - 0.1, WIDTH, TRACK_Q + 0.1)


# PORTS
def port(name, layers, x0, y0, x1, y1):
    metal, pin, text = layers
    rect(pin, x0, y0, x1, y1)
    top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text[0], texttype=text[1]))


M1 = (METAL1, METAL1_PIN, METAL1_TEXT)
M2 = (METAL2, METAL2_PIN, METAL2_TEXT)
port('in', M1, 0.0, TRACK_IN - 0.105, 0.3, TRACK_IN + 0.105)
port('en', M2, x_en - 0.1, 0.0, x_en + 0.1, 0.3)
port('outb', M1, WIDTH - 0.3, TRACK_LOW - 0.105, WIDTH, TRACK_LOW + 0.105)
port('out', M2, WIDTH - 0.3, TRACK_Q - 0.1, WIDTH, TRACK_Q + 0.1)
port('vss', M1, 0.0, VSS_RAIL[0], 0.5, VSS_RAIL[1])
port('vdd', M1, 0.0, NTAP_BOTTOM + 0.03, 0.5, NTAP_BOTTOM + 0.97)

library = gdstk.Library('div2', unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
library.write_gds(sys.argv[1])
