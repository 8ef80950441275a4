# GATMO

GATMO is a programmable relaxation-oscillator macro for the wake-up timer of a low-power
microcontroller, in SKY130 at transistor level. A 0.5 uA current (IB) charges and discharges an
emulated capacitor between 0.3 V and 0.7 V. The capacitor is 5 pF of cap_mim_m3_1, multiplied by
M = K + 1 (K = 1 to 15) in a single-core capacitance multiplier, so the period runs from 16 us at
M = 2 to 128 us at M = 16 in the ideal case:

    T = 2 Cplaced M dV / IB = M x 8 us

The multiplier has one PMOS-pair transconductor whose current is folded into two gate lines. A
unity output (Out1) holds the bottom plate x at the lower threshold, and a 1:2:4:8 output of gain
K (Out2) sinks K times the capacitor current from the top plate vin. Active cascodes hold the
Out2 drains, two continuous-time comparators and an SR latch set the window, and the ramp steers
always-on current sources between vin and diode dumps.

## Block diagram

```
 vref -> ladder --vth_hi 0.7 V------------------------> comparator_hi --hi--+
                \-vth_lo 0.3 V--+-------------------> comparator_lo --lo--+-> sr_latch -> clock_driver -> clk_out
 ib ---> bias --> every block   | ref                                     |  up/dn
                 +-------------- cmult -----------------+                 v
 k[3:0] -------> | gm_core -> out_mirror (Out1, Out2)   |<---- vin <---- ramp (IB source and sink,
                 | cascode_ota_n, cascode_ota_p         |                steering switches, diode dumps)
                 | Cplaced 5 pF, Cx 6 pF, plate switches|
                 +--------------------------------------+
 en ---> wake --> ready (plates released, first up-ramp)
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high to run, low for power-down |
| k0 to k3 | input | code K, M = K + 1 |
| ib | input | 0.5 uA sunk by the macro, opened in power-down |
| vref | input | 1.2 V reference, feeds only the ladder |
| clk_out | output | high during the up-ramp, low in power-down and wake |

## Results

All figures are from the schematic with estimated wire loads (no block is drawn yet). They were simulated
by `signoff run signoff/gatmo.toml` on a clean clone (the CI run), and each matches the one
`signoff sim signoff/gatmo.toml BENCH --corner CORNER` printed while designing. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). The mismatch run is ten fixed
seeds at tt.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| period at M = 2 (us) | 14.4 to 17.6 at tt | 16.07 | 18.36 | 14.04 | osc |
| period at M = 16 (us) | | 121.9 | 140.1 | 106.0 | osc |
| period ratio T16/T2 | 7.52 to 8.48 | 7.58 | 7.63 | 7.55 | osc |
| period ratio, ten seeds at tt | 7.52 to 8.48 | 7.39 to 7.87, **2 outside** | | | osc |
| first period error at M = 2 (%) | 5 | 0.47 | 0.07 | 0.58 | osc |
| first period error at M = 16 (%) | 5 | 1.34 | 0.75 | 1.54 | osc |
| triangle at M = 2 (mV) | 368 to 432 | 407.0 | 406.5 | 406.8 | osc |
| supply current at M = 16 (uA) | 80 at tt | 61.8 | 68.9 | 56.8 | osc |
| impedance phase error, M = 2 (deg) | 10 | 3.5 | 3.4 | 3.5 | zin |
| impedance phase error, M = 16 (deg) | 10 | 4.8 | 4.6 | 4.8 | zin |
| reversal step at M = 2 (mV) | 20 | 17.0 | 14.7 | 19.0 | reversal |
| comparator_lo delay, 20 mV step (us) | 0.15 | 0.041 | 0.041 | 0.040 | comparator |
| comparator_hi delay, 20 mV step (us) | 0.15 | 0.042 | 0.056 | 0.040 | comparator |
| Gm loop phase margin (deg) | 45 | **33.0** | **35.4** | **26.6** | stability |
| NMOS cascode loop margin (deg) | 45 | 85.9 | 84.3 | 85.6 | stability |
| PMOS cascode loop margin (deg) | 45 | 78.5 | 81.5 | 74.9 | stability |
| bias start-up (us) | 2 | 0.58 | 0.62 | 0.57 | startup |
| power-down current (nA) | 200 at ff_hot | 0.61 | 0.70 | 1.43 | pd |
| period change -40 to 85 C at M = 8 (%) | 1 (stretch) | **2.8** | **3.0** | **2.5** | tempco |
| periods at K = 2, 3, 4, 7, 8 against the line (%) | 5 (own row) | 4.3 | | | codes |

Rows in bold miss their limit and stand in `signoff/pending`, as does every part not built yet
(layout, model, self-test, flow, datasheet). The figures at ss_cold and ff_hot of rows held only at
tt are printed for reference.

## Tools and set-up

The project needs the `signoff` command, which is the project's sign-off: only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. It also needs ngspice, python3, make and patch, and the SKY130 kit in `$PDK_ROOT`.

On a fresh machine, two commands do all of it:

    make osc        # the oscillator at tt, from power-down at M = 2 and M = 16, printing its periods
    .ci/run         # installs what is missing, checks the tools, then runs `make test`

`make test` runs the project's own tests (`tests/`, netlist rules, the generated netlist, the
stability deck against cmult, the planted faults) and then `signoff run signoff/gatmo.toml`, whole.
`make BENCH` runs one bench at tt (osc, zin, reversal, comparator, stability, startup, pd, tempco,
codes) and `make clean` removes `build/`.

Run times at tt on one ngspice thread: osc 55 s, codes 74 s, tempco 49 s, pd 18 s, stability 12 s,
comparator 9 s, zin 6 s, reversal 6 s, startup 3 s. The ten-seed osc run took 2 min 9 s on
eight cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; out_mirror.spice is written by out_mirror.py |
| benches/ | ngspice decks, one a bench |
| signoff/ | gatmo.toml, the locked limits and the pending list |
| tests/ | the project's own tests, planted faults in tests/faults/ |
| doc/ | design_review.rst and failures.md |
