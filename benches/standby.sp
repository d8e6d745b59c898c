* Conveil standby bench

* ------------------------------------------------------------------------------
* standby.sp               Store current after vibration stops
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Block and fixtures
* ------------------------------------------------------------------------------

.include $ROOT/spice/conveil.spice
.include $ROOT/benches/fixtures.spice

xdut pzt_p pzt_n vsto vctl 0 vddt tm_discharge tm_force tm_en tm_cmp conveil

* Stop cases, chosen by stopcase: PZT_P left at the store voltage (end of a
* positive half-cycle), at mid-supply 1.5 V and near 0 V. The two partial stops
* cut the falling half-cycle, where the piezo voltage is
* vclamp - voc (1 + cos(phase)) between phase pi and 3 pi / 2.
.param stopcase = 0
.param vclamp   = {vdd + 0.05}
.param voc      = {2 * vdd}
.param phasemid = {6.283185307 - acos((vclamp - 1.5) / voc - 1)}
.param phasezer = {6.283185307 - acos((vclamp - 0.1) / voc - 1)}
.param phase    = {stopcase == 0 ? 3.141592654 : (stopcase == 1 ? phasemid : phasezer)}
.param tstop    = {(4 + phase / 6.283185307) / 80}

venvelope envelope 0 pwl(0 1 {tstop} 1 {tstop + 100u} 0)
xpiezo    pzt_p pzt_n envelope piezo voc={voc}

* store held at its set point
vstore    store 0     {vdd}
vmsto     vsto  store 0
vmctl     store vctl  0

* tester side unpowered, as in the field
vvddt      vddt         0 0
rdischarge tm_discharge 0 10k
rforce     tm_force     0 10k
cen        tm_en        0 1p
ccmp       tm_cmp       0 1p

* Standby is a few nanoamps over hundreds of junctions, so gmin is lowered
* from 1 pS to 1 fS.
.options gmin=1e-15

* ------------------------------------------------------------------------------
* Three stops, figures from the post step
* ------------------------------------------------------------------------------

* The trapezoidal method rings on the floating piezo capacitance and pumps a
* resting electrode, so it is damped towards backward Euler.
.options xmu=0.45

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
.endc

.end
