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
     - sequencer_sim (cases en_low_at_discharge, en_falls_before_discharge,
       en_never_falls, tm_en_stuck_high and tm_en_stuck_low must fail),
       testmode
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
     - Each first stage is pulled up from the bias, so a node held at any
       voltage draws nothing while the bias is off. With EN high the second
       stages and a hysteresis branch take 3 nA each from the bias, and a
       peak node parked at its threshold adds 1.6 to 5 nA. With EN low the
       keeper still sets the draw of a node parked just below its threshold,
       51 to 991 nA. With EN high the bench reads 1.5, 12.6 and 490 nA at
       ss_cold, tt and ff_hot on the extracted detector (CI run of
       2026-12-23); the 490 nA case has not been traced to its node, and
       an earlier run had found the hold node parked by its own pull-down
       drawing 227 nA there. Open, row parked_node.
     - detector_park (row parked_node, pending)
   * - S2
     - A chip with an open peak diode passes the self-test, because the hold
       node alone holds EN high before the discharge step.
     - medium
     - The detector has a HOLD_OFF input that removes the hold node's share
       of the request. The hard block brings it out as TM_HOLD_OFF through
       its own level shifter, which rests low with VDDT at 0 V. The
       sequencer raises it on the clock edge that releases force, so EN
       before the discharge step comes from the two peak nodes alone.
     - sequencer_sim (cases "hold node alone" and "one open peak diode"
       must fail), testmode
   * - S3
     - The standby bench stops at the store voltage, where the pass device has
       almost no voltage across it, so its leakage is not read.
     - medium
     - The standby bench also stops near 0 V and holds the row to the largest
       total store current (VSTO plus VCTL).
     - standby (case zero)

2 Run Time
==========

The CI run of the ready node from the bias (2026-12-24, commit "Wake
override ends once the bias runs", clean clone, empty HOME, 8 cores) passed
with exit status 0 in 32 min 21 s and spent 226 CPU minutes (13,464 s user
and 76 s system, by ``/usr/bin/time``), over the plan's 150 CPU minutes.
The spans of its largest benches, summed over their runs, are 2,317 s for
standby (three runs of ten stops, longest 785 s), 2,228 s for restart (24
runs, longest 119 s), 1,981 s for weak_vibration (24 runs), 1,821 s for
detector_delay (26 runs), 1,638 s for restart_charge (36 runs, longest
83 s), 957 s for harvest (20 runs) and 803 s for intermittent (three runs).
The restart_charge bench is new in this run. The budget is an open item of
the pending list.

Finding R3 asks for the CPU time of every bench. The table below comes from
the CI run of 2026-12-23 on a clean clone (``.ci/run`` with an empty HOME,
commit "Intermittent restart paced at 10 us, step study and step table of
this revision", 8 cores). Each ngspice run is one thread, so the time of a
run is the span from its deck being written to its last output file, summed
over the runs of the bench; with up to 8 runs at once on 8 cores that span
is close to its CPU time. The model bench runs its block decks side by side,
so its CPU time is larger than its span. The command benches are timed the
same way, from their folders. The budget column is the plan's, per run.

.. list-table::
   :header-rows: 1
   :widths: 22 12 18 18 16

   * - Bench (configuration)
     - Runs in CI
     - Time of all runs
     - Longest run
     - Budget per run
   * - standby (conveil)
     - 3
     - 1,618 s (nine stops a run)
     - 552 s
     - 3 min
   * - weak_vibration (conveil)
     - 24
     - 1,546 s
     - 74 s
     - not budgeted
   * - detector_delay (conveil)
     - 26
     - 1,116 s
     - 46 s
     - 60 s
   * - intermittent (conveil)
     - 3
     - 670 s
     - 236 s
     - 5 min
   * - restart (conveil)
     - 12
     - 651 s
     - 57 s
     - not budgeted
   * - harvest (conveil)
     - 20
     - 580 s
     - 40 s
     - 90 s
   * - model (conveil)
     - 3
     - 289 s (decks side by side)
     - 101 s
     - 4 min
   * - testmode (conveil)
     - 6
     - 170 s
     - 34 s
     - 60 s
   * - comparator (conveil)
     - 3
     - 129 s
     - 45 s
     - not budgeted
   * - sequencer_flow (conveil)
     - 1
     - 105 s
     - 105 s
     - not budgeted
   * - detector_cell (detector)
     - 3
     - 98 s
     - 34 s
     - not budgeted
   * - startup (conveil)
     - 3
     - 41 s
     - 15 s
     - 60 s
   * - detector_park (conveil)
     - 3
     - 33 s
     - 12 s
     - not budgeted
   * - bias_startup (conveil)
     - 6
     - 30 s
     - 7 s
     - 10 s
   * - comparator_cell (comparator)
     - 6
     - 8 s
     - 2 s
     - not budgeted
   * - active_diode_cell (active_diode)
     - 3
     - 1 s
     - under 1 s
     - not budgeted
   * - sequencer_sim (conveil)
     - 1
     - 1 s
     - 1 s
     - not budgeted

The benches take 7,085 s, 118 minutes of span, in all. The planted faults
took 86 s of wall time in the main configuration (the model bench at three
corners on the faulted copy, and the sequencer bench) and 35 s in the
detector's. The whole ``.ci/run``, with its package installs, netlists,
layouts, DRC, LVS, extraction and tests, took 18 min 9 s of wall time and
126 CPU minutes (7,507 s user, 57 s system, by ``/usr/bin/time``), within
the 30 min aim and the 150 CPU minute budget. The longest run is the
standby bench at ff_hot with its nine stops (552 s), and the main
configuration's spec check took 887 s of wall time. A second CI run at the
commit "Step study: a configuration that does not name the bench's deck
exactly once stops the study" gave the same figures in 15 min 38 s of wall
time and 108 CPU minutes (6,456 s user, 49 s system).

The standby bench exceeds its planned budget per run, because it runs nine
stops where the plan counted three. The test-mode runs took 34 s at most
where the previous CI run took 591 s, and the detector_delay runs 46 s
where they took 77 s, once the detector's diodes had rs_int=0 (section 8,
W1). The weak-vibration bench is new and was not in the plan's budget.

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
     - Energies come from the source's own current, the electrode voltages,
       and the store's voltage, capacitance and load, and a run whose store
       takes in more charge than the source moves through the electrodes
       (more than 0.2%) is void. The step study (section 4) shows the
       figures converged. The harvest efficiency did not converge until the
       step-dependent leak of the pd2nw diodes was found and removed
       (section 8, W1); it now moves by at most 0.033 pp over the maximum
       step (section 4.1).
     - make convergence, section 4
   * - V2
     - Standby read one stop case of three, and the integrator pumped the
       resting electrode.
     - high
     - The store draw is the VCTL current plus any current drawn through
       VSTO, a current returned into the store voids the run, and every case
       prints its figure. The bench stops with the electrode at the store
       voltage, at 1.5 V and near 0 V. The weak vibration first added here
       is now a row of its own, and the stops were widened to six phases
       and three rest levels (section 8, W2 and W4).
     - standby at every corner
   * - V3
     - Restarts at a 5.0 V store overstress the converter gates.
     - high
     - A restart that lifts the other electrode from VSS stays at 5.12 to
       5.35 V. A restart that lifts the electrode which rested highest peaks
       at 5.52 to 6.10 V, 0.006 to 0.18 ms above 5.5 V, because EN then waits
       for passive conduction (CI run of 2026-12-23). A junction clamp,
       kick capacitors and a wider replica were tried (design notes 2.16).
       Open.
     - restart at every corner (row restart_overstress, pending)
   * - V4
     - The test-mode run stopped after the discharge step.
     - medium
     - An 11 kohm res_high_po joins each peak diode's well to its node, and the
       bench drives the electrodes as a production tester does, through
       5 kohm and 100 pF per pin, parked at 0 V after the burst.
     - testmode at every corner
   * - V5
     - The comparator bench printed a negative delay at ff_hot.
     - medium
     - The static trip point comes from a slow ramp, the delay runs from the
       conduction ramp's crossing of that point to the gate edge, and a
       negative delay fails the measurement. The delay is 37 to 51 us on the
       drawn comparator.
     - comparator at every corner
   * - V6
     - ss_cold runs aborted.
     - medium
     - Peak diodes of 5 x 5 um instead of 3 x 3 um cleared the ss_cold
       harvest, and a 100 us envelope ramp at the stop and restart cleared
       the ss_cold intermittent run. On the extracted detector the 5.0 V
       disable-delay runs stopped at 7 ms on the ideal VCTL source, and the
       detector benches now feed VCTL through 10 ohm with 100 pF.
     - every bench at ss_cold
   * - V7
     - EN dropped for 3 ms after a restart.
     - low
     - EN falling after its first rise following the restart voids the
       intermittent run. At ff_hot the first-cut detector fell 6.09 ms after
       the restart, when the hold node timed out before the N node charged.
       With the present detector EN stays high after it rises at tt and
       ff_hot.
     - intermittent

4 Step Study
============

``make convergence`` runs every bench of the main configuration once at tt
with its own settings and once with every step and maximum step halved and
reltol tightened, and prints both figures. A figure stands where the change
is under 0.2 pp of efficiency, 0.02 pp of reverse charge, 10% of standby and
2% of a time. The finer reltol is 2.5e-4 for the block benches and 5e-4 for
the whole-block benches. The table below comes from
``python3 scripts/convergence.py`` runs of each bench on 2026-12-23, once
the detector's diodes had rs_int=0 (section 8, W1), on the drawn
comparator, active diode and detector.

.. list-table::
   :header-rows: 1
   :widths: 26 14 18 14 14 14

   * - Figure
     - Where
     - Settings
     - Base
     - Finer
     - Stands
   * - harvest.eff_pct
     - 2.0 V, 3.3 V
     - 10 us, xmu=0.45
     - 97.117, 98.246%
     - see section 4.1
     - yes (within 0.033 pp)
   * - intermittent.restart_eff_pct
     - 3.3 V
     - 50 us, 10 us paced restart, xmu=0.45
     - 98.291%
     - 98.290%
     - yes (-0.001 pp)
   * - standby.istore_na
     - 3.3 V, nine stops
     - 50 us, xmu=0.3
     - 0.05649 nA
     - 0.05661 nA
     - yes (+0.2%)
   * - startup.t_ready_ms
     - tt
     - 10 us, xmu=0.3
     - 15.748 ms
     - 15.750 ms
     - yes (+0.01%)
   * - testmode.t_en_fall_us
     - 2.0 V, 5.0 V
     - 10 us, xmu=0.45, 200 ns pacing
     - 14.46, 9.22 us
     - 14.46, 9.14 us
     - yes (0%, -0.87%)
   * - detector_delay.t_disable_ms
     - 2.0 V, 5.0 V
     - 50 us, xmu=0.45
     - 200.62, 755.50 ms
     - 200.76, 755.77 ms
     - yes (+0.07%, +0.04%)
   * - bias_startup.t_settle_us
     - 2.0 V, 5.0 V
     - 0.1 us step
     - 15.82, 12.26 us
     - 15.83, 12.04 us
     - yes (+0.06%, -1.8%)
   * - comparator.delay_us
     - tt
     - 0.25 us step
     - 43.46 us
     - 43.39 us
     - yes (-0.16%)
   * - restart.vpzt_restart_v
     - 5.0 V, eight phases
     - 50 us, 10 us paced restart, xmu=0.45
     - 5.273 to 5.294 V
     - 5.270 to 5.292 V
     - yes (at most -2.6 mV)
   * - restart.wake_point_mv (printed)
     - 5.0 V, eight phases
     - as above
     - 283.4 to 288.5 mV
     - 281.6 to 287.6 mV
     - yes (at most -4.3 mV)
   * - weak_vibration.istore_na
     - 3.3 V, eight cases
     - 50 us, xmu=0.3
     - 0.0729 to 0.0760 nA, 326.6 nA at 0.7 and 0.9
     - 0.0729 to 0.0760 nA, 326.6 nA at 0.7 and 0.9
     - yes (+0.1% at most)
   * - restart_charge.qrev_pct
     - 2.0, 3.3, 5.0 V, twelve cases
     - 100 us, 20 us paced restart, xmu=0.3
     - 0.000034 to 0.00020%
     - 0.000039 to 0.00023%
     - yes (at most 2.4e-5 pp)
   * - restart_charge.override_us (printed)
     - 2.0, 3.3, 5.0 V, nine cases
     - as above
     - 30.9 to 47.7 us
     - 31.3 to 47.2 us
     - no (up to +2.3 us, 6.7%)

The restart and weak-vibration rows above come from
``python3 scripts/convergence.py`` runs of 2026-12-24 on the detector's
second revision (the commit before the restart bench's window was cut from
two cycles to one; the first conduction of both electrodes lies in the first
cycle). The other rows of the table were run on the first revision of the
detector, and the benches that hold the detector (detector_park, standby,
detector_delay, startup, testmode and intermittent) were not rerun on the
second; the pending list carries that item.

The restart_charge rows come from ``python3 scripts/convergence.py
restart_charge -j 8`` on 2026-12-24 at the commit "Wake override ends once
the bias runs", whose finer runs also halve the 20 us breakpoint spacing of
the pacing source. The override length is a printed row and does not stand
at 2% of a time: the wake's instant is resolved to the step, and the length
moved by up to 2.3 us, so it is quoted to that resolution. The base and fine
runs took 515 and 1,004 CPU seconds.

The settings and CPU seconds of each pair of runs are in the tables that
the script writes under ``build/convergence``. The standby and
weak-vibration pairs took 521 and 926, and 495 and 880 CPU seconds.

4.1 Harvest over the Maximum Step
---------------------------------

The harvest bench was run with ``python3 scripts/convergence.py harvest
--steps 10u 5u 2.5u`` at tt (2.0 and 3.3 V), ss_cold and ff_hot (2.0 V):
at maximum steps of 10, 5 and 2.5 us, and at 2.5 us with reltol halved to
5e-4. The bench keeps its 10 us step and ``xmu=0.45``. Its figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 14 20

   * - Figure
     - 10 us
     - 5 us
     - 2.5 us
     - 2.5 us, reltol/2
     - Spread
     - Tolerance, stands
   * - eff_pct, tt 2.0 V
     - 97.117
     - 97.129
     - 97.146
     - 97.148
     - 0.031 pp
     - 0.2 pp, yes
   * - eff_pct, tt 3.3 V
     - 98.246
     - 98.261
     - 98.278
     - 98.278
     - 0.033 pp
     - 0.2 pp, yes
   * - eff_pct, ss_cold 2.0 V
     - 97.354
     - 97.365
     - 97.380
     - 97.385
     - 0.031 pp
     - 0.2 pp, yes
   * - eff_pct, ff_hot 2.0 V
     - 96.947
     - 96.956
     - 96.971
     - 96.972
     - 0.026 pp
     - 0.2 pp, yes
   * - qrev_pct, tt 2.0 V
     - 0.000130
     - 0.000129
     - 0.000130
     - 0.000121
     - 0.00001 pp
     - 0.02 pp, yes
   * - qrev_pct, tt 3.3 V
     - 0.000158
     - 0.000175
     - 0.000156
     - 0.000130
     - 0.00005 pp
     - 0.02 pp, yes
   * - qrev_pct, ss_cold 2.0 V
     - 0.000116
     - 0.000115
     - 0.000114
     - 0.000115
     - 0.000002 pp
     - 0.02 pp, yes
   * - qrev_pct, ff_hot 2.0 V
     - 0.000203
     - 0.000154
     - 0.000154
     - 0.000142
     - 0.00006 pp
     - 0.02 pp, yes

The twelve runs at tt took 72, 185, 392 and 603 CPU seconds for the four
settings (both store voltages together), and those at ss_cold and ff_hot
34 to 37, 95 to 102, 191 to 201 and 291 to 309 s. Before the diodes had
rs_int=0 the same bench read 97.02, 91.09 and 95.37% at 10, 5 and 2.5 us
(section 8, W1). The settings tried then without a converged result were
``xmu`` of 0.3 and 0.2, the plain trapezoidal method, ``trtol=1`` and 10 pF
from each electrode to VSS.

5 Range Crossings
=================

``make crossings`` runs each block's shortest bench once at four corners
that the specification's ranges allow beside the locked three, on the drawn
blocks' extracted netlists: slow and cold with a 5.0 V store
(slow_cold_high), fast and hot with a 2.0 V store (fast_hot_low), slow at
-40 C with the passives at their low corner and a 2.0 V store
(slow_passives_low), and fast at 85 C with the passives high and a 5.0 V
store (fast_passives_high). Each row of those benches is printed against its
limit. The results of the first run are listed below, with the figures
of the later runs (see below) where they replaced them.

.. list-table::
   :header-rows: 1
   :widths: 24 22 30 24

   * - Block and bench
     - Row
     - Result over the four crossings
     - Worst at
   * - whole path, harvest
     - efficiency, reverse charge, current, drop, peak
     - met: 96.95 to 98.79%, at most 0.00025%, 0.21 to 0.30 uA, 188 to
       335 mV, at most 5.31 V (third run)
     - fast_hot_low, slow_cold_high
   * - whole path, harvest
     - turn-on edges (printed)
     - 2 a cycle at every crossing (third run); 2.5 a cycle at
       fast_passives_high in the first run
     - fast_passives_high
   * - active_diode, active_diode_cell
     - pass resistance
     - met: 28 to 80 ohm
     - fast_hot_low
   * - comparator, comparator_cell
     - turn-off point
     - met: 2.3 to 4.3 mV
     - slow_cold_high
   * - detector, detector_cell
     - disable delay
     - met: 114 to 808 ms (second run); in the first run slow_cold_high
       stopped at 7 ms with a time step too small on the ideal VCTL source
     - slow_passives_low
   * - bias, bias_startup
     - bias start-up
     - met: 12.5 to 17.2 us
     - slow_passives_low
   * - lock-out, startup
     - start-up, lock-out release
     - start-up met (11.8 to 17.5 ms); the release falls to 1.19 V at the two
       fast crossings, as at ff_hot, where the row's lower bound does not
       apply
     - fast_hot_low
   * - level shifters, testmode
     - EN fall after discharge
     - met: 8.8 to 14.3 us (second run); in the first run the two 2.0 V
       crossings printed 10.7 and 11.7 us but ngspice reported time
       reversal in the Icarus link, which voids a run
     - slow_passives_low

The detector bench's supply was then given 10 ohm and 100 pF, and the
test-mode deck no longer raises XSPICE's trtol (design notes, section 4,
item 7). A second run on the final netlists, ``python3 scripts/crossings.py
--bench detector_cell --bench testmode -j 8`` on 2026-12-23, ran those two
benches again at all four crossings: the detector's disable delay read
807.75, 186.04, 113.99 and 738.39 ms and the test-mode EN fall 9.32, 11.15,
14.26 and 8.77 us at slow_cold_high, fast_hot_low, slow_passives_low and
fast_passives_high, with no stop and no time reversal. It took 8 minutes
of wall time, most of it the test-mode run at slow_cold_high. The other
benches were not run again then.

A third run, ``python3 scripts/crossings.py --bench harvest -j 3`` on
2026-12-23, ran the harvest bench at the four crossings once the detector's
diodes had rs_int=0 (section 8, W1). It read 96.95 to 98.79% of efficiency,
at most 0.00025% of reverse charge, 0.21 to 0.30 uA, 188 to 335 mV of drop,
at most 5.31 V at the electrodes, and 2 turn-on edges a cycle at every
crossing, fast_passives_high included, so the pass device no longer turns
on a third time there. The other benches were not run again.

6 Drawn Core
============

The comparator, the active diode and the detector are drawn by one Magic
script each (``layout/``) from the kit's device generators. Each has its own
configuration of kind analog with one row on the block alone, and the main
configuration simulates their extracted netlists (capacitance only) in every
whole-block bench. The NVC, the bias and the level shifters stay schematic
with the estimated wire loads of the hard block. The drawn blocks are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 36

   * - Block
     - Matching
     - Own row
     - Area and wiring
   * - comparator
     - input pair as 4 um units in one row, A B A ... A with a shorted dummy
       at each end, both centroids on the middle unit; the first-stage sinks
       side by side; switches and output stage two rows away
     - turn-off point, -5.6 to 5.6 mV at 2.0 and 5.0 V
     - 11,157 um2; y 40 fF, req 19 fF after the wiring was moved
   * - active_diode
     - pass device as 15 fingers of 10/0.5 in the VBULK well with the bulk
       selector and gate switch beside it, gate drive with the wake
       override devices beside their partners in its own VCTL well, six
       metal2 straps on VFWR and VSTO
     - pass resistance, at most 120 ohm at 2.0 V
     - 1,087 um2, 147 fF
   * - detector
     - the node channel is one subcell under its 7 pF capacitor, placed
       twice with the N copy mirrored, the two capacitors side by side and
       abutting at the centre line; bias, divider, wake and hold rows below
       them; the EN and wake drivers in the last transistor rows, farthest
       from the capacitors; the reference and pbias arrays at the bottom
       with the small capacitors over them
     - disable delay, 40 ms to 2 s at 2.0 V, 1 nA reference from the bench
     - 25,313 um2, 2,998 fF

The well of each peak diode is drawn about 16 x 9 um. Magic extracts the
7 x 7 um p+ square that stands for the well junction (area 49 um2), but not
the well's own junction of about 130 um2 to the substrate, so the extracted
detector leaves out about 1.4 pA of hot leakage on each peak node at 5.0 V,
4% of the 35 pA sink at ff_hot. That figure is scaled from an operating
point of a 100 um2 pd2nw junction at ff, 85 C and 5.0 V (1.09 pA), run
outside the benches; no bench includes it.

7 Planted Faults
================

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project, rebuilds there, and must see fail the named item. All
four are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Fault
     - What the patch does
     - Caught by
     - Configuration
   * - reference_unit_count
     - the detector's reference diode entered and drawn as 4 units of 1/20
       instead of 28, so each one-unit sink carries about 250 pA instead of
       35 pA; schematic and layout still match
     - the disable-delay row at 2.0 V: in the CI run of the detector's
       second revision its measure finds no EN fall at tt, ss_cold and
       ff_hot, so the row gives no value and fails; why EN stays high with
       the reference at a seventh of its width was not traced
     - detector
   * - comparator_swapped_enable
     - the gate of the output stage's enable NMOS (MAN2) wired to the
       inverted enable instead of EN, in the layout script only
     - LVS
     - comparator
   * - pass_unit_count
     - the pass PMOS array entered and drawn as 7 units instead of 15, in the
       schematic and the layout script alike, so the array is half as wide
     - the model bench's pass resistance row (model_pass_resistance, at most
       120 ohm): 149 ohm at ss_cold, where the corner's store is 2.0 V;
       79.6 ohm at ff_hot and 94.0 ohm at tt stay inside it
     - conveil
   * - pass_without_en_before
     - the sequencer's pass flag no longer asks that EN was high on the clock
       before the discharge step
     - the sequencer bench's failures row: six of its
       must-fail cases pass
     - conveil

The first circuit fault, aimed at the whole-block disable-delay row, timed
out at ss_cold with a 5.0 V store and was replaced (design notes, section 5,
item 4).

8 Review of the Drawn Core, the Model and the Sequencer
=======================================================

The landed design with its drawn core, model and sequencer was reviewed
again by running its own netlists outside the project. The findings, their
fixes and the runs that show them are listed below. The detector's second
revision carries W5 to W7, and section 9 gives their state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - W1
     - Harvest at tt and a 2.0 V store with zero-volt sources at the
       electrode pins read 97.06, 91.11 and 95.38% at maximum steps of 10,
       5 and 2.5 us. At 5 us about 10 uA crossed between the electrodes
       while the pass device was off, and the store took in 2.9% less
       charge.
     - high
     - The kit's pd2nw diode model puts a series resistance of about
       1e-11 ohm behind an internal node, and on an electrode that
       conductance turned the solver's rounding into the step-dependent
       current (design notes, section 4, item 12). Every pd2nw instance of
       the detector has rs_int=0, in the schematic and in the extracted
       netlist that is simulated. The harvest reads within 0.033 pp at 10,
       5 and 2.5 us and with reltol halved, at tt (2.0 and 3.3 V), ss_cold
       and ff_hot (2.0 V), and its reverse charge within 0.0001 pp
       (section 4.1).
     - step table of section 4.1, harvest at every corner
   * - W2
     - The whole-block benches fed the store from an ideal source, and the
       EN edge then stopped ngspice in some stops that the standby bench did
       not try.
     - high
     - Harvest, intermittent, restart and test mode feed the store through
       the 47 uF with its ESR, start-up through the 1 uF with its ESR, and
       the standby and weak-vibration benches through 0.1 ohm of wiring and
       1 uF with its ESR at the block. VDDT is tied to VSS through 10 ohm,
       and in the test-mode bench fed from the tester through 1 ohm with
       100 nF. The standby bench stops at six phases of the source (0 to
       300 degrees) and at three rest levels of PZT_P (about 0.55, 1.45
       and 2.45 V), prints each stop and takes the worst, and fails a run
       that ends early or whose EN never falls. Every stop ran to its end
       at every corner, and the row reads 0.056, 0.018 and 2.75 nA at tt,
       ss_cold and ff_hot (signoff sim runs of this revision).
     - standby at every corner
   * - W3
     - The stops that ran were sound.
     - none
     - None needed. The new stops agree with it.
     - standby at every corner
   * - W4
     - The weak-vibration case sat in the specification's standby row,
       which is about a stop.
     - medium
     - The standby row reads the stops only. The project row
       weak_vibration (at most 50 nA at 3.3 V) runs open-circuit peaks of
       0.2, 0.35 and 0.5 times the store after full vibration and from
       rest, and prints 0.7 and 0.9 times the store after full vibration as
       a stretch row. It misses at 168 to 279 nA, because the detector's
       falling threshold is fixed near 1.2 V of electrode, and stays on the
       pending list with its limit.
     - weak_vibration at every corner (pending)
   * - W5
     - The detector's unbiased state held the parked-node, restart and
       weak-vibration rows open.
     - high
     - Closed by the detector's second revision (section 9).
     - detector_park, restart, weak_vibration
   * - W6
     - The leaf schematics are netlists drawn as grids.
     - medium
     - Closed for the detector and the active diode (section 9).
     - the schematics as opened in xschem
   * - W7
     - The drawn detector is about four times larger than its content.
     - medium
     - Closed by the redrawn detector (section 9).
     - the detector's own configuration
   * - W8
     - The efficiency curve said that it showed the model, and showed
       points only.
     - low
     - The curve joins the transistor points of each corner and marks the
       model bench's figure at the corner's own store voltage, and the
       datasheet says so.
     - the plot

9 Review of the Detector's Second Revision
==========================================

The revision of the detector's state was reviewed by reading, against the
specification and the figures of the drawn core, before it was built. Its
findings, the fixes taken and the runs that show them are listed below,
together with W5 to W7 of section 8, which the revision closes. Every figure
comes from the CI run of this revision (2026-12-24, commit "Wake override
ends once the bias runs") unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 34 21

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - D1
     - The hold node was clamped with the peak nodes in standby, so the
       wake could never raise EN.
     - high
     - Only the peak nodes are clamped while EN is low. The wake charges a
       small wake node held low by a mirrored copy of a leakage, 400 times
       the wake PMOS's own share, and that node sets the hold node through
       a CMOS stage. The hold node's own pull-down acts only once it is
       below its threshold. Every restart wakes the block: EN rises 1.0 to 4.5 ms after every restart at every corner and phase, and start-up from an empty store enables at 1.61, 1.96 and 1.20 V of store at tt, ss_cold and ff_hot.
     - restart and startup at every corner
   * - D2
     - The wake chain was timed against the pass PMOS's threshold, not the
       5.5 V rating.
     - high
     - The wake output drives the pass gate through the gate drive without
       bias until a ready node charged by the bias block hands it to the
       comparator, 21 to 70 us after the wake (restart_charge). The
       reference leakage device is 16 um wide, so the wake still fires at
       -40 C. The pass device first conducts at 248 to 403 mV above the
       store over the 24 restarts, and the electrode peak is 5.26 to 5.39 V
       with no time above 5.5 V.
     - restart at 5.0 V over eight phases, rows restart_overstress,
       wake_point and wake_to_conduction
   * - D3
     - A store-referenced threshold at k = 0.7 broke the 40 ms disable
       delay.
     - high
     - k = 0.5 from a divider of two equal PMOS halves, switched with EN.
       The model bench reads k = 0.498 to 0.499 at every corner, and the disable delay is 112.5 to 121.7 ms at 2.0 V and 302.9 to 493.2 ms at 5.0 V over the corners, 108 to 408 ms over the ten mismatch samples at 2.0 and 5.0 V.
     - detector_delay with its mismatch samples, model
   * - D4
     - TM_HOLD_OFF was missing from the plan.
     - medium
     - The pin, the port, the third level_up and the sequencer step were
       already built. The test-mode EN fall reads 26.1 to 70.6 us (limit 100 us).
     - testmode at every corner
   * - D5
     - A vibration between kVSTO plus a diode drop and VSTO keeps EN high
       with nothing harvested.
     - medium
     - Open. The weak_vibration row (open-circuit peaks up to half the
       store) is met at 0.0044 to 4.6 nA. The stretch row at 0.7 and 0.9 of the store
       reads 327 nA at tt (0.7 and 0.9 of the store), 256 nA at ss_cold (0.9) and 407 nA at ff_hot (0.7 and 0.9), with ss_cold at 0.7 low at 0.0044 nA, since the peak nodes stay above VSTO/2 and the wake
       retriggers only on conduction. Keeping EN on conduction alone was not
       tried.
     - weak_vibration and weak_vibration_upper at every corner
   * - D6
     - The override lasted until the detector's bias started (1.3 to
       3.4 ms), and restarts returned up to 73%.
     - high
     - A bias unit now charges the ready node. Override 21 to 70 us, at
       most 0.00034% returned.
     - restart_charge
   * - D7
     - The self-test burst at a 5.0 V store exceeds the 5.5 V electrode
       rating; cmp_pin decided after the force step at ss_cold.
     - medium
     - Self-test specified at 2.0 V; cmp_pin within the force step
       unspecified.
     - datasheet section 8
   * - W5
     - The detector's unbiased state held the parked-node, restart and
       weak-vibration rows open.
     - high
     - The two states of D1 to D3. Parked node at most 11.9 nA (EN low 0.47 to 5.8 nA, EN high 3.5 to 11.9 nA), restart peak
       at most 5.39 V, weak vibration 0.0044 to 4.6 nA.
     - detector_park, restart, weak_vibration at every corner
   * - W6
     - The leaf schematics were netlists drawn as grids.
     - medium
     - The node channel is its own subcell (node_channel), placed twice,
       and the detector and the active diode are wired with signal flowing
       from the electrodes to EN and the wake output. The other leaf
       schematics were not touched in this revision.
     - xschem/detector.sch and xschem/node_channel.sch as opened in xschem
   * - W7
     - The drawn detector was about four times larger than its content.
     - medium
     - Redrawn at 25,313 um2, with the node channel drawn once as a Magic
       subcell and placed twice, mirrored, and its MIM capacitors matched
       and away from the EN and wake drivers.
     - the detector's own configuration (area figure, DRC, LVS, pex)
