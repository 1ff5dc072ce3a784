v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen/gen_basq_bias.py} -400 -200 0 0 0.4 0.4 {}
C {opin.sym} -400 40 0 0 {name=p1 lab=IOUT0}
C {opin.sym} -400 80 0 0 {name=p2 lab=IOUT1}
C {opin.sym} -400 120 0 0 {name=p3 lab=IOUT2}
C {opin.sym} -400 160 0 0 {name=p4 lab=IOUT3}
C {opin.sym} -400 200 0 0 {name=p5 lab=IOUT4}
C {opin.sym} -400 240 0 0 {name=p6 lab=IOUT5}
C {opin.sym} -400 280 0 0 {name=p7 lab=IOUT6}
C {opin.sym} -400 320 0 0 {name=p8 lab=IOUT7}
C {opin.sym} -400 360 0 0 {name=p9 lab=IOUT8}
C {opin.sym} -400 400 0 0 {name=p10 lab=IOUT9}
C {opin.sym} -400 440 0 0 {name=p11 lab=IOUT10}
C {ipin.sym} -400 480 0 0 {name=p12 lab=PD}
C {ipin.sym} -400 520 0 0 {name=p13 lab=PDB}
C {iopin.sym} -400 560 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 600 0 0 {name=p15 lab=VSS}
T {unit mirror, long for matching} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {unit mirror} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {cascode, equal Vds to outputs} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=NG}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PC}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=PA}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {cascode, diode through it} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {unit, moderate inversion at 5 uA} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {K = 4 units of MN1} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2_0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=NS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {K = 4 units of MN1} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2_1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=PG}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=NS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {K = 4 units of MN1} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN2_2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=PG}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=NS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {K = 4 units of MN1} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN2_3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=PG}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=NS}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
T {sets gm, about 1/R} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R1 W=0.69 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l37 lab=NS}
C {lab_pin.sym} 300 280 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 280 250 0 0 {name=l39 lab=VSS}
T {copy of MN1 current} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 220 0 1 {name=l40 lab=PC}
C {lab_pin.sym} 580 250 0 0 {name=l41 lab=NG}
C {lab_pin.sym} 620 280 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l43 lab=VSS}
T {weak diode, mirror Vds margin} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MPD L=2 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 280 0 1 {name=l44 lab=PC}
C {lab_pin.sym} 880 250 0 0 {name=l45 lab=PC}
C {lab_pin.sym} 920 220 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 920 250 0 1 {name=l47 lab=VDD}
T {unit mirror, one per output} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MO0 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 280 0 1 {name=l48 lab=PO0}
C {lab_pin.sym} 1180 250 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 1220 220 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1220 250 0 1 {name=l51 lab=VDD}
T {output cascode} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MOC0 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 280 0 1 {name=l52 lab=IOUT0}
C {lab_pin.sym} 1480 250 0 0 {name=l53 lab=PC}
C {lab_pin.sym} 1520 220 0 1 {name=l54 lab=PO0}
C {lab_pin.sym} 1520 250 0 1 {name=l55 lab=VDD}
T {unit mirror, one per output} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MO1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 280 0 1 {name=l56 lab=PO1}
C {lab_pin.sym} 1780 250 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 1820 220 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l59 lab=VDD}
T {output cascode} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=MOC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 280 0 1 {name=l60 lab=IOUT1}
C {lab_pin.sym} 2080 250 0 0 {name=l61 lab=PC}
C {lab_pin.sym} 2120 220 0 1 {name=l62 lab=PO1}
C {lab_pin.sym} 2120 250 0 1 {name=l63 lab=VDD}
T {unit mirror, one per output} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MO2 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 1 {name=l64 lab=PO2}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=PG}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l67 lab=VDD}
T {output cascode} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MOC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 530 0 1 {name=l68 lab=IOUT2}
C {lab_pin.sym} 280 500 0 0 {name=l69 lab=PC}
C {lab_pin.sym} 320 470 0 1 {name=l70 lab=PO2}
C {lab_pin.sym} 320 500 0 1 {name=l71 lab=VDD}
T {unit mirror, one per output} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MO3 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 530 0 1 {name=l72 lab=PO3}
C {lab_pin.sym} 580 500 0 0 {name=l73 lab=PG}
C {lab_pin.sym} 620 470 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l75 lab=VDD}
T {output cascode} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MOC3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 530 0 1 {name=l76 lab=IOUT3}
C {lab_pin.sym} 880 500 0 0 {name=l77 lab=PC}
C {lab_pin.sym} 920 470 0 1 {name=l78 lab=PO3}
C {lab_pin.sym} 920 500 0 1 {name=l79 lab=VDD}
T {unit mirror, one per output} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MO4 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 530 0 1 {name=l80 lab=PO4}
C {lab_pin.sym} 1180 500 0 0 {name=l81 lab=PG}
C {lab_pin.sym} 1220 470 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l83 lab=VDD}
T {output cascode} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MOC4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 530 0 1 {name=l84 lab=IOUT4}
C {lab_pin.sym} 1480 500 0 0 {name=l85 lab=PC}
C {lab_pin.sym} 1520 470 0 1 {name=l86 lab=PO4}
C {lab_pin.sym} 1520 500 0 1 {name=l87 lab=VDD}
T {unit mirror, one per output} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MO5 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 530 0 1 {name=l88 lab=PO5}
C {lab_pin.sym} 1780 500 0 0 {name=l89 lab=PG}
C {lab_pin.sym} 1820 470 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1820 500 0 1 {name=l91 lab=VDD}
T {output cascode} 2140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MOC5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 530 0 1 {name=l92 lab=IOUT5}
C {lab_pin.sym} 2080 500 0 0 {name=l93 lab=PC}
C {lab_pin.sym} 2120 470 0 1 {name=l94 lab=PO5}
C {lab_pin.sym} 2120 500 0 1 {name=l95 lab=VDD}
T {unit mirror, one per output} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MO6 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 780 0 1 {name=l96 lab=PO6}
C {lab_pin.sym} -20 750 0 0 {name=l97 lab=PG}
C {lab_pin.sym} 20 720 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l99 lab=VDD}
T {output cascode} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MOC6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 780 0 1 {name=l100 lab=IOUT6}
C {lab_pin.sym} 280 750 0 0 {name=l101 lab=PC}
C {lab_pin.sym} 320 720 0 1 {name=l102 lab=PO6}
C {lab_pin.sym} 320 750 0 1 {name=l103 lab=VDD}
T {unit mirror, one per output} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MO7 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 780 0 1 {name=l104 lab=PO7}
C {lab_pin.sym} 580 750 0 0 {name=l105 lab=PG}
C {lab_pin.sym} 620 720 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l107 lab=VDD}
T {output cascode} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MOC7 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 780 0 1 {name=l108 lab=IOUT7}
C {lab_pin.sym} 880 750 0 0 {name=l109 lab=PC}
C {lab_pin.sym} 920 720 0 1 {name=l110 lab=PO7}
C {lab_pin.sym} 920 750 0 1 {name=l111 lab=VDD}
T {unit mirror, one per output} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MO8 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 780 0 1 {name=l112 lab=PO8}
C {lab_pin.sym} 1180 750 0 0 {name=l113 lab=PG}
C {lab_pin.sym} 1220 720 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l115 lab=VDD}
T {output cascode} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=MOC8 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 780 0 1 {name=l116 lab=IOUT8}
C {lab_pin.sym} 1480 750 0 0 {name=l117 lab=PC}
C {lab_pin.sym} 1520 720 0 1 {name=l118 lab=PO8}
C {lab_pin.sym} 1520 750 0 1 {name=l119 lab=VDD}
T {unit mirror, one per output} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MO9 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 780 0 1 {name=l120 lab=PO9}
C {lab_pin.sym} 1780 750 0 0 {name=l121 lab=PG}
C {lab_pin.sym} 1820 720 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 1820 750 0 1 {name=l123 lab=VDD}
T {output cascode} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=MOC9 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 780 0 1 {name=l124 lab=IOUT9}
C {lab_pin.sym} 2080 750 0 0 {name=l125 lab=PC}
C {lab_pin.sym} 2120 720 0 1 {name=l126 lab=PO9}
C {lab_pin.sym} 2120 750 0 1 {name=l127 lab=VDD}
T {unit mirror, one per output} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MO10 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1030 0 1 {name=l128 lab=PO10}
C {lab_pin.sym} -20 1000 0 0 {name=l129 lab=PG}
C {lab_pin.sym} 20 970 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l131 lab=VDD}
T {output cascode} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MOC10 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1030 0 1 {name=l132 lab=IOUT10}
C {lab_pin.sym} 280 1000 0 0 {name=l133 lab=PC}
C {lab_pin.sym} 320 970 0 1 {name=l134 lab=PO10}
C {lab_pin.sym} 320 1000 0 1 {name=l135 lab=VDD}
T {senses core current} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSX L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l136 lab=X}
C {lab_pin.sym} 580 1000 0 0 {name=l137 lab=NG}
C {lab_pin.sym} 620 1030 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l139 lab=VSS}
T {second unit, beats the pull-up} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSX2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 1 {name=l140 lab=X}
C {lab_pin.sym} 880 1000 0 0 {name=l141 lab=NG}
C {lab_pin.sym} 920 1030 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l143 lab=VSS}
T {weak pull-up, always on, so only core current holds X low} 1240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MSL0 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1030 0 1 {name=l144 lab=XL1}
C {lab_pin.sym} 1180 1000 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1220 970 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1220 1000 0 1 {name=l147 lab=VDD}
T {weak pull-up, always on: under 1 uA, L=8 in series} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MSL1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1030 0 1 {name=l148 lab=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1520 970 0 1 {name=l150 lab=XL1}
C {lab_pin.sym} 1520 1000 0 1 {name=l151 lab=VDD}
T {arms start-up in power-down} 1840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MSR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1030 0 1 {name=l152 lab=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l153 lab=PDB}
C {lab_pin.sym} 1820 970 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1820 1000 0 1 {name=l155 lab=VDD}
T {X follows a supply ramp} 2140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1000 0 0 {name=CS1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l156 lab=X}
C {lab_pin.sym} 2100 1030 0 1 {name=l157 lab=VDD}
T {XB stays low on a ramp} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1250 0 0 {name=CS2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 1 {name=l158 lab=XB}
C {lab_pin.sym} 0 1280 0 1 {name=l159 lab=VSS}
T {inverter} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=MSV1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1280 0 1 {name=l160 lab=XB}
C {lab_pin.sym} 280 1250 0 0 {name=l161 lab=X}
C {lab_pin.sym} 320 1220 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 320 1250 0 1 {name=l163 lab=VDD}
T {inverter} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MSV2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1220 0 1 {name=l164 lab=XB}
C {lab_pin.sym} 580 1250 0 0 {name=l165 lab=X}
C {lab_pin.sym} 620 1280 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 620 1250 0 1 {name=l167 lab=VSS}
T {NOR of XB and PD} 940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=MSN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1280 0 1 {name=l168 lab=SM}
C {lab_pin.sym} 880 1250 0 0 {name=l169 lab=XB}
C {lab_pin.sym} 920 1220 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 920 1250 0 1 {name=l171 lab=VDD}
T {NOR of XB and PD} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MSN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1280 0 1 {name=l172 lab=S}
C {lab_pin.sym} 1180 1250 0 0 {name=l173 lab=PD}
C {lab_pin.sym} 1220 1220 0 1 {name=l174 lab=SM}
C {lab_pin.sym} 1220 1250 0 1 {name=l175 lab=VDD}
T {NOR of XB and PD} 1540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MSN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1220 0 1 {name=l176 lab=S}
C {lab_pin.sym} 1480 1250 0 0 {name=l177 lab=XB}
C {lab_pin.sym} 1520 1280 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l179 lab=VSS}
T {NOR of XB and PD} 1840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MSN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1220 0 1 {name=l180 lab=S}
C {lab_pin.sym} 1780 1250 0 0 {name=l181 lab=PD}
C {lab_pin.sym} 1820 1280 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1820 1250 0 1 {name=l183 lab=VSS}
T {weak kick, mirrors on} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MSI L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1220 0 1 {name=l184 lab=PG}
C {lab_pin.sym} 2080 1250 0 0 {name=l185 lab=S}
C {lab_pin.sym} 2120 1280 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l187 lab=VSS}
T {weak kick, cascodes on} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSI2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l188 lab=PC}
C {lab_pin.sym} -20 1500 0 0 {name=l189 lab=S}
C {lab_pin.sym} 20 1530 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l191 lab=VSS}
T {clamp PG off} 340 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1530 0 1 {name=l192 lab=PG}
C {lab_pin.sym} 280 1500 0 0 {name=l193 lab=PDB}
C {lab_pin.sym} 320 1470 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 320 1500 0 1 {name=l195 lab=VDD}
T {clamp PC off} 640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1530 0 1 {name=l196 lab=PC}
C {lab_pin.sym} 580 1500 0 0 {name=l197 lab=PDB}
C {lab_pin.sym} 620 1470 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 620 1500 0 1 {name=l199 lab=VDD}
T {clamp NG off} 940 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MPD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1470 0 1 {name=l200 lab=NG}
C {lab_pin.sym} 880 1500 0 0 {name=l201 lab=PD}
C {lab_pin.sym} 920 1530 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 920 1500 0 1 {name=l203 lab=VSS}
