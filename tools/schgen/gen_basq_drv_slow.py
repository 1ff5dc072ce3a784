import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch

N, P = 'nfet_01v8', 'pfet_01v8'

s = Sch('tools/schgen/gen_basq_drv_slow.py')
for kind, net in [('in', 'IN'), ('out', 'OUT'), ('out', 'OUTB'), ('io', 'VDD'), ('io', 'VSS')]:
    s.pin(kind, net)

s.mos(N, 'M1', 0.42, 0.15, 'N1', 'IN', 'VSS', 'VSS', 'input stage, light load on bridge')
s.mos(P, 'M2', 0.84, 0.15, 'N1', 'IN', 'VDD', 'VDD', 'input stage')
s.mos(N, 'M3', 0.42, 0.15, 'N1', 'VDD', 'N1D', 'VSS', 'delay match for one inverter')
s.mos(P, 'M4', 0.42, 0.15, 'N1', 'VSS', 'N1D', 'VDD', 'delay match for one inverter')
s.mos(N, 'M5', 0.42, 0.15, 'N2', 'N1', 'VSS', 'VSS', 'phase split')
s.mos(P, 'M6', 0.84, 0.15, 'N2', 'N1', 'VDD', 'VDD', 'phase split')

# output stage
s.mos(N, 'M7', 0.42, 4.0, 'OUT', 'N1D', 'VSS', 'VSS', 'starved, slow switch turn-off')
s.mos(P, 'M8', 2, 0.15, 'OUT', 'N1D', 'VDD', 'VDD', 'fast turn-on')
s.mos(N, 'M9', 1, 0.15, 'OUTB', 'N2', 'VSS', 'VSS', 'fast turn-on')
s.mos(P, 'M10', 0.42, 2.0, 'OUTB', 'N2', 'VDD', 'VDD', 'starved, slow switch turn-off')

s.write('cells/basq_drv_slow.sch')
