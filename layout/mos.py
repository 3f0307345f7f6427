import pya

LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
          'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'NWell': (31, 0), 'ThickGateOx': (44, 0)}
PINS = ['VDD', 'VSS', 'VBP', 'VBPC', 'C1', 'T', 'ICORR', 'OUTP', 'OUTN', 'RA1', 'RB1', 'RA2', 'RB2', 'vbn']

TRACK = 300            # Metal2 track and via pad width
TRACK_PITCH = 600
COLUMN_PITCH = 1300    # pin columns on even slots, inner nets on odd ones
PIN_WIDTH = 600
PIN_HEIGHT = 1000
DEVICE_GAP = 300       # implants and wells of neighbours overlap
TIE_GAP = 1000
ROW_GAP = 1000
WELL_GAP = 2000        # extra clearance below the PMOS well


def pmos(finger, length, strips, gates):
    return ('pmosHV', finger, length, tuple(strips.split()), tuple(gates.split()))


def nmos(finger, length, strips, gates):
    return ('nmosHV', finger, length, tuple(strips.split()), tuple(gates.split()))


NTAP = ('ntap1', 'VDD')
PTAP = ('ptap1', 'VSS')


def rows():
    pair_a = pmos(2500, 1000, 'tail1 da1 tail1 db1 tail1 db1 tail1 da1 tail1', 'C1 C1 T T T T C1 C1')
    pair_b = pmos(2500, 1000, 'tail2 da2 tail2 db2 tail2 db2 tail2 da2 tail2',
                  'ICORR ICORR OUTN OUTN OUTN OUTN ICORR ICORR')
    tail_dummy = pmos(4000, 8000, 'VDD VDD', 'VDD')
    mirror_dummy = pmos(2000, 8000, 'VDD VDD', 'VDD')
    follower = 'VDD {0} VDD {0} VDD {0} VDD {0}'

    # Rows run bottom to top, and an integer in a row is extra space in nm.
    return [
        # SINKS AND BIAS DIODE
        [PTAP, nmos(2000, 4000, 'OUTP VSS OUTP VSS OUTP VSS', 'vbn ' * 5), PTAP,
         nmos(500, 4000, 'vbn VSS', 'vbn'), PTAP,
         nmos(2000, 4000, 'VSS OUTN VSS OUTN VSS', 'vbn ' * 4), PTAP],
        # FOLLOWERS AND REPLICA LOADS
        [PTAP, nmos(5000, 1000, 'OUTP ' + follower.format('OUTP'), 'db1 ' * 8),
         nmos(5000, 1000, 'RA1 da1 RA1', 'da1 da1'), nmos(5000, 1000, 'RB1 db1 RB1', 'db1 db1'), PTAP,
         nmos(5000, 1000, 'RB2 db2 RB2', 'db2 db2'), nmos(5000, 1000, 'RA2 da2 RA2', 'da2 da2'),
         nmos(5000, 1000, 'OUTN ' + follower.format('OUTN'), 'db2 ' * 8), PTAP],
        # INPUT PAIRS, INTERDIGITATED
        [NTAP, pair_a, 6000, NTAP, 6000, pair_b, NTAP],
        # TAILS AND SINK BIAS
        [NTAP, tail_dummy, pmos(4000, 8000, 'VDD tail1', 'VBP'), pmos(4000, 8000, 'VDD tail2', 'VBP'), NTAP,
         pmos(1000, 8000, 'VDD sb', 'VBP'), NTAP,
         pmos(4000, 8000, 'tail2 VDD', 'VBP'), pmos(4000, 8000, 'tail1 VDD', 'VBP'), tail_dummy, NTAP],
        # MIRROR, COMMON CENTROID
        [NTAP, mirror_dummy, pmos(2000, 8000, 'VDD s1', 'VBP'), pmos(2000, 8000, 'VDD s2', 'VBP'),
         pmos(2000, 8000, 'VDD s3', 'VBP'), NTAP, pmos(2000, 8000, 's3 VDD', 'VBP'),
         pmos(2000, 8000, 's2 VDD', 'VBP'), pmos(2000, 8000, 's1 VDD', 'VBP'), mirror_dummy, NTAP],
        # CASCODES
        [NTAP, pmos(4000, 2000, 's1 C1', 'VBPC'), 4000, pmos(4000, 2000, 's3 T', 'VBPC'), 4000, NTAP, 4000,
         pmos(1000, 2000, 'sb vbn', 'VBPC'), 4000, pmos(4000, 2000, 'ICORR s2', 'VBPC'), NTAP],
    ]


def draw_mos(ly):
    top = ly.create_cell('dvbe_mos')
    layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
    cells = {}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(pya.Box(x1, y1, x2, y2))

    def square(name, x, y, half):
        box(name, x - half, y - half, x + half, y + half)

    def cell_of(item):
        if item not in cells:
            if item[0] in ('ntap1', 'ptap1'):
                params = {'w': '0.78u', 'l': '0.78u'}
            else:
                _, finger, length, _, gates = item
                params = {'w': '%gu' % (finger * len(gates) / 1000), 'l': '%gu' % (length / 1000),
                          'ng': len(gates)}
            cells[item] = ly.create_cell(item[0], 'SG13_dev', params)
        return cells[item]

    def extent(item, name):
        return pya.Region(cell_of(item).begin_shapes_rec(layer[name])).bbox()

    # PLACEMENT ALONG EACH ROW
    placed = []
    for row in rows():
        x, items = 0, []
        for item in row:
            if isinstance(item, int):
                x += item
                continue
            if items:
                x += DEVICE_GAP if item[0] == items[-1][0][0] and item[0] != 'ntap1' else TIE_GAP
            items.append((item, x))
            x += extent(item, 'Activ').width()
        shift = -(x // 10) * 5
        placed.append([(item, dx + shift) for item, dx in items])

    def terminals(item, x, y):
        if item[0] in ('ntap1', 'ptap1'):
            metal = extent(item, 'Metal1')
            return [(x + metal.center().x, y + metal.bottom, item[1])]

        # The kit puts strip i at 70 + i (l + 380) and gate i at 340 + i (l + 380). Gates are
        # contacted 300 nm past the active's top edge, and every terminal leaves upwards.
        _, finger, length, strips, gates = item
        pitch = length + 380
        ends = [(x + 150 + i * pitch, y + finger // 2, net) for i, net in enumerate(strips)]
        return ends + [(x + 340 + length // 2 + i * pitch, y + finger + 230, net) for i, net in enumerate(gates)]

    # COLUMN PER NET
    spread = {}
    for row in placed:
        for item, x in row:
            for tx, _, net in terminals(item, x, 0):
                spread.setdefault(net, []).append(tx)
    column = {}
    for parity, group in ((0, [n for n in spread if n in PINS]), (1, [n for n in spread if n not in PINS])):
        slot = None
        for net in sorted(group, key=lambda n: sum(spread[n]) / len(spread[n])):
            ideal = round((sum(spread[net]) / len(spread[net]) / COLUMN_PITCH - parity) / 2)
            slot = ideal if slot is None else max(ideal, slot + 1)
            column[net] = (2 * slot + parity) * COLUMN_PITCH

    # ROWS AND THEIR CHANNELS
    y, reach, well = 0, {}, pya.Box()
    for row in placed:
        if well.empty() and any(item[0] == 'pmosHV' for item, _ in row):
            y += WELL_GAP
        ends = []
        for item, x in row:
            top.insert(pya.CellInstArray(cell_of(item).cell_index(), pya.Trans(x, y)))
            if item[0] == 'pmosHV' or item == NTAP:
                well += cell_of(item).bbox().moved(x, y)
            ends += terminals(item, x, y)
            if item[0] in ('pmosHV', 'nmosHV'):
                _, finger, length, _, gates = item
                for i in range(len(gates)):
                    left = x + 340 + i * (length + 380)
                    box('GatPoly', left, y + finger, left + length, y + finger + 530)
                    square('Cont', left + length // 2, y + finger + 380, 80)
        channel = max(end[1] for end in ends) + 700

        # Nets whose spans do not overlap share a track.
        spans = {}
        for tx, _, net in ends:
            low, high = spans.get(net, (column[net], column[net]))
            spans[net] = (min(low, tx), max(high, tx))
        tracks, lane = [], {}
        for net in sorted(spans, key=lambda n: spans[n][0]):
            free = [t for t, right in enumerate(tracks) if right + 1000 < spans[net][0]]
            lane[net] = free[0] if free else len(tracks)
            tracks[lane[net]:lane[net] + 1] = [spans[net][1]]

        # TRACKS, STUBS AND VIAS
        for net, (left, right) in spans.items():
            ty = channel + lane[net] * TRACK_PITCH
            half = PIN_WIDTH // 2 if net in PINS else TRACK // 2
            box('Metal2', left - half, ty - TRACK // 2, right + half, ty + TRACK // 2)
            square('Via2', column[net], ty, 95)
            low, high = reach.get(net, (ty, ty))
            reach[net] = (min(low, ty), max(high, ty))
        for tx, ty, net in ends:
            track = channel + lane[net] * TRACK_PITCH
            box('Metal1', tx - TRACK // 2, ty, tx + TRACK // 2, track + TRACK // 2)
            square('Via1', tx, track, 95)
        y = channel + len(tracks) * TRACK_PITCH + ROW_GAP

    # WELL AND THICK OXIDE
    box('NWell', well.left - 500, well.bottom - 500, well.right + 500, well.top + 500)
    oxide = top.bbox()
    box('ThickGateOx', oxide.left, oxide.bottom, oxide.right, oxide.top)

    # COLUMNS UP TO THE PINS
    edge = top.bbox().top + PIN_HEIGHT
    pins = {}
    for net, (low, high) in reach.items():
        half = PIN_WIDTH // 2 if net in PINS else TRACK // 2
        box('Metal3', column[net] - half, low - TRACK // 2, column[net] + half,
            edge if net in PINS else high + TRACK // 2)
        if net in PINS:
            pins[net] = [pya.Box(column[net] - half, edge - PIN_HEIGHT, column[net] + half, edge)]
    return top, pins
