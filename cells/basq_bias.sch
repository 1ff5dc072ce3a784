v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_bias: constant-gm bias with start-up and power-down} -1200 -640 0 0 0.4 0.4 {}
T {The core is a cascoded beta multiplier: MN2_0 to MN2_3 are four units of MN1 over R1, so the current is set by R1.
Eleven PMOS mirror legs with cascodes give the outputs IOUT0 to IOUT10.
The start-up senses core current on X and kicks PG and PC low until the core runs. After that only its weak pull-up on X draws current.} -1200 -600 0 0 0.25 0.25 {}
T {MPD2: clamp} -1180 -200 0 0 0.2 0.2 {}
T {MPD: W=1.4 L=2, a weak diode about six times
weaker than the mirror, fed by MN3 (a copy of
MN1). PC sits near 0.36 V at typical and 0.19 V
at slow_cold (bias_corner), which keeps the mirror
drain about one overdrive from its source.} -1190 -130 0 0 0.2 0.2 {}
T {MP1, MP2: unit mirror W=8 L=2, long for matching} -280 -280 0 0 0.2 0.2 {}
T {MC1, MC2: cascodes, so the core sees
the drain voltage of the outputs} -280 -160 0 0 0.2 0.2 {}
T {MN2_0 to MN2_3: K = 4 units of MN1} -280 -40 0 0 0.2 0.2 {}
T {MN1: unit, moderate
inversion at 5 uA} -810 170 0 0 0.2 0.2 {}
T {R1: sets gm, about 1/R} 30 200 0 0 0.2 0.2 {}
T {MO0 to MO10: one unit of the mirror per output, each with its cascode MOC0 to MOC10} 400 -420 0 0 0.2 0.2 {}
T {MSL0, MSL1: weak pull-up, always on,
L=8 in series, about 1 uA at ff, 1.98 V, 85 C} -1190 450 0 0 0.2 0.2 {}
T {MSR: presets X high in power-down} -1190 520 0 0 0.2 0.2 {}
T {MSX, MSX2: two copies of MN1. Only core
current can hold X low against the pull-up.} -1190 850 0 0 0.2 0.2 {}
T {CS1: X follows a supply ramp} -690 690 0 0 0.2 0.2 {}
T {MSV1, MSV2: inverter} -470 870 0 0 0.2 0.2 {}
T {CS2: XB stays low on a ramp} -330 830 0 0 0.2 0.2 {}
T {MSN1 to MSN4: NOR of XB and PD} 0 420 0 0 0.2 0.2 {}
T {MSI, MSI2: weak L=2 kicks that pull PG and PC low,
so both the mirrors and the cascodes turn on} 200 560 0 0 0.2 0.2 {}
T {MPD1, MPD3: power-down clamps
of PG and NG} 700 600 0 0 0.2 0.2 {}
C {opin.sym} 2600 200 0 0 {name=p1 lab=IOUT0}
C {opin.sym} 2600 180 0 0 {name=p2 lab=IOUT1}
C {opin.sym} 2600 160 0 0 {name=p3 lab=IOUT2}
C {opin.sym} 2600 140 0 0 {name=p4 lab=IOUT3}
C {opin.sym} 2600 120 0 0 {name=p5 lab=IOUT4}
C {opin.sym} 2600 100 0 0 {name=p6 lab=IOUT5}
C {opin.sym} 2600 80 0 0 {name=p7 lab=IOUT6}
C {opin.sym} 2600 60 0 0 {name=p8 lab=IOUT7}
C {opin.sym} 2600 40 0 0 {name=p9 lab=IOUT8}
C {opin.sym} 2600 20 0 0 {name=p10 lab=IOUT9}
C {opin.sym} 2600 0 0 0 {name=p11 lab=IOUT10}
C {ipin.sym} -1200 -460 0 0 {name=p12 lab=PD}
C {ipin.sym} -1200 -420 0 0 {name=p13 lab=PDB}
C {iopin.sym} -1200 -320 0 1 {name=p14 lab=VDD}
C {iopin.sym} -1200 1000 0 1 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -240 0 1 {name=MP1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 -240 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -600 -120 0 1 {name=MC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -400 -120 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 1 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MN2_0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MN2_1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN2_2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2_3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -80 230 0 0 {name=R1 W=0.69 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -850 100 0 0 {name=MN3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -850 -240 0 0 {name=MPD L=2 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MO0 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MOC0 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MO1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MOC1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=MO2 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MOC2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MO3 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MOC3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=MO4 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -120 0 0 {name=MOC4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -240 0 0 {name=MO5 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -120 0 0 {name=MOC5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=MO6 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -120 0 0 {name=MOC6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=MO7 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -120 0 0 {name=MOC7 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -240 0 0 {name=MO8 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -120 0 0 {name=MOC8 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -240 0 0 {name=MO9 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -120 0 0 {name=MOC9 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -240 0 0 {name=MO10 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -120 0 0 {name=MOC10 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -900 760 0 0 {name=MSX L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -740 760 0 0 {name=MSX2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -900 460 0 0 {name=MSL0 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -900 580 0 0 {name=MSL1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -740 520 0 0 {name=MSR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 560 2 0 {name=CS1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 760 0 0 {name=CS2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -450 560 0 0 {name=MSV1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -450 740 0 0 {name=MSV2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -100 480 0 0 {name=MSN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -60 600 0 1 {name=MSN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -100 760 0 0 {name=MSN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 1 {name=MSN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 320 760 0 0 {name=MSI L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 540 760 0 0 {name=MSI2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 760 480 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -240 0 1 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 760 760 0 0 {name=MPD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1200 -320 2500 -320 {lab=VDD}
N -1020 -270 -1020 -320 {lab=VDD}
N -830 -270 -830 -320 {lab=VDD}
N -620 -270 -620 -320 {lab=VDD}
N -380 -270 -380 -320 {lab=VDD}
N -1000 300 300 300 {lab=VSS}
N -830 130 -830 300 {lab=VSS}
N -620 130 -620 300 {lab=VSS}
N -80 260 -80 300 {lab=VSS}
N -1020 -210 -1020 -180 {lab=PC}
N -1020 -180 -830 -180 {lab=PC}
N -870 -240 -890 -240 {lab=PC}
N -890 -240 -890 -180 {lab=PC}
N -830 -210 -830 70 {lab=PC}
N -580 -120 -420 -120 {lab=PC}
N -620 -210 -620 -150 {lab=PA}
N -380 -210 -380 -150 {lab=PB}
N -620 -90 -620 70 {lab=NG}
N -560 100 -560 40 {lab=NG}
N -560 40 -620 40 {lab=NG}
N -580 100 -420 100 {lab=NG}
N -580 -240 -420 -240 {lab=PG}
N -380 -90 -380 70 {lab=PG}
N -380 40 220 40 {lab=PG}
N -180 40 -180 70 {lab=PG}
N 20 40 20 70 {lab=PG}
N 220 40 220 70 {lab=PG}
N -380 160 220 160 {lab=NS}
N -380 130 -380 160 {lab=NS}
N -180 130 -180 160 {lab=NS}
N 20 130 20 160 {lab=NS}
N 220 130 220 160 {lab=NS}
N -80 200 -80 160 {lab=NS}
N 420 -270 420 -320 {lab=VDD}
N 420 -210 420 -150 {lab=PO0}
N 420 -90 420 200 {lab=IOUT0}
N 420 200 2600 200 {lab=IOUT0}
N 620 -270 620 -320 {lab=VDD}
N 620 -210 620 -150 {lab=PO1}
N 620 -90 620 180 {lab=IOUT1}
N 620 180 2600 180 {lab=IOUT1}
N 820 -270 820 -320 {lab=VDD}
N 820 -210 820 -150 {lab=PO2}
N 820 -90 820 160 {lab=IOUT2}
N 820 160 2600 160 {lab=IOUT2}
N 1020 -270 1020 -320 {lab=VDD}
N 1020 -210 1020 -150 {lab=PO3}
N 1020 -90 1020 140 {lab=IOUT3}
N 1020 140 2600 140 {lab=IOUT3}
N 1220 -270 1220 -320 {lab=VDD}
N 1220 -210 1220 -150 {lab=PO4}
N 1220 -90 1220 120 {lab=IOUT4}
N 1220 120 2600 120 {lab=IOUT4}
N 1420 -270 1420 -320 {lab=VDD}
N 1420 -210 1420 -150 {lab=PO5}
N 1420 -90 1420 100 {lab=IOUT5}
N 1420 100 2600 100 {lab=IOUT5}
N 1620 -270 1620 -320 {lab=VDD}
N 1620 -210 1620 -150 {lab=PO6}
N 1620 -90 1620 80 {lab=IOUT6}
N 1620 80 2600 80 {lab=IOUT6}
N 1820 -270 1820 -320 {lab=VDD}
N 1820 -210 1820 -150 {lab=PO7}
N 1820 -90 1820 60 {lab=IOUT7}
N 1820 60 2600 60 {lab=IOUT7}
N 2020 -270 2020 -320 {lab=VDD}
N 2020 -210 2020 -150 {lab=PO8}
N 2020 -90 2020 40 {lab=IOUT8}
N 2020 40 2600 40 {lab=IOUT8}
N 2220 -270 2220 -320 {lab=VDD}
N 2220 -210 2220 -150 {lab=PO9}
N 2220 -90 2220 20 {lab=IOUT9}
N 2220 20 2600 20 {lab=IOUT9}
N 2420 -270 2420 -320 {lab=VDD}
N 2420 -210 2420 -150 {lab=PO10}
N 2420 -90 2420 0 {lab=IOUT10}
N 2420 0 2600 0 {lab=IOUT10}
N -1200 380 1000 380 {lab=VDD}
N -1200 1000 1000 1000 {lab=VSS}
N -880 430 -880 380 {lab=VDD}
N -880 490 -880 550 {lab=XL1}
N -880 610 -880 650 {lab=X}
N -880 650 -880 730 {lab=X}
N -880 650 -490 650 {lab=X}
N -880 790 -880 1000 {lab=VSS}
N -720 790 -720 1000 {lab=VSS}
N -720 490 -720 380 {lab=VDD}
N -720 550 -720 650 {lab=X}
N -720 650 -720 730 {lab=X}
N -600 530 -600 380 {lab=VDD}
N -600 590 -600 650 {lab=X}
N -430 530 -430 380 {lab=VDD}
N -430 770 -430 1000 {lab=VSS}
N -470 560 -490 560 {lab=X}
N -490 560 -490 740 {lab=X}
N -490 740 -470 740 {lab=X}
N -430 590 -430 710 {lab=XB}
N -430 650 -140 650 {lab=XB}
N -350 730 -350 650 {lab=XB}
N -350 790 -350 1000 {lab=VSS}
N -120 480 -140 480 {lab=XB}
N -140 480 -140 760 {lab=XB}
N -140 760 -120 760 {lab=XB}
N -80 450 -80 380 {lab=VDD}
N -80 510 -80 570 {lab=SM}
N -80 630 -80 680 {lab=S}
N -80 680 -80 730 {lab=S}
N -80 680 500 680 {lab=S}
N 80 730 80 680 {lab=S}
N -80 790 -80 1000 {lab=VSS}
N 80 790 80 1000 {lab=VSS}
N 280 680 280 760 {lab=S}
N 280 760 300 760 {lab=S}
N 500 680 500 760 {lab=S}
N 500 760 520 760 {lab=S}
N 340 790 340 1000 {lab=VSS}
N 560 790 560 1000 {lab=VSS}
N 780 450 780 380 {lab=VDD}
N 780 790 780 1000 {lab=VSS}
C {lab_pin.sym} -1000 300 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -1200 380 0 0 {name=l2 lab=VDD}
C {lab_wire.sym} -830 -40 0 0 {name=l3 lab=PC}
C {lab_wire.sym} -500 -120 0 0 {name=l4 lab=PC}
C {lab_wire.sym} -500 -240 0 0 {name=l5 lab=PG}
C {lab_wire.sym} -100 40 0 0 {name=l6 lab=PG}
C {lab_wire.sym} -500 100 0 0 {name=l7 lab=NG}
C {lab_wire.sym} -620 -180 0 0 {name=l8 lab=PA}
C {lab_wire.sym} -380 -180 0 0 {name=l9 lab=PB}
C {lab_wire.sym} 100 160 0 0 {name=l10 lab=NS}
C {lab_pin.sym} -980 -240 0 1 {name=l11 lab=PDB}
C {lab_pin.sym} -1020 -240 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -830 -240 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -620 -240 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -620 -120 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -380 -240 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -380 -120 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -870 100 0 0 {name=l18 lab=NG}
C {lab_pin.sym} -830 100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -620 100 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -380 100 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -220 100 0 0 {name=l25 lab=NG}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 180 100 0 0 {name=l27 lab=NG}
C {lab_pin.sym} -100 230 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 380 -240 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 380 -120 0 0 {name=l30 lab=PC}
C {lab_pin.sym} 420 -240 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 420 -120 0 1 {name=l32 lab=VDD}
C {lab_wire.sym} 420 -180 3 0 {name=l33 lab=PO0}
C {lab_pin.sym} 580 -240 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 580 -120 0 0 {name=l35 lab=PC}
C {lab_pin.sym} 620 -240 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 620 -120 0 1 {name=l37 lab=VDD}
C {lab_wire.sym} 620 -180 3 0 {name=l38 lab=PO1}
C {lab_pin.sym} 780 -240 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 780 -120 0 0 {name=l40 lab=PC}
C {lab_pin.sym} 820 -240 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 -120 0 1 {name=l42 lab=VDD}
C {lab_wire.sym} 820 -180 3 0 {name=l43 lab=PO2}
C {lab_pin.sym} 980 -240 0 0 {name=l44 lab=PG}
C {lab_pin.sym} 980 -120 0 0 {name=l45 lab=PC}
C {lab_pin.sym} 1020 -240 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1020 -120 0 1 {name=l47 lab=VDD}
C {lab_wire.sym} 1020 -180 3 0 {name=l48 lab=PO3}
C {lab_pin.sym} 1180 -240 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 1180 -120 0 0 {name=l50 lab=PC}
C {lab_pin.sym} 1220 -240 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l52 lab=VDD}
C {lab_wire.sym} 1220 -180 3 0 {name=l53 lab=PO4}
C {lab_pin.sym} 1380 -240 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 1380 -120 0 0 {name=l55 lab=PC}
C {lab_pin.sym} 1420 -240 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1420 -120 0 1 {name=l57 lab=VDD}
C {lab_wire.sym} 1420 -180 3 0 {name=l58 lab=PO5}
C {lab_pin.sym} 1580 -240 0 0 {name=l59 lab=PG}
C {lab_pin.sym} 1580 -120 0 0 {name=l60 lab=PC}
C {lab_pin.sym} 1620 -240 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1620 -120 0 1 {name=l62 lab=VDD}
C {lab_wire.sym} 1620 -180 3 0 {name=l63 lab=PO6}
C {lab_pin.sym} 1780 -240 0 0 {name=l64 lab=PG}
C {lab_pin.sym} 1780 -120 0 0 {name=l65 lab=PC}
C {lab_pin.sym} 1820 -240 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1820 -120 0 1 {name=l67 lab=VDD}
C {lab_wire.sym} 1820 -180 3 0 {name=l68 lab=PO7}
C {lab_pin.sym} 1980 -240 0 0 {name=l69 lab=PG}
C {lab_pin.sym} 1980 -120 0 0 {name=l70 lab=PC}
C {lab_pin.sym} 2020 -240 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2020 -120 0 1 {name=l72 lab=VDD}
C {lab_wire.sym} 2020 -180 3 0 {name=l73 lab=PO8}
C {lab_pin.sym} 2180 -240 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 2180 -120 0 0 {name=l75 lab=PC}
C {lab_pin.sym} 2220 -240 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 2220 -120 0 1 {name=l77 lab=VDD}
C {lab_wire.sym} 2220 -180 3 0 {name=l78 lab=PO9}
C {lab_pin.sym} 2380 -240 0 0 {name=l79 lab=PG}
C {lab_pin.sym} 2380 -120 0 0 {name=l80 lab=PC}
C {lab_pin.sym} 2420 -240 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2420 -120 0 1 {name=l82 lab=VDD}
C {lab_wire.sym} 2420 -180 3 0 {name=l83 lab=PO10}
C {lab_pin.sym} -920 460 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} -920 580 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} -880 460 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} -880 580 0 1 {name=l87 lab=VDD}
C {lab_wire.sym} -880 520 0 0 {name=l88 lab=XL1}
C {lab_pin.sym} -920 760 0 0 {name=l89 lab=NG}
C {lab_pin.sym} -760 760 0 0 {name=l90 lab=NG}
C {lab_pin.sym} -880 760 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} -720 760 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} -760 520 0 0 {name=l93 lab=PDB}
C {lab_pin.sym} -720 520 0 1 {name=l94 lab=VDD}
C {lab_wire.sym} -800 650 0 0 {name=l95 lab=X}
C {lab_pin.sym} -430 560 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} -430 740 0 1 {name=l97 lab=VSS}
C {lab_wire.sym} -250 650 0 0 {name=l98 lab=XB}
C {lab_pin.sym} -80 480 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} -40 600 0 1 {name=l100 lab=PD}
C {lab_pin.sym} -80 600 0 0 {name=l101 lab=VDD}
C {lab_wire.sym} -80 540 0 0 {name=l102 lab=SM}
C {lab_pin.sym} -80 760 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 120 760 0 1 {name=l104 lab=PD}
C {lab_pin.sym} 80 760 0 0 {name=l105 lab=VSS}
C {lab_wire.sym} 180 680 0 0 {name=l106 lab=S}
C {lab_pin.sym} 340 730 0 1 {name=l107 lab=PG}
C {lab_pin.sym} 340 760 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 560 730 0 1 {name=l109 lab=PC}
C {lab_pin.sym} 560 760 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 740 480 0 0 {name=l111 lab=PDB}
C {lab_pin.sym} 780 510 0 1 {name=l112 lab=PG}
C {lab_pin.sym} 780 480 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 740 760 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 780 730 0 1 {name=l115 lab=NG}
C {lab_pin.sym} 780 760 0 1 {name=l116 lab=VSS}
