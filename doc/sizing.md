# Inverter sizing

This page shows you how the P/N width ratio of `zr_inv_4` was picked and how you rerun the sweep.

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
