# Sizing

This page shows you how the P/N width ratios of `zr_inv_4`, `zr_buf_8` and `zr_clkbuf_16` were picked and how you rerun the sweeps. `make sizing` runs all three sweeps on the schematic cells.

## Design

`zr_inv_4` has the ports `A VGND VNB VPB VPWR Y` in that order. It is built from four nfet fingers (`sky130_fd_pr__nfet_01v8`, W = 0.65 um, L = 0.15 um, bulk VNB) and four pfet fingers (`sky130_fd_pr__pfet_01v8`, W = Wp, L = 0.15 um, bulk VPB). All gates sit on A and all drains on Y.

Both rows use the same layout along the channel. The diffusion runs from x = 0.135 um to 2.165 um, and the four gates are centred at 0.475, 0.905, 1.395 and 1.825 um. The outer fingers each own a 0.265 um end source. Fingers 1 and 2 share a 0.28 um drain, fingers 2 and 3 share a 0.34 um source, and fingers 3 and 4 share another 0.28 um drain. Each finger gets its share of a region's area and perimeter, and a shared region is split equally between its two fingers. The devices are written as eight separate instances with `ad`, `as`, `pd` and `ps`, without `nf` or `m`.

The bench is the four-inverter chain of the temporal-masking study. An ideal pulse from 0 V to VDD with 20 ps edges and a 50 % width of `chain_pulse_ps` (200 ps), or of the width you give with `-pulse`, drives a driver `zr_inv_4` whose output is n0. Stages 1 to 4 carry the pulse from n0 to n4. Every node from n0 to n4 has a fanout of four, namely the next stage (a dummy at n4) and three dummy `zr_inv_4` inputs whose outputs are left open.

For each stage the sweep measures tpLH and tpHL between the 50 % points and takes the mismatch as 100 |tpLH - tpHL| over their mean. The worst stage sets the figure that the limits `chain_mismatch_tt` (5 %) and `chain_mismatch` (15 %) apply to. The corners come from `signoff/zora.limits.toml`.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---:|---:|
| tt | tt | 1.80 | 25 |
| ss | ss | 1.60 | 100 |

## Running the sweep

You run the sweep from the project root with `PDK_ROOT` set, and `tclsh` and `ngspice` on your path.

```
tclsh sizing/sweep.tcl -out build/sizing/schematic.md
```

Without `-netlist` the script writes the schematic cell from the geometry above and sweeps Wp from 1.00 to 2.30 um in 0.05 um steps at every corner. Each corner runs in a single ngspice process that steps the width with `alterparam` and `reset`, since loading the kit models takes several seconds. As soon as the tt corner is done, a second pass steps 0.005 um over 0.03 um either side of the best coarse point, and the width with the least worst-stage mismatch at tt is chosen.

| Option | Meaning |
|---|---|
| `-netlist FILE` | Simulate the `.subckt zr_inv_4` in FILE instead of the schematic cell |
| `-scale k1,k2,...` | With `-netlist`, multiply every pfet `w`, `ad` and `as` by k and add 2W(k-1) to `pd` and `ps` |
| `-run NAME` | Name the run folder under `build/sizing/` (default `schematic`, or the netlist's name) |
| `-out FILE` | Also write the Markdown tables to FILE |
| `-jobs N` | Run at most N ngspice processes at a time (default `nproc`) |
| `-pulse PS` | Make the input pulse PS wide at 50 % instead of `chain_pulse_ps` and lengthen the run to match |

The decks, the cell copies and the ngspice logs land in `build/sizing/<run>/`. With a pulse other than `chain_pulse_ps` the table headings name the pulse width. At every sweep point the script reads back the pfet width that ngspice actually used and stops if it differs from the requested one. A failed or missing measure, a garbled result line, a number it cannot parse or an aborted analysis (ngspice's "Timestep too small", which it survives inside the sweep loop) also stops the run and names the deck. The one exception is a pulse that dies in the chain. When a node's swing stays short of half the supply, the point is reported as masked at that node instead of with delays.

An extracted netlist must hold `.subckt zr_inv_4` with the six ports in any order, and at least one pfet and one nfet line written as `X... d g s b <model> w=... l=...` with widths in microns. Continuation lines and parasitic capacitors are fine. The script stops if the header, a port, or either device type is missing.

You run the tests of the sweep with `tclsh tests/all.tcl -file sizing.test`, which takes about 16 s. They check the result parser, the worst-stage and best-width picks, the masked-node detection and the netlist reader on small cases. One of them runs the chain at tt through the script and compares the stage 1 delays with a separate single-stage deck.

## Results

The tables below were made on the schematic netlist by the command above. The run started at `Sat Dec 19 21:15:05 UTC 2026` (the `date` output) and took 132 s.

The chosen width is **Wp = 1.835 um** per pfet finger, a P/N ratio of 2.823 (7.34 um of pfet against 2.60 um of nfet). Its worst-stage mismatch at tt is 2.26 %, within the 5 % limit. Its neighbours at 1.830 and 1.840 um give 2.29 % and 2.33 %.

The worst-stage mismatch never reaches zero because the odd and the even stages balance at different widths. Interpolated from the coarse sweep, stages 1 and 3 balance at about 2.02 and 2.04 um, and stages 2 and 4 at about 1.67 and 1.81 um, so the chosen width splits the difference.

At ss the 200 ps pulse does not survive the chain. For every width from 1.05 um up, the swing at n2, n3 or n4 stays short of half the supply, so this bench gives no ss mismatch near the chosen width. At 1.00 um the pulse still reaches n4, but it has shrunk to 65 ps there. The section on the extracted netlist gives an ss figure from a 1000 ps pulse.

### Fine sweep

| Wp (um) | P/N | tpLH tt (ps) | tpHL tt (ps) | mismatch tt (%) | n4 pulse tt (ps) | tpLH ss (ps) | tpHL ss (ps) | mismatch ss (%) | n4 pulse ss (ps) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.820 | 2.800 | 72.52 | 72.25 | 2.39 | 195.7 | n/a | n/a | masked at n3 | n/a |
| 1.825 | 2.808 | 72.53 | 72.29 | 2.34 | 195.6 | n/a | n/a | masked at n3 | n/a |
| 1.830 | 2.815 | 72.53 | 72.34 | 2.29 | 195.4 | n/a | n/a | masked at n3 | n/a |
| **1.835** | 2.823 | 72.54 | 72.39 | 2.26 | 195.3 | n/a | n/a | masked at n3 | n/a |
| 1.840 | 2.831 | 72.54 | 72.43 | 2.33 | 195.1 | n/a | n/a | masked at n3 | n/a |
| 1.845 | 2.838 | 72.55 | 72.48 | 2.40 | 195.0 | n/a | n/a | masked at n3 | n/a |
| 1.850 | 2.846 | 72.56 | 72.53 | 2.47 | 194.8 | n/a | n/a | masked at n3 | n/a |
| 1.855 | 2.854 | 72.56 | 72.57 | 2.53 | 194.7 | n/a | n/a | masked at n3 | n/a |
| 1.860 | 2.862 | 72.57 | 72.62 | 2.60 | 194.5 | n/a | n/a | masked at n3 | n/a |
| 1.865 | 2.869 | 72.58 | 72.67 | 2.67 | 194.4 | n/a | n/a | masked at n3 | n/a |
| 1.870 | 2.877 | 72.58 | 72.71 | 2.73 | 194.3 | n/a | n/a | masked at n3 | n/a |
| 1.875 | 2.885 | 72.59 | 72.76 | 2.81 | 194.1 | n/a | n/a | masked at n3 | n/a |
| 1.880 | 2.892 | 72.59 | 72.81 | 2.87 | 194.0 | n/a | n/a | masked at n3 | n/a |

### Coarse sweep

| Wp (um) | P/N | tpLH tt (ps) | tpHL tt (ps) | mismatch tt (%) | n4 pulse tt (ps) | tpLH ss (ps) | tpHL ss (ps) | mismatch ss (%) | n4 pulse ss (ps) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.000 | 1.538 | 75.72 | 66.81 | 15.29 | 221.4 | 82.61 | 99.12 | 128.72 | 64.7 |
| 1.050 | 1.615 | 75.01 | 66.95 | 14.02 | 219.5 | n/a | n/a | masked at n4 | n/a |
| 1.100 | 1.692 | 74.43 | 67.13 | 12.86 | 217.7 | n/a | n/a | masked at n4 | n/a |
| 1.150 | 1.769 | 73.95 | 67.34 | 11.81 | 215.9 | n/a | n/a | masked at n4 | n/a |
| 1.200 | 1.846 | 73.56 | 67.58 | 10.84 | 214.2 | n/a | n/a | masked at n4 | n/a |
| 1.250 | 1.923 | 73.24 | 67.85 | 9.95 | 212.5 | n/a | n/a | masked at n4 | n/a |
| 1.300 | 2.000 | 72.99 | 68.14 | 9.12 | 210.9 | n/a | n/a | masked at n4 | n/a |
| 1.350 | 2.077 | 72.79 | 68.46 | 8.33 | 209.4 | n/a | n/a | masked at n4 | n/a |
| 1.400 | 2.154 | 72.64 | 68.79 | 7.59 | 207.8 | n/a | n/a | masked at n4 | n/a |
| 1.450 | 2.231 | 72.53 | 69.15 | 6.89 | 206.3 | n/a | n/a | masked at n4 | n/a |
| 1.500 | 2.308 | 72.46 | 69.52 | 6.22 | 204.9 | n/a | n/a | masked at n3 | n/a |
| 1.550 | 2.385 | 72.41 | 69.91 | 5.57 | 203.4 | n/a | n/a | masked at n3 | n/a |
| 1.600 | 2.462 | 72.39 | 70.32 | 4.94 | 202.0 | n/a | n/a | masked at n3 | n/a |
| 1.650 | 2.538 | 72.39 | 70.74 | 4.34 | 200.5 | n/a | n/a | masked at n3 | n/a |
| 1.700 | 2.615 | 72.41 | 71.17 | 3.75 | 199.1 | n/a | n/a | masked at n3 | n/a |
| 1.750 | 2.692 | 72.45 | 71.61 | 3.17 | 197.7 | n/a | n/a | masked at n3 | n/a |
| 1.800 | 2.769 | 72.50 | 72.06 | 2.62 | 196.3 | n/a | n/a | masked at n3 | n/a |
| 1.850 | 2.846 | 72.56 | 72.53 | 2.47 | 194.8 | n/a | n/a | masked at n3 | n/a |
| 1.900 | 2.923 | 72.62 | 73.00 | 3.15 | 193.4 | n/a | n/a | masked at n3 | n/a |
| 1.950 | 3.000 | 72.69 | 73.48 | 3.83 | 191.9 | n/a | n/a | masked at n3 | n/a |
| 2.000 | 3.077 | 72.77 | 73.97 | 4.52 | 190.4 | n/a | n/a | masked at n3 | n/a |
| 2.050 | 3.154 | 72.84 | 74.48 | 5.23 | 188.9 | n/a | n/a | masked at n3 | n/a |
| 2.100 | 3.231 | 72.91 | 74.98 | 5.95 | 187.4 | n/a | n/a | masked at n2 | n/a |
| 2.150 | 3.308 | 72.99 | 75.50 | 6.68 | 185.8 | n/a | n/a | masked at n2 | n/a |
| 2.200 | 3.385 | 73.05 | 76.02 | 7.42 | 184.1 | n/a | n/a | masked at n2 | n/a |
| 2.250 | 3.462 | 73.12 | 76.55 | 8.18 | 182.4 | n/a | n/a | masked at n2 | n/a |
| 2.300 | 3.538 | 73.17 | 77.08 | 8.96 | 180.6 | n/a | n/a | masked at n2 | n/a |

The delays are means over the four stages, the mismatch is the worst stage's, and the pulse is the 50 % width at n4.

## Extracted netlist

The layout of `zr_inv_4` was redrawn with Wp = 1.835 um per pfet finger. Along the channel it keeps the geometry of the Design section. Both rows sit next to the nwell seam, and the gate strap runs below the nfet row. You extract it with `signoff extract signoff/zora.toml zr_inv_4`, which writes `build/extracted/zr_inv_4.spice`.

On an extracted netlist the sweep does not redraw the cell. It scales the drawn pfets by k as `-scale` describes, so k = 1 is the layout as drawn and the mean Wp column gives the width per finger. The extracted devices have the same widths, areas and perimeters as the schematic cell, so what differs from the schematic is the wiring capacitance, about 1.0 fF on A and 1.0 fF on Y.

### 200 ps pulse

```
tclsh sizing/sweep.tcl -netlist build/extracted/zr_inv_4.spice -scale 0.94,0.96,0.98,1.0,1.02,1.04,1.06 -run extracted -out build/sizing/extracted.md
```

The run started at `Sat Dec 19 21:25:49 UTC 2026` and took 28 s.

| k | mean Wp (um) | P/N | tpLH tt (ps) | tpHL tt (ps) | mismatch tt (%) | n4 pulse tt (ps) | tpLH ss (ps) | tpHL ss (ps) | mismatch ss (%) | n4 pulse ss (ps) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.94 | 1.725 | 2.654 | 79.44 | 78.53 | 4.98 | 192.2 | n/a | n/a | masked at n2 | n/a |
| 0.96 | 1.762 | 2.710 | 79.33 | 78.82 | 4.59 | 190.8 | n/a | n/a | masked at n2 | n/a |
| 0.98 | 1.798 | 2.767 | 79.22 | 79.11 | 4.23 | 189.2 | n/a | n/a | masked at n2 | n/a |
| 1.0 | 1.835 | 2.823 | 79.11 | 79.40 | 4.31 | 187.7 | n/a | n/a | masked at n2 | n/a |
| 1.02 | 1.872 | 2.880 | 79.01 | 79.70 | 4.90 | 186.1 | n/a | n/a | masked at n2 | n/a |
| 1.04 | 1.908 | 2.936 | 78.90 | 80.01 | 5.50 | 184.4 | n/a | n/a | masked at n2 | n/a |
| 1.06 | 1.945 | 2.992 | 78.79 | 80.32 | 6.19 | 182.6 | n/a | n/a | masked at n2 | n/a |

Compared with the schematic at the same width, the stage delay at tt rose from about 72.5 ps to about 79 ps, and the worst-stage mismatch at tt rose from 2.26 % to 4.31 %. That is still within the 5 % of `chain_mismatch_tt`, with little margin. The least mismatch, 4.23 %, lies at k = 0.98, so the optimum stayed within one step of the drawn width.

At ss the 200 ps pulse dies in the chain at n2 for every k, since a stage takes more than 100 ps there. You cannot measure `chain_mismatch` at ss with this pulse.

### 1000 ps pulse

```
tclsh sizing/sweep.tcl -netlist build/extracted/zr_inv_4.spice -scale 0.94,0.96,0.98,1.0,1.02,1.04,1.06 -pulse 1000 -run extracted_1ns -out build/sizing/extracted_1ns.md
```

The run started at `Sat Dec 19 21:26:18 UTC 2026` and took 39 s.

| k | mean Wp (um) | P/N | tpLH tt (ps) | tpHL tt (ps) | mismatch tt (%) | n4 pulse tt (ps) | tpLH ss (ps) | tpHL ss (ps) | mismatch ss (%) | n4 pulse ss (ps) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.94 | 1.725 | 2.654 | 80.75 | 80.37 | 0.83 | 1003.5 | 112.77 | 120.22 | 6.55 | 991.2 |
| 0.96 | 1.762 | 2.710 | 80.73 | 80.66 | 0.84 | 1002.5 | 112.88 | 120.64 | 6.83 | 989.8 |
| 0.98 | 1.798 | 2.767 | 80.73 | 80.97 | 1.13 | 1001.5 | 113.00 | 121.08 | 7.12 | 988.4 |
| 1.0 | 1.835 | 2.823 | 80.74 | 81.28 | 1.42 | 1000.5 | 113.14 | 121.54 | 7.41 | 987.0 |
| 1.02 | 1.872 | 2.880 | 80.76 | 81.60 | 1.70 | 999.6 | 113.29 | 122.01 | 7.70 | 985.7 |
| 1.04 | 1.908 | 2.936 | 80.79 | 81.93 | 1.98 | 998.6 | 113.46 | 122.49 | 7.98 | 984.3 |
| 1.06 | 1.945 | 2.992 | 80.83 | 82.27 | 2.26 | 997.7 | 113.63 | 122.97 | 8.23 | 983.1 |

This pulse reaches n4 at every corner and width, and it gives the ss balance figure. At the drawn width the worst-stage mismatch at ss is 7.41 %, within the 15 % of `chain_mismatch` and the 10 % goal. Stage 4 is the worst stage at ss for every k.

The tt figures move as well. At k = 1 the delays of the first edge agree with the 200 ps run within 1 ps, but the second edge, which follows the first by 200 ps in the short run, comes out 2.5 to 4.4 ps slower with 1000 ps.

| Stage | Edge | Delay, 200 ps pulse (ps) | Delay, 1000 ps pulse (ps) |
|---:|---|---:|---:|
| 1 | first, tpLH | 79.59 | 79.59 |
| 1 | second, tpHL | 77.70 | 80.73 |
| 2 | first, tpHL | 81.45 | 81.42 |
| 2 | second, tpLH | 78.01 | 81.06 |
| 3 | first, tpLH | 80.16 | 81.13 |
| 3 | second, tpHL | 77.10 | 81.45 |
| 4 | first, tpHL | 81.36 | 81.53 |
| 4 | second, tpLH | 78.68 | 81.16 |

With the long pulse the tt mismatch at k = 1 drops to 1.42 %. The least mismatch at both corners then lies at k = 0.94, the low end of the range, so the balance point for a settled pulse may lie below it.

## Buffers

`zr_buf_8` and `zr_clkbuf_16` are two-stage buffers (X = A) with the ports `A VGND VNB VPB VPWR X` in that order. Stage 1 is an inverter whose gates sit on A and whose drains sit on the internal net `mid`. Stage 2 has its gates on `mid` and its drains on X. All nfets have their sources on VGND and their bulk on VNB, and all pfets have their sources on VPWR and their bulk on VPB. L is 0.15 um throughout.

| Cell | Stage | Fingers | Gates | Drains | Wn (um) | Wp (um) |
|---|---:|---:|---|---|---:|---:|
| `zr_buf_8` | 1 | 2 | A | mid | 0.65 | 1.735 |
| `zr_buf_8` | 2 | 8 | mid | X | 0.65 | 1.645 |
| `zr_clkbuf_16` | 1 | 4 | A | mid | 0.65 | 1.750 |
| `zr_clkbuf_16` | 2 | 14 | mid | X | 0.745 | 1.955 |

Both stages share one row of fingers in each well, laid out in the pattern of `zr_inv_4` continued to the right. With F fingers in all, the drains are centred at x = 0.69 + 0.92 (k - 1) um for k = 1 to F/2, and the gates 0.215 um either side of each drain. Along the channel the two end sources are 0.265 um long, every drain 0.28 um and every interior source 0.34 um. The diffusion therefore runs from x = 0.135 um to 4.925 um in `zr_buf_8` (10 fingers) and to 8.605 um in `zr_clkbuf_16` (18 fingers). Stage 1 owns the first fingers from the left. The interior source between its last finger and the first finger of stage 2 is shared by the two stages (x = 0.98 to 1.32 um in `zr_buf_8`, 1.90 to 2.24 um in `zr_clkbuf_16`). As in `zr_inv_4`, each finger takes half of a shared region's length into its area and perimeter, and at that boundary each side uses its own width. For example, with Wp1 = 1.5 um and Wp2 = 1.8 um the two pfets next to the boundary get as = 0.255 and 0.306 um², and ps = 1.84 and 2.14 um. Every finger is written as its own instance with `ad`, `as`, `pd` and `ps`, without `nf` or `m`.

The drawn layouts differ from this schematic geometry at the stage boundary. Where the two stages have unequal widths, a diffusion that steps under a shared 0.34 um source would lie closer than 0.25 um to a gate (poly.7 of the kit's rules). The drawing script therefore adds one site between the stages, which widens that source to 0.80 um and moves stage 2 right by 0.46 um. Both chosen pairs have unequal widths, so `zr_buf_8` is 12 sites wide and `zr_clkbuf_16` 20. The section on the extracted netlists below gives the balance of the layouts as drawn.

### Bench and figure

The bench is the fanout-of-four chain of the inverter sweep built from buffers. The ideal pulse drives a driver buffer whose output is n0, and buffers 1 to 4 carry the pulse from n0 to n4. Every node from n0 to n4 has a fanout of four buffer inputs, the next buffer (a dummy at n4) and three dummies whose outputs are left open. Because a buffer does not invert, the pulse rises first at every node n0 to n4 and falls first at the internal node `mid` of every buffer.

The sweep times both inverter stages of each of buffers 1 to 4 through the subcircuit's internal node (`v(xstage1.mid)` and so on). Stage a runs from the buffer's input to `mid` and stage b from `mid` to its output. Each of these eight stages has its mismatch 100 |tpLH - tpHL| over their mean, taken at the stage's output edge, and the worst of the eight is the figure. The tables name the worst stage (for example `4a`). The sweep also times each buffer from A to X and reports the means over buffers 1 to 4 as the buffer's own rise and fall delays. A pulse that does not reach half the supply at some node is reported as masked at that node (`n2` or `mid3`), as in the inverter sweep.

The buffer decks step the transient at 2 ps instead of 1 ps to shorten the runs, because the buffer chains hold up to 4.5 times as many devices as the inverter chain.

### Running the buffer sweep

You run one buffer at a time from the project root.

```
tclsh sizing/buffer.tcl -cell zr_buf_8 -jobs 3 -out build/sizing/zr_buf_8.md
tclsh sizing/buffer.tcl -cell zr_clkbuf_16 -jobs 3 -out build/sizing/zr_clkbuf_16.md
```

The script writes the schematic buffer with `wp1` and `wp2` as parameters and steps both widths together over a grid, Wp1 in an outer loop and Wp2 in an inner one, in one ngspice process per deck. Each pass is split along Wp1 into at most as many decks per corner as there are jobs.

| Pass | Step (um) | Range |
|---|---:|---|
| coarse | 0.2 | 1.30 to 2.30 um for both widths |
| medium | 0.05 | 0.1 um either side of the best coarse pair at tt |
| fine | 0.005 | 0.015 um either side of the best medium pair at tt |

Each pass starts as soon as the tt decks of the pass before are done, and the pair with the least worst-stage mismatch of the fine pass at tt is chosen. A full buffer sweep simulates 110 pairs at each corner. The script warns when the chosen pair sits on the edge of the fine pass.

| Option | Meaning |
|---|---|
| `-cell NAME` | Sweep `zr_buf_8` or `zr_clkbuf_16` |
| `-pair WP1,WP2` | Simulate the schematic buffer at this one pair instead of sweeping |
| `-netlist FILE` | Simulate the `.subckt` of the buffer in FILE as drawn, without scaling |
| `-run NAME` | Name the run folder under `build/sizing/` (default the cell name, `<cell>_pair`, or the netlist's name) |
| `-out FILE` | Also write the Markdown tables to FILE |
| `-jobs N` | Run at most N ngspice processes at a time (default `nproc`) |
| `-pulse PS` | Make the input pulse PS wide at 50 % instead of `chain_pulse_ps` and lengthen the run to match |

The sweep writes a grid of the worst-stage mismatch for every pass and corner, and a table with a row per pair. The checks of the inverter sweep apply here as well. The script reads back one pfet width of each stage at every pair and stops if either differs from the requested one. It also stops on a failed or missing measure, a garbled result line, a number it cannot parse or an aborted analysis, except for the measures lost past a masked node.

With `-netlist` the script runs an extracted buffer at every corner and gives the same figures for its drawn widths. The file must hold `.subckt zr_buf_8` (or `zr_clkbuf_16`) with the six ports in any order, flat, with at least one pfet and one nfet line written as `X... d g s b <model> w=... l=...` in microns. The stages are told apart by the gate net, so the internal net must keep its schematic name `mid`, and each stage needs at least one pfet and one nfet. Continuation lines and parasitic capacitors are fine. The script stops if the header, a port, a device type or the gates of either stage on A or `mid` are missing. The tables give the mean pfet width of each stage.

```
tclsh sizing/buffer.tcl -cell zr_buf_8 -netlist build/extracted/zr_buf_8.spice -jobs 3 -out build/sizing/zr_buf_8_extracted.md
```

You run the tests of the buffer sweep with `tclsh tests/all.tcl -file buffer.test`, which takes about 26 s. They check the geometry writer at the stage boundary, the result reader, the masked-node detection, the worst-stage and best-pair picks, and the netlist reader on small cases in `tests/cases/sizing/`. One of them runs the chain of `zr_buf_8` at tt at Wp1 = 1.3 um and Wp2 = 2.3 um, where the stages are far from balanced, and compares buffer 1 with a separate single-buffer deck.

### Results

The chosen widths are listed below with their worst-stage mismatch at both corners. The tt figures with the 200 ps pulse set the choice. Both chosen pairs lie well within the 5 % of `chain_mismatch_tt`.

| Cell | Wp1 (um) | Wp2 (um) | P/N 1 | P/N 2 | Pulse (ps) | Mismatch tt (%) | Worst stage tt | Mismatch ss (%) | Worst stage ss | A-X rise tt (ps) | A-X fall tt (ps) | A-X rise ss (ps) | A-X fall ss (ps) |
|---|---:|---:|---:|---:|---:|---:|---|---:|---|---:|---:|---:|---:|
| `zr_buf_8` | 1.735 | 1.645 | 2.669 | 2.531 | 200 | 0.08 | 1a | 41.41 | 4a | 88.82 | 88.84 | 129.42 | 111.89 |
| `zr_buf_8` | 1.735 | 1.645 | 2.669 | 2.531 | 1000 | 0.52 | 1a | 12.74 | 4a | 88.82 | 89.15 | 131.67 | 126.43 |
| `zr_clkbuf_16` | 1.750 | 1.955 | 2.692 | 2.624 | 200 | 0.11 | 1a | 46.86 | 4a | 89.21 | 89.24 | 129.91 | 110.20 |
| `zr_clkbuf_16` | 1.750 | 1.955 | 2.692 | 2.624 | 1000 | 0.56 | 1a | 12.95 | 2a | 89.22 | 89.57 | 132.31 | 126.70 |

The A-X delays are means over buffers 1 to 4. The P/N ratios are per stage, Wp over Wn of the same stage.

At ss the 200 ps pulse does not give a usable balance figure. For Wp1 from 1.9 um up it dies in the chain at most pairs of the coarse grid of either buffer. Near the chosen pairs it survives but shrinks to 113 to 125 ps at n4, and the worst-stage mismatch at ss there is 40 to 51 %. The 1000 ps pulse reaches n4 at both corners. With it the worst-stage mismatch at ss is 12.74 % for `zr_buf_8` and 12.95 % for `zr_clkbuf_16`, so most of the 200 ps figure comes from the short pulse. Both are within the 15 % of `chain_mismatch` but above the 10 % goal. The tt figures also move with the long pulse, from 0.08 to 0.52 % and from 0.11 to 0.56 %, because the second edge no longer follows the first by 200 ps, as in the `zr_inv_4` runs.

The 1000 ps figures come from these runs of the chosen pairs:

```
tclsh sizing/buffer.tcl -cell zr_buf_8 -pair 1.735,1.645 -pulse 1000 -jobs 1 -run zr_buf_8_1ns -out build/sizing/zr_buf_8_1ns.md
tclsh sizing/buffer.tcl -cell zr_clkbuf_16 -pair 1.75,1.955 -pulse 1000 -jobs 2 -run zr_clkbuf_16_1ns -out build/sizing/zr_clkbuf_16_1ns.md
```

The first started at `Sun Dec 20 00:33:31 UTC 2026` and took 47 s, the second started at `Sun Dec 20 00:35:08 UTC 2026` and took 49 s.

### Extracted buffers

The layouts were drawn with the chosen widths and extracted with `signoff extract signoff/zora.toml zr_buf_8 zr_clkbuf_16`. These runs simulate the extracted netlists as drawn.

```
tclsh sizing/buffer.tcl -cell zr_buf_8 -netlist build/extracted/zr_buf_8.spice -jobs 2 -run zr_buf_8_extracted -out build/sizing/zr_buf_8_extracted.md
tclsh sizing/buffer.tcl -cell zr_buf_8 -netlist build/extracted/zr_buf_8.spice -jobs 2 -pulse 1000 -run zr_buf_8_extracted_1ns -out build/sizing/zr_buf_8_extracted_1ns.md
tclsh sizing/buffer.tcl -cell zr_clkbuf_16 -netlist build/extracted/zr_clkbuf_16.spice -jobs 2 -run zr_clkbuf_16_extracted -out build/sizing/zr_clkbuf_16_extracted.md
tclsh sizing/buffer.tcl -cell zr_clkbuf_16 -netlist build/extracted/zr_clkbuf_16.spice -jobs 2 -pulse 1000 -run zr_clkbuf_16_extracted_1ns -out build/sizing/zr_clkbuf_16_extracted_1ns.md
```

They started at `Sun Dec 20 00:43:50`, `00:43:25`, `00:44:08` and `00:44:39 UTC 2026` and took 18, 23, 30 and 38 s.

| Cell | Pulse (ps) | A-X rise tt (ps) | A-X fall tt (ps) | Mismatch tt (%) | Worst stage tt | A-X rise ss (ps) | A-X fall ss (ps) | Mismatch ss (%) | Worst stage ss |
|---|---:|---:|---:|---:|---|---:|---:|---:|---|
| `zr_buf_8` | 200 | 100.29 | 99.59 | 0.81 | 4a | n/a | n/a | masked at mid4 | n/a |
| `zr_buf_8` | 1000 | 100.27 | 100.34 | 0.09 | 1b | 148.77 | 142.57 | 13.02 | 4a |
| `zr_clkbuf_16` | 200 | 99.13 | 98.53 | 0.74 | 4a | n/a | n/a | masked at mid4 | n/a |
| `zr_clkbuf_16` | 1000 | 99.11 | 99.24 | 0.19 | 3b | 147.10 | 140.64 | 13.20 | 3a |

The wiring of the layouts adds about 11 ps to the buffer's delay at tt and leaves both buffers balanced within 1 % there. At ss the 200 ps pulse dies inside the last buffer of the chain, and with the 1000 ps pulse the worst stage is 13.0 and 13.2 % apart. That is within the 15 % of `chain_mismatch` and above the 10 % goal, as for the schematic.

### zr_buf_8 sweep

The grids below were made by `tclsh sizing/buffer.tcl -cell zr_buf_8 -jobs 3 -out build/sizing/zr_buf_8.md`. The run started at `Sat Dec 19 23:57:22 UTC 2026` and took 680 s. Each cell gives the worst-stage mismatch in % at one pair, and "m n3" marks a pulse masked at n3. The chosen pair is in bold. The full tables with the delays, the worst stage and the n4 pulse width of every pair are in the file that `-out` writes.

The best coarse pair at tt was Wp1 = Wp2 = 1.7 um (2.86 %), and the best medium pair Wp1 = 1.75 um, Wp2 = 1.65 um (0.65 %). The chosen pair lies on the low Wp1 edge of the fine pass. Two runs one step past that edge give more, 0.25 % at Wp1 = 1.730 um, Wp2 = 1.640 um and 0.33 % at Wp1 = 1.730 um, Wp2 = 1.645 um at tt.

```
tclsh sizing/buffer.tcl -cell zr_buf_8 -pair 1.73,1.64 -jobs 1 -run zr_buf_8_1.73,1.64 -out build/sizing/zr_buf_8_1.73,1.64.md
tclsh sizing/buffer.tcl -cell zr_buf_8 -pair 1.73,1.645 -jobs 1 -run zr_buf_8_1.73,1.645 -out build/sizing/zr_buf_8_1.73,1.645.md
```

They started at `Sun Dec 20 00:35:08 UTC 2026` and `Sun Dec 20 00:35:50 UTC 2026` and took 42 s and 39 s.

#### Coarse pass, tt

| Wp1 \ Wp2 (um) | 1.300 | 1.500 | 1.700 | 1.900 | 2.100 | 2.300 |
|---:|---:|---:|---:|---:|---:|---:|
| 1.300 | 19.21 | 23.98 | 27.73 | 30.77 | 33.28 | 35.40 |
| 1.500 | 6.13 | 10.57 | 14.39 | 17.46 | 20.00 | 24.57 |
| 1.700 | 12.41 | 4.12 | 2.86 | 8.67 | 13.99 | 18.91 |
| 1.900 | 19.63 | 11.12 | 7.24 | 4.20 | 8.76 | 13.71 |
| 2.100 | 30.29 | 22.00 | 17.01 | 13.67 | 11.11 | 9.06 |
| 2.300 | 44.58 | 35.95 | 29.03 | 24.42 | 21.22 | 18.93 |

#### Coarse pass, ss

| Wp1 \ Wp2 (um) | 1.300 | 1.500 | 1.700 | 1.900 | 2.100 | 2.300 |
|---:|---:|---:|---:|---:|---:|---:|
| 1.300 | 9.30 | 17.69 | 24.59 | 30.60 | 36.03 | 41.30 |
| 1.500 | 19.83 | 9.58 | 15.81 | 22.03 | 27.96 | 33.59 |
| 1.700 | 95.17 | 41.84 | 32.17 | 25.83 | 21.80 | 27.09 |
| 1.900 | m n3 | m mid4 | m n4 | 134.78 | 73.79 | 74.65 |
| 2.100 | m mid3 | m n3 | m n3 | m n3 | m n3 | m n3 |
| 2.300 | m n2 | m mid3 | m mid3 | m mid3 | m mid3 | m mid3 |

#### Medium pass, tt

| Wp1 \ Wp2 (um) | 1.600 | 1.650 | 1.700 | 1.750 | 1.800 |
|---:|---:|---:|---:|---:|---:|
| 1.600 | 6.61 | 7.54 | 8.41 | 9.24 | 10.04 |
| 1.650 | 3.78 | 4.70 | 5.59 | 6.41 | 7.21 |
| 1.700 | 1.10 | 1.98 | 2.86 | 4.26 | 5.77 |
| 1.750 | 1.97 | 0.65 | 1.35 | 2.91 | 4.42 |
| 1.800 | 4.11 | 3.20 | 2.33 | 1.56 | 3.09 |

#### Medium pass, ss

| Wp1 \ Wp2 (um) | 1.600 | 1.650 | 1.700 | 1.750 | 1.800 |
|---:|---:|---:|---:|---:|---:|
| 1.600 | 19.40 | 17.47 | 15.73 | 14.17 | 15.67 |
| 1.650 | 27.47 | 25.36 | 23.44 | 21.71 | 20.16 |
| 1.700 | 36.45 | 34.21 | 32.17 | 30.34 | 28.68 |
| 1.750 | 46.94 | 44.46 | 42.20 | 40.20 | 38.43 |
| 1.800 | 59.45 | 55.87 | 53.54 | 51.75 | 50.08 |

#### Fine pass, tt

| Wp1 \ Wp2 (um) | 1.635 | 1.640 | 1.645 | 1.650 | 1.655 | 1.660 | 1.665 |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.735 | 0.39 | 0.23 | **0.08** | 0.16 | 0.32 | 0.49 | 0.63 |
| 1.740 | 0.52 | 0.36 | 0.22 | 0.14 | 0.16 | 0.34 | 0.51 |
| 1.745 | 0.68 | 0.57 | 0.47 | 0.39 | 0.31 | 0.21 | 0.36 |
| 1.750 | 0.92 | 0.85 | 0.74 | 0.65 | 0.56 | 0.49 | 0.38 |
| 1.755 | 1.18 | 1.09 | 1.01 | 0.91 | 0.81 | 0.73 | 0.65 |
| 1.760 | 1.45 | 1.34 | 1.25 | 1.18 | 1.08 | 0.98 | 0.90 |
| 1.765 | 1.70 | 1.62 | 1.51 | 1.41 | 1.34 | 1.25 | 1.15 |

#### Fine pass, ss

| Wp1 \ Wp2 (um) | 1.635 | 1.640 | 1.645 | 1.650 | 1.655 | 1.660 | 1.665 |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.735 | 41.88 | 41.65 | **41.41** | 41.18 | 40.95 | 40.72 | 40.49 |
| 1.740 | 42.97 | 42.72 | 42.49 | 42.26 | 42.01 | 41.79 | 41.56 |
| 1.745 | 44.07 | 43.82 | 43.59 | 43.34 | 43.11 | 42.89 | 42.64 |
| 1.750 | 45.20 | 44.94 | 44.70 | 44.46 | 44.22 | 43.99 | 43.75 |
| 1.755 | 46.33 | 46.09 | 45.84 | 45.59 | 45.36 | 45.12 | 44.88 |
| 1.760 | 47.44 | 47.21 | 46.98 | 46.75 | 46.52 | 46.26 | 46.03 |
| 1.765 | 48.53 | 48.31 | 48.08 | 47.86 | 47.63 | 47.41 | 47.20 |

### zr_clkbuf_16 sweep

The grids below were made by `tclsh sizing/buffer.tcl -cell zr_clkbuf_16 -jobs 3 -out build/sizing/zr_clkbuf_16.md`. The run started at `Sun Dec 20 00:08:42 UTC 2026` and took 1519 s. The best coarse pair at tt was Wp1 = 1.7 um, Wp2 = 1.9 um (1.91 %), and the best medium pair Wp1 = 1.75 um, Wp2 = 1.95 um (0.20 %). The chosen pair lies inside the fine pass.

#### Coarse pass, tt

| Wp1 \ Wp2 (um) | 1.300 | 1.500 | 1.700 | 1.900 | 2.100 | 2.300 |
|---:|---:|---:|---:|---:|---:|---:|
| 1.300 | 14.13 | 19.40 | 23.55 | 26.94 | 29.74 | 32.10 |
| 1.500 | 15.45 | 7.22 | 10.08 | 13.50 | 16.35 | 18.73 |
| 1.700 | 22.96 | 13.51 | 6.26 | 1.91 | 5.18 | 10.02 |
| 1.900 | 31.39 | 20.79 | 12.50 | 8.34 | 5.49 | 4.73 |
| 2.100 | 40.80 | 30.83 | 23.37 | 18.57 | 15.27 | 12.77 |
| 2.300 | 111.36 | 45.35 | 38.02 | 31.61 | 27.02 | 23.67 |

#### Coarse pass, ss

| Wp1 \ Wp2 (um) | 1.300 | 1.500 | 1.700 | 1.900 | 2.100 | 2.300 |
|---:|---:|---:|---:|---:|---:|---:|
| 1.300 | 3.99 | 7.97 | 15.35 | 21.51 | 26.96 | 31.90 |
| 1.500 | 34.75 | 21.15 | 11.80 | 12.68 | 18.30 | 23.46 |
| 1.700 | m mid4 | m n4 | 46.85 | 37.66 | 31.33 | 27.03 |
| 1.900 | m n3 | m n3 | m mid4 | m mid4 | m n4 | m n4 |
| 2.100 | m mid3 | m mid3 | m mid3 | m n3 | m n3 | m n3 |
| 2.300 | m n2 | m n2 | m mid3 | m mid3 | m mid3 | m mid3 |

#### Medium pass, tt

| Wp1 \ Wp2 (um) | 1.800 | 1.850 | 1.900 | 1.950 | 2.000 |
|---:|---:|---:|---:|---:|---:|
| 1.600 | 5.86 | 6.69 | 7.48 | 8.26 | 8.98 |
| 1.650 | 3.03 | 3.85 | 4.63 | 5.40 | 6.13 |
| 1.700 | 3.12 | 1.63 | 1.91 | 2.66 | 3.36 |
| 1.750 | 4.53 | 3.04 | 1.60 | 0.20 | 1.20 |
| 1.800 | 5.98 | 4.43 | 3.34 | 2.60 | 1.87 |

#### Medium pass, ss

| Wp1 \ Wp2 (um) | 1.800 | 1.850 | 1.900 | 1.950 | 2.000 |
|---:|---:|---:|---:|---:|---:|
| 1.600 | 23.13 | 21.25 | 19.54 | 17.99 | 16.56 |
| 1.650 | 31.91 | 29.90 | 28.06 | 26.36 | 24.80 |
| 1.700 | 41.90 | 39.67 | 37.66 | 35.85 | 34.20 |
| 1.750 | 53.05 | 50.84 | 48.92 | 47.04 | 45.23 |
| 1.800 | 117.31 | 71.57 | 62.59 | 59.60 | 57.33 |

#### Fine pass, tt

| Wp1 \ Wp2 (um) | 1.935 | 1.940 | 1.945 | 1.950 | 1.955 | 1.960 | 1.965 |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.735 | 0.60 | 0.67 | 0.74 | 0.81 | 0.88 | 0.94 | 1.01 |
| 1.740 | 0.34 | 0.41 | 0.48 | 0.55 | 0.62 | 0.69 | 0.76 |
| 1.745 | 0.47 | 0.33 | 0.22 | 0.29 | 0.36 | 0.43 | 0.50 |
| 1.750 | 0.62 | 0.47 | 0.33 | 0.20 | **0.11** | 0.18 | 0.27 |
| 1.755 | 0.75 | 0.61 | 0.47 | 0.34 | 0.21 | 0.12 | 0.11 |
| 1.760 | 0.89 | 0.75 | 0.61 | 0.53 | 0.45 | 0.39 | 0.31 |
| 1.765 | 1.01 | 0.93 | 0.87 | 0.80 | 0.72 | 0.64 | 0.58 |

#### Fine pass, ss

| Wp1 \ Wp2 (um) | 1.935 | 1.940 | 1.945 | 1.950 | 1.955 | 1.960 | 1.965 |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.735 | 44.03 | 43.85 | 43.66 | 43.46 | 43.28 | 43.10 | 42.91 |
| 1.740 | 45.21 | 45.02 | 44.83 | 44.64 | 44.46 | 44.27 | 44.09 |
| 1.745 | 46.41 | 46.22 | 46.03 | 45.83 | 45.65 | 45.46 | 45.27 |
| 1.750 | 47.63 | 47.44 | 47.24 | 47.04 | **46.86** | 46.67 | 46.48 |
| 1.755 | 48.79 | 48.61 | 48.43 | 48.26 | 48.08 | 47.89 | 47.72 |
| 1.760 | 49.94 | 49.76 | 49.59 | 49.43 | 49.25 | 49.08 | 48.91 |
| 1.765 | 51.09 | 50.90 | 50.74 | 50.58 | 50.41 | 50.24 | 50.08 |
