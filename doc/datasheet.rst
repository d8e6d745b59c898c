.. ----------------------------------------------------------------------------
.. datasheet.rst            Conveil rectifier hard block datasheet
.. ----------------------------------------------------------------------------

==================
Conveil Datasheet
==================

1 Description
=============

Conveil is a self-gating active full-wave rectifier for the piezoelectric
harvester input of a wireless condition-monitoring sensor chip. It is a hard
block on SKY130 built from g5v0d10v5 devices. A cross-coupled negative
voltage converter (NVC) folds the two electrodes onto the node VFWR, and an
active diode passes charge from VFWR into the storage capacitor while VFWR is
above the store voltage VSTO. The active diode's comparator, its gate drive
and the bias run from the store.

A vibration detector watches both electrodes. When vibration stops it
switches the bias, the comparator and the gate drive off, so the store then
carries only leakage. With the active path off the pass device still conducts
as a diode, which starts the rectifier from an empty store. A self-test
sequencer on the tester's 1.8 V supply reaches the detector through level
shifters, and the production tester uses it to check the detector and the
comparator.

.. code-block:: text

              +-------+   VFWR   +--------------------------------+  VSTO
    PZT_P ---+|  nvc  |--------->| active_diode                   |-------> store, load
    PZT_N -+-+|       |          | pass PMOS array, bulk selector |
           | |+-------+          | gate drive, gate switch        |
           | |                   +------+---------------^---------+
           | |                   VFWR,  | VBULK         | cmp
           | |                   VBULK  v               |
           | |   +----------+   EN   +------------------+-+        +------+
           +-+-->| detector |--+---->| comparator         |<-ibias-| bias |
                 +-----^----+  |     | VFWR vs VSTO       |        +--^---+
                       | idis  +-----+--------------------+-----------+ EN
     discharge, force, hold_off|                         | EN, cmp
                 +-------------+--+             +-------v----+
                 | level_up (x3)  |             | level_down | (x2)
                 +-------^--------+             +-----+------+
                         |     sequencer (1.8 V)      |

2 Pins
======

The pins of the hard block are listed below. VCTL is tied to VSTO at the
storage capacitor as a Kelvin connection. Every control current flows in
VCTL, and only the pass device's current flows in VSTO.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - PZT_P, PZT_N
     - in
     - electrode
     - harvester electrodes
   * - VSTO
     - out
     - store
     - pass device output to the storage capacitor
   * - VCTL
     - supply
     - store
     - comparator, gate drive, detector, bias and level shifters; store sense
   * - VSS
     - ground
     -
     - substrate and return
   * - VDDT
     - supply
     - tester
     - 1.8 V from the tester, 0 V in the field
   * - TM_DISCHARGE
     - in
     - tester
     - pulls every peak node of the detector to VSS
   * - TM_FORCE
     - in
     - tester
     - forces EN high
   * - TM_HOLD_OFF
     - in
     - tester
     - removes the hold node's share of EN
   * - TM_EN
     - out
     - tester
     - EN, shifted to the tester supply
   * - TM_CMP
     - out
     - tester
     - comparator decision, shifted to the tester supply

With VDDT at 0 V every level-up shifter holds its output inactive, so the
three test inputs rest low and draw nothing from the store.

3 Operating Conditions
======================

The block is specified over the conditions below. The piezo source is the one
of the benches: a sinusoidal current with 0.2 uF in parallel, whose amplitude
gives an open-circuit peak of twice the store voltage.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Store voltage VSTO
     - 2.0 V
     - 3.3 V
     - 5.0 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Tester supply VDDT, in test
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Vibration frequency
     -
     - 80 Hz
     -
   * - Piezo capacitance
     -
     - 0.2 uF
     -
   * - Storage capacitor
     -
     - 47 uF
     -
   * - Electrode voltage, gate rating of g5v0d10v5
     -
     -
     - 5.5 V

The corners are tt (3.3 V, 27 C), ss_cold (slow devices, 2.0 V, -40 C,
resistors and capacitors high) and ff_hot (fast devices, 5.0 V, 85 C,
resistors and capacitors low). Rows that name their own store voltages are run
at those voltages at each corner.

4 Operation
===========

4.1 Harvesting
--------------

While EN is high, the comparator turns the pass PMOS on when VFWR rises above
VSTO and off when the current reverses. It holds the pass off until VFWR
falls below VSTO again, because the charge left at an early turn-off lifts
VFWR by tens of millivolts and would otherwise fire it again. The bulk
selector ties the pass well, and the well of every comparator device on VFWR,
to the higher of VFWR and VSTO.

4.2 Gating
----------

Each electrode charges its own peak node through a diode and an 11 kohm
well resistor onto 7 pF. While EN is high each node is discharged by a sink
of about 35 pA from the bias and is compared with VCTL/2 by a nanoamp pair
whose tail and second stage come from the bias, so a node held at any level
draws at most those few nanoamps. EN is asserted while both peak nodes are
above half the store, so a stop at a voltage peak, which holds one electrode
at the store for minutes, still disables the block through the other node.
A vibration whose peak node stays below half the store lets EN fall as a
stop does. The disable delay is set by the 7 pF, the node's swing from the
electrode peak less a diode drop down to VSTO/2, and the sink.

While EN is low the bias, both pairs and the reference divider are off, and
the peak nodes are clamped to VSS, so no stage compares a moving level. The
one sense path that runs is the wake, a comparison of VFWR with VCTL without
bias: a PMOS with its source on VFWR shares the gate of a leakage-fed
reference PMOS on VCTL, and a mirrored copy of that leakage, 400 times
larger, holds the wake node low. The wake sets the hold node when VFWR rises
0.2 to 0.4 V above the store, before the pass device would conduct as a
diode (section 9), and never while VFWR is at or below the store. The hold
node raises EN through bias-free CMOS, keeps it for about 20 ms while the
peak nodes charge, and is set again by every conduction while EN is high.
An undervoltage lock-out keeps EN low until the store is above the
comparator's own minimum supply.

4.3 Restart and start-up
------------------------

When the hold node is set, the detector's wake output turns the pass gate
on through the gate drive, without bias, so the pass device conducts from the
first half-cycle of a restart at 0.25 to 0.4 V above the store. EN starts
the bias, and one 12.5 nA unit of the bias block charges the detector's
0.2 pF ready node, which ends the override once the comparator, biased from
the same gate, can decide. The override lasts 21 to 70 us over the corners
and store voltages of the restart_charge bench (CI run of section 5), and the
comparator then holds the pass gate.

The override does not sense the current. A wake that comes within the
override's length of the current's zero keeps the pass device on through
the reversal until the override ends. The restart_charge bench restarts the
source abruptly at 90, 120 and 270 degrees, and as a vibration growing over
eight cycles whose first conduction comes at a crest, and reads at most
0.00034% of a cycle's forward charge returned in the first two cycles after
EN rises (rows restart_reverse_charge and restart_reverse_charge_growing).

While EN is low the gate switch holds the pass gate at VSTO, so the pass PMOS
conducts as a diode once VFWR exceeds VSTO by its threshold. The override
acts only while EN is high, and without bias current every stage of the
comparator and gate drive rests in the pass-off state, so with EN low the
rectifier is passive and conducts one way only. An empty store charges
through this path until the lock-out releases, and the first wake after that
enables the active path.

4.4 Test mode
-------------

The test mode is described in section 8.

5 Results
=========

Every figure below comes from one CI run (``.ci/run`` on a clean clone),
which builds the project and runs ``signoff run`` on each configuration.
The column Source names what was simulated:

- extracted core: the whole hard block, with the comparator, the active diode
  and the detector simulated from their extracted layouts (capacitance only),
  and the NVC, the bias and the level shifters from their schematics with
  estimated wire loads. signoff reports these runs as "on the schematic",
  because part of the block is schematic.
- extracted cell: the drawn cell alone, from its extracted layout, in its own
  configuration.
- model and extracted core: the Python model, whose parameters come from
  block simulations at the same corner, against a transistor harvest run at
  that corner.
- logic: the sequencer's RTL and its flow, which take no process corner of
  this table.

Where a row names store voltages, each cell lists them. Mismatch rows give
the range over their ten fixed-seed samples at tt. The specification's
reverse-charge rows are read in steady harvest, the last four of the harvest
bench's ten cycles. The rows restart_reverse_charge and
restart_reverse_charge_growing read the first two cycles after a restart
from a full disable (section 4.3). Stretch and printed rows
gate nothing. The figures that were shown converged in the step study, and
those that were not, are listed in the design review record, section 4.

.. include:: results.rst

6 Curves
========

Each curve names the run that made it in its bottom line. The curves are
made by ``make plots`` from the sign-off runs of a CI clone and from the
model's records.

6.1 Efficiency
--------------

The efficiency against the store voltage at each corner is shown below. The
joined points are the harvest bench on the extracted core at each store
voltage that a row asks for, and the cross is the model bench's figure at the
corner's own store voltage (3.3 V at tt, 2.0 V at ss_cold, 5.0 V at ff_hot).

.. image:: img/efficiency.png

6.2 Standby current
-------------------

The store current once vibration has stopped and the detector has settled is
shown below against temperature. It gives the worst stop at a phase of the
source and at a rest level of the electrode, and the worst weak vibration
with an open-circuit peak of at most half the store and of 0.7 to 0.9 of it.

.. image:: img/standby.png

6.3 Disable delay
-----------------

The disable delay at each corner at 2.0 and 5.0 V, with its ten mismatch
samples at tt, is shown below.

.. image:: img/disable_delay.png

6.4 Restart
-----------

A restart after a full disable at a 5.0 V store, at the worst corner and
phase, is shown below.

.. image:: img/restart.png

6.5 Intermittent vibration
--------------------------

The model's records of the store over 12 s at a 3.3 V store are shown
below, with and without gating: 2 s of vibration with the 15.6 kohm load,
2 s of weak vibration at half the store's open-circuit peak, which never
reaches the store, 6 s stopped and 2 s of vibration again. The load is off
while the source is weak or stopped. The parameters are those that the model
bench extracts at tt in the CI run of section 5. The weak source leaves its
peak nodes below k VSTO (1.6 V), so the gated block disables 0.27 s into the
weak stretch, as after a stop, and loses 0.090 uC over the weak stretch and
0.0004 uC over the stop, against 0.67 uC and 2.02 uC without gating. The
stopped source never lifts VFWR above the store, so EN stays low until the
vibration returns and its first peak wakes the block. The charge harvested
over the two vibration stretches is 840 uC with gating and 841 uC without,
because the gated block starts each restart passive until EN rises
(``make records`` step on the model parameters of that run).

.. image:: img/records.png

7 Model
=======

The Python model (``model/``) integrates the piezo source with Cp, the NVC
and pass resistances, the comparator's turn-on point, turn-off point, delay
and untrimmed offset, reverse conduction after a late turn-off, the control
current drawn while EN is high, and the detector's peak nodes with their
store-referenced threshold k VSTO, sink and standby draw, the wake point and
the hold node. Each equation cites the section of the architecture
or of the source papers that it comes from.

Every parameter is extracted at the run's own corner by the model bench,
from small decks of the blocks as they are simulated in the sign-off runs
(the drawn blocks from their extracted layouts): the pass resistance and the
NVC switches with the piezo's mean current forced through them, the
comparator on the conduction ramp, the control current of the enabled block,
the detector's sink and threshold with the peak nodes pulled down at tens of
millivolts per millisecond, and the wake point and hold time with VFWR
lifted slowly above the store. The untrimmed offset is 3 sigma of
six fixed-seed mismatch samples of the comparator's turn-off point, taken at
the run's corner, so at tt it is the tt spread. Comparator noise is an
estimate from ``.noise`` at the balance point of the first stage, referred
to the input by the DC gain; ngspice has no periodic noise analysis, and its
devices are silent in transient, so noise is not in the efficiency.

The same run simulates the transistor harvest at the corner's store voltage
and compares the two efficiencies. The model leaves out the NVC crossing
losses, the charge of the VFWR capacitance, the insulation loss of the piezo
element and the lock-out. The figures of the model bench in
the CI run are listed below.

.. include:: model_results.rst

8 Test Mode
===========

The self-test sequencer (``rtl/sequencer.sv``) runs from the tester's clock
at 10 MHz on VDDT. TM_EN and TM_CMP reach it through two-flop synchronizers,
and each of its outputs drives a level-up shifter through a kit buffer. Its
ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - tester clock, 10 MHz
   * - reset_n
     - in
     - asynchronous reset, released on the clock
   * - tm_en, tm_cmp
     - in
     - EN and the comparator decision from the level-down shifters
   * - tm_discharge, tm_force, hold_off
     - out
     - to TM_DISCHARGE, TM_FORCE and TM_HOLD_OFF
   * - cmp_pin
     - out
     - comparator decision on the test pin while EN is forced, low otherwise
   * - pass, done
     - out
     - result, valid once done is high

The sequence after reset is listed below. The pass flag is set only if TM_EN
was high on the clock edge of the discharge step and is seen low on one of
the 1000 edges after it. A detector that is already low at the discharge
step, or whose EN never falls, fails. Because HOLD_OFF is high from the
release of force, EN before the discharge step must come from the two peak
nodes, so a chip with an open peak diode fails too.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Step
     - Clocks
     - Time
     - Outputs
   * - reset release
     - 2
     - 0.2 us
     - all low
   * - force
     - 500
     - 50 us
     - TM_FORCE high, cmp_pin follows TM_CMP two clocks late
   * - release and wait
     - 100
     - 10 us
     - TM_FORCE low, TM_HOLD_OFF high
   * - discharge
     - at most 1002
     - at most 100.2 us
     - TM_DISCHARGE high, EN sampled until it falls
   * - finished
     -
     -
     - done high, pass valid, TM_DISCHARGE and TM_HOLD_OFF stay high

The peak nodes stay discharged after the result, so EN stays low until the
tester drops reset or VDDT. The EN fall after the discharge step is given in
section 5.

The self-test is specified at a 2.0 V store under the electrode drive of the
testmode bench, listed below. The burst's open-circuit peak is then 4.0 V,
below the 5.5 V electrode rating of section 3. At a 5.0 V store the same
burst lifts the electrodes above that rating, so it must not be used there.
The test-mode row of section 5 at 5.0 V gives the detector's EN fall under
that burst, not a drive for a tester. The drive must leave both peak nodes
above half the store at the discharge step, so a shorter or faster burst than
this one can leave the pass flag low on a good part.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Item
     - Condition
   * - Store
     - 2.0 V
   * - Burst
     - two cycles at 80 Hz, one half-wave on each pin in every cycle
   * - Open-circuit peak
     - 4.0 V, twice the store
   * - Source impedance
     - 5 kohm and 100 pF on each pin
   * - After the burst
     - both electrodes held at 0 V
   * - Reset release
     - 0.5 ms after the burst

The burst leaves EN and the comparator's bias running when the force step
begins. A run of the testmode deck that also raised PZT_P above the store
through 5 kohm during the force step, which is not one of the project's
benches, saw the comparator at ss_cold decide only after the 50 us step had
ended. The decision on cmp_pin within the force step is therefore not
specified at every corner.

The sequencer's own figures come from three command benches. sequencer_sim
runs an Icarus testbench around a behavioural model of the analog side,
with 18 cases that must pass or must fail, and a reset test that counts
unknown outputs on every clock with unknown and toggling inputs.
sequencer_flow takes the RTL through the kit's OpenROAD flow on sky130hd
(slow corner ss_n40C_1v60, fast corner ff_100C_1v95, 5% derate) and
simulates the routed netlist with the same testbench. The flow's own LVS
step cannot read the kit's cell netlists on this installation, so the
routed netlist is checked by that gate-level simulation instead, and the
row sequencer_gate_level holds its failures to zero. It read 0 failures in
the CI run of section 5.

9 Restart Exposure at a 5.0 V Store
===================================

Until the pass device conducts after a restart, the electrode difference
equals VFWR, which at a 5.0 V store rises 4.4 to 5.0 V/ms near the store,
so the 5.5 V rating of the g5v0d10v5 gates is crossed 0.5 V above VSTO. A
passive conduction would lift the electrodes to about 6.1 V. The wake sets
the hold node and turns the pass gate on, without bias, before VFWR is
0.4 V above the store, so the first half-cycle of every restart is active.

The restart bench restarts the source at eight phases at each corner, after
a stop that leaves PZT_P at the store and a full disable. It prints the peak
electrode voltage, the time above 5.5 V, the wake point (VFWR - VSTO when the
pass device first conducts) and the time from the wake output to the
conduction. In the CI run of section 5 the peak is 5.28 to 5.30 V at tt,
5.38 to 5.39 V at ss_cold and 5.26 to 5.28 V at ff_hot, the wake point 288
to 294 mV, 369 to 403 mV and 248 to 272 mV, and the time above the rating
is zero in every restart. The wake output turns the pass on within 1 us,
the printing resolution of the bench.

10 Layout
=========

The comparator, the active diode and the detector are drawn from the kit's
device generators, one Magic script each. The NVC, the bias and the level
shifters are not drawn. The drawn blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Area
     - Arrangement
   * - comparator
     - 11,157 um2
     - common-centroid input pair with dummies, enable switches beside it
   * - active_diode
     - 1,087 um2
     - pass PMOS as 15 fingers of 10/0.5 um, bulk selector and gate switch
       in the same well, gate drive with the wake override beside it
   * - detector
     - 25,313 um2
     - the node channel drawn once as a subcell under its 7 pF capacitor and
       placed twice, mirrored, the two capacitors side by side; bias,
       divider, wake and hold in rows below them; EN and wake drivers
       farthest from the capacitors; reference array with the small
       capacitors over it at the bottom

.. image:: img/comparator_layout.png
.. image:: img/active_diode_layout.png
.. image:: img/detector_layout.png

11 Open Items
=============

The items below are open, and ``signoff/pending`` lists them. Each row
stays printed in every CI run with its best figure.

- Standby at ff_hot (row standby_current): the stop at phase 0 lets EN
  fall at 0.2513 s and rise and fall again twice within 16 us, which the
  standby bench fails because EN must stay low once it has fallen. The stops
  at tt and ss_cold read 0.073 and 0.0046 nA. The cause of the re-rise at
  the instant of the disable was not traced.
- Weak vibration above half the store (printed row weak_vibration_upper): a
  source whose open-circuit peak lies between about 0.6 and 1.0 times the
  store keeps both peak nodes above VSTO/2 while nothing reaches the store,
  so EN stays high and the block draws its control current (327 nA at tt,
  256 nA at ss_cold at 0.9 of the store, 407 nA at ff_hot). The rows of the
  specification do not cover this band. Keeping EN on conduction alone
  would close it and was not tried.
- The step study was rerun on this revision for the restart, weak-vibration
  and restart_charge benches, whose rows stand, but not for the other
  benches that hold the detector (design review record, section 4). The
  printed override length moves by up to 2.3 us in that study and is quoted
  to that resolution.
