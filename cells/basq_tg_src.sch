v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_tg_src: bus source and reference switch} -400 -440 0 0 0.4 0.4 {}
T {Both sides are driven, so the channel charge costs no accuracy and the gate has no dummies.
It is sized for the low overdrive near 0.9 V at slow_cold.} -400 -400 0 0 0.25 0.25 {}
T {M2: W=10 in five fingers keeps the gate
under 3 kOhm from 0.9 V up at ss} -150 130 0 0 0.2 0.2 {}
T {M1: short L and W=6 in three fingers
for overdrive near 0.85 V at ss} -150 190 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 1 {name=p1 lab=A}
C {iopin.sym} 400 100 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -300 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 260 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 0 0 1 {name=M1 L=0.15 W=6 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 0 2 1 {name=M2 L=0.35 W=10 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -400 -100 100 -100 {lab=A}
N -100 -100 -100 -30 {lab=A}
N 100 -100 100 -30 {lab=A}
N -100 100 400 100 {lab=B}
N -100 30 -100 100 {lab=B}
N 100 30 100 100 {lab=B}
N -400 160 -180 160 {lab=ENB}
N -180 160 -180 0 {lab=ENB}
N -180 0 -140 0 {lab=ENB}
N -400 -220 180 -220 {lab=EN}
N 180 -220 180 0 {lab=EN}
N 180 0 140 0 {lab=EN}
C {lab_pin.sym} -100 0 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=VSS}
