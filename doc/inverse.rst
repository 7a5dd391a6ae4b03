=====================================
hedrift inverse
=====================================

1. Design
=========

One ring frequency shift cannot give two threshold shifts, so ``hedrift inverse`` reads a set of rings measured at one sense supply (1.4 V by default) and solves for the duty-1 shift of each device type by least squares on the relative frequency shifts. The base set is three five-stage rings in rings/inverse/: nand3_1 (its NMOS stack sets the falling edge), o211ai_1 (its PMOS stack sets the rising edge) and clkinv_8. The reference thesis "Dedicated circuits for studying ageing mechanisms in advanced CMOS technologies: design and measurement", chapter 3, section II.2 (asymmetric ring oscillator), separates the two device types in hardware for the same reason.

In the duty mode every transistor's shift is the duty-1 shift of its type times its duty to the power n of the law (the duty policy of tests/duty.test), and in the uniform mode every transistor takes the shift of its type. A frequency file states the mode of its rings, and it is solved on the tables and the Newton runs of that mode. A transistor whose gate switches with the ring has duty 0.5, and one whose gate is held by a tied input, or by an internal node that a tied input holds, has duty 1 or 0.

The first estimate comes from a response table a ring: relative frequency shifts from ngspice runs at duty-1 shifts of 0, 40, 80 and 120 mV for each type (48 runs a mode for the base set, 96 for both modes), interpolated by the bicubic polynomial through the 16 points, which also gives the Jacobian. Gauss-Newton on the tables from their centre gives the estimate, and Newton steps on direct ngspice runs of the rings polish it, reusing the tables' Jacobian with Broyden updates, until a step is below 0.2 mV, for at most 3 steps.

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

Six planted pairs, a fixed list inside the table and off its grid, are simulated as measurements at 1.4 V in the duty mode (each ring fresh once and at each pair), recovered in both modes, and each must be accepted and lie within 3 mV of its planted value. A seventh pair (45 mV and 75 mV) is aged in the uniform mode and labelled duty, with a stated uncertainty of 0.1% on each frequency, and it must be refused by the chi-square test or the mode test. A refusal for its uncertainty alone fails the gate, because it says nothing of the stress mode. The recovered shifts are played back in ngspice and must reproduce the measured relative frequency shifts within the smallest singular value of the Jacobian times 1 mV. As a second simulation, the frequency shift of a five-stage a21oi_2 ring, which takes no part in the fit, is predicted from the first pair's recovered shifts and must lie within its propagated uncertainty. ``hedrift inverse -planted N -seed S`` draws N pairs from the table's range, which is a score and never a gate.

3. Results
==========

The figures below come from ``make inverse`` in the run of ``.ci/run`` at commit daa32f8 on a clean clone with an empty HOME and an empty cache, on two cores (``taskset -c 0,1``). The six planted pairs are given below, in mV, with the playback miss and its bound as relative frequency shifts.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 12 12 12 12

   * - Planted p
     - Planted n
     - Recovered p
     - Recovered n
     - Error p
     - Error n
     - Uncertainty p
     - Uncertainty n
   * - 25
     - 65
     - 25.000
     - 65.000
     - +0.000
     - +0.000
     - 0.564
     - 0.487
   * - 55
     - 15
     - 55.003
     - 14.996
     - +0.003
     - -0.004
     - 0.461
     - 0.514
   * - 70
     - 95
     - 69.998
     - 95.002
     - -0.002
     - +0.002
     - 0.541
     - 0.506
   * - 95
     - 30
     - 94.998
     - 30.003
     - -0.002
     - +0.003
     - 0.435
     - 0.546
   * - 105
     - 110
     - 104.999
     - 110.000
     - -0.001
     - +0.000
     - 0.513
     - 0.528
   * - 15
     - 100
     - 15.001
     - 100.000
     - +0.001
     - +0.000
     - 0.646
     - 0.481

Every pair converged after one Newton step, and every playback was within its bound (at most 1.5e-6 against bounds of 5.2e-4 to 5.9e-4). The errors are a few uV because the planted measurements come from the same simulator and deck settings as the tables, so the recovery does not test a model error. The a21oi_2 ring outside the fit was predicted at a relative frequency shift of -10.02270% against -10.02270% measured, with a propagated uncertainty of 0.06260%. The recovered pairs add 1.46 to 5.24 ps a gate to the clkinv_8 ring at 1.8 V.

A frequency file made by ``hedrift ringsim`` at the ring runs' own step (0.05 of the stage delay) is refused at 1.51 mV, and one made with ``-step_share 0.025`` gave 45.12 mV and 24.93 mV (uncertainties 0.49 mV and 0.52 mV) for planted shifts of 45 mV and 25 mV (runs outside CI at commit c7f2a7f, ``hedrift ringsim -rings {rings/inverse/clkinv_8.tcl rings/inverse/nand3_1.tcl rings/inverse/o211ai_1.tcl} -corner tt_025C_1v80 -dvth_p 0.045 -dvth_n 0.025 -law tests/cases/law_example.txt -policy duty -sense_supply 1.4 -stress_voltage 2.0 -stress_temp 125 -uncertainty 0.0001``, then ``hedrift inverse -frequencies``). On two cores ``make inverse`` took 186 s.

Three frequency files made by ``hedrift ringsim`` with the law tests/cases/law_example.txt and the schedule ``constant V 125 3600`` at V = 2.0, 2.2 and 2.4 V (duty policy, 1.4 V sense supply, ``-step_share 0.025``) gave back the law's shifts within 0.12 mV (16.998/13.040, 24.888/20.999 and 35.244/32.457 mV against 16.950/13.066, 24.816/21.043 and 35.147/32.512 mV, uncertainties 0.49 mV to 0.50 mV). The fit of their added delays at 1.8 V gave beta = 4.658 and projected 0.3852 ps a gate at the nominal stress voltage of 1.8 V, against 0.3897 ps from a ring run with the law's shifts at 1.8 V (11.121/7.715 mV), an error of -1.2%. These runs were made outside CI at commit 0fa8b7e (``hedrift ringsim`` for each file, then ``hedrift inverse -frequencies``), and the CI runs none of them.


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
=======
The checks of the stress mode and of the residual were run with ``make inverse`` at commit 3aa7558, outside ``.ci/run``, with two workers. The six planted pairs gave the recovered shifts of the table above within 0.001 mV, chi-square values of 0 to 7.7e-5 against the threshold of 3.841, and uniform solves 7.5 to 21.9 mV from their answers with chi-square values of 40.6 to 1281, so that no pair was refused. The pair aged uniformly at 45/75 mV and labelled duty was solved as duty at 44.811/87.454 mV (an NMOS error of 12.5 mV) with a chi-square of 17.15, and it was refused by the chi-square test and by its uncertainty (1.595/1.720 mV). From an empty deck cache the step ran 216 ngspice decks in 315 s.

A probe outside CI on the same commit planted five more pairs aged uniformly and labelled duty. At 0.1% on each frequency, the three rings refused every one of them for its uncertainty (the larger of the two 1.79 to 1.89 mV). Three of them (10/20, 20/30 and 30/15 mV) passed the chi-square test (0.77 to 2.05) with mode errors of 3.2 to 5.3 mV and were refused by the mode test, while 60/40 and 15/50 mV were refused by the chi-square test (5.69 and 5.68). With no stated uncertainty every one of them was refused by the chi-square test (41.9 to 292). Two pairs aged and labelled uniform were solved on the uniform tables within 0.001 mV. The table estimate lay within 0.013 mV of the polished answer in every case of the probe in both modes.

4. Frequency file
==========