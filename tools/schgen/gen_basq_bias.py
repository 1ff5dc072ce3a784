import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch

P = dict(wm=8, lm=2, wc=4, lc=1, wn=4, ln=2, k=4, wr=0.69, lr=27.5, nr=1,
         wd=1.4, ld=2, wx=2, lx=2, wl=0.42, ll=8, nl=2, ws=0.42, ls=2)
n, p = 'nfet_01v8', 'pfet_01v8'
s = Sch('tools/schgen/gen_basq_bias.py')
for i in range(11):
    s.pin('out', f'IOUT{i}')
for kind, net in [('in', 'PD'), ('in', 'PDB'), ('io', 'VDD'), ('io', 'VSS')]:
    s.pin(kind, net)
wm, lm, wc, lc = P['wm'], P['lm'], P['wc'], P['lc']

# core
s.mos(p, 'MP1', wm, lm, 'PA', 'PG', 'VDD', 'VDD', 'unit mirror, long for matching')
s.mos(p, 'MP2', wm, lm, 'PB', 'PG', 'VDD', 'VDD', 'unit mirror')
s.mos(p, 'MC1', wc, lc, 'NG', 'PC', 'PA', 'VDD', 'cascode, equal Vds to outputs')
s.mos(p, 'MC2', wc, lc, 'PG', 'PC', 'PB', 'VDD', 'cascode, diode through it')
s.mos(n, 'MN1', P['wn'], P['ln'], 'NG', 'NG', 'VSS', 'VSS', 'unit, moderate inversion at 5 uA')
for j in range(int(P['k'])):
    s.mos(n, f'MN2_{j}', P['wn'], P['ln'], 'PG', 'NG', 'NS', 'VSS', 'K = 4 units of MN1')
nr = int(P['nr'])
for j in range(nr):
    top = 'NS' if j == 0 else f'NR{j}'
    bot = 'VSS' if j == nr - 1 else f'NR{j+1}'
    s.res(f'R{j+1}', P['wr'], P['lr'], top, bot, 'VSS', 'sets gm, about 1/R')

# cascode bias
s.mos(n, 'MN3', P['wn'], P['ln'], 'PC', 'NG', 'VSS', 'VSS', 'copy of MN1 current')
s.mos(p, 'MPD', P['wd'], P['ld'], 'PC', 'PC', 'VDD', 'VDD', 'weak diode, mirror Vds margin')

# outputs
for i in range(11):
    s.mos(p, f'MO{i}', wm, lm, f'PO{i}', 'PG', 'VDD', 'VDD', 'unit mirror, one per output')
    s.mos(p, f'MOC{i}', wc, lc, f'IOUT{i}', 'PC', f'PO{i}', 'VDD', 'output cascode')

# start-up
s.mos(n, 'MSX', P['wn'], P['ln'], 'X', 'NG', 'VSS', 'VSS', 'senses core current')
s.mos(n, 'MSX2', P['wn'], P['ln'], 'X', 'NG', 'VSS', 'VSS', 'second unit, beats the pull-up')
nl = int(P['nl'])
for j in range(nl):
    top = 'VDD' if j == 0 else f'XL{j}'
    bot = 'X' if j == nl - 1 else f'XL{j+1}'
    note = ('weak pull-up, always on, so only core current holds X low' if j == 0
            else 'weak pull-up, always on: under 1 uA, L=8 in series')
    s.mos(p, f'MSL{j}', P['wl'], P['ll'], bot, 'VSS', top, 'VDD', note)
s.mos(p, 'MSR', 0.42, 0.15, 'X', 'PDB', 'VDD', 'VDD', 'arms start-up in power-down')
s.cap('CS1', 4, 4, 'X', 'VDD', 'X follows a supply ramp')
s.cap('CS2', 4, 4, 'XB', 'VSS', 'XB stays low on a ramp')
s.mos(p, 'MSV1', 0.84, 0.15, 'XB', 'X', 'VDD', 'VDD', 'inverter')
s.mos(n, 'MSV2', 0.42, 0.15, 'XB', 'X', 'VSS', 'VSS', 'inverter')
s.mos(p, 'MSN1', 0.84, 0.15, 'SM', 'XB', 'VDD', 'VDD', 'NOR of XB and PD')
s.mos(p, 'MSN2', 0.84, 0.15, 'S', 'PD', 'SM', 'VDD', 'NOR of XB and PD')
s.mos(n, 'MSN3', 0.42, 0.15, 'S', 'XB', 'VSS', 'VSS', 'NOR of XB and PD')
s.mos(n, 'MSN4', 0.42, 0.15, 'S', 'PD', 'VSS', 'VSS', 'NOR of XB and PD')
s.mos(n, 'MSI', P['ws'], P['ls'], 'PG', 'S', 'VSS', 'VSS', 'weak kick, mirrors on')
s.mos(n, 'MSI2', P['ws'], P['ls'], 'PC', 'S', 'VSS', 'VSS', 'weak kick, cascodes on')

# power-down clamps
s.mos(p, 'MPD1', 0.42, 0.15, 'PG', 'PDB', 'VDD', 'VDD', 'clamp PG off')
s.mos(p, 'MPD2', 0.42, 0.15, 'PC', 'PDB', 'VDD', 'VDD', 'clamp PC off')
s.mos(n, 'MPD3', 0.42, 0.15, 'NG', 'PD', 'VSS', 'VSS', 'clamp NG off')
s.write('cells/basq_bias.sch')
