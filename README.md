# otter-trim

Gain-adjusted anode preamplifier for position-sensitive SiPM and PMT read-out on SKY130, and the gm/ID sizing
tool (Tcl) that sizes it. The block `anode_preamp` holds its input at its booster's VGS (0.43 to 0.53 V over the
corners on the extracted block, design notes section 4.1), copies the anode current, scales it by a 4-bit code
with G = (8 + code)/16 and sources the result into a charge-division network node. It runs from 1.5 V (1.35 V
low case).

## 1 Set-up and use

Two commands do everything on a fresh machine with the tools below:

| command     | does                                                                                   |
|-------------|----------------------------------------------------------------------------------------|
| `make`      | netlists the schematic, generates the benches, rebuilds the gm/ID tables, draws the layout and runs `signoff run signoff/anode_preamp.toml` |
| `make test` | runs the tcltest suites (`tclsh tests/all.tcl`), which is the project's test command    |

`.ci/run` installs the Debian packages it uses, then runs the same steps, prints acceptance A and B
(`make network-noise`, `make predict`) and prints `signoff/pending`.

The sizing tool has its own targets, listed in the following table.

| command              | does                                                                                   |
|----------------------|----------------------------------------------------------------------------------------|
| `make tables`        | sweeps the five tabled devices (nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, nfet_05v0_nvt, pfet_01v8) at the five process and temperature corners into `build/tables/` (`JOBS` sets the parallel runs, default the core count) |
| `make tables-update` | copies `build/tables/*.tsv` over the committed tables in `sizing/tables/`               |
| `make size SPEC=NAME`| sizes the schematic that `sizing/specs/NAME.tcl` names and writes W, L and nf into it   |
| `make predict`       | acceptance B: the tool's gm, zin, gain and bandwidth beside ngspice and the last sign-off run |
| `make network-noise` | acceptance A: the reference document's network-noise error at 6.6 kohm and 1 kohm      |

Two design probes run on the schematic at one corner (`CORNER`, default tt).

| command                          | does                                                                      |
|----------------------------------|---------------------------------------------------------------------------|
| `make headroom CORNER=NAME`      | each device's VDS against VDSAT from the tables, at rest and at the 20 uA peak |
| `make noise-breakdown CORNER=NAME CODE=N` | each device's integrated input-referred noise, sorted              |

Four studies of revision 3 run outside CI, listed in the following table.

| command                          | does                                                                      |
|----------------------------------|---------------------------------------------------------------------------|
| `tclsh sim/study/servo_loop.tcl` | loop gain of the D1 servo, broken at the gate of XDA, at every corner at rest and at the peak (schematic) |
| `tclsh sim/study/branch_currents.tcl` | drain currents of the main branches and the supply current at every corner, at rest and at the peak (schematic, `-code N`, default 15) |
| `tclsh sim/study/reuse_split.tcl` | noise, PSRR and zin with FL on VDD, split between IN and VDD, and on IN (schematic) |
| `tclsh runner/run.tcl -config sim/study/crossings.toml -netlist PATH -benches zin` | the zin bench at the twelve corner crossings of `sim/study/crossings.limits.toml` |

Characterisation and the datasheet run outside CI, listed in the following table.

| command             | does                                                                                    |
|---------------------|-----------------------------------------------------------------------------------------|
| `make venv`         | installs CACE 2.13.0 and matplotlib from PyPI into `build/venv` (needs python3 with venv) |
| `make characterise` | runs CACE on `cace/anode_preamp.yaml`; every bench that CACE gives no figures for runs through `runner/run.tcl` with plain ngspice at the five corners. Writes `doc/characterisation.rst`, which names the runner of each bench and quotes CACE's summary or its error |
| `make datasheet`    | writes `doc/anode_preamp_datasheet.rst` and its plots in `doc/plots/` from the last sign-off run's `spec/values.csv` and the characterisation figures |

The tool is described in `doc/sizing_tool.rst`.

## 2 Tools

The project needs the following tools on PATH and the sky130A kit in `$PDK_ROOT`.

| tool      | use                                                      |
|-----------|----------------------------------------------------------|
| xschem    | schematics, symbol and testbenches                        |
| ngspice   | simulation with `libs.tech/combined/sky130.lib.spice`     |
| magic     | layout generation (Tcl, the kit's device generators)      |
| netgen, klayout | used by sign-off                                    |
| tclsh 8.6 with tcllib | bench generator, tests, sizing tool           |
| signoff   | the project's sign-off command                            |

`signoff` is the sign-off. It runs DRC (KLayout and Magic), LVS (netgen), RC extraction and the benches at every
corner and judges each figure against `signoff/anode_preamp.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists
every row not yet met and every part of the statement of work not yet built.

## 3 Layout of the repository

The folders are listed in the following table.

| path        | holds                                                                  |
|-------------|------------------------------------------------------------------------|
| `sizing/`   | gm/ID sizing tool, its specs and the committed tables (generated)       |
| `xschem/`   | block schematic and symbol                                             |
| `netlist/`  | LVS netlist written by `make netlist` (generated, committed)            |
| `cace/`     | testbench templates with CACE placeholders, the bench generator, and the control lines that it writes into every deck: the operating-point check against the rails (`op_check.spice`), the crossing on a cubic (`crossing.spice`), Tian's loop probe (`tian.spice`), and the operating-point guesses (`op_guesses.spice`) that the run's first point replaces (`op_prime.spice`) |
| `benches/`  | ngspice decks written by `make benches` (generated, committed), among them `op_check.spice` with the cell's nets, and `loop.tcl`, which places the Tian probe for the loop and mc benches |
| `runner/`   | the plain-ngspice runner that stands in for CACE, and the characterisation report |
| `views/`    | datasheet generator and its plot decks                                  |
| `sim/`      | design probes that are not specification benches, the study's decks (`sim/study/`), and `spice.tcl`, the Tcl library of the limits file's corners, the ngspice raw reader and the ngspice log check |
| `layout/`   | Magic Tcl layout generator                                              |
| `signoff/`  | sign-off configuration, locked limits and `pending`                     |
| `doc/`      | design notes, the design review table, the generated datasheet and characterisation report |
| `tests/`    | tcltest suites, `cases/` written here, `fixtures/` taken from elsewhere |
