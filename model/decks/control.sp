* Conveil model control current and detector deck

* ------------------------------------------------------------------------------
* control.sp               Control current, detector threshold, standby, wake
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* Two cycles of vibration and a stop at a zero crossing. Each peak node is
* then pulled down at a few tens of mV/ms through its threshold, EN falls and
* the block settles in standby. Last, VFWR is lifted slowly above the store
* until the wake raises EN, and dropped again so the hold node times out.
.param frequency = 80
.param peak      = {vdd + @ABOVE@}
.param tstop     = @TSTOP@
.param tpull     = @TPULL@
.param tclear    = @TCLEAR@
.param twake     = @TWAKE@
.param trelease  = @TRELEASE@
.param tend      = @TEND@
.param lift      = @LIFT@
.csparam tend    = {tend}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xdet   pzt_p pzt_n vfwr vbulk vctl 0 idis discharge force en hold_off wake rdy detector
xbias  vctl 0 en ibias idis rdy bias
xcmp   vfwr vctl cmp vctl 0 en ibias vbulk comparator
xdiode vfwr vsto vctl 0 cmp en vbulk wake active_diode
cwvfwr vfwr 0 200f
cwen   en   0 30f

* a lone peak capacitor charged at 10 pA gives the corner's MIM capacitance
xcref  cref 0 sky130_fd_pr__cap_mim_m3_1 w=59 l=59 mf=1 m=1
icref  0 cref 10p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* Electrodes as half-wave sines in antiphase, and VFWR as the higher of
* them plus the lift, each a Norton source. VFWR has 100 ohm so that the
* pass device conducts a few milliamps once it is turned on.
bsourcep 0 pzt_p i = (time < tstop ? max(0, peak * sin(6.283185307 * frequency * time)) : 0) / 1k
rsourcep pzt_p 0 1k
bsourcen 0 pzt_n i = (time < tstop ? max(0, -peak * sin(6.283185307 * frequency * time)) : 0) / 1k
rsourcen pzt_n 0 1k
vlift    liftv 0 pwl(0 0 {twake} 0 {twake + 1m} {vdd} {trelease} {vdd + lift}
+                    {trelease + 0.1m} 0)
bsourcef 0 vfwr  i = (max(v(pzt_p), v(pzt_n)) + v(liftv)) / 100
rsourcef vfwr  0 100

* store, and the control supply through 10 ohm of wiring with 100 pF
vsto     vsto 0 {vdd}
vvctl    vctlsource 0 {vdd}
vmctl    vctlsource vctlr 0
rvctl    vctlr vctl 10
cvctl    vctl 0 100p

* EN forced for the first 11 ms, until both peak nodes have charged
vforce     forceraw 0 pwl(0 {vdd} 11m {vdd} 11.1m 0)
rforce     forceraw force 10k
rdischarge discharge 0 10k
rholdoff   hold_off 0 10k

* The test discharge would pull a node through its threshold at volts per
* millisecond, far faster than the channel's settling, so each peak node is
* pulled instead by a current of 0.1 nA per volt of store. It fades out
* below 0.1 V, where the clamp takes the node once EN falls.
vpull    pullon 0 pwl(0 0 {tpull} 0 {tpull + 0.1m} 1 {tclear} 1 {tclear + 0.1m} 0)
bpullp   xdet.peak_p 0 i = v(pullon) * 0.1n * vdd * min(1, max(v(xdet.peak_p), 0) / 0.1)
bpulln   xdet.peak_n 0 i = v(pullon) * 0.1n * vdd * min(1, max(v(xdet.peak_n), 0) / 0.1)

* ngspice's default gmin is comparable to the 35 pA sink, so it is lowered.
.options gmin=1e-15
.options xmu=0.45

* The detector's latches and picoamp nodes stopped gmin and source stepping
* at the default iteration limits on the extracted netlist, and ngspice then
* starts from a transient operating point that ignores the store's initial
* voltage. The limits are raised so that the operating point converges.
.options itl1=1000 itl6=1000

.save v(vfwr) v(en) i(vmctl) v(vctl) v(xdet.peak_p) v(xdet.peak_n)
+     v(xdet.above_p) v(xdet.above_n) v(xdet.hold) v(cref)

.control
set wr_singlescale
set wr_vecnames
tran 1u $&tend 0 10u
wrdata control.dat v(vfwr) v(en) i(vmctl) v(vctl) v(xdet.peak_p) v(xdet.peak_n) v(xdet.above_p) v(xdet.above_n) v(xdet.hold) v(cref)
.endc

.end
