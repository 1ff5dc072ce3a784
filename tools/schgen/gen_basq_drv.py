import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch

N, P = 'nfet_01v8', 'pfet_01v8'

s = Sch('tools/schgen/gen_basq_drv.py')
for kind, net in [('in', 'IN'), ('out', 'OUT'), ('out', 'OUTB'), ('io', 'VDD'), ('io', 'VSS')]:
    s.pin(kind, net)

s.mos(N, 'M1', 0.42, 0.15, 'N1', 'IN', 'VSS', 'VSS', 'first of two for OUT')
s.mos(P, 'M2', 0.84, 0.15, 'N1', 'IN', 'VDD', 'VDD', 'first of two for OUT')
s.mos(N, 'M3', 0.42, 0.15, 'OUT', 'N1', 'VSS', 'VSS', 'edges 0.3 to 1 ns into 10 to 50 fF')
s.mos(P, 'M4', 0.84, 0.15, 'OUT', 'N1', 'VDD', 'VDD', 'edges 0.3 to 1 ns into 10 to 50 fF')

# OUTB straight from IN, one stage ahead of OUT, so its pull-down is slowed to cross OUT near mid-rail
s.mos(N, 'M5', 0.42, 0.3, 'OUTB', 'IN', 'VSS', 'VSS', 'long, waits for OUT to rise')
s.mos(P, 'M6', 0.84, 0.15, 'OUTB', 'IN', 'VDD', 'VDD', 'as M4')

s.write('cells/basq_drv.sch')
