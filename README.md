# ZORA

ZORA (Zero-Offset Row Audit) decides whether a standard cell for SkyWater SKY130 can be placed in a row.
You give it a hand-placed Magic layout and a schematic for each cell, and one command builds every view and
signs the library off. The kit is proved on its own high-drive cells, the `zr_` library, drawn on a
16-track template.

## Commands

On a fresh machine you need two commands. Each installs the Debian packages it needs on first use.

| Command | What it does |
|---|---|
| `make` | builds the views of every cell, audits each against the row template, characterises it, writes Liberty and Verilog, checks the rise and fall balance of each Liberty, places and routes the block of every row cell, runs `signoff run signoff/zora.toml` (with the transient study benches), draws the study's plots, checks the committed aperture report of the kit flip-flops against its stamp with one flip-flop run again, and ends with one verdict line a cell (ROW OK, ROW OPEN or ROW FAIL) and one for the library |
| `make test` | the same, then the own tests (`tclsh tests/all.tcl` and `pytest tests/xcheck`); this is the test command that CI runs |

`signoff` is a tool that the project needs. It is installed on the machine and judges what the project
built (`signoff help` describes it). Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN`
means that every failed item is listed in `signoff/pending`, which CI prints on every run.

The EDA tools (Magic, netgen, ngspice, KLayout, OpenROAD, `signoff`), the PDK and the OpenROAD flow scripts
come with the machine and are found through `PATH`, `PDK_ROOT` and `FLOW_HOME`. `make` stops with a message if one of them is missing.
The Python cross-checks run in `build/venv`, which `scripts/install.sh` makes from `$PYTHON_EXE` (the tool
Python with `klayout`) and the pinned packages of `xcheck/requirements.txt`.

Other targets run one step each: `make views`, `make audit` (the row audit, the pin check and their
cross-checks, `doc/audit.md` and `doc/pins.md`; `make audit CELLS="zr_inv_4"` audits one cell), `make extract` (the netlists that `signoff extract`
writes), `make char` (characterisation), `make lib` (Liberty), `make verilog` (models with specify blocks),
`make balance` (the rise and fall balance check of each Liberty, `doc/balance.md`), `make study` (the strike and noise benches and their plots, `doc/study.md`), `make aperture` (setup and hold of the kit flip-flops measured in full, EQ 2, and `doc/aperture.md` with its stamp), `make block` (the routed block, `doc/block.md`), `make signoff`, `make verdict` (the verdict table, `doc/verdict.md`), `make check` (own tests), `make draw` (rewrite the committed layouts from their drawing
scripts), `make commit-views` (copy the rebuilt LEF, Liberty and Verilog over the committed ones),
`make sizing` (the P/N sweeps of `zr_inv_4` and the two buffers) and `make compare` (each zr cell beside
its twin in the kit's `sky130_fd_sc_hd` library).

## Verdict and candidate cells

The verdict table at the end of `make` joins the sign-off report, the audits, the stage records and
`signoff/pending` (`doc/verdict.md`). A cell that fails a stage is recorded and left out of the later
stages, so every other cell still gets its line. To try a candidate cell, you add its folder
`cells/NAME/` (layout, schematic, characterisation keys and Verilog model) and its name in the cell list
of `signoff/zora.toml`, and run `make`. Nothing else is edited by hand, because the Makefile, the block's
netlist and its platform are generated from the cell list.

## Row template

Every number of the template comes from `signoff/zora.limits.toml`, which is the specification that every
check reads. It is a locked copy and is never edited here.

| Item | Value |
|---|---|
| Height | 16 tracks of 0.34 um (5.44 um) |
| Site | `zr_site`, 0.46 um wide; cell widths are whole sites |
| Pins | li1, centred on track lines at x = 0.23 + 0.46 i and y = 0.17 + 0.34 j |
| Rails | met1, 0.96 um wide, VGND centred on y = 0 and VPWR on y = 5.44, side to side |
| Well | nwell from y = 2.72 um to 0.19 um above the top edge and 0.19 um beyond both sides |
| Implants | nsdm below the seam at 2.72 um and psdm above it, side to side, 0.19 um beyond the bottom or top edge |
| Devices | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` |
| Taps | separate tap cells; every diffusion within 15 um of a tap |
| Corners | tt (1.80 V, 25 C) and ss (1.60 V, 100 C) |

## Cells

| Cell | Function | Size (sites) | Area (um2) | Devices |
|---|---|---|---|---|
| `zr_inv_4` | Y = !A | 5 | 12.51 | 4 x nfet 0.65/0.15, 4 x pfet 1.835/0.15 |
| `zr_buf_8` | X = A | 12 | 30.03 | input stage 2 x nfet 0.65, 2 x pfet 1.735; output stage 8 x nfet 0.65, 8 x pfet 1.645 |
| `zr_clkbuf_16` | X = A, balanced for clock trees | 20 | 50.05 | input stage 4 x nfet 0.65, 4 x pfet 1.75; output stage 14 x nfet 0.745, 14 x pfet 1.955 |
| `zr_tiehilo_1` | HI = 1, LO = 0 | 3 | 7.51 | 2 x nfet 0.42, 2 x pfet 0.42, one of each diode-connected |
| `zr_tap_1` | ties nwell to VPWR and substrate to VGND | 1 | 2.50 | none |
| `zr_fill_1` | filler | 1 | 2.50 | none |

The areas are the `CELL.area_um2` figures that `signoff run signoff/zora.toml` printed for this tree.
The figures below are at tt, with a 53 ps input transition and a 50 fF load, from the run of
`compare/compare.tcl` that `doc/compare.md` names, and they agree with `lib/zora_tt_025C_1v80.lib` within
0.3% (delays) and 1.1% (leakage).

| Cell | Rising output (ps) | Falling output (ps) | Input A (fF) | Leakage, mean (nW) |
|---|---:|---:|---:|---:|
| `zr_inv_4` | 66.1 | 70.0 | 13.5 | 1.28 |
| `zr_buf_8` | 118.1 | 123.6 | 6.6 | 3.04 |
| `zr_clkbuf_16` | 104.2 | 109.1 | 13.2 | 5.86 |

Every inverting stage is sized for equal rise and fall at tt at a fanout of four. On the extracted
netlists the worst chain stage is 4.31% (`zr_inv_4`), 0.81% (`zr_buf_8`) and 0.74% (`zr_clkbuf_16`) apart at
tt with the 200 ps pulse, and 7.41%, 13.02% and 13.20% at ss with a 1000 ps pulse, because the 200 ps pulse
dies in the chain at ss. The `set_chain` bench of `signoff`, which times every stage on edges that settle,
gives 1.42% at tt and 7.41% at ss for `zr_inv_4` (`doc/balance.md`). `doc/sizing.md` gives the sweeps and the commands that made them, and
`doc/compare.md` sets every cell beside its kit twin.

The two buffers place both stages in one row of fingers, with the drains on x tracks two sites apart and
the gates strapped below the nfet row. The input stage's drains are joined by a met1 strap at the seam,
which drops to a poly contact under the first output drain. The output drains are joined by a met1 strap
across the pfet row. Stages of unequal widths get one site between them, so that the diffusion steps at
least 0.25 um from either gate. In the tie cell a diode-connected nfet holds the gate net of the HI pfet
low, and a diode-connected pfet holds the gate net of the LO nfet high, so no gate is tied to a rail and the
cell has one stable state. `tests/cells.test` powers it up and also starts it with every node flipped, and
both outputs are at their rails within 5 ns at tt and ss with 5 fF on each output. A heavier load takes
longer, and with about four `zr_inv_4` inputs on each output the outputs are not at their rails within 5 ns
at ss. A first design with the two output devices cross-coupled had not returned from the flipped start
after 100 us at tt, in a run of a similar deck outside the tree, so it was replaced.

### Ports

| Cell | Port | Direction | Layer |
|---|---|---|---|
| `zr_inv_4` | A | input | li1, x = 0.69 um, below the nfet row |
| `zr_inv_4` | Y | output | li1, x = 0.69 um and 1.61 um, joined by a met1 strap at y = 2.55 um |
| `zr_buf_8` | A | input | li1, x = 0.69 um, below the nfet row |
| `zr_buf_8` | X | output | li1, x = 2.07, 2.99, 3.91 and 4.83 um, joined by a met1 strap at y = 3.57 um |
| `zr_clkbuf_16` | A | input | li1, x = 0.69 um, below the nfet row |
| `zr_clkbuf_16` | X | output | li1, x = 2.99 to 8.51 um every 0.92 um (7 columns), joined by a met1 strap at y = 3.57 um |
| `zr_tiehilo_1` | HI | output | li1, x = 1.15 um, on the pfet row |
| `zr_tiehilo_1` | LO | output | li1, x = 0.23 um, on the nfet row |
| all | VPWR, VGND | supply | met1 rails |
| all but `zr_tap_1` | VPB, VNB | body | nwell, pwell |

`zr_tap_1` has no VPB or VNB port, because its taps join the wells to VPWR and VGND.

## Layout and views

Each cell has a folder `cells/NAME/` with the layout `NAME.mag`, the schematic `NAME.spice` (written from
the circuit, never from the layout), the characterisation keys `NAME.char` (output functions and the largest
table load) and the Verilog model `NAME.v`, which `char/verilog.tcl` generates. The layouts are written by the drawing
scripts in `magic/draw/`, which place every shape by its coordinates. If you change a layout, change its
script and run `make draw`. A test holds each `.mag` equal to what its script writes.

`magic/views.tcl` runs in Magic in batch and writes, for one cell:

| File | Content |
|---|---|
| `build/gds/NAME.gds` | the layout with the template implant profile |
| `build/lef/NAME.lef` | the abstract, with pins from the port labels and the rest as OBS |
| `build/cdl/NAME.cdl` | the layout netlist in CDL (`ext2spice format cdl`), for LVS decks that read CDL |
| `build/ext/NAME.spice` | an own extraction with parasitic capacitance |

`tcl/site_lef.tcl` writes `build/lef/zr_site.lef`. Magic ends nsdm and psdm 0.125 um beyond the diffusion,
so two cells written alone would leave a gap under the implant spacing when they are abutted as GDS. The
view writer therefore places the template implant profile in every GDS as a read-only subcell named
`NAME_implants`. The profile of a tap cell is reversed and stops 0.38 um (the nsdm and psdm spacing) short
of the seam, so that it meets a logic neighbour's implant along edges only.

The committed LEFs in `lef/` must equal the rebuilt ones, which `signoff`'s rebuilt check enforces.

## Characterisation

`char/char.tcl` characterises the netlist that `signoff extract` writes, which holds the layout's wiring
capacitance but no resistance, so the tables leave out the delay that the poly and li1 resistance add. It
runs at both corners, with ngspice decks that sweep the table grid inside one process each. The decks of
every cell and corner go to one pool, and a cell that fails is recorded alone while the others finish. Every
ngspice run of the project, the sizing sweep included, goes through the runner `tcl/ngspice.tcl`, and every
own deck of the project's cells reads a model include (`tcl/models.tcl`) with only the model files that its
devices need.

| File | Content |
|---|---|
| `lib/zora_tt_025C_1v80.lib`, `lib/zora_ss_100C_1v60.lib` | NLDM delay, slew and energy tables, pin capacitance, leakage of every input state, area and supply pins |
| `cells/NAME/NAME.v` | the function and a specify block from the typical Liberty |

The tables start from 7 input transitions by 7 loads and gain points where interpolation between points
would miss ngspice by more than half of `signoff`'s 5% or 2 ps. Each edge stops once its output has settled.
In the clean-clone CI runs of `doc/ci.md` the char stage took 63 s on 8 cores and 280 s on 2.
`doc/characterisation.md` gives the testbenches, the energy definition, the results of `zr_inv_4` and the
cost of each cell and corner.

## Sign-off status

`signoff run signoff/zora.toml` gave `SIGNOFF PASS` with all 15 checks passing in the work tree of commit
cf61332, in the `make` run of 2026-12-20 23:47 UTC on 8 cores (`doc/verdict.md`). In a clean clone the lock
check reads not applicable, because the clone has no shared lock beside it.

| Check | Items | What passes |
|---|---:|---|
| drc | 6 | KLayout deck and Magic's full rules, each cell between taps |
| abutment | 1 | every pair of row cells in every flip |
| lvs, pex, lef, original | 12, 6, 18, 4 | layout against schematic, extraction, LEF against layout, no kit cell copied |
| logic | 23 | ngspice against the Verilog and Liberty functions at tt and ss |
| liberty, arcs | 63, 54 | OpenSTA and Yosys read the Liberty, and its tables, capacitance, leakage and energy agree with fresh runs |
| spec | 5 | the chain mismatch rows at tt and ss, and the tap and fill benches |
| routed | 9 | a block of every row cell, placed and routed by the OpenROAD flow scripts, clean in DRC and LVS |
| lock, rebuilt | 2, 15 | the locked specification, and the committed LEF, Liberty and Verilog against the rebuilt ones |
| goals | 39 | the raw reader's differences from the study decks |
| faults | 14 | LEF pin off its shape, LEF SIZE one site wider, tap without its nwell or substrate tie, four row-audit edges, three off-track pins, one li1 shape off the grid, and the swapped tables at ss and tt |

`zr_tap_1` and `zr_fill_1` have no logic, so stated benches stand in for logic and arcs: supply leakage, and
for the tap the capacitance from VPWR to VGND that only tied wells give. The tap is judged on the view
writer's extraction, because `signoff`'s own joins the substrate to VGND even without the tap's contact.

`signoff/pending` lists every cell, study and check that is not built yet, so no release is
cut from this tree.

## Row audit

`make audit` compares every cell's GDS with the template to the grid step (`audit/row.tcl`) and tiles the
cells in flipped rows between taps with KLayout (`xcheck/row.py`). It also checks that every li1 rectangle
of each signal pin is centred on a track and that a track crossing takes the kit's L1M1 via with its met1
pad clear (`audit/pins.tcl`, cross-checked by `xcheck/pins.py`). All six cells are clean in every check,
and each pair of checks must agree. `make block` adds OpenROAD's pin access on the routed block, which must
find an access point for every signal pin. `doc/audit.md` and `doc/pins.md` list the checks and the faults.

## Tests

`tclsh tests/all.tcl` runs the tcltest suite and ends with a line `N passed, N failed`. The cross-check's
pytest suite is in `tests/xcheck/`. Test inputs that the
project writes are in `tests/cases/`, and files taken from elsewhere go in `tests/fixtures/`. The planted
faults are in `tests/faults/`.

## Documents

| File | Content |
|---|---|
| `doc/sizing.md` | the P/N sweeps of `zr_inv_4`, `zr_buf_8` and `zr_clkbuf_16` on the schematics and the extracted netlists |
| `doc/compare.md` | each zr cell beside its kit twin: delay, slew, energy, input capacitance, leakage and area at tt and ss |
| `doc/characterisation.md` | the characteriser, its testbenches, results, accuracy and run times |
| `doc/block.md` | the routed block: how its netlist and platform are made, the tap distance, and the figures of a run |
| `doc/audit.md` | the row audit, its tiled cross-check and their faults |
| `doc/pins.md` | the pin check, its cross-check, OpenROAD's pin access and their faults |
| `doc/verdict.md` | the verdict table, the stage records and the candidate workflow |
| `doc/design_review.rst` | the findings of the design reviews and what covers each |
