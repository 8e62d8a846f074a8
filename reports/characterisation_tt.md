# dfrtp_1 at tt_025C_1v80

## Run

The times below come from one run of `.ci/run` on a clean clone of commit 12e82cb with a copy of
`shared/` beside it, made as `taskset -c 0,1 env -u HOME CI=true bash .ci/run` on two cores of an
eight-core machine on 2026-12-20, with the Debian packages already installed, so that the
dependency step took no time. For 39 minutes of it, from the fresh constraint stage into the aged
one, two other cores ran the unshifted characterisation of reports/aged_ten_year.md, and nothing
else ran. It exited 0, and both configurations ended SIGNOFF PASS.

The Liberty samples in `samples/` come from `make sample`, `make aged` and `make plain` with
`JOBS=6`, run under `taskset -c 2-7` from builds of the changes that became commit 12e82cb, with
its deck templates and measurement code. Its rules for batches and new instances came in while
that run went on. The CI run's `[[rebuilt]]` checks held the samples to its own libraries, and the
two runs wrote byte for byte the same three libraries.

The earlier figures are those of the quiet two-core CI run of commit 04fe602, which this report
gave before. Its method loaded the models for every session, saved every vector, and cut each
trial's window to the range that its search might reach.

## Time on two cores

| step | end of step (s) |
|---|---|
| dependencies | 1 |
| build and 395 tests | 552 |
| device check | 573 |
| characterisation of the extracted dfrtp_1 | 2255 |
| aged corner, with its duty cross-check | 4218 |
| characterisation of the plain dfrtp_1, delay arcs and pin capacitances | 4342 |
| left-out items against `signoff/pending`, and the plain goal pairing | 4343 |
| recovery and removal in OpenSTA | 4343 |
| signoff of the plain configuration | 4350 |
| signoff of the extracted configuration, with its two faults | 4463 |

The whole run took 4463 s, or 74.4 minutes,, against the budget of 45 minutes and the specification's ceiling of
60. The miss stands in `signoff/pending`. The build and the 395 tests took 552 s of it, where
the 329 tests of 04fe602 took 308 s with the build, since the new tests run ngspice on the
extracted cell for the kept instances, the trial windows and the fixed session deck.

## Cost of a transient

Each stage prints its transients, its model loads and the core time that these took, which is the
wall time of each instance summed, since each runs one thread.

| stage | transients | loads | loading (core-s) | core time (core-s) | share loading | time (s) |
|---|---|---|---|---|---|---|
| delay, extracted, fresh | 1062 | 2 | 19.7 | 354.8 | 5.6 % | 193.0 |
| capacitance, extracted, fresh | 3 | 0 | 0.0 | 0.4 | 0.0 % | 0.2 |
| constraint, extracted, fresh | 12,189 | 0 | 0.0 | 2882.7 | 0.0 % | 1486.3 |
| delay, extracted, aged | 1062 | 2 | 16.7 | 335.0 | 5.0 % | 173.5 |
| capacitance, extracted, aged | 3 | 0 | 0.0 | 0.4 | 0.0 % | 0.2 |
| constraint, extracted, aged | 11,791 | 0 | 0.0 | 3377.2 | 0.0 % | 1768.3 |
| delay, plain | 798 | 2 | 18.0 | 238.7 | 7.5 % | 123.7 |
| capacitance, plain | 3 | 0 | 0.0 | 0.3 | 0.0 % | 0.2 |

| figure | 04fe602 | 12e82cb | bound |
|---|---|---|---|
| constraint transients, fresh corner | 12,784 | 12,189 | 10,000 |
| core time of a constraint transient, loads included, fresh corner | 0.33 core-s | 0.237 core-s | 0.17 core-s |
| core time of a constraint transient, loads included, aged corner | | 0.286 core-s | 0.17 core-s |
| model loads in the fresh constraint stage | 56 | 0 | |
| wall time of the fresh constraint stage | 2085.1 s | 1486.3 s | |

The cost of a transient fell by 28 % at the fresh corner, from three changes. Each `tran` saves only the vectors
that its `meas` lines read. Each trial's window is sized to its own offset, and the layout no longer
keeps a whole constrained ramp of room on each side of the related edge, which at a constrained slew
of 1 ns was 1.67 ns of quiet time before the constrained edge and as much after the clock edge. The
first edge of every transient starts four time steps in rather than one gap in. On the three setup
checks of `tests/cases/setup_checks_session.sp`, the last of these cut the transients' time by 7 %
and moved no value. The models load once for each worker and not for each session. The bound of
0.17 core-s a transient is not met, and `signoff/pending` gives the measured figure.

At six jobs, in the runs that made the samples, the plain delay stage spent 12.3 % of its core time
loading, three loads of 9.6 s against 235.4 core-s, and the aged delay stage 7.9 %. A load took
about 5 s on a quiet core and 8 to 10 s with the other cores busy. The stage that starts the
instances is short, so a load is a large share of it where there are many workers.

## Constraint tables of the extracted dfrtp_1

Each grid point and midpoint check is one search of one point, and a table's transients are those
of all its searches.

| table | grid | transients | a grid point | a midpoint check | worst midpoint (ps) |
|---|---|---|---|---|---|
| setup_rising, rise_constraint | 8 x 8 | 1879 | 10.5 | 7.5 | 2.77 |
| setup_rising, fall_constraint | 8 x 8 | 1829 | 10.1 | 7.3 | 2.01 |
| hold_rising, rise_constraint | 8 x 8 | 1999 | 7.8 | 9.3 | 2.04 |
| hold_rising, fall_constraint | 8 x 8 | 1939 | 11.2 | 7.6 | 2.31 |
| recovery_rising, rise_constraint | 8 x 6 | 1485 | 11.7 | 7.8 | 2.96 |
| removal_rising, rise_constraint | 8 x 8 | 2040 | 4.0 | 11.0 | 2.41 |
| min_pulse_width CLK, rise_constraint | 10 | 133 | 3.6 | 6.1 | 1.10 |
| min_pulse_width CLK, fall_constraint | 11 | 165 | 4.7 | 6.3 | 1.44 |
| min_pulse_width RESET_B, fall_constraint | 12 | 720 | 2.0 | 7.8 | 1.13 |

Every two-axis table reached its cap of 8 points an axis, as before, and no table is left out of the
fresh library. The clock-to-output delay that sized the constraint windows was 0.575 ns.

## Moves of the committed samples

Each entry of the new samples was compared with the same entry of the samples of commit 5521384,
the earlier method's, on the same grids. Delays and slews moved by 0.01 ps at most.

| library | table | entries over 0.1 ps | largest move (ps) | at slews (ns) |
|---|---|---|---|---|
| fresh | hold_rising, rise_constraint | 16 of 64 | 0.57 | 0.01, 0.01 |
| fresh | min_pulse_width RESET_B, fall_constraint | 5 of 12 | 0.67 | 0.278 |
| aged | hold_rising, fall_constraint | 51 of 64 | 0.94 | 1.5, 1.5 |
| aged | hold_rising, rise_constraint | 17 of 64 | 0.46 | 0.01, 0.01 |
| aged | min_pulse_width RESET_B, fall_constraint | 7 of 12 | 0.87 | 0.316 |

Every other constraint entry of the three libraries moved by 0.05 ps at most, the second
criterion's resolution. The moves above come from the time between the step before the measured
edges and those edges, which a window of its own shortens. Hold of D and the RESET_B pulse both
follow that time without settling. In a probe made for this report on the extracted cell, the
RESET_B pulse at 0.278 ns with CLK and D at 1 went from 463.33 to 466.31 ps as the gap before it
grew from 0.575 to 3 ns. *Design review*, finding 29, gives hold of D on the plain cell. The earlier windows gave cold and warm searches of one
table different times, and the new ones give each point a time that follows its slews.

Pin capacitances moved by -0.12 to -0.37 %, because the charge is now the trapezoidal integral
of the pin's current as a vector, which gives the same in a kept instance as in a whole deck, where
ngspice's `meas ... integ` gave 0.25 % more than a trapezoid over the same points.

## Sign-off

| configuration | verdict | figure | value | bound |
|---|---|---|---|---|
| `hd_seq_rc` (extracted) | SIGNOFF PASS | kit median of delays and slews | 3.91 % | 10 % |
| `hd_seq_rc` (extracted) | | kit median of constraints | 9.76 % | 10 % |
| `hd_seq` (plain) | SIGNOFF PASS | kit median of delays and slews | 22.55 % | 25 % |

Both planted faults were caught. OpenSTA reported a recovery and a removal check at `f1/RESET_B`
of `tests/cases/reset_from_flop.v`.

The plain constraint median, measured by `make plain-constraints` built from commit e9735d2, is
29.80 % against the bound of 25 %, and its recovery table missed the 3 ps midpoint bound at
4.18 ps. The plain library therefore holds no constraint table. It was not measured again.
