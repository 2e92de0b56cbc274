"""Placement helpers for leaf sheets."""

from sheet import Sheet


class Parts:
    """Devices placed at a point, each pin either wired by the caller or tagged with its net."""

    def __init__(self):
        self.sheet = Sheet()
        self.loads = 0

    def write(self, path):
        self.sheet.write(path)

    def text(self, x, y, words, width=34):
        self.sheet.text(x, y, words, width=width)

    def caption(self, x, y, words, size=0.4):
        self.sheet.caption(x, y, words, size=size)

    def port(self, kind, x, y, name, left=False):
        self.sheet.port(kind, x, y, name, left=left)

    def tag(self, point, net, right=False, stub=0):
        """Label a pin with its net, on a short stub when stub is not zero."""
        x, y = point
        if stub:
            self.sheet.wire((x, y), (x + stub, y))
            x += stub
        self.sheet.label(x, y, net, right=right)

    def wire(self, *points):
        self.sheet.wire(*points)

    # transistors
    def mos(self, kind, name, x, y, w, l, drain=None, gate=None, source=None, m=1, mirror=False, reason=None):
        device = self.sheet.mos(kind, name, x, y, w, l, m=m, mirror=mirror)
        side = -1 if mirror else 1
        top, bottom = ('source', 'drain') if kind == 'pmos' else ('drain', 'source')
        pins = {'drain': drain, 'source': source}
        if pins[top] is not None:
            self.tag(device['top'], pins[top], right=not mirror)
        if pins[bottom] is not None:
            self.tag(device['bottom'], pins[bottom], right=not mirror)
        if gate is not None:
            self.tag(device['g'], gate, right=mirror)
        self.tag(device['b'], 'vdd' if kind == 'pmos' else 'vss', right=not mirror, stub=40 * side)
        if reason:
            self.text(x + 90 * side if not mirror else x - 420, y - 25, reason)
        return device

    def nmos(self, *args, **kwargs):
        return self.mos('nmos', *args, **kwargs)

    def pmos(self, *args, **kwargs):
        return self.mos('pmos', *args, **kwargs)

    def inverter(self, prefix, x, y, source, out, wp, wn, l='0.13u', reason=None):
        """PMOS over NMOS, gates and drains joined; y is the output row."""
        p = self.pmos(f'MP{prefix}', x, y - 50, wp, l, source='vdd')
        n = self.nmos(f'MN{prefix}', x, y + 50, wn, l, source='vss')
        self.wire(p['bottom'], (x + 20, y), n['top'])
        self.wire(p['g'], (x - 50, y - 50), (x - 50, y), (x - 50, y + 50), n['g'])
        self.tag((x - 50, y), source)
        self.tag((x + 20, y), out, right=True, stub=60)
        if reason:
            self.text(x + 100, y - 110, reason)
        return p, n

    # passives
    def rppd(self, name, x, y, w, l, top, bottom, reason=None):
        device = self.sheet.rppd(name, x, y, w, l, 'vss', 'rppd')
        self.tag(device['top'], top, right=True)
        self.tag(device['bottom'], bottom, right=True)
        if reason:
            self.text(x + 60, y - 25, reason)
        return device

    def load(self, x, y, net, value='2f'):
        """Estimated wire load from net to vss."""
        self.loads += 1
        cap = self.sheet.cpara(f'CW{self.loads}', x, y, value)
        self.tag(cap['top'], net, right=True)
        self.tag(cap['bottom'], 'vss', right=True)
        return cap
