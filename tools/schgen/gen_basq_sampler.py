"""basq_sampler: bootstrapped NMOS switch on a 2 pF hold capacitor.

SAMPLE high tracks VIN onto VS through two low-Vt switches in series (MS1, MS2), whose gate G is boosted
about 0.72 VDD above VIN by CBS0 sharing its charge with CG. In hold the middle node is pulled to VDD (MM),
so no VIN from VSS to VDD can turn a switch back on, and in power-down MMP opens that path. The hold delay
chain (D1 to D3) switches the capacitor bottom late. Sizes and reasons: doc/notes/sampler-*.md.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch

N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'

s = Sch('tools/schgen/gen_basq_sampler.py')
for kind, net in [('in', 'VIN'), ('out', 'VS'), ('in', 'SAMPLE'), ('in', 'SAMPLEB'), ('in', 'PD'), ('in', 'PDB'), ('io', 'VDD'), ('io', 'VSS')]:
    s.pin(kind, net)

s.mos(P, 'T1PA', 0.84, 0.15, 'TRB', 'SAMPLE', 'VDD', 'VDD', 'track off')
s.mos(P, 'T1PB', 0.84, 0.15, 'TRB', 'PDB', 'VDD', 'VDD', 'track off')
s.mos(N, 'T1NA', 0.84, 0.15, 'TRB', 'SAMPLE', 'T1M', 'VSS', 'track off')
s.mos(N, 'T1NB', 0.84, 0.15, 'T1M', 'PDB', 'VSS', 'VSS', 'track off')
s.mos(P, 'T2PA', 1.68, 0.15, 'T2M', 'SAMPLEB', 'VDD', 'VDD', 'track on')
s.mos(P, 'T2PB', 1.68, 0.15, 'TR', 'PD', 'T2M', 'VDD', 'track on')
s.mos(N, 'T2NA', 0.42, 0.15, 'TR', 'SAMPLEB', 'VSS', 'VSS', 'track on')
s.mos(N, 'T2NB', 0.42, 0.15, 'TR', 'PD', 'VSS', 'VSS', 'track on')
s.mos(P, 'D1P', 0.84, 0.15, 'DL1', 'TRB', 'VDD', 'VDD', 'minimum, loaded for delay')
s.mos(N, 'D1N', 0.42, 0.15, 'DL1', 'TRB', 'VSS', 'VSS', 'minimum, loaded for delay')
s.mos(P, 'D2P', 0.84, 0.15, 'DL2', 'DL1', 'VDD', 'VDD', 'minimum, loaded for delay')
s.mos(N, 'D2N', 0.42, 0.15, 'DL2', 'DL1', 'VSS', 'VSS', 'minimum, loaded for delay')
s.cap('CD1', 3, 3, 'DL1', 'VSS', 'delay load')
s.cap('CD2', 3, 3, 'DL2', 'VSS', 'delay load')
s.mos(P, 'D3PA', 0.84, 0.15, 'MMG', 'TRB', 'VDD', 'VDD', 'late in hold, early off')
s.mos(P, 'D3PB', 0.84, 0.15, 'MMG', 'DL2', 'VDD', 'VDD', 'late in hold, early off')
s.mos(N, 'D3NA', 0.84, 0.15, 'MMG', 'TRB', 'D3M', 'VSS', 'late in hold, early off')
s.mos(N, 'D3NB', 0.84, 0.15, 'D3M', 'DL2', 'VSS', 'VSS', 'late in hold, early off')
s.cap('CBS0', 9.85, 9.85, 'CT', 'CB', 'boost, one Cu')
s.cap('CG', 4.0, 4.0, 'G', 'VSS', 'limits boost to 0.72 VDD, no overstress')
s.mos(P, 'MCT', 0.42, 2, 'CT', 'G', 'VDD', 'NW', 'weak, no dump of CT while G falls')
s.mos(P, 'MW1', 1, 0.15, 'NW', 'CT', 'VDD', 'NW', 'well to VDD while CT is low')
s.cap('CNW', 3, 3, 'NW', 'VSS', 'holds the well while CT drops')
s.mos(P, 'MW2', 0.42, 0.15, 'NW', 'VDD', 'CT', 'NW', 'well to CT while boosted')
s.mos(N, 'MCB', 1, 0.15, 'CB', 'DL2', 'VSS', 'VSS', 'late on in hold, late off in track')
s.mos(NL, 'MT1', 1, 0.15, 'CB', 'G', 'VIN', 'VSS', 'low Vt, boost is only 0.72 VDD')
s.mos(P, 'MT2', 0.42, 0.5, 'G', 'P', 'CT', 'NW', 'weak, G falls before CT follows')
s.mos(P, 'MPC', 0.42, 0.5, 'P', 'G', 'CT', 'NW', 'turns MT2 off as G falls, weak')
s.mos(N, 'MNP1', 1, 0.15, 'P', 'TR', 'CB', 'VSS', 'starts the boost, beats MPC')
s.mos(N, 'MNP2', 0.42, 0.15, 'P', 'G', 'CB', 'VSS', 'holds P on VIN')
s.mos(P, 'MPP', 0.42, 0.15, 'P', 'TRB', 'CB', 'NW', 'pulls P to VIN when VIN is too high for MNP1')
s.mos(N, 'MGC', 2, 0.15, 'G', 'VDD', 'GC', 'VSS', 'cascode, Vds at most VIN')
s.mos(N, 'MGD', 2, 0.15, 'GC', 'TRB', 'VSS', 'VSS', 'strong, fast turn-off')
s.mos(P, 'MGP', 0.42, 0.15, 'GC', 'TRB', 'VDD', 'VDD', 'holds cascode source at VDD')
s.mos(NL, 'MS1', 0.42, 0.15, 'VIN', 'G', 'MID', 'VSS', 'minimum, little coupling of VIN steps')
s.mos(NL, 'MS2', 0.42, 0.15, 'MID', 'G', 'VS', 'VSS', 'low Vt, minimum, sets pedestal')
s.mos(P, 'MM', 1, 0.15, 'MID', 'MMG', 'MMS', 'VDD', 'holds middle node at VDD against VIN steps')
s.mos(P, 'MMP', 1, 0.15, 'MMS', 'PD', 'VDD', 'VDD', 'no leakage path to VIN in power-down')

for k in range(10):
    s.cap(f'CH{k}', 9.85, 9.85, 'VS', 'VSS', 'hold, one Cu')

s.write('cells/basq_sampler.sch')
