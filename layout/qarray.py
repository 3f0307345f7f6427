import os

import pya

PR_GDS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds')

PITCH = 8600                     # device pitch, x and y
X0, Y0 = 3350, 3330              # centre of the lower-left npn
TOP = Y0 + 5 * PITCH + 3780      # top edge of the block
TRACK = 400                      # Metal2 track width
WIRE = 600                       # Metal3 trunk width
VIA = 190

# Track heights from a row centre
SLOT_C = (1800, 2600, 3400)     # collector stubs, upwards
SLOT_B = (-1800, -2600)         # base stubs, downwards

M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)


def _ring_nets():
    ring = [(c, 1) for c in range(2, 6)] + [(6, r) for r in range(1, 5)]
    ring += [(c, 5) for c in range(6, 2, -1)] + [(2, r) for r in range(5, 1, -1)]
    return {place: ('RA2', 'RB2')[k % 2] for k, place in enumerate(ring)}


def _devices():
    """(col, row) -> (kind, collector net, collector slot[, base net, base slot])."""
    devices = {}

    # Bottom row, with shorted dummies at the ends and the centre
    for col in range(9):
        devices[col, 0] = ('idle', 'C1', 0)
    for col in (0, 4, 8):
        devices[col, 0] = ('idle', 'VSS', 2)
    devices[3, 0] = ('diode', 'RA1', 1)
    devices[5, 0] = ('diode', 'RB1', 1)

    # Outer ring, A B A B A on every side; its side units leave slot 0 to ICORR
    for place, net in _ring_nets().items():
        devices[place] = ('diode', net, 0 if place[1] in (1, 5) and net == 'RA2' else 1)

    # Q2 around Q1
    for col in (3, 4, 5):
        for row in (2, 3, 4):
            devices[col, row] = ('unit', 'ICORR', 0, 'OUTN', 0)
    devices[4, 3] = ('unit', 'C1', 2, 'OUTP', 1)
    return devices


# Metal3 trunks, mirrored about the array axis
AXIS = X0 + 4 * PITCH
EDGE = 5 * PITCH // 2            # from the axis to the ties beside the array
TRUNKS = {
    'ICORR': [AXIS - PITCH // 2], 'C1': [AXIS - 1400], 'OUTP': [AXIS + 1400], 'OUTN': [AXIS + PITCH // 2],
    'RB2': [AXIS - EDGE, AXIS + EDGE], 'RA2': [AXIS - EDGE - 2900, AXIS + EDGE + 2900],
    'VSS': [AXIS - EDGE - 5800, AXIS + EDGE + 5800], 'RA1': [AXIS - EDGE - 8700], 'RB1': [AXIS + EDGE + 8700],
}
VSS_WIDTH = 1000


def draw_qarray(ly):
    block = ly.create_cell('dvbe_qarray')

    npn = ly.cell('npn13G2')
    if npn is None or npn.is_pcell_variant():
        kit = pya.Layout()
        kit.read(PR_GDS)
        npn = ly.create_cell('npn13G2')
        npn.copy_tree(kit.cell('npn13G2'))
    tie = ly.create_cell('ptap1', 'SG13_dev', {'w': '0.78u', 'l': '0.78u'})

    def box(layer, x1, y1, x2, y2):
        block.shapes(ly.layer(*layer)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(layer, x, y):
        box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def centre(col, row):
        return X0 + col * PITCH, Y0 + row * PITCH

    # DEVICES AND LOCAL STUBS
    tracks = {}
    for (col, row), (kind, c_net, c_slot, *base) in sorted(_devices().items()):
        x, y = centre(col, row)
        block.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(x, y)))

        if kind == 'diode':
            box(M1, x - 925, y - 1260, x - 685, y + 1250)     # base to collector
        if kind == 'idle':
            box(M1, x - 350, y - 1260, x + 350, y - 785)      # base to emitter

        ty = y + SLOT_C[c_slot]
        box(M1, x + 525, y + 1010, x + 925, ty + 200)
        via(V1, x + 725, ty)
        tracks.setdefault((ty, c_net), []).append(x + 725)
        if base:
            b_net, b_slot = base
            ty = y + SLOT_B[b_slot]
            box(M1, x - 975, ty - 200, x - 575, y - 1020)
            via(V1, x - 775, ty)
            tracks.setdefault((ty, b_net), []).append(x - 775)

    # SIGNAL TRACKS AND TRUNKS
    for (ty, net), xs in tracks.items():
        xs = xs + TRUNKS[net]
        box(M2, min(xs) - 200, ty - TRACK // 2, max(xs) + 200, ty + TRACK // 2)
        for tx in TRUNKS[net]:
            via(V2, tx, ty)
    lowest = {}
    for ty, net in tracks:
        lowest[net] = min(lowest.get(net, ty), ty)

    pins = {}
    for net, xs in TRUNKS.items():
        width = VSS_WIDTH if net == 'VSS' else WIRE
        bottom = Y0 - 785 if net == 'VSS' else lowest[net] - TRACK // 2
        for tx in xs:
            box(M3, tx - width // 2, bottom, tx + width // 2, TOP)
            pins.setdefault(net, []).append(pya.Box(tx - width // 2, TOP - 1000, tx + width // 2, TOP))

    # EMITTER STRAPS AND SUBSTRATE TIES
    for row in range(6):
        cols = range(9) if row == 0 else range(2, 7)
        y = centre(0, row)[1]
        left = min(centre(cols[0], 0)[0] - 925, TRUNKS['VSS'][0] - VSS_WIDTH // 2)
        right = max(centre(cols[-1], 0)[0] + 925, TRUNKS['VSS'][1] + VSS_WIDTH // 2)
        box(M2, left, y - 785, right, y + 770)
        for tx in TRUNKS['VSS']:
            for dx in (-250, 250):
                for dy in (-420, 0, 420):
                    via(V2, tx + dx, y + dy)
        for col in range(1, 9) if row == 0 else range(2, 8):
            gx = centre(col, row)[0] - PITCH // 2
            block.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(gx - 390, y - 390)))
            via(V1, gx, y)

    return block, pins
