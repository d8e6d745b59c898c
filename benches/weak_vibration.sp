* Conveil weak-vibration bench

* ------------------------------------------------------------------------------
* weak_vibration.sp        Store current in vibration too weak to harvest
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Block and fixtures
* ------------------------------------------------------------------------------

.include $ROOT/spice/conveil.spice
.include $ROOT/benches/fixtures.spice

xdut pzt_p pzt_n vsto vctl 0 vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp conveil

* Source
* weak is the open-circuit peak over the store. With history = 1 the source
* runs four cycles at twice the store and drops in the falling half of the
* fifth, at the phase where the weak swing is centred on 0 V. With history = 0
* it starts weak at a peak of its current, which centres the swing as well.
* The envelope edge is centred on its instant.
.param weak     = 0.5
.param history  = 1
.param period   = 12.5m
.param voc      = {2 * vdd}
.param vclamp   = {vdd + 0.05}
.param share    = {weak * vdd / voc}
.param phase    = {6.283185307 - acos((vclamp - voc) / (voc * (1 - share)))}
.param tdrop    = {history > 0 ? (4 + phase / 6.283185307) * period : period / 4}
.param before   = {history > 0 ? 1 : 0}

* Length
* EN fell up to 0.72 s after a stop at a 3.3 V store (ss_cold, PZT_N left at
* the store). The weak vibration runs at least 1.19 s and the store current
* is read over the last 0.1 s (eight whole cycles), so a detector that
* disables as late as that has settled for about 0.37 s before the window.
.param tend     = {100 * period}
.csparam tend   = {tend}

venvelope envelope 0 pwl(0 {before} {tdrop - 50u} {before} {tdrop + 50u} {share})
xpiezo    pzt_p pzt_n envelope piezo voc={voc}

* store: ideal source, 0.1 ohm of wiring, 1 uF with 10 mohm ESR at the block
vsupply   supply 0      {vdd}
rwire     supply store  0.1
cdecouple store  esr    1u
resr      esr    0      10m
vmsto     vsto   store  0
vmctl     store  vctl   0

* Tester side unpowered, as in the field. VDDT is tied to VSS through 10 ohm
* of board trace, because an ideal 0 V source there stopped runs at the EN
* edge.
rvddt      vddt         0 10
rdischarge tm_discharge 0 10k
rforce     tm_force     0 10k
rholdoff   tm_hold_off  0 10k
cen        tm_en        0 1p
ccmp       tm_cmp       0 1p

* Damping and gmin as in the standby bench
.options gmin=1e-15
.options xmu=0.3

* The detector's latches and picoamp nodes can stop gmin and source stepping
* on the extracted netlist, and ngspice then starts from a transient
* operating point. The limits are raised as in the other whole-block decks.
* At ss_cold the operating point still falls back to a transient one here,
* which is harmless because the store is fed from its source and the
* vibration lead-in sets every latch before the stop.
.options itl1=1000 itl6=1000

* ------------------------------------------------------------------------------
* Weak vibration, figures from the post step
* ------------------------------------------------------------------------------

.save v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)

.control
set wr_singlescale
set wr_vecnames
tran 2u $&tend 0 50u
wrdata weak_vibration.dat v(envelope) v(pzt_p) v(pzt_n) i(vmsto) i(vmctl) v(xdut.en)
.endc

.end
