v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen/gen_basq_comp.py} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 120 0 0 {name=p3 lab=STROBE}
C {ipin.sym} -400 160 0 0 {name=p4 lab=AZ}
C {ipin.sym} -400 200 0 0 {name=p5 lab=AZB}
C {opin.sym} -400 240 0 0 {name=p6 lab=OUT}
C {ipin.sym} -400 280 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -400 320 0 0 {name=p8 lab=PD}
C {ipin.sym} -400 360 0 0 {name=p9 lab=PDB}
C {iopin.sym} -400 400 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p11 lab=VSS}
T {bias diode, also latch reset level} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail 2x bias, 10 uA} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB1 L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=TS}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {tail cut-off, wide for low drop} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=TS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {bias clamp} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {small pair, low gate charge} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M1 L=0.25 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=CA1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {small pair, low gate charge} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M2 L=0.25 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=CB1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=GN}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {cascode, blocks latch kick} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=DA}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=CA1}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {cascode, blocks latch kick} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=DB}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=CB1}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {load, 0.35 V drop} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=RA W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 0 280 0 1 {name=l34 lab=DA}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=VSS}
T {load, 0.35 V drop} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=RB W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 300 280 0 1 {name=l37 lab=DB}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=VSS}
T {sets 15 MHz: follows a share step by the strobe, 0.13 mV noise} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=CDA model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l39 lab=DA}
C {lab_pin.sym} 600 280 0 1 {name=l40 lab=DB}
T {pair for symmetry of the plate parasitics} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=CDB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l41 lab=DB}
C {lab_pin.sym} 900 280 0 1 {name=l42 lab=DA}
T {offset store, top on latch side} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=CA model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l43 lab=LA}
C {lab_pin.sym} 1200 280 0 1 {name=l44 lab=DA}
T {offset store, top on latch side} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=CB model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l45 lab=LB}
C {lab_pin.sym} 1500 280 0 1 {name=l46 lab=DB}
T {minimum, matched injection} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MRA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 220 0 1 {name=l47 lab=LA}
C {lab_pin.sym} 1780 250 0 0 {name=l48 lab=AZ}
C {lab_pin.sym} 1820 280 0 1 {name=l49 lab=IBIAS}
C {lab_pin.sym} 1820 250 0 1 {name=l50 lab=VSS}
T {minimum, matched injection} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MRB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 220 0 1 {name=l51 lab=LB}
C {lab_pin.sym} 2080 250 0 0 {name=l52 lab=AZ}
C {lab_pin.sym} 2120 280 0 1 {name=l53 lab=IBIAS}
C {lab_pin.sym} 2120 250 0 1 {name=l54 lab=VSS}
T {latch pair off in power-down} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MKA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l55 lab=LA}
C {lab_pin.sym} -20 500 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 20 530 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l58 lab=VSS}
T {latch pair off in power-down} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MKB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 470 0 1 {name=l59 lab=LB}
C {lab_pin.sym} 280 500 0 0 {name=l60 lab=PD}
C {lab_pin.sym} 320 530 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l62 lab=VSS}
T {low Vt, bottom of span} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MGA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 1 {name=l63 lab=GN}
C {lab_pin.sym} 580 500 0 0 {name=l64 lab=A2}
C {lab_pin.sym} 620 530 0 1 {name=l65 lab=INP}
C {lab_pin.sym} 620 500 0 1 {name=l66 lab=VSS}
T {standard Vt, low leak at fast_hot} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MGB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 530 0 1 {name=l67 lab=GN}
C {lab_pin.sym} 880 500 0 0 {name=l68 lab=A3}
C {lab_pin.sym} 920 470 0 1 {name=l69 lab=INP}
C {lab_pin.sym} 920 500 0 1 {name=l70 lab=VDD}
T {half-size dummy} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MGAD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 1 {name=l71 lab=INP}
C {lab_pin.sym} 1180 500 0 0 {name=l72 lab=A3}
C {lab_pin.sym} 1220 530 0 1 {name=l73 lab=INP}
C {lab_pin.sym} 1220 500 0 1 {name=l74 lab=VSS}
T {half-size dummy} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MGBD L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 530 0 1 {name=l75 lab=INP}
C {lab_pin.sym} 1480 500 0 0 {name=l76 lab=A2}
C {lab_pin.sym} 1520 470 0 1 {name=l77 lab=INP}
C {lab_pin.sym} 1520 500 0 1 {name=l78 lab=VDD}
T {gate only, no DC current} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=MGC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 470 0 1 {name=l79 lab=GN}
C {lab_pin.sym} 1780 500 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 1820 530 0 1 {name=l81 lab=INN}
C {lab_pin.sym} 1820 500 0 1 {name=l82 lab=VSS}
T {gate only, no DC current} 2140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MGD L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 530 0 1 {name=l83 lab=GN}
C {lab_pin.sym} 2080 500 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 2120 470 0 1 {name=l85 lab=INN}
C {lab_pin.sym} 2120 500 0 1 {name=l86 lab=VDD}
T {inverter} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=I2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 780 0 1 {name=l87 lab=A2}
C {lab_pin.sym} -20 750 0 0 {name=l88 lab=AZB}
C {lab_pin.sym} 20 720 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l90 lab=VDD}
T {inverter} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=I2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 720 0 1 {name=l91 lab=A2}
C {lab_pin.sym} 280 750 0 0 {name=l92 lab=AZB}
C {lab_pin.sym} 320 780 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l94 lab=VSS}
T {inverter} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=I3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 780 0 1 {name=l95 lab=A3}
C {lab_pin.sym} 580 750 0 0 {name=l96 lab=A2}
C {lab_pin.sym} 620 720 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l98 lab=VDD}
T {inverter} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=I3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 720 0 1 {name=l99 lab=A3}
C {lab_pin.sym} 880 750 0 0 {name=l100 lab=A2}
C {lab_pin.sym} 920 780 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l102 lab=VSS}
T {inverter} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=I4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 780 0 1 {name=l103 lab=A4}
C {lab_pin.sym} 1180 750 0 0 {name=l104 lab=A3}
C {lab_pin.sym} 1220 720 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l106 lab=VDD}
T {inverter} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=I4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 720 0 1 {name=l107 lab=A4}
C {lab_pin.sym} 1480 750 0 0 {name=l108 lab=A3}
C {lab_pin.sym} 1520 780 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l110 lab=VSS}
T {opens at once, closes late} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=N5PA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 780 0 1 {name=l111 lab=EN1}
C {lab_pin.sym} 1780 750 0 0 {name=l112 lab=AZ}
C {lab_pin.sym} 1820 720 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1820 750 0 1 {name=l114 lab=VDD}
T {opens at once, closes late} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=N5PB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 780 0 1 {name=l115 lab=EN}
C {lab_pin.sym} 2080 750 0 0 {name=l116 lab=A4}
C {lab_pin.sym} 2120 720 0 1 {name=l117 lab=EN1}
C {lab_pin.sym} 2120 750 0 1 {name=l118 lab=VDD}
T {opens at once, closes late} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=N5NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l119 lab=EN}
C {lab_pin.sym} -20 1000 0 0 {name=l120 lab=AZ}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l122 lab=VSS}
T {opens at once, closes late} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=N5NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 1 {name=l123 lab=EN}
C {lab_pin.sym} 280 1000 0 0 {name=l124 lab=A4}
C {lab_pin.sym} 320 1030 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l126 lab=VSS}
T {inverter} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=I6P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1030 0 1 {name=l127 lab=ENB}
C {lab_pin.sym} 580 1000 0 0 {name=l128 lab=EN}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 620 1000 0 1 {name=l130 lab=VDD}
T {inverter} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=I6N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 1 {name=l131 lab=ENB}
C {lab_pin.sym} 880 1000 0 0 {name=l132 lab=EN}
C {lab_pin.sym} 920 1030 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l134 lab=VSS}
T {latch tail} 1240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MLT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 1 {name=l135 lab=SL}
C {lab_pin.sym} 1180 1000 0 0 {name=l136 lab=STROBE}
C {lab_pin.sym} 1220 1030 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l138 lab=VSS}
T {area for offset, wide for speed} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MLA L=0.5 W=16 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 970 0 1 {name=l139 lab=XA}
C {lab_pin.sym} 1480 1000 0 0 {name=l140 lab=LA}
C {lab_pin.sym} 1520 1030 0 1 {name=l141 lab=SL}
C {lab_pin.sym} 1520 1000 0 1 {name=l142 lab=VSS}
T {area for offset, wide for speed} 1840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MLB L=0.5 W=16 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 970 0 1 {name=l143 lab=XB}
C {lab_pin.sym} 1780 1000 0 0 {name=l144 lab=LB}
C {lab_pin.sym} 1820 1030 0 1 {name=l145 lab=SL}
C {lab_pin.sym} 1820 1000 0 1 {name=l146 lab=VSS}
T {regeneration} 2140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MNA L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 970 0 1 {name=l147 lab=QA}
C {lab_pin.sym} 2080 1000 0 0 {name=l148 lab=QB}
C {lab_pin.sym} 2120 1030 0 1 {name=l149 lab=XA}
C {lab_pin.sym} 2120 1000 0 1 {name=l150 lab=VSS}
T {regeneration} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MNB L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1220 0 1 {name=l151 lab=QB}
C {lab_pin.sym} -20 1250 0 0 {name=l152 lab=QA}
C {lab_pin.sym} 20 1280 0 1 {name=l153 lab=XB}
C {lab_pin.sym} 20 1250 0 1 {name=l154 lab=VSS}
T {regeneration} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=MPA L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1280 0 1 {name=l155 lab=QA}
C {lab_pin.sym} 280 1250 0 0 {name=l156 lab=QB}
C {lab_pin.sym} 320 1220 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 320 1250 0 1 {name=l158 lab=VDD}
T {regeneration} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1280 0 1 {name=l159 lab=QB}
C {lab_pin.sym} 580 1250 0 0 {name=l160 lab=QA}
C {lab_pin.sym} 620 1220 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 620 1250 0 1 {name=l162 lab=VDD}
T {precharge} 940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=MRQA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1280 0 1 {name=l163 lab=QA}
C {lab_pin.sym} 880 1250 0 0 {name=l164 lab=STROBE}
C {lab_pin.sym} 920 1220 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 920 1250 0 1 {name=l166 lab=VDD}
T {precharge} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MRQB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1280 0 1 {name=l167 lab=QB}
C {lab_pin.sym} 1180 1250 0 0 {name=l168 lab=STROBE}
C {lab_pin.sym} 1220 1220 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1220 1250 0 1 {name=l170 lab=VDD}
T {precharge} 1540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=MRXA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1280 0 1 {name=l171 lab=XA}
C {lab_pin.sym} 1480 1250 0 0 {name=l172 lab=STROBE}
C {lab_pin.sym} 1520 1220 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1520 1250 0 1 {name=l174 lab=VDD}
T {precharge} 1840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=MRXB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1280 0 1 {name=l175 lab=XB}
C {lab_pin.sym} 1780 1250 0 0 {name=l176 lab=STROBE}
C {lab_pin.sym} 1820 1220 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1820 1250 0 1 {name=l178 lab=VDD}
T {isolates SR state} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1250 0 0 {name=BA1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1280 0 1 {name=l179 lab=QA1}
C {lab_pin.sym} 2080 1250 0 0 {name=l180 lab=QA}
C {lab_pin.sym} 2120 1220 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 2120 1250 0 1 {name=l182 lab=VDD}
T {isolates SR state} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=BA1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l183 lab=QA1}
C {lab_pin.sym} -20 1500 0 0 {name=l184 lab=QA}
C {lab_pin.sym} 20 1530 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l186 lab=VSS}
T {isolates SR state} 340 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=BB1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1530 0 1 {name=l187 lab=QB1}
C {lab_pin.sym} 280 1500 0 0 {name=l188 lab=QB}
C {lab_pin.sym} 320 1470 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 320 1500 0 1 {name=l190 lab=VDD}
T {isolates SR state} 640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=BB1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1470 0 1 {name=l191 lab=QB1}
C {lab_pin.sym} 580 1500 0 0 {name=l192 lab=QB}
C {lab_pin.sym} 620 1530 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l194 lab=VSS}
T {inverter} 940 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=BA2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1530 0 1 {name=l195 lab=QA2}
C {lab_pin.sym} 880 1500 0 0 {name=l196 lab=QA1}
C {lab_pin.sym} 920 1470 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 920 1500 0 1 {name=l198 lab=VDD}
T {inverter} 1240 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=BA2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1470 0 1 {name=l199 lab=QA2}
C {lab_pin.sym} 1180 1500 0 0 {name=l200 lab=QA1}
C {lab_pin.sym} 1220 1530 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l202 lab=VSS}
T {inverter} 1540 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=BB2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1530 0 1 {name=l203 lab=QB2}
C {lab_pin.sym} 1480 1500 0 0 {name=l204 lab=QB1}
C {lab_pin.sym} 1520 1470 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1520 1500 0 1 {name=l206 lab=VDD}
T {inverter} 1840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=BB2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1470 0 1 {name=l207 lab=QB2}
C {lab_pin.sym} 1780 1500 0 0 {name=l208 lab=QB1}
C {lab_pin.sym} 1820 1530 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1820 1500 0 1 {name=l210 lab=VSS}
T {set side} 2140 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=S1PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1530 0 1 {name=l211 lab=OUT}
C {lab_pin.sym} 2080 1500 0 0 {name=l212 lab=QB2}
C {lab_pin.sym} 2120 1470 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2120 1500 0 1 {name=l214 lab=VDD}
T {set side} 40 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=S1PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1780 0 1 {name=l215 lab=OUT}
C {lab_pin.sym} -20 1750 0 0 {name=l216 lab=QBAR}
C {lab_pin.sym} 20 1720 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 20 1750 0 1 {name=l218 lab=VDD}
T {set side} 340 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=S1NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1720 0 1 {name=l219 lab=OUT}
C {lab_pin.sym} 280 1750 0 0 {name=l220 lab=QB2}
C {lab_pin.sym} 320 1780 0 1 {name=l221 lab=S1M}
C {lab_pin.sym} 320 1750 0 1 {name=l222 lab=VSS}
T {set side} 640 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=S1NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1720 0 1 {name=l223 lab=S1M}
C {lab_pin.sym} 580 1750 0 0 {name=l224 lab=QBAR}
C {lab_pin.sym} 620 1780 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 620 1750 0 1 {name=l226 lab=VSS}
T {reset side} 940 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1750 0 0 {name=S2PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1780 0 1 {name=l227 lab=QBAR}
C {lab_pin.sym} 880 1750 0 0 {name=l228 lab=QA2}
C {lab_pin.sym} 920 1720 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 920 1750 0 1 {name=l230 lab=VDD}
T {reset side} 1240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=S2PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1780 0 1 {name=l231 lab=QBAR}
C {lab_pin.sym} 1180 1750 0 0 {name=l232 lab=OUT}
C {lab_pin.sym} 1220 1720 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1220 1750 0 1 {name=l234 lab=VDD}
T {reset side} 1540 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=S2NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1720 0 1 {name=l235 lab=QBAR}
C {lab_pin.sym} 1480 1750 0 0 {name=l236 lab=QA2}
C {lab_pin.sym} 1520 1780 0 1 {name=l237 lab=S2M}
C {lab_pin.sym} 1520 1750 0 1 {name=l238 lab=VSS}
T {reset side} 1840 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1750 0 0 {name=S2NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1720 0 1 {name=l239 lab=S2M}
C {lab_pin.sym} 1780 1750 0 0 {name=l240 lab=OUT}
C {lab_pin.sym} 1820 1780 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 1820 1750 0 1 {name=l242 lab=VSS}
