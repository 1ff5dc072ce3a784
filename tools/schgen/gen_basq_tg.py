import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch

N, P = 'nfet_01v8_lvt', 'pfet_01v8_lvt'

s = Sch('tools/schgen/gen_basq_tg.py')
for kind, net in [('io', 'A'), ('io', 'B'), ('in', 'EN'), ('in', 'ENB'), ('io', 'VDD'), ('io', 'VSS')]:
    s.pin(kind, net)

# main devices, one finger so A and B carry equal junctions
s.mos(N, 'M1', 0.84, 0.35, 'A', 'EN', 'B', 'VSS', 'carries the low end of the span')
s.mos(P, 'M2', 1.0, 0.5, 'A', 'ENB', 'B', 'VDD', 'L=0.5 for hold at ff 1.62 V')

# dummies; the PMOS pair sits in another width bin than M2, so its width is trimmed on the charge bench
s.mos(N, 'M3', 0.42, 0.35, 'A', 'ENB', 'A', 'VSS', 'half dummy, A side')
s.mos(N, 'M4', 0.42, 0.35, 'B', 'ENB', 'B', 'VSS', 'half dummy, B side')
s.mos(P, 'M5', 0.51, 0.5, 'A', 'EN', 'A', 'VDD', 'trimmed half dummy, A side')
s.mos(P, 'M6', 0.51, 0.5, 'B', 'EN', 'B', 'VDD', 'trimmed half dummy, B side')

s.write('cells/basq_tg.sch')
