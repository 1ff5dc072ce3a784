v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_tg: write and share switch} -700 -440 0 0 0.4 0.4 {}
T {Each main device is two fingers of its dummies' unit, W=0.42, so a dummy holds exactly half
its channel in the same model bin. B, the node, takes the two outer stripes.
Opened through basq_drv: its fast edges split the channel charge about half and half,
and the dummies on both sides take it back.} -700 -400 0 0 0.25 0.25 {}
T {M5: one unit} -700 70 0 0 0.2 0.2 {}
T {M3: one unit} -440 70 0 0 0.2 0.2 {}
T {M2: two units; L=0.5 keeps the off current
low at ff, 85 C, 1.62 V (hold droop)} -150 130 0 0 0.2 0.2 {}
T {M1: two units} -150 190 0 0 0.2 0.2 {}
T {M4: one unit} 260 -170 0 0 0.2 0.2 {}
T {M6: one unit} 460 -170 0 0 0.2 0.2 {}
C {iopin.sym} -700 -100 0 1 {name=p1 lab=A}
C {iopin.sym} 700 100 0 0 {name=p2 lab=B}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=EN}
C {ipin.sym} -700 160 0 0 {name=p4 lab=ENB}
C {iopin.sym} -700 -300 0 1 {name=p5 lab=VDD}
C {iopin.sym} -700 260 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 0 0 1 {name=M1 L=0.35 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 0 2 1 {name=M2 L=0.5 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 0 0 0 {name=M3 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 0 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 0 2 1 {name=M5 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 0 2 1 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -700 -100 100 -100 {lab=A}
N -540 -100 -540 -30 {lab=A}
N -540 30 -540 50 {lab=A}
N -540 50 -630 50 {lab=A}
N -630 50 -630 -100 {lab=A}
N -340 -100 -340 -30 {lab=A}
N -340 30 -340 50 {lab=A}
N -340 50 -430 50 {lab=A}
N -430 50 -430 -100 {lab=A}
N -100 -100 -100 -30 {lab=A}
N 100 -100 100 -30 {lab=A}
N -100 100 700 100 {lab=B}
N -100 30 -100 100 {lab=B}
N 100 30 100 100 {lab=B}
N 360 100 360 30 {lab=B}
N 360 -30 360 -50 {lab=B}
N 360 -50 270 -50 {lab=B}
N 270 -50 270 100 {lab=B}
N 560 100 560 30 {lab=B}
N 560 -30 560 -50 {lab=B}
N 560 -50 470 -50 {lab=B}
N 470 -50 470 100 {lab=B}
N -700 160 -180 160 {lab=ENB}
N -180 160 -180 0 {lab=ENB}
N -180 0 -140 0 {lab=ENB}
N -700 -220 180 -220 {lab=EN}
N 180 -220 180 0 {lab=EN}
N 180 0 140 0 {lab=EN}
C {lab_pin.sym} -580 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 520 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -380 0 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} -540 0 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -100 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 560 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -340 0 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 100 0 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l10 lab=VSS}
