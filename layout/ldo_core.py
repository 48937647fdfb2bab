import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_PYTHON = '/opt/pdk/ihp-sg13g2/libs.tech/klayout/python'
CACHE = os.path.join(ROOT, 'build', 'gds', 'pcells')

# LAYERS
ACTIV, GATPOLY, CONT, PSD, METAL1 = (1, 0), (5, 0), (6, 0), (14, 0), (8, 0)
NWELL, NBULAY, TGO = (31, 0), (32, 0), (44, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (
    (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0))
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL4_PIN = (50, 2)

# PITCHES
DEVICE_GAP = 1.0
WELL_GAP = 4.0          # separate wells are 1.8 um apart at least (NW.b1)
TIE_EVERY = 12.0        # keeps every N+ and P+ area well inside 20 um of a tie (LU.a, LU.b)
TRACK_PITCH = 2.0          # coupling between tracks at 0.7 um cost the loop 9 degrees at typ
TRUNK_SPACE = 3.0
# Nets that stay still at the loop's frequencies. Two other nets never run side by side on a channel
# or among the trunks: a quiet net or a grounded shield goes between them.
QUIET = {'vss', 'vin', 'nb', 'pb'}
SHIELD = None
# the fast pair's mirror nodes: their trunks come first, nearest the rows, as their devices sit at the
# right-hand end of their rows
NEAR_TRUNKS = ('gain_gm', 'gain_gn', 'gain_gp')
RES_PITCH = 2.0
WIDE_TRUNKS = {'vin': 1.5, 'vss': 1.5, 'vout': 1.5, 'gate': 1.0}   # the dump's and the gate's currents


# PCELLS
# The kit's PCells run under KLayout's own Python, one at a time, and each is written to its own GDS.

def run_pcells(job_file):
    sys.path.insert(0, PDK_PYTHON)
    sys.path.insert(0, os.path.join(PDK_PYTHON, 'pycell4klayout-api', 'source', 'python'))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    for item in json.load(open(job_file)):
        layout = pya.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(item['key'])
        device = layout.create_cell(item['pcell'], 'SG13_dev', item['params'])
        top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        layout.flatten(top.cell_index(), -1, True)
        layout.write(os.path.join(CACHE, item['key'] + '.gds'))


def pcell_key(pcell, params):
    text = '_'.join(f'{k}{v}' for k, v in sorted(params.items()))
    return pcell + '_' + re.sub(r'[^A-Za-z0-9]', 'p', text)


# NETLIST
# Devices, sizes and nets come from the blocks' own schematics, with nets renamed to the core's.

def read_subckts(path):
    subckts, current = {}, None
    for line in open(path):
        line = line.split('$')[0].strip()
        if not line or line.startswith('*'):
            continue
        words = line.split()
        if words[0].lower() == '.subckt':
            current = {'ports': words[2:], 'devices': {}}
            subckts[words[1]] = current
        elif words[0].lower() == '.ends':
            current = None
        elif current is not None and words[0][0] in 'Xx':
            nets = [w for w in words[1:] if '=' not in w]
            params = dict(w.split('=') for w in words[1:] if '=' in w)
            current['devices'][words[0][1:].upper()] = {
                'nets': nets[:-1], 'model': nets[-1], 'params': params}
    return subckts


def microns(value):
    return float(value.rstrip('u'))


def core_devices():
    core = read_subckts(os.path.join(ROOT, 'cells', 'ldo_core.spice'))['ldo_core']
    devices = {}
    for instance, entry in core['devices'].items():
        block = read_subckts(os.path.join(ROOT, 'cells', entry['model'] + '.spice'))[entry['model']]
        rename = dict(zip(block['ports'], entry['nets']))
        for name, device in block['devices'].items():
            nets = [rename.get(n, f'{instance.lower()}_{n}') for n in device['nets']]
            devices[f'{instance.upper()}.{name}'] = dict(device, nets=nets)
    return devices


# PLACEMENT
# Each block is a few rows. A row lists devices by name. 'dn' and 'dp' are dummy transistors of their
# neighbour's size (the one before, else the one after; 'dn+' and 'dp+' the one after), 'NAME/2' is half of a device drawn as two
# parallel parts, and a tuple (name, units) is a resistor cut into equal units in series.

BLOCKS = {
    'BIAS': [
        ('n', ['dn', 'MN2A', 'MN2B', 'MN1', 'MN2C', 'MN2D', 'dn', 'MS3', 'MS1']),
        ('p', ['dp', 'MP1', 'MP2', 'dp', 'MS2']),
        ('r', [('RS', 4)]),
    ],
    'EA': [
        ('n', ['dn', 'MIS1', 'MIR1', 'MIR2', 'MIS2', 'dn', 'dn', 'MT1', 'MT2', 'dn', 'MNC']),
        ('n', ['dn', 'MMD1', 'MME1', 'MMD2', 'MMO', 'MMD3', 'MME2', 'dn', 'NMO', 'NME1', 'NME2', 'MNN']),
        ('r', [('RMD1', 8), ('RME1', 8), ('RMD2', 8), ('RMO', 8), ('RMD3', 8), ('RME2', 8),
               ('RNN', 20), ('RPC', 2)]),
        ('p', ['dp', 'MPS1', 'MPR1', 'MPS2', 'MPR2', 'MPS3', 'MPR3', 'MPS4', 'MPR4', 'dp', 'MPN', 'MPC']),
        ('p', ['dp', 'MCS1', 'MCR', 'MCS2', 'MCE1', 'MCS3', 'MCE2', 'dp']),
    ],
    'GAIN': [
        ('n', ['MTN', 'MTX', 'MTF', 'MTG', 'dn+', 'MGP/2', 'MGM/2', 'MGM/2', 'MGP/2', 'dn', 'MNM', 'MNMO']),
        ('n', ['MC1', 'MND', 'MI2A', 'MI2B', 'MLS', 'MXR', 'MXM']),
        ('r', [('RC1', 7), ('RF', 1)]),
        ('p', ['dp', 'MC3A', 'MC3B', 'MC2', 'MC3C', 'MC3D', 'dp', 'MNDB', 'MTS', 'MPR']),
        ('p', ['MR', 'MRC', 'MLV', 'dp+', 'MPG', 'MPGO', 'MPM', 'MPMO', 'dp']),
    ],
    'DIS': [
        ('n', ['dn', 'MIS1', 'MIS2', 'MIS3', 'MIS4', 'MIS5', 'dn', 'MF', 'MD/2', 'MK/2', 'MK/2', 'MD/2']),
        ('n', ['dn', 'MA', 'MX', 'MFR', 'MXS', 'MKD', 'dn', 'MST', 'MB']),
        ('p', ['dp', 'MPX/2', 'MPK/2', 'MPK/2', 'MPX/2', 'dp', 'MLX', 'MLK', 'MAB', 'MSB', 'MPF', 'MPFO', 'MSF']),
    ],
}

# capacitors over the devices, in a column from the bottom left
CAPACITORS = [('DIS', 'CC1'), ('GAIN', 'CRX'), ('DIS', 'C0'), ('GAIN', 'CEA'), ('GAIN', 'CC2')]


DUMMIES = ('dn', 'dp', 'dn+', 'dp+')


def transistor(devices, block, entries, index):
    entry = entries[index]
    if entry in DUMMIES:
        order = list(range(index + 1, len(entries))) + list(range(index - 1, -1, -1))
        if index > 0 and entries[index - 1] not in DUMMIES and not entry.endswith('+'):
            order = [index - 1]
        size = next(entries[i] for i in order if entries[i] not in DUMMIES)
        device = dict(transistor(devices, block, entries, entries.index(size)))
        device['nets'] = ['vss' if entry.startswith('dn') else 'vin'] * 4
        return device
    name, _, parts = entry.partition('/')
    device = dict(devices[f'{block}.{name}'])
    if parts:
        params = dict(device['params'])
        params['w'] = f"{microns(params['w']) / int(parts):.3f}u"
        params['ng'] = str(max(1, int(params.get('ng', 1)) // int(parts)))
        device['params'] = params
    return device


def finger_count(width, schematic_fingers):
    count = max(schematic_fingers, math.ceil(width / 12.0))
    while abs(width / count * 100 - round(width / count * 100)) > 1e-6:
        count += 1
    return count


# DRAWING

def main(only):
    import gdstk

    devices = core_devices()
    core = read_subckts(os.path.join(ROOT, 'cells', 'ldo_core.spice'))['ldo_core']
    if only:
        name = core['devices'][only]['model']
        ports = core['devices'][only]['nets']
        blocks = {only: BLOCKS[only]}
    else:
        name, ports, blocks = 'ldo_core', core['ports'], BLOCKS
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    library.add(top)

    def box(layer, x0, y0, x1, y1, cell=top):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    # device geometry
    jobs, placements = {}, []

    def pcell(kind, params):
        key = pcell_key(kind, params)
        jobs[key] = {'key': key, 'pcell': kind, 'params': params}
        return key

    # ROWS
    # A terminal is (net, x, y) where its stub starts. Every stub rises on Metal2 to the row's own
    # channel above it, where each net has one Metal3 track.
    rows = []
    y_base = 0.0
    for block, block_rows in blocks.items():
        for kind, entries in block_rows:
            row = {'kind': kind, 'y': y_base, 'terminals': [], 'groups': [], 'height': 0.0, 'ties': []}
            x = 0.0
            last_tie = None
            well = None

            def tie(net):
                nonlocal x, last_tie
                if kind == 'n':
                    key = pcell('ptap1', {'w': '0.78u', 'l': '2u'})
                    width = 0.78
                else:
                    key = pcell('ntap1', {'w': '1u', 'l': '2u'})
                    width = 1.0
                placements.append((key, x, y_base))
                row['terminals'].append((net, x + width / 2, y_base + 1.7))
                row['ties'].append((net, x, width))
                x += width + DEVICE_GAP
                last_tie = x

            for index, entry in enumerate(entries):
                if isinstance(entry, tuple):
                    neighbours = [entries[i] if 0 <= i < len(entries) else None for i in (index - 1, index + 1)]
                    draw_resistor(entry, neighbours, devices, block, row, x, y_base, pcell, placements, box)
                    x = row['x_end']
                    continue
                device = transistor(devices, block, entries, index)
                drain, gate, source, body = device['nets']
                width = microns(device['params']['w'])
                length = microns(device['params']['l'])
                fingers = finger_count(width, int(device['params'].get('ng', 1)))
                finger = width / fingers
                if kind == 'p' and (well is None or well['body'] != body):
                    if well is not None:
                        x += WELL_GAP
                    well = {'body': body, 'x0': x, 'height': 0.0}
                    row['groups'].append(well)
                    tie(body)
                elif last_tie is None or x - last_tie > TIE_EVERY:
                    tie('vss' if kind == 'n' else body)
                model = 'nmosHV' if kind == 'n' else 'pmosHV'
                key = pcell(model, {'w': f'{width:.2f}u', 'l': f'{length:.2f}u', 'ng': fingers})
                placements.append((key, x, y_base))
                pitch = length + 0.38
                strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
                strips[0] -= 0.05
                strips[-1] += 0.05
                for i, strip_x in enumerate(strips):
                    row['terminals'].append((source if i % 2 == 0 else drain, strip_x, y_base + finger - 0.155))
                    box(METAL1, strip_x - 0.155, y_base + finger - 0.31, strip_x + 0.155, y_base + finger)
                # gate bar over every finger
                gate_xs = [x + 0.34 + length / 2 + i * pitch for i in range(fingers)]
                top_y = y_base + finger
                box(GATPOLY, x + 0.34, top_y + 0.18, x + 0.34 + length + (fingers - 1) * pitch, top_y + 0.48)
                for gate_x in gate_xs:
                    box(CONT, gate_x - 0.08, top_y + 0.25, gate_x + 0.08, top_y + 0.41)
                box(METAL1, gate_xs[0] - 0.13, top_y + 0.20, gate_xs[-1] + 0.13, top_y + 0.46)
                if kind == 'p':
                    box(PSD, x - 0.18, top_y, x + 0.48 + fingers * pitch, top_y + 0.58)
                row['terminals'].append((gate, gate_xs[len(gate_xs) // 2], top_y + 0.33))
                row['height'] = max(row['height'], finger + 0.5)
                x += 0.30 + fingers * pitch
                if well is not None:
                    well['x1'] = x
                    well['height'] = max(well['height'], finger)
                x += DEVICE_GAP
            row['x_end'] = x
            if kind in 'np':
                box(TGO, -0.7, y_base - 2.6, x, y_base + row['height'] + 0.3)
            # tie bar under the row, joined to the tie columns above it
            bars = []
            if kind == 'p':
                bars = [(g['x0'], g['x1']) for g in row['groups']]
            elif kind == 'n':
                bars = [(0.0, x - DEVICE_GAP)]
            for x0, x1 in bars:
                if kind == 'n':
                    key = pcell('ptap1', {'w': f'{x1 - x0:.2f}u', 'l': '0.78u'})
                    placements.append((key, x0, y_base - 1.6))
                else:
                    key = pcell('ntap1', {'w': f'{x1 - x0:.2f}u', 'l': '1u'})
                    placements.append((key, x0, y_base - 1.8))
                for net, x_tie, width in row['ties']:
                    if x0 <= x_tie <= x1:
                        box(METAL1, x_tie + 0.14, y_base - 1.0, x_tie + width - 0.14, y_base + 0.3)
                        if kind == 'p':
                            box(NBULAY, x_tie - 0.24, y_base - 2.04, x_tie + width + 0.24, y_base)
            for group in row['groups']:
                box(NWELL, group['x0'] - 0.62, y_base - 2.5, group['x1'] + 0.62, y_base + group['height'] + 0.9)
            rows.append(row)
            y_base = draw_channel(row, box) + 2.0

    # CAPACITORS
    # A MIM may cover 5625 um2 at most (MIM.g), so a larger one is cut along its width into parallel
    # units whose bottom plates touch.
    capacitors, y_cap = [], 0.0
    for block, capacitor in CAPACITORS:
        if block not in blocks:
            continue
        device = devices[f'{block}.{capacitor}']
        width, length = microns(device['params']['w']), microns(device['params']['l'])
        units = math.ceil(width * length / 5625.0)
        while abs(width / units * 200 - round(width / units * 200)) > 1e-6:
            units += 1
        unit = width / units
        key = pcell('cmim', {'w': f'{unit:.3f}u', 'l': f'{length:.2f}u'})
        for i in range(units):
            placements.append((key, i * (unit + 1.2), y_cap))
        size = units * unit + (units - 1) * 1.2
        capacitors.append((device['nets'][0], device['nets'][1], size, length, y_cap))
        y_cap += length + 4.0

    # TRUNKS
    # A net on more than one channel, on a capacitor or at a port gets a Metal4 trunk at the right.
    spans = {}
    for row in rows:
        for net, track_y, _ in row['tracks']:
            spans.setdefault(net, []).append(track_y)
    for top_net, bottom_net, size, length, y in capacitors:
        spans.setdefault(top_net, []).append(None)
        spans.setdefault(bottom_net, []).append(None)
    # how far each trunk must reach: its tracks, its plates' straps, and the top edge for a port
    reach = {net: [y for y in ys if y is not None] for net, ys in spans.items()}
    for top_net, bottom_net, size, length, y in capacitors:
        reach[top_net].append(y + length - 2.2)
        reach[bottom_net].append(y + 2.0)
    x_trunk = max([r['x_end'] for r in rows] + [c[2] for c in capacitors]) + 3.0
    trunks, widths, shields = {}, {}, []
    order = lambda n: (n not in NEAR_TRUNKS, n not in ports, n)
    trunk_nets = [n for n in sorted(spans, key=order) if len(spans[n]) > 1 or n in ports]
    for net in shielded(trunk_nets):
        width = WIDE_TRUNKS.get(net, 0.3)
        if net is SHIELD:
            shields.append(x_trunk + width / 2)
        else:
            widths[net] = width
            trunks[net] = x_trunk + width / 2
        x_trunk += width + TRUNK_SPACE
    y_top = max(y_base, y_cap)
    for net, x_trunk in trunks.items():
        # a trunk spans only its own tracks and straps: at full height the fast pair's mirror nodes
        # carried 80 fF each, 1 to 1.3 degrees of the margin at fast_cold
        y0 = min(reach[net]) - 0.5
        y1 = y_top if net in ports else max(reach[net]) + 0.5
        box(METAL4, x_trunk - widths[net] / 2, y0, x_trunk + widths[net] / 2, y1)
        for track_y in spans[net]:
            if track_y is None:
                continue
            box(METAL3, x_trunk - 0.15, track_y - 0.15, x_trunk + 0.15, track_y + 0.15)
            box(VIA3, x_trunk - 0.095, track_y - 0.095, x_trunk + 0.095, track_y + 0.095)
    # shield trunks, joined to the vss trunk by a Metal5 strap above the trunks
    if shields:
        joined = shields + [trunks['vss']]
        for x_shield in joined:
            box(METAL4, x_shield - 0.15, -2.0, x_shield + 0.15, y_top + 2.0)
            box(VIA4, x_shield - 0.095, y_top + 0.905, x_shield + 0.095, y_top + 1.095)
        box(METAL5, min(joined) - 0.3, y_top + 0.5, max(joined) + 0.3, y_top + 1.5)
    for row in rows:
        for net, track_y, shield in row['tracks']:
            if net in trunks:
                x0 = row['track_x0'][SHIELD if shield else net]
                box(METAL3, x0, track_y - 0.15, trunks[net] + 0.15, track_y + 0.15)

    # plates to their trunks: the bottom plate on Metal5, the top plate on TopMetal1
    for top_net, bottom_net, size, length, y in capacitors:
        x_bottom, x_top = trunks[bottom_net], trunks[top_net]
        box(METAL5, size, y + 1.0, x_bottom + 0.5, y + 3.0)
        box(VIA4, x_bottom - 0.095, y + 1.905, x_bottom + 0.095, y + 2.095)
        band = y + length - 2.2
        box(TOPMETAL1, 0.4, band - 1.2, x_top + 1.0, band + 1.2)
        box(TOPVIA1, x_top - 0.21, band - 0.21, x_top + 0.21, band + 0.21)
        box(METAL5, x_top - 0.5, band - 0.5, x_top + 0.5, band + 0.5)
        box(VIA4, x_top - 0.095, band - 0.095, x_top + 0.095, band + 0.095)

    # PORTS
    for net in ports:
        if net in trunks:
            x_trunk = trunks[net]
            box(METAL4_PIN, x_trunk - 0.15, y_top - 2.0, x_trunk + 0.15, y_top)
            top.add(gdstk.Label(net, (x_trunk, y_top - 1.0), layer=METAL4_PIN[0], texttype=METAL4_PIN[1]))

    # PCELLS PLACED
    os.makedirs(CACHE, exist_ok=True)
    missing = [job for key, job in jobs.items() if not os.path.exists(os.path.join(CACHE, key + '.gds'))]
    if missing:
        job_file = os.path.join(CACHE, 'jobs.json')
        json.dump(missing, open(job_file, 'w'))
        python = os.environ.get('PYTHON_EXE', '/opt/eda/bin/python3')
        subprocess.run([python, os.path.abspath(__file__), '--pcells', job_file], check=True)
    cells = {}
    for key in jobs:
        source = gdstk.read_gds(os.path.join(CACHE, key + '.gds'))
        cell = next(c for c in source.cells if c.name == key)
        cell.remove(*cell.labels)
        cells[key] = cell
        library.add(cell)
    for key, x, y in placements:
        top.add(gdstk.Reference(cells[key], (x, y)))

    os.makedirs(os.path.join(ROOT, 'build', 'gds'), exist_ok=True)
    library.write_gds(os.path.join(ROOT, 'build', 'gds', name + '.gds'))


def resistor_unit(devices, block, entry):
    device = devices[f'{block}.{entry[0]}']
    return device['model'], microns(device['params']['w']), microns(device['params']['l']) / entry[1]


def draw_resistor(entry, neighbours, devices, block, row, x, y_base, pcell, placements, box):
    name, units = entry
    device = devices[f'{block}.{name}']
    first, second = device['nets'][0], device['nets'][1]
    model, width, unit = resistor_unit(devices, block, entry)
    key = pcell(model, {'w': f'{width:.2f}u', 'l': f'{unit:.3f}u', 'b': 0})
    pad = 0.28
    # dummies where the neighbour is not a unit of the same kind
    same = [n is not None and resistor_unit(devices, block, n) == (model, width, unit) for n in neighbours]
    columns = ['dummy'] * (not same[0]) + list(range(units)) + ['dummy'] * (not same[1])
    if not same[0] and x > 0:
        x += WELL_GAP
    for i, column in enumerate(columns):
        x_unit = x + i * RES_PITCH
        placements.append((key, x_unit, y_base))
        center = x_unit + width / 2
        bottom, top = y_base - pad, y_base + unit + pad
        if column == 'dummy':
            box(METAL1, x_unit + width + 0.2, bottom - 0.13, x_unit + width + 0.5, top + 0.13)
            box(METAL1, x_unit + 0.02, bottom - 0.13, x_unit + width + 0.5, bottom + 0.13)
            box(METAL1, x_unit + 0.02, top - 0.13, x_unit + width + 0.5, top + 0.13)
            row['terminals'].append(('vss', center, top))
            continue
        if column < units - 1:
            link = top if column % 2 == 0 else bottom
            box(METAL1, center, link - 0.13, center + RES_PITCH, link + 0.13)
        if column == 0:
            row['terminals'].append((first, x_unit + 0.25, bottom))
        if column == units - 1:
            row['terminals'].append((second, x_unit + 0.75, top if units % 2 else bottom))
    row['height'] = max(row['height'], unit + 0.5)
    row['x_end'] = x + len(columns) * RES_PITCH + DEVICE_GAP


def shielded(nets):
    """The nets in order, with a quiet net or a SHIELD slot between any two others."""
    quiet = [n for n in nets if n in QUIET]
    slots = []
    for net in (n for n in nets if n not in QUIET):
        if slots and slots[-1] is not SHIELD and slots[-1] not in QUIET:
            slots.append(quiet.pop(0) if quiet else SHIELD)
        slots.append(net)
    return quiet + slots


def draw_channel(row, box):
    slots = shielded(sorted({t[0] for t in row['terminals']}))
    channel_y = row['y'] + row['height'] + 1.0
    row['tracks'] = [(net, channel_y + 0.5 + i * TRACK_PITCH) for i, net in enumerate(slots)]
    row['track_x0'] = {}
    track_of = {net: y for net, y in row['tracks'] if net is not SHIELD}
    xs = {}
    for net, x, y in row['terminals']:
        track_y = track_of[net]
        box(METAL1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(METAL2, x - 0.1, y - 0.155, x + 0.1, track_y + 0.155)
        box(VIA2, x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
        xs.setdefault(net, []).append(x)
    for net, positions in xs.items():
        track_y = track_of[net]
        row['track_x0'][net] = min(positions) - 0.15
        box(METAL3, min(positions) - 0.15, track_y - 0.15, max(positions) + 0.15, track_y + 0.15)
    # a shield runs the channel's length on Metal3 and is taken to the vss trunk
    row['track_x0'][SHIELD] = min(row['track_x0'].values())
    row['tracks'] = [('vss' if net is SHIELD else net, y, net is SHIELD) for net, y in row['tracks']]
    return channel_y + 0.5 + len(slots) * TRACK_PITCH


if __name__ == '__main__':
    if len(sys.argv) > 2 and sys.argv[1] == '--pcells':
        run_pcells(sys.argv[2])
    else:
        # with a block's name (bias, ea, gain, dis) only that block is drawn, as its own cell
        main(sys.argv[1].upper() if len(sys.argv) > 1 else None)
