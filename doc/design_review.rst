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
     - tests/step.test (four grid corners and the point at 5 ps and the largest load, against ten times smaller steps and reltol 1e-5, within 0.5%). With the planned 1 ps floor on the step, the clkinv_8 output slew at 5 ps and 0.5 fF missed the finer run by 1.19% (rise) and 0.70% (fall), so the floor was lowered to 0.1 ps and the test passes. The CI time of every step is measured on the first run that builds all seven corners, which has not happened yet.
   * - B2
     - clkinv_8 needs about 22 points an axis to meet a 2% midpoint rule, so whole cells would be dropped although they pass validation.
     - high
     - Refinement target of 3% or 1.2 ps (60% of the bound), at most 4 passes and 20 points an axis, index vectors per timing group. A part is left out only when it misses validation.
     - The grid files in grids/ record the passes and the worst midpoint miss of every group (clkinv_8 at tt_025C_1v80: 11 slews and 13 loads after 2 passes). tests/grid.test covers the miss and split rules. Three positive-unate groups (mux2i_1 S with A0=1, xnor2_1 A with B=1 and B with A=1) stopped at 20 points an axis with midpoint misses of 2.4 to 3.0 times the target, and still pass validation. The validation gate (``hedrift gate`` in CI, tests/validate.test) found every group of the six cells within the bound at both tt 1.8 V corners (reports/validation_tt_025C_1v80.txt), so no cell was left out.
   * - B3
     - The stress-voltage fault changes every ring deck, so its copy reruns about 70 ring runs.
     - high
     - The fault's command runs one ring fresh and at three stress voltages.
     - Not built yet: rings and the fault stand on the pending list (plan:uc2-rings, plan:fault-stress-as-sense).
   * - B4
     - With two rings a 3 mV miss moves the frequencies by 0.037%, so the playback tolerance accepts answers 4 mV to 25 mV off.
     - medium
     - Three rings, Newton polish on direct runs, measured and propagated frequency precision, refusal above 1.5 mV.
     - Not built yet (plan:uc3-inverse).
   * - B5
     - The inverse run count was undercounted and its sense supply unstated.
     - medium
     - Sense supply 1.4 V by default and the counts restated.
     - Not built yet (plan:uc3-inverse).
   * - D1
     - Derates written by output edge are applied by OpenSTA by input edge, so the aged rise delay of nand3_1 comes out about 5% low.
     - high
     - One derate per cell and input edge, the largest ratio over the output edges that edge produces.
     - Not built yet (plan:uc4-derates).
   * - D2
     - Fresh and aged grids differ, so ratios need interpolation that may miss by 2%.
     - medium
     - Aged corners use the index vectors of the fresh corner; ratios only at shared simulated points.
     - The aged corner files name the fresh grid (corners/tt_025C_1v80_aged_p50_n20.tcl), so both libraries share their index vectors. The derate recompute test is not built yet (plan:uc4-derates).
   * - D3
     - a21oi_2 B1 fall at 1.5 ns slew has delays of -45.6 ps to +2.3 ps, so a ratio of 2.3 appears.
     - medium
     - Ratios only where the fresh delay is at least 5 ps, with the excluded region stated.
     - Not built yet (plan:uc4-derates).
   * - F3
     - The stress-as-sense fault had no place to live, and in the projection it errs by only 1.8%.
     - high
     - Stress voltage and sense supply are separate everywhere; one function writes the supply into a ring deck; beta gated against gamma.
     - Not built yet (plan:sense-projection, plan:fault-stress-as-sense).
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

A second reading of the plan reported three cases. The first two concern the inverse, which is not built, so they have not been simulated; each rule below is part of the design of that part, and each case stands on the pending list until it is built. The third was built into the calculator.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - Case
     - Failing case
     - Status
     - Rule for the part
   * - 6.1
     - The inverse fits one PMOS and one NMOS shift to all rings, but a stressed o211ai_1 ring holds PMOS at duty 0.5 and duty 1, so shifts differ by 3.2 mV between transistors of one type.
     - not built yet (pending row case:inverse-duty)
     - The inverse solves for the duty-1 shift of each type and scales every transistor by its duty to the power n in the response tables and the Newton runs. The frequency file records the stress mode, and planted cases use the duty policy.
   * - 6.2
     - The propagated uncertainty holds only the simulator's numerical precision, so measured frequencies that repeat to 0.1% are accepted with 1 mV instead of about 10 mV.
     - not built yet (pending row case:inverse-uncertainty)
     - The frequency file holds a required frequency uncertainty for every ring, combined with the numerical precision before it is propagated. A file with a large stated uncertainty is refused.
   * - 6.3
     - ``hedrift delay -arc A-Y -edge rise`` on xnor2_1 matches two timing groups and can not tell output from input edge.
     - fixed
     - ``-edge`` is the output edge, ``-when`` selects the side state, and the command fails, listing the states, when more than one timing group matches. tests/calculator.test covers it (calculator-non-unate-needs-when, calculator-non-unate-when, calculator-edge).
