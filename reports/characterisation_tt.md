# dfrtp_1 at tt_025C_1v80

## Run

All figures below come from one run of `.ci/run` on a clean clone of commit 5c1885e, made with
`taskset -c 2,3 env -u HOME bash .ci/run` on 2026-12-19 from 23:43 to 00:22 UTC, on two cores of an
eight-core machine whose other cores ran other jobs. The Debian packages were already installed, so
the dependency step took no time; on a new machine it adds the time of `apt-get install`. The plain
figures come from `ebbage characterise --netlist plain`, the command of `make plain`, built from the
same commit, and a `signoff run` of `signoff/hd_seq.toml` with that library as its corner. The Liberty written by this run is committed as
`samples/ebbage_hd_seq__tt_025C_1v80.extracted.lib`, and the device check's output as
`reports/device_check.md`.

## Time on two cores

| step | end of step (s) |
|---|---|
| dependencies | 0 |
| build and 240 tests | 342 |
| device check | 351 |
| characterisation of the extracted dfrtp_1 | 2267 |
| signoff of the plain configuration | 2268 |
| signoff of the extracted configuration, with its two faults | 2335 |

The whole run took 2335 s, or 38.9 minutes, against the budget of 45.

| stage | transients | time (s) |
|---|---|---|
| capacitance | 3 | 5.5 |
| delay and transition | 1062 | 178.8 |
| constraints | 16331 | 1729.8 |

## Sign-off

| configuration | verdict | figure | value | bound |
|---|---|---|---|---|
| `hd_seq_rc` (extracted) | PASS | kit median of delays and slews | 3.91 % | 10 % |
| `hd_seq_rc` (extracted) | PASS | kit median of constraints | 9.33 % | 10 % |
| `hd_seq` (plain) | OPEN | kit median of delays and slews | 22.5 % | 25 % |
| `hd_seq` (plain) | OPEN | kit median of constraints | 29.8 % | 25 % |

The lock check had nothing to compare in the clone, which has no `shared/` beside it. The plain
dfrtp_1 misses its constraint median, so it is left out of the plain library, whose only corner is
dropped, and the plain configuration stays open on the rows of `signoff/pending`. Both planted faults
of the extracted configuration were caught.

## Tables of the extracted dfrtp_1

Delay tables start from the kit's seven slews and seven loads, and constraint tables from three
slews an axis. The worst midpoint is the checked midpoint furthest from the final table.

| table | grid | worst midpoint |
|---|---|---|
| CLK to Q, rising_edge | 7 x 7 | 7.4 ps on cell_rise (1.1 %) |
| RESET_B to Q, clear | 9 x 8 | 11.9 ps on cell_fall (1.5 %) |
| setup_rising, rise_constraint | 8 x 8 | 2.50 ps |
| setup_rising, fall_constraint | 8 x 8 | 2.00 ps |
| hold_rising, rise_constraint | 8 x 8 | 2.00 ps |
| hold_rising, fall_constraint | 8 x 8 | 2.50 ps |
| recovery_rising, rise_constraint | 8 x 6 | 3.000 ps, left out |
| removal_rising, rise_constraint | 8 x 8 | 2.62 ps |
| min_pulse_width CLK, rise_constraint | 10 | 1.00 ps |
| min_pulse_width CLK, fall_constraint | 12 | 1.00 ps |
| min_pulse_width RESET_B, fall_constraint | 12 | 1.10 ps |

The recovery table's worst midpoint lies 3.000 ps from the table, which in double precision is
9e-27 s over the 3 ps bound, so the table is left out of the Liberty and listed. Every two-axis
constraint table reached the cap of 8 points an axis. The clock-to-output delay that sized the
constraint windows was 0.575 ns, and the pin capacitances were 1.90 to 2.07 fF on CLK, 2.06 to
2.15 fF on D and 3.78 to 3.98 fF on RESET_B.

## Not built

Aged corners, the five other sequential cells, the combinational cells, ss and ff corners, the mission
scenario and shift assignment, the plug-in, the fits, the degraded SDF and path timing, the two SDF
faults and the error histograms are not built. Each stands in `signoff/pending`.
