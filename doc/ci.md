# CI stages

`.ci/run` installs what it needs and runs `make test`, which prints `== stage NAME: N s, exit S` after every
stage and `== ci total` at the end. This page keeps the stage times of clean-clone runs with an empty HOME,
so you can see where the hour goes.

## Stages

| Stage | What runs | 8 cores (s) | 2 cores (s) |
|---|---|---:|---:|
| install | `apt-get update`, `scripts/install.sh` | 9 | 9 |
| views | Magic views of the six cells | 3 | 3 |
| audit | row audit, pin check, their cross-checks | 6 | 6 |
| extract | `signoff extract` of the six cells | 9 | 8 |
| char | characterisation of the six cells at tt and ss in one pool | 74 | 267 |
| lib | Liberty and Verilog | 0 | 0 |
| balance | `audit/balance.tcl`, six decks | 3 | 4 |
| block | OpenROAD flow of the block | 50 | 45 |
| signoff | `signoff run`, with `set_chain`, the eight strike benches and `set_noise` at tt and ss | 320 | 628 |
| study | the plots | 0 | 0 |
| aperture | extraction and 32 decks of the 16 kit flip-flops | 127 | 405 |
| verdict | `audit/verdict.tcl` | 0 | 0 |
| tests | `tclsh tests/all.tcl` and pytest, with `tests/driver.test` running `make` in a copy | 280 | 238 |
| whole `.ci/run` | | 882 | 1614 |

The 8-core column is the clean-clone run of commit bfd43ca on 2026-12-20 at 18:34 UTC. The 2-core column
is the clean-clone run of commit 5a9e02e at 18:04 UTC under `taskset -c 0,1`. The two commits differ only in
two unused state keys and a comment of `char/char.tcl`. Of the signoff stage, the spec check took 299 s on 8
cores and 609 s on 2, and it runs the study benches.

## Characterisation

The char stage deals the decks of every cell and both corners to one pool (`doc/characterisation.md`).

| Run | char stage | Busy core-seconds | Idle core-seconds |
|---|---:|---:|---:|
| ae39734, 8 cores | 453 s | | |
| ae39734, 2 cores | 1036 s | 2006 | 66 |
| bfd43ca, 8 cores | 74 s | 583 | 7 |
| 5a9e02e, 2 cores | 267 s | 531 | 1 |

The ae39734 figures are the clean-clone runs that the characterisation-cost repair started from. On 2
cores the stage now takes 267 s against a budget of 620 s. The whole `.ci/run` of ae39734 took 1430 s on
8 cores and 3169 s on 2.

## The study on 2 cores

The plan allows the study 8 minutes on 2 cores. In the 2-core run above, the spec check of `signoff run`,
which runs the ten study benches at both corners, took 609 s. `make study` alone took 814 s on 2 cores
and 278 s on 8 (2026-12-20 10:41 and 10:46). The miss stands as `brief:study:two_cores` in `signoff/pending`.
