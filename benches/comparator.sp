* Conveil comparator bench

* ------------------------------------------------------------------------------
* comparator.sp            Comparator trip points and delay on its pass device
* ------------------------------------------------------------------------------

* source in ohms, slopes in V/s, levels in V above the store
.param rsource = 10
.param fast    = 20
.param slow    = 20
.param turnon  = 2000
.param steep   = 100
.param top     = 0.4
.param knee    = 0.1
.param near    = 7m
.param far     = 1m

* ------------------------------------------------------------------------------
* Blocks and fixtures
* ------------------------------------------------------------------------------

xcmp   vfwr vctl cmp vctl 0 en ibias vbulk comparator
xdiode vfwr vsto vctl 0 cmp en vbulk 0 active_diode
xbias  vctl 0 en ibias idis rdy bias
* detector ready node on the bias
crdy   rdy 0 200f
* detector sink on the bias
xidis  idis idis 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwvfwr vfwr 0 200f

* store and enable
vsto   vsto  0 {vdd}
vctl   vctl  0 {vdd}
venraw enraw 0 {vdd}
ren    enraw en 10k

* VFWR rises from 0.3 V below the store as at the start of conduction, then
* falls through the store, steeply down to the knee and on the conduction
* ramp below it. The 10 ohm source keeps VFWR on the ramp while the pass
* device conducts. Between near and far the ramp falls at the slow slope,
* which equals the conduction ramp unless the slow run sets it.
.param tknee = {2m + (top - knee) / steep}
.param tnear = {tknee + (knee - near) / fast}
.param tfar  = {tnear + (near - far) / slow}
vbase  base 0 {vdd}
vramp  ramp base pwl(0 -0.3 0.5m -0.3 {0.5m + (top + 0.3) / turnon} {top} 2m {top}
+                    {tknee} {knee} {tnear} {near} {tfar} {far} {tfar + 1m} {far - 1m * fast})
rsrc   ramp vfwr {rsource}

* ------------------------------------------------------------------------------
* Conduction ramp and slow ramp, figures from the post step
* ------------------------------------------------------------------------------

.save v(vfwr) v(vsto) v(cmp)

.control
set wr_singlescale
set wr_vecnames

* The decision flips within one time step, because its nodes hold too little
* charge for the truncation error to shorten the step. The maximum step is
* therefore 0.25 us, at which halving it moved the delay by under 2%.
tran 0.1u 13m 0 0.25u
wrdata comparator_ramp.dat v(vfwr) v(vsto) v(cmp)

* At 0.125 mV/ms the delay moves the static turn-off point by a few uV.
alterparam slow = 0.125
reset
tran 1u 60m 0 2u
wrdata comparator_slow.dat v(vfwr) v(vsto) v(cmp)
.endc

.end
