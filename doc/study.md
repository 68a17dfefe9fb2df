# Transient study

The study measures how the four-inverter chain of `set_chain` (four `zr_inv_4` stages at a fanout of four,
driven through a fifth) passes on a particle strike inside it and a noise pulse at its input. Every bench is
a `signoff` bench, so it runs on the extracted netlists at tt and ss, and every figure is recomputed from
the raw files by `xcheck/raw_reader.py`, the benches' post script. `doc/balance.md` covers `set_chain`
itself.

| Bench | Deck | What it prints |
|---|---|---|
| `set_strike_nK_S` (K = 1 to 4, S = 0, 1) | `study/set_strike_nK_S.sp` | the output width at n4 after each charge of the specification (10 to 150 fC), the critical charge, and the width at 1.25, 1.5, 2 and 3 times it |
| `set_noise` | `study/set_noise.sp` | for each pulse width, the least height that reaches n4, or an unreached flag |

`study/decks.tcl` writes the nine decks and their rows and goals in `signoff/study.toml`, which
`signoff/zora.toml` includes. The files are committed, and `tests/study.test` fails when they differ from
what the writer makes. After a change to the chain keys of the specification or to the study settings of
`signoff/zora.toml`, you rewrite them with `make study-decks`.

## Strike benches

The chain input is held at S, so n1 and n3 are at S and n2 and n4 at its inverse. A high node takes the
strike on the drain of its off nfet, which pulls it down, so the current runs from the node to ground. A
low node takes it on its off pfet's drain and the current runs from VPWR into the node. The current is a
double exponential from 100 ps, I(t) = Q (exp(-t/50 ps) - exp(-t/5 ps)) / (50 ps - 5 ps), whose integral
is Q. It flows through a 0 V sense source, so the raw file holds it.

Each bench is one ngspice process with a 1 ps step and a 1.3 ns run for every point.

| Step | Charges | Settings |
|---|---|---|
| Widths | 10 to 150 fC in 10 fC steps | `strike_charges_fc` (specification) |
| Critical charge | bisection from 0 to 2000 fC, 12 steps (0.49 fC) | `strike_bisect_fc`, `strike_bisect_steps` (`signoff/zora.toml`) |
| Past it | 1.25, 1.5, 2 and 3 times the critical charge | `strike_multiples` (`signoff/zora.toml`) |

The critical charge is the upper end of the final bracket, the least charge that was seen to move n4 past
half the supply. A point that never does prints width 0 and `masked_L = 1`. The raw reader counts it
masked only where the raw data reach the planned stop and the log holds no aborted analysis, and fails the
run otherwise. It replays the bisection with its own classes, integrates the sense current of every run
and prints four figures, which `[[goal]]`s bound for every bench.

| Reader figure | Bound |
|---|---|
| `reader_width_diff_ps`, largest width difference | 1 ps |
| `reader_masked_diff`, points classed differently | 0 |
| `reader_qcrit_diff_steps`, critical charge difference | 1 bisection step |
| `reader_charge_diff_pct`, integrated against planned charge | 1% |

## Noise bench

The chain input rests at 0 and takes one pulse a run, with 5 ps edges, the width measured at half height
and the height a share of the corner's supply. The widths are those of the specification (10 to 300 ps)
and the wider ones of `noise_wide_widths_ps` in `signoff/zora.toml` (400, 600 and 1000 ps), which show the
knee of the curve and its long-pulse limit. Each width is run first at the full supply. Where n4 stays above
half the supply, the width costs that one run and prints `unreached_wNNN = 1` and no least height.
Otherwise the least height is bisected from 0 to 1 of the supply in `noise_bisect_steps` steps (7, so
1/128 of the supply), and the deck prints the top of the final bracket as `least_height_wNNN`.

A run starts its pulse at 100 ps and stops 800 ps after the pulse ends. On the 1000 ps pulse at ss, n4
was back within 0.1% of the supply 765 ps after the input fell (run of 22:39 below). The largest step is
10 ps, against 1 ps for the strike benches (see Results).

`signoff` leaves a row unmeasured at every corner when one corner prints no figure for it, and a goal on
such a row fails. Each width therefore has an unreached row (`noise_wNNN_unreached`), which every corner
prints, and a least height row for each corner alone (`noise_wNNN_tt`, `noise_wNNN_ss`). At a corner where
the width is unreached, its height row is reported as not measured, which gates nothing. Note that
`signoff sim --corner tt` judges the ss rows at tt as well, so `study/plot.tcl` refuses its `values.csv`.

The reader replays each walk from the raw files with its own classes (reached where v(n4) falls below half
the supply). It fails on a missing, extra or garbled run, on a full-height class that differs from the
deck's flag, and on an n4 that has not come back within 5% of the supply by the stop.

| Reader figure | Bound |
|---|---|
| `reader_height_diff_steps`, largest least height difference | 1 bisection step |
| `reader_input_diff_pct`, pulse height at the input against the share asked for | 1% |
| `reader_input_width_diff_ps`, pulse width at half its own height at the input against the width asked for | 0.5 ps |

## Running

`make study` runs the ten benches of the study (with `set_chain`) through `signoff sim`, half as many at
once as there are cores, and draws the plots with `study/plot.tcl` into `build/study/`: `noise.png`,
`strike_tt.png`, `strike_ss.png`, the data and the gnuplot script, and `study.md` with the tables below.
`make` and `make test` run the same benches inside `signoff run` and draw the plots from its
`build/signoff/zora/spec/values.csv` in the `study` stage, which also prints how long the spec check took.
You run one bench with `signoff sim signoff/zora.toml set_strike_n2_0`.

## Results

The strike figures are from the `make study` run that started at 2026-12-20 10:41 on 8 cores. Every
reader figure of that run met its bound. The largest were 0.0001 ps for a width, 0.0028 steps for a
critical charge, 0.0083% for a charge and 0 for the masked classes.

Critical charge (fC):

| Node | Input | Node level | Struck drain | tt | ss |
|---|---|---|---|---:|---:|
| n1 | 0 | low | pfet | 247.6 | 194.3 |
| n1 | 1 | high | nfet | 259.3 | 218.8 |
| n2 | 0 | high | nfet | 246.6 | 206.5 |
| n2 | 1 | low | pfet | 239.3 | 186.0 |
| n3 | 0 | low | pfet | 216.8 | 168.9 |
| n3 | 1 | high | nfet | 222.2 | 180.7 |
| n4 | 0 | high | nfet | 149.4 | 116.7 |
| n4 | 1 | low | pfet | 162.1 | 113.3 |

Every charge of the specification is masked on n1, n2 and n3 at both corners. The output node n4 is not as
far from an upset. At tt a 150 fC strike on n4 with the input at 0 leaves an 11.1 ps pulse, and at ss every
strike on n4 from 120 fC up passes.

| Strike on n4 | 120 fC | 130 fC | 140 fC | 150 fC |
|---|---:|---:|---:|---:|
| input 0, tt (ps) | masked | masked | masked | 11.1 |
| input 1, tt (ps) | masked | masked | masked | masked |
| input 0, ss (ps) | 28.1 | 54.5 | 71.7 | 86.8 |
| input 1, ss (ps) | 47.6 | 75.2 | 94.9 | 116.1 |

Output width (ps) past the critical charge:

| Node | Input | 1.25x tt | 1.5x tt | 2x tt | 3x tt | 1.25x ss | 1.5x ss | 2x ss | 3x ss |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| n1 | 0 | 236.9 | 262.3 | 286.7 | 315.0 | 317.6 | 343.4 | 370.0 | 400.2 |
| n1 | 1 | 228.3 | 252.1 | 274.8 | 301.4 | 305.8 | 328.6 | 352.9 | 381.1 |
| n2 | 0 | 216.8 | 246.6 | 270.0 | 297.0 | 282.3 | 313.3 | 338.6 | 367.3 |
| n2 | 1 | 229.7 | 259.2 | 284.2 | 312.8 | 316.4 | 347.5 | 374.7 | 405.1 |
| n3 | 0 | 192.1 | 234.9 | 262.5 | 291.7 | 258.1 | 306.5 | 336.1 | 366.7 |
| n3 | 1 | 182.9 | 225.2 | 253.3 | 281.5 | 234.8 | 289.0 | 319.1 | 348.7 |
| n4 | 0 | 77.0 | 114.6 | 167.2 | 206.4 | 80.4 | 123.3 | 185.9 | 235.1 |
| n4 | 1 | 92.8 | 137.1 | 194.5 | 220.8 | 98.2 | 152.4 | 230.8 | 266.5 |

At the same multiple of its critical charge and the same input, a strike on n1, n2 or n3 leaves a pulse at
n4 that is 1.3 to 4.0 times as wide as a strike on n4 itself.

Least height of an input pulse that reaches n4, as a share of the supply. The 10 ps rows are from
`signoff sim signoff/zora.toml set_noise --corner tt` (and `--corner ss`) of 2026-12-20 22:39, the 1 ps
rows from the same command at 22:31 on the deck written with `noise_step_ps` set to 1. The grid of the
first build, 0.2 to 1.0 in steps of 0.1, gave 0.9 at 200 ps and 0.7 at 300 ps at tt and 0.9 at 300 ps at
ss, so the new heights fall inside its brackets. From 10 to 150 ps no pulse reaches n4 at either corner.

| Width (ps) | 200 | 300 | 400 | 600 | 1000 |
|---|---:|---:|---:|---:|---:|
| tt, 10 ps step | 0.867 | 0.688 | 0.617 | 0.562 | 0.531 |
| tt, 1 ps step | 0.867 | 0.688 | 0.617 | 0.562 | 0.531 |
| ss, 10 ps step | unreached | 0.891 | 0.758 | 0.656 | 0.594 |
| ss, 1 ps step | unreached | 0.891 | 0.758 | 0.656 | 0.594 |

Between the two steps the least of v(n4) moved by at most 8.9 mV over the 48 runs at tt and 3.9 mV over
the 41 at ss, and no run changed its class.

## Hand check

`tests/study.test` study-3.1 takes the `Bstrike` line of `set_strike_n2_0` (a high node) and of
`set_strike_n2_1` (a low node), sets 100 fC and drives a plain 1 pF capacitor with no device. In its run of
2026-12-20 10:50 the capacitor moved by -0.09997 V and +0.09997 V, against Q / C = 0.1 V, so a factor of
2 in the normalisation or a current in the wrong sense fails the test. The reader's `reader_input_diff_pct`
holds every noise pulse's height at the chain input against the share asked for. In the run of 22:39 it
was 0.0005% at tt and 0% at ss, and every input width matched within 0.0001 ps.

## Run time

| Run | Cores | Time |
|---|---|---:|
| `make study`, 2026-12-20 10:41 | 8 | 278 s |
| `taskset -c 0,1 make study`, 2026-12-20 10:46 | 2 | 814 s |

Each strike bench takes about 85 s a corner. Those two runs used the grid noise bench and the 1 ps chain
step. The table below holds the ngspice time (from the start of `run.log` to its last line) of
`taskset -c N signoff sim signoff/zora.toml BENCH --corner C`, three benches at a time on cores 2, 3 and 4,
before the change on 2026-12-20 22:26 to 22:34 and after it at 22:39.

| Bench | Corner | Runs before | Runs after | Before (s) | After (s) |
|---|---|---:|---:|---:|---:|
| `set_noise` | tt | 86 | 48 | 167.6 | 12.7 |
| `set_noise` | ss | 89 | 41 | 154.3 | 12.4 |
| `set_chain` | tt | 2 | 2 | 16.7 | 5.4 |
| `set_chain` | ss | 2 | 2 | 17.8 | 7.4 |

The two benches take 38 core-seconds instead of 356. On two cores, the spec check of
`taskset -c 2,3 signoff run signoff/zora.toml --only spec,goals`, run in copies of the tree, took 603 s at
5d14cc8 (2026-12-20 22:57) and 466 s with the new noise bench and steps (22:45). In the clean-clone CI
runs of cf61332 on 2 cores it took 525 s and 514 s, under the 700 s that CI allows it (`doc/ci.md`).

## Tests

| File | Holds |
|---|---|
| `tests/study.test` | the decks to the chain keys of the specification and to their writer (a changed or missing deck or row file is stale), the struck drain by node level (both levels, both states), the charges, bisection count and multiples of every strike deck, the noise walk of every width (full height first, seven steps, the pulse width, stop and step), the noise rows and reader bounds, the noise widths and bad noise settings (fail), a configuration without the study settings (fails), and the hand check above |
| `tests/xcheck/test_raw_reader_study.py` | a masked strike with complete data (masked), cut short and with an aborted log (both fail), a bisection that the deck classed differently, a doubled charge, largest and least figures with unequal values in both orders, a width unreached at full height (one run, its flag, no height), a least height exactly one step off and just past it, a noise bisection that the deck classed differently, an input pulse 1 ps and 0.4 ps wider than asked and 10% short, noise runs missing, extra, out of order, cut short or not settled (all fail), a full-height class that differs from the deck's flag (fails), and missing and garbled raw files, logs, decks and settings |
| `tests/plot.test` | the plots and tables from complete, split, garbled and incomplete `values.csv` files (unreached widths listed apart from the curve, a least height beside an unreached flag or at the other corner's row, a missing height or flag, all failing), and a missing or failing gnuplot |
