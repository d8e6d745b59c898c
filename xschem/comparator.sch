v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch  Common-gate comparator with turn-on hysteresis
------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -700 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -560 -660 0 0 {name=p2 lab=inm}
C {devices/iopin.sym} -560 -620 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -560 -580 0 0 {name=p4 lab=vctl}
C {devices/iopin.sym} -560 -540 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -560 -500 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -560 -460 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -560 -420 0 0 {name=p8 lab=vbulk}
T {bias mirror and enable
----------------------} -200 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -600 0 0 {name=MREF W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -180 -570 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l4 lab=vss}
T {100 nA reference, long for matching} -130 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -600 0 0 {name=MOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -630 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 240 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 -600 0 1 {name=l8 lab=vss}
T {mirror off while disabled} 290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -600 0 0 {name=MENN W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l9 lab=enb}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l12 lab=vss}
T {enable inverter} 1970 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 -600 0 0 {name=MENP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -570 0 1 {name=l13 lab=enb}
C {devices/lab_pin.sym} 2300 -600 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 2340 -630 0 1 {name=l15 lab=vctl}
C {devices/lab_pin.sym} 2340 -600 0 1 {name=l16 lab=vctl}
T {enable inverter} 2390 -620 0 0 0.2 0.2 {}
T {common-gate first stage
-----------------------} -200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -280 0 0 {name=MIN2 W=36 L=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l17 lab=pg}
C {devices/lab_pin.sym} -220 -280 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} -180 -310 0 1 {name=l19 lab=inp}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l20 lab=vbulk}
T {diode on VFWR, narrower than MIN1 to set turn-off a few mV above zero} -130 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -280 0 0 {name=MIN1 W=40 L=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 240 -310 0 1 {name=l23 lab=inm}
C {devices/lab_pin.sym} 240 -280 0 1 {name=l24 lab=vbulk}
T {180 um2 for 4 mV offset at 3 sigma} 290 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -120 0 0 {name=MSINK2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l25 lab=pg}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l28 lab=vss}
T {50 nA, 80 um2 for offset} -130 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -120 0 0 {name=MSINK1A W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l29 lab=y}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l32 lab=vss}
T {5 nA left while off, turn-on hysteresis} 290 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 40 0 0 {name=MSINK1B W=3.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 10 0 1 {name=l33 lab=s1b}
C {devices/lab_pin.sym} 200 40 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 240 70 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 240 40 0 1 {name=l36 lab=vss}
T {45 nA while on, 80 um2 with MSINK1A for offset} 290 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 40 0 0 {name=MS1SW W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 10 0 1 {name=l37 lab=y}
C {devices/lab_pin.sym} -220 40 0 0 {name=l38 lab=reqs}
C {devices/lab_pin.sym} -180 70 0 1 {name=l39 lab=s1b}
C {devices/lab_pin.sym} -180 40 0 1 {name=l40 lab=vss}
T {hysteresis switch, on while the pass is on} -130 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -120 0 0 {name=MSINKH W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l41 lab=hs}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l44 lab=vss}
T {three times the diode current added while off, turn-on hysteresis} 710 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -280 0 0 {name=MHSW W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -310 0 1 {name=l45 lab=pg}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l46 lab=reqb}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l47 lab=hs}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l48 lab=vss}
T {hysteresis switch, on while the pass is off} 710 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -120 0 0 {name=MYOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -90 0 1 {name=l49 lab=y}
C {devices/lab_pin.sym} 1040 -120 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 1080 -150 0 1 {name=l51 lab=vctl}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=l52 lab=vctl}
T {y high (pass off) while disabled} 1130 -140 0 0 0.2 0.2 {}
T {second stage
------------} -200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 200 0 0 {name=MLIM W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 1 {name=l53 lab=req}
C {devices/lab_pin.sym} -220 200 0 0 {name=l54 lab=ibias}
C {devices/lab_pin.sym} -180 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} -180 200 0 1 {name=l56 lab=vss}
T {12 nA limit, so no crowbar on the slow first-stage edge} -130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 200 0 0 {name=MSW W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 230 0 1 {name=l57 lab=req}
C {devices/lab_pin.sym} 200 200 0 0 {name=l58 lab=y}
C {devices/lab_pin.sym} 240 170 0 1 {name=l59 lab=vctl}
C {devices/lab_pin.sym} 240 200 0 1 {name=l60 lab=vctl}
T {PMOS, so y trips near VCTL - Vsg and MIN1 sees the Vds of MIN2} 290 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 360 0 0 {name=MKEEP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 330 0 1 {name=l61 lab=req}
C {devices/lab_pin.sym} -220 360 0 0 {name=l62 lab=reqb}
C {devices/lab_pin.sym} -180 390 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -180 360 0 1 {name=l64 lab=vss}
T {holds req low while off, gate edges kick it otherwise} -130 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 360 0 0 {name=MREQOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 330 0 1 {name=l65 lab=req}
C {devices/lab_pin.sym} 200 360 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 240 390 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 240 360 0 1 {name=l68 lab=vss}
T {req low while disabled} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 200 0 0 {name=MRQP W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l69 lab=reqb}
C {devices/lab_pin.sym} 620 200 0 0 {name=l70 lab=req}
C {devices/lab_pin.sym} 660 170 0 1 {name=l71 lab=vctl}
C {devices/lab_pin.sym} 660 200 0 1 {name=l72 lab=vctl}
T {long, limits crowbar on the slow req edge} 710 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 200 0 0 {name=MRQN W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l73 lab=reqb}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l74 lab=req}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l76 lab=vss}
T {long, limits crowbar on the slow req edge} 1130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 200 0 0 {name=MRQP2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l77 lab=reqs}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l78 lab=reqb}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l79 lab=vctl}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l80 lab=vctl}
T {sharp reqs edge, minimum size} 1550 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 200 0 0 {name=MRQN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l81 lab=reqs}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l82 lab=reqb}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l84 lab=vss}
T {sharp reqs edge, minimum size} 1970 180 0 0 0.2 0.2 {}
T {output
------} -200 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 680 0 0 {name=MAN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 650 0 1 {name=l85 lab=outb}
C {devices/lab_pin.sym} -220 680 0 0 {name=l86 lab=reqs}
C {devices/lab_pin.sym} -180 710 0 1 {name=l87 lab=aa1}
C {devices/lab_pin.sym} -180 680 0 1 {name=l88 lab=vss}
T {NAND with en, minimum size} -130 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 680 0 0 {name=MAN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 650 0 1 {name=l89 lab=aa1}
C {devices/lab_pin.sym} 200 680 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 240 710 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 240 680 0 1 {name=l92 lab=vss}
T {NAND with en, minimum size} 290 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 840 0 0 {name=MAP1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 870 0 1 {name=l93 lab=outb}
C {devices/lab_pin.sym} -220 840 0 0 {name=l94 lab=reqs}
C {devices/lab_pin.sym} -180 810 0 1 {name=l95 lab=vctl}
C {devices/lab_pin.sym} -180 840 0 1 {name=l96 lab=vctl}
T {NAND with en, minimum size} -130 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 840 0 0 {name=MAP2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 870 0 1 {name=l97 lab=outb}
C {devices/lab_pin.sym} 200 840 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 240 810 0 1 {name=l99 lab=vctl}
C {devices/lab_pin.sym} 240 840 0 1 {name=l100 lab=vctl}
T {NAND with en, minimum size} 290 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 680 0 0 {name=MON W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 650 0 1 {name=l101 lab=out}
C {devices/lab_pin.sym} 620 680 0 0 {name=l102 lab=outb}
C {devices/lab_pin.sym} 660 710 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 660 680 0 1 {name=l104 lab=vss}
T {drives the gate driver input} 710 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 840 0 0 {name=MOP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=l105 lab=out}
C {devices/lab_pin.sym} 620 840 0 0 {name=l106 lab=outb}
C {devices/lab_pin.sym} 660 810 0 1 {name=l107 lab=vctl}
C {devices/lab_pin.sym} 660 840 0 1 {name=l108 lab=vctl}
T {drives the gate driver input} 710 820 0 0 0.2 0.2 {}
