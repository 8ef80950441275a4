# Design failures

Each entry gives what was seen, its cause and the fix. Runs are schematic simulations at tt unless a corner is named.

## Multiplier

**Mirror ratios from unequal widths.** The first tail and bleed devices were single wide devices ratioed against a narrow bias diode. The tail gave 3.9 uA instead of 5 uA, the fold current came out at 1.45 uA instead of 0.4 uA, and the Out2 standing current tripled. Cause: sky130 device models are binned by width, so a W = 20 device does not carry five times a W = 4 device. Fix: every ratio that sets a current is built from repeated unit devices (bias, tail, sinks, masters, output units and unit cascodes).

**Cascode OTAs railed during wake.** With Out2 held off in wake, no current flowed in the Out2 drain nodes, both cascode OTAs ran to their rails, and their recovery after ready disturbed x by 150 mV. The pair then steered all of its tail to one side, the NMOS half of the mirror was cut off, and the first ramps were badly wrong. Fix: Out2 stays enabled through wake while the plates are tied together, so the cascode loops settle before the plates are released. The tied plates see the same loop as the Gm loop at high frequency, which the stability bench covers.

**NMOS half of the multiplier latched off after a large step.** When x fell well below ref, the X side of the pair took the whole tail, the fold current on that side went to zero and the NMOS master node fell below ground. Recovery then ran through the PMOS half only and took microseconds. Cause: the same wake disturbance as above. Fix: as above. The fold current of 0.5 uA a side is the headroom left against such steps.

**Line followers oscillated at K = 15.** From its operating point the whole multiplier went into a 1.7 MHz oscillation at K = 15, with the gate lines swinging by 1 V. K = 1 was stable. Cause: each master node and its line follower form a local loop. At K = 15 the PMOS line carries 24 units and the follower pole falls near the local crossover. A voltage injection at the follower gate gave no usable loop gain, because the master node has a high impedance, so each fix was checked by transients at K = 15, one started from the operating point and one from power-down. With 0.12 pF on each master node the loop oscillated from its operating point. With 0.3 pF it was stable there, but a start from power-down fell into a limit cycle that lasted through the whole M = 16 run of the osc bench (periods of 61.7 us, then 3.0 us). Fix: 0.5 pF on each master node, and a 6 us wake (1.2 pF timing capacitor) so that the multiplier settles with its plates tied before they are released. The osc bench then runs clean at M = 16 at every corner.

**Gm loop margin of the first build (row stability_gm_loop).** The master-node capacitors that kept the line followers stable slowed the mirrors. The first build's attempts, all at tt on the schematic:

| Attempt | Change | Worst margin | Reversal step | Note |
|---|---|---|---|---|
| 1 | 0.145 pF on the master nodes, Cx 3.2 pF | 38.7 deg | 16.6 mV | cascode loops also short (3 and 31 deg) |
| 2 | 72 fF, 0.4 pF on the OTA outputs | 45.7 deg | not run | K = 15 oscillated in the transient |
| 3 | 0.4 pF, Cx 6 pF | 42.9 deg | 20.1 mV | step over its limit |
| 4 | 0.3 pF, pair at 3 uA a side | 42.8 deg | 17.2 mV | limit cycle after a start from power-down |
| 5 | 0.5 pF (first build) | 33.0 deg | 17.0 mV | 35.4 at ss_cold, 26.6 at ff_hot |

A two-injection loop gain at the follower gates later showed the cause: with 0.5 pF the follower loops had 21 to 25 deg at K = 15, and the Gm loop, measured through them, saw their slow closed-loop response. The 200-seed run of the first build (build/mismatch_first) had three seeds whose oscillator broke into a 4 MHz oscillation or lost an edge at M = 16, and the crossings run found x oscillating at 1.4 MHz after wake at ss with low passives.

**Why the mirror was slow.** Three causes, each found by reading transfer functions node by node. (1) The master nodes carried 0.5 pF MIM. (2) At K = 15 every master and unit carries about 70 nA in a 16 to 24 um2 device, and the kit's charge partition gives such a device a drain-current lag with a zero near 17 MHz (Cdg of about 18 fF against a gm of 2 uS), so the masters themselves added 30 deg at 10 MHz to the follower loops. (3) The masters were cascoded by devices at the same 70 nA, whose source poles and the shared OTA-driven gate line vcn added more. Fix: masters without cascodes, at L = 1 (NMOS) and L = 3 with W = 2 (PMOS), so their current density is 2.3 and 4 times the units'; narrow unit cascodes; code-switched or accumulation capacitors of 0.1 to 0.3 pF on the master nodes only where the follower loops need them.

**Pair gate pole behind the lag network.** With the lag-lead network in front of the pair, the 20/1 and 30/1 PMOS pairs (0.15 to 0.2 pF of gate) made a pole near 5 MHz with the network's 0.2 Mohm, and the Gm loop lost 20 deg at 2 MHz. Fix: a 40/0.5 pair (0.1 pF), with the network's resistors sized for a gate pole above 10 MHz.

**Reversal step at M = 16 and the new compensation (rows reversal_step, x_overshoot).** The code-dependent part of the series resistance, (K/M)·Cx/(G·Cplaced), is fixed by the crossover alone, 2·IB·(K/M)/(Cplaced·wc), and the slow K = 15 mirror holds the crossover near 2 MHz, which alone gives 13 mV at M = 16. Attempts, schematic:

| Attempt | Change | Worst Gm margin | Step at M = 16, tt / ff_hot | x overshoot, tt |
|---|---|---|---|---|
| 1 | first build, Cx 6 pF MIM | 26.6 deg (ff_hot) | 23.4 / 26.5 mV | 51% (ringing) |
| 2 | Out1 lag at its cascode source to cancel the Cx term | no change | 24.7 mV at tt | not run |
| 3 | plain Cx 6.6 pF on the new mirror, pair 6.25 uA a side | 7.5 deg (tt, K = 15, down-ramp) | 19.6 / 19.6 mV | 14% |
| 4 | lag-lead at the pair input, alpha 0.3, Cx 4.4 pF (as built) | 53.0 deg (ss_cold) | 15.4 / 17.6 mV | 172 to 225% |

Attempt 2 failed because the OTA-driven cascode gate vcn moves with Out2's current and holds Out1's cascode source still, so the capacitor there carries no current. Attempt 4 meets the step and the margin, and by its nature makes x's first excursion after a reversal 1/alpha times its settled move: x moves 17 mV in 0.1 us and settles to 7.5 mV in 0.3 us, with no ringing, and vin keeps its direction. Analysis: the overshoot row needs alpha above 0.8, which gives back most of the step, and attempt 3 shows that the plain compensation cannot hold the margin and the step together. Row x_overshoot stays open with these figures.

**Supply coupling through the pair's reference (own row supply_step).** The new design first moved vin by 4.8 to 4.9 mV for a 50 mV vdd step at M = 16. AC runs from vdd, with one block at a time moved to a quiet supply, found comparator_lo: its PMOS input on vth_lo couples the step into the tap, and vth_lo was the pair's reference, so x and vin followed it. Fix: the pair takes vth_lo through 0.5 Mohm and 2 pF. The code-switched master capacitor on fr, returned to the 0 V decoder line, added most of the rest; it became a pfet in accumulation tied to vdd. A vdd-gated MOS capacitor on vth_hi brought the figure back to 3.9 mV through the ladder string, and was removed. Figures then 0.47, 3.70 and 0.67 mV at tt, ss_cold and ff_hot on the schematic. On the extracted core they are 0.87, 5.8 and 0.59 mV: without the wire estimates x and the master nodes move faster, and at ss_cold the PMOS half (gp, dp2, vcp) and the NMOS half (fx, gn, dn2, vcn) settle at different speeds after the step, so x dips 3.5 mV for 0.2 us. Runs on the extracted netlist at ss_cold with the flip mirror four times wider, a lower fold-cascode bias and a pair twice as wide each left the figure between 5.9 and 6.9 mV. The fold bypass added later (below) raised the figures to 3.0, 7.0 and 1.0 mV. Row supply_step stays open with these three attempts (schematic before the reference filter, 4.8 mV at tt; schematic with it, 3.7 mV at ss_cold; extracted, 5.8 mV, then 7.0 mV with the bypass).

**Period ratio terms.** Measured on the new schematic before trimming: T = 7.70 us·M + 0.77 us at tt, where the fixed 0.77 us is Cv/Cplaced (0.15 pF on vin), four comparator delays on the ramp and the Cx part of the step. Fix: Out1 units narrower than the Out2 units. At 7.27 and 3.64 um (eps 0.10) the schematic gave 7.987, 7.983 and 7.967, but the drawn core adds 0.23 pF of wiring between the plates, in parallel with Cplaced, and T(M=2) came to 17.62 us at tt, over the 17.6 us of row period_m2_typical. comparator_lo's tail and load were doubled (62 to 68 ns on the 50 mV/us ramp instead of 94 ns) and eps set to 0.07 (7.48 and 3.74 um). Extracted: T(M=2) 17.33 us and ratio 7.927 at tt, 7.921 at ss_cold, 7.894 at ff_hot. Doubling comparator_hi's tail as well left its 0.7 V input pair without tail headroom at ss_cold (0.23 us at a 20 mV step), so it was kept as it was.

**Start-up in one seed of ten (row period_ratio).** Seed 10 of the CI run gave T(M=2) of 4 us and a ratio of 30.7. During wake, x starts far below the reference, the pair steers more than the 0.75 uA fold margin to the X side, and the NMOS half's fold current falls to zero, so fx and gn sit at 0 V and only the PMOS half lifts the tied plates. In that seed x reached the reference about 5 us after en, later than the 6 us wake released the plates. Fix: the wake capacitor at 2 pF (about 9 us). The same seed then runs at 7.87. The next CI run showed the same seed failing again in the sign-off tool's ngspice mode (ratio 12.7): x's excursion after each reversal at M = 2 drew more than the 0.75 uA fold margin from one side and cut that half off. Fix: the fold carries 2.25 uA, and three fixed units at each master node take 1.5 uA back, so the masters still share 0.75 uA while a reversal has three times the margin. That seed then runs at 8.04. The extra load on the master nodes cost 6 deg of Gm loop margin at ss_cold, K = 15, which Cx at 5.2 pF (from 4.4) gave back, and the comparator-lo change, the bypass and Cx together bring the supply current at M = 16 to 74.1 uA at tt.

**Gm loop margin on the extracted core (row stability_gm_loop).** The stability bench had run on the schematic with wire estimates. We moved it onto the extracted cmult, where it opens the loops in the extracted netlist, and the Gm loop at K = 15 fell to 48.7 deg at tt, 43.5 deg at ss_cold and 48.8 deg at ff_hot. The drawn fx and fr lines carry 98 and 85 fF of wiring that the estimates left out, which lowers the masters' pole and costs about 5 deg. On the extracted netlist at ss_cold, 1.5 pF more Cx gave back 4.5 deg and trimmed master-node capacitors gave back 3 deg. Neither was kept, because the fold change below gave more.

**Fold quiescent current under mismatch (rows period_ratio, stability_gm_loop).** The fold bypass of the start-up fix left 0.75 uA to the masters, which is what remains of 8.5 uA of sinks after 6.25 uA of pair current and 1.5 uA of bypass. A DC Monte Carlo of gm_core with bias (60 seeds) gave this current a sigma of 0.37 to 0.42 uA. Most of it comes from gm_core's own mirror units (0.335 uA with ideal references), and units of four times the area would halve it. In the first 33 seeds of the 200-seed run on the extracted core, seeds 1 and 22 gave ratios of 6.50 and 6.36. In both, fx and gn swung from rail to rail in a limit cycle on the down-ramps, because one master side was left with almost no current. The stability bench over 24 seeds at tt on the extracted core counted the seeds under 45 deg for each bypass size.

| Bypass units a side | Master current | Seeds under 45 deg | Least margin |
|---|---|---|---|
| 3 | 0.75 uA | 10 of 24 | -108 deg |
| 2 | 1.25 uA | 2 of 24 | -72.9 deg |
| 1 | 1.75 uA | none | 53.6 deg |
| 0 | 2.25 uA | none | 55.7 deg |

The fix is one bypass unit a side. It leaves 1.75 uA to the masters and keeps 2.25 uA of fold current against a reversal, and the own row stability_gm_loop_mismatch holds the Gm loop at 45 deg over ten seeds. On the extracted core (`signoff sim signoff/gatmo.toml stability --corner tt,ss_cold,ff_hot`) the Gm loop then had 62.6, 59.2 and 62.5 deg at tt, ss_cold and ff_hot.

**Ratio spread from the Out2 standing current (row period_ratio).** With one bypass unit, the ten CI seeds on the extracted core gave ratios of 7.84 to 8.63 at tt (sigma 0.29) and up to 8.79 at ss_cold, two of them over 8.48 at tt. The spread is in T(M=16), and the ratio of the slope capacitances follows it. The half periods at M = 16 show the cause. In seed 1 the up-ramp took 93.0 us and the down-ramp 51.2 us, so a DC current delta flows into vin beside IB. The Gm loop makes Out1's two halves carry equal standing current, but Out2 copies each half with its own error:

    delta = K·D·((e2n - e1n) - (e2p - e1p))

Here D is the standing current of a unit and e are the unit errors. At M = 16 the eight masters share Iq = 1.75 uA, and a unit carries about 0.12 uA of it, so Out2 carries about 1.9 uA a side at K = 15 against the 0.5 uA of IB. The period grows as 1/(1 - (delta/IB)^2), so delta only ever raises the ratio, and the higher master current of the entry above raised delta with D. The nominal core also had delta = +0.086·IB at M = 16 (72.5 against 61.0 us), from the way the Out1 trim was split between the halves, and that made each seed's random part act to first order. The attempts below are at tt, over 16 seeds on the schematic unless stated.

| Attempt | Change | Ratio over the seeds | delta/IB at M = 16, mean and rms | Note |
|---|---|---|---|---|
| 1 | one bypass unit | 7.66 to 8.29 (12 seeds) | +0.11, 0.15 | extracted, 14 seeds: 7.76 to 8.63, rms 0.17 |
| 2 | Out1 units as two strings of two in series, four times the area at the same W/L | 7.20 to 8.26 | -0.07, 0.11 | the random part fell from about 0.10 to 0.08, but the series stack moved the nominal ratio to 7.61 through body effect and needs a drawn 2 by 2 array; not kept |
| 3 | Out1 NMOS unit 7.64 um wide instead of 7.5, so the nominal delta is zero (as built) | extracted, 200 seeds: 7.18 to 9.91, 22 outside | -0.002, 0.152 | extracted nominal ratio 7.879, 7.849 and 7.876 |

Attempt 3 removes the nominal delta, and with it the first-order part and the upward skew of the nominal: the ratio at tt went from 7.980 to 7.880, of which 0.06 was the nominal delta's 1/(1 - delta^2) and the rest the Out1 trim. Narrowing the PMOS Out1 unit instead would have held the ratio but lengthened T(M=2) by 0.13 us for each 0.1 um, and T(M=2) at ss_cold (19.13 us) is already close to the 19.2 us of row period_m2. The random part needs the unit errors or D to fall: Out1 as a 2 by 2 array (attempt 2), and larger gm_core mirror units, whose mismatch (0.4 uA on Iq) is what forced Iq up (entry above), so that Iq and D can come down again.

**DC current into vin, third round (row period_ratio).** A DC bench of cmult alone (benches/offset.sp: vin held at 0.5 V through 10 kohm, the ramp off, read after a 30 us transient settle) reads the current into vin at K = 1 and 15 and every unit's current, in 15 s a seed. On the second build it gave 0.119·IB rms at K = 15 over 200 seeds (schematic), Out1 N 55% and Out1 P 39% of the variance, the Out2 groups 6%, with Out2 at 2.25 uA a side and the masters' current at 1.5 (N) and 2.0 uA (P) with sigmas of 0.37 and 0.43 uA. Attempts, each over 200 seeds at tt on the schematic (current into vin at K = 15, rms):

| Attempt | Change | Current into vin | Masters' current, mean (sigma) | Note |
|---|---|---|---|---|
| 1 | gm_core units at four times the area, two bypass units, Out1 as two strings of two on both sides | 0.122·IB (0.060 about its mean) | N 1.05 (0.24), P 1.44 (0.31) uA | the PMOS stack's gain against a single unit moved 15% between the K = 1 and K = 15 current densities, so its nominal current into vin was -0.11·IB at K = 15 with +0.12·IB at K = 1; tying the upper device's body to its source gave the same 14% |
| 2 | as 1, bias units at four times the area | 0.085·IB (0.059) | N 1.04 (0.17), P 1.45 (0.22) uA | the bias chain carried a third of the masters' sigma; bias start-up then took 2.3 to 2.6 us against 2 us |
| 3 | NMOS stack only, PMOS Out1 single, three bypass units (1.5 uA) | 0.049·IB | N 0.60 (0.16), P 0.89 (0.20) uA | Gm loop margin 52.4 deg at ss_cold (schematic), 66.6 before |
| 4 | as 3, PMOS output units 47 um2, masters at 2.0 uA | 0.047·IB | N 0.74 (0.15), P 1.25 (0.21) uA | Gm loop 53.1 deg at ss_cold (schematic) |
| 5 | as 4, masters at 2.5 uA, bias units at twice the area | 0.053·IB | N 0.93 (0.19), P 1.57 (0.27) uA | Gm loop 57.0 deg at ss_cold (schematic); on the drawn core one of ten seeds at tt had 41.5 deg |
| 6 | as 5, masters at 3 uA, Cx 5.6 pF, groups 2 and 4 narrower (as built) | 0.069·IB (0.064 about its mean) | N 1.14 (0.19), P 1.88 (0.26) uA | Gm loop 59.5 deg at tt and 55.4 deg in the worst of ten seeds on the drawn core |

The Gm loop is weakest at K = 15, where each master share and each output unit carries the least current, and its margin there falls with the masters' current: 65.8, 62.4 and 52.4 deg at ss_cold for 3.5, 2.5 and 1.5 uA (schematic). Follower current (20 against 14 uA), a smaller capacitor on fx and no drain junctions on the Out2 units each moved it by less than 1 deg, and 0.43 pF more Cx gave 2.6 deg but raised the reversal step at ff_hot to 19.2 mV. The larger PMOS units cost about 4 deg at K = 15 against the 24 um2 ones at the same current. Over seeds the margin falls further where a seed leaves the masters with little current, so the masters' current is bounded from below by the Gm loop row over ten seeds, and the DC current into vin from above by the budget. Attempt 6 keeps the Gm loop row with 10 deg to spare in the worst seed, and leaves the current into vin 38% over the budget of 0.05·IB rms (28% about its mean of +0.025·IB). The DC bench's own figures predict a ratio sigma of 1.2% over 200 seeds for attempt 6, with the extremes at 7.67 and 8.20, so the ratio row keeps its margin. The osc run over the same 200 seeds on the drawn core (`make mismatch`, doc/mismatch.md) gave a sigma of 1.39%, 7.553 to 8.329 and no seed outside 7.52 to 8.48: row period_ratio is met, while the budget of 0.05·IB on the current into vin stays missed.

**Out1's NMOS stack moves the gain with the code (rows period_ratio, period_m2).** With Out1 N as two strings of two, Out2/Out1 was 8.4% over 1 at K = 1 and 4.7% at K = 15, against 5.8% and 4.85% with the single unit, because the stack gains less on a unit at the higher current density of M = 2. The ratio fell to 7.66 at tt and T(M=2) rose to 19.38 us at ss_cold on the schematic, over the 19.2 us of row period_m2. Shrinking the comparator delay on the ramp (62 to 94 ns at 50 mV/us) or vin's 0.15 pF would each have given back under 1%. Fix: the group-1 unit, which M = 2 alone sees against Out1, was made 8% narrower than the others (7.36 and 5.15 um against 8 and 5.6 um); the odd codes move by at most 3%/K. The schematic then gave 7.961 at tt and 8.092 at ss_cold, and T(M=2) 16.26 and 18.56 us. As built (sizing 6 above), group 1 is 7.21 and 5.05 um, and groups 2 and 4, which set codes 3 and 5 against the line, are 7.68 and 5.38 um and 7.84 and 5.49 um; CI on the drawn core gives T(M=2) 18.57 us at ss_cold and nominal ratios of 7.94 to 8.06. The stack also tracks the units differently over temperature: at K = 15 the nominal current into vin is 0.000·IB at tt, -0.110·IB at ss_cold and +0.082·IB at ff_hot (schematic), which lengthens T(M=16) by 1.2% and 0.7% there.

**Follower loop between the switched capacitors (row stability_follower_n).** The follower loops were read at K = 1 and 15 only. At K = 5 to 7 four masters share the current while fx's capacitor, switched with group 8, is still out: at ss_cold on the schematic the NMOS follower loop had 41.6 deg at K = 7 and 43.1 deg at K = 15 with the lower master current. Fix: 0.15 pF on fx with group 8 and 0.1 pF with group 4, and the bench sweeps the followers at K = 1, 3, 5, 7 and 15. Extracted: at least 62.5 deg.

**Bias start-up with larger units (row bias_startup).** With every bias unit at four times the area the ngate and pgate lines each carry nine 32 um2 gates, charged from 0 V by 0.5 and 1 uA, and the bias currents settled 2.34 to 2.63 us after en against the 2 us of row bias_startup (0.54 to 0.59 us before). Fix: bias units at twice the area (w = 2.8, l = 5.6), 1.05 to 1.23 us.

**Supply step, third round (own row supply_step).** On the new units the schematic moved vin by 4.74 mV at ss_cold (1.03 at tt, 1.17 at ff_hot). Read node by node against the ramp line, for a 50 mV step in 0.1 us at M = 16: fr and gp follow vdd first, half-way in about 50 ns, and both overshoot by 4 to 14 mV at 0.1 us; the PMOS drain line dp2 and its cascode gate vcp lag (half-way at 72 and 78 ns); on the NMOS half, dn2 and vcn kick up by 9 and 13 mV at 0.1 us and settle in 0.3 us; x dips 2.5 mV and vin 4.4 mV at 0.2 us, then vin settles 1.2 mV low. Moving one block at a time onto a quiet supply made the figure larger each time (7.6 mV with cascode_ota_n quiet, 5.9 mV with cascode_ota_p quiet, 7.1 mV with gm_core quiet, 10.1 mV with out_mirror quiet), so the halves' answers cancel in part and no single path carries the step. Attempts at ss_cold on the schematic: fr's capacitor back to w = 12 (4.31 mV), 0.25 pF of accumulation capacitor from gp to vdd (4.76 mV), fr's capacitor at w = 4 (5.17 mV). The drawn core gives 2.34, 6.54 and 0.69 mV at tt, ss_cold and ff_hot. The row stays open with the three earlier and these three records, and is marked out of reach in signoff/gatmo.toml with the last three.

**x overshoot, analysis and records (own row x_overshoot).** The lag-lead at the pair's input passes alpha = 0.3 of x's step at once and the rest through the 150 kHz lag pole, so after a reversal the loop first moves x by 2·IB/(alpha·G), 1/alpha times its settled move of 2·IB/G, and then settles without ringing. The overshoot, (1/alpha - 1) of the settled move, is under the row's 25% only for alpha above 0.8, where the lag-lead no longer lowers the crossover and the reversal step at M = 16 returns to the plain-Cx figures (attempt 3 of the compensation table above: 19.6 mV with 7.5 deg of Gm loop margin). The three records, which the row's out_of_reach list in signoff/gatmo.toml repeats, are attempts 3 and 4 of that table, with 14% (plain Cx, unstable at K = 15) and 172 to 225% (as built), and a lag-lead with its zero at 350 kHz (1.5 pF), which gained 4.6 deg of Gm loop margin but lengthened the settling and raised the reversal step at M = 2 to 18.9 mV at ff_hot (its overshoot was not recorded). On this build x's overshoot is 152 to 213% on the drawn core. The row stays open, printed with its best figure, as out of reach on this compensation.

**Cascode loops at K = 1.** With only group 1 enabled, the OTA output line was light and the cascode loops crossed over at 13 to 16 MHz, near the drain-node pole, with 3 and 31 degrees of margin. The first fix was 0.4 pF MIM on each OTA output. The MIM had to go, and no MOS capacitor is inverted at vcn or vcp (each sits about a threshold from its rail), so the OTA tails now run at 0.125 uA from four bias units in series. The loops cross over at 1.7 to 4 MHz with 56 to 82 deg and the outputs carry only wiring.

**PMOS leakage in power-down.** An off pfet_01v8 at l = 0.15 leaks about 57 nA/um at ff, 85 C, against 2 pA/um at l = 0.25 and 2.4 pA/um at l = 0.35. The first logic in the multiplier, the comparators and the bias used l = 0.15. Fix: every pfet that can stand off across the supply is at l = 0.25 or longer (0.35 in the multiplier and bias).

## Bias and references

**Half-width PMOS unit.** i_wake read 0.356 uA instead of 0.25 uA. Cause: a w = 1 PMOS does not carry half the current of a w = 2 one (narrow-width effect). Fix: two full-width units in series.

**Slow apparent settling.** settle_us read 2.71 us at ss_cold while no node moved. Cause: ngspice's default reltol of 1e-3 allows about 1.4 mV of error on a node of the sub-uA PMOS stack. Fix: reltol = 1e-5 in the startup and pd benches.

**Ringing ammeter currents.** The ib pin read 0.55 to 0.64 uA for microseconds after enable with every node steady. Cause: trapezoidal integration rings in the 0 V ammeters. Fix: method = gear in every transient bench.

**Ladder top switch.** A PMOS at l = 0.5 with its well at vdd dropped 0.69 V at ss, -40 C, since its threshold is close to vref. Fix: l = 0.15, w = 10, well tied to vref (2.6 mV drop).

## Ramp

**Source collapse at the top of the window.** At ss_cold the source gave 0.26 uA at vin = 0.73 V. Cause: the W = 0.42 NMOS vin switch with its gate at 1.62 V had almost no overdrive at 0.73 V. Fix: W = 1 for both vin switches, so their edges also cancel.

**17 fC charge step at the lower reversal.** Cause: the source's dump switch and dump diode were too small, so the idle drain rose to 1.58 V and the cascode left saturation. Fix: W = 1 dump switch and a 2/0.5 dump diode. The step is now at most 3.3 fC.

## Comparators

**Chatter on the slow ramp.** comparator_hi gave three edges per crossing on the 6.25 mV/us ramp. Cause: the second stage kicked the shared bias line through the load's overlap capacitance, stepping the tail and coupling 1.5 mV into the 110 kohm tap. Fix: the load gates sit behind a 300 kohm long nfet and the pair has l = 1.

**Offset.** A first sizing gave about 8 mV of offset sigma. Fix: larger pairs and mirrors (3.5 mV and 1.5 mV sigma).

**Bias compliance of comparator_lo.** Its bias diode sat at 0.40 V at ss_cold, too low for the cascoded sink in bias. Fix: w = 8, l = 1 mirror units (0.47 V).

**Slow first cut.** 61 ns step delay at tt, from the first stage slewing into a large second-stage gate. Fix: a smaller second-stage device and more tail current.

## Whole macro

**Period ratio low in the first build (row period_ratio).** T(M=16)/T(M=2) is 7.58 at tt and 7.39 to 7.87 over the ten seeds, two of them under 7.52. The codes bench shows the same trend: the period falls short of M times half the M = 2 period by 2.3% at M = 4 and 4.3% at M = 8. Cause: the reversal step grows with M, because the Cx term of the series resistance is Cx (1 - 1/M) / (Cplaced M Gm) and M Gm is held constant, while the comparator overshoot and the 0.22 pF on vin only lengthen the short periods. The 200-seed run of the first build (make mismatch, 200 seeds at tt) gave a mean of 7.619 with a sigma of 1.83%, 37 seeds under 7.52 and three that did not oscillate as measured. Fix: the new multiplier and the Out1 trim under "Period ratio terms" above.

**Latch runt at a slow top reversal (row period_ratio).** Seed 33 of the 200-seed run gave a ratio of 5.32. In that seed the DC current into vin (above) slows the up-ramp at M = 16 to 86 us, and at the top the latch flipped for 8 ns and fell back: hi rose with little overdrive, state_up dipped far enough for the output gates to steer the source away, vin stepped back 4 mV below vth_hi with the reversal step, hi fell, and state_dn had not yet regenerated. The ramp then ran on and turned 0.2 us later, and the measure took the runt for an edge. The fix is a C-element between the latch and its outputs, on state_up and the inverse of state_dn, so that up and dn change only once both latch nodes agree. The same seed, rerun with the new latch, turns once at each threshold (ratio 8.48, set by its DC current). The latch alone, driven by runt pulses of 0.7 to 1.0 V and 1 to 8 ns on hi, either stayed or flipped cleanly in both forms, because the runt needs the ramp's own reversal step to pull vin back, so the mismatch run is the check that shows it.

**Temperature bench too short at ss_cold.** tempco found no third rising edge at ss_cold once the Out1 trim had lengthened the periods (period at M = 8 near 76 us at -40 C). Its transient runs 220 us now instead of 160 us.

**Stability bench operating point in one seed.** Over ten seeds at tt, seed 6 printed a Gm loop margin of 0 deg at K = 1 with the ramp's current in x. ngspice had not found the operating point (gmin and source stepping both failed), and the measure kept its old crossover. The bench had flagged the run as failed from ngspice's errors, so the row would have failed rather than passed. With 1000 DC iterations (itl1) the same seed converges and gives 65.0 deg, as it does with gmin at 1e-15. Raising the source-stepping count (itl6) as well broke the nominal run at ss_cold, and a 1 Tohm shunt on every node broke it too, so only itl1 was kept.

**Ready on a supply ramp (rows poweron_first_m2, poweron_first_m16).** With vdd ramped from 0 V in 10 us and en high throughout, ready followed the supply up, clk_out rose with vdd, and the first period read 78 to 80% short at M = 2 and 98% at M = 16 at tt, ss_cold and ff_hot (extracted cmult, second build). Cause: the wake capacitor ran from vss to ramp and was precharged to vdd only while on was low, so on a supply ramp with en already high it started at 0 V, which reads as a finished wake. Fix: the capacitor stands between vdd and ramp (a 14/20 pfet in accumulation, gate on vdd), empty in power-down and at power-on alike, so the copy must always charge it in full; the wake is 9.9 to 10.6 us and the first period on the ramp is within 1.8% of the settled one. A pfet mirror charging a capacitor to vss up from 0 V also mended the ramp, but cutting the mirror at ready disturbed i_wake and moved settle_us to 10 us, so it was dropped.

**Impedance phase read short of the band edges.** The zin bench took the largest phase error over its AC points (20 a decade from 500 Hz), and the points nearest the band's top edge are 56.2 kHz at M = 2 and 7.08 kHz at M = 16, where the error is still rising. At tt on the extracted core, with the top plate at 0.5 V, it read 2.83 and 3.44 deg against 3.13 and 3.77 deg at the edges. The bench now also reads the error at both edges of each band, by interpolation, and takes the worst. Every corner moved by up to 0.32 deg (3.89 deg at M = 16, tt), against the 10 deg of rows phase_m2 and phase_m16.

## Model

**Model short at M = 2 and long at M = 16 (row model_agreement).** The agreement bench of commit 0e4cf75 read the model 0.73, 0.39 and 0.73% short of the transistors at M = 2 and 1.60, 0.54 and 0.38% long at M = 16 (tt, ss_cold, ff_hot, extracted cmult). A copy of the agreement deck with zero-volt probes on the ramp's output and on Cplaced gave the capacitance on vin from the mid-ramp slopes and the ramp's current. At M = 16 and tt the mean of the up and down slopes gives 84.3 pF against the model's 85.7 pF, and the up and down slopes differ by 5% at tt, 19% at ss_cold and 23% at ff_hot. Cause: three terms were missing. The gains of the Out2 groups, each measured alone at its own code, add up to 16.01 at K = 15, while the whole code measured at once gives 15.62, because a unit's standing current follows 1/M. The extraction holds 29 fF of wiring between vin and x, which is multiplied with Cplaced but was counted once, in the capacitance on vin. Out2's standing current into vin at K = 15 (12.8, -47.2 and 55.1 nA) speeds one ramp and slows the other, which lengthens the period by about (I/IB)^2, 0.9% at ss_cold and 1.2% at ff_hot. Fix: the out_mirror run now measures the gain and the standing current at every code, at that code's capacitor current, and the AC run measures the wiring between the plates with Cplaced, so the model multiplies both.

**AC capacitance as the model's Ceq.** The AC run's capacitance at 1 kHz matches the ramps at K = 15 (84.28 against 84.3 pF at tt) but reads 10.57 pF at K = 1, 2.1% above the 10.35 pF of the ramps, so it was not taken as the model's capacitance. The model keeps Cplaced and the wiring times Out2's DC gain, plus the capacitance on vin at K = 0.

**Residue at M = 2.** With the terms above the model still reads about 0.35% short at M = 2 at tt and ff_hot. Of that, the ramp's mean current over a half period in the macro is 0.10 to 0.17% below the held-vin figures of the ramp run (22 ns at tt) and is not modelled. The other candidates measure small at M = 2 and tt: the comparator delays on the real ramp agree with the window run within 1.1 ns, the steering switches put 1.0 and 1.8 fC into vin at the two turns (1.6 ns net), and the reversal transient settles within 15% of a ramp, with a step between the settled lines of 13.4 and 13.8 mV against the model's 13.7 mV.

**Code 8 off the line at ss_cold (row period_linearity).** With Out2's standing current and the wiring between the plates in the model, its period at M = 9 reads 5.65% above 2·Cplaced·M·dV/IB at ss_cold, against 3.81% before (3.77% at tt and 3.33% at ff_hot now). A transistor run of the macro at K = 8 and ss_cold (extracted cmult, third and fourth rising edges) gives 86.80 us against the model's 86.85 us, so the model is right and the macro misses the line. Cause: group 8 alone has a gain of 8.56, and Out2 puts -58 nA into vin at that code, which adds 1.4% through (I/IB)^2 on top of the 0.6% of the wiring. Not fixed: the standing current at the single-group codes is a circuit matter, and the row stands on the pending list.

## Trim

**Steps of a plain DAC (rows trim_step_max, trim_step_min).** The first DAC summed 91 base units and the code's units on a fixed input, so its steps ran from 1.08% of the current at code 0 to 0.64% at code 63 (trimdac at tt, schematic). Over ten seeds the largest step reached 1.14% against the 1.2% row, and the review of the trim (case D2) put 1.2 to 2.5% of parts outside 0.4 to 1.2% at the low carries. Fix: half of the DAC's input is a copy of the trimmed line, so the step follows the current; the steps are 0.84 to 0.86% at every corner and 0.60 to 1.07% over ten seeds.

**DAC gate line slewing up (row trim_settle).** 213 units of 1/20 um on one line, charged from 0 V by the 1 uA input, needed 10.3 us at ss_cold to bring the output within 2% (5.7 us with 2 uA; single DAC deck on the kit's models). Parking the line at vdd in power-down, with every unit's source open, lets it settle from above, but bias's i_trim copy then sat in triode until the line fell, and bias_startup read 1.96 us at ff_hot. Fix: the line is parked through an nfet from vdd, a threshold below it; bias settles in 1.61 to 1.78 us and the trimmed currents in 4.7 to 5.8 us. A 2 us settle of the trimmed currents was not reached: the line holds about 20 pF, and its last time constant is C/gm of the input, so it needs about 9 uA into the line or a buffered line. The own row trim_settle holds 8 us, inside the 10.4 us wake.

**DAC unit drains in weak inversion (row trim_reset).** With the bias's ncas cascodes the input units' drains sat at 0.10 V and the output units' at 0.155 V, where a unit in weak inversion still follows its drain, and the output units carried 2.8% more than the input's. Fix: both DAC cascodes are 10/0.5, which lifts the drains near 0.17 and 0.19 V; the units now agree within 0.4%, and the reset code gives IB within 0.28% at tt.

**Fingers against units.** A W = 32, nf = 32 device carried 24% more a finger than a W = 1 unit at the same gate voltage (tt, kit models), so fingered devices cannot stand for a group of units. m = 32 on the unit gives exactly 32 times its current, and mult = 32 gives its mismatch draw the group's area.

**Simulation time of the DAC.** With a switch and an enable gate for every unit (217 devices) the poweron bench took 3 min 26 s against 1 min 36 s without the DAC, run side by side. Repeating the units with one switch a group (181 devices) gave 2 min 15 s against 1 min 30 s, and groups as single devices with m and mult gave 1 min 52 s. The DAC bench's op at each of 64 codes took 45 s, with gmin stepping at each; a DC sweep of a code voltage that drives the bits takes 10 s.

**Stability without reloading the circuit.** Changing the codes and injections of the stability bench with alter instead of alterparam and reset kept each operating point from the last one, and at trim code 63 the point at K = 2 under the ramp's current failed (timestep too small). The bench keeps reset; the trim's ends read K = 1 and 15, and the mismatch seeds the Gm loop alone.

**Trim cases that a corner could reach (row selftest_bench).** The bench's cases for a period no code can reach were 45% long and 30% short of the model's period. With the parameters of ss_cold and ff_hot those periods were reachable (codes 4 and 58), and six checks failed. Fix: the cases put code 63 and code 0 5% beyond 16 us from the model's own periods at that corner.

**Stability operating point at ss_cold with the trim DAC (all stability rows).** With the DAC in, the stability bench at ss_cold found no operating point at K = 2 under no ramp current and under the up-ramp's (gmin and source stepping both failed, and the transient start failed), read 0 deg there, and flagged the run as failed. More DC iterations (itl1 = 5000), gmin at 1e-15 and more source steps did not help, and more gmin steps made it worse. reltol 1e-4 found every point there, with margins within 0.001 deg of the default where both converge, but at that reltol two of ten mismatch seeds at tt lost a point that the default finds. Fix: the bench reads a run again at reltol 1e-4 only when a point is missing at the default, and says so in its output.

**Power-down current with the DAC (row power_down).** The power-down current at ff_hot on the extracted core rose from 1.88 nA to 41.3 nA, from the DAC's open source switches: the parked gate line holds the units on, so each switch sees the full subthreshold current at 85 C. It stays well inside 200 nA; longer switches would cut it, at the cost of a larger drop a unit when on.
