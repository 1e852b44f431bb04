v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=x}
C {devices/ipin.sym} 40 80 0 0 {name=p2 lab=cmp_en}
C {devices/ipin.sym} 40 120 0 0 {name=p3 lab=cpre}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=e}
C {devices/ipin.sym} 40 200 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 40 240 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} 40 280 0 0 {name=p7 lab=vddp}
C {devices/iopin.sym} 40 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=vddp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=cmp_en}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=cmp_en_b}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l5 lab=cmp_en_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l6 lab=cmp_en}
C {devices/lab_pin.sym} 820 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l9 lab=vddp}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l10 lab=cpre}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l11 lab=cpre_b}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l12 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l13 lab=cpre_b}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l14 lab=cpre}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 lab=cmp_en}
C {devices/lab_pin.sym} 320 330 0 1 {name=l19 lab=in}
C {devices/lab_pin.sym} 320 300 0 1 {name=l20 lab=vss}
T {W=1: under 30 mV at 350 nA on ss_cold} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l21 lab=in}
C {devices/lab_pin.sym} 780 300 0 0 {name=l22 lab=cmp_en_b}
C {devices/lab_pin.sym} 820 330 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 820 300 0 1 {name=l24 lab=vddp}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l25 lab=vddp}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l26 lab=cmp_en_b}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l27 lab=pe}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l28 lab=vddp}
T {off when idle} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MA2 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l29 lab=pe}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l31 lab=p1}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l32 lab=vddp}
T {about 20 nA, twice MA5} 1860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MA3 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l33 lab=p1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l34 lab=in}
C {devices/lab_pin.sym} 320 530 0 1 {name=l35 lab=o1}
C {devices/lab_pin.sym} 320 500 0 1 {name=l36 lab=vddp}
T {trip point: vddp - Vsg at 10 nA} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MA4 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l37 lab=o1}
C {devices/lab_pin.sym} 780 500 0 0 {name=l38 lab=in}
C {devices/lab_pin.sym} 820 530 0 1 {name=l39 lab=n1}
C {devices/lab_pin.sym} 820 500 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MA5 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l41 lab=n1}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l44 lab=vss}
T {about 10 nA, the smaller source} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MA6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l45 lab=o1}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l46 lab=cmp_en_b}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l48 lab=vss}
T {idle: o1 low, e low} 1860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l49 lab=in}
C {devices/lab_pin.sym} 280 700 0 0 {name=l50 lab=cpre}
C {devices/lab_pin.sym} 320 730 0 1 {name=l51 lab=o1}
C {devices/lab_pin.sym} 320 700 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l53 lab=o1}
C {devices/lab_pin.sym} 780 700 0 0 {name=l54 lab=cpre_b}
C {devices/lab_pin.sym} 820 730 0 1 {name=l55 lab=in}
C {devices/lab_pin.sym} 820 700 0 1 {name=l56 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l57 lab=in}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l58 lab=cpre}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l59 lab=r}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l61 lab=r}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l62 lab=cpre_b}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l63 lab=in}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l64 lab=vddp}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l65 lab=vddp}
C {devices/lab_pin.sym} 280 900 0 0 {name=l66 lab=cpre_b}
C {devices/lab_pin.sym} 320 930 0 1 {name=l67 lab=pr}
C {devices/lab_pin.sym} 320 900 0 1 {name=l68 lab=vddp}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MR2 L=1.0 W=8.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l69 lab=pr}
C {devices/lab_pin.sym} 780 900 0 0 {name=l70 lab=r}
C {devices/lab_pin.sym} 820 930 0 1 {name=l71 lab=r}
C {devices/lab_pin.sym} 820 900 0 1 {name=l72 lab=vddp}
T {20 x MA3, same current density: lands on the trip point} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MR3 L=1.0 W=8.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l73 lab=r}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l74 lab=r}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l75 lab=nr}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l76 lab=vss}
T {20 x MA4} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MR4 L=2 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l77 lab=nr}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l79 lab=nr2}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l80 lab=vss}
T {20 x MA5: 200 nA in preset only} 1860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MR5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l81 lab=nr2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l82 lab=cpre}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MR6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l85 lab=r}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l86 lab=cpre_b}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l88 lab=vss}
T {idle: r at vss, so x always starts below the trip point} 860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MF1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l89 lab=vddp}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l90 lab=fg}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l91 lab=in}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l92 lab=vss}
T {short: low Vt keeps the clamp inside 0.1 V} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MF2 L=0.18 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l93 lab=in}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l94 lab=fg}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l96 lab=in}
T {own well on in, no body effect. L=0.18: L=0.15 leaks 8 nA at ff_hot} 1860 1050 0 0 0.2 0.2 {}
C {devices/vsource.sym} 300 1300 0 0 {name=Vloop value=0 lvs_ignore=short}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l97 lab=o1}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l98 lab=fg}
T {loop-gain probe, 0 V} 360 1250 0 0 0.2 0.2 {}
C {devices/isource.sym} 800 1300 0 0 {name=Iloop value=0 lvs_ignore=open}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l100 lab=o1}
T {loop-gain probe, 0 A} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MB1 L=5 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l101 lab=vddp}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l102 lab=vbp}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l103 lab=p2}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l104 lab=vddp}
T {about 60 nA} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MB2 L=8.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l105 lab=p2}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l106 lab=o1}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l107 lab=o2}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l108 lab=vddp}
T {long: trip near the clamp level of o1 at zero current} 1860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MB3 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l109 lab=o2}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l110 lab=o1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l111 lab=n2}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l112 lab=vss}
T {as MA4} 360 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MB4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l113 lab=n2}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l114 lab=vbn}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l116 lab=vss}
T {about 40 nA} 860 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1500 0 0 {name=MC1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l117 lab=vddp}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l118 lab=o2}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l119 lab=e}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l120 lab=vddp}
T {L=0.5 limits crossbar current} 1360 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MC2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l121 lab=e}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l122 lab=o2}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l124 lab=vss}
