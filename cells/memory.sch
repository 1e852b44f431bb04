v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=xs}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=mreset}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=samp1}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=samp2}
C {devices/ipin.sym} -200 150 0 0 {name=p6 lab=boost}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=vcasp}
C {devices/ipin.sym} -200 210 0 0 {name=p8 lab=vreset}
C {devices/iopin.sym} -200 240 0 0 {name=p9 lab=vddp}
C {devices/iopin.sym} -200 270 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=d1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddp}
T {The local switch drivers run on vdd, not vddp. On vddp their edges dipped it by 40 mV as samp2 opened and moved the held current by 17 nA at 350 nA.} 70 -150 0 0 0.2 0.2 {}
T {storage, L=1 for gm/C at 10 nA} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=vcasp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vddp}
T {cascode, keeps gds off the stored current} 70 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=xs}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=samp2_switch}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=h}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {samp2 switch, twice the dummy} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M4 L=0.17 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l13 lab=h}
C {devices/lab_pin.sym} 380 120 0 0 {name=l14 lab=samp2_dummy}
C {devices/lab_pin.sym} 420 150 0 1 {name=l15 lab=h}
C {devices/lab_pin.sym} 420 120 0 1 {name=l16 lab=vss}
T {dummy, L=0.17 trims the split at 350 nA} 470 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=h}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=samp1_switch}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=g}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {samp1 switch, twice each dummy} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 1 {name=l21 lab=g}
C {devices/lab_pin.sym} 780 120 0 0 {name=l22 lab=samp1_dummy}
C {devices/lab_pin.sym} 820 150 0 1 {name=l23 lab=g}
C {devices/lab_pin.sym} 820 120 0 1 {name=l24 lab=vss}
T {dummy on the storage side} 870 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l25 lab=h}
C {devices/lab_pin.sym} 780 240 0 0 {name=l26 lab=samp1_dummy}
C {devices/lab_pin.sym} 820 270 0 1 {name=l27 lab=h}
C {devices/lab_pin.sym} 820 240 0 1 {name=l28 lab=vss}
T {dummy on the divider side} 870 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l29 lab=h}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l30 lab=g}
T {divider 34 fF, fine loop gain about 0.88} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l31 lab=h}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l32 lab=boost}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l33 lab=h}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l34 lab=vss}
T {boost, about 0.5 fC into h: at 0.64 um the fine step started 22% low at 25 nA} 1270 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l35 lab=xs}
C {devices/lab_pin.sym} -20 300 0 0 {name=l36 lab=mreset}
C {devices/lab_pin.sym} 20 330 0 1 {name=l37 lab=r}
C {devices/lab_pin.sym} 20 300 0 1 {name=l38 lab=vss}
T {reset switch, L=0.5 for hot leakage} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M13 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l39 lab=r}
C {devices/lab_pin.sym} -20 420 0 0 {name=l40 lab=vreset}
C {devices/lab_pin.sym} 20 450 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l42 lab=vss}
T {reset sink about 100 nA} 70 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l44 lab=samp1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l45 lab=samp1_b}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l46 lab=vdd}
T {L=0.5 against hot leakage} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l47 lab=samp1_b}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l48 lab=samp1}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l50 lab=vss}
T {L=0.5 against hot leakage} 1670 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l52 lab=samp1_b}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l53 lab=samp1_switch}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l54 lab=vdd}
T {L=0.5 against hot leakage} 1670 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l55 lab=samp1_switch}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l56 lab=samp1_b}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l58 lab=vss}
T {L=0.5 against hot leakage} 1670 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l60 lab=samp1_switch}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l61 lab=samp1_dummy}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l62 lab=vdd}
T {L=0.5 against hot leakage} 1670 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l63 lab=samp1_dummy}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l64 lab=samp1_switch}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l66 lab=vss}
T {L=0.5 against hot leakage} 1670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l68 lab=samp2}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l69 lab=samp2_b}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l70 lab=vdd}
T {L=0.5 against hot leakage} 2070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l71 lab=samp2_b}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l72 lab=samp2}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l74 lab=vss}
T {L=0.5 against hot leakage} 2070 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l76 lab=samp2_b}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l77 lab=samp2_switch}
C {devices/lab_pin.sym} 2020 240 0 1 {name=l78 lab=vdd}
T {L=0.5 against hot leakage} 2070 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l79 lab=samp2_switch}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l80 lab=samp2_b}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2020 360 0 1 {name=l82 lab=vss}
T {L=0.5 against hot leakage} 2070 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l84 lab=samp2_switch}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l85 lab=samp2_dummy}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l86 lab=vdd}
T {L=0.5 against hot leakage} 2070 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l87 lab=samp2_dummy}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l88 lab=samp2_switch}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l90 lab=vss}
T {L=0.5 against hot leakage} 2070 590 0 0 0.2 0.2 {}
