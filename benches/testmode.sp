* Conveil test-mode bench

* ------------------------------------------------------------------------------
* testmode.sp              Enable fall after the sequencer's discharge step
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------

.include $ROOT/spice/conveil.spice

xdut pzt_p pzt_n store store 0 vddt tm_discharge tm_force tm_hold_off tm_en tm_cmp conveil

* In production test no harvester is attached. The tester's pin drivers
* emulate one at an open-circuit peak of twice the store, each electrode
* driven through 5 kohm, which gives the piezo's peak current into the store,
* and loaded by 100 pF of pin and load-board capacitance. The burst ends at a
* zero of the drive, and the drivers then hold both electrodes at 0 V, so the
* peak nodes keep their charge while the sequencer runs.
.param omega   = {6.283185307 * 80}
.param rtester = 5k
.param ctester = 100p
btesterp drive_p 0 v = {2 * vdd} * max(sin(omega * time), 0) * (time < 25m ? 1 : 0)
btestern drive_n 0 v = {2 * vdd} * max(-sin(omega * time), 0) * (time < 25m ? 1 : 0)
rtesterp drive_p pzt_p {rtester}
rtestern drive_n pzt_n {rtester}
ctesterp pzt_p   0     {ctester}
ctestern pzt_n   0     {ctester}

* store: the 47 uF with its 50 mohm ESR, VSTO and VCTL tied at it
cstore    store esr   47u
resr      esr   0     50m
rload     store 0     15.6k
.ic v(store)={vdd}

* ------------------------------------------------------------------------------
* Tester and sequencer
* ------------------------------------------------------------------------------

* tester supply through 1 ohm of cable and board trace, 100 nF at the block
vtester   vtester 0    {vtest}
rvddt     vtester vddt 1
cvddt     vddt    0    100n

* The clock runs at 10 Hz through the 25 ms vibration burst and at 10 MHz
* from 0.5 ms after it, so the burst costs no clock events and the clock
* start does not coincide with its end. Reset is held until the fast clock
* runs. A digital oscillator is used because an analog pulse clock with
* bridged edges took about 16 times the timepoints.
vclockrun clock_run 0 pwl(0 0 25.5m 0 25.500001m 1)
aclock    clock_run clock_d tester_clock
.model tester_clock d_osc(cntl_array=[0 1] freq_array=[10 10meg] duty_cycle=0.5
+ init_phase=0 rise_delay=1n fall_delay=1n)
vreset reset 0 pwl(0 0 25.5002m 0 25.5003m {vtest})

* synchronizer inputs of the sequencer
cseqen  tm_en  0 5f
cseqcmp tm_cmp 0 5f

aadc [reset tm_en tm_cmp] [reset_d en_d cmp_d] tester_adc
.model tester_adc adc_bridge(in_low={0.3 * vtest} in_high={0.7 * vtest})

* The input queue must hold the clock edges of one 10 us step. The default
* of 128 lost edges and stretched the sequence by a quarter.
asequencer [clock_d reset_d en_d cmp_d] [discharge_d force_d hold_off_d cmp_pin_d pass_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]
+ queue_size=4096 delay=200n

* Icarus cannot step back in time. The pacing source adds a breakpoint every
* 200 ns of the clocked part to keep analog steps near the 200 ns output delay,
* so that a sequencer output rarely cuts a step short. It is a trapezoid of
* four 200 ns segments, because 1 ns edges cut the steps to picoseconds and
* stalled the run, and ngspice sets the breakpoints of a pulse with no flat
* top for its first period only.
vpace pace 0 pulse(0 1 25.5m 200n 200n 200n 800n)
rpace pace 0 1meg

adac [discharge_d force_d hold_off_d pass_d done_d]
+ [discharge_logic force_logic hold_off_logic pass done] tester_dac
.model tester_dac dac_bridge(out_low=0 out_high={vtest} t_rise=1n t_fall=1n)

* Kit buffers on the tester supply give the shifters a real edge and source.
xbufdis discharge_logic 0 0 vddt vddt tm_discharge sky130_fd_sc_hd__buf_2
xbufforce force_logic   0 0 vddt vddt tm_force     sky130_fd_sc_hd__buf_2
xbufhold hold_off_logic 0 0 vddt vddt tm_hold_off  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Burst, then about 300 us clocked
* ------------------------------------------------------------------------------

* XSPICE devices cut trtol to 1, which makes the vibration burst about three
* times slower. It is kept, because with trtol 7 the extracted detector's EN
* fall at a 2.0 V store retraced about 100 ns behind the sequencer and
* ngspice stopped with a time reversal in the Icarus link.

* Damped trapezoidal method, as in the piezo benches. The plain method was
* not tried with the tester drive.
.options xmu=0.45

* The detector's latches and picoamp nodes stopped gmin and source stepping
* at the default iteration limits on the extracted netlist, and ngspice then
* starts from a transient operating point that ignores the store's initial
* voltage. The limits are raised so that the operating point converges.
.options itl1=1000 itl6=1000

.save v(tm_discharge) v(tm_force) v(tm_hold_off) v(vddt) v(store) v(xdut.en) v(pass) v(done)

.control
tran 1u 25.8m 0 10u

let discharge_share = v(tm_discharge) / v(vddt)
let enable_share    = v(xdut.en) / v(store)
meas tran t_discharge when discharge_share=0.5 rise=1
meas tran en_before   find enable_share at=$&t_discharge
meas tran t_fall      when enable_share=0.5 fall=1 td=$&t_discharge
let pass_share      = v(pass) / v(vddt)
meas tran pass_flag   find pass_share at=25.799m

let t_en_fall_us = (t_fall - t_discharge) * 1e6
print t_en_fall_us en_before pass_flag
.endc

.end
