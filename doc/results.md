# Release 1 results

These figures come from one full build and sign-off at commit 26c2947 on this machine (ngspice 45, sky130A with `libs.tech/combined`):

    make models
    signoff run signoff/wavestc.toml
    python3 -m wavestc results

A ratio is |t_model - t_transistor| / max(0.05·|t_transistor|, 2 ps), so 1 is the bound. Each figure is the worst over the six replay loads (two resistors, two rc loads, two lines) of every arc and edge that is not left out. The settling error is the largest distance of the two-pair Ku and Kd from 0 or 1 over the lead-in and the last tenth of the table, with the limit 0.02.

## Released arcs

| Cell | Corner | two_pair_delay_ratio | two_pair_slew_ratio | two_pair_settling | Left out |
|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.71 | 0.30 | 0.0017 | A rise |
| buf_8 | ss_100C_1v60 | 0.79 | 0.70 | 0.0015 | A rise |
| buf_8 | ff_n40C_1v95 | 0.59 | 0.42 | 0.0025 | A rise |
| buf_8 | tt_n40C_1v80 | 0.62 | 0.73 | 0.0028 | A rise |
| buf_8 | tt_125C_1v80 | none judged | none judged | none judged | A fall, A rise |
| nor2_8 | tt_025C_1v80 | 0.29 | 0.08 | 0.0073 | A fall, A rise, B rise |
| nor2_8 | ss_100C_1v60 | 0.34 | 0.28 | 0.0061 | A fall, A rise, B rise |
| nor2_8 | ff_n40C_1v95 | 0.16 | 0.18 | 0.0006 | A fall, A rise, B rise |
| nor2_8 | tt_n40C_1v80 | 0.58 | 0.92 | 0.0019 | A rise, B rise |
| nor2_8 | tt_125C_1v80 | 0.43 | 0.41 | 0.0063 | A fall, A rise, B rise |

The arc swing of both cells is at least 99.99 percent of VDD at every corner.

buf_8 falls within the bound at four corners and rises within it at none. At tt_125C_1v80 both edges miss, so buf_8 is left out whole there and its two-pair rows stand in `signoff/pending`. nor2_8 keeps its B fall at every corner and its A fall at tt_n40C_1v80 only.

## Every edge

| Cell | Arc | Edge | Corner | Worst delay ratio (load) | Worst slew ratio (load) |
|---|---|---|---|---|---|
| buf_8 | A | fall | ff_n40C_1v95 | 0.59 (resistor_4) | 0.42 (line_z3) |
| buf_8 | A | fall | ss_100C_1v60 | 0.79 (resistor_4) | 0.70 (resistor_10) |
| buf_8 | A | fall | tt_025C_1v80 | 0.71 (resistor_4) | 0.30 (resistor_4) |
| buf_8 | A | fall | tt_125C_1v80 | 0.67 (resistor_4) | 1.54 (resistor_4) |
| buf_8 | A | fall | tt_n40C_1v80 | 0.62 (resistor_4) | 0.73 (resistor_4) |
| buf_8 | A | rise | ff_n40C_1v95 | 1.61 (resistor_4) | 1.42 (resistor_10) |
| buf_8 | A | rise | ss_100C_1v60 | 1.37 (resistor_4) | 2.42 (resistor_10) |
| buf_8 | A | rise | tt_025C_1v80 | 1.30 (resistor_4) | 1.70 (resistor_10) |
| buf_8 | A | rise | tt_125C_1v80 | 1.31 (resistor_4) | 1.37 (resistor_10) |
| buf_8 | A | rise | tt_n40C_1v80 | 2.21 (line_z1) | 2.07 (resistor_10) |
| nor2_8 | A | fall | ff_n40C_1v95 | 0.57 (line_z3) | 1.11 (resistor_4) |
| nor2_8 | A | fall | ss_100C_1v60 | 0.30 (resistor_4) | 1.42 (resistor_4) |
| nor2_8 | A | fall | tt_025C_1v80 | 0.36 (line_z3) | 1.54 (resistor_4) |
| nor2_8 | A | fall | tt_125C_1v80 | 0.22 (line_z3) | 2.28 (resistor_4) |
| nor2_8 | A | fall | tt_n40C_1v80 | 0.58 (resistor_10) | 0.92 (resistor_4) |
| nor2_8 | A | rise | ff_n40C_1v95 | 3.20 (resistor_4) | 11.06 (line_z3) |
| nor2_8 | A | rise | ss_100C_1v60 | 2.35 (resistor_4) | 2.34 (resistor_10) |
| nor2_8 | A | rise | tt_025C_1v80 | 2.58 (resistor_4) | 5.41 (line_z3) |
| nor2_8 | A | rise | tt_125C_1v80 | 3.73 (resistor_4) | 2.94 (line_z3) |
| nor2_8 | A | rise | tt_n40C_1v80 | 1.72 (resistor_4) | 0.62 (line_z3) |
| nor2_8 | B | fall | ff_n40C_1v95 | 0.16 (resistor_10) | 0.18 (line_z1) |
| nor2_8 | B | fall | ss_100C_1v60 | 0.34 (resistor_4) | 0.28 (line_z1) |
| nor2_8 | B | fall | tt_025C_1v80 | 0.29 (resistor_10) | 0.08 (line_z3) |
| nor2_8 | B | fall | tt_125C_1v80 | 0.43 (resistor_4) | 0.41 (resistor_4) |
| nor2_8 | B | fall | tt_n40C_1v80 | 0.21 (line_z1) | 0.07 (resistor_4) |
| nor2_8 | B | rise | ff_n40C_1v95 | 2.07 (resistor_4) | 1.40 (resistor_4) |
| nor2_8 | B | rise | ss_100C_1v60 | 1.59 (resistor_4) | 2.46 (resistor_4) |
| nor2_8 | B | rise | tt_025C_1v80 | 2.16 (resistor_4) | 1.66 (resistor_4) |
| nor2_8 | B | rise | tt_125C_1v80 | 2.42 (resistor_4) | 2.12 (resistor_4) |
| nor2_8 | B | rise | tt_n40C_1v80 | 1.91 (resistor_4) | 1.16 (resistor_4) |

Every miss is on the lightest loads, the 4 and 10 R_weak resistors and the low-Z0 line, where the output edge of the transistor cell is 10 to 30 ps long and the bound is the 2 ps floor or little more. The rc loads, whose edges are set by the load, stay below 0.6 everywhere. The model is late on the misses (for buf_8 A rise at tt, 57.9 ps against 54.3 ps into 4 R_weak), which points at the separable form Ku(t)·Ipu(V) rather than at the numerics: a replay of buf_8 at tt_125C_1v80 with reltol 1e-4 and a 0.25 ps step gave the same ratios to 0.01.

## C_comp by AC and by the third fixture

The plan writes the AC value of C_comp, the mean of Im(Y)/ω with the output high and low, and computes a second value for which the two-pair solution best reproduces the third fixture (R_fix to VDD/2) in a least-squares sense. On buf_8 at tt_025C_1v80 the two disagree by more than a factor of two, and the replay is worse with the fitted one on both edges.

| C_comp | Value | A rise delay, slew ratio | A fall delay, slew ratio |
|---|---|---|---|
| AC (written in Release 1) | 7.62 fF (10.14 low, 5.10 high) | 1.30, 1.70 | 0.71, 0.30 |
| fitted on the third fixture | 17.34 fF | 3.02, 6.52 | 1.92, 3.02 |

The fitted row was made at commit 1784997 with

    python3 -m wavestc --root build/fitted models --cells buf_8 --corners tt_025C_1v80 --c-comp fitted
    python3 -m wavestc --root build/fitted --pending tests/cases/pending/clean replay buf_8

with the `SIGNOFF_*` variables set in the shell to the tt_025C_1v80 header and netlist that signoff had written. The fit can't pin the capacitance that the light loads need, because the third fixture's waveform error barely depends on it. In a probe outside the project, which CI doesn't rerun, that RMS error moved only from 8 to 7 mV between 1 and 16 fF. Release 1 keeps the AC value, and the Release 2 study takes up the comparison at every corner.
