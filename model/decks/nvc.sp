* Conveil model converter switch deck

* ------------------------------------------------------------------------------
* nvc.sp                   Converter switch drops at a forced current
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param iforce = @IFORCE@

xnvc pzt_p pzt_n vfwr 0 nvc

* VFWR held at the store, as while the pass device conducts
vfwr vfwr 0 {vdd}

* The source drives PZT_P up through the PMOS into VFWR and pulls PZT_N down
* through the NMOS from VSS. The 1 Gohm leaks set the common mode.
ipiezo pzt_n pzt_p pwl(0 0 100u {iforce} 1m {iforce})
cpiezo pzt_p pzt_n 10n
rleakp pzt_p 0 1g
rleakn pzt_n 0 1g

.control
tran 1u 300u
let above = v(pzt_p) - v(vfwr)
let below = -v(pzt_n)
meas tran drop_p avg above from=250u to=300u
meas tran drop_n avg below from=250u to=300u
let rnvc_p_ohm = drop_p / @IFORCE@
let rnvc_n_ohm = drop_n / @IFORCE@
echo "rnvc_p_ohm = $&rnvc_p_ohm"
echo "rnvc_n_ohm = $&rnvc_n_ohm"
.endc

.end
