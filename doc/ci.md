# CI stages

`.ci/run` installs what it needs and runs `make test`, which prints `== stage NAME: N s, exit S` after every
stage and `== ci total` at the end. This page keeps the stage times of clean-clone runs with an empty HOME,
so you can see where the hour goes.

## Stages on 8 cores

| Stage | What runs | Time (s) |
|---|---|---:|
| install | `apt-get update`, `scripts/install.sh` | 15 |
| views | Magic views of the six cells | 5 |
| audit | row audit, pin check, their cross-checks | 8 |
| extract | `signoff extract` of the six cells | 12 |
| char | characterisation at tt and ss | 500 |
| lib | Liberty and Verilog | 1 |
| balance | `audit/balance.tcl`, six decks | 15 |
| block | OpenROAD flow of the block | 90 |
| signoff | `signoff run`, with `set_chain`, the eight strike benches and `set_noise` at tt and ss | 587 |
| study | the plots | 1 |
| aperture | extraction and 32 decks of the 16 kit flip-flops | 203 |
| verdict | `audit/verdict.tcl` | 0 |
| tests | `tclsh tests/all.tcl` and pytest, with `tests/driver.test` running `make` in a copy | 523 |
| whole `.ci/run` | | 1961 |

These are from the clean-clone run of commit f13ac84, which started at 2026-12-20 12:11 UTC. Of the
signoff stage, 539 s were its spec check, which runs the study benches (the study stage prints that figure).

## The study and the aperture on 2 cores

Two-core CI has not been run whole. The two new parts were timed alone, with `taskset -c 0,1` against the
whole machine:

| Run | 8 cores | 2 cores | Runs |
|---|---:|---:|---|
| `make study` (ten benches through `signoff sim`, plots) | 278 s | 814 s | 2026-12-20 10:41 and 10:46 |
| `tclsh study/aperture.tcl` (16 flip-flops at tt and ss, with extraction) | 203 s | 658 s | the CI run above, and 2026-12-20 11:55 |

The plan allows the study 8 minutes on 2 cores, and it takes 13.6; the miss stands as `brief:study:two_cores`
in `signoff/pending`. Added to the 940 s that characterisation took on 2 cores when last measured, and to
the copy in which `tests/driver.test` characterises four cells again (its copy holds no `study/`, so it runs
neither the study nor the aperture), two-core CI is expected to reach 60 minutes. That stands as
`brief:ci:two_cores`.
