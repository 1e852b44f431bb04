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
C {devices/iopin.sym} -200 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vddp}
T {storage, L=1 for gm/C at 10 nA} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=vcasp}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=d1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vddp}
T {cascode, keeps gds off the stored current} 70 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=xs}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=samp2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=h}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {samp2 pass gate, twice the dummy} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 1 {name=l13 lab=xs}
C {devices/lab_pin.sym} 380 120 0 0 {name=l14 lab=samp2_b}
C {devices/lab_pin.sym} 420 90 0 1 {name=l15 lab=h}
C {devices/lab_pin.sym} 420 120 0 1 {name=l16 lab=vddp}
T {samp2 pass gate, twice the dummy} 470 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M5 L=0.15 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l17 lab=h}
C {devices/lab_pin.sym} 380 240 0 0 {name=l18 lab=samp2_b}
C {devices/lab_pin.sym} 420 270 0 1 {name=l19 lab=h}
C {devices/lab_pin.sym} 420 240 0 1 {name=l20 lab=vss}
T {dummy, half the channel charge} 470 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 1 {name=l21 lab=h}
C {devices/lab_pin.sym} 380 360 0 0 {name=l22 lab=samp2}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=h}
C {devices/lab_pin.sym} 420 360 0 1 {name=l24 lab=vddp}
T {dummy, half the channel charge} 470 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 lab=h}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=samp1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 lab=g}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=vss}
T {samp1 pass gate, twice the dummy} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 150 0 1 {name=l29 lab=h}
C {devices/lab_pin.sym} 780 120 0 0 {name=l30 lab=samp1_b}
C {devices/lab_pin.sym} 820 90 0 1 {name=l31 lab=g}
C {devices/lab_pin.sym} 820 120 0 1 {name=l32 lab=vddp}
T {samp1 pass gate, twice the dummy} 870 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l33 lab=g}
C {devices/lab_pin.sym} 780 240 0 0 {name=l34 lab=samp1_b}
C {devices/lab_pin.sym} 820 270 0 1 {name=l35 lab=g}
C {devices/lab_pin.sym} 820 240 0 1 {name=l36 lab=vss}
T {dummy, half the channel charge} 870 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 390 0 1 {name=l37 lab=g}
C {devices/lab_pin.sym} 780 360 0 0 {name=l38 lab=samp1}
C {devices/lab_pin.sym} 820 330 0 1 {name=l39 lab=g}
C {devices/lab_pin.sym} 820 360 0 1 {name=l40 lab=vddp}
T {dummy, half the channel charge} 870 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l41 lab=h}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l42 lab=g}
T {divider 10 fF, fine loop gain about 0.7} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=C2 model=cap_mim_m3_1 W=1.2 L=1.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l43 lab=h}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l44 lab=boost}
T {boost, 3.4 fF} 1270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 360 0 0 {name=C3 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l45 lab=h}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l46 lab=boost_b}
T {2.6 fF against C2, net 0.73 fF} 1270 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l47 lab=xs}
C {devices/lab_pin.sym} -20 300 0 0 {name=l48 lab=mreset}
C {devices/lab_pin.sym} 20 330 0 1 {name=l49 lab=r}
C {devices/lab_pin.sym} 20 300 0 1 {name=l50 lab=vss}
T {reset switch, L=0.5 for hot leakage} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M13 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l51 lab=r}
C {devices/lab_pin.sym} -20 420 0 0 {name=l52 lab=vreset}
C {devices/lab_pin.sym} 20 450 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l54 lab=vss}
T {reset sink about 100 nA} 70 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l55 lab=samp1_b}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l56 lab=samp1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l57 lab=vddp}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l58 lab=vddp}
T {L=0.5 keeps hot leakage off vddp} 1470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l59 lab=samp1_b}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l60 lab=samp1}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l62 lab=vss}
T {L=0.5 keeps hot leakage off vddp} 1470 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 240 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l63 lab=samp2_b}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l64 lab=samp2}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l65 lab=vddp}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l66 lab=vddp}
T {L=0.5 keeps hot leakage off vddp} 1470 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l67 lab=samp2_b}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l68 lab=samp2}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l70 lab=vss}
T {L=0.5 keeps hot leakage off vddp} 1470 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l71 lab=boost_b}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l72 lab=boost}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l73 lab=vddp}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l74 lab=vddp}
T {L=0.5 keeps hot leakage off vddp} 1470 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l75 lab=boost_b}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l76 lab=boost}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l78 lab=vss}
T {L=0.5 keeps hot leakage off vddp} 1470 590 0 0 0.2 0.2 {}
