v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_tg_share: share switch of a reference block} -760 -520 0 0 0.4 0.4 {}
T {The devices of basq_tg as separate units (NMOS W=0.42 L=0.35, PMOS W=0.42 L=0.5): two units make
each main device and one unit each dummy, and each unit has its own source and drain, so A and B
carry equal junctions. Opened through basq_drv.} -760 -500 0 0 0.25 0.25 {}
T {M5, M6: one unit each side} -560 -320 0 0 0.2 0.2 {}
T {M2A, M2B: L=0.5, as basq_tg, for the off current
at ff, 85 C, 1.62 V while a held node is copied} -200 -380 0 0 0.2 0.2 {}
T {M1A, M1B: two units} -200 360 0 0 0.2 0.2 {}
T {M3, M4: one unit each side} -560 360 0 0 0.2 0.2 {}
C {iopin.sym} -760 -100 0 1 {name=p1 lab=A}
C {iopin.sym} 760 100 0 0 {name=p2 lab=B}
C {ipin.sym} -760 -420 0 0 {name=p3 lab=EN}
C {ipin.sym} -760 420 0 0 {name=p4 lab=ENB}
C {iopin.sym} -760 -460 0 1 {name=p5 lab=VDD}
C {iopin.sym} -760 460 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -200 2 1 {name=M5 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -200 2 1 {name=M2A L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -200 2 1 {name=M2B L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 2 1 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 200 0 0 {name=M3 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 200 0 0 {name=M1A L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 200 0 0 {name=M1B L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -760 -100 -700 -100 {lab=A}
N -700 -300 -700 100 {lab=A}
N -700 -300 140 -300 {lab=A}
N -140 -300 -140 -230 {lab=A}
N 140 -300 140 -230 {lab=A}
N -440 -300 -440 -230 {lab=A}
N -440 -170 -440 -150 {lab=A}
N -440 -150 -530 -150 {lab=A}
N -530 -150 -530 -300 {lab=A}
N -700 100 140 100 {lab=A}
N -140 100 -140 170 {lab=A}
N 140 100 140 170 {lab=A}
N -440 100 -440 170 {lab=A}
N -440 230 -440 250 {lab=A}
N -440 250 -530 250 {lab=A}
N -530 250 -530 100 {lab=A}
N -140 -170 -140 -100 {lab=B}
N 140 -170 140 -100 {lab=B}
N -140 -100 700 -100 {lab=B}
N 440 -170 440 -100 {lab=B}
N 440 -230 440 -250 {lab=B}
N 440 -250 350 -250 {lab=B}
N 350 -250 350 -100 {lab=B}
N -140 230 -140 300 {lab=B}
N 140 230 140 300 {lab=B}
N -140 300 700 300 {lab=B}
N 440 230 440 300 {lab=B}
N 440 170 440 150 {lab=B}
N 440 150 350 150 {lab=B}
N 350 150 350 300 {lab=B}
N 700 -100 700 300 {lab=B}
N 700 100 760 100 {lab=B}
N -760 -420 -680 -420 {lab=EN}
N -760 420 -680 420 {lab=ENB}
N -760 -460 -680 -460 {lab=VDD}
N -760 460 -680 460 {lab=VSS}
C {lab_pin.sym} -680 -420 0 1 {name=l1 lab=EN}
C {lab_pin.sym} -680 420 0 1 {name=l2 lab=ENB}
C {lab_pin.sym} -680 -460 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -680 460 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -480 -200 0 0 {name=l5 lab=EN}
C {lab_pin.sym} -180 -200 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 100 -200 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 400 -200 0 0 {name=l8 lab=EN}
C {lab_pin.sym} -480 200 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} -180 200 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 100 200 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 400 200 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} -440 -200 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -140 -200 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 140 -200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 440 -200 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -440 200 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -140 200 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 140 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=VSS}
