v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -200 30 0 0 {name=p2 lab=pd_b}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=vddp}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=vcasp}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -200 210 0 0 {name=p8 lab=vcas}
C {devices/iopin.sym} -200 240 0 0 {name=p9 lab=vreset}
C {devices/iopin.sym} -200 270 0 0 {name=p10 lab=edge}
C {devices/iopin.sym} -200 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vddp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {header, L=0.5 against hot leakage} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=pd_b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=hold}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {hold rises with pd} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=hold}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=pd_b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {short at hold, little kick from pd_b} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M10 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=pd_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {L=10: hold falls over about 5 ns} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=hold}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {L=1: pA of leakage when off} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l21 lab=vcasp}
C {devices/lab_pin.sym} 480 200 0 0 {name=l22 lab=hold}
C {devices/lab_pin.sym} 520 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}
T {as M2} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
T {as M2} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l29 lab=vcas}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l30 lab=hold}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l32 lab=vss}
T {as M2} 1560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=vreset}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {as M2} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l37 lab=edge}
C {devices/lab_pin.sym} 480 400 0 0 {name=l38 lab=pd}
C {devices/lab_pin.sym} 520 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l40 lab=vss}
T {edge clamp} 560 350 0 0 0.2 0.2 {}
T {The bias nodes are held at vss until about 5 ns after the header turns on. Released together with it, they would ride up on vddp through the pfet gates and settle from above at 20 nA.} 300 -120 0 0 0.2 0.2 {}
