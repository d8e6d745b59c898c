* Conveil model transistor harvest deck

* ------------------------------------------------------------------------------
* harvest.sp               Whole block on the piezo fixture
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/conveil.spice
.include @ROOT@/benches/fixtures.spice

xdut pzt_p pzt_n vsto vctl 0 vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp conveil

venvelope envelope 0 1
xpiezo    pzt_p pzt_n envelope piezo voc={2 * vdd}

* store: the 47 uF with its 50 mohm ESR, Kelvin-tied, held by the load
cstore    store esr   47u
resr      esr   0     50m
rload     store 0     15.6k
vmsto     vsto  store 0
vmctl     store vctl  0
.ic v(store)={vdd}

* tester side unpowered, VDDT tied to VSS through a board trace
rvddt      vddt         0 10
rdischarge tm_discharge 0 10k
rforce     tm_force     0 10k
rholdoff   tm_hold_off  0 10k
cen        tm_en        0 1p
ccmp       tm_cmp       0 1p

.options xmu=0.45

* The detector's latches and picoamp nodes stopped gmin and source stepping
* at the default iteration limits on the extracted netlist, and ngspice then
* starts from a transient operating point that ignores the store's initial
* voltage. The limits are raised so that the operating point converges.
.options itl1=1000 itl6=1000

.save v(envelope) v(pzt_p) v(pzt_n) v(vsto) i(vmsto) i(vmctl) v(xdut.vfwr) v(xdut.cmp) v(xdut.en)

.control
tran 1u 125m 0 10u
set wr_singlescale
set wr_vecnames
wrdata harvest.dat v(envelope) v(pzt_p) v(pzt_n) v(vsto) i(vmsto) i(vmctl) v(xdut.vfwr) v(xdut.cmp) v(xdut.en)
.endc

.end
