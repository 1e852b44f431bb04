v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} 40 80 0 0 {name=p2 lab=x}
C {devices/ipin.sym} 40 120 0 0 {name=p3 lab=thr_en}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=vcas}
C {devices/opin.sym} 40 200 0 0 {name=p5 lab=vcasp}
C {devices/opin.sym} 40 240 0 0 {name=p6 lab=vreset}
C {devices/opin.sym} 40 280 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} 40 320 0 0 {name=p8 lab=vbp}
C {devices/iopin.sym} 40 360 0 0 {name=p9 lab=vddp}
C {devices/iopin.sym} 40 400 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MR1 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=vddp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=mref}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vddp}
T {W=1.5 L=4: pair sigma about 5% at ss_cold} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MR2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l5 lab=mref}
C {devices/lab_pin.sym} 780 100 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 820 130 0 1 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 820 100 0 1 {name=l8 lab=vddp}
T {low Vt top: MR1 sits 0.15 V into saturation} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MR3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l10 lab=vcas}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l11 lab=iref}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l12 lab=vss}
T {keeps the iref line capacitance off vbp} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MT1 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l13 lab=vddp}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l15 lab=mth}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l16 lab=vddp}
T {matched to MR1} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MT2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l17 lab=mth}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 320 330 0 1 {name=l19 lab=th}
C {devices/lab_pin.sym} 320 300 0 1 {name=l20 lab=vddp}
T {matched to MR2, flat to 0.05 nA for x up to 1.5 V} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MT3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l21 lab=th}
C {devices/lab_pin.sym} 780 300 0 0 {name=l22 lab=thr_en_b}
C {devices/lab_pin.sym} 820 330 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 820 300 0 1 {name=l24 lab=vddp}
T {minimum switch, little charge on x} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MT4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l25 lab=vddp}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l26 lab=thr_en}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l27 lab=thr_en_b}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l28 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MT5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l29 lab=thr_en_b}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 lab=thr_en}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MB1 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l33 lab=vddp}
C {devices/lab_pin.sym} 280 500 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 320 530 0 1 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 320 500 0 1 {name=l36 lab=vddp}
T {L=5: 17 to 25 nA over corners} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MB2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 780 500 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 820 530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MC1 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l41 lab=vddp}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l43 lab=vcas}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l44 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l45 lab=vcas}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l46 lab=vcas}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l47 lab=s1}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l48 lab=vss}
T {W=1 L=1 as the common-gate nfet, six high: matches it near 120 nA} 1860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l49 lab=s1}
C {devices/lab_pin.sym} 280 700 0 0 {name=l50 lab=vcas}
C {devices/lab_pin.sym} 320 730 0 1 {name=l51 lab=s2}
C {devices/lab_pin.sym} 320 700 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l53 lab=s2}
C {devices/lab_pin.sym} 780 700 0 0 {name=l54 lab=vcas}
C {devices/lab_pin.sym} 820 730 0 1 {name=l55 lab=s3}
C {devices/lab_pin.sym} 820 700 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l57 lab=s3}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l58 lab=vcas}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l59 lab=s4}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MS5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l61 lab=s4}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l62 lab=vcas}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l63 lab=s5}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MS6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l65 lab=s5}
C {devices/lab_pin.sym} 280 900 0 0 {name=l66 lab=vcas}
C {devices/lab_pin.sym} 320 930 0 1 {name=l67 lab=cs}
C {devices/lab_pin.sym} 320 900 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MA1 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l69 lab=vddp}
C {devices/lab_pin.sym} 780 900 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 820 930 0 1 {name=l71 lab=vg}
C {devices/lab_pin.sym} 820 900 0 1 {name=l72 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MA2 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l73 lab=vg}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l74 lab=vg}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l75 lab=a1}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l76 lab=vss}
T {long diode: cs = Vgs(MA) - Vgs(MF), no Vt} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MA3 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l77 lab=a1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l78 lab=vg}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l79 lab=a2}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MA4 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l81 lab=a2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l82 lab=vg}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l83 lab=a3}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MA5 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l85 lab=a3}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l86 lab=vg}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MK1 L=6 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l89 lab=cs}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l90 lab=vg}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l91 lab=k1}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l92 lab=vss}
T {1.25 x MA: leaves 5 nA for MF} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MK2 L=6 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l93 lab=k1}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l94 lab=vg}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l95 lab=k2}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MK3 L=6 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l97 lab=k2}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l98 lab=vg}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l99 lab=k3}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MK4 L=6 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l101 lab=k3}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l102 lab=vg}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MF L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l105 lab=vddp}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l106 lab=vg}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l107 lab=cs}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l108 lab=vss}
T {wide follower at 5 nA} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MP1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l109 lab=vddp}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l110 lab=vddp}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l111 lab=ps}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l112 lab=vss}
T {nfet drop offsets the pfet spread over corners} 1860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l113 lab=ps}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l114 lab=vcasp}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l115 lab=vcasp}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l116 lab=vddp}
T {as the memory cascode} 360 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MP3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l117 lab=vcasp}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l120 lab=vss}
T {as MB2} 860 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1500 0 0 {name=MV1 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l121 lab=vddp}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l122 lab=vbp}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l123 lab=vreset}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l124 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MV2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l125 lab=vreset}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l126 lab=vreset}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l127 lab=r1}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l128 lab=vss}
T {four W=1 L=1 in series: 4:1 to the reset nfet} 1860 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=MV3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l129 lab=r1}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l130 lab=vreset}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l131 lab=r2}
C {devices/lab_pin.sym} 320 1700 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MV4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l133 lab=r2}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l134 lab=vreset}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l135 lab=r3}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1700 0 0 {name=MV5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1670 0 1 {name=l137 lab=r3}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l138 lab=vreset}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1320 1700 0 1 {name=l140 lab=vss}
