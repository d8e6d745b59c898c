* Conveil active diode cell bench

* ------------------------------------------------------------------------------
* active_diode_cell.sp     Pass device on-resistance, block alone
* ------------------------------------------------------------------------------

* forced current in A, source resistances in ohms
.param iforce  = 0.5m
.param rdrive  = 10k
.param rstore  = 0.5

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------

xdiode vfwr vsto vctl 0 cmp en vbulk 0 active_diode

* comparator wells and bulk-selected devices on vbulk
cbulk  vbulk 0 1p
* converter output and its wiring on vfwr
cfwr   vfwr  0 200f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* Store and its Kelvin sense. The ammeter reads the pass current at the pin.
vstore store  0 {vdd}
rstore store  stom {rstore}
vmeter stom   vsto 0
vctl   vctl   0 {vdd}

* Comparator output and enable from the store rail through the output
* resistance of their stages. cmp high turns MDN on and pulls the pass gate
* to VSS.
vcmp   cmpraw 0 {vdd}
rcmp   cmpraw cmp {rdrive}
ven    enraw  0 {vdd}
ren    enraw  en {rdrive}

* Current forced into vfwr, with a 1 Mohm shunt for the converter.
ifwr   0 vfwr pwl(0 0 100u {iforce} 1m {iforce})
rfwr   vfwr 0 1meg

.save v(vfwr) v(vsto) v(vbulk) v(xdiode.gate) i(vmeter)

.control
tran 1u 300u
let drop = v(vfwr) - v(vsto)
let into = -i(vmeter)
meas tran vdrop avg drop            from=250u to=300u
meas tran ipass avg into            from=250u to=300u
meas tran vgate avg v(xdiode.gate)  from=250u to=300u
let r_pass_ohm = vdrop / ipass
let ipass_ma = ipass * 1000
print r_pass_ohm ipass_ma vgate
.endc

.end
