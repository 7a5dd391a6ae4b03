=====================================
hedrift inverse
=====================================

1. Design
=========

One ring frequency shift cannot give two threshold shifts, so ``hedrift inverse`` reads a set of rings measured at one sense supply (1.4 V by default) and solves for the duty-1 shift of each device type by least squares on the relative frequency shifts. The base set is the seven five-stage rings of rings/inverse/, listed below. The reference thesis "Dedicated circuits for studying ageing mechanisms in advanced CMOS technologies: design and measurement", chapter 3, section II.2 (asymmetric ring oscillator), separates the two device types in hardware by lengthening one type's transistors. With fixed standard cells the rings reach the same end through stacks, loads and mixed stages, so that their rows of the Jacobian point in different directions.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Ring
     - Stages
     - Role
   * - inverse_clkinv_8
     - five clkinv_8, 2 fF wires
     - every transistor switches, so its response scales fully with the stress mode
   * - inverse_nand3_1
     - five nand3_1 (B and C tied high), 2 fF wires
     - the NMOS stack sets the falling edge
   * - inverse_nand3_load
     - five nand3_1, 10 fF wires
     - the same stack on a larger load
   * - inverse_nand3_clkinv_load
     - nand3_1 and clkinv_8 in turn, 10 fF after each nand3_1
     - NMOS stack against strong inverters
   * - inverse_o211ai_1
     - five o211ai_1 (A2 low, B1 and C1 high), 2 fF wires
     - the PMOS stack sets the rising edge
   * - inverse_o211ai_clkinv
     - o211ai_1 and clkinv_8 in turn, 2 fF wires
     - PMOS stack against strong inverters
   * - inverse_xnor2_1
     - five xnor2_1 (B tied low), 2 fF wires
     - tied-on devices share both stacks

The set was chosen by a study (bench/inverse_study.tcl, reports/inverse_study.txt, run at commit 9292218) that rated every subset of five to seven of twelve candidate rings on their tables of both stress modes at tt_025C_1v80 and 1.4 V, with a stated uncertainty of 0.1% on each frequency. The seven rings keep the propagated uncertainty of each shift within 1.387 mV at the planted pairs and 1.460 mV over the table's interior, and the condition number below 6.02, where the three rings of the earlier base set gave 1.9 to 2.1 mV. No subset lets the chi-square test catch every stress-mode error of 3 mV at 0.1%, because the uniform-over-duty ratio of a ring's response (0.5^-n for a ring whose transistors all switch, nearer 1 where tied-on transistors share a stack) spans only 1.04 to 1.12 for the PMOS and 1.07 to 1.14 for the NMOS over the candidates. With the chosen set the test lets mode errors up to 16.38 mV through at 0.95 confidence and catches none below 7.21 mV, and it would catch every error of 3 mV at a stated uncertainty of 0.015% or less. Such a file is refused by the mode test instead (below), and the goal stands on signoff/pending as goal:inverse-mode-residual.

In the duty mode every transistor's shift is the duty-1 shift of its type times its duty to the power n of the law (the duty policy of tests/duty.test), and in the uniform mode every transistor takes the shift of its type. A frequency file states the mode of its rings, and it is solved on the tables and the Newton runs of that mode. A transistor whose gate switches with the ring has duty 0.5, and one whose gate is held by a tied input, or by an internal node that a tied input holds, has duty 1 or 0.

The first estimate comes from a response table a ring: relative frequency shifts from ngspice runs at duty-1 shifts of 0, 40, 80 and 120 mV for each type (112 runs a mode for the base set, 224 for both modes, less the fresh points they share), interpolated by the bicubic polynomial through the 16 points, which also gives the Jacobian. Gauss-Newton on the tables from their centre gives the estimate, and Newton steps on direct ngspice runs of the rings polish it, reusing the tables' Jacobian with Broyden updates, until a step is below 0.2 mV, for at most 3 steps.

The inverse reports both shifts, the residual and each shift's uncertainty. The stated uncertainty of a frequency file (a required field) is the relative uncertainty of each measured frequency, so the relative shift R = f_aged / f_fresh - 1 of a ring carries it twice, and the numerical precision of the table's runs (the period at half the step and from a second start state, once a ring) and that of the file's own runs are added as errors of the shift. Its uncertainty is given by the following formula, and it is propagated through the pseudo-inverse of the Jacobian.

.. code-block:: text

   sigma^2 = (f_aged / f_fresh)^2 (U^2 + U^2) + P_table^2 + P_file^2

A ring set whose propagated uncertainty exceeds 1.5 mV for either type is refused with that figure, and so is a set whose Jacobian has a condition number above 10 (rows within about 11 degrees of each other). The ring runs of the inverse use half the maximum step of the other ring runs (one fortieth of the expected stage delay), because at the full step the o211ai_1 ring's precision of 0.2% gave 2.2 mV of propagated uncertainty and the base set was refused.

The recovered shifts are projected to the nominal supply as the added delay a gate of the five-stage clkinv_8 ring at 1.8 V with those shifts. Given frequency files at three or more stress voltages above nominal (``hedrift inverse -frequencies {F1 F2 F3}``), each file is solved on its own and the added delays at 1.8 V are fitted as alpha * V^beta over the stress voltages, as ``hedrift project`` does, and evaluated at the nominal stress voltage (``-nominal``, 1.8 V by default).

A solve is refused, with every reason on its own line, in the cases below.

* The Newton polish has not converged after 3 steps. The message gives the last step length and the residual of the playback.
* A Newton step ends outside the table (below 0 mV or above 120 mV for either type). The message gives the pair and the table's range, and the pair is not run.
* The playback leaves more residual than the uncertainties explain. The chi-square is the sum over the rings of (r / sigma)^2, with r the playback's miss of the measured relative shift, and it is compared with its 0.95 quantile for the ring count less 2 degrees of freedom (3.841 for three rings).
* The other stress mode fits too and gives shifts that differ by more than 3 mV for either type, or its solve ends without telling whether it fits (not converged, or off the table).

Each file is first solved in its own mode. The other mode then takes its table estimate, which needs no run, and it takes Newton and playback runs only when the file's own mode fits (converged, on the table and within the chi-square threshold) and that estimate lies more than 2 mV from the answer. In any other case the other mode cannot lead to a refusal, because a file that its own mode does not fit is refused already and two answers within 2 mV cannot differ by more than 3 mV unless the table estimate misses by more than 1 mV. In the planted cases of ``make inverse`` and in twenty probe cases of both modes run outside CI on this code, the table estimate lay within 0.013 mV of the polished answer.

2. Gates and checks
===================

Six planted pairs, a fixed list inside the table and off its grid, are simulated as measurements at 1.4 V in the duty mode (each ring fresh once and at each pair), recovered in both modes, and each must be accepted and lie within 3 mV of its planted value. A seventh pair (60 mV and 30 mV) is aged in the uniform mode by ring decks of their own (lib/plant.tcl), whose kit devices are aged by an ``alter`` of each device's own ``delvto``, so that its frequencies never pass through the aged corner, the aged netlist or the wrapper devices that the tables share. It is labelled uniform, solved on the uniform tables and must lie within 3 mV too. A mode-error pair (45 mV and 75 mV) is aged in the uniform mode and labelled duty, with a stated uncertainty of 0.1% on each frequency, and it must be refused by the chi-square test or the mode test. A refusal for its uncertainty alone fails the gate, because it says nothing of the stress mode. The recovered shifts are played back in ngspice and must reproduce the measured relative frequency shifts within the smallest singular value of the Jacobian times 1 mV. As a second simulation, the frequency shift of a five-stage a21oi_2 ring (rings/inverse/outside/a21oi_2.tcl), which takes no part in the fit, is predicted from the first pair's recovered shifts and must lie within its propagated uncertainty. ``hedrift inverse -planted N -seed S`` draws N pairs from the table's range, which is a score and never a gate.

3. Results
==========

The figures below come from ``make inverse`` at commit cdc777f, run outside ``.ci/run`` with four workers and a deck cache shared with the study's runs, so its time is not a CI figure. Each row gives a planted case in mV, the mode it was aged in and the mode it is labelled with, the recovered shifts, their propagated uncertainties, the chi-square of the playback (threshold 11.07, the 0.95 quantile for five degrees of freedom) and the answer in the other mode. The six duty pairs and the altered pair carry no stated uncertainty, and the mode-error pair 0.1% on each frequency.

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 10 11 11 9 9 9 11

   * - Planted p
     - Planted n
     - Aged
     - Label
     - Recovered p
     - Recovered n
     - Sigma p
     - Sigma n
     - Chi-square
     - Other mode
   * - 25
     - 65
     - duty
     - duty
     - 25.000
     - 65.000
     - 0.337
     - 0.296
     - 0
     - 24.94/57.26
   * - 55
     - 15
     - duty
     - duty
     - 55.000
     - 15.000
     - 0.287
     - 0.320
     - 0
     - 55.09/7.56
   * - 70
     - 95
     - duty
     - duty
     - 70.000
     - 95.000
     - 0.323
     - 0.305
     - 0
     - 69.83/80.42
   * - 95
     - 30
     - duty
     - duty
     - 94.999
     - 30.002
     - 0.273
     - 0.339
     - 1.6e-4
     - 94.83/15.77
   * - 105
     - 110
     - duty
     - duty
     - 105.000
     - 110.000
     - 0.309
     - 0.318
     - 0
     - 104.50/90.14
   * - 15
     - 100
     - duty
     - duty
     - 14.998
     - 100.002
     - 0.374
     - 0.286
     - 9.8e-5
     - 15.19/90.25
   * - 60
     - 30
     - uniform (alters)
     - uniform
     - 60.000
     - 30.000
     - 0.298
     - 0.334
     - 0
     - 60.12/39.67
   * - 45
     - 75
     - uniform
     - duty
     - 45.244
     - 86.054
     - 0.907
     - 1.018
     - 24.2
     - refused

Every pair to be solved converged, lay within 0.002 mV of its planted value and was played back within its bound. Their uniform answers lay 7.4 to 19.9 mV away with chi-square values of 71 to 1,634, so the mode test never had to decide. The pair planted by ``delvto`` alters was recovered at 60.000/30.000 mV, and its duty answer lay 9.7 mV away with a chi-square of 239.5. The mode-error pair was solved as duty at 45.244/86.054 mV, an NMOS error of 11.05 mV, and refused by the chi-square test at 24.19. Its propagated uncertainty was 0.907/1.018 mV, within the 1.5 mV limit, where the three rings of the earlier set gave 1.595/1.720 mV for the same pair (``make inverse`` at commit 3aa7558). The a21oi_2 ring outside the fit was predicted at -10.02270% against -10.02270% measured, with a propagated uncertainty of 0.05133%.

The paragraphs below give runs made with the three-ring base set of their commits.

A frequency file made by ``hedrift ringsim`` at the ring runs' own step (0.05 of the stage delay) is refused at 1.51 mV, and one made with ``-step_share 0.025`` gave 45.12 mV and 24.93 mV (uncertainties 0.49 mV and 0.52 mV) for planted shifts of 45 mV and 25 mV (runs outside CI at commit c7f2a7f, ``hedrift ringsim -rings {rings/inverse/clkinv_8.tcl rings/inverse/nand3_1.tcl rings/inverse/o211ai_1.tcl} -corner tt_025C_1v80 -dvth_p 0.045 -dvth_n 0.025 -law tests/cases/law_example.txt -policy duty -sense_supply 1.4 -stress_voltage 2.0 -stress_temp 125 -uncertainty 0.0001``, then ``hedrift inverse -frequencies``). On two cores ``make inverse`` took 186 s.

Three frequency files made by ``hedrift ringsim`` with the law tests/cases/law_example.txt and the schedule ``constant V 125 3600`` at V = 2.0, 2.2 and 2.4 V (duty policy, 1.4 V sense supply, ``-step_share 0.025``) gave back the law's shifts within 0.12 mV (16.998/13.040, 24.888/20.999 and 35.244/32.457 mV against 16.950/13.066, 24.816/21.043 and 35.147/32.512 mV, uncertainties 0.49 mV to 0.50 mV). The fit of their added delays at 1.8 V gave beta = 4.658 and projected 0.3852 ps a gate at the nominal stress voltage of 1.8 V, against 0.3897 ps from a ring run with the law's shifts at 1.8 V (11.121/7.715 mV), an error of -1.2%. These runs were made outside CI at commit 0fa8b7e (``hedrift ringsim`` for each file, then ``hedrift inverse -frequencies``), and the CI runs none of them.

The checks of the stress mode and of the residual were run with ``make inverse`` at commit 3aa7558, outside ``.ci/run``, with two workers. The six planted pairs gave the recovered shifts of the table above within 0.001 mV, chi-square values of 0 to 7.7e-5 against the threshold of 3.841, and uniform solves 7.5 to 21.9 mV from their answers with chi-square values of 40.6 to 1281, so that no pair was refused. The pair aged uniformly at 45/75 mV and labelled duty was solved as duty at 44.811/87.454 mV (an NMOS error of 12.5 mV) with a chi-square of 17.15, and it was refused by the chi-square test and by its uncertainty (1.595/1.720 mV). From an empty deck cache the step ran 216 ngspice decks in 315 s.

A probe outside CI on the same commit planted five more pairs aged uniformly and labelled duty. At 0.1% on each frequency, the three rings refused every one of them for its uncertainty (the larger of the two 1.79 to 1.89 mV). Three of them (10/20, 20/30 and 30/15 mV) passed the chi-square test (0.77 to 2.05) with mode errors of 3.2 to 5.3 mV and were refused by the mode test, while 60/40 and 15/50 mV were refused by the chi-square test (5.69 and 5.68). With no stated uncertainty every one of them was refused by the chi-square test (41.9 to 292). Two pairs aged and labelled uniform were solved on the uniform tables within 0.001 mV. The table estimate lay within 0.013 mV of the polished answer in every case of the probe in both modes.

4. Frequency file
=================

A frequency file is written by ``hedrift ringsim`` and read by ``hedrift inverse -frequencies``. It is a CSV file with a header line of the field names, one row a ring and a closing line that holds only ``end``. A file without the closing line, or with text other than blank lines after it, is refused, because a file cut inside its last value (an uncertainty of 0.0003 cut to 0.000) would otherwise read as complete.

The fields of a row are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Field
     - Unit
     - Meaning
   * - name
     -
     - Name of the ring description
   * - cells
     -
     - Cell keys of the stages in ring order, separated by blanks
   * - stages
     -
     - Number of stages, equal to the number of cells
   * - stress_voltage
     - V
     - Highest step voltage of the schedule
   * - stress_temperature
     - C
     - Highest step temperature of the schedule
   * - schedule
     -
     - Stress schedule (``constant``, ``ramp`` or ``steps``), or ``planted`` when the shifts were given directly
   * - mode
     -
     - Stress policy of the aged run (``uniform`` or ``duty``)
   * - sense_supply
     - V
     - Supply of the fresh and the aged measurement
   * - sense_temperature
     - C
     - Temperature of the fresh and the aged measurement
   * - fresh_frequency
     - MHz
     - Frequency of the fresh ring
   * - aged_frequency
     - MHz
     - Frequency of the aged ring
   * - precision
     - 1
     - Numerical relative precision that ``hedrift ringsim`` measured for its own runs, the larger of the fresh and the aged run's (each the largest relative change of the period at half the maximum step and from the second start state)
   * - uncertainty
     - 1
     - Stated relative uncertainty, one standard deviation, of each measured frequency, fresh and aged alike

A file holds one stress voltage and one stress temperature. With a schedule they are its highest step voltage and its highest step temperature, each taken on its own, so a constant schedule gives its own values, a ramp gives its end voltage and its temperature, and a steps list gives the largest voltage and the largest temperature of its steps, which may belong to different steps. ``hedrift ringsim`` takes both from ``-schedule`` and refuses a ``-stress_voltage`` or ``-stress_temp`` that differs, and a row whose stress differs from its schedule is refused when it is written or read. With planted shifts and no schedule, ``-stress_voltage`` and ``-stress_temp`` are required and the schedule reads ``planted``.

Before any run the inverse refuses a file in which a ring is not a ring of rings/inverse/ with the same cells, is measured twice, was aged in a mode other than the two of the tables (``duty`` and ``uniform``) or in two modes, or has an aged frequency that is not below its fresh one. A ring measured more than 1 C from the corner's temperature is refused too, because a sense temperature 10 C above the corner's moved the recovered PMOS shift by 2.8 mV and the NMOS shift by 0.2 mV (ngspice runs of the base set at tt_025C_1v80 and 1.4 V with 60 mV on each type, duty policy, outside CI at commit a4aa7a3). A file must hold at least three rings, all at one sense supply and one stress voltage, and its tables are taken at that sense supply. Each message names the file, and the ring where one ring is at fault.
