# Characterisation

The characteriser in `char/` turns each cell's extracted netlist into NLDM Liberty tables at every corner of
the specification, and the Verilog models take their specify delays from the typical Liberty. It simulates
`build/extracted/NAME.spice`, the netlist that `signoff extract signoff/zora.toml NAME` writes, with the kit's
`libs.tech/combined` models, because that is the netlist that `signoff` simulates again for its arcs check.

## Running it

| Command | What it does |
|---|---|
| `make char` | extracts and characterises every cell that changed (`build/char/NAME/`) |
| `make lib` | writes `build/lib/zora_tt_025C_1v80.lib` and `build/lib/zora_ss_100C_1v60.lib` |
| `make verilog` | writes `build/verilog/NAME.v` from the typical Liberty |
| `make commit-views` | copies the rebuilt LEF, Liberty and Verilog over the committed ones |
| `tclsh char/char.tcl ?-jobs N? CELL ...` | characterises the named cells with N decks at once (default: every core) |

`signoff`'s rebuilt check holds `lib/*.lib` and `cells/*/*.v` equal to the rebuilt files, so after you
change a cell you must run `make commit-views` and commit the result.

## What a cell needs

Each cell folder holds `NAME.char`, a short Tcl list of keys.

| Key | Meaning |
|---|---|
| `outputs` | each output pin with its Liberty function, for example `{Y "!A"}`; empty for a cell with no logic |
| `max_load_pf` | the largest load of the tables, also written as the output's `max_capacitance` |

The inputs are the pins that the functions read. Every other port must be a supply or body pin (VPWR, VGND,
VPB, VNB), and the area comes from the SIZE of the built LEF.

## Testbenches

Every deck feeds VPWR and VPB from one source at the corner's supply and ties VGND and VNB to ground. The
driven input is a straight ramp whose 20 to 80% time is the table's input transition, so the whole ramp
lasts 1/0.6 of it. One transient gives both edges: the input rises, the output settles, then the input
falls. Delay is taken at 50% of the supply and slew from 20 to 80%, the thresholds that the Liberty header
states and that `signoff` uses by default.

| Figure | How it is measured |
|---|---|
| Delay and slew | for each edge, from the input's 50% crossing to the output's, and the output's 20 to 80% time |
| Energy (`rise_power`, `fall_power`) | charge from VPWR over the edge's window times the supply, less the leakage over the window; a rising output also loses the load's C V<sup>2</sup> |
| Pin capacitance | charge from the input source over the window divided by the supply, at the specify point, the largest over arcs and side states |
| Leakage | an operating point for every input state; `cell_leakage_power` is the mean of the states |

A side input is held at each value that lets the arc through, each in a deck of its own, and every table
holds the slowest side state at each point, as a `when`-less arc must. The output must be within 1% of its
rail at the end of each window, the slew must be positive and the input charge must have the sign of its
edge. A failed measure, a missing or garbled result line or a deck that reports fewer points than it was
given stops the run with the deck's name.

ngspice now and then gives up with "Timestep too small" at a corner of the input ramp or at the stop time,
and the analysis of that point then ends a hair early. The runner hands such an abort to the check of the
point's result line. The characteriser writes the aborted points into a second deck with the largest step
cut to 0.8 of its value, runs them again, and puts the new records in place of the aborted ones. A point
that aborts a second time stops the run. In the characterisation behind the committed Liberty, three
points were run again at both corners, and each passed on its second run:

| Cell | Input transition | Load |
|---|---|---|
| `zr_buf_8` | 1.5 ns | 2.81 fF |
| `zr_buf_8` | 0.802 ns | 3.75 fF |
| `zr_clkbuf_16` | 0.988 ns | 2.81 fF |

The window after each edge is twice the ramp plus 0.3 ns plus 4 ns scaled by the load's share of
`max_load_pf`. The largest time step is a twentieth of the faster of the ramp and an output edge estimated
from the load, kept between 0.5 and 20 ps. A light load switches fast even under a slow ramp, and a 20 ps
step misread the output slew there by 7% (50.5 ps against 47.0 ps at 0.254 ns and 2.4 fF, tt).

Every ngspice run goes through `tcl/ngspice.tcl`, the one runner of the project: one ngspice thread a deck
and as many decks at once as there are cores. The points of one arc at one corner are dealt over several
decks when cores are idle, at least 40 points a deck, so that the ngspice start with the kit models (about
7 s) stays a small share.

## Table grid

The base grid is 7 input transitions from 0.01 to 1.5 ns by 7 loads from 0.5 fF to `max_load_pf`, both
geometric, with 15.8114 fF as the fourth load. Each pass also simulates the midpoint of every interval along
either axis and the centre of every square, and compares ngspice there with the bilinear interpolation of
the table. An interval whose midpoint misses by more than half of `signoff`'s arc bar (5% or 2 ps, whichever
is larger) is split at its geometric midpoint, and a square whose centre alone misses splits both. After at
most three passes every probe must be within the bar, or the run stops.

For `zr_inv_4` the first pass missed by 1.50 times the bar at the ss corner (rise delay at 0.988 ns and
88.9 fF, table 349.3 ps against 377.6 ps), so 5 slew and 6 load intervals were split. The second pass left
a worst miss of 0.40 times the bar, and the tables are 12 by 13.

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

Figures from `lib/zora_*.lib`, written by the characteriser at commit `59189d3`. The delays are at an input
transition of 53.1 ps.

| Figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) |
|---|---|---|
| A capacitance | 13.49 fF | 13.30 fF |
| tpLH / tpHL at 15.8 fF | 39.9 / 41.4 ps | 47.2 / 55.8 ps |
| tpLH / tpHL at 50 fF | 66.1 / 70.0 ps | 80.2 / 99.1 ps |
| output rise / fall slew at 50 fF | 61.1 / 58.2 ps | 77.6 / 89.9 ps |
| rise + fall energy at 15.8 fF | 23.0 fJ | 19.9 fJ |
| leakage, A = 0 / A = 1 | 0.0138 / 2.56 nW | 0.0312 / 12.2 nW |

The state with A = 1 leaks through the four off pfets, which are the kit's standard-threshold
`sky130_fd_pr__pfet_01v8` that the specification names. The kit's own `sky130_fd_sc_hd__inv_4` uses
`pfet_01v8_hvt` and gave 0.024 nW in the same state, in one operating point of its `signoff extract` netlist at tt. The A = 0 figure
at tt is mostly ngspice's gmin current, because `signoff` reports 0.83 pW for it with gmin at 1e-15.

## Accuracy against signoff

`signoff`'s arcs items from the clean-clone CI run of commit `65d8a35` (`signoff run signoff/zora.toml`,
report `build/signoff/zora/report.json`). Each item simulates one table point again.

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

The median error of these eight items is 0.09%. In the same run the pin capacitance was 13.49 fF against
13.51 fF (tt), and rise plus fall energy 22.91 fJ against 22.84 fJ (tt) and 20.14 fJ against 20.07 fJ (ss).

## Run time

`tclsh char/char.tcl zr_inv_4` on this 8-core machine at commit `59189d3`, both corners, two passes
(169 and 406 points a corner):

| Decks at once | Wall time |
|---|---|
| 8 (all cores) | 60 s |
| 2 (`-jobs 2`) | 146 s |

In the clean-clone CI run of commit `65d8a35` the whole characterisation stage (`zr_inv_4`, `zr_tap_1`,
`zr_fill_1`, Liberty and Verilog) took 70 s of the 124 s test stage.

With the six central cells, `make verilog` after a change to `char/char.tcl` characterised every cell
again and wrote both Liberty files and the models in 440 s of wall time on all 8 cores (the run that
made the Liberty of commit `b0dd216`, with no other simulation running). The buffers take the most:
`tclsh char/char.tcl -jobs 5` took 209 s for `zr_buf_8` and 369 s for `zr_clkbuf_16`, two passes each
(169 and 306 points a corner), while a sizing sweep held three more cores.
