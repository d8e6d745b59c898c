v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
detector.sch  Vibration detector with enable logic
------------------------------------------------------------} -600 -1300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -1100 0 0 {name=p1 lab=pzt_p}
C {devices/iopin.sym} -560 -1060 0 0 {name=p2 lab=pzt_n}
C {devices/iopin.sym} -560 -1020 0 0 {name=p3 lab=vfwr}
C {devices/iopin.sym} -560 -980 0 0 {name=p4 lab=vsto}
C {devices/iopin.sym} -560 -940 0 0 {name=p5 lab=vbulk}
C {devices/iopin.sym} -560 -900 0 0 {name=p6 lab=vctl}
C {devices/iopin.sym} -560 -860 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -560 -820 0 0 {name=p8 lab=idis}
C {devices/iopin.sym} -560 -780 0 0 {name=p9 lab=discharge}
C {devices/iopin.sym} -560 -740 0 0 {name=p10 lab=force}
C {devices/iopin.sym} -560 -700 0 0 {name=p11 lab=en}
T {bias distribution
--------------------} 0 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1150 0 0 {name=MREF W=1 L=20 mult=28 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1180 0 1 {name=l1 lab=idis}
C {devices/lab_pin.sym} -20 -1150 0 0 {name=l2 lab=idis}
C {devices/lab_pin.sym} 20 -1120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -1150 0 1 {name=l4 lab=vss}
T {28 units of 1/20 take the 1 nA reference, one unit per 35 pA sink} 70 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1040 0 0 {name=MOFF W=0.42 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l5 lab=idis}
C {devices/lab_pin.sym} -20 -1040 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 -1010 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -1040 0 1 {name=l8 lab=vss}
T {grounds the mirror gate while EN is low} 70 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -930 0 0 {name=MPBN W=6 L=20 mult=14 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -960 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} -20 -930 0 0 {name=l10 lab=idis}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l12 lab=vss}
T {84 units, 3 nA for the first-stage pull-ups} 70 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -820 0 0 {name=MPB W=1 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -790 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} -20 -820 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l15 lab=vctl}
C {devices/lab_pin.sym} 20 -820 0 1 {name=l16 lab=vctl}
T {pull-up reference diode} 70 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -710 0 0 {name=MPBOFF W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} -20 -710 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l19 lab=vctl}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l20 lab=vctl}
T {holds every pull-up off while EN is low} 70 -730 0 0 0.2 0.2 {}
T {peak node P
--------------------} 900 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 900 -1150 0 0 {name=DP model=diode_pd2nw_11v0 area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1120 0 1 {name=l21 lab=pzt_p}
C {devices/lab_pin.sym} 900 -1180 0 1 {name=l22 lab=peak_p}
T {3 x 3 um, small area keeps the model's current step small} 970 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 900 -1040 0 0 {name=DWP model=diode_pd2nw_11v0 area=49 perim=28 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1010 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 900 -1070 0 1 {name=l24 lab=peak_p}
T {stands for the 7 x 7 um well-to-substrate junction, which the PDK library does not model} 970 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -930 0 0 {name=CP model=cap_mim_m3_1 W=59 L=59 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -960 0 1 {name=l25 lab=peak_p}
C {devices/lab_pin.sym} 900 -900 0 1 {name=l26 lab=vss}
T {7 pF, sets the disable delay with the 35 pA sink} 970 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -820 0 0 {name=MSINKP W=1 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l27 lab=peak_p}
C {devices/lab_pin.sym} 880 -820 0 0 {name=l28 lab=idis}
C {devices/lab_pin.sym} 920 -790 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 920 -820 0 1 {name=l30 lab=vss}
T {one unit, 35 pA at 1 nA reference} 970 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -710 0 0 {name=MDISP W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l31 lab=peak_p}
C {devices/lab_pin.sym} 880 -710 0 0 {name=l32 lab=discharge}
C {devices/lab_pin.sym} 920 -680 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 -710 0 1 {name=l34 lab=vss}
T {long channel keeps its leakage under the sink} 970 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -600 0 0 {name=MLIMP W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l35 lab=peak_p}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l36 lab=vctl}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l37 lab=gate_p}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l38 lab=vss}
T {gate at VCTL keeps the first stage under 5.5 V} 970 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -490 0 0 {name=MINP W=1 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l39 lab=first_p}
C {devices/lab_pin.sym} 880 -490 0 0 {name=l40 lab=gate_p}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l42 lab=vss}
T {falls below 3 nA near 0.65 V, the falling threshold} 970 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -380 0 0 {name=MPUP W=1 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l43 lab=first_p}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l45 lab=vctl}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l46 lab=vctl}
T {3 nA pull-up from the bias, none with EN low} 970 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -270 0 0 {name=MKAP W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l47 lab=first_p}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l48 lab=second_p}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l49 lab=keep_p}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l50 lab=vctl}
T {weak keeper, bias-free hold of a low node} 970 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -160 0 0 {name=MKBP W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l51 lab=keep_p}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l52 lab=second_p}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l53 lab=vctl}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l54 lab=vctl}
T {second half of the 40 um keeper} 970 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -50 0 0 {name=MPDP W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l55 lab=peak_p}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l56 lab=peak_p}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l57 lab=pull_p}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l58 lab=vss}
T {self-limiting pull-down, tens of nA at most from an electrode} 970 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 60 0 0 {name=MPSP W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l59 lab=pull_p}
C {devices/lab_pin.sym} 880 60 0 0 {name=l60 lab=first_p}
C {devices/lab_pin.sym} 920 90 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l62 lab=vss}
T {pull-down on only below threshold} 970 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 170 0 0 {name=MP2P W=0.42 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 200 0 1 {name=l63 lab=second_p}
C {devices/lab_pin.sym} 880 170 0 0 {name=l64 lab=first_p}
C {devices/lab_pin.sym} 920 140 0 1 {name=l65 lab=vctl}
C {devices/lab_pin.sym} 920 170 0 1 {name=l66 lab=vctl}
T {long channel limits crowbar on slow edges} 970 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 280 0 0 {name=MN2P W=0.42 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 1 {name=l67 lab=second_p}
C {devices/lab_pin.sym} 880 280 0 0 {name=l68 lab=first_p}
C {devices/lab_pin.sym} 920 310 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 920 280 0 1 {name=l70 lab=vss}
T {long channel limits crowbar on slow edges} 970 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 390 0 0 {name=Cwpeak_p value=20f}
C {devices/lab_pin.sym} 900 360 0 1 {name=l71 lab=peak_p}
C {devices/lab_pin.sym} 900 420 0 1 {name=l72 lab=vss}
T {estimated wire load} 970 370 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 500 0 0 {name=Cwfirst_p value=5f}
C {devices/lab_pin.sym} 900 470 0 1 {name=l73 lab=first_p}
C {devices/lab_pin.sym} 900 530 0 1 {name=l74 lab=vss}
T {estimated wire load} 970 480 0 0 0.2 0.2 {}
T {peak node N
--------------------} 1800 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 1800 -1150 0 0 {name=DN model=diode_pd2nw_11v0 area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1120 0 1 {name=l75 lab=pzt_n}
C {devices/lab_pin.sym} 1800 -1180 0 1 {name=l76 lab=peak_n}
T {3 x 3 um, small area keeps the model's current step small} 1870 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1800 -1040 0 0 {name=DWN model=diode_pd2nw_11v0 area=49 perim=28 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -1010 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1800 -1070 0 1 {name=l78 lab=peak_n}
T {stands for the 7 x 7 um well-to-substrate junction, which the PDK library does not model} 1870 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -930 0 0 {name=CN model=cap_mim_m3_1 W=59 L=59 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -960 0 1 {name=l79 lab=peak_n}
C {devices/lab_pin.sym} 1800 -900 0 1 {name=l80 lab=vss}
T {7 pF, sets the disable delay with the 35 pA sink} 1870 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -820 0 0 {name=MSINKN W=1 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l81 lab=peak_n}
C {devices/lab_pin.sym} 1780 -820 0 0 {name=l82 lab=idis}
C {devices/lab_pin.sym} 1820 -790 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1820 -820 0 1 {name=l84 lab=vss}
T {one unit, 35 pA at 1 nA reference} 1870 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -710 0 0 {name=MDISN W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -740 0 1 {name=l85 lab=peak_n}
C {devices/lab_pin.sym} 1780 -710 0 0 {name=l86 lab=discharge}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 -710 0 1 {name=l88 lab=vss}
T {long channel keeps its leakage under the sink} 1870 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -600 0 0 {name=MLIMN W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l89 lab=peak_n}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l90 lab=vctl}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l91 lab=gate_n}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l92 lab=vss}
T {gate at VCTL keeps the first stage under 5.5 V} 1870 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -490 0 0 {name=MINN W=1 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l93 lab=first_n}
C {devices/lab_pin.sym} 1780 -490 0 0 {name=l94 lab=gate_n}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l96 lab=vss}
T {falls below 3 nA near 0.65 V, the falling threshold} 1870 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -380 0 0 {name=MPUN W=1 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l97 lab=first_n}
C {devices/lab_pin.sym} 1780 -380 0 0 {name=l98 lab=pbias}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l99 lab=vctl}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l100 lab=vctl}
T {3 nA pull-up from the bias, none with EN low} 1870 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -270 0 0 {name=MKAN W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l101 lab=first_n}
C {devices/lab_pin.sym} 1780 -270 0 0 {name=l102 lab=second_n}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l103 lab=keep_n}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l104 lab=vctl}
T {weak keeper, bias-free hold of a low node} 1870 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -160 0 0 {name=MKBN W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l105 lab=keep_n}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=l106 lab=second_n}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=l107 lab=vctl}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l108 lab=vctl}
T {second half of the 40 um keeper} 1870 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -50 0 0 {name=MPDN W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l109 lab=peak_n}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l110 lab=peak_n}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l111 lab=pull_n}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l112 lab=vss}
T {self-limiting pull-down, tens of nA at most from an electrode} 1870 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 60 0 0 {name=MPSN W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l113 lab=pull_n}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l114 lab=first_n}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l116 lab=vss}
T {pull-down on only below threshold} 1870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 170 0 0 {name=MP2N W=0.42 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l117 lab=second_n}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l118 lab=first_n}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l119 lab=vctl}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l120 lab=vctl}
T {long channel limits crowbar on slow edges} 1870 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 280 0 0 {name=MN2N W=0.42 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l121 lab=second_n}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l122 lab=first_n}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l124 lab=vss}
T {long channel limits crowbar on slow edges} 1870 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 390 0 0 {name=Cwpeak_n value=20f}
C {devices/lab_pin.sym} 1800 360 0 1 {name=l125 lab=peak_n}
C {devices/lab_pin.sym} 1800 420 0 1 {name=l126 lab=vss}
T {estimated wire load} 1870 370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 500 0 0 {name=Cwfirst_n value=5f}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l127 lab=first_n}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l128 lab=vss}
T {estimated wire load} 1870 480 0 0 0.2 0.2 {}
T {hold node
--------------------} 2700 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -1150 0 0 {name=MHOLD W=2 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1120 0 1 {name=l129 lab=hold}
C {devices/lab_pin.sym} 2680 -1150 0 0 {name=l130 lab=vsto}
C {devices/lab_pin.sym} 2720 -1180 0 1 {name=l131 lab=vfwr}
C {devices/lab_pin.sym} 2720 -1150 0 1 {name=l132 lab=vbulk}
T {replica of the pass device, conducts with it while EN is low} 2770 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -1040 0 0 {name=CHOLD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -1070 0 1 {name=l133 lab=hold}
C {devices/lab_pin.sym} 2700 -1010 0 1 {name=l134 lab=vss}
T {0.5 pF, about 25 ms on the 70 pA sink} 2770 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -930 0 0 {name=MSINKH W=1 L=20 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -960 0 1 {name=l135 lab=hold}
C {devices/lab_pin.sym} 2680 -930 0 0 {name=l136 lab=idis}
C {devices/lab_pin.sym} 2720 -900 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 2720 -930 0 1 {name=l138 lab=vss}
T {two units, 70 pA} 2770 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -820 0 0 {name=MDISH W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -850 0 1 {name=l139 lab=hold}
C {devices/lab_pin.sym} 2680 -820 0 0 {name=l140 lab=discharge}
C {devices/lab_pin.sym} 2720 -790 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2720 -820 0 1 {name=l142 lab=vss}
T {long channel keeps its leakage under the sink} 2770 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -710 0 0 {name=MLIMH W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -740 0 1 {name=l143 lab=hold}
C {devices/lab_pin.sym} 2680 -710 0 0 {name=l144 lab=vctl}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l145 lab=gate_h}
C {devices/lab_pin.sym} 2720 -710 0 1 {name=l146 lab=vss}
T {gate at VCTL keeps the first stage under 5.5 V} 2770 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -600 0 0 {name=MINH W=1 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l147 lab=first_h}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l148 lab=gate_h}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l150 lab=vss}
T {same threshold as the peak stages} 2770 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -490 0 0 {name=MPUH W=1 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -460 0 1 {name=l151 lab=first_h}
C {devices/lab_pin.sym} 2680 -490 0 0 {name=l152 lab=pbias}
C {devices/lab_pin.sym} 2720 -520 0 1 {name=l153 lab=vctl}
C {devices/lab_pin.sym} 2720 -490 0 1 {name=l154 lab=vctl}
T {3 nA pull-up from the bias} 2770 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -380 0 0 {name=MKAH W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -350 0 1 {name=l155 lab=first_h}
C {devices/lab_pin.sym} 2680 -380 0 0 {name=l156 lab=second_h}
C {devices/lab_pin.sym} 2720 -410 0 1 {name=l157 lab=keep_h}
C {devices/lab_pin.sym} 2720 -380 0 1 {name=l158 lab=vctl}
T {weak keeper} 2770 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -270 0 0 {name=MKBH W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -240 0 1 {name=l159 lab=keep_h}
C {devices/lab_pin.sym} 2680 -270 0 0 {name=l160 lab=second_h}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l161 lab=vctl}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l162 lab=vctl}
T {second half of the keeper} 2770 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -160 0 0 {name=MPDH W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -190 0 1 {name=l163 lab=hold}
C {devices/lab_pin.sym} 2680 -160 0 0 {name=l164 lab=hold}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l165 lab=pull_h}
C {devices/lab_pin.sym} 2720 -160 0 1 {name=l166 lab=vss}
T {self-limiting pull-down} 2770 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -50 0 0 {name=MPSH W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -80 0 1 {name=l167 lab=pull_h}
C {devices/lab_pin.sym} 2680 -50 0 0 {name=l168 lab=first_h}
C {devices/lab_pin.sym} 2720 -20 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l170 lab=vss}
T {pull-down on only below threshold} 2770 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 60 0 0 {name=MP2H W=0.42 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l171 lab=second_h}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l172 lab=first_h}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l173 lab=vctl}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l174 lab=vctl}
T {long channel limits crowbar} 2770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 170 0 0 {name=MN2H W=0.42 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l175 lab=second_h}
C {devices/lab_pin.sym} 2680 170 0 0 {name=l176 lab=first_h}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l178 lab=vss}
T {long channel limits crowbar} 2770 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 280 0 0 {name=Cwhold value=10f}
C {devices/lab_pin.sym} 2700 250 0 1 {name=l179 lab=hold}
C {devices/lab_pin.sym} 2700 310 0 1 {name=l180 lab=vss}
T {estimated wire load} 2770 260 0 0 0.2 0.2 {}
T {request
--------------------} 3600 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -1150 0 0 {name=MRQA W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -1180 0 1 {name=l181 lab=req_b}
C {devices/lab_pin.sym} 3580 -1150 0 0 {name=l182 lab=second_p}
C {devices/lab_pin.sym} 3620 -1120 0 1 {name=l183 lab=req_x}
C {devices/lab_pin.sym} 3620 -1150 0 1 {name=l184 lab=vss}
T {logic, long enough to keep leakage low} 3670 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -1040 0 0 {name=MRQB W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -1070 0 1 {name=l185 lab=req_x}
C {devices/lab_pin.sym} 3580 -1040 0 0 {name=l186 lab=second_n}
C {devices/lab_pin.sym} 3620 -1010 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 3620 -1040 0 1 {name=l188 lab=vss}
T {logic} 3670 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -930 0 0 {name=MRQC W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -960 0 1 {name=l189 lab=req_b}
C {devices/lab_pin.sym} 3580 -930 0 0 {name=l190 lab=second_h}
C {devices/lab_pin.sym} 3620 -900 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 3620 -930 0 1 {name=l192 lab=vss}
T {logic} 3670 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -820 0 0 {name=MRQD W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -790 0 1 {name=l193 lab=req_y}
C {devices/lab_pin.sym} 3580 -820 0 0 {name=l194 lab=second_p}
C {devices/lab_pin.sym} 3620 -850 0 1 {name=l195 lab=vctl}
C {devices/lab_pin.sym} 3620 -820 0 1 {name=l196 lab=vctl}
T {logic} 3670 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -710 0 0 {name=MRQE W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -680 0 1 {name=l197 lab=req_y}
C {devices/lab_pin.sym} 3580 -710 0 0 {name=l198 lab=second_n}
C {devices/lab_pin.sym} 3620 -740 0 1 {name=l199 lab=vctl}
C {devices/lab_pin.sym} 3620 -710 0 1 {name=l200 lab=vctl}
T {logic} 3670 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -600 0 0 {name=MRQF W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l201 lab=req_b}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l202 lab=second_h}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l203 lab=req_y}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l204 lab=vctl}
T {logic} 3670 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -490 0 0 {name=MRQG W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -520 0 1 {name=l205 lab=req}
C {devices/lab_pin.sym} 3580 -490 0 0 {name=l206 lab=req_b}
C {devices/lab_pin.sym} 3620 -460 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 3620 -490 0 1 {name=l208 lab=vss}
T {logic} 3670 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -380 0 0 {name=MRQH W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -350 0 1 {name=l209 lab=req}
C {devices/lab_pin.sym} 3580 -380 0 0 {name=l210 lab=req_b}
C {devices/lab_pin.sym} 3620 -410 0 1 {name=l211 lab=vctl}
C {devices/lab_pin.sym} 3620 -380 0 1 {name=l212 lab=vctl}
T {logic} 3670 -400 0 0 0.2 0.2 {}
T {undervoltage lock-out
---------------------} 4500 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -1150 0 0 {name=MEVA W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -1180 0 1 {name=l213 lab=eval_b}
C {devices/lab_pin.sym} 4480 -1150 0 0 {name=l214 lab=req}
C {devices/lab_pin.sym} 4520 -1120 0 1 {name=l215 lab=eval_x}
C {devices/lab_pin.sym} 4520 -1150 0 1 {name=l216 lab=vss}
T {logic} 4570 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -1040 0 0 {name=MEVB W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -1070 0 1 {name=l217 lab=eval_x}
C {devices/lab_pin.sym} 4480 -1040 0 0 {name=l218 lab=enb}
C {devices/lab_pin.sym} 4520 -1010 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 4520 -1040 0 1 {name=l220 lab=vss}
T {logic} 4570 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -930 0 0 {name=MEVC W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -900 0 1 {name=l221 lab=eval_b}
C {devices/lab_pin.sym} 4480 -930 0 0 {name=l222 lab=req}
C {devices/lab_pin.sym} 4520 -960 0 1 {name=l223 lab=vctl}
C {devices/lab_pin.sym} 4520 -930 0 1 {name=l224 lab=vctl}
T {logic} 4570 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -820 0 0 {name=MEVD W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -790 0 1 {name=l225 lab=eval_b}
C {devices/lab_pin.sym} 4480 -820 0 0 {name=l226 lab=enb}
C {devices/lab_pin.sym} 4520 -850 0 1 {name=l227 lab=vctl}
C {devices/lab_pin.sym} 4520 -820 0 1 {name=l228 lab=vctl}
T {logic} 4570 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -710 0 0 {name=MUSW W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -680 0 1 {name=l229 lab=uv_top}
C {devices/lab_pin.sym} 4480 -710 0 0 {name=l230 lab=eval_b}
C {devices/lab_pin.sym} 4520 -740 0 1 {name=l231 lab=vctl}
C {devices/lab_pin.sym} 4520 -710 0 1 {name=l232 lab=vctl}
T {cuts the sense stack outside evaluation} 4570 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -600 0 0 {name=MUSP W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -570 0 1 {name=l233 lab=uv_mid}
C {devices/lab_pin.sym} 4480 -600 0 0 {name=l234 lab=uv_mid}
C {devices/lab_pin.sym} 4520 -630 0 1 {name=l235 lab=uv_top}
C {devices/lab_pin.sym} 4520 -600 0 1 {name=l236 lab=vctl}
T {sense diode, |Vtp|} 4570 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -490 0 0 {name=MUSN W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -520 0 1 {name=l237 lab=uv_mid}
C {devices/lab_pin.sym} 4480 -490 0 0 {name=l238 lab=uv_mid}
C {devices/lab_pin.sym} 4520 -460 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 4520 -490 0 1 {name=l240 lab=vss}
T {sense diode, Vtn} 4570 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -380 0 0 {name=MUMIR W=4 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -410 0 1 {name=l241 lab=uv_b}
C {devices/lab_pin.sym} 4480 -380 0 0 {name=l242 lab=uv_mid}
C {devices/lab_pin.sym} 4520 -350 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 4520 -380 0 1 {name=l244 lab=vss}
T {mirror gain about 200 sets the release near Vtn + |Vtp|} 4570 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -270 0 0 {name=MUPA W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -240 0 1 {name=l245 lab=uv_b}
C {devices/lab_pin.sym} 4480 -270 0 0 {name=l246 lab=eval_b}
C {devices/lab_pin.sym} 4520 -300 0 1 {name=l247 lab=uv_pull}
C {devices/lab_pin.sym} 4520 -270 0 1 {name=l248 lab=vctl}
T {reference pull-up, tracks |Vtp| alone} 4570 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -160 0 0 {name=MUPB W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -130 0 1 {name=l249 lab=uv_pull}
C {devices/lab_pin.sym} 4480 -160 0 0 {name=l250 lab=eval_b}
C {devices/lab_pin.sym} 4520 -190 0 1 {name=l251 lab=vctl}
C {devices/lab_pin.sym} 4520 -160 0 1 {name=l252 lab=vctl}
T {second half of the reference pull-up} 4570 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -50 0 0 {name=MURST W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -20 0 1 {name=l253 lab=uv_b}
C {devices/lab_pin.sym} 4480 -50 0 0 {name=l254 lab=req}
C {devices/lab_pin.sym} 4520 -80 0 1 {name=l255 lab=vctl}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l256 lab=vctl}
T {resets the lock-out while not requested} 4570 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 60 0 0 {name=MULA W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l257 lab=uv_b}
C {devices/lab_pin.sym} 4480 60 0 0 {name=l258 lab=en}
C {devices/lab_pin.sym} 4520 90 0 1 {name=l259 lab=uv_latch}
C {devices/lab_pin.sym} 4520 60 0 1 {name=l260 lab=vss}
T {holds the release while EN is high} 4570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 170 0 0 {name=MULB W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 140 0 1 {name=l261 lab=uv_latch}
C {devices/lab_pin.sym} 4480 170 0 0 {name=l262 lab=ok}
C {devices/lab_pin.sym} 4520 200 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 4520 170 0 1 {name=l264 lab=vss}
T {latch only a released lock-out} 4570 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 280 0 0 {name=MOKN W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 250 0 1 {name=l265 lab=ok}
C {devices/lab_pin.sym} 4480 280 0 0 {name=l266 lab=uv_b}
C {devices/lab_pin.sym} 4520 310 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 4520 280 0 1 {name=l268 lab=vss}
T {logic} 4570 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 390 0 0 {name=MOKP W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4520 420 0 1 {name=l269 lab=ok}
C {devices/lab_pin.sym} 4480 390 0 0 {name=l270 lab=uv_b}
C {devices/lab_pin.sym} 4520 360 0 1 {name=l271 lab=vctl}
C {devices/lab_pin.sym} 4520 390 0 1 {name=l272 lab=vctl}
T {logic} 4570 370 0 0 0.2 0.2 {}
T {enable
--------------------} 5400 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 -1150 0 0 {name=MENA W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -1180 0 1 {name=l273 lab=enb}
C {devices/lab_pin.sym} 5380 -1150 0 0 {name=l274 lab=req}
C {devices/lab_pin.sym} 5420 -1120 0 1 {name=l275 lab=en_x}
C {devices/lab_pin.sym} 5420 -1150 0 1 {name=l276 lab=vss}
T {logic} 5470 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 -1040 0 0 {name=MENB W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -1070 0 1 {name=l277 lab=en_x}
C {devices/lab_pin.sym} 5380 -1040 0 0 {name=l278 lab=ok}
C {devices/lab_pin.sym} 5420 -1010 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 5420 -1040 0 1 {name=l280 lab=vss}
T {logic} 5470 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 -930 0 0 {name=MENC W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -960 0 1 {name=l281 lab=enb}
C {devices/lab_pin.sym} 5380 -930 0 0 {name=l282 lab=force}
C {devices/lab_pin.sym} 5420 -900 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 5420 -930 0 1 {name=l284 lab=vss}
T {logic} 5470 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -820 0 0 {name=MEND W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -790 0 1 {name=l285 lab=en_y}
C {devices/lab_pin.sym} 5380 -820 0 0 {name=l286 lab=req}
C {devices/lab_pin.sym} 5420 -850 0 1 {name=l287 lab=vctl}
C {devices/lab_pin.sym} 5420 -820 0 1 {name=l288 lab=vctl}
T {logic} 5470 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -710 0 0 {name=MENE W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -680 0 1 {name=l289 lab=en_y}
C {devices/lab_pin.sym} 5380 -710 0 0 {name=l290 lab=ok}
C {devices/lab_pin.sym} 5420 -740 0 1 {name=l291 lab=vctl}
C {devices/lab_pin.sym} 5420 -710 0 1 {name=l292 lab=vctl}
T {logic} 5470 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -600 0 0 {name=MENF W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -570 0 1 {name=l293 lab=enb}
C {devices/lab_pin.sym} 5380 -600 0 0 {name=l294 lab=force}
C {devices/lab_pin.sym} 5420 -630 0 1 {name=l295 lab=en_y}
C {devices/lab_pin.sym} 5420 -600 0 1 {name=l296 lab=vctl}
T {logic} 5470 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 -490 0 0 {name=MENN W=1 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -520 0 1 {name=l297 lab=en}
C {devices/lab_pin.sym} 5380 -490 0 0 {name=l298 lab=enb}
C {devices/lab_pin.sym} 5420 -460 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 5420 -490 0 1 {name=l300 lab=vss}
T {drives 30 fF of enable inputs} 5470 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -380 0 0 {name=MENP W=2 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -350 0 1 {name=l301 lab=en}
C {devices/lab_pin.sym} 5380 -380 0 0 {name=l302 lab=enb}
C {devices/lab_pin.sym} 5420 -410 0 1 {name=l303 lab=vctl}
C {devices/lab_pin.sym} 5420 -380 0 1 {name=l304 lab=vctl}
T {drives 30 fF of enable inputs} 5470 -400 0 0 0.2 0.2 {}
