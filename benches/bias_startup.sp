* Conveil bias start-up bench

* ------------------------------------------------------------------------------
* bias_startup.sp          Bias settling after the enable step
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

vvctl  vctl 0 {vdd}

* EN as the detector drives it, through its output impedance
venable enable_source 0 pwl(0 0 50u 0 51u {vdd})
renable enable_source en 20k
cen     en 0 30f

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------

xbias vctl 0 en ibias_out idis_out rdy bias

vmbias ibias_out ibias 0
xcmp   vfwr vctl cmp vctl 0 en ibias vctl comparator
rfwr   vctl vfwr 1k
ccmp   cmp 0 20f

* detector ready node
crdy rdy 0 200f

* detector sink stand-in, a diode-connected long NMOS
vmdis idis_out idis 0
xdis  idis idis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------

.save v(en) v(vctl) i(vmbias) i(vmdis) i(vvctl)

.control
* The current settles within 20 us of EN, and at a 1 us maximum step the
* settling time was 16% long. Halving the 0.1 us step moves it by under 1%.
tran 0.02u 1.2m 0 0.1u

meas tran ibias_end avg i(vmbias) from=1.1m to=1.2m
meas tran idis_end  avg i(vmdis)  from=1.1m to=1.2m
let enable_share = v(en) / v(vctl)
meas tran t_enable  when enable_share=0.5 rise=1

* last time the current is outside a 10% band around its final value
let deviation = abs(i(vmbias) / ibias_end - 1)
meas tran t_band when deviation=0.1 cross=last

let t_settle_us = (t_band - t_enable) * 1e6
let ibias_na    = ibias_end * 1e9
let idis_na     = idis_end * 1e9
print t_settle_us ibias_na idis_na
.endc

.end
