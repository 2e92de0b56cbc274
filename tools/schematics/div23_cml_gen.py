"""div23_cml sheet generator."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet  # noqa: E402

sheet = Sheet()

# rows
VDD = 0
LOAD = 130
A_BUS = 220
B_BUS = 260
PAIR = 360
COMMON = 420
LANE = 460
SWITCH = 640
SWITCH_COMMON = 700
CLOCK = 860
KP = 960
KN = 1010
VSS = 1100

# columns inside a latch
PITCH = 1500
LEFT_DATA = 200
RIGHT_DATA = 540
DATA_TAP = 370
FORCE = 640
INVERTER = 880
LEFT_HOLD = 1000
RIGHT_HOLD = 1340
HOLD_TAP = 1170
LATCH_X = [0, PITCH, 2 * PITCH, 3 * PITCH]
RIGHT_END = 4 * PITCH + 100
BIAS_LEFT = -1100


def text(x, y, words, width=30, size=0.3):
    sheet.text(x, y, words, size=size, width=width)


def bulk(device, net):
    x, y = device['b']
    step = -50 if device['mirror'] else 50
    sheet.wire((x, y), (x + step, y))
    sheet.label(x + step, y, net, right=not device['mirror'])


def nmos(name, x, y, w, mirror=False):
    device = sheet.nmos(name, x, y, w, '0.13u', mirror=mirror)
    bulk(device, 'vss')
    return device


def pmos(name, x, y, w, mirror=False):
    device = sheet.pmos(name, x, y, w, '0.13u', mirror=mirror)
    bulk(device, 'vdd')
    return device


def rppd(name, x, y, length):
    """rppd with its symbol texts hidden, named by a text of its own."""
    sheet.body.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w=0.5e-6 l={length} model=rppd '
                      f'body=vss spiceprefix=X b=0 m=1 hide_texts=true}}')
    text(x + 20, y - 20, f'{name} {length}', size=0.25)
    return {'top': (x, y - 30), 'bottom': (x, y + 30)}


def cmim(name, x, y):
    """Coupling capacitor drawn sideways, c0 on the left."""
    sheet.body.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 3 0 {{name={name} model=cap_cmim w=14u l=14u m=1 '
                      f'spiceprefix=X hide_texts=true}}')
    text(x - 30, y - 45, name, size=0.25)
    return {'left': (x - 30, y), 'right': (x + 30, y)}


def gate_tag(device, net, reach=40):
    """Label a gate on a short stub pointing away from the device."""
    x, y = device['g']
    step = reach if device['mirror'] else -reach
    sheet.wire((x, y), (x + step, y))
    sheet.label(x + step, y, net, right=device['mirror'])


def clock_device(name, x, width, clock):
    """Clock device under a tap, gate down to its clock rail, source down to vss."""
    device = nmos(name, x - 20, CLOCK, width)
    gx, gy = device['g']
    rail = KP if clock == 'kp' else KN
    sheet.wire((gx, gy), (gx - 20, gy), (gx - 20, rail))
    sheet.wire(device['bottom'], (x, VSS))
    return device


def pair(x0, left, right, width, left_x, right_x, common_net):
    """Differential pair with the sources joined on the common row."""
    first = nmos(left, x0 + left_x, PAIR, width)
    second = nmos(right, x0 + right_x, PAIR, width, mirror=True)
    sheet.wire(first['bottom'], (first['bottom'][0], COMMON), (second['bottom'][0], COMMON), second['bottom'])
    tap = (first['bottom'][0] + second['bottom'][0]) // 2
    sheet.wire_label(tap - 50, COMMON, common_net)
    return first, second


def latch(number, x0, names, nets, sizes, clocks, switch=None):
    """CML latch with its output buses a (upper) and b (lower) running out to the right."""
    a, b = nets['a'], nets['b']
    data_width, load_length, clock_width = sizes

    # loads
    load_a = rppd(names['load_a'], x0 + LEFT_DATA + 20, LOAD, load_length)
    load_b = rppd(names['load_b'], x0 + RIGHT_HOLD - 20, LOAD, load_length)
    for load, bus in ((load_a, A_BUS), (load_b, B_BUS)):
        x = load['top'][0]
        sheet.wire((x, VDD), load['top'])
        sheet.wire(load['bottom'], (x, bus))

    # data pair
    data_left, data_right = pair(x0, names['data_left'], names['data_right'], data_width, LEFT_DATA,
                                 RIGHT_DATA, nets['data_common'])
    sheet.wire(data_left['top'], (data_left['top'][0], A_BUS))
    sheet.wire(data_right['top'], (data_right['top'][0], B_BUS))

    # hold pair, gates cross-coupled to the buses
    hold_left, hold_right = pair(x0, names['hold_left'], names['hold_right'], data_width, LEFT_HOLD,
                                 RIGHT_HOLD, nets['hold_common'])
    sheet.wire(hold_left['top'], (hold_left['top'][0], A_BUS))
    sheet.wire(hold_right['top'], (hold_right['top'][0], B_BUS))
    gx, gy = hold_left['g']
    sheet.wire((gx, gy), (gx - 20, gy), (gx - 20, B_BUS))
    gx, gy = hold_right['g']
    sheet.wire((gx, gy), (gx + 20, gy), (gx + 20, A_BUS))

    # buses out to the right
    bus_end = x0 + PITCH + 100 if number < 4 else x0 + RIGHT_HOLD + 160
    sheet.wire((x0 + LEFT_DATA + 20, A_BUS), (bus_end, A_BUS))
    sheet.wire((x0 + RIGHT_DATA - 20, B_BUS), (bus_end - 60, B_BUS))
    sheet.wire_label(x0 + RIGHT_HOLD + 90, A_BUS, a)
    sheet.wire_label(x0 + RIGHT_HOLD + 90, B_BUS, b)

    # switch row: pass device into the data pair, force device onto an output
    tap_x = x0 + DATA_TAP
    force_device = None
    if switch:
        pass_device = nmos(switch['pass'], tap_x - 20, SWITCH, switch['pass_width'])
        force_device = nmos(switch['force'], x0 + FORCE, SWITCH, switch['force_width'], mirror=True)
        force_x = force_device['top'][0]
        sheet.wire(pass_device['top'], (tap_x, COMMON))
        sheet.wire(pass_device['bottom'], (tap_x, SWITCH_COMMON), (force_x, SWITCH_COMMON),
                   force_device['bottom'])
        bus = A_BUS if switch['force_net'] == a else B_BUS
        sheet.wire(force_device['top'], (force_x, bus))
        sheet.wire_label(tap_x + 100, SWITCH_COMMON, nets['clock_common'])
        sheet.wire((tap_x, SWITCH_COMMON), (tap_x, CLOCK - 30))
        gate_tag(pass_device, switch['pass_gate'])
        text(tap_x + 40, SWITCH_COMMON + 15, switch['reason'], width=34)
    else:
        sheet.wire((tap_x, COMMON), (tap_x, CLOCK - 30))

    # clock devices
    clock_device(names['track'], tap_x, clock_width, clocks[0])
    clock_device(names['hold'], x0 + HOLD_TAP, clock_width, clocks[1])
    sheet.wire((x0 + HOLD_TAP, COMMON), (x0 + HOLD_TAP, CLOCK - 30))

    # reasons and caption
    text(x0 + LEFT_DATA + 150, LOAD - 40, names['load_reason'], width=40)
    text(x0 + 20, LANE + 20, names['data_reason'], width=26)
    text(x0 + HOLD_TAP + 30, COMMON + 30, names['hold_reason'], width=24)
    text(x0 + DATA_TAP + 140, CLOCK - 20, names['clock_reason'], width=34)
    sheet.caption(x0 + 100, VDD - 110, names['caption'], size=0.6)
    return {'data_left': data_left, 'data_right': data_right, 'force': force_device}


def inverter(x0, prefix, source, out, wp, wn, force, reason):
    """Inverter with its gates on the right, output wired left to a force gate."""
    x = x0 + INVERTER
    up = pmos(f'MP{prefix}', x, SWITCH - 60, wp, mirror=True)
    down = nmos(f'MN{prefix}', x, SWITCH + 60, wn, mirror=True)
    drain_x = up['bottom'][0]
    sheet.wire(up['bottom'], down['top'])
    sheet.wire((drain_x, SWITCH), force['g'])
    sheet.wire_label(drain_x - 60, SWITCH, out)
    sheet.wire(up['top'], (drain_x, up['top'][1] - 20))
    sheet.label(drain_x, up['top'][1] - 20, 'vdd', right=True)
    sheet.wire(down['bottom'], (drain_x, down['bottom'][1] + 20))
    sheet.label(drain_x, down['bottom'][1] + 20, 'vss', right=True)
    gate_x = up['g'][0] + 20
    sheet.wire(up['g'], (gate_x, SWITCH - 60), (gate_x, SWITCH + 60), down['g'])
    sheet.wire((gate_x, SWITCH), (gate_x + 40, SWITCH))
    sheet.label(gate_x + 40, SWITCH, source, right=True)
    text(gate_x + 20, SWITCH + 40, reason, width=18)


def feed(x0, upper, lower):
    """Wire the previous latch's buses into this latch's data gates."""
    sheet.wire((x0 + 100, A_BUS), (x0 + 100, PAIR), upper['g'])
    gx, gy = lower['g']
    sheet.wire((x0 + 40, B_BUS), (x0 + 40, LANE), (gx + 20, LANE), (gx + 20, gy), (gx, gy))


# ports in subcircuit order
sheet.port('ipin', BIAS_LEFT, KP, 'ckp')
sheet.port('ipin', BIAS_LEFT, KN, 'ckn')
sheet.port('ipin', BIAS_LEFT, 640, 'p')
sheet.port('ipin', BIAS_LEFT, 700, 'modin')
sheet.port('opin', RIGHT_END, 580, 'outp')
sheet.port('opin', RIGHT_END, 640, 'outn')
sheet.port('opin', RIGHT_END, 700, 'modout')
sheet.port('ipin', BIAS_LEFT, 380, 'ib')
sheet.port('iopin', BIAS_LEFT, VDD, 'vdd', left=True)
sheet.port('iopin', BIAS_LEFT, VSS, 'vss', left=True)

# supply rails
sheet.wire((BIAS_LEFT, VDD), (RIGHT_END - 200, VDD))
sheet.wire((BIAS_LEFT, VSS), (RIGHT_END - 200, VSS))

# clock input onto the clock rails
ckp_cap = cmim('CCP', BIAS_LEFT + 200, KP)
ckn_cap = cmim('CCN', BIAS_LEFT + 200, KN)
sheet.wire((BIAS_LEFT, KP), ckp_cap['left'])
sheet.wire((BIAS_LEFT, KN), ckn_cap['left'])
sheet.wire(ckp_cap['right'], (RIGHT_END - 300, KP))
sheet.wire(ckn_cap['right'], (RIGHT_END - 300, KN))
sheet.wire_label(BIAS_LEFT + 320, KP, 'kp')
sheet.wire_label(BIAS_LEFT + 320, KN, 'kn')
text(BIAS_LEFT + 60, KN + 25, 'CCP, CCN cmim 14u x 14u, 0.3 pF. About four times the clock gate load, and the '
                              'bias no longer follows the vco_buf common mode', width=34)

# clock bias diode
diode = nmos('MND', BIAS_LEFT + 280, 520, '4u')
dx = diode['top'][0]
sheet.wire((BIAS_LEFT, 380), (BIAS_LEFT + 860, 380))
sheet.wire(diode['top'], (dx, 380))
sheet.wire(diode['g'], (dx - 40, 520), (dx - 40, 450), (dx, 450))
sheet.wire(diode['bottom'], (dx, 580))
sheet.label(dx, 580, 'vss', right=True)
text(BIAS_LEFT + 420, 440, '4u: takes ib_cml at 25 uA/um, so the clock devices sit near 0.15 V overdrive at '
                          'rest', width=24)

# clock bias feeds
bias_p = rppd('RBP', BIAS_LEFT + 700, 640, '60u')
bias_n = rppd('RBN', BIAS_LEFT + 860, 640, '60u')
for resistor, rail in ((bias_p, KP), (bias_n, KN)):
    x = resistor['top'][0]
    sheet.wire((x, 380), resistor['top'])
    sheet.wire(resistor['bottom'], (x, rail))
text(BIAS_LEFT + 420, 700, 'RBP, RBN rppd 0.5u x 60u. About 30 kohm, so the high-pass corner is near 20 MHz, far '
                           'below the clock', width=24)
sheet.caption(BIAS_LEFT + 60, VDD - 110, 'clock input and bias', size=0.6)

# l1 with the swallow pair
l1 = latch(1, LATCH_X[0],
           {'load_a': 'RLL1P', 'load_b': 'RLL1N', 'data_left': 'MIL1P', 'data_right': 'MIL1N',
            'hold_left': 'MHL1P', 'hold_right': 'MHL1N', 'track': 'MCL1T', 'hold': 'MCL1H',
            'caption': 'l1 with the swallow pair',
            'load_reason': 'RLL1P, RLL1N rppd 0.5u x 1.6u. About 0.9 kohm, 0.4 V swing at 0.45 mA',
            'data_reason': '5u: about 90 uA/um, fast enough for a half cycle at 7 GHz at the slow corner',
            'hold_reason': '5u: as the data pair, loop gain above 1 at the swing',
            'clock_reason': '9u: track and hold clock devices, copies of the 4u diode, 0.45 mA per latch '
                            'with no tail'},
           {'a': 'l1p', 'b': 'l1n', 'data_common': 'wL1', 'hold_common': 'hL1', 'clock_common': 'sL1'},
           ('5u', '1.6u', '9u'), ('kp', 'kn'),
           {'pass': 'MWL1N', 'force': 'MWL1P', 'pass_width': '4u', 'force_width': '4u', 'pass_gate': 'l4n',
            'force_net': 'l1p',
            'reason': '4u each, steered by l4. With l4p high MWL1P takes the track current from the data pair '
                      'and forces l1p low. Otherwise MWL1N passes it on, in triode at about 0.1 V'})
gate_tag(l1['data_left'], 'outn')
gate_tag(l1['data_right'], 'outp')
gate_tag(l1['force'], 'l4p')

# l2 with the outputs
l2 = latch(2, LATCH_X[1],
           {'load_a': 'RLL2N', 'load_b': 'RLL2P', 'data_left': 'MIL2N', 'data_right': 'MIL2P',
            'hold_left': 'MHL2N', 'hold_right': 'MHL2P', 'track': 'MCL2T', 'hold': 'MCL2H',
            'caption': 'l2, outputs outp and outn',
            'load_reason': 'RLL2N, RLL2P rppd 0.5u x 1.6u. About 0.9 kohm, 0.4 V swing at 0.45 mA',
            'data_reason': '5u: about 90 uA/um, fast enough for a half cycle at 7 GHz at the slow corner',
            'hold_reason': '5u: as the data pair, loop gain above 1 at the swing',
            'clock_reason': '9u: copies of the 4u diode, 0.45 mA per latch with no tail'},
           {'a': 'outp', 'b': 'outn', 'data_common': 'sL2', 'hold_common': 'hL2'},
           ('5u', '1.6u', '9u'), ('kn', 'kp'))
feed(LATCH_X[1], l2['data_left'], l2['data_right'])

# l3 gated by modin
l3 = latch(3, LATCH_X[2],
           {'load_a': 'RLL3P', 'load_b': 'RLL3N', 'data_left': 'MIL3P', 'data_right': 'MIL3N',
            'hold_left': 'MHL3P', 'hold_right': 'MHL3N', 'track': 'MCL3T', 'hold': 'MCL3H',
            'caption': 'l3 gated by modin, output modout',
            'load_reason': 'RLL3P, RLL3N rppd 0.5u x 2.6u. About 1.4 kohm, 0.4 V swing at 0.3 mA',
            'data_reason': '3.3u: two thirds of the prescaler pair for two thirds of the current',
            'hold_reason': '3.3u: as the data pair',
            'clock_reason': '6u: copies of the 4u diode, 0.3 mA per latch'},
           {'a': 'modout', 'b': 'l3n', 'data_common': 'gL3', 'hold_common': 'hL3', 'clock_common': 'sL3'},
           ('3.3u', '2.6u', '6u'), ('kp', 'kn'),
           {'pass': 'MSL3P', 'force': 'MSL3F', 'pass_width': '4u', 'force_width': '2u', 'pass_gate': 'modin',
            'force_net': 'modout',
            'reason': 'MSL3P 4u: with modin high it passes the track current to the data pair, in triode. '
                      'MSL3F 2u: with modin low its full-rail gate takes the whole track current and forces '
                      'modout low'})
feed(LATCH_X[2], l3['data_left'], l3['data_right'])
inverter(LATCH_X[2], 'MI', 'modin', 'modinb', '1u', '0.5u', l3['force'], '1u / 0.5u: drives one 2u gate')

# l4 gated by p
l4 = latch(4, LATCH_X[3],
           {'load_a': 'RLL4N', 'load_b': 'RLL4P', 'data_left': 'MIL4N', 'data_right': 'MIL4P',
            'hold_left': 'MHL4N', 'hold_right': 'MHL4P', 'track': 'MCL4T', 'hold': 'MCL4H',
            'caption': 'l4 gated by p, drives the swallow',
            'load_reason': 'RLL4N, RLL4P rppd 0.5u x 2.6u. About 1.4 kohm, 0.4 V swing at 0.3 mA',
            'data_reason': '3.3u: two thirds of the prescaler pair for two thirds of the current',
            'hold_reason': '3.3u: as the data pair',
            'clock_reason': '6u: copies of the 4u diode, 0.3 mA per latch'},
           {'a': 'l4n', 'b': 'l4p', 'data_common': 'gL4', 'hold_common': 'hL4', 'clock_common': 'sL4'},
           ('3.3u', '2.6u', '6u'), ('kn', 'kp'),
           {'pass': 'MSL4P', 'force': 'MSL4F', 'pass_width': '4u', 'force_width': '2u', 'pass_gate': 'p',
            'force_net': 'l4p',
            'reason': 'MSL4P 4u: with p high it passes the track current to the data pair, in triode. '
                      'MSL4F 2u: with p low its full-rail gate takes the whole track current and forces '
                      'l4p low'})
feed(LATCH_X[3], l4['data_left'], l4['data_right'])
inverter(LATCH_X[3], 'PI', 'p', 'pb', '0.5u', '0.3u', l4['force'], '0.5u / 0.3u: p is a static bit')

sheet.write(sys.argv[1])
