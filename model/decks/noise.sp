* Conveil model comparator noise deck

* ------------------------------------------------------------------------------
* noise.sp                 Input noise estimate of the comparator
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* KLU breaks .noise, so the Sparse solver is used.
.options sparse

xcmp  vfwr vctl out vctl 0 en ibias vbulk comparator
ibias vctl ibias 100n
vctl  vctl 0 {vdd}
ven   en   0 {vdd}
vbulk vbulk 0 {vdd}

* The comparator has two stable states at its trip point. The nodeset puts
* the operating point on the turn-off branch with the first stage balanced,
* and the sweep finds the input at which that branch sits at mid-supply.
* The output noise over the stage's own bandwidth is referred to the input
* by the slope of the sweep, because the input-referred density grows
* without bound above that bandwidth.
vin   vfwr 0 dc {vdd} ac 1
.nodeset v(xcmp.y)={vdd / 2}
.csparam vdd = {vdd}

.control
let low = vdd - 0.2
let high = vdd + 0.5
let half = vdd / 2
dc vin $&low $&high 0.5m
let gain = abs(deriv(v(xcmp.y)))
meas dc vbalance when v(xcmp.y)=$&half cross=1
meas dc gain_dc find gain when v(xcmp.y)=$&half cross=1
alter vin dc = $&vbalance
op
let level = v(xcmp.y)
echo "first_stage_v = $&level"
noise v(xcmp.y) vin dec 10 1 10meg
setplot noise2
let noise_estimate_uv = onoise_total / dc1.gain_dc * 1e6
echo "noise_estimate_uv = $&noise_estimate_uv"
.endc

.end
