# GATMO

GATMO is a programmable relaxation-oscillator macro for the wake-up timer of a low-power
microcontroller, in SKY130 at transistor level. A 0.5 uA current (IB) charges and discharges an
emulated capacitor between 0.3 V and 0.7 V. The capacitor is 5 pF of cap_mim_m3_1 (Cplaced),
multiplied by M = K + 1 (K = 1 to 15) in a single-core capacitance multiplier, so the period runs
from 16 us at M = 2 to 128 us at M = 16 in the ideal case:

    T = 2 Cplaced M dV / IB = M x 8 us

The multiplier has one PMOS-pair transconductor whose current is folded into two master nodes.
Line followers drive the NMOS and PMOS gate lines from them. A unity output (Out1) holds the bottom
plate x at the lower threshold, and an output of gain K (Out2, groups of 1, 2, 4 and 8 units) sinks
K times the capacitor current from the top plate vin. Active cascodes hold the Out2 drains. Two
continuous-time comparators, an SR latch with a C-element on its outputs and the ramp's steered
current sources close the oscillator.

The datasheet, with every row at each corner and the main curves, is doc/datasheet.md.

## Block diagram

```
 vref -> ladder --vth_hi 0.7 V------------------------> comparator_hi --hi--+
                \-vth_lo 0.3 V--+-------------------> comparator_lo --lo--+-> sr_latch -> clock_driver -> clk_out
 ib ---> bias --> every block   | ref                                     |  up/dn
 tr[5:0] -> trimdac (from bias) -> ramp and cmult currents                  |
                 +-------------- cmult -----------------+                 v
 k[3:0] -------> | gm_core -> out_mirror (Out1, Out2)   |<---- vin <---- ramp (IB source and sink,
                 | cascode_ota_n, cascode_ota_p         |                steering switches, diode dumps)
                 | lag-lead at the pair input, Cx 5.6 pF|
                 | Cplaced 5 pF, plate switches         |
                 +--------------------------------------+
 en ---> wake --> ready (plates released, first up-ramp)
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high to run, low for power-down |
| k0 to k3 | input | code K, M = K + 1 |
| ib | input | 0.5 uA sunk by the macro, opened in power-down |
| vref | input | 1.2 V reference for the ladder and the quiet return of the multiplier's MOS capacitors |
| tr0 to tr5 | input | trim code, 29 for the untrimmed current; a higher code gives more current |
| clk_out | output | high during the up-ramp, low in power-down and wake |

## Multiplier

We compensate the Gm loop with Cx (5.6 pF) at x and a lag-lead network at the pair's input
(0.7 Mohm and 0.3 Mohm with 1 pF, alpha 0.3, zero near 500 kHz), so the loop crosses over near
1.7 MHz on a small Cx. The masters share a fixed current (3 uA in all) between M/2 units at every
code, so the standing current of a unit follows 1/M and the loop gain is the same at every code.
The fold carries 2.25 uA a side and one and a half bypass units a side take 0.75 uA back, which
leaves room for the pair's current after a reversal.

Out2's standing current at K = 15 (1.7 uA a side) multiplies Out1's unit error into a DC current
in vin, which lengthens T(M=16) as 1/(1 - (delta/IB)^2). Out1's NMOS half is therefore two strings
of two units (the unit's W/L at four times its area), the PMOS output units are 47 um2, and every
current unit of gm_core and of bias is enlarged (four and two times the area), so that the masters'
current, a small remainder of the fold and tail currents, has a sigma of 0.19 and 0.26 uA. Out1 is
narrower than an Out2 unit, so that Out2/Out1 is K(1 + eps) and the periods stay proportional to M
with vin's capacitance and the comparator delays included. The NMOS stack gains more on a unit at
the higher current of the low codes, so groups 1, 2 and 4 are narrower than group 8.

Cplaced is the only MIM capacitor. Cx, the lag capacitor, the reference filter and the
decoupling are nfet_01v8 capacitors whose channels sit on x, vref or the filter node, each in
inversion from the first edge of en. The master node fr carries an accumulation pfet tied to vdd,
and fx nfets switched in with groups 4 and 8.

## Results

Figures are from `signoff run signoff/gatmo.toml` (the CI run of commit 1eec077), which simulates cmult from its drawn
layout with C-only extraction and every other block from its schematic. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low).
Schematic figures of this build were used while sizing and are in doc/failures.md.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| period at M = 2 (us) | 14.4 to 17.6 at tt, 12.8 to 19.2 | 16.30 | 18.60 | 14.22 | osc |
| period ratio T16/T2, nominal devices | 7.52 to 8.48 | 7.923 | 8.048 | 7.973 | osc |
| period ratio T16/T2, ten seeds | 7.52 to 8.48 | 7.776 to 8.055 | | | osc |
| first period error at M = 2 (%) | 5 | 0.83 | 0.12 | 1.33 | osc |
| first period error at M = 16 (%) | 5 | 1.74 | 0.90 | 1.96 | osc |
| first period error on a supply ramp, M = 2 (%) | 5 (own row) | 1.00 | 0.19 | 1.81 | poweron |
| first period error on a supply ramp, M = 16 (%) | 5 (own row) | 1.83 | 0.95 | 2.03 | poweron |
| triangle at M = 2 (mV) | 368 to 432 | 405.4 | 404.8 | 405.1 | osc |
| supply current at M = 16 (uA) | 80 at tt | 69.62 | 67.27 | 70.84 | osc |
| supply current at M = 16, ten seeds (uA) | 80 (own row) | 64.3 to 74.9 | | | osc |
| vin jump for a 50 mV vdd step (mV) | 4 (own row) | 2.42 | **6.41** | 0.50 | osc |
| x overshoot after a reversal (%) | 25 (own row) | **174.3** | **212.9** | **152.6** | osc |
| impedance phase error, M = 2 (deg) | 10 | 3.27 | 2.80 | 3.53 | zin |
| impedance phase error, M = 16 (deg) | 10 | 4.08 | 3.87 | 4.12 | zin |
| reversal step, worst of M = 2 and 16 (mV) | 20 | 16.93 | 14.17 | 19.32 | reversal |
| comparator_lo delay, 20 mV step (us) | 0.15 | 0.023 | 0.023 | 0.023 | comparator |
| comparator_hi delay, 20 mV step (us) | 0.15 | 0.044 | 0.058 | 0.042 | comparator |
| Gm loop margin (deg) | 45 | 59.5 | 57.8 | 58.6 | stability |
| Gm loop margin, ten seeds (deg) | 45 (own row) | 55.6 to 63.6 | | | stability |
| NMOS line-follower loop margin (deg) | 45 (own row) | 52.4 | 49.4 | 54.8 | stability |
| PMOS line-follower loop margin (deg) | 45 (own row) | 52.3 | 51.6 | 50.1 | stability |
| NMOS cascode loop margin (deg) | 45 | 78.8 | 68.4 | 78.3 | stability |
| PMOS cascode loop margin (deg) | 45 | 74.7 | 74.8 | 76.3 | stability |
| bias start-up (us) | 2 | 1.67 | 1.61 | 1.78 | startup |
| power-down current (nA) | 200 at ff_hot | | | 41.3 | pd |
| period change -40 to 85 C at M = 8 (%) | 1 (stretch) | 0.97 | **1.29** | 0.80 | tempco |
| periods at K = 2, 3, 4, 7, 8 against the line (%) | 5 at tt (own row) | 2.59 | | | codes |
| MOS capacitor, least share over its range (%) | 70 (own row) | 90.5 | 97.0 | 77.3 | moscaps |
| trimmed currents within 2% after en (us) | 8 (own row) | 5.22 | 4.71 | 5.84 | startup |
| trimmed period at M = 2 against 16 us (%) | 1 (own row) | 0.05 | 0.44 | 0.29 | trim |

Figures in bold miss their limit. ib comes from the bench's PMOS mirror, which does not deliver
exactly 0.5 uA at ss_cold, at ff_hot or over temperature, and the figures there include its error;
the tempco row's figures include the mirror's own drift over temperature. The nominal ratios and
the supply current at ss_cold and ff_hot are from
`signoff sim signoff/gatmo.toml osc --corner tt,ss_cold,ff_hot --samples 0` on the same netlists,
since the CI rows print the ratio over seeds and the supply current at tt. The codes bench switches
the code at fixed times sized for the periods at tt, so it is read at tt only.
The follower loops are read at K = 1, 3, 5, 7 and 15, and the Gm loop at K = 1, 2, 4, 6, 8 and 15.

The period ratio over mismatch is in doc/mismatch.md (`make mismatch`, 200 fixed seeds at tt,
extracted core): mean 7.949, sigma 1.39%, 7.553 to 8.329, and no seed outside 7.52 to 8.48 (the
second build had a sigma of 4.1% and 22 seeds outside). The DC bench on the schematic gives
0.069·IB rms of current into vin at K = 15 (doc/mismatch.md), 38% over the budget of
doc/design_review.rst; the ratio's own budget holds. Over the same seeds T(M=2) has a sigma of
3.70% (14.71 to 18.02 us), 93% of it from the ramp slopes, that is the ramp currents over the
emulated capacitance; the supply current at M = 16 spans 61.7 to 71.7 uA; and the self-test's
inequality at code 15, applied to each seed's two periods, fails no seed at every clock phase and
one seed at some phases. That run was made before the trim DAC entered the netlist, which redrew
every seed's devices. The CI run holds ten seeds of the trim build: ratios 7.776 to 8.055 and
supply current 64.3 to 74.9 uA.

cmult is drawn by layout/cmult.tcl on the kit's device generators (16,800 um2, doc/cmult_layout.png).
KLayout and Magic DRC are clean and Netgen LVS matches (`signoff run signoff/cmult.toml`).

doc/mismatch.md and doc/crossings.md come from the build before the trim DAC (commit 7426fae) and
were not renewed with it; the DAC redrew every seed and added about 3.5 uA to the supply current.
doc/trim.md comes from `make trim_corners` on the trim build (the tree of commit dea3b1b, extracted
cmult).

Rows still open, with their best figures and reasons, are listed in `signoff/pending`. The attempts
behind each open row are in doc/failures.md, and the review cases in doc/design_review.rst. period_linearity is open
at ss_cold (see Model). The rows supply_step and x_overshoot carry three records each in out_of_reach in
signoff/gatmo.toml: they are run and printed on every run, and may stand open at a release.

## Model

rtl/gatmo_model.sv is a real-number model of the macro for the chip's simulations, with the
macro's ports (en, k[3:0], clk_out, and ib and vref as reals). Each half period follows the
capacitor voltage through (Cplaced + the wiring between the plates)·(1 + Out2's gain at the code) +
the capacitance on vin. The ramp's current is joined by Out2's standing current into vin, which
speeds one ramp and slows the other. Each turn carries the reversal step I·Rs, the comparator
overshoot and the charge that the comparator takes from vin just before it trips, which the ramp
carries back after the turn. Its parameters come from block runs at the same corner, made by the
`model` and `agreement` benches on every run:

| Parameter | Block run |
|---|---|
| Rs, the capacitance on vin, Cplaced and the wiring between the plates | AC run of the loaded top plate |
| Out2's gain and standing current into vin at every code | out_mirror run at the code's capacitor current |
| comparator delays and charges on each code's ramp, ladder taps, wake delay | window run |
| source and sink currents | ramp run across the window |

| Figure (model) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| worst deviation from 2·Cplaced·M·dV/IB over 15 codes (%) | 5 | 3.77 | **5.65** | 3.33 |
| model against transistors at M = 2 (%) | | 0.37 | 0.05 | 0.35 |
| model against transistors at M = 16 (%) | | 0.09 | 0.01 | 0.28 |
| model against transistors, worst of M = 2 and 16 (%) | 2 | 0.37 | 0.05 | 0.35 |

The deviation is from the `model` bench of `make tb_params` and the agreement from the `agreement`
bench, each at every corner with cmult extracted, on the circuits of the CI run of commit 84d29a9.
Against that CI run (1.60, 0.54 and 0.73%), three terms were added. The Out2 groups' gains do not add up, because
a unit's standing current follows 1/M (16.01 summed against 15.62 measured at K = 15, tt), the 29 fF
of extracted wiring between vin and x is multiplied with Cplaced, and Out2's standing current at
K = 15 (12.8, -47.2 and 55.1 nA) lengthens the period at ss_cold and ff_hot by about 1%. The
comparators' charge adds 0.07% at M = 2. The model is still 0.3 to 0.4% short at M = 2 at tt and
ff_hot, and doc/failures.md lists what was measured for it. Code 8 at ss_cold lies 5.65% above the
line at the ramp's own current and the ladder's window, from group 8's gain and Out2's standing
current at that code, and a transistor run at that code agrees with the model within 0.06%, so the
row is on the pending list. The agreement holds with ib from the bench's PMOS mirror on both sides;
doc/datasheet.md (model table) says why a model driven with exactly 0.5 uA lies further from the
transistors at ss_cold and ff_hot.

## Trim

A 6-bit input tr scales the currents that set the period, about 0.85% a step from 0.78 to 1.33 of
the reset current; code 29 gives IB, and the specification's rows are measured there. trimdac
(circuits/trimdac.spice, typed out by circuits/trimdac.py) takes a 0.5 uA copy of IB and a quarter of
its own output into an input diode of 68 units, and sums three bias units with 5 to 68 DAC units into
a trimmed PMOS line. The ramp's source and sink and the multiplier's two bias inputs are copies of
that line, so Rs follows the current and the reversal step keeps its value at every code. The
comparators, wake and ladder stay on the bias lines. Each binary group of the DAC is one device of
the unit with m and mult both set to its count, which the kit's mismatch formula divides by, so the
group's draw has the group's area. The `trimdac` bench sweeps the 64 codes at DC, the `trim` bench
runs the whole search through d_cosim at tt and the model's code on transistors at ss_cold and
ff_hot, and `trim_first` checks the first period at codes 0 and 63. doc/trim.md records the whole
search at each corner.

## Self-test

gatmo_selftest (rtl/gatmo_selftest.sv) sits between the chip and the macro's code, enable and trim
pins. In test mode it holds the macro enabled and steps K from 1 to 15. For each code it waits one
period to settle and then counts both edges of the 4 MHz tester clock over the next period, so
N(1) is about 128. A code passes only when 100·(2N(K) + 2) <= 106·M·(N(1) - 1) and
100·(2N(K) - 2) >= 94·M·(N(1) + 1), so no code more than 6% off can pass. The test stops at the
first failing code. A clock that stops for 1024 tester cycles (256 us) fails the code in use.

In trim mode (trim_en high, test_en low) it holds the macro enabled at M = 2 and searches for the
trim code tr that brings the period nearest to 16 us. A higher code gives more current and a
shorter period. After the wake it finds a rising edge of clk_out and lets one period settle. The
search then tries the bits of tr from the MSB down, starting with every bit clear. Each trial sets
its bit and counts both tester-clock edges over four periods against 512 counts, and the bit is
kept when the count is at least 510 (the target less half a step of about 4.4 counts), which
rounds to the nearest code. tr changes at the clk_out edge that ends a count, and the period after
each change is left out because the macro may finish it at the old current. A last count at the
final code decides trim_fail, which is raised when the search ends at code 0 with fewer than 509
counts or at code 63 with more than 515 (half a step and one count of quantisation), since no code
can correct either. trim_done then rises
with the code on tr_code, and tr keeps that code while trim_en stays high.

| Port | Direction | Description |
|---|---|---|
| tclk | input | 4 MHz tester clock |
| rst_n | input | asynchronous reset, released through two flops |
| test_en | input | test mode; dropping it clears the flags, raising it starts again at K = 1 |
| trim_en | input | trim mode; dropping it clears the flags, raising it starts a new search |
| osc_clk | input | the macro's clk_out, synchronised inside |
| k_user[3:0], en_user | input | the chip's code and enable, passed through outside test and trim mode |
| tr_user[5:0] | input | the chip's trim code, passed through outside trim mode and in reset |
| k[3:0], en, tr[5:0] | output | to the macro |
| st_done, st_pass, st_fail_code[3:0] | output | flags, read while test_en is high |
| trim_done, trim_fail | output | flags, read while trim_en is high |
| tr_code[5:0] | output | code found by the last search that ended, 29 (the reset code) until then |

Test mode takes precedence. While test_en is high the trim stays idle with trim_done low, and when
test_en falls with trim_en still high the search starts from the beginning. Dropping trim_en aborts
a search and returns k, en and tr to the user's pins, and tr_code keeps its value. en_user does not
matter in trim mode. A clk_out that stops for 256 us ends the search with trim_done and trim_fail
high and tr_code unchanged, and tr holds the code on trial. The logic cannot see its own clock
stop. Without tclk every output holds a known value and trim_done stays low. A search that tclk
interrupts continues when it resumes, but the count that spans the gap can be off by up to a
period, so its bit may be wrong, and the trim must be run again.

The test takes the wake and two periods a code, 2.12 ms on the model at tt. The trim takes the wake,
up to a period to find an edge and 35 periods, 580 us on the model at tt. The logic is about 1,200
cells after Yosys synthesis. `make logic` runs its two Icarus benches on RTL (`logic` bench of
signoff/gatmo.toml). The self-checking bench runs the logic on the real-number model once with the
parameters of each corner (tb/corners/CORNER/gatmo_model_params.svh, written by `make tb_params`),
and its failures are summed. The self-test goes through a healthy run, codes 6.5% and 3% off, two
codes off, ib open, clk_out stopped, a missing tester clock, and reset and test mode dropped midway.
A code is put off by scaling ib while that code is applied. "Off" is taken against the line that the
self-test judges, M/2 times the period at M = 2: the model's own codes lie 0.9 to 2.4% above it at
tt, so the bench first measures each code's period outside test mode. The reset test fails on any
unknown output.

The trim goes through the nominal model, periods 15% long and short, periods no code can reach (5%
beyond 16 us at code 63 and at code 0, from the model's own periods at that corner), test mode before and during a search, trim_en and en_user dropped in a search,
clk_out stopped, and tclk missing or stopped in a count. Periods are scaled through ib as for the
self-test. The bench measures the period at trim codes 0 and 63, fits it to A/f + D with f from the
model's trim_factor and D from the comparator delays, and expects the code whose count lies nearest
to 512. A neighbour of that code is accepted only when the two lie within the quantisation band of
each other, that is when their distances from the target differ by no more than twice the sum of one
count and the gap between the logic's fixed half step of 2 counts and half the step between them.
Every search must put a six-bit sequence of codes on tr, change tr only just after a rising edge of
clk_out, and end after 36 edges (seven counts). tb/trim_cosim.sv packs the trim's ports into two
vectors for a d_cosim bench, as tb/selftest_cosim.sv does for the self-test.

The `cosim` bench runs the same logic in Icarus inside ngspice (d_cosim) on the transistor macro,
through codes 1 and 2, at every corner. It checks that each code change follows the edge that ends
a measurement and that the verdict at code 2 agrees with the periods that ngspice measures. It
passes at tt, ss_cold and ff_hot, with T(M=3)/T(M=2) of 1.535, 1.538 and 1.529 (the `cosim` bench
of the CI run, cmult extracted).

flow/run.sh takes gatmo_selftest through the stock OpenROAD flow on sky130hd (`make flow`, or
the `flow` bench). Timed at the slow and fast Liberty corners with a 5% derate, the routed block
has no DRC violation, 115.3 ns of worst setup slack and 0.096 ns of worst hold slack
(`signoff sim signoff/gatmo.toml flow`, about 5 minutes).

## Tools and set-up

The project needs the `signoff` command, which is the project's sign-off: only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. It also needs ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, python3, make and patch, and the SKY130 kit in `$PDK_ROOT`.

On a fresh machine, two commands do all of it:

    make osc        # the oscillator at tt, from power-down at M = 2 and M = 16, printing its periods
    .ci/run         # installs what is missing, checks the tools, then runs `make test`

`make test` runs the project's own tests (`tests/`, netlist rules, the generated netlist, the
stability bench's loop openings, the report generators) and then `signoff run signoff/cmult.toml`
and `signoff run signoff/gatmo.toml`, whole. `make layout` draws cmult into build/gds.
`make BENCH` runs one bench at tt (osc, zin, reversal, comparator, stability, startup, pd, tempco,
codes, ramp, cosim, poweron, trimdac, trim, trim_first). `make trim_corners` runs the whole
transistor trim search at tt, ss_cold and ff_hot and on a slow and a fast part at tt, holds the code
found at tt from -40 to 85 C, and writes doc/trim.md (about 25 minutes on three cores). Outside CI, `make offset` runs the offset bench (cmult with its bias,
vin held at mid-window, the DC current into vin and each output unit's current at K = 1 and 15) over
200 fixed seeds on the schematic in about 3 minutes on eight cores; it is the sizing loop for the
ratio over mismatch. `make mismatch` runs it and the osc bench over 200 fixed seeds and writes
doc/mismatch.md, and `make crossings` runs each block's shortest bench at the crossings of
benches/crossings.toml and writes doc/crossings.md. `make tb_params` rewrites the model's
parameters at tt, ss_cold and ff_hot for the self-test's testbench from the model bench. `make plots` draws the datasheet plots in doc/
(period against code, the M = 2 triangle, the impedance phase) from fresh runs at tt on the extracted
core in about 9 minutes on three cores, and prints the figures plotted; it needs matplotlib
(`pip install matplotlib`). `make clean` removes `build/`.

Run times on one ngspice thread, extracted core at tt: trim about 13 min, cosim about 4 min, osc about 3 min, poweron
about 2.5 min, codes and tempco about 2 min each, stability about 1.5 min, the others under 30 s.
The 200-seed mismatch run takes about 86 minutes on eight cores (3 for the offset bench, 83 for osc); it predates the trim DAC. The CI run (`.ci/run` on a clean clone of commit 1eec077, with an empty HOME) took 36 min 6 s on eight cores and 181 core-minutes, over the 30 minutes aimed at: the whole trim search on transistors at tt alone takes about 13 minutes of one core, and the trim DAC makes every macro-level run about a fifth slower.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; out_mirror.spice is written by out_mirror.py |
| rtl/ | the self-test logic and the real-number model in SystemVerilog |
| flow/ | the OpenROAD set-up and script for the self-test logic |
| tb/ | the self-test's Icarus benches, its d_cosim wrappers, and the model's parameters at each corner (written by `make tb_params`) |
| benches/ | ngspice decks, the command benches (stability, model, agreement, cosim, logic, flow), the offset, mismatch and crossings report writers |
| layout/ | cmult.tcl (Magic) and png.py, which draws doc/cmult_layout.png |
| signoff/ | gatmo.toml, cmult.toml, the locked limits and the pending list |
| tests/ | the project's own tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet.md, design_review.rst, failures.md, mismatch.md, crossings.md, plots.py and the PNG plots it writes, the layout plot |
