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

The CI set holds the six 11-stage one-cell rings, a mixed ring of all six cells and a second clkinv_8 (7 stages), four mixed rings of 5 to 13 stages with wires from 0.5 fF to 20 fF (ring_mixed_5, ring_mixed_9, ring_mixed_13 and ring_wire_7), and two chains, at tt_025C_1v80 and tt_025C_1v40, fresh and aged by 50 mV (PMOS) and 20 mV (NMOS). The worst errors of the two sets are given below, from ``bin/hedrift paths -workers 2`` at commit 92d1802, run outside ``.ci/run`` on two cores with an empty deck cache and the libraries of ``bin/hedrift build``, whose report is committed as reports/paths.txt. Every gated row of both sets lies within 10% (160 rows and 74 shifts).

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Set
     - Worst period or chain delay
     - Worst ageing shift
   * - CI (rings/)
     - +5.64%, ring_mixed_5 at tt_025C_1v80
     - -6.50%, ring_nand3_1 at tt_025C_1v80_aged_p50_n20
   * - held out (rings/heldout/)
     - +5.06%, held_a21oi_2_5 at ff_n40C_1v95
     - -7.72%, held_clkinv_8_7 at ss_100C_1v60_aged_p50_n20

The shift errors keep their sign by cell in both sets: the a21oi_2 rings run 5.6% to 6.5% high and the clkinv_8 and nand3_1 rings 5.2% to 7.7% low, most at ss_100C_1v60 aged, where the margin to the 10% bound is smallest.

The CI set's figures below come from ``bin/hedrift paths`` in the run of ``.ci/run`` at commit 0b8af6d on a clean clone with an empty HOME and an empty cache, on two cores (``taskset -c 0,1``), and the run at 92d1802 gave the same figures for that set. Each cell gives the tables' figure and the transient figure in ns and the error of the first against the second.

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
     - 1.84750 / 1.79815 (+2.74%)
     - 1.97942 / 1.92239 (+2.97%)
     - 3.53597 / 3.44879 (+2.53%)
     - 3.97773 / 3.86715 (+2.86%)
   * - ring_clkinv_8
     - 0.67208 / 0.67362 (-0.23%)
     - 0.70658 / 0.71044 (-0.54%)
     - 1.11179 / 1.15209 (-3.50%)
     - 1.21587 / 1.26062 (-3.55%)
   * - ring_mixed
     - 1.73086 / 1.71170 (+1.12%)
     - 1.85943 / 1.83950 (+1.08%)
     - 3.39542 / 3.36520 (+0.90%)
     - 3.82191 / 3.78700 (+0.92%)
   * - ring_mixed_13
     - 3.83449 / 3.81372 (+0.54%)
     - 4.12384 / 4.10009 (+0.58%)
     - 7.63096 / 7.57779 (+0.70%)
     - 8.61837 / 8.55288 (+0.77%)
   * - ring_mixed_5
     - 1.74233 / 1.64938 (+5.64%)
     - 1.87395 / 1.78092 (+5.22%)
     - 3.46341 / 3.35195 (+3.33%)
     - 3.89657 / 3.78606 (+2.92%)
   * - ring_mixed_9
     - 2.71760 / 2.69904 (+0.69%)
     - 2.92021 / 2.89922 (+0.72%)
     - 5.31979 / 5.28900 (+0.58%)
     - 5.98272 / 5.94789 (+0.59%)
   * - ring_mux2i_1
     - 2.23830 / 2.21163 (+1.21%)
     - 2.39486 / 2.36433 (+1.29%)
     - 4.30618 / 4.30285 (+0.08%)
     - 4.83868 / 4.82742 (+0.23%)
   * - ring_nand3_1
     - 1.51936 / 1.57021 (-3.24%)
     - 1.61419 / 1.67163 (-3.44%)
     - 2.77351 / 2.91269 (-4.78%)
     - 3.06530 / 3.21886 (-4.77%)
   * - ring_o211ai_1
     - 2.96199 / 2.90349 (+2.01%)
     - 3.17896 / 3.11725 (+1.98%)
     - 5.74714 / 5.64157 (+1.87%)
     - 6.46932 / 6.34644 (+1.94%)
   * - ring_wire_7
     - 3.45583 / 3.42763 (+0.82%)
     - 3.71846 / 3.68704 (+0.85%)
     - 6.75742 / 6.72974 (+0.41%)
     - 7.58187 / 7.55752 (+0.32%)
   * - ring_xnor2_1
     - 3.01070 / 2.98610 (+0.82%)
     - 3.24060 / 3.21065 (+0.93%)
     - 5.92387 / 5.83027 (+1.61%)
     - 6.68538 / 6.57754 (+1.64%)

The chain delays against the transient runs are given below, from OpenSTA with the walk's SDF (gated) and from OpenSTA with the Liberty and the SPEF alone (no SDF, reported and not gated).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Chain, figure
     - tt_025C_1v80
     - tt_025C_1v80_aged_p50_n20
     - tt_025C_1v40
     - tt_025C_1v40_aged_p50_n20
   * - chain_mixed, rise input
     - 0.68185 / 0.67583 (+0.89%)
     - 0.73648 / 0.72916 (+1.00%)
     - 1.31365 / 1.29946 (+1.09%)
     - 1.49019 / 1.47397 (+1.10%)
   * - chain_mixed, fall input
     - 0.59454 / 0.59923 (-0.78%)
     - 0.63173 / 0.63683 (-0.80%)
     - 1.10962 / 1.12284 (-1.18%)
     - 1.22430 / 1.24173 (-1.40%)
   * - chain_mixed, rise input, no SDF
     - 0.68386 / 0.67583 (+1.19%)
     - 0.73887 / 0.72916 (+1.33%)
     - 1.31928 / 1.29946 (+1.53%)
     - 1.49703 / 1.47397 (+1.56%)
   * - chain_mixed, fall input, no SDF
     - 0.59471 / 0.59923 (-0.75%)
     - 0.63190 / 0.63683 (-0.77%)
     - 1.11003 / 1.12284 (-1.14%)
     - 1.22477 / 1.24173 (-1.37%)
   * - chain_stack, rise input
     - 0.64658 / 0.64335 (+0.50%)
     - 0.69601 / 0.69166 (+0.63%)
     - 1.26758 / 1.25181 (+1.26%)
     - 1.42925 / 1.41060 (+1.32%)
   * - chain_stack, fall input
     - 0.47018 / 0.46463 (+1.19%)
     - 0.49792 / 0.49346 (+0.90%)
     - 0.84644 / 0.84950 (-0.36%)
     - 0.93020 / 0.93751 (-0.78%)
   * - chain_stack, rise input, no SDF
     - 0.64616 / 0.64335 (+0.44%)
     - 0.69555 / 0.69166 (+0.56%)
     - 1.26648 / 1.25181 (+1.17%)
     - 1.42796 / 1.41060 (+1.23%)
   * - chain_stack, fall input, no SDF
     - 0.47047 / 0.46463 (+1.26%)
     - 0.49823 / 0.49346 (+0.97%)
     - 0.84719 / 0.84950 (-0.27%)
     - 0.93105 / 0.93751 (-0.69%)

The ageing shifts, aged by 50 mV (PMOS) and 20 mV (NMOS) less fresh, are given below. Each cell gives the tables' shift and the transient shift in ns and the error of the first against the second.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Ring or chain, figure
     - shift at 1.8 V
     - shift at 1.4 V
   * - chain_mixed, rise input
     - +0.05463 / +0.05332 (+2.44%)
     - +0.17654 / +0.17451 (+1.16%)
   * - chain_mixed, fall input
     - +0.03719 / +0.03760 (-1.09%)
     - +0.11467 / +0.11889 (-3.55%)
   * - chain_mixed, rise input, no SDF
     - +0.05501 / +0.05332 (+3.16%)
     - +0.17774 / +0.17451 (+1.85%)
   * - chain_mixed, fall input, no SDF
     - +0.03719 / +0.03760 (-1.08%)
     - +0.11474 / +0.11889 (-3.49%)
   * - chain_stack, rise input
     - +0.04943 / +0.04831 (+2.32%)
     - +0.16166 / +0.15879 (+1.81%)
   * - chain_stack, fall input
     - +0.02773 / +0.02882 (-3.78%)
     - +0.08376 / +0.08801 (-4.83%)
   * - chain_stack, rise input, no SDF
     - +0.04939 / +0.04831 (+2.23%)
     - +0.16149 / +0.15879 (+1.70%)
   * - chain_stack, fall input, no SDF
     - +0.02776 / +0.02882 (-3.69%)
     - +0.08386 / +0.08801 (-4.72%)
   * - ring_a21oi_2
     - +0.13192 / +0.12424 (+6.18%)
     - +0.44176 / +0.41836 (+5.59%)
   * - ring_clkinv_8
     - +0.03450 / +0.03682 (-6.30%)
     - +0.10408 / +0.10853 (-4.10%)
   * - ring_mixed
     - +0.12857 / +0.12780 (+0.60%)
     - +0.42650 / +0.42180 (+1.11%)
   * - ring_mixed_13
     - +0.28935 / +0.28637 (+1.04%)
     - +0.98741 / +0.97509 (+1.26%)
   * - ring_mixed_5
     - +0.13162 / +0.13154 (+0.06%)
     - +0.43316 / +0.43411 (-0.22%)
   * - ring_mixed_9
     - +0.20261 / +0.20018 (+1.21%)
     - +0.66293 / +0.65889 (+0.61%)
   * - ring_mux2i_1
     - +0.15655 / +0.15270 (+2.52%)
     - +0.53250 / +0.52457 (+1.51%)
   * - ring_nand3_1
     - +0.09483 / +0.10142 (-6.50%)
     - +0.29179 / +0.30617 (-4.70%)
   * - ring_o211ai_1
     - +0.21698 / +0.21376 (+1.50%)
     - +0.72217 / +0.70487 (+2.45%)
   * - ring_wire_7
     - +0.26263 / +0.25941 (+1.24%)
     - +0.82446 / +0.82778 (-0.40%)
   * - ring_xnor2_1
     - +0.22990 / +0.22455 (+2.38%)
     - +0.76152 / +0.74727 (+1.91%)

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

Every row is inside the 10% bound. The worst period error is that of ring_mixed_5 at tt_025C_1v80 (+5.64%, +4.80% before), and the worst shift error that of ring_nand3_1 at 1.8 V (-6.50%, -11.13% before). Rows between 3% and 10% are ring_mixed_5 (+3.3% to +5.6%), ring_nand3_1 (-3.2% to -4.8%) and ring_clkinv_8 at 1.4 V (-3.5%), and shifts over 5% are those of ring_a21oi_2 (+5.6% and +6.2%), ring_clkinv_8 and ring_nand3_1 at 1.8 V (-6.3% and -6.5%). With the linear ramp, ring_mixed_5 was also 4.80% over at tt_025C_1v80 (the run at commit be7796a), so the declared edge is not the cause, and the cause was not found. The one-cell rings of clkinv_8 and nand3_1 are driven in the ring by an edge with a longer tail than the declared edge, which section 4 explains.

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

On two cores the gate took 156 s for the four corners and thirteen rings and chains in the run of ``.ci/run`` at commit 47f3bf1 (reports/ci_time.txt). A ring period from the tables took 3.5 ms and the transient base run of the same 11-stage clkinv_8 ring 13.4 s, 3,821 times as long, and a calculator lookup cost 25.7 us, with its 20 rounds from 21.4 us to 43.5 us a lookup. These figures come from ``tclsh bench/lookup.tcl tt_025C_1v80`` at commit 9ca6077 on two cores, on a library of the linear input ramp (reports/benchmark_lookup.txt, committed at 1675790).
