"""lockdet sheet generator."""
import sys

from parts import Parts

parts = Parts()
BAND = 1000
LOADS = 420


def stack(devices):
    for upper, lower in zip(devices, devices[1:]):
        parts.wire(upper['bottom'], lower['top'])


def path(side, output, offset):
    """Width check of one detector output against its own replica of the reset path."""
    def row(y):
        return offset + y

    name = 'up' if side == 'u' else 'dn'
    parts.caption(100, row(-60), f'{name} path', size=0.5)

    # input and its buffer
    parts.inverter(f'I{side}', 200, row(300), output, f'i{side}', '1.12u', '0.74u',
                   reason=f'1.12u/0.74u: the kit inverter input that the pump bench puts on {name}')
    parts.inverter(f'S{side}', 560, row(300), f'i{side}', f's{side}', '4u', '2u',
                   reason='4u/2u: gives the replica a clock edge as sharp as the detector input')

    # replica of b: falls on the output's rise, restored through one square of rppd
    x = 950
    pb = parts.pmos(f'MPB{side}', x, row(120), '4u', '0.13u', source='vdd', gate=f's{side}',
                    reason='4u and one square: the restore of b')
    rb = parts.rppd(f'RB{side}', x + 20, row(210), '0.5e-6', '0.5e-6', f'bp{side}', f'b{side}')
    nb1 = parts.nmos(f'MNB1{side}', x, row(330), '1.5u', '0.13u', gate=f's{side}')
    nb2 = parts.nmos(f'MNB2{side}', x, row(420), '1.5u', '0.13u', gate='vdd', source='vss',
                     reason='1.5u pair: the discharge stack of b')
    parts.wire(pb['bottom'], rb['top'])
    parts.wire(rb['bottom'], (x + 20, row(270)), nb1['top'])
    stack([nb1, nb2])
    parts.tag((x + 20, row(270)), f'b{side}', right=True, stub=80)
    parts.tag(nb1['bottom'], f'nb{side}', right=True, stub=80)

    # loads of b and the reset delay
    parts.inverter(f'P{side}', 1350, row(150), f'b{side}', f'p{side}', '4u', '2u',
                   reason="4u/2u: the detector's p inverter, as load on b")
    parts.inverter(f'X{side}', 1350, row(450), f'b{side}', f'x{side}', '2u', '0.5u',
                   reason='2u/0.5u, 1u/0.5u, 1u/0.5u: the reset inverters of the detector')
    parts.inverter(f'D1{side}', 1750, row(450), f'x{side}', f'd1{side}', '1u', '0.5u')
    parts.inverter(f'D2{side}', 2100, row(450), f'd1{side}', f'xd{side}', '1u', '0.5u')

    # replica of the armed node, pulled low by the reset stack
    x = 2500
    pa1 = parts.pmos(f'MPA1{side}', x, row(90), '0.5u', '0.13u', source='vdd', gate=f'xd{side}')
    pa2 = parts.pmos(f'MPA2{side}', x, row(180), '0.5u', '0.13u', gate=f'xd{side}',
                     reason='0.5u pair: the precharge of the armed node')
    na1 = parts.nmos(f'MNA1{side}', x, row(330), '2u', '0.13u', gate=f'xd{side}')
    na2 = parts.nmos(f'MNA2{side}', x, row(420), '2u', '0.13u', gate='vdd', source='vss',
                     reason='2u pair: the reset stack')
    stack([pa1, pa2])
    parts.wire(pa2['bottom'], (x + 20, row(255)), na1['top'])
    stack([na1, na2])
    parts.tag(pa1['bottom'], f'pa{side}', right=True, stub=80)
    parts.tag((x + 20, row(255)), f'a{side}', right=True, stub=80)
    parts.tag(na1['bottom'], f'na{side}', right=True, stub=80)

    # restore of b as the load of the armed node
    x = 2950
    pr = parts.pmos(f'MPR{side}', x, row(90), '4u', '0.13u', source='vdd', gate=f'a{side}',
                    reason="load on a: the detector's restore of b")
    rr = parts.rppd(f'RR{side}', x + 20, row(180), '0.5e-6', '0.5e-6', f'rp{side}', f'r{side}')
    nr1 = parts.nmos(f'MNR1{side}', x, row(330), '1.5u', '0.13u', gate='vdd')
    nr2 = parts.nmos(f'MNR2{side}', x, row(420), '1.5u', '0.13u', gate=f'a{side}', source='vss')
    parts.wire(pr['bottom'], rr['top'])
    parts.wire(rr['bottom'], (x + 20, row(255)), nr1['top'])
    stack([nr1, nr2])
    parts.tag((x + 20, row(255)), f'r{side}', right=True, stub=80)
    parts.tag(nr1['bottom'], f'nr{side}', right=True, stub=80)

    # sampling clock, about 40 ps after the armed node falls
    parts.inverter(f'K{side}', 3400, row(300), f'a{side}', f'k{side}', '1u', '0.5u',
                   reason='1u/0.5u: its rise closes the master and sets the window, about 40 ps at typ')
    parts.inverter(f'KB{side}', 3750, row(300), f'k{side}', f'kb{side}', '2u', '1u')

    # static flop: ok is high when the output had ended at the rise of k
    x = 4200
    parts.pmos(f'MPT1{side}', x, row(120), '1u', '0.13u', drain=f'i{side}', gate=f'k{side}', source=f'm{side}')
    parts.nmos(f'MNT1{side}', x, row(240), '0.5u', '0.13u', drain=f'i{side}', gate=f'kb{side}',
               source=f'm{side}', reason='1u/0.5u: master input gate')
    parts.inverter(f'M{side}', 4650, row(180), f'm{side}', f'mb{side}', '1u', '0.5u')
    parts.inverter(f'MF{side}', 4650, row(480), f'mb{side}', f'mf{side}', '0.5u', '0.3u',
                   reason='0.5u/0.3u: weak keepers')
    parts.pmos(f'MPT2{side}', 5050, row(420), '0.5u', '0.13u', drain=f'mf{side}', gate=f'kb{side}',
               source=f'm{side}')
    parts.nmos(f'MNT2{side}', 5050, row(540), '0.3u', '0.13u', drain=f'mf{side}', gate=f'k{side}',
               source=f'm{side}')
    parts.pmos(f'MPT3{side}', 5050, row(120), '1u', '0.13u', drain=f'mb{side}', gate=f'kb{side}',
               source=f'f{side}')
    parts.nmos(f'MNT3{side}', 5050, row(240), '0.5u', '0.13u', drain=f'mb{side}', gate=f'k{side}',
               source=f'f{side}')
    parts.inverter(f'F{side}', 5500, row(180), f'f{side}', f'ok{side}', '1u', '0.5u')
    parts.inverter(f'FF{side}', 5500, row(480), f'ok{side}', f'ff{side}', '0.5u', '0.3u')
    parts.pmos(f'MPT4{side}', 5900, row(420), '0.5u', '0.13u', drain=f'ff{side}', gate=f'k{side}',
               source=f'f{side}')
    parts.nmos(f'MNT4{side}', 5900, row(540), '0.3u', '0.13u', drain=f'ff{side}', gate=f'kb{side}',
               source=f'f{side}')

    # wire loads
    nets = ['i', 's', 'bp', 'b', 'nb', 'p', 'x', 'd1', 'xd', 'pa', 'a', 'na', 'rp', 'r', 'nr', 'k', 'kb',
            'm', 'mb', 'mf', 'f', 'ok', 'ff']
    for index, net in enumerate(nets):
        parts.load(300 + index * 250, row(700), f'{net}{side}')


# ports
parts.port('ipin', 0, 300, 'up')
parts.port('ipin', 0, BAND + 300, 'dn')
parts.port('ipin', 0, 2 * BAND + 300, 'ref')
parts.port('opin', 9000, 2 * BAND + 300, 'phase_ok')
parts.port('iopin', 0, -200, 'vdd', left=True)
parts.port('iopin', 0, -120, 'vss', left=True)
parts.tag((0, 300), 'up', right=True, stub=100)
parts.tag((0, BAND + 300), 'dn', right=True, stub=100)
parts.tag((0, 2 * BAND + 300), 'ref', right=True, stub=100)
parts.tag((9000, 2 * BAND + 300), 'phase_ok', stub=-100)
parts.text(600, -260, 'Placed by tools/schematics/lockdet_gen.py, which is the source to edit', width=100)

path('u', 'up', 0)
path('d', 'dn', BAND)

# either output late
y = 2 * BAND
parts.caption(100, y - 60, 'cycle result and its two-cycle hold', size=0.5)
x = 6500
na = parts.pmos('MPBAD1', x, y - 400, '1u', '0.13u', drain='bad', gate='oku', source='vdd')
parts.pmos('MPBAD2', x + 300, y - 400, '1u', '0.13u', drain='bad', gate='okd', source='vdd')
n1 = parts.nmos('MNBAD1', x, y - 250, '1u', '0.13u', drain='bad', gate='oku')
n2 = parts.nmos('MNBAD2', x, y - 160, '1u', '0.13u', gate='okd', source='vss',
                reason='1u nand: bad is high when either output was still high')
stack([n1, n2])
parts.tag(n1['bottom'], 'nbad', right=True, stub=80)

# reference inverted, so that the result is taken at the falling reference edge
parts.inverter('C1', 1200, y + 300, 'ref', 'rc1', '0.6u', '0.3u',
               reason='0.6u/0.3u: a small load on the reference beside the detector')
parts.inverter('C2', 1550, y + 300, 'rc1', 'rc2', '1u', '0.5u')
parts.inverter('C3', 1900, y + 300, 'rc2', 'refb', '2u', '1u', reason='2u/1u: clocks both flops')


def tspc(prefix, x, data, out):
    lower = prefix.lower()
    xa = parts.pmos(f'MP{prefix}XA', x, y + 90, '1u', '0.13u', source='vdd', gate=data)
    xc = parts.pmos(f'MP{prefix}XC', x, y + 180, '1u', '0.13u', gate='refb', drain=f'{lower}x')
    xn = parts.nmos(f'MN{prefix}XN', x, y + 330, '0.5u', '0.13u', drain=f'{lower}x', gate=data, source='vss')
    stack([xa, xc])
    parts.tag(xa['bottom'], f'{lower}ux', right=True, stub=80)
    yp = parts.pmos(f'MP{prefix}YP', x + 400, y + 90, '0.6u', '0.13u', source='vdd', gate='refb',
                    drain=f'{lower}y')
    yx = parts.nmos(f'MN{prefix}YX', x + 400, y + 330, '0.8u', '0.13u', drain=f'{lower}y', gate=f'{lower}x')
    yc = parts.nmos(f'MN{prefix}YC', x + 400, y + 420, '0.8u', '0.13u', gate='refb', source='vss')
    stack([yx, yc])
    parts.tag(yx['bottom'], f'{lower}ye', right=True, stub=80)
    parts.pmos(f'MP{prefix}QP', x + 800, y + 90, '1u', '0.13u', source='vdd', gate=f'{lower}y', drain=out)
    qc = parts.nmos(f'MN{prefix}QC', x + 800, y + 330, '1u', '0.13u', drain=out, gate='refb')
    qy = parts.nmos(f'MN{prefix}QY', x + 800, y + 420, '1u', '0.13u', gate=f'{lower}y', source='vss')
    stack([qc, qy])
    parts.tag(qc['bottom'], f'{lower}qo', right=True, stub=80)
    return yp


tspc('GA', 2500, 'bad', 'good')
parts.text(2500, y + 520, 'flop of the divider cell: good is the inverse of bad at the falling reference edge')
tspc('GB', 3900, 'good', 'badold')
parts.text(3900, y + 520, 'badold is the result of the cycle before')
parts.inverter('GI', 5300, y + 300, 'good', 'goodb', '1u', '0.5u')

# phase_ok low for a bad cycle and the one after
x = 5800
po1 = parts.pmos('MPO1', x, y + 90, '2u', '0.13u', source='vdd', gate='goodb')
po2 = parts.pmos('MPO2', x, y + 180, '2u', '0.13u', gate='badold', drain='phase_ok',
                 reason='2u/0.5u nor: drives the logic input')
stack([po1, po2])
parts.tag(po1['bottom'], 'po', right=True, stub=80)
parts.nmos('MNO1', x, y + 330, '0.5u', '0.13u', drain='phase_ok', gate='goodb', source='vss')
parts.nmos('MNO2', x + 300, y + 330, '0.5u', '0.13u', drain='phase_ok', gate='badold', source='vss')

# wire loads of the shared part
for index, net in enumerate(['bad', 'nbad', 'rc1', 'rc2', 'refb', 'gaux', 'gax', 'gay', 'gaye', 'gaqo', 'good',
                             'gbux', 'gbx', 'gby', 'gbye', 'gbqo', 'badold', 'goodb', 'po']):
    parts.load(300 + index * 250, y + 750, net)

parts.write(sys.argv[1])
