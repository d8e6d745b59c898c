* Conveil comparator bench

* ------------------------------------------------------------------------------
* comparator.sp            Comparator trip point and delay on its pass device
* ------------------------------------------------------------------------------

* source in ohms, slopes in V/s
.param rsource = 10
.param fast    = 20
.param turnon  = 2000

* ------------------------------------------------------------------------------
* Blocks and fixtures
* ------------------------------------------------------------------------------

xcmp   vfwr vctl cmp vctl 0 en ibias vbulk comparator
xdiode vfwr vsto vctl 0 cmp en vbulk active_diode
xbias  vctl 0 en ibias idis bias
* detector sink on the bias
xidis  idis idis 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwvfwr vfwr 0 200f

* store and enable

vsto   vsto  0 {vdd}
vctl   vctl  0 {vdd}
venraw enraw 0 {vdd}
ren    enraw en 10k

* VFWR rises from 0.3 V below the store as at the start of conduction, then
* falls through the store on the conduction ramp. The 10 ohm source keeps
* VFWR on the ramp while the pass device conducts.
vbase  base 0 {vdd}
vramp  ramp base pwl(0 -0.3 0.5m -0.3 {0.5m + 0.5/turnon} 0.2 2m 0.2 {2m + 0.25/fast} -0.05)
rsrc   ramp vfwr {rsource}

.save v(vfwr) v(vsto) v(vctl) v(cmp)

.control
* conduction ramp at 20 mV/ms
tran 1u 15m
let half = v(vctl)[0]/2
set half = "$&half"
let drop = v(vfwr) - v(vsto)
meas tran ton  when v(cmp)=$half rise=1
meas tran toff when v(cmp)=$half fall=1
meas tran von  find drop at=ton
meas tran voff find drop at=toff
let vtrip_on_mv = von*1000
let vtrip_mv = voff*1000
print vtrip_on_mv vtrip_mv
set vfast = "$&voff"

* same ramp four times slower. A fixed delay moves the trip point in
* proportion to the slope, so the two runs separate delay from threshold.
alterparam fast = 5
reset
tran 1u 53m
let drop = v(vfwr) - v(vsto)
meas tran tslow when v(cmp)=$half fall=1
meas tran vslow find drop at=tslow
let delay_us = (vslow - $vfast)/(20 - 5)*1e6
print delay_us
.endc

.end
