# Release 1 results

These figures come from one build and sign-off run at commit d0f75d2 on this machine (ngspice 45, sky130A with `libs.tech/combined`):

    make models
    signoff run signoff/wavestc.toml --only spec
    python3 -m wavestc results

A ratio is |t_model - t_transistor| / max(0.05·|t_transistor|, 2 ps), so 1 is the bound. Each figure is the worst over the six replay loads (two resistors, two rc loads, two lines) of every arc and edge that is not left out. The settling error is the largest distance of the two-pair Ku and Kd from 0 or 1 over the lead-in and the last tenth of the table, with the limit 0.02. C_comp is fitted on the light fixture (30 R_fix to VDD/2).

## Released arcs

| Cell | Corner | two_pair_delay_ratio | two_pair_slew_ratio | two_pair_settling | Left out |
|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.61 | 0.91 | 0.0017 | none |
| buf_8 | ss_100C_1v60 | 0.60 | 0.26 | 0.0015 | A fall |
| buf_8 | ff_n40C_1v95 | 0.87 | 0.17 | 0.0025 | A fall |
| buf_8 | tt_n40C_1v80 | none judged | none judged | none judged | A fall, A rise |
| buf_8 | tt_125C_1v80 | 0.65 | 0.53 | 0.0022 | none |
| nor2_8 | tt_025C_1v80 | 0.22 | 0.12 | 0.0073 | A fall, A rise, B rise |
| nor2_8 | ss_100C_1v60 | 0.50 | 1.00 | 0.0061 | A rise, B rise |
| nor2_8 | ff_n40C_1v95 | 0.18 | 0.43 | 0.0006 | A fall, A rise, B rise |
| nor2_8 | tt_n40C_1v80 | 0.82 | 0.75 | 0.0019 | A rise, B rise |
| nor2_8 | tt_125C_1v80 | 0.21 | 0.16 | 0.0063 | A fall, A rise, B rise |

The arc swing of both cells is at least 99.99 percent of VDD at every corner.

buf_8 keeps both edges at tt_025C_1v80 and tt_125C_1v80 and its rising edge at ss_100C_1v60 and ff_n40C_1v95. At tt_n40C_1v80 both edges miss, so buf_8 is left out whole there and its two-pair rows stand in `signoff/pending`. nor2_8 keeps its B fall at every corner and its A fall at ss_100C_1v60 and tt_n40C_1v80. Three released figures sit close to the bound: nor2_8 A fall at ss_100C_1v60 (slew 0.996), buf_8 at tt_025C_1v80 (slew 0.91) and buf_8 at ff_n40C_1v95 (delay 0.87).

## Every edge

| Cell | Arc | Edge | Corner | Worst delay ratio (load) | Worst slew ratio (load) |
|---|---|---|---|---|---|
| buf_8 | A | fall | ff_n40C_1v95 | 0.14 (rc_10_0p25) | 1.02 (resistor_4) |
| buf_8 | A | fall | ss_100C_1v60 | 0.18 (resistor_4) | 1.03 (resistor_10) |
| buf_8 | A | fall | tt_025C_1v80 | 0.12 (resistor_4) | 0.91 (resistor_10) |
| buf_8 | A | fall | tt_125C_1v80 | 0.09 (resistor_4) | 0.53 (resistor_4) |
| buf_8 | A | fall | tt_n40C_1v80 | 0.12 (rc_10_0p25) | 1.66 (resistor_4) |
| buf_8 | A | rise | ff_n40C_1v95 | 0.87 (resistor_4) | 0.17 (resistor_10) |
| buf_8 | A | rise | ss_100C_1v60 | 0.60 (resistor_4) | 0.26 (resistor_4) |
| buf_8 | A | rise | tt_025C_1v80 | 0.61 (resistor_4) | 0.16 (resistor_4) |
| buf_8 | A | rise | tt_125C_1v80 | 0.65 (resistor_4) | 0.39 (resistor_4) |
| buf_8 | A | rise | tt_n40C_1v80 | 1.64 (line_z1) | 0.36 (resistor_10) |
| nor2_8 | A | fall | ff_n40C_1v95 | 1.20 (resistor_10) | 0.59 (rc_10_0p25) |
| nor2_8 | A | fall | ss_100C_1v60 | 0.47 (resistor_10) | 1.00 (resistor_4) |
| nor2_8 | A | fall | tt_025C_1v80 | 0.92 (resistor_10) | 1.04 (resistor_4) |
| nor2_8 | A | fall | tt_125C_1v80 | 1.06 (resistor_10) | 1.36 (resistor_4) |
| nor2_8 | A | fall | tt_n40C_1v80 | 0.82 (resistor_10) | 0.75 (resistor_4) |
| nor2_8 | A | rise | ff_n40C_1v95 | 2.05 (resistor_4) | 8.60 (line_z3) |
| nor2_8 | A | rise | ss_100C_1v60 | 1.46 (resistor_4) | 1.48 (resistor_4) |
| nor2_8 | A | rise | tt_025C_1v80 | 1.70 (resistor_4) | 1.69 (resistor_4) |
| nor2_8 | A | rise | tt_125C_1v80 | 2.27 (resistor_4) | 1.96 (resistor_4) |
| nor2_8 | A | rise | tt_n40C_1v80 | 1.38 (resistor_4) | 1.39 (resistor_4) |
| nor2_8 | B | fall | ff_n40C_1v95 | 0.18 (resistor_10) | 0.43 (resistor_4) |
| nor2_8 | B | fall | ss_100C_1v60 | 0.50 (resistor_4) | 0.30 (line_z1) |
| nor2_8 | B | fall | tt_025C_1v80 | 0.22 (line_z1) | 0.12 (resistor_10) |
| nor2_8 | B | fall | tt_125C_1v80 | 0.21 (line_z1) | 0.16 (resistor_4) |
| nor2_8 | B | fall | tt_n40C_1v80 | 0.21 (line_z1) | 0.16 (resistor_4) |
| nor2_8 | B | rise | ff_n40C_1v95 | 1.36 (resistor_4) | 1.90 (resistor_4) |
| nor2_8 | B | rise | ss_100C_1v60 | 1.89 (resistor_4) | 1.76 (resistor_4) |
| nor2_8 | B | rise | tt_025C_1v80 | 1.81 (resistor_4) | 2.05 (resistor_4) |
| nor2_8 | B | rise | tt_125C_1v80 | 1.93 (resistor_4) | 2.58 (resistor_4) |
| nor2_8 | B | rise | tt_n40C_1v80 | 1.75 (resistor_4) | 1.43 (resistor_4) |

Every miss is on the lightest loads, the 4 and 10 R_weak resistors and the low-Z0 line, where the output edge of the transistor cell is 10 to 30 ps long and the bound is the 2 ps floor or little more. The rc loads, whose edges are set by the load, stay within the bound everywhere. The nor2_8 rising edges, which pull up through the series p-stack, miss at every corner, and the model is late on them. A replay of buf_8 at tt_125C_1v80 with reltol 1e-4 and a 0.25 ps step gave the same ratios to 0.01 as the bench (commit 26c2947), so the misses are the model's, not the simulator's.

## C_comp

Three choices of C_comp on buf_8 at tt_025C_1v80, each with the worst ratios over the six loads:

| C_comp | Value | A rise delay, slew ratio | A fall delay, slew ratio | Run |
|---|---|---|---|---|
| AC mean, Im(Y)/ω with the output high and low | 7.62 fF (10.14 low, 5.10 high) | 1.30, 1.70 | 0.71, 0.30 | commit 26c2947, `make models`, `signoff run` |
| fitted on R_fix to VDD/2 | 17.34 fF | 3.02, 6.52 | 1.92, 3.02 | commit 1784997, below |
| fitted on 30 R_fix to VDD/2 (Release 1) | 4.58 fF | 0.61, 0.16 | 0.12, 0.91 | commit d0f75d2, above |

The second row came from a build with the fixture of R_fix to VDD/2, which later commits replaced,

    python3 -m wavestc --root build/fitted models --cells buf_8 --corners tt_025C_1v80 --c-comp fitted
    python3 -m wavestc --root build/fitted --pending tests/cases/pending/clean replay buf_8

with the `SIGNOFF_*` variables set in the shell to the tt_025C_1v80 header and netlist that signoff had written. That fixture is as heavy as the two fit fixtures, so its fit follows the model's own residual. In a probe outside the project, which CI doesn't rerun, its RMS waveform error moved only from 8 to 7 mV between 1 and 16 fF. The light fixture's edge is set by the pin capacitance, and its fit lands on a value between the AC high and low states.

Fitted values over the corners (commit d0f75d2, `build/characterise.log`):

| Cell and arc | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_n40C_1v80 | tt_125C_1v80 |
|---|---|---|---|---|---|
| buf_8 A | 4.58 fF | 4.72 fF | 4.66 fF | 4.92 fF | 4.25 fF |
| nor2_8 A | 7.86 fF | 8.04 fF | 7.44 fF | 7.23 fF | 8.82 fF |
| nor2_8 B | 6.02 fF | 7.26 fF | 5.31 fF | 6.13 fF | 6.05 fF |
