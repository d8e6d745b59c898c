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
        discharge, force |                         | EN, cmp
              +----------+----+              +-----v------+
              | level_up (x2) |              | level_down | (x2)
              +-------^-------+              +-----+------+
                      |     sequencer (1.8 V)      |
```

## 1 Results

The figures below come from the schematic (xschem netlists with estimated
wire loads), from `signoff sim signoff/conveil.toml BENCH` runs of each bench
at every corner on this revision. `signoff run signoff/conveil.toml` runs the
same benches and writes its report to `build/signoff/conveil/report.json`. No
block is drawn yet, so no figure comes from an extracted layout, and the model
is not built. Open items are listed in `signoff/pending`, which CI prints.

The efficiency figures are not converged in time step yet. The harvest bench
at tt and a 2.0 V store read 97.0% at its 10 us maximum step, 99.3% at 5 us,
95.3% at 2.5 us, and 93.1% at 5 us without the damping of the trapezoidal
method; a tighter reltol stalled the run. Every reading lies far above the
75% limit, but no efficiency figure below is final until the step study is
done (`convergence_study` in the pending list). The other figures have not
been through that study either.

The rows of the specification are listed below, each with the bench that
produced its figure. The tt column is the schematic at 27 C, and the corners
column gives the lowest and highest figure over tt, ss_cold and ff_hot.

| Row | Limit | tt | Corners | Bench |
|---|---|---|---|---|
| Efficiency, store 2.0 V | at least 75% | 97.0% | 96.8 to 97.3% | harvest, vdd 2.0 |
| Efficiency, store 3.3 V | at least 75% | 98.2% | 98.0 to 98.4% | harvest, vdd 3.3 |
| Efficiency, 2.0 V, 10 mismatch samples | at least 75% | 96.99 to 97.04% | tt only | harvest, vdd 2.0, samples |
| Reverse charge per cycle | at most 2% | 0.0001% (2.0 V) | up to 0.0002% | harvest |
| Store current while harvesting, 3.3 V | at most 3 uA | 0.24 uA | tt only | harvest, vdd 3.3 |
| Standby store current, 3.3 V | at most 50 nA | 0.050 nA | 0.015 to 1.64 nA | standby, worst of three stops |
| Disable delay, 2.0 V and 5.0 V | 40 ms to 2 s | 190 ms, 717 ms | 132 to 909 ms | detector_delay |
| Disable delay, 10 mismatch samples | 40 ms to 2 s | 178 to 846 ms | tt only | detector_delay, samples |
| Start-up from an empty 1 uF store | at most 50 ms | 15.7 ms | 10.9 to 17.3 ms | startup |
| Test mode, EN fall after discharge | at most 100 us | 4.3 us, 5.4 us | 4.3 to 6.8 us | testmode, vdd 2.0 and 5.0 |
| Whole circuit after a stop and restart | at least 75% | 97.96% | 97.1 to 98.2% | intermittent |
| Bias start-up, 2.0 V and 5.0 V | at most 1000 us | 17.8 us, 12.3 us | 9.6 to 24.2 us | bias_startup |
| Lock-out release (project row) | 1.5 to 2.0 V | 1.59 V | 1.19 to 1.93 V | startup |
| Model against transistors | at most 3 pp | not built | | model (pending) |

The stretch rows read 0.050 nA of standby at tt (goal 0.1 nA) and 97.7%
efficiency at a 2.5 V store (goal 85%). The test-mode bench drives the
electrodes as a production tester does, through 5 kohm and 100 pF per pin.

## 2 Tools

The project needs `signoff`, the sign-off command installed on every machine,
together with ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys
and OpenROAD on the PATH, and the SKY130 PDK under `$PDK_ROOT`. The last line
of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list. The Python
model and the bench measurements use numpy, scipy and pytest, which
`.ci/run` installs in a fresh environment (`requirements.txt`).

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

## 4 Contents

The files of the project are listed below.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: nvc, active_diode, comparator, detector, bias, level_up, level_down |
| `layout/` | Magic scripts of the drawn comparator, active diode and detector, and the picture script |
| `spice/conveil.spice` | the hard block, joining the leaf cells |
| `rtl/sequencer.sv` | self-test sequencer |
| `benches/` | ngspice testbenches, piezo fixture, bench measurements |
| `signoff/` | sign-off configurations (the block, and each drawn cell), locked limits, pending list |
| `scripts/` | the step study and the range-crossing study |
| `tests/` | tests of the bench measurements, their inputs, and the planted faults |
| `doc/` | design review record, design notes, layout pictures |
