# Conveil

Conveil is a self-gating active full-wave rectifier for the piezoelectric
harvester input of a wireless condition-monitoring sensor chip, on SKY130 with
g5v0d10v5 devices. A cross-coupled negative voltage converter folds the
electrodes onto VFWR, and an active diode passes charge from VFWR into the
store (VSTO, 2.0 to 5.0 V) while VFWR is above it. The comparator, the
pass-gate drive and the bias run from the store. A vibration detector watches
both electrodes and switches all three off when vibration stops, so the store
then carries only leakage. A self-test sequencer on the tester's 1.8 V supply
reaches the detector through level shifters.

```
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
```

## 1 Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins,
operating conditions, every row at every corner, the main curves, the test
mode and the open items.

The figures below come from one CI run (`.ci/run` on a clean clone,
2026-12-24, at the commit "Wake override ends once the bias runs"),
which runs `signoff run` on every configuration. The comparator, the active
diode and the detector are simulated from their extracted layouts
(capacitance only, the detector's pd2nw diodes with rs_int=0), and the NVC,
the bias and the level shifters from their schematics with estimated wire
loads. signoff labels such mixed runs "on the schematic". The model row
compares the Python model, whose parameters come from block simulations at
the same corner, with a transistor harvest at that corner.

The step study (design review record, section 4) shows the harvest, the
restart, the restart reverse-charge and the weak-vibration figures converged
on this revision of the detector; the other benches that hold the detector
were shown converged on its first revision only. Open items are listed in `signoff/pending`, which
CI prints.

The rows of the specification are listed below. The corners column gives
the lowest and highest figure over tt, ss_cold and ff_hot.

| Row | Limit | tt | Corners | Bench |
|---|---|---|---|---|
| Efficiency, store 2.0 and 3.3 V | at least 75% | 97.10 and 98.19% | 96.92 to 98.40% | harvest |
| Efficiency, 2.0 V, 10 mismatch samples | at least 75% | 97.07 to 97.13% | tt only | harvest |
| Reverse charge per cycle in steady harvest, 2.0, 3.3 and 5.0 V | at most 2% | 0.00013 to 0.00019% | at most 0.00019% | harvest |
| Reverse charge per cycle in the first two cycles after a restart, abrupt and growing (project rows), 2.0, 3.3 and 5.0 V | at most 2% | at most 0.00020% | at most 0.00034% | restart_charge |
| Reverse charge in steady harvest, 2.0 V, 10 mismatch samples | at most 2% | at most 0.00013% | tt only | harvest |
| Store current while harvesting, 3.3 V | at most 3 uA | 0.347 uA | tt only | harvest |
| Standby store current, 3.3 V, worst of ten stops | at most 50 nA | 0.073 nA | 0.0046 nA at ss_cold; no figure at ff_hot (pending) | standby |
| Disable delay, 2.0 V | 40 ms to 2 s | 122 ms | 112 to 122 ms | detector_delay |
| Disable delay, 5.0 V | 40 ms to 2 s | 393 ms | 303 to 493 ms | detector_delay |
| Disable delay, 2.0 and 5.0 V, 10 mismatch samples | 40 ms to 2 s | 108 to 408 ms | tt only | detector_delay |
| Start-up from an empty 1 uF store | at most 50 ms | 15.8 ms | 10.9 to 17.3 ms | startup |
| Test mode, EN fall after discharge, 2.0 V | at most 100 us | 33.2 us | 26.1 to 43.5 us | testmode |
| Test mode, EN fall after discharge, 5.0 V | at most 100 us | 57.3 us | 43.3 to 70.6 us | testmode |
| Whole circuit after a stop and restart | at least 75% | 98.23% | 97.38 to 98.43% | intermittent |
| Bias start-up, 2.0 and 5.0 V | at most 1000 us | 16.0 and 12.4 us | 10.2 to 21.4 us | bias_startup |
| Model against transistors (model) | at most 3 pp | 0.046 pp | 0.035 to 0.046 pp | model |
| Sequencer bench, failures | 0 | 0 (no corner) | | sequencer_sim |
| Sequencer reset test, unknown outputs | 0 | 0 (no corner) | | sequencer_sim |
| Sequencer routing, DRC violations | 0 | 0 | flow's slow and fast corners | sequencer_flow |
| Sequencer setup and hold slack, 5% derate | at least 0 | | 77.6 ns and 0.167 ns | sequencer_flow |

The step study ran the harvest at 2.0 and 3.3 V at tt and at 2.0 V at
ss_cold and ff_hot. The reverse charge at 5.0 V and the 3.3 V figures at
ss_cold and ff_hot come from the same deck and settings but were not run at
a finer step. The model bench is a command bench, outside the step study; its transistor
harvest is the harvest bench's deck, which the study shows converged. The
store current while harvesting has no tolerance in the study and moved by
0.6% at 3.3 V. The sequencer's figures come from Icarus (the RTL bench, its
reset test, and the routed netlist) and from the kit's OpenROAD flow on
sky130hd.

The project's own rows are listed below.

| Row | Limit | Result in CI | Bench |
|---|---|---|---|
| Peak VFWR - VSTO while conducting | at most 500 mV | 192 to 331 mV over the corners | harvest |
| Peak electrode voltage, 5.0 V store | at most 5.5 V | 5.22 to 5.31 V | harvest |
| Lock-out release (tt, ss_cold) | 1.5 to 2.0 V | 1.61 and 1.96 V, not in the step study | startup |
| Weak vibration up to half the store's peak | at most 50 nA | 0.0044 to 4.6 nA | weak_vibration |
| Parked detector node | at most 20 nA | 0.47 to 11.8 nA | detector_park |
| Restart peak, 5.0 V store, eight phases | at most 5.5 V | 5.26 to 5.39 V, no time above 5.5 V | restart |
| Pass resistance of the model | at most 120 ohm | 37 to 71 ohm, not in the step study | model |
| Comparator turn-off point (own configuration) | -5.6 to 5.6 mV | met at every corner | comparator_cell |
| Pass resistance at 2.0 V (own configuration) | at most 120 ohm | met at every corner | active_diode_cell |
| Disable delay at 2.0 V (own configuration) | 40 ms to 2 s | met at every corner | detector_cell |
| Sequencer testbench on the routed netlist, failures | 0 | 0 (no corner) | sequencer_flow |

The restart bench also prints the wake point, VFWR - VSTO when the pass
device first conducts: 288 to 294 mV at tt, 369 to 403 mV at ss_cold and
248 to 272 mV at ff_hot, and the pass device conducts within 1 us of the
wake output rising. The wake output holds the pass gate on until the bias
has started, 31 to 48 us at tt, 52 to 70 us at ss_cold and 21 to 35 us at
ff_hot (restart_charge, a printed row quoted to the 2.3 us that the step
study moves it). A weak vibration between about 0.6 and 1.0 times the
store keeps EN high (a printed row, 256 to 407 nA), as the datasheet's open
items explain.

The comparator's turn-off delay on the conduction ramp is 43.3 us at tt
and 36.7 to 50.5 us over the corners (a printed row, converged in the step
study). The drawn blocks pass DRC, LVS and extraction in their own
configurations. Their layouts are shown below.

![Comparator](doc/img/comparator_layout.png)
![Active diode](doc/img/active_diode_layout.png)
![Detector](doc/img/detector_layout.png)

## 2 Tools

The project needs `signoff`, the sign-off command installed on every machine,
together with ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys
and OpenROAD on the PATH, and the SKY130 PDK under `$PDK_ROOT`. The last line
of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list. The Python
model and the bench measurements use numpy, scipy and pytest, and the plot
script matplotlib, which `.ci/run` installs in a fresh environment
(`requirements.txt`). The sequencer's flow uses OpenROAD-flow-scripts under
`$FLOW_HOME` with its sky130hd platform.

## 3 Use

The main job, a harvest run at the typical corner (3.3 V store) that prints
the efficiency (eff_pct, with reverse charge, store current and drop):

```
make harvest
```

The tests, as run by `.ci/run`: build every netlist, layout and the
sequencer, run the measurement tests, run `signoff run` on every
configuration in `signoff/` and print the pending list:

```
make test
```

Two studies run outside CI and are recorded in the design review record:
the step study of every bench at tt (`make convergence`, over an hour) and
the shortest bench of each block at the range crossings (`make crossings`).
One bench over a list of maximum steps, at one corner, is run by the step
study's script:

```
python3 scripts/convergence.py harvest --steps 10u 5u 2.5u --corner tt --at vdd=2.0,3.3 -j 2
```

The sequencer alone: its Icarus bench and reset test (`make sequencer_sim`)
and its OpenROAD flow with the gate-level simulation of the routed netlist
(`make sequencer_flow`).

The model's intermittent-vibration records at tt (`make records`, about two
minutes), then the datasheet's curves and results tables from the sign-off
runs of a CI clone (`make plots CLONE=path/to/clone`, which writes
`doc/img/*.png`, `doc/results.rst` and `doc/model_results.rst`).

## 4 Contents

The files of the project are listed below.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: nvc, active_diode, comparator, detector, bias, level_up, level_down |
| `layout/` | Magic scripts of the drawn comparator, active diode and detector, and the picture script |
| `spice/conveil.spice` | the hard block, joining the leaf cells |
| `rtl/sequencer.sv` | self-test sequencer |
| `rtl/tb/` | the sequencer's self-checking bench, reset test and behavioural model of the analog side |
| `flow/sequencer/` | the sequencer's flow settings, constraints and timing script |
| `model/` | Python model of the rectifier and detector, its block decks, the model bench and the records |
| `benches/` | ngspice testbenches, piezo fixture, bench measurements |
| `signoff/` | sign-off configurations (the block, and each drawn cell), locked limits, pending list |
| `scripts/` | the step study, the range-crossing study, the sequencer's bench and flow commands, the plot script |
| `tests/` | tests of the bench measurements, the model and the sequencer commands, their inputs, and the planted faults |
| `doc/` | datasheet, design review record, design notes, curves and layout pictures |
