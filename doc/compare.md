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
tclsh compare/compare.tcl ?-jobs N? ?PAIR ...?
```

PAIR is a zr cell name from the table above. Without one, the bench runs every pair whose zr cell has a
folder in `cells/` and prints the others as not run. `-jobs` sets how many decks run at once (default: one a core).
Before a run you need `make views extract` for the zr netlists and LEFs, and the zr cell in
`lib/zora_tt_025C_1v80.lib` for the Liberty cross-check. Do not start two runs in one worktree at the same
time, because both move the kit netlists out of `build/extracted/`.

| File | Content |
|---|---|
| `build/compare/compare.md` | the command, the start time and run time, a table a pair and the Liberty cross-check |
| `build/compare/extracted/TWIN.spice` | the kit twin's netlist |
| `build/compare/run/` | the decks and their ngspice logs |

While it runs, the bench prints one line a pair and corner with the zr/kit ratios of leakage, area and both
delays, and one line a figure of the Liberty cross-check. After a run you copy the tables of
`build/compare/compare.md` into the results below.

## Liberty cross-check

At tt, the bench holds the rise and fall delay of each cell at 50 fF, and their ratio, against its Liberty,
interpolated bilinearly at the same input transition and load. The zr cells are read from
`lib/zora_tt_025C_1v80.lib`, the twins from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. A figure outside
its bound fails the run after `compare.md` is written.

| Liberty | Delay bound | Ratio bound |
|---|---|---|
| zr | 3% | 3% |
| kit | 20% | 10% |

The zr Liberty comes from the same extracted netlist, models and ramp, so only interpolation separates it
from the bench. The characteriser keeps that within half of `signoff`'s arc bar (2.5% or 1 ps) between
table points, and 3% lies just above it. The rise and fall delays of `zr_inv_4` are 5.9% apart at this
point, so a swap of the two misses by more than the bound on each delay and by 12% on the ratio.

The kit's Liberty comes from another extraction. In the run below, the kit inverter is within 4.3% of it.
A trial that ran the bench procedures at tt on the kit's own `buf_8` and `clkbuf_16` netlists (a script
outside the tree, started Sat Dec 19 23:57:14 UTC 2026) found both buffers faster than their Liberty, by
6.2 to 15.1%. A 20% bound passes these and still catches a factor of 2 (+100% or -50%). It does not catch a
swap of the buffers' delays, which are within 15% of each other, so the rise/fall ratio is held too. An
extraction difference that slows both edges cancels in the ratio, which was within 6.3% of the Liberty
for all three kit cells. A swap moves the ratio r to 1/r, off by 1/r<sup>2</sup> - 1, which the 10% bound
catches for any cell whose delays differ by more than 5%. For the buffers in the trial that is 18% and 23%.

## Results

Run `tclsh compare/compare.tcl` on commit `594c015`, started Sat Dec 19 23:58:12 UTC 2026, run time 14 s
(two decks, both at once). Only `zr_inv_4` is in `cells/` yet, so the other three pairs were not run. Each ratio is
zr/kit. The zr cell is 16 tracks high against the kit's 8, so at the same width it has twice the area.

### zr_inv_4 and sky130_fd_sc_hd__inv_4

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

### Liberty cross-check at tt

| Cell | Figure | ngspice | Liberty | Error | Bound | Result |
|---|---|---:|---:|---:|---:|---|
| `zr_inv_4` | rise | 66.1 ps | 66.1 ps | +0.0% | 3% | inside |
| `zr_inv_4` | fall | 70.0 ps | 70.0 ps | +0.0% | 3% | inside |
| `zr_inv_4` | rise/fall | 0.944 | 0.944 | +0.0% | 3% | inside |
| `sky130_fd_sc_hd__inv_4` | rise | 131.8 ps | 130.5 ps | +1.0% | 20% | inside |
| `sky130_fd_sc_hd__inv_4` | fall | 68.0 ps | 71.1 ps | -4.3% | 20% | inside |
| `sky130_fd_sc_hd__inv_4` | rise/fall | 1.938 | 1.836 | +5.5% | 10% | inside |

The zr inverter is as fast as the kit's on the falling output and twice as fast on the rising one, because
its four pfets are 1.835 um wide and of standard threshold, against 1 um and high threshold in the kit. The
same pfets give it 1.41 times the input capacitance and, with A high, over 200 times the leakage.

## Tests

`tclsh tests/all.tcl -file compare.test` runs the bench's tests, with inputs in `tests/cases/compare/`. They
feed the result checks with lines of a real tt log, good, garbled and with a failed or missing measure. They
check the deck writer for the inverter and the tie pair, the ratio and the table writer, the Liberty
cross-check just inside and just outside its bounds and with rise and fall swapped, and missing netlists
and LEFs. The last test runs the `zr_inv_4` pair at tt into a scratch folder. The whole file took 15 s.
