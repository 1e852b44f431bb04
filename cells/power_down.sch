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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vddp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l9 lab=vcasp}
C {devices/lab_pin.sym} 280 120 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 320 150 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 120 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 280 240 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 320 270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l17 lab=vcas}
C {devices/lab_pin.sym} 280 360 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 320 390 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 360 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l21 lab=vreset}
C {devices/lab_pin.sym} 280 480 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 320 510 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 480 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=edge}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
