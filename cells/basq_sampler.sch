v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {basq_sampler: bootstrapped NMOS switch on the 2 pF hold capacitor} -800 -760 0 0 0.5 0.5 {}
T {track and hold control} 0 -680 0 0 0.3 0.3 {}
T {bootstrap: CBS0 charged to VDD in hold, stacked on VIN while tracking} -560 760 0 0 0.3 0.3 {}
T {switch, middle node held at VDD in hold} 1100 -300 0 0 0.3 0.3 {}
T {hold capacitor, 10 Cu} 1800 -120 0 0 0.3 0.3 {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=VIN}
C {opin.sym} 2640 0 0 0 {name=p2 lab=VS}
C {ipin.sym} -800 -470 0 0 {name=p3 lab=SAMPLE}
C {ipin.sym} -800 220 0 0 {name=p4 lab=SAMPLEB}
C {ipin.sym} -800 620 0 0 {name=p5 lab=PD}
C {ipin.sym} -800 -330 0 0 {name=p6 lab=PDB}
C {iopin.sym} -800 -640 0 0 {name=p7 lab=VDD}
C {iopin.sym} -800 820 0 0 {name=p8 lab=VSS}
N 0 -600 100 -600 {}
C {lab_pin.sym} 0 -600 0 0 {name=l1 lab=VDD}
N 100 -600 280 -600 {}
N 280 -600 460 -600 {}
N 460 -600 660 -600 {}
N 660 -600 900 -600 {}
N 900 -600 1080 -600 {}
N 0 -260 100 -260 {}
C {lab_pin.sym} 0 -260 0 0 {name=l2 lab=VSS}
N 100 -260 460 -260 {}
N 460 -260 540 -260 {}
N 540 -260 660 -260 {}
N 660 -260 740 -260 {}
N 740 -260 900 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -520 0 0 {name=T1PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 -520 120 -520 {}
C {lab_pin.sym} 120 -520 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 1 {name=T1PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 280 -520 260 -520 {}
C {lab_pin.sym} 260 -520 0 0 {name=l4 lab=VDD}
N 320 -520 340 -520 {}
C {lab_pin.sym} 340 -520 0 1 {name=l5 lab=PDB}
N 100 -600 100 -550 {}
N 280 -600 280 -550 {}
N 100 -490 100 -470 {}
N 100 -470 280 -470 {}
N 280 -470 280 -490 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -420 0 0 {name=T1NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 -420 120 -420 {}
C {lab_pin.sym} 120 -420 0 1 {name=l6 lab=VSS}
N 100 -470 100 -450 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -330 0 0 {name=T1NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 -330 120 -330 {}
C {lab_pin.sym} 120 -330 0 1 {name=l7 lab=VSS}
N 100 -390 100 -360 {}
C {lab_wire.sym} 100 -360 0 0 {name=l8 lab=T1M}
N 100 -300 100 -260 {}
N -800 -470 60 -470 {}
N 60 -520 60 -470 {}
N 60 -470 60 -420 {}
N -800 -330 60 -330 {}
T {T1: NAND, TRB low while tracking} 140 -400 0 0 0.15 0.15 {}
N 280 -470 420 -470 {}
C {lab_wire.sym} 360 -470 0 0 {name=l9 lab=TRB}
C {sky130_fd_pr/pfet_01v8.sym} 440 -530 0 0 {name=D1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 460 -530 480 -530 {}
C {lab_pin.sym} 480 -530 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 -410 0 0 {name=D1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 460 -410 480 -410 {}
C {lab_pin.sym} 480 -410 0 1 {name=l11 lab=VSS}
N 460 -600 460 -560 {}
N 460 -500 460 -470 {}
N 460 -470 460 -440 {}
N 460 -380 460 -260 {}
N 420 -530 420 -470 {}
N 420 -470 420 -410 {}
N 460 -470 540 -470 {}
N 540 -470 620 -470 {}
C {lab_wire.sym} 540 -470 0 0 {name=l12 lab=DL1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -410 0 0 {name=CD1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 540 -470 540 -440 {}
N 540 -380 540 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -530 0 0 {name=D2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 -530 680 -530 {}
C {lab_pin.sym} 680 -530 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -410 0 0 {name=D2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 -410 680 -410 {}
C {lab_pin.sym} 680 -410 0 1 {name=l14 lab=VSS}
N 660 -600 660 -560 {}
N 660 -500 660 -470 {}
N 660 -470 660 -440 {}
N 660 -380 660 -260 {}
N 620 -530 620 -470 {}
N 620 -470 620 -410 {}
N 660 -470 740 -470 {}
N 740 -470 790 -470 {}
C {lab_wire.sym} 740 -470 0 0 {name=l15 lab=DL2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -410 0 0 {name=CD2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 740 -470 740 -440 {}
N 740 -380 740 -260 {}
T {D1, D2: minimum inverters,
CD1, CD2 delay loads} 420 -330 0 0 0.15 0.15 {}
N 790 -470 790 -530 {}
N 790 -530 860 -530 {}
N 790 -470 790 -340 {}
N 790 -340 860 -340 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -530 0 0 {name=D3PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 -530 920 -530 {}
C {lab_pin.sym} 920 -530 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -530 0 1 {name=D3PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1080 -530 1060 -530 {}
C {lab_pin.sym} 1060 -530 0 0 {name=l17 lab=VDD}
N 1120 -530 1140 -530 {}
C {lab_pin.sym} 1140 -530 0 1 {name=l18 lab=TRB}
N 900 -600 900 -560 {}
N 1080 -600 1080 -560 {}
N 900 -500 900 -480 {}
N 900 -480 1080 -480 {}
N 1080 -480 1080 -500 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -430 0 0 {name=D3NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 -430 920 -430 {}
C {lab_pin.sym} 920 -430 0 1 {name=l19 lab=VSS}
N 860 -430 850 -430 {}
C {lab_pin.sym} 850 -430 0 0 {name=l20 lab=TRB}
N 900 -480 900 -460 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -340 0 0 {name=D3NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 -340 920 -340 {}
C {lab_pin.sym} 920 -340 0 1 {name=l21 lab=VSS}
N 900 -400 900 -370 {}
C {lab_wire.sym} 900 -370 0 0 {name=l22 lab=D3M}
N 900 -310 900 -260 {}
T {D3: NAND, MMG low late in hold,
high at once when tracking starts} 940 -400 0 0 0.15 0.15 {}
N 1080 -480 1200 -480 {}
C {lab_wire.sym} 1200 -480 0 0 {name=l23 lab=MMG}
N 1200 -480 1200 -90 {}
N 1200 -90 1260 -90 {}
N -800 0 -140 0 {}
N -140 0 1190 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 20 3 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1220 0 1220 -70 {}
C {lab_pin.sym} 1220 -70 0 0 {name=l24 lab=VSS}
N 1250 0 1300 0 {}
N 1300 0 1350 0 {}
C {lab_wire.sym} 1300 0 0 0 {name=l25 lab=MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 20 3 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1380 0 1380 -70 {}
C {lab_pin.sym} 1380 -70 0 1 {name=l26 lab=VSS}
T {MS1: minimum, little
coupling of VIN steps} 1120 120 0 0 0.15 0.15 {}
T {MS2: low Vt, minimum,
sets the pedestal} 1280 120 0 0 0.15 0.15 {}
N 1220 40 1220 60 {}
N 1220 60 1380 60 {}
N 1380 60 1380 40 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -90 0 0 {name=MM L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1300 -90 1320 -90 {}
C {lab_pin.sym} 1320 -90 0 1 {name=l27 lab=VDD}
N 1300 -60 1300 0 {}
N 1300 -150 1300 -120 {}
C {lab_wire.sym} 1300 -120 0 0 {name=l28 lab=MMS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -180 0 0 {name=MMP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1300 -180 1320 -180 {}
C {lab_pin.sym} 1320 -180 0 1 {name=l29 lab=VDD}
N 1260 -180 1240 -180 {}
C {lab_pin.sym} 1240 -180 0 0 {name=l30 lab=PD}
N 1300 -210 1300 -240 {}
C {lab_pin.sym} 1300 -240 0 1 {name=l31 lab=VDD}
T {MM: holds MID at VDD against VIN steps
MMP: no leakage path to VIN in power-down} 1420 -260 0 0 0.15 0.15 {}
N 1410 0 1420 0 {}
N 1420 0 1480 0 {}
N 1480 0 1640 0 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 90 0 1 {name=MSD L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1480 0 1480 60 {}
N 1480 120 1480 140 {}
N 1480 140 1420 140 {}
N 1420 140 1420 0 {}
N 1480 90 1460 90 {}
C {lab_pin.sym} 1460 90 0 0 {name=l33 lab=VSS}
N 1520 90 1540 90 {}
C {lab_pin.sym} 1540 90 0 1 {name=l34 lab=DL2}
T {MSD: dummy on VS, turns on late in hold and takes back
the pedestal of MS2; W trimmed on sampler_track} 1400 170 0 0 0.15 0.15 {}
N 1640 0 1740 0 {}
N 1740 0 1840 0 {}
N 1840 0 1940 0 {}
N 1940 0 2040 0 {}
N 2040 0 2140 0 {}
N 2140 0 2240 0 {}
N 2240 0 2340 0 {}
N 2340 0 2440 0 {}
N 2440 0 2540 0 {}
N 2540 0 2640 0 {}
N 1640 200 1740 200 {}
N 1740 200 1840 200 {}
N 1840 200 1940 200 {}
N 1940 200 2040 200 {}
N 2040 200 2140 200 {}
N 2140 200 2240 200 {}
N 2240 200 2340 200 {}
N 2340 200 2440 200 {}
N 2440 200 2540 200 {}
N 2540 200 2600 200 {}
C {lab_pin.sym} 2600 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 100 0 0 {name=CH0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 1640 0 1640 70 {}
N 1640 130 1640 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 100 0 0 {name=CH1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 1740 0 1740 70 {}
N 1740 130 1740 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 100 0 0 {name=CH2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 1840 0 1840 70 {}
N 1840 130 1840 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 100 0 0 {name=CH3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 1940 0 1940 70 {}
N 1940 130 1940 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 100 0 0 {name=CH4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 2040 0 2040 70 {}
N 2040 130 2040 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 100 0 0 {name=CH5 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 2140 0 2140 70 {}
N 2140 130 2140 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 100 0 0 {name=CH6 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 2240 0 2240 70 {}
N 2240 130 2240 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 100 0 0 {name=CH7 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 2340 0 2340 70 {}
N 2340 130 2340 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 100 0 0 {name=CH8 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 2440 0 2440 70 {}
N 2440 130 2440 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 100 0 0 {name=CH9 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 2540 0 2540 70 {}
N 2540 130 2540 200 {}
T {CH0 to CH9: one Cu each, 2 pF in all} 1800 240 0 0 0.15 0.15 {}
N -600 100 -460 100 {}
C {lab_pin.sym} -600 100 0 0 {name=l40 lab=VDD}
N -460 100 0 100 {}
N 0 100 240 100 {}
N -600 720 -460 720 {}
C {lab_pin.sym} -600 720 0 0 {name=l41 lab=VSS}
N -460 720 -320 720 {}
N -320 720 0 720 {}
N 0 720 800 720 {}
N 800 720 1000 720 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 220 0 0 {name=T2PA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -460 220 -440 220 {}
C {lab_pin.sym} -440 220 0 1 {name=l42 lab=VDD}
N -800 220 -500 220 {}
N -460 100 -460 190 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 310 0 0 {name=T2PB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -460 310 -440 310 {}
C {lab_pin.sym} -440 310 0 1 {name=l43 lab=VDD}
N -500 310 -520 310 {}
C {lab_pin.sym} -520 310 0 0 {name=l44 lab=PD}
N -460 250 -460 280 {}
C {lab_wire.sym} -460 280 0 0 {name=l45 lab=T2M}
N -460 340 -460 380 {}
N -460 380 -460 410 {}
N -460 380 -320 380 {}
N -320 380 -320 410 {}
N -320 380 -260 380 {}
C {lab_pin.sym} -260 380 0 1 {name=l46 lab=TR}
C {sky130_fd_pr/nfet_01v8.sym} -480 440 0 0 {name=T2NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -460 440 -440 440 {}
C {lab_pin.sym} -440 440 0 1 {name=l47 lab=VSS}
N -500 440 -520 440 {}
C {lab_pin.sym} -520 440 0 0 {name=l48 lab=SAMPLEB}
C {sky130_fd_pr/nfet_01v8.sym} -340 440 0 0 {name=T2NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -320 440 -300 440 {}
C {lab_pin.sym} -300 440 0 1 {name=l49 lab=VSS}
N -360 440 -380 440 {}
C {lab_pin.sym} -380 440 0 0 {name=l50 lab=PD}
N -460 470 -460 720 {}
N -320 470 -320 720 {}
T {T2: NOR, TR high while tracking,
PMOS stack 4x the NMOS} -560 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 230 0 0 {name=MCT L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 0 230 20 230 {}
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=NW}
N -40 230 -60 230 {}
C {lab_pin.sym} -60 230 0 0 {name=l52 lab=G}
N 0 100 0 200 {}
N 0 260 0 320 {}
T {MCT: weak, no dump
of CT while G falls} -120 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=CBS0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 0 320 0 420 {}
N 0 480 0 580 {}
T {CBS0: boost, one Cu} 40 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 640 0 0 {name=MCB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 0 640 20 640 {}
C {lab_pin.sym} 20 640 0 1 {name=l53 lab=VSS}
N -40 640 -60 640 {}
C {lab_pin.sym} -60 640 0 0 {name=l54 lab=DL2}
N 0 580 0 610 {}
N 0 670 0 720 {}
T {MCB: late on in hold,
late off in track} 60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 500 2 0 {name=MT1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -140 500 -160 500 {}
C {lab_pin.sym} -160 500 0 0 {name=l55 lab=VSS}
N -100 500 -80 500 {}
C {lab_pin.sym} -80 500 0 1 {name=l56 lab=G}
N -140 0 -140 470 {}
N -140 530 -140 580 {}
N -140 580 0 580 {}
T {MT1: low Vt,
boost is only 0.72 VDD} -260 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 170 0 0 {name=MW1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 240 170 260 170 {}
C {lab_pin.sym} 260 170 0 1 {name=l57 lab=NW}
N 200 170 180 170 {}
C {lab_pin.sym} 180 170 0 0 {name=l58 lab=CT}
N 240 100 240 140 {}
N 240 200 240 220 {}
N 240 220 380 220 {}
N 380 220 460 220 {}
C {lab_wire.sym} 380 220 0 0 {name=l59 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 360 170 0 0 {name=MW2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 380 170 400 170 {}
C {lab_pin.sym} 400 170 0 1 {name=l60 lab=NW}
N 340 170 320 170 {}
C {lab_pin.sym} 320 170 0 0 {name=l61 lab=VDD}
N 380 140 380 120 {}
C {lab_pin.sym} 380 120 0 1 {name=l62 lab=CT}
N 380 200 380 220 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 250 0 0 {name=CNW model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 280 0 1 {name=l63 lab=VSS}
T {switched well of the CT-side PMOS: MW1 ties it to VDD while CT is low,
MW2 to CT while boosted, CNW holds it while CT drops} 160 50 0 0 0.15 0.15 {}
N 0 320 600 320 {}
N 600 320 800 320 {}
C {lab_wire.sym} 600 320 0 0 {name=l64 lab=CT}
C {sky130_fd_pr/pfet_01v8.sym} 620 390 0 1 {name=MPC L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 600 390 580 390 {}
C {lab_pin.sym} 580 390 0 0 {name=l65 lab=NW}
N 640 390 660 390 {}
C {lab_pin.sym} 660 390 0 1 {name=l66 lab=G}
N 600 320 600 360 {}
N 600 420 600 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 390 0 0 {name=MT2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 800 390 820 390 {}
C {lab_pin.sym} 820 390 0 1 {name=l67 lab=NW}
N 800 320 800 360 {}
N 760 390 720 390 {}
N 720 390 720 450 {}
T {MT2: weak, G falls
before CT follows} 840 330 0 0 0.15 0.15 {}
T {MPC: turns MT2 off
as G falls, weak} 460 380 0 0 0.15 0.15 {}
N 260 450 400 450 {}
N 400 450 540 450 {}
N 540 450 600 450 {}
N 600 450 720 450 {}
C {lab_wire.sym} 400 450 0 0 {name=l68 lab=P}
C {sky130_fd_pr/nfet_01v8.sym} 240 510 0 0 {name=MNP1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 260 510 280 510 {}
C {lab_pin.sym} 280 510 0 1 {name=l69 lab=VSS}
N 220 510 200 510 {}
C {lab_pin.sym} 200 510 0 0 {name=l70 lab=TR}
N 260 450 260 480 {}
N 260 540 260 580 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 510 0 0 {name=MNP2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 400 510 420 510 {}
C {lab_pin.sym} 420 510 0 1 {name=l71 lab=VSS}
N 360 510 340 510 {}
C {lab_pin.sym} 340 510 0 0 {name=l72 lab=G}
N 400 450 400 480 {}
N 400 540 400 580 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 510 2 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 540 510 520 510 {}
C {lab_pin.sym} 520 510 0 0 {name=l73 lab=NW}
N 580 510 600 510 {}
C {lab_pin.sym} 600 510 0 1 {name=l74 lab=TRB}
N 540 450 540 480 {}
N 540 540 540 580 {}
N 0 580 260 580 {}
N 260 580 400 580 {}
N 400 580 540 580 {}
C {lab_wire.sym} 260 580 0 0 {name=l75 lab=CB}
T {MNP1: starts the boost, beats MPC
MNP2: holds P on VIN
MPP: pulls P to VIN when VIN is too high for MNP1} 200 620 0 0 0.15 0.15 {}
N 800 420 800 470 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 530 0 0 {name=MGC L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 800 530 820 530 {}
C {lab_pin.sym} 820 530 0 1 {name=l76 lab=VSS}
N 760 530 740 530 {}
C {lab_pin.sym} 740 530 0 0 {name=l77 lab=VDD}
N 800 470 800 500 {}
N 800 560 800 590 {}
C {lab_wire.sym} 800 590 0 0 {name=l78 lab=GC}
C {sky130_fd_pr/nfet_01v8.sym} 780 650 0 0 {name=MGD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 800 650 820 650 {}
C {lab_pin.sym} 820 650 0 1 {name=l79 lab=VSS}
N 760 650 740 650 {}
C {lab_pin.sym} 740 650 0 0 {name=l80 lab=TRB}
N 800 590 800 620 {}
N 800 680 800 720 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 560 0 1 {name=MGP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 560 880 560 {}
C {lab_pin.sym} 880 560 0 0 {name=l81 lab=VDD}
N 940 560 960 560 {}
C {lab_pin.sym} 960 560 0 1 {name=l82 lab=TRB}
N 900 530 900 510 {}
C {lab_pin.sym} 900 510 0 1 {name=l83 lab=VDD}
N 900 590 800 590 {}
T {MGC: cascode, Vds at most VIN
MGD: strong, fast turn-off
MGP: holds the cascode source at VDD} 840 660 0 0 0.15 0.15 {}
N 800 470 1000 470 {}
N 1000 470 1100 470 {}
C {lab_wire.sym} 1000 470 0 0 {name=l84 lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 530 0 0 {name=CG model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
N 1000 470 1000 500 {}
N 1000 560 1000 720 {}
T {CG: limits the boost
to 0.72 VDD, no overstress} 1040 520 0 0 0.15 0.15 {}
N 1100 470 1100 60 {}
N 1100 60 1220 60 {}
