# licop

licop is a Python library of SKY130 layout primitives and the blocks of a voltage-domain global-shutter image sensor that are drawn from it: an 8T pixel with two in-pixel MOS sample-and-hold capacitors, a 16-row row-driver column with shared or split supply rails, and the charge pump that boosts the RST and TG high level. Every layout is drawn with klayout.db from the device sizes in its hand-written SPICE schematic in cells/, and every block is signed off on its extracted netlist over corners.

## Use

After a fresh clone, two commands build and check everything.

| command | what it does |
|---|---|
| `make` | builds every layout into build/gds/ (with the sweep cells and their netlists) and runs `signoff run` on every configuration in signoff/ |
| `make check` | runs the pytest suite in tests/ |

On first use both commands create a venv in build/venv with `python3 -m venv` and install licop into it with its test extras. licop is installed again whenever pyproject.toml changes, and build/venv/bin is put first on PATH, so the command benches of signoff run the same Python. `make gds` builds the layouts alone, and `make doc` installs matplotlib (the doc extra) and redraws the plots of the datasheets. `make PYTHON=...` uses another interpreter, which must already hold licop and pytest. `.ci/run` checks the tools and PDK_ROOT, runs `make check` and `make`, and prints signoff/pending and the wall time.

## Tools

The project needs the following tools on the machine. They are not installed by pip.

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction and the specification benches |
| ngspice | benches and the project's own simulations |
| Magic, netgen, KLayout | called by signoff, and Magic also by licop.busres and its tests |
| unshare (util-linux), with the right to make a PID namespace | fixes the seed of ngspice's trnoise, which ngspice takes from its process id (doc/ktc.rst) |
| sky130A under $PDK_ROOT | models, rules and technology files |
| Python 3.11 (python3) | makes build/venv. Outside make, signoff runs the command benches and fault builds with the python3 first on PATH, which must then hold numpy and klayout |
| make | build, sign-off and tests |
| rsync | copies the locked specification into the project |

Only a configuration whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that still fails is listed in signoff/pending, the one list of unbuilt rows, cells and faults.

The row-driver column is drawn and passes DRC, LVS, extraction, split_holds and both merged-rail faults. Its shared_attenuates row stays on signoff/pending with its three recorded attempts and best figure (doc/rowdrv.rst). The row line_settle is pending as well, because the column's 1.5 us reset sample misses it, and so are the three slope-trim rows, because the trim is not built. The rowdrv configuration therefore ends in `SIGNOFF OPEN`. The charge pump is drawn from the primitives (doc/pump.rst) and signed off on its extracted netlist: DRC, LVS, extraction, the boost row, read at the ends of the load phases (pump datasheet, Section 4), the three device-stress rows and both shorted-capacitor faults. Its stretch row vout_window_high has no bench yet. signoff does not fail a stretch row whose figure no run printed, and refuses a pending row under which nothing fails, so the pump configuration ends in `SIGNOFF PASS` and the row stands on signoff/pending as the tool row item:vout_window_high. The pump's circuit and sizing study are in doc/pump_study.rst.

`signoff lock` compares the project with ../shared/lock, the locked specification, so a checkout needs ../shared beside it for that check. The locked files are copied into the project with `rsync -rl --exclude pending ../shared/lock/ .`. The pending list is left out because the project's own copy may drop or narrow the locked rows.

## Layout

The repository holds sources only. The venv, GDS, extraction output and logs go to build/.

| path | content |
|---|---|
| licop/tech.py, licop/draw.py | sky130A layers and rules, klayout.db drawing helpers |
| licop/schematic.py, licop/spice.py | schematic reader, batch ngspice runner |
| licop/junctions.py | junction areas and perimeters measured from a layout, compared with the schematic |
| licop/netlist.py | SPICE subcircuit of a drawn cell, measured from its layout |
| licop/primitives/ | MOS device, MOS capacitor and capacitor pair, series pair (with the matched switch pair), finger arrays, guard ring, photodiode, strap segments, MIM capacitor, poly resistor chain; each drawn in its own ring or ring-less into a block (part.py); kinds.py lists them by kind and size for the command line (`python -m licop.primitives`) |
| licop/sweep.py | sweep cells that hold every size of tests/cases/primitive_sizes.toml |
| licop/blocks/ | one generator per block, NAME.py (pixel.py draws and routes the 8T pixel; rowdriver.py writes the two column schematics and draws the driver row and both columns; pump.py draws the charge pump's strip and MIM array; strip.py holds the device slots, terminal lines and met2 tracks that both share) |
| licop/storage.py | capacitance and leakage of a cell's storage nodes from its extracted netlist |
| licop/s2model.py | RC model of M_S2 conducting between C1 and C2, and its comparison with a transient |
| licop/busres.py | strap segment and pad route resistance (Eqs. (4) and (5) of the attenuation study) from the kit's Magic sheet resistance, and a segment's resistance extracted by Magic; `python -m licop.busres` prints them |
| licop/pump_circuit.py, licop/pump_study.py | the pump's schematic from its sizes; the Optuna sizing study that writes cells/pump_boost.spice and benches/pump_clock.inc (`python -m licop.pump_study`) |
| licop/stress.py | worst gate, drain-to-source and junction voltages of every MOS device of a run, from its netlist and ASCII or binary raw file (doc/stress.rst); benches/pump_stress.py prints them as the post script of the pump benches |
| licop/noise.py | kT/C and thermal densities, trnoise sizing, .noise spectra and the switch-to-resistor netlist edit |
| licop/build.py | builds the GDS of every cell from its schematic |
| cells/ | one SPICE subcircuit per cell, NAME.spice; those of the sweep cells (prim_sweep_KIND) are written by `python -m licop.sweep`, and rowdrv16_shared and rowdrv16_split by `python -m licop.blocks.rowdriver --schematic` |
| benches/ | ngspice decks of the specification rows, and command benches (NAME.py) that run several decks per corner; psc_shared.sp, psc_split.sp and psc_common.inc are written by `python tools/make_psc.py` |
| signoff/ | sign-off configurations NAME.toml, the locked limits and the pending list |
| tests/ | pytest suite, with own inputs in tests/cases and fault patches in tests/faults |
| tools/size_draw.py | random sizes of every primitive through signoff's drc and lvs, a score that gates nothing |
| tools/make_psc.py, tools/shared_study.py | writes the row-driver crosstalk benches; runs the recorded attempts at the shared-rail row on a distributed column |
| doc/ | datasheets, the design review and the scripts that draw their plots |

A block named NAME is therefore spread over cells/NAME.spice, licop/blocks/NAME.py, its decks in benches/, signoff/NAME.toml, its own test inputs in tests/cases/ and its fault patches in tests/faults/.
