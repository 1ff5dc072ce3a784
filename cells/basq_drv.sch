v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_drv: switch gate driver, true and complementary} -300 -330 0 0 0.4 0.4 {}
T {OUT comes through two inverters and OUTB through one, so OUTB would lead.
Its pull-down M5 is made longer so that OUT and OUTB cross near mid-rail.} -300 -290 0 0 0.25 0.25 {}
T {M1, M2: first inverter of the OUT path,
light load on the bridge} -300 -210 0 0 0.2 0.2 {}
T {M3, M4: half of the first cut (W=1, W=2),
for 0.09 to 0.16 ns edges into three basq_tg
gates (drv_edges)} 220 -110 0 0 0.2 0.2 {}
T {M6: as M4} 220 260 0 0 0.2 0.2 {}
T {M5: L=0.3, so that OUTB falls
no earlier than OUT rises} 220 410 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} 400 0 0 0 {name=p2 lab=OUT}
C {opin.sym} 400 360 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -300 -140 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 500 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -100 -60 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=M5 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -300 -140 200 -140 {lab=VDD}
N -80 -140 -80 -90 {lab=VDD}
N 120 -140 120 -90 {lab=VDD}
N -160 140 200 140 {lab=VSS}
N -80 140 -80 90 {lab=VSS}
N 120 140 120 90 {lab=VSS}
N -160 220 200 220 {lab=VDD}
N 120 220 120 270 {lab=VDD}
N -300 500 200 500 {lab=VSS}
N 120 500 120 450 {lab=VSS}
N -300 0 -140 0 {lab=IN}
N -140 -60 -140 60 {lab=IN}
N -140 -60 -120 -60 {lab=IN}
N -140 60 -120 60 {lab=IN}
N -200 0 -200 360 {lab=IN}
N -200 360 60 360 {lab=IN}
N 60 300 60 420 {lab=IN}
N 60 300 80 300 {lab=IN}
N 60 420 80 420 {lab=IN}
N -80 -30 -80 30 {lab=N1}
N -80 0 60 0 {lab=N1}
N 60 -60 60 60 {lab=N1}
N 60 -60 80 -60 {lab=N1}
N 60 60 80 60 {lab=N1}
N 120 -30 120 30 {lab=OUT}
N 120 0 400 0 {lab=OUT}
N 120 330 120 390 {lab=OUTB}
N 120 360 400 360 {lab=OUTB}
C {lab_wire.sym} -10 0 0 0 {name=l1 lab=N1}
C {lab_pin.sym} -160 140 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -160 220 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 120 -60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 120 300 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -80 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 120 420 0 1 {name=l9 lab=VSS}
