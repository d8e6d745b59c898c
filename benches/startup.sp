* Conveil start-up bench

* ------------------------------------------------------------------------------
* startup.sp               Start-up from an empty store
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Block and fixtures
* ------------------------------------------------------------------------------

.include $ROOT/spice/conveil.spice
.include $ROOT/benches/fixtures.spice

xdut pzt_p pzt_n vsto vsto 0 vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp conveil

* empty 1 uF store, 4.0 V open-circuit peak, no load
venvelope envelope 0 1
xpiezo    pzt_p pzt_n envelope piezo voc=4.0

* store: the 1 uF with its 50 mohm ESR, VSTO and VCTL Kelvin-tied at it
cstore    vsto  esr   1u
resr      esr   0     50m
.ic v(vsto)=0

* tester side unpowered, VDDT tied to VSS through 10 ohm of board trace
rvddt      vddt         0 10
rdischarge tm_discharge 0 10k
rforce     tm_force     0 10k
rholdoff   tm_hold_off  0 10k
cen        tm_en        0 1p
ccmp       tm_cmp       0 1p

* ------------------------------------------------------------------------------
* Run, figures from the post step
* ------------------------------------------------------------------------------

* The trapezoidal method rings on the floating piezo capacitance and pumps a
* resting electrode, so it is damped towards backward Euler. At xmu=0.45 the
* run with its step halved stopped near 0.9 ms, so it is damped further.
.options xmu=0.3

* With every node within microvolts of VSS in the first millisecond, the fast
* corner stopped or crawled there (time step too small). A 1 Tohm shunt from every node to VSS conditions the matrix and
* draws at most 5 pA a node, against the microamps of the start-up.
.options rshunt=1e12

.save v(pzt_p) v(pzt_n) v(vsto) v(xdut.vfwr) v(xdut.cmp) v(xdut.en)

.control
tran 1u 60m 0 10u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(pzt_p) v(pzt_n) v(vsto) v(xdut.cmp) v(xdut.en)
.endc

.end
