# Results

Every table here comes from a run of the full configuration at commit b00e455, on a clean clone laid out as CI lays it, on this machine (ngspice 45, sky130A with the section files of `libs.tech/combined/sky130.lib.spice` included directly), pinned to six cores:

    git clone ... main && cp -r shared . && cd main
    taskset -c 2-7 make models && taskset -c 2-7 make signoff && taskset -c 2-7 make left-out
    python3 -m wavestc results

It ended SIGNOFF OPEN with 66 of 84 spec items passing, every failed item on the list, the three faults caught and all 24 one-pair stretch rows printed, in 10 min 17 s. Its list check found 160 edges and 0 problems. The run before it, at commit 1c29485, had the same code with the list as it stood before. It failed `a21oi_4_two_pair_slew_ss_100C_1v60` at 1.2662, and its list check found six problems, that edge and five one-pair edges that now miss on the light rc loads. The rows were written from its records with `python3 -m wavestc left-out --rows 1c29485` and committed as b00e455. The tables are printed by `python3 -m wavestc results`, which reads the bench records under `build/replay/`, the build's indexes and the pending list.

A ratio is |t_model - t_transistor| / max(0.05·|t_transistor|, 2 ps), so 1 is the bound. Each figure is the worst over the eight replay loads (two resistors, four rc loads, two lines) of every arc and edge that is not left out. The settling error is the largest distance of the two-pair Ku and Kd from 0 or 1 over the lead-in and the last tenth of the table, with the limit 0.02, taken over every arc and edge, left-out ones included. C_comp is fitted on the light fixture (30 R_weak to VDD/2). Against the run of commit 10ae6f4, which had only the rc loads of 0.25 and 1 max_capacitance, a21oi_4 A1 fall at ss_100C_1v60 is left out, and the light rc loads raised seven released figures, the most a21oi_4's delay at ff_n40C_1v95 (0.44 to 0.73). Every other released edge and figure is the same.

## Released arcs

| Cell | Corner | two_pair_delay_ratio | two_pair_slew_ratio | two_pair_settling | Released edges | Left out |
|---|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.62 | 0.91 | 0.0017 | A fall, A rise | 0 of 2 |
| buf_8 | ss_100C_1v60 | 0.60 | 0.43 | 0.0015 | A rise | 1 of 2 |
| buf_8 | ff_n40C_1v95 | 0.88 | 0.23 | 0.0025 | A rise | 1 of 2 |
| buf_8 | tt_n40C_1v80 | 0.64 | 0.35 | 0.0028 | A rise | 1 of 2 |
| buf_8 | tt_125C_1v80 | 0.65 | 0.58 | 0.0022 | A fall, A rise | 0 of 2 |
| nor2_8 | tt_025C_1v80 | 0.28 | 0.28 | 0.0073 | B fall | 3 of 4 |
| nor2_8 | ss_100C_1v60 | 0.56 | 0.36 | 0.0061 | B fall | 3 of 4 |
| nor2_8 | ff_n40C_1v95 | 0.11 | 0.37 | 0.0006 | B fall | 3 of 4 |
| nor2_8 | tt_n40C_1v80 | 0.70 | 0.84 | 0.0019 | A fall, B fall | 2 of 4 |
| nor2_8 | tt_125C_1v80 | 0.28 | 0.24 | 0.0063 | B fall | 3 of 4 |
| clkbuf_4 | tt_025C_1v80 | 0.59 | 0.93 | 0.0034 | A fall, A rise | 0 of 2 |
| clkbuf_4 | ss_100C_1v60 | none judged | none judged | 0.0038 | none | 2 of 2 |
| clkbuf_4 | ff_n40C_1v95 | 0.70 | 0.96 | 0.0018 | A fall, A rise | 0 of 2 |
| clkbuf_4 | tt_n40C_1v80 | none judged | none judged | 0.0019 | none | 2 of 2 |
| clkbuf_4 | tt_125C_1v80 | 0.54 | 0.48 | 0.0009 | A rise | 1 of 2 |
| a21oi_4 | tt_025C_1v80 | 0.51 | 0.70 | 0.0073 | A2 rise, B1_A1_0_A2_0 fall, B1_A1_0_A2_1 fall | 7 of 10 |
| a21oi_4 | ss_100C_1v60 | 0.77 | 0.98 | 0.0068 | B1_A1_0_A2_0 fall, B1_A1_0_A2_1 fall, B1_A1_1_A2_0 rise | 7 of 10 |
| a21oi_4 | ff_n40C_1v95 | 0.73 | 0.75 | 0.0027 | A2 rise, B1_A1_0_A2_0 fall, B1_A1_0_A2_1 fall, B1_A1_1_A2_0 rise | 6 of 10 |
| a21oi_4 | tt_n40C_1v80 | 0.40 | 0.31 | 0.0078 | B1_A1_0_A2_0 fall, B1_A1_0_A2_1 fall | 8 of 10 |
| a21oi_4 | tt_125C_1v80 | 0.69 | 0.73 | 0.0065 | A2 rise, B1_A1_0_A2_0 fall, B1_A1_0_A2_1 fall, B1_A1_1_A2_0 rise | 6 of 10 |
| mux2i_2 | tt_025C_1v80 | 0.32 | 0.67 | 0.0053 | S_A0_0_A1_1 rise, S_A0_1_A1_0 rise | 10 of 12 |
| mux2i_2 | ss_100C_1v60 | 0.35 | 0.91 | 0.0090 | S_A0_0_A1_1 rise, S_A0_1_A1_0 rise | 10 of 12 |
| mux2i_2 | ff_n40C_1v95 | 0.37 | 0.45 | 0.0025 | S_A0_0_A1_1 rise, S_A0_1_A1_0 rise | 10 of 12 |
| mux2i_2 | tt_n40C_1v80 | none judged | none judged | 0.0110 | none | 12 of 12 |
| mux2i_2 | tt_125C_1v80 | 0.31 | 0.39 | 0.0025 | S_A0_0_A1_1 rise, S_A0_1_A1_0 rise | 10 of 12 |
| inv_2 | tt_025C_1v80 | 0.23 | 0.32 | 0.0017 | A fall | 1 of 2 |
| inv_2 | ss_100C_1v60 | 0.35 | 0.51 | 0.0014 | A fall | 1 of 2 |
| inv_2 | ff_n40C_1v95 | 0.89 | 0.51 | 0.0025 | A fall, A rise | 0 of 2 |
| inv_2 | tt_n40C_1v80 | 0.18 | 0.65 | 0.0028 | A fall | 1 of 2 |
| inv_2 | tt_125C_1v80 | 0.35 | 0.84 | 0.0024 | A fall | 1 of 2 |

The least arc swing over the corners is 100.0000 percent of VDD on buf_8, clkbuf_4 and inv_2, 99.9965 on nor2_8, 99.9885 on a21oi_4 and 99.9882 on mux2i_2.

Of the 160 edges (16 arcs, two edges, five corners), 48 are released, 42 of the 150 of the five cells of Release 1 and 6 of inv_2's 10. buf_8 and nor2_8 keep the edges of the commit c0bf4bf run, with the same ratios. clkbuf_4 keeps both edges at tt_025C_1v80 and ff_n40C_1v95 and its rise at tt_125C_1v80, and loses both at ss_100C_1v60 and tt_n40C_1v80, on slew (2.20 and 1.81 on resistor_4). a21oi_4 keeps the falling edges of B1 with A1=0 at every corner and up to two other edges. Its A1 fall misses at every corner, at ss_100C_1v60 on slew on rc_10_0p1 alone (1.27). mux2i_2 keeps only the rising edges of S, and none at tt_n40C_1v80.

inv_2 keeps its falling edge at every corner and its rising edge at ff_n40C_1v95 alone, so its two-pair rows gate at every corner. Its rising edge misses on delay on resistor_4, where the edge is short enough for the 2 ps floor to set the bound. At tt_025C_1v80 the transistor output crosses 50 percent 21.05 ps after the input and the model 23.18 ps after it (ratio 1.07), and at ss_100C_1v60 27.58 and 30.35 ps (1.38). The model is late by about 2 ps on both resistor loads at every corner, and its slews are within 0.93 of the bound.

clkbuf_4 at ss_100C_1v60 and tt_n40C_1v80, and mux2i_2 at tt_n40C_1v80, are left out whole, so the two-pair delay and slew rows of those corners stand in `signoff/pending`. The locked specification of 2026-12-21 gives every corner its own two rows, so the rows of the other corners of both cells gate in `signoff`.

Most misses of the new cells are on the light resistive loads, as on nor2_8. mux2i_2 A0 with A1=0 and S=0 is the worst edge: on resistor_4 at tt_025C_1v80 the transistor output rises in 39.7 ps (50 percent) with a 64.3 ps slew, and the model in 51.6 ps with 52.2 ps. With A1=0 the two A1 p-devices join the output to the inner node of the idle branch, a_361_297#, whose charge follows the output with a lag that no single C_comp holds. The fitted C_comp of that arc moves from 3.62 fF at tt_n40C_1v80 to 5.99 fF at tt_125C_1v80, against 3.65 to 4.05 fF for A0 with A1=1. The same edges miss on rc_10_0p05 at every corner (up to 2.34, A1_A0_0_S_1 fall slew at tt_125C_1v80), and on the two heavier rc loads every mux2i_2 edge stays at or below 0.97.

### C_comp of the six cells

Fitted on the light fixture, in fF, from `build/characterise.log` of the commit 4138850 run, and for inv_2 of the commit 04bd11d run:

| Cell | Arc | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_n40C_1v80 | tt_125C_1v80 |
|---|---|---|---|---|---|---|
| buf_8 | A | 4.588 | 4.724 | 4.671 | 4.890 | 4.262 |
| nor2_8 | A | 8.099 | 8.294 | 7.710 | 7.573 | 8.957 |
| nor2_8 | B | 6.507 | 7.506 | 5.517 | 6.408 | 6.342 |
| clkbuf_4 | A | 1.931 | 2.013 | 1.954 | 2.072 | 1.743 |
| a21oi_4 | A1 | 4.210 | 4.293 | 4.014 | 3.845 | 4.883 |
| a21oi_4 | A2 | 6.462 | 6.184 | 6.570 | 6.270 | 6.892 |
| a21oi_4 | B1_A1_0_A2_0 | 2.907 | 3.420 | 2.744 | 2.957 | 3.020 |
| a21oi_4 | B1_A1_0_A2_1 | 3.253 | 3.750 | 2.746 | 3.227 | 3.167 |
| a21oi_4 | B1_A1_1_A2_0 | 6.521 | 6.497 | 6.318 | 6.389 | 6.811 |
| mux2i_2 | A0_A1_0_S_0 | 4.659 | 4.559 | 4.340 | 3.618 | 5.986 |
| mux2i_2 | A0_A1_1_S_0 | 3.777 | 3.716 | 3.675 | 3.648 | 4.048 |
| mux2i_2 | A1_A0_0_S_1 | 4.677 | 4.577 | 4.355 | 3.629 | 6.013 |
| mux2i_2 | A1_A0_1_S_1 | 3.783 | 3.730 | 3.677 | 3.654 | 4.054 |
| mux2i_2 | S_A0_0_A1_1 | 3.728 | 3.595 | 3.752 | 3.626 | 3.930 |
| mux2i_2 | S_A0_1_A1_0 | 3.737 | 3.595 | 3.795 | 3.636 | 3.951 |
| inv_2 | A | 0.907 | 0.993 | 0.867 | 0.938 | 0.859 |

buf_8 and nor2_8 agree with the split build of commit 44fb51e (below) within 0.03 percent.

## Every edge

| Cell | Arc | Edge | Corner | Worst delay ratio (load) | Worst slew ratio (load) |
|---|---|---|---|---|---|
| a21oi_4 | A1 | fall | ff_n40C_1v95 | 1.17 (resistor_10) | 1.21 (rc_10_0p1) |
| a21oi_4 | A1 | fall | ss_100C_1v60 | 0.36 (rc_10_0p05) | 1.27 (rc_10_0p1) |
| a21oi_4 | A1 | fall | tt_025C_1v80 | 0.83 (resistor_10) | 1.37 (resistor_4) |
| a21oi_4 | A1 | fall | tt_125C_1v80 | 0.95 (resistor_10) | 1.39 (resistor_4) |
| a21oi_4 | A1 | fall | tt_n40C_1v80 | 0.71 (resistor_10) | 1.20 (rc_10_0p1) |
| a21oi_4 | A1 | rise | ff_n40C_1v95 | 2.14 (resistor_4) | 1.47 (resistor_4) |
| a21oi_4 | A1 | rise | ss_100C_1v60 | 1.57 (resistor_4) | 0.98 (resistor_4) |
| a21oi_4 | A1 | rise | tt_025C_1v80 | 1.73 (resistor_4) | 1.35 (resistor_4) |
| a21oi_4 | A1 | rise | tt_125C_1v80 | 2.09 (resistor_4) | 1.61 (resistor_4) |
| a21oi_4 | A1 | rise | tt_n40C_1v80 | 1.53 (resistor_4) | 0.96 (line_z3) |
| a21oi_4 | A2 | fall | ff_n40C_1v95 | 0.55 (resistor_4) | 1.07 (resistor_4) |
| a21oi_4 | A2 | fall | ss_100C_1v60 | 1.02 (resistor_4) | 1.74 (resistor_4) |
| a21oi_4 | A2 | fall | tt_025C_1v80 | 0.77 (resistor_4) | 1.32 (resistor_4) |
| a21oi_4 | A2 | fall | tt_125C_1v80 | 0.40 (resistor_4) | 1.43 (resistor_4) |
| a21oi_4 | A2 | fall | tt_n40C_1v80 | 0.97 (resistor_4) | 1.16 (resistor_4) |
| a21oi_4 | A2 | rise | ff_n40C_1v95 | 0.37 (rc_10_0p05) | 0.41 (resistor_4) |
| a21oi_4 | A2 | rise | ss_100C_1v60 | 0.40 (line_z1) | 1.06 (resistor_4) |
| a21oi_4 | A2 | rise | tt_025C_1v80 | 0.38 (line_z1) | 0.70 (resistor_4) |
| a21oi_4 | A2 | rise | tt_125C_1v80 | 0.45 (resistor_4) | 0.44 (rc_10_0p05) |
| a21oi_4 | A2 | rise | tt_n40C_1v80 | 0.57 (resistor_10) | 1.37 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_0 | fall | ff_n40C_1v95 | 0.12 (resistor_10) | 0.41 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_0 | fall | ss_100C_1v60 | 0.47 (line_z3) | 0.30 (line_z3) |
| a21oi_4 | B1_A1_0_A2_0 | fall | tt_025C_1v80 | 0.18 (line_z3) | 0.18 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_0 | fall | tt_125C_1v80 | 0.27 (line_z3) | 0.35 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_0 | fall | tt_n40C_1v80 | 0.19 (line_z3) | 0.27 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_0 | rise | ff_n40C_1v95 | 1.10 (resistor_4) | 1.00 (rc_10_0p05) |
| a21oi_4 | B1_A1_0_A2_0 | rise | ss_100C_1v60 | 1.68 (resistor_4) | 1.07 (rc_10_0p05) |
| a21oi_4 | B1_A1_0_A2_0 | rise | tt_025C_1v80 | 1.25 (resistor_4) | 1.26 (rc_10_0p05) |
| a21oi_4 | B1_A1_0_A2_0 | rise | tt_125C_1v80 | 1.48 (resistor_4) | 1.46 (rc_10_0p05) |
| a21oi_4 | B1_A1_0_A2_0 | rise | tt_n40C_1v80 | 1.25 (resistor_4) | 0.96 (rc_10_0p05) |
| a21oi_4 | B1_A1_0_A2_1 | fall | ff_n40C_1v95 | 0.11 (resistor_10) | 0.39 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_1 | fall | ss_100C_1v60 | 0.64 (line_z3) | 0.39 (line_z3) |
| a21oi_4 | B1_A1_0_A2_1 | fall | tt_025C_1v80 | 0.51 (line_z3) | 0.25 (line_z3) |
| a21oi_4 | B1_A1_0_A2_1 | fall | tt_125C_1v80 | 0.43 (line_z3) | 0.23 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_1 | fall | tt_n40C_1v80 | 0.40 (line_z3) | 0.31 (line_z3) |
| a21oi_4 | B1_A1_0_A2_1 | rise | ff_n40C_1v95 | 1.47 (resistor_4) | 1.80 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_1 | rise | ss_100C_1v60 | 2.04 (resistor_4) | 1.42 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_1 | rise | tt_025C_1v80 | 2.09 (resistor_4) | 1.70 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_1 | rise | tt_125C_1v80 | 2.08 (resistor_4) | 2.45 (resistor_4) |
| a21oi_4 | B1_A1_0_A2_1 | rise | tt_n40C_1v80 | 1.92 (resistor_4) | 1.13 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | fall | ff_n40C_1v95 | 1.42 (resistor_10) | 2.04 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | fall | ss_100C_1v60 | 1.55 (resistor_4) | 1.84 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | fall | tt_025C_1v80 | 1.60 (resistor_10) | 2.03 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | fall | tt_125C_1v80 | 1.71 (resistor_10) | 2.15 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | fall | tt_n40C_1v80 | 1.52 (resistor_10) | 1.82 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | rise | ff_n40C_1v95 | 0.73 (rc_10_0p05) | 0.75 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | rise | ss_100C_1v60 | 0.77 (rc_10_0p1) | 0.98 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | rise | tt_025C_1v80 | 0.77 (rc_10_0p05) | 1.10 (resistor_4) |
| a21oi_4 | B1_A1_1_A2_0 | rise | tt_125C_1v80 | 0.69 (resistor_4) | 0.73 (rc_10_0p05) |
| a21oi_4 | B1_A1_1_A2_0 | rise | tt_n40C_1v80 | 0.93 (rc_10_0p05) | 1.58 (resistor_4) |
| buf_8 | A | fall | ff_n40C_1v95 | 0.40 (rc_10_0p05) | 1.04 (resistor_4) |
| buf_8 | A | fall | ss_100C_1v60 | 0.22 (rc_10_0p05) | 1.04 (resistor_10) |
| buf_8 | A | fall | tt_025C_1v80 | 0.27 (rc_10_0p05) | 0.91 (resistor_10) |
| buf_8 | A | fall | tt_125C_1v80 | 0.18 (rc_10_0p05) | 0.58 (line_z3) |
| buf_8 | A | fall | tt_n40C_1v80 | 0.35 (rc_10_0p05) | 1.69 (resistor_4) |
| buf_8 | A | rise | ff_n40C_1v95 | 0.88 (resistor_4) | 0.23 (line_z3) |
| buf_8 | A | rise | ss_100C_1v60 | 0.60 (resistor_4) | 0.43 (line_z3) |
| buf_8 | A | rise | tt_025C_1v80 | 0.62 (resistor_4) | 0.29 (line_z3) |
| buf_8 | A | rise | tt_125C_1v80 | 0.65 (resistor_4) | 0.38 (resistor_4) |
| buf_8 | A | rise | tt_n40C_1v80 | 0.64 (resistor_4) | 0.35 (resistor_10) |
| clkbuf_4 | A | fall | ff_n40C_1v95 | 0.36 (rc_10_0p1) | 0.96 (line_z1) |
| clkbuf_4 | A | fall | ss_100C_1v60 | 0.25 (resistor_4) | 1.16 (line_z1) |
| clkbuf_4 | A | fall | tt_025C_1v80 | 0.23 (rc_10_0p1) | 0.93 (line_z1) |
| clkbuf_4 | A | fall | tt_125C_1v80 | 0.18 (rc_10_0p1) | 1.71 (resistor_4) |
| clkbuf_4 | A | fall | tt_n40C_1v80 | 0.30 (rc_10_0p1) | 1.81 (resistor_4) |
| clkbuf_4 | A | rise | ff_n40C_1v95 | 0.70 (resistor_4) | 0.36 (resistor_4) |
| clkbuf_4 | A | rise | ss_100C_1v60 | 0.63 (resistor_4) | 2.20 (resistor_4) |
| clkbuf_4 | A | rise | tt_025C_1v80 | 0.59 (resistor_4) | 0.91 (resistor_4) |
| clkbuf_4 | A | rise | tt_125C_1v80 | 0.54 (resistor_4) | 0.48 (rc_10_0p05) |
| clkbuf_4 | A | rise | tt_n40C_1v80 | 0.59 (resistor_4) | 1.03 (resistor_4) |
| inv_2 | A | fall | ff_n40C_1v95 | 0.20 (line_z1) | 0.51 (resistor_4) |
| inv_2 | A | fall | ss_100C_1v60 | 0.35 (resistor_4) | 0.51 (line_z3) |
| inv_2 | A | fall | tt_025C_1v80 | 0.23 (resistor_4) | 0.32 (line_z3) |
| inv_2 | A | fall | tt_125C_1v80 | 0.35 (resistor_4) | 0.84 (resistor_4) |
| inv_2 | A | fall | tt_n40C_1v80 | 0.18 (resistor_10) | 0.65 (resistor_4) |
| inv_2 | A | rise | ff_n40C_1v95 | 0.89 (resistor_4) | 0.42 (resistor_4) |
| inv_2 | A | rise | ss_100C_1v60 | 1.38 (resistor_4) | 0.93 (resistor_4) |
| inv_2 | A | rise | tt_025C_1v80 | 1.07 (resistor_4) | 0.33 (resistor_4) |
| inv_2 | A | rise | tt_125C_1v80 | 1.06 (resistor_4) | 0.47 (rc_10_0p05) |
| inv_2 | A | rise | tt_n40C_1v80 | 1.08 (resistor_4) | 0.78 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | fall | ff_n40C_1v95 | 0.80 (resistor_10) | 2.50 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | fall | ss_100C_1v60 | 1.33 (resistor_10) | 3.33 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | fall | tt_025C_1v80 | 1.24 (resistor_10) | 2.71 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | fall | tt_125C_1v80 | 1.59 (resistor_10) | 3.76 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | fall | tt_n40C_1v80 | 0.77 (resistor_10) | 1.95 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | rise | ff_n40C_1v95 | 6.21 (resistor_4) | 3.95 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | rise | ss_100C_1v60 | 5.91 (resistor_4) | 3.86 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | rise | tt_025C_1v80 | 5.96 (resistor_4) | 3.75 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | rise | tt_125C_1v80 | 5.87 (resistor_4) | 3.30 (resistor_4) |
| mux2i_2 | A0_A1_0_S_0 | rise | tt_n40C_1v80 | 5.12 (resistor_4) | 4.34 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | fall | ff_n40C_1v95 | 1.31 (resistor_10) | 2.14 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | fall | ss_100C_1v60 | 1.52 (resistor_4) | 4.78 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | fall | tt_025C_1v80 | 1.50 (resistor_4) | 2.99 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | fall | tt_125C_1v80 | 1.78 (resistor_4) | 3.44 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | fall | tt_n40C_1v80 | 1.34 (resistor_4) | 2.40 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | rise | ff_n40C_1v95 | 0.61 (rc_10_0p05) | 1.33 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | rise | ss_100C_1v60 | 0.50 (rc_10_0p1) | 1.29 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | rise | tt_025C_1v80 | 0.59 (rc_10_0p1) | 1.51 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | rise | tt_125C_1v80 | 0.47 (resistor_4) | 1.43 (resistor_4) |
| mux2i_2 | A0_A1_1_S_0 | rise | tt_n40C_1v80 | 0.74 (rc_10_0p05) | 1.64 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | fall | ff_n40C_1v95 | 0.80 (resistor_10) | 2.52 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | fall | ss_100C_1v60 | 1.35 (resistor_10) | 3.36 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | fall | tt_025C_1v80 | 1.25 (resistor_10) | 2.73 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | fall | tt_125C_1v80 | 1.61 (resistor_10) | 3.79 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | fall | tt_n40C_1v80 | 0.78 (resistor_10) | 1.97 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | rise | ff_n40C_1v95 | 6.21 (resistor_4) | 3.94 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | rise | ss_100C_1v60 | 5.84 (resistor_4) | 3.85 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | rise | tt_025C_1v80 | 5.92 (resistor_4) | 3.73 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | rise | tt_125C_1v80 | 5.84 (resistor_4) | 3.28 (resistor_4) |
| mux2i_2 | A1_A0_0_S_1 | rise | tt_n40C_1v80 | 5.08 (resistor_4) | 4.33 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | fall | ff_n40C_1v95 | 1.31 (resistor_10) | 2.13 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | fall | ss_100C_1v60 | 1.53 (resistor_4) | 4.76 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | fall | tt_025C_1v80 | 1.51 (resistor_4) | 2.99 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | fall | tt_125C_1v80 | 1.79 (resistor_4) | 3.44 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | fall | tt_n40C_1v80 | 1.35 (resistor_4) | 2.39 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | rise | ff_n40C_1v95 | 0.62 (rc_10_0p05) | 1.31 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | rise | ss_100C_1v60 | 0.50 (rc_10_0p1) | 1.28 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | rise | tt_025C_1v80 | 0.59 (rc_10_0p1) | 1.48 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | rise | tt_125C_1v80 | 0.47 (resistor_4) | 1.41 (resistor_4) |
| mux2i_2 | A1_A0_1_S_1 | rise | tt_n40C_1v80 | 0.74 (rc_10_0p05) | 1.62 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | fall | ff_n40C_1v95 | 0.47 (resistor_4) | 1.17 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | fall | ss_100C_1v60 | 0.80 (resistor_4) | 1.93 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | fall | tt_025C_1v80 | 0.66 (resistor_4) | 1.47 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | fall | tt_125C_1v80 | 0.27 (resistor_4) | 1.58 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | fall | tt_n40C_1v80 | 0.85 (resistor_4) | 1.24 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | rise | ff_n40C_1v95 | 0.37 (rc_10_0p05) | 0.45 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | rise | ss_100C_1v60 | 0.35 (resistor_10) | 0.91 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | rise | tt_025C_1v80 | 0.32 (rc_10_0p05) | 0.67 (resistor_4) |
| mux2i_2 | S_A0_0_A1_1 | rise | tt_125C_1v80 | 0.31 (resistor_4) | 0.37 (rc_10_0p05) |
| mux2i_2 | S_A0_0_A1_1 | rise | tt_n40C_1v80 | 0.55 (resistor_10) | 1.21 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | fall | ff_n40C_1v95 | 0.26 (resistor_4) | 1.27 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | fall | ss_100C_1v60 | 0.29 (resistor_4) | 2.36 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | fall | tt_025C_1v80 | 0.29 (resistor_4) | 1.60 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | fall | tt_125C_1v80 | 0.13 (rc_10_0p05) | 1.65 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | fall | tt_n40C_1v80 | 0.40 (resistor_4) | 1.38 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | rise | ff_n40C_1v95 | 0.33 (rc_10_0p05) | 0.43 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | rise | ss_100C_1v60 | 0.29 (resistor_10) | 0.85 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | rise | tt_025C_1v80 | 0.31 (rc_10_0p05) | 0.61 (resistor_4) |
| mux2i_2 | S_A0_1_A1_0 | rise | tt_125C_1v80 | 0.15 (rc_10_0p1) | 0.39 (rc_10_0p05) |
| mux2i_2 | S_A0_1_A1_0 | rise | tt_n40C_1v80 | 0.51 (resistor_10) | 1.16 (resistor_4) |
| nor2_8 | A | fall | ff_n40C_1v95 | 1.11 (resistor_10) | 0.77 (rc_10_0p1) |
| nor2_8 | A | fall | ss_100C_1v60 | 0.38 (resistor_10) | 1.07 (resistor_4) |
| nor2_8 | A | fall | tt_025C_1v80 | 0.84 (resistor_10) | 1.11 (resistor_4) |
| nor2_8 | A | fall | tt_125C_1v80 | 1.02 (resistor_10) | 1.41 (resistor_4) |
| nor2_8 | A | fall | tt_n40C_1v80 | 0.70 (resistor_10) | 0.84 (resistor_4) |
| nor2_8 | A | rise | ff_n40C_1v95 | 2.19 (resistor_4) | 1.54 (resistor_4) |
| nor2_8 | A | rise | ss_100C_1v60 | 1.59 (resistor_4) | 1.45 (line_z1) |
| nor2_8 | A | rise | tt_025C_1v80 | 1.80 (resistor_4) | 1.45 (resistor_4) |
| nor2_8 | A | rise | tt_125C_1v80 | 2.34 (resistor_4) | 1.84 (resistor_4) |
| nor2_8 | A | rise | tt_n40C_1v80 | 1.54 (resistor_4) | 1.22 (line_z1) |
| nor2_8 | B | fall | ff_n40C_1v95 | 0.11 (line_z1) | 0.37 (resistor_4) |
| nor2_8 | B | fall | ss_100C_1v60 | 0.56 (resistor_4) | 0.36 (line_z3) |
| nor2_8 | B | fall | tt_025C_1v80 | 0.28 (resistor_10) | 0.28 (line_z3) |
| nor2_8 | B | fall | tt_125C_1v80 | 0.28 (resistor_4) | 0.24 (resistor_4) |
| nor2_8 | B | fall | tt_n40C_1v80 | 0.20 (resistor_10) | 0.27 (line_z3) |
| nor2_8 | B | rise | ff_n40C_1v95 | 1.52 (resistor_4) | 1.80 (resistor_4) |
| nor2_8 | B | rise | ss_100C_1v60 | 2.05 (resistor_4) | 1.41 (resistor_4) |
| nor2_8 | B | rise | tt_025C_1v80 | 2.15 (resistor_4) | 1.68 (resistor_4) |
| nor2_8 | B | rise | tt_125C_1v80 | 2.12 (resistor_4) | 2.41 (resistor_4) |
| nor2_8 | B | rise | tt_n40C_1v80 | 1.90 (resistor_4) | 1.17 (resistor_4) |

Most misses are on the 4 and 10 R_weak resistors, where the transistor's 20 to 80 percent slew is 8 to 87 ps and the bound is the 2 ps floor or little more, and on the lines. The rc loads of 0.05 and 0.1 max_capacitance add misses on edges that also miss elsewhere, mostly on slew, with one exception. a21oi_4 A1 fall at ss_100C_1v60 misses on rc_10_0p1 alone (slew 1.27), which the design note traces to the pin capacitance that one C_comp can't follow. The two heavier rc loads stay below 1 on every edge of every cell, the highest being 0.97 (mux2i_2 A1_A0_0_S_1 fall slew at tt_125C_1v80), and no released edge goes past 0.77 on the light ones (a21oi_4 B1_A1_1_A2_0 rise delay on rc_10_0p1 at ss_100C_1v60). The rising edges through series p-stacks (nor2_8, a21oi_4 B1 with A1=0, mux2i_2 A0 and A1) miss at every corner.

## Lines

Final Z0, TD and far-end levels of every line point, over arcs and corners, from the bench records of the same run. Levels are shares of VDD, read two TD after the far end leaves its start. A rising step must reach 0.9 and a falling one 0.1.

| Cell | Edge | Load | Z0 | TD | TD lengthened after the transistor run | First step, transistor | Ringback, transistor | Model's step minus the transistor's |
|---|---|---|---|---|---|---|---|---|
| buf_8 | fall | line_z1 | 1150 to 2225 Ω | 11.2 to 16.8 ps | 0 of 5 | 0.034 to 0.072 | 0.210 to 0.267 | -0.146 to -0.101 |
| buf_8 | fall | line_z3 | 3450 to 6675 Ω | 9.7 to 15.0 ps | 0 of 5 | -0.050 to -0.039 | 0.508 to 0.538 | -0.185 to -0.082 |
| buf_8 | rise | line_z1 | 1851 to 2815 Ω | 9.2 to 14.5 ps | 0 of 5 | 0.982 to 1.032 | 0.759 to 0.843 | -0.033 to +0.007 |
| buf_8 | rise | line_z3 | 5553 to 8446 Ω | 12.5 to 18.0 ps | 0 of 5 | 1.058 to 1.073 | 0.321 to 0.421 | +0.002 to +0.031 |
| nor2_8 | fall | line_z1 | 1300 to 2750 Ω | 8.1 to 14.8 ps | 1 of 10 | -0.010 to 0.098 | 0.275 to 0.403 | -0.109 to -0.013 |
| nor2_8 | fall | line_z3 | 3900 to 8250 Ω | 7.9 to 15.3 ps | 0 of 10 | -0.184 to -0.077 | 0.554 to 0.675 | -0.091 to -0.031 |
| nor2_8 | rise | line_z1 | 3381 to 5832 Ω | 15.5 to 24.8 ps | 0 of 10 | 1.049 to 1.125 | 0.656 to 0.726 | -0.130 to -0.021 |
| nor2_8 | rise | line_z3 | 10143 to 17497 Ω | 22.8 to 37.2 ps | 0 of 10 | 1.051 to 1.116 | 0.299 to 0.395 | -0.035 to +0.056 |
| clkbuf_4 | fall | line_z1 | 3250 to 6250 Ω | 16.3 to 26.5 ps | 0 of 5 | 0.015 to 0.040 | 0.251 to 0.340 | -0.097 to -0.044 |
| clkbuf_4 | fall | line_z3 | 9750 to 18750 Ω | 18.9 to 31.9 ps | 0 of 5 | -0.037 to -0.027 | 0.574 to 0.628 | -0.056 to -0.023 |
| clkbuf_4 | rise | line_z1 | 3741 to 6250 Ω | 15.9 to 30.0 ps | 0 of 5 | 1.024 to 1.037 | 0.754 to 0.785 | +0.011 to +0.032 |
| clkbuf_4 | rise | line_z3 | 11223 to 18750 Ω | 22.4 to 37.7 ps | 0 of 5 | 1.028 to 1.049 | 0.322 to 0.384 | +0.009 to +0.024 |
| a21oi_4 | fall | line_z1 | 2475 to 8250 Ω | 9.4 to 22.5 ps | 0 of 25 | -0.087 to 0.028 | 0.302 to 0.400 | -0.046 to +0.015 |
| a21oi_4 | fall | line_z3 | 7425 to 24750 Ω | 12.1 to 40.5 ps | 0 of 25 | -0.107 to 0.011 | 0.625 to 0.677 | -0.063 to -0.006 |
| a21oi_4 | rise | line_z1 | 5126 to 11664 Ω | 21.7 to 48.3 ps | 0 of 25 | 1.038 to 1.129 | 0.674 to 0.755 | -0.054 to +0.042 |
| a21oi_4 | rise | line_z3 | 15377 to 34993 Ω | 32.0 to 71.1 ps | 0 of 25 | 1.016 to 1.057 | 0.303 to 0.419 | -0.003 to +0.036 |
| mux2i_2 | fall | line_z1 | 7250 to 16750 Ω | 17.7 to 36.5 ps | 0 of 30 | -0.074 to 0.001 | 0.362 to 0.440 | -0.045 to +0.002 |
| mux2i_2 | fall | line_z3 | 21750 to 50250 Ω | 36.2 to 79.3 ps | 0 of 30 | -0.018 to 0.010 | 0.677 to 0.719 | -0.025 to +0.002 |
| mux2i_2 | rise | line_z1 | 13524 to 23329 Ω | 43.0 to 72.4 ps | 0 of 30 | 1.013 to 1.044 | 0.678 to 0.769 | -0.034 to +0.025 |
| mux2i_2 | rise | line_z3 | 40571 to 69987 Ω | 73.8 to 125.3 ps | 0 of 30 | 1.006 to 1.019 | 0.343 to 0.429 | +0.006 to +0.024 |
| inv_2 | fall | line_z1 | 4500 to 9000 Ω | 12.5 to 16.3 ps | 0 of 5 | -0.041 to -0.002 | 0.351 to 0.413 | -0.015 to +0.011 |
| inv_2 | fall | line_z3 | 13500 to 27000 Ω | 21.6 to 38.1 ps | 0 of 5 | -0.010 to 0.008 | 0.648 to 0.701 | -0.016 to -0.006 |
| inv_2 | rise | line_z1 | 7404 to 11261 Ω | 24.2 to 29.8 ps | 0 of 5 | 1.019 to 1.028 | 0.782 to 0.806 | -0.008 to -0.004 |
| inv_2 | rise | line_z3 | 22212 to 33784 Ω | 39.8 to 54.8 ps | 0 of 5 | 1.004 to 1.015 | 0.330 to 0.419 | +0.002 to +0.006 |

Every line's first step passes its last threshold by the 10 percent of VDD, the closest being nor2_8 on line_z1 at 0.098 VDD. One of the 320 line edges (nor2_8 B fall on line_z1 at tt_125C_1v80) needed a longer TD after the transistor run. The weak cells get long, high lines: mux2i_2's rising line_z3 is 40.6 to 70.0 kΩ with a TD of 74 to 125 ps, about 1.8 fF of line, less than the receiver's input pin (4.46 fF in the kit Liberty of inv_2 at tt_025C_1v80).

Two earlier line rules were run and replaced after review (`doc/design_review.rst`). At commit 93f9ee6 the lines were 1 and 3 times R_fix and Z0 was raised after the transistor run. nor2_8's rising lines ended at 3.1 to 6.7 and 3.0 to 7.8 times R_fix, nearly one load, and `make bench` moved nor2_8 A rise slew on line_z1 at ss_100C_1v60 by 0.26 ps on halving. At commit 4dd8c77 the 1 times line was matched to the switching side. It was the heaviest falling load (83 to 121 fF on buf_8), it put the 20 percent crossing on the slow approach to ground, and buf_8 A fall at tt_025C_1v80 and nor2_8 A fall at tt_n40C_1v80 missed on it with slew ratios of 1.43 and 1.51.

A probe at commit c0bf4bf, outside CI, ran every line of both cells at all five corners once more with its final Z0 and TD but fed without reflection from the driver, as the load plan feeds its copy, and compared the transistor's delay and slew with the bench's. The driver's kick against the edge reflects and reaches the far end during the edge, so the real line's slew differs from the copy's by up to 1.18 times the bound (nor2_8 B fall on line_z3 at ss_100C_1v60) and its delay by up to 0.51 times. Both halves of the replay see their own kick's reflection. The design note explains why the rule keeps it.

## One-pair methods

The two one-pair methods were replayed on the same loads as two-pair, each with its own copy of every load, beside the same transistor halves. Every edge of every cell was extractable by both methods at every corner. Neither method gates, and each method, cell and corner with an edge past the bound stands in `signoff/pending` as a `one_pair` row with those edges' worst ratios and loads.

| Method | Edge-corners within the bound |
|---|---|
| two_pair | 48 of 160 |
| linear | 12 of 160 |
| nonlinear | 18 of 160 |

Each ratio below is taken over every arc, edge and load of the cell at the corner, two-pair left-out edges included, and the median is over the same points.

| Cell | Corner | Edges within the bound (linear) | Median delay ratio | Worst delay ratio | Median slew ratio | Worst slew ratio | Not extractable |
|---|---|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0 of 2 | 0.22 | 1.60 | 0.10 | 1.32 | 0 |
| buf_8 | ss_100C_1v60 | 0 of 2 | 0.24 | 1.74 | 0.16 | 2.33 | 0 |
| buf_8 | ff_n40C_1v95 | 0 of 2 | 0.29 | 1.52 | 0.13 | 0.98 | 0 |
| buf_8 | tt_n40C_1v80 | 0 of 2 | 0.12 | 1.29 | 0.12 | 2.28 | 0 |
| buf_8 | tt_125C_1v80 | 0 of 2 | 0.33 | 1.75 | 0.13 | 0.95 | 0 |
| nor2_8 | tt_025C_1v80 | 0 of 4 | 0.35 | 3.35 | 0.51 | 4.31 | 0 |
| nor2_8 | ss_100C_1v60 | 0 of 4 | 0.46 | 1.97 | 0.76 | 3.55 | 0 |
| nor2_8 | ff_n40C_1v95 | 2 of 4 | 0.41 | 4.00 | 0.40 | 4.64 | 0 |
| nor2_8 | tt_n40C_1v80 | 0 of 4 | 0.39 | 2.51 | 0.44 | 3.36 | 0 |
| nor2_8 | tt_125C_1v80 | 0 of 4 | 0.35 | 3.87 | 0.57 | 5.51 | 0 |
| clkbuf_4 | tt_025C_1v80 | 0 of 2 | 0.37 | 2.34 | 0.18 | 2.43 | 0 |
| clkbuf_4 | ss_100C_1v60 | 0 of 2 | 0.34 | 2.75 | 0.32 | 5.47 | 0 |
| clkbuf_4 | ff_n40C_1v95 | 0 of 2 | 0.36 | 1.98 | 0.14 | 1.25 | 0 |
| clkbuf_4 | tt_n40C_1v80 | 0 of 2 | 0.22 | 1.93 | 0.20 | 4.75 | 0 |
| clkbuf_4 | tt_125C_1v80 | 0 of 2 | 0.46 | 2.49 | 0.23 | 1.70 | 0 |
| a21oi_4 | tt_025C_1v80 | 1 of 10 | 0.52 | 3.59 | 0.48 | 4.42 | 0 |
| a21oi_4 | ss_100C_1v60 | 0 of 10 | 0.62 | 2.40 | 0.71 | 3.77 | 0 |
| a21oi_4 | ff_n40C_1v95 | 2 of 10 | 0.48 | 4.19 | 0.46 | 4.73 | 0 |
| a21oi_4 | tt_n40C_1v80 | 1 of 10 | 0.56 | 3.03 | 0.51 | 3.42 | 0 |
| a21oi_4 | tt_125C_1v80 | 1 of 10 | 0.46 | 4.13 | 0.49 | 5.64 | 0 |
| mux2i_2 | tt_025C_1v80 | 1 of 12 | 0.51 | 4.39 | 0.43 | 6.11 | 0 |
| mux2i_2 | ss_100C_1v60 | 1 of 12 | 0.50 | 3.54 | 0.73 | 6.46 | 0 |
| mux2i_2 | ff_n40C_1v95 | 1 of 12 | 0.43 | 5.38 | 0.35 | 6.17 | 0 |
| mux2i_2 | tt_n40C_1v80 | 1 of 12 | 0.53 | 3.52 | 0.46 | 6.70 | 0 |
| mux2i_2 | tt_125C_1v80 | 1 of 12 | 0.36 | 4.64 | 0.32 | 5.74 | 0 |
| inv_2 | tt_025C_1v80 | 0 of 2 | 0.61 | 4.53 | 0.26 | 2.41 | 0 |
| inv_2 | ss_100C_1v60 | 0 of 2 | 0.70 | 3.86 | 0.31 | 3.76 | 0 |
| inv_2 | ff_n40C_1v95 | 0 of 2 | 0.71 | 4.64 | 0.28 | 0.95 | 0 |
| inv_2 | tt_n40C_1v80 | 0 of 2 | 0.56 | 4.15 | 0.23 | 3.03 | 0 |
| inv_2 | tt_125C_1v80 | 0 of 2 | 0.75 | 4.60 | 0.16 | 1.24 | 0 |

| Cell | Corner | Edges within the bound (nonlinear) | Median delay ratio | Worst delay ratio | Median slew ratio | Worst slew ratio | Not extractable |
|---|---|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0 of 2 | 0.14 | 1.04 | 0.23 | 1.59 | 0 |
| buf_8 | ss_100C_1v60 | 0 of 2 | 0.19 | 1.21 | 0.28 | 2.28 | 0 |
| buf_8 | ff_n40C_1v95 | 0 of 2 | 0.06 | 0.97 | 0.33 | 1.25 | 0 |
| buf_8 | tt_n40C_1v80 | 1 of 2 | 0.14 | 0.76 | 0.26 | 1.79 | 0 |
| buf_8 | tt_125C_1v80 | 0 of 2 | 0.17 | 1.12 | 0.20 | 1.82 | 0 |
| nor2_8 | tt_025C_1v80 | 1 of 4 | 0.33 | 1.70 | 0.59 | 4.83 | 0 |
| nor2_8 | ss_100C_1v60 | 0 of 4 | 0.38 | 1.47 | 0.63 | 3.15 | 0 |
| nor2_8 | ff_n40C_1v95 | 2 of 4 | 0.26 | 2.26 | 0.48 | 6.16 | 0 |
| nor2_8 | tt_n40C_1v80 | 1 of 4 | 0.35 | 1.52 | 0.57 | 3.62 | 0 |
| nor2_8 | tt_125C_1v80 | 0 of 4 | 0.35 | 2.13 | 0.57 | 6.47 | 0 |
| clkbuf_4 | tt_025C_1v80 | 0 of 2 | 0.18 | 1.74 | 0.57 | 3.48 | 0 |
| clkbuf_4 | ss_100C_1v60 | 0 of 2 | 0.15 | 2.05 | 0.79 | 7.20 | 0 |
| clkbuf_4 | ff_n40C_1v95 | 0 of 2 | 0.15 | 1.39 | 0.38 | 1.99 | 0 |
| clkbuf_4 | tt_n40C_1v80 | 0 of 2 | 0.20 | 1.42 | 0.57 | 3.16 | 0 |
| clkbuf_4 | tt_125C_1v80 | 0 of 2 | 0.23 | 1.72 | 0.53 | 2.67 | 0 |
| a21oi_4 | tt_025C_1v80 | 2 of 10 | 0.51 | 1.70 | 0.39 | 4.82 | 0 |
| a21oi_4 | ss_100C_1v60 | 0 of 10 | 0.54 | 1.64 | 0.63 | 3.08 | 0 |
| a21oi_4 | ff_n40C_1v95 | 3 of 10 | 0.36 | 2.10 | 0.45 | 6.17 | 0 |
| a21oi_4 | tt_n40C_1v80 | 0 of 10 | 0.46 | 1.48 | 0.34 | 3.66 | 0 |
| a21oi_4 | tt_125C_1v80 | 1 of 10 | 0.46 | 1.99 | 0.53 | 6.53 | 0 |
| mux2i_2 | tt_025C_1v80 | 2 of 12 | 0.56 | 5.27 | 0.55 | 4.29 | 0 |
| mux2i_2 | ss_100C_1v60 | 0 of 12 | 0.62 | 5.66 | 0.78 | 4.96 | 0 |
| mux2i_2 | ff_n40C_1v95 | 2 of 12 | 0.46 | 4.55 | 0.42 | 5.69 | 0 |
| mux2i_2 | tt_n40C_1v80 | 1 of 12 | 0.57 | 3.86 | 0.42 | 5.46 | 0 |
| mux2i_2 | tt_125C_1v80 | 2 of 12 | 0.49 | 5.63 | 0.55 | 4.05 | 0 |
| inv_2 | tt_025C_1v80 | 0 of 2 | 0.28 | 2.85 | 0.24 | 4.85 | 0 |
| inv_2 | ss_100C_1v60 | 0 of 2 | 0.46 | 2.21 | 0.21 | 5.12 | 0 |
| inv_2 | ff_n40C_1v95 | 0 of 2 | 0.24 | 3.02 | 0.16 | 4.09 | 0 |
| inv_2 | tt_n40C_1v80 | 0 of 2 | 0.31 | 2.56 | 0.15 | 4.88 | 0 |
| inv_2 | tt_125C_1v80 | 0 of 2 | 0.26 | 2.83 | 0.19 | 4.40 | 0 |

By load kind, over every cell and corner, with a point's worse ratio of delay and slew:

| Method | Load kind | Points | Within the bound | Median of the worse ratio |
|---|---|---|---|---|
| linear | line | 320 | 216 | 0.72 |
| linear | rc | 640 | 567 | 0.46 |
| linear | resistor | 320 | 96 | 1.45 |
| nonlinear | line | 320 | 203 | 0.79 |
| nonlinear | rc | 640 | 561 | 0.46 |
| nonlinear | resistor | 320 | 116 | 1.22 |
| two_pair | line | 320 | 275 | 0.37 |
| two_pair | rc | 640 | 596 | 0.24 |
| two_pair | resistor | 320 | 150 | 1.06 |

What the build wrote for the coefficients. Ku of the linear method leaves 0 to 1 where the input's kick drives the pin against the edge, down to -0.41 on mux2i_2 at ss_100C_1v60. The review of the one-pair build counted 18,727 table rows beyond a rail over the 160 edges of the same IBIS files, all before the waveform's own 50 percent crossing, so every one took the start values. The non-linear misfit is the worst distance of the fitted model from the fixture waveform over the fit's window, kick included, and the CPU is that of both methods for one edge in the build of six workers.

| Cell | Corner | Linear Ku | Points beyond a rail | Linear settling | Non-linear misfit (mV) | Non-linear settling | One-pair CPU per edge (s) |
|---|---|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | -0.001 to 1.001 | 103 to 123 | 0.0010 | 77.6 to 95.1 | 0.0000 | 0.05 to 0.07 |
| buf_8 | ss_100C_1v60 | -0.003 to 1.002 | 124 to 161 | 0.0005 | 81.7 to 84.4 | 0.0000 | 0.06 to 0.08 |
| buf_8 | ff_n40C_1v95 | -0.001 to 1.001 | 86 to 112 | 0.0009 | 47.9 to 102.8 | 0.0000 | 0.05 to 0.07 |
| buf_8 | tt_n40C_1v80 | -0.001 to 1.001 | 99 to 126 | 0.0008 | 100.6 to 102.6 | 0.0000 | 0.06 to 0.07 |
| buf_8 | tt_125C_1v80 | -0.001 to 1.001 | 107 to 128 | 0.0008 | 55.3 to 89.0 | 0.0000 | 0.07 to 0.09 |
| nor2_8 | tt_025C_1v80 | -0.128 to 1.029 | 89 to 151 | 0.0018 | 29.9 to 86.2 | 0.0000 | 0.06 to 0.09 |
| nor2_8 | ss_100C_1v60 | -0.209 to 1.049 | 103 to 176 | 0.0016 | 40.5 to 100.2 | 0.0000 | 0.05 to 0.08 |
| nor2_8 | ff_n40C_1v95 | -0.101 to 1.018 | 77 to 136 | 0.0001 | 38.5 to 76.1 | 0.0000 | 0.06 to 0.09 |
| nor2_8 | tt_n40C_1v80 | -0.138 to 1.026 | 90 to 159 | 0.0016 | 34.9 to 86.9 | 0.0000 | 0.05 to 0.08 |
| nor2_8 | tt_125C_1v80 | -0.124 to 1.033 | 86 to 140 | 0.0018 | 20.8 to 82.1 | 0.0000 | 0.07 to 0.13 |
| clkbuf_4 | tt_025C_1v80 | -0.000 to 1.001 | 128 to 147 | 0.0014 | 55.8 to 84.5 | 0.0000 | 0.06 to 0.09 |
| clkbuf_4 | ss_100C_1v60 | -0.002 to 1.002 | 174 to 200 | 0.0021 | 57.0 to 70.4 | 0.0000 | 0.06 to 0.07 |
| clkbuf_4 | ff_n40C_1v95 | -0.001 to 1.001 | 106 to 131 | 0.0007 | 52.5 to 93.7 | 0.0000 | 0.06 to 0.07 |
| clkbuf_4 | tt_n40C_1v80 | -0.001 to 1.001 | 125 to 154 | 0.0007 | 74.6 to 92.2 | 0.0000 | 0.06 to 0.06 |
| clkbuf_4 | tt_125C_1v80 | -0.001 to 1.001 | 128 to 147 | 0.0004 | 60.4 to 78.9 | 0.0000 | 0.06 to 0.06 |
| a21oi_4 | tt_025C_1v80 | -0.226 to 1.059 | 88 to 163 | 0.0018 | 28.8 to 88.6 | 0.0000 | 0.05 to 0.09 |
| a21oi_4 | ss_100C_1v60 | -0.325 to 1.086 | 102 to 190 | 0.0023 | 35.3 to 109.2 | 0.0000 | 0.05 to 0.09 |
| a21oi_4 | ff_n40C_1v95 | -0.179 to 1.041 | 78 to 146 | 0.0018 | 21.8 to 86.2 | 0.0000 | 0.05 to 0.10 |
| a21oi_4 | tt_n40C_1v80 | -0.245 to 1.052 | 89 to 172 | 0.0021 | 33.5 to 86.1 | 0.0000 | 0.04 to 0.07 |
| a21oi_4 | tt_125C_1v80 | -0.212 to 1.071 | 87 to 151 | 0.0019 | 20.0 to 103.7 | 0.0000 | 0.05 to 0.07 |
| mux2i_2 | tt_025C_1v80 | -0.294 to 1.185 | 97 to 158 | 0.0016 | 51.6 to 111.6 | 0.0000 | 0.04 to 0.06 |
| mux2i_2 | ss_100C_1v60 | -0.408 to 1.345 | 114 to 186 | 0.0061 | 75.9 to 139.1 | 0.0000 | 0.05 to 0.08 |
| mux2i_2 | ff_n40C_1v95 | -0.229 to 1.096 | 84 to 142 | 0.0010 | 31.4 to 95.6 | 0.0000 | 0.05 to 0.07 |
| mux2i_2 | tt_n40C_1v80 | -0.255 to 1.120 | 96 to 165 | 0.0030 | 57.8 to 111.3 | 0.0000 | 0.04 to 0.08 |
| mux2i_2 | tt_125C_1v80 | -0.337 to 1.254 | 98 to 147 | 0.0015 | 53.8 to 111.9 | 0.0000 | 0.05 to 0.06 |
| inv_2 | tt_025C_1v80 | -0.049 to 1.025 | 85 to 106 | 0.0010 | 35.2 to 57.7 | 0.0000 | 0.11 to 0.14 |
| inv_2 | ss_100C_1v60 | -0.074 to 1.040 | 97 to 117 | 0.0008 | 44.5 to 71.5 | 0.0000 | 0.05 to 0.06 |
| inv_2 | ff_n40C_1v95 | -0.042 to 1.017 | 75 to 96 | 0.0010 | 42.9 to 47.1 | 0.0000 | 0.06 to 0.07 |
| inv_2 | tt_n40C_1v80 | -0.056 to 1.023 | 87 to 115 | 0.0008 | 42.9 to 62.4 | 0.0000 | 0.07 to 0.07 |
| inv_2 | tt_125C_1v80 | -0.043 to 1.027 | 83 to 92 | 0.0009 | 33.3 to 52.8 | 0.0000 | 0.07 to 0.10 |

## Time step

`make bench` at commit f040688 halved every step limit on one corner for each cell and compared the two-pair figures, on the eight loads. Two largest changes moved to the light rc loads, nor2_8's (0.0099 ps, A rise slew on rc_10_0p1) and inv_2's (0.0034 ps, A fall slew on rc_10_0p05), both within the limit. Every other figure is that of the run of commit f9b32fe, which matched commit 04bd11d but for mux2i_2, whose model decks then gained the one-pair instances. The halving judges the two-pair records alone, so the one-pair replays have no halving figure. A table time is the 20, 50 or 80 percent crossing of a V-t waveform on its own swing. A model-minus-transistor time is the delay or slew difference of a replay point. The limit is 0.02 ps.

| Cell | Corner | Largest change of a table time | Largest change of a model-minus-transistor time |
|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.0082 ps (A rise, light fixture, 80 percent) | 0.0084 ps (A fall, rc_10_1, delay) |
| nor2_8 | ss_100C_1v60 | 0.0055 ps (A fall, light fixture, 80 percent) | 0.0099 ps (A rise, rc_10_0p1, slew) |
| clkbuf_4 | ff_n40C_1v95 | 0.0080 ps (A rise, light fixture, 80 percent) | 0.0034 ps (A fall, line_z3, delay) |
| a21oi_4 | tt_n40C_1v80 | 0.0064 ps (A1 fall, light fixture, 80 percent) | **0.0493 ps** (A2 rise, resistor_4, slew) |
| mux2i_2 | tt_125C_1v80 | 0.0058 ps (S_A0_1_A1_0 fall, VDD fixture, 80 percent) | **0.0246 ps** (A0_A1_0_S_0 fall, line_z3, slew) |
| inv_2 | tt_025C_1v80 | 0.0063 ps (A fall, light fixture, 80 percent) | 0.0034 ps (A fall, rc_10_0p05, slew) |

buf_8 moved as at commit c0bf4bf. Two figures, of a21oi_4 and mux2i_2, are past the limit, and `make bench` exits 1. Outside the bench, at commit 04bd11d, the replays of those two cells and corners were run once more at a quarter of the step (`cli._replays` with step scales 1, 0.5 and 0.25, under the bench's root), with these moves in fs:

| Point | Transistor, 1 to 0.5 | Transistor, 0.5 to 0.25 | Model, 1 to 0.5 | Model, 0.5 to 0.25 |
|---|---|---|---|---|
| a21oi_4 A2 rise, resistor_4, slew, tt_n40C_1v80 | +49.9 | -30.3 | +0.5 | +0.1 |
| a21oi_4 A2 rise, resistor_10, slew, tt_n40C_1v80 | +25.4 | -9.3 | +0.5 | 0.0 |
| mux2i_2 S_A0_1_A1_0 rise, line_z1, slew, tt_125C_1v80 | -2.1 | -20.3 | -33.5 | +11.2 |
| mux2i_2 A0_A1_0_S_0 rise, line_z1, slew, tt_125C_1v80 | -41.0 | +24.9 | -36.1 | +11.8 |

The moves change sign, so they are scatter with the step and not a step too coarse: a quarter of the step does not bring these slews within 0.02 ps. On a21oi_4 the scatter is in the transistor half, on mux2i_2 in both halves of the line loads, whose edges are 60 to 170 ps long there. 0.05 ps is 2.5 percent of the 2 ps floor of the bound. The item stands in `signoff/pending` as `convergence:halving`.

The lines replay at 0.2 ps. That step was set for the matched line of commit 281a2c9, where halving 0.25 ps moved nor2_8 B fall slew on line_z1 at ss_100C_1v60 by 0.021 ps. Before the rc window was cut from 12 to 4 R_weak·C at 1/10000 of the window, the same kind of run moved buf_8's rc_10_1 delay by 0.38 ps. CI does not run the halving.

## C_comp

Fitted values of the split build (commit 44fb51e, `build/characterise.log` of the CI run) against the first build (commit 3325ac4, `make models`):

| Cell and arc | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_n40C_1v80 | tt_125C_1v80 |
|---|---|---|---|---|---|
| buf_8 A | 4.588 fF (-0.09 %) | 4.724 fF (-0.11 %) | 4.671 fF (-0.04 %) | 4.890 fF (-0.08 %) | 4.262 fF (+0.05 %) |
| nor2_8 A | 8.100 fF (+0.06 %) | 8.293 fF (+0.01 %) | 7.710 fF (-0.04 %) | 7.573 fF (+0.07 %) | 8.955 fF (-0.02 %) |
| nor2_8 B | 6.506 fF (-0.05 %) | 7.504 fF (0.00 %) | 5.517 fF (-0.18 %) | 6.407 fF (+0.08 %) | 6.341 fF (+0.03 %) |

The largest move is 0.18 percent. The first build's Brent search itself moved by up to 0.2 percent on the flattest arcs when its bounds were moved by 10 percent, so these differences are at the noise of the old fit. On the first build's IBIS files the numpy fit lands within 0.01 percent of a converged reference (trapezoidal steps of 0.01 and 0.005 ps, checked on five arcs against `solve_ivp` at rtol 1e-10 and a 0.05 ps step), a probe outside the project that CI does not rerun.

### Earlier choices of C_comp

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

## Faults

The full run of commit b00e455 caught the three planted faults:

| Fault | Row | Figure under the fault |
|---|---|---|
| `vt_swapped_nor2_8` | `spec:nor2_8_two_pair_settling` | 1.00726 at tt_025C_1v80 (limit 0.02) |
| `pullup_milliamps_buf_8` | `spec:buf_8_two_pair_settling` | 0.999 at tt_025C_1v80 (limit 0.02) |
| `length_doubled_a21oi_4` | `spec:a21oi_4_two_pair_delay_tt_025C_1v80` | 1.4282 at tt_025C_1v80 (limit 1; 0.51 without the fault) |

The runs of commits 78ddd13, 04bd11d and 10ae6f4 gave the same figures, but 1.4283 for a21oi_4 at the first two.

## Budget

CPU seconds of each part per arc at commit f040688, from `make bench` on six workers (`taskset -c 2-7`) beside the 2-core CI run below. One-pair is both one-pair methods of every edge in the build, and the model halves hold the two-pair and both one-pair instances:

| Cell | Corner | Arcs | I-V | AC | V-t | Fit | One-pair | Arcs bench | Load plan | Transistor halves | Model halves | Processes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_4 | ff_n40C_1v95 | 5 | 1.10 | 0.20 | 3.65 | 0.17 | 0.16 | 3.65 | 3.78 | 25.08 | 9.56 | 31 |
| a21oi_4 | ss_100C_1v60 | 5 | 0.87 | 0.19 | 3.52 | 0.22 | 0.14 | 2.06 | 2.16 | 21.40 | 9.18 | 31 |
| a21oi_4 | tt_025C_1v80 | 5 | 1.04 | 0.18 | 3.58 | 0.19 | 0.14 | 2.45 | 2.84 | 24.85 | 9.67 | 31 |
| a21oi_4 | tt_125C_1v80 | 5 | 1.18 | 0.24 | 3.42 | 0.23 | 0.18 | 2.51 | 2.44 | 20.93 | 8.24 | 31 |
| a21oi_4 | tt_n40C_1v80 | 5 | 1.07 | 0.22 | 3.54 | 0.20 | 0.13 | 2.47 | 2.92 | 22.54 | 8.22 | 31 |
| buf_8 | ff_n40C_1v95 | 1 | 1.44 | 0.31 | 2.67 | 0.18 | 0.23 | 1.75 | 1.79 | 17.07 | 5.72 | 23 |
| buf_8 | ss_100C_1v60 | 1 | 1.09 | 0.33 | 3.08 | 0.24 | 0.16 | 1.73 | 1.55 | 16.54 | 5.50 | 23 |
| buf_8 | tt_025C_1v80 | 1 | 0.65 | 0.26 | 3.89 | 0.33 | 0.15 | 1.73 | 1.75 | 17.56 | 5.63 | 23 |
| buf_8 | tt_125C_1v80 | 1 | 0.72 | 0.41 | 3.56 | 0.19 | 0.14 | 1.86 | 1.67 | 18.20 | 5.75 | 23 |
| buf_8 | tt_n40C_1v80 | 1 | 1.17 | 0.38 | 4.00 | 0.26 | 0.30 | 1.73 | 1.71 | 16.89 | 5.97 | 23 |
| clkbuf_4 | ff_n40C_1v95 | 1 | 0.44 | 0.26 | 1.91 | 0.38 | 0.25 | 1.49 | 1.69 | 11.37 | 7.47 | 23 |
| clkbuf_4 | ss_100C_1v60 | 1 | 0.38 | 0.26 | 1.61 | 0.28 | 0.16 | 1.26 | 1.09 | 10.27 | 6.07 | 23 |
| clkbuf_4 | tt_025C_1v80 | 1 | 0.67 | 0.23 | 1.53 | 0.33 | 0.15 | 2.14 | 1.67 | 14.38 | 8.37 | 23 |
| clkbuf_4 | tt_125C_1v80 | 1 | 0.41 | 0.22 | 1.83 | 0.37 | 0.23 | 1.47 | 1.13 | 12.63 | 6.33 | 23 |
| clkbuf_4 | tt_n40C_1v80 | 1 | 0.40 | 0.39 | 1.60 | 0.22 | 0.15 | 1.07 | 1.28 | 12.02 | 8.06 | 23 |
| inv_2 | ff_n40C_1v95 | 1 | 0.25 | 0.22 | 0.97 | 0.20 | 0.16 | 0.69 | 0.87 | 6.82 | 7.45 | 23 |
| inv_2 | ss_100C_1v60 | 1 | 0.25 | 0.20 | 0.89 | 0.14 | 0.13 | 1.05 | 1.26 | 7.34 | 7.47 | 23 |
| inv_2 | tt_025C_1v80 | 1 | 0.39 | 0.25 | 1.06 | 0.15 | 0.15 | 0.66 | 0.87 | 5.49 | 8.77 | 23 |
| inv_2 | tt_125C_1v80 | 1 | 0.27 | 0.22 | 0.91 | 0.14 | 0.19 | 0.98 | 1.23 | 8.05 | 7.98 | 23 |
| inv_2 | tt_n40C_1v80 | 1 | 0.27 | 0.21 | 0.85 | 0.15 | 0.17 | 0.72 | 0.74 | 9.03 | 7.20 | 23 |
| mux2i_2 | ff_n40C_1v95 | 6 | 1.14 | 0.14 | 2.44 | 0.19 | 0.13 | 1.83 | 2.38 | 17.35 | 7.88 | 33 |
| mux2i_2 | ss_100C_1v60 | 6 | 0.93 | 0.16 | 2.63 | 0.30 | 0.17 | 2.16 | 2.96 | 15.58 | 8.39 | 33 |
| mux2i_2 | tt_025C_1v80 | 6 | 1.08 | 0.17 | 2.56 | 0.22 | 0.13 | 1.80 | 2.55 | 18.96 | 8.25 | 33 |
| mux2i_2 | tt_125C_1v80 | 6 | 0.87 | 0.15 | 2.57 | 0.21 | 0.13 | 2.05 | 2.16 | 21.38 | 7.66 | 33 |
| mux2i_2 | tt_n40C_1v80 | 6 | 1.10 | 0.14 | 2.46 | 0.21 | 0.12 | 1.93 | 2.04 | 14.96 | 7.88 | 33 |
| nor2_8 | ff_n40C_1v95 | 2 | 1.11 | 0.27 | 4.49 | 0.22 | 0.16 | 2.55 | 2.65 | 26.06 | 7.50 | 25 |
| nor2_8 | ss_100C_1v60 | 2 | 1.18 | 0.27 | 4.99 | 0.29 | 0.24 | 2.51 | 2.16 | 24.14 | 6.89 | 25 |
| nor2_8 | tt_025C_1v80 | 2 | 1.17 | 0.27 | 4.37 | 0.20 | 0.17 | 2.62 | 2.45 | 25.07 | 5.98 | 25 |
| nor2_8 | tt_125C_1v80 | 2 | 0.93 | 0.28 | 5.20 | 0.18 | 0.13 | 3.25 | 2.41 | 28.79 | 7.43 | 26 |
| nor2_8 | tt_n40C_1v80 | 2 | 1.26 | 0.32 | 4.57 | 0.18 | 0.16 | 2.64 | 2.86 | 30.42 | 9.06 | 25 |

| Cell | Arcs | Characterisation with its fits, per arc and corner | Replay with its load plan and arcs bench, per arc and corner |
|---|---|---|---|
| buf_8 | 1 | 4.8 to 6.1 s | 25.3 to 27.5 s |
| nor2_8 | 2 | 6.2 to 7.0 s | 35.7 to 45.0 s |
| clkbuf_4 | 1 | 2.7 to 3.2 s | 18.7 to 26.6 s |
| a21oi_4 | 5 | 4.9 to 5.3 s | 34.1 to 42.1 s |
| mux2i_2 | 6 | 3.9 to 4.2 s | 26.8 to 33.2 s |
| inv_2 | 1 | 1.6 to 2.0 s | 15.8 to 18.2 s |

The first build and replay of the six cells at five corners took 1191 s on six cores. The six cells cost 6.1 minutes of CPU for characterisation and 42.6 for the replays, 10.7 of them in the model halves. The sample's two corners cost 2.4 and 17.6. The costliest one-pair edge of any cell and corner took 0.15 s (buf_8 A rise at tt_n40C_1v80) against the 2 s allowed. Every part costs less than at commit f9b32fe, where the replays of the six cells took 75.2 CPU minutes with six loads, because this machine now runs the same work faster. The characterisation, whose decks and fits did not change, cost 6.1 CPU minutes against 9.5, so the two budgets can't be compared run for run. Within the full run of commit b00e455 the two light rc loads cost 7.3 of the 42.0 CPU minutes of replay decks (ledger of `build/run`), 54 percent on top of the other resistor and rc decks. The characterisation stays within the 15 s per arc and corner allowed. The replays, with ebufn_4 at the costliest arc measured, project to 46.4 CPU minutes for the seven cells, past the plan's 40, so `ci:replay_cpu` stays in `signoff/pending`. A second run of the same build and replays started no ngspice process that has a cache and refitted nothing, and took 216 s, most of it in the arcs benches, which run afresh every time, as under `signoff`.

`make bench` projects `.ci/run` on 2 cores from these figures, with ebufn_4 (one arc modelled) taken at the costliest arc measured (nor2_8 at tt_n40C_1v80, 45.0 s) and four faults:

| Configuration | Characterisation | Replay | Faults | Tests | On 2 cores |
|---|---|---|---|---|---|
| `wavestc` (five corners) | 6.7 CPU min | 46.4 CPU min | 6.7 CPU min | 0.9 min | 30.8 min |
| `wavestc_sample` (tt_025C_1v80, ff_n40C_1v95) | 2.7 CPU min | 19.1 CPU min | 6.7 CPU min | 0.9 min | 15.2 min |

The runs of commits 04bd11d and f9b32fe had projected 48.3 and 22.1 minutes, and 54.3 and 26.8, when the same decks ran more slowly. The sample is within the 45 minutes that we hold CI to. The projection is an estimate printed by `make bench`, and the measured runs follow.

| Run | Cores | Time |
|---|---|---|
| `.ci/run` of the sample at f040688 (the light rc loads), empty HOME, clean clone with the shared folder beside it | 2, `taskset -c 0,1`, beside `make bench` on the other six cores | 13 min 45 s: tests 1 min 6 s with the first install of the environment (632 passed), models 1 min 7 s, IBIS check 8 s, signoff 11 min 23 s (spec 614 s, 36 of 42 items, three faults 68 s), list check 1 s (64 edges, 0 problems) |
| `make models`, `make signoff`, `make left-out` of the full configuration at b00e455, clean clone with the shared folder beside it | 6, `taskset -c 2-7` | 10 min 17 s: models 1 min 6 s, SIGNOFF OPEN, spec 66 of 84 items (503 s), three faults 45 s, list check 160 edges, 0 problems |
| the same at 1c29485 (the light rc loads with the rows of 10ae6f4) | 6, `taskset -c 2-7` | 9 min 37 s: models 1 min 11 s, SIGNOFF FAIL on `a21oi_4_two_pair_slew_ss_100C_1v60` (1.2662), spec 65 of 84 items (461 s), three faults 43 s, list check 6 problems |
| `.ci/run` of the sample at f9b32fe (the one-pair methods), empty HOME, clean clone with the shared folder beside it | 2, `taskset -c 0,1`, beside `make bench` on the other six cores | 25 min 8 s: tests 1 min 40 s with the first install of the environment (630 passed), models 2 min 4 s, IBIS check 16 s, signoff 21 min 5 s (spec 1142 s, 36 of 42 items, three faults 121 s), list check 3 s (64 edges, 0 problems) |
| `.ci/run` of the sample at 04bd11d, empty HOME, clean clone with the shared folder beside it | 2, `taskset -c 0,1`, beside the full run on the other six cores | 24 min 41 s: tests 2 min 16 s with the first install of the environment (538 passed), models 3 min 2 s, IBIS check 23 s, signoff 18 min 58 s (spec 1073 s, 36 of 42 items, three faults 63 s), list check 2 s (64 edges, 0 problems) |
| `.ci/run` of the sample at 04bd11d, empty HOME, clean clone with the shared folder beside it | 8, nothing else running | 8 min 5 s: tests 1 min 51 s with the first install of the environment, models 50 s, IBIS check 15 s, signoff 5 min 7 s (spec 265 s, three faults 39 s), list check 2 s |
| `make models`, `make signoff`, `make left-out` of the full configuration at 10ae6f4, clean clone with the shared folder beside it | 6, `taskset -c 2-7` | 22 min 17 s: models 2 min 38 s, SIGNOFF OPEN, spec 66 of 84 items (1099 s), three faults 75 s, list check 285 problems, every one a one-pair miss with no row yet; 0 problems on the same build with the rows of f9b32fe |
| `make models`, `make signoff`, `make left-out` of the full configuration at 04bd11d, clean clone with the shared folder beside it | 6, `taskset -c 2-7` | 19 min 55 s: SIGNOFF OPEN, spec 66 of 84 items (988 s), three faults 55 s, list check 160 edges, 0 problems |
| `.ci/run` of the sample at 37900af (the sample before the review of its list check) | 2, `taskset -c 0,1`, beside a full run on the other six cores | 21 min 47 s: spec 981 s, three faults 66 s |

Earlier runs, when CI ran every cell at every corner:

| Run | Cores | Time |
|---|---|---|
| `.ci/run` at 4cec5bd (first build) | 2, `taskset -c 0,1` | 62 min 55 s |
| `.ci/run` at 44fb51e (split decks) | 2, `taskset -c 0,1` | 7 min 47 s: models 1 min, tests 1 min, signoff 5 min 24 s (spec 311 s, the nor2_8 fault 12 s) |
| `.ci/run` at c0bf4bf (line rule, two faults) | 2, `taskset -c 2,3` | 7 min 42 s: models 54 s, tests 51 s, signoff 5 min 20 s (spec 300 s, two faults 20 s) |
| `.ci/run` at 78ddd13 (five cells, three faults) | 2, `taskset -c 0,1` (beside `make bench` on the other six cores) | 38 min 45 s: models 5 min 12 s, tests 2 min 8 s, signoff 30 min 50 s (spec 1767 s, three faults 82 s) |
| `.ci/run` at 48a040d (per-corner rows, two-command set-up), empty HOME | 2, `taskset -c 0,1`, nothing else heavy on the machine | 48 min 16 s: models 6 min 35 s with the first install of the environment, tests 2 min 12 s, signoff 39 min 27 s (spec 2280 s, three faults 86 s). The replay decks are those of 78ddd13, and their transistor halves, load plans and model halves used 67 CPU minutes |
| `.ci/run` at dd237c6 (tests first, `make ibis-check`), empty HOME | 2, `taskset -c 0,1`, unit tests in another tree for part of the run | 33 min 41 s: tests 1 min 43 s with the first install of the environment, models 3 min 57 s, IBIS check 24 s, signoff 27 min 35 s (spec 1591 s, three faults 64 s). The replay decks are those of 78ddd13 |

The last three 2-core runs of the full set took 38 min 45 s, 48 min 16 s and 33 min 41 s, and the cause of that spread was not measured. The full configuration is no longer run by CI.
