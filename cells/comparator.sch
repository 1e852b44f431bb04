v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=x}
C {devices/iopin.sym} 40 400 0 0 {name=p10 lab=in}
C {devices/ipin.sym} 40 80 0 0 {name=p2 lab=cmp_en}
C {devices/ipin.sym} 40 120 0 0 {name=p3 lab=cpre}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=e}
C {devices/opin.sym} 40 200 0 0 {name=p5 lab=o1}
C {devices/ipin.sym} 40 240 0 0 {name=p6 lab=fg}
C {devices/ipin.sym} 40 280 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} 40 320 0 0 {name=p8 lab=vddp}
C {devices/iopin.sym} 40 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=vddp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=cmp_en}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=cmp_en_b}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vddp}
T {local complement of cmp_en} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l5 lab=cmp_en_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l6 lab=cmp_en}
C {devices/lab_pin.sym} 820 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l8 lab=vss}
T {local complement of cmp_en} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l9 lab=vddp}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l10 lab=cpre}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l11 lab=cpre_b}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l12 lab=vddp}
T {local complement of cpre} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l13 lab=cpre_b}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l14 lab=cpre}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l16 lab=vss}
T {local complement of cpre} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 lab=cmp_en}
C {devices/lab_pin.sym} 320 330 0 1 {name=l19 lab=in}
C {devices/lab_pin.sym} 320 300 0 1 {name=l20 lab=vss}
T {input switch, L=0.5 against hot leakage into x} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 780 300 0 0 {name=l22 lab=cmp_en_b}
C {devices/lab_pin.sym} 820 330 0 1 {name=l23 lab=in}
C {devices/lab_pin.sym} 820 300 0 1 {name=l24 lab=vddp}
T {input switch} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l25 lab=vddp}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l27 lab=o1}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l28 lab=vddp}
T {input, unit of M3A and M3B} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l29 lab=o1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 lab=g2}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l32 lab=vss}
T {class-AB pull-down, at the bias leg current} 1860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l33 lab=in}
C {devices/lab_pin.sym} 300 530 0 1 {name=l34 lab=g2}
T {32 fF: g2 follows in at 0.8} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l35 lab=in}
C {devices/lab_pin.sym} 780 500 0 0 {name=l36 lab=cpre}
C {devices/lab_pin.sym} 820 530 0 1 {name=l37 lab=o1}
C {devices/lab_pin.sym} 820 500 0 1 {name=l38 lab=vss}
T {preset: M1 diode-connected} 860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l39 lab=in}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l40 lab=cpre_b}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l41 lab=o1}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l42 lab=vddp}
T {W=1.26 balances MP1's channel charge} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l43 lab=g2}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l44 lab=cpre}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l45 lab=vbc}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l46 lab=vss}
T {preset: M2 at vbc} 1860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l47 lab=g2}
C {devices/lab_pin.sym} 280 700 0 0 {name=l48 lab=cpre_b}
C {devices/lab_pin.sym} 320 730 0 1 {name=l49 lab=vbc}
C {devices/lab_pin.sym} 320 700 0 1 {name=l50 lab=vddp}
T {W=1.26 balances MP3's channel charge} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l51 lab=g2}
C {devices/lab_pin.sym} 780 700 0 0 {name=l52 lab=vbc}
C {devices/lab_pin.sym} 820 730 0 1 {name=l53 lab=vbc}
C {devices/lab_pin.sym} 820 700 0 1 {name=l54 lab=vss}
T {off device: sets g2 at dc only} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MF1 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l55 lab=vddp}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l56 lab=fg}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l57 lab=in}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l58 lab=vss}
T {clamp, sources up to 360 nA into x} 1360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MF2 L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l59 lab=in}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l60 lab=fg}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l62 lab=in}
T {clamp, own well on in; L=0.18 sinks 360 nA at ss_cold and leaks 0.13 nA hot} 1860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 1 {name=l63 lab=fg}
C {devices/lab_pin.sym} 300 930 0 1 {name=l64 lab=in}
T {10 fF across the clamp: phase margin at 10 nA} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M3A L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l65 lab=vddp}
C {devices/lab_pin.sym} 780 900 0 0 {name=l66 lab=o1}
C {devices/lab_pin.sym} 820 930 0 1 {name=l67 lab=o2}
C {devices/lab_pin.sym} 820 900 0 1 {name=l68 lab=vddp}
T {as M1} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=M3B L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l69 lab=vddp}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l70 lab=o1}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l71 lab=o2}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l72 lab=vddp}
T {as M1} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M4 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l73 lab=o2}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l74 lab=g4}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l76 lab=vss}
T {L=3.5 against two units of M1: o2 rests high and e low at zero net current} 1860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l77 lab=o1}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l78 lab=g4}
T {18 fF: g4 follows o1} 360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l79 lab=g4}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l80 lab=cpre}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l81 lab=vbc}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l82 lab=vss}
T {preset: M4 at vbc} 860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=MP7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l83 lab=g4}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l84 lab=cpre_b}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l85 lab=vbc}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l86 lab=vddp}
T {W=1.26 balances MP6's channel charge} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MP8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l87 lab=g4}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l88 lab=vbc}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l89 lab=vbc}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l90 lab=vss}
T {off device: sets g4 at dc only} 1860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l91 lab=vddp}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l92 lab=o2}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l93 lab=e}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l94 lab=vddp}
T {output, e high on a pass} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l95 lab=e}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l96 lab=o2}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l98 lab=vss}
T {output} 860 1250 0 0 0.2 0.2 {}
T {second unit of MF2} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MF2B L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l100 lab=in}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l101 lab=fg}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l103 lab=in}
T {resets o2 high in the preset, so e starts every compare low} 1860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MP9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l104 lab=vddp}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l105 lab=cpre_b}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l106 lab=o2}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l107 lab=vddp}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MB1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias leg: L=0.5 at vbp gives 170 nA, for a decision within the compare} 360 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l200 lab=vddp}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l201 lab=vbp}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l202 lab=vbc}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l203 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MB4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2, which copies its current: vbc keeps the presets off vbn} 1860 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l212 lab=vbc}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l213 lab=vbc}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l215 lab=vss}

