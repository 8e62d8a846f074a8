# dfrtp_1 at tt_025C_1v80

## Run

The figures below come from one run of `.ci/run` on a clean clone of commit e2f0f8a with a copy of
`shared/` beside it, made as `HOME= taskset -c 0,1 bash .ci/run` on two cores of an eight-core
machine, with the Debian packages already installed, so that the dependency step took no time. The
other six cores were idle but for light editing. It exited 0, and both configurations ended
SIGNOFF PASS.

The Liberty samples in `samples/` come from `make sample`, `make aged` and `make plain` with four to
eight jobs, run from builds of the same sources. The CI run's `[[rebuilt]]` checks held the samples
to its own libraries byte for byte.

## Time on two cores

| step | end of step (s) |
|---|---|
| extraction with HOME unset | 1 |
| dependencies | 2 |
| build and 517 tests | 398 |
| device check | 407 |
| characterisation of the extracted dfrtp_1, with signoff's comparison and the kit step | 1295 |
| aged corner, every table, with its duty cross-check | 2326 |
| characterisation of the plain dfrtp_1, delay arcs and pin capacitances | 2383 |
| left-out items against `signoff/pending`, the goal pairings and the pulse-width lines | 2383 |
| recovery and removal in OpenSTA | 2383 |
| signoff of the plain configuration | 2386 |
| signoff of the extracted configuration, with its two faults | 2437 |

The whole run took 2437 s, or 40.6 minutes, within the budget of 45 and the specification's ceiling
of 60. The machine's speed varies a great deal between runs of the same work. A two-core run of
commit 6f4542d, which left the aged setup, hold, recovery and removal tables out, took 1507 s, while
one of commit 8343f4a, with the same tables left out and the same 11,986 fresh constraint
transients, took 3893 s, 64.9 minutes, and spent 3954.1 core-s on those transients against 1521.4
core-s here. The aged setup, hold, recovery and removal tables were left out of CI after that run
and are back since the run of 6f4542d showed room for them.

## Cost of a transient

Each stage prints its transients, its model loads and the core time that these took, which is the
wall time of each instance summed, since each runs one thread.

| stage | transients | loads | loading (core-s) | core time (core-s) | share loading | time (s) |
|---|---|---|---|---|---|---|
| delay, extracted, fresh | 1062 | 2 | 7.6 | 149.7 | 5.1 % | 80.0 |
| capacitance, extracted, fresh | 3 | 0 | 0.0 | 0.2 | 0.0 % | 0.1 |
| constraint, extracted, fresh | 11,986 | 0 | 0.0 | 1521.4 | 0.0 % | 798.9 |
| delay, extracted, aged | 1062 | 2 | 7.4 | 179.7 | 4.1 % | 93.6 |
| capacitance, extracted, aged | 3 | 0 | 0.0 | 0.2 | 0.0 % | 0.1 |
| constraint, extracted, aged | 11,279 | 0 | 0.0 | 1806.2 | 0.0 % | 925.9 |
| delay, plain | 798 | 2 | 6.5 | 108.2 | 6.0 % | 56.8 |
| capacitance, plain | 3 | 0 | 0.0 | 0.1 | 0.0 % | 0.1 |

The plain delay stage was run four more times, each from an empty cache, by `make plain` from a
build of commit de2c6b2, to measure the share of its core time spent on its three model loads.

| jobs | loading (core-s) | core time (core-s) | share loading |
|---|---|---|---|
| 4 | 11.1 | 126.1 | 8.8 % |
| 6 | 13.6 | 155.3 | 8.8 % |
| 6 | 12.1 | 130.4 | 9.3 % |
| 8 | 11.9 | 135.4 | 8.8 % |

Each share lies below the bound of 10 %. The eight-core CI run of the same commit gave 9.7 % for
the stage, and a run at six jobs from a build of commit 5b8de4d gave 10.1 %, so the margin is
small and follows the machine.

| figure | 8343f4a, two cores | de2c6b2, eight cores | e2f0f8a, two cores | bound |
|---|---|---|---|---|
| constraint transients, fresh corner | 11,986 | 11,986 | 11,986 | 10,000 |
| constraint transients, aged corner | 672, pulse widths only | 672, pulse widths only | 11,279 | 10,000 |
| core time of a constraint transient, loads included, fresh corner | 0.330 core-s | 0.206 core-s | 0.127 core-s | 0.17 core-s |
| core time of a constraint transient, loads included, aged corner | 0.306 core-s | 0.218 core-s | 0.160 core-s | 0.17 core-s |

Each corner takes more constraint transients than the bound of 10,000, because recovery is searched
at two histories, after a clock pulse in reset and from the operating point, as
reports/history_study.md chose. Its table took 4413 transients at the fresh corner and 4253 at the
aged one. The cost of a transient follows the machine's speed and the number of jobs more than the
method. It met the bound in the run of e2f0f8a and missed it in the other two. The transient count
and the cost stand in `signoff/pending`.

## Constraint tables of the extracted dfrtp_1

Each line midpoint and cell centre of a table's final grid, and of the grids before it, had a bound
test, and a test that did not hold was searched. The worst searched error is the largest distance
from the table of its time that a search found, which is what refinement mended. The remaining
error is the searched point furthest from the final table. A pulse-width table has line midpoints
only, and its searched errors include the onset of the ramp limit, which the first grid of three
slews misses by over 100 ps.

| table | grid | transients | line tests | searched | worst searched (ps) | centre tests | searched | worst searched (ps) | remaining (ps) |
|---|---|---|---|---|---|---|---|---|---|
| setup_rising, rise_constraint | 8 x 7 | 1524 | 130 | 30 | 24.05 | 72 | 11 | 12.56 | 2.46 |
| setup_rising, fall_constraint | 9 x 6 | 1492 | 124 | 26 | 16.76 | 70 | 13 | 12.58 | 2.82 |
| hold_rising, rise_constraint | 7 x 7 | 1247 | 110 | 32 | 16.96 | 60 | 10 | 8.48 | 2.19 |
| hold_rising, fall_constraint | 7 x 6 | 1193 | 95 | 25 | 16.84 | 50 | 7 | 6.83 | 2.28 |
| recovery_rising, rise_constraint | 10 x 8 | 4413 | 180 | 29 | 29.50 | 114 | 33 | 34.47 | 2.02 |
| removal_rising, rise_constraint | 8 x 9 | 1489 | 157 | 39 | 15.50 | 98 | 32 | 26.56 | 1.92 |
| min_pulse_width CLK, rise_constraint | 5 | 81 | 6 | 2 | 115.93 | | | | 0.00 |
| min_pulse_width CLK, fall_constraint | 6 | 99 | 8 | 3 | 120.81 | | | | 0.00 |
| min_pulse_width RESET_B, fall_constraint | 7 | 448 | 10 | 4 | 123.57 | | | | 0.00 |

Every table met its checks. The clock-to-output delay that sized the constraint windows was
0.575 ns. These tables are in `samples/ebbage_hd_seq__tt_025C_1v80.extracted.whole.lib`, the whole
library that signoff compared with the kit and simulated again in `make sample`, whose liberty,
reference and arcs checks passed.

At the aged corner every table met its checks. The aged tables start from the fresh values on the
fresh grid, so few bound tests failed and refinement added few lines.

| table | grid | transients | line tests | searched | centre tests | searched | worst searched (ps) | remaining (ps) |
|---|---|---|---|---|---|---|---|---|
| setup_rising, rise_constraint | 9 x 7 | 1462 | 117 | 1 | 54 | 0 | 3.03 | 0.00 |
| setup_rising, fall_constraint | 9 x 7 | 1460 | 119 | 5 | 56 | 0 | 3.28 | 0.00 |
| hold_rising, rise_constraint | 7 x 7 | 1003 | 84 | 0 | 36 | 0 | 0.00 | 0.00 |
| hold_rising, fall_constraint | 7 x 7 | 1131 | 91 | 1 | 42 | 0 | 3.03 | 0.00 |
| recovery_rising, rise_constraint | 10 x 9 | 4253 | 168 | 0 | 81 | 3 | 3.81 | 1.63 |
| removal_rising, rise_constraint | 8 x 9 | 1298 | 127 | 0 | 56 | 0 | 0.00 | 0.00 |
| min_pulse_width CLK, rise_constraint | 6 | 94 | 6 | 1 | | | 35.92 | 0.00 |
| min_pulse_width CLK, fall_constraint | 7 | 108 | 7 | 1 | | | 19.66 | 0.00 |
| min_pulse_width RESET_B, fall_constraint | 8 | 470 | 8 | 1 | | | 33.16 | 0.00 |

These tables are in `samples/ebbage_hd_seq__ten_year_tt_125C_1v62.extracted.lib`, and signoff's
liberty and arcs checks of `signoff/hd_seq_rc.toml` passed on them.

## Kit median and the written library

The median of dfrtp_1's constraint entries against the kit's tables, from signoff's reference CSV
of the whole library, is 10.45 % over 371 entries, against the bound of 10 %. The fresh extracted
library therefore holds the cell's delay arcs and pin capacitances and no constraint table, and its
comment and `signoff/pending` say so. The medians of the tables, from the same CSV, are as follows.
The CSV of this run is byte for byte `tests/fixtures/signoff_reference_dfrtp_1_tt_025C_1v80.csv`.

| table | entries | median (%) | own less kit (ps) | entries above the kit's |
|---|---|---|---|---|
| setup_rising, rise_constraint | 56 | 23.34 | −4.0 to +58.7 | 50 |
| setup_rising, fall_constraint | 54 | 9.59 | −3.5 to +70.4 | 52 |
| hold_rising, rise_constraint | 49 | 20.27 | −49.8 to +14.1 | 13 |
| hold_rising, fall_constraint | 42 | 6.56 | −36.8 to +25.3 | 22 |
| recovery_rising, rise_constraint | 80 | 16.83 | +17.9 to +95.3 | 80 |
| removal_rising, rise_constraint | 72 | 2.99 | −53.5 to +28.5 | 32 |
| min_pulse_width CLK, rise_constraint | 5 | 4.21 | −110.7 to +6.5 | 2 |
| min_pulse_width CLK, fall_constraint | 6 | 14.27 | −130.4 to 0.0 | 1 |
| min_pulse_width RESET_B, fall_constraint | 7 | 12.62 | −70.0 to +125.5 | 5 |

Recovery lies above the kit's at every entry, by 18 to 95 ps, since it is taken at its worst
history, and without it the cell's median would be 7.73 %. Commit 9a62149, whose recovery started
from RESET_B low at the operating point, gave 9.07 %.

## Sign-off

| configuration | verdict | figure | value | bound |
|---|---|---|---|---|
| `hd_seq_rc` (extracted) | SIGNOFF PASS | kit median of delays and slews | 3.91 % | 10 % |
| `hd_seq` (plain) | SIGNOFF PASS | kit median of delays and slews | 22.55 % | 25 % |

Both planted faults were caught. OpenSTA reported a recovery and a removal check at `f1/RESET_B`
of `tests/cases/reset_from_flop.v` on the whole fresh library.

The plain constraint median, measured by `make plain-constraints` with six jobs from a build of
commit de2c6b2, is 28.225 % against the bound of 25 %, over every table but recovery. Its recovery
table, searched at both histories in 4489 transients, missed the 3 ps bound at 3.06 ps with both
axes at their caps and was left out. The plain library therefore holds no constraint table.
