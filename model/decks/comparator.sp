* Conveil model comparator deck

* ------------------------------------------------------------------------------
* comparator.sp            Trip points and delay at the corner's slopes
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* Slopes in V/s. The turn-on slope is the piezo's own at the instant VFWR
* reaches the store, and the conduction ramp is R_pass Ip 2 pi f.
.param rsource = 10
.param fast    = @FAST@
.param slow    = @FAST@
.param turnon  = @TURNON@
.param steep   = 100
.param top     = 0.4
.param knee    = @KNEE@
.param near    = 7m
.param far     = 1m

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xcmp   vfwr vctl cmp vctl 0 en ibias vbulk comparator
xdiode vfwr vsto vctl 0 cmp en vbulk 0 active_diode
xbias  vctl 0 en ibias idis rdy bias
* detector ready node on the bias
crdy   rdy 0 200f
xidis  idis idis 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwvfwr vfwr 0 200f

vsto   vsto  0 {vdd}
vctl   vctl  0 {vdd}
venraw enraw 0 {vdd}
ren    enraw en 10k

* VFWR rises from 0.3 V below the store at the turn-on slope, holds, falls
* steeply to the knee and then on the conduction ramp through the store.
.param tknee = {2m + (top - knee) / steep}
.param tnear = {tknee + (knee - near) / fast}
.param tfar  = {tnear + (near - far) / slow}
vbase  base 0 {vdd}
vramp  ramp base pwl(0 -0.3 0.5m -0.3 {0.5m + (top + 0.3) / turnon} {top} 2m {top}
+                    {tknee} {knee} {tnear} {near} {tfar} {far} {tfar + 1m} {far - 1m * fast})
rsrc   ramp vfwr {rsource}

.save v(vfwr) v(vsto) v(cmp)

.control
set wr_singlescale
set wr_vecnames

* The decision flips within one step, so the maximum step is held at 0.25 us
* where the delay is read. The mismatch runs read only the turn-off point and
* take 1 us.
tran 0.1u @TRAMP@ 0 @MAXSTEP@
wrdata comparator_ramp.dat v(vfwr) v(vsto) v(cmp)
@SLOWRUN@
.endc

.end
