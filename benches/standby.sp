* Conveil standby bench

* ------------------------------------------------------------------------------
* standby.sp               Store current after vibration stops
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Block and fixtures
* ------------------------------------------------------------------------------

.include $ROOT/spice/conveil.spice
.include $ROOT/benches/fixtures.spice

xdut pzt_p pzt_n vsto vctl 0 vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp conveil

* Stop cases, chosen by stopcase: PZT_P left at the store voltage (end of a
* positive half-cycle), at mid-supply 1.5 V and near 0 V. The two partial stops
* cut the falling half-cycle, where the piezo voltage is
* vclamp - voc (1 + cos(phase)) between phase pi and 3 pi / 2. The weak case
* drops the source to a quarter (an open-circuit peak of half the store) and
* keeps it running. It is cut at the phase where the weak swing is centred on
* 0 V, so neither electrode comes near the store.
.param stopcase  = 0
.param vclamp    = {vdd + 0.05}
.param voc       = {2 * vdd}
.param weak      = 0.25
.param phasemid  = {6.283185307 - acos((vclamp - 1.5) / voc - 1)}
.param phasezer  = {6.283185307 - acos((vclamp - 0.1) / voc - 1)}
.param phaseweak = {6.283185307 - acos((vclamp - voc) / (voc * (1 - weak)))}
.param phase     = {stopcase == 0 ? 3.141592654 : (stopcase == 1 ? phasemid
+                   : (stopcase == 2 ? phasezer : phaseweak))}
.param remaining = {stopcase == 3 ? weak : 0}
.param tstop     = {(4 + phase / 6.283185307) / 80}

venvelope envelope 0 pwl(0 1 {tstop} 1 {tstop + 100u} {remaining})
xpiezo    pzt_p pzt_n envelope piezo voc={voc}

* store held at its set point
vstore    store 0     {vdd}
vmsto     vsto  store 0
vmctl     store vctl  0

* tester side unpowered, as in the field
rvddt      vddt         0 10
rdischarge tm_discharge 0 10k
rforce     tm_force     0 10k
rholdoff   tm_hold_off  0 10k
cen        tm_en        0 1p
ccmp       tm_cmp       0 1p

* Standby is a few nanoamps over hundreds of junctions, so gmin is lowered
* from 1 pS to 1 fS.
.options gmin=1e-15

* ------------------------------------------------------------------------------
* Three stops and weak vibration, figures from the post step
* ------------------------------------------------------------------------------

* The trapezoidal method rings on the floating piezo capacitance and pumps a
* resting electrode, so it is damped towards backward Euler. At xmu=0.45 the
* resting electrode still rang from step to step after EN fell and the run
* crawled, so it is damped further.
.options xmu=0.3

.save v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)

.control
set wr_singlescale
set wr_vecnames

tran 2u 1.7 0 50u
wrdata standby_top.dat v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)

alterparam stopcase = 1
reset
tran 2u 1.7 0 50u
wrdata standby_mid.dat v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)

alterparam stopcase = 2
reset
tran 2u 1.7 0 50u
wrdata standby_zero.dat v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)

alterparam stopcase = 3
reset
tran 2u 1.7 0 50u
wrdata standby_weak.dat v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
.endc

.end
