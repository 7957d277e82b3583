# xschem leaf schematic writer

import argparse
import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

FET_ATTRIBUTES = '''name={name}
L={L}
W={W}
nf={nf}
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
'''
MIM_ATTRIBUTES = 'name={name} model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X'
CAPA_ATTRIBUTES = 'name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice="ceramic capacitor"'

# Pin positions relative to the symbol origin
PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'mim': {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}

MIN_WIDTH = 0.42
MIN_LENGTH = 0.15


def number(value):
    if isinstance(value, float):
        return ('%.4f' % value).rstrip('0').rstrip('.')
    return str(value)


def parse_value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def command_line(defaults):
    """Return the output folder and the sizes, with NAME=VALUE overrides applied."""
    parser = argparse.ArgumentParser()
    parser.add_argument('--out', default=os.path.join(ROOT, 'xschem'),
                        help='output folder (default: the project xschem/ folder)')
    parser.add_argument('overrides', nargs='*', metavar='NAME=VALUE', help='change one size')
    args = parser.parse_args()
    sizes = dict(defaults)
    for item in args.overrides:
        name, _, value = item.partition('=')
        if name not in sizes:
            parser.error('unknown size %s' % name)
        sizes[name] = parse_value(value)
    return args.out, sizes


class Schematic:
    """Devices on an eight-column grid, each pin on a short wire stub ending in a net label."""

    version = 'v {xschem version=3.4.5 file_version=1.2\n}'
    pitch = (360, 260)
    stub = 20
    title_y, title_step, title_size = -100, -30, 0.3
    port_x, port_y, port_step = -200, 0, 40
    port_symbol = '%s.sym'
    capa_symbol = 'capa.sym'
    fet_note = cap_note = (60, 40)

    def __init__(self, generator):
        self.generator = os.path.relpath(os.path.abspath(generator), ROOT)
        self.ports = []
        self.titles = []
        self.lines = []
        self.count = 0

    def port(self, name, direction):
        self.ports.append((name, direction))

    def text(self, title):
        self.titles.append(title)

    def label(self, x, y, dx, dy, pin, net):
        flip = 1 if dx > 0 or dy != 0 else 0
        return 'C {lab_pin.sym} %d %d 0 %d {name=l%d_%s lab=%s}' % (x, y, flip, self.count, pin, net)

    def place(self, symbol, attributes, kind, nets, note, note_offset):
        columns = 8
        x = 200 + (self.count % columns) * self.pitch[0]
        y = 100 + (self.count // columns) * self.pitch[1]
        self.lines.append('C {%s} %d %d 0 0 {%s}' % (symbol, x, y, attributes))

        # Run a stub out of every pin, away from the body
        for pin, net in nets.items():
            px, py = PINS[kind][pin]
            dx = (px > 0) - (px < 0) if py == 0 else 0
            dy = (py > 0) - (py < 0)
            x1, y1 = x + px, y + py
            x2, y2 = x1 + dx * self.stub, y1 + dy * self.stub
            self.lines.append('N %d %d %d %d {lab=%s}' % (x1, y1, x2, y2, net))
            self.lines.append(self.label(x2, y2, dx, dy, pin, net))

        if note:
            self.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + note_offset[0], y + note_offset[1]))
        self.count += 1

    def fet(self, name, model, drain, gate, source, bulk, W, L, nf=1, note='', mult=1):
        kind = 'pfet' if model.startswith('pfet') else 'nfet'
        attributes = FET_ATTRIBUTES.format(name=name, L=number(L), W=number(W), nf=nf, mult=mult, model=model)
        self.place('sky130_fd_pr/%s.sym' % model, attributes, kind,
                   {'D': drain, 'G': gate, 'S': source, 'B': bulk}, note, self.fet_note)

    def nmos(self, name, drain, gate, source, W, L, note, bulk='VSS', model='nfet_01v8', nf=1):
        self.fet(name, model, drain, gate, source, bulk, W, L, nf, note)

    def pmos(self, name, drain, gate, source, W, L, note, bulk='VDD', model='pfet_01v8', nf=1):
        self.fet(name, model, drain, gate, source, bulk, W, L, nf, note)

    def mim(self, name, top, bottom, note=''):
        self.place('sky130_fd_pr/cap_mim_m3_1.sym', MIM_ATTRIBUTES.format(name=name), 'mim',
                   {'c0': top, 'c1': bottom}, note, self.cap_note)

    def cap(self, name, plus, minus, value, note=''):
        self.place(self.capa_symbol, CAPA_ATTRIBUTES.format(name=name, value=value), 'capa',
                   {'p': plus, 'm': minus}, note, self.cap_note)

    # Static CMOS gates from kit devices
    def inverter(self, name, a, y, note='minimum inverter', L=MIN_LENGTH):
        self.pmos(name + 'P', y, a, 'VDD', MIN_WIDTH, L, note)
        self.nmos(name + 'N', y, a, 'VSS', MIN_WIDTH, L, note)

    def nand(self, name, inputs, y, note='minimum NAND'):
        for i, a in enumerate(inputs):
            self.pmos('%sP%d' % (name, i), y, a, 'VDD', MIN_WIDTH, MIN_LENGTH, note)
        drain = y
        for i, a in enumerate(inputs):
            source = 'VSS' if i == len(inputs) - 1 else '%s_n%d' % (name, i)
            self.nmos('%sN%d' % (name, i), drain, a, source, MIN_WIDTH, MIN_LENGTH, note + ', series stack')
            drain = source

    def nor(self, name, inputs, y, note='minimum NOR'):
        drain = y
        for i, a in enumerate(inputs):
            source = 'VDD' if i == len(inputs) - 1 else '%s_p%d' % (name, i)
            self.pmos('%sP%d' % (name, i), drain, a, source, MIN_WIDTH, MIN_LENGTH, note + ', series stack')
            drain = source
        for i, a in enumerate(inputs):
            self.nmos('%sN%d' % (name, i), y, a, 'VSS', MIN_WIDTH, MIN_LENGTH, note)

    def write(self, folder, cell):
        out = [self.version, 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']

        # Mark the file as generated, above the titles
        title_rows = [self.title_y + k * self.title_step for k in range(len(self.titles))]
        banner = 'Generated by %s (make schematics). Edit the script, not this file.' % self.generator
        out.append('T {%s} 0 %d 0 0 0.3 0.3 {}' % (banner, min(title_rows + [self.title_y]) - 40))
        for title, y in zip(self.titles, title_rows):
            out.append('T {%s} 0 %d 0 0 %s %s {}' % (title, y, self.title_size, self.title_size))

        # Add the ports in netlist order
        symbols = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}
        for k, (name, direction) in enumerate(self.ports):
            out.append('C {%s} %d %d 0 0 {name=p%d lab=%s}' % (
                self.port_symbol % symbols[direction], self.port_x, self.port_y + k * self.port_step, k + 1, name))

        out += self.lines
        path = os.path.join(folder, cell + '.sch')
        with open(path, 'w') as f:
            f.write('\n'.join(out) + '\n')
        shown = os.path.relpath(path)
        print('wrote %s' % (path if shown.startswith('..') else shown))


class CompactSchematic(Schematic):
    """Tighter grid with longer stubs and labels turned along them."""

    version = 'v {xschem version=3.4.5 file_version=1.2}'
    pitch = (260, 220)
    stub = 30
    title_y, title_step, title_size = -200, 40, 0.4
    port_x, port_y, port_step = -100, 100, 40
    port_symbol = 'devices/%s.sym'
    capa_symbol = 'devices/capa.sym'
    fet_note = (-60, 75)
    cap_note = (20, 65)

    def __init__(self, generator):
        super().__init__(generator)
        self.labels = 0

    def label(self, x, y, dx, dy, pin, net):
        self.labels += 1
        rotation = 0 if dy == 0 else (3 if dy < 0 else 1)
        flip = 1 if dx < 0 else 0
        return 'C {devices/lab_pin.sym} %d %d %d %d {name=l%d sig_type=std_logic lab=%s}' % (
            x, y, rotation, flip, self.labels, net)
