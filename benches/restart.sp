* Conveil restart bench

* ------------------------------------------------------------------------------
* restart.sp               Electrode peak on a restart after a full disable
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Block and fixtures
* ------------------------------------------------------------------------------

.include $ROOT/spice/conveil.spice
.include $ROOT/benches/fixtures.spice

xdut pzt_p pzt_n stopin store 0 vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp conveil

* The stop falls at the end of a positive half-cycle, so PZT_P rests at the
* store voltage with its peak node high. The restart comes 1.1 s later, after
* EN has fallen at every corner, at the phase given by the row (degrees of
* the piezo current). From 0 to 180 degrees the current first lifts PZT_P
* above the store from rest; from 180 to 360 it pulls PZT_P down and lifts
* PZT_N from VSS. Both envelope edges ramp over 100 us.
.param frequency = 80
.param degrees   = {phase}
.param tstop     = {4.5 / frequency}
.param trestart  = {tstop + 1.1 + 0.5 / frequency + degrees / 360 / frequency}
* One cycle after the restart holds the first conduction of both electrodes.
.param twindow   = {1 / frequency}
.csparam vdd      = {vdd}
.csparam trestart = {trestart}
.csparam tend     = {trestart + twindow}

venvelope envelope 0 pwl(0 1 {tstop} 1 {tstop + 100u} 0 {trestart} 0 {trestart + 100u} 1)
xpiezo    pzt_p pzt_n envelope piezo voc={2 * vdd}

* The pass device's current leaves the VSTO pin through a zero-volt ammeter,
* which marks its first conduction.
vpass stopin store 0

* store: the 47 uF with its 50 mohm ESR, Kelvin-tied, load off while stopped
cstore    store esr    47u
resr      esr   0      50m
rload     store loaded 15.6k
sload     loaded 0 envelope 0 loadswitch
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ic v(store)={vdd}

* The store is also held at its voltage by a source for the first
* millisecond, so the run starts from a charged store even where the
* operating point falls back to a transient one.
vprecharge precharge 0 {vdd}
vrelease   release   0 pwl(0 1 1m 1 1.01m 0)
sprecharge precharge store release 0 precharger
.model precharger sw vt=0.5 vh=0.1 ron=1 roff=1e12

* tester side unpowered, VDDT tied to VSS through 10 ohm of board trace
rvddt      vddt         0 10
rdischarge tm_discharge 0 10k
rforce     tm_force     0 10k
rholdoff   tm_hold_off  0 10k
cen        tm_en        0 1p
ccmp       tm_cmp       0 1p

* The peak nodes hold picoamp charges, so gmin is lowered from 1 pS to 1 fS.
* The trapezoidal method rings on the floating piezo, so it is damped.
.options gmin=1e-15 xmu=0.45

* The detector's latches and picoamp nodes stop gmin and source stepping on
* the extracted netlist, and ngspice then starts from a transient operating
* point that ignores the store's initial voltage. The limits are raised as in
* the other whole-block decks, but here the operating point still falls back
* at tt and ff_hot, so the precharge source above sets the store.
.options itl1=1000 itl6=1000

* From the restart on, breakpoints every 10 us (the step at which the harvest
* is shown converged), so that the wake and the first conduction are resolved.
vpace pace 0 pulse(0 1 {trestart} 10u 10u 10u 40u)
rpace pace 0 1k

* ------------------------------------------------------------------------------
* Peak and time above the gate rating after the restart
* ------------------------------------------------------------------------------

.save v(pzt_p) v(pzt_n) v(store) v(xdut.en) v(xdut.vfwr) v(xdut.wake) i(vpass)

.control
tran 2u $&tend 0 50u
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(pzt_p) v(pzt_n) v(store) v(xdut.en)
let half    = vdd / 2
let vpzt    = (v(pzt_p) + v(pzt_n) + abs(v(pzt_p) - v(pzt_n))) / 2
let over    = vpzt gt 5.5
meas tran en_before find v(xdut.en) at=$&trestart
meas tran vstore    find v(store) at=$&trestart
meas tran vpeak     max vpzt from=$&trestart to=$&tend
meas tran tover     integ over from=$&trestart to=$&tend
meas tran t_en_rise when v(xdut.en)=$&half rise=1 from=$&trestart
meas tran t_wake    when v(xdut.wake)=$&half rise=1 from=$&trestart
meas tran t_cond    when i(vpass)=20u rise=1 from=$&trestart
let wake_over = v(xdut.vfwr) - v(store)
meas tran wake_max  max wake_over from=$&trestart to=t_cond
let restart_en_us = (t_en_rise - trestart) * 1e6
let wake_point_mv = wake_max * 1000
let wake_delay_us = (t_cond - t_wake) * 1e6
let t_over_ms     = tover * 1000
echo "en_before = $&en_before"
echo "vstore = $&vstore"
echo "restart_en_us = $&restart_en_us"
if en_before > half
  echo "EN was still high at the restart, so the run is void"
else
  echo "vpzt_restart_v = $&vpeak"
  echo "t_over_ms = $&t_over_ms"
  echo "wake_point_mv = $&wake_point_mv"
  echo "wake_delay_us = $&wake_delay_us"
end
.endc

.end
