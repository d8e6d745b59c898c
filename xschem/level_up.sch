v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_up.sch  Tester logic to store-domain level shifter
------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -700 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -560 -660 0 0 {name=p2 lab=vddt}
C {devices/iopin.sym} -560 -620 0 0 {name=p3 lab=vctl}
C {devices/iopin.sym} -560 -580 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -560 -540 0 0 {name=p5 lab=out}
T {input inverter, tester supply
-----------------------------} -200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -600 0 0 {name=MPIN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -570 0 1 {name=l1 lab=inb}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l3 lab=vddt}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l4 lab=vddt}
T {thick oxide, works from 1.62 V at ss_cold} -130 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -450 0 0 {name=MNIN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l8 lab=vss}
T {thick oxide, as MPIN} -130 -470 0 0 0.2 0.2 {}
T {cross-coupled shifter
---------------------} 400 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -600 0 0 {name=MPSET W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l9 lab=set}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=reset}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l11 lab=vctl}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 lab=vctl}
T {weak, so the NMOS wins at 5.0 V ff_hot} 470 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -600 0 0 {name=MPRESET W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l13 lab=reset}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l14 lab=set}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l15 lab=vctl}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l16 lab=vctl}
T {weak, as MPSET} 1070 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -450 0 0 {name=MNSET W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l17 lab=set}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l20 lab=vss}
T {gate at VDDT, 20x stronger than MPSET at ss_cold} 470 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -450 0 0 {name=MNRESET W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l21 lab=reset}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l22 lab=inb}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l24 lab=vss}
T {as MNSET} 1070 -470 0 0 0.2 0.2 {}
T {output
------} 1600 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -600 0 0 {name=MPOUT W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l26 lab=set}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l27 lab=vctl}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l28 lab=vctl}
T {drives the detector gate load} 1670 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -450 0 0 {name=MNOUT W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l30 lab=set}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l32 lab=vss}
T {as MPOUT} 1670 -470 0 0 0.2 0.2 {}
T {field default
-------------} -200 -200 0 0 0.3 0.3 {}
T {With VDDT at 0 V nothing drives the shifter, so FIELD clears it whenever OUT is high.
The FIELD pull-up conducts only while OUT is high, so an idle shifter draws leakage alone.} -200 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 0 0 0 {name=MPFIELD1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 1 {name=l33 lab=field1}
C {devices/lab_pin.sym} -220 0 0 0 {name=l34 lab=vddt}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l35 lab=vctl}
C {devices/lab_pin.sym} -180 0 0 1 {name=l36 lab=vctl}
T {long, limits the current while OUT is high in test} -130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPFIELD2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l37 lab=field2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l38 lab=vddt}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l39 lab=field1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l40 lab=vctl}
T {as MPFIELD1} 470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 200 0 0 {name=MPFIELD3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 230 0 1 {name=l41 lab=field}
C {devices/lab_pin.sym} -220 200 0 0 {name=l42 lab=set}
C {devices/lab_pin.sym} -180 170 0 1 {name=l43 lab=field2}
C {devices/lab_pin.sym} -180 200 0 1 {name=l44 lab=vctl}
T {on only while OUT is high} -130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MNFIELD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l45 lab=field}
C {devices/lab_pin.sym} 980 400 0 0 {name=l46 lab=vddt}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l48 lab=vss}
T {holds FIELD low while VDDT is up} 1070 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MNCLEAR W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l49 lab=reset}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l50 lab=field}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l52 lab=vss}
T {outweighs MPRESET} 1670 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -200 0 0 {name=Cwout m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l54 lab=vss}
T {estimated wire load} 1670 -220 0 0 0.2 0.2 {}
