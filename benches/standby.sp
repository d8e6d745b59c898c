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

* Stop instant
* A stop case is either a phase of the source current (degrees) or, where
* level is set, the point of the falling half-cycle at which PZT_P rests at
* that level. There the piezo voltage is vclamp - voc (1 + cos(phase)),
* between phase pi and 3 pi / 2. With rising set, PZT_P rests the amount
* above over the store on its rising half-cycle, where the piezo voltage is
* voc (1 - cos(phase)) - vclamp. The envelope ramp is centred on the stop, so
* the electrode rests where the formula puts it.
.param degrees = 180
.param level   = 0
.param rising  = 0
.param above   = 0.15
.param vclamp  = {vdd + 0.05}
.param voc     = {2 * vdd}
.param phase   = {rising > 0 ? acos(1 - (vdd + above + vclamp) / voc)
+                 : level > 0 ? 6.283185307 - acos((vclamp - level) / voc - 1)
+                 : degrees * 3.141592654 / 180}
.param tstop   = {(4 + phase / 6.283185307) / 80}

venvelope envelope 0 pwl(0 1 {tstop - 50u} 1 {tstop + 50u} 0)
xpiezo    pzt_p pzt_n envelope piezo voc={voc}

* store: ideal source, 0.1 ohm of wiring, 1 uF with 10 mohm ESR at the block
vsupply   supply 0      {vdd}
rwire     supply store  0.1
cdecouple store  esr    1u
resr      esr    0      10m
vmsto     vsto   store  0
vmctl     store  vctl   0

* Tester side unpowered, as in the field. VDDT is tied to VSS through 10 ohm
* of board trace, because an ideal 0 V source there stopped the run at the
* EN edge.
rvddt      vddt         0 10
rdischarge tm_discharge 0 10k
rforce     tm_force     0 10k
rholdoff   tm_hold_off  0 10k
cen        tm_en        0 1p
ccmp       tm_cmp       0 1p

* Standby is a few nanoamps over hundreds of junctions, so gmin is lowered
* from 1 pS to 1 fS.
.options gmin=1e-15

* The trapezoidal method rings on the floating piezo capacitance and pumps a
* resting electrode, so it is damped towards backward Euler. At xmu=0.45 the
* resting electrode still rang from step to step after EN fell and the run
* crawled, so it is damped further.
.options xmu=0.3

* The detector's latches and picoamp nodes can stop gmin and source stepping
* on the extracted netlist, and ngspice then starts from a transient
* operating point. The limits are raised as in the other whole-block decks.
* At ss_cold the operating point still falls back to a transient one here,
* which is harmless because the store is fed from its source and the
* vibration lead-in sets every latch before the stop.
.options itl1=1000 itl6=1000

* ------------------------------------------------------------------------------
* Six phases, three rest levels and a turn-on stop, figures from the post step
* ------------------------------------------------------------------------------

.save v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)

.control
set wr_singlescale
set wr_vecnames

* phases of the source current
alterparam degrees = 0
reset
tran 2u 1.7 0 50u
wrdata standby_phase0.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

alterparam degrees = 60
reset
tran 2u 1.7 0 50u
wrdata standby_phase60.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

alterparam degrees = 120
reset
tran 2u 1.7 0 50u
wrdata standby_phase120.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

alterparam degrees = 180
reset
tran 2u 1.7 0 50u
wrdata standby_phase180.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

alterparam degrees = 240
reset
tran 2u 1.7 0 50u
wrdata standby_phase240.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

alterparam degrees = 300
reset
tran 2u 1.7 0 50u
wrdata standby_phase300.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

* rest levels of PZT_P
alterparam level = 0.6
reset
tran 2u 1.7 0 50u
wrdata standby_rest0v6.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

alterparam level = 1.5
reset
tran 2u 1.7 0 50u
wrdata standby_rest1v5.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

alterparam level = 2.5
reset
tran 2u 1.7 0 50u
wrdata standby_rest2v5.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
destroy all

* PZT_P stopped on its rise 0.15 V above the store, just short of the
* comparator's turn-on point
alterparam level = 0
alterparam rising = 1
reset
tran 2u 1.7 0 50u
wrdata standby_turnon.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
.endc

.end
