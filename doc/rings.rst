=====================================
hedrift rings and chains
=====================================

1. Design
=========

A ring is an odd list of cells of cells/sky130_fd_sc_hd.tcl, each driven at its ring input with its side inputs tied as that file gives, with a wire capacitance on every net. A chain is the same list left open and driven by a ramp. Both are described by a small file in rings/, and four views are written from one description: Verilog, SPEF of the wire capacitances, SDF, and an ngspice deck of the whole ring or chain at transistor level with fresh or aged netlists.

``hedrift ring`` computes the period from the tables. The calculator walks the ring with a rising and a falling wave, each stage's input slew being the previous stage's output slew of the opposite edge and its load the next input's pin capacitance plus the wire, until no slew moves by 0.1% between rounds, for at most 20 rounds. The period is the sum of every stage's rise and fall delays. A chain is walked once for a rising and once for a falling input ramp. The SDF holds every instance's IOPATH rise and fall delays at the converged slews, with ``COND`` where the arc has a ``when``, and zero interconnect delays.

``hedrift ringsim`` runs the ring deck from an initial condition, skips two periods and takes the mean period over the next eight, at a maximum step of one twentieth of the expected stage delay. The same ring is run again at half the step and from a second start state, and the larger relative difference is the run's precision. The fresh and aged runs are written as a frequency file (CSV) with the fields of the design's section 11 and that precision. The stress voltage and the sense supply are separate fields and separate arguments, and one function writes the supply into every ring and chain deck, taking only the sense supply.

2. Checks
=========

OpenSTA reads every Verilog, SPEF and SDF file written, and any warning or error line fails the check. The SPEF joins each net's driver and load pins by a zero-ohm resistor, so that OpenSTA keeps the wire as one lumped capacitance. With the SDF annotated, OpenSTA's ``report_edges`` gives back every instance's delays, which must match what the calculator wrote within 0.01 ps. This is the second computation of the SDF values. For a chain, OpenSTA with the Liberty and the SPEF alone reports the path delay for both input edges.

The timed-path gate (``hedrift paths``, run in CI) compares every ring's period from the tables with its transient run, and every chain's OpenSTA path delay with its transient run, fresh and aged. The bound is 10%. A ring or chain outside it stays in as a listed miss in rings/misses with its measured error and reason, and the gate fails when a miss is not listed, when a listed error moves, or when a listed miss passes. The hand calculation of tests/ring.test checks the 11-stage clkinv_8 ring's period against 2 N times the mean of its rise and fall stage delays, looked up by hand from the Liberty tables.

3. Results
==========

The CI set holds the six 11-stage one-cell rings, a mixed ring of all six cells and a second clkinv_8 (7 stages), and two chains, at tt_025C_1v80 and tt_025C_1v40, fresh and aged by 50 mV (PMOS) and 20 mV (NMOS). The figures below come from ``bin/hedrift paths`` in the run of ``.ci/run`` at commit e94151c on a clean clone with an empty HOME and an empty cache, on two cores (``taskset -c 0,1``), whose report is committed as reports/paths.txt. Each cell gives the tables' figure and the transient figure in ns and the error of the first against the second.

The ring periods are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20
   * - Ring
     - tt_025C_1v80
     - tt_025C_1v80_aged_p50_n20
     - tt_025C_1v40
     - tt_025C_1v40_aged_p50_n20
   * - ring_clkinv_8
     - 0.65108 / 0.67359 (-3.34%)
     - 0.68372 / 0.71041 (-3.76%)
     - 1.07073 / 1.15205 (-7.06%)
     - 1.16817 / 1.26057 (-7.33%)
   * - ring_nand3_1
     - 1.47262 / 1.57015 (-6.21%)
     - 1.56274 / 1.67156 (-6.51%)
     - 2.66091 / 2.91258 (-8.64%)
     - 2.93925 / 3.21875 (-8.68%)
   * - ring_a21oi_2
     - 1.82191 / 1.79810 (+1.32%)
     - 1.95211 / 1.92233 (+1.55%)
     - 3.45691 / 3.44860 (+0.24%)
     - 3.88681 / 3.86690 (+0.51%)
   * - ring_o211ai_1
     - 2.94261 / 2.90345 (+1.35%)
     - 3.15571 / 3.11719 (+1.24%)
     - 5.66110 / 5.64130 (+0.35%)
     - 6.36448 / 6.34610 (+0.29%)
   * - ring_mux2i_1
     - 2.43472 / 2.21187 (+10.08%)
     - 2.61195 / 2.36459 (+10.46%)
     - 4.64629 / 4.30326 (+7.97%)
     - 5.23428 / 4.82788 (+8.42%)
   * - ring_xnor2_1
     - 2.98664 / 2.98604 (+0.02%)
     - 3.21306 / 3.21059 (+0.08%)
     - 5.83658 / 5.83002 (+0.11%)
     - 6.57919 / 6.57720 (+0.03%)
   * - ring_mixed
     - 1.73533 / 1.71170 (+1.38%)
     - 1.86459 / 1.83944 (+1.37%)
     - 3.38465 / 3.36521 (+0.58%)
     - 3.80758 / 3.78723 (+0.54%)

The chain delays, from OpenSTA with each Liberty and the SPEF against the transient run, are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20
   * - Ring
     - tt_025C_1v80
     - tt_025C_1v80_aged_p50_n20
     - tt_025C_1v40
     - tt_025C_1v40_aged_p50_n20
   * - chain_mixed, rise input
     - 0.67702 / 0.67568 (+0.20%)
     - 0.73149 / 0.72898 (+0.34%)
     - 1.29873 / 1.29815 (+0.05%)
     - 1.47339 / 1.47243 (+0.07%)
   * - chain_mixed, fall input
     - 0.60682 / 0.59891 (+1.32%)
     - 0.64507 / 0.63641 (+1.36%)
     - 1.12388 / 1.12030 (+0.32%)
     - 1.23972 / 1.23865 (+0.09%)
   * - chain_stack, rise input
     - 0.64007 / 0.64207 (-0.31%)
     - 0.68881 / 0.69036 (-0.22%)
     - 1.24809 / 1.25023 (-0.17%)
     - 1.40647 / 1.40898 (-0.18%)
   * - chain_stack, fall input
     - 0.46365 / 0.46262 (+0.22%)
     - 0.49059 / 0.49135 (-0.16%)
     - 0.82682 / 0.84642 (-2.32%)
     - 0.90768 / 0.93420 (-2.84%)

Two rows miss the bound and stand in rings/misses: ring_mux2i_1 at tt_025C_1v80 (+10.08%) and at tt_025C_1v80_aged_p50_n20 (+10.46%). The A0 group of mux2i_1 is sensitised by two side states (A1=0 and A1=1 with S=0), and its table holds the larger value of the two at every point, as a Liberty arc without ``when`` must. The ring ties A1=0, the faster state, so the tables overstate its period. With A1=1 tied instead, the same ring's tables are 6.6% over its transient run (a run at tt_025C_1v80 outside CI), which is still over because the slower state differs between edges and points. The one-cell rings of clkinv_8 and nand3_1 run 3% to 9% slower than their tables, more at 1.4 V. Their loads are the pin capacitance of the next input, measured with a ramp into a fixed load, while a ring's input sees its own output switching.

4. Cost
=======

On two cores the gate took 129 s for the four corners in that run. A ring period from the tables took 3.5 ms and the transient base run of the same 11-stage clkinv_8 ring 13.4 s, 3,821 times as long, and a calculator lookup cost 25.7 us (``tclsh bench/lookup.tcl tt_025C_1v80`` at commit 1675790, reports/benchmark_lookup.txt; the machine's other cores were idle, and repeated runs gave 25 us to 50 us a lookup).
