v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_buf3: unity buffer of a 3-Cu node, with offset storage} -2400 -480 0 0 0.4 0.4 {}
T {Folded cascode with an NMOS input pair, then a class-A second stage with Miller compensation.
In operation the buffer is a plain follower through SFB. While AZ is high the auxiliary pair MA1, MA2
stores the offset correction on CAP and CAN. Every mirror is built from unit fingers
(NMOS W=2 L=4, PMOS W=2 L=1), so the ratios hold.
Three equal input units (unit 0 at the top, units 1 and 2 below) put three times the input parasitics of basq_buf
on the 3-Cu node, so charge sharing keeps its ratio. The bias branch and the second stage are shared.} -2400 -440 0 0 0.25 0.25 {}
T {offset storage: SIN, SAP and SAN close while AZ is high, SFB while AZ is low} -2240 -110 0 0 0.22 0.22 {}
T {SAP, SAN: minimum size. Their charge lands
on the equal CAP and CAN and is common mode.} -2240 -70 0 0 0.2 0.2 {}
T {SIN, SFB: W=1} -1600 -70 0 0 0.2 0.2 {}
T {CAP_0: 200 fF, so AUXP holds 600 fF over the three units} -2050 290 0 0 0.2 0.2 {}
T {CAN_0: equal to CAP_0} -790 290 0 0 0.2 0.2 {}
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
CC: Miller capacitor, 22.8 x 22.8 um, about three
times basq_buf's for three times the first-stage gm} 1240 100 0 0 0.2 0.2 {}
T {MP7: class-A load, 17 units: this buffer
drives steps of 0.125 V at most (buf_bus)} 1240 -230 0 0 0.2 0.2 {}
T {MN7: second stage, W=24 (basq_buf: 20), more gm2
for the comparator input this buffer drives besides the bus} 1240 300 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 130 280 0 0 {name=MT_0 L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 190 0 0 {name=MTC_0 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 130 420 0 0 {name=MTA_0 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 0 1 {name=M1_0 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M2_0 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 80 0 1 {name=MA1_0 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 80 0 0 {name=MA2_0 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MP1_0 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 -60 0 1 {name=MP2_0 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 60 0 0 {name=MP3_0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 60 0 1 {name=MP4_0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN3_0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 1 {name=MN4_0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MN5_0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 520 0 1 {name=MN6_0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1120 80 0 1 {name=SFB_0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1360 80 2 1 {name=SFB_0P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1540 80 0 1 {name=SIN_0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1780 80 2 1 {name=SIN_0P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 80 0 1 {name=SAN_0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -940 80 2 1 {name=SAN_0P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1960 80 0 1 {name=SAP_0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2200 80 2 1 {name=SAP_0P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 240 0 0 {name=CAN_0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2080 240 0 0 {name=CAP_0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 130 1 0 {name=CC model=cap_mim_m3_1 W=22.8 L=22.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 900 130 1 0 {name=RZ W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=MN7 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MP7 L=1 W=34 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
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
T {input unit 0} -2400 -20 0 0 0.25 0.25 {}
T {input unit 1, equal to unit 0} -2400 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 130 1380 0 0 {name=MT_1 L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 1290 0 0 {name=MTC_1 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 130 1520 0 0 {name=MTA_1 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1180 0 1 {name=M1_1 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1180 0 0 {name=M2_1 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1180 0 1 {name=MA1_1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 1180 0 0 {name=MA2_1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 1040 0 0 {name=MP1_1 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 1040 0 1 {name=MP2_1 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 1160 0 0 {name=MP3_1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 1160 0 1 {name=MP4_1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MN3_1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 1300 0 1 {name=MN4_1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 1620 0 0 {name=MN5_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 1620 0 1 {name=MN6_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1120 1180 0 1 {name=SFB_1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1360 1180 2 1 {name=SFB_1P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1540 1180 0 1 {name=SIN_1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1780 1180 2 1 {name=SIN_1P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 1180 0 1 {name=SAN_1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -940 1180 2 1 {name=SAN_1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1960 1180 0 1 {name=SAP_1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2200 1180 2 1 {name=SAP_1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 1340 0 0 {name=CAN_1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2080 1340 0 0 {name=CAP_1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N -2300 1100 -1560 1100 {lab=IN}
N -2180 1150 -2180 1100 {lab=IN}
N -1980 1150 -1980 1100 {lab=IN}
N -1760 1150 -1760 1100 {lab=IN}
N -1560 1150 -1560 1100 {lab=IN}
N -1340 1100 -620 1100 {lab=OUT}
N -1340 1150 -1340 1100 {lab=OUT}
N -1140 1150 -1140 1100 {lab=OUT}
N -920 1150 -920 1100 {lab=OUT}
N -720 1150 -720 1100 {lab=OUT}
N -2180 1260 -1980 1260 {lab=AUXP}
N -2180 1210 -2180 1260 {lab=AUXP}
N -1980 1210 -1980 1260 {lab=AUXP}
N -2080 1310 -2080 1260 {lab=AUXP}
N -1760 1260 -1140 1260 {lab=INN}
N -1760 1210 -1760 1260 {lab=INN}
N -1560 1210 -1560 1260 {lab=INN}
N -1340 1210 -1340 1260 {lab=INN}
N -1140 1210 -1140 1260 {lab=INN}
N -920 1260 -720 1260 {lab=AUXN}
N -920 1210 -920 1260 {lab=AUXN}
N -720 1210 -720 1260 {lab=AUXN}
N -820 1310 -820 1260 {lab=AUXN}
N -500 960 800 960 {lab=VDD}
N -420 1010 -420 960 {lab=VDD}
N 720 1010 720 960 {lab=VDD}
N -380 1040 680 1040 {lab=PB}
N -420 1070 -420 1130 {lab=FB}
N -420 1100 20 1100 {lab=FB}
N -180 1150 -180 1100 {lab=FB}
N 20 1150 20 1100 {lab=FB}
N 720 1070 720 1130 {lab=FA}
N 280 1100 720 1100 {lab=FA}
N 280 1150 280 1100 {lab=FA}
N 480 1150 480 1100 {lab=FA}
N -420 1190 -420 1270 {lab=NMIR}
N -420 1230 -300 1230 {lab=NMIR}
N -300 1230 -300 1620 {lab=NMIR}
N -380 1620 680 1620 {lab=NMIR}
N -420 1330 -420 1590 {lab=SB}
N 720 1330 720 1590 {lab=SA}
N -420 1650 -420 1700 {lab=VSS}
N 720 1650 720 1700 {lab=VSS}
N -500 1700 800 1700 {lab=VSS}
N 20 1210 20 1230 {lab=TAILM}
N 280 1210 280 1230 {lab=TAILM}
N 20 1230 280 1230 {lab=TAILM}
N 150 1230 150 1260 {lab=TAILM}
N 150 1320 150 1350 {lab=TX}
N 110 1290 90 1290 {lab=IBIAS}
N 90 1290 90 1380 {lab=IBIAS}
N 90 1380 110 1380 {lab=IBIAS}
N -180 1210 -180 1460 {lab=TAILA}
N 480 1210 480 1460 {lab=TAILA}
N -180 1460 480 1460 {lab=TAILA}
N 150 1490 150 1460 {lab=TAILA}
N 720 1190 720 1270 {lab=ST1}
N 720 1230 800 1230 {lab=ST1}
C {lab_pin.sym} -2300 1100 0 0 {name=l201 lab=IN}
C {lab_pin.sym} -500 960 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} -500 1700 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} -620 1100 0 1 {name=l204 lab=OUT}
C {lab_wire.sym} -2130 1260 0 0 {name=l205 lab=AUXP}
C {lab_wire.sym} -1450 1260 0 0 {name=l206 lab=INN}
C {lab_wire.sym} -770 1260 0 0 {name=l207 lab=AUXN}
C {lab_wire.sym} 150 1040 0 0 {name=l208 lab=PB}
C {lab_wire.sym} -100 1100 0 0 {name=l209 lab=FB}
C {lab_wire.sym} 600 1100 0 0 {name=l210 lab=FA}
C {lab_wire.sym} -360 1230 0 0 {name=l211 lab=NMIR}
C {lab_wire.sym} -420 1460 0 0 {name=l212 lab=SB}
C {lab_wire.sym} 720 1460 0 0 {name=l213 lab=SA}
C {lab_wire.sym} 80 1230 0 0 {name=l214 lab=TAILM}
C {lab_wire.sym} 150 1340 0 0 {name=l215 lab=TX}
C {lab_wire.sym} 300 1460 0 0 {name=l216 lab=TAILA}
C {lab_pin.sym} 800 1230 0 1 {name=l217 lab=ST1}
C {lab_pin.sym} -2220 1180 0 0 {name=l218 lab=AZB}
C {lab_pin.sym} -1940 1180 0 1 {name=l219 lab=AZ}
C {lab_pin.sym} -1800 1180 0 0 {name=l220 lab=AZB}
C {lab_pin.sym} -1520 1180 0 1 {name=l221 lab=AZ}
C {lab_pin.sym} -1380 1180 0 0 {name=l222 lab=AZ}
C {lab_pin.sym} -1100 1180 0 1 {name=l223 lab=AZB}
C {lab_pin.sym} -960 1180 0 0 {name=l224 lab=AZB}
C {lab_pin.sym} -680 1180 0 1 {name=l225 lab=AZ}
C {lab_pin.sym} -2180 1180 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} -1760 1180 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} -1340 1180 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} -920 1180 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} -1980 1180 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} -1560 1180 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} -1140 1180 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} -720 1180 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} -2080 1370 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} -820 1370 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} -420 1040 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} -420 1160 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} -420 1300 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} -420 1620 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} -380 1160 0 1 {name=l240 lab=PCAS}
C {lab_pin.sym} -380 1300 0 1 {name=l241 lab=NCAS}
C {lab_pin.sym} 720 1040 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 720 1160 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 720 1300 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 720 1620 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 680 1160 0 0 {name=l246 lab=PCAS}
C {lab_pin.sym} 680 1300 0 0 {name=l247 lab=NCAS}
C {lab_pin.sym} -220 1180 0 0 {name=l248 lab=AUXN}
C {lab_pin.sym} -20 1180 0 0 {name=l249 lab=INN}
C {lab_pin.sym} 320 1180 0 1 {name=l250 lab=IN}
C {lab_pin.sym} 520 1180 0 1 {name=l251 lab=AUXP}
C {lab_pin.sym} -180 1180 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 480 1180 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 20 1180 0 1 {name=l254 lab=TAILM}
C {lab_pin.sym} 280 1180 0 0 {name=l255 lab=TAILM}
C {lab_pin.sym} 90 1290 0 0 {name=l256 lab=IBIAS}
C {lab_pin.sym} 110 1520 0 0 {name=l257 lab=IBIAS}
C {lab_pin.sym} 150 1290 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 150 1380 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 150 1520 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 150 1410 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 150 1550 0 0 {name=l262 lab=VSS}
T {input unit 2, equal to unit 0} -2400 2100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 130 2480 0 0 {name=MT_2 L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 2390 0 0 {name=MTC_2 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 130 2620 0 0 {name=MTA_2 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2280 0 1 {name=M1_2 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2280 0 0 {name=M2_2 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2280 0 1 {name=MA1_2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 2280 0 0 {name=MA2_2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 2140 0 0 {name=MP1_2 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 2140 0 1 {name=MP2_2 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 2260 0 0 {name=MP3_2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 2260 0 1 {name=MP4_2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=MN3_2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 2400 0 1 {name=MN4_2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 2720 0 0 {name=MN5_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 2720 0 1 {name=MN6_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1120 2280 0 1 {name=SFB_2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1360 2280 2 1 {name=SFB_2P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1540 2280 0 1 {name=SIN_2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1780 2280 2 1 {name=SIN_2P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 2280 0 1 {name=SAN_2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -940 2280 2 1 {name=SAN_2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1960 2280 0 1 {name=SAP_2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2200 2280 2 1 {name=SAP_2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 2440 0 0 {name=CAN_2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2080 2440 0 0 {name=CAP_2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N -2300 2200 -1560 2200 {lab=IN}
N -2180 2250 -2180 2200 {lab=IN}
N -1980 2250 -1980 2200 {lab=IN}
N -1760 2250 -1760 2200 {lab=IN}
N -1560 2250 -1560 2200 {lab=IN}
N -1340 2200 -620 2200 {lab=OUT}
N -1340 2250 -1340 2200 {lab=OUT}
N -1140 2250 -1140 2200 {lab=OUT}
N -920 2250 -920 2200 {lab=OUT}
N -720 2250 -720 2200 {lab=OUT}
N -2180 2360 -1980 2360 {lab=AUXP}
N -2180 2310 -2180 2360 {lab=AUXP}
N -1980 2310 -1980 2360 {lab=AUXP}
N -2080 2410 -2080 2360 {lab=AUXP}
N -1760 2360 -1140 2360 {lab=INN}
N -1760 2310 -1760 2360 {lab=INN}
N -1560 2310 -1560 2360 {lab=INN}
N -1340 2310 -1340 2360 {lab=INN}
N -1140 2310 -1140 2360 {lab=INN}
N -920 2360 -720 2360 {lab=AUXN}
N -920 2310 -920 2360 {lab=AUXN}
N -720 2310 -720 2360 {lab=AUXN}
N -820 2410 -820 2360 {lab=AUXN}
N -500 2060 800 2060 {lab=VDD}
N -420 2110 -420 2060 {lab=VDD}
N 720 2110 720 2060 {lab=VDD}
N -380 2140 680 2140 {lab=PB}
N -420 2170 -420 2230 {lab=FB}
N -420 2200 20 2200 {lab=FB}
N -180 2250 -180 2200 {lab=FB}
N 20 2250 20 2200 {lab=FB}
N 720 2170 720 2230 {lab=FA}
N 280 2200 720 2200 {lab=FA}
N 280 2250 280 2200 {lab=FA}
N 480 2250 480 2200 {lab=FA}
N -420 2290 -420 2370 {lab=NMIR}
N -420 2330 -300 2330 {lab=NMIR}
N -300 2330 -300 2720 {lab=NMIR}
N -380 2720 680 2720 {lab=NMIR}
N -420 2430 -420 2690 {lab=SB}
N 720 2430 720 2690 {lab=SA}
N -420 2750 -420 2800 {lab=VSS}
N 720 2750 720 2800 {lab=VSS}
N -500 2800 800 2800 {lab=VSS}
N 20 2310 20 2330 {lab=TAILM}
N 280 2310 280 2330 {lab=TAILM}
N 20 2330 280 2330 {lab=TAILM}
N 150 2330 150 2360 {lab=TAILM}
N 150 2420 150 2450 {lab=TX}
N 110 2390 90 2390 {lab=IBIAS}
N 90 2390 90 2480 {lab=IBIAS}
N 90 2480 110 2480 {lab=IBIAS}
N -180 2310 -180 2560 {lab=TAILA}
N 480 2310 480 2560 {lab=TAILA}
N -180 2560 480 2560 {lab=TAILA}
N 150 2590 150 2560 {lab=TAILA}
N 720 2290 720 2370 {lab=ST1}
N 720 2330 800 2330 {lab=ST1}
C {lab_pin.sym} -2300 2200 0 0 {name=l301 lab=IN}
C {lab_pin.sym} -500 2060 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} -500 2800 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} -620 2200 0 1 {name=l304 lab=OUT}
C {lab_wire.sym} -2130 2360 0 0 {name=l305 lab=AUXP}
C {lab_wire.sym} -1450 2360 0 0 {name=l306 lab=INN}
C {lab_wire.sym} -770 2360 0 0 {name=l307 lab=AUXN}
C {lab_wire.sym} 150 2140 0 0 {name=l308 lab=PB}
C {lab_wire.sym} -100 2200 0 0 {name=l309 lab=FB}
C {lab_wire.sym} 600 2200 0 0 {name=l310 lab=FA}
C {lab_wire.sym} -360 2330 0 0 {name=l311 lab=NMIR}
C {lab_wire.sym} -420 2560 0 0 {name=l312 lab=SB}
C {lab_wire.sym} 720 2560 0 0 {name=l313 lab=SA}
C {lab_wire.sym} 80 2330 0 0 {name=l314 lab=TAILM}
C {lab_wire.sym} 150 2440 0 0 {name=l315 lab=TX}
C {lab_wire.sym} 300 2560 0 0 {name=l316 lab=TAILA}
C {lab_pin.sym} 800 2330 0 1 {name=l317 lab=ST1}
C {lab_pin.sym} -2220 2280 0 0 {name=l318 lab=AZB}
C {lab_pin.sym} -1940 2280 0 1 {name=l319 lab=AZ}
C {lab_pin.sym} -1800 2280 0 0 {name=l320 lab=AZB}
C {lab_pin.sym} -1520 2280 0 1 {name=l321 lab=AZ}
C {lab_pin.sym} -1380 2280 0 0 {name=l322 lab=AZ}
C {lab_pin.sym} -1100 2280 0 1 {name=l323 lab=AZB}
C {lab_pin.sym} -960 2280 0 0 {name=l324 lab=AZB}
C {lab_pin.sym} -680 2280 0 1 {name=l325 lab=AZ}
C {lab_pin.sym} -2180 2280 0 1 {name=l326 lab=VDD}
C {lab_pin.sym} -1760 2280 0 1 {name=l327 lab=VDD}
C {lab_pin.sym} -1340 2280 0 1 {name=l328 lab=VDD}
C {lab_pin.sym} -920 2280 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} -1980 2280 0 0 {name=l330 lab=VSS}
C {lab_pin.sym} -1560 2280 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} -1140 2280 0 0 {name=l332 lab=VSS}
C {lab_pin.sym} -720 2280 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} -2080 2470 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} -820 2470 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} -420 2140 0 0 {name=l336 lab=VDD}
C {lab_pin.sym} -420 2260 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} -420 2400 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} -420 2720 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} -380 2260 0 1 {name=l340 lab=PCAS}
C {lab_pin.sym} -380 2400 0 1 {name=l341 lab=NCAS}
C {lab_pin.sym} 720 2140 0 1 {name=l342 lab=VDD}
C {lab_pin.sym} 720 2260 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 720 2400 0 1 {name=l344 lab=VSS}
C {lab_pin.sym} 720 2720 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 680 2260 0 0 {name=l346 lab=PCAS}
C {lab_pin.sym} 680 2400 0 0 {name=l347 lab=NCAS}
C {lab_pin.sym} -220 2280 0 0 {name=l348 lab=AUXN}
C {lab_pin.sym} -20 2280 0 0 {name=l349 lab=INN}
C {lab_pin.sym} 320 2280 0 1 {name=l350 lab=IN}
C {lab_pin.sym} 520 2280 0 1 {name=l351 lab=AUXP}
C {lab_pin.sym} -180 2280 0 1 {name=l352 lab=VSS}
C {lab_pin.sym} 480 2280 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 20 2280 0 1 {name=l354 lab=TAILM}
C {lab_pin.sym} 280 2280 0 0 {name=l355 lab=TAILM}
C {lab_pin.sym} 90 2390 0 0 {name=l356 lab=IBIAS}
C {lab_pin.sym} 110 2620 0 0 {name=l357 lab=IBIAS}
C {lab_pin.sym} 150 2390 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 150 2480 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 150 2620 0 1 {name=l360 lab=VSS}
C {lab_pin.sym} 150 2510 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 150 2650 0 0 {name=l362 lab=VSS}
