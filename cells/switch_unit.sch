v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 70 0 0 {name=p1 lab=photo}
C {devices/iopin.sym} 40 100 0 0 {name=p2 lab=nw}
C {devices/iopin.sym} 40 130 0 0 {name=p3 lab=ne}
C {devices/iopin.sym} 40 160 0 0 {name=p4 lab=sw}
C {devices/iopin.sym} 40 190 0 0 {name=p5 lab=se}
C {devices/iopin.sym} 40 220 0 0 {name=p6 lab=x}
C {devices/ipin.sym} 40 250 0 0 {name=p7 lab=sel1}
C {devices/ipin.sym} 40 280 0 0 {name=p8 lab=sel1_b}
C {devices/ipin.sym} 40 310 0 0 {name=p9 lab=sel0}
C {devices/ipin.sym} 40 340 0 0 {name=p10 lab=sel0_b}
C {devices/ipin.sym} 40 370 0 0 {name=p11 lab=vcas}
C {devices/iopin.sym} 40 400 0 0 {name=p12 lab=vddp}
C {devices/iopin.sym} 40 430 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l1 lab=own}
C {devices/lab_pin.sym} 280 120 0 0 {name=l2 lab=vcas}
C {devices/lab_pin.sym} 320 150 0 1 {name=l3 lab=photo}
C {devices/lab_pin.sym} 320 120 0 1 {name=l4 lab=vss}
T {W=1 L=1: photo at 0.3 V for 20 nA with vcas 0.84 V at tt} 390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 1 {name=l5 lab=own}
C {devices/lab_pin.sym} 680 120 0 0 {name=l6 lab=sel1_b}
C {devices/lab_pin.sym} 720 150 0 1 {name=l7 lab=out_low}
C {devices/lab_pin.sym} 720 120 0 1 {name=l8 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l9 lab=own}
C {devices/lab_pin.sym} 680 240 0 0 {name=l10 lab=sel1}
C {devices/lab_pin.sym} 720 210 0 1 {name=l11 lab=out_low}
C {devices/lab_pin.sym} 720 240 0 1 {name=l12 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 790 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l13 lab=out_low}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l14 lab=sel0_b}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l15 lab=nw}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l16 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l17 lab=out_low}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l18 lab=sel0}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l19 lab=nw}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l20 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l21 lab=out_low}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l22 lab=sel0}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l23 lab=sw}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l24 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 540 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l25 lab=out_low}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l26 lab=sel0_b}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l27 lab=sw}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l28 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 1 {name=l29 lab=own}
C {devices/lab_pin.sym} 680 720 0 0 {name=l30 lab=sel1}
C {devices/lab_pin.sym} 720 750 0 1 {name=l31 lab=out_high}
C {devices/lab_pin.sym} 720 720 0 1 {name=l32 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 790 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 840 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l33 lab=own}
C {devices/lab_pin.sym} 680 840 0 0 {name=l34 lab=sel1_b}
C {devices/lab_pin.sym} 720 810 0 1 {name=l35 lab=out_high}
C {devices/lab_pin.sym} 720 840 0 1 {name=l36 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 790 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l37 lab=out_high}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l38 lab=sel0_b}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l39 lab=ne}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l40 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l41 lab=out_high}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l42 lab=sel0}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l43 lab=ne}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l44 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1020 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l45 lab=out_high}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=l46 lab=sel0}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l47 lab=se}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l48 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1140 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l49 lab=out_high}
C {devices/lab_pin.sym} 1180 1140 0 0 {name=l50 lab=sel0_b}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l51 lab=se}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l52 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1320 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1290 0 1 {name=l53 lab=x}
C {devices/lab_pin.sym} 680 1320 0 0 {name=l54 lab=sel1_b}
C {devices/lab_pin.sym} 720 1350 0 1 {name=l55 lab=in_low}
C {devices/lab_pin.sym} 720 1320 0 1 {name=l56 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 790 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1440 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l58 lab=sel1}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l59 lab=in_low}
C {devices/lab_pin.sym} 720 1440 0 1 {name=l60 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 790 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1290 0 1 {name=l61 lab=in_low}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l62 lab=sel0_b}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l63 lab=se}
C {devices/lab_pin.sym} 1220 1320 0 1 {name=l64 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l65 lab=in_low}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l66 lab=sel0}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l67 lab=se}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l68 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1620 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l69 lab=in_low}
C {devices/lab_pin.sym} 1180 1620 0 0 {name=l70 lab=sel0}
C {devices/lab_pin.sym} 1220 1650 0 1 {name=l71 lab=ne}
C {devices/lab_pin.sym} 1220 1620 0 1 {name=l72 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1740 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l73 lab=in_low}
C {devices/lab_pin.sym} 1180 1740 0 0 {name=l74 lab=sel0_b}
C {devices/lab_pin.sym} 1220 1710 0 1 {name=l75 lab=ne}
C {devices/lab_pin.sym} 1220 1740 0 1 {name=l76 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1920 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1890 0 1 {name=l77 lab=x}
C {devices/lab_pin.sym} 680 1920 0 0 {name=l78 lab=sel1}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l79 lab=in_high}
C {devices/lab_pin.sym} 720 1920 0 1 {name=l80 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 790 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2040 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l81 lab=x}
C {devices/lab_pin.sym} 680 2040 0 0 {name=l82 lab=sel1_b}
C {devices/lab_pin.sym} 720 2010 0 1 {name=l83 lab=in_high}
C {devices/lab_pin.sym} 720 2040 0 1 {name=l84 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 790 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1890 0 1 {name=l85 lab=in_high}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l86 lab=sel0_b}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l87 lab=sw}
C {devices/lab_pin.sym} 1220 1920 0 1 {name=l88 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2040 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l89 lab=in_high}
C {devices/lab_pin.sym} 1180 2040 0 0 {name=l90 lab=sel0}
C {devices/lab_pin.sym} 1220 2010 0 1 {name=l91 lab=sw}
C {devices/lab_pin.sym} 1220 2040 0 1 {name=l92 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2220 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2190 0 1 {name=l93 lab=in_high}
C {devices/lab_pin.sym} 1180 2220 0 0 {name=l94 lab=sel0}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l95 lab=nw}
C {devices/lab_pin.sym} 1220 2220 0 1 {name=l96 lab=vss}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2340 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l97 lab=in_high}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l98 lab=sel0_b}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l99 lab=nw}
C {devices/lab_pin.sym} 1220 2340 0 1 {name=l100 lab=vddp}
T {W=0.42 L=0.15: least load on x, off leakage is junction-bound} 1290 2330 0 0 0.2 0.2 {}
T {own current out} 700 20 0 0 0.3 0.3 {}
T {neighbour current in} 700 1230 0 0 0.3 0.3 {}
