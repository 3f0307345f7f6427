import os
import sys

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
sys.path += [os.path.join(KIT, 'libs.tech/klayout/python'),
             os.path.join(KIT, 'libs.tech/klayout/python/pycell4klayout-api/source/python')]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCells as SG13_dev

from mos import draw_mos  # noqa: E402
from qarray import draw_qarray  # noqa: E402
from rcap import draw_caps, draw_r3  # noqa: E402

M3, V3, M4 = (30, 0), (49, 0), (50, 0)
TEXT3 = (30, 25)

# schematic names of the nets that the blocks call by their pin names
NET_NAMES = {'C1': 'c1', 'T': 't', 'RA1': 'ra1', 'RB1': 'rb1', 'RA2': 'ra2', 'RB2': 'rb2', 'VBN': 'vbn'}
WIDE = {'VDD', 'VSS'}


def assemble(ly, bottom, top_row, gap=3000):
    core = ly.create_cell('dvbe_core')
    layer = {k: ly.layer(*v) for k, v in dict(M3=M3, V3=V3, M4=M4, T3=TEXT3).items()}

    # BOTTOM ROW, TOP EDGES AT Y = 0
    placed, drops_up = [], []
    x = 0
    for cell, pins in bottom:
        b = cell.bbox()
        trans = pya.Trans(x - b.left, -b.top)
        placed.append((cell, trans))
        drops_up += [(net, box.transformed(trans)) for net, boxes in pins.items() for box in boxes]
        x += b.width() + gap

    # CHANNEL TRACKS
    nets = sorted({n for n, _ in drops_up} | {n for _, p in top_row for n in p}, key=lambda n: (n not in WIDE, n))
    track, y = {}, 2200
    for net in nets:
        width = 2000 if net in WIDE else 600
        track[net] = (y, y + width)
        y += width + 800
    channel_top = y + 1400

    def stubs_for(offset):
        stubs = [(net, pin, 'up', pya.Box(pin.center().x - 300, 500, pin.center().x + 300, track[net][1])) for net, pin in drops_up]
        x = offset
        for cell, pins in top_row:
            b = cell.bbox()
            trans = pya.Trans(x - b.left, channel_top - b.bottom)
            for net, boxes in pins.items():
                for box in boxes:
                    pin = box.transformed(trans)
                    stubs.append((net, pin, 'down', pya.Box(pin.center().x - 300, track[net][0], pin.center().x + 300, channel_top - 500)))
            x += b.width() + gap
        return stubs

    def collides(stubs):
        return any(a[0] != b[0] and a[3].enlarged(300, 0).overlaps(b[3]) for i, a in enumerate(stubs) for b in stubs[i + 1:])

    # TOP ROW, SHIFTED UNTIL NO TWO DROPS MEET
    offset = next(o for o in range(0, 40000, 250) if not collides(stubs_for(o)))
    x = offset
    for cell, pins in top_row:
        b = cell.bbox()
        placed.append((cell, pya.Trans(x - b.left, channel_top - b.bottom)))
        x += b.width() + gap
    for cell, trans in placed:
        core.insert(pya.CellInstArray(cell.cell_index(), trans))

    # DROPS ON METAL4, TRACKS ON METAL3
    reach = {}
    for net, pin, side, stub in stubs_for(offset):
        cx = pin.center().x
        if side == 'up':
            core.shapes(layer['M3']).insert(pya.Box(pin.left, pin.top - 100, pin.right, 1200))
            via_y = 700
        else:
            core.shapes(layer['M3']).insert(pya.Box(pin.left, channel_top - 1200, pin.right, pin.bottom + 100))
            via_y = channel_top - 890
        core.shapes(layer['M4']).insert(stub)
        for vy in (via_y, sum(track[net]) // 2 - 95):
            core.shapes(layer['V3']).insert(pya.Box(cx - 95, vy, cx + 95, vy + 190))
        reach.setdefault(net, []).append(cx)
    for net, xs in reach.items():
        y1, y2 = track[net]
        core.shapes(layer['M3']).insert(pya.Box(min(xs) - 600, y1, max(xs) + 600, y2))
        core.shapes(layer['T3']).insert(pya.Text(NET_NAMES.get(net, net), pya.Trans(min(xs), (y1 + y2) // 2)))
    return core


def main(gds):
    ly = pya.Layout()
    ly.dbu = 0.001
    assemble(ly, [draw_qarray(ly), draw_r3(ly), draw_mos(ly)], [draw_caps(ly)])
    ly.write(gds)


if __name__ == '__main__':
    main(sys.argv[1])
