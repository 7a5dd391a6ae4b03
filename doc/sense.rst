=====================================
hedrift sense effect and projection
=====================================

1. Design
=========

A threshold shift looks larger when delay is measured at a lower supply, because the gate overdrive it takes away is a larger part of a smaller overdrive. ``hedrift sense`` measures that effect on one ring: the ring is run at transistor level fresh and aged with fixed shifts at sense supplies of 1.2 V to 1.8 V in 0.1 V steps, and the apparent added delay per gate at each supply is the aged period less the fresh period, over twice the stage count. The sweep must fall strictly as the supply rises, and a sweep that does not is a failure. All fourteen runs go to the pool in one call, each with its stop time and step set from an expected period. The expected period is the tables' period at the corner's supply scaled by an alpha-power law with a steep exponent, so that it lies over the run's period at every supply.

``hedrift project`` projects the gate delay added under stress to the nominal stress voltage, after the reference thesis "Dedicated circuits for studying ageing mechanisms in advanced CMOS technologies: design and measurement", chapter 4, section IV.2 (impact of breakdown on gate delay). For each of at least three stress voltages above nominal, the law file and the schedule give the shift of each device type (the word V of the schedule stands for the stress voltage), and the aged ring is run at the sense supply, never at the stress voltage. A least-squares line in log(added delay) against log(stress voltage) gives alpha and beta of alpha * V^beta, which is evaluated at the nominal stress voltage. A direct run with the shifts of the nominal voltage must agree within 5%, and beta must lie within 10% of the law's gamma, because at a fixed sense supply the added delay is close to linear in the shift. Where the two device types have different gammas, beta must lie between 0.9 times the smaller and 1.1 times the larger.

The stress voltage and the sense supply are separate arguments everywhere, and one function writes the supply into every ring deck, taking only the sense supply. The planted fault tests/faults/stress_as_sense.patch gives the aged decks of the projection the stress voltage as their supply. tests/projection.test, the fault's command, then fails: the aged rings run faster than the fresh one, the added delays come out negative and the fit refuses them. In a run of that test on a copy of the tree of commit 7910515 with the patch applied, the added delay was -3.41 ps a gate at 2.0 V, the value the refusal names, and the ring periods of the same run give -5.98 ps at 2.2 V.

2. Hand calculation
===================

tests/handsense.test compares the ratio of the added delay at 1.2 V to that at 1.8 V on a three-stage clkinv_8 ring with the alpha-power estimate [1.2 / (1.2 - Vth)^2.3] / [1.8 / (1.8 - Vth)^2.3] (alpha 1.3), with Vth the mean of the thresholds that ngspice prints for the cell's nfet and pfet at full gate and drain bias. The figures of this section come from a run of ``tclsh tests/all.tcl handsense.test`` at commit 7910515, which printed thresholds of 0.785 V (nfet) and 0.844 V (pfet). With 50 mV on the PMOS and 20 mV on the NMOS the measured ratio was 8.70 against an estimate of 5.77, a factor of 1.51 against the bound of 1.5, so that case stands in tests/misses. The estimate takes one mean threshold for both types while the PMOS shift dominates. With 20 mV on both types, a case added after the first one missed, the ratio was 7.34 against 5.77, a factor of 1.27.

3. Results
==========

The figures below come from ``make sense`` and ``make project`` in the run of ``.ci/run`` at commit a3e35f4 on a clean clone with an empty HOME and an empty cache, on two cores (``taskset -c 0,1``), on the 11-stage clkinv_8 ring of rings/ at tt_025C_1v80. The sweep with 50 mV on the PMOS and 20 mV on the NMOS is given below, in ps of added delay a gate.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Sense supply (V)
     - 1.2
     - 1.3
     - 1.4
     - 1.5
     - 1.6
     - 1.7
     - 1.8
   * - Added delay (ps a gate)
     - 14.6800
     - 7.8891
     - 4.9245
     - 3.4153
     - 2.5560
     - 2.0235
     - 1.6711

The added delay falls strictly, by a factor of 8.8 from 1.2 V to 1.8 V. The reference thesis reports the same trend for the delay added by oxide breakdown in its ring oscillators: the lower the sense voltage, the larger the measured degradation, and the degradation follows a power law in the stress voltage.

The projection used tests/cases/law_projection.txt (one gamma of 4.0 for both types, illustrative values), the schedule ``constant V 125 10000`` and stress voltages of 2.0, 2.1, 2.2 and 2.3 V, with the nominal stress voltage and the sense supply at 1.8 V. The fit gave alpha = 6.244e-5 (ns a gate, V) and beta = 4.233 against the law's gamma of 4.0 (5.8% over, inside the 10% gate). It projected 0.7518 ps a gate at 1.8 V against 0.7600 ps from the direct run, an error of -1.07% (gate 5%).

The plots are written by ``python3 plots/sense.py --sweep build/reports/sense_ring_clkinv_8.csv --projection build/reports/projection_ring_clkinv_8.csv --out build/reports``, which ``make project`` runs, to build/reports/ (not committed). On two cores the sweep took 113 s and the projection with its plots 40 s in the run of ``.ci/run`` at commit 47f3bf1 (reports/ci_time.txt).
