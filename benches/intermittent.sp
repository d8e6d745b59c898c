* Conveil intermittent vibration bench

* ------------------------------------------------------------------------------
* intermittent.sp          Stop and restart of the whole block
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Block and fixtures
* ------------------------------------------------------------------------------

.include $ROOT/spice/conveil.spice
.include $ROOT/benches/fixtures.spice

xdut pzt_p pzt_n vsto vctl 0 vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp conveil

* The stop falls at the end of a positive half-cycle, where the piezo current
* is zero and PZT_P is left at the store voltage (the worst phase). The restart
* falls on a cycle boundary. The envelope ramps over 100 us at both, because
* with 1 us ramps the ss_cold run stopped at the restart.
.param tstop    = {5.5 / 80}
.param trestart = {182 / 80}

venvelope envelope 0 pwl(0 1 {tstop} 1 {tstop + 100u} 0 {trestart} 0 {trestart + 100u} 1)
xpiezo    pzt_p pzt_n envelope piezo voc={2 * vdd}

* store: the 47 uF with its 50 mohm ESR, Kelvin-tied, load off while stopped
cstore    store esr   47u
resr      esr   0     50m
rload     store loaded 15.6k
sload     loaded 0 envelope 0 loadswitch
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vmsto     vsto  store 0
vmctl     store vctl  0
.ic v(store)={vdd}

* tester side unpowered, VDDT tied to VSS through 10 ohm of board trace
rvddt      vddt         0 10
rdischarge tm_discharge 0 10k
rforce     tm_force     0 10k
rholdoff   tm_hold_off  0 10k
cen        tm_en        0 1p
ccmp       tm_cmp       0 1p

* The peak nodes hold picoamp charges, so gmin is lowered from 1 pS to 1 fS.
.options gmin=1e-15

* ------------------------------------------------------------------------------
* Run, figures from the post step
* ------------------------------------------------------------------------------

* The trapezoidal method rings on the floating piezo capacitance and pumps a
* resting electrode, so it is damped towards backward Euler.
.options xmu=0.45

* The detector's latches and picoamp nodes stopped gmin and source stepping
* at the default iteration limits on the extracted netlist, and ngspice then
* starts from a transient operating point that ignores the store's initial
* voltage. The limits are raised so that the operating point converges.
.options itl1=1000 itl6=1000

* The restart is paced at the harvest bench's 10 us step by breakpoints every
* 10 us. At the 50 us maximum step one step spanned the comparator's turn-off
* at ff_hot and the lock-out latch fell with it, which voided the run.
vpace pace 0 pulse(0 1 {trestart - 1m} 10u 10u 10u 40u)
rpace pace 0 1meg

.save v(envelope) v(pzt_p) v(pzt_n) v(vsto) i(vmsto) i(vmctl) v(xdut.vfwr) v(xdut.cmp) v(xdut.en)

.control
tran 2u 2.4 0 50u
set wr_singlescale
set wr_vecnames
wrdata intermittent.dat v(envelope) v(pzt_p) v(pzt_n) v(vsto) i(vmsto) i(vmctl) v(xdut.vfwr) v(xdut.cmp) v(xdut.en)
.endc

.end
