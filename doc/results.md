# Release 1 results

The figures below come from the clean-clone CI run of commit 281a2c9 on this machine (ngspice 45, sky130A with the section files of `libs.tech/combined/sky130.lib.spice` included directly), on eight cores:

    git clone ... && cd ... && HOME=$(mktemp -d) bash .ci/run
    python3 -m wavestc results

`.ci/run` runs `make models`, `make test` and `signoff run signoff/wavestc.toml`. A ratio is |t_model - t_transistor| / max(0.05·|t_transistor|, 2 ps), so 1 is the bound. Each figure is the worst over the six replay loads (two resistors, two rc loads, two lines) of every arc and edge that is not left out. The settling error is the largest distance of the two-pair Ku and Kd from 0 or 1 over the lead-in and the last tenth of the table, with the limit 0.02. C_comp is fitted on the light fixture (30 R_weak to VDD/2).

## Released arcs

| Cell | Corner | two_pair_delay_ratio | two_pair_slew_ratio | two_pair_settling | Left out |
|---|---|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.62 | 0.20 | 0.0017 | A fall |
| buf_8 | ss_100C_1v60 | 0.60 | 0.41 | 0.0015 | A fall |
| buf_8 | ff_n40C_1v95 | 0.88 | 0.19 | 0.0025 | A fall |
| buf_8 | tt_n40C_1v80 | 0.64 | 0.35 | 0.0028 | A fall |
| buf_8 | tt_125C_1v80 | 0.65 | 0.97 | 0.0022 | none |
| nor2_8 | tt_025C_1v80 | 0.28 | 0.12 | 0.0073 | A fall, A rise, B rise |
| nor2_8 | ss_100C_1v60 | 0.56 | 0.38 | 0.0061 | A fall, A rise, B rise |
| nor2_8 | ff_n40C_1v95 | 0.23 | 0.37 | 0.0006 | A fall, A rise, B rise |
| nor2_8 | tt_n40C_1v80 | 0.20 | 0.08 | 0.0019 | A fall, A rise, B rise |
| nor2_8 | tt_125C_1v80 | 0.28 | 0.25 | 0.0063 | A fall, A rise, B rise |

The least arc swing is 100.0000 percent of VDD on buf_8 and at least 99.9965 percent on nor2_8, at every corner.

buf_8 keeps its rising edge at every corner and its falling edge at tt_125C_1v80 only. nor2_8 keeps its B fall at every corner. Only the line loads changed since the split decks run (commit 44fb51e), and they cost two edges: buf_8 A fall at tt_025C_1v80 and nor2_8 A fall at tt_n40C_1v80 now miss on the matched line (see Lines below). The closest released figures to the bound are buf_8's slew at tt_125C_1v80 (0.97, A fall on line_z1) and delay at ff_n40C_1v95 (0.88).

## Every edge

| Cell | Arc | Edge | Corner | Worst delay ratio (load) | Worst slew ratio (load) |
|---|---|---|---|---|---|
| buf_8 | A | fall | ff_n40C_1v95 | 0.18 (line_z1) | 1.52 (line_z1) |
| buf_8 | A | fall | ss_100C_1v60 | 0.18 (resistor_4) | 1.13 (line_z1) |
| buf_8 | A | fall | tt_025C_1v80 | 0.13 (resistor_4) | 1.43 (line_z1) |
| buf_8 | A | fall | tt_125C_1v80 | 0.10 (resistor_4) | 0.97 (line_z1) |
| buf_8 | A | fall | tt_n40C_1v80 | 0.16 (line_z1) | 1.69 (resistor_4) |
| buf_8 | A | rise | ff_n40C_1v95 | 0.88 (resistor_4) | 0.19 (resistor_10) |
| buf_8 | A | rise | ss_100C_1v60 | 0.60 (resistor_4) | 0.41 (line_z1) |
| buf_8 | A | rise | tt_025C_1v80 | 0.62 (resistor_4) | 0.20 (line_z1) |
| buf_8 | A | rise | tt_125C_1v80 | 0.65 (resistor_4) | 0.38 (resistor_4) |
| buf_8 | A | rise | tt_n40C_1v80 | 0.64 (resistor_4) | 0.35 (resistor_10) |
| nor2_8 | A | fall | ff_n40C_1v95 | 1.11 (resistor_10) | 1.14 (line_z1) |
| nor2_8 | A | fall | ss_100C_1v60 | 0.38 (resistor_10) | 1.33 (line_z1) |
| nor2_8 | A | fall | tt_025C_1v80 | 0.84 (resistor_10) | 1.53 (line_z1) |
| nor2_8 | A | fall | tt_125C_1v80 | 1.02 (resistor_10) | 1.41 (resistor_4) |
| nor2_8 | A | fall | tt_n40C_1v80 | 0.70 (resistor_10) | 1.51 (line_z1) |
| nor2_8 | A | rise | ff_n40C_1v95 | 2.19 (resistor_4) | 1.54 (resistor_4) |
| nor2_8 | A | rise | ss_100C_1v60 | 1.59 (resistor_4) | 1.87 (line_z1) |
| nor2_8 | A | rise | tt_025C_1v80 | 1.80 (resistor_4) | 1.45 (resistor_4) |
| nor2_8 | A | rise | tt_125C_1v80 | 2.34 (resistor_4) | 1.84 (resistor_4) |
| nor2_8 | A | rise | tt_n40C_1v80 | 1.54 (resistor_4) | 1.29 (line_z1) |
| nor2_8 | B | fall | ff_n40C_1v95 | 0.23 (line_z1) | 0.37 (resistor_4) |
| nor2_8 | B | fall | ss_100C_1v60 | 0.56 (resistor_4) | 0.38 (line_z1) |
| nor2_8 | B | fall | tt_025C_1v80 | 0.28 (resistor_10) | 0.12 (line_z1) |
| nor2_8 | B | fall | tt_125C_1v80 | 0.28 (resistor_4) | 0.25 (line_z1) |
| nor2_8 | B | fall | tt_n40C_1v80 | 0.20 (resistor_10) | 0.08 (resistor_4) |
| nor2_8 | B | rise | ff_n40C_1v95 | 1.52 (resistor_4) | 1.80 (resistor_4) |
| nor2_8 | B | rise | ss_100C_1v60 | 2.05 (resistor_4) | 1.41 (resistor_4) |
| nor2_8 | B | rise | tt_025C_1v80 | 2.15 (resistor_4) | 1.68 (resistor_4) |
| nor2_8 | B | rise | tt_125C_1v80 | 2.12 (resistor_4) | 2.41 (resistor_4) |
| nor2_8 | B | rise | tt_n40C_1v80 | 1.90 (resistor_4) | 1.17 (resistor_4) |

Every miss is on the 4 and 10 R_weak resistors or on the lines. On the resistors the output edge of the transistor cell is 10 to 30 ps long and the bound is the 2 ps floor or little more. The falling misses on line_z1 are on the matched line, the heaviest falling load (see Lines below). The rc loads, whose edges are set by the load, stay below 0.61 everywhere. The nor2_8 rising edges, which pull up through the series p-stack, miss at every corner, with the model late.

## Lines

Final Z0, TD and far-end levels of every line point, over arcs and corners, from the bench records (`build/replay/CORNER/CELL.csv`) of the same run. Levels are shares of VDD, read two TD after the far end leaves its start. A rising step must reach 0.9 and a falling one 0.1.

| Cell | Edge | Load | Z0 | TD | TD lengthened after the transistor run | First step, transistor | Ringback, transistor | First step, model |
|---|---|---|---|---|---|---|---|---|
| buf_8 | fall | line_z1 | 305 to 652 Ω | 36.8 to 54.0 ps | 0 of 5 | 0.070 to 0.094 | 0.070 to 0.094 | 0.084 to 0.102 |
| buf_8 | fall | line_z3 | 916 to 1955 Ω | 36.8 to 54.0 ps | 0 of 5 | -0.774 to -0.698 | 0.501 to 0.587 | -0.776 to -0.698 |
| buf_8 | rise | line_z1 | 925 to 1408 Ω | 13.1 to 28.3 ps | 1 of 5 | 0.902 to 0.922 | 0.866 to 0.922 | 0.898 to 0.920 |
| buf_8 | rise | line_z3 | 2776 to 4223 Ω | 10.4 to 23.9 ps | 0 of 5 | 1.162 to 1.501 | 0.530 to 0.572 | 1.144 to 1.521 |
| nor2_8 | fall | line_z1 | 305 to 652 Ω | 21.9 to 30.7 ps | 2 of 10 | 0.032 to 0.099 | 0.060 to 0.099 | 0.031 to 0.092 |
| nor2_8 | fall | line_z3 | 916 to 1955 Ω | 21.1 to 27.4 ps | 0 of 10 | -0.808 to -0.510 | 0.422 to 0.602 | -0.813 to -0.518 |
| nor2_8 | rise | line_z1 | 1690 to 2916 Ω | 20.4 to 33.1 ps | 0 of 10 | 0.927 to 0.950 | 0.756 to 0.863 | 0.910 to 0.925 |
| nor2_8 | rise | line_z3 | 5071 to 8748 Ω | 16.7 to 26.9 ps | 0 of 10 | 1.078 to 1.173 | 0.478 to 0.574 | 1.006 to 1.189 |

The 1 times lines are matched to the switching side, so their far ends approach the rail with little ringback, and the 3 times lines overshoot the rail by up to 0.81 VDD and ring back past mid-rail, which the first-crossing rule leaves out of delay and slew. Three of the 60 line edges, all at ss_100C_1v60, needed a longer TD after the transistor run, one of them twice. On line_z1 the model's step minus the transistor's is -0.004 to +0.004 VDD on buf_8 rise, +0.007 to +0.014 on buf_8 fall (short of the rail), -0.026 to -0.012 on nor2_8 rise and -0.018 to 0 on nor2_8 fall.

The matched line is the heaviest load of a falling edge (Z0 of 305 to 652 Ω, 36.8 to 54.0 ps on buf_8, 83 to 121 fF), and the two-pair model's slew on it is 1.13 to 1.53 times the bound on buf_8 A fall at four corners and on nor2_8 A fall at five. Two edges that passed with the lines of commit 44fb51e now miss there and stand in `signoff/pending`: buf_8 A fall at tt_025C_1v80 (slew ratio 1.43) and nor2_8 A fall at tt_n40C_1v80 (1.51).

Commit 93f9ee6 had the lines at 1 and 3 times R_fix and raised Z0 when the transistor's step fell short (`HOME=$(mktemp -d) bash .ci/run` on a clean clone, eight cores). Its nor2_8 rising lines ended at 3.1 to 6.7 times R_fix for line_z1 and 3.0 to 7.8 times for line_z3, nearly one load, and its `make bench` halving moved nor2_8 A rise slew on line_z1 at ss_100C_1v60 by 0.26 ps, past the 0.02 ps limit. The same run showed what the rule is for. With the split decks' lines, nor2_8 A rise on line_z3 at ff_n40C_1v95 had stepped between the thresholds, and its slew ratio of 8.69 fell to 1.54 once the line cleared them.

## Time step

`taskset -c 0,1 make bench` at commit 44fb51e halved every step limit on one corner for each cell and compared the figures. A table time is the 20, 50 or 80 percent crossing of a V-t waveform on its own swing. A model-minus-transistor time is the delay or slew difference of a replay point. The limit is 0.02 ps.

| Cell | Corner | Largest change of a table time | Largest change of a model-minus-transistor time |
|---|---|---|---|
| buf_8 | tt_025C_1v80 | 0.0082 ps (A rise, light fixture, 80 percent) | 0.0086 ps (A fall, rc_10_1, delay) |
| nor2_8 | ss_100C_1v60 | 0.0055 ps (A fall, light fixture, 80 percent) | 0.0185 ps (B rise, line_z1, delay) |

Before the rc window was cut from 12 to 4 R_weak·C at 1/10000 of the window, the same run moved buf_8's rc_10_1 delay by 0.38 ps. CI does not run the halving.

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

CPU seconds of each part at commit 44fb51e, from `taskset -c 0,1 make bench` on a quiet machine (2 workers):

| Cell | Corner | I-V | AC | V-t | Fit | Load plan | Transistor halves | Model halves | Processes |
|---|---|---|---|---|---|---|---|---|---|
| buf_8 | ff_n40C_1v95 | 1.0 | 0.4 | 3.2 | 0.2 | 4.8 | 17.2 | 2.1 | 19 |
| buf_8 | ss_100C_1v60 | 1.0 | 0.5 | 4.7 | 0.2 | 5.5 | 16.8 | 2.6 | 19 |
| buf_8 | tt_025C_1v80 | 1.0 | 0.5 | 4.8 | 0.4 | 5.5 | 16.8 | 2.6 | 19 |
| buf_8 | tt_125C_1v80 | 0.8 | 0.3 | 3.5 | 0.2 | 5.8 | 19.3 | 2.8 | 19 |
| buf_8 | tt_n40C_1v80 | 1.1 | 0.3 | 3.2 | 0.3 | 5.0 | 19.7 | 3.0 | 19 |
| nor2_8 | ff_n40C_1v95 | 3.5 | 0.7 | 10.5 | 0.4 | 14.6 | 50.6 | 4.7 | 23 |
| nor2_8 | ss_100C_1v60 | 1.9 | 0.6 | 10.4 | 0.5 | 13.3 | 56.1 | 4.8 | 23 |
| nor2_8 | tt_025C_1v80 | 2.6 | 0.5 | 9.9 | 0.4 | 12.2 | 51.7 | 5.0 | 23 |
| nor2_8 | tt_125C_1v80 | 1.9 | 0.6 | 9.5 | 0.7 | 16.5 | 63.2 | 5.3 | 23 |
| nor2_8 | tt_n40C_1v80 | 3.2 | 0.8 | 10.2 | 0.4 | 15.9 | 59.2 | 5.3 | 23 |

The first build and replay of both cells at five corners took 334 s on the two cores, and a second run of the same build and replays started no ngspice process and took 13.8 s. Characterisation with its fit costs 4.8 to 6.7 s of CPU per arc and corner on buf_8 and 6.3 to 7.5 s on nor2_8, against the 15 s allowed, of which the C_comp fit is 0.2 to 0.4 s. The replay with its load plan costs 24 to 28 s per arc and corner on buf_8 and 35 to 43 s on nor2_8.

| Run | Cores | Time |
|---|---|---|
| `.ci/run` at 4cec5bd (first build) | 2, `taskset -c 0,1` | 62 min 55 s |
| `.ci/run` at 44fb51e (split decks) | 2, `taskset -c 0,1` | 7 min 47 s: models 1 min, tests 1 min, signoff 5 min 24 s (spec 311 s, the nor2_8 fault 12 s) |

The same `make bench` projects the six cells of the brief (16 arcs at five corners) from the costliest arc measured here: 10.1 minutes of CPU for characterisation, 56.7 for the replays and 4.2 for four faults, about 35.5 minutes on 2 cores before the tests, within the 45 minutes that we hold `.ci/run` to. The replays alone are over the plan's 40 CPU minutes, and `signoff/pending` lists it (`ci:replay_cpu`). The projection is an estimate printed by `make bench`, not a test.
