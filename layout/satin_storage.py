import os
import sys

kit = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [kit, kit + '/pycell4klayout-api/source/python']
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('satin_storage')

NWELL, POLY, CONT, TGO = layout.layer(31, 0), layout.layer(5, 0), layout.layer(6, 0), layout.layer(44, 0)
M1, M2, M3, M5, TM1 = layout.layer(8, 0), layout.layer(10, 0), layout.layer(30, 0), layout.layer(67, 0), layout.layer(126, 0)
V1, V2 = layout.layer(19, 0), layout.layer(29, 0)
M2_LABEL = layout.layer(10, 25)

cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, 'SG13_dev', params)
    return cells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, x, y):
    top.shapes(M2_LABEL).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via1(x, y):
    box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(M2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(M3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# track heights: gate nets above the device row, source and drain nets below it
ABOVE = {'store': 2.3, 'store_b': 3.0, 'read': 3.7, 'store_gate': 4.4, 'dummy_gate': 5.1, 'read_gate': 5.8, 'read_b': 6.5}
# a second vssa track keeps the bus away from vhigh
BELOW = {'held': -0.9, 'vdda': -1.6, 'in': -2.3, 'vssa': -3.0, 'bus': -3.7, 'shield': -4.4, 'vhigh': -5.1,
         'store_gate': -5.8, 'dummy_gate': -6.5, 'read_gate': -7.2}
PITCH = 30.4
CAP_TOP = -8.0
TRACK_X = (28.3, 10 * PITCH + 20.6)

segments = {}


def tap_track(key, y, x):
    via1(x, y)
    segments.setdefault(key, []).append(x)


# one transistor: the gate goes up to its track, the left and right strips down to theirs
def mos(kind, w, l, x, gate, left, right, local, above=ABOVE, below=BELOW):
    place(pcell(kind, w=f'{w}u', l=f'{l}u', ng='1'), x, 0)
    left_x = x + 0.15
    right_x = x + 0.53 + l

    # gate pad above the poly end, as the PCell draws no gate contact
    gate_x = x + 0.34 + l / 2
    y = w + 0.18
    box(POLY, x + 0.34, y - 0.01, x + 0.34 + l, y + 0.4)
    box(POLY, gate_x - 0.2, y + 0.06, gate_x + 0.2, y + 0.4)
    box(CONT, gate_x - 0.08, y + 0.15, gate_x + 0.08, y + 0.31)
    box(M1, gate_x - 0.15, y + 0.08, gate_x + 0.15, y + 0.38)
    track_y = above[gate]
    box(M1, gate_x - 0.15, y + 0.3, gate_x + 0.15, track_y)
    tap_track((local, 'above', gate), track_y, gate_x)

    for strip_x, net in ((left_x, left), (right_x, right)):
        track_y = below[net]
        box(M1, strip_x - 0.08, track_y, strip_x + 0.08, 0.01)
        tap_track(net if net in GLOBAL else (local, 'below', net), track_y, strip_x)


GLOBAL = ('vdda', 'vssa', 'vhigh', 'in', 'bus')


# substrate or well tie in the device row, strapped down to its rail
def tie(kind, x, net, local):
    if kind == 'ptap1':
        place(pcell('ptap1'), x, 0)
        centre = x + 0.39
    else:
        place(pcell('ntap1', w='1u', l='1u'), x, 0)
        centre = x + 0.5
    track_y = BELOW[net]
    box(M1, centre - 0.08, track_y, centre + 0.08, 0.1)
    tap_track(net if net in GLOBAL else (local, 'below', net), track_y, centre)


# metal3 from a gate track down to the track of the same net below the devices
def link(local, net, x, y_above, y_below):
    box(M3, x - 0.15, y_below, x + 0.15, y_above)
    via2(x, y_above)
    via2(x, y_below)
    segments.setdefault((local, 'above', net), []).append(x)
    segments.setdefault((local, 'below', net), []).append(x)


# capacitor row: a dummy at each end, eight cs, then the vhigh capacitor
cs = pcell('cmim', w='25.8u', l='25.8u')
stack_held = pcell('via_stack', b_layer='Metal2', t_layer='TopMetal1')
stack_dummy = pcell('via_stack', b_layer='Metal5', t_layer='TopMetal1')
stack_plane = pcell('via_stack', b_layer='Metal2', t_layer='Metal5')
stack_m3 = pcell('via_stack', b_layer='Metal1', t_layer='Metal3')
for column in range(10):
    x0 = column * PITCH
    place(cs, x0, CAP_TOP - 26.4)
    box(TM1, x0 + 10.6, CAP_TOP - 1.0, x0 + 12.6, BELOW['held'] + 0.82)
    if column in (0, 9):
        # dummy top plate tied to the bottom plate through a raised piece of the plane
        place(stack_dummy, x0 + 11.6, BELOW['held'])
        box(M5, x0 + 11.29, CAP_TOP - 0.5, x0 + 11.91, BELOW['held'])
    else:
        place(stack_held, x0 + 11.6, BELOW['held'])
place(pcell('cmim', w='26u', l='26u'), 10 * PITCH, CAP_TOP - 26.6)
box(M5, -0.6, CAP_TOP - 27.2, 10 * PITCH + 26.6, CAP_TOP)

# bottom plates to vssa between every pair of columns, and a vssa shield between top plates,
# without which neighbouring held nodes coupled by 0.8 fF
for column in range(10):
    x = column * PITCH + 28.9
    place(stack_plane, x, BELOW['vssa'])
    place(stack_plane, x, BELOW['shield'])
    segments.setdefault('shield', []).append(x)
    box(M5, x - 0.35, CAP_TOP - 0.1, x + 0.35, BELOW['vssa'])
    shield_x = column * PITCH + 28.1
    box(TM1, shield_x - 0.82, CAP_TOP - 26.4, shield_x + 0.82, CAP_TOP - 0.2)
    for y in (CAP_TOP - 4.0, CAP_TOP - 13.2, CAP_TOP - 22.4):
        place(stack_dummy, shield_x, y)

# slots
PMOS_X = (2.6, 4.6, 6.6, 8.6, 10.6, 12.6)
NMOS_X = (15.8, 17.7, 19.6, 21.5, 23.4, 25.3)
for slot in range(1, 9):
    x0 = slot * PITCH
    tie('ntap1', x0 + 0.95, 'vdda', slot)
    box(NWELL, x0 + 0.3, -0.7, x0 + 14.3, 1.7)
    xsp, xdp, xrp, xgsp, xgdp, xgrp = (x0 + x for x in PMOS_X)
    xsn, xdn, xrn, xgsn, xgdn, xgrn = (x0 + x for x in NMOS_X)

    # store switch, held-side dummies and read switch
    mos('pmosHV', 1, 0.4, xsp, 'store_gate', 'in', 'held', slot)
    mos('pmosHV', 0.5, 0.4, xdp, 'dummy_gate', 'held', 'held', slot)
    mos('pmosHV', 0.3, 0.4, xrp, 'read_gate', 'held', 'bus', slot)
    mos('nmosHV', 1, 0.45, xsn, 'store', 'in', 'held', slot)
    mos('nmosHV', 0.5, 0.45, xdn, 'store_b', 'held', 'held', slot)
    mos('nmosHV', 0.3, 0.45, xrn, 'read', 'held', 'bus', slot)

    # pmos gate drivers between vhigh and vssa
    mos('pmosHV', 0.5, 0.4, xgsp, 'store', 'vhigh', 'store_gate', slot)
    mos('pmosHV', 0.5, 0.4, xgdp, 'store_b', 'vhigh', 'dummy_gate', slot)
    mos('pmosHV', 0.5, 0.4, xgrp, 'read', 'vhigh', 'read_gate', slot)
    mos('nmosHV', 0.5, 0.45, xgsn, 'store', 'vssa', 'store_gate', slot)
    mos('nmosHV', 0.5, 0.45, xgdn, 'store_b', 'vssa', 'dummy_gate', slot)
    mos('nmosHV', 0.5, 0.45, xgrn, 'read', 'vssa', 'read_gate', slot)
    tie('ptap1', x0 + 27.4, 'vssa', slot)

    for net, x in (('store_gate', 14.0), ('dummy_gate', 14.7), ('read_gate', 15.4)):
        link(slot, net, x0 + x, ABOVE[net], BELOW[net])

    # read_b drives nothing in this bank, so its pin is a bare piece of metal2
    segments.setdefault((slot, 'above', 'read_b'), []).extend([x0 + 20.0, x0 + 21.0])
    for net, pin in (('store', f'store{slot}'), ('store_b', f'store{slot}_b'), ('read', f'read{slot}'),
                     ('read_b', f'read{slot}_b')):
        label(pin, x0 + 20.5, ABOVE[net])
box(TGO, 30.3, -0.8, 8 * PITCH + 28.5, 2.0)

# bus reset switch and vhigh clamp
x0 = 10 * PITCH
COLUMN10_ABOVE = {'bus_reset': 2.3, 'bus_reset_b': 3.0, 'vref': 5.1}
COLUMN10_BELOW = dict(BELOW, vref=BELOW['store_gate'])
tie('ntap1', x0 + 0.95, 'vdda', 10)
box(NWELL, x0 + 0.3, -0.7, x0 + 4.4, 1.9)
mos('pmosHV', 1.2, 0.4, x0 + 2.6, 'bus_reset_b', 'bus', 'vref', 10, COLUMN10_ABOVE, COLUMN10_BELOW)
# clamp in its own well on vhigh
tie('ntap1', x0 + 7.35, 'vhigh', 10)
box(NWELL, x0 + 6.7, -0.7, x0 + 11.4, 4.7)
mos('pmosHV', 4, 1, x0 + 9.0, 'vref', 'vssa', 'vhigh', 10, COLUMN10_ABOVE, COLUMN10_BELOW)
mos('nmosHV', 0.6, 0.45, x0 + 13.5, 'bus_reset', 'bus', 'vref', 10, COLUMN10_ABOVE, COLUMN10_BELOW)
tie('ptap1', x0 + 16.0, 'vssa', 10)
link(10, 'vref', x0 + 12.2, COLUMN10_ABOVE['vref'], COLUMN10_BELOW['vref'])
box(TGO, x0 + 0.3, -0.8, x0 + 17.5, 4.9)
label('bus_reset', x0 + 14.07, COLUMN10_ABOVE['bus_reset'])
label('bus_reset_b', x0 + 3.14, COLUMN10_ABOVE['bus_reset_b'])
label('vref', x0 + 8.0, COLUMN10_BELOW['vref'])
# vhigh capacitor top plate
place(stack_held, x0 + 20.0, BELOW['vhigh'])
box(TM1, x0 + 19.0, CAP_TOP - 1.0, x0 + 21.0, BELOW['vhigh'] + 0.82)
segments.setdefault('vhigh', []).append(x0 + 20.0)

# vhigh pull-up, 200 um long, above the slots with well ties every 30 um
# its three connections come down between slots
LONG_X, LONG_Y = PITCH + 29.55, 8.0
place(pcell('pmosHV', w='0.3u', l='200u', ng='1'), LONG_X, LONG_Y)
box(NWELL, LONG_X - 0.62, LONG_Y - 0.62, LONG_X + 201.3, LONG_Y + 2.6)
for k in range(7):
    place(pcell('ntap1', w='1u', l='1u'), LONG_X + 30 * k, LONG_Y + 1.2)
place(pcell('ntap1', w='1u', l='1u'), LONG_X + 198.5, LONG_Y + 1.2)
box(M1, LONG_X + 0.08, LONG_Y + 2.0, LONG_X + 200.61, LONG_Y + 2.4)
box(M1, LONG_X + 200.45, LONG_Y, LONG_X + 200.61, LONG_Y + 2.1)
# source to vdda
vdda_x = 7 * PITCH + 29.7
place(stack_m3, vdda_x, LONG_Y + 2.2)
box(M3, vdda_x - 0.15, BELOW['vdda'], vdda_x + 0.15, LONG_Y + 2.2)
via2(vdda_x, BELOW['vdda'])
segments.setdefault('vdda', []).append(vdda_x)
# drain to vhigh
vhigh_x = LONG_X + 0.15
box(M1, vhigh_x - 0.08, LONG_Y - 1.0, vhigh_x + 0.08, LONG_Y + 0.01)
place(stack_m3, vhigh_x, LONG_Y - 1.0)
box(M3, vhigh_x - 0.15, BELOW['vhigh'], vhigh_x + 0.15, LONG_Y - 1.0)
via2(vhigh_x, BELOW['vhigh'])
# gate to vssa, contacted below the poly at mid length
gate_x = 4 * PITCH + 28.7
box(POLY, gate_x - 0.2, LONG_Y - 0.6, gate_x + 0.2, LONG_Y - 0.17)
box(CONT, gate_x - 0.08, LONG_Y - 0.46, gate_x + 0.08, LONG_Y - 0.3)
box(M1, gate_x - 0.15, LONG_Y - 0.53, gate_x + 1.3, LONG_Y - 0.23)
place(stack_m3, gate_x + 1.0, LONG_Y - 0.38)
box(M3, gate_x + 0.85, BELOW['vssa'], gate_x + 1.15, LONG_Y - 0.38)
via2(gate_x + 1.0, BELOW['vssa'])

# tracks
for key, xs in segments.items():
    if isinstance(key, str):
        y = BELOW[key]
        x1, x2 = TRACK_X
    else:
        local, side, net = key
        y = (COLUMN10_ABOVE if local == 10 else ABOVE)[net] if side == 'above' else \
            (COLUMN10_BELOW if local == 10 else BELOW)[net]
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
    box(M2, x1, y - 0.15, x2, y + 0.15)
for net in GLOBAL:
    if net != 'vhigh':
        label(net, TRACK_X[0] + 0.5, BELOW[net])

layout.write(sys.argv[1])
