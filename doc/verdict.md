# Row verdict

`make` ends with one line a cell and a LIBRARY line, which tell you whether each cell can go into a row.
`audit/verdict.tcl` joins the sign-off report (`build/signoff/zora/report.json`), the audit reports in
`build/audit/`, the stage records in `build/stage/` and the open list `signoff/pending`, prints the table
and writes it to `build/verdict.txt`. You can run it alone with `make verdict`.

    zr_inv_4       ROW OK
    zr_buf_8       ROW OK
    LIBRARY        ROW OPEN  zora:spec:chain_mismatch; zora:spec:chain_mismatch_tt

| Verdict | Meaning |
|---|---|
| ROW OK | every item of the cell passes |
| ROW OPEN | every failed item of the cell is held by a pending row that names the cell; the rows are printed |
| ROW FAIL | at least one failed item is not held that way; the items are printed with their reasons |

`make` exits non-zero when any line is ROW FAIL.

## Items of a cell and of the library

A cell's line takes only the items that name it.

| Source | Items of a cell | Items of the library |
|---|---|---|
| Stage records | `stage:views`, `stage:extract`, `stage:char` of the cell, the first that failed | |
| `signoff` report | items of drc, lvs, pex, lef, original, logic and arcs whose name holds the cell (`zr_inv_4/tt/leakage/mean`) | every item of lock, abutment, routed, spec, rebuilt, goals, faults and liberty, and any item that names no cell |
| Row audit | `audit:row` (`build/audit/NAME.txt`) and `audit:xcheck` (the cell's line in `xcheck.txt`) | |
| Pin check | `audit:pins` (`NAME.pins.txt`) and `audit:xcheck_pins` | |

Where abutment fails and the tiled cross-check has findings on a cell, that cell's line names the
abutment failure too. A missing or unreadable report, a missing check section, a missing stage record or
audit verdict, and a cell with no item in drc, lvs, pex or lef is a failed item. A cell may have no item in
logic or arcs only where `signoff` names it in the check's notes (a bench stands in, or there is no arc),
and no item in original only where its schematic has no device.

A pending row holds a failed item when its key matches the item (`zora:CHECK:ITEM`, or `zora:CHECK` for
the whole check, with `*` allowed) and, on a cell's line, when the key names the cell in its item part. A
row such as `zora:arcs`, which names no cell, therefore holds a failure on the LIBRARY line only. Rows for
the own stages and audits have keys such as `stage:char:NAME` and `audit:row:NAME`.

## Every stage goes on

Each stage of a cell writes its record with `scripts/record.sh`: `ok`, or `fail` and the end of its log.
The char stage runs every cell in one process, so `char/char.tcl -record` writes the records itself, with
the failure of each cell that failed.
A cell that fails a stage is left out of the later stages, and the other cells go on.

| Stage | A failed cell |
|---|---|
| views (`make -k views`) | has no GDS or LEF, so the audits and `signoff` report it |
| audit | gets a report without a verdict line; the cross-check tiles the cells that have views |
| extract (`make -k extract`) | has no extracted netlist and is not characterised |
| char (`make char`, one pool of every cell's decks) | has no done stamp, so `char/liberty.tcl` leaves it out of the Liberty and exits 1; the pool drops only that cell's decks |
| block | is left out of the block's netlist and platform, because the typical Liberty does not hold it; if it is `zr_buf_8`, the flow's resizer finds no buffer (RSZ-0022), and the block fails |
| signoff | fails its own items, and `routed` and `rebuilt` fail on the LIBRARY line |

`tests/driver.test` runs `make` on a copy of the built project in which `zr_clkbuf_16`'s schematic leaves its
output open and `zr_fill_1` has a met1 square under the met1 width. `zr_clkbuf_16` gets ROW FAIL at
`stage:extract`, `zr_fill_1` gets ROW FAIL in drc, and the other four cells keep their own lines.

## Adding a candidate cell

A candidate enters the library by two edits, and nothing else is edited by hand.

1. Put the layout, schematic, characterisation keys and Verilog model in `cells/NAME/` (`NAME.mag`,
   `NAME.spice`, `NAME.char`, `NAME.v`).
2. Add `NAME` to `cells` in `signoff/zora.toml`.

Then run `make`. The Makefile reads the cell list, the block's netlist and platform are generated from it,
and the verdict gives the cell's line. `make commit-views` copies the rebuilt LEF, Liberty and Verilog over
the committed ones once you keep the cell.

## Rebuilding one changed cell

`make` rebuilds only what a changed cell touches: its views, its extraction and its characterisation, and
then the Liberty, the block, `signoff` and the verdict, which read every cell. The aperture stage reuses the
committed searches while their stamp holds, runs one flip-flop again and evaluates EQ 2 from the fresh strike
widths. The times below are from a changed `zr_buf_8` layout (`touch cells/zr_buf_8/zr_buf_8.mag`) to its
verdict line, with the rest of the work tree built, on commit cf61332 on 20 December 2026. The 2-core run
(23:24 UTC) shared the machine with two clean-clone CI runs on other cores, and the 8-core run (23:47 UTC)
had it alone.

| Stage | 8 cores (`make`) | 2 cores (`taskset -c 4,5 make`) |
|---|---:|---:|
| views, audit and extraction | 10 s | 8 s |
| characterisation of `zr_buf_8` | 35 s | 99 s |
| balance and block | 54 s | 55 s |
| `signoff`, spec check included | 148 s | 531 s |
| aperture stamp, spot check and EQ 2 | 19 s | 31 s |
| whole `make`, to the verdict line | 268 s | 724 s |

Both runs ended with `zr_buf_8 ROW OK`. Before the noise bench and the aperture report were repaired, the
same change took 704 s on 8 cores, with 365 s in `signoff` and 140 s in the aperture searches.
