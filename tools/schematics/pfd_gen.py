"""pfd sheet generator."""
import sys

from sheet import Sheet

sheet = Sheet()
text = sheet.text

# column positions
ARMING = 300
HOLD = 900
B_STAGE = 1300
P_INVERTER = 2100
SPLITTER = 2550
FINAL = 3000
OUTPUT = 3350
HALF_PITCH = 1100


def bulk(pin, net):
    x, y = pin
    sheet.wire((x, y), (x + 80, y))
    sheet.label(x + 80, y, net, right=True)


def inverter(nmos_name, pmos_name, x, middle, nmos_width, pmos_width, top, bottom):
    pmos = sheet.pmos(pmos_name, x, middle - 60, pmos_width, '0.13u')
    nmos = sheet.nmos(nmos_name, x, middle + 60, nmos_width, '0.13u')
    sheet.wire(pmos['bottom'], nmos['top'])
    sheet.wire(pmos['g'], (x - 40, middle - 60), (x - 40, middle + 60), nmos['g'])
    sheet.wire(pmos['top'], (x + 20, top))
    sheet.wire(nmos['bottom'], (x + 20, bottom))
    bulk(pmos['b'], 'vdd')
    bulk(nmos['b'], 'vss')
    return (x - 40, middle), (x + 20, middle)


def load(name, x, y, value, rail=None):
    cap = sheet.cpara(name, x, y + 30, value)
    if rail is None:
        sheet.label(*cap['bottom'], 'vss')
    else:
        sheet.wire(cap['bottom'], (x, rail))


def half(offset, side, clock, other, caps):
    def row(y):
        return offset + y

    # supply rails
    sheet.wire((60, row(0)), (FINAL + 260, row(0)))
    sheet.wire((60, row(600)), (B_STAGE + 100, row(600)))
    if offset:
        sheet.label(60, row(0), 'vdd')
        sheet.label(60, row(600), 'vss')
    sheet.wire((P_INVERTER, row(260)), (FINAL + 260, row(260)))
    sheet.label(FINAL + 260, row(260), 'vss', right=True)
    for top, bottom, first in ((340, 600, SPLITTER), (680, 940, P_INVERTER)):
        sheet.wire((first, row(top)), (FINAL + 260, row(top)))
        sheet.wire((first, row(bottom)), (FINAL + 260, row(bottom)))
        sheet.label(FINAL + 260, row(top), 'vdd', right=True)
        sheet.label(FINAL + 260, row(bottom), 'vss', right=True)

    # arming stack
    mph = sheet.pmos(f'MPH{side}', ARMING, row(80), '1u', '0.13u')
    mpa1 = sheet.pmos(f'MPA1{side}', ARMING, row(170), '0.5u', '0.13u')
    mpa2 = sheet.pmos(f'MPA2{side}', ARMING, row(260), '0.5u', '0.13u')
    mna1 = sheet.nmos(f'MNA1{side}', ARMING, row(380), '2u', '0.13u')
    mna2 = sheet.nmos(f'MNA2{side}', ARMING, row(470), '2u', '0.13u')
    stack = ARMING + 20
    sheet.wire(mph['top'], (stack, row(0)))
    sheet.wire(mph['bottom'], mpa1['top'])
    sheet.wire(mpa1['bottom'], mpa2['top'])
    sheet.wire(mpa2['bottom'], mna1['top'])
    sheet.wire(mna1['bottom'], mna2['top'])
    sheet.wire(mna2['bottom'], (stack, row(600)))
    for device, net in ((mph, 'vdd'), (mpa1, 'vdd'), (mpa2, 'vdd'), (mna1, 'vss'), (mna2, 'vss')):
        bulk(device['b'], net)
    sheet.label(*mpa2['g'], f'x_{side}')
    sheet.label(*mna1['g'], f'xd_{side}')
    sheet.label(*mna2['g'], f'xd_{other}')
    sheet.wire((60, row(170)), mpa1['g'])
    if offset:
        sheet.label(*mph['g'], 'hold')
    else:
        sheet.wire((60, row(80)), mph['g'])

    # arming stack loads
    cap_x = ARMING + 200
    for y, net, key, value in ((125, 'ph', 'ph', '1f'), (215, 'pa', 'pa', '2f'), (425, 'na', 'na', '2f')):
        sheet.wire((stack, row(y)), (cap_x, row(y)))
        sheet.wire_label(cap_x - 60, row(y), f'{net}_{side}')
        load(caps[key], cap_x, row(y), value)
    load(caps['a'], cap_x, row(320), '2f')

    # armed node to the b stage
    sheet.wire((stack, row(320)), (B_STAGE - 80, row(320)))
    sheet.wire_label(HOLD - 60, row(320), f'a_{side}')

    # hold pulls the armed node low
    mnh = sheet.nmos(f'MNH{side}', HOLD, row(420), '0.5u', '0.13u')
    sheet.wire(mnh['top'], (HOLD + 20, row(320)))
    sheet.wire(mnh['bottom'], (HOLD + 20, row(600)))
    sheet.label(*mnh['g'], 'hold')
    bulk(mnh['b'], 'vss')

    # b stage
    mpb = sheet.pmos(f'MPB{side}', B_STAGE, row(170), '4u', '0.13u')
    rb = sheet.rppd(f'RB{side}', B_STAGE + 20, row(260), '0.5u', '0.5u', 'vss', '397')
    mnb1 = sheet.nmos(f'MNB1{side}', B_STAGE, row(380), '1.5u', '0.13u')
    mnb2 = sheet.nmos(f'MNB2{side}', B_STAGE, row(470), '1.5u', '0.13u')
    stack = B_STAGE + 20
    sheet.wire(mpb['top'], (stack, row(0)))
    sheet.wire(mpb['bottom'], rb['top'])
    sheet.wire(rb['bottom'], mnb1['top'])
    sheet.wire(mnb1['bottom'], mnb2['top'])
    sheet.wire(mnb2['bottom'], (stack, row(600)))
    for device, net in ((mpb, 'vdd'), (mnb1, 'vss'), (mnb2, 'vss')):
        bulk(device['b'], net)
    sheet.wire(mpb['g'], (B_STAGE - 80, row(170)), (B_STAGE - 80, row(470)), mnb2['g'])
    sheet.label(*mnb1['g'], clock)
    cap_x = B_STAGE + 200
    for y, net in ((215, 'bp'), (425, 'nb')):
        sheet.wire((stack, row(y)), (cap_x, row(y)))
        sheet.wire_label(cap_x - 60, row(y), f'{net}_{side}')
        load(caps[net], cap_x, row(y), '2f')
    load(caps['b'], cap_x, row(320), '2f')

    # b node to the p and x inverters
    sheet.wire((stack, row(320)), (P_INVERTER - 40, row(320)))
    sheet.wire_label(P_INVERTER - 80, row(320), f'b_{side}')

    # p inverter and splitter
    _, p_out = inverter(f'MNP{side}', f'MPP{side}', P_INVERTER, row(130), '2u', '4u', row(0), row(260))
    sheet.wire(p_out, (SPLITTER - 80, row(130)))
    sheet.wire_label(SPLITTER - 100, row(130), f'p_{side}')
    load(caps['p'], P_INVERTER + 200, row(130), '2f', rail=row(260))
    mpt = sheet.pmos(f'MPT{side}', SPLITTER, row(80), '2u', '0.13u')
    mnt = sheet.nmos(f'MNT{side}', SPLITTER, row(180), '1u', '0.13u')
    sheet.wire(mpt['bottom'], mnt['top'])
    sheet.wire(mpt['top'], (SPLITTER + 20, row(20)), (SPLITTER - 80, row(20)), (SPLITTER - 80, row(470)),
               (SPLITTER - 40, row(470)))
    sheet.wire(mnt['bottom'], (SPLITTER + 20, row(240)), (SPLITTER - 80, row(240)))
    sheet.label(*mpt['g'], 'vss')
    sheet.label(*mnt['g'], 'vdd')
    bulk(mpt['b'], 'vdd')
    bulk(mnt['b'], 'vss')
    _, l_out = inverter(f'MNL{side}', f'MPL{side}', SPLITTER, row(470), '2u', '4u', row(340), row(600))

    # final inverters
    f_in, f_out = inverter(f'MNF{side}', f'MPF{side}', FINAL, row(130), '4u', '8u', row(0), row(260))
    g_in, g_out = inverter(f'MNG{side}', f'MPG{side}', FINAL, row(470), '4u', '8u', row(340), row(600))
    sheet.wire((SPLITTER + 20, row(130)), f_in)
    sheet.wire(l_out, g_in)
    sheet.wire_label(FINAL - 60, row(130), f'h_{side}')
    sheet.wire_label(FINAL - 60, row(470), f'l_{side}')
    load(caps['h'], SPLITTER + 200, row(130), '1f', rail=row(260))
    load(caps['l'], SPLITTER + 200, row(470), '1f', rail=row(600))
    sheet.wire(f_out, (OUTPUT, row(130)))
    sheet.wire(g_out, (OUTPUT, row(470)))

    # reset delay
    sheet.wire((P_INVERTER - 40, row(190)), (P_INVERTER - 40, row(750)))
    _, x_out = inverter(f'MNX{side}', f'MPX{side}', P_INVERTER, row(810), '0.5u', '2u', row(680), row(940))
    d1_in, d1_out = inverter(f'MND1{side}', f'MPD1{side}', SPLITTER, row(810), '0.5u', '1u', row(680),
                             row(940))
    d2_in, d2_out = inverter(f'MND2{side}', f'MPD2{side}', FINAL, row(810), '0.5u', '1u', row(680), row(940))
    sheet.wire(x_out, d1_in)
    sheet.wire(d1_out, d2_in)
    sheet.wire(d2_out, (OUTPUT, row(810)))
    sheet.label(OUTPUT, row(810), f'xd_{side}', right=True)
    sheet.wire_label(SPLITTER - 60, row(810), f'x_{side}')
    sheet.wire_label(FINAL - 60, row(810), f'd1_{side}')
    load(caps['x'], P_INVERTER + 200, row(810), '2f', rail=row(940))
    load(caps['d1'], SPLITTER + 200, row(810), '2f', rail=row(940))
    load(caps['xd'], FINAL + 200, row(810), '2f', rail=row(940))

    # size reasons
    text(ARMING + 300, row(60), '1u: opens the precharge path while hold is high')
    text(ARMING + 300, row(150), '0.5u: precharges the armed node while the clock is low')
    text(ARMING + 300, row(240), '0.5u: series with MPA1, off while reset is active so it never fights '
                                 'the stack')
    text(ARMING + 300, row(360), '2u: reset stack, both sides fired disarms the node, wide so RB sets more of '
                                 'the pulse')
    text(ARMING + 300, row(450), '2u: other half of the reset AND')
    text(HOLD + 140, row(400), '0.5u: pulls the armed node low while hold is high, so the detector sits in '
                               'reset and both pump currents stay in the dump node', width=36)
    text(B_STAGE + 300, row(150), '4u: restores b through RB, wide so RB sets the time', width=36)
    text(B_STAGE + 300, row(240), '0.5u x 0.5u: short restore path so b returns from any level at the same '
                                  'rate', width=36)
    text(B_STAGE + 300, row(360), '1.5u: two in series discharge b on the active edge', width=36)
    text(B_STAGE + 300, row(450), '1.5u: matches MNB1', width=36)
    text(P_INVERTER + 160, row(60), '2u/4u: p inverter driving the splitter', width=36)
    text(SPLITTER + 160, row(40), "1u/2u: always-on transmission gate, in-phase copy of p with about one "
                                  "inverter's delay, wide enough to drive the 4u/8u final inverter", width=36)
    text(SPLITTER + 160, row(400), '2u/4u: inverted copy of p, sized with the transmission gate so that both '
                                   'copies switch together into the final inverters', width=36)
    text(FINAL + 160, row(40), '4u/8u: identical final inverters, so up/upb and dn/dnb are complementary '
                               'pairs aligned in time, each driving one steering switch gate with fast '
                               'edges', width=36)
    text(P_INVERTER + 160, row(720), '0.5u/2u: reset inverter, light load on the dynamic node, wide PMOS so '
                                     'a fast rise starts the reset', width=36)
    text(SPLITTER + 160, row(700), "0.5u/1u: reset delay, the later side's b node discharges fully before "
                                   'reset, so both outputs end together whichever input came first', width=36)
    text(FINAL + 160, row(720), '0.5u/1u: second half of the reset delay', width=36)
    text(FINAL + 160, row(380), '4u/8u: same as MNF/MPF', width=36)

    # group captions
    title = 'up half, from ref' if side == 'u' else 'down half, from fb'
    sheet.caption(60, row(-170), title, size=0.5)
    sheet.caption(ARMING - 60, row(-70), 'arming stack')
    sheet.caption(B_STAGE - 60, row(-70), 'b node and its restore path')
    sheet.caption(P_INVERTER - 60, row(-70), 'p inverter')
    sheet.caption(SPLITTER - 100, row(-70), 'splitter')
    sheet.caption(FINAL - 60, row(-70), 'final inverters')
    sheet.caption(P_INVERTER - 60, row(610), 'reset delay')


# ports
sheet.port('ipin', 60, 170, 'ref')
sheet.port('ipin', 60, HALF_PITCH + 170, 'fb')
sheet.port('ipin', 60, 80, 'hold')
sheet.port('opin', OUTPUT, 470, 'up')
sheet.port('opin', OUTPUT, 130, 'upb')
sheet.port('opin', OUTPUT, HALF_PITCH + 470, 'dn')
sheet.port('opin', OUTPUT, HALF_PITCH + 130, 'dnb')
sheet.port('iopin', 60, 0, 'vdd', left=True)
sheet.port('iopin', 60, 600, 'vss', left=True)

# generator note
text(1300, -160, 'Placed by tools/schematics/pfd_gen.py, which is the source to edit', size=0.3, width=100)

# two halves
half(0, 'u', 'ref', 'd',
     dict(ph='CWh1', pa='CW0', a='CW1', na='CW3', bp='CW5', b='CW6', nb='CW7', p='CW8',
          h='CWhu', l='CWlu', x='CW2', d1='CWd1u', xd='CWd2u'))
half(HALF_PITCH, 'd', 'fb', 'u',
     dict(ph='CWh2', pa='CW9', a='CW10', na='CW11', bp='CW12', b='CW13', nb='CW14', p='CW15',
          h='CWhd', l='CWld', x='CW4', d1='CWd1d', xd='CWd2d'))

sheet.write(sys.argv[1])
