=====================================
hedrift characterisation of sky130_fd_sc_hd
=====================================

1. Design
=========

Each cell is simulated from the kit's transistor netlist (libs.ref/sky130_fd_sc_hd/spice) with the device models of its process corner, included file by file from libs.tech/combined. A fresh netlist is the kit subcircuit unchanged. An aged netlist replaces each transistor's model by a wrapper device, hedrift_pfet_01v8_hvt or hedrift_nfet_01v8, which is the kit subcircuit with one more instance parameter ``dvth`` added to its ``delvto`` expression (subtracted for the PMOS, added for the NMOS, so that a positive shift always raises the threshold magnitude). The wrappers are generated into build/models/ from the kit's model text and are never committed. ``signoff`` simulates the same netlist files, with the wrapper file through ``[spice] include``.

One deck sweeps one timing group of one cell at one corner over its whole grid, both input edges, in a ``.control`` block. Decks go to a pool of two workers, each with its own run folder and one ngspice thread. The output of a deck is cached under the sha256 of the full deck text, which carries the netlist, the start-up file's hash, the hash of every included model file and the ngspice version.

2. Measurements
===============

Thresholds, slew derate and units are read from the header of the kit's tt Liberty file. The input is a linear ramp whose 20% to 80% time is the table slew. The figures are taken as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measurement
   * - delay
     - input crossing 50% to output crossing 50%
   * - slew
     - output 20% to 80% time, divided by the derate (1.0)
   * - pin capacitance
     - charge delivered by the input source over the swing at the first grid point, for each input edge; the largest over the pin's timing groups
   * - internal energy
     - supply charge times the supply, less the leakage over the window and, on a rising output, the load's C times Vdd squared
   * - leakage
     - supply current at a DC operating point of every static input state, with gmin 1e-15 so that the figure is the devices' own current

A group sensitised by several side states (a21oi_2 B1, o211ai_1 B1 and C1, mux2i_1 A0 and A1) is first simulated in each state at the four grid corners. The slowest state is swept alone when it is the slowest at all four corners on both edges. Otherwise every state is swept and the table takes the largest value at each point. Non-unate pins (mux2i_1 S, xnor2_1 A and B) get one timing group per side state with ``when`` and ``sdf_cond``.

3. Grids and numerical settings
===============================

``hedrift grid`` starts each timing group from 8 slews (5 ps to 1.5 ns) and 8 loads (0.5 fF to the load at which the slower output edge reaches 1.5 ns at the first slew, found by a bisection of 12 runs). Every interval's midpoint is simulated, and an interval whose midpoint misses bilinear interpolation by more than 3% or 1.2 ps is split, for at most 4 passes and 20 points an axis. Aged corners use the index vectors of the fresh corner.

ngspice runs with ``method=gear`` and ``reltol=1e-4``. The maximum step is one twentieth of the output slew measured on the grid, at most 20 ps and at least 0.1 ps. The stop time is the end of the input ramp plus ten output slews and twice the delay measured on the grid. A step floor of 1 ps left about four steps on the fastest output edge and missed a run with ten times smaller steps and ``reltol=1e-5`` by 1.19% in slew, so the floor is 0.1 ps (tests/step.test as run at commit 9aede3b).

The grids chosen at tt_025C_1v80 are given below (grids/tt_025C_1v80/, written by ``hedrift grid -corner tt_025C_1v80`` at commit 1494d0b, whose output gave the misses in the note column).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Groups and sizes (slews x loads)
     - Note
   * - clkinv_8
     - A 11 x 13
     - largest load 1.71 pF
   * - nand3_1
     - A 11 x 8, B 10 x 8, C 10 x 8
     -
   * - a21oi_2
     - A1 11 x 8, A2 11 x 8, B1 10 x 12
     -
   * - o211ai_1
     - A1, A2, B1, C1 10 x 8
     -
   * - mux2i_1
     - A0, A1, S with A0=0 10 x 8, S with A0=1 20 x 20
     - S with A0=1 stopped at the limit, 2.4 times the target
   * - xnor2_1
     - A with B=0 10 x 8, B with A=0 11 x 9, A with B=1 and B with A=1 20 x 20
     - the positive-unate groups stopped at the limit, 2.7 and 3.0 times the target

The three groups that stopped at the limit are positive-unate paths through two stages. Their worst midpoints lie at slow inputs (0.7 ns to 1 ns) and loads below 1 fF, where the output slew is set by the inner stage. All three pass the validation of section 4.

4. Accuracy
===========

The figures below come from the run of ``.ci/run`` at commit 0aa7fdc on a clean clone (two workers, empty cache), through its steps ``make build`` (validation), ``signoff run signoff/hedrift.toml`` (arc shares and kit median), ``hedrift dcalc`` and ``hedrift map``. Validation off the grid simulates 8 Halton points a group and edge, none within 10% of a grid line and one in the last interval of each axis, and compares them with the interpolated tables. The bound is 5% or 2 ps, whichever is larger. No group missed it, so no group was left out.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - Worst off grid, fresh (%, ps)
     - Worst off grid, aged (%, ps)
     - Worst ``signoff`` arc, fresh (share of bound)
     - Worst ``signoff`` arc, aged (share of bound)
   * - clkinv_8
     - 3.46, 5.90
     - 2.75, 5.32
     - 0.25
     - 0.18
   * - nand3_1
     - 3.01, 5.13
     - 2.88, 5.58
     - 0.50
     - 0.55
   * - a21oi_2
     - 4.23, 3.51
     - 4.04, 4.00
     - 0.31
     - 0.38
   * - o211ai_1
     - 2.81, 5.06
     - 2.76, 5.52
     - 0.36
     - 0.33
   * - mux2i_1
     - 2.88, 3.59
     - 2.83, 4.00
     - 0.17
     - 0.47
   * - xnor2_1
     - 2.65, 3.67
     - 2.53, 3.99
     - 0.29
     - 0.38

The worst percentage and the worst absolute error of a cell need not come from the same point. The share of bound is the largest error of ``signoff``'s arc items over max(5%, 2 ps). The median error of the tables against the kit's own tables at tt_025C_1v80 is 13.8% (``signoff`` reference check, plain netlists, bound 25%). The kit's tables come from extracted layouts, so plain netlists give smaller delays at small loads.

The calculator agrees with OpenSTA ``report_dcalc`` within 5.9e-5% (0.00075 ps) over 380 comparisons a corner. The 4-bit adder and parity tree mapped with each library has a longest path of 0.759 ns fresh and 0.814 ns aged (7.3% slower).

5. Cost
=======

A tt_025C_1v80 library of the six cells holds about 5,600 simulated points. On two workers it took 263 s from an empty cache and 21 s more for the validation in the run of ``.ci/run`` at commit 0aa7fdc named in section 4, about 0.09 s of one worker a point. clkinv_8 alone costs 0.096 s a point and nand3_1 0.040 s. That whole run took 11 min 7 s.
