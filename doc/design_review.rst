Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They were given only the
requirements, the specification and the plan, and each worked concrete cases through it with the kit's rules
and short ngspice runs on stand-in netlists. A second review read the plan and the specification only and
simulated nothing. The plan and the specification were fixed after the first review. This table keeps each
finding, its fix and the test or run that covers it. A row marked *open* names a part that is not built
yet. Its rule is written into that part's row in ``signoff/pending``, where it stays until the part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Magic grows nsdm and psdm 0.125 um from diffusion and bridges them only inside one cell. The kit's
       ``inv_4``, written alone, ends nsdm 0.06 um inside each side, so two such cells abutted as GDS leave a
       0.12 um gap under the 0.38 um implant rule. A one-site tap cell cannot hold a 0.17 um tap with its
       implant enclosure and still meet its neighbour.
     - blocker
     - The template gives an implant profile that reaches both sides. ``magic/views.tcl`` places it in every
       cell's GDS as a read-only subcell named after the cell. A tap cell's reversed implants stop 0.38 um
       short of the seam, because at the seam they met a logic neighbour's corner to corner and broke nsdm.1,
       nsdm.2, psdm.1 and psdm.2 in the first signoff run.
     - ``signoff`` drc and abutment on the merged GDS (pass); ``tests/views.test`` views-2.2 and views-2.3
       hold both profiles. The fault ``nsdm_short_zr_buf_8`` ends ``zr_buf_8``'s nsdm one grid step short of
       its right side, and the row audit and the tiled cross-check both fail that cell alone
       (``tests/audit.test`` row-9.4, ``tests/xcheck/test_row.py``).
   * - R2
     - With the chain's worst stage held to 10% at tt and ss and the sizing set for equal rise and fall at
       tt, stand-in chains gave 17% at tt on a fanout-of-one balance, or 12.4 to 16% at ss on a fanout-of-four
       balance. No P/N ratio met both corners.
     - blocker
     - Every chain stage drives a fanout of four. The rows are 5% at tt, 15% at every corner and 10% as a
       stretch row. The P/N ratio of ``zr_inv_4`` is swept before it is drawn.
     - covered: ``doc/sizing.md`` (the sweep on the schematic and on the extracted netlist) and the
       ``set_chain`` bench, whose rows ``signoff`` judges on the extracted chain at tt and ss
       (``doc/balance.md``)
   * - R3
     - Rise and fall tables of a cell balanced to 4% differ by about 1.2 ps at a point. Swapped, every entry
       stays within the 2 ps of ``arcs``, and no other check looked at the sense, so a planted swap passed.
     - blocker
     - An own balance check compares the sign and size of rise minus fall in the Liberty with ``set_chain``
       and the arcs items, at every point where they differ by more than 0.5 ps. The swap is planted in the
       ss Liberty. The tt case is written too and, where the cell is balanced within 0.5 ps, kept as a listed
       miss.
     - covered: ``audit/balance.tcl``, against an own ramp-and-capacitor run rather than ``set_chain`` or the
       arcs items (B1, B2); the faults ``swap_ss_zr_inv_4`` and ``swap_tt_zr_inv_4``, and
       ``tests/balance.test`` balance-1.x (both orders) and balance-5.x (both swaps and a swap of
       ``zr_buf_8``)
   * - R4
     - A 4x chain restores its nodes against small strikes. Stand-ins gave no output pulse for 10 to 110 fC at
       tt and 10 to 90 fC at ss, and 10 to 40 ps noise pulses at full height never reached the output. At ss a
       1.8 V height is above the supply. A failed measure voids the bench run.
     - major
     - Masked points are results (width 0 with a masked flag, the measures in ``may_fail``). The critical
       charge of each node and state is found by bisection with a fixed count. Noise heights are shares of the
       corner's supply. The raw reader classifies masked points on its own.
     - covered: the eight ``set_strike_nK_S`` benches and ``set_noise`` at tt and ss, with
       ``xcheck/raw_reader.py`` as their post script (``doc/study.md``); ``tests/xcheck/test_raw_reader_study.py``
       holds a masked strike with complete data, the same data cut short and an aborted log
   * - R5
     - Hold of the kit flip-flops is negative (``dfxtp_1`` at tt gives -29 ps and -47 ps in the kit's
       Liberty). A search over positive offsets never brackets it and returns its end, and z(k) for a 100 ps
       pulse is then off by a factor of 2 to 4. Pairing the wrong edges gives a third answer.
     - major
     - Searches bracket from negative to positive offsets, and a bracket that does not straddle fails. A
       rising glitch takes setup(rise) + hold(fall) and a falling one setup(fall) + hold(rise). One point per
       corner is compared with the kit's Liberty.
     - covered: ``study/aperture.tcl`` brackets hold from -400 to +400 ps and setup from -200 to +600 ps and
       fails a bracket that does not straddle; ``tests/aperture.test`` holds the pairing, EQ 2 in both orders
       and the setup(fall) comparison with the kit's Liberty (``doc/aperture.md``)
   * - R6
     - The li1 part of the L1M1 via is 0.17 um square. A 0.34 um pin moved 0.005 um still holds it on the
       crossing, and an L-shaped pin moved along one arm keeps access through the other, so a pin moved just
       off track passed.
     - major
     - A pin is on track when every li1 rectangle of it is centred on a track line across its width, and one
       crossing takes the via.
     - covered: ``audit/pins.tcl`` and ``xcheck/pins.py``; the faults ``pin_a_off_track_zr_inv_4`` (a
       minimum-width pin) and ``pin_l_arm_off_track`` (the L-shaped pin of the test cell ``zq_ell_1`` moved
       along its foot, which still takes two vias) fail the pin check, and ``tests/pins.test`` pins-1.x holds
       one-step moves either way of tall, wide, square and L-shaped pins against the same pins on track
   * - R7
     - Verilog was generated into its committed path, so a stale model was overwritten and passed, and a
       ``[[rebuilt]]`` pair cannot compare a file with itself. The site LEF went to ``lef/`` while the cell
       LEFs went to ``build/lef/``, so the two sets differed by one file on a clean build.
     - major
     - Every generated view goes to ``build/`` first. ``tcl/site_lef.tcl`` writes the site LEF into
       ``build/lef/`` beside the cell LEFs.
     - ``signoff`` rebuilt for ``lef/*.lef`` (pass, four files). The Verilog and Liberty pairs are open until
       the characteriser writes them.
   * - R8
     - The CI budget left out the aperture study and the flip-flop characterisation and had no 2-core line.
       With 1 s a flip-flop transient and 5 s an ngspice start, the plan's own steps sum to about 73 minutes on
       2 cores.
     - major
     - Budget table with a 2-core column, one ngspice process a sweep, searches with a fixed count, and stage
       times printed by CI. Nothing is dropped from CI to fit.
     - ``.ci/run`` and ``make test`` print each stage's time. The flip-flop stages are open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One cell with an open output makes the characteriser stop, so no Liberty is written and neither the
       block, ``signoff run`` nor the verdict follows. A cell with a DRC error gets as far as ``signoff run``,
       and an ordinary make rule stops there. The verdict table appears only when every cell is good.
     - major
     - ``make`` and ``make test`` run every stage of every cell with ``make -k``, record a failure against its
       cell and go on; the verdict runs last and counts a missing result as a failed item.
     - covered: every stage records its result against each cell (``scripts/record.sh``), the Liberty,
       the block and ``signoff`` take the cells that are ready, and ``audit/verdict.tcl`` runs last;
       ``tests/driver.test`` driver-2.x runs ``make`` on a copy with an open output in ``zr_clkbuf_16``'s
       schematic and a DRC error in ``zr_fill_1``, and the other four cells keep their own lines
   * - S2
     - An aborted strike run (ngspice stops with "timestep too small") prints width 0 with the masked flag,
       because its measures are in ``may_fail``. The raw reader finds no crossing in the cut raw file and
       agrees, so a crash passes as a masked strike.
     - major
     - A point is masked only if its raw data reaches the planned stop time with no crossing of half the
       supply. Otherwise the run fails. The reader's tests include a truncated raw file.
     - ``xcheck/raw_reader.py`` counts the chain's 200 ps pulse as masked only when its raw data reach the
       planned stop and the log holds no aborted analysis (``tests/xcheck/test_raw_reader.py``: the same masked
       data complete and cut short, and an aborted log), and does the same for every strike and noise run
       (``tests/xcheck/test_raw_reader_study.py``). A run on the extracted ``zr_inv_4`` chain (nodes n0 and n1, both states, 10 to 150 fC plus
       300 and 1000 fC, tt and ss, three time steps, 144 runs) never aborted. A deliberately failing
       current source inside a ``.control`` block stopped ngspice with "Timestep too small" and "tran
       simulation(s) aborted", yet ngspice exited 0, wrote the raw file up to 102.5 ps, and its measures
       failed as a masked strike's do. The case therefore holds for any abort.
   * - S3
     - Five runs a search with each search in one ngspice process still cost 10 s a search. Flip-flop
       constraints need 432 searches and the aperture study 128, which takes 2-core CI to about 88 minutes.
     - major
     - Not fixed yet. Measured on this machine with one ngspice thread, a start with the kit models takes
       7.3 s (median of six) and a 2 ns transient of the extracted ``dfxtp_1`` takes 0.45 s at a 1 ps step.
       With one ngspice process for each search, the 560 searches take 45 minutes on 2 cores and 11 on 8.
       With all searches of one cell and corner in one process (44 starts), they take 13 minutes on 2
       cores and 3.4 on 8. The flip-flop stages must be planned that way. The row ``brief:ci:two_cores``
       stays open until they are built and timed.
     - still open (listed)

Own runs
--------

The sizing sweep and the runs for the second review found two more cases in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ``set_chain`` times tpLH and tpHL of every stage on one 200 ps pulse. At ss a stage of the
       fanout-of-four ``zr_inv_4`` chain takes over 100 ps, and the pulse never crosses half the supply at n2.
       The chain then has no edges to time, and ``chain_mismatch`` cannot be measured at ss. At tt the
       trailing edge arrives before a node settles, which adds a few percent of stage-to-stage mismatch.
     - major
     - ``set_chain`` times both edges of every stage on an input rise and fall 5 ns apart, and sends the
       200 ps pulse in a second transient, reporting width 0 with a masked flag where it dies.
     - covered: ``study/set_chain.sp`` and ``tests/study.test``; the raw reader recomputes the figures from
       the raw files (``xcheck/raw_reader.py``, ``tests/xcheck/test_raw_reader.py``)
   * - P2
     - ``set_strike`` sweeps 10 to 150 fC. On the extracted ``zr_inv_4`` chain at a fanout of four, no strike
       in that range on n0 or n1 moves the output past half the supply, at tt or ss. The critical charge
       found by bisection is 250 to 254 fC at tt and 196 to 214 fC at ss, so every planned point is masked
       and every z(k) of the aperture report is zero.
     - major
     - Masked points stay results, and the critical charge of each node and state is searched from 0 to
       2000 fC in 12 steps, so the study reports how far the chain is from an upset.
     - covered: ``set_strike_nK_S`` prints every spec charge as masked and the critical charge of each node
       and state (``doc/study.md``)

Row audit review
----------------

A third review read the Row audit section, the verdict table and the candidate workflow, built the views of a
copy of the project, tiled the cells in KLayout and ran ``tapcell`` on rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A cell's line counted library items that name no cell, so a planted nwell step that also fails
       ``abutment`` and the routed drc marked every cell, and a failed ``spec`` or ``goals`` item marked none.
     - major
     - A cell's line takes only the items whose key names it; every other item goes on a LIBRARY line that
       also sets the exit status. A pending row counts for a cell only if it names that cell.
     - covered: ``audit/verdict.tcl`` gives a cell's line only the items whose key names it and puts the
       rest on a LIBRARY line; ``tests/verdict.test`` holds a library failure, a pending row that names
       another cell, a row that names no cell and two cells with unequal failures in both orders
   * - A2
     - ``signoff`` runs a fault's command on a clean copy first, so one audit finding on any cell voided every
       audit fault.
     - major
     - An audit fault's command audits only the cell it touches. The nwell step is also planted in
       ``zr_fill_1``, at its top edge, where DRC accepts it.
     - covered: the faults ``nwell_up_zr_inv_4``, ``nwell_down_zr_inv_4``, ``nwell_up_zr_fill_1`` and
       ``nsdm_short_zr_buf_8`` each run ``tclsh audit/row.tcl`` on their own cell, and ``tests/audit.test``
       row-9.x holds that each fails that cell alone in a copy where the other five are audited clean
   * - A3
     - ``tapcell`` tiles taps in a checkerboard, so a tap's reversed implants meet a flipped neighbour's
       opposite implant at the shared rail, and a straightness check of the merged nwell blamed the fills.
     - major
     - Implants are judged as the deck states them, taps are tiled in the checkerboard, and each edge is
       judged against the template value of the class of the cell that owns it.
     - covered: ``xcheck/row.py`` tiles every pair with ``zr_tap_1`` in the checkerboard and judges each
       edge by its owner's class; ``tests/xcheck/test_row.py`` holds a tap above and below a flipped
       ``zr_inv_4`` clean and the nwell step of ``zr_inv_4`` between fills blamed on ``zr_inv_4`` alone
   * - A4
     - Pins read from GDS labels missed the second li1 column of ``zr_inv_4``'s Y, and every supply pin failed
       "a label on no li1 shape".
     - major
     - The pin check reads the li1 rectangles of signal pins from the built LEF and uses the GDS only to
       confirm their nets.
     - covered: the fault ``pin_y_column_off_track_zr_inv_4`` moves that column one grid step and fails the
       pin check on ``Y`` alone (``tests/pins.test`` pins-5.2); supply and body pins are skipped (pins-3.4)
   * - A5
     - A block that picks inverters and buffers by Liberty function leaves out a sequential candidate, a cell
       whose characterisation failed, and ``zr_tiehilo_1`` unless a constant appears.
     - major
     - ``block/netlist.tcl`` builds the netlist from the cell list with each cell's LEF pins and Verilog
       model, whatever its function: outputs chained to inputs, clocks from a port, constants from
       ``zr_tiehilo_1``.
     - covered: ``tests/block.test`` block-1.x (a test flip-flop enters with its clock on port ``clk``) and
       block-7.x (a reset edge is not a clock), and ``signoff``'s routed check on the block of every row cell

Balance, transient study and aperture review
--------------------------------------------

A fourth review ran the extracted ``zr_inv_4`` chain and the extracted ``dfxtp_1`` with ngspice at tt and ss
before the balance check, the transient study and the aperture window were built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The balance check compared the Liberty's rise minus fall at a fanout of four with the ``set_chain``
       stage delays. A chain stage drives real gate inputs, whose Miller charge differs between the edges, so
       the chain's rise minus fall (-0.4 to -1.1 ps at tt, -7.8 to -8.9 ps at ss) is not the Liberty's
       (-3.5 and -19.7 ps). The clean library failed its own check and both swap faults were refused.
     - blocker
     - The reference is an own ramp-and-capacitor run for each cell and corner, with rise and fall at the same
       two points (a fanout of four and the largest load). ``set_chain`` serves its specification rows only.
     - covered: ``make balance`` passes on the built library at tt and ss (``doc/balance.md``), and
       ``tests/balance.test`` balance-6.1 holds the check's run of ``zr_inv_4`` at tt against a deck
       written by hand
   * - B2
     - The ``arcs`` items sample rise and fall at different grid points, so their difference is not a rise
       minus fall. With ``zr_buf_8``'s ss tables swapped, ``arcs`` passed and the reference and the swapped
       Liberty had the same sign, so a 5% bar missed the swap.
     - major
     - The same shared-point run as B1. The bar is 1 ps of rise minus fall wherever the run's edges differ by
       more than 0.5 ps.
     - covered: ``tests/balance.test`` balance-5.4 fails a swap of ``zr_buf_8``'s ss tables
   * - B4
     - A 1.5 ns strike transient of the extracted chain takes 3.2 s at a 1 ps step, and an ngspice start 8 s.
       The study's 680 to 860 transients took 18 to 23 minutes on 2 cores against the 3 planned, and one
       ``set_strike`` deck a corner ran serially, 13 minutes even on 8 cores.
     - major
     - One strike bench for each node and state, a 1 ps step, and a balance fault command that runs no
       ``spec``. The CI budget counts the study at its measured cost.
     - still open (listed): the study is split and steps at 1 ps as planned, and the balance faults run
       ``audit/balance.tcl`` alone, but ``make study`` took 278 s on 8 cores and 814 s on 2
       (``taskset -c 0,1``), over the 8 minutes that the plan allows on 2 cores (``doc/study.md``,
       ``brief:study:two_cores``)
   * - B3
     - Below a cut-off D is never captured, so the short end of a setup bracket has no clock-to-Q and the
       runner stopped on the failed measure. Near the cut-off clock-to-Q climbs steeply, and five secant steps
       were 14 to 176 ps off on the measured curves.
     - major
     - A run with no Q edge and no abort counts as past the 10% point. Each search runs both ends of its
       bracket, bisects six times and ends with one secant step where the failing end has a Q edge, nine runs
       in all.
     - covered: ``study/aperture.tcl`` classes each run in its control block without a failing measure, and
       the Tcl side replays every offset; ``tests/aperture.test`` holds a search whose failing end never
       captures, an aborted run and a bracket that does not straddle
   * - B5
     - On the extracted ``dfxtp_1`` the 10% setup is 75.2 ps for a rising D and 118.9 ps for a falling D, and
       the kit's Liberty gives 50.8 and 103.3 ps. Setup(rise) against the kit's setup(fall) is nearer than the
       true pairing, so a comparison on setup(rise) cannot catch a swapped edge.
     - minor
     - Setup(fall) is compared with the kit's, and setup(fall) must be above setup(rise).
     - covered: ``aperture::kit_check`` (25% on setup(fall)); ``tests/aperture.test`` fails the measured
       ``dfxtp_1`` with its setup edges swapped

Cost review
-----------

After the study and the aperture report landed, two-core CI took 3169 s with the six central cells. A fifth
review recomputed the stage budgets in core-seconds from the logs of a clean-clone CI run on 8 cores and one
under ``taskset -c 0,1``, and ran ``make -n`` on a copy.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The plan halved characterisation, the study, the aperture and the driver test on paper. On 2 cores the
       characteriser's decks already kept both cores 94 to 98% busy (2006 of 2072 core-seconds), so pooling,
       checking split intervals and a cheaper driver copy removed about 320 core-seconds at best, and the
       strike benches (1157 of the spec check's 1712 core-seconds) were untouched.
     - blocker
     - Savings are counted in core-seconds on 2 cores: a generated model include (an ngspice start falls from
       about 7 s to 0.2 s), edges that stop once the output has settled, a largest step that follows a slow
       ramp, one pool of every cell's decks, a cheaper noise bench and stamped report studies.
     - covered for characterisation: in clean-clone CI on 2 cores (``taskset -c 0,1``) the char stage of
       the six cells took 267 s against 1036 s, 531 busy core-seconds against 2006 (``doc/ci.md``,
       ``doc/characterisation.md``); ``tests/models.test``, ``tests/char.test`` char-1.6 to 1.11c and 7.x,
       ``tests/ngspice.test`` ngspice-3.6 to 4.6. The noise bench and the report studies are still open
       (D5)
   * - D2
     - The ``zr_dff_1`` row took 560 runs for two corners, where C4 counted 566 a corner. The swept noise
       curve of C3 at about 8 starts a width costs 720 runs a corner, so the flip-flop came to about 17
       minutes on 2 cores, not 12.
     - major
     - The worst start is found once a width at full height and the height is bisected there, checked at the
       neighbouring starts. The flip-flop's reports are stamped like the aperture report, so CI runs them in
       full only when their inputs change.
     - open: ``zr_dff_1`` is not built; the rule stands in ``brief:cell:zr_dff`` in ``signoff/pending``
   * - D3
     - The follow-on cells were scaled from the six-cell average, but three of them have arcs (the three
       central cells with arcs took 1018 s on 2 cores). A block routed before they exist cannot serve
       ``routed`` once they are in the cell list, so the brief's order needs one more block run (about 100 s
       on 2 cores).
     - major
     - Their stage is scaled from the cells with arcs and counts one more block run.
     - open: the four cells are not drawn; the rule stands in their ``brief:cell`` rows in
       ``signoff/pending``
   * - D4
     - The ff corner came after the variants had used the budget. A third corner adds about half of every
       stage that runs at each corner.
     - major
     - A ff corner and the variants come only as far as the measured 2-core figure allows.
     - open: neither is built; the rule stands in ``brief:cell:zr_dff`` and ``brief:ci:two_cores``
   * - D5
     - Reuse of the aperture searches keyed on the kit netlists, the models and the tool missed the
       specification's corners and settings, the deck text and stale extracted netlists. The tool also types
       the 10% push-out instead of reading ``aperture_pushout_pct``.
     - major
     - The stamp hashes every written deck with the netlists and models that it includes and the ngspice
       version. A stamp that differs fails CI and names the command that regenerates the report and its
       stamp. The push-out is read from the specification.
     - open: the stamped report is the next repair; the rule stands in ``brief:study:aperture_stamp``
