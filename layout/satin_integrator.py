import os
import sys

kit = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [kit, kit + '/pycell4klayout-api/source/python']
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('satin_integrator')


def layer(number, datatype=0):
    return layout.layer(number, datatype)


POLY, CONT, M1, V1, M2, V2, M3 = layer(5), layer(6), layer(8), layer(19), layer(10), layer(29), layer(30)
NWELL, THICK_OXIDE, M5, TM1 = layer(31), layer(44), layer(67), layer(126)
TRACK = 0.9


def snap(value):
    return round(value / 0.005) * 0.005


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(text, target, x, y):
    top.shapes(target).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def pcell(name, **params):
    return layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})


def shapes_of(cell, target):
    found = []
    it = cell.begin_shapes_rec(target)
    while not it.at_end():
        found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return sorted(found, key=lambda b: b.left)


def via(cut, lower, upper, x, y):
    box(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# metal3 spines, one a net: inn and ref at the two edges, the controls between Cf and Cd
spine_x = {'inn': -5, 'fb': 3.8, 'tail': 8, 'pd_out': 10, 'pd_mir': 12, 'mir': 14, 'ns_mir': 16, 'ns_out': 18,
           'vcn': 20, 'vcp': 22, 'reset': 38.5, 'reset_b': 39.5, 'sleep': 40.5, 'sleep_b': 41.5,
           'vref': 43, 'ref': 50.1, 'vssa': 52, 'out': 53}
spine_y = {net: [] for net in spine_x}


def row(bottom, items, sd_nets, gate_nets, x0=0.0, gap=1.2):
    """Place devices left to right, each source and drain strip wired down to a metal2 track of its net
    under the row, each gate through a poly bar up to a track over the row; tracks reach their spines."""
    y0 = bottom + 0.4 + TRACK * len(sd_nets)
    sd_y = {net: y0 - 0.8 - TRACK * k for k, net in enumerate(sd_nets)}
    sd_pins = {net: [] for net in sd_nets}
    gate_pins = {net: [] for net in gate_nets}
    devices, x, left = [], x0, x0
    for kind, *args in items:
        if kind == 'at':
            x = args[0]
        elif kind in ('ptap', 'ntap'):
            width = 0.78 if kind == 'ptap' else 1.0
            place(pcell('ptap1') if kind == 'ptap' else pcell('ntap1', w='1u', l='1u'), x, y0)
            net, cx = args[0], x + width / 2
            box(M1, cx - 0.25, sd_y[net] - 0.145, cx + 0.25, y0 + 0.5)
            via(V1, M1, M2, cx, sd_y[net])
            sd_pins[net].append(cx)
            x += width + gap
        else:
            w, l, ng, strip_nets, gate = args
            cell = pcell('pmosHV' if kind == 'pmos' else 'nmosHV', w=f'{w}u', l=f'{l}u', ng=ng)
            place(cell, x, y0)
            strips = [b.moved(db.DVector(x, y0)) for b in shapes_of(cell, M1)]
            gates = [b.moved(db.DVector(x, y0)) for b in shapes_of(cell, POLY) if b.height() > 0.5]
            for k, strip in enumerate(strips):
                net = strip_nets[k % len(strip_nets)]
                box(M1, strip.left, sd_y[net] - 0.145, strip.right, y0)
                via(V1, M1, M2, strip.center().x, sd_y[net])
                sd_pins[net].append(strip.center().x)
            devices.append((w / ng, gates, gate))
            x = strips[-1].right + 0.07 + gap
    right = x - gap

    # gate bars, one contact a finger, and a stub up to the gate track
    height = max(finger for finger, _, _ in devices)
    gate_y = {net: y0 + height + 1.3 + TRACK * k for k, net in enumerate(gate_nets)}
    for finger, gates, net in devices:
        bar = y0 + finger
        box(POLY, gates[0].left, bar + 0.17, gates[-1].right, bar + 0.58)
        for g in gates:
            box(CONT, g.center().x - 0.08, bar + 0.30, g.center().x + 0.08, bar + 0.46)
        box(M1, gates[0].left, bar + 0.25, gates[-1].right, bar + 0.51)
        gx = gates[len(gates) // 2].center().x
        box(M1, gx - 0.15, bar + 0.25, gx + 0.15, gate_y[net] + 0.145)
        via(V1, M1, M2, gx, gate_y[net])
        gate_pins[net].append(gx)

    centres = {}
    for track_y, pins in ((sd_y, sd_pins), (gate_y, gate_pins)):
        for net, ty in track_y.items():
            xs = pins[net]
            if net in spine_x:
                xs = xs + [spine_x[net]]
                via(V2, M2, M3, spine_x[net], ty)
                spine_y[net].append(ty)
            box(M2, min(xs) - 0.2, ty - 0.2, max(xs) + 0.2, ty + 0.2)
            centres[net] = ((min(xs) + max(xs)) / 2, ty)
    return {'left': left, 'right': right, 'active': (y0, y0 + height), 'centres': centres,
            'top': y0 + height + 0.8 + TRACK * len(gate_nets)}


def well(*rows):
    box(NWELL, min(r['left'] for r in rows) - 0.62, min(r['active'][0] for r in rows) - 0.62,
        max(r['right'] for r in rows) + 0.62, max(r['active'][1] for r in rows) + 0.62)


# nmos cascodes, the mirror interdigitated ABBA, and the vcn diode
mirror_a = ('nmos', 10, 1, 1, ['vssa', 'ns_mir'], 'mir')
mirror_b = ('nmos', 10, 1, 1, ['ns_out', 'vssa'], 'mir')
row_n = row(0.0, [
    ('ptap', 'vssa'), ('nmos', 80, 0.5, 8, ['ns_mir', 'mir'], 'vcn'), ('nmos', 80, 0.5, 8, ['ns_out', 'out'], 'vcn'),
    ('ptap', 'vssa'), mirror_a, mirror_b, mirror_b[:4] + (['vssa', 'ns_out'], 'mir'),
    mirror_a[:4] + (['ns_mir', 'vssa'], 'mir'), ('ptap', 'vssa'), ('nmos', 1, 4, 1, ['vssa', 'vcn'], 'vcn'),
    ('ptap', 'vssa')],
    ['vssa', 'ns_mir', 'ns_out', 'mir', 'out', 'vcn'], ['vcn', 'mir'], x0=5.0)

# input pair common-centroid in two rows (A on inn, B on ref), the pmos cascodes beside it, one well on tail
pair_a = ('pmos', 100, 0.45, 5, ['tail', 'pd_out'], 'inn')
pair_b = ('pmos', 100, 0.45, 5, ['tail', 'pd_mir'], 'ref')
row_b = row(row_n['top'] + 2.5, [
    ('ntap', 'tail'), pair_b, pair_a, pair_a, pair_b, ('ntap', 'tail'),
    ('pmos', 80, 0.5, 8, ['pd_mir', 'mir'], 'vcp'), ('pmos', 80, 0.5, 8, ['pd_out', 'out'], 'vcp'), ('ntap', 'tail')],
    ['tail', 'pd_out', 'pd_mir', 'mir', 'out'], ['inn', 'ref', 'vcp'], x0=4.0, gap=1.0)
row_a = row(row_b['top'] + 1.0, [('ntap', 'tail'), pair_a, pair_b, pair_b, pair_a, ('ntap', 'tail')],
            ['tail', 'pd_out', 'pd_mir'], ['inn', 'ref'], x0=4.0, gap=1.0)
well(row_a, row_b)

# tail in two halves around a well tie, cascode bias sources and the pmos halves of the switches
tail_half = ('pmos', 60, 2, 6, ['vdda', 'tail'], 'vbp')
row_t = row(row_a['top'] + 2.5, [
    ('ntap', 'vdda'), ('pmos', 1, 0.4, 1, ['inn', 'fb'], 'reset_b'), ('at', 4.7), tail_half, ('ntap', 'vdda'),
    tail_half, ('pmos', 3, 2, 1, ['vdda', 'vcp'], 'vbp'), ('pmos', 2, 2, 1, ['vdda', 'vcn'], 'vbp'),
    ('at', 46.0), ('pmos', 0.5, 0.4, 1, ['out', 'vref'], 'sleep_b'), ('pmos', 1, 0.4, 1, ['vref', 'ref'], 'reset_b'),
    ('ntap', 'vdda')],
    ['vdda', 'tail', 'vcp', 'vcn', 'inn', 'fb', 'out', 'vref', 'ref'], ['vbp', 'reset_b', 'sleep_b'])
well(row_t)

# nmos halves of the switches and the sleep pull-downs
row_s = row(row_t['top'] + 1.5, [
    ('ptap', 'vssa'), ('nmos', 1, 0.45, 1, ['inn', 'fb'], 'reset'),
    ('at', 9.0), ('nmos', 0.5, 0.45, 1, ['tail', 'out'], 'sleep'),
    ('at', 19.0), ('nmos', 1, 0.45, 1, ['vcn', 'vssa'], 'sleep'), ('ptap', 'vssa'),
    ('at', 46.0), ('nmos', 0.5, 0.45, 1, ['out', 'vref'], 'sleep'), ('nmos', 1, 0.45, 1, ['vref', 'ref'], 'reset'),
    ('ptap', 'vssa')],
    ['inn', 'fb', 'vssa', 'vcn', 'tail', 'out', 'vref', 'ref'], ['reset', 'sleep'])

rows = (row_n, row_b, row_a, row_t, row_s)
box(THICK_OXIDE, min(r['left'] for r in rows) - 1.0, row_n['active'][0] - 1.0,
    max(r['right'] for r in rows) + 1.0, row_s['active'][1] + 1.0)

# Cf and Cd side by side in one orientation, each top plate taken from its lower left corner
cap_y = row_s['top'] + 3.0
cf_x, cd_x = 0.0, 52.0
place(pcell('cmim', w='34.59u', l='34.59u'), cf_x, cap_y)
place(pcell('cmim', w='37.36u', l='37.36u'), cd_x, cap_y)
top_stack = pcell('via_stack', b_layer='Metal3', t_layer='TopMetal1')
bottom_stack = pcell('via_stack', b_layer='Metal3', t_layer='Metal5')

place(top_stack, spine_x['inn'], cap_y + 2.0)
box(TM1, spine_x['inn'] - 0.82, cap_y + 1.18, cf_x + 2.0, cap_y + 2.82)
spine_y['inn'].append(cap_y + 2.0)

place(top_stack, spine_x['ref'], cap_y + 2.0)
box(TM1, spine_x['ref'] - 0.82, cap_y + 1.18, cd_x + 2.0, cap_y + 2.82)
spine_y['ref'].append(cap_y + 2.0)

place(bottom_stack, spine_x['fb'], cap_y - 1.5)
box(M5, spine_x['fb'] - 0.35, cap_y - 1.81, spine_x['fb'] + 0.35, cap_y)
spine_y['fb'].append(cap_y - 1.5)

# output load under Cd, the two bottom plates joined on metal5
cout_x, cout_y = 55.0, cap_y - 2.2 - 22.4
place(pcell('cmim', w='22.4u', l='22.4u'), cout_x, cout_y)
box(M5, cout_x, cout_y + 22.4, cout_x + 8.0, cap_y)
place(top_stack, spine_x['out'], cout_y + 16.0)
box(TM1, spine_x['out'] - 0.82, cout_y + 15.18, cout_x + 2.0, cout_y + 16.82)
spine_y['out'].append(cout_y + 16.0)
place(bottom_stack, spine_x['vssa'], cout_y + 4.0)
box(M5, spine_x['vssa'] - 0.35, cout_y + 3.69, cout_x, cout_y + 4.31)
spine_y['vssa'].append(cout_y + 4.0)

# vcp resistor, 671 um in ten pieces joined at alternate ends, both ends at the bottom
piece = 67.1
res_x, res_y = 56.0, -0.5
res = pcell('rppd', w='0.5u', l=f'{piece}u')
for k in range(10):
    place(res, res_x + 2.0 * k, res_y)
for k in range(9):
    x = res_x + 2.0 * k
    y = res_y + piece + 0.13 if k % 2 == 0 else res_y - 0.43
    box(M1, x + 0.02, y, x + 2.48, y + 0.3)
for net, x, drop in (('vcp', res_x, 0.8), ('vssa', res_x + 18.0, 2.0)):
    ty = res_y - 0.43 - drop
    box(M1, x + 0.02, ty - 0.2, x + 0.48, res_y - 0.13)
    via(V1, M1, M2, x + 0.25, ty)
    box(M2, spine_x[net] - 0.2, ty - 0.2, x + 0.45, ty + 0.2)
    via(V2, M2, M3, spine_x[net], ty)
    spine_y[net].append(ty)

# controls leave at the top edge
top_edge = cap_y + 37.36 + 1.0
for net in ('reset', 'reset_b', 'sleep', 'sleep_b'):
    spine_y[net].append(top_edge)

for net, ys in spine_y.items():
    box(M3, spine_x[net] - 0.2, min(ys) - 0.2, spine_x[net] + 0.2, max(ys) + 0.2)

# ports
for net in ('inn', 'ref', 'fb', 'out', 'vref', 'vssa', 'reset', 'reset_b', 'sleep', 'sleep_b'):
    label(net, layer(30, 25), spine_x[net], max(spine_y[net]))
label('vbp', layer(10, 25), *row_t['centres']['vbp'])
label('vdda', layer(10, 25), *row_t['centres']['vdda'])

layout.write(sys.argv[1])
