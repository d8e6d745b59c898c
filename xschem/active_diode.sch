v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
active_diode.sch  Pass PMOS with bulk selector and gate drive
------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -700 0 0 {name=p1 lab=vfwr}
C {devices/iopin.sym} -560 -660 0 0 {name=p2 lab=vsto}
C {devices/iopin.sym} -560 -620 0 0 {name=p3 lab=vctl}
C {devices/iopin.sym} -560 -580 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -560 -540 0 0 {name=p5 lab=cmp}
C {devices/iopin.sym} -560 -500 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -560 -460 0 0 {name=p7 lab=vbulk}
T {pass device and bulk selector
-----------------------------} -200 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -600 0 0 {name=MPASS W=10 L=0.5 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -570 0 1 {name=l1 lab=vsto}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l3 lab=vfwr}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l4 lab=vbulk}
T {15 x 10 um unit array, 83 ohm at ff_hot 2.0 V} -130 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -600 0 0 {name=MBF W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -570 0 1 {name=l5 lab=vbulk}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l6 lab=vsto}
C {devices/lab_pin.sym} 240 -630 0 1 {name=l7 lab=vfwr}
C {devices/lab_pin.sym} 240 -600 0 1 {name=l8 lab=vbulk}
T {bulk to VFWR when VFWR is higher} 290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -600 0 0 {name=MBS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -570 0 1 {name=l9 lab=vbulk}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l10 lab=vfwr}
C {devices/lab_pin.sym} 660 -630 0 1 {name=l11 lab=vsto}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l12 lab=vbulk}
T {bulk to VSTO when VSTO is higher} 710 -620 0 0 0.2 0.2 {}
T {gate drive
----------} -200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -280 0 0 {name=MENN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -310 0 1 {name=l13 lab=enb}
C {devices/lab_pin.sym} -220 -280 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l16 lab=vss}
T {enable inverter} -130 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -280 0 0 {name=MENP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l17 lab=enb}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 240 -310 0 1 {name=l19 lab=vctl}
C {devices/lab_pin.sym} 240 -280 0 1 {name=l20 lab=vctl}
T {enable inverter} 290 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -120 0 0 {name=MDPE W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l21 lab=dp}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l23 lab=vctl}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l24 lab=vctl}
T {wide, fast turn-off edge on the pass gate} -130 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -120 0 0 {name=MDP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l25 lab=dw}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l26 lab=cmp}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l27 lab=dp}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l28 lab=vctl}
T {wide, fast turn-off edge on the pass gate} 290 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -120 0 0 {name=MDN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l29 lab=gate}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l30 lab=cmp}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l31 lab=dn}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l32 lab=vss}
T {turn-on edge, pass gate to VSS} 710 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -120 0 0 {name=MDNE W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -150 0 1 {name=l33 lab=dn}
C {devices/lab_pin.sym} 1040 -120 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 1080 -90 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=l36 lab=vss}
T {turn-on edge, pass gate to VSS} 1130 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -120 0 0 {name=MDW W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -90 0 1 {name=l41 lab=gate}
C {devices/lab_pin.sym} 1460 -120 0 0 {name=l42 lab=wake}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=l43 lab=dw}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l44 lab=vctl}
T {wake override in series with the pull-up, same size as MDP} 1550 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -120 0 0 {name=MDWN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l45 lab=gate}
C {devices/lab_pin.sym} 1880 -120 0 0 {name=l46 lab=wake}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l47 lab=dn}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l48 lab=vss}
T {wake override pull-down, same size as MDN} 1970 -140 0 0 0.2 0.2 {}
T {gate switch
-----------} -200 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 200 0 0 {name=MHOLD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 230 0 1 {name=l37 lab=gate}
C {devices/lab_pin.sym} -220 200 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} -180 170 0 1 {name=l39 lab=vsto}
C {devices/lab_pin.sym} -180 200 0 1 {name=l40 lab=vbulk}
T {holds the gate at VSTO while disabled, pass is a diode} -130 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -420 0 0 {name=p8 lab=wake}
