"""vwin sheet generator."""
import sys

from parts import Parts

parts = Parts()
LOW = 0
HIGH = 1000


def stack(devices):
    for upper, lower in zip(devices, devices[1:]):
        parts.wire(upper['bottom'], lower['top'])


def nor(prefix, x, y, source, out, reason=None):
    """Output nor with the enable: low while en is low."""
    p1 = parts.pmos(f'MP{prefix}1', x, y + 90, '1u', '0.13u', source='vdd', gate='enb')
    p2 = parts.pmos(f'MP{prefix}2', x, y + 180, '1u', '0.13u', gate=source, drain=out, reason=reason)
    stack([p1, p2])
    parts.tag(p1['bottom'], f'n{prefix.lower()}', right=True, stub=80)
    parts.nmos(f'MN{prefix}1', x, y + 330, '0.5u', '0.13u', drain=out, gate=source, source='vss')
    parts.nmos(f'MN{prefix}2', x + 300, y + 330, '0.5u', '0.13u', drain=out, gate='enb', source='vss')


# ports
parts.port('ipin', 0, HIGH + 450, 'vctrl')
parts.port('ipin', 0, -300, 'en')
parts.port('opin', 5200, LOW + 300, 'in_lo')
parts.port('opin', 5200, HIGH + 300, 'in_hi')
parts.port('iopin', 0, -500, 'vdd', left=True)
parts.port('iopin', 0, -420, 'vss', left=True)
parts.tag((0, HIGH + 450), 'vctrl', right=True, stub=100)
parts.tag((0, -300), 'en', right=True, stub=100)
parts.tag((5200, LOW + 300), 'in_lo', stub=-100)
parts.tag((5200, HIGH + 300), 'in_hi', stub=-100)
parts.text(600, -560, 'Placed by tools/schematics/vwin_gen.py, which is the source to edit', width=100)

# enable
parts.inverter('EI', 400, -300, 'en', 'enb', '1u', '0.5u')

# threshold divider: taps at 0.2958 and 0.6625 of vdd, exact at 1.2 V
parts.caption(100, -60, 'thresholds', size=0.5)
x = 400
div = parts.pmos('MPDIV', x, 90, '10u', '0.13u', source='vdd', gate='enb', drain='dtop',
                 reason='10u: about 1 mV of drop at 5 uA')
rt = parts.rppd('RT', x + 20, 300, '0.5e-6', '155.5e-6', 'dtop', 'thi',
                reason='0.5u x 155.5u: vdd - 0.405 V at thi for vdd = 1.2 V')
rm = parts.rppd('RM', x + 20, 550, '0.5e-6', '169.4e-6', 'thi', 'tlo')
rb = parts.rppd('RB', x + 20, 800, '0.5e-6', '136.6e-6', 'tlo', 'vss',
                reason='0.5u x 136.6u: 0.355 V at tlo, 240 kohm in all, so 5 uA')
parts.wire(div['bottom'], rt['top'])
parts.wire(rt['bottom'], rm['top'])
parts.wire(rm['bottom'], rb['top'])

# bias: about 4.7 uA from the supply across an rppd
parts.caption(1200, -60, 'bias', size=0.5)
x = 1400
parts.pmos('MPBOFF', x - 300, 90, '0.5u', '0.13u', source='vdd', gate='en', drain='pb')
bd = parts.pmos('MPBD', x, 90, '4u', '1u', source='vdd', gate='pb', drain='pb',
                reason='4u/1u: diode of the bias, mirrored 1:2 and 1:4')
rbi = parts.rppd('RBI', x + 20, 350, '0.5e-6', '280e-6', 'pb', 'bsw',
                 reason='0.5u x 280u: 146 kohm, (vdd - 0.5 V) across it')
parts.nmos('MNBSW', x, 560, '1u', '0.13u', drain='bsw', gate='en', source='vss')
parts.wire(bd['bottom'], rbi['top'])
parts.pmos('MPBN', x + 600, 90, '2u', '1u', source='vdd', gate='pb', drain='nb')
parts.nmos('MNBD', x + 600, 330, '2u', '1u', drain='nb', gate='nb', source='vss',
           reason='2u/1u: NMOS bias diode at half the current')
parts.nmos('MNBOFF', x + 600, 560, '0.5u', '0.13u', drain='nb', gate='enb', source='vss')

# low comparator: PMOS pair, since its threshold sits near 0.35 V
y = LOW
parts.caption(2400, y - 60, 'in_lo: vctrl above tlo', size=0.5)
x = 2600
tl = parts.pmos('MPTL', x + 150, y + 90, '2u', '1u', source='vdd', gate='pb', drain='sl',
                reason='2u/1u: 2.3 uA tail')
parts.pmos('MPL1', x, y + 260, '2u', '0.5u', source='sl', gate='vctrl', drain='dl')
parts.pmos('MPL2', x + 300, y + 260, '2u', '0.5u', source='sl', gate='tlo', drain='ol',
           reason='2u/0.5u pair: vctrl sees only about 8 fF of gate')
parts.nmos('MNL3', x, y + 480, '1u', '1u', drain='dl', gate='dl', source='vss')
parts.nmos('MNL4', x + 300, y + 480, '1u', '1u', drain='ol', gate='dl', source='vss',
           reason='1u/1u mirror; vctrl drives the diode side, which hardly moves')
parts.pmos('MPL6', x + 900, y + 260, '1u', '1u', source='vdd', gate='pb', drain='ql',
           reason='1u/1u: half the tail, so ql balances at the mirror density')
parts.nmos('MNL5', x + 900, y + 480, '1u', '1u', drain='ql', gate='ol', source='vss')
nor('LO', 4300, y, 'ql', 'in_lo', reason='nor with enb: CMOS level for the logic')

# high comparator: NMOS pair, since its threshold sits near 0.8 V
y = HIGH
parts.caption(2400, y - 60, 'in_hi: vctrl below thi', size=0.5)
parts.pmos('MPH3', x, y + 90, '2u', '1u', source='vdd', gate='dh', drain='dh')
parts.pmos('MPH4', x + 300, y + 90, '2u', '1u', source='vdd', gate='dh', drain='oh',
           reason='2u/1u mirror; vctrl drives the diode side')
parts.nmos('MNH1', x, y + 330, '2u', '0.5u', drain='dh', gate='vctrl', source='sh')
parts.nmos('MNH2', x + 300, y + 330, '2u', '0.5u', drain='oh', gate='thi', source='sh',
           reason='2u/0.5u pair')
parts.nmos('MNTH', x + 150, y + 520, '2u', '1u', drain='sh', gate='nb', source='vss',
           reason='2u/1u: 2.3 uA tail')
parts.pmos('MPH5', x + 900, y + 90, '2u', '1u', source='vdd', gate='oh', drain='qh',
           reason='2u/1u: mirror density, so qh balances at half the tail')
parts.nmos('MNH6', x + 900, y + 330, '1u', '1u', drain='qh', gate='nb', source='vss')
parts.nmos('MNHOFF', x + 1200, y + 330, '0.5u', '0.13u', drain='qh', gate='enb', source='vss',
           reason='holds qh low while disabled, so the inverter draws no current')
parts.inverter('HI', 3950, y + 300, 'qh', 'rh', '1u', '0.5u')
nor('HO', 4300, y, 'rh', 'in_hi')

# wire loads
nets = ['enb', 'dtop', 'thi', 'tlo', 'pb', 'bsw', 'nb', 'sl', 'dl', 'ol', 'ql', 'nlo', 'sh', 'dh', 'oh', 'qh',
        'rh', 'nho']
for index, net in enumerate(nets):
    parts.load(300 + index * 250, HIGH + 900, net)

parts.write(sys.argv[1])
