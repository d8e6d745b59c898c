* Conveil detector parked-node bench

* ------------------------------------------------------------------------------
* detector_park.sp         Store draw with a detector node moved slowly
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Each node is lifted from VSS over 100 ms, then the test discharge clears
* it. The first three lifts run with EN low, the last three with EN forced.
.param lift    = 0.1
.param top     = {vdd + 0.3}
.param topfwr  = {vdd + 1.5}

vdrivep drivep 0 pwl(0 0 10m 0 110m {top} 120m {top} 120.1m 0
+                    400m 0 410m 0 510m {top} 520m {top} 520.1m 0)
vdriven driven 0 pwl(0 0 140m 0 240m {top} 250m {top} 250.1m 0
+                    530m 0 540m 0 640m {top} 650m {top} 650.1m 0)
vdrivef drivef 0 pwl(0 0 270m 0 370m {topfwr} 380m {topfwr} 380.1m 0
+                    660m 0 670m 0 770m {topfwr} 780m {topfwr} 780.1m 0)

* Norton drives (1 kOhm), for the peak diodes' coarse current steps
bsourcep 0 pzt_p i = v(drivep) / 1k
rsourcep pzt_p 0 1k
bsourcen 0 pzt_n i = v(driven) / 1k
rsourcen pzt_n 0 1k
bsourcef 0 vfwr  i = max(max(v(pzt_p), v(pzt_n)), v(drivef)) / 1k
rsourcef vfwr  0 1k
bsourceb 0 vbulk i = max(v(vfwr), vdd) / 1k
rsourceb vbulk 0 1k

* store sense through the store wiring
bsources 0 vsto i = vdd / 100
rsources vsto 0 100
* control supply through 10 ohm of store wiring with 100 pF at the block,
* since an ideal source alone stopped the extracted detector at 5.0 V with a
* time step too small on its branch
vvctl    vctlsource 0 {vdd}
rvctl    vctlsource vctl 10
cvctl    vctl 0 100p

* test inputs as level_up drives them
vdischarge dischargein 0 pwl(0 0 120.5m 0 120.6m {vdd} 125m {vdd} 125.1m 0
+                            250.5m 0 250.6m {vdd} 255m {vdd} 255.1m 0
+                            380.5m 0 380.6m {vdd} 385m {vdd} 385.1m 0
+                            520.5m 0 520.6m {vdd} 525m {vdd} 525.1m 0
+                            650.5m 0 650.6m {vdd} 655m {vdd} 655.1m 0
+                            780.5m 0 780.6m {vdd} 785m {vdd} 785.1m 0)
rdischarge dischargein discharge 10k
vforce     forcein 0 pwl(0 0 390m 0 390.1m {vdd})
rforce     forcein force 10k

* ------------------------------------------------------------------------------
* Detector, bias and their loads
* ------------------------------------------------------------------------------

xdet  pzt_p pzt_n vfwr vbulk vctl 0 idis discharge force en 0 wake rdy detector
xbias vctl 0 en ibias idis rdy bias

* comparator bias input stand-in, a diode-connected NMOS
xload ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* enable inputs of comparator, active diode and bias, level_down, wiring
cen en 0 30f
* active diode gate-drive input on the wake output
cwake wake 0 10f

* picoamp nodes, so ngspice's 1 pS gmin is lowered to 1 fS
.options gmin=1e-15 xmu=0.45

* ------------------------------------------------------------------------------
* Run, figures from the post step
* ------------------------------------------------------------------------------

.save v(en) i(vvctl)

.control
tran 100u 790m 0 100u
set wr_singlescale
set wr_vecnames
wrdata detector_park.dat i(vvctl) v(en)
.endc

.end
