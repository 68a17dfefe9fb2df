# Kit twin comparison

The bench `compare/compare.tcl` simulates each own cell of the `zr_` library beside its twin in the kit's
`sky130_fd_sc_hd` library. Both cells of a pair sit in the same ngspice deck, one deck a corner of the
specification, so they see the same models, ramp and loads. Both are extracted netlists. The zr cell's is
`build/extracted/NAME.spice`, and the twin's comes from `signoff extract signoff/zora.toml TWIN`, which the
bench moves to `build/compare/extracted/` straight away, so that `build/extracted/` holds zr netlists only.

| zr cell | Kit twin | Arc |
|---|---|---|
| `zr_inv_4` | `sky130_fd_sc_hd__inv_4` | A to Y, inverting |
| `zr_buf_8` | `sky130_fd_sc_hd__buf_8` | A to X |
| `zr_clkbuf_16` | `sky130_fd_sc_hd__clkbuf_16` | A to X |
| `zr_tiehilo_1` | `sky130_fd_sc_hd__conb_1` | HI and LO, no input |

The pairs are listed once, in `compare::pairs` at the top of the script.

## Testbench

Each cell has a supply source of its own on VPWR and VPB, and an input source of its own, so that the supply
and input charges of the two cells are measured apart. VGND and VNB are ground. Both inputs get the same
straight ramp with a 20 to 80% time of 53.1 ps (0.0531329 ns, the table point that the comment of
`lib/zora_tt_025C_1v80.lib` names). The input rises, the outputs settle for 2 ns, then the input falls.

Every deck runs two transients in one ngspice process. The first drives a fixed 50 fF on each output. From
it, a `.control` computation takes the zr cell's A capacitance, sets both loads to four times that value and
runs the second transient. The A capacitance is the charge from the input source over each edge's 2 ns
window divided by the supply, averaged over the rising and the falling edge. The bench reads both loads back
from the capacitors and stops unless they are equal and, in the second transient, four times the measured
value.

| Figure | How it is measured |
|---|---|
| Delay | input 50% to output 50%, for a rising and a falling output |
| Slew | output 20 to 80% time, for both edges |
| Energy | charge from the cell's supply over the edge's window times the supply, less the leakage over the window (from the last 10% of it); a rising output also loses the load's C V<sup>2</sup>, as in the characteriser |
| A capacitance | as above, from the 50 fF transient |
| Leakage | an operating point for A = 0 and A = 1, and their mean |
| Area | SIZE of the macro in `build/lef/NAME.lef` (zr) or the kit's `sky130_fd_sc_hd.lef` |

The leakage operating points run with gmin at 1e-15 S. A run of the bench at the default of 1e-12 S
(started Sat Dec 19 23:51:51 UTC 2026, before the option was set) read 13.8 pW at tt for both inverters
with A low, against 0.83 pW at 1e-15 S, because the gmin current swamped the leakage of either cell. The tie
pair has no input, so it gets one operating point for leakage and its area, and every other figure reads
n/a. A ratio also reads n/a where the kit figure is 0.

The fall energy of the inverters is negative. While A rises and Y falls, the input pushes charge through the
pfets' gate capacitance back into VPWR, and this is more than the short-circuit current draws. The kit's
Liberty has negative `fall_power` for its inverters for the same reason.

A run stops with the deck or cell name on a missing netlist or LEF, a netlist whose ports differ from the
pair's, a failed measure, a garbled or missing result line, an output not within 1% of its rail at the end
of a window, a slew that is not positive, an input charge of the wrong sign, or a leakage state whose output
is more than 10% of the supply from its level.

## Running it

```
make compare
tclsh compare/compare.tcl ?-jobs N? ?PAIR ...?
```

PAIR is a zr cell name from the table above. Without one, the bench runs every pair whose zr cell has a
folder in `cells/` and prints the others as not run. `-jobs` sets how many decks run at once (default: one
a core). `make compare` builds the zr netlists and LEFs first and runs every pair. Run alone, the script
needs `make views extract` before it, and the zr cell in `lib/zora_tt_025C_1v80.lib` for the Liberty
cross-check. Do not start two runs in one worktree at the same
time, because both move the kit netlists out of `build/extracted/`.

| File | Content |
|---|---|
| `build/compare/compare.md` | the command, the start time and run time, a table a pair and the Liberty cross-check |
| `build/compare/extracted/TWIN.spice` | the kit twin's netlist |
| `build/compare/run/` | the decks and their ngspice logs |

While it runs, the bench prints one line a pair and corner with the zr/kit ratios of leakage, area and both
delays, and one line a row of the Liberty cross-check with its bound and whether it is inside. After a run
you copy the tables of `build/compare/compare.md` into the results below.

## Liberty cross-check

At tt, the bench holds the figures of each cell at 50 fF against its Liberty at the same input transition
and load. Table figures are interpolated bilinearly. The zr cells are read from
`lib/zora_tt_025C_1v80.lib`, which `char/char.tcl` wrote from the same extracted netlist, models and ramp,
and the twins from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. Every row is printed with its bound and
written to `compare.md`, and a row outside its bound fails the run after `compare.md` is written. Each
error is taken against the magnitude of the Liberty figure, because the fall energy of `zr_inv_4` is
negative.

| Figure | Liberty entry | zr bound | Kit bound |
|---|---|---:|---:|
| rise and fall delay | `cell_rise`, `cell_fall` | 3% | 20% |
| rise/fall delay ratio | the two tables | 3% | 10% |
| rise and fall slew | `rise_transition`, `fall_transition` | 4% | not held |
| rise/fall slew ratio | the two tables | 4% | not held |
| rise and fall energy | `rise_power`, `fall_power` of the `internal_power` group from A | 5% | not held |
| rise/fall energy ratio | the two tables | 5% | not held |
| A capacitance | `capacitance` of pin A | 2% | 20% |
| mean leakage | `cell_leakage_power` | 5% | not held |

The bounds are set in `compare::bounds`. A missing cell, pin, arc, table or attribute in either Liberty,
or a value that does not parse, stops the run with the cell's name.

### Bounds of the zr cells

The input transition of 53.1 ps is a point of every zr table, and 50 fF is a load point of the tables of
`zr_inv_4`, so only the buffers are interpolated, and only along the load.

**Delay.** The characteriser keeps interpolation within half of `signoff`'s arc bar (2.5% or 1 ps,
whichever is larger) between table points, and 3% lies just above it. The rise and fall delays of
`zr_inv_4` are 5.9% apart at this point, so a swap of the two misses by more than the bound on each delay
and by 12% on the ratio.

**Slew.** The same refinement holds the slews, but at 50 fF the fall slew of `zr_clkbuf_16` is only
28.6 ps, where 1 ps is 3.5%, so the bound is 4%. The two edges are 5.0% apart for `zr_inv_4` and 8.6% for
both buffers. A swap therefore misses each edge of the inverter by about 5% and the ratio by 9.3% (15% for the
buffers), beyond the 4% bound on the ratio.

**Energy.** The bench and the characteriser use the same definition. Both take the charge from VPWR, which
also feeds VPB, over the edge's window times the supply, less the leakage over the window from the mean
current of its last 10%, and a rising output also loses the load's C V<sup>2</sup>. The Liberty keys the
energy by the output edge, as the bench does. Only the window differs: 2 ns in the bench, and twice the ramp
plus 0.3 ns plus 4 ns times the load's share of `max_load_pf` in the characteriser (0.88, 0.68 and 0.58 ns at
50 fF for `zr_inv_4`, `zr_buf_8` and `zr_clkbuf_16`). The leakage is taken off over the whole window in both,
so the window's length drops out once the output has settled, and the two figures are compared as they stand.
The characteriser's refinement does not probe the energy tables, so the bound is set looser, at 5%, which is
about eight times the largest error of the run below (0.6%) and still catches a factor of 2. The edges differ
widely. The inverter's fall energy is negative, and the buffers' rise energy is 19 to 22% below their fall
energy, so a swap misses each edge by at least 19% and the ratio by 51 to 62%. The ratio is held as for the
delays, although a swap already fails on each edge.

**A capacitance.** The characteriser writes `rise_capacitance` from the rising input edge and
`fall_capacitance` from the falling one, at 53.1 ps and 15.8 fF, and `capacitance` as their mean. The bench
measures the same mean at 50 fF, so it is held against `capacitance`. The load differs, but the charge that
the input source delivers over a settled edge depends only on the node voltages at the start and end of the
edge, and the two agree within 0.1% below. The bound is 2%. The zr Liberty's rise and fall capacitances
are within 0.06% of each other, so a swap of the two cannot show, and the bench does not report them apart.

**Leakage.** The bench's mean of its two operating points is held against `cell_leakage_power`, the mean
of the Liberty's states. The bench runs its operating points with gmin at 1e-15 S and the characteriser
with ngspice's default of 1e-12 S. The gmin current adds about the same amount to both states of a cell:
13 pW for `zr_inv_4` (0.0138 nW against 0.00083 nW with A = 0, 2.564 nW against 2.551 nW with A = 1), and
the means differ by 32 pW for `zr_buf_8` and 59 pW for `zr_clkbuf_16`. In each cell this is 1.0 to 1.1% of
the mean, and the Liberty is the higher. A 5% bound allows four times that offset and catches a factor of
2. The mean cannot show the two states swapped, and the A = 0 state of `zr_inv_4` alone is too far below
the characteriser's gmin current to be compared.

### Bounds of the kit cells

The kit's Liberty comes from another extraction. In the run below, the kit's cells are between 4.3% slower
and 15.1% faster than their Liberty, the buffers faster on both edges. A 20% bound passes these and still
catches a factor of 2 (+100% or -50%). It does not catch a swap of the buffers' delays, which are within
15% of each other, so the rise/fall ratio is held too. An extraction difference that slows both edges
cancels in the ratio, which was within 6.3% of the Liberty for all three kit cells. A swap moves the ratio
r to 1/r, off by 1/r<sup>2</sup> - 1, which the 10% bound catches for any cell whose delays differ by more
than 5%. For the kit's buffers in the run below that is 31% and 41%.

The A capacitance of the kit's cells is 4.8 to 10.4% above their Liberty in the run below, so it is held with
the same 20% bound as the delays. The kit's `capacitance` is the mean of its rise and fall values too. The
other kit figures are not held. Interpolated from the kit's Liberty at the same point by a one-off `tclsh`
script with the bench's reader, and set against the run below, the slews lie between 0.9% above and 28% below
the Liberty (`clkbuf_16` rises in 51.1 ps against 71.3 ps), and the mean leakage lies 31% (`inv_4`) to about
125% (`clkbuf_16`) above it. The energy tables are further off (`inv_4` has a `rise_power` of 106 fJ against
the bench's 25.65 fJ), which suggests that the kit defines its internal power another way.

## Results

Run `tclsh compare/compare.tcl -jobs 3` on the tree of this page, after `make views extract`, started
Sun Dec 20 01:29:14 UTC 2026, run time 41 s (three decks at once). Each ratio is zr/kit. The zr cells are
16 tracks high against the kit's 8, so at the same width they take twice the area.

### `zr_inv_4` and `sky130_fd_sc_hd__inv_4`

| Figure | tt zr | tt kit | tt zr/kit | ss zr | ss kit | ss zr/kit |
|---|---:|---:|---:|---:|---:|---:|
| area (um2) | 12.51 | 6.26 | 2.00 | 12.51 | 6.26 | 2.00 |
| leakage, A = 0 (nW) | 0.00083 | 0.000829 | 1.00 | 0.021 | 0.0209 | 1.01 |
| leakage, A = 1 (nW) | 2.55 | 0.0108 | 235.31 | 12.2 | 0.0063 | 1937.26 |
| leakage, mean (nW) | 1.28 | 0.00583 | 218.65 | 6.11 | 0.0136 | 450.03 |
| A capacitance (fF) | 13.51 | 9.60 | 1.41 | 13.31 | 9.39 | 1.42 |
| rise delay at 50 fF (ps) | 66.1 | 131.8 | 0.50 | 80.2 | 176.1 | 0.46 |
| fall delay at 50 fF (ps) | 70.0 | 68.0 | 1.03 | 99.1 | 95.7 | 1.04 |
| rise slew at 50 fF (ps) | 61.0 | 142.0 | 0.43 | 77.5 | 194.7 | 0.40 |
| fall slew at 50 fF (ps) | 58.1 | 57.3 | 1.01 | 89.9 | 88.3 | 1.02 |
| rise energy at 50 fF (fJ) | 37.20 | 25.65 | 1.45 | 30.06 | 20.89 | 1.44 |
| fall energy at 50 fF (fJ) | -10.69 | -4.38 | 2.44 | -7.33 | -2.90 | 2.52 |
| load 4 x zr A (fF) | 54.02 | 54.02 | 1.00 | 53.26 | 53.26 | 1.00 |
| rise delay at 4 x zr A (ps) | 69.1 | 139.3 | 0.50 | 83.3 | 184.5 | 0.45 |
| fall delay at 4 x zr A (ps) | 73.3 | 71.3 | 1.03 | 103.2 | 99.7 | 1.04 |
| rise slew at 4 x zr A (ps) | 65.2 | 152.5 | 0.43 | 82.0 | 206.4 | 0.40 |
| fall slew at 4 x zr A (ps) | 62.3 | 61.4 | 1.01 | 95.2 | 93.6 | 1.02 |
| rise energy at 4 x zr A (fJ) | 37.29 | 25.74 | 1.45 | 30.11 | 20.93 | 1.44 |
| fall energy at 4 x zr A (fJ) | -10.54 | -4.33 | 2.44 | -7.24 | -2.88 | 2.52 |

### `zr_buf_8` and `sky130_fd_sc_hd__buf_8`

| Figure | tt zr | tt kit | tt zr/kit | ss zr | ss kit | ss zr/kit |
|---|---:|---:|---:|---:|---:|---:|
| area (um2) | 30.03 | 15.01 | 2.00 | 30.03 | 15.01 | 2.00 |
| leakage, A = 0 (nW) | 4.84 | 0.0223 | 217.16 | 23.7 | 0.0296 | 801.65 |
| leakage, A = 1 (nW) | 1.24 | 0.00979 | 126.93 | 6.05 | 0.0487 | 124.26 |
| leakage, mean (nW) | 3.04 | 0.016 | 189.64 | 14.9 | 0.0391 | 380.35 |
| A capacitance (fF) | 6.64 | 7.34 | 0.90 | 6.55 | 7.19 | 0.91 |
| rise delay at 50 fF (ps) | 118.1 | 122.2 | 0.97 | 166.0 | 174.3 | 0.95 |
| fall delay at 50 fF (ps) | 123.6 | 140.0 | 0.88 | 166.8 | 196.8 | 0.85 |
| rise slew at 50 fF (ps) | 45.2 | 78.2 | 0.58 | 62.3 | 109.0 | 0.57 |
| fall slew at 50 fF (ps) | 41.7 | 44.1 | 0.94 | 61.2 | 65.4 | 0.94 |
| rise energy at 50 fF (fJ) | 62.19 | 46.70 | 1.33 | 50.63 | 38.48 | 1.32 |
| fall energy at 50 fF (fJ) | 79.20 | 70.40 | 1.12 | 63.42 | 56.16 | 1.13 |
| load 4 x zr A (fF) | 26.57 | 26.57 | 1.00 | 26.18 | 26.18 | 1.00 |
| rise delay at 4 x zr A (ps) | 105.8 | 99.7 | 1.06 | 148.4 | 142.3 | 1.04 |
| fall delay at 4 x zr A (ps) | 110.7 | 126.4 | 0.88 | 147.8 | 176.5 | 0.84 |
| rise slew at 4 x zr A (ps) | 32.5 | 48.1 | 0.68 | 45.7 | 67.3 | 0.68 |
| fall slew at 4 x zr A (ps) | 30.1 | 32.5 | 0.93 | 43.1 | 47.0 | 0.92 |
| rise energy at 4 x zr A (fJ) | 61.08 | 45.33 | 1.35 | 49.65 | 37.39 | 1.33 |
| fall energy at 4 x zr A (fJ) | 77.20 | 68.95 | 1.12 | 61.64 | 54.97 | 1.12 |

### `zr_clkbuf_16` and `sky130_fd_sc_hd__clkbuf_16`

| Figure | tt zr | tt kit | tt zr/kit | ss zr | ss kit | ss zr/kit |
|---|---:|---:|---:|---:|---:|---:|
| area (um2) | 50.05 | 25.02 | 2.00 | 50.05 | 25.02 | 2.00 |
| leakage, A = 0 (nW) | 9.22 | 0.0436 | 211.57 | 43.6 | 0.0284 | 1534.54 |
| leakage, A = 1 (nW) | 2.5 | 0.0118 | 212.03 | 12.1 | 0.0181 | 669.54 |
| leakage, mean (nW) | 5.86 | 0.0277 | 211.67 | 27.9 | 0.0233 | 1198.08 |
| A capacitance (fF) | 13.18 | 8.17 | 1.61 | 12.99 | 8.00 | 1.62 |
| rise delay at 50 fF (ps) | 104.2 | 129.5 | 0.80 | 146.5 | 200.1 | 0.73 |
| fall delay at 50 fF (ps) | 109.1 | 153.5 | 0.71 | 145.6 | 221.9 | 0.66 |
| rise slew at 50 fF (ps) | 31.1 | 51.1 | 0.61 | 44.0 | 75.2 | 0.58 |
| fall slew at 50 fF (ps) | 28.7 | 43.6 | 0.66 | 41.2 | 68.1 | 0.60 |
| rise energy at 50 fF (fJ) | 124.29 | 83.27 | 1.49 | 100.90 | 67.62 | 1.49 |
| fall energy at 50 fF (fJ) | 153.14 | 104.61 | 1.46 | 122.43 | 83.25 | 1.47 |
| load 4 x zr A (fF) | 52.73 | 52.73 | 1.00 | 51.96 | 51.96 | 1.00 |
| rise delay at 4 x zr A (ps) | 105.0 | 130.9 | 0.80 | 147.3 | 201.7 | 0.73 |
| fall delay at 4 x zr A (ps) | 109.9 | 154.8 | 0.71 | 146.4 | 223.3 | 0.66 |
| rise slew at 4 x zr A (ps) | 31.8 | 52.7 | 0.60 | 44.6 | 76.8 | 0.58 |
| fall slew at 4 x zr A (ps) | 29.4 | 44.7 | 0.66 | 41.9 | 69.4 | 0.60 |
| rise energy at 4 x zr A (fJ) | 124.43 | 83.44 | 1.49 | 101.00 | 67.72 | 1.49 |
| fall energy at 4 x zr A (fJ) | 153.43 | 104.84 | 1.46 | 122.62 | 83.39 | 1.47 |

### `zr_tiehilo_1` and `sky130_fd_sc_hd__conb_1`

| Figure | tt zr | tt kit | tt zr/kit | ss zr | ss kit | ss zr/kit |
|---|---:|---:|---:|---:|---:|---:|
| area (um2) | 7.51 | 3.75 | 2.00 | 7.51 | 3.75 | 2.00 |
| leakage, mean (nW) | -7.34e-08 | 0 | n/a | 4.44e-08 | 0 | n/a |
| A capacitance (fF) | n/a | n/a | n/a | n/a | n/a | n/a |
| rise delay at 50 fF (ps) | n/a | n/a | n/a | n/a | n/a | n/a |
| fall delay at 50 fF (ps) | n/a | n/a | n/a | n/a | n/a | n/a |
| rise slew at 50 fF (ps) | n/a | n/a | n/a | n/a | n/a | n/a |
| fall slew at 50 fF (ps) | n/a | n/a | n/a | n/a | n/a | n/a |
| rise energy at 50 fF (fJ) | n/a | n/a | n/a | n/a | n/a | n/a |
| fall energy at 50 fF (fJ) | n/a | n/a | n/a | n/a | n/a | n/a |
| load 4 x zr A (fF) | n/a | n/a | n/a | n/a | n/a | n/a |
| rise delay at 4 x zr A (ps) | n/a | n/a | n/a | n/a | n/a | n/a |
| fall delay at 4 x zr A (ps) | n/a | n/a | n/a | n/a | n/a | n/a |
| rise slew at 4 x zr A (ps) | n/a | n/a | n/a | n/a | n/a | n/a |
| fall slew at 4 x zr A (ps) | n/a | n/a | n/a | n/a | n/a | n/a |
| rise energy at 4 x zr A (fJ) | n/a | n/a | n/a | n/a | n/a | n/a |
| fall energy at 4 x zr A (fJ) | n/a | n/a | n/a | n/a | n/a | n/a |

### Liberty cross-check at tt

| Cell | Figure | ngspice | Liberty | Error | Bound | Result |
|---|---|---:|---:|---:|---:|---|
| `zr_inv_4` | rise delay | 66.1 ps | 66.1 ps | +0.0% | 3% | inside |
| `zr_inv_4` | fall delay | 70.0 ps | 70.0 ps | +0.0% | 3% | inside |
| `zr_inv_4` | rise/fall delay | 0.944 | 0.944 | +0.0% | 3% | inside |
| `zr_inv_4` | rise slew | 61.0 ps | 61.1 ps | -0.2% | 4% | inside |
| `zr_inv_4` | fall slew | 58.1 ps | 58.2 ps | -0.2% | 4% | inside |
| `zr_inv_4` | rise/fall slew | 1.050 | 1.050 | +0.0% | 4% | inside |
| `zr_inv_4` | rise energy | 37.20 fJ | 37.05 fJ | +0.4% | 5% | inside |
| `zr_inv_4` | fall energy | -10.69 fJ | -10.62 fJ | -0.6% | 5% | inside |
| `zr_inv_4` | rise/fall energy | -3.480 | -3.488 | +0.3% | 5% | inside |
| `zr_inv_4` | A capacitance | 13.51 fF | 13.49 fF | +0.1% | 2% | inside |
| `zr_inv_4` | mean leakage | 1.276 nW | 1.289 nW | -1.0% | 5% | inside |
| `sky130_fd_sc_hd__inv_4` | rise delay | 131.8 ps | 130.5 ps | +1.0% | 20% | inside |
| `sky130_fd_sc_hd__inv_4` | fall delay | 68.0 ps | 71.1 ps | -4.3% | 20% | inside |
| `sky130_fd_sc_hd__inv_4` | rise/fall delay | 1.938 | 1.836 | +5.5% | 10% | inside |
| `sky130_fd_sc_hd__inv_4` | A capacitance | 9.60 fF | 9.00 fF | +6.6% | 20% | inside |
| `zr_buf_8` | rise delay | 118.1 ps | 117.9 ps | +0.2% | 3% | inside |
| `zr_buf_8` | fall delay | 123.6 ps | 123.2 ps | +0.3% | 3% | inside |
| `zr_buf_8` | rise/fall delay | 0.956 | 0.956 | +0.0% | 3% | inside |
| `zr_buf_8` | rise slew | 45.2 ps | 45.3 ps | -0.3% | 4% | inside |
| `zr_buf_8` | fall slew | 41.7 ps | 41.7 ps | +0.0% | 4% | inside |
| `zr_buf_8` | rise/fall slew | 1.083 | 1.086 | -0.2% | 4% | inside |
| `zr_buf_8` | rise energy | 62.19 fJ | 62.16 fJ | +0.0% | 5% | inside |
| `zr_buf_8` | fall energy | 79.20 fJ | 79.05 fJ | +0.2% | 5% | inside |
| `zr_buf_8` | rise/fall energy | 0.785 | 0.786 | -0.1% | 5% | inside |
| `zr_buf_8` | A capacitance | 6.64 fF | 6.64 fF | +0.0% | 2% | inside |
| `zr_buf_8` | mean leakage | 3.043 nW | 3.075 nW | -1.1% | 5% | inside |
| `sky130_fd_sc_hd__buf_8` | rise delay | 122.2 ps | 137.2 ps | -10.9% | 20% | inside |
| `sky130_fd_sc_hd__buf_8` | fall delay | 140.0 ps | 149.2 ps | -6.2% | 20% | inside |
| `sky130_fd_sc_hd__buf_8` | rise/fall delay | 0.873 | 0.919 | -5.0% | 10% | inside |
| `sky130_fd_sc_hd__buf_8` | A capacitance | 7.34 fF | 7.01 fF | +4.8% | 20% | inside |
| `zr_clkbuf_16` | rise delay | 104.2 ps | 103.8 ps | +0.3% | 3% | inside |
| `zr_clkbuf_16` | fall delay | 109.1 ps | 108.7 ps | +0.3% | 3% | inside |
| `zr_clkbuf_16` | rise/fall delay | 0.955 | 0.955 | +0.0% | 3% | inside |
| `zr_clkbuf_16` | rise slew | 31.1 ps | 31.1 ps | +0.0% | 4% | inside |
| `zr_clkbuf_16` | fall slew | 28.7 ps | 28.6 ps | +0.4% | 4% | inside |
| `zr_clkbuf_16` | rise/fall slew | 1.082 | 1.086 | -0.3% | 4% | inside |
| `zr_clkbuf_16` | rise energy | 124.29 fJ | 124.29 fJ | +0.0% | 5% | inside |
| `zr_clkbuf_16` | fall energy | 153.14 fJ | 152.97 fJ | +0.1% | 5% | inside |
| `zr_clkbuf_16` | rise/fall energy | 0.812 | 0.813 | -0.1% | 5% | inside |
| `zr_clkbuf_16` | A capacitance | 13.18 fF | 13.18 fF | +0.0% | 2% | inside |
| `zr_clkbuf_16` | mean leakage | 5.859 nW | 5.918 nW | -1.0% | 5% | inside |
| `sky130_fd_sc_hd__clkbuf_16` | rise delay | 129.5 ps | 152.5 ps | -15.1% | 20% | inside |
| `sky130_fd_sc_hd__clkbuf_16` | fall delay | 153.5 ps | 169.5 ps | -9.4% | 20% | inside |
| `sky130_fd_sc_hd__clkbuf_16` | rise/fall delay | 0.843 | 0.900 | -6.3% | 10% | inside |
| `sky130_fd_sc_hd__clkbuf_16` | A capacitance | 8.17 fF | 7.40 fF | +10.4% | 20% | inside |

The tie pair has no input, so only its area and leakage are compared. Its leakage is the noise of the
operating point, a few times 1e-8 nW of either sign, because no path joins VPWR to VGND through a channel.
The kit's `conb_1` ties its outputs through two poly resistors and has no leakage path at all.

The zr cells trade area and leakage for speed. Their pfets are of standard threshold and up to twice as wide
as the kit's high-threshold ones, so the zr inverter and buffers rise up to twice as fast, and their mean
leakage is 190 to 220 times the kit's at tt and 380 to 1200 times at ss. With A low the inverter leaks as
little as the kit's, because then only its nfets are off. At 50 fF `zr_buf_8` is 3% (rise) and 12% (fall)
faster than the kit's `buf_8` at tt and draws 6.64 fF at its input against 7.34 fF. `zr_clkbuf_16` is 20 to
34% faster than `clkbuf_16` with 1.6 times its input capacitance, and its two edges are 4.6% apart at tt and
0.6% at ss, where the kit's are 17 and 10% apart.

## Tests

`tclsh tests/all.tcl -file compare.test` runs the bench's tests, with inputs in `tests/cases/compare/`. They
feed the result checks with lines of a real tt log, good, garbled and with a failed or missing measure. They
check the deck writer for the inverter and the tie pair, the ratio and the table writer, and missing
netlists and LEFs. For the Liberty cross-check they cover:

- each figure kind just inside and just outside its bound, A capacitance and leakage on both sides;
- rise and fall swapped, for delays, slews and energy (the slews 3% apart, so that each edge passes and
  the ratio fails);
- a Liberty without the cell, pin, arc, `fall_transition` table, `internal_power` group, `capacitance` or
  `cell_leakage_power`, a garbled value and a zero energy, each of which must fail with the cell's name;
- the figures of the real tt log against the committed zr Liberty, all inside their bounds.

The last test runs the `zr_inv_4` pair at tt into a scratch folder. The whole file (63 tests, started
Sun Dec 20 01:29:00 UTC 2026) passed in 12 s.
