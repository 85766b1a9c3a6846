# wavestc design

This note describes the Release 1 chain and the one-pair methods of Release 2 as they are built, for a colleague who knows IBIS and Liberty. The method is the one of "Analog SPICE Behavioral Model for Digital I/O Pin Based on IBIS Model" (sections 2.2 and 2.3): the current out of the driver pin is Ku(t)·Ipu(V) + Kd(t)·Ipd(V), plus C_comp. The two-pair method solves Ku and Kd at every time point from two V-t tables of the same edge, and its models are the ones we release. The one-pair methods get them from one table and are kept for the comparison.

## Cells, arcs and corners

Arcs come from the kit Liberty `function` and `three_state` strings, evaluated over every side state, and are checked against the kit's own timing groups (related pins, senses, enable and disable groups). Release 1 builds six cells, with 16 arcs:

| Cell | Arcs (key: side state) |
|---|---|
| sky130_fd_sc_hd__buf_8 | `A` |
| sky130_fd_sc_hd__nor2_8 | `A`: B=0. `B`: A=0 |
| sky130_fd_sc_hd__clkbuf_4 | `A` |
| sky130_fd_sc_hd__a21oi_4 | `A1`: A2=1 B1=0. `A2`: A1=1 B1=0. `B1_A1_0_A2_0`, `B1_A1_0_A2_1`, `B1_A1_1_A2_0` |
| sky130_fd_sc_hd__mux2i_2 | `A0_A1_0_S_0`, `A0_A1_1_S_0`, `A1_A0_0_S_1`, `A1_A0_1_S_1`, `S_A0_0_A1_1`, `S_A0_1_A1_0` |
| sky130_fd_sc_hd__inv_2 | `A` |

inv_2 is the replay receiver, and it is also a cell of the chain, because Yosys needs an inverter in any library that it maps with. ebufn_4 follows with its three-state model.

An arc's key is its moving input alone when that input has one side state, and otherwise the input followed by each side pin and its level, in the order of the pin names, joined by `_` (`B1_A1_0_A2_1` is B1 moving with A1=0 and A2=1). The same key names the IBIS `[Model]` (`a21oi_4_B1_A1_0_A2_1`), the behavioural subcircuit, the bench figures, the records and the `left_out` rows, and `arcs.parse_arc_key` reads it back given the cell's input names, which may themselves hold `_` (TE_B). The IBIS `[Notes]` name the side state of every model. The corners are read from `signoff/wavestc.limits.toml`. tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 are checked against their kit Liberty headers. tt_n40C_1v80 and tt_125C_1v80 have no kit Liberty, so their thresholds (50 percent delay, 20 and 80 percent slew) and max_capacitance are taken from tt_025C_1v80.

## Configurations

`signoff` runs one of two configurations. Both include `signoff/cells.toml`, which holds the cells, their arcs and replay benches, the `[spice]` options and every `[[fault]]`, and each includes the locked limits file of its own name.

| Configuration | signoff name | Corners | Run by |
|---|---|---|---|
| `signoff/wavestc.toml` | `wavestc` | all five | `make signoff`, and `signoff run signoff/wavestc.toml --release` for a release |
| `signoff/wavestc_sample.toml` | `wavestc_sample` | tt_025C_1v80 and ff_n40C_1v95 | `make signoff-sample`, in CI |

The sample's limits hold the rows of the full specification for its two corners, and the rows without a corner as they are, so every row of the sample is also a row of the full run. `make models`, `make ibis-check` and `make left-out` take the configuration from `CONFIGURATION`, the full one by default, and `.ci/run` sets it to the sample, so CI builds and checks only the sample's corners. The fault builds remake their cell at tt_025C_1v80, which both runs have.

`signoff` takes a pending row as its own when the first field of the key matches the name of the configuration it runs, so the key says in which run a row holds:

| Key | Holds in |
|---|---|
| `wavestc*:spec:ITEM` | both runs, for example the rows of ebufn_4, which is not built yet |
| `wavestc:spec:ITEM` | the full run alone, as the rows of a corner outside the sample must be |
| `left_out:`, `one_pair:` and the other keys of the project | the project's list check of each run, for the corners of that run |

The list check, `make left-out`, reads the bench records of the configuration's corners and fails when an arc and edge of a configured cell has no record at one of them, or when a file holds a record of another cell or corner. It leaves the left-out rows of the other corners alone, and fails on a row whose corner is in neither configuration. It then holds the signoff rows of the list to the rules of the left-out arcs (below) in both runs, since they need no records, and refuses a key that names neither run or no check, a spec key that reaches no row of a run it names, and a spec key that leaves out a run holding a row it reaches. So a `wavestc*:` row of ss_100C_1v60 is refused, because the sample has no such row, and so is a `wavestc:` row of tt_025C_1v80, because the sample would fail on it. Keys are matched as `signoff` matches them, with `*` as the only wildcard. An edge that is not extractable has no record, so it fails this check as well as the settling row.

The check then reads the one-pair records, apart from the two-pair ones, against the rows `one_pair:METHOD:CELL/CORNER`, one for each method, cell and corner with something to name. The reason of such a row is entries joined by `; `, each `ARC/EDGE` followed by the worst delay and slew ratios or by `not extractable:` and the build's reason, and then the run, as `left-out --rows COMMIT` prints it. The check fails on a garbled row, a miss or an edge not extractable that its row does not name, a named edge that passes, was extracted or was not measured, an extractable edge with no record, a row with nothing left to name, a row of a cell that is not configured, and a cell and corner whose build index is missing.

## Characterisation

Each cell and corner is characterised by small ngspice decks, each its own process with `set num_threads=1` in its own run folder. The cell in every deck is its netlist from `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`. These are the kit's plain SPICE netlists, with no layout parasitics. Against netlists extracted from the cells' layouts, the released models are early and miss the bound at every corner. The model part of every deck is the list of files that the corner's section of `sky130.lib.spice` includes, read from that section by the kit reader and written as `.include` lines. Loading the section through `.lib` costs about 9 s of CPU in ngspice 45, and the same files included directly cost about 0.5 s.

| Deck | Copies of the cell | Gives |
|---|---|---|
| `CELL__CORNER__iv` | two per arc, output high and output low, on one swept node | pull-up and pull-down tables, -VDD to 2·VDD in 10 mV steps |
| `CELL__CORNER__ac` | one per arc and one per input pin | C_comp = Im(Y)/ω at 1 GHz with the output at VDD/2, high and low, and each input's capacitance |
| `CELL__CORNER__ARC__EDGE__vt` | three, on one input ramp | R_fix to VDD, R_fix to ground, and 30 R_weak to VDD/2 (the light fixture) |

All DC copies hang on one swept node through 0 V sources, so one `dc` command gives every table of the cell, with the models loaded once. The V-t and AC decks follow, run by the job pool, and each transient solves only the three copies that it measures.

R_fix is (VDD/2) divided by the mean of |Ipu(VDD/2)| and |Ipd(VDD/2)|, and the light fixture is 30 R_weak, where R_weak is (VDD/2) over the weaker of the two currents. Both are taken from the I-V deck in Python and rounded to two figures before the V-t decks are written. The input is a straight ramp with a 50 ps 20 to 80 percent slew, and time zero of every table is its 50 percent crossing. Tables start 20 ps before the ramp does. The transient window starts at 2 ns and doubles, three times at most, until every output over the last tenth of the window stays within 0.1 percent of VDD.

Every deck is cached under `build/cache/KEY`. The key hashes the deck text with the path of every included file that is not a kit file replaced by its order, the content of those files (nested includes too), the `.spiceinit`, the ngspice version line and the kit's `nodeinfo.json`, which stands for the kit files. A changed cell netlist therefore never hits an old entry, and the same deck staged under two folders hits one.

## IBIS files

`build/ibis/CORNER/CELL.ibs` is IBIS 5.0 with the typical column only. Each arc is a `[Model]` under one `[Model Selector]`, and each input pin has an Input model with its AC capacitance (the mean of input low and high). Currents are positive into the pin and `[Pullup]` is referenced to VDD. Each edge carries three waveforms on one shared time grid: R_fix to VDD, R_fix to ground, and the light fixture, 30 R_weak to VDD/2. All three are fit fixtures and none is a replay load. I-V tables are resampled to 100 rows and waveforms to 1000 by adding points where linear interpolation errs most, and the worst error of each table goes into `build/characterise.log` (about 7 µA on the I-V tables and 0.1 µV on the waveforms). The waveform resampler first seeds six evenly spaced rows in the lead-in before the input ramp and five in the last tenth of the table, so that the settling error always rests on at least five rows of each window. Both windows are nearly flat, and without the seeds the bend search left a single row in each.

Each written file is read back by two parsers besides our own, and CI compares what they read. The parser of pyibis-ami reads the component, the models and the I-V tables, but passes over the waveform tables. eda-ibis-parser reads every `[Rising Waveform]` and `[Falling Waveform]` with its `R_fixture` and `V_fixture`, and every row's time and typical voltage must agree with our reader to the eight digits written. This is `make ibis-check`, which CI runs right after `make models` on every file of every configured cell and corner. It also checks what each cell needs: the cell's name in `[Component]`, one driver model per arc with both I-V tables and both edges, one Input model per input pin, and at most 100 I-V rows and 1000 waveform rows. A missing file fails it, and every file is checked before it stops. The unit tests of the check use small files under `tests/cases/ibis`, so `make test` needs no build.

`[Package]` is written with zeros, because the pin of a cell has no package. The reader keeps its values, and the build refuses a file whose package is not zero, since the behavioural model has none.

## C_comp

C_comp is fitted on the light fixture. For each arc we solve the two-pair STC with a trial C_comp, integrate the behavioural model on the light fixture with scipy, and take the C_comp that best matches that fixture's 50 percent time and 20 to 80 percent time, each on its own swing, on both edges (bounded Brent search between a tenth and three times the AC value). An arc whose fit fails is built as not extractable, with the reason, and the build goes on.

The plan wrote the AC mean and offered a fixture of R_fix to VDD/2 for a second value. We must say plainly that we moved away from the AC mean after seeing its replay results on buf_8 at tt, where the rising edge missed the light loads. The fixture of R_fix to VDD/2 is as heavy as the two fit fixtures, so its fit follows the model's own residual and gave 17.3 fF. The light fixture's edge is set by the pin's own capacitance. It is 30 R_weak, three times the lightest replay load (10 R_weak), and the load generator refuses any replay load within a factor of two of a fit fixture that ends at the same voltage, so no replay point is one the fit has seen. A first version scaled the fixture from R_fix, and on nor2_8, whose pull-down is about five times its pull-up, 30 R_fix landed within 5 percent of the 10 R_weak replay load. The AC values stay in each IBIS file's notes, and `make models` takes `--c-comp ac` to build with them.

One constant C_comp can't follow a pin capacitance that changes with the output voltage. The two-pair solve puts the difference into Ku and Kd at the fixtures' own dV/dt, so a load that moves the pin at another rate sees it as a drive error. On a21oi_4 A1 fall at ss_100C_1v60 the cell's output capacitance, taken from the pin current with the output held at six levels and moving on the rc loads, is 9.6 to 12.6 fF from 0.8 VDD up and 5.6 to 6.6 fF from mid-rail down to 0.3 VDD, against 4.3 fF of C_comp. The model therefore crosses 0.95 VDD 3 to 4 ps after the transistor on the light rc loads. Swept from 4.3 to 10 fF, and in steps of 0.02 fF from 4.60 to 4.70 fF, no constant C_comp brings both resistor_4 and rc_10_0p1 within the bound (the worse of the two never drops below 1.04), so the edge is left out at that corner. These figures come from a probe at commit 1c29485, run outside the bench.

## Two-pair STC

Everything downstream reads the IBIS file back. At every time point of an edge the 2 by 2 system

    Ku·Ipu(V_k) + Kd·Ipd(V_k) = (V_k - V_fixture,k)/R_fixture + C_comp·dV_k/dt,   k = VDD and ground fixtures

is solved with numpy, with dV/dt from second-order differences on the non-uniform grid. The worst condition number is kept. A matrix that is singular to working precision marks the arc and edge as not extractable with the time where it happened, and the build goes on.

The settling error is the largest distance of Ku and Kd from their rail values over the lead-in and over the last tenth of the table. A lead-in point counts only when the next table point is still at or before the ramp start. On nor2_8 the output moves through the input's gate-drain capacitance the instant the ramp starts, and a derivative taken across the ramp start read that real kick as a 0.16 settling error. It is part of the edge, not of the lead-in.

## One-pair STC

The two one-pair methods of the paper read one fixture of each edge from the same IBIS file, the one that the edge pulls against (R_fix to ground for a rise and to VDD for a fall, as in the paper's Fig. 9), and use the file's C_comp, as a user holding a one-pair file would. Their coefficients are computed by `make models` from the file read back (`wavestc/onepair.py`) and go into `build/behavioural/CORNER/CELL.one_pair.sp` as subcircuits named by method (`wavestc__nor2_8__A__rise__linear`). They never gate, so that file is not part of the released library, and every edge gets them, left-out ones included.

**linear.** With Kd = 1 - Ku the fixture equation has one unknown at each row:

    Ku = (I_fix + C_comp·dV/dt - Ipd(V)) / (Ipu(V) - Ipd(V))

with both tables as currents out of the pin. Between the rails the denominator is the sum of two magnitudes. Below ground the pull-down conducts in reverse, and on a rising edge the input's kick takes the pin there (nor2_8 A rise dips 80 mV at ss), where the denominator can pass through zero. A row beyond a rail therefore takes the rail values of its side of the edge, the start before the 50 percent crossing of the waveform's own swing and the end after it, and the rows taken so are counted and printed. A row between the rails whose denominator is below 5 percent of the larger of |Ipu(V)| and |Ipd(V)| makes the edge not extractable for the method, with the row named. Nothing is clipped.

**nonlinear.** The switching interval runs from t_start, where the waveform has left its first level by 1 percent of VDD in the edge's own direction, to t_end, from which it stays within 1 percent of VDD of its last level. A kick against the edge does not start it. The device that turns on follows a·(t - t_start)² up to a knee and then a line that reaches 1 at t_end, with value and slope continuous at the knee, so a = 1/((t_k - t_start)·(t_k - t_start + 2·(t_end - t_k))). The device that turns off follows the same shape mirrored and compressed into the first half of the interval, from 1 at t_start to 0 at the Pf point, t_start + 0.5·(t_end - t_start), knee included, and stays at 0.

t_start, the knee and t_end are fitted to the fixture waveform over the interval with a quarter of its length added on either side, and t_start may not leave that window. The forward model starts from the level at which the subcircuit rests on the fixture before t_start. The waveform's own value at the window start would be wrong there, because on nor2_8 the kick against the edge is already under way (-67 mV on A rise at tt), and a fit started on it reported 40 mV of misfit where ngspice replaying the written subcircuit was 70 mV from the waveform. The forward model integrates the one-node fixture equation with the trapezoidal integrator of the C_comp fit, in 400 steps over that window. A grid of 180 trials (four starts, nine knees, five lengths about the measured interval) is integrated in one vectorised pass, then a grid of 125 about the best of them with half the spacing, and lmfit's Levenberg-Marquardt refines the best of the second. Its Jacobian is taken by forward differences of 1e-4 of the interval on each parameter. A single trial is integrated in plain Python floats, because numpy's cost per call on one-element arrays made each of lmfit's evaluations about ten times slower, and the two paths agree within 1e-15 V. The fit must converge within 120 evaluations of the residual, with relative tolerances of 1e-5 on the parameters and the sum of squares, or the edge is not extractable for the method. lmfit does not count the Jacobian against that cap, and each Jacobian costs four integrations of one trial. With one grid, 600 steps, tolerances of 1e-6 and numpy for every trial, the costliest edges took 2.3 to 2.5 s of CPU in a build of six workers, past the 2 s of the budget. A tolerance of 1e-4 saved only 15 percent and moved the knee of mux2i_2 A1 rise at tt_n40C_1v80 by 7.5 ps for a change in misfit of 0.03 mV, so the misfit is flat along the knee on some edges and the tolerance was kept at 1e-5. The shapes are monotone and cannot make the kick or an overshoot, so the worst misfit against the waveform is printed with each edge. Fits are cached under `build/fits` by the content of the IBIS file, of the fitting code and the IBIS reader as imported, and the versions of numpy, scipy and lmfit. The subcircuit's time base is the waveform's own rows with the shape's knots and 400 even points over the interval added, so that `pwl()` follows the square-law part.

The settling error of both methods is taken as for two-pair. It is zero for the non-linear shapes by construction unless the fitted interval reaches the lead-in or the last tenth of the table.

## Behavioural decks

`build/behavioural/CORNER/CELL.sp` holds one subcircuit per released arc and edge (`decks/behavioural.sp`). The pull-down B-source sinks Kd·Ipd from the pin with the IBIS sign, the pull-up sources Ku·Ipu into the pin from its VDD-referenced table, and both use ngspice's `pwl()`, which extrapolates linearly past the table ends (the tables span -VDD to 2·VDD, past any replay). Ku and Kd are table lookups in time, `pwl(time - ...)` B-sources, placed so that table time zero lands on `td`, the replay input's 50 percent crossing. Because `pwl()` extrapolates, each table gets an end knot a second before and after it with the end value, which holds the coefficient flat through any replay window.

The plan had Ku and Kd as delayed PWL voltage sources. Each of their thousand knots is a breakpoint, and in a deck with twelve or more models some knot always lands a few femtoseconds from another breakpoint (the input ramp's corner, or a line's delayed edge), where ngspice stops with "timestep too small". The B-source table has no breakpoints of its own, and on buf_8 at tt it gave the same ratios as the PWL sources to within 0.01. A 1 TΩ resistor from the pin to ground gives the DC solution a path when a line load leaves the pin floating.

The index `CELL.json` holds, under `one_pair` in each edge's entry, each method's subcircuit or none, the reason when it could not extract the edge, the settling error, the least and greatest Ku, the number of waveform points beyond a rail, the non-linear fit's worst misfit and number of integrations, and the CPU it took. The build log has a line for each method and edge, and the ledger holds the one-pair CPU of each cell and corner as `onepair_CELL__CORNER`.

## Benches

`signoff` runs two commands for each cell at each corner, with its own model header and kit netlist for the transistor side.

| Bench | Deck | Prints |
|---|---|---|
| `arcs_CELL` | every declared arc, both edges, into an inv_2 input | `arc_swing_pct`, the least output swing in percent of VDD, and each arc's swing |
| `replay_CELL` | transistor cell and behavioural models side by side, each with its own copy of every load | `two_pair_delay_ratio`, `two_pair_slew_ratio`, `two_pair_settling`, the same ratios of each one-pair method, and each arc and edge's worst ratios |

Every replay drives the cell input with the ideal ramp of the V-t decks (50 ps from 20 to 80 percent), and the bound is claimed for that input alone. Driven through a kit buffer instead, the released models miss it.

The replay bench works in three steps.

1. It reads the IBIS file back, solves the two-pair STC of every arc and edge, and prints `two_pair_settling` before anything else, so that a unit or waveform fault in the model is reported even if a later step fails. It then prints what the build wrote into the index for each one-pair method and edge, since the bench never fits: `METHOD_settling_ARC_EDGE`, `METHOD_ku_min_ARC_EDGE`, `METHOD_ku_max_ARC_EDGE`, `METHOD_beyond_rail_ARC_EDGE` and `nonlinear_misfit_mv_ARC_EDGE`, with a note and the reason for each edge that a method could not extract.
2. It plans the loads from the transistor side alone. An I-V deck, built from the characterisation template but with the `signoff` header and netlist, gives R_fix, R_weak and the light fixture, and one deck of the lines' first waves gives the TD of every line (below). The IBIS file under test is never read here, so a fault in the model changes neither the loads nor the transistor decks.
3. For each load it writes two decks, `replay_CELL__CORNER__LOAD__transistor` and `replay_CELL__CORNER__LOAD__model`, each holding every arc and edge on that load and nothing else, and runs them through the job pool. A model deck on a resistor or rc load holds no transistor, so it loads no device models. For each arc and edge the model deck holds the two-pair instance and one instance of each one-pair method that the build could extract, each with its own copy of the load and its own nodes (`pm`, `pl` and `pn` before the case's tag, where the transistor deck has `pt`). A model deck runs when any method has an instance on its load.

Each arc, edge and load gives one record for each method measured, named in its `method` column (`two_pair`, `linear` or `nonlinear`), and `build/replay/CORNER/CELL.csv` holds them all. The two-pair figures and their rules, the line notes and the halving of `make bench` read the two-pair records alone. After the two-pair figures the bench prints each one-pair method's worst ratios of every arc and edge, `METHOD_delay_ratio_ARC_EDGE` and `METHOD_slew_ratio_ARC_EDGE`, and `linear_delay_ratio`, `linear_slew_ratio`, `nonlinear_delay_ratio` and `nonlinear_slew_ratio`, each the worst over every arc, edge and load of the cell at the corner, two-pair left-out edges included. An edge that a method could not extract has no record of that method, and it withholds that method's two figures over the cell, with a note, rather than letting the other edges stand for the cell. The one-pair figures gate nothing, because their spec rows are stretch rows.

The loads are the paper's test set scaled to the cell, as the plan gives them.

| Kind | Values |
|---|---|
| resistor to VDD/2 | 4 and 10 times R_weak |
| R to VDD/2 with C to ground | 10 times R_weak, C of 0.05, 0.1, 0.25 and 1 times max_capacitance |
| lossless line into an inv_2 input, as an LC ladder of 20 sections | Z0 of 1 and 3 times the larger of 2.5 R_fix and twice the switching side's own resistance, TD from the first wave, as described below |

R_weak is (VDD/2) over the weaker of |Ipu(VDD/2)| and |Ipd(VDD/2)|, and each resistor and rc load must settle at least 5 percent of VDD past the far slew threshold. The load generator refuses a replay load within a factor of two of a fit fixture that ends at the same voltage, with the fixtures taken from the transistor side too.

A line is judged at the receiver input, at the first crossings of each threshold. Its first step at the far end must pass every threshold, the last of them by 10 percent of VDD (0.9 VDD on a rise and 0.1 VDD on a fall with the kit's 20, 50 and 80 percent), before the reflection of the edge from the driver can arrive. A step that stops near a threshold would turn a 1 percent level error into a round-trip delay error, and one that stops between two thresholds crosses the far threshold only after a reflection. Z0 sets the level of the step and TD the time it has, so the two are set in turn.

1. Until its first reflection returns, a line is a resistor of Z0 to the starting rail, the topology of the fit fixtures. Z0 is therefore 1 and 3 times a base that is the larger of 2.5 R_fix and twice the switching side's own resistance, (VDD/2)/|I(VDD/2)| of the pull-up on a rise and of the pull-down on a fall. The first keeps the line clear of the fixtures, and the load generator refuses a line within a factor of two of a fixture to its starting rail. The second makes the first step overshoot, so the last threshold is crossed on the steep part of the edge and not on its approach to the rail. The load generator still predicts the step from the I-V and raises Z0 by powers of 1.1 until it clears, which at these values never happens with the kit's thresholds.
2. The load plan runs the driver of every line into a resistor of Z0 to its starting rail, and feeds twice that launch, referenced to the same rail, through Z0 into a copy of the line and its receiver, so that the far end shows the first wave alone (`plan_CELL__CORNER__lines`, 0.6 ns at a 0.5 ps step). TD is 1.1 times half the time that this wave takes from leaving its start by 2 percent of VDD to passing 0.9 VDD on a rise or 0.1 VDD on a fall. The factor of 1.1 is headroom for the ladder, whose dispersion differs a little between the planned and the final TD, and for the receiver, whose input capacitance slows the far end by about Z0 times that capacitance.
3. The bench measures the transistor half. The far end arrives when it first leaves its start by 2 percent of VDD in the direction of its edge, so a kick against the edge before it does not count, and the first step is its level two TD later. A step short of the threshold lengthens TD by 1.1 and reruns that case in a deck of its own. The bench stops with an error after four rounds, or when a round moves the step by less than 0.1 percent of VDD.

The driver's kick against the edge, which a reviewer measured at 35 to 110 ps ahead of the edge, is a wave too, and its reflection reaches the far end during the edge. It is part of the first step on both halves and is not kept out. Against a copy of the line with no reflection, it moved the transistor's slew by up to 1.18 times the bound (nor2_8 B fall on line_z3 at ss_100C_1v60) in a probe at commit c0bf4bf. The rule guards against the round-trip jump, not against every reflection.

Each of two earlier versions had a design review of its rule and was replaced. Commit 93f9ee6 kept Z0 at 1 and 3 times R_fix and raised Z0 when the transistor's step fell short. On nor2_8's rising edges that lifted the 1 R_fix line to 3 to 7 times R_fix, on top of the 3 R_fix line, without giving the step more time. Commit 4dd8c77 put Z0 at 1 and 3 times the switching side's resistance with TD at least the driver's 20 to 80 percent time under R_fix. Its matched line put the last threshold on the slow approach to the rail, and most of its lines were within a factor of two of R_fix. The review below has the cases.

With Z0 above the driver's own resistance the far end rings back after its first step, past mid-rail on many edges. The ringback is not refused. Delay and slew take the first crossings, which the first step makes, and each record carries the first step and the ringback of both halves as shares of VDD, with the number of times TD was lengthened. The bench prints the least step and the deepest ringback of each line load as a note.

Both halves are cached like characterisation decks. The `signoff` header and netlist lie under each run's own folder, so their paths are left out of the key and their content goes in, and a fault's copy of the project hits the clean entries. A fault that changes only the model reruns only the model halves of the corner that it rebuilt.

## Time step

Every transient that feeds a table or a figure runs with `reltol=1e-4` (in each deck, and in the `[spice]` options of `signoff/cells.toml` for the header that `signoff` writes), and a step limit chosen so that halving it moves no table time and no model-minus-transistor time by more than 0.02 ps, one percent of the 2 ps floor of the bound.

| Transient | Window | Step limit |
|---|---|---|
| V-t decks | 2 ns, doubled until settled | 0.5 ps |
| replay on resistor loads | 2 ns | 0.25 ps |
| replay on line loads | 2 ns | 0.2 ps |
| first waves of the lines, for TD | 0.6 ns | 0.5 ps |
| replay on rc loads | the input's midpoint plus 4 R_weak·C, at least 4 ns | 1/10000 of the window |

The line step was made finer for the matched line of commit 281a2c9, whose falling far end crossed 20 percent on its slow approach to the rail and moved by 0.021 ps when 0.25 ps was halved. The present lines overshoot, and at 0.2 ps halving moves them by at most 0.0067 ps. The rc window covers the slowest 80 percent crossing with room to spare. On buf_8 at tt the rising edge into 1 max_capacitance crosses 80 percent 1.5 R_weak·C after the input. The first build used 12 R_weak·C and 1/5000 of it, and there halving the step moved buf_8's rc delay by 0.38 ps. `make bench` runs the halving on one corner for each cell and prints the largest change of each kind and where it was (see `doc/results.md`).

The rule does not hold on two of the cells of this issue. At commit 78ddd13 halving moved a21oi_4's A2 rise slew on resistor_4 (tt_n40C_1v80) by 0.049 ps, in the transistor half, and mux2i_2's S rise slew on line_z1 (tt_125C_1v80) by 0.032 ps. A quarter of the step moved both back by about 0.03 ps, so the figures scatter with the step rather than converge, and a finer step limit alone would not meet the rule. The limit stays, and the miss stands in `signoff/pending` as `convergence:halving`.

The plan named ngspice's LTRA element for the line. In our runs it stalled with "timestep too small" on buf_8 at tt_125C_1v80 and on nor2_8 at ss_100C_1v60, on the transistor side as well as the model side, at times long after the edge (1.5 ns and 2.2 ns, and 0.8 ns), and the `T` element stopped at 37 ps. The line is therefore an LC ladder of 20 sections with the same total L and C, whose cutoff, 20/(π·TD), lies near 320 GHz for a 20 ps line, about ten times above the bandwidth of the fastest edge. Both sides get the same ladder, so the comparison stays fair.

A point's error is |t_model - t_transistor| / max(0.05·|t_transistor|, 2 ps). A transistor output that never crosses is an error and the bench exits non-zero. A model output that never crosses is charged the rest of the window, and the log says so.

## Left-out arcs

An arc, edge and corner whose two-pair model misses the bound stands in `signoff/pending` as `left_out:CELL/ARC/EDGE/CORNER`, with its measured ratio and the run. `make models` puts such subcircuits in `CELL.left_out.sp` instead of the library, and the replay bench still plays them back and prints their ratios as `left_out_*`, for the record, but judges only the arcs that are not listed.

The locked specification writes the two-pair delay and slew rows once for each cell and corner, because `signoff` judges a row as one item, the worst over its corners. A cell whose every arc and edge is left out at a corner has nothing judged there, so the bench prints no two-pair delay or slew figure and the two rows of that corner fail. Those two rows stand in `signoff/pending`, each with the worst measured ratio and the run, and the rows of every other corner gate in `signoff`. The rules of the list live in `wavestc/pending.py`, which reads the pending rows, the locked specification and the bench records and imports no bench. `tests/test_pending.py` holds the project's list to them.

| Row on the list | May stand |
|---|---|
| `wavestc:spec:CELL_two_pair_delay_CORNER` or `..._slew_CORNER` (`wavestc*:` at a corner of the sample) | only where the left-out rows of CORNER name every arc and edge of CELL |
| a wildcard over two-pair rows | only where it reaches the rows of one corner, under the rule above |
| `CELL_two_pair_settling`, `CELL_arc_swing` | never |
| one-pair rows, which are stretch rows | never under a `wavestc:` key; their misses go under `one_pair:METHOD:CELL/CORNER` |

Settling judges the IBIS file and its coefficients, not the replay, so the bench prints it over every arc and edge at every corner, left-out ones included, and an edge that is not extractable withholds it. After `signoff`, CI runs `python3 -m wavestc left-out`, which reads the bench records of every corner of its configuration and fails when an edge that is not listed misses, when a listed edge now passes, or when a listed edge was not measured. This check re-judges the bench's own records against the left-out rows, which are the project's keys, and a reviewer counts it as a second judge of what signoff checks.

With five cells, clkbuf_4 is left out whole at ss_100C_1v60 and tt_n40C_1v80 and mux2i_2 at tt_n40C_1v80, so six rows stand on the list.

## Rules for parts not built yet

These come from the second review of the plan and bind the later releases.

- Release 3 Liberty. When any edge or side state of a cell misses at a corner, the whole cell is left out of that corner's Liberty file and listed by name. A default arc built from the side states that remain can be faster than the real slowest state, and a missing edge makes OpenSTA drop its paths.
- ebufn_4. The A arc is its own IBIS model and keeps its fitted, enabled C_comp. The capacitance with TE_B = 1, measured at both levels of A with the larger taken, goes on the TE_B enable and disable models and on the Liberty `Z` pin, which gives the IBIS file its pin capacitance with the driver off. The suggestion to put the driver-off value in every model made the A arc's replay worse in a reviewer's replica (worst slew ratio from 2.60 to 6.34).

## Planted faults

Each fault of the brief that is built is a patch under `tests/faults/` and a `[[fault]]` entry in `signoff/cells.toml`, so both configurations plant it.

| Fault | Patch | Row that must fail |
|---|---|---|
| V-t rise and fall swapped on nor2_8 | the IBIS writer files nor2_8's rising waveforms as falling and the other way round | `spec:nor2_8_two_pair_settling` |
| pull-up table written in mA but labelled A | the IBIS writer multiplies buf_8's `[Pullup]` currents by 1000 | `spec:buf_8_two_pair_settling` |
| one output-stage device's length doubled | characterisation reads a21oi_4 with the `l` of X1 doubled, while `signoff` replays against the real netlist | `spec:a21oi_4_two_pair_delay` |

With the pull-up a thousand times too strong the two-pair solve gives Ku settling near 0.001 instead of 1, so the settling figure is about 0.999. The loads come from the transistor side, so the bench still plans and runs them.

### The doubled-length device

The device is chosen by measurement. `python3 -m wavestc lengths` takes every device whose drain (the first terminal of the instance in the kit netlist) is on the output net of each built cell, runs the transistor cell with that device's `l` doubled on the loads that the replay bench plans for the real cell at tt_025C_1v80 (a line keeps the planned TD in both runs, never lengthened; no line at tt_025C_1v80 needed lengthening in the bench), and compares each delay with the real cell's under the replay bound, max(5 %, 2 ps). A device whose source is on the output, such as buf_8's X3, is not a candidate. The table below is its output at commit 78ddd13 (`taskset -c 0-5 python3 -m wavestc --root /tmp/try8/lbuild lengths`, the study's code as committed there, with the pending list of that commit), 11 min on six cores:

| Cell | Device | Gate | Model | Largest change (point) | Largest on a released edge (point) |
|---|---|---|---|---|---|
| buf_8 | X0, X1, X7, X12 | a_27_47# | nfet_01v8 | 0.70 (A fall rc_10_1) | 0.70 (A fall rc_10_1) |
| buf_8 | X2, X8, X9, X17 | a_27_47# | pfet_01v8_hvt | 1.25 (A rise rc_10_1) | 1.25 (A rise rc_10_1) |
| nor2_8 | X1, X17, X19, X20 | A | nfet_01v8 | 0.67 (A fall rc_10_1) | 0.00 (B fall resistor_10) |
| nor2_8 | X7, X16, X25, X27 | B | pfet_01v8_hvt | 0.81 (B rise resistor_10) | 0.12 (B fall line_z3) |
| nor2_8 | X8, X9, X11, X26 | B | nfet_01v8 | 0.67 (B fall rc_10_1) | 0.67 (B fall rc_10_1) |
| clkbuf_4 | X1, X4 | a_27_47# | pfet_01v8_hvt | 2.57 (A rise rc_10_1) | 2.57 (A rise rc_10_1) |
| clkbuf_4 | X6, X8 | a_27_47# | nfet_01v8 | 1.09 (A fall rc_10_1) | 1.09 (A fall rc_10_1) |
| a21oi_4 | X1, X9 | B1 | pfet_01v8_hvt | 2.00 (B1_A1_0_A2_0 rise rc_10_1) | 1.54 (A2 rise rc_10_1) |
| a21oi_4 | X3, X20 | B1 | nfet_01v8 | 1.39 (B1_A1_1_A2_0 fall rc_10_1) | 1.39 (B1_A1_0_A2_1 fall rc_10_1) |
| a21oi_4 | X18, X23 | A1 | nfet_01v8 | 1.08 (B1_A1_1_A2_0 rise resistor_10) | 0.83 (A2 rise resistor_10) |
| mux2i_2 | X2 | A0 | nfet_01v8 | 2.04 (A1_A0_1_S_1 rise resistor_10) | 1.25 (S_A0_1_A1_0 rise resistor_10) |
| mux2i_2 | X4 | A1 | pfet_01v8_hvt | 3.78 (A1_A0_1_S_1 rise resistor_10) | 3.54 (S_A0_1_A1_0 rise rc_10_1) |
| mux2i_2 | X5 | A0 | pfet_01v8_hvt | 3.77 (A0_A1_1_S_0 rise resistor_10) | 3.63 (S_A0_0_A1_1 rise rc_10_1) |
| mux2i_2 | X13 | A1 | nfet_01v8 | 2.03 (A0_A1_1_S_0 rise resistor_10) | 1.63 (S_A0_0_A1_1 rise resistor_10) |

Devices on one row gave the same figures to two places; the command prints one row each. The largest changes are on mux2i_2 and clkbuf_4. When the device was chosen a spec row covered all five corners, and both cells are left out whole at some corner, so their two-pair rows stood in `signoff/pending` and failed in the clean run as well. With one row per corner their rows at tt_025C_1v80 now gate, and the fault stays on a21oi_4. Of the cells whose two-pair rows gate, a21oi_4's X1 (a B1 p-device on Y, in parallel with X5, X9 and X10 and in series with the A1 and A2 p-devices) moves the released A2 rise by 1.54 times the bound, against 1.25 for buf_8's p-devices. The patch doubles X1 through `lengths.double_length` in `characterise.netlist_text`, which characterisation and the halving of `make bench` read; the load plan and the replay and arcs benches read the netlist that `signoff` writes. Applied to a copy of the commit 4138850 build outside `signoff`, its build and `signoff sim signoff/wavestc.toml replay_a21oi_4 --corner tt_025C_1v80` printed `two_pair_delay_ratio = 1.4283` (A2 rise), against 0.51 in the clean run.

A fault's build remakes only the cell that it touches, and only at tt_025C_1v80 (for example `python3 -m wavestc models --cells nor2_8 --corners tt_025C_1v80` for the swapped V-t tables). `signoff` then runs the named row at each of its corners on its copy of the project. The settling rows cover all five corners, and the doubled-length row `a21oi_4_two_pair_delay_tt_025C_1v80` only tt_025C_1v80. At tt_025C_1v80 the copy holds the faulty IBIS file and behavioural decks, so the bench prints the faulty settling figure and the row fails there. At the other corners the copy keeps the clean build products, so their figures pass as in the clean run, and a row fails when any corner fails. The transistor halves and load plan never read the model, so the fault reruns only the model halves at tt_025C_1v80 and takes every other deck from the cache that the copy carries.

## Budget

The measured figures are in `doc/results.md`, with their runs (`make bench` and the 2-core CI run of commit f040688). CI runs the sample, every cell at tt_025C_1v80 and ff_n40C_1v95 with the three faults, and we hold the whole `.ci/run` under 45 minutes on 2 cores. With the eight loads, at commit f040688, it took 13 min 45 s with `taskset -c 0,1` from a clean clone with an empty HOME, beside `make bench` on the other six cores. At commit f9b32fe, with six loads, it took 25 min 8 s the same way, before this machine ran the same decks faster. At commit 04bd11d, before them, it took 24 min 41 s the same way beside a full run, and 8 min 5 s on eight cores. The full configuration is no longer part of CI. It took 38 to 48 minutes on 2 cores for five cells, and it now runs once for each change that moves a figure, on as many cores as the machine has.

| Work | CPU per arc and corner | Allowed |
|---|---|---|
| characterisation with the C_comp and one-pair fits | 1.6 to 7.0 s | 15 s |
| one-pair fits of one edge, both methods | 0.06 to 0.15 s for the costliest edge of each cell and corner | 2 s |
| replay with its load plan and arcs bench | 15.8 to 45.0 s | 40 CPU minutes for the cells of the brief at five corners; 42.6 measured for the six built cells, 46.4 projected with ebufn_4 (listed as `ci:replay_cpu`) |

`make bench` projects `.ci/run` on 2 cores for both configurations, taking the cells of the brief that are not built yet (ebufn_4) at the costliest arc measured, and fails when an edge's one-pair fits pass 2 s or the sample's projection passes 45 minutes.

In the full `signoff run` a fault takes seconds, because its copy carries every transistor half. In a reviewer's `signoff run --only faults` at commit 44fb51e the copy held no replay decks and reran the transistor halves of the four untouched corners, about 330 s of CPU.
