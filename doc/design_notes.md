# Conveil Design Notes

Each entry records a design failure met while building the block: what
failed, its cause and the fix taken.

## 1 Rectifier path

1. **Hold-off latch never released the pass.** A latch armed while VFWR was
   well below VSTO and cleared by the comparator decision collapsed before the
   decision could hold itself, so the pass never turned on. A 200 fF delay on
   the disarm path did not cure the race. The latch was replaced by switched
   turn-on hysteresis: while the pass is off the reference branch carries four
   times its current and the VCTL-side sink drops to a tenth, which moves the
   turn-on point to 87 to 111 mV on a 20 mV/ms ramp.
2. **Hysteresis too small.** Seven times more reference current alone gave
   only 52 mV, because n kT/q is about 26 mV in these devices. The fix was the
   combination of ratios given above.
3. **Turn-off point moved with the store voltage** (+4 mV at 2.0 V, +12 mV at
   3.3 V). The NMOS-input second stage tripped with its input near 0.8 V, so
   the two first-stage devices ran at different drain voltages. A PMOS-input
   second stage against a 12 nA limiter trips near VCTL - Vsg, and the
   first-stage widths (36 um on VFWR, 40 um on VCTL) were then set for a
   turn-off point of about +3.7 mV.
4. **Chatter at turn-off** (4.5 to 6 turn-on edges per cycle at 2.0 V). The
   VCTL-side sink was switched from a slow internal node, so the on-state sink
   outlived the pass, and the decision node was held only by a 12 nA limiter
   that the gate edges kicked. The switch now takes a faster copy of the
   decision, and a long keeper holds the decision node low.
5. **Refire after turn-off at ff_hot 5.0 V** in one of four cycles of a
   block-level run, with node voltages alternating in sign from one time step
   to the next, which points to trapezoidal ringing in the simulator. Gear
   integration cleared it there, but in the whole-block decks Gear stopped
   the ss_cold harvest at 8.8 ms and the tt standby run at EN fall with a time
   step too small, where the trapezoidal method runs. The decks stay on the
   trapezoidal method, and harvest prints the turn-on edges per cycle
   (gate_edges) so that a refire shows.
6. **A DC sweep of the trip point meant nothing** with the pass device loading
   VFWR. The comparator bench takes the trip point and the delay from two ramp
   slopes instead.

## 2 Detector

1. **Convergence of the peak diodes.** The diode_pd2nw_11v0 model has almost
   no series resistance, and with a voltage source or a microamp resistive load
   in its current path ngspice stopped with a time step too small. The peak
   diodes were made 3 x 3 um (later 5 x 5 um, see 2.11), the detector bench
   drives the electrodes from Norton sources, and the node pull-down is
   limited to tens of nanoamps.
2. **Well junction stand-in.** A diode_pw2nd_11v0 used to model the n-well to
   substrate junction of the peak node also broke convergence. A pd2nw diode
   with its anode at VSS stands in for it.
3. **First node pull-down too strong.** A 0.42/8 NMOS (about 10 uA) fought the
   peak diode at every restart and loaded the electrode. It was replaced by a
   diode-connected 0.42/20 NMOS in series with a switch.
4. **No model bin at L = 50 um.** The kit's g5v0d10v5 models stop at 20 um, so
   longer devices are series stacks.
5. **Mismatch sample failed on an ideal store source.** One mismatch sample at
   5.0 V stopped with a time step too small on the VSTO source. The detector
   bench now feeds VSTO through 100 ohm.
6. **EN asserted from a 0.5 V store.** In the start-up bench EN followed the
   store from about 0.5 V at tt and the comparator switched the pass at 1 V,
   below its own minimum supply. The diode-stack sense of the lock-out reads
   released in weak inversion below about 0.6 V, because its mirrored current
   falls more slowly with VCTL than the reference pull-up, and the EN latch
   kept that state as the store rose. A clamp that holds EN, the sense node
   and the lock-out output low while the store is below about 0.7 V was
   added, and the reference pull-up is gated by EN so that it draws nothing
   outside evaluation. The release is now 1.59 V at tt, 1.93 V at ss_cold and
   1.19 V at ff_hot (startup bench).
7. **The lock-out sense node followed a fast store ramp** through the gate
   capacitance of the sense devices (0.26 V at a 0.3 V store). Small MIM
   capacitors to VSS on the sense node and from VCTL on the lock-out node
   hold them.
8. **EN reached 30% of the store at 0.25 V at ss_cold**, coupled through the
   gate of a long PMOS switch driven by EN. The switch was made short, and
   100 fF on EN outweighs the coupling of the enable inputs.
9. **Hold PMOS leakage.** The L = 0.5 um replica PMOS leaked about 100 nA into
   the hold node at ff_hot, so leakage rather than the 70 pA sink set the hold
   time. It is now 2/2.
10. **First-stage current with EN low is not limited yet.** When a peak node
    starts low and its electrode lifts it slowly to 0.7 to 0.95 V and holds it
    there, the input NMOS fights the keeper PMOS and draws up to 0.67 uA from
    VCTL. A keeper fed from a replica of an NMOS's off-state leakage was tried,
    but its runs stalled in ngspice and the start-up bench aborted at ss_cold,
    so it was not taken. The case stays open.

11. **Peak diode stalled the simulator at -40 C.** The ss_cold harvest at a
    5.0 V store stopped at 8.5 ms, where the N electrode first rises and
    charges its empty peak node. The 3 x 3 um diode then sat in its model's
    high-injection region with 0.8 V across it and ngspice cut its step to
    nothing, with and without ammeters. A 5 x 5 um diode runs the same
    harvest in 20 s and adds about 12 fF to the 7 pF node.
12. **Bare junction in the discharge path.** The peak-diode path had no
    series resistance, so the test-mode discharge pulled an electrode's
    current straight through the junction. An 11 kohm res_high_po (10.9 kohm at tt) now joins
    each diode's well, which carries the well-to-substrate junction, to its
    peak node. With the resistor on the anode side instead, the small node
    between resistor and junction stalled the tt lead-in at the first
    sequencer step.

13. **A parked node drew microamps with EN high.** With EN forced and a
    node lifted slowly through its threshold, the full-swing second stage
    and the 0.42/20 keeper pair drew 2.8 uA above the detector's level at
    tt (detector_park bench). While EN is high the second stages and a
    hysteresis branch now take 3 nA each from the bias, and the keeper and
    full-swing pull-up act only while EN is low. The excess is 1.6 to 5 nA
    at tt and ss_cold, averaged over 10 ms.
14. **A parked node still draws with EN low.** With no bias, the first stage
    keeps its 0.42/20 keeper pair, and a node held just below its threshold
    draws 51 to 991 nA (detector_park, 10 ms average), against the 20 nA
    row. Keepers fed from leakage were sized from operating points: a
    30/0.5 PMOS with its gate at VCTL leaks 29 fA at tt against 50 fA for
    the 1/2 input NMOS, and a 100 um2 pd2nw junction leaks 1.6 fA, so
    neither holds the first stage at every corner. A native NMOS limiter
    (212 pA at tt) needs its own isolated well. Clamping the stages low
    with EN low and waking only on a capacitive kick was tried as well: the
    park bench showed EN relaxing at the hold time, and a slowly rising
    vibration or a start-up from an empty store never woke it, so it was
    dropped. The row stays open.
15. **A node parked by its own pull-down with EN forced.** At ff_hot the
    hold node, lifted by a VFWR held 0.2 to 0.5 V above the store, settles
    where the pull-down switched by its first stage balances the replica,
    and the request gate then draws 227 nA. The same occurs with the
    first-cut replica size. On the extracted detector the park bench reads
    490 nA with EN high at ff_hot (CI run of 2026-12-23); which node sets
    that figure was not traced. It is part of the open row above.
16. **Restart overstress, clamp and kicks.** The planned junction clamp
    cannot hold the electrode at 5.5 V: a 400 um2 pd2nw diode needs 0.82 to
    0.99 V for 1 mA over the corners, and 2500 um2 still 0.75 to 0.95 V.
    Capacitors of 0.6 pF and then 2 pF from each peak node to the hold node
    woke EN 0.73 ms into a restart that lifts the other electrode from VSS,
    but did nothing when the electrode already holding its node high rises
    again, because the hold node's pull-down took the slow kick, and the
    start-up bench then stopped at ff_hot. They were dropped. A 10/0.5
    replica PMOS in place of 2/2 lowers the worst restart peak from 5.92 to
    5.81 V at tt and from 6.14 to 6.12 V at ss_cold (restart bench, phase
    90). The comparator's input branch drains the resting electrode during
    the disable delay, so after a full disable the electrode rests near
    1.7 V, not at the store.
17. **A weak vibration keeps EN high.** The standby bench's weak case
    drives the electrodes at half the store's open-circuit peak (1.65 V at a
    3.3 V store), so nothing reaches the store. Both peak nodes stay above
    their thresholds, which sit near 1.2 V of electrode at every store
    voltage, so EN stays high and the comparator, bias and detector draw
    168 to 279 nA from the store (standby, CI run of 2026-12-23) against the
    50 nA row; the three stop cases read 0.017 to 1.65 nA. The cause is that
    the thresholds are fixed and bias-free, not set against the store. A
    threshold a few hundred millivolts below VSTO needs a store-referenced
    level in each first stage while EN is low, where no bias runs. Two
    trials are recorded in item 18. The row stays open.
18. **First stages against the store, two schematic trials.** Both trials
    replaced each peak node's bias-free first-stage NMOS by an NMOS pair
    whose tail (6 nA, 168 units of the 1 nA mirror) runs only while EN is
    high, comparing the limited node with a reference below VCTL, so that
    with EN low only the hold node or TM_FORCE can raise EN again. They ran
    the standby bench's weak case alone, at tt on the schematic detector
    (`signoff sim --schematic`, scratch copy, nothing of it landed). The
    schematic detector reads 221.7 nA in that case.
    - Reference two PMOS gate drops below VCTL (its level was not saved in
      this run): after the weak vibration began EN fell and stayed low,
      and the store drew 0.035 nA over the last 0.2 s. But EN already fell
      twice during the 58 ms of full vibration (at 24.7 and 46.3 ms), each
      time after a peak node had been emptied within a half-cycle by its
      own pull-down. The cause was not traced in this trial; its tails
      load the same mirror, so it may share the one that the second
      trial's traces show.
    - Reference one NMOS gate drop below a replica of the limiter (1.2 V at
      3.3 V): the run stalled at 2.3 ms, where EN first rises, with the
      reference node floating on gates alone; with 0.2 pF on it the run
      went on, EN fell again after weak vibration (0.085 nA at 0.1 to
      0.12 s, a run cut at 0.12 s), but it still fell twice in full
      vibration (at 21.9 and 44.9 ms). The 1 nA mirror now drives about
      10 pF more gate, so the tails and the first-stage pull-ups come up
      only 6 to 8 ms after EN, and until then the first-stage outputs
      float above VCTL and the pull-downs empty the nodes.
    A first stage that holds its output low without bias while its node is
    high, and a tail that comes up within the bias start-up time, are
    needed before such a stage can be drawn. Neither trial was run at other
    corners or through the other benches.

19. **Second revision, two states.** The detector now has a biased state and
    an unbiased one. While EN is high each peak node is compared with VCTL/2
    by a pair whose 6 nA tail and 3 nA second stage come from the bias, so a
    node parked at any level draws at most those. VCTL/2 comes from two equal
    stacks of two 0.42/20 PMOS, each stack in its own well, switched on with
    EN. While EN is low the bias, the pairs and the divider are off, the peak
    nodes are clamped to VSS and EN can only rise through the hold node. The
    wake that sets it compares VFWR with VCTL without bias: a PMOS with its
    source on VFWR shares the gate of a diode-connected PMOS from VCTL that
    carries the leakage of a 16/0.5 off NMOS, and a twin of that reference
    feeds a mirror that pulls the wake node down with 400 times its own
    current. The first items below are the failures met on the way.
20. **The detector benches never enabled.** Their electrodes peak 0.1 V above
    the store, below the wake point, and the peak nodes are clamped while EN
    is low, so EN never rose. Their first half-cycle now peaks 0.5 V above
    the store, as a restart does before the pass device conducts.
21. **Slow start-up with the wake reference held to VCTL.** With its 0.8 pF
    capacitor to VCTL the reference gate followed the store up during
    start-up, so the wake fired only near passive conduction and EN rose
    at 42 ms at tt instead of 11 ms. The capacitor now goes to VSS, and the
    reference gate settles from below through its diode.
22. **EN fell at comparator edges.** In the start-up bench EN fell several
    times after it had risen (at 22.6, 37.1 and 49.5 ms at tt, with every
    EN-related node changing within one time step), each time at a
    comparator edge, under the trapezoidal method, Gear and a 0.5 us maximum
    step alike. The outputs of both channels were clamped low by a switch on
    the inverse of EN, which made the disabled state consistent within a
    single step. Without that clamp no fall occurred. The channel outputs now
    decay through an off NMOS while EN is low, and the request gate's branch
    for the peak nodes opens with EN, so outputs left floating draw nothing
    and nothing driven by EN forces the request low.
23. **Floating channel outputs drew from the store.** In the first version
    of that change the request gate's peak branch stayed closed, and at
    ss_cold two half-decayed outputs drew 6.5 uA through it while EN was
    low, which drained the restart bench's store by 85 mV during the stop.
    The switch on EN in that branch removed it.
24. **The hold node fought its own pull-down.** With a slowly rising VFWR
    and EN forced, the wake node crossed its inverter's threshold slowly, so
    the set device was half on while the hold node's pull-down was still
    active: 33 uA for 38 us, 140 nA averaged over the park bench's 10 ms at
    tt. The wake node's pull-down is now split in two halves, and the
    inverter switches one off, so the node snaps with about 20 mV of
    hysteresis.
25. **A parked wake node drew through its inverter.** With VFWR held 0.3 V
    above the store and EN forced at ff_hot, the wake node settled at its
    trip point, 1.02 V, where the CMOS wake inverter drew 1.2 uA. While EN is
    high the inverter's pull-up is now one 3 nA pbias unit, and its CMOS
    pull-up acts only while EN is low, where the wake node moves through
    quickly.
26. **Operating point lost at -40 C.** Strong EN-low switches on the peak
    clamp, the first-stage output and nbias, together with a request filter
    (a bias-timed fall of the request into the EN gate), made the operating
    point of the restart bench fail at ss_cold (gmin and source stepping
    failed), so the run started from an empty store. The clamps are
    0.42/20, and the filter was dropped, also because it stretched the
    test-mode EN fall to 44 us.
27. **The parked-node EN-low figure took in wake pulses.** A VFWR lift now
    wakes the block, and the 10 ms average that closed just after a short
    EN pulse counted the pulse's biased draw as an EN-low draw (130 nA at
    ss_cold). The EN-low figure now takes only windows during which EN was
    low throughout.

28. **The channels latched high at -40 C and 2.0 V.** In the model bench's
    control deck the VCTL/2 reference sat at 0.68 V instead of 1.0 V,
    because each half of the divider was two diode-connected 0.42/20 PMOS
    with 0.5 V each, which carried femtoamps against the lower half's well
    leakage. The pair's tail then had no headroom, and the fixed 3 nA
    hysteresis sink held the first-stage output low, so both outputs stayed
    high with the nodes at VSS and EN never fell. Each half is now one
    composite 0.42/40 diode (two 0.42/20 in series with one gate), and the
    hysteresis is ratiometric: an extra mirror output of 0.42 the load
    adds to the pull-up while the node is below, so no fixed current can
    hold the output. The model bench then reads k = 0.4999 at ss_cold.
29. **The lock-out node drifted with EN forced.** With TM_FORCE holding EN,
    the lock-out is never evaluated, and its node, left high by the EN-low
    reset, leaked down through its inverter's threshold: 3.9 to 16.9 uA for
    2.5 ms at ff_hot in the park bench. Keeping the reset pull-up on while
    ok is low made the latch bounce when the hold node was set (30 uA for
    140 us). A weak 0.42/8 PMOS from VCTL to the node, on while ok is low,
    now holds it, and the sense device overrides it in an evaluation.

30. **EN fell for one time step at comparator edges.** In the intermittent
    bench at ss_cold, EN dropped to VSS for a single time point at a
    comparator turn-off 74.8 ms after the restart and was high again at the
    next, which voids the run. It recurred with the wake output disconnected
    from the gate drive and with four times the capacitance on EN. A channel
    output had only a few femtofarads, little enough for its 3 nA pull-down
    to move it within one step of about 2 us. Each output now has 50 fF to
    VSS, and the same run shows no drop. The single-step excursion is taken
    to have passed through these outputs, which the run supports but does
    not prove.

31. **A forced evaluation of the lock-out drew 108 uA.** With the forced
    evaluation of item 29 in place, the lock-out's reset device, on while
    the request is low, fought the sense device for as long as TM_FORCE held
    EN from standby (108 uA at ff_hot on the extracted detector). The reset
    is now cut while TM_FORCE is high.
32. **The hold stage's output rose on 3 nA.** When the wake set the hold
    node with EN high, the hold stage's second output rose on its 3 nA pbias
    pull-up, and the request and override gates it drives were half on for
    tens of microseconds: 0.3 to 0.5 nC a wake, 118 nA averaged over 10 ms
    at ff_hot on the extracted detector. A PMOS on the wake inverter's
    output now pulls it up while the wake sets the hold node, and the four
    devices of those gates that it drives are 0.42/10, which also bounds
    the slow fall when the hold node times out. The park bench then reads
    at most 11.8 nA (extracted, every corner).
33. **Operating points failed on the extracted detector.** The restart and
    intermittent decks at ff_hot and the standby and weak-vibration decks
    at ss_cold fell back to a transient operating point, which ignores the
    47 uF store's initial voltage, so the restart and intermittent runs at
    ff_hot started from an empty store and were void. The schematic
    detector converged in the same decks. Raising ngspice's iteration
    limits (itl1 and itl6 to 1000) let it converge in those runs, but
    after the last changes of items 31 and 32 the restart deck fell back
    again at tt and ff_hot. The restart bench now also holds the store at
    its voltage from a source for the first millisecond, so every restart
    run starts from a charged store (5.013 to 5.015 V at the restart) even
    where the operating point falls back. At ss_cold the standby and
    weak-vibration decks still fall back, which their store source and
    vibration lead-in make harmless, and signoff notes it.
34. **The wake's override outlasted the conduction.** The wake output held
    the pass gate low until a ready node charged from the detector's own
    3 nA pbias rose. That bias starts only once the 1 nA reference has
    charged the gates of the sink array, so the override lasted 1.3 ms at
    ff_hot, 2.1 ms at tt and 3.4 ms at ss_cold, and a restart whose
    conduction ended sooner held the pass device on through the current's
    reversal. The restart_charge bench read up to 73% of a cycle's forward
    charge returned at ss_cold, 52% at tt and 12% at ff_hot (`signoff sim`
    runs of 2026-12-24 on the circuit before the fix). The ready node is now
    charged by one 12.5 nA unit of the bias block, from the gate that also
    sets the comparator's 100 nA, so the override ends once the comparator
    is biased, 21 to 70 us after the wake over the bench's 36 runs, which
    read at most 0.00034% returned (CI run of 2026-12-24 at the commit
    "Wake override ends once the bias runs"). MRDY is gone, and
    the bias block gains the output rdy and the detector the matching port.
    The test-mode EN fall at 5.0 V is 11 to 12 us longer at every corner
    (70.6 us at ss_cold, against the 100 us limit, CI run). In testmode runs
    at tt and 5.0 V with the detector's nodes saved, the peak nodes reached
    4.86 V in the burst where they had reached 5.42 V, and the channel
    outputs fell later after the discharge. Why the nodes charge less, and
    whether that alone sets the longer fall, was not traced.

## 3 Bias, level shifters and sequencer

1. **Bias current rose with the supply.** ibias rose 30% from 2 to 5 V at tt
   because the thick-oxide PMOS mirrors change their current with drain
   voltage in weak inversion, and longer devices did not help. A wide
   drain-side device in series with every mirror device (a cascode sharing the
   gate) brought the rise to 5% for ibias and 7% for idis.
2. **Bias start-up stalled on a slow supply ramp** at ss_cold 2.0 V. The start
   node was coupled up through the large gate of the kick device and charged
   by leakage, so the kick turned off before the core ran, which then started
   at 48.5 ms on leakage alone. A small kick device, a separate long current
   limit gated by ENB and an off NMOS holding the start node low brought the
   start to 13.4 ms.
3. **No model bin at L = 100 um** in level_up. Every length is now 20 um or
   less.
4. **level_up pull-up always on.** The field-default pull-up drew 240 to
   310 nA at 5 V whenever VDDT was up. It is now gated by the latch, so the
   idle current is 0.3 to 7 nA.
5. **Test-mode clock too expensive.** An analog pulse clock through an
   adc_bridge took 71,040 time points for 400 us and lost edges. A digital
   d_osc took 4,305 points with the right count.
6. **d_cosim dropped clock edges** with its default input queue of 128, and
   the discharge step came about 19 us late. The queue is 4096.
7. **Time reversal in the Icarus link.** A sequencer output that cut an analog
   step short made ngspice retrace a step the sequencer had already passed. A
   200 ns output delay and a pacing source that keeps every clocked step below
   it removed the errors.
8. **First sequencer failed its own testbench.** The self-checking bench
   missed 16 of 17 cases on the first RTL, and its reset test saw 760
   unknown outputs. HOLD_OFF rose a clock after force was released, the test
   pin stayed live for a clock after it, the 1000-clock window ignored the
   two synchronizer clocks, EN-before was sampled two clocks early, and an
   unknown TM_EN passed through as X. Each was fixed in the RTL, a reset
   synchronizer was added, and the bench then passed every case.
9. **Icarus 13 limits in the testbench.** `$isunknown` on a concatenation
   of known bits returned 1, so the outputs are gathered into one vector
   first. `ref` task arguments are not supported, so the input drivers are
   plain initial loops.
10. **Gate-level bench read outputs a clock late.** With one unit delay of
    1 ns per cell, the routed netlist's clock buffers, flop and output
    buffer took 3 ns, past the bench's 1 ns read point, and 17 of 18 cases
    failed. The gate-level run uses 0.1 ns per cell. The real part's
    clock-to-output is about 1.5 to 1.9 ns at the slow corner, so the 1 ns
    read point suits the RTL only.
11. **Hold repair added 50 delay cells** when the 0.5 ns clock uncertainty
    applied to hold as well as setup. It now applies to setup only, and the
    routed sequencer has 179 cells.

## 4 Whole block

1. **Floating piezo stalled the simulator.** The piezo model is a current
   source with its capacitance and no path to ground, so the common mode of the
   electrodes was set only by junction leakage, and ngspice stopped with a time
   step too small once the detector switched. The fixture now has 1 Gohm from
   each electrode to ground for the element's insulation.
2. **Test-mode run stopped after the discharge step.** At 2.0 V ngspice
   stopped with a time step too small at 25.061 ms, just after the discharge
   step, and at 5.0 V the run stuck at the clock start. Several causes were
   found, each confirmed by a run that stalled without its fix:
   - the 1 ns edges of the pacing source cut the steps to picoseconds, where
     the ammeter branches of the floating piezo and of the 47 uF store could
     no longer be resolved. The pacing source is now a triangle, the store
     has 50 mohm of ESR and the deck has no ammeter;
   - the clock start and the end of the vibration fell on the same instant.
     The clock now starts 0.5 ms after the vibration;
   - under signoff's ngspice settings (HSPICE compatibility mode) Gear
     integration crawled for over ten minutes where a plain ngspice run of
     the same deck took 6 s. The deck uses `xmu=0.45`, as the other piezo
     benches do, and every deck is tried under signoff's own settings;
   - with the piezo fixture and the well resistor in place, runs with an
     electrode resting at its peak still crawled or stopped after the
     discharge step, at tt and at ss_cold 5.0 V with the 5 x 5 um diodes. The
     bench now drives the electrodes as a production tester does, through
     5 kohm and 100 pF per pin, and parks both at 0 V after the burst.
     Without the 100 pF the 5.0 V lead-in crawled at the first conduction.

   The test-mode bench now gives 4.3 to 6.9 us at every corner and both
   store voltages.
3. **Ammeters in series with the floating piezo.** Their currents alternate
   in sign from one step to the next under the trapezoidal method, so power
   integrated from them depended on the step, and the ss_cold harvest at
   5.0 V stopped on one of them. The whole-block decks have no ammeter on the
   electrodes. Input energy is taken from the source's own current and the
   electrode voltages, less the change of the energy in Cp and the
   insulation loss, and output energy from the store voltage, its
   capacitance and its load. The decks damp the trapezoidal method with
   `xmu=0.45`.
4. **Start-up stalled at the fast corner.** With the store empty, every node
   sat within microvolts of VSS for the first millisecond and the ff_hot run
   stopped (time step too small on the store ammeter) or crawled at 0.45 to
   0.6 ms once the detector changed. The deck lost its store ammeters, which
   the measurement never used, and gained a 1 Tohm shunt from every node to
   VSS, at most 5 pA a node against the microamps of the start-up.
5. **Restart bench left the block unpowered.** The first restart deck joined
   VSTO and VCTL to nothing, and the electrodes swung to 11.8 V. The block is
   now Kelvin-tied at the store, and the store load is switched with the
   vibration, because without a load the store rose to 5.38 V before the
   restart.

6. **Extracted detector at a 5.0 V store.** On the extracted detector the
   disable-delay runs stopped at 7 ms with a time step too small on the
   ideal VCTL source, and once VCTL was fed through 10 ohm with 100 pF the
   mismatch runs crawled for over twelve CPU minutes each where EN falls,
   with small nodes ringing from step to step. The detector benches now damp
   the trapezoidal method with `xmu=0.45`. The tt 5.0 V delay moved from
   756.09 to 756.04 ms, and the ten samples run in about three minutes.
7. **Time reversal in the Icarus link after the drawn detector.** The
   test-mode runs at a 2.0 V store printed their figure, but ngspice reported
   a time reversal of 100 to 200 ns in the Icarus shim where EN falls, which
   voids a run. A 1 us sequencer output delay did not help. The deck no
   longer raises XSPICE's trtol to 7, which clears it at every corner and
   makes the run about three times slower. The EN fall reads 7.2 to 18.1 us
   against 6.6 to 15.6 us with trtol 7, so the figure moves with the step
   control (see the step study).
8. **Standby stops aborted after the third level shifter.** With the
   TM_HOLD_OFF shifter added, every stop case of the standby bench at tt
   stopped with a time step too small at the instant EN falls (0.510 s),
   on the VCTL ammeter or the 0 V VDDT source. A 40 us maximum step ran tt
   but then failed at ss_cold. The electrodes and the first-stage node of
   the EN level-down shifter, which floats while VDDT is 0 V, jump there.
   VDDT is now tied to VSS through 10 ohm in the standby bench, as a board
   trace would tie it, in place of an ideal 0 V source, and all three
   corners run at the 50 us step: the stops read 0.056, 0.016 and 1.92 nA at tt, ss_cold and
   ff_hot (`signoff sim` runs of this revision), against 0.052, 0.017 and
   1.65 nA before the shifter was added.
9. **Harvest at ss_cold and 5.0 V voided by its own charge guard.** With the
   third level shifter in place, the harvest run at ss_cold and a 5.0 V store
   was void: the store took in 0.275% more charge than the guard counted
   through the electrodes. Its half-cycles read -0.02 to -0.05% but one read
   +2.41%. In that half-cycle the comparator had turned off before the
   source's zero crossing with PZT_N 131 mV above the store, and it turned on
   again 59 us after the crossing, so Cp emptied 23 nC into the store while
   the source already drove the other way. The guard summed the rectifier
   current over each half-cycle of the source and took the magnitude, which
   counted that charge with the wrong sign, twice over: the store had not
   gained charge that the electrodes did not deliver. Gear integration, trtol
   3 and a 5 us maximum step were tried first; all three stopped with a time
   step too small. The guard now signs each step's rectifier current by the
   electrode that is high, which is where the bridge sends it, and keeps its
   0.2% limit. Every half-cycle of that run then reads -0.13 to -0.17%, the
   run -0.148%, and the efficiency 98.72% (`signoff sim` of this revision).
   The tests give a lagging electrode its known answer and void a run that
   makes 1% of charge.
10. **Time reversal in the Icarus link at a 5.0 V store.** With the
   completed sequencer (reset synchronizer and TM_HOLD_OFF), the test-mode
   runs at a 5.0 V store at tt and ff_hot printed their figure, but ngspice
   reported a time reversal from 25.5606 to 25.5559 ms in the Icarus shim
   just before the discharge step, which voids the run. A 100 ns output
   delay and a 100 ns pacing period did not clear it. The saved steps showed
   analog steps of 1.6 to 2.7 us in the clocked part: the pacing pulse, with
   no flat top, set its breakpoints for its first period only, so it had
   never paced the run. A plain ngspice deck of the same pulse confirmed it,
   with steps growing to 10 us after the first period. The pacing source is
   now a trapezoid of four 200 ns segments, which ngspice follows in every
   period; the steps stay under about 100 ns and the time reversal is gone at
   every corner and both store voltages (`signoff sim` runs of this
   revision). The runs at a 2.0 V store take about 40 s instead of 26 s.
11. **Standby stops with the store through its wiring.** The standby bench
   fed the store from an ideal source, and such a store stopped ngspice at
   the EN edge in stops at several phases (Conveil Design Review, review of
   the drawn core, finding W2). The bench now feeds the store from its
   source through 0.1 ohm of wiring and 1 uF with 10 mohm of ESR at the
   block, with the ammeters between that node and the pins. It stops the
   source at six phases of its current (0 to 300 degrees in steps of 60) and
   at the points of the falling half-cycle that leave PZT_P resting at 0.6,
   1.5 and 2.5 V. Every stop ran to its end at tt, ss_cold and ff_hot, so no
   bench element had to be mended. The worst stops read 0.056, 0.018 and
   2.75 nA at tt, ss_cold and ff_hot, and EN fell 0.31 to 0.72 s after the
   stop. The longest delays, 0.71 and 0.72 s at ss_cold, follow the stops
   that leave PZT_N at the store (0 and 300 degrees), so the weak-vibration
   bench runs 1.19 s or more of weak vibration (`signoff sim` runs of this
   revision). Each stop took about 64 s of CPU on a loaded machine, where
   the former stops took 63 s.

12. **Efficiency moved with the time step.** With zero-volt sources at the
    block's electrode pins, the harvest at tt and a 2.0 V store read 97.02%
    at a 10 us maximum step, 91.09% at 5 us and 95.37% at 2.5 us. At 5 us
    about 11 uA, proportional to the falling electrode's voltage, entered
    that electrode's pin while the pass device was off and left the other
    pin through the converter NMOS that clamps it, and the store took in
    6.9% less charge than the electrodes delivered. Ammeters on every
    terminal of the four converter devices showed none of it at the falling
    electrode, the peak diode's junction and capacitance currents and the
    extracted capacitors on that pin were picoamps, and the comparator's
    input on VFWR drew its steady 0.19 uA, so the pin's currents did not add
    up. The kit's pd2nw model places a series
    resistance of 6e-10 ohm, divided by the diode's area factor, behind an
    internal node. That conductance of about 1e10 S on a 2 V electrode turns
    the solver's rounding (about 2e-16 of the node voltage) into microamps
    of current that no element carries, and its size follows the step. A
    one-diode deck shows the same: at 0.7 V forward the source read 0 A
    against 176 nA once the series resistance was set to zero. An ammeter in
    series with each peak diode moved the error off the electrode (97.14% at
    5 us), while ammeters at the well-junction diodes did not. Every pd2nw
    instance of the detector now has rs_int=0, as the kit's own ESD diodes
    do. The peak diodes keep their 11 kohm well resistors in series, so no
    physical resistance is lost. The drawn detector is simulated from Magic's
    extraction with that setting added. The harvest then reads 97.12, 97.13
    and 97.15% at 10, 5 and 2.5 us (tt, 2.0 V, `scripts/convergence.py
    --steps` runs of this revision).
13. **Ideal VDDT source stopped the finer harvest.** With a 5 us maximum step
    the harvest stopped at 0.94 ms with a time step too small on the branch
    of the 0 V source that held VDDT. VDDT is now tied to VSS through 10 ohm
    of board trace in every whole-block bench, as in the standby bench, and
    the test-mode bench feeds it from the tester through 1 ohm with 100 nF
    at the block.

14. **EN fell after a restart at ff_hot.** Once the diodes had rs_int=0 and
    VDDT its trace, the intermittent run at ff_hot was void: EN rose 1 ms
    after the restart and fell 6.14 ms after it, with the lock-out output
    falling in the same step. One step of 37 us had spanned the
    comparator's turn-off. Run again with breakpoints every 10 us, and every
    5 us, from 1 ms before the restart, EN stayed high and the restart
    efficiency read 98.57 and 98.58% (plain ngspice runs of the same netlist
    under signoff's settings). With either change alone the 50 us run also
    kept EN high, so the fall was a step that crossed a switching edge, not
    a hold time. The intermittent bench now paces its restart window at
    10 us, the step the harvest bench is shown converged at.

15. **A restart from the operating point was not a full disable.** A first
    restart_charge bench started from the operating point and entered the
    disabled state through the test inputs (EN forced, the nodes discharged,
    force, discharge and hold-off released in turn). At tt and 5.0 V the
    hold node was set again when the discharge was released with EN low,
    through the loop from the hold node to the wake output's gate and back
    through MHSET, and EN rose before the restart. The bench now restarts
    after a real stop. Whether that loop also sets the hold node at a
    disable in the field, as the standby re-rise at ff_hot might suggest,
    was not traced.
16. **Peak nodes at 11.9 V from the transient operating point.** With the
    step halved and reltol tightened, the restart_charge run at tt and
    2.0 V started from a transient operating point that left both peak
    nodes at 11.9 V, and EN stayed high through the whole stop. The bench
    now powers the tester for the first millisecond with TM_DISCHARGE
    asserted, so the peak nodes start at VSS.
17. **EN rose and fell within two time points at the wake.** At xmu=0.45
    the restart_charge runs at ss_cold and 5.0 V were void: at the wake EN
    rose and fell again within 0.3 us, with the floating node between EN's
    pull-up PMOS at -4.5 V, and rang about its rail for tens of time points.
    The same run with xmu=0.3, with Gear, or with reltol halved rose once.
    The bench now uses xmu=0.3, as the standby bench does.

## 5 Layout

1. **Generators draw at the origin.** Magic's `_draw` procedures ignore the
   box, and they expect Magic's default units: with `units microns` set
   first, every device came out about 200 times too small. The scripts make
   one subcell per device size, place it with `getcell`, and switch to
   `units default` around each generator call.
2. **Comparator wiring tripled the turn-off delay.** With every shared net on
   risers at the left edge, node y carried 82 fF and req 50 fF of wiring
   (estimated 5 and 3 fF), and y ran beside nets that switch against it. The
   whole-block turn-off delay went from 21 to 67 us and the turn-on point ran
   past the end of the bench's ramp. y and req now have their own risers
   between the two halves of the bottom band, with empty tracks beside them:
   40 fF and 19 fF, and 37 to 50 us of delay.
3. **A bench shunt fed the comparator.** A 100 Mohm shunt across the bias
   source of the comparator's own bench added 25 to 42 nA to its 100 nA. It
   was removed.
4. **Planted circuit fault timed out.** The first circuit fault widened the
   bias's PTAT resistors eightfold and was aimed at the whole-block
   disable-delay row, which a fault reruns at every corner and both store
   voltages. In the CI run of 2026-12-23 five of its six runs read 16 to
   95 ms, but the run at ss_cold and a 5.0 V store did not finish within
   its 30 minutes, and a fault that cannot run is no catch. A second try,
   the bias's 14-unit detector reference entered at L=1 instead of L=8, read
   9.6 ms at tt and 2.0 V but also ran for over 9 CPU minutes at ss_cold and
   5.0 V before it was stopped. The fault now sits in the detector itself,
   schematic and layout alike (its reference diode as 4 units instead of
   28), and is caught by the detector's own disable-delay row at 2.0 V:
   19.7, 12.0 and 24.2 ms at tt, ss_cold and ff_hot in `signoff sim` runs of
   the faulted copy, each under a minute.

## 6 Model

1. **Threshold read after the node had started to fall.** Reading the peak
   node where the detector's first stage crosses mid-supply gave 0.52 V at
   tt, because the stage's own pull-down was already discharging the node.
   The node is now read at the last sample before the stage moves
   (0.611 V). Only the first node's stage ever flips, because the other
   stage loses its bias with EN, so the threshold comes from the first flip.
2. **Noise at the wrong operating point.** `.noise` at a fresh operating
   point put the comparator's first stage on a rail and read 942 uV. An
   `alter` after a sweep to the balance point jumped back to the other
   state. A `.nodeset` on the first stage holds it at balance, and the
   output noise is referred to the input by the sweep's slope.
3. **Model bench too slow.** The first cut took 224 CPU seconds at tt,
   38 s in the comparator deck, 84 s in six mismatch runs and 28 s in the
   control-current deck. A 1 us maximum step in the mismatch runs, a 4 us
   step on the slow ramp and two cycles at 10 us in the control deck brought
   it to about 100 s.
4. **Passive path halved at the clamp.** With EN low, the model's diode path
   toggled on and off exactly at the clamp voltage and passed half its
   current. It now has a tolerance and a diode-off check.
5. **Weak record reached the store.** A weak source started from rest swings
   from 0 to twice its open-circuit peak and charged the store. The record's
   weak stretch now starts the source at its negative peak.
6. **`par()` inside `meas`** in a control block gave "no such vector", so
   the block decks build their signals with `let` first.

