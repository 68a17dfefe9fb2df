# Rise and fall balance

Two benches look at how far apart the rising and falling edges of the library are. The four-inverter chain
`set_chain` is a `signoff` bench that holds `zr_inv_4` to the balance rows of the specification. The balance
check `audit/balance.tcl` holds the sense and size of every cell's rise minus fall in each Liberty against an
own ramp-and-capacitor run, so a Liberty with its rise and fall tables swapped fails. The chain is never the
reference of the balance check, because a chain stage drives real gate inputs whose Miller charge differs
between the edges.

## Chain bench

`study/set_chain.sp` holds four `zr_inv_4` stages, driven through a fifth from an ideal source. Every node
from n0 to n4 drives four `zr_inv_4` inputs (the next stage and three loads, or four loads at n4).
`signoff` runs it on the extracted netlists at tt and ss, in two transients.

| Transient | Input | Figures |
|---|---|---|
| Edges | a rise at 0.2 ns and a fall 5 ns later, 20 ps edges | `tplhN_ps`, `tphlN_ps` of each stage, `mismatchN_pct` and `mismatch_pct` (worst stage, 100 \|tpLH - tpHL\| over their mean) |
| Pulse | 200 ps at half the supply, 20 ps edges | `pulse_width_ps` and `pulse_distortion_ps` at n4, or width 0 and `pulse_masked = 1` where the pulse never takes n4 past half the supply |

Each transient writes its raw file (`set_chain_edges.raw`, `set_chain_pulse.raw`). The bench's `post`
script, `xcheck/raw_reader.py chain`, reads both files with numpy, finds its own crossings of half the
supply and prints how far each deck figure lies from its own. A pulse counts as masked only where the raw
data reach the planned stop time and the log holds no aborted analysis. A truncated or garbled raw file, a
missing vector or a short run fails the bench. `signoff` bounds the differences with `[[goal]]`s: 1 ps for
delays and widths, 0.1 percentage point for the mismatch, and none for the masked flag.

Both transients take a 3 ps largest step, because the input's corners are breakpoints and the figures
hold. You run the bench alone with `signoff sim signoff/zora.toml set_chain`. The figures below are from
`taskset -c N signoff sim signoff/zora.toml set_chain --corner C` on 2026-12-20, with the 1 ps step of
the previous deck (22:34 at tt, 22:27 at ss) and with the 3 ps step (22:34 at both corners).

| Stage | tpLH tt, 1 / 3 ps step (ps) | tpHL tt (ps) | tpLH ss (ps) | tpHL ss (ps) |
|---|---:|---:|---:|---:|
| 1 | 79.593 / 79.597 | 80.730 / 80.715 | 111.975 / 111.971 | 119.751 / 119.746 |
| 2 | 81.060 / 81.076 | 81.415 / 81.418 | 113.512 / 113.507 | 122.070 / 122.069 |
| 3 | 81.132 / 81.144 | 81.450 / 81.451 | 113.631 / 113.629 | 122.146 / 122.155 |
| 4 | 81.163 / 81.184 | 81.531 / 81.551 | 113.450 / 113.455 | 122.177 / 122.276 |

| Figure | tt, 1 / 3 ps step | ss, 1 / 3 ps step |
|---|---:|---:|
| `mismatch_pct` | 1.419 / 1.394 (stage 1) | 7.408 / 7.484 (stage 4) |
| 200 ps pulse at n4 | 187.683 / 187.681 ps | masked / masked |

The largest change is 0.10 ps in a delay and 0.077 percentage point in the mismatch (ss), within the
reader's bounds of 1 ps and 0.1 point. A 5 ps step moved the mismatch at tt by 0.105 point, so it was not
taken. The bench's ngspice time fell from 16.7 to 5.4 s at tt and from 17.8 to 7.4 s at ss (`doc/study.md`).

With the 3 ps step the rows read as follows.

| Row | Limit | tt | ss |
|---|---|---:|---:|
| `chain_mismatch_tt` | 5% at tt | 1.39% (stage 1) | |
| `chain_mismatch` | 15% | 1.39% | 7.48% (stage 4) |
| `chain_mismatch_goal` (stretch) | 10% | 1.39% | 7.48% |

Stage 1 is the worst at tt because its input comes from the lightly loaded driver and so has a faster
edge than the other stages see. The 200 ps pulse leaves n4 with a distortion of -12.32 ps at tt. At ss the
pulse still takes n1 to 1.21 V, but n2 falls only to 1.01 V, short of the 0.80 V half supply, so the pulse
dies at n2. The raw reader agreed with every deck figure of both 3 ps runs to 0.0001 (its four
`reader_chain_*` rows).

## Balance check

For each cell with a timing arc and each corner, `audit/balance.tcl` writes one ngspice deck that loads the
extracted netlist from `signoff extract` with a capacitor and drives its input with a straight ramp, up and
then down once the output has settled. It runs the decks through `tcl/ngspice.tcl` and measures both
output edges at two points.

| Point | Load | Input transition |
|---|---|---|
| fo4 | four times the input pin's capacitance in the Liberty | the fixed point of the mean of the Liberty's rise and fall transition at that load, which a chain of the cell passes on |
| max | the largest load of the arc's tables | the same as fo4 |

Both points are the same for a Liberty whose rise and fall tables were swapped, because they use only the
pin capacitance and the mean transition. Thresholds and units come from the Liberty header (50% delay,
20 to 80% transition, `slew_derate_from_library : 1`, ns and pF), and a Liberty that states others fails.

At each point the check compares the run's rise minus fall with the Liberty's (interpolated in the tables),
for delay and for transition.

| Run's rise minus fall | Liberty's rise minus fall | Outcome |
|---|---|---|
| within 0.5 ps of zero | any | not judged |
| more than 0.5 ps from zero | the same sign and within 1 ps of the run's | pass |
| more than 0.5 ps from zero | the other sign or zero | fail (sign) |
| more than 0.5 ps from zero | the same sign, more than 1 ps away | fail (gap) |

An arc with no judged point at a corner is printed as `balanced`. A swap at that corner could not be told
from the truth there, so such a case is written in `signoff/pending` as a miss. No arc of the present
library is balanced.

You run it with `make balance`, or on some cells and corners with
`tclsh audit/balance.tcl [-corner NAME] [CELL ...]`. It prints one line for each cell and corner, writes the
same table to `build/balance/report.txt` and exits 1 when an arc fails. A cell missing from a Liberty, a
missing table or netlist, or a Liberty it cannot read fails that cell and the others are still checked.
`make` runs it as the `balance` stage after the Liberty is written.

The table below is the run of `make balance-run` at 2026-12-20 09:50 (14 s on 8 cores), as run/Liberty in ps.

| Cell | Corner | fo4 load (fF) | Transition (ps) | fo4 delay | fo4 transition | max load (fF) | max delay | max transition |
|---|---|---:|---:|---|---|---:|---|---|
| `zr_inv_4` | tt | 54.0 | 65.0 | -3.86 / -3.82 | +3.39 / +3.47 | 500 | -31.78 / -31.78 | +19.92 / +19.91 |
| `zr_inv_4` | ss | 53.2 | 90.1 | -19.69 / -19.68 | -11.24 / -11.04 | 500 | -142.64 / -142.64 | -119.05 / -119.05 |
| `zr_buf_8` | tt | 26.6 | 31.3 | -4.34 / -4.31 | +2.47 / +2.52 | 1000 | +4.53 / +4.54 | +83.36 / +83.36 |
| `zr_buf_8` | ss | 26.2 | 44.3 | +0.74 / +0.73 | +2.60 / +2.62 | 1000 | -77.73 / -77.68 | -37.33 / -37.33 |
| `zr_clkbuf_16` | tt | 52.7 | 30.5 | -4.33 / -4.31 | +2.40 / +2.49 | 2000 | -1.99 / -1.98 | +72.90 / +72.90 |
| `zr_clkbuf_16` | ss | 52.0 | 43.2 | +0.95 / +0.91 | +2.74 / +2.77 | 2000 | -80.17 / -80.13 | -41.56 / -41.57 |

`zr_tiehilo_1`, `zr_tap_1` and `zr_fill_1` have no arc. Every arc passes, and the largest gap between run
and Liberty is 0.20 ps (the fo4 transition of `zr_inv_4` at ss). On the same points the chain's stages give
rise minus fall of -1.1 to -0.3 ps at tt and -8.7 to -7.8 ps at ss, against -3.86 and -19.69 ps here, which
is why the chain is not the reference.

## Faults and tests

| Fault | Planted in | Caught by |
|---|---|---|
| `swap_ss_zr_inv_4` | `cell_rise` with `cell_fall` and `rise_transition` with `fall_transition` of `zr_inv_4` in the built ss Liberty (`tests/faults/swap_tables.tcl`) | `tclsh audit/balance.tcl -corner ss zr_inv_4` |
| `swap_tt_zr_inv_4` | the same in the tt Liberty | `tclsh audit/balance.tcl -corner tt zr_inv_4` |

`tclsh tests/all.tcl -file balance.test` holds the judgement 0.01 ps either side of 0.5 ps and of the 1 ps
bar in both directions, both swaps of `zr_inv_4` and a swap of `zr_buf_8`'s ss tables on the built library,
and a missing cell, table or netlist, a garbled Liberty and a Liberty in picoseconds. Test balance-6.1 runs
`tests/cases/balance/hand_zr_inv_4_tt.sp`, a deck written apart from the check with a PWL ramp of 65 ps
into 54 fF at tt, and holds the check's own run at the same point to it within 0.1 ps. In the run of
that file at 2026-12-20 09:50 both gave 73.78 ps rising and 77.64 ps falling delay, and 66.17 and 62.77 ps (hand) against
66.17 and 62.78 ps (check) transition, so a swapped edge would be 3.9 ps off.

`tests/study.test` holds the deck to the specification's `chain_stages`, `chain_fanout` and
`chain_pulse_ps`, and `tests/xcheck/test_raw_reader.py` holds the reader to truncated and garbled raw
files, a masked pulse with complete and with cut data, an aborted log, and the worst stage picked in both
orders and on a tie.
