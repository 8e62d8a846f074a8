# sky130_fd_sc_hd__dfrtp_1, fresh tt_025C_1v80 and aged ten_year_tt_125C_1v62

## Run

The cut-down reports and libraries of tests/cases.

## Mission

The aged corner is the final state of the mission scenario `scenarios/ten_year.xml`. Its shifts are the shifts given in scenarios/ten_year.xml.

| phase | hours | temperature (C) | supply (V) | state |
|---|---|---|---|---|
| 1 | 35040 | 85 | 1.8 | active |
| final | 168 | 125 | 1.62 | active |

No phase and not the final state lies outside the models' range of -40 to 125 C.

## Shifts

| device | model | gate | signal | stress duty | shift (mV) |
|---|---|---|---|---|---|
| X17 | sky130_fd_pr__nfet_01v8 | CLK | CLK | 0.2555 | 4.00 |
| X18 | sky130_fd_pr__pfet_01v8_hvt | CLK | CLK | 0.4551 | 34.00 |

## Constraints

Each row is a grid point at the kit's slews, with the side state that sets the written value. Values are in ps. The written value is the larger of the pass-fail value and the second criterion (push-out of the output edge, or a glitch bound where the output is held). The change from the fresh corner tt_025C_1v80 holds the move to the final state's operating point as well as the ageing. The unshifted column is the final state characterised without shifts, and the ageing column gives the aged value less that.

### recovery, RESET_B rising

The fresh report has no table `RESET_B recovery_rising rise_constraint`.

### removal, RESET_B rising

Second criterion: glitch.

| related slew (ns) | constrained slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 0.01 | 276.50 | 276.80 | 276.80 | 303.80 | 306.30 | 306.80 | 306.80 | +30.00 | +3.00 |
| 0.01 | 0.5 | 421.30 | 421.30 | 421.30 | 468.30 | 466.30 | 466.30 | 466.30 | +45.00 | -2.00 |
| 0.01 | 1.5 | 698.60 | 690.20 | 698.60 | 707.10 | 711.10 | 700.00 | 711.10 | +12.50 | +4.00 |
| 0.5 | 0.01 | 402.40 | 402.70 | 402.70 | 405.70 | 394.40 | 394.70 | 394.70 | -8.00 | -11.00 |
| 0.5 | 0.5 | 544.80 | 544.80 | 544.80 | 598.80 | 604.80 | 604.80 | 604.80 | +60.00 | +6.00 |
| 0.5 | 1.5 | 815.50 | 815.50 | 815.50 | 836.50 | 837.50 | 837.50 | 837.50 | +22.00 | +1.00 |
| 1.5 | 0.01 | 499.10 | 499.40 | 499.40 | 565.40 | 574.10 | 574.40 | 574.40 | +75.00 | +9.00 |
| 1.5 | 0.5 | 636.00 | 636.00 | 636.00 | 644.00 | 641.00 | 641.00 | 641.00 | +5.00 | -3.00 |
| 1.5 | 1.5 | 899.00 | 899.00 | 899.00 | 938.00 | 940.00 | 940.00 | 940.00 | +41.00 | +2.00 |

### pulse width, CLK high

Second criterion: push-out.

| related slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 151.50 | 160.90 | 160.90 | 196.40 | 189.90 | 200.40 | 200.40 | +39.50 | +4.00 |
| 0.5 | 833.30 | 833.30 | 833.30 | 833.30 | 833.30 | 833.30 | 833.30 | +0.00 | +0.00 |
| 1.5 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | +0.00 | +0.00 |

### pulse width, CLK low

The aged library leaves out `CLK min_pulse_width fall_constraint`, as the Left out section gives.

### pulse width, RESET_B low

Second criterion: push-out.

| related slew (ns) | fresh pass-fail | fresh second | fresh | unshifted | aged pass-fail | aged second | aged | change | ageing |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 305.00 | 310.40 | 310.40 | 365.90 | 366.20 | 372.00 | 372.00 | +61.60 | +6.10 |
| 0.5 | 840.00 | 840.00 | 840.00 | 848.00 | 851.20 | 845.00 | 851.20 | +11.20 | +3.20 |
| 1.5 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | 2500.00 | +0.00 | +0.00 |

### setup, D rising

The fresh report has no table `D setup_rising rise_constraint`.

### setup, D falling

The fresh report has no table `D setup_rising fall_constraint`.

### hold, D rising

The fresh report has no table `D hold_rising rise_constraint`.

### hold, D falling

The fresh report has no table `D hold_rising fall_constraint`.

## Delays

Values are in ps, at the first, middle and last index values of the fresh tables.

### cell_rise of Q from CLK (rising_edge)

| input slew (ns) | load (pF) | fresh | unshifted | aged | change | ageing |
|---|---|---|---|---|---|---|
| 0.01 | 0.0005 | 300.00 | 350.00 | 360.00 | +20.0 % | +2.9 % |
| 0.01 | 0.17 | 1600.00 | 1700.00 | 1760.00 | +10.0 % | +3.5 % |
| 1.5 | 0.0005 | 500.00 | 640.00 | 650.00 | +30.0 % | +1.6 % |
| 1.5 | 0.17 | 1800.00 | 2000.00 | 2070.00 | +15.0 % | +3.5 % |

### cell_fall of Q from CLK (rising_edge)

| input slew (ns) | load (pF) | fresh | unshifted | aged | change | ageing |
|---|---|---|---|---|---|---|
| 0.01 | 0.0005 | 350.00 | 410.00 | 420.00 | +20.0 % | +2.4 % |
| 0.01 | 0.17 | 950.00 | 1200.00 | 1235.00 | +30.0 % | +2.9 % |
| 1.5 | 0.0005 | 560.00 | 690.00 | 700.00 | +25.0 % | +1.4 % |
| 1.5 | 0.17 | 1160.00 | 1400.00 | 1450.00 | +25.0 % | +3.6 % |

### cell_fall of Q from RESET_B (clear)

| input slew (ns) | load (pF) | fresh | unshifted | aged | change | ageing |
|---|---|---|---|---|---|---|
| 0.01 | 0.0005 | 160.00 | n/a | 192.00 | +20.0 % | n/a |
| 0.01 | 0.17 | 770.00 | n/a | 924.00 | +20.0 % | n/a |
| 1.5 | 0.0005 | 690.00 | n/a | 724.50 | +5.0 % | n/a |
| 1.5 | 0.17 | 1350.00 | n/a | 1552.50 | +15.0 % | n/a |

## Summary

Changes of the written value, aged less fresh, over every grid point that both tables hold. The ageing is the aged value less the unshifted one.

| table | grid points | least change (ps) | median change (ps) | largest change (ps) | median ageing (ps) | largest ageing (ps) |
|---|---|---|---|---|---|---|
| recovery, RESET_B rising | left out of the fresh library | | | |
| removal, RESET_B rising | 9 | -8.00 | 30.00 | 75.00 | 2.00 | -11.00 |
| pulse width, CLK high | 4 | 0.00 | 10.00 | 39.50 | 0.00 | -6.00 |
| pulse width, CLK low | left out of the aged library | | | |
| pulse width, RESET_B low | 3 | 0.00 | 11.20 | 61.60 | 3.20 | 6.10 |
| setup, D rising | left out of the fresh library | | | |
| setup, D falling | left out of the fresh library | | | |
| hold, D rising | left out of the fresh library | | | |
| hold, D falling | left out of the fresh library | | | |

## Left out

These tables are left out of their libraries, as `signoff/pending` lists them for the libraries that CI writes.

| library | table | error |
|---|---|---|
| fresh | RESET_B recovery_rising rise_constraint | not characterised in this case |
| fresh | D setup_rising rise_constraint | not characterised in this case |
| fresh | D setup_rising fall_constraint | not characterised in this case |
| fresh | D hold_rising rise_constraint | not characterised in this case |
| fresh | D hold_rising fall_constraint | not characterised in this case |
| aged | RESET_B recovery_rising rise_constraint | not characterised in this case |
| aged | D setup_rising rise_constraint | not characterised in this case |
| aged | D setup_rising fall_constraint | not characterised in this case |
| aged | D hold_rising rise_constraint | not characterised in this case |
| aged | D hold_rising fall_constraint | not characterised in this case |
| aged | CLK min_pulse_width fall_constraint | a midpoint lies 3.40 ps from the table, over the 3.0 ps bound |
| unshifted | RESET_B recovery_rising rise_constraint | not characterised in this case |
| unshifted | D setup_rising rise_constraint | not characterised in this case |
| unshifted | D setup_rising fall_constraint | not characterised in this case |
| unshifted | D hold_rising rise_constraint | not characterised in this case |
| unshifted | D hold_rising fall_constraint | not characterised in this case |
| unshifted | RESET_B->Q clear | not characterised in this case |
