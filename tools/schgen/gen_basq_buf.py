import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sch

NL, PL = 'nfet_01v8_lvt', 'pfet_01v8_lvt'
N, P = 'nfet_01v8', 'pfet_01v8'

PORTS = [('in', 'IN'), ('out', 'OUT'), ('in', 'AZ'), ('in', 'AZB'), ('in', 'IBIAS'),
         ('in', 'PD'), ('in', 'PDB'), ('io', 'VDD'), ('io', 'VSS')]

BUF = dict(wn=2, ln=4, wp=2, lp=1, wpcas=0.42, lpcas=2, wncas=0.42, lncas=4,
           wtb=10, ltb=4, nftb=5, wtt=20, ltt=1, nftt=4, ntaila=2,
           win=10, lin=1, nfin=2, wina=0.42, lina=2,
           nfold=5, wpc=4, wnc=2, wmir=1, lmir=1,
           wsw=1, wswp=1, wca=9.85, wcc=13, lrz=14,
           wn7=20, ln7=0.5, nf7=4, np7=24)

# three input units on a 3-Cu node, stronger second stage for the second comparator
BUF3 = dict(BUF, wcc=22.8, lrz=6, np7=17, wn7=24)


def tgate(s, name, a, b, ngate, pgate, wn, wp, note):
    s.mos(NL, f'{name}N', wn, 0.15, a, ngate, b, 'VSS', note)
    s.mos(PL, f'{name}P', wp, 0.35, a, pgate, b, 'VDD', 'half of the gate')


def build(cell, units, p):
    s = Sch('tools/schgen/gen_basq_buf.py')
    for kind, net in PORTS:
        s.pin(kind, net)

    # bias from IBIAS
    wn, ln, wp, lp = p['wn'], p['ln'], p['wp'], p['lp']
    s.mos(N, 'MB0', 4 * wn, ln, 'IBIAS', 'IBIAS', 'VSS', 'VSS', 'IBIAS diode, 4 units', nf=4)
    s.mos(N, 'MB1', wn, ln, 'PB', 'IBIAS', 'VSS', 'VSS', 'PB branch sink, 1 unit')
    s.mos(N, 'MB2', wn, ln, 'PCAS', 'IBIAS', 'VSS', 'VSS', 'PCAS branch sink, 1 unit')
    s.mos(P, 'MB3', wp, lp, 'NCAS', 'PB', 'VDD', 'VDD', 'NCAS branch source, 1 unit')
    s.mos(P, 'MB4', wp, lp, 'PB', 'PB', 'VDD', 'VDD', 'PB diode, 1 unit')
    s.mos(P, 'MB5', p['wpcas'], p['lpcas'], 'PCAS', 'PCAS', 'VDD', 'VDD', 'long L, sets cascode headroom')
    s.mos(N, 'MB6', p['wncas'], p['lncas'], 'NCAS', 'NCAS', 'VSS', 'VSS', 'long L, sets cascode headroom')

    # first stage, once per input unit
    for u in range(units):
        x = '' if units == 1 else f'_{u}'
        s.mos(N, f'MT{x}', p['wtb'], p['ltb'], 'TX', 'IBIAS', 'VSS', 'VSS', 'main tail, triode half', nf=p['nftb'])
        s.mos(NL, f'MTC{x}', p['wtt'], p['ltt'], 'TAILM', 'IBIAS', 'TX', 'VSS', 'main tail, saturated half',
              nf=p['nftt'])
        s.mos(N, f'MTA{x}', p['ntaila'] * wn, ln, 'TAILA', 'IBIAS', 'VSS', 'VSS', 'aux tail', nf=p['ntaila'])
        s.mos(NL, f'M1{x}', p['win'], p['lin'], 'FA', 'IN', 'TAILM', 'TAILM', 'main pair, body on source, needs DNW',
              nf=p['nfin'])
        s.mos(NL, f'M2{x}', p['win'], p['lin'], 'FB', 'INN', 'TAILM', 'TAILM', 'main pair', nf=p['nfin'])
        s.mos(NL, f'MA1{x}', p['wina'], p['lina'], 'FA', 'AUXP', 'TAILA', 'VSS', 'aux pair, low gm/Id for range')
        s.mos(NL, f'MA2{x}', p['wina'], p['lina'], 'FB', 'AUXN', 'TAILA', 'VSS', 'aux pair')
        s.mos(P, f'MP1{x}', p['nfold'] * wp, lp, 'FA', 'PB', 'VDD', 'VDD', 'fold source', nf=p['nfold'])
        s.mos(P, f'MP2{x}', p['nfold'] * wp, lp, 'FB', 'PB', 'VDD', 'VDD', 'fold source', nf=p['nfold'])
        s.mos(P, f'MP3{x}', p['wpc'], 0.5, 'ST1', 'PCAS', 'FA', 'VDD', 'PMOS cascode')
        s.mos(P, f'MP4{x}', p['wpc'], 0.5, 'NMIR', 'PCAS', 'FB', 'VDD', 'PMOS cascode')
        s.mos(N, f'MN3{x}', p['wnc'], 1, 'ST1', 'NCAS', 'SA', 'VSS', 'NMOS cascode')
        s.mos(N, f'MN4{x}', p['wnc'], 1, 'NMIR', 'NCAS', 'SB', 'VSS', 'NMOS cascode')
        s.mos(N, f'MN5{x}', p['wmir'], p['lmir'], 'SA', 'NMIR', 'VSS', 'VSS', 'mirror load')
        s.mos(N, f'MN6{x}', p['wmir'], p['lmir'], 'SB', 'NMIR', 'VSS', 'VSS', 'mirror load')

        # offset storage switches and caps
        tgate(s, f'SFB{x}', 'OUT', 'INN', 'AZB', 'AZ', p['wsw'], p['wswp'], 'follower feedback')
        tgate(s, f'SIN{x}', 'IN', 'INN', 'AZ', 'AZB', p['wsw'], p['wswp'], 'INN to IN in storage')
        tgate(s, f'SAN{x}', 'OUT', 'AUXN', 'AZ', 'AZB', 0.42, 0.42, 'storage loop, minimum size')
        tgate(s, f'SAP{x}', 'IN', 'AUXP', 'AZ', 'AZB', 0.42, 0.42, 'same as SAN, charge is common mode')
        s.cap(f'CAN{x}', p['wca'], p['wca'], 'AUXN', 'VSS', 'correction store')
        s.cap(f'CAP{x}', p['wca'], p['wca'], 'AUXP', 'VSS', 'equal to CAN')

    # compensation
    s.cap('CC', p['wcc'], p['wcc'], 'OUT', 'CZ', 'Miller cap, PM 60 at 1.3 pF')
    s.res('RZ', 0.35, p['lrz'], 'CZ', 'ST1', 'VSS', 'nulling resistor')

    # second stage
    s.mos(NL, 'MN7', p['wn7'], p['ln7'], 'OUT', 'ST1', 'VSS', 'VSS', 'second stage, gm2 for 1.3 pF', nf=p['nf7'])
    s.mos(P, 'MP7', p['np7'] * wp, lp, 'OUT', 'PB', 'VDD', 'VDD', 'class-A load, slews a 2 pF bus in time (buf_bus)', nf=p['np7'])

    # power-down clamps
    s.mos(N, 'MD0', 0.42, 0.15, 'IBIAS', 'PD', 'VSS', 'VSS', 'power-down clamp')
    s.mos(N, 'MD1', 0.42, 0.15, 'NCAS', 'PD', 'VSS', 'VSS', 'power-down clamp')
    s.mos(N, 'MD2', 0.42, 0.15, 'ST1', 'PD', 'VSS', 'VSS', 'power-down clamp')
    s.mos(P, 'MD3', 0.42, 0.15, 'PB', 'PDB', 'VDD', 'VDD', 'power-down clamp')
    s.mos(P, 'MD4', 0.42, 0.15, 'PCAS', 'PDB', 'VDD', 'VDD', 'power-down clamp')

    s.write(f'cells/{cell}.sch')


build('basq_buf', 1, BUF)
build('basq_buf3', 3, BUF3)
