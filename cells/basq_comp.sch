v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_comp: auto-zeroed preamplifier, StrongARM latch, SR latch} -1300 -720 0 0 0.5 0.5 {}
T {GN switching: INP during AZ, floating until the sampling instant, INN after} -560 -520 0 0 0.25 0.25 {}
T {preamplifier} 240 -660 0 0 0.3 0.3 {}
T {offset storage} 720 -400 0 0 0.3 0.3 {}
T {StrongARM latch} 1460 -660 0 0 0.3 0.3 {}
T {SR latch} 2580 -660 0 0 0.3 0.3 {}
T {switch timing: EN closes after the sampler has opened, opens with AZ} -1180 620 0 0 0.25 0.25 {}
T {bias} -300 130 0 0 0.25 0.25 {}
C {ipin.sym} -1300 -130 0 0 {name=p1 lab=INP}
C {ipin.sym} -1300 -460 0 0 {name=p2 lab=INN}
C {ipin.sym} -1300 -560 0 0 {name=p3 lab=STROBE}
C {ipin.sym} -1300 150 0 0 {name=p4 lab=AZ}
C {ipin.sym} -1300 330 0 0 {name=p5 lab=AZB}
C {ipin.sym} -1300 240 0 0 {name=p12 lab=SAMPLEB}
C {opin.sym} 3040 -110 0 0 {name=p6 lab=OUT}
C {ipin.sym} -1300 20 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -1300 680 0 0 {name=p8 lab=PD}
C {ipin.sym} -1300 720 0 0 {name=p9 lab=PDB}
C {iopin.sym} -1300 -640 0 0 {name=p10 lab=VDD}
C {iopin.sym} -1300 780 0 0 {name=p11 lab=VSS}
N -1300 -130 -410 -130 {}
N -410 -130 -160 -130 {}
N -160 -130 -90 -130 {}
N -90 -130 40 -130 {}
N 40 -130 110 -130 {}
N 110 -130 160 -130 {}
N -1300 -460 -410 -460 {}
N -410 -460 -410 -430 {}
N -480 -430 -410 -430 {}
N -410 -430 -240 -430 {}
N -480 -430 -480 -410 {}
N -240 -430 -240 -410 {}
N -480 -350 -480 -320 {}
N -480 -320 -410 -320 {}
N -410 -320 -240 -320 {}
N -240 -320 -240 -350 {}
N -240 -320 -160 -320 {}
N -410 -320 -410 -270 {}
N -480 -250 -480 -270 {}
N -480 -270 -410 -270 {}
N -410 -270 -240 -270 {}
N -240 -270 -240 -250 {}
N -480 -190 -480 -170 {}
N -480 -170 -410 -170 {}
N -410 -170 -240 -170 {}
N -240 -170 -240 -190 {}
N -410 -170 -410 -130 {}
C {lab_pin.sym} -160 -320 0 1 {name=l1 lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} -500 -380 0 0 {name=MGD L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -520 -380 -540 -380 {}
C {lab_pin.sym} -540 -380 0 0 {name=l2 lab=ENB}
N -480 -380 -460 -380 {}
C {lab_pin.sym} -460 -380 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -380 2 0 {name=MGC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -200 -380 -180 -380 {}
C {lab_pin.sym} -180 -380 0 1 {name=l4 lab=EN}
N -240 -380 -260 -380 {}
C {lab_pin.sym} -260 -380 0 0 {name=l5 lab=VSS}
T {MGC, MGD: gate only,
no DC current} -140 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -220 0 0 {name=MGA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -520 -220 -540 -220 {}
C {lab_pin.sym} -540 -220 0 0 {name=l6 lab=A2}
N -480 -220 -460 -220 {}
C {lab_pin.sym} -460 -220 0 1 {name=l7 lab=VSS}
T {low Vt, bottom of span} -640 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -220 -220 2 0 {name=MGB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -200 -220 -180 -220 {}
C {lab_pin.sym} -180 -220 0 1 {name=l8 lab=A3}
N -240 -220 -260 -220 {}
C {lab_pin.sym} -260 -220 0 0 {name=l9 lab=VDD}
T {standard Vt, low leak
at fast_hot} -140 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -60 0 0 {name=MGAD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -160 -90 -160 -130 {}
N -160 -30 -160 -10 {}
N -160 -10 -90 -10 {}
N -90 -10 -90 -130 {}
N -200 -60 -220 -60 {}
C {lab_pin.sym} -220 -60 0 0 {name=l10 lab=A3}
N -160 -60 -140 -60 {}
C {lab_pin.sym} -140 -60 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 20 -60 0 0 {name=MGBD L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 40 -90 40 -130 {}
N 40 -30 40 -10 {}
N 40 -10 110 -10 {}
N 110 -10 110 -130 {}
N 0 -60 -20 -60 {}
C {lab_pin.sym} -20 -60 0 0 {name=l12 lab=A2}
N 40 -60 60 -60 {}
C {lab_pin.sym} 60 -60 0 1 {name=l13 lab=VDD}
T {MGAD, MGBD: half size,
take back the charge of MGA, MGB} -120 30 0 0 0.15 0.15 {}
N 140 -600 200 -600 {}
C {lab_pin.sym} 140 -600 0 0 {name=l14 lab=VDD}
N 200 -600 500 -600 {}
N 500 -600 1200 -600 {}
N 1200 -600 1400 -600 {}
N 1400 -600 1700 -600 {}
N 1700 -600 1900 -600 {}
N 1900 -600 2240 -600 {}
N 2240 -600 2380 -600 {}
N 2380 -600 2580 -600 {}
N 2580 -600 2800 -600 {}
N 200 -600 200 -490 {}
N 500 -600 500 -490 {}
C {sky130_fd_pr/res_high_po.sym} 200 -460 0 0 {name=RA W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
N 180 -460 160 -460 {}
C {lab_pin.sym} 160 -460 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -460 0 1 {name=RB W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
N 520 -460 540 -460 {}
C {lab_pin.sym} 540 -460 0 1 {name=l16 lab=VSS}
T {RA, RB: load, 0.35 V drop} 560 -520 0 0 0.15 0.15 {}
N 200 -430 200 -400 {}
N 200 -400 200 -350 {}
N 200 -350 200 -300 {}
N 200 -300 200 -250 {}
N 500 -430 500 -400 {}
N 500 -400 500 -350 {}
N 500 -350 500 -270 {}
N 500 -270 500 -250 {}
C {lab_wire.sym} 200 -300 0 0 {name=l17 lab=DA}
C {lab_wire.sym} 500 -270 0 0 {name=l18 lab=DB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -400 3 0 {name=CDA model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 200 -400 320 -400 {}
N 380 -400 500 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -350 1 0 {name=CDB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 200 -350 320 -350 {}
N 380 -350 500 -350 {}
T {CDA, CDB: 15 MHz, follows a share step
by the strobe, 0.13 mV noise; two, so the
plate parasitics match} 560 -420 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -220 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 160 -220 140 -220 {}
C {lab_pin.sym} 140 -220 0 0 {name=l19 lab=VDD}
N 200 -220 220 -220 {}
C {lab_pin.sym} 220 -220 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -220 0 1 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 540 -220 560 -220 {}
C {lab_pin.sym} 560 -220 0 1 {name=l21 lab=VDD}
N 500 -220 480 -220 {}
C {lab_pin.sym} 480 -220 0 0 {name=l22 lab=VSS}
T {M3, M4: cascode, blocks the latch kick;
standard Vt, keeps its drain-source
voltage at fast_hot} 580 -280 0 0 0.15 0.15 {}
N 200 -190 200 -160 {}
N 500 -190 500 -160 {}
C {lab_wire.sym} 200 -160 0 0 {name=l23 lab=CA1}
C {lab_wire.sym} 500 -160 0 0 {name=l24 lab=CB1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -130 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 200 -130 220 -130 {}
C {lab_pin.sym} 220 -130 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -130 0 1 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 540 -130 560 -130 {}
C {lab_pin.sym} 560 -130 0 1 {name=l26 lab=GN}
N 500 -130 480 -130 {}
C {lab_pin.sym} 480 -130 0 0 {name=l27 lab=VSS}
T {M1, M2: short and narrow, little gate charge} 580 -160 0 0 0.15 0.15 {}
N 200 -100 200 -70 {}
N 200 -70 350 -70 {}
N 350 -70 500 -70 {}
N 500 -70 500 -100 {}
N 350 -70 350 -40 {}
C {lab_wire.sym} 350 -70 0 0 {name=l28 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 330 -10 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 310 -10 290 -10 {}
C {lab_pin.sym} 290 -10 0 0 {name=l29 lab=PDB}
N 350 -10 370 -10 {}
C {lab_pin.sym} 370 -10 0 1 {name=l30 lab=VSS}
T {tail cut-off, wide for low drop} 420 -30 0 0 0.15 0.15 {}
N 350 20 350 50 {}
C {lab_wire.sym} 350 50 0 0 {name=l31 lab=TS}
C {sky130_fd_pr/nfet_01v8.sym} 330 80 0 0 {name=MB1 L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 350 80 370 80 {}
C {lab_pin.sym} 370 80 0 1 {name=l32 lab=VSS}
T {tail, twice the bias, 10 uA} 420 60 0 0 0.15 0.15 {}
N 350 110 350 160 {}
N -1300 20 -400 20 {}
N -400 20 -200 20 {}
N -200 20 -140 20 {}
N -400 50 -400 20 {}
N -200 50 -200 20 {}
N -140 20 -140 80 {}
N -160 80 -140 80 {}
N -140 80 310 80 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 80 0 1 {name=MB0 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -200 80 -220 80 {}
C {lab_pin.sym} -220 80 0 0 {name=l33 lab=VSS}
T {diode, sets the latch
reset level too} -120 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 80 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -440 80 -460 80 {}
C {lab_pin.sym} -460 80 0 0 {name=l34 lab=PD}
N -400 80 -380 80 {}
C {lab_pin.sym} -380 80 0 1 {name=l35 lab=VSS}
T {clamp} -460 110 0 0 0.15 0.15 {}
N -400 110 -400 160 {}
N -200 110 -200 160 {}
N -480 160 -400 160 {}
N -400 160 -200 160 {}
N -200 160 350 160 {}
C {lab_pin.sym} -480 160 0 0 {name=l36 lab=VSS}
N 200 -300 730 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -300 1 0 {name=CA model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 500 -270 680 -270 {}
N 680 -270 680 -100 {}
N 680 -100 730 -100 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 1 0 {name=CB model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
T {CA, CB: offset store, 200 fF,
top plate on the latch side} 720 -190 0 0 0.15 0.15 {}
N 790 -300 920 -300 {}
N 920 -300 1100 -300 {}
N 1100 -300 1360 -300 {}
C {lab_wire.sym} 920 -300 0 0 {name=l37 lab=LA}
N 790 -100 920 -100 {}
N 920 -100 1100 -100 {}
N 1100 -100 1880 -100 {}
N 1880 -100 1880 -300 {}
N 1880 -300 1740 -300 {}
C {lab_wire.sym} 920 -100 0 0 {name=l38 lab=LB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -230 0 0 {name=MRA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 920 -300 920 -260 {}
N 880 -230 860 -230 {}
C {lab_pin.sym} 860 -230 0 0 {name=l39 lab=AZ}
N 920 -230 940 -230 {}
C {lab_pin.sym} 940 -230 0 1 {name=l40 lab=VSS}
N 920 -200 920 -180 {}
C {lab_pin.sym} 920 -180 0 1 {name=l41 lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -230 0 0 {name=MKA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1100 -300 1100 -260 {}
N 1060 -230 1040 -230 {}
C {lab_pin.sym} 1040 -230 0 0 {name=l42 lab=PD}
N 1100 -230 1120 -230 {}
C {lab_pin.sym} 1120 -230 0 1 {name=l43 lab=VSS}
N 1100 -200 1100 -180 {}
C {lab_pin.sym} 1100 -180 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -30 0 0 {name=MRB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 920 -100 920 -60 {}
N 880 -30 860 -30 {}
C {lab_pin.sym} 860 -30 0 0 {name=l45 lab=AZ}
N 920 -30 940 -30 {}
C {lab_pin.sym} 940 -30 0 1 {name=l46 lab=VSS}
N 920 0 920 20 {}
C {lab_pin.sym} 920 20 0 1 {name=l47 lab=IBIAS}
T {MRA, MRB: minimum,
matched injection; low Vt,
so they pass IBIAS at slow_cold} 860 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -30 0 0 {name=MKB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1100 -100 1100 -60 {}
N 1060 -30 1040 -30 {}
C {lab_pin.sym} 1040 -30 0 0 {name=l48 lab=PD}
N 1100 -30 1120 -30 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l49 lab=VSS}
N 1100 0 1100 20 {}
C {lab_pin.sym} 1100 20 0 1 {name=l50 lab=VSS}
T {MKA, MKB: latch pair
off in power-down} 1060 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -300 0 0 {name=MLA L=0.5 W=32 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 -300 1420 -300 {}
C {lab_pin.sym} 1420 -300 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -300 0 1 {name=MLB L=0.5 W=32 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1700 -300 1680 -300 {}
C {lab_pin.sym} 1680 -300 0 0 {name=l52 lab=VSS}
T {MLA, MLB: area for offset,
wide for speed; MLT: tail for that pair} 1460 -70 0 0 0.15 0.15 {}
N 1400 -270 1400 -240 {}
N 1400 -240 1550 -240 {}
N 1550 -240 1700 -240 {}
N 1700 -240 1700 -270 {}
N 1550 -240 1550 -210 {}
C {lab_wire.sym} 1550 -240 0 0 {name=l53 lab=SL}
C {sky130_fd_pr/nfet_01v8.sym} 1530 -180 0 0 {name=MLT L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1510 -180 1490 -180 {}
C {lab_pin.sym} 1490 -180 0 0 {name=l54 lab=STROBE}
N 1550 -180 1570 -180 {}
C {lab_pin.sym} 1570 -180 0 1 {name=l55 lab=VSS}
N 1550 -150 1550 -130 {}
C {lab_pin.sym} 1550 -130 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -390 0 1 {name=MNA L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 -390 1380 -390 {}
C {lab_pin.sym} 1380 -390 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -390 0 0 {name=MNB L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1700 -390 1720 -390 {}
C {lab_pin.sym} 1720 -390 0 1 {name=l58 lab=VSS}
N 1400 -360 1400 -350 {}
N 1400 -350 1400 -330 {}
N 1700 -360 1700 -350 {}
N 1700 -350 1700 -330 {}
C {lab_wire.sym} 1400 -350 0 0 {name=l59 lab=XA}
C {lab_wire.sym} 1700 -350 0 0 {name=l60 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -510 0 1 {name=MPA L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 -510 1380 -510 {}
C {lab_pin.sym} 1380 -510 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -510 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1700 -510 1720 -510 {}
C {lab_pin.sym} 1720 -510 0 1 {name=l62 lab=VDD}
T {MPA, MPB, MNA, MNB:
L = 0.5, regeneration} 1480 -580 0 0 0.15 0.15 {}
N 1400 -600 1400 -540 {}
N 1700 -600 1700 -540 {}
N 1400 -480 1400 -460 {}
N 1400 -460 1400 -420 {}
N 1700 -480 1700 -440 {}
N 1700 -440 1700 -420 {}
N 1440 -510 1440 -440 {}
N 1440 -440 1440 -390 {}
N 1660 -510 1660 -460 {}
N 1660 -460 1660 -390 {}
N 1200 -460 1400 -460 {}
N 1400 -460 1660 -460 {}
N 1700 -440 1440 -440 {}
N 1900 -440 1700 -440 {}
C {lab_wire.sym} 1400 -460 0 0 {name=l63 lab=QA}
C {lab_wire.sym} 1900 -440 0 0 {name=l64 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -510 0 0 {name=MRQA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1160 -510 1140 -510 {}
C {lab_pin.sym} 1140 -510 0 0 {name=l65 lab=STROBE}
N 1200 -510 1220 -510 {}
C {lab_pin.sym} 1220 -510 0 1 {name=l66 lab=VDD}
N 1200 -600 1200 -540 {}
N 1200 -480 1200 -460 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -380 0 0 {name=MRXA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1160 -380 1140 -380 {}
C {lab_pin.sym} 1140 -380 0 0 {name=l67 lab=STROBE}
N 1200 -380 1220 -380 {}
C {lab_pin.sym} 1220 -380 0 1 {name=l68 lab=VDD}
N 1200 -410 1200 -430 {}
C {lab_pin.sym} 1200 -430 0 0 {name=l69 lab=VDD}
N 1200 -350 1400 -350 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -510 0 1 {name=MRQB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1940 -510 1960 -510 {}
C {lab_pin.sym} 1960 -510 0 1 {name=l70 lab=STROBE}
N 1900 -510 1880 -510 {}
C {lab_pin.sym} 1880 -510 0 0 {name=l71 lab=VDD}
N 1900 -600 1900 -540 {}
N 1900 -480 1900 -440 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -380 0 1 {name=MRXB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1940 -380 1960 -380 {}
C {lab_pin.sym} 1960 -380 0 1 {name=l72 lab=STROBE}
N 1900 -380 1880 -380 {}
C {lab_pin.sym} 1880 -380 0 0 {name=l73 lab=VDD}
N 1900 -410 1900 -430 {}
C {lab_pin.sym} 1900 -430 0 1 {name=l74 lab=VDD}
N 1900 -350 1700 -350 {}
T {MRQA, MRQB, MRXA, MRXB:
minimum precharge} 1180 -680 0 0 0.15 0.15 {}
N 1660 -460 2200 -460 {}
N 1900 -440 2100 -440 {}
N 2100 -440 2100 -200 {}
N 2100 -200 2200 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -520 0 0 {name=BA1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2240 -520 2260 -520 {}
C {lab_pin.sym} 2260 -520 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -400 0 0 {name=BA1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2240 -400 2260 -400 {}
C {lab_pin.sym} 2260 -400 0 1 {name=l76 lab=VSS}
N 2240 -600 2240 -550 {}
N 2240 -490 2240 -460 {}
N 2240 -460 2240 -430 {}
N 2200 -520 2200 -460 {}
N 2200 -460 2200 -400 {}
N 2240 -370 2240 -350 {}
C {lab_pin.sym} 2240 -350 0 1 {name=l77 lab=VSS}
C {lab_wire.sym} 2240 -460 0 0 {name=l78 lab=QA1}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -520 0 0 {name=BA2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2380 -520 2400 -520 {}
C {lab_pin.sym} 2400 -520 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -400 0 0 {name=BA2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2380 -400 2400 -400 {}
C {lab_pin.sym} 2400 -400 0 1 {name=l80 lab=VSS}
N 2240 -460 2340 -460 {}
N 2380 -600 2380 -550 {}
N 2380 -490 2380 -460 {}
N 2380 -460 2380 -430 {}
N 2340 -520 2340 -460 {}
N 2340 -460 2340 -400 {}
N 2380 -370 2380 -350 {}
C {lab_pin.sym} 2380 -350 0 1 {name=l81 lab=VSS}
C {lab_wire.sym} 2380 -460 0 0 {name=l82 lab=QA2}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -260 0 0 {name=BB1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2240 -260 2260 -260 {}
C {lab_pin.sym} 2260 -260 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -140 0 0 {name=BB1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2240 -140 2260 -140 {}
C {lab_pin.sym} 2260 -140 0 1 {name=l84 lab=VSS}
N 2240 -290 2240 -310 {}
C {lab_pin.sym} 2240 -310 0 1 {name=l85 lab=VDD}
N 2240 -230 2240 -200 {}
N 2240 -200 2240 -170 {}
N 2200 -260 2200 -200 {}
N 2200 -200 2200 -140 {}
N 2240 -110 2240 -90 {}
C {lab_pin.sym} 2240 -90 0 1 {name=l86 lab=VSS}
C {lab_wire.sym} 2240 -200 0 0 {name=l87 lab=QB1}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -260 0 0 {name=BB2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2380 -260 2400 -260 {}
C {lab_pin.sym} 2400 -260 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -140 0 0 {name=BB2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2380 -140 2400 -140 {}
C {lab_pin.sym} 2400 -140 0 1 {name=l89 lab=VSS}
N 2240 -200 2340 -200 {}
N 2380 -290 2380 -310 {}
C {lab_pin.sym} 2380 -310 0 1 {name=l90 lab=VDD}
N 2380 -230 2380 -200 {}
N 2380 -200 2380 -170 {}
N 2340 -260 2340 -200 {}
N 2340 -200 2340 -140 {}
N 2380 -110 2380 -90 {}
C {lab_pin.sym} 2380 -90 0 1 {name=l91 lab=VSS}
C {lab_wire.sym} 2380 -200 0 0 {name=l92 lab=QB2}
T {two minimum inverters a side: equal load
on QA and QB whatever the SR state} 2120 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -520 0 0 {name=S2PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2580 -520 2600 -520 {}
C {lab_pin.sym} 2600 -520 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -520 0 1 {name=S2PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2800 -520 2780 -520 {}
C {lab_pin.sym} 2780 -520 0 0 {name=l94 lab=VDD}
N 2580 -600 2580 -550 {}
N 2800 -600 2800 -550 {}
N 2580 -490 2580 -470 {}
N 2580 -470 2800 -470 {}
N 2800 -470 2800 -490 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -420 0 0 {name=S2NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2580 -420 2600 -420 {}
C {lab_pin.sym} 2600 -420 0 1 {name=l95 lab=VSS}
N 2580 -470 2580 -450 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -330 0 1 {name=S2NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2580 -330 2560 -330 {}
C {lab_pin.sym} 2560 -330 0 0 {name=l96 lab=VSS}
N 2580 -390 2580 -360 {}
C {lab_wire.sym} 2580 -360 0 0 {name=l97 lab=S2M}
N 2580 -300 2580 -280 {}
C {lab_pin.sym} 2580 -280 0 1 {name=l98 lab=VSS}
N 2380 -460 2540 -460 {}
N 2540 -520 2540 -460 {}
N 2540 -460 2540 -420 {}
C {lab_wire.sym} 2800 -470 0 0 {name=l99 lab=QBAR}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -160 0 0 {name=S1PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2580 -160 2600 -160 {}
C {lab_pin.sym} 2600 -160 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -160 0 1 {name=S1PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2800 -160 2780 -160 {}
C {lab_pin.sym} 2780 -160 0 0 {name=l101 lab=VDD}
N 2580 -190 2580 -220 {}
C {lab_pin.sym} 2580 -220 0 1 {name=l102 lab=VDD}
N 2800 -190 2800 -220 {}
C {lab_pin.sym} 2800 -220 0 0 {name=l103 lab=VDD}
N 2580 -130 2580 -110 {}
N 2580 -110 2800 -110 {}
N 2800 -110 2800 -130 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -60 0 0 {name=S1NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2580 -60 2600 -60 {}
C {lab_pin.sym} 2600 -60 0 1 {name=l104 lab=VSS}
N 2580 -110 2580 -90 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 30 0 1 {name=S1NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2580 30 2560 30 {}
C {lab_pin.sym} 2560 30 0 0 {name=l105 lab=VSS}
N 2580 -30 2580 0 {}
C {lab_wire.sym} 2580 0 0 0 {name=l106 lab=S1M}
N 2580 60 2580 80 {}
C {lab_pin.sym} 2580 80 0 1 {name=l107 lab=VSS}
N 2380 -200 2460 -200 {}
N 2460 -200 2460 -160 {}
N 2460 -160 2540 -160 {}
N 2540 -160 2540 -60 {}
T {NAND gates, minimum} 2620 110 0 0 0.15 0.15 {}
N 2800 -110 2900 -110 {}
N 2900 -110 3040 -110 {}
N 2900 -110 2900 -330 {}
N 2900 -330 2900 -520 {}
N 2900 -520 2840 -520 {}
N 2900 -330 2620 -330 {}
N 2800 -470 2860 -470 {}
N 2860 -470 2860 -160 {}
N 2860 -160 2840 -160 {}
N 2860 -160 2860 30 {}
N 2860 30 2620 30 {}
N -1300 330 -1160 330 {}
N -1300 150 -740 150 {}
N -1180 200 -1120 200 {}
C {lab_pin.sym} -1180 200 0 0 {name=l108 lab=VDD}
N -1120 200 -980 200 {}
N -980 200 -840 200 {}
N -840 200 -680 200 {}
N -680 200 -400 200 {}
N -1180 560 -1120 560 {}
C {lab_pin.sym} -1180 560 0 0 {name=l109 lab=VSS}
N -1120 560 -980 560 {}
N -980 560 -840 560 {}
N -840 560 -680 560 {}
N -680 560 -540 560 {}
N -540 560 -400 560 {}
C {sky130_fd_pr/pfet_01v8.sym} -1140 270 0 0 {name=I2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1120 270 -1100 270 {}
C {lab_pin.sym} -1100 270 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1140 390 0 0 {name=I2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -1120 390 -1100 390 {}
C {lab_pin.sym} -1100 390 0 1 {name=l111 lab=VSS}
N -1120 200 -1120 240 {}
N -1120 300 -1120 330 {}
N -1120 330 -1120 360 {}
N -1120 420 -1120 560 {}
N -1160 270 -1160 330 {}
N -1160 330 -1160 390 {}
N -1120 330 -1070 330 {}
N -1070 330 -1020 330 {}
C {lab_wire.sym} -1070 330 0 0 {name=l112 lab=A2}
C {sky130_fd_pr/pfet_01v8.sym} -1000 270 0 0 {name=I3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -980 270 -960 270 {}
C {lab_pin.sym} -960 270 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 390 0 0 {name=I3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -980 390 -960 390 {}
C {lab_pin.sym} -960 390 0 1 {name=l114 lab=VSS}
N -980 200 -980 240 {}
N -980 300 -980 330 {}
N -980 330 -980 360 {}
N -980 420 -980 560 {}
N -1020 270 -1020 330 {}
N -1020 330 -1020 390 {}
N -980 330 -960 330 {}
N -880 330 -900 330 {}
C {lab_pin.sym} -900 330 0 0 {name=l128 lab=SAMPLEB}
C {lab_wire.sym} -960 330 0 0 {name=l115 lab=A3}
C {sky130_fd_pr/pfet_01v8.sym} -860 270 0 0 {name=I4P L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -840 270 -820 270 {}
C {lab_pin.sym} -820 270 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -860 390 0 0 {name=I4N L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -840 390 -820 390 {}
C {lab_pin.sym} -820 390 0 1 {name=l117 lab=VSS}
N -840 200 -840 240 {}
N -840 300 -840 330 {}
N -840 330 -840 360 {}
N -840 420 -840 440 {}
N -840 440 -840 560 {}
N -880 270 -880 330 {}
N -880 330 -880 390 {}
T {I2, I3, I6: minimum inverters} -1180 480 0 0 0.15 0.15 {}
N -840 330 -800 330 {}
N -800 330 -760 330 {}
N -760 330 -720 330 {}
C {lab_wire.sym} -800 330 0 0 {name=l118 lab=A4}
N -760 330 -760 440 {}
N -760 440 -760 520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -790 440 1 0 {name=CA4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N -820 440 -840 440 {}
T {I4, CA4: long channel and a load, so GN
reaches INN about 2 ns after the sampling instant} -1000 580 0 0 0.15 0.15 {}
N -760 520 -600 520 {}
N -600 520 -600 450 {}
N -600 450 -580 450 {}
N -740 150 -740 250 {}
N -740 250 -720 250 {}
N -740 250 -740 450 {}
N -740 450 -720 450 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 250 0 0 {name=N5PA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 250 -660 250 {}
C {lab_pin.sym} -660 250 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -700 330 0 0 {name=N5PB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 330 -660 330 {}
C {lab_pin.sym} -660 330 0 1 {name=l120 lab=VDD}
N -680 200 -680 220 {}
N -680 280 -680 300 {}
C {lab_wire.sym} -680 300 0 0 {name=l121 lab=EN1}
N -680 360 -680 400 {}
N -680 400 -680 420 {}
N -680 400 -540 400 {}
N -540 400 -540 420 {}
N -540 400 -490 400 {}
N -490 400 -440 400 {}
C {lab_wire.sym} -490 400 0 0 {name=l122 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} -700 450 0 0 {name=N5NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 450 -660 450 {}
C {lab_pin.sym} -660 450 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 450 0 0 {name=N5NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -540 450 -520 450 {}
C {lab_pin.sym} -520 450 0 1 {name=l124 lab=VSS}
N -680 480 -680 560 {}
N -540 480 -540 560 {}
T {NOR: PMOS stack 4x the NMOS,
opens at once, closes late} -760 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 340 0 0 {name=I6P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -400 340 -380 340 {}
C {lab_pin.sym} -380 340 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -420 460 0 0 {name=I6N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -400 460 -380 460 {}
C {lab_pin.sym} -380 460 0 1 {name=l126 lab=VSS}
N -400 200 -400 310 {}
N -400 370 -400 400 {}
N -400 400 -400 430 {}
N -400 490 -400 560 {}
N -440 340 -440 400 {}
N -440 400 -440 460 {}
N -400 400 -340 400 {}
C {lab_pin.sym} -340 400 0 1 {name=l127 lab=ENB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 -50 0 0 {name=MGAE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -660 -50 -680 -50 {}
C {lab_pin.sym} -680 -50 0 0 {name=l129 lab=A3}
N -620 -50 -600 -50 {}
C {lab_pin.sym} -600 -50 0 1 {name=l130 lab=VSS}
N -620 -80 -620 -100 {}
N -620 -100 -540 -100 {}
N -620 -20 -620 0 {}
N -620 0 -540 0 {}
N -540 0 -540 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -50 0 0 {name=MGBE L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -440 -50 -460 -50 {}
C {lab_pin.sym} -460 -50 0 0 {name=l131 lab=A2}
N -400 -50 -380 -50 {}
C {lab_pin.sym} -380 -50 0 1 {name=l132 lab=VDD}
N -540 -100 -400 -100 {}
N -400 -80 -400 -100 {}
N -400 -100 -340 -100 {}
N -340 -100 -340 0 {}
N -340 0 -400 0 {}
N -400 0 -400 -20 {}
N -340 -100 -300 -100 {}
C {lab_pin.sym} -300 -100 0 1 {name=l133 lab=GN}
T {MGAE, MGBE: half size on GN, hold GN at VS
while it floats until the sampling instant} -700 40 0 0 0.15 0.15 {}
