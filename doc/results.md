# Release 1 results

These figures come from one build and sign-off run at commit 49f4e93 on this machine (ngspice 45, sky130A with `libs.tech/combined`):

    make models
    signoff run signoff/wavestc.toml --only spec
    python3 -m wavestc results

A ratio is |t_model - t_transistor| / max(0.05·|t_transistor|, 2 ps), so 1 is the bound. Each figure is the worst over the six replay loads (two resistors, two rc loads, two lines) of every arc and edge that is not left out. The settling error is the largest distance of the two-pair Ku and Kd from 0 or 1 over the lead-in and the last tenth of the table, with the limit 0.02. C_comp is fitted on the light fixture (30 R_weak to VDD/2).

## Released arcs

| Cell | Corner | two_pair_delay_ratio | two_pair_slew_ratio | two_pair_settling | Left out |
|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.62 | 0.90 | 0.0017 | none |
| buf_8 | ss_100C_1v60 | 0.60 | 0.26 | 0.0015 | A fall |
| buf_8 | ff_n40C_1v95 | 0.88 | 0.18 | 0.0025 | A fall |
| buf_8 | tt_n40C_1v80 | 0.64 | 0.35 | 0.0028 | A fall |
| buf_8 | tt_125C_1v80 | 0.65 | 0.53 | 0.0022 | none |
| nor2_8 | tt_025C_1v80 | 0.28 | 0.08 | 0.0073 | A fall, A rise, B rise |
| nor2_8 | ss_100C_1v60 | 0.57 | 0.30 | 0.0061 | A fall, A rise, B rise |
| nor2_8 | ff_n40C_1v95 | 0.13 | 0.36 | 0.0006 | A fall, A rise, B rise |
| nor2_8 | tt_n40C_1v80 | 0.70 | 0.84 | 0.0019 | A rise, B rise |
| nor2_8 | tt_125C_1v80 | 0.28 | 0.26 | 0.0063 | A fall, A rise, B rise |

The arc swing of both cells is at least 99.99 percent of VDD at every corner.

buf_8 keeps its rising edge at every corner and its falling edge at tt_025C_1v80 and tt_125C_1v80. nor2_8 keeps its B fall at every corner and its A fall at tt_n40C_1v80. Every built cell therefore has a released edge at every corner, and no two-pair row stands in `signoff/pending`. The closest released figures to the bound are buf_8's slew at tt_025C_1v80 (0.90) and delay at ff_n40C_1v95 (0.88).

## Every edge

| Cell | Arc | Edge | Corner | Worst delay ratio (load) | Worst slew ratio (load) |
|---|---|---|---|---|---|
| buf_8 | A | fall | ff_n40C_1v95 | 0.14 (rc_10_0p25) | 1.02 (resistor_4) |
| buf_8 | A | fall | ss_100C_1v60 | 0.18 (resistor_4) | 1.03 (resistor_10) |
| buf_8 | A | fall | tt_025C_1v80 | 0.13 (resistor_4) | 0.90 (resistor_10) |
| buf_8 | A | fall | tt_125C_1v80 | 0.09 (resistor_4) | 0.53 (resistor_4) |
| buf_8 | A | fall | tt_n40C_1v80 | 0.12 (rc_10_0p25) | 1.67 (resistor_4) |
| buf_8 | A | rise | ff_n40C_1v95 | 0.88 (resistor_4) | 0.18 (resistor_10) |
| buf_8 | A | rise | ss_100C_1v60 | 0.60 (resistor_4) | 0.26 (resistor_4) |
| buf_8 | A | rise | tt_025C_1v80 | 0.62 (resistor_4) | 0.15 (resistor_4) |
| buf_8 | A | rise | tt_125C_1v80 | 0.65 (resistor_4) | 0.39 (resistor_4) |
| buf_8 | A | rise | tt_n40C_1v80 | 0.64 (resistor_4) | 0.35 (resistor_10) |
| nor2_8 | A | fall | ff_n40C_1v95 | 1.11 (resistor_10) | 0.62 (resistor_4) |
| nor2_8 | A | fall | ss_100C_1v60 | 0.38 (resistor_10) | 1.06 (resistor_4) |
| nor2_8 | A | fall | tt_025C_1v80 | 0.84 (resistor_10) | 1.10 (resistor_4) |
| nor2_8 | A | fall | tt_125C_1v80 | 1.01 (resistor_10) | 1.40 (resistor_4) |
| nor2_8 | A | fall | tt_n40C_1v80 | 0.70 (resistor_10) | 0.84 (resistor_4) |
| nor2_8 | A | rise | ff_n40C_1v95 | 2.19 (resistor_4) | 8.88 (line_z3) |
| nor2_8 | A | rise | ss_100C_1v60 | 1.58 (resistor_4) | 1.07 (resistor_4) |
| nor2_8 | A | rise | tt_025C_1v80 | 1.80 (resistor_4) | 1.44 (resistor_4) |
| nor2_8 | A | rise | tt_125C_1v80 | 2.32 (resistor_4) | 1.83 (resistor_4) |
| nor2_8 | A | rise | tt_n40C_1v80 | 1.54 (resistor_4) | 0.97 (resistor_4) |
| nor2_8 | B | fall | ff_n40C_1v95 | 0.13 (line_z3) | 0.36 (resistor_4) |
| nor2_8 | B | fall | ss_100C_1v60 | 0.57 (resistor_4) | 0.30 (line_z1) |
| nor2_8 | B | fall | tt_025C_1v80 | 0.28 (resistor_10) | 0.08 (line_z3) |
| nor2_8 | B | fall | tt_125C_1v80 | 0.28 (resistor_4) | 0.26 (resistor_4) |
| nor2_8 | B | fall | tt_n40C_1v80 | 0.21 (line_z1) | 0.08 (resistor_4) |
| nor2_8 | B | rise | ff_n40C_1v95 | 1.52 (resistor_4) | 1.79 (resistor_4) |
| nor2_8 | B | rise | ss_100C_1v60 | 2.02 (resistor_4) | 2.11 (line_z3) |
| nor2_8 | B | rise | tt_025C_1v80 | 2.15 (resistor_4) | 1.68 (resistor_4) |
| nor2_8 | B | rise | tt_125C_1v80 | 2.12 (resistor_4) | 2.41 (resistor_4) |
| nor2_8 | B | rise | tt_n40C_1v80 | 1.91 (resistor_4) | 1.16 (resistor_4) |

Every miss is on the lightest loads, the 4 and 10 R_weak resistors and the low-Z0 line, where the output edge of the transistor cell is 10 to 30 ps long and the bound is the 2 ps floor or little more. The rc loads, whose edges are set by the load, stay below 0.61 everywhere. The nor2_8 rising edges, which pull up through the series p-stack, miss at every corner, with the model late. A replay of buf_8 at tt_125C_1v80 with reltol 1e-4 and a 0.25 ps step gave the same ratios to 0.01 as the bench (commit 26c2947), so the misses are the model's, not the simulator's.

## C_comp

Four choices of C_comp on buf_8 at tt_025C_1v80, each with the worst ratios over the six loads:

| C_comp | Value | A rise delay, slew ratio | A fall delay, slew ratio | Run |
|---|---|---|---|---|
| AC mean, Im(Y)/ω with the output high and low | 7.62 fF (10.14 low, 5.10 high) | 1.30, 1.70 | 0.71, 0.30 | commit 26c2947, `make models`, `signoff run` |
| fitted on R_fix to VDD/2 | 17.34 fF | 3.02, 6.52 | 1.92, 3.02 | commit 1784997, below |
| fitted on 30 R_fix to VDD/2 | 4.58 fF | 0.61, 0.16 | 0.12, 0.91 | commit d0f75d2, as above |
| fitted on 30 R_weak to VDD/2 (Release 1) | 4.59 fF | 0.62, 0.15 | 0.13, 0.90 | commit 49f4e93, as above |

We moved away from the AC mean after seeing its replay results here, and the design note says so. The second row came from a build with the fixture of R_fix to VDD/2, which later commits replaced,

    python3 -m wavestc --root build/fitted models --cells buf_8 --corners tt_025C_1v80 --c-comp fitted
    python3 -m wavestc --root build/fitted --pending tests/cases/pending/clean replay buf_8

with the `SIGNOFF_*` variables set in the shell to the tt_025C_1v80 header and netlist that signoff had written. That fixture is as heavy as the two fit fixtures, so its fit follows the model's own residual. In a probe outside the project, which CI doesn't rerun, its RMS waveform error moved only from 8 to 7 mV between 1 and 16 fF. The light fixture's edge is set by the pin capacitance, and its fit lands between the AC high and low states.

Fitted values over the corners (commit 49f4e93, `build/characterise.log`):

| Cell and arc | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_n40C_1v80 | tt_125C_1v80 |
|---|---|---|---|---|---|
| buf_8 A | 4.59 fF | 4.72 fF | 4.67 fF | 4.90 fF | 4.26 fF |
| nor2_8 A | 8.10 fF | 8.29 fF | 7.71 fF | 7.58 fF | 8.96 fF |
| nor2_8 B | 6.51 fF | 7.50 fF | 5.52 fF | 6.41 fF | 6.35 fF |
