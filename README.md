# hedrift

hedrift is an ageing-aware delay calculator for ring-oscillator correlation on sky130. A stress history is turned into a threshold-voltage shift for every transistor, sky130_fd_sc_hd cells are characterised fresh and aged in ngspice with those shifts, and NLDM Liberty is written that OpenSTA and Yosys read. Every number in a written library comes from the project's own ngspice runs on the kit's transistor netlists and device models. No table is copied from a shipped Liberty file, and a run that fails leaves its value missing and stops the build.

## 1. Commands on a fresh machine

The main job installs what hedrift uses, characterises the six cells at all seven corners of corners/built.tcl, runs the gates of the four use cases and runs the sign-off:

    make

The tests install the same packages and run every tcltest file, ending with a line `N passed, N failed`:

    make test

`.ci/run` runs both, writes the libraries afresh with an empty cache, prints the pending list and ends with its own `N passed, N failed` line.

Every ngspice run is cached under the sha256 of its whole deck text in build/cache (or in the folder that HEDRIFT_CACHE names). The tests share that cache and write their own libraries under build/tests/, so after `make build` and the gates they take those runs instead of simulating them again, and `.ci/run` runs the tests after every step that simulates. A run that prints nothing for 300 s is ended by a watchdog and fails with its deck named, which is the one limit set by time.

## 2. Tools

The tools below are used where the machine has them. Nothing of the tools or of the kit is copied into the repository.

| Tool | Use |
|---|---|
| Tcl 8.6 with tcllib | all product code, the command line and the tests |
| ngspice 45 | every simulation, in batch mode with one thread a run |
| OpenSTA (`sta`) | reads every Liberty file written |
| Yosys | reads every Liberty file written |
| Python 3 with numpy and matplotlib | plots only |
| `signoff` | the project's sign-off |
| sky130A in `$PDK_ROOT` | device models (libs.tech/combined), cell SPICE, LEF and the tt Liberty header |

Cell areas come from the kit's LEF, and the units and measurement thresholds from the header of the kit's tt Liberty file. tests/fixtures holds a cut of that Liberty file (one cell) for the reader tests, and no product table is taken from it.

`signoff` is a tool the project needs and does not contain. `signoff run signoff/hedrift.toml` re-simulates the written libraries against ngspice. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every part of the plan not yet built.

No package is substituted: tcllib, numpy and matplotlib are the packages the design names. A three-state or bidirectional pin would get its capacitance with the driver off, but none of the six cells has one, so that rule has nothing to apply to.

## 3. Command line

The commands of `bin/hedrift` built so far are listed below. One table in bin/hedrift gives every command's keys, and it drives the parsing, the usage and `hedrift help`.

| Command | What it does |
|---|---|
| `hedrift grid -corner C -cells {...}` | chooses the index vectors of every timing group over the fresh corner and every aged twin of corners/built.tcl, refining at midpoints and at the thirds of the last interval of each axis, and writes grids/C/CELL.tcl |
| `hedrift characterise -corner C -cells {...}` | measures delay, slew, internal energy, the pin capacitance of each input edge and leakage on the committed grid, validates every timing group on 8 points off the grid, the centres next to its worst midpoint and the output's max_transition and max_capacitance, and writes build/lib/hedrift_C.lib without any group that misses |
| `hedrift gate` | the validation gate: every group in a written library passes, and every group left out stands on signoff/pending |
| `hedrift build` | netlists of every cell at every corner, then `characterise` for every corner of corners/built.tcl, printing decks done of total and cache hits as it goes |
| `hedrift netlists -corner C` | the cell netlists that hedrift and `signoff` both simulate, in build/netlists/C/ |
| `hedrift delay -cell C -arc A-Y -edge rise -dvth_p 0.05 -dvth_n 0.02 -vdd 1.8 -temp 25 -slew 0.1 -load 0.01` | delay and slew of one arc (UC1) in the library's units; `-edge` is the output edge and `-when` selects the side state of a pin with several timing groups |
| `hedrift dcalc` | the calculator against OpenSTA `report_dcalc` on one-instance designs of every cell of every built corner |
| `hedrift map` | a 4-bit adder and parity tree mapped by Yosys with every built library and timed by OpenSTA |
| `hedrift ring -ring rings/ring_mixed.tcl -corner tt_025C_1v80 -dvth_p 0.05 -dvth_n 0.02` | a ring's period or a chain's delays from the tables, fresh and aged, with its Verilog, SPEF, SDF and ngspice views in build/rings/ (UC2) |
| `hedrift ringsim -rings {...} -corner C -dvth_p V -dvth_n V -stress_voltage V -stress_temp C -out F` | transient runs of rings, fresh and aged, with their measured precision, written as a frequency file closed by an `end` line; with `-law` and `-schedule` the stress voltage and temperature come from the schedule, and a differing `-stress_voltage` or `-stress_temp` is refused |
| `hedrift paths` | the timed-path gate: every ring and chain of rings/ at the four CI corners, of the held-out set rings/heldout/ at those and at ss_100C_1v60 fresh and aged and ff_n40C_1v95, and of the fan-out set rings/fanout/ (chains whose every net carries four inputs, driven by a cell) at every built corner, against its transient run within 10% with no list of excused rows, chains timed by OpenSTA both with the walk's SDF and with the Liberty alone, and the ageing shift of each from the tables within 10% of the transient shift |
| `hedrift edge -ring rings/ring_clkinv_8.tcl -corner tt_025C_1v80 -blend 0.15` | the declared input edge of every arc and chain deck, normalised from the ring's own nets, taken `-blend` of the way from a linear ramp to that edge, and written to templates/edge.tcl |
| `hedrift shift -law tests/cases/law_example.txt -schedule {ramp 1.8 2.4}` | the threshold shift of each device type after a stress history |
| `hedrift sense -ring rings/ring_clkinv_8.tcl -corner tt_025C_1v80 -dvth_p 0.05 -dvth_n 0.02` | the apparent added delay per gate at sense supplies of 1.2 V to 1.8 V; it must fall strictly as the supply rises |
| `hedrift project -ring F -corner C -law F -schedule {constant V 125 10000} -voltages {2.0 2.1 2.2 2.3} -nominal 1.8` | the added delay at several stress voltages, fitted as alpha * V^beta and projected to the nominal stress voltage, against a direct run (5%) and the law's gamma (10%) |
| `hedrift inverse -planted fixed -law tests/cases/law_example.txt` | the duty-1 shifts of each type behind ring frequency shifts at 1.4 V (UC3): six planted pairs and one planted by `delvto` alters outside the shared aged path, each within 3 mV, and a pair aged uniformly but labelled duty, which must be refused; `-frequencies FILE` solves a frequency file in its own stress mode and refuses it when the chi-square of its residual is too large or when the other mode fits too with shifts more than 3 mV apart, and `-planted N -seed S` draws N pairs as a score |
| `hedrift derate -law F -schedule {constant 1.8 25 3.15576e7} ?-design F.v -top T -sdc F.sdc?` | one `set_timing_derate -cell_delay -late` line a cell and input edge for a stress age (UC4). Without a design each line covers the whole grid and is checked in OpenSTA against the aged library at every grid point. With a design each cell's window is the range of input slews and loads at its instances, widened to the grid, the derate is the largest of the grid ratios inside it and the instances' own ratios, the file holds the sha256 of the netlist and SDC, and every instance arc and endpoint derated must be at least its aged value. `-check FILE` times a design with a design-window file and fails on another netlist or SDC or on an instance outside its window. An edge above 2.0 gets no line, is named as optimistic and must stand on the list given by `-pending` (doc/derate.rst) |
| `hedrift help ?COMMAND?` | the commands, or the usage of one; every error prints a number (hedrift-001 to hedrift-007, listed in bin/hedrift) |

A `hedrift delay` query selects the library of the corner that holds its state (process, supply, temperature and shifts). Every argument is checked before any simulation starts. Any other state is characterised on demand through the ngspice pool, on the committed grid of the fresh corner with the same process, supply and temperature. Where no committed grid exists, a grid is chosen for the state and kept in build/grids/ under the fresh state's name (state_tt_025C_1v40_p0_n0, for example), so that it can never stand in for a named corner's committed grid. The on-demand library is validated off the grid as a built corner is, with its rows in a CSV file beside it in build/lib/ondemand/, and a group that misses is refused with its measured error. Each on-demand library carries a dependency key, the sha256 of everything its decks and tables depend on (the ngspice version, the kit's model, cell and LEF files, the deck templates and declared edge, the cell list, the grid and the code), and is rebuilt from the cache when the key differs or when the library does not read back. A repeated query runs no simulation. The lookup is bilinear in the two index axes and linear beyond the last index point, as in OpenSTA.

`hedrift shift -law FILE -schedule SPEC` turns a stress history into the shift of each device type with the power law of lib/stress.tcl, whose parameters come only from the law file (tests/cases/law_example.txt is an example). A schedule is `constant V C SECONDS`, `ramp START END ?STEP DWELL C?` (20 mV steps of 10 s at 125 C by default, as in the reference thesis) or `steps {{V C SECONDS} ...}`. Each step's voltage must lie above 0 V and at most 10 V, its temperature above -273.15 C and at most 400 C and its duration above 0 s and at most 1e10 s, and a schedule holds at most 100,000 steps, counted before any step is taken. `delay`, `ring` and `ringsim` take `-law` and `-schedule` in place of `-dvth_p` and `-dvth_n`, with every transistor of a type given its type's shift (duty 1).

Yosys maps the design with `abc -g` over the gate types that the six cells can give (clkinv_8 as NOT, nand3_1 with two pins tied as NAND, a21oi_2 as NOR and AOI3, o211ai_1 as OAI3, mux2i_1 as NMUX, xnor2_1 as XNOR) and a generated techmap onto the cells. `abc -liberty` is not used: its mappers stop or crash without a buffer and a two-input AND-type cell, which none of the six cells is. The test of `abc -liberty` stays in tests/synth.test as a listed miss (tests/misses).

## 4. Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| bin/hedrift | command line |
| lib/ | Tcl package hedrift, one file a stage |
| templates/ | ngspice deck templates, the ngspice start-up file, OpenSTA script templates, and edge.tcl, the declared input edge (generated by `hedrift edge`) |
| cells/sky130_fd_sc_hd.tcl | the six cells: pins, function, one timing group a sensitising side state, ring ties |
| corners/ | one file a corner, and built.tcl |
| grids/ | index vectors per corner, cell and timing group, written by `hedrift grid` |
| rings/ | ring and chain descriptions of the timed-path gate, each closed by an `end` line so that a cut file is refused; rings/inverse/ holds the five-stage rings of the inverse, and rings/inverse/outside/ the ring that takes no part in its fit |
| liberty/ | the committed one-cell samples, written by `hedrift characterise` |
| reports/ | short committed reports, each naming the command that made it |
| plots/ | Python plotting scripts (error histograms of the validation) |
| bench/ | measurement scripts that are not tests: pool balance and rerun cost (balance.tcl), CI step times from a CI log (ci_steps.sh), the stage-model study of the rings (stage_model.tcl, with its own rings in bench/rings/) |
| designs/ | the small design that Yosys maps and OpenSTA times (a 4-bit adder and parity tree) |
| signoff/ | hedrift.toml, the locked hedrift.limits.toml, pending |
| tests/ | tcltest files; cases/ holds inputs the project writes, fixtures/ files from elsewhere, faults/ the planted test bugs (each applies with `git apply --check`); `tclsh tests/all.tcl ?FILE.test ...?` runs them, and a name that matches no file or a run of no test fails; tests/misses lists the self-made cases that fail by their assertion, and a listed case that passes, ends in an error or exists nowhere fails the run |
| doc/ | design review table and datasheet-style documents |
| build/ | everything generated, ignored by git |
