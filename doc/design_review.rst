.. ----------------------------------------------------------------------------
.. design_review.rst        Review findings of the Conveil plan
.. ----------------------------------------------------------------------------

=============================
Conveil Design Review Record
=============================

1 Findings
==========

The plan was reviewed before circuit work by reading and hand calculation.
Each finding below names the case that breaks the plan, its severity, the fix
taken into the design and the bench or run that shows it handled. The first
eleven findings come from the first review, the last three from a second
reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A restart at a 5.0 V store conducts passively, so VFWR reaches 6.2 to
       6.5 V and the converter gates exceed the 5.5 V rating for about 2.6 ms
       per electrode.
     - high
     - The detector's hold node enables the active path on the first passive
       conduction. Peak diodes are diode_pd2nw_11v0 and an NMOS limiter sits
       ahead of the level converter.
     - harvest at 5.0 V (vpzt_max_v), intermittent (t_over_ms)
   * - R2
     - A passive rectifier still meets the efficiency bar at ff_hot 5.0 V, and
       start-up passes with the bias dead.
     - high
     - Row active_path on vdrop_mv. The intermittent measurement fails the run
       when EN does not fall during the stop or rise after the restart, and
       its window starts after EN plus 1 ms of bias settling. t_ready_ms
       includes the first pass-gate edge after EN.
     - harvest, intermittent, startup
   * - R3
     - A 10 MHz clock through a 25 ms lead-in takes 1 to 2 million time points
       per testmode run.
     - high
     - The sequencer clock starts after the vibration lead-in. Stops run with a 50 us
       maximum step. CPU time of each bench is recorded in section 2.
     - section 2
   * - R4
     - An NMOS input pair has no headroom with its inputs at the store.
     - medium-high
     - Common-gate first stage with the inputs at the sources. The store is
       sensed at VCTL, so the input branch current counts in iq_ua.
     - comparator at tt and at ss_cold 2.0 V
   * - R5
     - At ss_cold EN could assert near a 1.3 V store, below the comparator's
       supply floor, and a starved comparator can hold the pass on.
     - medium-high
     - Undervoltage lock-out on EN, releasing below 2.0 V at every corner.
     - startup
   * - R6
     - A 5 pF peak node with a 50 pA sink gives 31 to 44 ms of disable delay at
       ff_hot 2.0 V.
     - medium
     - 7 pF peak nodes, a weak-inversion bias on res_high_po and a nominal
       delay of at least 100 ms at 2.0 V.
     - detector_delay at 2.0 and 5.0 V, every corner, 10 mismatch samples
   * - R7
     - A peak node parks at the falling threshold once the sink stops, and its
       first stage draws tens of nanoamps.
     - medium
     - Each node has a pull-down switched on by its own first stage.
     - standby at every corner
   * - R8
     - The pass flag latches with no vibration (EN already low at the discharge
       step) or with a level converter stuck low.
     - medium
     - Flag only when EN was high on the clock before the discharge step and
       falls within 1000 clocks. Two-flop synchronizers on TM_EN and TM_CMP.
     - sequencer_sim, not built yet (pending)
   * - R9
     - ngspice's default gmin of 1 pS per junction reads a 29 pA sink 30% fast.
     - low
     - gmin is 1e-15 S in the detector_delay, standby and intermittent decks.
     - those decks
   * - R10
     - A turn-off on the early side leaves VFWR tens of millivolts above the
       threshold, so the pass fires again every half-cycle.
     - low
     - The comparator holds the pass off until VFWR falls below VSTO.
     - harvest (gate_edges)
   * - R11
     - The efficiency budget was set at tt instead of ff_hot 2.0 V.
     - low
     - Budget recomputed at ff_hot 2.0 V.
     - harvest at ff_hot 2.0 V
   * - S1
     - A stop with PZT_P near 1.5 V leaves the P node above its threshold
       after EN falls, and a plain inverter first stage then draws crowbar
       current from the store with nothing to limit it.
     - medium
     - Each first stage is pulled up from the bias, which is off while EN is
       low, so a node held at any voltage draws nothing. A node lifted slowly
       from low to 0.7 to 0.95 V still draws up to 0.67 uA through its input
       NMOS and keeper. Open.
     - standby (cases mid and zero); the slow lift is pending
   * - S2
     - A chip with an open peak diode passes the self-test, because the hold
       node alone holds EN high before the discharge step.
     - medium
     - The sequencer is to disable the hold node's share of EN after releasing
       force and require EN from the two peak nodes alone. Not built yet.
     - sequencer_sim, not built yet (pending)
   * - S3
     - The standby bench stops at the store voltage, where the pass device has
       almost no voltage across it, so its leakage is not read.
     - medium
     - The standby bench also stops near 0 V and holds the row to the largest
       total store current (VSTO plus VCTL).
     - standby (case zero)

2 Run Time
==========

Finding R3 asks for the CPU time of every bench. The table below gives the
user CPU time of one ``signoff sim signoff/conveil.toml BENCH`` call for each
bench on the schematic, which runs every corner, store voltage and mismatch
sample that CI runs, as timed by the shell on this machine (one ngspice
thread a run, 8 cores). The budget column is the plan's, per run.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Bench
     - Runs in CI
     - CPU of all runs
     - Wall time
     - Budget per run
   * - harvest
     - 20
     - 6.0 min
     - 70 s
     - 90 s
   * - intermittent
     - 3
     - 5.7 min
     - 218 s
     - 5 min
   * - standby
     - 3
     - 5.1 min (three stops a run)
     - 105 s
     - 3 min
   * - detector_delay
     - 26
     - 16.1 min
     - 157 s
     - 60 s
   * - startup
     - 3
     - 29 s
     - 12 s
     - 60 s
   * - testmode
     - 6
     - 2.1 min
     - 91 s
     - 60 s
   * - bias_startup
     - 6
     - 5 s
     - 2 s
     - 10 s
   * - comparator
     - 3
     - 67 s
     - 23 s
     - not budgeted

Every bench now finishes at every corner, so no run reaches the 30 min limit
of a run. The benches together take about 42 CPU minutes.
One run of ``.ci/run`` on a clean clone, with the spec check taking 280 s of
it, took 4 min 56 s of wall time and 30 CPU minutes on 8 cores, within the
30 min aim and the 150 CPU minute budget.

3 Review of the First Cut
=========================

The first cut was reviewed again once it ran. The findings and their state
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - V1
     - Efficiency moved with the time step, because power was integrated
       from ammeter currents in series with the floating piezo.
     - high
     - Energies now come from the source's own current, the electrode
       voltages, and the store's voltage, capacitance and load. The figure
       still moves with the step (93 to 99% at tt 2.0 V), so the step study
       is open.
     - harvest, intermittent; step study pending
   * - V2
     - Standby read one stop case of three, and the integrator pumped the
       resting electrode.
     - high
     - The store draw is the VCTL current plus any current drawn through
       VSTO, a current returned into the store voids the run, and every stop
       prints its figure. The decks use ``xmu=0.45``, under which the three
       stops read alike. Stops at more phases and a weak vibration are not
       added yet.
     - standby at every corner
   * - V3
     - Restarts at a 5.0 V store overstress the converter gates.
     - high
     - Open. The intermittent run at ff_hot prints 0.038 ms above 5.5 V. The
       11 kohm well resistor of the peak diodes limits the electrode current
       into the peak nodes, but no clamp is added yet.
     - restart bench pending
   * - V4
     - The test-mode run stopped after the discharge step.
     - medium
     - An 11 kohm res_high_po joins each peak diode's well to its node, and the
       bench drives the electrodes as a production tester does, through
       5 kohm and 100 pF per pin, parked at 0 V after the burst.
     - testmode at every corner, 4.3 to 6.8 us
   * - V5
     - The comparator bench prints a negative delay at ff_hot.
     - medium
     - Open.
     - comparator (stretch row, pending)
   * - V6
     - ss_cold runs aborted.
     - medium
     - Peak diodes of 5 x 5 um instead of 3 x 3 um cleared the ss_cold
       harvest, and a 100 us envelope ramp at the stop and restart cleared
       the ss_cold intermittent run. The decks also lost their electrode
       ammeters and gained 50 mohm of store ESR; neither was shown to be
       needed on its own.
     - every bench at ss_cold
   * - V7
     - EN dropped for 3 ms after a restart.
     - low
     - Seen again at ff_hot: EN falls 3.9 ms after the restart and rises
       2.6 ms later, before the efficiency window opens. Not seen at tt or
       ss_cold. The guard that voids such a run is not added yet.
     - intermittent
