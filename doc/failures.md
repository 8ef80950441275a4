# Design failures

Each entry gives what was seen, its cause and the fix. Runs are schematic simulations at tt unless a corner is named.

## Multiplier

**Mirror ratios from unequal widths.** The first tail and bleed devices were single wide devices ratioed against a narrow bias diode. The tail gave 3.9 uA instead of 5 uA, the fold current came out at 1.45 uA instead of 0.4 uA, and the Out2 standing current tripled. Cause: sky130 device models are binned by width, so a W = 20 device does not carry five times a W = 4 device. Fix: every ratio that sets a current is built from repeated unit devices (bias, tail, sinks, masters, output units and unit cascodes).

**Cascode OTAs railed during wake.** With Out2 held off in wake, no current flowed in the Out2 drain nodes, both cascode OTAs ran to their rails, and their recovery after ready disturbed x by 150 mV. The pair then steered all of its tail to one side, the NMOS half of the mirror was cut off, and the first ramps were badly wrong. Fix: Out2 stays enabled through wake while the plates are tied together, so the cascode loops settle before the plates are released. The tied plates see the same loop as the Gm loop at high frequency, which the stability bench covers.

**NMOS half of the multiplier latched off after a large step.** When x fell well below ref, the X side of the pair took the whole tail, the fold current on that side went to zero and the NMOS master node fell below ground. Recovery then ran through the PMOS half only and took microseconds. Cause: the same wake disturbance as above. Fix: as above. The fold current of 0.5 uA a side is the headroom left against such steps.

**Line followers oscillated at K = 15.** From its operating point the whole multiplier went into a 1.7 MHz oscillation at K = 15, with the gate lines swinging by 1 V. K = 1 was stable. Cause: each master node and its line follower form a local loop. At K = 15 the PMOS line carries 24 units and the follower pole falls to the local crossover. Fix: 0.3 pF on each master node makes it the dominant pole of the local loop. A voltage injection at the follower gate gave a meaningless loop gain here, because the master node has a high impedance. The fix was checked with a transient started from the operating point.

**Gm loop margin against reversal step.** Adding the master-node capacitors slowed the mirrors, and the Gm loop margin fell to 39 to 49 degrees with Cx = 3.2 pF. Cx of 6 pF brought the crossover down to 2 MHz but raised the reversal step to 20.1 mV. A pair at 3 uA a side gives a step of 17.2 mV, and the margin is then 42.8 degrees at K = 4, still short of 45. These are the first three attempts on row stability_gm_loop, which stays open.

**Cascode loops at K = 1.** With only group 1 enabled, the OTA output line was light and the cascode loops crossed over at 13 to 16 MHz, near the drain-node pole, with 3 and 31 degrees of margin. Fix: 0.4 pF on each OTA output. Both loops now cross over near 1 to 2 MHz with at least 79 degrees of margin.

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
