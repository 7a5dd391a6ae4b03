=====================================
hedrift design review: findings table
=====================================

1. Findings of the first review
===============================

The design review of the plan reported eleven findings. Each is listed below with its failing case, its severity, the fix taken into the design and the test or run that covers it in this repository. A finding whose part is not built yet says so, and the part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Seven corners of 25 swept states at 113 points, with a maximum step of slew/40 and reltol 1e-4, cost about 100 min on two workers.
     - high
     - The maximum step is one twentieth of the expected output slew, at most 20 ps, the input ramp's corners are breakpoints, the stop time follows the expected slew, and the grids are chosen once by ``hedrift grid`` and committed with the output slews they measured.
     - tests/step.test (four grid corners and the point at 5 ps and the largest load, against ten times smaller steps and reltol 1e-5, within 0.5%). With the planned 1 ps floor on the step, the clkinv_8 output slew at 5 ps and 0.5 fF missed the finer run by 1.19% (rise) and 0.70% (fall) in tests/step.test on the code of commit 7ec0a34, so the floor was lowered to 0.1 ps at commit 9aede3b and the test passes. The CI time of every step with all seven corners on two cores is in reports/ci_time.txt, written from the log of the run it names.
   * - B2
     - clkinv_8 needs about 22 points an axis to meet a 2% midpoint rule, so whole cells would be dropped although they pass validation.
     - high
     - Refinement target of 3% or 1.2 ps (60% of the bound), at most 4 passes and 20 points an axis, index vectors per timing group. A part is left out only when it misses validation.
     - The grid files in grids/ record the passes and the worst midpoint miss of every group (clkinv_8 at tt_025C_1v80: 10 slews and 13 loads after 2 passes). tests/grid.test covers the miss and split rules. Since the step check of section 4, every group of the four fresh corners meets the target and none reaches the 20-point limit. The validation gate (``hedrift gate`` in CI, tests/validate.test) found every group of the six cells within the bound at all seven corners (reports/validation_*.txt), so no cell was left out.
   * - B3
     - The stress-voltage fault changes every ring deck, so its copy reruns about 70 ring runs.
     - high
     - The fault's command runs one ring fresh and at three stress voltages.
     - The fault's command, tests/projection.test, runs ring_three fresh and at three stress voltages (4 runs); ``[[fault]]`` stress_as_sense in signoff/hedrift.toml (section 6).
   * - B4
     - With two rings a 3 mV miss moves the frequencies by 0.037%, so the playback tolerance accepts answers 4 mV to 25 mV off.
     - medium
     - Three rings, Newton polish on direct runs, measured and propagated frequency precision, refusal above 1.5 mV.
     - ``make inverse`` in CI (six planted pairs within 3 mV, each played back within the smallest singular value of its Jacobian times 1 mV); tests/inverse.test: inverse-uncertainty-past, inverse-uncertainty-inside, inverse-alike, inverse-condition-limit, inverse-playback-bound.
   * - B5
     - The inverse run count was undercounted and its sense supply unstated.
     - medium
     - Sense supply 1.4 V by default and the counts restated.
     - ``make inverse`` runs the 48 table runs, the six planted measurements with one fresh run a ring, their Newton steps and playbacks at 1.4 V; its time is in reports/ci_time.txt.
   * - D1
     - Derates written by output edge are applied by OpenSTA by input edge, so the aged rise delay of nand3_1 comes out about 5% low.
     - high
     - One derate per cell and input edge, the largest ratio over the output edges that edge produces.
     - tests/derate.test: derate-edges, derate-negative-unate, derate-positive-unate, derate-non-unate, derate-largest-first-arc, derate-largest-second-arc, derate-sta-check-clkinv and derate-sta-check-left-out (OpenSTA's derated delay at every grid point against the aged library). ``make derate`` in CI runs the same check on three stress ages (doc/derate.rst, section 3); edges above OpenSTA's 2.0 are left out (section 8).
   * - D2
     - Fresh and aged grids differ, so ratios need interpolation that may miss by 2%.
     - medium
     - Aged corners use the index vectors of the fresh corner; ratios only at shared simulated points.
     - The aged corner files name the fresh grid (corners/tt_025C_1v80_aged_p50_n20.tcl), so both libraries share their index vectors. tests/derate.test: derate-index-differs refuses tables on other indices, and derate-recompute finds three values from the built Liberty text equal to the file's to 4 digits.
   * - D3
     - a21oi_2 B1 fall at 1.5 ns slew has delays of -45.6 ps to +2.3 ps, so a ratio of 2.3 appears.
     - medium
     - Ratios only where the fresh delay is at least 5 ps, with the excluded region stated.
     - tests/derate.test: derate-floor-points (-45.6, 2.3 and 4.9 ps excluded, 5.0 and 5.1 ps kept), derate-floor-value, derate-file-lines.
   * - F3
     - The stress-as-sense fault had no place to live, and in the projection it errs by only 1.8%.
     - high
     - Stress voltage and sense supply are separate everywhere; one function writes the supply into a ring deck; beta gated against gamma.
     - ``make project`` in CI; tests/ringsim.test (the supply line is the only one that changes with the sense supply); ``[[fault]]`` stress_as_sense (section 6).
   * - L4
     - Duty policy on a nand3_1 ring under the ramp computes 0/0 at step 2.
     - medium
     - The state is the effective time; a duty or prefactor of 0 leaves the shift unchanged.
     - tests/stress.test: stress-ramp-duty0-from-zero, stress-ramp-duty0-from-shift, stress-zero-prefactor and stress-ramp-hand-duty1 (two ramp steps by hand).
   * - R1
     - The committed samples hold clkinv_8 alone while the built library holds every cell, so the rebuilt check fails.
     - medium
     - ``hedrift characterise`` also writes the one-cell twins into build/liberty/ under the committed names.
     - ``signoff run`` rebuilt check (liberty/\*.lib against build/liberty/\*.lib).

2. Cases of the second review
=============================

A second reading of the plan reported three cases. The first two concern the inverse, and their rules are built into it: the duty policy of tests/duty.test in the response tables, the Newton runs and the planted cases of ``make inverse``, and the stated uncertainty, a required field of the frequency file (tests/ringsim.test) that tests/inverse.test refuses when it is large (inverse-uncertainty-past). The third was built into the calculator.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - Case
     - Failing case
     - Status
     - Rule for the part
   * - 6.1
     - The inverse fits one PMOS and one NMOS shift to all rings, but a stressed o211ai_1 ring holds PMOS at duty 0.5 and duty 1, so shifts differ by 3.2 mV between transistors of one type.
     - built
     - The inverse solves for the duty-1 shift of each type and scales every transistor by its duty to the power n in the response tables and the Newton runs. The frequency file records the stress mode, and planted cases use the duty policy.
   * - 6.2
     - The propagated uncertainty holds only the simulator's numerical precision, so measured frequencies that repeat to 0.1% are accepted with about 0.5 mV. The case first gave about 10 mV for 0.1%, which is not so: with the three rings of the time, 0.1% on each frequency propagates to 1.9 to 2.1 mV (third design review, finding V1), and with the seven-ring base set to at most 1.46 mV (reports/inverse_study.txt, run at commit 9292218).
     - built
     - The frequency file holds a required relative uncertainty of each measured frequency. The relative shift of a ring carries it for the fresh and the aged frequency, in quadrature with the numerical precision of the table's runs and of the file's own runs, before it is propagated. A set whose propagated uncertainty exceeds 1.5 mV is refused.
   * - 6.3
     - ``hedrift delay -arc A-Y -edge rise`` on xnor2_1 matches two timing groups and can not tell output from input edge.
     - fixed
     - ``-edge`` is the output edge, ``-when`` selects the side state, and the command fails, listing the states, when more than one timing group matches. tests/calculator.test covers it (calculator-non-unate-needs-when, calculator-non-unate-when, calculator-edge).

3. Cases of the third review (repair)
=====================================

A third review tried bad inputs and a failing machine on a clone of commit e0416b5 and read the code for holes in its own checks. Each case below was repaired, and the test named beside it fails on that commit and passes after the repair. Severity is high where a wrong number came out with exit status 0.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A stand-in ngspice prints its whole output and is then ended by SIGTERM, and the result is cached.
     - high
     - A run counts only when ngspice exits by itself with status 0 and its last line is its own closing line (``ngspice-45 done``). Otherwise the deck is kept in build/runs/failed/ and nothing is cached.
     - tests/pool.test: pool-killed-after-close, pool-no-closing-line, pool-closing-line (stand-in in tests/cases/standin/)
   * - A stand-in ngspice is killed inside its last value (``w_f_10_12 = 2.11``), and a rise_power of -103.4 reaches the library.
     - high
     - As above.
     - tests/pool.test: pool-cut-value
   * - A cache entry with one value changed, made 100 times larger, or cut inside its last value is served.
     - high
     - A cache entry holds the measured lines under a header with their CRC-32 and length, checked on every read. A mismatch is reported and the deck is simulated again.
     - tests/pool.test: pool-cache-changed-value, pool-cache-hundredfold, pool-cache-cut, pool-cache-no-header, pool-cache-round-trip
   * - SIGTERM while a Liberty file is written leaves half a library, and an on-demand library in that state fails every later query.
     - high
     - Every file hedrift writes goes to a temporary name in its folder and is renamed. An on-demand library that does not read back is rebuilt once from the cache.
     - tests/calculator.test: calculator-ondemand-cut, calculator-ondemand-cut-rows
   * - Two ``hedrift characterise`` runs in one build folder delete each other's decks, and the one left waits for ever.
     - high
     - Run folders are build/runs/processPID/workerN. An error inside the pool's event handler ends the run with that error.
     - tests/pool.test: pool-two-processes, pool-handler-error
   * - ``-vdd 0x1``, a law line ``pmos A 0x10`` and ``pmos tref 0125`` are read as 1 V, 16 V and octal 85 C.
     - high
     - One decimal reader (``::hedrift::is_number``, ``number``, ``count``) for every number read from a file, an option or a log.
     - tests/stress.test: stress-law-hex, stress-law-octal, stress-shift-hex-octal; tests/calculator.test: calculator-hex-vdd, calculator-hex-slew; tests/corner.test: corner-decimal-only, corner-supply-hex
   * - A law file cut inside its last line (``nmos tref 12``) is accepted and gives 0.120 V instead of 0.0238 V.
     - high
     - A law file ends with the line ``end``, and only blank lines may follow it.
     - tests/stress.test: stress-law-cut, stress-law-no-end, stress-law-after-end
   * - ``-temp -300`` ends in an ngspice step error, and a corner file with ``vdd -1.8`` caches a leakage result.
     - medium
     - A temperature at or below -273.15 C and a supply at or below 0 V are refused before any run (``::hedrift::conditions``).
     - tests/corner.test: corner-supply-zero, corner-supply-negative, corner-temperature-absolute, corner-conditions-limits; tests/calculator.test: calculator-cold-temperature, calculator-command-temperature
   * - A copy of tt_025C_1v80.tcl named tt_025C_1v40 writes a 1.8 V library as hedrift_tt_025C_1v40.lib.
     - high
     - A corner file's name line equals its file name, and its process, supply, temperature and shifts agree with the name.
     - tests/corner.test: corner-name-line, corner-name-supply, corner-name-temperature, corner-name-process, corner-name-shifts, corner-name-form
   * - A grid file with ``0.03x2954`` in index_2 gives a stack trace, and two swapped index values are found after 22 s of simulation.
     - medium
     - Grid files are checked when read, and every error names the file, the group and the key. An error that is not hedrift's own prints one line and leaves the trace in build/hedrift-error.log.
     - tests/grid.test: the grid-file tests on tests/cases/grid_*.tcl and grid-file-before-simulation; tests/calculator.test: calculator-command-internal-error
   * - ``hedrift delay -edge sideways`` is refused after 23 s of simulation.
     - low
     - Every argument of ``hedrift delay`` is checked before any run, and every command refuses unknown, repeated and incomplete options.
     - tests/calculator.test: calculator-edge-before-run, calculator-when-needed, calculator-when-unknown, calculator-command-edge, calculator-command-twice, calculator-command-missing-value
   * - xnor2_1 with 3 of its 4 timing groups deleted and no pending row passes ``hedrift gate``.
     - high
     - The gate checks that every group of every built cell is in the library with its four tables or on signoff/pending by name.
     - tests/validate.test: validate-5.1 to validate-5.6
   * - An on-demand library is never validated off the grid.
     - high
     - An on-demand library is validated as a built corner is before its first answer, and a group that misses is refused with its measured error.
     - tests/calculator.test: calculator-ondemand-validated, calculator-miss-not-served, calculator-miss-others-served
   * - ``tclsh tests/all.tcl nosuch.test`` ends with "0 passed, 0 failed" and exit status 0.
     - medium
     - A name that matches no test file, and a run of no test, count as failures.
     - tests/runner.test: runner-no-such-file, runner-one-missing. A run of no test has no test of its own: it would need an empty test file among the real ones.
   * - A 1.4 V query writes its on-demand grid to build/grids/ under tt_025C_1v40, which a later ``hedrift characterise -corner tt_025C_1v40`` would take.
     - high
     - A named corner reads committed grids only. An on-demand grid is named by its fresh state (state_tt_025C_1v40_p0_n0) and kept in build/grids/.
     - tests/calculator.test: calculator-grid-named-corner, calculator-grid-state, calculator-grid-name

The review also listed checks that the project's own rules ask for and that were missing. They were added as follows: a case just past each limit of lib/stress.tcl (tests/stress.test), of the Liberty writer (tests/liberty.test, liberty-4.1 to liberty-4.40 and liberty-5.1), of the report_dcalc comparison at 0.1% and 0.01 ps (tests/sta.test, sta-6.1 and sta-6.2), of the grid split threshold (tests/grid.test), of the validation margin, point count and seed (tests/validate.test, validate-6.1 to validate-6.4) and of the worker count (tests/pool.test, pool-worker-count); unequal values in both orders at every pick of lib/characterise.tcl, lib/grid.tcl (tests/states.test, tests/grid.test), lib/validate.tcl, lib/sta.tcl and lib/synth.tcl (validate-2.7, sta-6.3, synth-1.3, synth-1.4, synth-1.6); and garbled inputs for corner files, grid files, command options, deck templates, model files, kit headers, LEF and plots/histogram.py (tests/corner.test, tests/grid.test, tests/calculator.test, tests/step.test, tests/netlist.test, tests/kit.test, tests/nldm.test, validate-7.1).

4. Findings of the corner work
==============================

Building the five remaining corners brought up the findings below. Each has the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The grids of mux2i_1 S with A0=1 and of xnor2_1 A with B=1 and B with A=1 stopped at 20 points an axis with midpoint misses of 2.40 to 2.97 times the target at tt_025C_1v80 (the grid files of grids/ as committed at 1494d0b). A point first simulated with the generous guess of its output slew (0.36 ns for a 0.72 ns input) got a step set from that guess, and its output slew came out 12% high on the grid of commit e0416b5 (the note of tests/jobs.test, jobs-step-xnor), so the tables held scattered high points that no refinement could meet.
     - high
     - Every point whose maximum step was more than 1.25 times the step of its measured output slew is simulated again with that slew as the expected one, for at most three rounds (``characterise::run_jobs``). With it, ``hedrift grid`` met the target for every group of the four fresh corners, and no grid reaches the 20-point limit.
     - tests/jobs.test: jobs-step-xnor (the point above, within 0.5% of runs at 2 to 10 times finer steps), jobs-slack-limit, jobs-step-again, jobs-step-unsettled. The grid runs of grids/ (each file names its command).
   * - Eight Halton points can miss a local bend of a table.
     - medium
     - Validation also simulates the centres of the grid cells next to each group's worst midpoint (worst_at in the grid file), and the report gives their worst error apart.
     - tests/validate.test: validate-8.1 to validate-8.4, validate-2.9
   * - One 800-point deck set the wall time of xnor2_1, and clkinv_8, one deck, ran on one worker.
     - medium
     - Arc jobs are cut into decks of at most 60 points, and the decks go to the pool longest first.
     - tests/jobs.test: jobs-cut-sizes, jobs-cut-limit, jobs-merge, jobs-longest-first. bench/balance.tcl measures the balance (reports/benchmark_tt_025C_1v80.txt).
   * - ``deck::setting`` hashed 14 model files and rebuilt the wrapper text for every deck.
     - low
     - Each file is hashed once a run (again when its size or time of change moves), and the wrappers are made once a run.
     - bench/balance.tcl (deck::setting time a call, 0.0071 s for an aged nand3_1 at commit 04b1afe, reports/benchmark_tt_025C_1v80.txt); tests/pool.test: pool-sha256-file-change, pool-include-change-misses
   * - A deck of nand3_1 at tt_025C_1v80 failed with "Timestep too small" at exactly the stop time of one point, after every measurement of that point was taken: the last step rounded to nothing.
     - medium
     - A deck that fails only so is simulated again with every stop time moved by 1e-5, at most twice; its values come from that complete run, and any other failure stands.
     - tests/jobs.test: jobs-nudge-once, jobs-nudge-limit, jobs-nudge-other
   * - A corner ran for three to four minutes without a line.
     - low
     - The pool prints the decks to run and the cache hits, and a line at each fifth of a call of ten decks or more.
     - tests/pool.test: pool-progress-lines, pool-progress-quiet

5. Findings of the ring work
============================

Building rings and chains brought up the findings below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The mux2i_1 ring's period from the tables was 10.08% over its transient run at tt_025C_1v80 and 10.46% aged (the run of ``.ci/run`` at commit e94151c, reports/paths.txt as committed at a3e35f4). The A0 table holds the larger value of its two side states at every point, and the ring ties the faster one (A1=0).
     - medium
     - One timing group a side state (section 10). rings/misses is gone, and no list excuses a ring.
     - ``hedrift paths`` in CI (-0.22% and -0.19% in the run at commit be7796a); tests/ring.test: ring-side-state-group
   * - A ring gate run at a coarser step than the base run of ``hedrift ringsim`` can move a ring near the bound across it, and the mux2i_1 ring stood at +10.08% in the run at commit e94151c. A run at twice the maximum step, made outside CI with no report committed, passed that ring.
     - medium
     - The gate uses the base run of ``hedrift ringsim``, whose precision ``ringsim`` measures against a run at half the step and a run from the second start state, never a coarser run.
     - tests/ringsim.test: ringsim-deck-times
   * - OpenSTA dropped a wire capacitance placed on a SPEF node named after the net (warning 1656), and left it out of the load without a warning when it sat on the driver pin alone.
     - medium
     - Each SPEF net joins its driver and load pins by a zero-ohm resistor, and the check fails on any driver that OpenSTA reports unannotated.
     - tests/ring.test (the OpenSTA read-back tests)
   * - Two on-demand libraries of one state carry the same library name, and OpenSTA warns (1140) when it reads both.
     - low
     - Each on-demand library is named after its state and cell. The ring check also gives OpenSTA copies renamed after their files, the values unchanged.
     - tests/liberty.test: liberty-6.1, liberty-6.2; tests/calculator.test: calculator-ondemand-library-name; tests/ring.test (the renamed-copy test)
   * - A ring period from the tables was slow, because the cell table, the validation rows and the library checks were read again for every stage. With the cell table still read for every lookup, it took 20.1 ms and a lookup 49.4 us (``tclsh bench/lookup.tcl tt_025C_1v80`` at commit deb8d68, reports/benchmark_lookup.txt as committed at 9ca6077).
     - low
     - Each is read once a run and again only when its file changes. A ring period then took 3.5 ms and a lookup 25.7 us (the same benchmark at commit 9ca6077, reports/benchmark_lookup.txt).
     - bench/lookup.tcl (reports/benchmark_lookup.txt)

6. Findings of the sense and projection work
============================================

Building the sense sweep and the projection brought up the findings below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The design expects the stress-as-sense fault to move beta by about 2. With the fault as planted (the aged decks at the stress voltage, the fresh deck at the sense supply) the added delays turn negative and the fit refuses them, so beta is never formed.
     - low
     - The fault is caught either way. Its command, tests/projection.test, prints "projection missed" on a refused fit and on a beta outside the gate.
     - ``[[fault]]`` stress_as_sense in signoff/hedrift.toml
   * - The alpha-power hand check misses its factor of 1.5 with the aged corners' shifts (50 mV PMOS, 20 mV NMOS). The measured ratio was 1.51 times the estimate in a run of tests/handsense.test at commit 7910515.
     - low
     - None: the estimate takes one mean threshold for two types. The case stands in tests/misses, and a case with equal shifts, added after it missed, passes at 1.27 in the same run.
     - tests/handsense.test: handsense-ratio-p50-n20 (listed miss), handsense-ratio-equal
   * - A ring run stops at 1.25 times the expected time of its last measured crossing, so an expected period too short leaves the period unmeasured and fails the run.
     - medium
     - The sweep scales the tables' period by an alpha-power law with a steep exponent, which overestimates at every supply of the sweep, and the projection takes the tables' period at the sense supply.
     - tests/sense.test

7. Findings of the inverse work
===============================

Building the inverse brought up the findings below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At the ring runs' own maximum step (one twentieth of the stage delay) the o211ai_1 ring's measured precision set most of the propagated uncertainty, so the base set was refused.
     - high
     - The inverse and its frequency files run at half that step (``step_share`` 0.025, ``hedrift ringsim -step_share 0.025``), where the propagated uncertainty of every planted pair was 0.43 mV to 0.65 mV in the run of ``.ci/run`` at commit daa32f8.
     - ``make inverse``; a frequency file made at the ring runs' own step is refused at 1.51 mV (``hedrift ringsim`` and ``hedrift inverse -frequencies``, outside CI at commit c7f2a7f)
   * - The planted measurements come from the same simulator and deck settings as the tables and the Newton runs, so the recovery is exact to a few uV and does not test a model error.
     - medium
     - None within this issue: the stated uncertainty of the frequency file carries the measurement's own error, and a ring outside the fit (a21oi_2) is predicted from the recovered shifts within its propagated uncertainty.
     - ``make inverse`` (the a21oi_2 prediction)

8. Findings of the derate work
==============================

Building the derates brought up the finding below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One derate a cell and input edge takes its largest ratio at slow input slews and small loads, where the fresh delay is 6 ps to 48 ps and the aged delay is 5 ps to 24 ps longer (``make derate`` in the run of ``.ci/run`` at commit 5c4eea4, reports/derate.txt). With tests/cases/law_example.txt at tt_025C_1v80, in that run, one year at 1.8 V and 25 C gives nand3_1 a rising-input derate of 2.208, ten years gives 3.050, and the ramp from 1.8 V to 2.4 V gives 2.360. OpenSTA warns (469) of any derate above 2.0, and a derate that serves the slow-slew points makes the large delays up to 1.5 ns too long.
     - high
     - A cell input edge whose derate exceeds 2.0 gets no line, is named in the file's comment, and stands on signoff/pending by name with its derate (eight edges over the three ages in the run at commit 5c4eea4, twelve on signoff/pending since commit 0b8af6d). The floor of 5 ps is the design's (D3) and is not changed. A floor that follows the size of the shift, or derates limited to the slews a design uses, is left to a change of the design.
     - tests/derate.test: derate-left-out-limit, derate-file-left-out, derate-sta-read-above-two, derate-sta-check-left-out, derate-pending-\*; derate-sta-check (all grid points of clkinv_8 and nand3_1 at p50_n20) was a listed miss while nand3_1 rise was left out at 2.023 (tests/misses as committed at 26c65d1), and left the list with the declared input edge (section 11). ``make derate`` in CI; hedrift derate, sections 4 to 6.

9. Findings of the third design review
======================================

The third design review of the plan reported five findings on the ring side, the inverse, the derates, the budget and the later releases. Each is listed below with the state of its fix in this repository. A finding whose part is not built yet stands on signoff/pending under the row named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 29 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Three rings leave one degree of freedom, so a file aged uniformly but labelled with the duty policy passes a chi-square test with NMOS errors of 3.4 to 8.2 mV, and at 0.1% on each frequency every file is refused at 1.9 to 2.2 mV.
     - high
     - A base set of seven rings chosen by a study of twelve candidates (reports/inverse_study.txt, run at commit 9292218), which keeps the propagated uncertainty within 1.46 mV at 0.1% on each frequency, and each file also solved in the other stress mode and refused when both fit and differ by more than 3 mV (design section 11). The chi-square test of the seven rings catches mode errors from 7.21 mV up at 0.1%, not every error of 3 mV, which no subset of the candidates reaches; that goal stands on signoff/pending as goal:inverse-mode-residual.
     - ``make inverse`` in CI: the mode-error pair (45/75 mV aged uniform, labelled duty, 0.1% on each frequency) refused by the chi-square test (24.19 against 11.07 in the run at commit cdc777f, outside CI); tests/inverse.test: inverse-file-mislabelled
   * - V2
     - A design-window derate file used later with a 1.5 ns input into nand3_1 gives 13.9 ps against an aged 21.3 ps, with no warning.
     - high
     - Each cell's window is the range of its instances' input slews and loads in the aged and the fresh run, widened to the enclosing grid intervals. The derate is the largest of the grid ratios inside the window (5 ps floor) and of the instances' own ratios, aged over fresh arc delay, each at its own slews. The file holds the sha256 of the netlist and SDC, and ``hedrift derate -check`` fails on another netlist, top or SDC and names any instance outside its window. A cell without instances gets its whole-grid line, or a pending row above 2.0. Every instance arc and every endpoint derated must be at least its aged value, with no OpenSTA warning, and a left-out edge is named as optimistic in the file, the report, the command's last lines and its pending row (design section 12).
     - ``make derate`` in CI (the design form at 10 years with ``-check``); tests/derate.test: derate-window-slew-inside, derate-window-slew-outside-high, derate-window-slew-outside-low, derate-window-load-inside, derate-window-load-outside, derate-window-problems-outside, derate-check-netlist-differs, derate-check-sdc-differs (a 1.5 ns input), derate-check-top-differs, derate-check-outside, derate-pick-instance, derate-gate-short (0.001 ps short), derate-design-short, derate-design-unused, derate-design-hand-derate, derate-design-hand-path
   * - V3 (A)
     - The locked sg13g2 limits file fails ``signoff lock`` in every CI run until the project holds a copy.
     - high
     - signoff/hedrift_sg13g2.limits.toml is copied from the lock, unchanged, in commit 2952bfe.
     - ``signoff lock``, the second step of .ci/run
   * - V3 (B)
     - sg13g2 wrappers written as on sky130 put ``-dvth`` on the PMOS, although PSP's ``delvto`` already raises the threshold magnitude of both types, and BSIM4's ``mulu0`` has no PSP counterpart by that name.
     - high
     - A kit description with each type's sign and parameter names, and a one-transistor sign run per kit and type at the start of every build (design section 15.4). Not built yet.
     - signoff/pending: plan:sg13g2
   * - V4
     - The budget rows summed wrongly, and one group a side state raises the sweeps of a corner from 21 to 27.
     - medium
     - Each issue records every CI step's time on two cores. make test takes the runs of the build and of every simulating step from one shared deck cache, and .ci/run runs it after them: it took 421 s in the run of ``.ci/run`` at commit 50af07a and 149 s in the run at 1a0c631 (two cores, the other cores partly busy), where the whole run took 2,200 s with the seven-ring inverse (671 s) and the design-window derates (171 s). In the run at 996fdf3 (reports/ci_time.txt) it took 259 s, with every test file slower by a similar factor, pure Tcl ones too, while the machine's other cores were busy.
     - reports/ci_time.txt, written from the log of the run it names
   * - V5
     - With receiver capacitances used only by the ring walk, OpenSTA and the walk load a clkinv_8 stage differently, and a chain driven by a linear ramp adds a further 10%.
     - high
     - Receiver capacitance per timing group and a run that settles whether OpenSTA's ``ccs_ceff`` uses it, with transient chains driven by the declared edge (design sections 6.2 and 9). Built (section 11). OpenSTA 3.1.0 does not use the receiver tables with NLDM delay tables, and the study of section 11 found the pin capacitance the better load for the ring walk, so the walk and OpenSTA load a stage alike. Chains are timed by OpenSTA with the walk's SDF, and OpenSTA without the SDF is reported beside them.
     - the timed-path gate on chains (``hedrift paths`` in CI); tests/receiver.test: receiver-sta-two-stage (a clkinv_8 into a clkinv_8, OpenSTA's driver delay against the calculator at the receiving pin's capacitance, under both delay calculators and with the receiver tables scaled); tests/ringsim.test: ringsim-chain-edge

10. Findings of the side-state work
===================================

Splitting the multi-state pins into one timing group a side state brought up the findings below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A group sensitised by several side states (a21oi_2 B1, o211ai_1 B1 and C1, mux2i_1 A0 and A1) held the largest value of its states at every point, so the mux2i_1 ring, which ties the faster state, was timed 10.08% over its transient run (the run at commit e94151c), and a state swept alone gave transition and power tables that were not the largest (case:state-sweep-tables on signoff/pending).
     - high
     - Each side state has a timing group of its own with a ``when`` and an ``sdf_cond`` that fix every side input, and the cell loader checks both against the state. The ring walk, the chain path and the SDF take the group of the tied state, and a ``hedrift delay`` query of such a pin without ``-when`` fails, listing the states. The grids of the new groups were chosen by ``hedrift grid``. case:state-sweep-tables is closed.
     - tests/states.test (states-every-state-grouped, states-check-*); tests/calculator.test: calculator-side-state-needs-when, calculator-side-state-when; tests/grid.test: grid-state-*; tests/ring.test: ring-side-state-group; ``hedrift paths`` in CI
   * - rings/misses excused two rows of the timed-path gate, an accuracy gate, and the gate ran on fewer corners without a word when a CI corner was missing from corners/built.tcl.
     - high
     - The list is gone and any row outside 10% fails CI. A CI corner missing from corners/built.tcl fails the gate.
     - tests/paths.test: paths-judge-over, paths-judge-under, paths-judge-mixed, paths-judge-every-miss, paths-ci-corners, paths-ci-corner-missing, paths-ci-corners-garbled
   * - With eight groups, o211ai_1 weighs 2,112 of 7,252 entries of the ss_100C_1v60 kit comparison at a median of 30.2% (the kit's single B1 and C1 tables against each side state), and the corner's kit median rose from 23.66% (commit 17810a3) to 25.36%, over its 25% bound (``signoff run`` on the seven-corner build of the tree of commit cab218b).
     - high
     - o211ai_1 is left out of the ss_100C_1v60 library and stands on signoff/pending by name with its measured error, as the rule for a model that misses says. The corner's median without it was 23.65% in the run of ``.ci/run`` at commit be7796a. No bound was changed.
     - ``signoff run`` in CI (reference and liberty checks)
   * - With the side states split, faster states have smaller fresh delays at slow input slews, so more cell input edges take a derate above 2.0: a21oi_2 and o211ai_1 rise at one year (2.60 and 2.21), mux2i_1 rise at ten years (2.39), in the derate rows of signoff/pending as committed at cab218b.
     - medium
     - The edges stand on signoff/pending by name with their derates (13 rows over the three ages of ``make derate`` at commit cab218b). The design-window derates of the design's section 12 are not built yet (plan:derate-design-window).
     - ``make derate`` in CI (the pending check of ``hedrift derate -pending``)
   * - The tables' ageing shift of the clkinv_8 and nand3_1 rings was 9% to 11% short of the transient shift (ring_clkinv_8 -11.35% at 1.8 V), while the mixed rings (ring_mixed, ring_mixed_5, ring_mixed_9, ring_mixed_13 and ring_wire_7) were within 2.8%, in the run of ``.ci/run`` at commit be7796a.
     - medium
     - Reported by ``hedrift paths`` and not gated in this step. The stage model fitted to rings (plan:driver-waveform, plan:receiver-capacitance) addresses it.
     - reports/paths.txt; hedrift rings and chains, section 3

11. Findings of the stage-model work
====================================

Fitting the stage model to the rings brought up the findings below. The study is that of the rings and chains datasheet (hedrift rings and chains), section 4.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With a linear input ramp and the pin capacitance as the load, the one-cell rings of clkinv_8 and nand3_1 ran 3% to 9% short of their transient runs and their tables' ageing shifts 9% to 11% short (run at commit be7796a).
     - medium
     - Every arc deck, the chains' transient runs and ``signoff``'s arcs check drive the declared edge of templates/edge.tcl, 0.15 of the way from a linear ramp to the mean edge of the nets of ring_clkinv_8 (``hedrift edge -blend 0.15``), the blend that brought the CI rings closest in a pass of the study made before its script was committed (commit 0b8af6d), which the committed study at f38f006 confirms. The load stays the pin capacitance.
     - ``hedrift paths`` in CI; ``signoff run`` (arcs with ``[models] waveform``); tests/edge.test: edge-signoff-waveform, edge-arc-deck; tests/ringsim.test: ringsim-chain-edge
   * - The ring net's own edge (blend 1) made every CI ring 4.6% to 13.6% slow with the pin load (the study at commit f38f006, reports/stage_model.txt). With the receiver capacitance before the input threshold as the load it brought the clkinv_8 ring within 2.3% but left the rings of the larger cells 2.9% to 6.8% slow and the ageing shifts up to 20% off, because each stage's real input edge follows its own driver, and one library edge serves every driver.
     - medium
     - None in this step beyond the fitted blend. A driver-dependent input edge would need another table axis. The unmet goal of 3% a figure and 5% a shift stands on signoff/pending as goal:ring-stage.
     - bench/stage_model.tcl (reports/stage_model.txt)
   * - OpenSTA 3.1.0 ignores the timing groups' receiver capacitance tables with NLDM delay tables, under its default and its ``ccs_ceff`` delay calculators, and ``report_dcalc`` under ``ccs_ceff`` ends it with a segmentation fault on these libraries.
     - medium
     - The ring walk loads a stage with the pin capacitance, as OpenSTA does, so one Liberty gives one answer. The project's OpenSTA runs keep the default delay calculator. The receiver tables are written and tested, for tools that use them.
     - tests/receiver.test: receiver-sta-two-stage (delays read by ``report_checks``), receiver-sta-dcalc-ccs-crash (the segmentation fault under ``ccs_ceff`` and a report under the default calculator)
   * - Measuring each share of a ring net's edge by counting that level's own crossings took a Miller dip near a rail for an edge, and the 99% crossing came before the 98% one.
     - low
     - Every share is measured as the last crossing before, or the first after, the 50% crossing of the counted edge.
     - tests/edge.test: edge-measures, edge-normalise-order
   * - A net of ring_mixed (the xnor2_1 output) never reaches 98% of the supply before its next edge, so a mixed ring gives no whole edge to normalise.
     - low
     - The declared edge comes from ring_clkinv_8, whose nets reach both rails.
     - ``hedrift edge`` fails with the missing measurement
   * - With the declared edge the kit medians moved from 11.48% and 10.83% (tt_025C_1v80 and ff_n40C_1v95, the run of ``.ci/run`` at commit be7796a) and 25.36% (ss_100C_1v60 with o211ai_1, ``signoff run`` on the build of the tree of commit cab218b) to 10.97%, 24.79% and 11.09% (the run of ``.ci/run`` at commit 0b8af6d), so o211ai_1 meets the ss bound again.
     - low
     - o211ai_1 is back in the ss_100C_1v60 library and its pending row is gone.
     - ``signoff run`` in CI (reference)
   * - With the declared edge, nand3_1 rise at the aged corner (p50_n20) takes a derate below 2.0 and stays in the file, while xnor2_1 rise at 2.065 is left out (2.0646 in tests/derate.test, derate-sta-check-left-out, since commit 0b8af6d), and the derate rows of ``make derate`` change to 12.
     - low
     - tests/derate.test follows the new values (derate-sta-check-left-out on xnor2_1), derate-sta-check passes and leaves tests/misses, and signoff/pending holds the 12 rows.
     - ``make derate`` in CI; tests/derate.test

12. Cases of the repair of misses and bad inputs
================================================

A reading of main at commit 26c65d1 and a probe of bad inputs found the cases below, each listed with its fix and the test that covers it. Each test fails on the code before the repair, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A listed test miss that now crashes still counted as a listed miss, and one that passes or no longer exists went unreported.
     - high
     - A listed case that passes, ends in an error or exists in no test file fails the run; a misses line without its reason fails it too. tests/misses lost derate-sta-check, which passes since the declared input edge.
     - tests/runner.test: runner-miss-result, runner-miss-passed, runner-miss-error, runner-miss-nowhere, runner-miss-unjudged, runner-miss-garbled, runner-miss-whole
   * - With an empty corners/built.tcl, ``gate``, ``dcalc`` and ``map`` looped over nothing and exited 0, and the stage loader skipped a missing file and listed lib/measure.tcl, which does not exist.
     - high
     - A command that would check no corner fails with a numbered error. The stage list has no measure, and a missing stage file is an error naming it.
     - tests/cli.test: cli-built-gate, cli-built-dcalc, cli-built-map, cli-built-chosen, cli-stages-missing, cli-stages-present
   * - tests/faults/inverted_sign.patch no longer applied without fuzz.
     - medium
     - The patch is made again against the present files, with the same change and its first lines.
     - tests/faults.test: faults-apply, faults-deliberate, faults-garbled
   * - A ring description cut inside its last value (``wire 0.002`` cut to ``wire 0.00``) gave a period of 0.16572 ns instead of 0.17757 ns with exit status 0.
     - high
     - Every ring and chain description closes with an ``end`` line, and one without it, or with text after it, is refused.
     - tests/ring.test: ring-garbled-cut, ring-garbled-after-end, and the test that every committed description reads
   * - ``ringsim -out DIR`` and ``derate -out DIR`` with DIR an existing folder exited 0, their data left in a hidden temporary file inside DIR.
     - high
     - Both commands refuse a folder as ``-out`` before any run, and ``write_text`` refuses a folder and leaves no temporary file on a failed rename.
     - tests/cli.test: cli-ringsim-out-folder, cli-derate-out-folder, cli-write-text-folder
   * - ``shift -schedule 'ramp 1.8 2.4 1e-7'`` (6 million steps) gave no answer for most of an hour, ``steps {}`` ended in an internal error, and ``constant 1e9 25 100`` and ``constant 1.8 25 1e300`` printed shifts of 1.8e32 V and 9.3e44 V with exit status 0.
     - high
     - A schedule holds at most 100,000 steps, counted before any step is taken; an empty steps list is refused by name; a step's voltage lies above 0 V and at most 10 V, its temperature above -273.15 C and at most 400 C, its duration above 0 s and at most 1e10 s.
     - tests/stress.test: stress-volts-limit, stress-duration-limit, stress-temperature-limit, stress-parse-limits, stress-parse-steps-empty, stress-ramp-count-limit, stress-steps-count-limit, stress-ramp-tiny-step; tests/shift.test: shift-long-ramp, shift-empty-steps, shift-limits
   * - ``ringsim -stress_temp -300`` was refused only after 6 ring decks had run, and ``inverse -planted 0`` only after 57.
     - medium
     - Both commands check these values, and the seed of a random draw, before any run. The stress temperature takes the stress model's own limits.
     - tests/cli.test: cli-ringsim-stress-temp, cli-ringsim-stress-temp-limits, cli-inverse-planted, cli-inverse-seed, cli-inverse-planted-accepted
   * - A bad file in corners/ made every ``hedrift delay`` query fail, even at a built corner.
     - medium
     - A query reads only the corner files that could hold its state, the one named after it first, so a bad file fails only a query that needs it, and is named there.
     - tests/calculator.test: calculator-corner-garbled-served, calculator-corner-garbled-fresh, calculator-corner-garbled-needed, calculator-corner-garbled-unnamed, calculator-corner-garbled-other
   * - The SDF read-back limit of 1e-5 ns was tested only at 2e-5 ns.
     - low
     - Tests just inside and just past it, both above and below what was written.
     - tests/ring.test: ring-sta-agreement-inside, ring-sta-agreement-past
   * - The inverse read the kit header from the corner's own kit Liberty, so ``inverse -corner tt_025C_1v40`` failed, while other stages took that of tt_025C_1v80.
     - medium
     - One proc, ``::hedrift::kit::header``, gives the tt_025C_1v80 header, read once a process, to the inverse, the chain decks and the command line. lib/derate.tcl and lib/sense.tcl still choose their own, the same file.
     - tests/kit.test: kit-header-once; tests/inverse.test: inverse-header-low-supply
   * - A chain deck of the stage-model study failed with "Timestep too small" at its stop time, which arc decks already survive by a nudge.
     - medium
     - A chain deck that ends in that error comes back with its stop time moved by 1e-5, then 2e-5.
     - tests/ringsim.test: ringsim-chain-retry, ringsim-chain-retry-other
   * - The sense sweep and the stress-voltage projection could not see a PMOS/NMOS swap: the one gating hand check used equal shifts, and the projection's direct run went through the same call as its fitted points.
     - high
     - A second ring deck, written by the test from the kit's clkinv_8 subcircuit, ages every kit device by an ``alter`` of its own ``delvto`` with its type's shift, never through the aged netlist or corner of the product. The sweep's added delay at 1.2 V with 50 mV on the PMOS and 20 mV on the NMOS, and the projection's direct run at the law's shifts, must agree with it within 1%, and the same deck with the types swapped must lie more than 2% away. With tests/faults/swapped_type.patch applied, the sweep and direct-run cases fail at -12.40% and -5.33% (runs of tests/sensesecond.test on a copy of the tree at 7910515 with the patch).
     - tests/sensesecond.test: sensesecond-sweep-p50-n20, sensesecond-sweep-swap-seen, sensesecond-direct-law, sensesecond-direct-swap-seen, sensesecond-law-shifts, sensesecond-alters, sensesecond-fresh, sensesecond-within-edges, sensesecond-hand-law, sensesecond-hand-law-garbled
   * - An on-demand library was reused whenever it agreed with its own validation rows, so after a change of the models, the wrapper, the templates, the declared edge or the code, ``hedrift delay`` printed the old values with exit status 0.
     - high
     - Each on-demand library carries a dependency key in its header comment, the sha256 of one line an input (ngspice version, kit header, model files of the process section, the kit's models_fet.spice, cell netlist and LEF, every file of templates/, the cell list, every file lib/\*.tcl, the state, the cell and its grid file), and is rebuilt from the deck cache when the key is missing, garbled or differs, with a message naming the inputs that changed.
     - tests/calculator.test: calculator-key-inputs, calculator-key-unknown-input, calculator-key-stored, calculator-key-repeat, calculator-key-once, calculator-key-changed-input, calculator-key-old-models, calculator-key-missing, calculator-key-garbled, calculator-key-lines-changed
   * - After a SIGTERM an 8192-byte temporary file stayed in build/lib/ondemand/, and a killed run left its run folder.
     - medium
     - Each process lists the folders it writes temporaries into under build/temporaries/, and every command starts by removing the temporaries and run folders of processes that have ended (judged by /proc). Files of a live process, and names that carry no process number, are left alone.
     - tests/cli.test: cli-sweep-folder, cli-sweep-killed, cli-sweep-list-dropped
   * - An ngspice that stopped answering made hedrift wait for ever.
     - medium
     - A run that prints nothing for 300 s (34 times the longest deck, 8.74 s, of ``hedrift characterise -corner tt_025C_1v80`` at 7910515) is ended by a watchdog, its deck kept under build/runs/failed, nothing cached, and the call fails naming the deck (hedrift-007 at the command line). ngspice 45 offers no count on the steps of a transient (its ITL5 option is read and ignored), so no count bound was added.
     - tests/pool.test: pool-watchdog-silent, pool-watchdog-inside, pool-watchdog-past, pool-watchdog-setting, pool-watchdog-command
   * - ``ringsim -stress_voltage 11`` ran six decks and wrote a frequency file at 11 V with exit status 0.
     - medium
     - ``ringsim`` holds the stress voltage to the stress model's limits (above 0 V, at most 10 V) before any run, and a frequency file's rows are held to the same limits when read.
     - tests/cli.test: cli-ringsim-stress-voltage-limits; tests/ringsim.test: ringsim-file-stress-limits
   * - ``ringsim`` ran the first ring's decks before it refused a cut second ring, and the inverse read its frequency files between runs.
     - medium
     - Every ring, law and frequency file named to ``ringsim`` and ``inverse`` is read and checked before any run, together with the rings a file names and the stress voltages of a projection.
     - tests/cli.test: cli-ringsim-second-ring-cut, cli-inverse-second-file-garbled, cli-inverse-other-rings, cli-inverse-projection-voltages; tests/inverse.test: inverse-projection-check
   * - make test simulated what the build simulates again, and took 421 s of the 1,997 s run of ``.ci/run`` at 50af07a on two cores (finding V4). The tests also wrote the product's build folder, and aged decks named the wrapper file by its absolute path in the build folder, so a deck made in another folder missed the cache.
     - medium
     - The deck cache is named by HEDRIFT_CACHE, which every test file sets to the main build's cache unless it tests the cache itself (tests/pool.test keeps its own). The tests write their built corners under build/tests/corners/, and ``.ci/run`` builds before the tests. Aged decks include the wrapper file by its bare name, which the pool places in every run folder, so a deck made in any build folder or checkout is the same text.
     - tests/wrapper.test: wrapper-deck-folders; the time of make test in reports/ci_time.txt
   * - OpenSTA's ``report_checks`` output was parsed in four places and Liberty in two, and lib/ring.tcl renamed a library by a regular expression on its text.
     - low
     - One reader of ``report_checks`` (``::hedrift::sta::report_paths``) serves the derates, the ring check and the mapped design, and fails on any line it does not read. The kit header comes from the Liberty reader of lib/nldm.tcl, which now also reads a value continued with a backslash. A library is renamed through that reader.
     - tests/sta.test: sta-7.1 to sta-7.7; tests/kit.test: kit-header-continued-unit; tests/nldm.test: nldm-scan-unread-line, nldm-scan-open-ends; tests/ring.test: ring-renamed-quoted, ring-renamed-bare, ring-renamed-refused, ring-read-path-garbled; tests/derate.test: derate-design-path-no-arrival, derate-design-path-empty
   * - Product code read test inputs (the inverse's a21oi_2 ring and the mapped design from tests/cases/), and lib/derate.tcl and lib/sense.tcl chose the kit header their own way.
     - low
     - The ring outside the inverse's fit is rings/inverse/outside/a21oi_2.tcl and the design is designs/adder_parity.v. Every stage takes ``::hedrift::kit::header``.
     - the inverse and derate steps of ``.ci/run``
   * - Datasheets named the wrong run or gave figures without one, tables of the rings datasheet were empty, and five procedures were over 100 lines.
     - low
     - Each figure names its run or committed report, or was taken out; the rings tables were restored from reports/paths.txt. kit::liberty_header, liberty::text, sta::arc_sets, derate::sta_check, inverse::solve_all and the inverse command are split into named steps, each under 100 lines.
     - the documents parse under docutils 0.19 (a run at 1000e11)

13. Cases of the repair of the inverse
======================================

A probe with ring decks that share nothing with hedrift's, and a reading of the code at commit 26c65d1, found the cases below. Each is listed with its fix and the test that covers it, and each test fails on the code before the repair.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A solve whose Newton polish ended unconverged after 3 steps printed its shifts with exit status 0, and a planted row with ``converged 0`` passed its gate.
     - high
     - An unconverged solve is an error giving its last step and the playback residual, and a planted pair passes only when its solve converged with no refusal.
     - tests/inverse.test: inverse-unconverged-refused, inverse-unconverged-planted, inverse-refused-planted, inverse-step-count
   * - The recovered shifts had no check by another code path, so a PMOS/NMOS swap or a factor of 2 in the shared aged path would still have recovered every planted pair.
     - high
     - A pair (60/30 mV) is planted in ``make inverse`` by ring decks whose kit devices are aged by an ``alter`` of their own ``delvto`` (lib/plant.tcl), never through the aged corner, the aged netlist or the wrapper devices, and it must be recovered within 3 mV. Those decks agree with the product's aged ring deck to every printed digit, and with tests/faults/swapped_type.patch applied the comparison moves by 2.65e-4 against a bound of 1e-5.
     - ``make inverse`` in CI; tests/plant.test: plant-product-aged, plant-swap-seen, plant-counts-runs, plant-counts-dropped, plant-sign
   * - The stated uncertainty of one frequency stood for the uncertainty of the relative shift, and the precision was the larger of two runs, so at 0.1% on each frequency five of eight files were solved that should have been refused.
     - high
     - sigma^2 = (f_aged / f_fresh)^2 (U^2 + U^2) + P_table^2 + P_file^2, propagated through the pseudo-inverse, with the 1.5 mV refusal acting on it.
     - tests/inverse.test: inverse-sigma-hand, inverse-uncertainty-past, inverse-uncertainty-inside, inverse-uncertainty-either, inverse-precision-both
   * - Files aged uniformly but labelled duty were solved 3.4 to 17.2 mV off and never refused, and a file in the uniform mode could not be solved at all.
     - high
     - Tables are built in both modes. A file is solved on the tables of its own mode and refused when its playback's chi-square exceeds the 0.95 quantile for the ring count less 2 degrees of freedom, or when the other mode fits too and its shifts differ by more than 3 mV. The base set has seven rings (finding V1, section 9).
     - ``make inverse`` in CI (the mode-error pair); tests/inverse.test: inverse-file-uniform, inverse-file-mislabelled, the chi-square quantile and refusal tests
   * - A file's sense temperature of 85 C was solved at the corner's 25 C, and its cells and stages were never compared with the rings of the tables.
     - medium
     - Before any run a file is refused when a ring is not a ring of the set with the same cells, is measured twice, was aged in a mode without tables or in two modes, or was measured more than 1 C from the corner's temperature.
     - tests/inverse.test: inverse-file-good, inverse-file-sense-temperature, inverse-file-cells, inverse-file-mode, inverse-file-mode-mixed, inverse-file-mode-uniform, inverse-file-rings; tests/cli.test: cli-inverse-sense-temperature, cli-inverse-stages
   * - Newton could end above the table's 120 mV, while the Jacobian and uncertainty came from the point clamped to the table.
     - medium
     - A Newton step that leaves the table (below 0 mV or above 120 mV) ends the solve, and the answer is refused with the pair and the table's range.
     - tests/inverse.test: inverse-outside-above, inverse-outside-below, inverse-outside-edges
   * - ``ringsim -schedule {constant 2.2 125 3600} -stress_voltage 2.0`` wrote a stress voltage of 2.0 V.
     - medium
     - The stress voltage and temperature come from the schedule (its highest step voltage and temperature), a different ``-stress_voltage`` or ``-stress_temp`` is refused, and a row whose stress differs from its schedule is refused when written or read.
     - tests/cli.test: cli-ringsim-schedule-voltage, cli-ringsim-schedule-temperature, cli-ringsim-stress-needed, cli-ringsim-stress-rule; tests/ringsim.test: ringsim-stress-of, ringsim-row-schedule-stress, ringsim-file-schedule-stress
   * - A frequency file with one ring faster after ageing was solved with exit status 0, and one with every ring faster ended in an error that named neither file nor fault.
     - medium
     - A ring whose aged frequency is not below its fresh one is refused before any run, naming the file and the ring.
     - tests/inverse.test: inverse-file-faster; tests/cli.test: cli-inverse-faster-one, cli-inverse-faster-all
   * - A frequency file cut inside its last value read as complete.
     - medium
     - A frequency file ends with a line holding only ``end``, and one without it, or with text after it, is refused.
     - tests/ringsim.test: ringsim-file-cut, ringsim-file-after-end, ringsim-file-closing-written; tests/cli.test: cli-inverse-cut-file
   * - ``inverse -planted 0`` was refused only after 57 decks.
     - low
     - Every argument and file is checked before any run (section 12).
     - tests/cli.test: cli-inverse-planted

14. Cases of the repair of grids, rings and datasheets
======================================================

A review of main at commit 50af07a measured the landing from outside and found the cases below (findings W1 to W6 of section 4 and the cases of the same review). Each is listed with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1: clkinv_8 A fall at ss_100C_1v60_aged_p50_n20, slew 1.199 ns and load 0.02266 pF, read 280.20 ps from the tables against 294.33 ps from a direct run (-4.80%, 0.96 of the bound), because the grid was chosen on the fresh state alone and by midpoints only.
     - high
     - The grid is chosen over the fresh state and every aged twin of the built list, an interval judged by its worst miss over all of them, and the last interval of each axis judged at its thirds as well as its midpoint. Validation holds a point in the upper half of the last slew interval of every group. The four grids were chosen again (commits ba2071e, d70f4e1, 529cf7f and c4338e7). The point now reads -3.18% (284.88 ps against 294.25 ps), and the worst validation error of the twins moved from 0.645, 0.732 and 0.813 of the bound to 0.627, 0.581 and 0.812 (ss, tt 1.4 V and tt 1.8 V; hedrift characterise before and after).
     - tests/validate.test: validate-9.1 (the point against a direct run; it passes on the old grid too, at -4.78%, so it guards the bound), validate-1.6 to validate-1.9; tests/grid.test: grid-probes-last-thirds, grid-thirds-slew, grid-thirds-load, grid-twin-miss-aged, grid-twin-miss-fresh, grid-choose-twin, grid-twins-built; the validation gate in CI
   * - W2: the declared edge and its blend were chosen on the CI ring set, which the 10% gate then checks, and no ring ran at ss or ff.
     - high
     - A held-out set of eight rings and a chain, holding all six cells, one-cell and mixed, with wires from 0.5 fF to 20 fF, was committed (3647ec1) before any of its runs and is gated at 10% at the four CI corners and at ss_100C_1v60 fresh and aged and ff_n40C_1v95. Its worst errors were +5.06% (period) and -7.72% (shift), beside +5.64% and -6.50% for the CI set (run at 92d1802, reports/paths.txt).
     - ``hedrift paths`` in CI; tests/paths.test: paths-heldout-set, paths-heldout-corners, paths-heldout-corner-missing, paths-worst-sets
   * - W3: the ageing shift was reported and never judged, so a stage model with a shift error of 10.01% would have passed.
     - medium
     - The shift of every ring and chain from the tables must lie within 10% of its transient shift, and a miss fails the gate with every miss named.
     - tests/paths.test: paths-shift-bound (9.99% and 10.01% in both signs), paths-shift-miss-named, paths-shift-missing, paths-shift-garbled; ``hedrift paths`` in CI
   * - W4: a chain was gated on OpenSTA with the walk's SDF only, and the delay a user of the Liberty gets was only reported, while the summary read "60 of 76 rows" as 16 misses.
     - medium
     - OpenSTA with the Liberty alone is gated at 10% like every other row, and the summary prints gated and reported counts apart.
     - tests/paths.test: paths-corner-rows, paths-summary, paths-judge-reported
   * - W5: the pending guard of .ci/run matched five words in a key, so ``plan:ring-stage-goal``, an unmet goal, passed as a part not built, and ``paths:ring_x`` would have passed too.
     - medium
     - ``hedrift pending`` (lib/pending.tcl) holds every key to a form of the list (``plan:``, ``goal:``, ``derate:``, the keys that ``signoff`` prints, and ``arc:CELL/GROUP/CORNER`` for a timing group left out of a library, which the validation gate writes) and refuses a key that names an accuracy gate, a row without its reason and a key listed twice. .ci/run calls it in place of the grep. The goal row is now ``goal:ring-stage``.
     - tests/cli.test: cli-pending-forms, cli-pending-no-form, cli-pending-gates, cli-pending-garbled, cli-pending-empty, cli-pending-missing, cli-pending-command
   * - W6: after ``hedrift edge`` rewrote the edge, ``hedrift delay`` answered from libraries of the old edge with exit status 0.
     - medium
     - A library is served only while its ``normalized_driver_waveform`` equals the declared edge. A built corner's library that differs is refused with a numbered error that names ``hedrift characterise``, and an on-demand library is rebuilt from the cache.
     - tests/calculator.test: calculator-edge-built-refused, calculator-edge-built-command, calculator-edge-built-missing, calculator-edge-ondemand-waveform, calculator-edge-ondemand-moved
   * - Aged decks named the wrapper file by its absolute path, so a copied checkout missed every aged cache entry.
     - medium
     - Aged decks include the wrapper file by its bare name, which the pool places in every run folder (section 12).
     - tests/wrapper.test: wrapper-deck-folders
   * - ``build`` with a built list naming an unknown corner characterised all seven corners before it refused.
     - medium
     - Every corner and cell of the built list is checked, and every problem named, before any netlist is written or any run starts.
     - tests/cli.test: cli-build-unknown-corner, cli-build-every-problem
   * - ``ringsim -stress_voltage 11`` wrote a frequency file at 11 V.
     - medium
     - Section 12.
     - tests/cli.test: cli-ringsim-stress-voltage-limits
   * - The pin capacitance is the largest over a pin's groups, and no test called this pick.
     - low
     - A test with unequal capacitances in both orders; the pick was right, and three wrong picks planted in a copy each failed it.
     - tests/states.test: states-pin-capacitance-largest
   * - The derate pending check compared keys only, so the figures written in a row could go stale.
     - medium
     - Each row's derate is compared with the run's value, and a left-out edge's row says that its analysis is optimistic and by how much at its largest ratio.
     - tests/derate.test: derate-pending-figure-higher, derate-pending-figure-lower, derate-pending-figure-garbled; ``make derate`` in CI
   * - The derate datasheet and report were those of an older run, the kit medians stood in no committed report, the rings datasheet's tables were empty, the README's ``hedrift edge`` example lacked ``-blend``, and comments spoke of an input ramp where the declared edge is driven.
     - low
     - doc/derate.rst gives the figures of the run of ``make derate`` at 21eb149; reports/kit_medians.txt, written by bench/kit_medians.tcl from ``signoff``'s report.json, gives the kit medians of a named run; the rings tables were restored (section 12); the README example and the comments were mended.
     - the documents parse under docutils 0.19

15. Cases of the repairs of input capacitance and load limits
=============================================================

Each case below was filed as an issue with its failing case, and is listed with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Paths whose every net carries four inputs missed transient runs by 12% to 16% at every corner, because rise_capacitance equalled fall_capacitance.
     - high
     - The edges part around the charge over the swing by half the median asymmetry of the charge before the threshold.
     - ``hedrift paths`` (fan-out set); states-pin-capacitance-edges
   * - Loads between a group's last load index and its output's max_capacitance were extrapolated, xnor2_1 B to Y 9.4% (tt) and 11.2% (ff) off direct runs.
     - high
     - max_capacitance is the smallest last load index over the output's groups, and every group is validated at both limits.
     - ``hedrift gate`` (limit points); states-output-limits
