"""cp sheet generator."""
import sys

from sheet import Sheet

sheet = Sheet()
text = sheet.text

# main band columns, rails at 0 and 940
REFERENCE = 400
PBIAS = 950
PITCH = 450
UP_ARRAY = [1400 + PITCH * k for k in range(4)]
MIRROR = UP_ARRAY[3]
MIRROR_OUT = MIRROR + 360
STEER_OUT = MIRROR_OUT + 300
STEER_DUMP = STEER_OUT + 400
DN_ARRAY = [STEER_OUT + PITCH * k for k in range(4)]
RIGHT = DN_ARRAY[3] + 300
GATES = RIGHT + 500

# lower band columns, rails at rows 0 and 800 of each band
BUFFER_BAND = 1300
PRESET_BAND = 2400
BAND_HEIGHT = 800
HALF_WIDTH = 250
GAP_ROW = 370
SELECT = 400
BUFFER_NMOS = 2050
BUFFER_GAP = BUFFER_NMOS + HALF_WIDTH + 250
BUFFER_PMOS = BUFFER_GAP + 250 + HALF_WIDTH
STEER = BUFFER_PMOS + HALF_WIDTH + 400
MILLER = STEER + 600
OUTPUT = MILLER + 300
INVERTER = 400
PRESET_NMOS = BUFFER_NMOS
PRESET_GAP = PRESET_NMOS + HALF_WIDTH + 250
PRESET_PMOS = PRESET_GAP + 250 + HALF_WIDTH


def bulk(device, net):
    x, y = device['b']
    left = device['mirror']
    end = x - 80 if left else x + 80
    sheet.wire((x, y), (end, y))
    sheet.label(end, y, net, right=not left)


def fingers(count):
    """Set the finger count of the device placed last."""
    sheet.body[-1] = sheet.body[-1].replace(' ng=1 ', f' ng={count} ')


def load(name, x, y, value, rail=None):
    cap = sheet.cpara(name, x, y + 30, value)
    if rail is None:
        sheet.label(*cap['bottom'], 'vss')
    else:
        sheet.wire(cap['bottom'], (x, rail))


def array(columns, side, bus_y, switch_reason):
    lower, switch = ('MNLU', 'MNKU') if side == 'u' else ('MNLD', 'MNKD')
    node = 'su' if side == 'u' else 'sd'
    caps = {('u', 0): 'CW6', ('u', 1): 'CW9', ('u', 2): 'CW11', ('u', 3): 'CW13',
            ('d', 0): 'CW8', ('d', 1): 'CW10', ('d', 2): 'CW12', ('d', 3): 'CW14'}
    name = 'up' if side == 'u' else 'dn'
    for k, x in enumerate(columns):
        m = 2 ** k
        unit = sheet.nmos(f'{lower}{k}', x, 750, '3u', '2u', m=m)
        code = sheet.nmos(f'{switch}{k}', x, 860, '8u', '0.13u', m=m)
        sheet.wire(unit['top'], (x + 20, bus_y))
        sheet.wire(unit['bottom'], code['top'])
        sheet.wire(code['bottom'], (x + 20, 940))
        sheet.label(*unit['g'], 'iref')
        sheet.label(*code['g'], f'code{k}')
        bulk(unit, 'vss')
        bulk(code, 'vss')
        sheet.wire((x + 20, 805), (x + 200, 805))
        sheet.wire_label(x + 140, 805, f'{node}{k}')
        load(caps[(side, k)], x + 200, 805, '2f', rail=940)
        text(x + 250, 720, f'3u/2u x{m}: lower halves of {m} self-cascoded 5 uA units of the {name} array',
             width=30)
        if k == 0:
            text(x + 250, 850, switch_reason, width=30)
        else:
            text(x + 250, 850, f'8u x{m}: code switch, as {switch}0', width=30)
    sheet.wire((columns[0] + 20, bus_y), (columns[3] + 20, bus_y))


def nmos_pair(center, top, names, sizes, nets, caps, reasons):
    left, right = center - HALF_WIDTH, center + HALF_WIDTH

    def row(y):
        return top + y

    load_diode = sheet.pmos(names['load_diode'], left + 20, row(110), *sizes['load'], mirror=True)
    load_out = sheet.pmos(names['load_out'], right - 20, row(110), *sizes['load'])
    input_diode = sheet.nmos(names['input_diode'], left - 20, row(440), *sizes['input'])
    input_out = sheet.nmos(names['input_out'], right + 20, row(440), *sizes['input'], mirror=True)
    tail = sheet.nmos(names['tail'], center - 20, row(580), *sizes['tail'])
    enable = sheet.nmos(names['enable'], center - 20, row(690), *sizes['enable'])

    # mirror load and pair
    sheet.wire(load_diode['top'], (left, row(0)))
    sheet.wire(load_out['top'], (right, row(0)))
    sheet.wire(load_diode['g'], load_out['g'])
    sheet.wire((left, row(170)), (center, row(170)), (center, row(110)))
    sheet.wire(load_diode['bottom'], input_diode['top'])
    sheet.wire(load_out['bottom'], input_out['top'])
    sheet.wire(input_diode['bottom'], (left, row(520)), (right, row(520)), input_out['bottom'])
    bulk(load_diode, 'vdd')
    bulk(load_out, 'vdd')
    sheet.wire(input_diode['b'], input_out['b'])
    sheet.label(center - 20, row(440), 'vss', right=True)

    # gated tail
    sheet.wire(tail['top'], (center, row(520)))
    sheet.wire(tail['bottom'], enable['top'])
    sheet.wire_label(center, row(635), nets['enable'])
    sheet.wire(enable['bottom'], (center, row(BAND_HEIGHT)))
    sheet.label(*tail['g'], 'iref')
    sheet.label(*enable['g'], nets['enable_gate'])
    bulk(tail, 'vss')
    bulk(enable, 'vss')

    # diode and tail nodes
    sheet.wire((left, row(200)), (left - 160, row(200)))
    sheet.wire_label(left - 60, row(200), nets['diode'])
    load(caps['diode'], left - 160, row(200), '2f')
    sheet.wire((left, row(520)), (left - 160, row(520)))
    sheet.wire_label(left - 60, row(520), nets['tail'])
    load(caps['tail'], left - 160, row(520), '2f', rail=row(BAND_HEIGHT))

    # size reasons
    text(left - 470, row(50), reasons['load_diode'], width=30)
    text(center + 20, row(30), reasons['load_out'], width=24)
    text(left - 470, row(400), reasons['input_diode'], width=30)
    text(center + 20, row(320), reasons['input_out'], width=24)
    text(center + 180, row(560), reasons['tail'], width=28)
    text(center + 180, row(670), reasons['enable'], width=28)
    return input_diode, input_out


def pmos_pair(center, top, names, sizes, nets, caps, reasons):
    left, right = center - HALF_WIDTH, center + HALF_WIDTH

    def row(y):
        return top + y

    enable = sheet.pmos(names['enable'], center - 20, row(80), *sizes['enable'])
    tail = sheet.pmos(names['tail'], center - 20, row(170), *sizes['tail'])
    input_out = sheet.pmos(names['input_out'], left - 20, row(300), *sizes['input'])
    input_diode = sheet.pmos(names['input_diode'], right + 20, row(300), *sizes['input'], mirror=True)
    load_out = sheet.nmos(names['load_out'], left + 20, row(640), *sizes['load'], mirror=True)
    load_diode = sheet.nmos(names['load_diode'], right - 20, row(640), *sizes['load'])

    # gated tail
    sheet.wire(enable['top'], (center, row(0)))
    sheet.wire(enable['bottom'], tail['top'])
    sheet.wire_label(center, row(125), nets['enable'])
    sheet.wire(tail['bottom'], (center, row(230)))
    sheet.label(*enable['g'], nets['enable_gate'])
    sheet.label(*tail['g'], 'pbias')
    bulk(enable, 'vdd')
    bulk(tail, 'vdd')

    # pair and mirror load
    sheet.wire(input_out['top'], (left, row(230)), (right, row(230)), input_diode['top'])
    sheet.wire(input_out['bottom'], load_out['top'])
    sheet.wire(input_diode['bottom'], load_diode['top'])
    sheet.wire(load_out['g'], load_diode['g'])
    sheet.wire((right, row(560)), (center, row(560)), (center, row(640)))
    sheet.wire(load_out['bottom'], (left, row(BAND_HEIGHT)))
    sheet.wire(load_diode['bottom'], (right, row(BAND_HEIGHT)))
    sheet.wire(input_out['b'], input_diode['b'])
    sheet.label(center - 20, row(300), 'vdd', right=True)
    bulk(load_out, 'vss')
    bulk(load_diode, 'vss')

    # diode node
    sheet.wire((right, row(470)), (right + 120, row(470)))
    sheet.wire_label(right + 80, row(470), nets['diode'])
    load(caps['diode'], right + 120, row(470), '2f')

    # size reasons
    text(center + 180, row(50), reasons['enable'], width=28)
    text(center + 180, row(150), reasons['tail'], width=28)
    text(left + 40, row(380), reasons['input_out'], width=24)
    text(right + 40, row(340), reasons['input_diode'], width=30)
    text(left + 40, row(680), reasons['load_out'], width=24)
    text(right + 60, row(680), reasons['load_diode'], width=30)
    return input_out, input_diode


def main_band():
    # rails
    sheet.wire((60, 0), (RIGHT, 0))
    sheet.wire((60, 940), (RIGHT, 940))

    # reference diode
    mnur = sheet.nmos('MNUR', REFERENCE, 760, '24u', '0.5u', m=4)
    mnlr = sheet.nmos('MNLR', REFERENCE, 850, '3u', '2u', m=4)
    sheet.wire((60, 700), (PBIAS - 40, 700))
    sheet.wire((REFERENCE + 20, 700), mnur['top'])
    sheet.wire(mnur['bottom'], mnlr['top'])
    sheet.wire(mnlr['bottom'], (REFERENCE + 20, 940))
    sheet.wire(mnur['g'], (REFERENCE - 40, 760), (REFERENCE - 40, 850), mnlr['g'])
    sheet.wire((REFERENCE - 40, 760), (REFERENCE - 40, 700))
    bulk(mnur, 'vss')
    bulk(mnlr, 'vss')
    sheet.wire((REFERENCE + 20, 805), (REFERENCE + 200, 805))
    sheet.wire_label(REFERENCE + 140, 805, 'nr')
    load('CW0', REFERENCE + 200, 805, '2f', rail=940)
    text(REFERENCE + 290, 730, '24u/0.5u x4: upper half, 32 times the W/L of the lower as in the '
                               'arrays', width=32)
    text(REFERENCE + 290, 835, '3u/2u x4: lower half of the self-cascoded iref diode, 5 uA a unit as in '
                               'the arrays', width=32)

    # pbias for the PMOS-pair tails
    mppb = sheet.pmos('MPPB', PBIAS, 300, '8u', '2u', m=4)
    mnpb = sheet.nmos('MNPB', PBIAS, 560, '3u', '2u', m=4)
    sheet.wire(mppb['top'], (PBIAS + 20, 0))
    sheet.wire(mppb['bottom'], mnpb['top'])
    sheet.wire(mnpb['bottom'], (PBIAS + 20, 940))
    sheet.wire(mppb['g'], (PBIAS - 40, 300), (PBIAS - 40, 400), (PBIAS + 20, 400))
    sheet.wire((PBIAS - 40, 700), (PBIAS - 40, 560), mnpb['g'])
    bulk(mppb, 'vdd')
    bulk(mnpb, 'vss')
    sheet.wire((PBIAS + 20, 450), (PBIAS + 200, 450))
    sheet.wire_label(PBIAS + 140, 450, 'pbias')
    load('CW1', PBIAS + 200, 450, '4f', rail=940)
    text(PBIAS + 120, 270, '8u/2u x4: PMOS diode for the amplifier tails', width=30)
    text(PBIAS + 120, 600, '3u/2u x4: about 20 uA into the PMOS diode, only the amplifier tails depend '
                           'on it', width=30)

    # up mirror and its cascode
    mpd = sheet.pmos('MPD', MIRROR, 100, '120u', '2.25u')
    fingers(16)
    mpo = sheet.pmos('MPO', MIRROR_OUT, 100, '120u', '2.25u')
    fingers(16)
    mnuu = sheet.nmos('MNUU', MIRROR, 240, '360u', '0.5u')
    fingers(30)
    sheet.wire(mpd['top'], (MIRROR + 20, 0))
    sheet.wire(mpo['top'], (MIRROR_OUT + 20, 0))
    sheet.wire(mpd['bottom'], (MIRROR + 20, 150), mnuu['top'])
    sheet.wire(mpd['g'], (MIRROR - 40, 100), (MIRROR - 40, 150), (MIRROR + 20, 150))
    sheet.wire((MIRROR + 20, 150), (MIRROR_OUT - 40, 150), (MIRROR_OUT - 40, 100), mpo['g'])
    sheet.wire_label(MIRROR + 140, 150, 'pd')
    load('CW15', MIRROR_OUT - 120, 150, '5f')
    bulk(mpd, 'vdd')
    bulk(mpo, 'vdd')
    bulk(mnuu, 'vss')
    sheet.label(*mnuu['g'], 'iref')
    text(MIRROR_OUT + 150, 30, '120u/2.25u in 16 fingers: long, because tup follows vctrl across the whole '
                               'window; even fingers share drains, which halves the junction on tup. Diode '
                               'and output matched', width=44)
    text(MIRROR + 150, 225, '360u/0.5u in 30 fingers: upper half shared by the up array, wider than the '
                            'running units at low codes, as in the dn array', width=40)

    # up array
    code_reason = ('8u x1: code switch, under 1 mV at 5 uA a unit, so the iref diode needs no copy of it. '
                   'One per array, as a shared switch lets current pass between the arrays through an '
                   'idle bit')
    array(UP_ARRAY, 'u', 670, code_reason)
    sheet.wire((MIRROR + 20, 270), (MIRROR + 20, 670))
    sheet.wire((UP_ARRAY[0] + 20, 670), (UP_ARRAY[0] - 100, 670))
    sheet.wire_label(UP_ARRAY[0] + 80, 670, 'nu')
    load('CW5', UP_ARRAY[0] - 100, 670, '2f', rail=940)

    # steering switches
    mpso = sheet.pmos('MPSO', STEER_OUT, 240, '3u', '0.13u')
    mpsd = sheet.pmos('MPSD', STEER_DUMP, 240, '3u', '0.13u')
    mnso = sheet.nmos('MNSO', STEER_OUT, 480, '8u', '0.13u')
    mnsd = sheet.nmos('MNSD', STEER_DUMP, 480, '8u', '0.13u')
    sheet.wire(mpo['bottom'], (MIRROR_OUT + 20, 170))
    sheet.wire((MIRROR_OUT + 20, 170), (STEER_DUMP + 20, 170))
    sheet.wire(mpso['top'], (STEER_OUT + 20, 170))
    sheet.wire(mpsd['top'], (STEER_DUMP + 20, 170))
    sheet.wire_label(STEER_OUT + 200, 170, 'tup')
    load('CW17', MIRROR_OUT + 150, 170, '4f')
    sheet.wire(mpso['bottom'], mnso['top'])
    sheet.wire(mpsd['bottom'], mnsd['top'])
    sheet.wire(mnso['bottom'], (STEER_OUT + 20, 540), (STEER_DUMP + 20, 540), mnsd['bottom'])
    sheet.wire((STEER_DUMP + 20, 540), (STEER_DUMP + 200, 540))
    sheet.wire_label(STEER_OUT + 300, 540, 'tdn')
    load('CW16', STEER_DUMP + 200, 540, '4f')
    sheet.label(*mpso['g'], 'upb')
    sheet.label(*mpsd['g'], 'up')
    sheet.label(*mnso['g'], 'dn')
    sheet.label(*mnsd['g'], 'dnb')
    for device, net in ((mpso, 'vdd'), (mpsd, 'vdd'), (mnso, 'vss'), (mnsd, 'vss')):
        bulk(device, net)
    text(STEER_OUT + 150, 215, '3u: PMOS half of the up transmission gate, narrower than its NMOS half, '
                               'which sets the up and down charge per cycle in balance', width=30)
    text(STEER_DUMP + 150, 215, '3u: equal to MPSO', width=30)
    text(STEER_OUT + 150, 455, '8u: 75 uA with about 15 mV drop at the slow corner, keeps the sink '
                               'compliant at 0.25 V', width=30)
    text(STEER_DUMP + 150, 455, '8u: equal to MNSO so the array sees the same drop either way', width=30)

    # other halves of the steering transmission gates
    halves = ((sheet.nmos, 'MNSUO', 150, 'up', 'tup', 'vctrl', '4u', 'vss'),
              (sheet.nmos, 'MNSUD', 330, 'upb', 'tup', 'dump', '4u', 'vss'),
              (sheet.pmos, 'MPSNO', 560, 'dnb', 'tdn', 'vctrl', '9u', 'vdd'),
              (sheet.pmos, 'MPSND', 740, 'dn', 'tdn', 'dump', '9u', 'vdd'))
    for kind, name, y, gate, node, side, width, body in halves:
        device = kind(name, GATES, y, width, '0.13u')
        sheet.label(*device['g'], gate)
        drain, source = (side, node) if kind == sheet.nmos else (node, side)
        top_x, top_y = device['top']
        bottom_x, bottom_y = device['bottom']
        sheet.wire((top_x, top_y), (top_x, top_y - 40), (top_x + 60, top_y - 40))
        sheet.wire((bottom_x, bottom_y), (bottom_x, bottom_y + 40), (bottom_x + 60, bottom_y + 40))
        sheet.label(top_x + 60, top_y - 40, drain, right=True)
        sheet.label(bottom_x + 60, bottom_y + 40, source, right=True)
        bulk(device, body)
    text(GATES + 150, 90, '4u: NMOS half of the up switches. A PMOS switch alone is near its threshold at '
                           'the low end of the window at slow, so tup sat about 0.26 V above vctrl and '
                           'carried charge between the steering edges', width=36)
    text(GATES + 150, 500, '9u: PMOS half of the dn switches, as MNSUO for the top of the window. Its width '
                           'sets the static phase error near zero at every corner with vctrl free', width=36)
    sheet.caption(GATES - 60, 0, 'transmission gate halves')

    # switch outputs
    sheet.wire((STEER_OUT + 20, 300), (RIGHT + 200, 300))
    sheet.wire((STEER_DUMP + 20, 420), (RIGHT - 100, 420))
    sheet.label(RIGHT - 100, 420, 'dump', right=True)
    sheet.wire_label(RIGHT - 200, 420, 'dump')

    # preset ties vctrl to the dump node
    mnp3 = sheet.nmos('MNP3', STEER_DUMP + 400, 360, '8u', '0.13u')
    sheet.wire(mnp3['top'], (STEER_DUMP + 420, 300))
    sheet.wire(mnp3['bottom'], (STEER_DUMP + 420, 420))
    sheet.label(*mnp3['g'], 'preset')
    bulk(mnp3, 'vss')
    text(STEER_DUMP + 550, 330, '8u: NMOS alone carries the amplifier current onto the filter, both sides '
                                'end near vmid', width=36)
    load('CW18', STEER_DUMP + 300, 420, '4f')
    cd = sheet.cmim('CD', RIGHT - 300, 450, '25u', '25u')
    sheet.wire((RIGHT - 300, 420), cd['top'])
    sheet.label(*cd['bottom'], 'vss')
    text(RIGHT - 160, 450, '25u x 25u, 0.94 pF: holds the dump node through a 75 uA pulse of 100 ps '
                           'within 8 mV', width=36)

    # dn cascode and array
    mnud = sheet.nmos('MNUD', STEER_OUT, 610, '360u', '0.5u')
    fingers(30)
    sheet.wire(mnud['top'], (STEER_OUT + 20, 540))
    sheet.wire(mnud['bottom'], (STEER_OUT + 20, 670))
    sheet.label(*mnud['g'], 'iref')
    bulk(mnud, 'vss')
    text(STEER_OUT + 150, 600, '360u/0.5u in 30 fingers: same as MNUU, so both arrays move alike with the '
                               'code; shared drains keep the junction on tdn small', width=40)
    array(DN_ARRAY, 'd', 670, code_reason)
    sheet.wire((STEER_OUT + 20, 670), (STEER_OUT - 100, 670))
    sheet.wire_label(STEER_OUT + 80, 670, 'nd')
    load('CW7', STEER_OUT - 100, 670, '2f', rail=940)

    # group captions
    sheet.caption(REFERENCE - 60, 640, 'iref diode')
    sheet.caption(PBIAS - 60, 200, 'pbias')
    sheet.caption(UP_ARRAY[0] - 60, 970, 'up array')
    sheet.caption(MIRROR - 60, -80, 'up mirror')
    sheet.caption(STEER_OUT - 60, -80, 'steering switches')
    sheet.caption(DN_ARRAY[0] - 60, 970, 'dn array')
    sheet.caption(STEER_DUMP + 360, 230, 'preset onto the dump node')


def buffer_band():
    def row(y):
        return BUFFER_BAND + y

    # rails
    sheet.wire((60, row(0)), (OUTPUT + 420, row(0)))
    sheet.wire((60, row(BAND_HEIGHT)), (OUTPUT + 420, row(BAND_HEIGHT)))
    sheet.label(60, row(0), 'vdd')
    sheet.label(60, row(BAND_HEIGHT), 'vss')

    # vctrl or vmid onto the amplifier input
    mpp1 = sheet.pmos('MPP1', SELECT, row(350), '2u', '0.13u')
    mnp1 = sheet.nmos('MNP1', SELECT, row(450), '1u', '0.13u')
    sheet.wire(mpp1['bottom'], mnp1['top'])
    sheet.wire(mpp1['top'], (SELECT + 20, row(290)), (SELECT - 100, row(290)), (SELECT - 100, row(510)),
               (SELECT + 20, row(510)), mnp1['bottom'])
    sheet.wire((SELECT - 100, row(400)), (SELECT - 160, row(400)))
    sheet.label(SELECT - 160, row(400), 'vctrl')
    sheet.label(*mpp1['g'], 'preset')
    sheet.label(*mnp1['g'], 'presetb')
    bulk(mpp1, 'vdd')
    bulk(mnp1, 'vss')
    text(SELECT + 140, row(295), '2u: PMOS half for the top of the window', width=30)
    text(SELECT + 140, row(480), '1u: amplifier input follows vctrl, gate load only', width=30)
    mnp2 = sheet.nmos('MNP2', SELECT + 500, row(530), '1u', '0.13u')
    sheet.wire(mnp2['top'], (SELECT + 520, row(400)))
    sheet.wire(mnp2['bottom'], (SELECT + 520, row(600)))
    sheet.label(SELECT + 520, row(600), 'vmid')
    sheet.label(*mnp2['g'], 'preset')
    bulk(mnp2, 'vss')
    text(SELECT + 640, row(510), '1u: NMOS alone passes vmid, below vdd/2 at every corner, onto a gate',
         width=30)
    sheet.wire((SELECT + 20, row(400)), (SELECT + 840, row(400)))
    sheet.wire_label(SELECT + 400, row(400), 'ain')
    sheet.label(SELECT + 840, row(400), 'ain', right=True)
    load('CW21', SELECT + 700, row(400), '2f')

    # NMOS pair
    mnab, mnbb = nmos_pair(
        BUFFER_NMOS, BUFFER_BAND,
        dict(load_diode='MPLAB', load_out='MPLBB', input_diode='MNAB', input_out='MNBB', tail='MNTB',
             enable='MNEB'),
        dict(load=('12u', '1u'), input=('20u', '1u'), tail=('3u', '2u', 4), enable=('2u', '0.13u')),
        dict(enable_gate='presetb', diode='xb', tail='tb', enable='tbe'),
        dict(diode='CWxb', tail='CWtb'),
        dict(load_diode='12u/1u: mirror load at the same current density as MPOB, so the diode node and '
                        'gb sit at the same voltage and the pair has no systematic offset',
             load_out='12u/1u: matches MPLAB',
             input_diode='20u/1u: NMOS input pair with dump on the diode side, long channel so the drain '
                         'voltage difference across the pair moves the offset little',
             input_out='20u/1u: matches MNAB, ain on the output side',
             tail='3u/2u x4: 20 uA tail of the NMOS pair from iref',
             enable='2u: turns the NMOS pair tail off in preset'))
    sheet.label(*mnab['g'], 'dump')
    sheet.label(*mnbb['g'], 'ain', right=True)

    # PMOS pair
    mpbb, mpab = pmos_pair(
        BUFFER_PMOS, BUFFER_BAND,
        dict(enable='MPEB', tail='MPTB', input_out='MPBB', input_diode='MPAB', load_out='MNLBB',
             load_diode='MNLAB'),
        dict(enable=('4u', '0.13u'), tail=('8u', '2u', 4), input=('40u', '1u'), load=('1u', '4u')),
        dict(enable_gate='preset', diode='yb', enable='pbe'),
        dict(diode='CWyb'),
        dict(enable='4u: turns the PMOS pair tail off in preset',
             tail='8u/2u x4: 20 uA tail of the PMOS pair from pbias',
             input_out='40u/1u: matches MPAB, ain on the output side',
             input_diode='40u/1u: PMOS input pair for the low end of the control window, dump on the '
                         'diode side',
             load_out='1u/4u: matches MNLAB',
             load_diode='1u/4u: mirror load with a high Vgs, so its drain sits near gb'))
    sheet.label(*mpbb['g'], 'ain')
    sheet.label(*mpab['g'], 'dump', right=True)

    # tail steering above vmid
    mpsb = sheet.pmos('MPSB', STEER + 20, row(300), '40u', '1u', m=2, mirror=True)
    sheet.wire((BUFFER_PMOS + HALF_WIDTH, row(230)), (STEER + 220, row(230)))
    sheet.wire(mpsb['top'], (STEER, row(230)))
    sheet.wire(mpsb['bottom'], (STEER, row(BAND_HEIGHT)))
    sheet.label(*mpsb['g'], 'vmid', right=True)
    bulk(mpsb, 'vdd')
    sheet.wire_label(STEER + 120, row(230), 'pb')
    load('CWpb', STEER + 220, row(230), '2f')
    text(STEER + 40, row(340), "40u/1u x2: steers the PMOS pair's tail away above vmid, so only the NMOS "
                               'pair works there', width=28)

    # summing node
    mpgb = sheet.pmos('MPGB', BUFFER_GAP - 20, row(150), '1u', '0.13u')
    sheet.wire(mpgb['top'], (BUFFER_GAP, row(0)))
    sheet.wire(mpgb['bottom'], (BUFFER_GAP, row(GAP_ROW)))
    sheet.label(*mpgb['g'], 'presetb')
    bulk(mpgb, 'vdd')
    sheet.wire((BUFFER_NMOS + HALF_WIDTH, row(GAP_ROW)), (BUFFER_PMOS - HALF_WIDTH, row(GAP_ROW)))
    sheet.wire_label(BUFFER_GAP - 100, row(GAP_ROW), 'gb')
    load('CWgb', BUFFER_GAP + 120, row(GAP_ROW), '3f')
    text(BUFFER_GAP + 20, row(220), '1u: holds gb at vdd in preset so the output stage is off', width=24)

    # output stage and Miller compensation
    mpob = sheet.pmos('MPOB', OUTPUT - 20, row(150), '12u', '1u', m=4)
    mnob = sheet.nmos('MNOB', OUTPUT - 20, row(580), '3u', '2u', m=8)
    mneo = sheet.nmos('MNEO', OUTPUT - 20, row(690), '4u', '0.13u')
    sheet.wire(mpob['top'], (OUTPUT, row(0)))
    sheet.wire(mpob['bottom'], (OUTPUT, row(450)), mnob['top'])
    sheet.wire(mnob['bottom'], mneo['top'])
    sheet.wire_label(OUTPUT, row(635), 'obe')
    sheet.wire(mneo['bottom'], (OUTPUT, row(BAND_HEIGHT)))
    sheet.label(*mnob['g'], 'iref')
    sheet.label(*mneo['g'], 'presetb')
    for device, net in ((mpob, 'vdd'), (mnob, 'vss'), (mneo, 'vss')):
        bulk(device, net)
    sheet.wire((MILLER - 100, row(150)), (MILLER, row(150)), mpob['g'])
    sheet.label(MILLER - 100, row(150), 'gb')
    rzb = sheet.rppd('RZB', MILLER, row(260), '1u', '6.5u', 'vss', '1.75k')
    ccb = sheet.cmim('CCB', MILLER, row(400), '36u', '36u')
    sheet.wire((MILLER, row(150)), rzb['top'])
    sheet.wire(rzb['bottom'], (MILLER, row(340)), ccb['top'])
    sheet.wire_label(MILLER, row(340), 'zb')
    sheet.wire(ccb['bottom'], (MILLER, row(450)), (OUTPUT, row(450)), (OUTPUT + 200, row(450)))
    sheet.label(OUTPUT + 200, row(450), 'dump', right=True)
    text(MILLER - 250, row(220), '1u x 6.5u, about 1.7 kohm: moves the Miller zero out', width=26)
    text(MILLER - 320, row(470), '36u x 36u, about 1.9 pF: Miller compensation with RZB, about 45 degrees '
                                 'of margin into the 1 pF on dump', width=32)
    text(OUTPUT + 180, row(120), '12u/1u x4: output stage, 40 uA', width=32)
    text(OUTPUT + 180, row(560), '3u/2u x8: 40 uA output sink from iref', width=28)
    text(OUTPUT + 180, row(670), '4u: turns the output sink off in preset', width=28)

    # group captions
    sheet.caption(SELECT - 160, row(-80), 'amplifier input')
    sheet.caption(BUFFER_NMOS - HALF_WIDTH - 470, row(-180), 'dump buffer', size=0.5)
    sheet.caption(BUFFER_NMOS - HALF_WIDTH - 60, row(-80), 'NMOS pair')
    sheet.caption(BUFFER_GAP - 100, row(-80), 'summing node')
    sheet.caption(BUFFER_PMOS - HALF_WIDTH - 60, row(-80), 'PMOS pair')
    sheet.caption(MILLER - 100, row(-80), 'output stage')


def preset_band():
    def row(y):
        return PRESET_BAND + y

    # rails
    sheet.wire((60, row(0)), (PRESET_PMOS + HALF_WIDTH + 500, row(0)))
    sheet.wire((60, row(BAND_HEIGHT)), (PRESET_PMOS + HALF_WIDTH + 500, row(BAND_HEIGHT)))
    sheet.label(60, row(0), 'vdd')
    sheet.label(60, row(BAND_HEIGHT), 'vss')

    # preset inverter
    mpp = sheet.pmos('MPP', INVERTER, row(340), '1u', '0.13u')
    mnp = sheet.nmos('MNP', INVERTER, row(460), '0.5u', '0.13u')
    sheet.wire(mpp['bottom'], mnp['top'])
    sheet.wire(mpp['g'], (INVERTER - 40, row(340)), (INVERTER - 40, row(460)), mnp['g'])
    sheet.wire((INVERTER - 40, row(400)), (INVERTER - 100, row(400)))
    sheet.label(INVERTER - 100, row(400), 'preset')
    sheet.wire(mpp['top'], (INVERTER + 20, row(0)))
    sheet.wire(mnp['bottom'], (INVERTER + 20, row(BAND_HEIGHT)))
    bulk(mpp, 'vdd')
    bulk(mnp, 'vss')
    sheet.wire((INVERTER + 20, row(400)), (INVERTER + 300, row(400)))
    sheet.label(INVERTER + 300, row(400), 'presetb', right=True)
    load('CW24', INVERTER + 200, row(400), '2f', rail=row(BAND_HEIGHT))
    text(INVERTER + 150, row(280), '0.5u/1u: static control inverter, PMOS twice the NMOS', width=30)

    # NMOS pair
    mnia, mnib = nmos_pair(
        PRESET_NMOS, PRESET_BAND,
        dict(load_diode='MPLA', load_out='MPLB', input_diode='MNIA', input_out='MNIB', tail='MNTN',
             enable='MNTE'),
        dict(load=('10u', '1u'), input=('10u', '0.5u'), tail=('3u', '2u', 20), enable=('4u', '0.13u')),
        dict(enable_gate='preset', diode='xa', tail='tn', enable='te'),
        dict(diode='CW20', tail='CW19'),
        dict(load_diode='10u/1u: mirror load of the NMOS pair, 1u for matching',
             load_out='10u/1u: matches MPLA',
             input_diode='10u/0.5u: near weak inversion so the pair works from 0.45 V',
             input_out='10u/0.5u: matches MNIA, output side',
             tail='3u/2u x20: about 100 uA NMOS-pair tail, its exact value does not matter',
             enable='4u: runs the one-stage amplifier only in preset, where it drives the filter to vmid'))
    sheet.label(*mnia['g'], 'ain')

    # PMOS pair
    mpib, mpia = pmos_pair(
        PRESET_PMOS, PRESET_BAND,
        dict(enable='MPTE', tail='MPTP', input_out='MPIB', input_diode='MPIA', load_out='MNLB',
             load_diode='MNLA'),
        dict(enable=('8u', '0.13u'), tail=('8u', '2u', 20), input=('20u', '0.5u'), load=('5u', '1u')),
        dict(enable_gate='presetb', diode='ya', enable='tpe'),
        dict(diode='CW23'),
        dict(enable='8u: PMOS side of the preset enable',
             tail='8u/2u x20: 100 uA PMOS-pair tail',
             input_out='20u/0.5u: matches MPIA, output side',
             input_diode='20u/0.5u: PMOS pair takes over below about 0.55 V',
             load_out='5u/1u: matches MNLA',
             load_diode='5u/1u: mirror load of the PMOS pair'))
    sheet.label(*mpia['g'], 'ain', right=True)
    tail_x = PRESET_PMOS + HALF_WIDTH
    sheet.wire((tail_x, row(230)), (tail_x + 160, row(230)))
    sheet.wire_label(tail_x + 100, row(230), 'tp')
    load('CW22', tail_x + 160, row(230), '2f')

    # unity feedback onto the dump node
    sheet.wire((PRESET_NMOS + HALF_WIDTH, row(GAP_ROW)), (PRESET_PMOS - HALF_WIDTH, row(GAP_ROW)))
    sheet.wire(mnib['g'], (PRESET_NMOS + HALF_WIDTH + 40, row(GAP_ROW)))
    sheet.wire(mpib['g'], (PRESET_PMOS - HALF_WIDTH - 40, row(GAP_ROW)))
    sheet.wire_label(PRESET_GAP, row(GAP_ROW), 'dump')

    # group captions
    sheet.caption(INVERTER - 60, row(-80), 'preset control')
    sheet.caption(PRESET_NMOS - HALF_WIDTH - 470, row(-180), 'preset amplifier', size=0.5)
    sheet.caption(PRESET_NMOS - HALF_WIDTH - 60, row(-80), 'NMOS pair')
    sheet.caption(PRESET_PMOS - HALF_WIDTH - 60, row(-80), 'PMOS pair')


# ports
for k, name in enumerate(['up', 'upb', 'dn', 'dnb', 'code3', 'code2', 'code1', 'code0', 'preset', 'vmid']):
    sheet.port('ipin', 80, 120 + 50 * k, name)
sheet.port('iopin', 60, 700, 'iref', left=True)
sheet.port('iopin', RIGHT + 200, 300, 'vctrl')
sheet.port('iopin', 60, 0, 'vdd', left=True)
sheet.port('iopin', 60, 940, 'vss', left=True)

# generator note
text(60, -200, 'Placed by tools/schematics/cp_gen.py, which is the source to edit', size=0.3, width=100)

# three bands
main_band()
buffer_band()
preset_band()
sheet.write(sys.argv[1])
