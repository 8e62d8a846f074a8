# sky130_fd_sc_hd__dfrtp_1, fresh tt_025C_1v80 and aged ten_year_tt_125C_1v62

## Run

The fresh and aged values come from `make sample` and `make aged` with `JOBS=6`, run under
`taskset -c 2-7` on 2026-12-20 from builds of the changes that became commit 12e82cb, with its deck
templates and measurement code. Their libraries were committed then as
`samples/ebbage_hd_seq__tt_025C_1v80.extracted.lib` and
`samples/ebbage_hd_seq__ten_year_tt_125C_1v62.extracted.lib`, and the two-core CI run of that
commit held both to its own libraries. The samples have changed since, with the histories of
reports/history_study.md and the kit step that now leaves the fresh constraint tables out, so this
report describes commit 12e82cb and was not made again. `scripts/report/aged.py` now names a table
that a library leaves out rather than printing it.

The unshifted values come from `build/release/ebbage characterise --netlist extracted --scenario
scenarios/ten_year_unshifted.xml --fresh build/reports/extracted/tt_025C_1v80 --jobs 2`, run under
`taskset -c 4,5` from the same build, on the same extraction and from the same fresh reports. That
scenario is the ten-year one with every shift at 0 mV.

`scripts/report/aged.py` wrote this report from the reports and libraries of these runs, with this
section as its run text.

| stage | corner | transients | core time (core-s) | time (s) |
|---|---|---|---|---|
| delay and transition | fresh | 1062 | 328.9 | 79.8 |
| capacitance | fresh | 3 | 0.3 | 0.1 |
| constraints | fresh | 12,189 | 2843.6 | 646.0 |
| delay and transition | aged | 1062 | 349.2 | 147.8 |
| capacitance | aged | 3 | 0.5 | 0.2 |
| constraints | aged | 11,791 | 4590.5 | 917.9 |
| delay and transition | unshifted | 1166 | 465.1 | 249.1 |
| capacitance | unshifted | 3 | 0.4 | 0.3 |
| constraints | unshifted | 11,739 | 3316.8 | 1697.4 |

The fresh and aged runs had six cores and the unshifted run two, and all three shared the machine
with CI runs on other cores, so their core times are higher than those of the two-core CI run.

### Time on two cores

The aged corner took 1963 s of the two-core CI run of commit 12e82cb, from the end of the
fresh characterisation at 2255 s to 4218 s, 1768.3 s of it in its constraint stage, where
the two-core CI run of commit 54cb707 spent 2158 s on the aged corner and 1867.5 s on its
constraint stage with the other six cores running two more CI runs. `signoff/pending` lists the
whole run's miss of the budget.

## Mission

The aged corner is the final state of the mission scenario `scenarios/ten_year.xml`. Its shifts are the shifts given in scenarios/ten_year.xml.

| phase | hours | temperature (C) | supply (V) | state |
|---|---|---|---|---|
| 1 | 35040 | 85 | 1.8 | active |
| 2 | 17520 | 55 | 1.8 | idle |
| 3 | 8760 | 105 | 1.8 | active |
| 4 | 876 | -40 | 1.8 | active |
| 5 | 25404 | 25 | 0 | off |
| final | 168 | 125 | 1.62 | active |

No phase and not the final state lies outside the models' range of -40 to 125 C.

## Shifts

| device | model | gate | signal | stress duty | shift (mV) |
|---|---|---|---|---|---|
| X0 | sky130_fd_pr__pfet_01v8_hvt | a_1283_21 | stored | 0.3552 | 22.00 |
| X1 | sky130_fd_pr__pfet_01v8_hvt | a_543_47 | stored | 0.4551 | 22.00 |
| X2 | sky130_fd_pr__nfet_01v8 | a_543_47 | stored | 0.4551 | 7.00 |
| X3 | sky130_fd_pr__nfet_01v8 | D | D | 0.4551 | 7.00 |
| X4 | sky130_fd_pr__pfet_01v8_hvt | a_193_47 | CLK | 0.4551 | 22.00 |
| X5 | sky130_fd_pr__nfet_01v8 | a_1283_21 | stored | 0.3553 | 7.00 |
| X6 | sky130_fd_pr__nfet_01v8 | a_1283_21 | stored | 0.3553 | 7.00 |
| X7 | sky130_fd_pr__special_nfet_01v8 | a_27_47 | !CLK | 0.4551 | 7.00 |
| X8 | sky130_fd_pr__pfet_01v8_hvt | a_193_47 | CLK | 0.4551 | 22.00 |
| X9 | sky130_fd_pr__special_nfet_01v8 | a_193_47 | CLK | 0.2555 | 7.00 |
| X10 | sky130_fd_pr__special_nfet_01v8 | a_27_47 | !CLK | 0.4551 | 7.00 |
| X11 | sky130_fd_pr__nfet_01v8 | a_1108_47 | stored | 0.3552 | 7.00 |
| X12 | sky130_fd_pr__pfet_01v8_hvt | a_27_47 | !CLK | 0.2555 | 22.00 |
| X13 | sky130_fd_pr__nfet_01v8 | RESET_B | RESET_B | 0.7105 | 7.00 |
| X14 | sky130_fd_pr__special_nfet_01v8 | a_193_47 | CLK | 0.2555 | 7.00 |
| X15 | sky130_fd_pr__pfet_01v8_hvt | RESET_B | RESET_B | 0.0001 | 22.00 |
| X16 | sky130_fd_pr__nfet_01v8 | a_27_47 | !CLK | 0.4551 | 7.00 |
| X17 | sky130_fd_pr__nfet_01v8 | CLK | CLK | 0.2555 | 4.00 |
| X18 | sky130_fd_pr__pfet_01v8_hvt | CLK | CLK | 0.4551 | 34.00 |
| X19 | sky130_fd_pr__pfet_01v8_hvt | a_1283_21 | stored | 0.3552 | 22.00 |
| X20 | sky130_fd_pr__pfet_01v8_hvt | a_27_47 | !CLK | 0.2555 | 22.00 |
| X21 | sky130_fd_pr__pfet_01v8_hvt | a_1108_47 | stored | 0.3553 | 22.00 |
| X22 | sky130_fd_pr__nfet_01v8 | RESET_B | RESET_B | 0.7105 | 7.00 |
| X23 | sky130_fd_pr__pfet_01v8_hvt | D | D | 0.4551 | 22.00 |
| X24 | sky130_fd_pr__pfet_01v8_hvt | a_761_289 | stored | 0.4551 | 22.00 |
| X25 | sky130_fd_pr__pfet_01v8_hvt | a_27_47 | !CLK | 0.2555 | 22.00 |
| X26 | sky130_fd_pr__pfet_01v8_hvt | RESET_B | RESET_B | 0.0001 | 22.00 |
| X27 | sky130_fd_pr__nfet_01v8 | a_761_289 | stored | 0.4551 | 7.00 |

## Constraints

Each row is a grid point at the kit's slews, with the side state that sets the written value. Values are in ps. The written value is the larger of the pass-fail value and the second criterion (push-out of the output edge, or a glitch bound where the output is held). The change from the fresh corner tt_025C_1v80 holds the move to the final state's operating point as well as the ageing. The unshifted column is the final state characterised without shifts, and the ageing column gives the aged value less that.

### recovery, RESET_B rising

Second criterion: push-out.

| related slew (ns) | constrained slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -275.07 | -203.63 | -203.63 | -239.89 | -333.57 | -246.61 | -246.61 | -42.98 | -6.72 |
| 0.01 | 0.5 | -420.93 | -67.31 | -67.31 | -96.43 | -465.93 | -102.09 | -102.09 | -34.78 | -5.66 |
| 0.01 | 1.5 | -698.27 | 264.17 | 264.17 | 260.76 | -726.27 | 257.68 | 257.68 | -6.49 | -3.08 |
| 0.5 | 0.01 | -400.91 | -344.79 | -344.79 | -404.55 | -481.79 | -412.83 | -412.83 | -68.03 | -8.28 |
| 0.5 | 0.5 | -544.66 | -224.48 | -224.48 | -278.28 | -612.66 | -284.85 | -284.85 | -60.37 | -6.56 |
| 0.5 | 1.5 | -815.21 | 57.02 | 57.02 | 25.38 | -866.71 | 22.39 | 22.39 | -34.63 | -2.98 |
| 1.5 | 0.01 | -497.74 | -447.15 | -447.15 | -558.26 | -626.15 | -566.65 | -566.65 | -119.50 | -8.39 |
| 1.5 | 0.5 | -635.96 | -335.85 | -335.85 | -443.32 | -751.96 | -449.60 | -449.60 | -113.75 | -6.28 |
| 1.5 | 1.5 | -898.65 | -80.94 | -80.94 | -174.40 | -998.15 | -176.17 | -176.17 | -95.23 | -1.78 |

### removal, RESET_B rising

Second criterion: glitch.

| related slew (ns) | constrained slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | 276.52 | 276.81 | 276.81 | 326.34 | 335.81 | 336.12 | 336.12 | +59.31 | +9.78 |
| 0.01 | 0.5 | 421.27 | 421.27 | 421.27 | 453.33 | 466.37 | 466.37 | 466.37 | +45.09 | +13.03 |
| 0.01 | 1.5 | 698.58 | 698.58 | 698.58 | 700.24 | 726.52 | 726.52 | 726.52 | +27.94 | +26.28 |
| 0.5 | 0.01 | 402.38 | 402.68 | 402.68 | 473.12 | 483.68 | 483.97 | 483.97 | +81.28 | +10.84 |
| 0.5 | 0.5 | 544.84 | 544.84 | 544.84 | 598.37 | 612.77 | 612.77 | 612.77 | +67.94 | +14.41 |
| 0.5 | 1.5 | 815.45 | 815.45 | 815.45 | 839.23 | 866.76 | 866.76 | 866.76 | +51.31 | +27.53 |
| 1.5 | 0.01 | 499.09 | 499.43 | 499.43 | 617.86 | 627.93 | 628.43 | 628.43 | +129.00 | +10.56 |
| 1.5 | 0.5 | 636.00 | 636.00 | 636.00 | 737.69 | 752.07 | 752.07 | 752.07 | +116.06 | +14.38 |
| 1.5 | 1.5 | 898.98 | 898.98 | 898.98 | 971.29 | 998.48 | 998.48 | 998.48 | +99.50 | +27.19 |

### pulse width, CLK high

Second criterion: push-out.

| related slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 151.48 | 160.91 | 160.91 | 196.45 | 189.91 | 200.44 | 200.44 | +39.53 | +3.99 |
| 0.5 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | +0.00 | +0.00 |
| 1.5 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | +0.00 | +0.00 |

### pulse width, CLK low

Second criterion: push-out.

| related slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 175.29 | 196.21 | 196.21 | 223.73 | 208.21 | 233.70 | 233.70 | +37.48 | +9.97 |
| 0.5 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | +0.00 | +0.00 |
| 1.5 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | +0.00 | +0.00 |

### pulse width, RESET_B low

Second criterion: push-out.

| related slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 299.05 | 299.05 | 299.05 | 342.86 | 354.71 | 354.71 | 354.71 | +55.66 | +11.84 |
| 0.5 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | 833.33 | +0.00 | +0.00 |
| 1.5 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | +0.00 | +0.00 |

### setup, D rising

Second criterion: push-out.

| related slew (ns) | constrained slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | 45.94 | 74.81 | 74.81 | 92.59 | 60.38 | 95.60 | 95.60 | +20.79 | +3.01 |
| 0.01 | 0.5 | 152.85 | 188.70 | 188.70 | 225.75 | 189.70 | 231.38 | 231.38 | +42.68 | +5.64 |
| 0.01 | 1.5 | 213.96 | 265.75 | 265.75 | 343.82 | 295.25 | 354.56 | 354.56 | +88.81 | +10.74 |
| 0.5 | 0.01 | -14.16 | 1.58 | 1.58 | -2.03 | -20.82 | -0.24 | -0.24 | -1.82 | +1.79 |
| 0.5 | 0.5 | 84.25 | 105.09 | 105.09 | 122.33 | 101.83 | 127.09 | 127.09 | +22.01 | +4.77 |
| 0.5 | 1.5 | 137.10 | 167.97 | 167.97 | 225.14 | 197.97 | 234.71 | 234.71 | +66.73 | +9.56 |
| 1.5 | 0.01 | -21.04 | -4.85 | -4.85 | -51.10 | -65.85 | -46.01 | -46.01 | -41.16 | +5.10 |
| 1.5 | 0.5 | 74.43 | 94.06 | 94.06 | 69.03 | 53.80 | 76.96 | 76.96 | -17.10 | +7.94 |
| 1.5 | 1.5 | 125.38 | 151.77 | 151.77 | 165.25 | 147.24 | 177.70 | 177.70 | +25.93 | +12.45 |

### setup, D falling

Second criterion: push-out.

| related slew (ns) | constrained slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | 95.64 | 111.94 | 111.94 | 134.01 | 115.44 | 139.81 | 139.81 | +27.87 | +5.80 |
| 0.01 | 0.5 | 316.92 | 334.03 | 334.03 | 343.86 | 330.29 | 354.99 | 354.99 | +20.96 | +11.12 |
| 0.01 | 1.5 | 644.56 | 667.81 | 667.81 | 649.88 | 648.20 | 678.74 | 678.74 | +10.93 | +28.85 |
| 0.5 | 0.01 | -3.91 | 9.20 | 9.20 | 5.98 | -6.41 | 11.04 | 11.04 | +1.84 | +5.05 |
| 0.5 | 0.5 | 210.44 | 224.59 | 224.59 | 209.96 | 201.96 | 220.58 | 220.58 | -4.01 | +10.63 |
| 0.5 | 1.5 | 532.53 | 551.35 | 551.35 | 508.26 | 512.03 | 535.81 | 535.81 | -15.53 | +27.55 |
| 1.5 | 0.01 | -68.93 | -57.93 | -57.93 | -106.95 | -114.43 | -100.90 | -100.90 | -42.97 | +6.05 |
| 1.5 | 0.5 | 142.30 | 154.61 | 154.61 | 92.58 | 89.61 | 104.72 | 104.72 | -49.89 | +12.14 |
| 1.5 | 1.5 | 458.71 | 475.71 | 475.71 | 384.21 | 392.71 | 412.78 | 412.78 | -62.92 | +28.58 |

### hold, D rising

Second criterion: push-out.

| related slew (ns) | constrained slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -39.87 | -36.93 | -36.93 | -46.30 | -51.93 | -47.32 | -47.32 | -10.39 | -1.02 |
| 0.01 | 0.5 | -144.05 | -138.82 | -138.82 | -167.87 | -178.32 | -171.54 | -171.54 | -32.73 | -3.68 |
| 0.01 | 1.5 | -198.29 | -188.76 | -188.76 | -256.16 | -276.76 | -264.14 | -264.14 | -75.39 | -7.98 |
| 0.5 | 0.01 | 18.07 | 20.65 | 20.65 | 32.37 | 27.15 | 31.41 | 31.41 | +10.76 | -0.96 |
| 0.5 | 0.5 | -78.40 | -74.76 | -74.76 | -84.09 | -93.03 | -87.79 | -87.79 | -13.02 | -3.69 |
| 0.5 | 1.5 | -126.97 | -121.17 | -121.17 | -168.61 | -184.17 | -176.23 | -176.23 | -55.06 | -7.62 |
| 1.5 | 0.01 | 22.38 | 24.91 | 24.91 | 78.23 | 70.41 | 73.89 | 73.89 | +48.99 | -4.34 |
| 1.5 | 0.5 | -71.42 | -68.37 | -68.37 | -36.40 | -47.37 | -43.22 | -43.22 | +25.15 | -6.83 |
| 1.5 | 1.5 | -118.62 | -114.61 | -114.61 | -120.86 | -136.62 | -131.56 | -131.56 | -16.94 | -10.70 |

### hold, D falling

Second criterion: push-out.

| related slew (ns) | constrained slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | -61.25 | -27.92 | -27.92 | -26.91 | -68.25 | -28.40 | -28.40 | -0.48 | -1.49 |
| 0.01 | 0.5 | -275.90 | -226.71 | -226.71 | -213.25 | -276.90 | -221.07 | -221.07 | +5.64 | -7.82 |
| 0.01 | 1.5 | -576.97 | -470.54 | -470.54 | -432.04 | -563.47 | -452.12 | -452.12 | +18.43 | -20.07 |
| 0.5 | 0.01 | 44.44 | 75.69 | 75.69 | 95.19 | 58.11 | 94.34 | 94.34 | +18.65 | -0.85 |
| 0.5 | 0.5 | -165.73 | -126.82 | -126.82 | -93.61 | -145.80 | -101.10 | -101.10 | +25.72 | -7.49 |
| 0.5 | 1.5 | -466.30 | -400.12 | -400.12 | -332.74 | -429.80 | -354.61 | -354.61 | +45.51 | -21.87 |
| 1.5 | 0.01 | 109.67 | 137.79 | 137.79 | 197.72 | 164.29 | 196.59 | 196.59 | +58.80 | -1.13 |
| 1.5 | 0.5 | -97.42 | -61.87 | -61.87 | 12.59 | -34.87 | 4.14 | 4.14 | +66.01 | -8.45 |
| 1.5 | 1.5 | -394.89 | -338.44 | -338.44 | -229.34 | -314.93 | -252.69 | -252.69 | +85.75 | -23.34 |

## Delays

Values are in ps, at the first, middle and last index values of the fresh tables.

### cell_rise of Q from CLK (rising_edge)

| input slew (ns) | load (pF) | fresh | unshifted | aged | change | ageing |
|---|---|---|---|---|---|---|
| 0.01 | 0.0005 | 300.47 | 362.07 | 371.34 | +23.6 % | +2.6 % |
| 0.01 | 0.00935082 | 377.34 | 448.73 | 460.29 | +22.0 % | +2.6 % |
| 0.01 | 0.174876 | 1598.98 | 1731.35 | 1785.97 | +11.7 % | +3.2 % |
| 0.122474 | 0.0005 | 341.68 | 404.89 | 414.44 | +21.3 % | +2.4 % |
| 0.122474 | 0.00935082 | 418.55 | 491.55 | 503.40 | +20.3 % | +2.4 % |
| 0.122474 | 0.174876 | 1640.20 | 1774.18 | 1829.08 | +11.5 % | +3.1 % |
| 1.5 | 0.0005 | 524.07 | 654.14 | 665.07 | +26.9 % | +1.7 % |
| 1.5 | 0.00935082 | 600.97 | 740.87 | 754.10 | +25.5 % | +1.8 % |
| 1.5 | 0.174876 | 1822.65 | 2023.68 | 2079.94 | +14.1 % | +2.8 % |

### cell_fall of Q from CLK (rising_edge)

| input slew (ns) | load (pF) | fresh | unshifted | aged | change | ageing |
|---|---|---|---|---|---|---|
| 0.01 | 0.0005 | 347.26 | 410.65 | 422.12 | +21.6 % | +2.8 % |
| 0.01 | 0.00935082 | 403.18 | 478.81 | 491.60 | +21.9 % | +2.7 % |
| 0.01 | 0.174876 | 951.25 | 1184.10 | 1203.45 | +26.5 % | +1.6 % |
| 0.122474 | 0.0005 | 387.84 | 452.97 | 464.74 | +19.8 % | +2.6 % |
| 0.122474 | 0.00935082 | 443.73 | 521.11 | 534.13 | +20.4 % | +2.5 % |
| 0.122474 | 0.174876 | 991.80 | 1226.37 | 1245.97 | +25.6 % | +1.6 % |
| 1.5 | 0.0005 | 561.86 | 694.08 | 706.90 | +25.8 % | +1.8 % |
| 1.5 | 0.00935082 | 617.75 | 762.24 | 776.32 | +25.7 % | +1.8 % |
| 1.5 | 0.174876 | 1165.82 | 1467.46 | 1488.17 | +27.7 % | +1.4 % |

### cell_fall of Q from RESET_B (clear)

| input slew (ns) | load (pF) | fresh | unshifted | aged | change | ageing |
|---|---|---|---|---|---|---|
| 0.01 | 0.0005 | 160.16 | 183.97 | 190.69 | +19.1 % | +3.6 % |
| 0.01 | 0.00935082 | 219.83 | 257.18 | 264.55 | +20.3 % | +2.9 % |
| 0.01 | 0.174876 | 772.14 | 965.22 | 981.76 | +27.1 % | +1.7 % |
| 0.282311 | 0.0005 | 284.31 | 301.28 | 310.13 | +9.1 % | +2.9 % |
| 0.282311 | 0.00935082 | 343.71 | 374.12 | 383.69 | +11.6 % | +2.6 % |
| 0.282311 | 0.174876 | 896.10 | 1082.30 | 1101.04 | +22.9 % | +1.7 % |
| 1.5 | 0.0005 | 691.53 | 679.19 | 709.09 | +2.5 % | +4.4 % |
| 1.5 | 0.00935082 | 782.12 | 782.01 | 812.91 | +3.9 % | +4.0 % |
| 1.5 | 0.174876 | 1350.19 | 1503.19 | 1545.12 | +14.4 % | +2.8 % |

## Summary

Changes of the written value, aged less fresh, over every grid point that both tables hold. The ageing is the aged value less the unshifted one.

| table | grid points | least change (ps) | median change (ps) | largest change (ps) | median ageing (ps) | largest ageing (ps) |
|---|---|---|---|---|---|---|
| recovery, RESET_B rising | 48 | -119.50 | -53.53 | -6.49 | -6.18 | -8.86 |
| removal, RESET_B rising | 64 | 27.94 | 66.87 | 129.00 | 12.57 | 27.83 |
| pulse width, CLK high | 10 | 0.00 | 29.32 | 40.39 | 3.04 | 3.99 |
| pulse width, CLK low | 11 | 0.00 | 20.70 | 37.48 | 10.24 | 12.11 |
| pulse width, RESET_B low | 12 | 0.00 | 40.95 | 55.66 | 12.05 | 16.07 |
| setup, D rising | 64 | -41.16 | 23.99 | 88.81 | 5.24 | 12.45 |
| setup, D falling | 64 | -62.92 | -3.09 | 27.87 | 14.49 | 28.85 |
| hold, D rising | 64 | -75.39 | -14.28 | 48.99 | -3.95 | -10.70 |
| hold, D falling | 64 | -0.48 | 25.16 | 85.75 | -9.94 | -23.34 |

## Left out

These tables miss a bound and are left out of their libraries, as `signoff/pending` lists them for the libraries that CI writes.

| library | table | error |
|---|---|---|
| aged | D setup_rising rise_constraint | a midpoint lies 3.05 ps from the table, over the 3.0 ps bound |
| aged | RESET_B recovery_rising rise_constraint | a midpoint lies 3.19 ps from the table, over the 3.0 ps bound |
| unshifted | RESET_B recovery_rising rise_constraint | a midpoint lies 3.10 ps from the table, over the 3.0 ps bound |
| unshifted | RESET_B min_pulse_width fall_constraint | a midpoint lies 6.66 ps from the table, over the 3.0 ps bound |
