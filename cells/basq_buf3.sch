v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen/gen_basq_buf.py} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IN}
C {opin.sym} -400 80 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 120 0 0 {name=p3 lab=AZ}
C {ipin.sym} -400 160 0 0 {name=p4 lab=AZB}
C {ipin.sym} -400 200 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -400 240 0 0 {name=p6 lab=PD}
C {ipin.sym} -400 280 0 0 {name=p7 lab=PDB}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VSS}
T {IBIAS diode, 4 units} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=4 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {PB branch sink, 1 unit} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {PCAS branch sink, 1 unit} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=PCAS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {NCAS branch source, 1 unit} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=NCAS}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {PB diode, 1 unit} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {long L, sets cascode headroom} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MB5 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=PCAS}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PCAS}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {long L, sets cascode headroom} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MB6 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=NCAS}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=NCAS}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {main tail, triode half} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT_0 L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=TX}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {main tail, saturated half} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MTC_0 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=TAILM}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=TX}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
T {aux tail} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MTA_0 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 220 0 1 {name=l37 lab=TAILA}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 320 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l40 lab=VSS}
T {main pair, body on source, needs DNW} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M1_0 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=FA}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=TAILM}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=TAILM}
T {main pair} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=M2_0 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 220 0 1 {name=l45 lab=FB}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 920 280 0 1 {name=l47 lab=TAILM}
C {lab_pin.sym} 920 250 0 1 {name=l48 lab=TAILM}
T {aux pair, low gm/Id for range} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=MA1_0 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 220 0 1 {name=l49 lab=FA}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=AUXP}
C {lab_pin.sym} 1220 280 0 1 {name=l51 lab=TAILA}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=VSS}
T {aux pair} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=MA2_0 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 220 0 1 {name=l53 lab=FB}
C {lab_pin.sym} 1480 250 0 0 {name=l54 lab=AUXN}
C {lab_pin.sym} 1520 280 0 1 {name=l55 lab=TAILA}
C {lab_pin.sym} 1520 250 0 1 {name=l56 lab=VSS}
T {fold source} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MP1_0 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 280 0 1 {name=l57 lab=FA}
C {lab_pin.sym} 1780 250 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1820 220 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l60 lab=VDD}
T {fold source} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=MP2_0 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 280 0 1 {name=l61 lab=FB}
C {lab_pin.sym} 2080 250 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 2120 220 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2120 250 0 1 {name=l64 lab=VDD}
T {PMOS cascode} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP3_0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=ST1}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=PCAS}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=FA}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=VDD}
T {PMOS cascode} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MP4_0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 530 0 1 {name=l69 lab=NMIR}
C {lab_pin.sym} 280 500 0 0 {name=l70 lab=PCAS}
C {lab_pin.sym} 320 470 0 1 {name=l71 lab=FB}
C {lab_pin.sym} 320 500 0 1 {name=l72 lab=VDD}
T {NMOS cascode} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN3_0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=ST1}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=NCAS}
C {lab_pin.sym} 620 530 0 1 {name=l75 lab=SA}
C {lab_pin.sym} 620 500 0 1 {name=l76 lab=VSS}
T {NMOS cascode} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN4_0 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 470 0 1 {name=l77 lab=NMIR}
C {lab_pin.sym} 880 500 0 0 {name=l78 lab=NCAS}
C {lab_pin.sym} 920 530 0 1 {name=l79 lab=SB}
C {lab_pin.sym} 920 500 0 1 {name=l80 lab=VSS}
T {mirror load} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MN5_0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=SA}
C {lab_pin.sym} 1180 500 0 0 {name=l82 lab=NMIR}
C {lab_pin.sym} 1220 530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l84 lab=VSS}
T {mirror load} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MN6_0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 470 0 1 {name=l85 lab=SB}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=NMIR}
C {lab_pin.sym} 1520 530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l88 lab=VSS}
T {follower feedback} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=SFB_0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 470 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 1780 500 0 0 {name=l90 lab=AZB}
C {lab_pin.sym} 1820 530 0 1 {name=l91 lab=INN}
C {lab_pin.sym} 1820 500 0 1 {name=l92 lab=VSS}
T {half of the gate} 2140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=SFB_0P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 530 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 2080 500 0 0 {name=l94 lab=AZ}
C {lab_pin.sym} 2120 470 0 1 {name=l95 lab=INN}
C {lab_pin.sym} 2120 500 0 1 {name=l96 lab=VDD}
T {INN to IN in storage} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=SIN_0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 720 0 1 {name=l97 lab=IN}
C {lab_pin.sym} -20 750 0 0 {name=l98 lab=AZ}
C {lab_pin.sym} 20 780 0 1 {name=l99 lab=INN}
C {lab_pin.sym} 20 750 0 1 {name=l100 lab=VSS}
T {half of the gate} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 750 0 0 {name=SIN_0P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 780 0 1 {name=l101 lab=IN}
C {lab_pin.sym} 280 750 0 0 {name=l102 lab=AZB}
C {lab_pin.sym} 320 720 0 1 {name=l103 lab=INN}
C {lab_pin.sym} 320 750 0 1 {name=l104 lab=VDD}
T {storage loop, minimum size} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=SAN_0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 720 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 580 750 0 0 {name=l106 lab=AZ}
C {lab_pin.sym} 620 780 0 1 {name=l107 lab=AUXN}
C {lab_pin.sym} 620 750 0 1 {name=l108 lab=VSS}
T {half of the gate} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 750 0 0 {name=SAN_0P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 780 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 880 750 0 0 {name=l110 lab=AZB}
C {lab_pin.sym} 920 720 0 1 {name=l111 lab=AUXN}
C {lab_pin.sym} 920 750 0 1 {name=l112 lab=VDD}
T {same as SAN, charge is common mode} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=SAP_0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 720 0 1 {name=l113 lab=IN}
C {lab_pin.sym} 1180 750 0 0 {name=l114 lab=AZ}
C {lab_pin.sym} 1220 780 0 1 {name=l115 lab=AUXP}
C {lab_pin.sym} 1220 750 0 1 {name=l116 lab=VSS}
T {half of the gate} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=SAP_0P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 780 0 1 {name=l117 lab=IN}
C {lab_pin.sym} 1480 750 0 0 {name=l118 lab=AZB}
C {lab_pin.sym} 1520 720 0 1 {name=l119 lab=AUXP}
C {lab_pin.sym} 1520 750 0 1 {name=l120 lab=VDD}
T {correction store} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 750 0 0 {name=CAN_0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 720 0 1 {name=l121 lab=AUXN}
C {lab_pin.sym} 1800 780 0 1 {name=l122 lab=VSS}
T {equal to CAN} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 750 0 0 {name=CAP_0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 720 0 1 {name=l123 lab=AUXP}
C {lab_pin.sym} 2100 780 0 1 {name=l124 lab=VSS}
T {main tail, triode half} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MT_1 L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l125 lab=TX}
C {lab_pin.sym} -20 1000 0 0 {name=l126 lab=IBIAS}
C {lab_pin.sym} 20 1030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l128 lab=VSS}
T {main tail, saturated half} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MTC_1 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 1 {name=l129 lab=TAILM}
C {lab_pin.sym} 280 1000 0 0 {name=l130 lab=IBIAS}
C {lab_pin.sym} 320 1030 0 1 {name=l131 lab=TX}
C {lab_pin.sym} 320 1000 0 1 {name=l132 lab=VSS}
T {aux tail} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MTA_1 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l133 lab=TAILA}
C {lab_pin.sym} 580 1000 0 0 {name=l134 lab=IBIAS}
C {lab_pin.sym} 620 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l136 lab=VSS}
T {main pair, body on source, needs DNW} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=M1_1 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 1 {name=l137 lab=FA}
C {lab_pin.sym} 880 1000 0 0 {name=l138 lab=IN}
C {lab_pin.sym} 920 1030 0 1 {name=l139 lab=TAILM}
C {lab_pin.sym} 920 1000 0 1 {name=l140 lab=TAILM}
T {main pair} 1240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=M2_1 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 1 {name=l141 lab=FB}
C {lab_pin.sym} 1180 1000 0 0 {name=l142 lab=INN}
C {lab_pin.sym} 1220 1030 0 1 {name=l143 lab=TAILM}
C {lab_pin.sym} 1220 1000 0 1 {name=l144 lab=TAILM}
T {aux pair, low gm/Id for range} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MA1_1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 970 0 1 {name=l145 lab=FA}
C {lab_pin.sym} 1480 1000 0 0 {name=l146 lab=AUXP}
C {lab_pin.sym} 1520 1030 0 1 {name=l147 lab=TAILA}
C {lab_pin.sym} 1520 1000 0 1 {name=l148 lab=VSS}
T {aux pair} 1840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MA2_1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 970 0 1 {name=l149 lab=FB}
C {lab_pin.sym} 1780 1000 0 0 {name=l150 lab=AUXN}
C {lab_pin.sym} 1820 1030 0 1 {name=l151 lab=TAILA}
C {lab_pin.sym} 1820 1000 0 1 {name=l152 lab=VSS}
T {fold source} 2140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MP1_1 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1030 0 1 {name=l153 lab=FA}
C {lab_pin.sym} 2080 1000 0 0 {name=l154 lab=PB}
C {lab_pin.sym} 2120 970 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2120 1000 0 1 {name=l156 lab=VDD}
T {fold source} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MP2_1 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1280 0 1 {name=l157 lab=FB}
C {lab_pin.sym} -20 1250 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 20 1220 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l160 lab=VDD}
T {PMOS cascode} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=MP3_1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1280 0 1 {name=l161 lab=ST1}
C {lab_pin.sym} 280 1250 0 0 {name=l162 lab=PCAS}
C {lab_pin.sym} 320 1220 0 1 {name=l163 lab=FA}
C {lab_pin.sym} 320 1250 0 1 {name=l164 lab=VDD}
T {PMOS cascode} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MP4_1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1280 0 1 {name=l165 lab=NMIR}
C {lab_pin.sym} 580 1250 0 0 {name=l166 lab=PCAS}
C {lab_pin.sym} 620 1220 0 1 {name=l167 lab=FB}
C {lab_pin.sym} 620 1250 0 1 {name=l168 lab=VDD}
T {NMOS cascode} 940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MN3_1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1220 0 1 {name=l169 lab=ST1}
C {lab_pin.sym} 880 1250 0 0 {name=l170 lab=NCAS}
C {lab_pin.sym} 920 1280 0 1 {name=l171 lab=SA}
C {lab_pin.sym} 920 1250 0 1 {name=l172 lab=VSS}
T {NMOS cascode} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MN4_1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1220 0 1 {name=l173 lab=NMIR}
C {lab_pin.sym} 1180 1250 0 0 {name=l174 lab=NCAS}
C {lab_pin.sym} 1220 1280 0 1 {name=l175 lab=SB}
C {lab_pin.sym} 1220 1250 0 1 {name=l176 lab=VSS}
T {mirror load} 1540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MN5_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1220 0 1 {name=l177 lab=SA}
C {lab_pin.sym} 1480 1250 0 0 {name=l178 lab=NMIR}
C {lab_pin.sym} 1520 1280 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l180 lab=VSS}
T {mirror load} 1840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MN6_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1220 0 1 {name=l181 lab=SB}
C {lab_pin.sym} 1780 1250 0 0 {name=l182 lab=NMIR}
C {lab_pin.sym} 1820 1280 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1820 1250 0 1 {name=l184 lab=VSS}
T {follower feedback} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1250 0 0 {name=SFB_1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1220 0 1 {name=l185 lab=OUT}
C {lab_pin.sym} 2080 1250 0 0 {name=l186 lab=AZB}
C {lab_pin.sym} 2120 1280 0 1 {name=l187 lab=INN}
C {lab_pin.sym} 2120 1250 0 1 {name=l188 lab=VSS}
T {half of the gate} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=SFB_1P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1530 0 1 {name=l189 lab=OUT}
C {lab_pin.sym} -20 1500 0 0 {name=l190 lab=AZ}
C {lab_pin.sym} 20 1470 0 1 {name=l191 lab=INN}
C {lab_pin.sym} 20 1500 0 1 {name=l192 lab=VDD}
T {INN to IN in storage} 340 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=SIN_1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1470 0 1 {name=l193 lab=IN}
C {lab_pin.sym} 280 1500 0 0 {name=l194 lab=AZ}
C {lab_pin.sym} 320 1530 0 1 {name=l195 lab=INN}
C {lab_pin.sym} 320 1500 0 1 {name=l196 lab=VSS}
T {half of the gate} 640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=SIN_1P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1530 0 1 {name=l197 lab=IN}
C {lab_pin.sym} 580 1500 0 0 {name=l198 lab=AZB}
C {lab_pin.sym} 620 1470 0 1 {name=l199 lab=INN}
C {lab_pin.sym} 620 1500 0 1 {name=l200 lab=VDD}
T {storage loop, minimum size} 940 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1500 0 0 {name=SAN_1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1470 0 1 {name=l201 lab=OUT}
C {lab_pin.sym} 880 1500 0 0 {name=l202 lab=AZ}
C {lab_pin.sym} 920 1530 0 1 {name=l203 lab=AUXN}
C {lab_pin.sym} 920 1500 0 1 {name=l204 lab=VSS}
T {half of the gate} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=SAN_1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1530 0 1 {name=l205 lab=OUT}
C {lab_pin.sym} 1180 1500 0 0 {name=l206 lab=AZB}
C {lab_pin.sym} 1220 1470 0 1 {name=l207 lab=AUXN}
C {lab_pin.sym} 1220 1500 0 1 {name=l208 lab=VDD}
T {same as SAN, charge is common mode} 1540 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1500 0 0 {name=SAP_1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1470 0 1 {name=l209 lab=IN}
C {lab_pin.sym} 1480 1500 0 0 {name=l210 lab=AZ}
C {lab_pin.sym} 1520 1530 0 1 {name=l211 lab=AUXP}
C {lab_pin.sym} 1520 1500 0 1 {name=l212 lab=VSS}
T {half of the gate} 1840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=SAP_1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1530 0 1 {name=l213 lab=IN}
C {lab_pin.sym} 1780 1500 0 0 {name=l214 lab=AZB}
C {lab_pin.sym} 1820 1470 0 1 {name=l215 lab=AUXP}
C {lab_pin.sym} 1820 1500 0 1 {name=l216 lab=VDD}
T {correction store} 2140 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=CAN_1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 1 {name=l217 lab=AUXN}
C {lab_pin.sym} 2100 1530 0 1 {name=l218 lab=VSS}
T {equal to CAN} 40 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1750 0 0 {name=CAP_1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 1 {name=l219 lab=AUXP}
C {lab_pin.sym} 0 1780 0 1 {name=l220 lab=VSS}
T {main tail, triode half} 340 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=MT_2 L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1720 0 1 {name=l221 lab=TX}
C {lab_pin.sym} 280 1750 0 0 {name=l222 lab=IBIAS}
C {lab_pin.sym} 320 1780 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 320 1750 0 1 {name=l224 lab=VSS}
T {main tail, saturated half} 640 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1750 0 0 {name=MTC_2 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1720 0 1 {name=l225 lab=TAILM}
C {lab_pin.sym} 580 1750 0 0 {name=l226 lab=IBIAS}
C {lab_pin.sym} 620 1780 0 1 {name=l227 lab=TX}
C {lab_pin.sym} 620 1750 0 1 {name=l228 lab=VSS}
T {aux tail} 940 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MTA_2 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1720 0 1 {name=l229 lab=TAILA}
C {lab_pin.sym} 880 1750 0 0 {name=l230 lab=IBIAS}
C {lab_pin.sym} 920 1780 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 920 1750 0 1 {name=l232 lab=VSS}
T {main pair, body on source, needs DNW} 1240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1750 0 0 {name=M1_2 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1720 0 1 {name=l233 lab=FA}
C {lab_pin.sym} 1180 1750 0 0 {name=l234 lab=IN}
C {lab_pin.sym} 1220 1780 0 1 {name=l235 lab=TAILM}
C {lab_pin.sym} 1220 1750 0 1 {name=l236 lab=TAILM}
T {main pair} 1540 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1750 0 0 {name=M2_2 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1720 0 1 {name=l237 lab=FB}
C {lab_pin.sym} 1480 1750 0 0 {name=l238 lab=INN}
C {lab_pin.sym} 1520 1780 0 1 {name=l239 lab=TAILM}
C {lab_pin.sym} 1520 1750 0 1 {name=l240 lab=TAILM}
T {aux pair, low gm/Id for range} 1840 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1750 0 0 {name=MA1_2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1720 0 1 {name=l241 lab=FA}
C {lab_pin.sym} 1780 1750 0 0 {name=l242 lab=AUXP}
C {lab_pin.sym} 1820 1780 0 1 {name=l243 lab=TAILA}
C {lab_pin.sym} 1820 1750 0 1 {name=l244 lab=VSS}
T {aux pair} 2140 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1750 0 0 {name=MA2_2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1720 0 1 {name=l245 lab=FB}
C {lab_pin.sym} 2080 1750 0 0 {name=l246 lab=AUXN}
C {lab_pin.sym} 2120 1780 0 1 {name=l247 lab=TAILA}
C {lab_pin.sym} 2120 1750 0 1 {name=l248 lab=VSS}
T {fold source} 40 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP1_2 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2030 0 1 {name=l249 lab=FA}
C {lab_pin.sym} -20 2000 0 0 {name=l250 lab=PB}
C {lab_pin.sym} 20 1970 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l252 lab=VDD}
T {fold source} 340 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MP2_2 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2030 0 1 {name=l253 lab=FB}
C {lab_pin.sym} 280 2000 0 0 {name=l254 lab=PB}
C {lab_pin.sym} 320 1970 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 320 2000 0 1 {name=l256 lab=VDD}
T {PMOS cascode} 640 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MP3_2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2030 0 1 {name=l257 lab=ST1}
C {lab_pin.sym} 580 2000 0 0 {name=l258 lab=PCAS}
C {lab_pin.sym} 620 1970 0 1 {name=l259 lab=FA}
C {lab_pin.sym} 620 2000 0 1 {name=l260 lab=VDD}
T {PMOS cascode} 940 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MP4_2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2030 0 1 {name=l261 lab=NMIR}
C {lab_pin.sym} 880 2000 0 0 {name=l262 lab=PCAS}
C {lab_pin.sym} 920 1970 0 1 {name=l263 lab=FB}
C {lab_pin.sym} 920 2000 0 1 {name=l264 lab=VDD}
T {NMOS cascode} 1240 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MN3_2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1970 0 1 {name=l265 lab=ST1}
C {lab_pin.sym} 1180 2000 0 0 {name=l266 lab=NCAS}
C {lab_pin.sym} 1220 2030 0 1 {name=l267 lab=SA}
C {lab_pin.sym} 1220 2000 0 1 {name=l268 lab=VSS}
T {NMOS cascode} 1540 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MN4_2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1970 0 1 {name=l269 lab=NMIR}
C {lab_pin.sym} 1480 2000 0 0 {name=l270 lab=NCAS}
C {lab_pin.sym} 1520 2030 0 1 {name=l271 lab=SB}
C {lab_pin.sym} 1520 2000 0 1 {name=l272 lab=VSS}
T {mirror load} 1840 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MN5_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1970 0 1 {name=l273 lab=SA}
C {lab_pin.sym} 1780 2000 0 0 {name=l274 lab=NMIR}
C {lab_pin.sym} 1820 2030 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1820 2000 0 1 {name=l276 lab=VSS}
T {mirror load} 2140 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MN6_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1970 0 1 {name=l277 lab=SB}
C {lab_pin.sym} 2080 2000 0 0 {name=l278 lab=NMIR}
C {lab_pin.sym} 2120 2030 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l280 lab=VSS}
T {follower feedback} 40 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2250 0 0 {name=SFB_2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2220 0 1 {name=l281 lab=OUT}
C {lab_pin.sym} -20 2250 0 0 {name=l282 lab=AZB}
C {lab_pin.sym} 20 2280 0 1 {name=l283 lab=INN}
C {lab_pin.sym} 20 2250 0 1 {name=l284 lab=VSS}
T {half of the gate} 340 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2250 0 0 {name=SFB_2P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2280 0 1 {name=l285 lab=OUT}
C {lab_pin.sym} 280 2250 0 0 {name=l286 lab=AZ}
C {lab_pin.sym} 320 2220 0 1 {name=l287 lab=INN}
C {lab_pin.sym} 320 2250 0 1 {name=l288 lab=VDD}
T {INN to IN in storage} 640 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2250 0 0 {name=SIN_2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2220 0 1 {name=l289 lab=IN}
C {lab_pin.sym} 580 2250 0 0 {name=l290 lab=AZ}
C {lab_pin.sym} 620 2280 0 1 {name=l291 lab=INN}
C {lab_pin.sym} 620 2250 0 1 {name=l292 lab=VSS}
T {half of the gate} 940 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2250 0 0 {name=SIN_2P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2280 0 1 {name=l293 lab=IN}
C {lab_pin.sym} 880 2250 0 0 {name=l294 lab=AZB}
C {lab_pin.sym} 920 2220 0 1 {name=l295 lab=INN}
C {lab_pin.sym} 920 2250 0 1 {name=l296 lab=VDD}
T {storage loop, minimum size} 1240 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2250 0 0 {name=SAN_2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2220 0 1 {name=l297 lab=OUT}
C {lab_pin.sym} 1180 2250 0 0 {name=l298 lab=AZ}
C {lab_pin.sym} 1220 2280 0 1 {name=l299 lab=AUXN}
C {lab_pin.sym} 1220 2250 0 1 {name=l300 lab=VSS}
T {half of the gate} 1540 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2250 0 0 {name=SAN_2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2280 0 1 {name=l301 lab=OUT}
C {lab_pin.sym} 1480 2250 0 0 {name=l302 lab=AZB}
C {lab_pin.sym} 1520 2220 0 1 {name=l303 lab=AUXN}
C {lab_pin.sym} 1520 2250 0 1 {name=l304 lab=VDD}
T {same as SAN, charge is common mode} 1840 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2250 0 0 {name=SAP_2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2220 0 1 {name=l305 lab=IN}
C {lab_pin.sym} 1780 2250 0 0 {name=l306 lab=AZ}
C {lab_pin.sym} 1820 2280 0 1 {name=l307 lab=AUXP}
C {lab_pin.sym} 1820 2250 0 1 {name=l308 lab=VSS}
T {half of the gate} 2140 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2250 0 0 {name=SAP_2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2280 0 1 {name=l309 lab=IN}
C {lab_pin.sym} 2080 2250 0 0 {name=l310 lab=AZB}
C {lab_pin.sym} 2120 2220 0 1 {name=l311 lab=AUXP}
C {lab_pin.sym} 2120 2250 0 1 {name=l312 lab=VDD}
T {correction store} 40 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=CAN_2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 1 {name=l313 lab=AUXN}
C {lab_pin.sym} 0 2530 0 1 {name=l314 lab=VSS}
T {equal to CAN} 340 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2500 0 0 {name=CAP_2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2470 0 1 {name=l315 lab=AUXP}
C {lab_pin.sym} 300 2530 0 1 {name=l316 lab=VSS}
T {Miller cap, PM 60 at 1.3 pF} 640 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2500 0 0 {name=CC model=cap_mim_m3_1 W=22.8 L=22.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2470 0 1 {name=l317 lab=OUT}
C {lab_pin.sym} 600 2530 0 1 {name=l318 lab=CZ}
T {nulling resistor} 940 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2500 0 0 {name=RZ W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2470 0 1 {name=l319 lab=CZ}
C {lab_pin.sym} 900 2530 0 1 {name=l320 lab=ST1}
C {lab_pin.sym} 880 2500 0 0 {name=l321 lab=VSS}
T {second stage, gm2 for 1.3 pF} 1240 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2500 0 0 {name=MN7 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2470 0 1 {name=l322 lab=OUT}
C {lab_pin.sym} 1180 2500 0 0 {name=l323 lab=ST1}
C {lab_pin.sym} 1220 2530 0 1 {name=l324 lab=VSS}
C {lab_pin.sym} 1220 2500 0 1 {name=l325 lab=VSS}
T {class-A load, slews a 2 pF bus in time (buf_bus)} 1540 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2500 0 0 {name=MP7 L=1 W=34 nf=17 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2530 0 1 {name=l326 lab=OUT}
C {lab_pin.sym} 1480 2500 0 0 {name=l327 lab=PB}
C {lab_pin.sym} 1520 2470 0 1 {name=l328 lab=VDD}
C {lab_pin.sym} 1520 2500 0 1 {name=l329 lab=VDD}
T {power-down clamp} 1840 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2500 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2470 0 1 {name=l330 lab=IBIAS}
C {lab_pin.sym} 1780 2500 0 0 {name=l331 lab=PD}
C {lab_pin.sym} 1820 2530 0 1 {name=l332 lab=VSS}
C {lab_pin.sym} 1820 2500 0 1 {name=l333 lab=VSS}
T {power-down clamp} 2140 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2500 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2470 0 1 {name=l334 lab=NCAS}
C {lab_pin.sym} 2080 2500 0 0 {name=l335 lab=PD}
C {lab_pin.sym} 2120 2530 0 1 {name=l336 lab=VSS}
C {lab_pin.sym} 2120 2500 0 1 {name=l337 lab=VSS}
T {power-down clamp} 40 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2720 0 1 {name=l338 lab=ST1}
C {lab_pin.sym} -20 2750 0 0 {name=l339 lab=PD}
C {lab_pin.sym} 20 2780 0 1 {name=l340 lab=VSS}
C {lab_pin.sym} 20 2750 0 1 {name=l341 lab=VSS}
T {power-down clamp} 340 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2750 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2780 0 1 {name=l342 lab=PB}
C {lab_pin.sym} 280 2750 0 0 {name=l343 lab=PDB}
C {lab_pin.sym} 320 2720 0 1 {name=l344 lab=VDD}
C {lab_pin.sym} 320 2750 0 1 {name=l345 lab=VDD}
T {power-down clamp} 640 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2750 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2780 0 1 {name=l346 lab=PCAS}
C {lab_pin.sym} 580 2750 0 0 {name=l347 lab=PDB}
C {lab_pin.sym} 620 2720 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 620 2750 0 1 {name=l349 lab=VDD}
