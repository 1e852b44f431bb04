v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=e}
C {devices/ipin.sym} 40 80 0 0 {name=p2 lab=count}
C {devices/ipin.sym} 40 120 0 0 {name=p3 lab=count_b}
C {devices/ipin.sym} 40 160 0 0 {name=p4 lab=frame_rst}
C {devices/opin.sym} 40 200 0 0 {name=p5 lab=edge}
C {devices/iopin.sym} 40 240 0 0 {name=p6 lab=vddp}
C {devices/iopin.sym} 40 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=vddp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=count_b}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=refresh_n}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vddp}
T {minimum: local complement of count_b for the slave gates} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l5 lab=refresh_n}
C {devices/lab_pin.sym} 780 100 0 0 {name=l6 lab=count_b}
C {devices/lab_pin.sym} 820 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l8 lab=vss}
T {minimum: local complement of count_b} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l9 lab=vddp}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l10 lab=sum_n}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l11 lab=sum}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l12 lab=vddp}
T {L=1: weak latch, overpowered by the write stacks} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l13 lab=sum}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l14 lab=sum_n}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l16 lab=vss}
T {L=1: weak latch} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l17 lab=vddp}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l18 lab=sum}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l19 lab=sum_n}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l20 lab=vddp}
T {L=1: weak latch} 2340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l21 lab=sum_n}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l22 lab=sum}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l24 lab=vss}
T {L=1: weak latch} 2840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l25 lab=sum}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=count_b}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 lab=sum_old}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
T {L=0.15: slave switch, holds 100 ns only} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l29 lab=sum_old}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=refresh_n}
C {devices/lab_pin.sym} 820 330 0 1 {name=l31 lab=sum}
C {devices/lab_pin.sym} 820 300 0 1 {name=l32 lab=vddp}
T {L=0.15: full-swing slave} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MS7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l33 lab=sum_n}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l34 lab=count_b}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l35 lab=sum_old_n}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l36 lab=vss}
T {L=0.15: slave switch} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MS8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l37 lab=sum_old_n}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l38 lab=refresh_n}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l39 lab=sum_n}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l40 lab=vddp}
T {L=0.15: full-swing slave} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MS9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l41 lab=sum}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l42 lab=count}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l43 lab=sum_a}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l44 lab=vss}
T {minimum: toggle stack beats the weak latch} 2340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MS10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l45 lab=sum_a}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l46 lab=e}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l47 lab=sum_b}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l48 lab=vss}
T {minimum: toggle stack} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MS11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l49 lab=sum_b}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 lab=sum_old}
C {devices/lab_pin.sym} 320 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l52 lab=vss}
T {minimum: toggle stack} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MS12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l53 lab=sum_n}
C {devices/lab_pin.sym} 780 500 0 0 {name=l54 lab=count}
C {devices/lab_pin.sym} 820 530 0 1 {name=l55 lab=sum_c}
C {devices/lab_pin.sym} 820 500 0 1 {name=l56 lab=vss}
T {minimum: toggle stack} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MS13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l57 lab=sum_c}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l58 lab=e}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l59 lab=sum_d}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l60 lab=vss}
T {minimum: toggle stack} 1340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MS14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l61 lab=sum_d}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l62 lab=sum_old_n}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l64 lab=vss}
T {minimum: toggle stack} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MS15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l65 lab=sum}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l66 lab=frame_rst}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l68 lab=vss}
T {minimum: clears the sum} 2340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=MC1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l69 lab=vddp}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l70 lab=carry_n}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l71 lab=carry}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l72 lab=vddp}
T {L=1: weak latch} 2840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MC2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l73 lab=carry}
C {devices/lab_pin.sym} 280 700 0 0 {name=l74 lab=carry_n}
C {devices/lab_pin.sym} 320 730 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l76 lab=vss}
T {L=1: weak latch} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MC3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l77 lab=vddp}
C {devices/lab_pin.sym} 780 700 0 0 {name=l78 lab=carry}
C {devices/lab_pin.sym} 820 730 0 1 {name=l79 lab=carry_n}
C {devices/lab_pin.sym} 820 700 0 1 {name=l80 lab=vddp}
T {L=1: weak latch} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MC4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l81 lab=carry_n}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l82 lab=carry}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l84 lab=vss}
T {L=1: weak latch} 1340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MC5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l85 lab=carry_n}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l86 lab=count}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l87 lab=carry_a}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l88 lab=vss}
T {minimum: carry set stack} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MC6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l89 lab=carry_a}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l90 lab=e}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l91 lab=carry_b}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l92 lab=vss}
T {minimum: carry set stack} 2340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MC7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l93 lab=carry_b}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l94 lab=sum_old}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l96 lab=vss}
T {minimum: carry set stack} 2840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MC8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l97 lab=carry}
C {devices/lab_pin.sym} 280 900 0 0 {name=l98 lab=frame_rst}
C {devices/lab_pin.sym} 320 930 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l100 lab=vss}
T {minimum: clears the carry} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MC9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l101 lab=carry}
C {devices/lab_pin.sym} 780 900 0 0 {name=l102 lab=count_b}
C {devices/lab_pin.sym} 820 930 0 1 {name=l103 lab=carry_old}
C {devices/lab_pin.sym} 820 900 0 1 {name=l104 lab=vss}
T {L=0.15: slave switch} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MC10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l105 lab=carry_old}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l106 lab=refresh_n}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l107 lab=carry}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l108 lab=vddp}
T {L=0.15: full-swing slave} 1340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MF1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l109 lab=vddp}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l110 lab=flag_n}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l111 lab=flag}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l112 lab=vddp}
T {L=1: weak latch, holds the flag statically} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=MF2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l113 lab=flag}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l114 lab=flag_n}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l116 lab=vss}
T {L=1: weak latch} 2340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MF3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l117 lab=vddp}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l118 lab=flag}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l119 lab=flag_n}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l120 lab=vddp}
T {L=1: weak latch} 2840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MF4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l121 lab=flag_n}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l122 lab=flag}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l124 lab=vss}
T {L=1: weak latch} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MF5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l125 lab=flag_n}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l126 lab=count}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l127 lab=flag_a}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l128 lab=vss}
T {minimum: flag set stack} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MF6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l129 lab=flag_a}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l130 lab=e}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l131 lab=flag_b}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l132 lab=vss}
T {minimum: flag set stack} 1340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MF7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l133 lab=flag_b}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l134 lab=sum_old}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l135 lab=flag_c}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l136 lab=vss}
T {minimum: flag set stack} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MF8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l137 lab=flag_c}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l138 lab=carry_old}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l140 lab=vss}
T {minimum: flag set stack} 2340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=MF9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l141 lab=flag}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l142 lab=frame_rst}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l144 lab=vss}
T {minimum: clears the flag} 2840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l145 lab=vddp}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l146 lab=flag_n}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l147 lab=edge}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l148 lab=vddp}
T {minimum: drives only the edge receiver} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l149 lab=edge}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l150 lab=flag_n}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l152 lab=vss}
T {minimum: edge output} 840 1340 0 0 0.2 0.2 {}
