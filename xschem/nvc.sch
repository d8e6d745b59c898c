v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nvc.sch  Cross-coupled negative voltage converter
------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -700 0 0 {name=p1 lab=pzt_p}
C {devices/iopin.sym} -560 -660 0 0 {name=p2 lab=pzt_n}
C {devices/iopin.sym} -560 -620 0 0 {name=p3 lab=vfwr}
C {devices/iopin.sym} -560 -580 0 0 {name=p4 lab=vss}
T {cross-coupled pairs
-------------------} -200 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -600 0 0 {name=MNP W=10 L=0.5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l1 lab=pzt_p}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l2 lab=pzt_n}
C {devices/lab_pin.sym} -180 -570 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l4 lab=vss}
T {9 x 10 um, 60 ohm budget at 2.0 V} -130 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -600 0 0 {name=MNN W=10 L=0.5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -630 0 1 {name=l5 lab=pzt_n}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l6 lab=pzt_p}
C {devices/lab_pin.sym} 240 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 -600 0 1 {name=l8 lab=vss}
T {9 x 10 um, 60 ohm budget at 2.0 V} 290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -280 0 0 {name=MPP W=10 L=0.5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l9 lab=pzt_p}
C {devices/lab_pin.sym} -220 -280 0 0 {name=l10 lab=pzt_n}
C {devices/lab_pin.sym} -180 -310 0 1 {name=l11 lab=vfwr}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l12 lab=vfwr}
T {30 x 10 um, 60 ohm budget at 2.0 V} -130 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -280 0 0 {name=MPN W=10 L=0.5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l13 lab=pzt_n}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l14 lab=pzt_p}
C {devices/lab_pin.sym} 240 -310 0 1 {name=l15 lab=vfwr}
C {devices/lab_pin.sym} 240 -280 0 1 {name=l16 lab=vfwr}
T {30 x 10 um, 60 ohm budget at 2.0 V} 290 -300 0 0 0.2 0.2 {}
