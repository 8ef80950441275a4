Design review
=============

The plan was reviewed before design work against the specification alone, by working concrete
cases through it. Seven faults (R1 to R7) were found in the plan and fixed there. A second reading
of the plan gave five more cases (C1 to C5), which were checked against the circuit as built.
The design has changed the plan in three places since, and those changes are listed at the end.

Severity is *high* where the case breaks a binding row and *medium* where it eats most of a margin.
"Exists" says whether the covering test or run is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 16 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - Out2 standing current. The Out1 units' mismatch reaches Out2 times K; with 0.3 uA of
       standing current and small units, one sigma lengthens T(M=16) by about 10%.
     - high
     - Standing current steps with the code. As built it is 1/M uA a unit (ceil(K/2) master
       units share a fixed 0.5 uA fold current), so K times D stays below 1 uA and D stays four
       times the signal at every code. 16 and 24 um2 units.
     - osc, row period_ratio over ten seeds
     - yes
   * - R2
     - Gm short of plan: the pair at 1.5 uA a side gives a 20.2 mV reversal step at ff_hot.
     - high
     - Pair at 3 uA a side. The reversal bench prints the loop's Gm beside the step.
     - reversal, row reversal_step
     - yes
   * - R3
     - No headroom for a PMOS input at 0.7 V at ss_cold (threshold near 1.17 V), and a follower
       with a dead zone.
     - high
     - comparator_hi has an NMOS input; diode dumps replace the follower; cascode_ota_p is a
       folded cascode whose output reaches 0.3 V.
     - comparator and osc at ss_cold
     - yes
   * - R4
     - Comparator delay taken at a step while the oscillator drives a ramp, so the model and the
       triangle budget use too short a delay.
     - medium
     - The comparator bench prints the delays on 50 and 6.25 mV/us ramps at both thresholds.
     - comparator, rows comparator_delay_lo/hi and triangle_vpp
     - yes
   * - R5
     - Self-test resolution: one tclk count is 1.6% of N(1), so a code 7% off can pass.
     - high
     - Count both tclk edges and decide with one count of guard band at each end.
     - logic bench cases at 6.5% and 3%
     - no (self-test not built)
   * - R6
     - Gm loop unstable at high K: near crossover Cplaced is a short and M times Gm drives one
       node. A bench that holds vin with a voltage source hides it.
     - high
     - Cx at x, and M times Gm held to 2:1 over all codes by the master ratio. The loop is
       measured with vin on the ramp's current source and both comparators loading it, at
       K = 1, 4, 8 and 15.
     - stability, row stability_gm_loop; osc transients
     - yes (row open)
   * - R7
     - The ib pin keeps sinking 0.5 uA in power-down, and a pd bench reading only vdd and vref
       passes it.
     - high
     - A series switch opens ib in power-down. pd counts the vdd, vref and ib pins.
     - pd at ff_hot, row power_down; startup from power-down with ib at its compliance
     - yes
   * - C1
     - D is a 4% remainder of two larger currents, so ordinary mirror error doubles or removes it.
     - high
     - Held for the plan. As built the fold current is 0.5 uA against 3 uA a side (17%), made of
       repeated units of one bias reference, so a 1% error in the sinks moves D by 6%.
     - osc mismatch run
     - yes
   * - C2
     - The Out2 lag and Cx add series resistance that the step and period budgets leave out
       (4 tau K/M on the period).
     - high
     - Held for the plan. There is no deliberate Out2 lag in the build: Out2 is fed by the same
       lines as Out1 through transmission gates whose pole is far above the loop. The Cx term
       is in the step, measured between extrapolated settled ramps.
     - reversal, osc
     - yes
   * - C3
     - Out2 is enabled through a slow gate resistance just as the first ramp starts, so the first
       period is too short.
     - high
     - Held for the plan. Out2 is enabled through the whole wake with the plates tied, and the
       plates are released only after the wake delay. first_err is an absolute value.
     - osc, rows first_period_m2/m16
     - yes
   * - C4
     - At K = 15 the mirror poles fall at the Gm loop crossover, so 45 degrees cannot be reached.
     - high
     - Held. Line followers drive both gate lines, and M times Gm is held within 2:1 over the
       codes so the crossover does not move with K. The margin is still short of 45 degrees.
     - stability, row stability_gm_loop
     - yes (row open)
   * - C5
     - No transistor run checks the period at K = 3 to 14, so wrong code wiring passes every row.
     - high
     - A transistor run of the macro at K = 2, 3, 4, 7 and 8 against the ideal line is planned.
     - codes bench
     - no

Changes to the plan
-------------------

* Out2 stays on during wake, with the plates tied, instead of being held off. With Out2 off the
  cascode OTAs ran to their rails and their recovery at ready upset the first ramps (see
  ``doc/failures.md``).
* The standing current D follows 1/M through the number of master units instead of three steps of
  the bleed current. The pair current is fixed.
* Both gate lines are driven by source followers, with 0.5 pF on each master node.
