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
wire loads), simulated by `signoff sim signoff/conveil.toml BENCH --corner tt`
at the typical corner (3.3 V store unless stated, 27 C). No block is drawn
yet, so no figure comes from an extracted layout. Figures at the slow and fast
corners are printed by the CI run and open items are listed in
`signoff/pending`.

RESULTS_TABLE

## 2 Tools

The project needs `signoff`, the sign-off command installed on every machine,
together with ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys
and OpenROAD on the PATH, and the SKY130 PDK under `$PDK_ROOT`. The last line
of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list. The Python
model and the bench measurements use numpy, scipy and pytest, which
`.ci/run` installs in a fresh environment (`requirements.txt`).

## 3 Use

The main job, a harvest run at the typical corner that prints the efficiency
(eff_pct, with reverse charge, store current and drop):

```
make harvest
```

The tests, as run by `.ci/run`: build every netlist and the sequencer, run
the measurement tests, run `signoff run` on every configuration in `signoff/`
and print the pending list:

```
make test
```

## 4 Contents

The files of the project are listed below.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: nvc, active_diode, comparator, detector, bias, level_up, level_down |
| `spice/conveil.spice` | the hard block, joining the leaf cells |
| `rtl/sequencer.sv` | self-test sequencer |
| `benches/` | ngspice testbenches, piezo fixture, bench measurements |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | tests of the bench measurements and their inputs |
| `doc/` | design review record and design notes |
