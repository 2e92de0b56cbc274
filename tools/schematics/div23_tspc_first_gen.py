"""div23_tspc_first sheet generator."""
import sys

from sheet import Sheet

sheet = Sheet()
text = sheet.text

# band rails and stage columns
OUT_BAND = 0
MOD_BAND = 1000
BAND_HEIGHT = 660
FIRST = 400
SECOND = 1150
THIRD = 1750
FOURTH = 2350
FIFTH = 2950
RIGHT = 3350
PAIR = 260
ROW = 110


def bulk(device, net):
    x, y = device['b']
    sheet.wire((x, y), (x + 60, y))
    sheet.label(x + 60, y, net, right=True)


def load(name, x, y):
    cap = sheet.cpara(name, x, y + 30, '2f')
    sheet.label(*cap['bottom'], 'vss')


def node(start, x, name, cap):
    """Tap a net to the right, name it and give it its wire load."""
    sheet.wire(start, (x, start[1]))
    sheet.wire_label(x - 50, start[1], name)
    load(cap, x, start[1])


def rails(band, right):
    sheet.wire((60, band), (right, band))
    sheet.wire((60, band + BAND_HEIGHT), (right, band + BAND_HEIGHT))
    sheet.label(60, band, 'vdd')
    sheet.label(60, band + BAND_HEIGHT, 'vss')


def series(x, devices, top=None, bottom=None):
    """Stack devices (kind, name, width, y, gate) in one column and join them drain to source."""
    placed = []
    for kind, name, width, y, gate in devices:
        device = sheet.mos(kind, name, x, y, width, '0.13u')
        bulk(device, 'vdd' if kind == 'pmos' else 'vss')
        if gate:
            sheet.label(*device['g'], gate)
        if placed:
            sheet.wire(placed[-1]['bottom'], device['top'])
        placed.append(device)
    if top is not None:
        sheet.wire(placed[0]['top'], (x + 20, top))
    if bottom is not None:
        sheet.wire(placed[-1]['bottom'], (x + 20, bottom))
    return placed


def nand_pullup(x, band, first, second, joined_row):
    """Two parallel PMOS from vdd, joined at joined_row; returns the join point."""
    left = sheet.pmos(first[0], x, band + ROW, first[1], '0.13u')
    right = sheet.pmos(second[0], x + PAIR, band + ROW, second[1], '0.13u')
    for device, gate in ((left, first[2]), (right, second[2])):
        sheet.wire(device['top'], (device['top'][0], band))
        sheet.label(*device['g'], gate)
        bulk(device, 'vdd')
    join = band + joined_row
    sheet.wire(left['bottom'], (x + 20, join), (x + PAIR + 20, join), right['bottom'])
    return x + 20, join


# ports
sheet.port('ipin', 60, 300, 'ck')
sheet.port('ipin', 60, MOD_BAND + 300, 'p')
sheet.port('ipin', 60, MOD_BAND + 420, 'modin')
sheet.port('opin', RIGHT, 300, 'out')
sheet.port('opin', RIGHT, MOD_BAND + 300, 'modout')
sheet.port('iopin', 60, -200, 'vdd', left=True)
sheet.port('iopin', 60, -140, 'vss', left=True)

# out flop, first stage: nand(out, sb) with a clocked pull-up
rails(OUT_BAND, RIGHT - 200)
uo = nand_pullup(FIRST, OUT_BAND, ('MPOO', '2u', 'out'), ('MPOS', '2u', 'sb'), 190)
series(FIRST, [('pmos', 'MPOC', '2u', 250, 'ck'), ('nmos', 'MNOO', '1u', 400, 'out'),
               ('nmos', 'MNOS', '1u', 520, 'sb')], top=190, bottom=BAND_HEIGHT)
node((FIRST + PAIR + 20, 190), FIRST + PAIR + 180, 'uo', 'CW10')
node((FIRST + 20, 460), FIRST + 180, 'do', 'CW1')
sheet.wire((FIRST + 20, 325), (SECOND - 60, 325))
sheet.wire_label(SECOND - 120, 325, 'xo')
load('CW12', SECOND - 200, 325)
text(FIRST + 360, 40, '2u each: xo must rise through two PMOS within the ck-low half', width=34)
text(FIRST + 160, 270, '2u: clocked pull-up, xo rises only while ck is low', width=30)
text(FIRST + 240, 420, '1u each: nand pull-down, xo has all of ck high to fall', width=26)

# out flop, second stage: yO precharged on ck low
series(SECOND, [('pmos', 'MPOY', '2u', ROW, 'ck'), ('nmos', 'MNOYX', '1.5u', 400, None),
                ('nmos', 'MNOYC', '1.5u', 520, 'ck')], top=OUT_BAND, bottom=BAND_HEIGHT)
sheet.wire((SECOND - 60, 325), (SECOND - 60, 400), (SECOND - 20, 400))
node((SECOND + 20, 460), SECOND + 180, 'eO', 'CW4')
sheet.wire((SECOND + 20, 250), (THIRD - 80, 250))
sheet.wire_label(THIRD - 140, 250, 'yO')
load('CW14', SECOND + 300, 250)
text(SECOND + 100, 40, '2u: yO must precharge within a short ck-low phase at the slow corner, '
                       '1u left it near 0.8 V', width=30)
text(SECOND + 240, 400, '1.5u each: discharge yO early in ck high', width=20)

# out flop, third stage: C2MOS output into the next cell's clock
series(THIRD, [('pmos', 'MPOQ', '3u', ROW, None), ('nmos', 'MNOQC', '2u', 400, 'ck'),
               ('nmos', 'MNOQY', '2u', 520, None)], top=OUT_BAND, bottom=BAND_HEIGHT)
sheet.wire((THIRD - 80, 250), (THIRD - 80, ROW), (THIRD - 20, ROW))
sheet.wire((THIRD - 80, 250), (THIRD - 80, 520), (THIRD - 20, 520))
node((THIRD + 20, 460), THIRD + 180, 'oO', 'CW7')
sheet.wire((THIRD + 20, 300), (RIGHT, 300))
text(THIRD + 100, 40, '3u: drives the next cell clock, about 20 fF', width=28)
text(THIRD + 240, 400, '2u each: stack of two, as strong as the pull-up', width=24)

# swallow gate: sb = nand(modout, p)
rails(MOD_BAND, RIGHT - 200)
sb = nand_pullup(FIRST, MOD_BAND, ('MPSM', '1u', 'ms'), ('MPSP', '1u', 'p'), 190)
series(FIRST, [('nmos', 'MNSM', '1u', MOD_BAND + 400, 'ms'), ('nmos', 'MNSP', '1u', MOD_BAND + 520, 'p')],
       top=MOD_BAND + 190, bottom=MOD_BAND + BAND_HEIGHT)
node((FIRST + 20, MOD_BAND + 460), FIRST + 180, 'ds', 'CW2')
sheet.wire((FIRST + PAIR + 20, MOD_BAND + 190), (FIRST + PAIR + 200, MOD_BAND + 190))
sheet.label(FIRST + PAIR + 200, MOD_BAND + 190, 'sb', right=True)
load('CW8', FIRST + PAIR + 120, MOD_BAND + 190)
text(FIRST + 360, MOD_BAND + 40, '1u each: static gate, sb has a whole clock period to reach the out flop',
     width=34)

# modout flop, first stage: clocked inverter of out
series(SECOND, [('pmos', 'MPMO', '1.5u', MOD_BAND + ROW, 'out'), ('pmos', 'MPMC', '1.5u', MOD_BAND + 230, 'ck'),
                ('nmos', 'MNMO', '0.8u', MOD_BAND + 520, 'out')], top=MOD_BAND, bottom=MOD_BAND + BAND_HEIGHT)
node((SECOND + 20, MOD_BAND + 170), SECOND + 180, 'um', 'CW9')
sheet.wire((SECOND + 20, MOD_BAND + 380), (THIRD - 140, MOD_BAND + 380))
sheet.wire_label(THIRD - 200, MOD_BAND + 380, 'xm')
load('CW11', SECOND + 300, MOD_BAND + 380)
text(SECOND + 100, MOD_BAND + 40, '1.5u/0.8u: xm falls as soon as out rises, before modin can', width=30)

# modout flop, second stage: yM precharged on ck low, stack of modin, xm and ck
series(THIRD, [('pmos', 'MPMY', '2u', MOD_BAND + ROW, 'ck'), ('nmos', 'MNMYI', '2u', MOD_BAND + 300, 'modin'),
               ('nmos', 'MNMYX', '2u', MOD_BAND + 410, None), ('nmos', 'MNMYC', '2u', MOD_BAND + 520, 'ck')],
       top=MOD_BAND, bottom=MOD_BAND + BAND_HEIGHT)
sheet.wire((THIRD - 140, MOD_BAND + 380), (THIRD - 140, MOD_BAND + 410), (THIRD - 20, MOD_BAND + 410))
node((THIRD + 20, MOD_BAND + 355), THIRD + 180, 'fM', 'CW5')
node((THIRD + 20, MOD_BAND + 465), THIRD + 180, 'eM', 'CW3')
sheet.wire((THIRD + 20, MOD_BAND + 200), (FOURTH - 80, MOD_BAND + 200))
sheet.wire_label(FOURTH - 140, MOD_BAND + 200, 'yM')
load('CW13', THIRD + 300, MOD_BAND + 200)
text(THIRD + 100, MOD_BAND + 40, '2u: yM must precharge within a short ck-low phase at the slow corner',
     width=30)
text(THIRD + 260, MOD_BAND + 300, '2u each: modin on top, so yM shares no charge while modin is low',
     width=22)

# modout flop, copy for the swallow gate
series(FOURTH, [('pmos', 'MPMS', '1.5u', MOD_BAND + ROW, None), ('nmos', 'MNMSC', '1u', MOD_BAND + 400, 'ck'),
                ('nmos', 'MNMSY', '1u', MOD_BAND + 520, None)], top=MOD_BAND, bottom=MOD_BAND + BAND_HEIGHT)
sheet.wire((FOURTH - 80, MOD_BAND + 200), (FOURTH - 80, MOD_BAND + ROW), (FOURTH - 20, MOD_BAND + ROW))
sheet.wire((FOURTH - 80, MOD_BAND + 200), (FOURTH - 80, MOD_BAND + 520), (FOURTH - 20, MOD_BAND + 520))
sheet.wire((FOURTH - 80, MOD_BAND + 200), (FOURTH - 80, MOD_BAND + 620), (FIFTH - 80, MOD_BAND + 620),
           (FIFTH - 80, MOD_BAND + 200))
node((FOURTH + 20, MOD_BAND + 460), FOURTH + 180, 'oS', 'CW16')
sheet.wire((FOURTH + 20, MOD_BAND + 300), (FOURTH + 260, MOD_BAND + 300))
sheet.label(FOURTH + 260, MOD_BAND + 300, 'ms', right=True)
load('CW15', FOURTH + 180, MOD_BAND + 300)
text(FOURTH + 100, MOD_BAND + 40, '1.5u/1u: a fast copy for the swallow gate alone, so sb is back high well '
                                  'before the next edge', width=28)

# modout flop, output into the previous cell
series(FIFTH, [('pmos', 'MPMQ', '3u', MOD_BAND + ROW, None), ('nmos', 'MNMQC', '0.6u', MOD_BAND + 400, 'ck'),
               ('nmos', 'MNMQY', '0.6u', MOD_BAND + 520, None)], top=MOD_BAND, bottom=MOD_BAND + BAND_HEIGHT)
sheet.wire((FIFTH - 80, MOD_BAND + 200), (FIFTH - 80, MOD_BAND + ROW), (FIFTH - 20, MOD_BAND + ROW))
sheet.wire((FIFTH - 80, MOD_BAND + 200), (FIFTH - 80, MOD_BAND + 520), (FIFTH - 20, MOD_BAND + 520))
node((FIFTH + 20, MOD_BAND + 460), FIFTH + 180, 'oM', 'CW6')
sheet.wire((FIFTH + 20, MOD_BAND + 300), (RIGHT, MOD_BAND + 300))
text(FIFTH + 100, MOD_BAND + 40, '3u: modout rises within one input cycle into the CML cell modin, about '
                                 '8 um of gate, at the slow corner', width=28)
text(FIFTH + 240, MOD_BAND + 400, '0.6u each: weak on purpose. modout then falls late enough that the CML '
                                  'cell still sees modin through its sampling phase at the fast corner and '
                                  'low input frequencies', width=26)

# group captions
sheet.caption(FIRST - 60, OUT_BAND - 90, 'out flop: nand(out, sb)')
sheet.caption(SECOND - 60, OUT_BAND - 90, 'precharged stage')
sheet.caption(THIRD - 60, OUT_BAND - 90, 'output stage')
sheet.caption(FIRST - 60, MOD_BAND - 90, 'swallow gate')
sheet.caption(SECOND - 60, MOD_BAND - 150, 'modout flop: clocked inverter of out')
sheet.caption(THIRD - 60, MOD_BAND - 90, 'precharged stage gated by modin')
sheet.caption(FOURTH - 60, MOD_BAND - 150, 'swallow copy')
sheet.caption(FIFTH - 60, MOD_BAND - 90, 'output stage')
text(400, -260, 'Placed by tools/schematics/div23_tspc_first_gen.py, which is the source to edit', size=0.3,
     width=100)

sheet.write(sys.argv[1])
