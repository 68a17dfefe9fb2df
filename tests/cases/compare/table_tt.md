### `zr_inv_4` and `sky130_fd_sc_hd__inv_4`

| Figure | tt zr | tt kit | tt zr/kit |
|---|---:|---:|---:|
| area (um2) | 12.51 | 6.26 | 2.00 |
| leakage, A = 0 (nW) | 0.00083 | 0.000829 | 1.00 |
| leakage, A = 1 (nW) | 2.55 | 0.0108 | 235.31 |
| leakage, mean (nW) | 1.28 | 0.00583 | 218.65 |
| A capacitance (fF) | 13.51 | 9.60 | 1.41 |
| rise delay at 50 fF (ps) | 66.1 | 131.8 | 0.50 |
| fall delay at 50 fF (ps) | 70.0 | 68.0 | 1.03 |
| rise slew at 50 fF (ps) | 61.0 | 142.0 | 0.43 |
| fall slew at 50 fF (ps) | 58.1 | 57.3 | 1.01 |
| rise energy at 50 fF (fJ) | 37.20 | 25.65 | 1.45 |
| fall energy at 50 fF (fJ) | -10.69 | -4.38 | 2.44 |
| load 4 x zr A (fF) | 54.02 | 54.02 | 1.00 |
| rise delay at 4 x zr A (ps) | 69.1 | 139.3 | 0.50 |
| fall delay at 4 x zr A (ps) | 73.3 | 71.3 | 1.03 |
| rise slew at 4 x zr A (ps) | 65.2 | 152.5 | 0.43 |
| fall slew at 4 x zr A (ps) | 62.3 | 61.4 | 1.01 |
| rise energy at 4 x zr A (fJ) | 37.29 | 25.74 | 1.45 |
| fall energy at 4 x zr A (fJ) | -10.54 | -4.33 | 2.44 |
