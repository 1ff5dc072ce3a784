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
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT L=4 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=TX}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {main tail, saturated half} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MTC L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=TAILM}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=TX}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
T {aux tail} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MTA L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 220 0 1 {name=l37 lab=TAILA}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 320 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l40 lab=VSS}
T {main pair, body on source, needs DNW} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=M1 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=FA}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=TAILM}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=TAILM}
T {main pair} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=M2 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 220 0 1 {name=l45 lab=FB}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 920 280 0 1 {name=l47 lab=TAILM}
C {lab_pin.sym} 920 250 0 1 {name=l48 lab=TAILM}
T {aux pair, low gm/Id for range} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=MA1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 220 0 1 {name=l49 lab=FA}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=AUXP}
C {lab_pin.sym} 1220 280 0 1 {name=l51 lab=TAILA}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=VSS}
T {aux pair} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=MA2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 220 0 1 {name=l53 lab=FB}
C {lab_pin.sym} 1480 250 0 0 {name=l54 lab=AUXN}
C {lab_pin.sym} 1520 280 0 1 {name=l55 lab=TAILA}
C {lab_pin.sym} 1520 250 0 1 {name=l56 lab=VSS}
T {fold source} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MP1 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 280 0 1 {name=l57 lab=FA}
C {lab_pin.sym} 1780 250 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1820 220 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l60 lab=VDD}
T {fold source} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=MP2 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 280 0 1 {name=l61 lab=FB}
C {lab_pin.sym} 2080 250 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 2120 220 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2120 250 0 1 {name=l64 lab=VDD}
T {PMOS cascode} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=ST1}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=PCAS}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=FA}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=VDD}
T {PMOS cascode} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MP4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 530 0 1 {name=l69 lab=NMIR}
C {lab_pin.sym} 280 500 0 0 {name=l70 lab=PCAS}
C {lab_pin.sym} 320 470 0 1 {name=l71 lab=FB}
C {lab_pin.sym} 320 500 0 1 {name=l72 lab=VDD}
T {NMOS cascode} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=ST1}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=NCAS}
C {lab_pin.sym} 620 530 0 1 {name=l75 lab=SA}
C {lab_pin.sym} 620 500 0 1 {name=l76 lab=VSS}
T {NMOS cascode} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 470 0 1 {name=l77 lab=NMIR}
C {lab_pin.sym} 880 500 0 0 {name=l78 lab=NCAS}
C {lab_pin.sym} 920 530 0 1 {name=l79 lab=SB}
C {lab_pin.sym} 920 500 0 1 {name=l80 lab=VSS}
T {mirror load} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MN5 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=SA}
C {lab_pin.sym} 1180 500 0 0 {name=l82 lab=NMIR}
C {lab_pin.sym} 1220 530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l84 lab=VSS}
T {mirror load} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MN6 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 470 0 1 {name=l85 lab=SB}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=NMIR}
C {lab_pin.sym} 1520 530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l88 lab=VSS}
T {follower feedback} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=SFBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 470 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 1780 500 0 0 {name=l90 lab=AZB}
C {lab_pin.sym} 1820 530 0 1 {name=l91 lab=INN}
C {lab_pin.sym} 1820 500 0 1 {name=l92 lab=VSS}
T {half of the gate} 2140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=SFBP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 530 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 2080 500 0 0 {name=l94 lab=AZ}
C {lab_pin.sym} 2120 470 0 1 {name=l95 lab=INN}
C {lab_pin.sym} 2120 500 0 1 {name=l96 lab=VDD}
T {INN to IN in storage} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=SINN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 720 0 1 {name=l97 lab=IN}
C {lab_pin.sym} -20 750 0 0 {name=l98 lab=AZ}
C {lab_pin.sym} 20 780 0 1 {name=l99 lab=INN}
C {lab_pin.sym} 20 750 0 1 {name=l100 lab=VSS}
T {half of the gate} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 750 0 0 {name=SINP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 780 0 1 {name=l101 lab=IN}
C {lab_pin.sym} 280 750 0 0 {name=l102 lab=AZB}
C {lab_pin.sym} 320 720 0 1 {name=l103 lab=INN}
C {lab_pin.sym} 320 750 0 1 {name=l104 lab=VDD}
T {storage loop, minimum size} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=SANN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 720 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 580 750 0 0 {name=l106 lab=AZ}
C {lab_pin.sym} 620 780 0 1 {name=l107 lab=AUXN}
C {lab_pin.sym} 620 750 0 1 {name=l108 lab=VSS}
T {half of the gate} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 750 0 0 {name=SANP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 780 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 880 750 0 0 {name=l110 lab=AZB}
C {lab_pin.sym} 920 720 0 1 {name=l111 lab=AUXN}
C {lab_pin.sym} 920 750 0 1 {name=l112 lab=VDD}
T {same as SAN, charge is common mode} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=SAPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 720 0 1 {name=l113 lab=IN}
C {lab_pin.sym} 1180 750 0 0 {name=l114 lab=AZ}
C {lab_pin.sym} 1220 780 0 1 {name=l115 lab=AUXP}
C {lab_pin.sym} 1220 750 0 1 {name=l116 lab=VSS}
T {half of the gate} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=SAPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 780 0 1 {name=l117 lab=IN}
C {lab_pin.sym} 1480 750 0 0 {name=l118 lab=AZB}
C {lab_pin.sym} 1520 720 0 1 {name=l119 lab=AUXP}
C {lab_pin.sym} 1520 750 0 1 {name=l120 lab=VDD}
T {correction store} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 750 0 0 {name=CAN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 720 0 1 {name=l121 lab=AUXN}
C {lab_pin.sym} 1800 780 0 1 {name=l122 lab=VSS}
T {equal to CAN} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 750 0 0 {name=CAP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 720 0 1 {name=l123 lab=AUXP}
C {lab_pin.sym} 2100 780 0 1 {name=l124 lab=VSS}
T {Miller cap, PM 60 at 1.3 pF} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CC model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l125 lab=OUT}
C {lab_pin.sym} 0 1030 0 1 {name=l126 lab=CZ}
T {nulling resistor} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RZ W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 1 {name=l127 lab=CZ}
C {lab_pin.sym} 300 1030 0 1 {name=l128 lab=ST1}
C {lab_pin.sym} 280 1000 0 0 {name=l129 lab=VSS}
T {second stage, gm2 for 1.3 pF} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MN7 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l130 lab=OUT}
C {lab_pin.sym} 580 1000 0 0 {name=l131 lab=ST1}
C {lab_pin.sym} 620 1030 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l133 lab=VSS}
T {class-A load, slews a 2 pF bus in time (buf_bus)} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MP7 L=1 W=48 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1030 0 1 {name=l134 lab=OUT}
C {lab_pin.sym} 880 1000 0 0 {name=l135 lab=PB}
C {lab_pin.sym} 920 970 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 920 1000 0 1 {name=l137 lab=VDD}
T {power-down clamp} 1240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 1 {name=l138 lab=IBIAS}
C {lab_pin.sym} 1180 1000 0 0 {name=l139 lab=PD}
C {lab_pin.sym} 1220 1030 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l141 lab=VSS}
T {power-down clamp} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 970 0 1 {name=l142 lab=NCAS}
C {lab_pin.sym} 1480 1000 0 0 {name=l143 lab=PD}
C {lab_pin.sym} 1520 1030 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l145 lab=VSS}
T {power-down clamp} 1840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 970 0 1 {name=l146 lab=ST1}
C {lab_pin.sym} 1780 1000 0 0 {name=l147 lab=PD}
C {lab_pin.sym} 1820 1030 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 1820 1000 0 1 {name=l149 lab=VSS}
T {power-down clamp} 2140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1030 0 1 {name=l150 lab=PB}
C {lab_pin.sym} 2080 1000 0 0 {name=l151 lab=PDB}
C {lab_pin.sym} 2120 970 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 2120 1000 0 1 {name=l153 lab=VDD}
T {power-down clamp} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1280 0 1 {name=l154 lab=PCAS}
C {lab_pin.sym} -20 1250 0 0 {name=l155 lab=PDB}
C {lab_pin.sym} 20 1220 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l157 lab=VDD}
