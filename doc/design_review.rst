Design review
=============

The plan was reviewed before design work against the specification alone, by working concrete
cases through it. Seven faults (R1 to R7) were found in the plan and fixed there. A second reading
of the plan gave five more cases (C1 to C5). The first build was then read block by block and its
waveforms re-run, which gave ten cases (L1 to L10). The redesign of the multiplier that answers
them was reviewed before it was built by one reviewer who had only the specification and the
change; that review worked cases through the change with hand calculation, single-device runs of
the kit's models and a linear model of the loop, and gave six faults (M1 to M6). The second build
was run from a clean clone and its logs, records and netlists read seed by seed, with a supply ramped
from 0 V under en, which gave seven cases (S1 to S7). The third build's change to the multiplier and
its bias (larger current units, a lower master current, Out1 as two NMOS strings, larger PMOS output
units) was reviewed before it was built by one reviewer who had only the specification and the
change and ran the schematic at three corners and over ten seeds; it gave nine cases (N1 to N9).
The trim plan gave five cases (T1 to T5) when the second build was reviewed. The trim as designed
(a DAC block feeding trimmed lines to the ramp and the multiplier, with its search in the self-test
logic) was reviewed before it was built by one reviewer who had only the specification and the
change, and ran single-device decks of the kit and a Monte Carlo of the steps from the kit's
mismatch slopes; it gave six cases (D1 to D6).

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
     - Standing current follows 1/M: M/2 masters share a fixed master current (0.75 uA in the
       first build, 1.75 uA since the mismatch run of the drawn core), so a unit carries about
       2/M uA, and Out2 about 1.9 uA a side at K = 15. 16 and 24 um2 units. The case is still
       open on the drawn core. The DC current into vin has a sigma of about 0.16·IB at M = 16,
       and the 200-seed run has seeds outside the limits (doc/mismatch.md, doc/failures.md).
     - osc, row period_ratio over ten seeds; make mismatch (doc/mismatch.md)
     - yes
   * - R2
     - Gm short of plan: the pair at 1.5 uA a side gives a 20.2 mV reversal step at ff_hot.
     - high
     - Pair at 6.25 uA a side (W/L 40/0.5), G about 130 uS at tt. The reversal bench prints G
       beside the step.
     - reversal, row reversal_step
     - yes
   * - R3
     - No headroom for a PMOS input at 0.7 V at ss_cold (threshold near 1.17 V), and a follower
       with a dead zone.
     - high
     - comparator_hi has an NMOS input; diode dumps replace the follower; cascode_ota_p is a folded
       cascode whose output reaches 0.3 V.
     - comparator and osc at ss_cold; make crossings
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
     - logic bench cases at 6.5% (codes 4, 9 and 15) and 3% (codes 2 and 12) on the model, the
       planted fault selftest_guard, and the cosim bench at codes 1 and 2 on transistors
     - yes
   * - R6
     - Gm loop unstable at high K: near crossover Cplaced is a short and M times Gm drives one
       node. A bench that holds vin with a voltage source hides it.
     - high
     - Cx at x with a lag-lead at the pair input; G equal at every code. The loop is read by two
       injections at the pair gate with vin on the ramp's current source and both comparators
       loading it, at K = 1, 2, 4, 6, 8 and 15, at balance and under the ramp's current.
     - stability, row stability_gm_loop; osc transients
     - yes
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
     - The fold current is 2.25 uA against 6.25 uA a side, made of repeated units of one bias
       reference. The master current it leaves (0.75 uA behind a 1.5 uA bypass) had a mismatch of
       0.4 uA (1 sigma, gm_core with bias, 60 seeds), and one osc seed in fifteen and ten stability
       seeds in 24 lost a half. The bypass is now one unit, which leaves 1.75 uA to the masters.
     - osc mismatch run; stability over ten seeds (own row stability_gm_loop_mismatch)
     - yes
   * - C2
     - The Out2 lag and Cx add series resistance that the step and period budgets leave out (4 tau
       K/M on the period).
     - high
     - Held for the plan. There is no deliberate Out2 lag. The Cx term is in the step. The reversal
       bench measures the step at M = 2 and 16, at both reversals, between the ramp lines through
       the points at 1/6 and 5/6 of each segment, and prints the peak excursion apart. The fixed
       part of T that Cx and the comparator delay leave is trimmed by the Out1 width.
     - reversal, osc
     - yes
   * - C3
     - Out2 is enabled through a slow gate resistance just as the first ramp starts, so the first
       period is too short.
     - high
     - Out2 is enabled through the whole wake with the plates tied, and the plates are released
       only after the wake delay. first_err is an absolute value.
     - osc, rows first_period_m2/m16
     - yes
   * - C4
     - At K = 15 the mirror poles fall at the Gm loop crossover, so 45 degrees cannot be reached.
     - high
     - Short masters at 2.3 and 4 times the units' current density, no master cascodes, narrow unit
       cascodes, and the lag-lead, so the loop crosses over near 1.7 to 2 MHz with 53 deg or more
       at every corner.
     - stability, rows stability_gm_loop, stability_follower_n/p
     - yes
   * - C5
     - No transistor run checks the period at K = 3 to 14, so wrong code wiring passes every row.
     - high
     - A transistor run of the macro at K = 1, 2, 3, 4, 7 and 8 against the line.
     - codes bench, row code_linearity
     - yes
   * - L1
     - The reversal step at M = 16 was 23.4 mV at tt and 26.5 mV at ff_hot; the bench measured only
       M = 2.
     - high
     - The bench measures M = 2 and 16 at both reversals and the row takes the worst. The lag-lead
       cuts the Cx term.
     - reversal, row reversal_step
     - yes
   * - L2
     - The ratio was 7.58 at tt, from 0.22 pF on vin, the step growing with the code and the
       comparator overshoot.
     - high
     - Cv cut to 0.15 pF (narrow cascodes), the step's code term shrunk by the lag-lead, and the
       fixed rest trimmed by Out1 = Out2/(1.10) per unit.
     - osc prints Ceq, step and overshoot at M = 2 and 16; row period_ratio
     - yes
   * - L3
     - At ff_hot, M = 2, x undershot 57% after a reversal while the AC bench, run at balance, read
       26.6 deg.
     - high
     - The Gm loop is also read with +/- IB/M in x. x's excursion is an own row; with the lag-lead
       it is a designed first-order move of 1/alpha times the settled one, with no ringing.
     - stability; row x_overshoot (open, see doc/failures.md)
     - yes
   * - L4
     - With ceil(K/2) masters, G at K = 2 was 1.5 times that at K = 1, and K = 2 was not swept.
     - high
     - M/2 masters at every code (a half master always on, half a master with k0), so G is equal at
       every code; K = 2 and 6 join the sweep.
     - stability
     - yes
   * - L5
     - 14.3 pF of MIM where 5 pF is placed; 0.3 to 0.7 V nodes fit no inverted MOS capacitor; nfet
       capacitors on fx and fr start in depletion.
     - high
     - Cplaced is the only MIM. Cx, the lag capacitor and the reference filter are nfets with their
       channel on the node and vref (directly or behind 10 kohm) on the gate; fx takes an nfet
       switched in with group 8; fr, within 0.4 V of vdd, takes a pfet in accumulation tied to vdd;
       the OTA capacitors are gone; vth_hi has none.
     - unit test on the MIM; moscaps bench, row moscap_range; osc with a 50 mV supply step, row
       supply_step
     - yes
   * - L6
     - The line followers are local loops whose stability only transients showed.
     - high
     - Two-injection loop gain at each follower gate, at K = 1 and 15.
     - stability, rows stability_follower_n/p
     - yes
   * - L7
     - Ten seeds spanned 7.39 to 7.87, sigma about 2%.
     - high
     - 200 seeds first: the first build gave sigma 1.83%, 70% of it from out_mirror's Out2/Out1
       gain. NMOS units reshaped to 8/2 at the same area, PMOS units unchanged; the new run is in
       doc/mismatch.md.
     - make mismatch, doc/mismatch.md
     - yes
   * - L8
     - The planted patch half_tail edited a comment to a wrong current.
     - low
     - The patch now drops twelve of 25 tail units and says 3.25 uA a side.
     - reading
     - yes
   * - L9
     - The overshoot share at M = 16 implied a shorter delay on the slow ramp than on the fast one.
     - medium
     - osc prints the overshoot at both thresholds and both codes (4.4 and 4.8 mV at M = 2, 0.5 and
       1.3 mV at M = 16 at tt).
     - osc figures
     - yes
   * - L10
     - Each 10 fF of wire on vin costs about 0.1% of the ratio, and the schematic carried 50 fF.
     - medium
     - vin's route is kept short in the drawn core and the extracted figure is checked. The
       extraction of layout/cmult.tcl gives vin 11 fF to ground and 36 fF to x (in parallel with
       Cplaced, so multiplied with it: both periods move by 0.7% and the ratio
       does not), and the Out1 trim was set after extraction.
     - extracted osc, row period_ratio on the drawn core (7.879 tt, 7.849 ss_cold, 7.876 ff_hot)
     - yes
   * - M1
     - Cx and the lag capacitor on one weakly decoupled line let that line follow x, raising alpha
       and cutting Cx at the crossover.
     - high
     - The lag capacitor and the reference filter return to vref; Cx returns to vcap (vref behind
       10 kohm, 5 pF of decoupling). The loop is measured with every MOS capacitor in place.
     - stability at three corners
     - yes
   * - M2
     - PMOS masters pressed against vdd at K = 15 (71 mV at ff, 85 C, 1.98 V); uncascoded NMOS
       masters at 1 V against units at 0.2 V.
     - medium
     - PMOS units back to 4/6, masters 2/3 at the unit's W/L: vdd - fr is 0.18 V at ff_hot and 0.27
       V at tt. The NMOS master drain level moves D by about 15%, which sets only D and G.
     - operating points at three corners; osc
     - yes
   * - M3
     - A longer Out1 sets eps poorly across corners.
     - medium
     - eps set by Out1 width.
     - osc at three corners (ratio 7.967 to 7.987)
     - yes
   * - M4
     - The lag-lead makes vin's peak excursion after a reversal 28 to 34 mV while the settled step
       is 9 to 16 mV.
     - medium
     - The row is the settled step, between fitted lines; the peak is printed apart (28 to 33 mV).
     - reversal, row reversal_step
     - yes
   * - M5
     - The code-switched fr capacitor returned to a 0 V line couples a vdd step into vin.
     - medium
     - fr takes a pfet in accumulation tied to vdd.
     - osc supply step, row supply_step
     - yes
   * - M6
     - An OTA capacitor on vcp is only 61% inverted at ff, 85 C.
     - medium
     - No OTA capacitors: the OTA tails run at 0.125 uA.
     - stability, rows stability_cascode_n/p
     - yes

   * - S1
     - Ratio over mismatch: 22 of 200 seeds outside 7.52 to 8.48, sigma 4.1%. Out1's unit error
       reaches vin times K on an Out2 standing current four times IB, and the masters' current
       (1.75 uA) had a sigma near 0.4 uA.
     - high
     - gm_core units at four times the area and bias units at twice, so the masters' sigma fell
       to 0.19 (N) and 0.26 uA (P); masters at 3 uA in all, so Out2 carries 1.7 uA a side at
       K = 15; NMOS Out1 as two strings of two; PMOS output units at 47 um2. The DC bench gives
       0.069·IB rms at K = 15 against 0.119·IB before (doc/mismatch.md, doc/failures.md).
     - offset bench (make offset); make mismatch (doc/mismatch.md); row period_ratio over ten seeds
     - yes
   * - S2
     - Supply current over seeds: ten seeds spanned 69.9 to 80.9 uA at M = 16.
     - high
     - Lower standing currents (Out2 and masters) bring the nominal to 66 uA at tt.
     - own row supply_current_mismatch (ten seeds); make mismatch gives the spread over 200
     - yes
   * - S3
     - The self-test's certain-pass band at M = 16 (4.2%) was narrower than three sigma of the ratio.
     - medium
     - S1's sigma; the mismatch record counts the seeds whose periods the self-test's inequality
       fails at code 15.
     - make mismatch (doc/mismatch.md)
     - yes
   * - S4
     - The model reads 0.86 to 0.95% short at M = 2 at every corner: a term is missing.
     - medium
     - Open: taken up with the trim mode, whose model work changes the same terms. The agreement
       row (2%) holds.
     - agreement bench, row model_agreement
     - yes
   * - S5
     - T(M=2) at ss_cold was 19.14 us against the 19.2 us of row period_m2.
     - high
     - The group-1 unit is about 10% narrower than the others, which takes back the extra gain that the
       NMOS Out1 stack has at the M = 2 current; 18.57 us at ss_cold on the drawn core in CI
       (osc, extracted cmult), 3.3% inside the row.
     - osc at ss_cold, row period_m2
     - yes
   * - S6
     - x_overshoot is 165 to 227% (lag-lead, 1/alpha); supply_step is 6.3 mV at ss_cold.
     - medium
     - x_overshoot: analysis and three records in doc/failures.md, kept open as out of reach on
       this compensation. supply_step: a node-by-node reading and three more attempts on the new
       units, 4.31 mV at best on the schematic at ss_cold, kept open as out of reach with its best
       figure. Both rows carry their three records in out_of_reach in signoff/gatmo.toml.
     - osc, own rows x_overshoot and supply_step (pending)
     - yes
   * - S7
     - With en high while the supply ramps from 0 V, ready rose with the supply and the first
       period was 52 to 70% short.
     - high
     - The wake capacitor stands between vdd and its ramp node, empty in power-down and at
       power-on, so the wake always runs in full.
     - poweron bench, own rows poweron_first_m2 and poweron_first_m16 at every corner
     - yes
   * - N1
     - Bias start-up took 2.3 to 2.6 us with every bias unit at four times the area (nine 32 um2
       gates on each of ngate and pgate, charged by 0.5 and 1 uA).
     - high
     - Bias units at twice the area: 1.0 to 1.2 us.
     - startup at three corners, row bias_startup
     - yes
   * - N2
     - The NMOS follower loop had 41.6 deg at K = 7 and 43.1 deg at K = 15 at ss_cold; the bench
       read the followers at K = 1 and 15 only, and fx's capacitor came in with group 8 alone.
     - high
     - 0.1 pF on fx with group 8 and 0.05 pF with group 4; the bench sweeps the followers at
       K = 1, 3, 5, 7 and 15.
     - stability, rows stability_follower_n and stability_follower_p
     - yes
   * - N3
     - Nominal ratio 7.66 at tt (-4.3%): the NMOS stack gains 9% over a unit at K = 1 against 5%
       at K = 15.
     - medium
     - The narrower group-1 unit (S5): 7.95 at tt on the drawn core.
     - osc at three corners, row period_ratio
     - yes
   * - N4
     - T(M=2) at ss_cold 19.38 us on the schematic, over row period_m2.
     - high
     - As S5.
     - osc at ss_cold, row period_m2
     - yes
   * - N5
     - The NMOS stack and the single PMOS Out1 track their units differently over temperature:
       the nominal current into vin at K = 15 is -0.11·IB at ss_cold and +0.08·IB at ff_hot.
     - medium
     - None. It lengthens T(M=16) by 1.2% and 0.7% at those corners, inside the ratio's budget.
     - offset bench at ss_cold and ff_hot; osc at three corners, row period_ratio
     - yes
   * - N6
     - Gm loop margin over seeds on the drawn core, projected from the schematic: about 46 to 48 deg.
     - high
     - The ten extracted seeds at tt gave 41.5 deg in one seed with the masters at 2.5 uA; the
       masters now carry 3 uA and Cx is 5.6 pF.
     - stability over ten seeds, row stability_gm_loop_mismatch
     - yes
   * - N7
     - PMOS Out2 and Out1 units in triode by about 20 mV at K = 1, ff_hot.
     - low
     - None: the impedance phase holds (3.3 deg).
     - zin at three corners
     - yes
   * - N8
     - The x-side fold cascode runs in deep triode at ss_cold (3.8 mV of Vds), so the x-side fold
       sinks sit at 0.34 V against 0.65 V on the other side; the same before the change.
     - low
     - None in this build. Listed as a possible path for the supply step.
     - operating point at ss_cold; osc row supply_step (pending)
     - yes
   * - N9
     - Comments left from the earlier sizes (bypass, PMOS unit area, fr capacitor, bias diode,
       wake diode, flip pole).
     - low
     - Corrected.
     - reading
     - yes
   * - T1
     - The search's sense: keeping a bit when the count is at most the target drives tt to code 0
       and ff_hot to code 63.
     - high
     - A bit is kept when the count is at least the target less half a step, which rounds to the
       nearest code.
     - logic bench at each corner's model parameters, periods 15% long and short; planted fault
       trim_sense
     - yes
   * - T2
     - Trim range against the seed spread: a seed 10.8% long at ss_cold needs 1.33·IB.
     - high
     - Range 0.78 to 1.33 of the reset current, sized from doc/mismatch.md (shortest seed -10.3% at
       ff_hot's 14.24 us, longest +9.9% at ss_cold's 18.57 us) with room for the trim path's own
       spread.
     - trimdac at three corners and ten seeds, rows trim_range_low and trim_range_high;
       ``make trim_corners``
     - yes
   * - T3
     - With only the ramp trimmed, 2·I·Rs reaches about 22 mV at ff_hot at the top code.
     - high
     - The multiplier's bias comes from the same trimmed lines as the ramp.
     - reversal at codes 0 and 63 at three corners, row trim_ends_reversal
     - yes
   * - T4
     - With P = 2 one count is half a step; truncation and a mid-scale carry 1.55 steps off at three
       sigma put a part at +1.1%.
     - medium
     - P = 4, rounding to the nearest code, DAC units of about 1.9% sigma with steps of 0.85%, and
       the carries checked over seeds.
     - trimdac over ten seeds, rows trim_step_min_mismatch and trim_step_max_mismatch; trim at tt
     - yes
   * - T5
     - A transistor search is about 600 us of simulation, over 10 minutes a corner.
     - medium
     - The whole search on transistors at tt in CI; at ss_cold and ff_hot the model's code on
       transistors in a short run; full searches in ``make trim_corners``.
     - trim at three corners; CI time in the README
     - yes
   * - D1
     - Start-up of the DAC's gate line: 213 units on one line charged by 1 uA stay short of 2% for
       about 7.5 us, against the bias's 2 us row, and end only 1 us inside the wake.
     - high
     - In part. The line is parked a threshold below vdd in power-down, with every unit's source
       open, so it settles from above and is not slewed up by the input current. The trimmed
       currents settle in 4.7 to 5.8 us, inside the 10.4 us wake, under the own row trim_settle
       (8 us). The bias block's own outputs, i_trim included, meet bias_startup (1.6 to 1.8 us).
       A 2 us settle of the trimmed lines needs about 9 uA into the line or a buffered line; it
       is not built.
     - startup at three corners, rows bias_startup and trim_settle; trim_first and poweron
     - yes
   * - D2
     - Step window: units of about 1.8% sigma put 1.2 to 2.5% of parts outside 0.4 to 1.2% at some
       step, mostly at the low carries whose nominal steps are near 1.1%.
     - medium
     - Half of the DAC's input follows the trimmed current, so each step is 0.84 to 0.86% of the
       current at every code instead of 1.1 to 0.65%, which leaves room for the carries.
     - trimdac at three corners and ten seeds (steps 0.60 to 1.07%)
     - yes
   * - D3
     - Range against the trim path's own spread: the extra mirror stages add 1.5 to 2.3% of common
       error, so the longest part at ss_cold needs 1.30 to 1.31.
     - medium
     - Range raised to 1.33 at code 63.
     - row trim_range_high (1.30) at three corners and ten seeds
     - yes
   * - D4
     - Reversal step at code 63 at ff_hot, estimated at 20.5 mV if the pair is not in deep weak
       inversion.
     - low
     - None needed: 19.49 mV at code 63 at ff_hot.
     - reversal at codes 0 and 63, row trim_ends_reversal
     - yes
   * - D5
     - CI time: with the DAC's 426 devices, one switch a unit, 20 us of the search took 11.9 s of
       analysis against 0.6 s without them.
     - medium
     - Each binary group is one device of its unit with m and mult equal to its unit count, so the
       kit draws its mismatch for the group's area and the DAC adds 53 devices; one switch a group.
       The stability seeds read the Gm loop alone, which their row needs, and the trim's ends read
       K = 1 and 15.
     - CI time in the README
     - yes
   * - D6
     - Logic sequences: a stopped tester clock, test_en during a search, trim_en dropped, and a
       miss flag at half a step that trips within one count of quantisation.
     - medium
     - A stopped tester clock freezes the logic with known outputs and trim_done low; test_en wins
       and the trim restarts when it falls; dropping trim_en aborts with tr back to tr_user; the
       flag allows half a step and one count.
     - logic bench cases for each outcome
     - yes
   * - W1
     - en tied high on a supply ramp slower than the wake: the fixed delay releases the plates
       below 1.62 V and the first period can fail 5%.
     - low
     - Datasheet: en rises after vdd settles.
     - poweron runs 10 us ramps only
     - no


Period ratio budget
-------------------

The limit on T(M=16)/T(M=2) is 7.52 to 8.48 (8 within 6%) at every corner and over the mismatch
run. The third build holds itself to a tighter budget, at tt and K = 15 unless stated:

* the DC current into vin at most 0.05·IB rms (its term 1/(1 - (delta/IB)^2) is then under 0.25%
  at one sigma and 2.3% at three);
* the Out2 to Out1 gain error at most 1% sigma;
* the ratio's sigma at most 1.5% over 200 seeds, with none outside 7.52 to 8.48;
* the nominal ratio within 1% of 8 at every corner.

Measured against it:

* DC current into vin: 0.069·IB rms over 200 seeds on the schematic (offset bench), 38% over the
  budget. The masters' current that would bring it to 0.05·IB (2.5 uA instead of 3 uA) left the Gm
  loop under 45 deg at K = 15 in one seed of ten on the drawn core (41.5 deg), and the Gm loop row
  over ten seeds binds; doc/failures.md has the six sizings and their figures. Missed.
* Gain error: the offset bench's Out2 to Out1 gain a unit has a sigma of 0.96% at K = 15 (1.35%
  at K = 1), and the linear part of the ratio that the two set has a sigma of 0.84% (doc/mismatch.md);
  met at K = 15.
* Ratio over 200 seeds (``make mismatch``, drawn core at tt, doc/mismatch.md): mean 7.949,
  sigma 1.39%, 7.553 to 8.329, none outside 7.52 to 8.48; met. The second build gave a sigma of
  4.1% with 22 seeds outside.
* Nominal ratio: 7.942, 8.056 and 7.980 at tt, ss_cold and ff_hot on the drawn core, within 0.7%
  of 8; met.

The ratio's budget holds although the DC current misses its own: the current enters T(M=16)
squared, so 0.069·IB rms adds 0.5% to the ratio at one sigma; over the 200 seeds that term
explains 29% of the variance of the ratio, and the linear gain error most of the rest. The osc
runs read the DC current from the ramp times as 0.078·IB rms at M = 16, which also holds the
mismatch of the ramp's source and sink.

Changes to the plan
-------------------

* Out2 stays on during wake, with the plates tied, instead of being held off. With Out2 off the
  cascode OTAs ran to their rails and their recovery at ready upset the first ramps (see
  ``doc/failures.md``).
* The standing current D follows 1/M through M/2 master units sharing a fixed fold current,
  instead of three steps of the bleed current.
* Both gate lines are driven by source followers. The masters are short devices without cascodes,
  enabled at their gates, and the master nodes carry only the small capacitors that the follower
  loops need at K = 15.
* The Gm loop is compensated by Cx at x together with a lag-lead network at the pair's input
  (alpha 0.3, zero near 500 kHz), instead of a large Cx alone.
* Cplaced is the only MIM. Every other capacitor is a MOS capacitor on a quiet line, and the pair
  takes its reference through a filter.
* Out1 is narrower than an Out2 unit (7.03 against 8 um for each device of the NMOS strings, 5.11
  against 5.6 um for the PMOS unit), so T is proportional to M with vin's capacitance and the
  comparator delays included, and the two halves of Out2 carry equal standing current at K = 15.
* The fold carries 2.25 uA a side, and one and a half bypass units a side leave 3 uA in all to the
  masters, so a reversal cannot cut off either half and the masters' current stays well above its
  mismatch (0.19 and 0.26 uA sigma, with gm_core's units at four and bias's at twice the area).
* Out1's NMOS half is two strings of two units, the PMOS output units are 47 um2, and groups 1, 2
  and 4 are narrower than group 8, so that Out2/Out1 stays close to K(1 + eps) at every code.
* The wake capacitor stands between vdd and its ramp node, so a supply ramp with en high gets the
  full wake.
* The SR latch drives the ramp through a C-element on both latch nodes, so a runt on hi or lo
  cannot turn the ramp.
* The period is trimmed by a 6-bit DAC (trimdac) between the bias and the ramp and multiplier:
  the ramp's two mirror inputs and the multiplier's two bias inputs come from trimmed lines, the
  comparators, wake and ladder stay on the bias lines. Half of the DAC's input current follows the
  trimmed current, so a step is about 0.85% of the current at every code.
