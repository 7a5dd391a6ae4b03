=====================================
hedrift derate
=====================================

1. Design
=========

``hedrift derate -law FILE -schedule SPEC -corner tt_025C_1v80`` answers the fourth question of hedrift: the late cell-delay derates that make a fresh library time a design at least as slow as its aged state would. The stress history is turned into one shift a device type by the law (``hedrift shift``), and the aged state is characterised on demand, one Liberty file a cell, on the fresh corner's index vectors, so that every ratio is taken at a point both libraries simulated. The on-demand libraries are validated off the grid as every other library, and they are cached by the hash of each deck.

OpenSTA applies a cell-delay derate by the edge of the arc's input pin (``Search::timingDerate`` takes the arc's from edge). The value for a rising input is therefore the largest aged-to-fresh delay ratio over every arc and output edge that a rising input produces, which is the falling output of an inverting arc and both outputs of a non-unate one, and likewise for a falling input. Grid ratios are taken only where the fresh delay is at least 5 ps, because small and negative delays at slow input slews (a21oi_2 B1 at 1.5 ns) give ratios that mean nothing, and a derate above 1 makes a negative delay earlier. Each value is rounded up at its seventh significant digit, so the written derate is never below the ratio it stands for.

Every derate covers a window of input slew and load for its cell. Without a design the window is the whole grid. With ``-design FILE.v -top NAME -sdc FILE.sdc`` the design is timed in OpenSTA on the aged libraries and on the fresh one, and the window of a cell is the range of input slew and load over the arcs of its instances in both runs, widened to the enclosing grid intervals of each table of the cell. The aged run gives the larger slews. The derate of a cell and input edge is then the largest of the grid ratios inside the window and of the design's own instance ratios, each the aged run's arc delay over the fresh run's at that run's own slew and load. The instance ratios are needed because OpenSTA derates delays but not slews, so a derated delay is taken at the fresh slew while the aged delay it must cover comes at the aged slew. A cell without instances in the design takes its whole-grid derate.

OpenSTA warns (469) of any derate above 2.0. A cell and input edge whose derate exceeds 2.0 therefore gets no line and keeps its fresh delays, so the analysis of that edge is optimistic. The file's comment, the report and the last lines of ``hedrift derate`` say so, with the shortfall in ps and the aged-to-fresh ratio at the point of its largest ratio, and the edge stands on signoff/pending by name (``derate:CELL/EDGE/STATE``) with its derate. ``hedrift derate -pending signoff/pending`` fails when a left-out edge has no row there, when its row gives another derate than the run, or when a row of the state names an edge that has a line.

2. File format
==============

The file is an SDC for the fresh library. Its comment gives the fields in the table below, and one line follows for each cell and input edge that is not left out, each after a comment that states its window.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Field
     - Content
   * - law
     - the law file
   * - schedule
     - the schedule as given (``constant V C SECONDS``, ``ramp START END``, ``steps``)
   * - shifts
     - the duty-1 shift of each device type, in mV
   * - floor
     - 0.005 ns of fresh delay
   * - design
     - the top module of the design (design form only)
   * - netlist, sdc
     - the path and the sha256 of the design's netlist and SDC (design form only)
   * - excluded
     - the count of grid points below the floor inside the windows, then for each cell and input edge their count and their range of slew and load
   * - left out
     - the count of cell input edges above 2.0, then each with its derate and the shortfall, arc, edge, slew, load, fresh and aged delay of its largest ratio
   * - window
     - before each line, ``whole grid``, or the window's slew and load bounds followed by the range of the instances behind them

A line of the ten-year file of section 4 reads ``set_timing_derate -cell_delay -late -rise 1.045712 [get_lib_cells hedrift_sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__clkinv_8]``, with ``-rise`` or ``-fall`` naming the input edge. Its window comment reads ``# window     slew 0.0255105 to 0.0576227 ns, load 0.00159863 to 0.00511121 pF (instances: slew 0.049999997 to 0.049999997 ns, load 0.0018654774 to 0.0039665508 pF)``. The bounds are the part of the instance range that every table of the cell covers once widened.

``hedrift derate -check FILE.sdc -design FILE.v -top NAME -sdc FILE.sdc`` holds a design-window file to the design it is used with. It fails on a netlist or SDC whose sha256 differs from the file's, on another top, and on a missing, empty or garbled file. It then times the design on the fresh library with the file and fails, naming the instance, pin and edge, on any instance arc whose input slew or load lies outside the window of its cell.

3. Checks
=========

Every derate file is checked by the runs in the table below. ``make derate`` runs the design form on the mapped adder and parity tree at ten years with ``-check`` of its file, and the whole-grid form at one year, and each fails CI when missed.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Check
     - Bound
     - Where
   * - OpenSTA reads the file with the fresh library, and times the design in the aged, fresh and derated runs
     - no error and no warning
     - ``hedrift derate``; tests/derate.test (derate-sta-read, derate-sta-read-two, derate-sta-read-above-two, derate-design-warning)
   * - Fresh Liberty with the derates against the aged Liberty, on a one-instance design a cell, at every grid point at or above the floor inside the cell's window, for every arc and input edge that has a line
     - never below, within the rounding of OpenSTA's 32-bit floats (at most 0.0031 ps in the runs below)
     - ``hedrift derate``; tests/derate.test (derate-sta-check-left-out, derate-sta-check-short, derate-sta-check-line-dropped)
   * - Derated against aged delay of every instance arc and edge pair of the design, each the output pin's delay on a path through the arc
     - never below, within eight roundoffs of the derated delay and half the last printed digit of each of the values behind it (0.00007 ps at 0.15 ns)
     - ``hedrift derate -design``; tests/derate.test (derate-gate-short, derate-gate-tolerance-inside, derate-gate-tolerance-past, derate-design-short, derate-design-gates)
   * - Derated against aged latest arrival of every output edge of the design
     - never below, within the tolerance of each stage and one roundoff a stage of the sum
     - ``hedrift derate -design``; tests/derate.test (derate-gate-arrival-tolerance, derate-design-gates)
   * - The design's own instances in the derated run against the windows written
     - inside
     - ``hedrift derate -design`` and ``hedrift derate -check``; tests/derate.test (derate-window-problems-\*, derate-check-\*)
   * - Three derates recomputed from the two Liberty files' text by a reader of the test's own
     - equal to 4 significant digits
     - tests/derate.test (derate-recompute)
   * - One design-window derate recomputed from the two Liberty values at its grid point
     - equal to 4 significant digits
     - tests/derate.test (derate-design-hand-derate)
   * - Floor on a test library with fresh delays of -45.6, 2.3, 4.9, 5.0 and 5.1 ps
     - the first three excluded
     - tests/derate.test (derate-floor-points, derate-floor-value)
   * - Left-out edges against the pending list
     - every one listed with the run's derate, no row for an edge with a line
     - ``hedrift derate -pending``; tests/derate.test (derate-pending-\*)
   * - A derated path against the sum of its fresh stage delays times the derate of each input edge, by hand, on the mapped design and on a four-instance design
     - within 1e-6 ns
     - tests/derate.test (derate-design-hand, derate-design-hand-path)

The one-instance design of a cell ties the side inputs of each arc by case analysis and times the arc with ``report_checks`` at each grid point's slew and load. The design runs read each instance arc's input slew, load and delay from ``report_dcalc``, and the derated delay of an arc from ``report_checks`` through its input and output pins, because ``report_dcalc`` prints the delay before derating.

4. Derates at one and ten years
===============================

The derates below come from tests/cases/law_example.txt, whose values are illustrative and not fitted to silicon, at tt_025C_1v80. The two ages are one year and ten years at 1.8 V and 25 C (``constant 1.8 25 3.15576e7`` and ``constant 1.8 25 3.15576e8``), which give the shifts in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Age
     - PMOS shift (mV)
     - NMOS shift (mV)
   * - one year
     - 14.7067
     - 12.0654
   * - ten years
     - 21.2577
     - 19.1223

The design form at ten years and the whole grid at one year come from ``make derate`` in the run of ``.ci/run`` at commit ef92344 on a clean clone with an empty HOME and cache and two cores (reports/derate.txt). The design form at one year (``-design build/synth/hedrift_tt_025C_1v80/adder_parity.v -top adder_parity -sdc designs/adder_parity.sdc``) and the whole grid at ten years come from ``hedrift derate`` run by hand at commit 21eb149, outside ``.ci/run``, on a machine that other jobs shared. Those two were made on the grids and pin capacitances of that commit, which are not the present ones (hedrift characterisation of sky130_fd_sc_hd, section 3), so mux2i_1, which takes its whole-grid derate in both design forms, reads slightly differently in the two columns of each age. The table below lists the derate of each cell and input edge in each form. A value marked left out is above 2.0 and has no line. mux2i_1 has no instance in the mapped design and takes its whole-grid derate in the design form.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Cell
     - 1 y whole rise
     - 1 y whole fall
     - 1 y design rise
     - 1 y design fall
     - 10 y whole rise
     - 10 y whole fall
     - 10 y design rise
     - 10 y design fall
   * - clkinv_8
     - 1.841322
     - 1.040241
     - 1.028492
     - 1.026305
     - 2.448884 (left out)
     - 1.058192
     - 1.045712
     - 1.038327
   * - nand3_1
     - 2.048644 (left out)
     - 1.02986
     - 1.04024
     - 1.023422
     - 2.779227 (left out)
     - 1.043132
     - 1.063891
     - 1.034044
   * - a21oi_2
     - 2.392499 (left out)
     - 1.040573
     - 1.07747
     - 1.029528
     - 3.266661 (left out)
     - 1.059277
     - 1.124173
     - 1.042913
   * - o211ai_1
     - 2.052907 (left out)
     - 1.031507
     - 1.041445
     - 1.025836
     - 2.78652 (left out)
     - 1.045852
     - 1.065887
     - 1.03764
   * - mux2i_1
     - 1.80702
     - 1.033692
     - 1.807348
     - 1.033617
     - 2.338946 (left out)
     - 1.049381
     - 2.339473 (left out)
     - 1.049527
   * - xnor2_1
     - 1.730953
     - 1.033754
     - 1.039577
     - 1.026111
     - 2.189793 (left out)
     - 1.049278
     - 1.077361
     - 1.038554

The whole-grid rising-input derates take their largest ratio at a slow input slew (1.08 ns or 1.5 ns) and a small load, where the fresh delay is 6 ps to 18 ps and the output falls when the input crosses the cell's switching point. The mapped design never reaches those slews, so its windows drop them. At ten years the largest design-window derate of a cell the design uses is 1.124173 in the run at ef92344 (a21oi_2, rising input, B1 to Y fall at 0.212 ns), and at one year it is 1.07747 on the same arc at the same slew in the hand run at 21eb149. At ten years the falling input of xnor2_1 takes its derate from an instance ratio (instance _44_ B to Y), which lies above every grid ratio inside the window because the aged run's input slew is the larger. The counts of edges left out are given below, from the same runs as the derates.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Form
     - one year
     - ten years
   * - whole grid
     - 3 (nand3_1, a21oi_2, o211ai_1 rise)
     - 6 (every rising input)
   * - design window
     - 0
     - 1 (mux2i_1 rise, a cell without instances)

5. Mapped design
================

The design designs/adder_parity.v is mapped by Yosys on the fresh library (30 cells: 3 a21oi_2, 4 clkinv_8, 5 nand3_1, 2 o211ai_1 and 16 xnor2_1, ``hedrift map``) and timed with designs/adder_parity.sdc, an input slew of 0.05 ns and an output load of 0.005 pF. The windows of the design form at ten years are given below, from ``make derate`` in the run at ef92344 (section 4). In the runs at 21eb149, the one-year windows had the same bounds as that commit's ten-year ones, and instance ranges within 1% of them.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 19 19

   * - Cell
     - Instances
     - Instance slew (ns)
     - Window slew (ns)
     - Instance load (pF)
     - Window load (pF)
   * - clkinv_8
     - 4
     - 0.05
     - 0.0255 to 0.0576
     - 0.00187 to 0.00397
     - 0.00160 to 0.00511
   * - nand3_1
     - 5
     - 0.0429 to 0.189
     - 0.0255 to 0.294
     - 0.00363 to 0.00834
     - 0.00251 to 0.0125
   * - a21oi_2
     - 3
     - 0.05 to 0.210
     - 0.0255 to 0.212
     - 0.00190 to 0.00603
     - 0.00117 to 0.00640
   * - o211ai_1
     - 2
     - 0.0112 to 0.163
     - 0.005 to 0.212
     - 0.005 to 0.00610
     - 0.00414 to 0.00836
   * - xnor2_1
     - 16
     - 0.0129 to 0.210
     - 0.0113 to 0.294
     - 0.00324 to 0.00792
     - 0.00251 to 0.00843

The pessimism of each form is given below. For the design form it is the derated run's longest arrival over the aged run's (a[0] fall to cout rise in both runs and both ages) and the endpoint with the largest excess, from the design-form report. For the whole grid it is the excess of the derated arrival over the aged one along the whole-grid report's longest paths. The rows come from the same runs as the derates of section 4. The last column counts the instance arcs and endpoints whose derated delay falls below the aged one, from the design-form gates, and for the whole grid from a probe at commit 21eb149 that ran the same gate procedures on the whole-grid files.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Age
     - Form
     - Worst path and endpoint, derated against aged
     - Below aged
   * - one year
     - whole grid
     - derated longest path a[0] rise to cout rise 0.7903 ns against its aged 0.7415 ns (+48.80 ps, +6.58%); aged longest path a[0] fall to cout rise 0.7873 ns against 0.7851 ns (+2.15 ps, +0.27%)
     - 32 of 200 instance arcs, by up to 3.37 ps (_35_ A rise to Y fall, 2.49%); no endpoint
   * - one year
     - design window
     - 0.7923 ns against 0.7860 ns (+6.32 ps, +0.80%); endpoint cout fall 0.6816 ns against 0.6739 ns (+7.76 ps, +1.15%)
     - none of 200 arcs and 12 endpoints
   * - ten years
     - whole grid
     - longest path a[0] fall to cout rise 0.7974 ns against 0.7950 ns (+2.42 ps, +0.30%)
     - 100 of 200 instance arcs, by up to 6.39 ps (_44_ B rise to Y rise, 4.84%); 8 of 12 endpoints, by up to 7.19 ps (parity fall)
   * - ten years
     - design window
     - 0.8036 ns against 0.7941 ns (+9.44 ps, +1.19%); endpoint cout fall 0.7023 ns against 0.6900 ns (+12.33 ps, +1.79%)
     - none of 200 arcs and 12 endpoints

The whole-grid form has no design gate, and its small excess at ten years comes from left-out rising inputs that keep their fresh delays, so half its instance arcs and eight of its endpoints are timed faster than aged. The design form keeps every instance arc and endpoint at or above its aged value, with the smallest instance margin 0.0000745 ps at ten years in the run at ef92344 (_44_ B fall to Y rise, the instance whose ratio sets xnor2_1's falling-input derate) and 0.016 ps at one year in the hand run at 21eb149.

6. Run time
===========

The derate step of CI was timed with ``taskset -c 2,3 make derate WORKERS=2`` at commit 21eb149, from an empty deck cache of its own and without on-demand libraries, while other jobs ran on the machine's other cores. It took 305 s in a first run and 276 s in a second. In the second run the ten-year design form took 144 s, of which about 126 s were the 116 ngspice runs of the aged state and 4 s the design runs and checks, ``-check`` took 1 s, and the one-year whole grid took 131 s, of which about 114 s were its 116 ngspice runs. The three whole-grid ages before took 400 s in the run of ``.ci/run`` at commit 5c4eea4 (reports/ci_time.txt as committed at 26c65d1).

Each age still characterises its aged state on the whole grid. The windows come from the aged run, which needs aged tables where the aged slews fall, and a cell without instances takes its whole-grid derate, so a characterisation limited to the windows would need a first guess of the windows from the fresh run, a second pass where the aged run falls outside it, and on-demand libraries on part of a grid. That is not built, and it would save part of the 126 s of the ten-year state.

7. Limits
=========

A design-window file serves only the netlist, top and SDC it was made for, and ``hedrift derate -check`` refuses any other, because a later use with slower inputs (a 1.5 ns edge into nand3_1) would reach the slow-slew points that the window left out. An instance ratio is taken at any fresh delay above zero, without the 5 ps floor, so that every instance arc is covered, and an instance arc with a fresh delay of zero or less fails the run. A cell of the design whose derate exceeds 2.0 fails the instance gate, because its left-out edge keeps its fresh delays. The whole-grid form keeps its left-out edges on signoff/pending, and its analysis of a design is optimistic on those edges.
