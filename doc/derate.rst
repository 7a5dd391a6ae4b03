=====================================
hedrift derate
=====================================

1. Design
=========

``hedrift derate -law FILE -schedule SPEC -corner tt_025C_1v80`` answers the fourth question of hedrift: the late cell-delay derates that make a fresh library time a design as its aged state would. The stress history is turned into one shift a device type by the law (``hedrift shift``), and the aged state is characterised on demand, one Liberty file a cell, on the fresh corner's index vectors, so that every ratio is taken at a point both libraries simulated. The on-demand libraries are validated off the grid as every other library, and they are cached by the hash of each deck.

OpenSTA applies a cell-delay derate by the edge of the arc's input pin (``Search::timingDerate`` takes the arc's from edge). The value for a rising input is therefore the largest aged-to-fresh delay ratio over every arc and output edge that a rising input produces, which is the falling output of an inverting arc and both outputs of a non-unate one, and likewise for a falling input. Ratios are taken only where the fresh delay is at least 5 ps, because small and negative delays at slow input slews (a21oi_2 B1 at 1.5 ns) give ratios that mean nothing, and a derate above 1 makes a negative delay earlier. Each value is rounded up at its seventh significant digit, so the written derate is never below the ratio it stands for.

OpenSTA warns (469) of any derate above 2.0. A cell and input edge whose derate exceeds 2.0 therefore gets no line. It is named with its value and the point of its largest ratio in the file's comment, it keeps its fresh delays in any analysis with the file, and it stands on signoff/pending by name (``derate:CELL/EDGE/STATE``) with its measured derate. ``hedrift derate -pending signoff/pending`` fails when a left-out edge has no row there, or when a row of the state names an edge that has a line.

2. File format
==============

The file is an SDC for the fresh library. Its comment gives the fields in the table below, and one line follows for each cell and input edge that is not left out.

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
   * - excluded
     - the count of grid points below the floor, then for each cell and input edge their count and their range of slew and load
   * - left out
     - the count of cell input edges above 2.0, then each with its derate and the arc, edge, slew, load, fresh and aged delay of its largest ratio

A line reads ``set_timing_derate -cell_delay -late -rise 1.926012 [get_lib_cells hedrift_sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__clkinv_8]``, with ``-rise`` or ``-fall`` naming the input edge.

3. Checks
=========

Every derate file is checked by the runs in the table below. ``make derate`` runs them for the three stress ages of section 4 in CI, and they fail CI when missed.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Check
     - Bound
     - Where
   * - OpenSTA reads the file with the fresh library
     - no error and no warning
     - ``hedrift derate``; tests/derate.test (derate-sta-read, derate-sta-read-two, derate-sta-read-above-two)
   * - Fresh Liberty with the derates against the aged Liberty, on a one-instance design a cell, at every grid point at or above the floor of every arc and input edge that has a line
     - never below, within the rounding of OpenSTA's 32-bit floats (at most 0.0031 ps in the runs below)
     - ``hedrift derate``; tests/derate.test (derate-sta-check-left-out, derate-sta-check-short, derate-sta-check-line-dropped)
   * - Three derates recomputed from the two Liberty files' text by a reader of the test's own
     - equal to 4 significant digits
     - tests/derate.test (derate-recompute)
   * - Floor on a test library with fresh delays of -45.6, 2.3, 4.9, 5.0 and 5.1 ps
     - the first three excluded
     - tests/derate.test (derate-floor-points, derate-floor-value)
   * - Left-out edges against the pending list
     - every one listed, no row for an edge with a line
     - ``hedrift derate -pending``; tests/derate.test (derate-pending-\*)
   * - The mapped design's derated path against the sum of its fresh cell delays times the derate of each input edge, by hand
     - within 1e-6 ns
     - tests/derate.test (derate-design-hand)

The one-instance design of a cell ties the side inputs of each arc by case analysis and times the arc with ``report_checks`` at each grid point's slew and load.

4. Derates of three stress ages
===============================

The derates below come from tests/cases/law_example.txt, whose values are illustrative and not fitted to silicon, at tt_025C_1v80. The three ages are one year and ten years at 1.8 V and 25 C (``constant 1.8 25 3.15576e7`` and ``constant 1.8 25 3.15576e8``) and the ramp of the reference thesis "Dedicated circuits for studying ageing mechanisms in advanced CMOS technologies: design and measurement", chapter 2, section II.1 (ramp stress), from 1.8 V to 2.4 V in 20 mV steps of 10 s at 125 C (``ramp 1.8 2.4``). They gave the shifts in the table below.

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
   * - ramp
     - 17.8033
     - 13.8937

The derates of each cell and input edge are listed below, from ``make derate`` in the run of ``.ci/run`` at commit 5c4eea4 on a clean clone with an empty HOME and an empty cache, on two cores (reports/derate.txt). The step took 400 s in that run (reports/ci_time.txt as committed at 26c65d1), most of it the on-demand characterisation of the three aged states. A value marked left out is above 2.0 and has no line. Sections 4 to 6 give the figures of that run, which came before one timing group a side state (commit cab218b) and the declared input edge (commit 0b8af6d). The libraries of the present code give other derates, and no report of them is committed.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cell
     - 1 y rise
     - 1 y fall
     - 10 y rise
     - 10 y fall
     - ramp rise
     - ramp fall
   * - clkinv_8
     - 1.926012
     - 1.040168
     - 2.596608 (left out)
     - 1.058072
     - 2.037405 (left out)
     - 1.049676
   * - nand3_1
     - 2.207795 (left out)
     - 1.029717
     - 3.049975 (left out)
     - 1.042924
     - 2.360343 (left out)
     - 1.036896
   * - a21oi_2
     - 1.992796
     - 1.040470
     - 2.622906 (left out)
     - 1.059141
     - 2.141432 (left out)
     - 1.049355
   * - o211ai_1
     - 1.467496
     - 1.031846
     - 1.758023
     - 1.045659
     - 1.538899
     - 1.038743
   * - mux2i_1
     - 1.237146
     - 1.033444
     - 1.391956
     - 1.049145
     - 1.269929
     - 1.041238
   * - xnor2_1
     - 1.783853
     - 1.033528
     - 2.275052 (left out)
     - 1.049277
     - 1.897003
     - 1.041215

Every falling-input derate lies between 1.03 and 1.06. Every rising-input derate takes its largest ratio at a slow input slew (1.08 ns or 1.5 ns) and a small load, where the fresh delay is 6 ps to 48 ps and the output falls when the input crosses the cell's switching point. The shifts move that point by a few mV, and the aged delay there is 5 ps to 24 ps longer than the fresh one, so the ratio is large. The same derate then applies at every other point of the cell, and the largest excess of a derated delay over the aged one on the grid is given below with the checked points.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Age
     - Points checked
     - Largest excess (ps)
     - Where
   * - one year
     - 2,966
     - 1,526
     - clkinv_8 A rise to Y fall, slew 1.5 ns, load 1.708 pF (fresh 1.677 ns, derated 3.231 ns, aged 1.705 ns)
   * - ten years
     - 2,233
     - 1,163
     - o211ai_1 C1 rise to Y fall, slew 1.5 ns, load 0.1405 pF (fresh 1.600 ns, derated 2.812 ns, aged 1.649 ns)
   * - ramp
     - 2,555
     - 1,014
     - xnor2_1 A rise to Y rise, slew 1.082 ns, load 0.1419 pF (fresh 1.180 ns, derated 2.239 ns, aged 1.225 ns)

5. Mapped design
================

The design designs/adder_parity.v (tests/cases/adder_parity.v at that run) is mapped by Yosys on the fresh library (30 cells: 3 a21oi_2, 4 clkinv_8, 5 nand3_1, 2 o211ai_1 and 16 xnor2_1) and timed in OpenSTA with an input slew of 0.05 ns and an output load of 0.005 pF in three views: the fresh library with the derate file, the six aged libraries, and the fresh library alone. The longest path of each view is then timed along the same pins and edges in the other two. The table below gives the derated view's and the aged view's longest paths (the fresh view's longest path is the aged one in every age), from the same run as section 4. The excess is the derated arrival less the aged one.

.. list-table::
   :header-rows: 1
   :widths: 12 10 26 12 12 12 16

   * - Age
     - Longest in
     - Path
     - Fresh (ns)
     - Derated (ns)
     - Aged (ns)
     - Excess (ps, %)
   * - one year
     - derated
     - a[0] rise to sum[3] rise
     - 0.6054
     - 0.8952
     - 0.6202
     - +274.99 (+44.34%)
   * - one year
     - aged
     - a[0] fall to cout rise
     - 0.7577
     - 0.8176
     - 0.7753
     - +42.31 (+5.46%)
   * - ten years
     - derated
     - a[0] fall to cout fall
     - 0.6510
     - 0.8294
     - 0.6747
     - +154.70 (+22.93%)
   * - ten years
     - aged
     - a[0] fall to cout rise
     - 0.7577
     - 0.7867
     - 0.7840
     - +2.76 (+0.35%)
   * - ramp
     - derated
     - a[0] rise to sum[3] rise
     - 0.6054
     - 0.8679
     - 0.6230
     - +244.88 (+39.31%)
   * - ramp
     - aged
     - a[0] fall to cout rise
     - 0.7577
     - 0.7821
     - 0.7788
     - +3.35 (+0.43%)

With the derates, the aged longest path is timed above its aged arrival in all three ages, even where edges of its cells are left out. The derated view makes another path the longest, at 0.83 ns to 0.90 ns against an aged longest path of 0.775 ns to 0.784 ns, because the rising-input derates that the slow-slew points set also scale the large delays of that path.

6. Limits
=========

One derate a cell and input edge cannot follow a shift that adds a nearly fixed delay at slow input slews. With the 5 ps floor, in the run of section 4, the rising-input derates run from 1.24 to 3.05 over the three ages, eight cell input edges are left out, and the derated delays exceed the aged ones by up to 1.5 ns on the grid and by up to 45% on the mapped design's longest path. A floor that follows the size of the shift, or derates limited to the slews a design uses, would narrow both, and either is a change of the design's floor (finding D3) that is not made here. The left-out edges stand on signoff/pending, whose derate rows were last written at commit 0b8af6d. They name twelve edges, with the derates of the libraries of that commit, which differ from those of section 4. Section 8 of the design review findings table gives the finding.
