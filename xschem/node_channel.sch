v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
node_channel.sch  Peak detector and comparator of one electrode
------------------------------------------------------------} -1300 -980 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1380 0 0 1 {name=p1 lab=pzt}
C {devices/iopin.sym} -900 -100 0 0 {name=p2 lab=peak}
C {devices/iopin.sym} -1280 -840 0 0 {name=p3 lab=vctl}
C {devices/iopin.sym} -1280 -800 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -1280 -760 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -1280 -720 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -1280 -680 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -1280 -640 0 0 {name=p8 lab=idis}
C {devices/iopin.sym} -1280 -600 0 0 {name=p9 lab=discharge}
C {devices/iopin.sym} -1280 -560 0 0 {name=p10 lab=ref}
C {devices/iopin.sym} 2900 -70 0 0 {name=p11 lab=above}
T {peak node
--------------------} -1300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} -1260 0 1 0 {name=DP model=diode_pd2nw_11v0 area=25 perim=20 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
T {5 x 5 um, 3 x 3 um stalled
ngspice at -40 C in the
model's high-injection knee} -1380 -150 0 0 0.2 0.2 {}
T {rs_int=0 on every pd2nw, because the model's
1e-11 ohm series resistance turns solver
rounding into a leak between the electrodes} -1380 330 0 0 0.2 0.2 {}
N -1380 0 -1290 0 {lab=pzt}
C {sky130_fd_pr/diode.sym} -1140 90 0 0 {name=DW model=diode_pd2nw_11v0 area=49 perim=28 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
T {stands for the 7 x 7 um well-to-
substrate junction of the peak diode} -1380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -980 0 1 0 {name=RW W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
T {11 kohm well resistor,
limits the test discharge
and restart current through
the junction} -1030 -150 0 0 0.2 0.2 {}
N -1230 0 -1010 0 {lab=well}
N -1140 0 -1140 60 {lab=well}
C {devices/lab_wire.sym} -1180 0 0 0 {name=l1 sig_type=std_logic lab=well}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 90 0 0 {name=CP model=cap_mim_m3_1 W=59 L=59 MF=1 spiceprefix=X}
T {7 pF, sets the disable delay
with the 35 pA sink} -700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 90 0 0 {name=MSINK W=1 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {one unit of the 1 nA
reference, 35 pA} -270 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -40 90 0 0 {name=MDIS W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {test discharge, long
channel keeps its
leakage under the sink} 110 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 90 0 0 {name=MCLAMP W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds the node at VSS while
EN is low, so no stage sees
a parked level} 490 60 0 0 0.2 0.2 {}
N -950 0 1000 0 {lab=peak}
N -800 0 -800 60 {lab=peak}
N -400 0 -400 60 {lab=peak}
N -20 0 -20 60 {lab=peak}
N 360 0 360 60 {lab=peak}
N -900 0 -900 -100 {lab=peak}
C {devices/lab_wire.sym} 860 0 0 0 {name=l2 sig_type=std_logic lab=peak}
T {first stage
--------------------} 700 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -150 0 0 {name=MOFF W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {holds the first-stage
output high while EN
is low} 470 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -150 0 0 {name=MLDA W=1 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror load, output side} 1000 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -150 0 0 {name=MLDB W=1 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror load, diode side} 1470 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 0 0 0 {name=MINA W=1 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {compares the node with
VCTL/2, L=4 for nanoamp
matching} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 0 0 0 {name=MINB W=1 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {reference side of the
pair, gate at VCTL/2} 1470 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1170 140 0 0 {name=MTAIL W=2 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {two units of nbias, 6 nA
tail from the bias, none
while EN is low} 1320 110 0 0 0.2 0.2 {}
N 1040 30 1040 60 {lab=tail}
N 1040 60 1340 60 {lab=tail}
N 1340 60 1340 30 {lab=tail}
N 1190 60 1190 110 {lab=tail}
C {devices/lab_wire.sym} 1080 60 0 0 {name=l3 sig_type=std_logic lab=tail}
N 1000 -150 980 -150 {lab=ob}
N 980 -150 980 -230 {lab=ob}
N 980 -230 1280 -230 {lab=ob}
N 1280 -230 1280 -100 {lab=ob}
N 1280 -100 1340 -100 {lab=ob}
N 1280 -150 1300 -150 {lab=ob}
N 1340 -120 1340 -30 {lab=ob}
C {devices/lab_wire.sym} 1340 -70 0 0 {name=l4 sig_type=std_logic lab=ob}
N 1040 -120 1040 -30 {lab=o1}
N 780 -120 780 -80 {lab=o1}
N 780 -80 1040 -80 {lab=o1}
N 900 -80 900 -440 {lab=o1}
N 900 -440 2580 -440 {lab=o1}
C {devices/lab_wire.sym} 820 -80 0 0 {name=l5 sig_type=std_logic lab=o1}
T {second stage and hysteresis
-----------------------------} 1700 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -150 0 0 {name=M2P W=0.42 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {second stage, turns on
when the node is above
VCTL/2} 1910 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 30 0 0 {name=M2N W=1 L=10 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {3 nA load from nbias
bounds the second stage
at any input level} 1910 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 30 0 0 {name=M2LK W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {off NMOS, its leakage
outweighs the second
stage's and lets the
output decay while EN is
low} 2310 0 0 0 0.2 0.2 {}
N 1680 -440 1680 -150 {lab=o1}
N 1680 -150 1740 -150 {lab=o1}
N 1780 -120 1780 0 {lab=above}
N 1780 -70 2900 -70 {lab=above}
N 2180 0 2180 -70 {lab=above}
C {devices/lab_wire.sym} 1840 -70 0 0 {name=l6 sig_type=std_logic lab=above}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -330 0 0 {name=MLDH W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {extra mirror output, 0.42 of
the load, adds to the pull-up
while the node is below, so
the rising threshold sits
about 12 mV higher and the
falling one stays at VCTL/2} 2710 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -210 0 0 {name=MHSW W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {switch of that output,
open while the node is
above} 2710 -240 0 0 0.2 0.2 {}
N 2580 -300 2580 -240 {lab=hx}
C {devices/lab_wire.sym} 2580 -270 0 0 {name=l7 sig_type=std_logic lab=hx}
N 2580 -440 2680 -440 {lab=o1}
N 2680 -440 2680 -150 {lab=o1}
N 2680 -150 2580 -150 {lab=o1}
N 2580 -150 2580 -180 {lab=o1}
N 1280 -230 1280 -260 {lab=ob}
N 1280 -260 2500 -260 {lab=ob}
N 2500 -260 2500 -330 {lab=ob}
N 2500 -330 2540 -330 {lab=ob}
N 2440 -70 2440 -210 {lab=above}
N 2440 -210 2540 -210 {lab=above}
C {devices/lab_pin.sym} -1140 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 -20 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -800 120 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -440 90 0 0 {name=l11 sig_type=std_logic lab=idis}
C {devices/lab_pin.sym} -400 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 90 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 90 0 0 {name=l14 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} -20 120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 90 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 90 0 0 {name=l17 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 360 120 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l21 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l22 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1040 -180 0 1 {name=l23 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1040 -150 0 1 {name=l24 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1340 -180 0 1 {name=l25 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1340 -150 0 1 {name=l26 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l28 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 140 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1190 170 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1190 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -180 0 1 {name=l33 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1780 -150 0 1 {name=l34 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1780 60 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 -360 0 1 {name=l41 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 2580 -330 0 1 {name=l42 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 2580 -210 0 1 {name=l43 sig_type=std_logic lab=vctl}
N 2600 -70 2600 0 {lab=above}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 30 0 0 {name=CAB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 60 0 1 {name=l90 sig_type=std_logic lab=vss}
T {50 fF, so a comparator edge
cannot move the output within
one simulator time step} 2630 0 0 0 0.2 0.2 {}
