# GATMO datasheet

GATMO is a programmable relaxation oscillator for the wake-up timer of a low-power
microcontroller, built in SKY130 from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. A bench
current IB of 0.5 uA charges and discharges an emulated capacitor between 0.3 V and 0.7 V, and
clk_out is high during each up-ramp. The capacitor is 5 pF of placed MIM (Cplaced), multiplied by
M = K + 1 in a single-core capacitance multiplier, so one macro covers 16 us to 128 us in 15 codes:

    T = 2 Cplaced M dV / IB = M x 8 us

Every figure is untrimmed. A self-test block in SystemVerilog checks each code's period against
the period at M = 2 with a 4 MHz tester clock.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high to run, low for power-down |
| k0 to k3 | input | code K, M = K + 1; K = 0 gives M = 1 (see below) |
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

Corners used for every figure below are tt (1.8 V, 27 C, typical resistors and capacitors),
ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low).

## Power-down and wake-up

With en low the ib path is open, both plates of Cplaced are held, the bias, ladder, OTAs and
comparators are off and clk_out is low. The power-down current is 0.92 nA at tt and 1.76 nA at
ff_hot on the extracted core (`pd` bench).

When en rises the bias starts within 0.54 us (0.59 us at ss_cold, `startup` bench, schematic). The wake
timer then holds the plates together at the lower threshold while the multiplier's loops settle,
and releases them 9.1 us after en (the `model` bench's wake run at tt, schematic). clk_out rises at the release and the
first up-ramp starts from the lower threshold, so the first period is within 1.8% of the settled
one at M = 2 and M = 16 at every corner (`osc` bench).

## Period against code

| K | M | ideal (us) | transistors, tt (us) | model, tt (us) |
|---|---|---|---|---|
| 1 | 2 | 16 | 16.68 | 16.52 |
| 2 | 3 | 24 | 25.05 | 24.80 |
| 3 | 4 | 32 | 33.33 | 32.96 |
| 4 | 5 | 40 | 41.66 | 41.22 |
| 5 | 6 | 48 | 49.79 | 49.36 |
| 6 | 7 | 56 | 58.05 | 57.59 |
| 7 | 8 | 64 | 66.16 | 65.71 |
| 8 | 9 | 72 | 74.39 | 73.78 |
| 9 | 10 | 80 | 82.44 | 81.88 |
| 10 | 11 | 88 | 90.70 | 90.12 |
| 11 | 12 | 96 | 98.75 | 98.22 |
| 12 | 13 | 104 | 106.95 | 106.49 |
| 13 | 14 | 112 | 114.99 | 114.56 |
| 14 | 15 | 120 | 123.23 | 122.82 |
| 15 | 16 | 128 | 131.26 | 130.90 |

Transistor and model periods are from `make plots` (doc/plots.py, tt, cmult extracted), one
transistor run a code from power-down, each period taken between the third and fourth rising
edges. The model's periods are from the `model` bench in the same run. The transistors run
2.6 to 4.4% above the ideal line, mostly from the comparator overshoot and the capacitance on
vin, and their ratio to M = 2 stays within 1.7% of M/2.

K = 0 is outside the specified codes. It disables Out2, so the capacitor runs alone at M = 1 with
a period of 8.43 us and the full 0.4 V window at tt (`codes` bench, extracted). The self-test
never drives K = 0.

![Period against code](period_code.png)

![Wake-up and triangle at M = 2](triangle_m2.png)

## Electrical characteristics

Each cell gives schematic / extracted, where extracted runs cmult from its C-only extraction and
every other block from its schematic. Schematic figures are from `signoff sim signoff/gatmo.toml
BENCH --corner tt,ss_cold,ff_hot --schematic --samples 0`, extracted figures from the same command
without `--schematic`. Blocks without a layout give one figure. Bold figures miss their limit.

| Parameter | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| period at M = 2 (us) | 14.4 to 17.6 at tt, 12.8 to 19.2 | 16.51 / 16.66 | 18.97 / 19.14 | 14.41 / 14.54 | osc |
| period ratio T16/T2, nominal devices | 7.52 to 8.48 | 7.894 / 7.879 | 7.873 / 7.849 | 7.880 / 7.876 | osc |
| first period error, M = 2 (%) | 5 | 0.99 / 1.05 | 0.06 / 0.09 | 1.24 / 1.50 | osc |
| first period error, M = 16 (%) | 5 | 1.37 / 1.41 | 0.34 / 0.37 | 1.77 / 1.79 | osc |
| triangle at M = 2 (mV) | 368 to 432 | 404.6 / 404.7 | 405.1 / 405.4 | 405.4 / 404.8 | osc |
| supply current at M = 16 (uA) | 80 at tt | 75.96 / 75.35 | 82.15 / 80.77 | 71.29 / 71.16 | osc |
| vin jump for a 50 mV vdd step (mV) | 4 | 0.87 / 2.07 | 3.91 / **6.32** | 0.79 / 0.28 | osc |
| x overshoot after a reversal (%) | 25 | **163.9 / 188.3** | **195.6 / 227.1** | **144.9 / 164.9** | osc |
| impedance phase error, M = 2 (deg) | 10 | 3.66 / 3.63 | 2.80 / 2.85 | 5.55 / 5.49 | zin |
| impedance phase error, M = 16 (deg) | 10 | 3.82 / 3.89 | 3.63 / 3.69 | 3.93 / 3.97 | zin |
| reversal step, M = 2 and 16 (mV) | 20 | 15.41 / 15.58 | 13.06 / 13.20 | 17.62 / 17.79 | reversal |
| comparator_lo delay at 20 mV (us) | 0.15 | 0.023 | 0.023 | 0.023 | comparator |
| comparator_hi delay at 20 mV (us) | 0.15 | 0.044 | 0.058 | 0.042 | comparator |
| Gm loop phase margin (deg) | 45 | 69.0 / 62.7 | 66.6 / 59.1 | 69.3 / 62.5 | stability |
| NMOS line-follower margin (deg) | 45 | **40.9** / 54.1 | **41.6** / 53.8 | **41.1** / 54.5 | stability |
| PMOS line-follower margin (deg) | 45 | 62.9 / 66.2 | 66.6 / 69.5 | 54.8 / 59.9 | stability |
| NMOS cascode margin (deg) | 45 | 67.4 / 79.5 | 49.1 / 64.9 | 67.0 / 79.0 | stability |
| PMOS cascode margin (deg) | 45 | 67.7 / 79.9 | 69.4 / 80.7 | 70.2 / 80.6 | stability |
| bias start-up (us) | 2 | 0.54 | 0.59 | 0.54 | startup |
| power-down current (nA) | 200 at ff_hot | 0.74 / 0.92 | 0.81 / 1.07 | 1.63 / 1.76 | pd |
| period change -40 to 85 C at M = 8 (%) | 1, stretch | **1.52 / 1.53** | **1.80 / 1.79** | **1.40 / 1.40** | tempco |
| periods at K = 2, 3, 4, 7, 8 against the line (%) | 5 at tt | 0.63 / 0.80 | | | codes |
| MOS capacitor, least share over its range (%) | 70 | 90.5 | 97.0 | 77.3 | moscaps |

The NMOS follower loop meets its row only with the drawn fx line, whose 98 fF of wiring adds to
the master node's capacitor. The period ratio over mismatch is in doc/mismatch.md (200 fixed
seeds at tt, extracted): mean 8.001, sigma 4.1%, and 22 seeds outside 7.52 to 8.48.

The real-number model (rtl/gatmo_model.sv) takes its parameters from block runs at the same
corner, with cmult extracted, on every run of the `model` and `agreement` benches:

| Model figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| worst deviation from 2·Cplaced·M·dV/IB over 15 codes (%) | 5 | 2.97 | 3.80 | 2.62 | model |
| model against transistors, worst of M = 2 and 16 (%) | 2 | 0.95 | 0.86 | 0.86 | agreement |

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
| osc_clk | input | the macro's clk_out |
| k_user[3:0], en_user | input | the chip's code and enable, passed to the macro outside test mode |
| k[3:0], en | output | to the macro |
| st_done | output | the test has ended |
| st_pass | output | every code passed |
| st_fail_code[3:0] | output | first failing code, 0 when every code passed |

To use it, the tester holds rst_n high, runs tclk, raises test_en and waits for st_done. The test
takes 2.11 ms at tt on the model: the wake, a period to find the first edge and two periods a
code. Without a tester clock the flags stay at their reset values. The logic is about 980 cells,
and the routed block from the stock OpenROAD flow on sky130hd (10,904 um2) has no routing
violation, 114.16 ns of setup slack and 0.132 ns of hold slack at the slow and fast corners with
a 5% derate (`flow` bench).

| Self-test figure | Limit | Result | Bench |
|---|---|---|---|
| testbench mismatches on the model, all 15 codes | 0 | 0 | logic |
| unknown outputs after reset | 0 | 0 | logic |
| d_cosim on transistors, codes 1 and 2, every corner | 0 | 0 at tt, ss_cold and ff_hot | cosim |

On transistors at codes 1 and 2 (`cosim` bench, cmult extracted) the periods measured by ngspice
give T(M=3)/T(M=2) of 1.504 at tt, 1.499 at ss_cold and 1.499 at ff_hot, and the self-test passes
both codes at each corner.

The limit is exact on the side that the guard band protects, so no code more than 6% off can
pass. On the other side the counts are quantised to half a tester-clock cycle and the guard band
takes one count of N(1) (133 at tt), so a healthy code is only certain to pass within about 3.4%
at M = 3 and 4.2% at M = 16. A code between that and 6% off may pass or fail.

## Layout

cmult is drawn by layout/cmult.tcl on the kit's device generators in 16,191 um2, with the Gm pair
in common centroid, one common-centroid unit array a side for the masters, Out1 and Out2, both
cascode OTAs, Cplaced, the MOS capacitors and the plate switches. KLayout and Magic DRC are clean
and Netgen LVS matches (`signoff run signoff/cmult.toml`). The other blocks are simulated from
their schematics.

![cmult layout](cmult_layout.png)

## Open rows

Three rows remain open after three recorded attempts each (doc/failures.md):

| Row | Best figure | Cause |
|---|---|---|
| period ratio over mismatch | 22 of 200 seeds outside 7.52 to 8.48, ten CI seeds 7.73 to 9.06 | the two halves of Out2 leave 0.15·IB rms of DC current in vin at M = 16 |
| vin jump for a vdd step | 6.32 mV at ss_cold, extracted | the NMOS and PMOS halves answer a supply step unequally |
| x overshoot after a reversal | 227% at ss_cold, extracted | the lag-lead at the pair input lets x move 2·IB/(0.3·G) before it settles |

The period change over temperature is a stretch row and misses 1% at every corner (1.40 to
1.80%).
