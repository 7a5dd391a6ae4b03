===========================================
hedrift characterisation of sky130_fd_sc_hd
===========================================

1. Design
=========

Each cell is simulated from the kit's transistor netlist (libs.ref/sky130_fd_sc_hd/spice) with the device models of its process corner, included file by file from libs.tech/combined. A fresh netlist is the kit subcircuit unchanged. An aged netlist replaces each transistor's model by a wrapper device, hedrift_pfet_01v8_hvt or hedrift_nfet_01v8, which is the kit subcircuit with one more instance parameter ``dvth`` added to its ``delvto`` expression (subtracted for the PMOS, added for the NMOS, so that a positive shift always raises the threshold magnitude). The wrappers are generated into build/models/ from the kit's model text and are never committed. ``signoff`` simulates the same netlist files, with the wrapper file through ``[spice] include``.

One deck sweeps at most 60 points of one timing group of one cell at one corner, both input edges, in a ``.control`` block. Decks go to a pool of two workers, each with a run folder of its own process and one ngspice thread. A run counts only when ngspice exits by itself with status 0 and its last line is its own closing line. Its measured values are cached under the sha256 of the full deck text, which carries the netlist, the start-up file's hash, the hash of every included model file and the ngspice version, and each cache entry carries a CRC-32 of its values, checked on every read.

2. Measurements
===============

Thresholds, slew derate and units are read from the header of the kit's tt Liberty file. The input is the declared edge of templates/edge.tcl, scaled so that its 20% and 80% crossings lie one table slew apart, and its points are the breakpoints of the input source. The edge is 0.15 of the way from a linear ramp to the mean edge of the nets of ring_clkinv_8 at tt_025C_1v80 (``hedrift edge -blend 0.15``), the blend that brought the rings of the CI set closest in the study of the rings and chains datasheet (hedrift rings and chains), section 4. The CI ring set therefore chose this model, and a held-out ring set, committed before its runs, checks it at seven corners (that datasheet, section 2). The same edge is declared to ``signoff`` as its ``[models] waveform`` and written in every Liberty file as its ``normalized_driver_waveform``. The figures are taken as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measurement
   * - delay
     - input crossing 50% to output crossing 50%, each point one input edge from a settled DC state
   * - slew
     - output 20% to 80% time, divided by the derate (1.0)
   * - pin capacitance
     - charge delivered by the input source over the swing at the first grid point, for each input edge, the largest over the pin's timing groups; the mean of the two edges is the pin's ``capacitance``
   * - rise and fall capacitance
     - ``capacitance`` times 1 + m/2 (``rise_capacitance``) and 1 - m/2 (``fall_capacitance``), where m is the median over every grid point of the pin's timing groups of (C1r - C1f) / (C1r + C1f), and C1r and C1f are the receiver capacitances before the threshold of a rising and a falling input (section 4 of the rings and chains datasheet)
   * - receiver capacitance
     - charge delivered by the input source from the start of the edge to its 50% crossing, over that voltage step (receiver_capacitance1), and from there to the end of the window, over the rest (receiver_capacitance2), for each input edge and every grid point of the timing group
   * - internal energy
     - supply charge times the supply, less the leakage over the window and, on a rising output, the load's C times Vdd squared
   * - leakage
     - supply current at a DC operating point of every static input state, with gmin 1e-15 so that the figure is the devices' own current

Every timing group is swept in exactly one side state. Where several side states sensitise one pin (a21oi_2 B1 and o211ai_1 B1 and C1 with three states each, mux2i_1 A0 and A1 with two, and the non-unate pins mux2i_1 S and xnor2_1 A and B), each state has a timing group of its own, with a ``when`` and an ``sdf_cond`` that fix every side input, and its own delay, transition and power tables. The cell loader checks that each such ``when`` and ``sdf_cond`` is exactly that of the group's state, and tests/states.test checks that every sensitising state of every pin has one group. A ring, chain or design whose side inputs are tied takes the group of its tied state, and OpenSTA, with no constant on a side input, times every conditional arc and keeps the worst.

3. Grids and numerical settings
===============================

``hedrift grid`` starts each timing group from 8 slews (5 ps to 1.5 ns) and 8 loads (0.5 fF to the load at which the slower output edge reaches 1.5 ns at the first slew in the fresh state, found by a bisection of 12 runs). An aged corner uses the index vectors of the fresh corner with the same process, supply and temperature, so the grid is chosen over the fresh state and every aged twin of corners/built.tcl together. Every interval's midpoint is simulated in each of those states, and in the last interval of each axis the points at one third and two thirds as well, because that interval is the widest and its error is not largest at its centre. An interval whose worst miss of bilinear interpolation over those points and states exceeds 3% or 1.2 ps is split at its midpoint, for at most 4 passes and 20 points an axis.

Each timing group has its own index vectors, so the groups of one output end at different loads (xnor2_1 at tt_025C_1v80 from 70.2 fF to 141.9 fF). An output's ``max_transition`` and ``max_capacitance`` are the smallest last slew and the smallest last load index over the cell's groups, so that every point up to both limits lies inside every table of the output and no lookup there extrapolates.

ngspice runs with ``method=gear`` and ``reltol=1e-4``. The maximum step is one twentieth of the expected output slew, at most 20 ps and at least 0.1 ps. A point whose step was more than 1.25 times the step of the output slew it measured is simulated again with that slew, for at most three rounds, because a new grid point starts from a generous guess of its slew and a step set by that guess gave slews up to 15% high. The stop time is the end of the input edge plus ten output slews and twice the expected delay. A step floor of 1 ps left about four steps on the fastest output edge and missed a run with ten times smaller steps and ``reltol=1e-5`` by 1.19% in slew, so the floor is 0.1 ps (tests/step.test as run at commit 9aede3b). A deck that ends in "Timestep too small" exactly at a stop time, after every measurement of the point was taken, is simulated again with its stop times moved by 1e-5.

A deck holds at most 60 points, and the decks of a corner, its validation decks among them, go to the two workers longest first.

The grids of the four fresh corners were chosen by ``hedrift grid -corner C -cells {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}`` on the code of commit dc547a2, over each corner and its aged twin (ff_n40C_1v95 has none), two workers on two cores, in 1,011 s for ss_100C_1v60 (grids committed at ba2071e), 1,132 s for tt_025C_1v40 (d70f4e1), 1,234 s for tt_025C_1v80 (529cf7f) and 1,039 s for ff_n40C_1v95 (c4338e7). Every group met the refinement target, and none reached the 20-point limit. The sizes (slews x loads) are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Cell
     - tt_025C_1v80
     - tt_025C_1v40
     - ss_100C_1v60
     - ff_n40C_1v95
   * - clkinv_8
     - A 10 x 12
     - A 9 x 8
     - A 9 x 10
     - A 10 x 15
   * - nand3_1
     - A, B, C 10 x 8
     - A, B, C 8 x 8
     - A, B, C 9 x 8
     - A, B 11 x 10, C 11 x 11
   * - a21oi_2
     - A1, A2 10 x 8, B1_A1_0_A2_0 and B1_A1_0_A2_1 11 x 11, B1_A1_1_A2_0 12 x 11
     - A1, A2 8 x 8, B1 (each of three states) 9 x 8
     - A1, A2 9 x 8, B1 (each state) 10 x 8
     - A1, A2 11 x 10, B1_A1_0_A2_0 11 x 15, B1_A1_0_A2_1 12 x 14, B1_A1_1_A2_0 12 x 13
   * - o211ai_1
     - C1_A1_1_A2_1_B1_1 11 x 8, the other seven 10 x 8
     - every group 8 x 8
     - A1, B1_A1_1_A2_0_C1_1, C1_A1_1_A2_0_B1_1 8 x 8, the other five 9 x 8
     - A1, B1_A1_1_A2_0_C1_1, C1_A1_1_A2_0_B1_1 11 x 8, A2, B1_A1_0_A2_1_C1_1, C1_A1_0_A2_1_B1_1 11 x 10, B1_A1_1_A2_1_C1_1, C1_A1_1_A2_1_B1_1 11 x 11
   * - mux2i_1
     - A0_A1_0_S_0, A1_A0_0_S_1, S_A1 10 x 8, A0_A1_1_S_0, A1_A0_1_S_1 11 x 8, S_A0 8 x 8
     - every group 8 x 8
     - S_A0 8 x 8, the other five 9 x 8
     - A0_A1_0_S_0, A1_A0_0_S_1 11 x 10, A0_A1_1_S_0, A1_A0_1_S_1 11 x 11, S_A0 9 x 8, S_A1 11 x 9
   * - xnor2_1
     - A_B0 10 x 8, A_B1, B_A1 9 x 8, B_A0 10 x 9
     - every group 8 x 8
     - A_B0, B_A0 9 x 8, A_B1, B_A1 8 x 8
     - A_B0 11 x 10, A_B1, B_A1 10 x 8, B_A0 11 x 11
   * - points a corner
     - 2,336
     - 1,760
     - 1,938
     - 3,060

The grids before, chosen on the fresh state alone and by midpoints only (at commit 2e1e58d, before the declared input edge, and for the split side states on the tree of commit cab218b), held 2,381, 2,002, 2,032 and 3,122 points, so the new ones are not finer everywhere: most tt_025C_1v40 groups met the target on the 8 x 8 start grid with the declared edge.

The worst validation error of each aged twin before and after the change is given below, as the gate's worst row and its share of the bound. "Before" is ``hedrift characterise`` on the tree of commit 8e6712e, "after" the run at the commit of each corner's new grid.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Aged twin
     - Before (8e6712e)
     - After
   * - ss_100C_1v60_aged_p50_n20
     - -3.22% (-4.07 ps), clkinv_8, 0.645 of the bound
     - -3.14% (-10.17 ps), clkinv_8 at 1.291 ns, 0.627 (ba2071e)
   * - tt_025C_1v40_aged_p50_n20
     - -3.66% (-11.32 ps), clkinv_8, 0.732
     - -2.91% (-16.42 ps), clkinv_8, 0.581 (d70f4e1)
   * - tt_025C_1v80_aged_p50_n20
     - -4.06% (-1.72 ps), a21oi_2 B1_A1_0_A2_1, 0.813
     - -4.06% at the same point, 0.812 (529cf7f)

Validation now holds one point in the upper half of the last slew interval of every group. The point of the fourth review, clkinv_8 A fall at ss_100C_1v60_aged_p50_n20 with a slew of 1.199 ns and a load of 0.02266 pF, read 280.20 ps against 294.26 ps from a direct run driven by the declared edge on the old grid (-4.78%), and reads 284.88 ps against 294.25 ps (-3.18%) on the new one (tests/validate.test, validate-9.1).

Group ids are those of cells/sky130_fd_sc_hd.tcl (S_A0 is S with A0=1 and A1=0, A_B1 is A with B=1, and B1_A1_0_A2_1 is B1 with A1=0 and A2=1). Before the step check, the positive-unate groups S_A0, A_B1 and B_A1 stopped at the 20 x 20 limit at tt_025C_1v80, tt_025C_1v40 and ss_100C_1v60 with midpoint misses of 2.4 to 3.3 times the target, and the tt_025C_1v80 grids held 2,626 points (grids/ at commit e0416b5).

4. Accuracy
===========

The figures below come from the run of ``.ci/run`` at commit ef92344 on a clean clone with an empty HOME, two workers on two cores (``taskset -c 0,1``) and an empty cache, through its steps ``make build`` and ``hedrift gate`` (validation), ``signoff run signoff/hedrift.toml`` (arc items and kit median), ``hedrift dcalc`` and ``hedrift map``. Every table was measured with the declared input edge, and ``signoff`` simulated its arcs with the same edge. Validation off the grid simulates, for every group and edge, 8 Halton points, none within 10% of a grid line and one in the last interval of each axis, the centres of the grid cells next to the group's worst midpoint in the grid file, and the output's ``max_transition`` and ``max_capacitance`` together. The bound is 5% or 2 ps, whichever is larger. Each point is one input edge from a settled DC state. An edge that follows the opposite edge within a few nanoseconds, while a stacked internal node still holds its charge, is not covered by the bound, and in o211ai_1, mux2i_1, a21oi_2, nand3_1 and xnor2_1 it misses it. In that run every one of the 7,616 validation values of the 27 timing groups at the seven corners met the bound and signoff/pending holds no arc row, so no group was left out, and ``signoff`` passed all 1,816 arc items and all three kit comparisons (verdict SIGNOFF PASS).

The table gives, for each corner, the worst error off the grid in percent and in ps (from different points), the worst of the centre points alone, the largest share of the bound, and the median error of the tables against the kit's own tables.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 12 16

   * - Corner
     - Worst (%)
     - Worst (ps)
     - Centres (%, ps)
     - Share of bound
     - Kit median
   * - tt_025C_1v80
     - 9.40 (mux2i_1 A1_A0_1_S_1, 0.5 ps)
     - 17.29 (a21oi_2 B1_A1_0_A2_0, limit point l_r_9)
     - 4.93, 16.59
     - 0.77
     - 10.854%
   * - tt_025C_1v80_aged_p50_n20
     - 4.98 (mux2i_1 A1_A0_1_S_1, 0.8 ps)
     - 17.44 (a21oi_2 B1_A1_0_A2_0, limit point l_r_9)
     - 4.06, 15.71
     - 0.81
     - not compared (aged)
   * - tt_025C_1v40
     - 3.07 (o211ai_1 C1_A1_1_A2_1_B1_1)
     - 17.77 (clkinv_8)
     - 3.07, 17.77
     - 0.61
     - no kit table
   * - tt_025C_1v40_aged_p50_n20
     - 2.91 (clkinv_8)
     - 17.35 (clkinv_8)
     - 2.91, 17.35
     - 0.58
     - not compared (aged)
   * - ss_100C_1v60
     - 3.13 (clkinv_8)
     - 16.04 (a21oi_2 B1_A1_0_A2_0, limit point l_r_9)
     - 3.13, 10.74
     - 0.63
     - 24.464%
   * - ss_100C_1v60_aged_p50_n20
     - 3.14 (clkinv_8)
     - 16.04 (a21oi_2 B1_A1_0_A2_0, limit point l_r_9)
     - 3.14, 11.64
     - 0.63
     - not compared (aged)
   * - ff_n40C_1v95
     - 83.04 (xnor2_1 B_A1, a 0.73 ps delay)
     - 15.37 (o211ai_1 C1_A1_1_A2_1_B1_1)
     - 20.81, 15.37
     - 0.89
     - 10.994%

The percent, ps and centre figures are those of reports/validation_CORNER.txt. The share of bound is the largest error over max(5% of the simulated value, 2 ps), taken over every validation value of the corner (build/reports/validation_CORNER.csv of the same run), and the largest, 0.89 at ff_n40C_1v95, is 1.78 ps on a 27.1 ps delay at a centre point of mux2i_1 S_A1. The 83% at ff_n40C_1v95 is 0.60 ps on a delay of 0.73 ps at a 1.37 ns input slew, and the 9.40% at tt_025C_1v80 is 0.51 ps on 5.4 ps, both at Halton points and well inside the 2 ps floor. The 20.81% of the ff_n40C_1v95 centres is 1.53 ps on a delay of -7.3 ps (nand3_1 B). The largest error in ps at tt_025C_1v80, its aged twin and both ss_100C_1v60 corners comes from a limit point, the rising input of a21oi_2 B1_A1_0_A2_0 at its output's ``max_transition`` of 1.5 ns and ``max_capacitance`` (l_r_9). It is 2.5% or less there, on delays of 0.69 ns to 0.85 ns, and no limit point gives the largest share of any corner (the largest among them is 0.50, at tt_025C_1v80). Where the centre figures equal the overall worst, the worst point was a centre point, so the eight Halton points alone would have reported less. The kit median is ``signoff``'s reference check on plain netlists (bound 25%). The kit's tables come from extracted layouts, so plain netlists give smaller delays at small loads.

The kit has one unconditional B1 (and C1) table for a21oi_2 and o211ai_1, and ``signoff`` compares every side-state group of a pin with it. With one group a side state and a linear input ramp, o211ai_1 had eight groups at 30.2% from the kit's ss tables at the median, which put the ss_100C_1v60 median at 25.36%, over the bound (``signoff run`` on the seven-corner build of the tree of commit cab218b), so o211ai_1 was left out of that corner at commit be7796a. The declared input edge makes the tables slower and closer to the kit's, and with it the ss_100C_1v60 median was 24.79% with o211ai_1 in the run at commit 0b8af6d, so o211ai_1 is back in the ss_100C_1v60 library. In the run at ef92344 the medians are 10.854%, 24.464% and 10.994% (reports/kit_medians.txt, written by bench/kit_medians.tcl from ``signoff``'s report), the same as in the run at commit 996fdf3. The ss_100C_1v60 margin of 0.54% is still thin, and o211ai_1 is the furthest cell there at 29.2%.

The calculator agrees with OpenSTA ``report_dcalc`` within the 0.1% or 0.01 ps gate at every built corner (``hedrift dcalc``), and the 4-bit adder and parity tree maps and times with every library (``hedrift map``).

5. Cost
=======

The committed report reports/ci_time.txt gives the time of every CI step on two cores in the run it names. With one timing group a side state (27 groups a corner) and a linear ramp, the run of ``.ci/run`` at commit be7796a took 1,486 s, ``hedrift build`` 401 s and ``signoff run`` 44 s (reports/ci_time.txt as committed at 0a30084), against 669 s and 95 s in the run at commit 5c4eea4 with 21 groups and a sweep of every side state at the four grid corners (reports/ci_time.txt as committed at 26c65d1). The declared input edge lasts 2.05 table slews from its start to the rail (templates/edge.tcl), where a ramp lasts 1.67, so every point runs longer. The run at commit 47f3bf1, with the machine's other six cores running a few light tests in its first minutes, took 1,810 s (30.2 min), ``make test`` 333 s, ``hedrift build`` 527 s and ``signoff run`` 78 s (reports/ci_time.txt). Each of these runs tested before it built. Since commit 7910515 ``.ci/run`` builds the libraries first, and the tests take the build's ngspice runs from the shared deck cache. In the run at commit 6625edc (reports/ci_time.txt) the whole run took 2,222 s, ``hedrift build`` 636 s, ``make test`` 170 s and ``signoff run`` 45 s, and the runs at ef92344 and 1a226a6 on the same machine took 3,099 s and 3,058 s (build 701 s and 758 s). The validation points at each output's max_transition and max_capacitance cost little: ``bin/hedrift characterise -corner tt_025C_1v80 -workers 2`` on two cores with an empty cache took 75.8 s with them and 73.4 s without them, on the code of 5b0654e.

The pool balance and the cost of a rerun were measured by ``tclsh bench/balance.tcl tt_025C_1v80`` under ``taskset -c 0,1`` at commit 04b1afe (reports/benchmark_tt_025C_1v80.txt). The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Measured
     - Goal
   * - wall time with 2 workers over half the summed ngspice time, nand3_1
     - 1.10
     - 1.1 or less
   * - the same for clkinv_8
     - 1.05
     - 1.1 or less
   * - the same for the whole corner
     - 1.03
     -
   * - longest deck over the corner's summed ngspice time
     - 0.026
     - 0.1 or less
   * - unchanged rerun over the cold wall time (no ngspice run)
     - 2.3%
     - 3% or less
   * - ``deck::setting`` of an aged cell
     - 0.007 s a call
     - each include hashed once a run
