* Conveil restart reverse charge bench

* ------------------------------------------------------------------------------
* restart_charge.sp        Reverse charge in the first cycles of a restart
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Block and fixtures
* ------------------------------------------------------------------------------

.include $ROOT/spice/conveil.spice
.include $ROOT/benches/fixtures.spice

xdut pzt_p pzt_n stopin store 0 vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp conveil

* One and a half cycles of vibration, then a stop at the phase stop (degrees
* of the piezo current): 180 leaves PZT_P at the store, 240 leaves both
* electrodes near VSS. The stop lasts 0.12 s per volt of store, longer than
* the disable delay. The vibration then restarts at the phase of the row,
* either abruptly (100 us edge) or growing linearly from zero over the given
* number of cycles.
.param frequency = 80
.param degrees   = {phase}
.param cycles    = {growth}
.param halt      = {stop}
.param tstop     = {(1 + halt / 360) / frequency}
.param trestart  = {(floor((tstop + 0.12 * vdd) * frequency) + 1 + degrees / 360) / frequency}
.param tgrow     = {max(100u, cycles / frequency)}
.param tpace     = {trestart + max(0, cycles / 2 - 1) / frequency}
.csparam tend     = {trestart + (2.6 + 0.55 * cycles) / frequency}

venvelope envelope 0 pwl(0 1 {tstop} 1 {tstop + 100u} 0 {trestart} 0 {trestart + tgrow} 1)
xpiezo    pzt_p pzt_n envelope piezo voc={2 * vdd}

* The pass device's current leaves the VSTO pin through a zero-volt ammeter.
vpass stopin store 0

* store: the 47 uF with its 50 mohm ESR, Kelvin-tied, load off while stopped
cstore    store esr    47u
resr      esr   0      50m
rload     store loaded 15.6k
sload     loaded 0 envelope 0 loadswitch
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ic v(store)={vdd}

* The store is held at its voltage by a source for the first millisecond,
* because the operating point falls back to a transient one, which ignores
* the initial condition.
vprecharge precharge 0 {vdd}
vrelease   release   0 pwl(0 1 1m 1 1.01m 0)
sprecharge precharge store release 0 precharger
.model precharger sw vt=0.5 vh=0.1 ron=1 roff=1e12

* The transient operating point can leave the peak nodes charged far above
* the store (11.9 V at tt with the step halved), and they would hold EN for
* seconds. The tester therefore powers up through 1 ohm with 100 nF at the
* block within the first millisecond and asserts TM_DISCHARGE through the
* driver's 10 kohm, and VDDT then rests at 0 V as in the field. The tester
* is off at the operating point, which failed at tt with it powered.
vtester    vtester   0 pwl(0 0 0.2m 0 0.25m {vtest} 1m {vtest} 1.05m 0)
rvddt      vtester   vddt 1
cvddt      vddt      0 100n
vdischarge discharge 0 pwl(0 0 0.3m 0 0.31m {vtest} 0.9m {vtest} 0.91m 0)
rdischarge discharge tm_discharge 10k
rforce     tm_force    0 10k
rholdoff   tm_hold_off 0 10k
cen        tm_en       0 1p
ccmp       tm_cmp      0 1p

* The peak nodes hold picoamp charges, so gmin is lowered from 1 pS to 1 fS.
* The trapezoidal method rings on the floating piezo, so it is damped. At
* xmu=0.45 EN rose and fell again within two time points at the wake at
* ss_cold, with the node between EN's pull-ups at -4.5 V, which voids the
* run, so it is damped as far as in the standby bench.
.options gmin=1e-15 xmu=0.3
.options itl1=1000 itl6=1000

* The stop is simulated at a 100 us maximum step. From the restart, or from
* the cycle before a growing vibration can first conduct, breakpoints every
* 20 us hold the step near the harvest bench's 10 us.
vpace pace 0 pulse(0 1 {tpace} 20u 20u 20u 80u)
rpace pace 0 1k

* ------------------------------------------------------------------------------
* Run, figures from the post step
* ------------------------------------------------------------------------------

.save v(envelope) v(pzt_p) v(pzt_n) v(store) i(vpass) v(xdut.vfwr) v(xdut.en) v(xdut.wake)

.control
tran 2u $&tend 0 100u
set wr_singlescale
set wr_vecnames
wrdata restart_charge.dat v(envelope) v(pzt_p) v(pzt_n) v(store) i(vpass) v(xdut.vfwr) v(xdut.en) v(xdut.wake)
.endc

.end
