# GATMO datasheet

GATMO is a programmable relaxation oscillator for the wake-up timer of a low-power
microcontroller, built in SKY130 from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. A bench
current IB of 0.5 uA charges and discharges an emulated capacitor between 0.3 V and 0.7 V, and
clk_out is high during each up-ramp. The capacitor is 5 pF of placed MIM (Cplaced), multiplied by
M = K + 1 in a single-core capacitance multiplier, so one macro covers 16 us to 128 us in 15 codes:

    T = 2 Cplaced M dV / IB = M x 8 us

The specification's figures are untrimmed and are measured at the reset trim code. A 6-bit
current trim brings the period at M = 2 to 16 us within 1% from the tester's count. A self-test
block in SystemVerilog checks each code's period against the period at M = 2 with a 4 MHz tester
clock, and runs the trim search.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high to run, low for power-down |
| k0 to k3 | input | code K, M = K + 1; K = 0 gives M = 1 (see below) |
| tr0 to tr5 | input | trim code, 29 for the untrimmed current; a higher code gives a shorter period |
| ib | input | 0.5 uA sunk by the macro, opened in power-down |
| vref | input | 1.2 V reference for the threshold ladder |
| clk_out | output | rail to rail, drives a sky130_fd_sc_hd clock buffer; low in power-down and wake |

The self-test's pins are listed under Self-test.

## Operating conditions

| Parameter | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| IB | 0.5 uA, sourced into ib by a PMOS mirror |
| vref | 1.2 V through 100 ohm |
| clk_out load | sky130_fd_sc_hd__clkbuf_4 with 20 fF |
| code and enable inputs | sky130_fd_sc_hd levels from vdd |

The bench mirror does not deliver exactly 0.5 uA at ss_cold, at ff_hot or over temperature, and the
figures there include its error. Corners used for every figure below are tt (1.8 V, 27 C, typical
resistors and capacitors), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot
(1.98 V, 85 C, low).

## Power-down and wake-up

With en low the ib path is open, both plates of Cplaced are held, the bias, ladder, OTAs and
comparators are off and clk_out is low. The power-down current is 41.3 nA at ff_hot on the
extracted core (`pd` bench), most of it leakage of the trim DAC's open source switches under
its parked gate line.

When en rises the bias starts within 1.78 us (1.67 us at tt, `startup` bench, schematic), and the
trimmed currents follow within 5.84 us. The wake timer then holds the plates together at the lower
threshold while the multiplier's loops settle, and releases them about 10 us after en. Its capacitor
stands between vdd and its ramp node and is empty in power-down and at power-on alike, so a supply
that ramps up with en already high also gets the full wake. The wake is a fixed delay and does not
watch the supply. With en tied high the supply must therefore be within 1.62 to 1.98 V when the wake
ends. On a slower supply ramp the oscillator starts below that range and its first period can fail
the 5% limit, so en must then rise only after vdd has settled. clk_out rises at the release and the
first up-ramp starts from the lower threshold, so the first period is within 2.1% of the settled one
at M = 2 and M = 16 at every corner, after en (`osc` bench) and on a supply ramped from 0 V in 10 us
with en high (`poweron` bench), both on the extracted core.

## Period against code

| K | M | ideal (us) | transistors, tt (us) | model, tt (us) |
|---|---|---|---|---|
| 1 | 2 | 16 | 16.308 | 16.188 |
| 2 | 3 | 24 | 25.012 | 24.844 |
| 3 | 4 | 32 | 32.568 | 32.674 |
| 4 | 5 | 40 | 41.691 | 41.426 |
| 5 | 6 | 48 | 49.092 | 49.221 |
| 6 | 7 | 56 | 57.484 | 57.839 |
| 7 | 8 | 64 | 64.845 | 65.603 |
| 8 | 9 | 72 | 74.933 | 74.451 |
| 9 | 10 | 80 | 82.135 | 82.189 |
| 10 | 11 | 88 | 90.486 | 90.821 |
| 11 | 12 | 96 | 97.750 | 98.566 |
| 12 | 13 | 104 | 106.558 | 107.321 |
| 13 | 14 | 112 | 113.793 | 115.036 |
| 14 | 15 | 120 | 122.073 | 123.676 |
| 15 | 16 | 128 | 129.294 | 131.380 |

Transistor and model periods are from `make plots` (doc/plots.py, tt, cmult extracted), one
transistor run a code from power-down, each period taken between the third and fourth rising
edges. The model's periods are from the `model` bench in the same run. The transistors run
1.0 to 4.2% above the ideal line, mostly from the gain that Out1's trim and the NMOS stack leave at
each code and from the comparator overshoot and the capacitance on vin; the codes that use one
group alone (K = 2, 4 and 8) sit highest. The model follows the transistors within 1.6%.

K = 0 is outside the specified codes. It disables Out2, so the capacitor runs alone at M = 1 with
a period of 8.39 us and the full 0.4 V window at tt (`codes` bench in CI, extracted). The self-test
never drives K = 0.

![Period against code](period_code.png)

![Wake-up and triangle at M = 2](triangle_m2.png)

## Electrical characteristics

Figures are from `signoff run signoff/gatmo.toml` (the CI run of commit 1eec077), at the reset trim code, with cmult simulated from its
C-only extraction and every other block from its schematic. Bold figures miss their limit.

| Parameter | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| period at M = 2 (us) | 14.4 to 17.6 at tt, 12.8 to 19.2 | 16.30 | 18.60 | 14.22 | osc |
| period ratio T16/T2, nominal devices | 7.52 to 8.48 | 7.923 | 8.048 | 7.973 | osc |
| period ratio T16/T2, ten seeds | 7.52 to 8.48 | 7.776 to 8.055 | | | osc |
| first period error, M = 2 (%) | 5 | 0.83 | 0.12 | 1.33 | osc |
| first period error, M = 16 (%) | 5 | 1.74 | 0.90 | 1.96 | osc |
| first period error on a supply ramp, M = 2 (%) | 5 | 1.00 | 0.19 | 1.81 | poweron |
| first period error on a supply ramp, M = 16 (%) | 5 | 1.83 | 0.95 | 2.03 | poweron |
| triangle at M = 2 (mV) | 368 to 432 | 405.4 | 404.8 | 405.1 | osc |
| supply current at M = 16 (uA) | 80 at tt | 69.62 | 67.27 | 70.84 | osc |
| supply current at M = 16, ten seeds (uA) | 80 | 64.3 to 74.9 | | | osc |
| vin jump for a 50 mV vdd step (mV) | 4 | 2.42 | **6.41** | 0.50 | osc |
| x overshoot after a reversal (%) | 25 | **174.3** | **212.9** | **152.6** | osc |
| impedance phase error, M = 2 (deg) | 10 | 3.27 | 2.80 | 3.53 | zin |
| impedance phase error, M = 16 (deg) | 10 | 4.08 | 3.87 | 4.12 | zin |
| reversal step, M = 2 and 16 (mV) | 20 | 16.93 | 14.17 | 19.32 | reversal |
| comparator_lo delay at 20 mV (us) | 0.15 | 0.023 | 0.023 | 0.023 | comparator |
| comparator_hi delay at 20 mV (us) | 0.15 | 0.044 | 0.058 | 0.042 | comparator |
| Gm loop phase margin (deg) | 45 | 59.5 | 57.8 | 58.6 | stability |
| Gm loop phase margin, ten seeds (deg) | 45 | 55.6 to 63.6 | | | stability |
| NMOS line-follower margin (deg) | 45 | 52.4 | 49.4 | 54.8 | stability |
| PMOS line-follower margin (deg) | 45 | 52.3 | 51.6 | 50.1 | stability |
| NMOS cascode margin (deg) | 45 | 78.8 | 68.4 | 78.3 | stability |
| PMOS cascode margin (deg) | 45 | 74.7 | 74.8 | 76.3 | stability |
| bias start-up (us) | 2 | 1.67 | 1.61 | 1.78 | startup |
| power-down current (nA) | 200 at ff_hot | | | 41.3 | pd |
| period change -40 to 85 C at M = 8 (%) | 1, stretch | 0.97 | **1.29** | 0.80 | tempco |
| periods at K = 2, 3, 4, 7, 8 against the line (%) | 5 at tt | 2.59 | | | codes |
| MOS capacitor, least share over its range (%) | 70 | 90.5 | 97.0 | 77.3 | moscaps |

The nominal ratios and the supply current at ss_cold and ff_hot are from `signoff sim
signoff/gatmo.toml osc --corner tt,ss_cold,ff_hot --samples 0` on the same netlists. Blocks without
a layout (comparators, bias start-up, MOS capacitors) are simulated from their schematics.

Over 200 fixed mismatch seeds at tt on the extracted core (`make mismatch`, doc/mismatch.md) the
ratio T16/T2 has a mean of 7.949 and a sigma of 1.39%, from 7.553 to 8.329, all inside 7.52 to
8.48. T(M=2) itself spreads with a sigma of 3.70%, from 14.71 to 18.02 us, mostly through the ramp
currents, which the trim below corrects. The supply current at M = 16 stayed between 61.7 and
71.7 uA in every seed. That run predates the trim DAC, which adds about 3.5 uA at the reset code
and redraws every seed's devices.

The real-number model (rtl/gatmo_model.sv) takes its parameters from block runs at the same
corner, with cmult extracted, on every run of the `model` and `agreement` benches:

| Model figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| worst deviation from 2·Cplaced·M·dV/IB over 15 codes (%) | 5 | 3.76 | **5.63** | 3.36 | model |
| model against transistors, worst of M = 2 and 16 (%) | 2 | 0.41 | 0.43 | 0.37 | agreement |

These figures are from the same CI run. The deviation is taken against the line at the ramp's own
current and the ladder's window. The agreement figures hold with ib from the bench's PMOS mirror on
both sides. The model scales its currents from 0.5 uA, but its block runs received that mirror's
current, which is below 0.5 uA at ss_cold and above it at ff_hot. A model driven with exactly 0.5 uA
therefore lies further from the transistors at those corners, by the mirror's error. The model's
periods in the table of periods against code above predate the model's Out2 gain at each code,
wiring between the plates, Out2 standing current and comparator charge.

![Multiplier impedance phase](zin_phase.png)

## Self-test

gatmo_selftest (rtl/gatmo_selftest.sv) sits between the chip and the macro's code and enable
pins. With test_en high it enables the macro, steps K from 1 to 15, waits one period after each
change, and counts both edges of the tester clock over the next period. A code fails when its
count is more than 6% off M/2 times the count at M = 2, with one count of guard band at each end,
so a code 6.5% off never passes. The test stops at the first failing code, and a clk_out that
stops for 256 us fails the code in use.

| Pin | Direction | Description |
|---|---|---|
| tclk | input | 4 MHz tester clock |
| rst_n | input | asynchronous reset, released through two flops |
| test_en | input | high for test mode; low clears the flags, and the next rise starts again at K = 1 |
| trim_en | input | high for trim mode; low clears the flags, and the next rise starts a new search |
| osc_clk | input | the macro's clk_out |
| k_user[3:0], en_user | input | the chip's code and enable, passed to the macro outside test and trim mode |
| tr_user[5:0] | input | the chip's trim code, passed to the macro outside trim mode |
| k[3:0], en, tr[5:0] | output | to the macro |
| st_done | output | the test has ended |
| st_pass | output | every code passed |
| st_fail_code[3:0] | output | first failing code, 0 when every code passed |
| trim_done | output | the search has ended |
| trim_fail | output | the end code misses 16 us by more than half a step and one count, or clk_out stopped |
| tr_code[5:0] | output | code found by the last search, 29 after reset |

To use it, the tester holds rst_n high, runs tclk, raises test_en and waits for st_done. The test
takes 2.12 ms at tt on the model: the wake, a period to find the first edge and two periods a
code. Without a tester clock the flags stay at their reset values. The logic is about 1,200 cells,
and the routed block from the stock OpenROAD flow on sky130hd (13,180 um2) has no routing
violation, 115.3 ns of setup slack and 0.096 ns of hold slack at the slow and fast corners with
a 5% derate (`flow` bench).

For the trim, the tester raises trim_en with test_en low and waits for trim_done. The block runs
the macro at M = 2 and searches the six bits of tr, MSB first, on counts over four periods, so that
the period lands on the code nearest to 16 us. The search takes 580 us at tt on the model. Test
mode takes precedence, and the search starts again when test_en falls. The result stays on
tr_code after trim_en falls, so the chip can apply it through tr_user.

| Self-test figure | Limit | Result | Bench |
|---|---|---|---|
| testbench mismatches on the model, all 15 codes and the trim, each corner's parameters | 0 | 0 | logic |
| unknown outputs after reset | 0 | 0 | logic |
| d_cosim on transistors, codes 1 and 2, every corner | 0 | 0 at tt, ss_cold and ff_hot | cosim |

On transistors at codes 1 and 2 (`cosim` bench, cmult extracted) the periods measured by ngspice
give T(M=3)/T(M=2) of 1.535 at tt, 1.538 at ss_cold and 1.529 at ff_hot, and the self-test passes
both codes at each corner.

The limit is exact on the side that the guard band protects, so no code more than 6% off can
pass. On the other side the counts are quantised to half a tester-clock cycle and the guard band
takes one count of N(1) (130 at tt), so a healthy code is only certain to pass within about 3.4%
at M = 3 and 4.2% at M = 16. A code between that and 6% off may pass or fail. The model's codes lie
0.9 to 2.4% above M/2 times the period at M = 2 at tt (K = 2, 4, 6 and 8 highest), which uses part
of that band; doc/mismatch.md counts the seeds whose periods at M = 2 and 16 the test fails.

## Frequency trim

The trim scales the currents that set the period and leaves the window alone. A DAC block
(trimdac) takes a 0.5 uA copy of IB and sums 1.5 uA from three bias units with 5 to 68 DAC units
of about 15 nA into a trimmed PMOS line, from which the ramp's source and sink and the multiplier's
bias are copied. The multiplier's G follows the trimmed current, so the reversal step 2·I·Rs keeps
its value at every code. The comparators, the wake and the ladder stay on the untrimmed bias lines.
Half of the DAC's input follows the trimmed current, so each step is close to 0.85% of the current
at every code, and the range is 0.78 to 1.33 of the reset current. Code 29 gives IB within 0.3% at
tt, and every figure of the specification is measured there.

![period against trim code](trim_code.png)

| Trim figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| largest step between adjacent codes | 1.2% | 0.862% | 0.860% | 0.863% | trimdac |
| smallest step | 0.4% | 0.843% | 0.838% | 0.846% | trimdac |
| steps of the wrong sign | 0 | 0 | 0 | 0 | trimdac |
| current at code 0 over the reset code's | at most 0.79 | 0.782 | 0.783 | 0.782 | trimdac |
| current at code 63 over the reset code's | at least 1.30 | 1.332 | 1.329 | 1.334 | trimdac |
| ramp current at the reset code against IB | 0.5% at tt | 0.28% | 1.60% | 1.74% | trimdac |
| trimmed currents within 2% after en | 8 us | 5.22 us | 4.71 us | 5.84 us | startup |
| reversal step at codes 0 and 63 | 20 mV | 17.00 mV | 14.36 mV | 19.49 mV | reversal |
| least loop margin at codes 0 and 63 | 45 deg | 50.7 deg | 48.3 deg | 49.9 deg | stability |
| first period at M = 2 at codes 0 and 63 | 5% | 0.97% | 0.18% | 1.26% | trim_first |

The trimdac figures come from the schematic block with its bias at each corner, and over ten
mismatch seeds at tt the steps span 0.60 to 1.07%, none of the wrong sign, with code 0 at 0.778 to
0.786 and code 63 at 1.323 to 1.342 of the reset current. The other rows run on the whole macro with
cmult extracted. For the ramp current at the reset code against IB: at ss_cold and ff_hot most of
this figure is the bench mirror's own error, since it is held against the reference behind that
mirror. The trimmed currents settle after the bias, because the DAC's gate line carries about 20 pF
on 1 uA; it is parked a threshold below vdd in power-down with every source open, so it settles from
above, and it is settled well before the wake releases the plates at 10.4 us.

### Search

The tester raises trim_en with test_en low, runs tclk and waits for trim_done; the search takes
591 us on the transistor macro at tt (580 us on the model). The self-test block holds K = 1, waits for the wake and one period,
and then tries the bits of tr from the MSB down. Each trial counts both tclk edges over four
periods (512 counts at 16 us) after skipping the period in which tr changed, and a bit is kept
when the count is at least 510, so the search rounds to the nearest code. A final count at the
found code raises trim_fail when code 0 is still too short or code 63 still too long. The found
code stays on tr_code after trim_en falls, so the chip can apply it through tr_user.

One count is 0.195% of the target and a step is about 4.4 counts, so a part that lies within one
count of the midpoint between two codes may take either. The trimmed period is then within about
0.6% of 16 us, apart from the DAC's own step error. A tester clock that stops leaves the logic
frozen with trim_done low, and a pause inside a count makes that count short, so the search must
be run again. A clk_out that stops for 256 us ends the search with trim_fail.

| Trimmed period at M = 2 | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| code found | | 31 (transistors) | 47 (model) | 14 (model) | trim |
| error against 16 us on transistors | 1% | 0.05% | 0.44% | 0.29% | trim |

At tt the trim bench runs the whole search through d_cosim on the transistor macro. At ss_cold and
ff_hot it runs the search on the model with that corner's parameters and applies the model's code
to the transistor macro in a short run. `make trim_corners` runs the whole transistor search at
the three corners and on a part 9.9% slow and one 10.3% fast at tt (stood in for by the bench's
IB), and holds the code found at tt from -40 to 85 C. doc/trim.md records its runs:

| Whole search on transistors | Code | Error against 16 us | Search time |
|---|---|---|---|
| tt | 31 | 0.05% | 591 us |
| ss_cold | 48 | 0.15% | 574 us |
| ff_hot | 15 | 0.49% | 567 us |
| tt, part 9.9% slow | 43 | 0.54% | 578 us |
| tt, part 10.3% fast | 18 | 0.38% | 560 us |

After a trim at 27 C (code 31 at tt) the period at M = 2 is 16.144 us at -40 C and 15.919 us at
85 C, so it moves 1.41% over the temperature range. The trim is done once at one temperature, and
that drift stays. These figures include the bench mirror's own drift over temperature.

## Layout

cmult is drawn by layout/cmult.tcl on the kit's device generators in 16,800 um2. The Gm pair is in
common centroid (ABBA). Out1 and Out2 of each side share one array mirrored about its centre, with
a dummy at each end of every row: the two NMOS Out1 strings lie one in each NMOS row, turned about
the centre, and the PMOS Out1 unit and group-1 unit are diagonal partners. The fold sinks of the two
sides alternate in two rows, and the tail is a regular array of 25 units. Both cascode OTAs,
Cplaced, the MOS capacitors and the plate switches are in the same cell. KLayout and Magic DRC are
clean and Netgen LVS matches (`signoff run signoff/cmult.toml`). The other blocks are simulated
from their schematics.

![cmult layout](cmult_layout.png)

## Open rows

Two own rows remain open after their recorded attempts (doc/failures.md). Both are marked out of
reach in signoff/gatmo.toml with three records each: they are measured and printed on every run,
and may stand open at a release.

| Row | Best figure | Cause |
|---|---|---|
| vin jump for a vdd step | 6.41 mV at ss_cold, extracted (2.42 at tt, 0.50 at ff_hot) | the NMOS and PMOS halves answer a supply step at different speeds and cancel in part; out of reach after six attempts |
| x overshoot after a reversal | 153% at ff_hot, extracted (213% at ss_cold) | the lag-lead at the pair input lets x move 1/alpha times its settled step before it settles; out of reach on this compensation |

The period change over temperature is a stretch row: it meets 1% at tt and ff_hot (0.97 and
0.80%) and misses it at ss_cold (1.29%). These figures include the bench mirror's own drift over
temperature.

period_linearity, a row of the specification on the model, misses at ss_cold (5.63% at K = 8,
against the line at the ramp's own current and the ladder's window) since the model gained Out2's
standing current and the wiring between the plates; a transistor run at that code agrees with the
model. It stands on the pending list, with the planted fault that relies on it.