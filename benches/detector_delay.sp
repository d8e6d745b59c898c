* Conveil detector disable delay bench

* ------------------------------------------------------------------------------
* detector_delay.sp        Disable delay of the detector and bias
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Each electrode is a half-wave rectified 80 Hz sine peaking 0.1 V above the
* store, in antiphase with the other, stopped with PZT_P held at its peak. The
* first half-cycle peaks 0.5 V above the store, as a restart does before the
* pass device conducts, so that the wake enables the detector.
.param frequency = 80
.param peak      = {vdd + 0.1}
.param vwake     = {vdd + 0.5}
.param tstop     = {20.25 / frequency}
.param tend      = {tstop + 2.2}
.csparam vdd   = {vdd}
.csparam tstop = {tstop}
.csparam tend  = {tend}

* The electrode, VFWR and VBULK drives are Norton sources (1 kOhm). A voltage
* source in series with a peak diode fails ngspice's branch-current check,
* because the diode model resolves its current only in steps of about a microamp.
bsourcep 0 pzt_p i = (time < tstop ? max(0, (time < 0.5 / frequency ? vwake : peak) * sin(6.283185307 * frequency * time)) : peak) / 1k
rsourcep pzt_p 0 1k
bsourcen 0 pzt_n i = (time < tstop ? max(0, -peak * sin(6.283185307 * frequency * time)) : 0) / 1k
rsourcen pzt_n 0 1k
bsourcef 0 vfwr  i = max(v(pzt_p), v(pzt_n)) / 1k
rsourcef vfwr  0 1k
bsourceb 0 vbulk i = max(v(vfwr), vdd) / 1k
rsourceb vbulk 0 1k

* store sense through the store wiring
bsources 0 vsto i = vdd / 100
rsources vsto 0 100
* control supply through 10 ohm of store wiring with 100 pF at the block,
* since an ideal source alone stopped the extracted detector at 5.0 V with a
* time step too small on its branch
vvctl    vctlsource 0 {vdd}
rvctl    vctlsource vctl 10
cvctl    vctl 0 100p

* test inputs inactive, as level_up leaves them
rdischarge discharge 0 10k
rforce     force     0 10k

* ------------------------------------------------------------------------------
* Detector, bias and their loads
* ------------------------------------------------------------------------------

xdet  pzt_p pzt_n vfwr vbulk vctl 0 idis discharge force en 0 wake rdy detector
xbias vctl 0 en ibias idis rdy bias

* comparator bias input stand-in, a diode-connected NMOS
xload ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* enable inputs of comparator, active diode and bias, level_down, wiring
cen en 0 30f
* active diode gate-drive input on the wake output
cwake wake 0 10f

* ngspice's default gmin puts 1 pS across every junction, comparable to the
* 35 pA sink, so it is lowered to 1 fS.
.options gmin=1e-15

* The trapezoidal method rang from step to step on the extracted detector's
* small nodes and crawled for over ten minutes where EN falls at a 5.0 V
* store, so it is damped as in the piezo benches.
.options xmu=0.45

* ------------------------------------------------------------------------------
* Delay from the stop to EN falling through half the store voltage
* ------------------------------------------------------------------------------

.save v(en) v(pzt_p) v(pzt_n)

.control
tran 50u $&tend 0 50u
let half = vdd / 2
meas tran t_en_fall when v(en)=$&half fall=1 td=$&tstop
let t_disable_ms = (t_en_fall - tstop) * 1000
echo "t_disable_ms = $&t_disable_ms"
.endc

.end
