"""xschem sheet writer."""


class Sheet:
    def __init__(self):
        self.pins = []
        self.body = []
        self.label_count = 0

    # ports in subcircuit order
    def port(self, kind, x, y, name, left=False):
        flip = 1 if left else 0
        self.pins.append(f'C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{len(self.pins)} lab={name}}}')

    # wires and labels
    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.body.append(f'N {x1} {y1} {x2} {y2} {{}}')

    def label(self, x, y, name, right=False):
        self.label_count += 1
        flip = 1 if right else 0
        self.body.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} '
                         f'{{name=l{self.label_count} sig_type=std_logic lab={name}}}')

    def wire_label(self, x, y, name):
        self.label_count += 1
        self.body.append(f'C {{lab_wire.sym}} {x} {y} 0 0 '
                         f'{{name=l{self.label_count} sig_type=std_logic lab={name}}}')

    # text
    def text(self, x, y, words, size=0.15, width=44):
        lines, line = [], ''
        for word in words.split():
            if line and len(line) + 1 + len(word) > width:
                lines.append(line)
                line = word
            else:
                line = f'{line} {word}' if line else word
        lines.append(line)
        body = '\n'.join(lines)
        self.body.append(f'T {{{body}}} {x} {y} 0 0 {size} {size} {{}}')

    def caption(self, x, y, words, size=0.4):
        self.body.append(f'T {{{words}}} {x} {y} 0 0 {size} {size} {{layer=4}}')

    # devices, each returning its pin points
    def mos(self, kind, name, x, y, w, l, m=1, mirror=False):
        model = f'sg13_lv_{kind}'
        flip = 1 if mirror else 0
        side = -1 if mirror else 1
        self.body.append(f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 {flip} '
                         f'{{name={name} l={l} w={w} ng=1 m={m} model={model} spiceprefix=X}}')
        return {'g': (x - 20 * side, y), 'b': (x + 20 * side, y),
                'top': (x + 20 * side, y - 30), 'bottom': (x + 20 * side, y + 30), 'mirror': mirror}

    def nmos(self, *args, **kwargs):
        return self.mos('nmos', *args, **kwargs)

    def pmos(self, *args, **kwargs):
        return self.mos('pmos', *args, **kwargs)

    def rppd(self, name, x, y, w, l, body, value):
        self.body.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 '
                         f'{{name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1 '
                         f'value={value}}}')
        return {'top': (x, y - 30), 'bottom': (x, y + 30)}

    def cpara(self, name, x, y, value):
        self.body.append(f'C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 '
                         f'{{name={name} model=cparasitic C={value} spiceprefix=X}}')
        return {'top': (x, y - 30), 'bottom': (x, y + 30)}

    def cmim(self, name, x, y, w, l):
        self.body.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 '
                         f'{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
        return {'top': (x, y - 30), 'bottom': (x, y + 30)}

    # output
    def write(self, path):
        head = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        with open(path, 'w') as out:
            out.write('\n'.join(head + self.pins + self.body) + '\n')
