v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_buf: unity buffer of a 1-Cu node, with offset storage} -2400 -480 0 0 0.4 0.4 {}
T {Folded cascode with an NMOS input pair, then a class-A second stage with Miller compensation.
In operation the buffer is a plain follower through SFB. While AZ is high the auxiliary pair MA1, MA2
stores the offset correction on CAP and CAN. Every mirror is built from unit fingers
(NMOS W=2 L=4, PMOS W=2 L=1), so the ratios hold.} -2400 -440 0 0 0.25 0.25 {}
T {offset storage: SIN, SAP and SAN close while AZ is high, SFB while AZ is low} -2240 -110 0 0 0.22 0.22 {}
T {SAP, SAN: minimum size. Their charge lands
on the equal CAP and CAN and is common mode.} -2240 -70 0 0 0.2 0.2 {}
T {SIN, SFB: W=1} -1600 -70 0 0 0.2 0.2 {}
T {CAP: 200 fF} -2050 290 0 0 0.2 0.2 {}
T {CAN: equal to CAP} -790 290 0 0 0.2 0.2 {}
T {MB0: IBIAS diode, four units} -1840 790 0 0 0.2 0.2 {}
T {MB1, MB2: one unit each} -1440 790 0 0 0.2 0.2 {}
T {MB4: PB diode, one PMOS unit
MB3: one unit into the NCAS diode} -1440 830 0 0 0.2 0.2 {}
T {MB5, MB6: W=0.42 with long L,
weak diodes that set the cascode headroom} -1040 790 0 0 0.2 0.2 {}
T {MD0 to MD4: power-down clamps} -1040 850 0 0 0.2 0.2 {}
T {MP1, MP2: fold sources, five units each (6.25 uA)
against the 5.9 uA main and 2.5 uA auxiliary tails} -440 -230 0 0 0.2 0.2 {}
T {M1, M2: W=10 L=1, body on source
(needs a deep n-well in layout)} 40 -50 0 0 0.2 0.2 {}
T {MT, MTC: self-cascode tail, MT in
triode under the wide low-Vt MTC,
holds the tail current within 0.4 %
over the span} 240 160 0 0 0.2 0.2 {}
T {MTA: auxiliary tail, two units} 240 410 0 0 0.2 0.2 {}
T {MA1, MA2: W=0.42 L=2, low gm/Id,
linear over about 0.3 V of correction} -290 450 0 0 0.2 0.2 {}
T {MP3, MP4, MN3, MN4: fold cascodes} -290 390 0 0 0.2 0.2 {}
T {MN5, MN6: W=1 L=1, little gate load on NMIR,
so its pole stays clear of the unity-gain frequency} -280 540 0 0 0.2 0.2 {}
T {RZ: nulling resistor
CC: Miller capacitor, 13 x 13 um, phase margin
near 60 degrees into 1.3 pF} 1240 100 0 0 0.2 0.2 {}
T {MP7: class-A load, 24 units, slews a 2 pF bus
in time (buf_bus)} 1240 -230 0 0 0.2 0.2 {}
T {MN7: second stage, gm2 for 1.3 pF} 1240 300 0 0 0.2 0.2 {}
T {MD2: power-down clamp} 1000 420 0 0 0.2 0.2 {}
C {ipin.sym} -2400 0 0 0 {name=p1 lab=IN}
C {opin.sym} 1500 50 0 0 {name=p2 lab=OUT}
C {ipin.sym} -2400 -300 0 0 {name=p3 lab=AZ}
C {ipin.sym} -2400 -260 0 0 {name=p4 lab=AZB}
C {ipin.sym} -2400 580 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -2400 -200 0 0 {name=p6 lab=PD}
C {ipin.sym} -2400 -160 0 0 {name=p7 lab=PDB}
C {iopin.sym} -2400 360 0 1 {name=p8 lab=VDD}
C {iopin.sym} -2400 760 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1800 660 0 0 {name=MB0 L=4 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1400 660 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1000 660 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -600 460 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -1400 460 0 0 {name=MB4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -1000 460 0 0 {name=MB5 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -600 660 0 0 {name=MB6 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 130 280 0 0 {name=MT L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 190 0 0 {name=MTC L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 130 420 0 0 {name=MTA L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 0 1 {name=M1 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M2 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 80 0 1 {name=MA1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 80 0 0 {name=MA2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MP1 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 -60 0 1 {name=MP2 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 60 0 0 {name=MP3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 60 0 1 {name=MP4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 1 {name=MN4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MN5 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 520 0 1 {name=MN6 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1120 80 0 1 {name=SFBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1360 80 2 1 {name=SFBP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1540 80 0 1 {name=SINN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1780 80 2 1 {name=SINP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 80 0 1 {name=SANN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -940 80 2 1 {name=SANP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1960 80 0 1 {name=SAPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2200 80 2 1 {name=SAPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 240 0 0 {name=CAN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2080 240 0 0 {name=CAP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 130 1 0 {name=CC model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 900 130 1 0 {name=RZ W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=MN7 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MP7 L=1 W=48 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1620 660 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -760 660 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 960 360 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -1150 460 0 1 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -750 460 0 1 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -2400 360 -540 360 {lab=VDD}
N -1380 430 -1380 360 {lab=VDD}
N -1170 430 -1170 360 {lab=VDD}
N -980 430 -980 360 {lab=VDD}
N -770 430 -770 360 {lab=VDD}
N -580 430 -580 360 {lab=VDD}
N -2400 760 -540 760 {lab=VSS}
N -1780 690 -1780 760 {lab=VSS}
N -1600 690 -1600 760 {lab=VSS}
N -1380 690 -1380 760 {lab=VSS}
N -980 690 -980 760 {lab=VSS}
N -740 690 -740 760 {lab=VSS}
N -580 690 -580 760 {lab=VSS}
N -2400 580 -1600 580 {lab=IBIAS}
N -1780 630 -1780 580 {lab=IBIAS}
N -1600 630 -1600 580 {lab=IBIAS}
N -1820 660 -1840 660 {lab=IBIAS}
N -1840 660 -1840 580 {lab=IBIAS}
N -1380 490 -1380 630 {lab=PB}
N -1420 460 -1440 460 {lab=PB}
N -1440 460 -1440 540 {lab=PB}
N -1440 540 -1380 540 {lab=PB}
N -1380 540 -1170 540 {lab=PB}
N -1170 490 -1170 540 {lab=PB}
N -980 490 -980 630 {lab=PCAS}
N -1020 460 -1040 460 {lab=PCAS}
N -1040 460 -1040 540 {lab=PCAS}
N -1040 540 -980 540 {lab=PCAS}
N -980 540 -770 540 {lab=PCAS}
N -770 490 -770 540 {lab=PCAS}
N -580 490 -580 630 {lab=NCAS}
N -620 660 -640 660 {lab=NCAS}
N -640 660 -640 560 {lab=NCAS}
N -640 560 -580 560 {lab=NCAS}
N -740 560 -640 560 {lab=NCAS}
N -740 630 -740 560 {lab=NCAS}
N -2400 0 -1560 0 {lab=IN}
N -2180 50 -2180 0 {lab=IN}
N -1980 50 -1980 0 {lab=IN}
N -1760 50 -1760 0 {lab=IN}
N -1560 50 -1560 0 {lab=IN}
N -1340 0 -620 0 {lab=OUT}
N -1340 50 -1340 0 {lab=OUT}
N -1140 50 -1140 0 {lab=OUT}
N -920 50 -920 0 {lab=OUT}
N -720 50 -720 0 {lab=OUT}
N -2180 160 -1980 160 {lab=AUXP}
N -2180 110 -2180 160 {lab=AUXP}
N -1980 110 -1980 160 {lab=AUXP}
N -2080 210 -2080 160 {lab=AUXP}
N -1760 160 -1140 160 {lab=INN}
N -1760 110 -1760 160 {lab=INN}
N -1560 110 -1560 160 {lab=INN}
N -1340 110 -1340 160 {lab=INN}
N -1140 110 -1140 160 {lab=INN}
N -920 160 -720 160 {lab=AUXN}
N -920 110 -920 160 {lab=AUXN}
N -720 110 -720 160 {lab=AUXN}
N -820 210 -820 160 {lab=AUXN}
N -500 -140 1400 -140 {lab=VDD}
N -420 -90 -420 -140 {lab=VDD}
N 720 -90 720 -140 {lab=VDD}
N 1220 -90 1220 -140 {lab=VDD}
N -380 -60 680 -60 {lab=PB}
N -420 -30 -420 30 {lab=FB}
N -420 0 20 0 {lab=FB}
N -180 50 -180 0 {lab=FB}
N 20 50 20 0 {lab=FB}
N 720 -30 720 30 {lab=FA}
N 280 0 720 0 {lab=FA}
N 280 50 280 0 {lab=FA}
N 480 50 480 0 {lab=FA}
N -420 90 -420 170 {lab=NMIR}
N -420 130 -300 130 {lab=NMIR}
N -300 130 -300 520 {lab=NMIR}
N -380 520 680 520 {lab=NMIR}
N -420 230 -420 490 {lab=SB}
N 720 230 720 490 {lab=SA}
N -420 550 -420 600 {lab=VSS}
N 720 550 720 600 {lab=VSS}
N -500 600 1400 600 {lab=VSS}
N 20 110 20 130 {lab=TAILM}
N 280 110 280 130 {lab=TAILM}
N 20 130 280 130 {lab=TAILM}
N 150 130 150 160 {lab=TAILM}
N 150 220 150 250 {lab=TX}
N 110 190 90 190 {lab=IBIAS}
N 90 190 90 280 {lab=IBIAS}
N 90 280 110 280 {lab=IBIAS}
N -180 110 -180 360 {lab=TAILA}
N 480 110 480 360 {lab=TAILA}
N -180 360 480 360 {lab=TAILA}
N 150 390 150 360 {lab=TAILA}
N 720 90 720 170 {lab=ST1}
N 720 130 870 130 {lab=ST1}
N 840 130 840 260 {lab=ST1}
N 840 260 1180 260 {lab=ST1}
N 930 130 990 130 {lab=CZ}
N 1050 130 1220 130 {lab=OUT}
N 1220 -30 1220 230 {lab=OUT}
N 1220 50 1500 50 {lab=OUT}
N 1220 290 1220 600 {lab=VSS}
N 980 330 980 260 {lab=ST1}
N 980 390 980 600 {lab=VSS}
C {lab_pin.sym} -500 -140 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -500 600 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -620 0 0 1 {name=l3 lab=OUT}
C {lab_wire.sym} -1300 540 0 0 {name=l7 lab=PB}
C {lab_wire.sym} -900 540 0 0 {name=l8 lab=PCAS}
C {lab_wire.sym} -680 560 0 0 {name=l9 lab=NCAS}
C {lab_wire.sym} 150 -60 0 0 {name=l10 lab=PB}
C {lab_wire.sym} -100 0 0 0 {name=l11 lab=FB}
C {lab_wire.sym} 600 0 0 0 {name=l12 lab=FA}
C {lab_wire.sym} -360 130 0 0 {name=l13 lab=NMIR}
C {lab_wire.sym} -420 360 0 0 {name=l14 lab=SB}
C {lab_wire.sym} 720 360 0 0 {name=l15 lab=SA}
C {lab_wire.sym} 80 130 0 0 {name=l16 lab=TAILM}
C {lab_wire.sym} 150 240 0 0 {name=l17 lab=TX}
C {lab_wire.sym} 300 360 0 0 {name=l18 lab=TAILA}
C {lab_wire.sym} 1100 260 0 0 {name=l19 lab=ST1}
C {lab_wire.sym} 960 130 0 0 {name=l20 lab=CZ}
C {lab_wire.sym} -2130 160 0 0 {name=l4 lab=AUXP}
C {lab_wire.sym} -1450 160 0 0 {name=l5 lab=INN}
C {lab_wire.sym} -770 160 0 0 {name=l6 lab=AUXN}
C {lab_pin.sym} -2220 80 0 0 {name=l21 lab=AZB}
C {lab_pin.sym} -1940 80 0 1 {name=l22 lab=AZ}
C {lab_pin.sym} -1800 80 0 0 {name=l23 lab=AZB}
C {lab_pin.sym} -1520 80 0 1 {name=l24 lab=AZ}
C {lab_pin.sym} -1380 80 0 0 {name=l25 lab=AZ}
C {lab_pin.sym} -1100 80 0 1 {name=l26 lab=AZB}
C {lab_pin.sym} -960 80 0 0 {name=l27 lab=AZB}
C {lab_pin.sym} -680 80 0 1 {name=l28 lab=AZ}
C {lab_pin.sym} -2180 80 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -1760 80 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -1340 80 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -920 80 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -1980 80 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -1560 80 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -1140 80 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -720 80 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} -2080 270 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} -820 270 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -1640 660 0 0 {name=l39 lab=PD}
C {lab_pin.sym} -1420 660 0 0 {name=l40 lab=IBIAS}
C {lab_pin.sym} -1020 660 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} -1130 460 0 1 {name=l42 lab=PDB}
C {lab_pin.sym} -730 460 0 1 {name=l43 lab=PDB}
C {lab_pin.sym} -780 660 0 0 {name=l44 lab=PD}
C {lab_pin.sym} -620 460 0 0 {name=l45 lab=PB}
C {lab_pin.sym} -1780 660 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -1600 660 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -1380 660 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} -980 660 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -740 660 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -580 660 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -1380 460 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -1170 460 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -980 460 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} -770 460 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} -580 460 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} -420 -60 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -420 60 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} -420 200 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -420 520 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} -380 60 0 1 {name=l61 lab=PCAS}
C {lab_pin.sym} -380 200 0 1 {name=l62 lab=NCAS}
C {lab_pin.sym} 720 -60 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 720 60 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 720 200 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 720 520 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 680 60 0 0 {name=l67 lab=PCAS}
C {lab_pin.sym} 680 200 0 0 {name=l68 lab=NCAS}
C {lab_pin.sym} -220 80 0 0 {name=l69 lab=AUXN}
C {lab_pin.sym} -20 80 0 0 {name=l70 lab=INN}
C {lab_pin.sym} 320 80 0 1 {name=l71 lab=IN}
C {lab_pin.sym} 520 80 0 1 {name=l72 lab=AUXP}
C {lab_pin.sym} -180 80 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 480 80 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l75 lab=TAILM}
C {lab_pin.sym} 280 80 0 0 {name=l76 lab=TAILM}
C {lab_pin.sym} 90 190 0 0 {name=l77 lab=IBIAS}
C {lab_pin.sym} 110 420 0 0 {name=l78 lab=IBIAS}
C {lab_pin.sym} 150 190 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 150 280 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 150 420 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 150 310 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 150 450 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 900 110 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1180 -60 0 0 {name=l85 lab=PB}
C {lab_pin.sym} 1220 -60 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1220 260 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 940 360 0 0 {name=l88 lab=PD}
C {lab_pin.sym} 980 360 0 1 {name=l89 lab=VSS}
