"""lockdet sheet generator."""
import sys

from parts import Parts

parts = Parts()
TOP = 0
LOW = 900


def stack(devices):
    for upper, lower in zip(devices, devices[1:]):
        parts.wire(upper['bottom'], lower['top'])


def tspc(prefix, x, y, clock, pull_up, pull_down, out, net):
    """Rising-edge TSPC flop whose first stage is a given gate; out is that gate's value at the edge."""
    lower = prefix.lower()

    # build the input stage
    for index, (name, source, drain, gate, width) in enumerate(pull_up):
        parts.pmos(f'MP{prefix}{name}', x, y + 90 * index, width, '0.13u', source=source, drain=drain, gate=gate)
    parts.pmos(f'MP{prefix}C', x, y + 90 * len(pull_up), pull_up[0][4], '0.13u', source=pull_up[-1][2],
               drain=net['x'], gate=clock)
    for index, (name, drain, source, gate, width, length) in enumerate(pull_down):
        parts.nmos(f'MN{prefix}{name}', x + 300 * (index // 2), y + 420 + 90 * (index % 2), width, length,
                   drain=drain, source=source, gate=gate)

    # precharge the second stage
    xs = x + 700
    parts.pmos(f'MP{prefix}Y', xs, y + 90, net['y_p'], '0.13u', source='vdd', gate=clock, drain=net['y'])
    upper = parts.nmos(f'MN{prefix}YX', xs, y + 330, net['y_n'], '0.13u', drain=net['y'], gate=net['x'])
    below = parts.nmos(f'MN{prefix}YC', xs, y + 420, net['y_n'], '0.13u', gate=clock, source='vss')
    stack([upper, below])
    parts.tag(upper['bottom'], f'{lower}ye', right=True, stub=80)

    # drive the output stage
    xq = x + 1100
    parts.pmos(f'MP{prefix}Q', xq, y + 90, net['q_p'], '0.13u', source='vdd', gate=net['y'], drain=out)
    upper = parts.nmos(f'MN{prefix}QC', xq, y + 330, net['q_n'], '0.13u', drain=out, gate=clock)
    below = parts.nmos(f'MN{prefix}QY', xq, y + 420, net['q_n'], '0.13u', gate=net['y'], source='vss')
    stack([upper, below])
    parts.tag(upper['bottom'], f'{lower}qo', right=True, stub=80)


# place the ports
parts.port('ipin', 0, TOP + 300, 'up')
parts.port('ipin', 0, TOP + 500, 'dn')
parts.port('ipin', 0, LOW + 300, 'ref')
parts.port('opin', 6900, LOW + 300, 'phase_ok')
parts.port('iopin', 0, -200, 'vdd', left=True)
parts.port('iopin', 0, -120, 'vss', left=True)
parts.tag((0, TOP + 300), 'up', right=True, stub=100)
parts.tag((0, TOP + 500), 'dn', right=True, stub=100)
parts.tag((0, LOW + 300), 'ref', right=True, stub=100)
parts.tag((6900, LOW + 300), 'phase_ok', stub=-100)
parts.text(600, -260, 'Placed by tools/schematics/lockdet_gen.py, which is the source to edit', width=100)

# start k on the first rise
parts.caption(250, TOP - 60, 'sampling clock', size=0.5)
x = 400
pa = parts.pmos('MPO1', x, TOP + 120, '0.5u', '0.13u', source='vdd', gate='up',
                reason='0.5u: restores between cycles only')
pb = parts.pmos('MPO2', x, TOP + 210, '0.5u', '0.13u', gate='dn', drain='nany')
stack([pa, pb])
parts.tag(pa['bottom'], 'po', right=True, stub=80)
parts.nmos('MNO1', x, TOP + 420, '1.7u', '0.13u', drain='nany', gate='up', source='vss',
           reason='1.7u on up, 2.3u on dn: the window is then the same with either input leading '
                  '(8 ps apart with 2u on both)')
parts.nmos('MNO2', x + 300, TOP + 420, '2.3u', '0.13u', drain='nany', gate='dn', source='vss')
parts.inverter('K', 1150, TOP + 300, 'nany', 'k', '5u', '0.5u',
               reason='5u/0.5u: a fast rise of k into the 3u sampling stack')

# sample both outputs at k
parts.caption(1600, TOP - 60, 'sampler', size=0.5)
parts.text(1600, TOP + 620, 'bads is high when up and dn had not both risen at the rise of k. The delay '
           'of the 0.3u/0.3u stacks against that of nany and k sets the window. There is one stack in each '
           'order, so either output can be the later one.', width=60)
tspc('S', 1750, TOP, 'k',
     [('A1', 'vdd', 'ssp', 'up', '0.3u'), ('A2', 'vdd', 'ssp', 'dn', '0.3u')],
     [('A1', 'sx', 'sna', 'up', '0.3u', '0.3u'), ('A2', 'sna', 'vss', 'dn', '0.3u', '0.3u'),
      ('B1', 'sx', 'snb', 'dn', '0.3u', '0.3u'), ('B2', 'snb', 'vss', 'up', '0.3u', '0.3u')],
     'bads', {'x': 'sx', 'y': 'sy', 'y_p': '0.3u', 'y_n': '3u', 'q_p': '0.3u', 'q_n': '0.3u'})
parts.text(2450, TOP - 40, '3u: a fast fall of sy once k rises, so the decision is sharp')

# Take results on the falling reference edge, half a period away from the logic clock's edges.
parts.caption(250, LOW - 60, 'cycle result and its two-cycle hold', size=0.5)
parts.inverter('R', 500, LOW + 300, 'ref', 'refb', '0.6u', '0.3u',
               reason='0.6u/0.3u: a small load on the reference beside the detector')

# take the cycle result
tspc('GA', 1100, LOW, 'refb',
     [('1', 'vdd', 'gaa', 'bads', '0.3u'), ('2', 'gaa', 'gab', 'k', '0.3u')],
     [('1', 'gax', 'vss', 'bads', '0.3u', '0.13u'), ('2', 'gax', 'vss', 'k', '0.3u', '0.13u')],
     'ok', {'x': 'gax', 'y': 'gay', 'y_p': '0.3u', 'y_n': '0.4u', 'q_p': '0.4u', 'q_n': '0.4u'})
parts.text(1100, LOW + 620, 'k still high means an output that never ended, as with a lost feedback clock. '
           'Minimum sizes serve at 200 MHz.', width=60)

# hold a failing cycle
tspc('GB', 2900, LOW, 'refb',
     [('1', 'vdd', 'gbu', 'ok', '0.3u'), ('2', 'vdd', 'gbu', 'gax', '0.3u')],
     [('1', 'gbx', 'gbn', 'ok', '0.4u', '0.13u'), ('2', 'gbn', 'vss', 'gax', '0.4u', '0.13u')],
     'nok', {'x': 'gbx', 'y': 'gby', 'y_p': '0.3u', 'y_n': '0.4u', 'q_p': '0.4u', 'q_n': '0.4u'})
parts.text(2900, LOW + 620, 'ok is the cycle before and gax the cycle now ending, so a failing cycle keeps '
           'phase_ok low for two reference periods.', width=60)
parts.inverter('P', 4600, LOW + 300, 'nok', 'phase_ok', '1u', '0.5u', reason='1u/0.5u: drives the logic input')

# add wire loads
nets = ['po', 'nany', 'k', 'ssp', 'sx', 'sna', 'snb', 'sy', 'sye', 'bads', 'sqo', 'refb', 'gaa', 'gab', 'gax',
        'gay', 'gaye', 'ok', 'gaqo', 'gbu', 'gbx', 'gbn', 'gby', 'gbye', 'nok', 'gbqo']
for index, net in enumerate(nets):
    parts.load(300 + index * 250, LOW + 950, net)

parts.write(sys.argv[1])
