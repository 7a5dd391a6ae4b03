=====================================
hedrift rings and chains
=====================================

1. Design
=========

A ring is an odd list of cells of cells/sky130_fd_sc_hd.tcl, each driven at its ring input with its side inputs tied as that file gives, with a wire capacitance on every net. A chain is the same list left open and driven by a ramp. Both are described by a small file in rings/, and four views are written from one description: Verilog, SPEF of the wire capacitances, SDF, and an ngspice deck of the whole ring or chain at transistor level with fresh or aged netlists.

``hedrift ring`` computes the period from the tables. The calculator walks the ring with a rising and a falling wave, each stage's input slew being the previous stage's output slew of the opposite edge and its load the next input's pin capacitance plus the wire, in the timing group of its tied side state, until no slew moves by 0.1% between rounds, for at most 20 rounds. The period is the sum of every stage's rise and fall delays. A chain is walked once for a rising and once for a falling input ramp. The SDF holds every instance's IOPATH rise and fall delays at the converged slews, with ``COND`` where the arc has a ``when``, and zero interconnect delays.

``hedrift ringsim`` runs the ring deck from an initial condition, skips two periods and takes the mean period over the next eight, at a maximum step of one twentieth of the expected stage delay. The same ring is run again at half the step and from a second start state, and the larger relative difference is the run's precision. The fresh and aged runs are written as a frequency file (CSV) with the fields of the design's section 11 and that precision. The stress voltage and the sense supply are separate fields and separate arguments, and one function writes the supply into every ring and chain deck, taking only the sense supply.

2. Checks
=========

OpenSTA reads every Verilog, SPEF and SDF file written, and any warning or error line fails the check. The SPEF joins each net's driver and load pins by a zero-ohm resistor, so that OpenSTA keeps the wire as one lumped capacitance. With the SDF annotated, OpenSTA's ``report_edges`` gives back every instance's delays, which must match what the calculator wrote within 0.01 ps. This is the second computation of the SDF values. For a chain, OpenSTA with the Liberty and the SPEF alone reports the path delay for both input edges.

Each stage takes the timing group of its tied side state, so a mux2i_1 stage (A1=0, S=0) takes the group A0_A1_0_S_0, whose ``when`` is ``!A1&!S``, and its SDF IOPATH carries that group's ``sdf_cond`` (tests/ring.test, ring-side-state-group). OpenSTA propagates the tied constants of the Verilog and times a chain through the group whose ``when`` holds.

The timed-path gate (``hedrift paths``, run in CI) compares every ring's period from the tables with its transient run, and every chain's OpenSTA path delay with its transient run, at the four CI corners below, fresh and aged. The bound is 10%, and a row outside it fails the gate. No list excuses a row. The gate also fails when a CI corner is missing from corners/built.tcl. A ring whose cell model cannot be brought inside the bound leaves that arc, in that state, out of the written library and stands on signoff/pending by name with its measured error. The hand calculation of tests/ring.test checks the 11-stage clkinv_8 ring's period against 2 N times the mean of its rise and fall stage delays, looked up by hand from the Liberty tables.

For ring-oscillator correlation the figure that counts is the ageing shift, so ``hedrift paths`` also reports, for every ring and chain, the shift from the tables (aged less fresh) against the transient shift, as a percentage of the transient shift. The shift is reported and not gated.

3. Results
==========

The CI set holds the six 11-stage one-cell rings, a mixed ring of all six cells and a second clkinv_8 (7 stages), four mixed rings of 5 to 13 stages with wires from 0.5 fF to 20 fF (ring_mixed_5, ring_mixed_9, ring_mixed_13 and ring_wire_7), and two chains, at tt_025C_1v80 and tt_025C_1v40, fresh and aged by 50 mV (PMOS) and 20 mV (NMOS). The figures below come from ``bin/hedrift paths`` in the run of ``.ci/run`` at commit be7796a on a clean clone with an empty HOME and an empty cache, on two cores (``taskset -c 0,1``), whose report is committed as reports/paths.txt. Each cell gives the tables' figure and the transient figure in ns and the error of the first against the second.

The ring periods are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

The chain delays, from OpenSTA with each Liberty and the SPEF against the transient run, are given below.

   * - Ring
     - tt_025C_1v80
     - tt_025C_1v80_aged_p50_n20
     - tt_025C_1v40
     - tt_025C_1v40_aged_p50_n20
   * - ring_a21oi_2
     - 1.82191 / 1.79810 (+1.32%)
     - 1.95211 / 1.92233 (+1.55%)
     - 3.45691 / 3.44860 (+0.24%)
     - 3.88681 / 3.86690 (+0.51%)
   * - ring_clkinv_8
     - 0.65108 / 0.67359 (-3.34%)
     - 0.68372 / 0.71041 (-3.76%)
     - 1.07073 / 1.15205 (-7.06%)
     - 1.16817 / 1.26057 (-7.33%)
   * - ring_mixed
     - 1.71477 / 1.71169 (+0.18%)
     - 1.84170 / 1.83945 (+0.12%)
     - 3.34442 / 3.36547 (-0.63%)
     - 3.76102 / 3.78713 (-0.69%)
   * - ring_mixed_13
     - 3.79460 / 3.81369 (-0.50%)
     - 4.07965 / 4.09983 (-0.49%)
     - 7.51871 / 7.57816 (-0.78%)
     - 8.48477 / 8.55282 (-0.80%)
   * - ring_mixed_5
     - 1.72856 / 1.64936 (+4.80%)
     - 1.85859 / 1.78088 (+4.36%)
     - 3.42267 / 3.35187 (+2.11%)
     - 3.84768 / 3.78596 (+1.63%)
   * - ring_mixed_9
     - 2.68384 / 2.69900 (-0.56%)
     - 2.88212 / 2.89916 (-0.59%)
     - 5.21872 / 5.28880 (-1.33%)
     - 5.86386 / 5.94759 (-1.41%)
   * - ring_mux2i_1
     - 2.20667 / 2.21159 (-0.22%)
     - 2.35986 / 2.36429 (-0.19%)
     - 4.21612 / 4.30277 (-2.01%)
     - 4.73839 / 4.82730 (-1.84%)
   * - ring_nand3_1
     - 1.47262 / 1.57015 (-6.21%)
     - 1.56274 / 1.67156 (-6.51%)
     - 2.66091 / 2.91258 (-8.64%)
     - 2.93925 / 3.21875 (-8.68%)
   * - ring_o211ai_1
     - 2.94261 / 2.90345 (+1.35%)
     - 3.15571 / 3.11719 (+1.24%)
     - 5.66110 / 5.64130 (+0.35%)
     - 6.36448 / 6.34610 (+0.29%)
   * - ring_wire_7
     - 3.41592 / 3.42762 (-0.34%)
     - 3.67487 / 3.68712 (-0.33%)
     - 6.65533 / 6.72980 (-1.11%)
     - 7.46004 / 7.55759 (-1.29%)
   * - ring_xnor2_1
     - 2.98664 / 2.98604 (+0.02%)
     - 3.21306 / 3.21059 (+0.08%)
     - 5.83658 / 5.83002 (+0.11%)
     - 6.57919 / 6.57720 (+0.03%)

The ageing shifts, aged by 50 mV (PMOS) and 20 mV (NMOS) less fresh, are given below with the error of the tables' shift against the transient shift.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

Every row is inside the 10% bound. The worst period error is that of ring_nand3_1 at tt_025C_1v40_aged_p50_n20 (-8.68%), and the worst shift error that of ring_clkinv_8 at 1.8 V (-11.35%). The mux2i_1 ring was 10.08% over its transient run at tt_025C_1v80 and 10.46% aged (run at commit e94151c), because its A0 table held the larger value of its two side states while the ring ties the faster one (A1=0). With one timing group a side state it is -0.22% and -0.19%. The one-cell rings of clkinv_8 and nand3_1 run 3% to 9% slower than their tables, more at 1.4 V, and their tables' shifts are 9% to 11% short of the transient shifts. Their loads are the pin capacitance of the next input, measured with a ramp into a fixed load, while a ring's input sees a gate-shaped edge and its own output switching.

4. Cost
=======

On two cores the gate took 151 s for the four corners and thirteen rings and chains in that run (129 s for nine at commit e94151c). A ring period from the tables took 3.5 ms and the transient base run of the same 11-stage clkinv_8 ring 13.4 s, 3,821 times as long, and a calculator lookup cost 25.7 us (``tclsh bench/lookup.tcl tt_025C_1v80`` at commit 1675790, reports/benchmark_lookup.txt; the machine's other cores were idle, and repeated runs gave 25 us to 50 us a lookup).
