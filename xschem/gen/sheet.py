"""xschem schematic writer: a label on every device pin."""
import sys

JUNC = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
PINS = {
    'n': [('D', 20, -30, 1), ('G', -20, 0, 0), ('S', 20, 30, 1), ('B', 20, 0, 1)],
    'p': [('S', 20, -30, 1), ('D', 20, 30, 1), ('G', -20, 0, 0), ('B', 20, 0, 1)],
    'r': [('P', 0, -30, 1), ('M', 0, 30, 1), ('B', -20, 0, 0)],
    'c': [('c0', 0, -30, 1), ('c1', 0, 30, 1)],
    'w': [('p', 0, -30, 1), ('m', 0, 30, 1)],
}


class Sheet:
    def __init__(self, title):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.lines.append('T {%s} -560 -640 0 0 0.6 0.6 {}' % title)
        self.label = 0
        self.pinx = -540

    def ports(self, ports):
        # ports: list of (name, kind) kind in ipin opin iopin, in port order
        for i, (name, kind) in enumerate(ports):
            x = -540 + 160 * (i // 3)
            y = -720 + 20 * (i % 3)
            self.lines.append('C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, x, y, i + 1, name))

    def text(self, text, x, y):
        self.lines.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (text, x, y))

    def section(self, text, x, y):
        self.lines.append('T {%s} %d %d 0 0 0.4 0.4 {}' % (text, x, y - 60))

    def pin(self, x, y, flip, net):
        self.label += 1
        self.lines.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, self.label, net))

    def dev(self, kind, name, x, y, nets, note, **p):
        if kind in 'np':
            model = 'nfet_g5v0d10v5' if kind == 'n' else 'pfet_g5v0d10v5'
            nf = p.get('nf', 1)
            attrs = 'name=%s L=%s W=%s nf=%d mult=%d\n%s model=%s spiceprefix=X' % (
                name, p['L'], p['W'], nf, p.get('mult', 1), JUNC, model)
            sym = 'sky130_fd_pr/%s.sym' % model
        elif kind == 'r':
            attrs = 'name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1' % (name, p['W'], p['L'])
            sym = 'sky130_fd_pr/res_high_po.sym'
        elif kind == 'c':
            attrs = 'name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X' % (name, p['W'], p['L'], p.get('MF', 1))
            sym = 'sky130_fd_pr/cap_mim_m3_1.sym'
        else:
            attrs = 'name=%s m=1 value=%s lvs_ignore=open' % (name, p['value'])
            sym = 'devices/capa.sym'
        self.lines.append('C {%s} %d %d 0 0 {%s}' % (sym, x, y, attrs))
        for pin, dx, dy, flip in PINS[kind]:
            self.pin(x + dx, y + dy, flip, nets[pin])
        self.lines.append('T {%s} %d %d 0 0 0.25 0.25 {}' % (note, x + 40, y - 20))

    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')
