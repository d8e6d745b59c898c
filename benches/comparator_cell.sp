* Conveil comparator cell bench

* ------------------------------------------------------------------------------
* comparator_cell.sp       Comparator turn-off point, block alone
* ------------------------------------------------------------------------------

* source in ohms, slopes in V/s
.param rsource = 10
.param fall    = 20
.param rise    = 2000

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

xcmp  vfwr vctl out vctl 0 en ibias vbulk comparator

* Pass device gate as the load on out, sized as the active diode's array.
xpass vctl out vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 mult=15 m=15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bulk selector as in the active diode, so vbulk follows the higher input.
xbulkf vbulk vctl vfwr vbulk sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbulks vbulk vfwr vctl vbulk sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* bias block's nominal output
ibias  vctl ibias 100n

vctl   vctl  0 {vdd}
venraw enraw 0 {vdd}
ren    enraw en 10k

* VFWR starts 0.3 V below the store and rises well past the turn-on point. It
* comes back quickly to 0.1 V above the store, still on, then falls through
* the store on the conduction ramp, as at the end of a half-cycle.
vbase  base 0 {vdd}
vramp  ramp base pwl(0 -0.3 0.5m -0.3 {0.5m + 0.8/rise} 0.5 1.5m 0.5
+      {1.5m + 0.4/rise} 0.1 {1.5m + 0.4/rise + 0.15/fall} -0.05)
rsrc   ramp vfwr {rsource}

.save v(vfwr) v(vctl) v(out)

.control
tran 1u 10m 0 2u
let half = v(vctl)[0]/2
set half = "$&half"
let drop = v(vfwr) - v(vctl)
meas tran ton  when v(out)=$half rise=1
meas tran toff when v(out)=$half fall=1
meas tran von  find drop at=ton
meas tran voff find drop at=toff
let vtrip_on_mv = von*1000
let vtrip_mv = voff*1000
print vtrip_on_mv vtrip_mv
.endc

.end
