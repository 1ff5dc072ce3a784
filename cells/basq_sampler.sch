v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen/gen_basq_sampler.py} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 80 0 0 {name=p2 lab=VS}
C {ipin.sym} -400 120 0 0 {name=p3 lab=SAMPLE}
C {ipin.sym} -400 160 0 0 {name=p4 lab=SAMPLEB}
C {ipin.sym} -400 200 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 240 0 0 {name=p6 lab=PDB}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
T {track off} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=T1PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TRB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAMPLE}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {track off} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=T1PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=TRB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PDB}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {track off} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=T1NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=TRB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SAMPLE}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=T1M}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {track off} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=T1NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=T1M}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {track on} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=T2PA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=T2M}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=SAMPLEB}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {track on} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=T2PB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=TR}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=T2M}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {track on} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=T2NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=TR}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=SAMPLEB}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {track on} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=T2NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=TR}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {minimum, loaded for delay} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=D1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 280 0 1 {name=l33 lab=DL1}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=TRB}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VDD}
T {minimum, loaded for delay} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=D1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 220 0 1 {name=l37 lab=DL1}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=TRB}
C {lab_pin.sym} 320 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l40 lab=VSS}
T {minimum, loaded for delay} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=D2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 280 0 1 {name=l41 lab=DL2}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=DL1}
C {lab_pin.sym} 620 220 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=VDD}
T {minimum, loaded for delay} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=D2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 220 0 1 {name=l45 lab=DL2}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=DL1}
C {lab_pin.sym} 920 280 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l48 lab=VSS}
T {delay load} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=CD1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l49 lab=DL1}
C {lab_pin.sym} 1200 280 0 1 {name=l50 lab=VSS}
T {delay load} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=CD2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l51 lab=DL2}
C {lab_pin.sym} 1500 280 0 1 {name=l52 lab=VSS}
T {late in hold, early off} 1840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=D3PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 280 0 1 {name=l53 lab=MMG}
C {lab_pin.sym} 1780 250 0 0 {name=l54 lab=TRB}
C {lab_pin.sym} 1820 220 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l56 lab=VDD}
T {late in hold, early off} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=D3PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 280 0 1 {name=l57 lab=MMG}
C {lab_pin.sym} 2080 250 0 0 {name=l58 lab=DL2}
C {lab_pin.sym} 2120 220 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2120 250 0 1 {name=l60 lab=VDD}
T {late in hold, early off} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=D3NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l61 lab=MMG}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=TRB}
C {lab_pin.sym} 20 530 0 1 {name=l63 lab=D3M}
C {lab_pin.sym} 20 500 0 1 {name=l64 lab=VSS}
T {late in hold, early off} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=D3NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 470 0 1 {name=l65 lab=D3M}
C {lab_pin.sym} 280 500 0 0 {name=l66 lab=DL2}
C {lab_pin.sym} 320 530 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l68 lab=VSS}
T {boost, one Cu} 640 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CBS0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l69 lab=CT}
C {lab_pin.sym} 600 530 0 1 {name=l70 lab=CB}
T {limits boost to 0.72 VDD, no overstress} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CG model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l71 lab=G}
C {lab_pin.sym} 900 530 0 1 {name=l72 lab=VSS}
T {weak, no dump of CT while G falls} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MCT L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 530 0 1 {name=l73 lab=CT}
C {lab_pin.sym} 1180 500 0 0 {name=l74 lab=G}
C {lab_pin.sym} 1220 470 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l76 lab=NW}
T {well to VDD while CT is low} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MW1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 530 0 1 {name=l77 lab=NW}
C {lab_pin.sym} 1480 500 0 0 {name=l78 lab=CT}
C {lab_pin.sym} 1520 470 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1520 500 0 1 {name=l80 lab=NW}
T {holds the well while CT drops} 1840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CNW model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l81 lab=NW}
C {lab_pin.sym} 1800 530 0 1 {name=l82 lab=VSS}
T {well to CT while boosted} 2140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MW2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 530 0 1 {name=l83 lab=NW}
C {lab_pin.sym} 2080 500 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 2120 470 0 1 {name=l85 lab=CT}
C {lab_pin.sym} 2120 500 0 1 {name=l86 lab=NW}
T {late on in hold, late off in track} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MCB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 720 0 1 {name=l87 lab=CB}
C {lab_pin.sym} -20 750 0 0 {name=l88 lab=DL2}
C {lab_pin.sym} 20 780 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l90 lab=VSS}
T {low Vt, boost is only 0.72 VDD} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 750 0 0 {name=MT1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 720 0 1 {name=l91 lab=CB}
C {lab_pin.sym} 280 750 0 0 {name=l92 lab=G}
C {lab_pin.sym} 320 780 0 1 {name=l93 lab=VIN}
C {lab_pin.sym} 320 750 0 1 {name=l94 lab=VSS}
T {weak, G falls before CT follows} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MT2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 780 0 1 {name=l95 lab=G}
C {lab_pin.sym} 580 750 0 0 {name=l96 lab=P}
C {lab_pin.sym} 620 720 0 1 {name=l97 lab=CT}
C {lab_pin.sym} 620 750 0 1 {name=l98 lab=NW}
T {turns MT2 off as G falls, weak} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MPC L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 780 0 1 {name=l99 lab=P}
C {lab_pin.sym} 880 750 0 0 {name=l100 lab=G}
C {lab_pin.sym} 920 720 0 1 {name=l101 lab=CT}
C {lab_pin.sym} 920 750 0 1 {name=l102 lab=NW}
T {starts the boost, beats MPC} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MNP1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 720 0 1 {name=l103 lab=P}
C {lab_pin.sym} 1180 750 0 0 {name=l104 lab=TR}
C {lab_pin.sym} 1220 780 0 1 {name=l105 lab=CB}
C {lab_pin.sym} 1220 750 0 1 {name=l106 lab=VSS}
T {holds P on VIN} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MNP2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 720 0 1 {name=l107 lab=P}
C {lab_pin.sym} 1480 750 0 0 {name=l108 lab=G}
C {lab_pin.sym} 1520 780 0 1 {name=l109 lab=CB}
C {lab_pin.sym} 1520 750 0 1 {name=l110 lab=VSS}
T {pulls P to VIN when VIN is too high for MNP1} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 780 0 1 {name=l111 lab=P}
C {lab_pin.sym} 1780 750 0 0 {name=l112 lab=TRB}
C {lab_pin.sym} 1820 720 0 1 {name=l113 lab=CB}
C {lab_pin.sym} 1820 750 0 1 {name=l114 lab=NW}
T {cascode, Vds at most VIN} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MGC L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 720 0 1 {name=l115 lab=G}
C {lab_pin.sym} 2080 750 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 2120 780 0 1 {name=l117 lab=GC}
C {lab_pin.sym} 2120 750 0 1 {name=l118 lab=VSS}
T {strong, fast turn-off} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MGD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l119 lab=GC}
C {lab_pin.sym} -20 1000 0 0 {name=l120 lab=TRB}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l122 lab=VSS}
T {holds cascode source at VDD} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MGP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1030 0 1 {name=l123 lab=GC}
C {lab_pin.sym} 280 1000 0 0 {name=l124 lab=TRB}
C {lab_pin.sym} 320 970 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 320 1000 0 1 {name=l126 lab=VDD}
T {minimum, little coupling of VIN steps} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l127 lab=VIN}
C {lab_pin.sym} 580 1000 0 0 {name=l128 lab=G}
C {lab_pin.sym} 620 1030 0 1 {name=l129 lab=MID}
C {lab_pin.sym} 620 1000 0 1 {name=l130 lab=VSS}
T {low Vt, minimum, sets pedestal} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 1 {name=l131 lab=MID}
C {lab_pin.sym} 880 1000 0 0 {name=l132 lab=G}
C {lab_pin.sym} 920 1030 0 1 {name=l133 lab=VS}
C {lab_pin.sym} 920 1000 0 1 {name=l134 lab=VSS}
T {holds middle node at VDD against VIN steps} 1240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MM L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1030 0 1 {name=l135 lab=MID}
C {lab_pin.sym} 1180 1000 0 0 {name=l136 lab=MMG}
C {lab_pin.sym} 1220 970 0 1 {name=l137 lab=MMS}
C {lab_pin.sym} 1220 1000 0 1 {name=l138 lab=VDD}
T {no leakage path to VIN in power-down} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MMP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1030 0 1 {name=l139 lab=MMS}
C {lab_pin.sym} 1480 1000 0 0 {name=l140 lab=PD}
C {lab_pin.sym} 1520 970 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1520 1000 0 1 {name=l142 lab=VDD}
T {hold, one Cu} 1840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CH0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l143 lab=VS}
C {lab_pin.sym} 1800 1030 0 1 {name=l144 lab=VSS}
T {hold, one Cu} 2140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1000 0 0 {name=CH1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l145 lab=VS}
C {lab_pin.sym} 2100 1030 0 1 {name=l146 lab=VSS}
T {hold, one Cu} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1250 0 0 {name=CH2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 1 {name=l147 lab=VS}
C {lab_pin.sym} 0 1280 0 1 {name=l148 lab=VSS}
T {hold, one Cu} 340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1250 0 0 {name=CH3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 1 {name=l149 lab=VS}
C {lab_pin.sym} 300 1280 0 1 {name=l150 lab=VSS}
T {hold, one Cu} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=CH4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 1 {name=l151 lab=VS}
C {lab_pin.sym} 600 1280 0 1 {name=l152 lab=VSS}
T {hold, one Cu} 940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1250 0 0 {name=CH5 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1220 0 1 {name=l153 lab=VS}
C {lab_pin.sym} 900 1280 0 1 {name=l154 lab=VSS}
T {hold, one Cu} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1250 0 0 {name=CH6 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 1 {name=l155 lab=VS}
C {lab_pin.sym} 1200 1280 0 1 {name=l156 lab=VSS}
T {hold, one Cu} 1540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1250 0 0 {name=CH7 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 1 {name=l157 lab=VS}
C {lab_pin.sym} 1500 1280 0 1 {name=l158 lab=VSS}
T {hold, one Cu} 1840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1250 0 0 {name=CH8 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 1 {name=l159 lab=VS}
C {lab_pin.sym} 1800 1280 0 1 {name=l160 lab=VSS}
T {hold, one Cu} 2140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1250 0 0 {name=CH9 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 1 {name=l161 lab=VS}
C {lab_pin.sym} 2100 1280 0 1 {name=l162 lab=VSS}
