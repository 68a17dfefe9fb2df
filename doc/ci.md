# CI stages

`.ci/run` installs what it needs and runs `make test`, which prints `== stage NAME: N s, exit S` after every
stage and `== ci total` at the end. This page keeps the stage times of clean-clone runs with an empty HOME,
so you can see where the hour goes.

## Stages

| Stage | What runs | 8 cores (s) | 2 cores, run A (s) | 2 cores, run B (s) |
|---|---|---:|---:|---:|
| install | `apt-get update`, `scripts/install.sh` | 10 | 10 | 10 |
| views | Magic views of the six cells | 4 | 3 | 3 |
| audit | row audit, pin check, their cross-checks | 6 | 6 | 7 |
| extract | `signoff extract` of the six cells | 9 | 9 | 10 |
| char | characterisation of the six cells at tt and ss in one pool | 63 | 280 | 282 |
| lib | Liberty and Verilog | 0 | 1 | 0 |
| balance | `audit/balance.tcl`, six decks | 4 | 4 | 6 |
| block | OpenROAD flow of the block | 50 | 57 | 62 |
| signoff | `signoff run`, with `set_chain`, the eight strike benches and `set_noise` at tt and ss | 155 | 546 | 535 |
| study | the plots | 0 | 0 | 0 |
| aperture | extraction of the 16 kit flip-flops, the stamp of their 32 decks, `dfxtp_1` again at tt and ss, EQ 2 | 23 | 31 | 28 |
| verdict | `audit/verdict.tcl` | 0 | 0 | 0 |
| tests | `tclsh tests/all.tcl` and pytest, with `tests/driver.test` running `make` in a copy | 302 | 320 | 319 |
| whole `.ci/run` | | 627 | 1268 | 1263 |

Every column is a clean clone of commit cf61332 on 2026-12-20. The 8-core run started at 23:51 UTC and had
the machine alone. Runs A and B started at 23:23 and 23:24 UTC under `taskset -c 0,1` and `taskset -c 2,3`,
side by side, while a `make` of the work tree ran on cores 4 and 5 for their first 12 minutes.

Of the signoff stage, the spec check took 135 s on 8 cores and 525 s and 514 s on 2. In run A the strike
benches took 943 of its 1053 core-seconds, `set_noise` 26 and `set_chain` 24 (`doc/study.md`).

## Before and after

| Figure | Before | After |
|---|---:|---:|
| whole `.ci/run`, 8 cores | 882 s (bfd43ca), 1304 s (5d14cc8, slow day) | 627 s |
| whole `.ci/run`, 2 cores | 1614 s (5a9e02e), 2363 s (5d14cc8, slow day) | 1268 s |
| spec check, 2 cores | 609 s (5a9e02e), 856 s (ae39734) | 525 s |
| aperture stage, 2 cores | 405 s (5a9e02e), 569 s (ae39734) | 31 s |

The whole `.ci/run` of ae39734 took 1430 s on 8 cores and 3169 s on 2. The same tree has run 1.5 times
slower on another day, so compare stages only within one run.

## Characterisation

The char stage deals the decks of every cell and both corners to one pool (`doc/characterisation.md`).

| Run | char stage | Busy core-seconds | Idle core-seconds |
|---|---:|---:|---:|
| ae39734, 8 cores | 453 s | | |
| ae39734, 2 cores | 1036 s | 2006 | 66 |
| bfd43ca, 8 cores | 74 s | 583 | 7 |
| 5a9e02e, 2 cores | 267 s | 531 | 1 |

## Study and aperture report

The noise bench runs a full-height pulse first and bisects the least height only where it reaches n4, and
`set_noise` and `set_chain` run at 10 ps and 3 ps steps, each held to a run at 1 ps (`doc/study.md`). That
took the two benches from 356 to 38 core-seconds. The aperture stage no longer measures the flip-flops. It
writes their decks, holds them to the stamp committed with `doc/aperture.md` and runs `dfxtp_1` again.
`make aperture`, which measures all 16 again, is run by hand when the stamp differs (`doc/aperture.md`).

## Budget

On 2 cores the spec check must stay under 700 s and the aperture stage under 120 s, and both hold. At 1.5
times run A on a slow day, the six central cells take about 32 minutes. The plan adds about 12 minutes for
the four follow-on cells, 4 for the CI order, under 1 for the datasheets and about 16 for `zr_dff_1`, which
is about 65 minutes. The strike benches therefore need their cost step before `zr_dff_1` is added, and the
miss stands in `signoff/pending` as `brief:ci:two_cores`.
