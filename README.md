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
                 +-------------- cmult -----------------+                 v
 k[3:0] -------> | gm_core -> out_mirror (Out1, Out2)   |<---- vin <---- ramp (IB source and sink,
                 | cascode_ota_n, cascode_ota_p         |                steering switches, diode dumps)
                 | lag-lead at the pair input, Cx 5.2 pF|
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
| clk_out | output | high during the up-ramp, low in power-down and wake |

## Multiplier

We compensate the Gm loop with Cx (5.2 pF) at x and a lag-lead network at the pair's input
(0.7 Mohm and 0.3 Mohm with 1 pF, alpha 0.3, zero near 500 kHz), so the loop crosses over near
2 MHz on a small Cx. The masters share a fixed current (1.75 uA) between M/2 units at every code,
so the standing current of a unit follows 1/M and the loop gain is the same at every code. The
fold carries 2.25 uA a side and one bypass unit a side takes 0.5 uA back, which leaves room for
the pair's current after a reversal. Out1 is narrower than an Out2 unit, so that Out2/Out1 is
K(1 + eps) and the periods stay proportional to M with vin's capacitance and the comparator
delays included. The NMOS Out1 unit is trimmed so that the two halves of Out2 carry equal
standing current at K = 15.

Cplaced is the only MIM capacitor. Cx, the lag capacitor, the reference filter and the
decoupling are nfet_01v8 capacitors whose channels sit on x, vref or the filter node, each in
inversion from the first edge of en. The master node fr carries an accumulation pfet tied to vdd,
and fx an nfet switched in with group 8.

## Results

Schematic figures are from `signoff sim signoff/gatmo.toml BENCH --corner tt,ss_cold,ff_hot
--schematic --samples 0`, and extracted figures from the same command without `--schematic`,
which runs cmult from its drawn layout with C-only extraction and every other block from its
schematic. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high)
and ff_hot (1.98 V, 85 C, low). Each cell gives schematic / extracted.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| period at M = 2 (us) | 14.4 to 17.6 at tt, 12.8 to 19.2 | 16.51 / 16.66 | 18.97 / 19.14 | 14.41 / 14.54 | osc |
| period ratio T16/T2, nominal devices | 7.52 to 8.48 | 7.894 / 7.879 | 7.873 / 7.849 | 7.880 / 7.876 | osc |
| first period error at M = 2 (%) | 5 | 0.99 / 1.05 | 0.06 / 0.09 | 1.24 / 1.50 | osc |
| first period error at M = 16 (%) | 5 | 1.37 / 1.41 | 0.34 / 0.37 | 1.77 / 1.79 | osc |
| triangle at M = 2 (mV) | 368 to 432 | 404.6 / 404.7 | 405.1 / 405.4 | 405.4 / 404.8 | osc |
| supply current at M = 16 (uA) | 80 at tt | 75.96 / 75.35 | 82.15 / 80.77 | 71.29 / 71.16 | osc |
| vin jump for a 50 mV vdd step (mV) | 4 (own row) | 0.87 / 2.07 | 3.91 / **6.32** | 0.79 / 0.28 | osc |
| x overshoot after a reversal (%) | 25 (own row) | **163.9 / 188.3** | **195.6 / 227.1** | **144.9 / 164.9** | osc |
| impedance phase error, M = 2 (deg) | 10 | 3.66 / 3.63 | 2.80 / 2.85 | 5.55 / 5.49 | zin |
| impedance phase error, M = 16 (deg) | 10 | 3.82 / 3.89 | 3.63 / 3.69 | 3.93 / 3.97 | zin |
| reversal step, worst of M = 2 and 16 (mV) | 20 | 15.41 / 15.58 | 13.06 / 13.20 | 17.62 / 17.79 | reversal |
| comparator_lo delay, 20 mV step (us) | 0.15 | 0.023 | 0.023 | 0.023 | comparator |
| comparator_hi delay, 20 mV step (us) | 0.15 | 0.044 | 0.058 | 0.042 | comparator |
| Gm loop margin (deg) | 45 | 69.0 / 62.7 | 66.6 / 59.1 | 69.3 / 62.5 | stability |
| NMOS line-follower loop margin (deg) | 45 (own row) | **40.9** / 54.1 | **41.6** / 53.8 | **41.1** / 54.5 | stability |
| PMOS line-follower loop margin (deg) | 45 (own row) | 62.9 / 66.2 | 66.6 / 69.5 | 54.8 / 59.9 | stability |
| NMOS cascode loop margin (deg) | 45 | 67.4 / 79.5 | 49.1 / 64.9 | 67.0 / 79.0 | stability |
| PMOS cascode loop margin (deg) | 45 | 67.7 / 79.9 | 69.4 / 80.7 | 70.2 / 80.6 | stability |
| bias start-up (us) | 2 | 0.54 | 0.59 | 0.54 | startup |
| power-down current (nA) | 200 at ff_hot | 0.74 / 0.92 | 0.81 / 1.07 | 1.63 / 1.76 | pd |
| period change -40 to 85 C at M = 8 (%) | 1 (stretch) | **1.52 / 1.53** | **1.80 / 1.79** | **1.40 / 1.40** | tempco |
| periods at K = 2, 3, 4, 7, 8 against the line (%) | 5 at tt (own row) | 0.63 / 0.80 | | | codes |
| MOS capacitor, least share over its range (%) | 70 (own row) | 90.5 | 97.0 | 77.3 | moscaps |

Figures in bold miss their limit. The NMOS follower loop meets its row only with the drawn fx
line, whose 98 fF of wiring adds to the master node's capacitor. The supply current at ss_cold
and ff_hot is printed for reference, since the row holds at tt. The codes bench switches the code
at fixed times sized for the periods at tt, so it is read at tt only. Benches of blocks without
a layout (comparators, bias start-up, MOS capacitors) give one figure.

The period ratio over mismatch is in doc/mismatch.md (`make mismatch`, 200 fixed seeds at tt,
extracted core). The mean is 8.001 with a sigma of 4.1%, and 22 seeds lie outside 7.52 to 8.48,
most of them high. The DC current that the two halves of Out2 leave in vin (0.15·IB rms at
M = 16) accounts for most of the spread, and row period_ratio stays open. The CI run holds ten
seeds at tt, which span 7.73 to 9.06. The Gm loop over ten seeds keeps at least 54.5 deg at tt in CI, and
48.5 deg at ss_cold and 55.8 deg at ff_hot in a run of the same seeds outside CI (`signoff sim
signoff/gatmo.toml stability --corner tt,ss_cold,ff_hot --samples 10`).

cmult is drawn by layout/cmult.tcl on the kit's device generators (16,191 um2, doc/cmult_layout.png).
KLayout and Magic DRC are clean and Netgen LVS matches (`signoff run signoff/cmult.toml`).

Rows still open, with their best figures and reasons, are listed in `signoff/pending`. The attempts behind each open row
are in doc/failures.md, and the review cases in doc/design_review.rst.

## Model

rtl/gatmo_model.sv is a real-number model of the macro for the chip's simulations, with the
macro's ports (en, k[3:0], clk_out, and ib and vref as reals). Each half period follows the
capacitor voltage through Cplaced·(1 + the Out2 gain of each enabled group) + the capacitance on
vin, with the reversal step I·Rs and the comparator overshoot at each threshold. Its parameters
come from block runs at the same corner, made by the `model` and `agreement` benches on every run:
Rs and the capacitance on vin from an AC run of the loaded top plate, the gain per unit of each
Out2 group from an out_mirror run, the comparator delays on each code's ramp, the ladder's
thresholds, the wake delay and the ramp's two currents.

| Figure (model) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| worst deviation from 2·Cplaced·M·dV/IB over 15 codes (%) | 5 | 2.97 | 3.80 | 2.62 |
| model against transistors, worst of M = 2 and 16 (%) | 2 | 0.95 | 0.86 | 0.86 |

The figures are from `signoff sim signoff/gatmo.toml model` and `agreement` at each corner, with
cmult extracted. The planted fault tests/faults/out_mirror_short_unit.patch (group 8 one unit
short) moves the model's linearity to 8.6 to 9.7%.

## Self-test

gatmo_selftest (rtl/gatmo_selftest.sv) sits between the chip and the macro's code and enable pins.
In test mode it holds the macro enabled and steps K from 1 to 15. For each code it waits one
period to settle and then counts both edges of the 4 MHz tester clock over the next period, so
N(1) is about 128. A code passes only when 100·(2N(K) + 2) <= 106·M·(N(1) - 1) and
100·(2N(K) - 2) >= 94·M·(N(1) + 1), so no code more than 6% off can pass. The test stops at the
first failing code. A clock that stops for 1024 tester cycles (256 us) fails the code in use.

| Port | Direction | Description |
|---|---|---|
| tclk | input | 4 MHz tester clock |
| rst_n | input | asynchronous reset, released through two flops |
| test_en | input | test mode; dropping it clears the flags, raising it starts again at K = 1 |
| osc_clk | input | the macro's clk_out, synchronised inside |
| k_user[3:0], en_user | input | the chip's code and enable, passed through outside test mode |
| k[3:0], en | output | to the macro |
| st_done, st_pass, st_fail_code[3:0] | output | flags, read while test_en is high |

The test takes the wake and two periods a code, 2.11 ms on the model at tt. The logic is about
980 cells after Yosys synthesis. `make logic` runs its two Icarus benches on RTL (`logic` bench of
signoff/gatmo.toml). The self-checking bench runs the self-test on the real-number model with its
tt parameters (tb/gatmo_model_params.svh, written by `make tb_params`), through a healthy run, codes
6.5% and 3% off, two codes off, ib open, clk_out stopped, a missing tester clock, and reset and test
mode dropped midway. A code is put off by scaling ib while that code is applied. The reset test
fails on any unknown output.

The `cosim` bench runs the same logic in Icarus inside ngspice (d_cosim) on the transistor macro,
through codes 1 and 2, at every corner. It checks that each code change follows the edge that ends
a measurement and that the verdict at code 2 agrees with the periods that ngspice measures. It
passes at tt, ss_cold and ff_hot, with T(M=3)/T(M=2) of 1.504, 1.499 and 1.499 (`signoff sim
signoff/gatmo.toml cosim --corner tt,ss_cold,ff_hot`, cmult extracted).

flow/run.sh takes gatmo_selftest through the stock OpenROAD flow on sky130hd (`make flow`, or
the `flow` bench). Timed at the slow and fast Liberty corners with a 5% derate, the routed block
has no DRC violation, 114.16 ns of worst setup slack and 0.132 ns of worst hold slack
(`signoff sim signoff/gatmo.toml flow`, about 4 minutes).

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
codes, ramp, cosim). Outside CI, `make mismatch` runs the osc bench over 200 fixed seeds and writes
doc/mismatch.md, and `make crossings` runs each block's shortest bench at the crossings of
benches/crossings.toml and writes doc/crossings.md. `make tb_params` rewrites the model's tt
parameters for the self-test's testbench from the model bench. `make plots` draws the datasheet plots in doc/
(period against code, the M = 2 triangle, the impedance phase) from fresh runs at tt on the extracted
core in about 9 minutes on three cores, and prints the figures plotted. `make clean` removes `build/`.

Run times on one ngspice thread, extracted core at tt: cosim about 4 min, osc about 3 min, codes
and tempco about 2 min each, stability 20 s, the others under 30 s. The 200-seed mismatch run takes about 110
minutes on six cores. The CI run (`.ci/run` on a clean clone of commit 52d4ef5) took 23 min 4 s on eight cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; out_mirror.spice is written by out_mirror.py |
| rtl/ | the self-test logic and the real-number model in SystemVerilog |
| flow/ | the OpenROAD set-up and script for the self-test logic |
| tb/ | the self-test's Icarus benches, its d_cosim wrapper, and the model's tt parameters (written by `make tb_params`) |
| benches/ | ngspice decks, the command benches (stability, model, agreement, cosim, logic, flow), the mismatch and crossings report writers |
| layout/ | cmult.tcl (Magic) and png.py, which draws doc/cmult_layout.png |
| signoff/ | gatmo.toml, cmult.toml, the locked limits and the pending list |
| tests/ | the project's own tests, planted faults in tests/faults/ |
| doc/ | datasheet.md, design_review.rst, failures.md, mismatch.md, crossings.md, plots.py and the PNG plots it writes, the layout plot |
