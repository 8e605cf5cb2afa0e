# amesize

amesize sizes output-capacitorless LDO regulators on the SKY130 low-threshold devices (`nfet_01v8_lvt` and `pfet_01v8_lvt`). We prove it on one block, a 1.2 V regulator for the delay line of a DLL placed beside switching logic: VIN 1.4 V to 1.8 V, 0 to 10 mA, 0 to 50 pF. The tool sizes the circuit from ngspice operating points, writes its schematic netlists, and draws its layout with laygo2 on a SKY130 template of our own. The block is then signed off after extraction, over corners and mismatch.

## Getting started

On a fresh machine of the project's kind, two commands do all of the set-up:

```
make         # the main job on the default specification: fit checks, derivation check, netlists, layout, sign-off, wiring reading
make test    # the unit tests
```

Both create a virtual environment in `.venv` and install the package with its dependencies from PyPI. Characterisation, fitting and the unit tests run as many workers as the process has cores (`make test JOBS=1` for one), and their results do not depend on the count. `.ci/run` runs the same steps as CI does, prints each step's time and prints `signoff/pending` at the end; `doc/benches.md` keeps the steps' times on two cores.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and the rows of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 | Operating points for sizing, and every simulation that sign-off runs |
| Magic, Netgen, KLayout | Called by `signoff` for DRC, LVS and extraction |
| Python 3.11 | The `amesize` package, with numpy, scipy, sympy, laygo2 and klayout |
| sky130A in `$PDK_ROOT` | Models from `libs.tech/combined/sky130.lib.spice` |

laygo2 0.6.9 imports PyYAML and matplotlib at start-up without declaring them, so both are listed in `pyproject.toml`. Its own GDS writer needs gdspy, so the layout is written with `klayout.db` from the laygo2 design instead.

## Flow

Each stage of `amesize` reads files and writes files (`amesize --help` lists them).

| Stage | Reads | Writes |
|---|---|---|
| `amesize characterise` | the sizing record (finger widths), the corners of `signoff/ldo.limits.toml` | ngspice tables of both LVT devices in `build/devices/` |
| `amesize fit` | those tables | `models/lvt_fit.json` and `reports/device_fit.md` |
| `amesize derive` | the small-signal network in `amesize/derive/`, with `--report` the worked points of `designs/derive_points.toml` and the record's pass array | the expressions in `build/derive/`, with `--report` `reports/derivation.md` |
| `amesize size --estimate` | the sizing record, the corners of `signoff/ldo.limits.toml`, the regulator netlists (for the push side's reach) | `[pass]` and `[pass.estimate]` of `designs/ldo_10ma.toml` |
| `amesize netlist` | the sizing record | `cells/ldo_pass.spice`, `cells/ldo.spice` |
| `amesize layout` | the sizing record | `build/gds/ldo_pass.gds` |
| `amesize wiring` | an extracted netlist with wiring resistors | the VIN and VOUT wiring resistance, against 2 ohm |
| `python -m amesize.verify.sweep_start` | `benches/dc.sp`, `benches/dropout.sp`, `cells/ldo.spice`, the corners of `signoff/ldo.limits.toml` | both benches with and without their warm start, `reports/sweep_start.md` and `tests/cases/sweep_start/figures.json` (`doc/benches.md`) |

The sizing record holds the pass device and every other device of the regulator, each marked as set by hand or by the tool. It is committed, and so is every netlist generated from it. CI rebuilds the netlists and checks that they equal the committed ones. It also characterises the devices again and replays `models/lvt_fit.json` on the fresh tables (`make fit-check`), and then fits them again under the machine's OpenBLAS kernel and under a second one (`make refit-check`). Both hold the figures of the committed fit within the tolerances given in `doc/devices.md`. `make fit` writes the committed fit and `reports/device_fit.md` after a change to the model, the grid or the record's finger widths. `make derive` writes `reports/derivation.md`, and `make derive-check` writes it again and holds its figures to the committed report (`doc/derivation.md`). The full sizing, prediction and datasheet stages are listed by `amesize --help` but not built yet.

## Status

| Part | State |
|---|---|
| Device fit | Built. Each set (device, length, finger width, corner) is judged on ID and gm within 10% over the region the design uses. Some pfet sets at ff_cold and fs_cold miss, the pass device's finger at fs_cold among them (`miss:fit:ff_cold` and `miss:fit:fs_cold` in `signoff/pending`, `reports/device_fit.md`, `doc/devices.md`). |
| Derivation | A checked expression set: the loop gain at the join, the closed-loop poles, VOUT/VIN and the dissertation's A(s) in sympy, held against the same network in ngspice, and the large-signal relations with a dimension check. See `doc/derivation.md` and `reports/derivation.md`. |
| Sizing | Pass device only (`amesize size --estimate`); the other devices are set by hand |
| Layout | `ldo_pass` only |
| Sign-off | Schematic benches run at every corner; open items in `signoff/pending` |

## Sign-off

The specification is `signoff/ldo.limits.toml`, an exact copy of the locked one. `signoff/ldo.toml` includes it and lists the cells and the benches. What is not met yet stands in `signoff/pending`, one row an item, with its reason. No release is cut while that list holds a row.

```
signoff run signoff/ldo.toml
signoff sim signoff/ldo.toml loop --schematic --corner ss_cold    # one bench while designing
```

The benches in `benches/` are plain ngspice decks (dc, loop, psrr, tran, dropout, startup, line_step and dropout_exit). Their figures are worked out by `amesize.measure`, which sign-off runs after each deck as the bench's `post` command. `doc/benches.md` describes them, `doc/ldo.md` the regulator, and `reports/ldo_schematic.md` gives its figures on the schematic.

The faults check of `signoff/ldo.toml` plants `tests/faults/half_active_feedback_cap.patch` in a copy and expects `phase_margin_0ma` to fail. How far the fault moves the no-load phase margin at every corner is written by

```
.venv/bin/python -m amesize.verify.fault_margin tests/faults/half_active_feedback_cap.patch --report reports/half_active_feedback_cap.md -j 2
```

Two reports of our own cover what the specification's rows do not show on their own, the DC line regulation at every corner and the output offset of each matched group at tt:

```
.venv/bin/python -m amesize.verify.line_regulation --report reports/line_regulation.md -j 2
.venv/bin/python -m amesize.verify.mismatch_groups --report reports/mismatch_groups.md -j 2
```

`python -m amesize.verify.gate_charge --report reports/gate_charge.md` gives the currents into the pass gate during the load step at the worst points of the load-step rows, and the slew-rate enhancement's current at rest at every corner. `python -m amesize.verify.step_estimate --report reports/step_estimate.md -j 2` is the load-step estimate with an idealised driver on the record's pass array.

## Repository layout

| Path | Contents |
|---|---|
| `amesize/` | The package: `devices/` (ngspice runner and characterisation), `model/` (EKV-style model and its fit), `derive/` (small-signal network and large-signal relations), `sizing/`, `netlist/`, `layout/` with the laygo2 technology in `layout/tech/`, `measure/` (bench figures), `verify/` |
| `benches/` | ngspice testbench decks that sign-off runs |
| `scripts/` | `ldo_op.py`, the operating-point tables of `doc/ldo.md`; `tran_table.py`, the table of the tran bench at every point in `reports/ldo_schematic.md` |
| `designs/` | Sizing records, and the worked points of the derivation report |
| `models/` | `lvt_fit.json`, the fitted device parameters, generated by `amesize fit` |
| `cells/` | Schematic netlists of the signed-off cells, generated from the records |
| `signoff/` | `ldo.toml`, the locked `ldo.limits.toml` and `pending` |
| `tests/` | Unit tests, `cases/` for inputs we write, `fixtures/` for files taken from elsewhere, `faults/` for fault patches |
| `reports/` | Short reports, each naming the run that made it |
| `doc/` | The design review table and design notes |
