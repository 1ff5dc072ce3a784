"""basq_comp: auto-zeroed NMOS preamplifier, StrongARM latch and SR latch.

The preamplifier (M1 to M4, resistor loads) drives the latch inputs LA and LB through the offset-storage
capacitors CA and CB; during AZ both latch inputs sit on the bias diode node and the reference-side gate GN
is tied to INP, so the preamplifier offset is stored at the decision's common mode. GN moves to INN break
before make after AZ falls. STROBE high evaluates the StrongARM; two inverters per side isolate it from the
SR latch that holds OUT until the next decision. Sizes and their reasons are in doc/notes/comp-*.md.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch

N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'

s = Sch('tools/schgen/gen_basq_comp.py')


def inv(name, a, y, note):
    """Minimum inverter: PMOS twice the NMOS width for equal edges."""
    s.mos(P, name + 'P', 0.84, 0.15, y, a, 'VDD', 'VDD', note)
    s.mos(N, name + 'N', 0.42, 0.15, y, a, 'VSS', 'VSS', note)


for kind, net in [('in', 'INP'), ('in', 'INN'), ('in', 'STROBE'), ('in', 'AZ'), ('in', 'AZB'), ('out', 'OUT'), ('in', 'IBIAS'), ('in', 'PD'), ('in', 'PDB'), ('io', 'VDD'), ('io', 'VSS')]:
    s.pin(kind, net)

s.mos(N, 'MB0', 4, 1, 'IBIAS', 'IBIAS', 'VSS', 'VSS', 'bias diode, also latch reset level', nf=2)
s.mos(N, 'MB1', 8, 1, 'TS', 'IBIAS', 'VSS', 'VSS', 'tail 2x bias, 10 uA', nf=4)
s.mos(N, 'MB2', 2, 0.15, 'TAIL', 'PDB', 'TS', 'VSS', 'tail cut-off, wide for low drop')
s.mos(N, 'MB3', 0.42, 0.15, 'IBIAS', 'PD', 'VSS', 'VSS', 'bias clamp')
s.mos(NL, 'M1', 2, 0.25, 'CA1', 'INP', 'TAIL', 'VSS', 'small pair, low gate charge')
s.mos(NL, 'M2', 2, 0.25, 'CB1', 'GN', 'TAIL', 'VSS', 'small pair, low gate charge')
s.mos(NL, 'M3', 2, 0.5, 'DA', 'VDD', 'CA1', 'VSS', 'cascode, blocks latch kick')
s.mos(NL, 'M4', 2, 0.5, 'DB', 'VDD', 'CB1', 'VSS', 'cascode, blocks latch kick')
s.res('RA', 0.35, 72, 'VDD', 'DA', 'VSS', 'load, 0.35 V drop')
s.res('RB', 0.35, 72, 'VDD', 'DB', 'VSS', 'load, 0.35 V drop')
s.cap('CDA', 4, 4, 'DA', 'DB', 'sets 15 MHz: follows a share step by the strobe, 0.13 mV noise')
s.cap('CDB', 4, 4, 'DB', 'DA', 'pair for symmetry of the plate parasitics')
s.cap('CA', 9.85, 9.85, 'LA', 'DA', 'offset store, top on latch side')
s.cap('CB', 9.85, 9.85, 'LB', 'DB', 'offset store, top on latch side')
s.mos(N, 'MRA', 0.42, 0.15, 'LA', 'AZ', 'IBIAS', 'VSS', 'minimum, matched injection')
s.mos(N, 'MRB', 0.42, 0.15, 'LB', 'AZ', 'IBIAS', 'VSS', 'minimum, matched injection')
s.mos(N, 'MKA', 0.42, 0.15, 'LA', 'PD', 'VSS', 'VSS', 'latch pair off in power-down')
s.mos(N, 'MKB', 0.42, 0.15, 'LB', 'PD', 'VSS', 'VSS', 'latch pair off in power-down')
s.mos(NL, 'MGA', 0.84, 0.15, 'GN', 'A2', 'INP', 'VSS', 'low Vt, bottom of span')
s.mos(P, 'MGB', 0.84, 0.15, 'GN', 'A3', 'INP', 'VDD', 'standard Vt, low leak at fast_hot')
s.mos(NL, 'MGAD', 0.42, 0.15, 'INP', 'A3', 'INP', 'VSS', 'half-size dummy')
s.mos(P, 'MGBD', 0.42, 0.15, 'INP', 'A2', 'INP', 'VDD', 'half-size dummy')
s.mos(NL, 'MGC', 0.84, 0.15, 'GN', 'EN', 'INN', 'VSS', 'gate only, no DC current')
s.mos(P, 'MGD', 0.84, 0.15, 'GN', 'ENB', 'INN', 'VDD', 'gate only, no DC current')
inv('I2', 'AZB', 'A2', 'inverter')
inv('I3', 'A2', 'A3', 'inverter')
inv('I4', 'A3', 'A4', 'inverter')
s.mos(P, 'N5PA', 1.68, 0.15, 'EN1', 'AZ', 'VDD', 'VDD', 'opens at once, closes late')
s.mos(P, 'N5PB', 1.68, 0.15, 'EN', 'A4', 'EN1', 'VDD', 'opens at once, closes late')
s.mos(N, 'N5NA', 0.42, 0.15, 'EN', 'AZ', 'VSS', 'VSS', 'opens at once, closes late')
s.mos(N, 'N5NB', 0.42, 0.15, 'EN', 'A4', 'VSS', 'VSS', 'opens at once, closes late')
inv('I6', 'EN', 'ENB', 'inverter')
s.mos(N, 'MLT', 2, 0.15, 'SL', 'STROBE', 'VSS', 'VSS', 'latch tail')
s.mos(NL, 'MLA', 16, 0.5, 'XA', 'LA', 'SL', 'VSS', 'area for offset, wide for speed', nf=8)
s.mos(NL, 'MLB', 16, 0.5, 'XB', 'LB', 'SL', 'VSS', 'area for offset, wide for speed', nf=8)
s.mos(N, 'MNA', 2, 0.5, 'QA', 'QB', 'XA', 'VSS', 'regeneration')
s.mos(N, 'MNB', 2, 0.5, 'QB', 'QA', 'XB', 'VSS', 'regeneration')
s.mos(P, 'MPA', 2, 0.5, 'QA', 'QB', 'VDD', 'VDD', 'regeneration')
s.mos(P, 'MPB', 2, 0.5, 'QB', 'QA', 'VDD', 'VDD', 'regeneration')
s.mos(P, 'MRQA', 0.42, 0.15, 'QA', 'STROBE', 'VDD', 'VDD', 'precharge')
s.mos(P, 'MRQB', 0.42, 0.15, 'QB', 'STROBE', 'VDD', 'VDD', 'precharge')
s.mos(P, 'MRXA', 0.42, 0.15, 'XA', 'STROBE', 'VDD', 'VDD', 'precharge')
s.mos(P, 'MRXB', 0.42, 0.15, 'XB', 'STROBE', 'VDD', 'VDD', 'precharge')
inv('BA1', 'QA', 'QA1', 'isolates SR state')
inv('BB1', 'QB', 'QB1', 'isolates SR state')
inv('BA2', 'QA1', 'QA2', 'inverter')
inv('BB2', 'QB1', 'QB2', 'inverter')
s.mos(P, 'S1PA', 0.84, 0.15, 'OUT', 'QB2', 'VDD', 'VDD', 'set side')
s.mos(P, 'S1PB', 0.84, 0.15, 'OUT', 'QBAR', 'VDD', 'VDD', 'set side')
s.mos(N, 'S1NA', 0.84, 0.15, 'OUT', 'QB2', 'S1M', 'VSS', 'set side')
s.mos(N, 'S1NB', 0.84, 0.15, 'S1M', 'QBAR', 'VSS', 'VSS', 'set side')
s.mos(P, 'S2PA', 0.84, 0.15, 'QBAR', 'QA2', 'VDD', 'VDD', 'reset side')
s.mos(P, 'S2PB', 0.84, 0.15, 'QBAR', 'OUT', 'VDD', 'VDD', 'reset side')
s.mos(N, 'S2NA', 0.84, 0.15, 'QBAR', 'QA2', 'S2M', 'VSS', 'reset side')
s.mos(N, 'S2NB', 0.84, 0.15, 'S2M', 'OUT', 'VSS', 'VSS', 'reset side')

s.write('cells/basq_comp.sch')
