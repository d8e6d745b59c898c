v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  Weak-inversion beta multiplier with start-up
------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -700 0 0 {name=p1 lab=vctl}
C {devices/iopin.sym} -560 -660 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -560 -620 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -560 -580 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -560 -540 0 0 {name=p5 lab=idis}
C {devices/iopin.sym} -560 -500 0 0 {name=p6 lab=rdy}
T {beta multiplier core
--------------------} -200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -700 0 0 {name=MPREF W=1 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -670 0 1 {name=l1 lab=pref}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l2 lab=pgate}
C {devices/lab_pin.sym} -180 -730 0 1 {name=l3 lab=vctl}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l4 lab=vctl}
T {4 units of 1/8, 50 nA} -130 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -550 0 0 {name=MPREFC W=4 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -520 0 1 {name=l5 lab=pgate}
C {devices/lab_pin.sym} -220 -550 0 0 {name=l6 lab=pgate}
C {devices/lab_pin.sym} -180 -580 0 1 {name=l7 lab=pref}
C {devices/lab_pin.sym} -180 -550 0 1 {name=l8 lab=vctl}
T {wide drain-side half, holds VDS of MPREF near zero} -130 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -700 0 0 {name=MPCOPY W=1 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l9 lab=pcopy}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l11 lab=vctl}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l12 lab=vctl}
T {copies the reference branch} 470 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -550 0 0 {name=MPCOPYC W=4 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l13 lab=ngate}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l15 lab=pcopy}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l16 lab=vctl}
T {self-cascode, cuts the supply error of the copy} 470 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -300 0 0 {name=MNBIG W=10 L=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l17 lab=pgate}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l18 lab=ngate}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l19 lab=nres}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l20 lab=vss}
T {K = 8 against MNDIODE, weak inversion} -130 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -300 0 0 {name=MNDIODE W=10 L=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l21 lab=ngate}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 lab=ngate}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l24 lab=vss}
T {2 units of 10/8, weak inversion at 50 nA} 470 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 -100 0 0 {name=RPTAT1 W=0.35 L=273 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l25 lab=nres}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l26 lab=nres1}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l27 lab=vss}
T {1 of 6, 1.6 Mohm in all sets 50 nA, res_high_po tracks n VT} -110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 20 0 0 {name=RPTAT2 W=0.35 L=273 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l28 lab=nres1}
C {devices/lab_pin.sym} -180 50 0 1 {name=l29 lab=nres2}
C {devices/lab_pin.sym} -200 20 0 0 {name=l30 lab=vss}
T {1 of 6, 1.6 Mohm in all sets 50 nA, res_high_po tracks n VT} -110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 140 0 0 {name=RPTAT3 W=0.35 L=273 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 110 0 1 {name=l31 lab=nres2}
C {devices/lab_pin.sym} -180 170 0 1 {name=l32 lab=nres3}
C {devices/lab_pin.sym} -200 140 0 0 {name=l33 lab=vss}
T {1 of 6, 1.6 Mohm in all sets 50 nA, res_high_po tracks n VT} -110 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 260 0 0 {name=RPTAT4 W=0.35 L=273 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 230 0 1 {name=l34 lab=nres3}
C {devices/lab_pin.sym} -180 290 0 1 {name=l35 lab=nres4}
C {devices/lab_pin.sym} -200 260 0 0 {name=l36 lab=vss}
T {1 of 6, 1.6 Mohm in all sets 50 nA, res_high_po tracks n VT} -110 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 380 0 0 {name=RPTAT5 W=0.35 L=273 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 350 0 1 {name=l37 lab=nres4}
C {devices/lab_pin.sym} -180 410 0 1 {name=l38 lab=nres5}
C {devices/lab_pin.sym} -200 380 0 0 {name=l39 lab=vss}
T {1 of 6, 1.6 Mohm in all sets 50 nA, res_high_po tracks n VT} -110 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 500 0 0 {name=RPTAT6 W=0.35 L=273 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 470 0 1 {name=l40 lab=nres5}
C {devices/lab_pin.sym} -180 530 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} -200 500 0 0 {name=l42 lab=vss}
T {1 of 6, 1.6 Mohm in all sets 50 nA, res_high_po tracks n VT} -110 480 0 0 0.2 0.2 {}
T {outputs
-------} 1000 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -700 0 0 {name=MPBIAS W=1 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l43 lab=pbias}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l44 lab=pgate}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l45 lab=vctl}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l46 lab=vctl}
T {8 units, 100 nA into the comparator} 1070 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -550 0 0 {name=MPBIASC W=4 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l47 lab=ibias}
C {devices/lab_pin.sym} 980 -550 0 0 {name=l48 lab=pgate}
C {devices/lab_pin.sym} 1020 -580 0 1 {name=l49 lab=pbias}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l50 lab=vctl}
T {self-cascode as in the core} 1070 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MPDIS1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l51 lab=idis1}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l52 lab=pgate}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l53 lab=vctl}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l54 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -250 0 0 {name=MPDIS2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l55 lab=idis2}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l56 lab=pgate}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l57 lab=idis1}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l58 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MPDIS3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l59 lab=idis3}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l60 lab=pgate}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l61 lab=idis2}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l62 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 50 0 0 {name=MPDIS4 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l63 lab=idis4}
C {devices/lab_pin.sym} 980 50 0 0 {name=l64 lab=pgate}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l65 lab=idis3}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l66 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MPDIS5 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l67 lab=idis5}
C {devices/lab_pin.sym} 980 200 0 0 {name=l68 lab=pgate}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l69 lab=idis4}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l70 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 350 0 0 {name=MPDIS6 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l71 lab=idis6}
C {devices/lab_pin.sym} 980 350 0 0 {name=l72 lab=pgate}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l73 lab=idis5}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l74 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 500 0 0 {name=MPDIS7 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l75 lab=idis7}
C {devices/lab_pin.sym} 980 500 0 0 {name=l76 lab=pgate}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l77 lab=idis6}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l78 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 650 0 0 {name=MPDIS8 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l79 lab=idis8}
C {devices/lab_pin.sym} 980 650 0 0 {name=l80 lab=pgate}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l81 lab=idis7}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l82 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 800 0 0 {name=MPDIS9 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l83 lab=idis9}
C {devices/lab_pin.sym} 980 800 0 0 {name=l84 lab=pgate}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l85 lab=idis8}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l86 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 950 0 0 {name=MPDIS10 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l87 lab=idis10}
C {devices/lab_pin.sym} 980 950 0 0 {name=l88 lab=pgate}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l89 lab=idis9}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l90 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1100 0 0 {name=MPDIS11 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l91 lab=idis11}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l92 lab=pgate}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l93 lab=idis10}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l94 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1250 0 0 {name=MPDIS12 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l95 lab=idis12}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l96 lab=pgate}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l97 lab=idis11}
C {devices/lab_pin.sym} 1020 1250 0 1 {name=l98 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1400 0 0 {name=MPDIS13 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l99 lab=idis13}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l100 lab=pgate}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l101 lab=idis12}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l102 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1550 0 0 {name=MPDIS14 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l103 lab=idis}
C {devices/lab_pin.sym} 980 1550 0 0 {name=l104 lab=pgate}
C {devices/lab_pin.sym} 1020 1520 0 1 {name=l105 lab=idis13}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l106 lab=vctl}
T {one of 14 units in series, 1 nA into the detector} 1070 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1750 0 0 {name=MPRDY W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1780 0 1 {name=l147 lab=rdyc}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l148 lab=pgate}
C {devices/lab_pin.sym} 1020 1720 0 1 {name=l149 lab=vctl}
C {devices/lab_pin.sym} 1020 1750 0 1 {name=l150 lab=vctl}
T {one unit, 12.5 nA into the detector's ready node} 1070 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1900 0 0 {name=MPRDYC W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=l151 lab=rdy}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l152 lab=pgate}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l153 lab=rdyc}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=l154 lab=vctl}
T {self-cascode, no current once the node is at VCTL} 1070 1880 0 0 0.2 0.2 {}
T {enable
------} 1800 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=MPINV W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l107 lab=enb}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l108 lab=en}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l109 lab=vctl}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l110 lab=vctl}
T {enable inverter} 1870 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -450 0 0 {name=MNINV W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l111 lab=enb}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l112 lab=en}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l114 lab=vss}
T {enable inverter} 1870 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MPOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l115 lab=pgate}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l116 lab=en}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l117 lab=vctl}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l118 lab=vctl}
T {mirrors off while disabled} 1870 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -150 0 0 {name=MNOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l119 lab=ngate}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l120 lab=enb}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l122 lab=vss}
T {core off while disabled} 1870 -170 0 0 0.2 0.2 {}
T {start-up
--------} 2600 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -600 0 0 {name=MPSENSE W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l123 lab=start}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l124 lab=pgate}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l125 lab=vctl}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l126 lab=vctl}
T {one unit, lifts START once the core runs} 2670 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -450 0 0 {name=MNRESET W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -480 0 1 {name=l127 lab=start}
C {devices/lab_pin.sym} 2580 -450 0 0 {name=l128 lab=enb}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2620 -450 0 1 {name=l130 lab=vss}
T {clears START while disabled} 2670 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -300 0 0 {name=MNLEAK W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l131 lab=start}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l134 lab=vss}
T {off, its leakage outweighs that of MPSENSE} 2670 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -150 0 0 {name=MPARM W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l135 lab=kick}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l136 lab=enb}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l137 lab=vctl}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l138 lab=vctl}
T {long, limits the start current to a few uA, none while disabled} 2670 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MPKICK W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l139 lab=ngate}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l140 lab=start}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l141 lab=kick}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l142 lab=vctl}
T {small gate, so a slow VCTL ramp couples little into START} 2670 -20 0 0 0.2 0.2 {}
T {START rests low on the leakage of MNLEAK until the core runs.
No start-up branch conducts once START is at VCTL or while EN is low.} 2600 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 -600 0 0 {name=Cwpgate m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 -630 0 1 {name=l143 lab=pgate}
C {devices/lab_pin.sym} 3300 -570 0 1 {name=l144 lab=vss}
T {estimated wire load} 3370 -620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 -450 0 0 {name=Cwngate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 -480 0 1 {name=l145 lab=ngate}
C {devices/lab_pin.sym} 3300 -420 0 1 {name=l146 lab=vss}
T {estimated wire load} 3370 -470 0 0 0.2 0.2 {}
