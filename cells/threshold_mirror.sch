v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 40 80 0 0 {name=p2 lab=th}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=vcas}
C {devices/opin.sym} 40 200 0 0 {name=p5 lab=vcasp}
C {devices/opin.sym} 40 240 0 0 {name=p6 lab=vreset}
C {devices/opin.sym} 40 280 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} 40 320 0 0 {name=p8 lab=vbp}
C {devices/iopin.sym} 40 360 0 0 {name=p9 lab=vddp}
C {devices/iopin.sym} 40 400 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MR1 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=vddp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=mref}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vddp}
T {W=1.5 L=4: pair sigma about 1.15 nA at ss_cold} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l5 lab=mref}
C {devices/lab_pin.sym} 780 100 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 820 130 0 1 {name=l7 lab=iref}
C {devices/lab_pin.sym} 820 100 0 1 {name=l8 lab=vddp}
T {self-cascode top, holds MR1 0.13 V into saturation} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MT1 L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l9 lab=vddp}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l11 lab=mth}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l12 lab=vddp}
T {matched to MR1} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MT2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l13 lab=mth}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l15 lab=th}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l16 lab=vddp}
T {matched to MR2, flat to 0.02 nA for th from 0.5 to 1.2 V} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MU1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l29 lab=vddp}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l31 lab=start}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l32 lab=vddp}
T {L=8: 6 nA once vbp is up} 1860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MU2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l33 lab=start}
C {devices/lab_pin.sym} 280 500 0 0 {name=l34 lab=vcas}
C {devices/lab_pin.sym} 320 530 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l36 lab=vss}
T {L=0.5: overpowers MU1 once vcas is up} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MU3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l37 lab=iref}
C {devices/lab_pin.sym} 780 500 0 0 {name=l38 lab=start}
C {devices/lab_pin.sym} 820 530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l40 lab=vss}
T {holds iref at vss while vddp ramps, fA when off} 860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MB1 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l41 lab=vddp}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l44 lab=vddp}
T {36 nA from the pair gate, narrow to keep iref light} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MB2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l48 lab=vss}
T {vbn unit: W=1 L=2 at 20 nA} 1860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MB3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 280 700 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 320 730 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l52 lab=vss}
T {as MB2} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MQ1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 780 700 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 820 730 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 700 0 1 {name=l56 lab=vss}
T {as MB2} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MQ2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l60 lab=vss}
T {as MB2} 1360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MQ3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l61 lab=vddp}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l64 lab=vddp}
T {vbp unit: W=1 L=2 at 20 nA} 1860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MQ4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l65 lab=vddp}
C {devices/lab_pin.sym} 280 900 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 320 930 0 1 {name=l67 lab=vbp}
C {devices/lab_pin.sym} 320 900 0 1 {name=l68 lab=vddp}
T {as MQ3} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MC1 L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l69 lab=vddp}
C {devices/lab_pin.sym} 780 900 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 820 930 0 1 {name=l71 lab=vcas}
C {devices/lab_pin.sym} 820 900 0 1 {name=l72 lab=vddp}
T {10 nA} 860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MC2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l73 lab=vcas}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l74 lab=vcas}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l75 lab=cs}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l76 lab=vss}
T {as the common-gate nfet, at half its 20 nA density} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MC3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l77 lab=vcas}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l78 lab=vcas}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l79 lab=cs}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l80 lab=vss}
T {as MC2} 1860 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MC4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l81 lab=cs}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l82 lab=cs}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l84 lab=vss}
T {wide and short: cs near 0.35 V on little capacitance} 360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MV1 L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l85 lab=vddp}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l87 lab=vreset}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l88 lab=vddp}
T {20 nA} 860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MV2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l89 lab=vreset}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l90 lab=vreset}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l91 lab=r1}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l92 lab=vss}
T {five W=1 L=1 in series: 5:1 to the reset nfet} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MV3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l93 lab=r1}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l94 lab=vreset}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l95 lab=r2}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l96 lab=vss}
T {as MV2} 1860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MV4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l97 lab=r2}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l98 lab=vreset}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l99 lab=r3}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l100 lab=vss}
T {as MV2} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MV5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l101 lab=r3}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l102 lab=vreset}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l103 lab=r4}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l104 lab=vss}
T {as MV2} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MV6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l105 lab=r4}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l106 lab=vreset}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l108 lab=vss}
T {as MV2} 1360 1250 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MP3 L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l117 lab=vcasp}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l120 lab=vss}
T {8 nA} 860 1450 0 0 0.2 0.2 {}
T {The threshold leg is never switched. It feeds the comparator input, whose preset absorbs it while the memory samples, so its drain and iref carry no switching charge into x. The threshold pair has iref itself as its gate, so the reference leg needs no node made from a copy of it. MU1 to MU3 hold iref at vss until vcas is up after power-down, so that every leg starts strongly on.} 300 -60 0 0 0.2 0.2 {}
