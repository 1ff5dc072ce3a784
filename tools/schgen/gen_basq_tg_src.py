import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch

N, P = 'nfet_01v8_lvt', 'pfet_01v8_lvt'

s = Sch('tools/schgen/gen_basq_tg_src.py')
for kind, net in [('io', 'A'), ('io', 'B'), ('in', 'EN'), ('in', 'ENB'), ('io', 'VDD'), ('io', 'VSS')]:
    s.pin(kind, net)

# no dummies: both sides are driven, so channel charge costs no accuracy
s.mos(N, 'M1', 6, 0.15, 'A', 'EN', 'B', 'VSS', 'short L, overdrive near 0.85 V at ss', nf=3)
s.mos(P, 'M2', 10, 0.35, 'A', 'ENB', 'B', 'VDD', 'under 3 kOhm from 0.9 V up at ss', nf=5)

s.write('cells/basq_tg_src.sch')
