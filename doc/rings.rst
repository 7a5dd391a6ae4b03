=====================================
hedrift rings and chains
=====================================

1. Design
=========

A ring is an odd list of cells of cells/sky130_fd_sc_hd.tcl, each driven at its ring input with its side inputs tied as that file gives, with a wire capacitance on every net. A chain is the same list left open and driven by the declared input edge of the characterisation (templates/edge.tcl). Both are described by a small file in rings/, and four views are written from one description: Verilog, SPEF of the wire capacitances, SDF, and an ngspice deck of the whole ring or chain at transistor level with fresh or aged netlists.

A chain can also carry fan-out. The description keys are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Meaning
   * - ``fanout {COPIES WIRE}``
     - every net that feeds a stage, net in as well, carries COPIES inputs of that stage's cell, the stage's own and side copies tied as the ring ties, each side copy with WIRE pF on its own output
   * - ``driver {CELL WIRE}``
     - the declared edge drives net src, and CELL drives net in with WIRE pF of its own; the chain is timed from net in at the 20% to 80% times that its run measures there, divided by the slew derate
   * - ``sink {CELL WIRE}``
     - one CELL on the last net, with WIRE pF on its own output

The side copies and the sink stand in the Verilog, SPEF and SDF views. The driver stands only in the transistor deck, because the views time the chain from port in.

``hedrift ring`` computes the period from the tables. The calculator walks the ring with a rising and a falling wave, each stage's input slew being the previous stage's output slew of the opposite edge and its load the wire plus the ``rise_capacitance`` or ``fall_capacitance`` of every input on its net for the edge that the input sees, as OpenSTA takes them, in the timing group of its tied side state, until no slew moves by 0.1% between rounds, for at most 20 rounds. The period is the sum of every stage's rise and fall delays. A chain is walked once for a rising and once for a falling input edge. The walk can also load a stage with the next input's receiver capacitance of the first half of the edge, or of the whole edge, looked up at the slew the stage hands on and the next stage's own load, and it repeats each stage's lookup until its load moves by less than 0.01%. The study of section 4 chose the pin capacitances, which are also the load that OpenSTA takes. The SDF holds every instance's IOPATH rise and fall delays at the converged slews, with ``COND`` where the arc has a ``when``, and zero interconnect delays.

``hedrift ringsim`` runs the ring deck from an initial condition, skips two periods and takes the mean period over the next eight, at a maximum step of one twentieth of the expected stage delay. The same ring is run again at half the step and from a second start state, and the larger relative difference is the run's precision. The fresh and aged runs are written as a frequency file (CSV) with the fields of the design's section 11 and that precision. The stress voltage and the sense supply are separate fields and separate arguments, and one function writes the supply into every ring and chain deck, taking only the sense supply.

2. Checks
=========

OpenSTA reads every Verilog, SPEF and SDF file written, and any warning or error line fails the check. The SPEF joins each net's driver and load pins by a zero-ohm resistor, so that OpenSTA keeps the wire as one lumped capacitance. With the SDF annotated, OpenSTA's ``report_edges`` gives back every instance's delays, which must match what the calculator wrote within 0.01 ps. This is the second computation of the SDF values. For a chain, OpenSTA reports the path delay for both input edges twice: with the Liberty and the SPEF alone, and with the SDF annotated, which must equal the walk's sum.

Each stage takes the timing group of its tied side state, so a mux2i_1 stage (A1=0, S=0) takes the group A0_A1_0_S_0, whose ``when`` is ``!A1&!S``, and its SDF IOPATH carries that group's ``sdf_cond`` (tests/ring.test, ring-side-state-group). OpenSTA propagates the tied constants of the Verilog and times a chain through the group whose ``when`` holds.

The timed-path gate (``hedrift paths``, run in CI) compares every ring's period from the tables with its transient run, and every chain's delay from OpenSTA with its transient run, both with the walk's SDF and with the Liberty and the SPEF alone, which is the delay a user of the Liberty gets. The bound is 10% for every row, and a row outside it fails the gate. No list excuses a row. For ring-oscillator correlation the figure that counts is the ageing shift, so the shift from the tables (aged less fresh) of every ring and chain must also lie within 10% of its transient shift. The gate fails when a corner it needs is missing from corners/built.tcl, or a built library it reads is missing or lacks a cell, before any run. A cell whose model cannot be brought inside the bound can be left out of a corner only as a whole, in corners/built.tcl, with a row on signoff/pending naming it and its measured error. The hand calculation of tests/ring.test checks the 11-stage clkinv_8 ring's period against 2 N times the mean of its rise and fall stage delays, looked up by hand from the Liberty tables.

The declared input edge and its blend of 0.15 were chosen on the CI ring set of rings/ (section 4), which the gate then checks, so a second set in rings/heldout/ was written and committed (commit 3647ec1) before any of its runs, and is gated alike. It holds six one-cell rings of 5 to 9 stages, one a cell, two mixed rings of 7 and 11 stages holding all six cells, and a 7-stage chain of all six cells, with wires from 0.5 fF to 20 fF. The CI set runs at the four CI corners below, and the held-out set at those and at ss_100C_1v60, ss_100C_1v60_aged_p50_n20 and ff_n40C_1v95.

Every ring and chain of those two sets has one input a net, so a receiving input's rise and fall capacitance cancel in a ring's period and make a small part of a chain's load. The fan-out set in rings/fanout/ times the ordinary path of a design, in which each stage drives several inputs. It holds two six-stage chains, nand3_1 and clkinv_8 alternating (fanout_nand3_1) and a21oi_2, clkinv_8, xnor2_1, clkinv_8, o211ai_1, clkinv_8 (fanout_mixed), each with four inputs a net, 2 fF of wire on every net and on every side copy, a clkinv_8 driver and a nand3_1 sink. It runs at every corner of corners/built.tcl and is gated as the other sets, both OpenSTA rows and the ageing shifts.

3. Results
==========

The gate runs three sets. The CI set (rings/) holds the six 11-stage one-cell rings, a mixed ring of all six cells and a second clkinv_8 (7 stages), four mixed rings of 5 to 13 stages with wires from 0.5 fF to 20 fF (ring_mixed_5, ring_mixed_9, ring_mixed_13 and ring_wire_7), and two chains, at tt_025C_1v80 and tt_025C_1v40, fresh and aged by 50 mV (PMOS) and 20 mV (NMOS). The held-out set (rings/heldout/) and the fan-out set (rings/fanout/) are those of section 2, and both run at the seven built corners, the four above and ss_100C_1v60, ss_100C_1v60_aged_p50_n20 and ff_n40C_1v95. Apart from the stage-model comparison at the end of this section, the figures come from ``bin/hedrift paths`` in the run of ``.ci/run`` at commit ef92344 on a clean clone with an empty HOME and an empty cache, on two cores (``taskset -c 0,1``), whose report is committed as reports/paths.txt. Every row of the three sets is gated and lies within 10% (216 rows and 98 shifts).

The worst error of each set in that run is given below.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Set
     - Worst period or chain delay
     - Worst ageing shift
   * - CI (rings/)
     - +5.67%, ring_mixed_5 at tt_025C_1v80
     - +7.86%, ring_a21oi_2 at tt_025C_1v80_aged_p50_n20
   * - held out (rings/heldout/)
     - +5.85%, held_a21oi_2_5 at ff_n40C_1v95
     - +8.24%, held_a21oi_2_5 at ss_100C_1v60_aged_p50_n20
   * - fan-out (rings/fanout/)
     - +8.16%, fanout_nand3_1 rise input at ss_100C_1v60
     - +8.65%, fanout_mixed fall input at tt_025C_1v40_aged_p50_n20

The shift errors of the one-cell rings keep their sign by cell in the CI and held-out sets. The clkinv_8 and nand3_1 rings run 1.40% to 7.38% low and the rings of the other four cells run high, the a21oi_2 rings by 4.96% to 8.24% and the mux2i_1, o211ai_1 and xnor2_1 rings by 0.12% to 5.49%. The largest errors of the a21oi_2, clkinv_8 and nand3_1 rings are in the 1.8 V shift in the CI set and in the ss_100C_1v60 shift in the held-out set. The one-cell rings of clkinv_8 and nand3_1 are driven in the ring by an edge with a longer tail than the declared edge, which section 4 explains.

The CI set's figures below come from the run at ef92344. Each cell gives the tables' figure and the transient figure in ns and the error of the first against the second.

The ring periods are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Ring
     - tt_025C_1v80
     - tt_025C_1v80_aged_p50_n20
     - tt_025C_1v40
     - tt_025C_1v40_aged_p50_n20
   * - ring_a21oi_2
     - 1.85983 / 1.79817 (+3.43%)
     - 1.99385 / 1.92242 (+3.72%)
     - 3.55240 / 3.44884 (+3.00%)
     - 3.99151 / 3.86719 (+3.21%)
   * - ring_clkinv_8
     - 0.66960 / 0.67362 (-0.60%)
     - 0.70496 / 0.71044 (-0.77%)
     - 1.11584 / 1.15210 (-3.15%)
     - 1.22284 / 1.26062 (-3.00%)
   * - ring_mixed
     - 1.74606 / 1.71168 (+2.01%)
     - 1.87719 / 1.83942 (+2.05%)
     - 3.43195 / 3.36547 (+1.98%)
     - 3.86283 / 3.78719 (+2.00%)
   * - ring_mixed_13
     - 3.84782 / 3.81374 (+0.89%)
     - 4.13986 / 4.10005 (+0.97%)
     - 7.66744 / 7.57806 (+1.18%)
     - 8.66146 / 8.55334 (+1.26%)
   * - ring_mixed_5
     - 1.74290 / 1.64940 (+5.67%)
     - 1.87528 / 1.78090 (+5.30%)
     - 3.46748 / 3.35193 (+3.45%)
     - 3.90229 / 3.78602 (+3.07%)
   * - ring_mixed_9
     - 2.73415 / 2.69906 (+1.30%)
     - 2.93834 / 2.89925 (+1.35%)
     - 5.36213 / 5.28911 (+1.38%)
     - 6.03471 / 5.94797 (+1.46%)
   * - ring_mux2i_1
     - 2.24747 / 2.21164 (+1.62%)
     - 2.40570 / 2.36434 (+1.75%)
     - 4.33446 / 4.30290 (+0.73%)
     - 4.86925 / 4.82746 (+0.87%)
   * - ring_nand3_1
     - 1.51820 / 1.57021 (-3.31%)
     - 1.61343 / 1.67162 (-3.48%)
     - 2.78204 / 2.91270 (-4.49%)
     - 3.07495 / 3.21887 (-4.47%)
   * - ring_o211ai_1
     - 2.96969 / 2.90351 (+2.28%)
     - 3.18804 / 3.11727 (+2.27%)
     - 5.76228 / 5.64161 (+2.14%)
     - 6.48626 / 6.34649 (+2.20%)
   * - ring_wire_7
     - 3.45039 / 3.42760 (+0.66%)
     - 3.71428 / 3.68708 (+0.74%)
     - 6.75266 / 6.72981 (+0.34%)
     - 7.58253 / 7.55751 (+0.33%)
   * - ring_xnor2_1
     - 3.03054 / 2.98614 (+1.49%)
     - 3.26282 / 3.21070 (+1.62%)
     - 5.95909 / 5.83038 (+2.21%)
     - 6.72116 / 6.57765 (+2.18%)

The chain delays against the transient runs are given below, from OpenSTA with the walk's SDF and from OpenSTA with the Liberty and the SPEF alone (no SDF), both gated.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Chain, figure
     - tt_025C_1v80
     - tt_025C_1v80_aged_p50_n20
     - tt_025C_1v40
     - tt_025C_1v40_aged_p50_n20
   * - chain_mixed, rise input
     - 0.68316 / 0.67583 (+1.08%)
     - 0.73814 / 0.72916 (+1.23%)
     - 1.31566 / 1.29946 (+1.25%)
     - 1.49206 / 1.47397 (+1.23%)
   * - chain_mixed, fall input
     - 0.59606 / 0.59923 (-0.53%)
     - 0.63338 / 0.63684 (-0.54%)
     - 1.11184 / 1.12285 (-0.98%)
     - 1.22683 / 1.24174 (-1.20%)
   * - chain_mixed, rise input, no SDF
     - 0.68536 / 0.67583 (+1.41%)
     - 0.74075 / 0.72916 (+1.59%)
     - 1.32182 / 1.29946 (+1.72%)
     - 1.49938 / 1.47397 (+1.72%)
   * - chain_mixed, fall input, no SDF
     - 0.59606 / 0.59923 (-0.53%)
     - 0.63338 / 0.63684 (-0.54%)
     - 1.11184 / 1.12285 (-0.98%)
     - 1.22683 / 1.24174 (-1.20%)
   * - chain_stack, rise input
     - 0.64865 / 0.64335 (+0.82%)
     - 0.69862 / 0.69166 (+1.01%)
     - 1.27338 / 1.25181 (+1.72%)
     - 1.43570 / 1.41060 (+1.78%)
   * - chain_stack, fall input
     - 0.46928 / 0.46464 (+1.00%)
     - 0.49693 / 0.49346 (+0.70%)
     - 0.84463 / 0.84953 (-0.58%)
     - 0.92844 / 0.93753 (-0.97%)
   * - chain_stack, rise input, no SDF
     - 0.64865 / 0.64335 (+0.82%)
     - 0.69862 / 0.69166 (+1.01%)
     - 1.27338 / 1.25181 (+1.72%)
     - 1.43570 / 1.41060 (+1.78%)
   * - chain_stack, fall input, no SDF
     - 0.46928 / 0.46464 (+1.00%)
     - 0.49693 / 0.49346 (+0.70%)
     - 0.84463 / 0.84953 (-0.58%)
     - 0.92844 / 0.93753 (-0.97%)

The ageing shifts, aged by 50 mV (PMOS) and 20 mV (NMOS) less fresh, are given below. Each cell gives the tables' shift and the transient shift in ns and the error of the first against the second.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Ring or chain, figure
     - shift at 1.8 V
     - shift at 1.4 V
   * - chain_mixed, rise input
     - +0.05498 / +0.05332 (+3.11%)
     - +0.17640 / +0.17451 (+1.08%)
   * - chain_mixed, fall input
     - +0.03732 / +0.03761 (-0.77%)
     - +0.11499 / +0.11889 (-3.28%)
   * - chain_mixed, rise input, no SDF
     - +0.05539 / +0.05332 (+3.86%)
     - +0.17757 / +0.17451 (+1.75%)
   * - chain_mixed, fall input, no SDF
     - +0.03732 / +0.03761 (-0.77%)
     - +0.11499 / +0.11889 (-3.28%)
   * - chain_stack, rise input
     - +0.04997 / +0.04831 (+3.43%)
     - +0.16232 / +0.15879 (+2.23%)
   * - chain_stack, fall input
     - +0.02765 / +0.02882 (-4.05%)
     - +0.08381 / +0.08801 (-4.77%)
   * - chain_stack, rise input, no SDF
     - +0.04997 / +0.04831 (+3.43%)
     - +0.16232 / +0.15879 (+2.23%)
   * - chain_stack, fall input, no SDF
     - +0.02765 / +0.02882 (-4.05%)
     - +0.08381 / +0.08801 (-4.77%)
   * - ring_a21oi_2
     - +0.13402 / +0.12425 (+7.86%)
     - +0.43910 / +0.41835 (+4.96%)
   * - ring_clkinv_8
     - +0.03536 / +0.03682 (-3.97%)
     - +0.10700 / +0.10852 (-1.40%)
   * - ring_mixed
     - +0.13113 / +0.12774 (+2.66%)
     - +0.43088 / +0.42172 (+2.17%)
   * - ring_mixed_13
     - +0.29204 / +0.28631 (+2.00%)
     - +0.99402 / +0.97528 (+1.92%)
   * - ring_mixed_5
     - +0.13238 / +0.13150 (+0.67%)
     - +0.43480 / +0.43409 (+0.16%)
   * - ring_mixed_9
     - +0.20419 / +0.20019 (+2.00%)
     - +0.67258 / +0.65886 (+2.08%)
   * - ring_mux2i_1
     - +0.15823 / +0.15270 (+3.62%)
     - +0.53479 / +0.52456 (+1.95%)
   * - ring_nand3_1
     - +0.09523 / +0.10141 (-6.09%)
     - +0.29291 / +0.30617 (-4.33%)
   * - ring_o211ai_1
     - +0.21835 / +0.21376 (+2.15%)
     - +0.72399 / +0.70488 (+2.71%)
   * - ring_wire_7
     - +0.26388 / +0.25948 (+1.70%)
     - +0.82987 / +0.82770 (+0.26%)
   * - ring_xnor2_1
     - +0.23228 / +0.22456 (+3.44%)
     - +0.76207 / +0.74727 (+1.98%)

The CI rows at 3% or more are ring_mixed_5 (+3.07% to +5.67%), ring_nand3_1 (-3.31% to -4.49%), ring_a21oi_2 (+3.00% to +3.72%) and ring_clkinv_8 at 1.4 V (-3.15% fresh and -3.00% aged). The shifts over 5% are those of ring_a21oi_2 (+7.86%) and ring_nand3_1 (-6.09%) at 1.8 V. With the linear ramp, ring_mixed_5 was already 4.80% over at tt_025C_1v80 (the run at commit be7796a in the last table of this section), so the declared edge is not the cause of its error, and the cause was not found.

The fan-out set's chain delays in the run at ef92344 are given below in the same form, from OpenSTA with the walk's SDF.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - fanout_mixed, rise input
     - fanout_mixed, fall input
     - fanout_nand3_1, rise input
     - fanout_nand3_1, fall input
   * - tt_025C_1v80
     - 1.52183 / 1.41645 (+7.44%)
     - 3.46665 / 3.68878 (-6.02%)
     - 2.06643 / 1.91879 (+7.69%)
     - 2.07859 / 2.19760 (-5.42%)
   * - tt_025C_1v80_aged_p50_n20
     - 1.59383 / 1.48539 (+7.30%)
     - 3.76912 / 4.00298 (-5.84%)
     - 2.16973 / 2.01642 (+7.60%)
     - 2.24669 / 2.37052 (-5.22%)
   * - tt_025C_1v40
     - 2.69565 / 2.54025 (+6.12%)
     - 7.54420 / 7.60586 (-0.81%)
     - 3.76735 / 3.53168 (+6.67%)
     - 4.14006 / 4.19354 (-1.28%)
   * - tt_025C_1v40_aged_p50_n20
     - 2.91301 / 2.75747 (+5.64%)
     - 8.75113 / 8.71667 (+0.40%)
     - 4.08963 / 3.84702 (+6.31%)
     - 4.71964 / 4.73818 (-0.39%)
   * - ss_100C_1v60
     - 2.52631 / 2.34683 (+7.65%)
     - 5.46622 / 5.62704 (-2.86%)
     - 3.49049 / 3.22727 (+8.16%)
     - 3.15817 / 3.24159 (-2.57%)
   * - ss_100C_1v60_aged_p50_n20
     - 2.68654 / 2.50014 (+7.46%)
     - 6.04289 / 6.18680 (-2.33%)
     - 3.72495 / 3.45016 (+7.96%)
     - 3.46618 / 3.54593 (-2.25%)
   * - ff_n40C_1v95
     - 0.99640 / 0.93746 (+6.29%)
     - 2.65215 / 2.87721 (-7.82%)
     - 1.32949 / 1.24843 (+6.49%)
     - 1.70848 / 1.84910 (-7.60%)

The rows without the SDF (``rise_nosdf`` and ``fall_nosdf`` in the report) equal these to the report's last digit with the same errors, except the rising input of fanout_nand3_1 at ss_100C_1v60_aged_p50_n20, which is 3.72496 ns without the SDF. The rising input of both chains runs 5.64% to 8.16% over the transient delay at every corner, and the falling input from 7.82% under to 0.40% over.

The fan-out set's ageing shifts at the three aged corners, each less its fresh corner, are given below in the same form. The shifts without the SDF are the same.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Chain, figure
     - shift at tt_025C_1v80
     - shift at tt_025C_1v40
     - shift at ss_100C_1v60
   * - fanout_mixed, rise input
     - +0.07200 / +0.06894 (+4.44%)
     - +0.21736 / +0.21722 (+0.07%)
     - +0.16022 / +0.15331 (+4.51%)
   * - fanout_mixed, fall input
     - +0.30247 / +0.31420 (-3.73%)
     - +1.20693 / +1.11081 (+8.65%)
     - +0.57667 / +0.55976 (+3.02%)
   * - fanout_nand3_1, rise input
     - +0.10330 / +0.09763 (+5.81%)
     - +0.32229 / +0.31534 (+2.20%)
     - +0.23446 / +0.22289 (+5.19%)
   * - fanout_nand3_1, fall input
     - +0.16810 / +0.17292 (-2.79%)
     - +0.57958 / +0.54464 (+6.42%)
     - +0.30801 / +0.30434 (+1.21%)

The rising input's shift is high in every row. The falling input's shift is low at tt_025C_1v80 and high at tt_025C_1v40 and ss_100C_1v60, and fanout_mixed at tt_025C_1v40 gives the worst shift of the three sets.

The table below gives every error before and after the stage model of section 4: before is the run of ``.ci/run`` at commit be7796a (a linear input ramp, one timing group a side state, reports/paths.txt as committed at 0a30084), after the run at commit 0b8af6d. Each cell gives the error in %.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Ring or chain, figure
     - error at 1.8 V, fresh / aged
     - error at 1.4 V, fresh / aged
     - shift error at 1.8 V
     - shift error at 1.4 V
   * - chain_mixed, fall input
     - -1.73 / -1.81 to -0.78 / -0.80
     - -2.75 / -3.12 to -1.18 / -1.40
     - -3.17 to -1.09
     - -6.55 to -3.55
   * - chain_mixed, rise input
     - +0.19 / +0.34 to +0.89 / +1.00
     - +0.07 / +0.11 to +1.09 / +1.10
     - +2.20 to +2.44
     - +0.37 to +1.16
   * - chain_stack, fall input
     - +0.22 / -0.16 to +1.19 / +0.90
     - -2.32 / -2.84 to -0.36 / -0.78
     - -6.25 to -3.78
     - -7.88 to -4.83
   * - chain_stack, rise input
     - -0.31 / -0.22 to +0.50 / +0.63
     - -0.17 / -0.18 to +1.26 / +1.32
     - +0.95 to +2.32
     - -0.23 to +1.81
   * - ring_a21oi_2
     - +1.32 / +1.55 to +2.74 / +2.97
     - +0.24 / +0.51 to +2.53 / +2.86
     - +4.81 to +6.18
     - +2.77 to +5.59
   * - ring_clkinv_8
     - -3.34 / -3.76 to -0.23 / -0.54
     - -7.06 / -7.33 to -3.50 / -3.55
     - -11.35 to -6.30
     - -10.21 to -4.10
   * - ring_mixed
     - +0.18 / +0.12 to +1.12 / +1.08
     - -0.63 / -0.69 to +0.90 / +0.92
     - -0.65 to +0.60
     - -1.20 to +1.11
   * - ring_mixed_13
     - -0.50 / -0.49 to +0.54 / +0.58
     - -0.78 / -0.80 to +0.70 / +0.77
     - -0.38 to +1.04
     - -0.88 to +1.26
   * - ring_mixed_5
     - +4.80 / +4.36 to +5.64 / +5.22
     - +2.11 / +1.63 to +3.33 / +2.92
     - -1.14 to +0.06
     - -2.09 to -0.22
   * - ring_mixed_9
     - -0.56 / -0.59 to +0.69 / +0.72
     - -1.33 / -1.41 to +0.58 / +0.59
     - -0.94 to +1.21
     - -2.07 to +0.61
   * - ring_mux2i_1
     - -0.22 / -0.19 to +1.21 / +1.29
     - -2.01 / -1.84 to +0.08 / +0.23
     - +0.32 to +2.52
     - -0.43 to +1.51
   * - ring_nand3_1
     - -6.21 / -6.51 to -3.24 / -3.44
     - -8.64 / -8.68 to -4.78 / -4.77
     - -11.13 to -6.50
     - -9.09 to -4.70
   * - ring_o211ai_1
     - +1.35 / +1.24 to +2.01 / +1.98
     - +0.35 / +0.29 to +1.87 / +1.94
     - -0.30 to +1.50
     - -0.20 to +2.45
   * - ring_wire_7
     - -0.34 / -0.33 to +0.82 / +0.85
     - -1.11 / -1.29 to +0.41 / +0.32
     - -0.21 to +1.24
     - -2.79 to -0.40
   * - ring_xnor2_1
     - +0.02 / +0.08 to +0.82 / +0.93
     - +0.11 / +0.03 to +1.61 / +1.64
     - +0.84 to +2.38
     - -0.61 to +1.91

4. Stage model
==============

A ring stage is driven by the output edge of the stage before and loads it with its own input, while the tables are measured with a source edge into a linear load. The stage model is therefore the input edge that characterisation drives and the load that a receiving input presents in the walk. The blend of 0.15 and the pin load were chosen at commit 0b8af6d from a pass of the study made before its script was committed. The committed study, ``tclsh bench/stage_model.tcl 8 REPORT {0 0.15 0.25 0.5 1} {pin first}`` at commit f38f006, whose report is reports/stage_model.txt, confirms that choice on the same rings. The study characterises the four CI corners with each input edge in a build folder of its own, walks every ring and chain of the CI set and four rings and a chain of its own (bench/rings/: seven nand3_1 stages on 10 fF wires, five clkinv_8 stages on 0.5 fF, nine stages of clkinv_8 and nand3_1, and a chain of both), and compares every figure and ageing shift with the transient runs.

The input edges run from a linear ramp (blend 0) to the mean rising and falling edge of the nets of ring_clkinv_8 at tt_025C_1v80 (blend 1), normalised to its 20% to 80% time. That edge reaches 90% of the swing 0.89 times the 20-80% time after its 50% crossing and 98% only 2.40 times after it, where a ramp reaches them at 0.67 and 0.80 times, so it has a long tail. A blend B takes each share's time, counted from the 50% crossing in 20-80% times, B of the way from the ramp's to the ring edge's. The receiving load is the pin capacitance (pin) or the receiver capacitance of the edge's first half, up to the input threshold (first), which every timing group now carries with that of the second half (``receiver_capacitance1`` and ``receiver_capacitance2`` for each input edge).

The table gives the largest error of each model over the CI set and over the study's own rings and chain, in %, from that report.

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Blend
     - Load
     - CI figure
     - CI shift
     - study figure
     - study shift
   * - 0
     - pin
     - 8.63
     - 11.41
     - 9.65
     - 11.23
   * - 0
     - first
     - 16.35
     - 16.23
     - 16.88
     - 18.90
   * - 0.15
     - pin
     - 5.64
     - 6.49
     - 8.86
     - 6.04
   * - 0.15
     - first
     - 13.44
     - 11.56
     - 14.03
     - 16.24
   * - 0.25
     - pin
     - 6.04
     - 7.00
     - 9.32
     - 4.41
   * - 0.25
     - first
     - 11.35
     - 9.18
     - 11.96
     - 14.97
   * - 0.5
     - pin
     - 6.99
     - 10.01
     - 10.26
     - 8.23
   * - 0.5
     - first
     - 6.85
     - 6.25
     - 7.43
     - 12.08
   * - 1
     - pin
     - 13.61
     - 24.49
     - 13.95
     - 24.26
   * - 1
     - first
     - 6.83
     - 18.92
     - 9.74
     - 20.15

The ring edge with the receiver load (blend 1, first) brings the clkinv_8 ring within 2.3% of its transient run, but leaves the rings of the larger cells (a21oi_2, mux2i_1, o211ai_1, xnor2_1) 2.9% to 6.8% slow and the shifts up to 20% off, and with the pin load the ring edge makes the rings up to 14% slow. Each stage's real input edge follows its own driver, a strong clkinv_8 giving a longer tail than a weak a21oi_2 or mux2i_1, and one library edge must serve every driver. Blend 0.15 with the pin load gave the smallest largest error over the CI set, figures and shifts together (6.49%). The study's own rings were not used in the choice, and its largest errors there are 8.86% (the chain's rising input, 7.56% with the ramp too) and 6.04%.

The chosen model is thus the declared edge of templates/edge.tcl, written by ``hedrift edge -ring rings/ring_clkinv_8.tcl -corner tt_025C_1v80 -blend 0.15``, with the pin capacitances as the load (section 4.1). The same edge drives the chains' transient runs and ``signoff``'s arcs check, and each Liberty file states it as its ``normalized_driver_waveform``. With the pin load, the walk and OpenSTA load a stage alike. OpenSTA 3.1.0 does not use the receiver tables with NLDM delay tables, under its default or its ``ccs_ceff`` delay calculator, which tests/receiver.test checks on a clkinv_8 driving a clkinv_8 (receiver-sta-two-stage), so the receiver tables would have given OpenSTA and the walk two answers from one Liberty. The goal of 3% a figure and 5% a shift is not met, and stands on signoff/pending as goal:ring-stage.

4.1 Capacitance of each edge
----------------------------

A receiving input draws its charge unevenly over its edge. Before the input threshold it draws the charge that moves its driver's 50% crossing, and the rest slows the tail of the edge that the next stage sees. When the receiver's own output is light and its input slow, it draws much more before the threshold on a rising input than on a falling one (clkinv_8 at tt_025C_1v80, 0.5 fF and 1.5 ns: 21.5 fF against 13.3 fF for each half of the swing, where the whole swing gives 18.0 fF). With one value for both edges, a net of four such inputs is timed 12% to 16% off at every corner, too slow where the inputs see a falling edge and too fast where they see a rising one.

Each pin therefore keeps the charge over the swing as the mean of its ``rise_capacitance`` and ``fall_capacitance``, which a ring's alternating edges sum, and parts the two by a share k of m, the median over every grid point of the pin's timing groups of (C1r - C1f) / (C1r + C1f), where C1r and C1f are the receiver capacitances before the threshold of a rising and a falling input. The rising edge takes the mean times 1 + k m and the falling edge the mean times 1 - k m. k = 1 gives each edge its full share of the charge before the threshold, and k = 0 gives both edges the charge over the swing.

``tclsh bench/pin_capacitance.tcl 7 REPORT {share/0 first share/0.3 share/0.4 share/0.5 share/0.6 share/0.7 share/1}`` writes each built library again with the capacitances of each k, and of the receiver capacitance before the threshold alone (first), and walks every set on the transient runs of ``hedrift paths`` at every corner, with two fan-out chains of its own in bench/rings/fanout/, committed at d6d2cd7 before any of their runs. Its report is reports/pin_capacitance.txt. The table gives the largest error of each definition over each set, in %, figures and ageing shifts.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Definition
     - CI
     - CI shift
     - fan-out
     - fan-out shift
     - held out, figure / shift
     - study, figure / shift
   * - k = 0 (swing)
     - 5.63
     - 6.50
     - 16.35
     - 17.56
     - 5.06 / 7.72
     - 13.52 / 12.26
   * - first
     - 10.17
     - 9.82
     - 12.57
     - 15.87
     - 9.89 / 11.07
     - 10.14 / 14.49
   * - k = 0.3
     - 5.66
     - 7.18
     - 11.28
     - 10.52
     - 5.53 / 7.87
     - 9.50 / 7.46
   * - k = 0.4
     - 5.66
     - 7.52
     - 9.72
     - 8.17
     - 5.69 / 8.03
     - 8.24 / 6.80
   * - k = 0.5
     - 5.67
     - 7.86
     - 8.16
     - 8.65
     - 5.85 / 8.24
     - 7.19 / 7.53
   * - k = 0.6
     - 5.68
     - 8.20
     - 6.59
     - 9.82
     - 6.01 / 8.52
     - 6.14 / 8.27
   * - k = 0.7
     - 5.68
     - 8.54
     - 5.28
     - 10.98
     - 6.17 / 8.79
     - 5.10 / 9.01
   * - k = 1
     - 5.70
     - 9.55
     - 6.85
     - 14.48
     - 6.64 / 9.89
     - 5.18 / 11.16

k = 0.5 gives the smallest largest error over the CI and fan-out sets, figures and shifts together, and is the share that characterisation uses (``characterise::edgeShare``). A larger k brings the fan-out figures closer and moves their ageing shifts further. The held-out set and the study's own chains took no part in the choice.

5. Cost
=======

On two cores the gate took 634 s for the three sets at seven corners in the run of ``.ci/run`` at commit 6625edc (reports/ci_time.txt), and 920 s and 906 s in the runs at ef92344 and 1a226a6 on the same machine, against 278 s for the CI and held-out sets alone in the run at 996fdf3. The fan-out chains take most of the difference, because each runs at a maximum step of 1 ps through three expected delays after each input edge, with 25 to 26 cells a deck: run alone by ngspice on one core, fanout_nand3_1 at tt_025C_1v80 took 31 s and fanout_mixed at ss_100C_1v60 77 s. The 45-minute CI target is met by the run at 6625edc (2,222 s) and missed by the other two (3,099 s and 3,058 s), so it stands on signoff/pending as goal:ci-time. A ring period from the tables took 3.5 ms and the transient base run of the same 11-stage clkinv_8 ring 13.4 s, 3,821 times as long, and a calculator lookup cost 25.7 us, with its 20 rounds from 21.4 us to 43.5 us a lookup. These figures come from ``tclsh bench/lookup.tcl tt_025C_1v80`` at commit 9ca6077 on two cores, on a library of the linear input ramp (reports/benchmark_lookup.txt, committed at 1675790).
