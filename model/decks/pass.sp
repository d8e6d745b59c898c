* Conveil model pass resistance deck

* ------------------------------------------------------------------------------
* pass.sp                  Pass device drop, driven on and as a diode
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* forced current in A, drive resistance in ohms
.param iforce = @IFORCE@
.param rdrive = 10k
.param enable = {vdd}

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------

xdiode vfwr vsto vctl 0 cmp en vbulk 0 active_diode
cbulk  vbulk 0 1p
cfwr   vfwr  0 200f

* store with its Kelvin sense, the ammeter at the pin
vstore store 0 {vdd}
rstore store stom 0.5
vmeter stom  vsto 0
vctl   vctl  0 {vdd}

* comparator output high (pass on) and EN through their stages
vcmp   cmpraw 0 {vdd}
rcmp   cmpraw cmp {rdrive}
ven    enraw  0 {enable}
ren    enraw  en {rdrive}

ifwr   0 vfwr pwl(0 0 100u {iforce} 1m {iforce})
rfwr   vfwr 0 1meg

* ------------------------------------------------------------------------------
* Driven on, then EN low with the gate switch holding the gate at the store
* ------------------------------------------------------------------------------

.control
tran 1u 300u
let drop = v(vfwr) - v(vsto)
let into = -i(vmeter)
meas tran drop_on avg drop from=250u to=300u
meas tran into_on avg into from=250u to=300u
let rpass_ohm = drop_on / into_on
echo "rpass_ohm = $&rpass_ohm"
echo "ipass_on_a = $&into_on"

alterparam enable = 0
reset
tran 1u 300u
let drop = v(vfwr) - v(vsto)
let into = -i(vmeter)
meas tran drop_off avg drop from=250u to=300u
meas tran into_off avg into from=250u to=300u
let vpassive_mv = drop_off * 1000
echo "vpassive_mv = $&vpassive_mv"
echo "ipass_off_a = $&into_off"
.endc

.end
