# Release 1 results

The figures below come from the clean-clone CI run of commit c0bf4bf on this machine (ngspice 45, sky130A with the section files of `libs.tech/combined/sky130.lib.spice` included directly), pinned to two cores:

    git clone ... && cd ... && HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run
    python3 -m wavestc results

`.ci/run` runs `make models`, `make test` and `signoff run signoff/wavestc.toml`. A ratio is |t_model - t_transistor| / max(0.05·|t_transistor|, 2 ps), so 1 is the bound. Each figure is the worst over the six replay loads (two resistors, two rc loads, two lines) of every arc and edge that is not left out. The settling error is the largest distance of the two-pair Ku and Kd from 0 or 1 over the lead-in and the last tenth of the table, with the limit 0.02. C_comp is fitted on the light fixture (30 R_weak to VDD/2).

## Released arcs

| Cell | Corner | two_pair_delay_ratio | two_pair_slew_ratio | two_pair_settling | Left out |
|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.62 | 0.91 | 0.0017 | none |
| buf_8 | ss_100C_1v60 | 0.60 | 0.43 | 0.0015 | A fall |
| buf_8 | ff_n40C_1v95 | 0.88 | 0.23 | 0.0025 | A fall |
| buf_8 | tt_n40C_1v80 | 0.64 | 0.35 | 0.0028 | A fall |
| buf_8 | tt_125C_1v80 | 0.65 | 0.58 | 0.0022 | none |
| nor2_8 | tt_025C_1v80 | 0.28 | 0.28 | 0.0073 | A fall, A rise, B rise |
| nor2_8 | ss_100C_1v60 | 0.56 | 0.36 | 0.0061 | A fall, A rise, B rise |
| nor2_8 | ff_n40C_1v95 | 0.11 | 0.37 | 0.0006 | A fall, A rise, B rise |
| nor2_8 | tt_n40C_1v80 | 0.70 | 0.84 | 0.0019 | A rise, B rise |
| nor2_8 | tt_125C_1v80 | 0.28 | 0.24 | 0.0063 | A fall, A rise, B rise |

The least arc swing is 100.0000 percent of VDD on buf_8 and at least 99.9965 percent on nor2_8, at every corner.

buf_8 keeps its rising edge at every corner and its falling edge at tt_025C_1v80 and tt_125C_1v80. nor2_8 keeps its B fall at every corner and its A fall at tt_n40C_1v80. The released and left-out edges are the same as in the split decks run (commit 44fb51e). Only the line loads changed, and of the released figures nor2_8's slew at tt_025C_1v80 moved most, from 0.08 to 0.28 (B fall, now on line_z3), then buf_8's slew at ss_100C_1v60 from 0.26 to 0.43 (A rise on line_z3). The largest moves are on left-out edges. nor2_8 A rise slew at ff_n40C_1v95 fell from 8.69 on line_z3 to 1.54 on resistor_4, because that line's first step had stopped between the thresholds and the 80 percent crossing came a round trip late on both sides. The closest released figures to the bound are buf_8's slew at tt_025C_1v80 (0.91, A fall on resistor_10) and delay at ff_n40C_1v95 (0.88).

## Every edge

| Cell | Arc | Edge | Corner | Worst delay ratio (load) | Worst slew ratio (load) |
|---|---|---|---|---|---|
| buf_8 | A | fall | ff_n40C_1v95 | 0.14 (rc_10_0p25) | 1.04 (resistor_4) |
| buf_8 | A | fall | ss_100C_1v60 | 0.18 (resistor_4) | 1.04 (resistor_10) |
| buf_8 | A | fall | tt_025C_1v80 | 0.13 (resistor_4) | 0.91 (resistor_10) |
| buf_8 | A | fall | tt_125C_1v80 | 0.10 (resistor_4) | 0.58 (line_z3) |
| buf_8 | A | fall | tt_n40C_1v80 | 0.11 (rc_10_0p25) | 1.69 (resistor_4) |
| buf_8 | A | rise | ff_n40C_1v95 | 0.88 (resistor_4) | 0.23 (line_z3) |
| buf_8 | A | rise | ss_100C_1v60 | 0.60 (resistor_4) | 0.43 (line_z3) |
| buf_8 | A | rise | tt_025C_1v80 | 0.62 (resistor_4) | 0.29 (line_z3) |
| buf_8 | A | rise | tt_125C_1v80 | 0.65 (resistor_4) | 0.38 (resistor_4) |
| buf_8 | A | rise | tt_n40C_1v80 | 0.64 (resistor_4) | 0.35 (resistor_10) |
| nor2_8 | A | fall | ff_n40C_1v95 | 1.11 (resistor_10) | 0.62 (resistor_4) |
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

Every miss is on the lightest loads, the 4 and 10 R_weak resistors and the lines, where the output edge of the transistor cell is 10 to 40 ps long and the bound is the 2 ps floor or little more. The rc loads, whose edges are set by the load, stay below 0.61 everywhere. The nor2_8 rising edges, which pull up through the series p-stack, miss at every corner, with the model late.

## Lines

Final Z0, TD and far-end levels of every line point, over arcs and corners, from the bench records (`build/replay/CORNER/CELL.csv`) of the same run. Levels are shares of VDD, read two TD after the far end leaves its start. A rising step must reach 0.9 and a falling one 0.1.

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

Every line's first step passes its last threshold by the 10 percent of VDD, the closest being nor2_8 on line_z1 at 0.098 VDD. The far end then rings back past mid-rail on every line_z3 point, which the first-crossing rule leaves out of delay and slew. One of the 60 line edges (nor2_8 B fall on line_z1 at tt_125C_1v80) needed a longer TD after the transistor run. The judged points on lines stay at or below 0.55 for delay and 0.87 for slew (buf_8 A fall on line_z3 at tt_025C_1v80). The model's falling step on buf_8 goes 0.08 to 0.19 VDD further below ground than the transistor's, and the slew still passes.

Two earlier line rules were run and replaced after review (`doc/design_review.rst`). At commit 93f9ee6 the lines were 1 and 3 times R_fix and Z0 was raised after the transistor run. nor2_8's rising lines ended at 3.1 to 6.7 and 3.0 to 7.8 times R_fix, nearly one load, and `make bench` moved nor2_8 A rise slew on line_z1 at ss_100C_1v60 by 0.26 ps on halving. At commit 4dd8c77 the 1 times line was matched to the switching side. It was the heaviest falling load (83 to 121 fF on buf_8), it put the 20 percent crossing on the slow approach to ground, and buf_8 A fall at tt_025C_1v80 and nor2_8 A fall at tt_n40C_1v80 missed on it with slew ratios of 1.43 and 1.51.

A probe at commit c0bf4bf, outside CI, ran every line of both cells at all five corners once more with its final Z0 and TD but fed without reflection from the driver, as the load plan feeds its copy, and compared the transistor's delay and slew with the bench's. The driver's kick against the edge reflects and reaches the far end during the edge, so the real line's slew differs from the copy's by up to 1.18 times the bound (nor2_8 B fall on line_z3 at ss_100C_1v60) and its delay by up to 0.51 times. Both halves of the replay see their own kick's reflection. The design note explains why the rule keeps it.

## Time step

`taskset -c 0,1 make bench` at commit c0bf4bf halved every step limit on one corner for each cell and compared the figures. A table time is the 20, 50 or 80 percent crossing of a V-t waveform on its own swing. A model-minus-transistor time is the delay or slew difference of a replay point. The limit is 0.02 ps.

| Cell | Corner | Largest change of a table time | Largest change of a model-minus-transistor time |
|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.0082 ps (A rise, light fixture, 80 percent) | 0.0084 ps (A fall, rc_10_1, delay) |
| nor2_8 | ss_100C_1v60 | 0.0055 ps (A fall, light fixture, 80 percent) | 0.0067 ps (B rise, line_z1, delay) |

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

## Budget

CPU seconds of each part at commit c0bf4bf, from `taskset -c 0,1 make bench` (2 workers, with a CI run on two other cores of the machine):

| Cell | Corner | I-V | AC | V-t | Fit | Load plan | Transistor halves | Model halves | Processes |
|---|---|---|---|---|---|---|---|---|---|
| buf_8 | ff_n40C_1v95 | 1.4 | 0.5 | 5.2 | 0.4 | 2.1 | 18.1 | 3.0 | 18 |
| buf_8 | ss_100C_1v60 | 1.1 | 0.5 | 5.5 | 0.4 | 2.6 | 17.9 | 3.1 | 18 |
| buf_8 | tt_025C_1v80 | 1.2 | 0.5 | 5.5 | 0.4 | 3.1 | 15.9 | 2.2 | 18 |
| buf_8 | tt_125C_1v80 | 1.2 | 0.5 | 4.4 | 0.4 | 2.8 | 15.9 | 2.5 | 18 |
| buf_8 | tt_n40C_1v80 | 1.1 | 0.5 | 5.3 | 0.4 | 2.9 | 16.7 | 3.1 | 18 |
| nor2_8 | ff_n40C_1v95 | 3.5 | 0.6 | 9.2 | 0.5 | 9.3 | 70.5 | 6.9 | 20 |
| nor2_8 | ss_100C_1v60 | 3.1 | 0.8 | 12.4 | 0.7 | 6.3 | 51.7 | 5.1 | 20 |
| nor2_8 | tt_025C_1v80 | 3.7 | 0.8 | 14.2 | 0.6 | 5.7 | 51.6 | 5.0 | 20 |
| nor2_8 | tt_125C_1v80 | 1.9 | 0.5 | 8.7 | 0.7 | 8.6 | 62.2 | 5.0 | 21 |
| nor2_8 | tt_n40C_1v80 | 2.5 | 0.6 | 9.8 | 0.5 | 8.9 | 68.0 | 6.7 | 20 |

The first build and replay of both cells at five corners took 344 s on the two cores, and a second run of the same build and replays started no ngspice process and took 11.8 s. Characterisation with its fit costs 6.5 to 7.6 s of CPU per arc and corner on buf_8 and 5.9 to 9.7 s on nor2_8, against the 15 s allowed. The replay with its load plan costs 21 to 24 s per arc and corner on buf_8 and 31 to 43 s on nor2_8. The load plan is now an I-V deck and one deck of the lines' first waves, without the R_fix V-t decks.

| Run | Cores | Time |
|---|---|---|
| `.ci/run` at 4cec5bd (first build) | 2, `taskset -c 0,1` | 62 min 55 s |
| `.ci/run` at 44fb51e (split decks) | 2, `taskset -c 0,1` | 7 min 47 s: models 1 min, tests 1 min, signoff 5 min 24 s (spec 311 s, the nor2_8 fault 12 s) |
| `.ci/run` at c0bf4bf (line rule, two faults) | 2, `taskset -c 2,3` | 7 min 42 s: models 54 s, tests 51 s, signoff 5 min 20 s (spec 300 s, two faults 20 s) |

The same `make bench` projects the six cells of the brief (16 arcs at five corners) from the costliest arc measured here: 12.9 minutes of CPU for characterisation, 57.8 for the replays and 5.2 for four faults, about 37.9 minutes on 2 cores before the tests, within the 45 minutes that we hold `.ci/run` to. The replays alone are over the plan's 40 CPU minutes, and `signoff/pending` lists it (`ci:replay_cpu`). The projection is an estimate printed by `make bench`, not a test.
