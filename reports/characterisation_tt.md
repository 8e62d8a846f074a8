# dfrtp_1 at tt_025C_1v80

## Run

The figures below come from one run of `.ci/run` on a clean clone of commit 9a62149 with a copy of
`shared/` beside it, made as `taskset -c 0,1 env -u HOME CI=true bash .ci/run` on two cores of an
eight-core machine on 2026-12-21, with the Debian packages already installed, so that the
dependency step took no time. For much of it the other six cores ran a history study and a
characterisation of later work. It exited 0, and both configurations ended SIGNOFF PASS.

The Liberty samples in `samples/` come from `make sample`, `make aged` and `make plain` with eight
jobs, run from a build of commit 9a62149. The CI run's `[[rebuilt]]` checks held the samples to its
own libraries byte for byte.

## Time on two cores

| step | end of step (s) |
|---|---|
| dependencies | 1 |
| build and 417 tests | 625 |
| device check | 643 |
| characterisation of the extracted dfrtp_1 | 1989 |
| aged corner, with its duty cross-check, setup and hold left out | 2614 |
| characterisation of the plain dfrtp_1, delay arcs and pin capacitances | 2744 |
| left-out items against `signoff/pending`, the plain goal pairing and the pulse-width lines | 2745 |
| recovery and removal in OpenSTA | 2745 |
| signoff of the plain configuration | 2753 |
| signoff of the extracted configuration, with its two faults | 2885 |

The whole run took 2886 s, or 48.1 minutes, within the specification's ceiling of 60 minutes and
over the budget of 45. The miss of the budget stands in `signoff/pending`. The aged corner leaves
out its setup and hold tables, as `make aged` does by default. Characterised outside CI by `make
aged AGED_LEFT_OUT=` from the same build on eight cores, those four tables met every centre and
line check, with 5,053 constraint transients of the corner's 8,797.

## Cost of a transient

Each stage prints its transients, its model loads and the core time that these took, which is the
wall time of each instance summed, since each runs one thread.

| stage | transients | loads | loading (core-s) | core time (core-s) | share loading | time (s) |
|---|---|---|---|---|---|---|
| delay, extracted, fresh | 1062 | 2 | 13.3 | 292.2 | 4.5 % | 154.7 |
| capacitance, extracted, fresh | 3 | 0 | 0.0 | 0.3 | 0.0 % | 0.2 |
| constraint, extracted, fresh | 9570 | 0 | 0.0 | 2298.9 | 0.0 % | 1188.4 |
| delay, extracted, aged | 1062 | 2 | 13.5 | 303.5 | 4.5 % | 160.8 |
| capacitance, extracted, aged | 3 | 0 | 0.0 | 0.4 | 0.0 % | 0.3 |
| constraint, extracted, aged | 3744 | 0 | 0.0 | 859.5 | 0.0 % | 443.9 |
| delay, plain | 798 | 2 | 16.9 | 250.2 | 6.7 % | 129.5 |
| capacitance, plain | 3 | 0 | 0.0 | 0.4 | 0.0 % | 0.2 |

| figure | 12e82cb | 9a62149 | bound |
|---|---|---|---|
| constraint transients, fresh corner | 12,189 | 9570 | 10,000 |
| core time of a constraint transient, loads included, fresh corner | 0.237 core-s | 0.240 core-s | 0.17 core-s |
| core time of a constraint transient, loads included, aged corner in CI | 0.286 core-s | 0.230 core-s | 0.17 core-s |
| wall time of the fresh constraint stage | 1486.3 s | 1188.4 s | |

The fresh constraint stage meets its bound of 10,000 transients with every cell centre checked. The
cost of a transient is about what it was. The aged figure is not comparable with the earlier one,
since the CI run now leaves out the aged setup and hold tables. The bound of 0.17 core-s a
transient is not met, and `signoff/pending` gives the measured figure.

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
| setup_rising, fall_constraint | 9 x 6 | 1460 | 124 | 26 | 16.70 | 70 | 13 | 12.48 | 2.81 |
| hold_rising, rise_constraint | 7 x 7 | 1247 | 110 | 32 | 16.95 | 60 | 10 | 8.48 | 2.19 |
| hold_rising, fall_constraint | 7 x 6 | 1193 | 95 | 25 | 16.84 | 50 | 7 | 6.83 | 2.28 |
| recovery_rising, rise_constraint | 10 x 7 | 1912 | 158 | 18 | 29.50 | 98 | 26 | 26.87 | 1.60 |
| removal_rising, rise_constraint | 9 x 9 | 1608 | 183 | 39 | 15.53 | 112 | 32 | 26.25 | 1.42 |
| min_pulse_width CLK, rise_constraint | 5 | 81 | 6 | 2 | 115.93 | | | | 0.00 |
| min_pulse_width CLK, fall_constraint | 6 | 99 | 8 | 3 | 120.81 | | | | 0.00 |
| min_pulse_width RESET_B, fall_constraint | 7 | 446 | 10 | 4 | 127.13 | | | | 0.00 |

A bound test took 3.0 transients, 2.0 for removal, whose held output runs no reference, and 2.7 to
2.8 for a pulse, where the narrowest pulse passes with no upper trial. A searched check took 6.9 to
7.5 transients, 10.1 for removal's glitch search. The onset of the ramp limit of each pulse table
took 10 bisection steps. Every table met its checks, and no pulse-width table gained a line between
0.5 and 1.5 ns. The clock-to-output delay that sized the constraint windows was 0.575 ns.

At the aged corner, every table of the CI run met its checks on the fresh corner's grid, with no
search needed outside the pulse-width tables, where each found the onset of its ramp limit.

## Moves of the committed samples

At the grid points that the new samples share with those of commit 5702e96, every constraint entry
of the fresh and aged libraries moved by 0.08 ps at most, within the second criterion's resolution
of 0.05 ps either way. Ramp-limited pulse widths are now 3 fs wider than `s / 0.6`, as the
narrowest pulse is. The grids themselves changed: refinement now follows the worst failing line
midpoint or cell centre of each axis, and a pulse-width table takes a line at the onset of its ramp
limit, so the pulse-width tables have 5 to 8 points where they had 10 to 12.

## Sign-off

| configuration | verdict | figure | value | bound |
|---|---|---|---|---|
| `hd_seq_rc` (extracted) | SIGNOFF PASS | kit median of delays and slews | 3.91 % | 10 % |
| `hd_seq_rc` (extracted) | | kit median of constraints | 9.07 % | 10 % |
| `hd_seq` (plain) | SIGNOFF PASS | kit median of delays and slews | 22.55 % | 25 % |

Both planted faults were caught. OpenSTA reported a recovery and a removal check at `f1/RESET_B`
of `tests/cases/reset_from_flop.v`.

The plain constraint median, measured by `make plain-constraints` built from commit e9735d2, is
29.80 % against the bound of 25 %, and its recovery table missed the 3 ps midpoint bound at
4.18 ps. The plain library therefore holds no constraint table. It was not measured again.
