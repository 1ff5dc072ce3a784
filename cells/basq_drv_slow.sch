v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_drv_slow: switch gate driver with slow turn-off edges} -500 -330 0 0 0.4 0.4 {}
T {Each output turns its switch half on fast and off slowly through a starved device.
The always-on pass gate M3, M4 delays N1D by about one inverter, so the two outputs leave together.
tg_charge compares this driver with basq_drv: the write switches use basq_drv.} -500 -290 0 0 0.25 0.25 {}
T {M1, M2: input stage,
light load on the bridge} -460 -210 0 0 0.2 0.2 {}
T {M3, M4: pass gate, always on,
matches the delay of M5, M6} -140 -210 0 0 0.2 0.2 {}
T {M8: W=2, fast turn-on
M7: L=4, starved, slow turn-off} 420 -110 0 0 0.2 0.2 {}
T {M5, M6: phase split} -260 470 0 0 0.2 0.2 {}
T {M10: L=2, starved, slow turn-off
M9: W=1, fast turn-on} 420 250 0 0 0.2 0.2 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=IN}
C {opin.sym} 600 0 0 0 {name=p2 lab=OUT}
C {opin.sym} 600 360 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -500 -140 0 1 {name=p4 lab=VDD}
C {iopin.sym} -500 500 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 60 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -300 -60 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 1 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 2 1 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -100 420 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M7 L=4.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M10 L=2.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -500 -140 400 -140 {lab=VDD}
N -280 -140 -280 -90 {lab=VDD}
N 320 -140 320 -90 {lab=VDD}
N -320 140 400 140 {lab=VSS}
N -280 140 -280 90 {lab=VSS}
N 320 140 320 90 {lab=VSS}
N -220 220 400 220 {lab=VDD}
N -80 220 -80 270 {lab=VDD}
N 320 220 320 270 {lab=VDD}
N -500 500 400 500 {lab=VSS}
N -80 500 -80 450 {lab=VSS}
N 320 500 320 450 {lab=VSS}
N -500 0 -340 0 {lab=IN}
N -340 -60 -340 60 {lab=IN}
N -340 -60 -320 -60 {lab=IN}
N -340 60 -320 60 {lab=IN}
N -280 -30 -280 30 {lab=N1}
N -280 0 -200 0 {lab=N1}
N -200 0 -200 -50 {lab=N1}
N -200 -50 120 -50 {lab=N1}
N -80 -50 -80 -30 {lab=N1}
N 120 -50 120 -30 {lab=N1}
N -80 30 -80 50 {lab=N1D}
N 120 30 120 50 {lab=N1D}
N -80 50 260 50 {lab=N1D}
N 260 -60 260 60 {lab=N1D}
N 260 -60 280 -60 {lab=N1D}
N 260 60 280 60 {lab=N1D}
N 320 -30 320 30 {lab=OUT}
N 320 0 600 0 {lab=OUT}
N -180 360 -140 360 {lab=N1}
N -140 300 -140 420 {lab=N1}
N -140 300 -120 300 {lab=N1}
N -140 420 -120 420 {lab=N1}
N -80 330 -80 390 {lab=N2}
N -80 360 260 360 {lab=N2}
N 260 300 260 420 {lab=N2}
N 260 300 280 300 {lab=N2}
N 260 420 280 420 {lab=N2}
N 320 330 320 390 {lab=OUTB}
N 320 360 600 360 {lab=OUTB}
C {lab_wire.sym} 0 -50 0 0 {name=l1 lab=N1}
C {lab_wire.sym} 200 50 0 0 {name=l2 lab=N1D}
C {lab_wire.sym} 100 360 0 0 {name=l3 lab=N2}
C {lab_pin.sym} -180 360 0 0 {name=l4 lab=N1}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 160 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -320 140 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -220 220 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -280 -60 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -80 300 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 300 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -280 60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 420 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 320 420 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l18 lab=VSS}
