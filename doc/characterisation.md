# Characterisation

The characteriser in `char/` turns each cell's extracted netlist into NLDM Liberty tables at every corner of
the specification, and the Verilog models take their specify delays from the typical Liberty. It simulates
`build/extracted/NAME.spice`, the netlist that `signoff extract signoff/zora.toml NAME` writes, because that
is the netlist that `signoff` simulates again for its arcs check. That netlist holds the layout's wiring
capacitance but no resistance, so the tables leave out the delay that the poly and li1 resistance add.

## Running it

| Command | What it does |
|---|---|
| `make char` | characterises every cell whose netlist, GDS, keys or characteriser changed, all of them in one pool |
| `make lib` | writes `build/lib/zora_tt_025C_1v80.lib` and `build/lib/zora_ss_100C_1v60.lib` |
| `make verilog` | writes `build/verilog/NAME.v` from the typical Liberty |
| `make commit-views` | copies the rebuilt LEF, Liberty and Verilog over the committed ones |
| `tclsh char/char.tcl ?-jobs N? ?-record? CELL ...` | characterises the named cells with N decks at once (default: every core); `-record` writes each cell's stage record |
| `tclsh char/agree.tcl REFERENCE.lib CANDIDATE.lib ...` | holds the tables of a rebuilt Liberty to a reference |

`signoff`'s rebuilt check holds `lib/*.lib` and `cells/*/*.v` equal to the rebuilt files, so after you
change a cell you must run `make commit-views` and commit the result. `make char` writes its whole log to
`build/log/char.log` and prints the pass, cost and result lines.

## What a cell needs

Each cell folder holds `NAME.char`, a short Tcl list of keys.

| Key | Meaning |
|---|---|
| `outputs` | each output pin with its Liberty function, for example `{Y "!A"}`; empty for a cell with no logic |
| `max_load_pf` | the largest load of the tables, also written as the output's `max_capacitance` |

The inputs are the pins that the functions read. Every other port must be a supply or body pin (VPWR, VGND,
VPB, VNB), and the area comes from the SIZE of the built LEF.

## Models

Every deck reads a model include that `tcl/models.tcl` writes into `build/models/PROCESS_XXXXXXXX.spice`,
where the suffix is a checksum of the devices it serves. It holds the `.param` lines of the corner's section
of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, the parameter files and `models_global.spice`,
and only those model files that define a device the netlists call. For the `zr_` cells that is
`models_fet.spice`, and the bipolars, diodes, resistors, capacitors and the legacy discrete models are left
out. A device that no file of the section defines stops the run with its name. The balance check, the sizing
sweeps and the kit twin bench read the same include, and `signoff` keeps its own models.

| Deck | Full `.lib` section | Model include |
|---|---:|---:|
| one device of each type, operating point | 6.4 to 6.6 s | 0.17 s |
| extracted `zr_clkbuf_16`, operating point | 7.63 s | 0.24 s |

The first row is three runs each, the second one run with the full section and three with the include. `tests/models.test`
holds the drain currents of `nfet_01v8`, `pfet_01v8` and `pfet_01v8_hvt` through the include equal to those
through the full section at tt and ss, to 1e-9.

## Testbenches

Every deck feeds VPWR and VPB from one source at the corner's supply and ties VGND and VNB to ground. The
driven input is a straight ramp whose 20 to 80% time is the table's input transition, so the whole ramp
lasts 1/0.6 of it. Delay is taken at 50% of the supply and slew from 20 to 80%, the thresholds that the
Liberty header states and that `signoff` uses by default.

Each edge of a point is a transient of its own. It starts from the operating point with the input at one
rail and stops at the first time step where the input ramp is 99.99% done and the output lies within 0.01%
of the supply from its final rail (ngspice `stop when`). The cap on an edge is twice the ramp plus 2 ns plus
8 ns scaled by the load's share of `max_load_pf`. An edge that has not settled by then fails the cell.

| Figure | How it is measured |
|---|---|
| Delay and slew | from the input's 50% crossing to the output's, and the output's 20 to 80% time |
| Energy (`rise_power`, `fall_power`) | charge from VPWR from the ramp's start to the edge's stop, times the supply, less the leakage of the final state over that time; a rising output also loses the charge that its load took, C V<sub>end</sub> V<sub>DD</sub> |
| Pin capacitance | charge from the input source over the edge divided by the supply, at the specify point, the largest over arcs and side states |
| Leakage | an operating point for every input state; `cell_leakage_power` is the mean of the states |

The final state of one edge is the starting state of the other, so the supply current at the other edge's
operating point gives the leakage that is taken off. A rising output stops 0.01% short of the rail, and
taking off the load's charge at that voltage rather than C V<sup>2</sup> removes the charge still missing.
The band is 0.01% rather than 1% because in a buffer the internal stage still draws charge after the output
has entered a wider band. At 0.1% the falling energy of `zr_clkbuf_16` at ss, 0.122 ns and 0.5 fF was 1.09% low
against a run with long fixed windows, and at 0.01% it is 0.11% low.

A side input is held at each value that lets the arc through, each in a deck of its own, and every table
holds the slowest side state at each point. The slew must be positive, the input charge must have the sign
of its edge, and the output edge must span at least ten largest time steps. A failed measure, a missing or
garbled result line or a deck that reports fewer points than it was given fails the cell with the deck's
name.

The largest time step is a twentieth of the fastest output edge expected, kept between 0.5 and 20 ps. That
edge is the faster of the ramp and an estimate from the load (5 ps plus 1 ns times the load's share), but
never faster than 2% of the ramp. A light load switches fast even under a slow ramp: a 20 ps step misread
the output slew by 7% (50.5 ps against 47.0 ps at 0.254 ns and 2.4 fF, tt). Under a 1.5 ns ramp, however,
the fastest output of the committed tables is 1.8% of the ramp (`zr_buf_8` and `zr_clkbuf_16` at tt), so
the 2% floor still gives at least 18 steps across it, and the ten-step check holds the floor for new cells.

ngspice now and then gives up with "Timestep too small" at a corner of the input ramp. The characteriser
writes the aborted points into a second deck with the largest step cut to 0.8 of its value and puts the new
records in place of the aborted ones. A point that aborts a second time fails the cell.

## One pool

`char/char.tcl` deals the decks of every cell and both corners to the runner `tcl/ngspice.tcl` at once, one
ngspice thread a deck and as many decks as there are cores. The points of an arc and corner are dealt over
decks of at most 30, and the cells with the largest netlists go first. Each cell moves to its next pass as
soon as its own decks have closed, so other cells keep the cores busy meanwhile. Every deck carries its cell
as a group. A deck that fails drops the other decks of its cell, and the other cells go on. The stage
record `build/stage/NAME.char` then holds the failure of that cell alone.

## Table grid

The base grid is 7 input transitions from 0.01 to 1.5 ns by 7 loads from 0.5 fF to `max_load_pf`, both
geometric, with 15.8114 fF as the fourth load. The first pass also simulates the midpoint of every interval
along either axis and the centre of every square, and compares ngspice there with the bilinear interpolation
of the table. An interval whose midpoint misses by more than half of `signoff`'s arc bar (5% or 2 ps,
whichever is larger) is split at its geometric midpoint, and a square whose centre alone misses splits both.
A later pass probes only the halves of the intervals that the last pass split, and the centres of squares
whose both sides were split. After at most three passes every probe must be within the bar.

| Cell | Pass 1 split (slew, load) | Pass 2 points | Worst miss after pass 2 | Tables |
|---|---|---:|---:|---|
| `zr_inv_4` | 5, 6 | 394 | 0.40 of the bar | 12 by 13 |
| `zr_buf_8` | 3, 6 | 270 | 0.25 of the bar | 10 by 13 |
| `zr_clkbuf_16` | 3, 6 | 270 | 0.28 of the bar | 10 by 13 |

Pass 1 splits every load interval of all three cells, so probing only split intervals saved 36 points of
each buffer and 12 of `zr_inv_4` in pass 2.

## Cost

The figures below are from `build/char/cost.txt`, which every run writes, and from ngspice's own analysis
time in each deck's log. "Before" is commit ae39734: its decks, run again with ngspice's `rusage` added, for
the points and simulated time, and the clean-clone CI runs of that commit for the stage. "After" is this
characteriser, run as `tclsh char/char.tcl -record` with the six cells on 8 cores and under
`taskset -c 0,1` on a copy of the built tree, on 2026-12-20.

| Cell | Corner | Points | Decks | Analysis a point, before | after | Simulated a point, before | after | Output settled (1%) after, before |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| `zr_inv_4` | tt | 575 / 563 | 9 / 21 | 105 ms | 53 ms | 4.21 ns | 1.87 ns | 1.25 ns |
| `zr_inv_4` | ss | 575 / 563 | 9 / 21 | 131 ms | 56 ms | 4.21 ns | 2.21 ns | 1.48 ns |
| `zr_buf_8` | tt | 475 / 439 | 11 / 16 | 352 ms | 177 ms | 4.42 ns | 2.19 ns | 1.47 ns |
| `zr_buf_8` | ss | 475 / 439 | 11 / 16 | 351 ms | 192 ms | 4.42 ns | 2.60 ns | 1.78 ns |
| `zr_clkbuf_16` | tt | 475 / 439 | 10 / 16 | 842 ms | 329 ms | 4.29 ns | 2.10 ns | 1.42 ns |
| `zr_clkbuf_16` | ss | 475 / 439 | 10 / 16 | 762 ms | 376 ms | 4.29 ns | 2.47 ns | 1.70 ns |

Points and decks are given as before / after. The analysis time a point covers both edges. The old windows
ran 2.5 to 3.4 times as long as the output needed to settle to 1%. An edge now stops where the output settles to
0.01%, or at the end of the input ramp where that comes later.

| Run | Wall | Core-seconds busy | Idle | ngspice starts |
|---|---:|---:|---:|---:|
| before, 8 cores | 275 s | 1617 (CPU) | 580 | 66, about 7.5 s each |
| before, 2 cores | 797 s | 1517 (CPU) | 78 | 30 |
| after, 8 cores | 73 s | 571 | 10 | 112, about 0.24 s each |
| after, 2 cores | 275 s | 547 | 2 | 112 |

The "before" runs are `make -k char` of commit ae39734 on a copy of the built tree, the 2-core one under
`taskset -c 0,1`. Its runner did not count busy time, so their CPU time (`/usr/bin/time -v`) stands in, and
the cells ran one after another. The clean-clone CI run of that commit took 1036 s for the char stage on 2
cores (`doc/ci.md`). The old decks aborted three points at both corners with "Timestep too small"; the new
ones abort none.

## Agreement with the old tables

`char/agree.tcl` compared the rebuilt Liberty with the tables of commit ae39734 at all of their grid points,
4992 points a kind over both corners:

| Kind | Largest difference | Where | Points past the bar |
|---|---|---|---:|
| delay | 0.060 ps (0.15%) | `zr_inv_4` cell_fall, tt, 1.5 ns, 0.5 fF | 0 |
| slew | 0.095 ps (0.16%) | `zr_clkbuf_16` rise_transition, ss, 1.5 ns, 0.5 fF | 0 |
| energy | 1.58 fJ (2.97%) | `zr_buf_8` rise_power, ss, 0.01 ns, 1 pF | 24 |

The bar is 1% or 0.5 ps for delay and slew and 1% for energy. The 24 energy points are all at ss: 22
rising-output points of the two buffers, at the lightest and the heaviest loads, and two falling-output
points of `zr_inv_4` whose energy is near zero (0.37 and 0.56 fJ). At the three buffer points below, a run of
the old testbench with its windows lengthened to 3 ns plus 40 ns at the largest load gives the new value, and
at the `zr_inv_4` point it gives the old one:

| Point (ss) | Old table | Old testbench, long windows | New table |
|---|---:|---:|---:|
| `zr_buf_8` rise, 0.01 ns, 1 pF | 0.05334 pJ | 0.05492 pJ | 0.05492 pJ |
| `zr_buf_8` rise, 0.01 ns, 0.5 fF | 0.04840 pJ | 0.04920 pJ | 0.04916 pJ |
| `zr_clkbuf_16` rise, 0.01 ns, 0.5 fF | 0.09845 pJ | 0.10023 pJ | 0.10014 pJ |
| `zr_inv_4` fall, 0.988 ns, 0.5 fF | -0.000373 pJ | -0.000373 pJ | -0.000379 pJ |

The old windows stopped while the output still drew charge, so those energies were low. The `zr_inv_4` points
differ by 0.006 fJ, the leakage of the pfets over the few tenths of a nanosecond that the new edge leaves
out. Both are listed in `signoff/pending` as `brief:char:energy_agreement`.

## Verilog models

`char/verilog.tcl` writes each model from the typical Liberty: the function as a continuous assignment and,
for every timing arc, a specify path `(A => Y) = (rise, fall);` in ns. The library's `comment` names the
table point, an input transition of 0.0531329 ns and a load of 0.0158114 pF, and each delay is the
`cell_rise` or `cell_fall` entry there. Both values are points of every table, because refinement only adds
points. `tests/liberty.test` checks one model's specify line against the entries read by hand from a table.

## Cells with no logic

`zr_tap_1` and `zr_fill_1` have no arcs, so their Liberty entries hold only area, supply pins and leakage.
`signoff` judges them through stated benches in `char/benches/` with binding rows in `signoff/zora.toml`.

| Row | Bench | Bound | tt | ss |
|---|---|---|---|---|
| `tap_leakage` | supply leakage of `zr_tap_1` | at most 0.001 nW | 0 | 0 |
| `tap_tie` | capacitance from VPWR to VGND of `zr_tap_1` | at least 0.3 fF | 0.445 fF | 0.445 fF |
| `fill_leakage` | supply leakage of `zr_fill_1` | at most 0.001 nW | 0 | 0 |

The tie row works because the nwell-to-substrate junction lies between VPWR and VGND only while both wells
are tied. Two faults remove one contact each from a copy of the tap layout: without the nwell contact the
figure falls to 0.160 fF, and without the substrate contact to 0.123 fF, and `signoff` reports both as
caught by `spec:tap_tie`. `signoff`'s own extraction joins the substrate to VGND even when the tap does not
contact it (it gave 0.445 fF with the substrate contact removed), so the tap is signed off on the view
writer's extraction `build/ext/zr_tap_1.spice` (`extracted` in its `[[cell]]` entry), which keeps an untied
substrate as a node of its own. That extraction holds the same 0.445 fF as `signoff`'s on the real tap.

Neither cell holds a device, so their extracted netlists have no DC path and the leakage benches read 0. The
junction leakage of the tap's well is not in the extraction and is not judged.

## Results of zr_inv_4

Figures from `lib/zora_*.lib` as this characteriser wrote them. The delays are at an input transition of
53.1 ps.

| Figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) |
|---|---|---|
| A capacitance | 13.49 fF | 13.30 fF |
| tpLH / tpHL at 15.8 fF | 39.9 / 41.4 ps | 47.2 / 55.8 ps |
| tpLH / tpHL at 50 fF | 66.1 / 70.0 ps | 80.2 / 99.1 ps |
| output rise / fall slew at 50 fF | 61.1 / 58.2 ps | 77.6 / 89.9 ps |
| leakage, A = 0 / A = 1 | 0.0138 / 2.56 nW | 0.0312 / 12.2 nW |

The state with A = 1 leaks through the four off pfets, which are the kit's standard-threshold
`sky130_fd_pr__pfet_01v8` that the specification names. The kit's own `sky130_fd_sc_hd__inv_4` uses
`pfet_01v8_hvt` and gave 0.024 nW in the same state, in one operating point of its `signoff extract` netlist at
tt. The A = 0 figure at tt is mostly ngspice's gmin current, because `signoff` reports 0.83 pW for it with gmin
at 1e-15.

## Accuracy against signoff

`signoff`'s arcs items from `signoff run signoff/zora.toml --only arcs,liberty,rebuilt,logic` on this
characteriser's Liberty. Each item simulates one table point again.

| Item | Input transition | Load | Table | ngspice | Error |
|---|---|---|---|---|---|
| tt delay, fall | 10 ps | 5 fF | 17.03 ps | 17.03 ps | 0.00% |
| tt slew, fall | 10 ps | 5 fF | 10.52 ps | 10.54 ps | 0.19% |
| tt delay, rise | 53.13 ps | 28.12 fF | 49.67 ps | 49.69 ps | 0.04% |
| tt slew, rise | 53.13 ps | 28.12 fF | 39.42 ps | 39.44 ps | 0.05% |
| ss delay, fall | 23.05 ps | 500 fF | 637.2 ps | 638.0 ps | 0.13% |
| ss slew, fall | 23.05 ps | 500 fF | 822.4 ps | 825.5 ps | 0.38% |
| ss delay, rise | 35.0 ps | 2.812 fF | 26.18 ps | 26.19 ps | 0.04% |
| ss slew, rise | 35.0 ps | 2.812 fF | 15.48 ps | 15.53 ps | 0.32% |

In the same run the pin capacitance was 13.49 fF against 13.51 fF (tt), and rise plus fall energy at 10 ps and
0.5 fF was 22.88 fJ against 22.84 fJ (tt) and 20.12 fJ against 20.07 fJ (ss).
