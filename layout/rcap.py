import pya

RES_UNITS = 19
RES_PITCH = 2000
RES_LENGTH = 52300


def _box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(layer, 0)).insert(pya.Box(x1, y1, x2, y2))


def _place(cell, child, x, y):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(x, y)))


def _via_stack(ly, bottom, top, rows=2, columns=2):
    return ly.create_cell('via_stack', 'SG13_dev', {
        'b_layer': bottom, 't_layer': top, 'vn_rows': rows, 'vn_columns': columns,
        'vt1_rows': rows, 'vt1_columns': columns})


def draw_r3(ly):
    cell = ly.create_cell('dvbe_r3')
    unit = ly.create_cell('rppd', 'SG13_dev', {'w': '1u', 'l': '52.3u', 'b': 0, 'Calculate': 'R'})
    m1m3 = _via_stack(ly, 'Metal1', 'Metal3')
    m2m3 = _via_stack(ly, 'Metal2', 'Metal3')

    # RESISTOR ROW
    # Columns 0 and RES_UNITS + 1 hold the dummies.
    last = RES_UNITS + 1
    for column in range(last + 1):
        _place(cell, unit, column * RES_PITCH, 0)
    bottom_head, top_head = (-430, -130), (RES_LENGTH + 130, RES_LENGTH + 430)

    # SERIES LINKS
    # Unit k joins unit k + 1 at the bottom for odd k and at the top for even k.
    for k in range(1, RES_UNITS):
        y1, y2 = bottom_head if k % 2 else top_head
        _box(cell, 8, k * RES_PITCH + 20, y1, (k + 1) * RES_PITCH + 980, y2)

    # SUBSTRATE RING
    left, right = -2000, last * RES_PITCH + 3000
    bottom, top = -2000, RES_LENGTH + 1220
    edge = 780
    tap_rows = ly.create_cell('ptap1', 'SG13_dev', {'w': f'{(right - left) / 1000:.2f}u', 'l': '0.78u'})
    tap_sides = ly.create_cell('ptap1', 'SG13_dev', {'w': '0.78u', 'l': f'{(top - bottom - edge) / 1000:.2f}u'})
    _place(cell, tap_rows, left, bottom)
    _place(cell, tap_rows, left, top)
    _place(cell, tap_sides, left, bottom + edge)
    _place(cell, tap_sides, right - edge, bottom + edge)
    _box(cell, 8, left, bottom, right, bottom + edge)
    _box(cell, 8, left, top, right, top + edge)
    _box(cell, 8, left, bottom, left + edge, top + edge)
    _box(cell, 8, right - edge, bottom, right, top + edge)

    # DUMMIES TO VSS
    for column in (0, last):
        x = column * RES_PITCH
        _box(cell, 8, x + 20, bottom + edge, x + 980, bottom_head[1])
        _box(cell, 8, x + 20, top_head[0], x + 980, top)

    # T AND OUTP TAPS
    t_x = RES_PITCH + 500
    _place(cell, m1m3, t_x, top_head[1] - 30)
    out_x, out_column = RES_UNITS * RES_PITCH + 500, last * RES_PITCH + 1700
    _place(cell, m1m3, out_x, bottom_head[0] + 30)
    _place(cell, m2m3, out_column, bottom_head[0] + 30)
    _box(cell, 10, out_x - 350, bottom_head[0] - 275, out_column + 350, bottom_head[0] + 335)

    # PINS ON THE TOP EDGE
    ceiling = cell.bbox().top
    vss_x = (left + right) // 2
    _place(cell, m1m3, vss_x, top + edge // 2)
    pins = {
        'T': [pya.Box(t_x - 350, top_head[1] - 335, t_x + 350, ceiling)],
        'VSS': [pya.Box(vss_x - 350, top + edge // 2 - 305, vss_x + 350, ceiling)],
        'OUTP': [pya.Box(out_column - 350, bottom_head[0] - 275, out_column + 350, ceiling)],
    }
    for boxes in pins.values():
        for pin in boxes:
            cell.shapes(ly.layer(30, 0)).insert(pin)
    return cell, pins


def draw_caps(ly):
    cell = ly.create_cell('dvbe_caps')
    big = ly.create_cell('cmim', 'SG13_dev', {'w': '36.5u', 'l': '36.5u', 'Calculate': 'C'})
    small = ly.create_cell('cmim', 'SG13_dev', {'w': '25.8u', 'l': '25.8u', 'Calculate': 'C'})
    top_stack = _via_stack(ly, 'Metal3', 'TopMetal1')
    bottom_stack = _via_stack(ly, 'Metal3', 'Metal5', 3, 3)
    side, gap, row = 36500, 5400, 38500
    rim = 600                              # Metal5 beyond MIM
    clearance = 1680                       # TopMetal1 space, TM1.b 1.64 um

    # The 36.5 um cmim draws its top plate 20 nm beyond the MIM, the 25.8 um one 300 nm inside it.
    overhang = -big.bbox_per_layer(ly.layer(126, 0)).left
    via_y = -2500                          # via stacks under the plates

    # CAPACITOR ARRAY
    # xcon and xcop below, xcc1 and xcc2 above, all four on one Metal5 plane at VSS.
    right = side + gap
    for x, y in ((0, 0), (right, 0), (0, row), (right, row)):
        _place(cell, big, x, y)
    plane_right = right + side + rim
    _box(cell, 67, -rim, -rim, plane_right, row + side + rim)
    bypass_x = plane_right + 2000 + rim
    _place(cell, small, bypass_x, 0)

    # TOP PLATES DOWN TO METAL3
    con_x, cop_x = side // 2, right + side // 2
    t_x = bypass_x + 25800 // 2
    for x in (con_x, cop_x, t_x):
        _box(cell, 126, x - 1050, via_y, x + 1050, 1000)

    # xcc1 runs down the left side and xcc2 down the channel between the columns.
    c1_x, icorr_x = -overhang - clearance - 1000, side + gap // 2
    _box(cell, 126, c1_x - 1000, via_y, c1_x + 1000, row + 5000)
    _box(cell, 126, c1_x - 1000, row, 1000, row + 5000)
    _box(cell, 126, icorr_x - 1000, via_y, icorr_x + 1000, row + 5000)
    _box(cell, 126, icorr_x - 1000, row, right + 1000, row + 5000)
    for x in (c1_x, con_x, icorr_x, cop_x, t_x):
        _place(cell, top_stack, x, via_y)

    # BOTTOM PLATES
    # The xcop stack's Metal5 island carries OUTP on to the bypass bottom plate.
    vss_x = 3 * side // 4
    _box(cell, 67, vss_x - 555, via_y - 510, vss_x + 555, -rim)
    _place(cell, bottom_stack, vss_x, via_y)
    _box(cell, 67, cop_x - 730, via_y - 730, bypass_x + 1460, via_y + 730)
    _box(cell, 67, bypass_x, via_y - 730, bypass_x + 1460, 0)

    # PINS ON THE BOTTOM EDGE
    floor = cell.bbox().bottom
    pins = {net: [pya.Box(x - 350, floor, x + 350, via_y + 305)] for net, x in (
        ('C1', c1_x), ('OUTN', con_x), ('VSS', vss_x), ('ICORR', icorr_x), ('OUTP', cop_x), ('T', t_x))}
    for boxes in pins.values():
        for pin in boxes:
            cell.shapes(ly.layer(30, 0)).insert(pin)
    return cell, pins
