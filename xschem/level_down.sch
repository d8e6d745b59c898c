v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_down.sch  Store-domain to tester logic level shifter
------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -700 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -560 -660 0 0 {name=p2 lab=vddt}
C {devices/iopin.sym} -560 -620 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -560 -580 0 0 {name=p4 lab=out}
T {two inverters, tester supply
----------------------------} -200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -600 0 0 {name=MPFIRST W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -570 0 1 {name=l1 lab=inb}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l3 lab=vddt}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l4 lab=vddt}
T {gate takes up to 5.5 V, off while IN is above VDDT} -130 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -450 0 0 {name=MNFIRST W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l8 lab=vss}
T {thick oxide input} -130 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -600 0 0 {name=MPSECOND W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=inb}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l11 lab=vddt}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 lab=vddt}
T {drives the sequencer input} 470 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -450 0 0 {name=MNSECOND W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l16 lab=vss}
T {as MPSECOND} 470 -470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -600 0 0 {name=Cwout m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l18 lab=vss}
T {estimated wire load} 1070 -620 0 0 0.2 0.2 {}
