"""Writer of flat xschem schematics made of kit devices, every terminal on a lab_pin label.

    s = Sch('tools/schgen/gen_basq_tg.py')     # puts "Typed out by ..." at the top
    s.pin('io', 'A')                            # 'in', 'out' or 'io', in port order
    s.mos('nfet_01v8_lvt', 'M1', W, L, d, g, src, b, 'reason', nf=1)
    s.res('R1', W, L, plus, minus, body, 'reason')   # res_high_po
    s.cap('C1', W, L, top, bottom, 'reason')         # cap_mim_m3_1, top plate first
    s.write('cells/basq_tg.sch')

Devices land on a grid in call order, eight to a row, each with its reason text above it.
MOSFETs get the kit symbol's junction formulas.
"""
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Sch:
    def __init__(self, generator=None):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        if generator:
            self.lines.append(f'T {{Typed out by {generator}}} -400 -200 0 0 0.4 0.4 {{}}')
        self.labels = 0
        self.pins = 0
        self.slot = 0

    def _label(self, x, y, net, left):
        self.labels += 1
        flip = 0 if left else 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}')

    def _place(self):
        x = (self.slot % 8) * 300
        y = (self.slot // 8) * 250
        self.slot += 1
        return x, y

    def _reason(self, x, y, note):
        self.lines.append(f'T {{{note}}} {x+40} {y-70} 0 0 0.2 0.2 {{}}')

    def pin(self, kind, net):
        symbol = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}[kind]
        self.pins += 1
        self.lines.append(f'C {{{symbol}}} -400 {self.pins*40} 0 0 {{name=p{self.pins} lab={net}}}')

    def mos(self, model, name, W, L, d, g, s, b, note, nf=1):
        x, y = self._place()
        self._reason(x, y, note)
        self.lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} mult=1 '
                          f'model={model} spiceprefix=X\n{JUNCTIONS}}}')
        dy, sy = (30, -30) if model.startswith('pfet') else (-30, 30)
        self._label(x+20, y+dy, d, False)
        self._label(x-20, y, g, True)
        self._label(x+20, y+sy, s, False)
        self._label(x+20, y, b, False)

    def res(self, name, W, L, p, m, b, note):
        x, y = self._place()
        self._reason(x, y, note)
        self.lines.append(f'C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} '
                          f'model=res_high_po spiceprefix=X mult=1}}')
        self._label(x, y-30, p, False)
        self._label(x, y+30, m, False)
        self._label(x-20, y, b, True)

    def cap(self, name, W, L, top, bot, note):
        x, y = self._place()
        self._reason(x, y, note)
        self.lines.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 '
                          f'W={W} L={L} MF=1 spiceprefix=X}}')
        self._label(x, y-30, top, False)
        self._label(x, y+30, bot, False)

    def write(self, path):
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines) + '\n')
