* Conveil model control current and detector deck

* ------------------------------------------------------------------------------
* control.sp               Control current, detector sink, threshold, standby
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* Two cycles of vibration, a stop at a zero crossing, then the discharge
* input ramped slowly so that each peak node falls through its threshold.
.param frequency = 80
.param peak      = {vdd + @ABOVE@}
.param tstop     = @TSTOP@
.param tramp     = @TRAMP@
.param tclear    = @TCLEAR@
.param tend      = @TEND@
.csparam tend    = {tend}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xdet   pzt_p pzt_n vfwr vbulk vctl 0 idis discharge force en hold_off wake detector
xbias  vctl 0 en ibias idis bias
xcmp   vfwr vctl cmp vctl 0 en ibias vbulk comparator
xdiode vfwr vsto vctl 0 cmp en vbulk wake active_diode
cwvfwr vfwr 0 200f
cwen   en   0 30f

* a lone peak capacitor charged at 10 pA gives the corner's MIM capacitance
xcref  cref 0 sky130_fd_pr__cap_mim_m3_1 w=59 l=59 mf=1 m=1
icref  0 cref 10p

* Electrodes as half-wave sines in antiphase, and VFWR as the higher of
* them, each a Norton source. VFWR has 100 ohm so that the pass device
* conducts a few milliamps once the comparator turns it on.
bsourcep 0 pzt_p i = (time < tstop ? max(0, peak * sin(6.283185307 * frequency * time)) : 0) / 1k
rsourcep pzt_p 0 1k
bsourcen 0 pzt_n i = (time < tstop ? max(0, -peak * sin(6.283185307 * frequency * time)) : 0) / 1k
rsourcen pzt_n 0 1k
bsourcef 0 vfwr  i = max(v(pzt_p), v(pzt_n)) / 100
rsourcef vfwr  0 100

* store, and the control supply through 10 ohm of wiring with 100 pF
vsto     vsto 0 {vdd}
vvctl    vctlsource 0 {vdd}
vmctl    vctlsource vctlr 0
rvctl    vctlr vctl 10
cvctl    vctl 0 100p

* EN forced for the first 11 ms, until both peak nodes have charged
vforce    forceraw 0 pwl(0 {vdd} 11m {vdd} 11.1m 0)
rforce    forceraw force 10k
vdischarge dischargeraw 0 pwl(0 0 {tramp} 0 {tramp + 10m} 1.5 {tclear} 1.5 {tclear + 0.1m} 0)
rdischarge dischargeraw discharge 10k
rholdoff  hold_off 0 10k

* ngspice's default gmin is comparable to the 35 pA sink, so it is lowered.
.options gmin=1e-15
.options xmu=0.45

.save v(pzt_p) v(pzt_n) v(vfwr) v(en) v(cmp) i(vmctl) v(xdet.peak_p) v(xdet.peak_n)
+     v(xdet.first_p) v(xdet.first_n) v(discharge) v(cref)

.control
set wr_singlescale
set wr_vecnames
tran 1u $&tend 0 10u
wrdata control.dat v(pzt_p) v(pzt_n) v(vfwr) v(en) v(cmp) i(vmctl) v(xdet.peak_p) v(xdet.peak_n) v(xdet.first_p) v(xdet.first_n) v(discharge) v(cref)
.endc

.end
