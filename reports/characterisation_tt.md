# dfrtp_1 at tt_025C_1v80

## Run

The figures below come from two runs of `.ci/run` on clean clones with a copy of `shared/` beside
them, each made as `taskset -c 0,1 env -u HOME CI=true bash .ci/run` on two cores of an eight-core
machine on 2026-12-20, with the Debian packages already installed, so that the dependency step took
no time.

| run | commit | machine | whole run |
|---|---|---|---|
| first | e9735d2 | the other six cores ran two more characterisations for most of the run | 2926 s |
| second | 04fe602 | nothing else ran | 2966 s |

Both ran the same decks and measurement code and gave the same transient counts, tables and
Liberty, as did a run of 04fe602 on all eight cores. The Liberty files that the first run wrote are
committed as `samples/ebbage_hd_seq__tt_025C_1v80.extracted.lib` and
`samples/ebbage_hd_seq__tt_025C_1v80.plain.lib`, and the second run's `[[rebuilt]]` checks held them
to its own libraries.

The earlier method is that of commit fb8d22a, which bisected both criteria to 0.5 ps. Its figures
come from `ebbage characterise --netlist extracted --jobs 6` built from that commit, on the same
machine and extraction. It ran 16,331 constraint transients, the same count as the CI run of that
commit.

## Time on two cores

These are the times of the second run.

| step | end of step (s) |
|---|---|
| dependencies | 0 |
| build and 329 tests | 308 |
| device check | 321 |
| characterisation of the extracted dfrtp_1 | 2677 |
| characterisation of the plain dfrtp_1, delay arcs and pin capacitances | 2877 |
| left-out items against `signoff/pending`, and the plain goal pairing | 2877 |
| recovery and removal in OpenSTA | 2877 |
| signoff of the plain configuration | 2883 |
| signoff of the extracted configuration, with its two faults | 2965 |

The whole run took 2966 s, or 49.4 minutes, against the budget of 45 minutes. The specification's
ceiling is 60 minutes. The miss stands in `signoff/pending`.

| stage | netlist | transients | time (s) |
|---|---|---|---|
| capacitance | extracted | 3 | 6.3 |
| delay and transition | extracted | 1062 | 262.8 |
| constraints | extracted | 12,784 | 2085.1 |
| capacitance | plain | 3 | 6.7 |
| delay and transition | plain | 798 | 193.2 |

The constraint stage ran 12,784 transients against the bound of 12,000, and 16,331 with the earlier
method. The miss stands in `signoff/pending`.

## Constraint tables of the extracted dfrtp_1

Each grid point and midpoint check is one search of one point. A table's transients are those of
all its searches, including the cold retries of warm searches. The grid point and midpoint columns
give the transients of one search on average, with the earlier method first.

| table | grid | transients | a grid point | a midpoint check | worst midpoint (ps) |
|---|---|---|---|---|---|
| setup_rising, rise_constraint | 8 x 8 | 2692, now 2067 | 18.9, now 10.6 | 9.1, now 8.6 | 2.50, now 2.77 |
| setup_rising, fall_constraint | 8 x 8 | 2681, now 1946 | 18.7, now 10.1 | 9.2, now 8.0 | 2.00, now 1.98 |
| hold_rising, rise_constraint | 8 x 8 | 2636, now 2053 | 18.0, now 7.9 | 9.2, now 9.6 | 2.00, now 2.07 |
| hold_rising, fall_constraint | 8 x 8 | 2717, now 2065 | 19.4, now 11.6 | 9.1, now 8.2 | 2.50, now 2.33 |
| recovery_rising, rise_constraint | 8 x 6 | 2195, now 1570 | 23.3, now 11.9 | 9.1, now 8.5 | 3.00 (left out), now 2.97 |
| removal_rising, rise_constraint | 8 x 8 | 2670, now 2040 | 17.9, now 4.0 | 9.4, now 11.0 | 2.62, now 2.41 |
| min_pulse_width CLK, rise_constraint | 10 | 157, now 133 | 7.8, now 3.7 | 4.9, now 6.0 | 1.00, now 1.07 |
| min_pulse_width CLK, fall_constraint | 12, now 11 | 267, now 179 | 11.4, now 4.5 | 6.5, now 7.2 | 1.00, now 1.44 |
| min_pulse_width RESET_B, fall_constraint | 12 | 316, now 731 | 13.0, now 2.0 | 8.0, now 7.9 | 1.10, now 1.09 |

The earlier method bisected both criteria to 0.5 ps and searched a checked midpoint again when it
joined the grid. The second criterion is now solved to a bracket of 0.05 ps, and every search's
final bracket lies within it (0.050 ps at the widest). A checked midpoint that joins the grid keeps
its value and its check's trials and reference, so it needs only the pass-fail search, which often
needs no trial at all. Removal's midpoint checks take more transients than before, because a held
output's glitch bound is bisected ten times finer. The RESET_B pulse table is now measured in four
side states, CLK and D each at 0 and 1, where the earlier method measured one, so it takes more
transients.

Every two-axis table reached its cap of 8 points an axis, as before. At every midpoint of its final
grid, each constraint table lies within 3 ps of the searched value, and recovery_rising is in the
library again, at 2.97 ps. The clock-to-output delay that sized the constraint windows was 0.575 ns.

## Sign-off

| configuration | verdict | figure | value | bound |
|---|---|---|---|---|
| `hd_seq_rc` (extracted) | SIGNOFF PASS | kit median of delays and slews | 3.91 % | 10 % |
| `hd_seq_rc` (extracted) | | kit median of constraints | 9.76 % | 10 % |
| `hd_seq` (plain) | SIGNOFF PASS | kit median of delays and slews | 22.55 % | 25 % |

Both configurations were signed off in the second run, with both planted faults caught. The first
run failed only its `[[rebuilt]]` checks, because the samples were still those of the earlier
method. OpenSTA reported a recovery and a removal check at `f1/RESET_B` of
`tests/cases/reset_from_flop.v` in both runs.

The plain constraint median, measured by `make plain-constraints` built from the same commit, is
29.80 % against the bound of 25 %, and its recovery table misses the 3 ps midpoint bound at 4.18 ps.
The plain library therefore holds no constraint table.
