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

The fresh library leaves out every constraint table of the cell, as the Left out section gives, so no constraint table is compared.

## Delays

Values are in ps, at the first, middle and last index values of the fresh tables.

### cell_rise of Q from CLK (rising_edge)

| input slew (ns) | load (pF) | fresh | aged | change |
|---|---|---|---|---|
| 0.01 | 0.0005 | 300.00 | 360.00 | +20.0 % |
| 0.01 | 0.17 | 1600.00 | 1760.00 | +10.0 % |
| 1.5 | 0.0005 | 500.00 | 650.00 | +30.0 % |
| 1.5 | 0.17 | 1800.00 | 2070.00 | +15.0 % |

### cell_fall of Q from CLK (rising_edge)

| input slew (ns) | load (pF) | fresh | aged | change |
|---|---|---|---|---|
| 0.01 | 0.0005 | 350.00 | 420.00 | +20.0 % |
| 0.01 | 0.17 | 950.00 | 1235.00 | +30.0 % |
| 1.5 | 0.0005 | 560.00 | 700.00 | +25.0 % |
| 1.5 | 0.17 | 1160.00 | 1450.00 | +25.0 % |

### cell_fall of Q from RESET_B (clear)

The fresh library leaves out the arc RESET_B->Q clear, as the Left out section gives.

## Summary

Changes of the written value, aged less fresh, over every grid point that both tables hold.

| table | grid points | least change (ps) | median change (ps) | largest change (ps) |
|---|---|---|---|---|
| recovery, RESET_B rising | left out of the fresh library | | | |
| removal, RESET_B rising | left out of the fresh library | | | |
| pulse width, CLK high | left out of the fresh library | | | |
| pulse width, CLK low | left out of the fresh library | | | |
| pulse width, RESET_B low | left out of the fresh library | | | |
| setup, D rising | left out of the fresh library | | | |
| setup, D falling | left out of the fresh library | | | |
| hold, D rising | left out of the fresh library | | | |
| hold, D falling | left out of the fresh library | | | |

## Left out

These tables are left out of their libraries, as `signoff/pending` lists them for the libraries that CI writes.

| library | table | error |
|---|---|---|
| fresh | all | its constraint median lies 10.45 % from the kit's over 371 entries, against the bound of 10 % |
| fresh | RESET_B->Q clear | not characterised in this case |
| aged | RESET_B recovery_rising rise_constraint | not characterised in this case |
| aged | D setup_rising rise_constraint | not characterised in this case |
| aged | D setup_rising fall_constraint | not characterised in this case |
| aged | D hold_rising rise_constraint | not characterised in this case |
| aged | D hold_rising fall_constraint | not characterised in this case |
| aged | CLK min_pulse_width fall_constraint | a midpoint lies 3.40 ps from the table, over the 3.0 ps bound |
