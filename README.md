# Ebbage

Ebbage characterises the timing of sky130_fd_sc_hd sequential cells for ageing studies. It simulates
each cell in ngspice 45 with the kit's own device models, searches its clock-to-output delays, setup,
hold, recovery, removal and pulse width, and writes them as Liberty that OpenSTA and Yosys read. An
aged corner gives every transistor a threshold shift from a mission scenario, through a source in
series with its gate, and is characterised the same way on the degraded netlist. dfrtp_1 is built at
the fresh tt corner and at the final state of the ten-year scenario in `scenarios/`, and
`signoff/pending` lists every other cell, corner and check that is not built yet. The method is set
out in doc/characterisation.rst, the ageing of a cell in doc/ageing.rst, the scenario format in
doc/scenario.rst, and the review of the design, with the test or run that covers each finding, in
doc/design_review.rst.

## Set-up

Two commands set up a machine with the kit in `$PDK_ROOT`. Both run as root, since the first
installs Debian packages.

| command | what it does |
|---|---|
| `make` | installs the packages, builds `ebbage`, extracts dfrtp_1 with `signoff extract`, characterises it at tt_025C_1v80 on the extracted netlist, and leaves out the constraint tables of a cell whose constraint median lies more than 10 % from the kit's |
| `make test` | builds and runs the unit and integration tests through ctest |

The checkout needs a copy of `shared/` beside it, as `../shared`. The limits files in `signoff/` are
locked copies, and signoff's lock check compares them with those under `../shared/lock/`.

The characterisation needs a HOME that can be written. Magic crashes inside `signoff extract`
without one, and ccache and ngspice keep files there. Where the shell gives no HOME, or one that
cannot be written, the Makefile sets it to `build/home`, as `.ci/run` does, so `make` also runs
under `env -u HOME`. A command run by hand, such as `signoff extract` or `ebbage characterise`,
takes HOME from the shell and needs one set there.

Further targets serve the rest of the flow, and `bash .ci/run` does what CI does. The CI time on
two cores is given in reports/characterisation_tt.md with the run that measured it.

| command | what it does |
|---|---|
| `make aged` | characterises the final state of `scenarios/ten_year.xml` on the degraded extracted netlist, from the fresh sample's grids and values, every table as CI does; `AGED_LEFT_OUT` names constraint kinds to leave out, such as `setup_rising hold_rising` |
| `make extract` | extracts the cells of `SAMPLE_CELLS` into `build/extracted/` with `signoff extract`, and puts the earlier netlists back when the extraction fails |
| `make aged-report RUN=...` | prints the fresh and aged values side by side in Markdown on standard output, as in reports/aged_ten_year.md, from the runs of `make sample` and `make aged`, and names the target that writes any input that is missing |
| `make plain` | characterises the plain netlist's delay arcs and pin capacitances, leaving its constraint tables out as a class |
| `make plain-constraints` | characterises every plain table into `build/plain-constraints/` and signs it off against the plain constraint goal of 25 %, outside CI |
| `make devices` | the device check of the gate-offset source |
| `make sta-checks` | has OpenSTA read the whole fresh extracted Liberty in `build/kit/` with `tests/cases/reset_from_flop.v`, and fails unless it reports both a recovery and a removal check at `f1/RESET_B` |
| `make lists` | after `make sample`, `make aged` and `make plain`, fails when a report leaves out an item that `signoff/pending` does not list, or when a library and its configuration do not pair their constraint tables and goal |
| `make history-study RUN=...` | searches every history of `cells/studies/CELL.history.toml` and prints them side by side in Markdown, as in reports/history_study.md |
| `make pulse-lines` | fails when a pulse-width table gained a grid line between two of its starting slews that are both ramp-limited, where the table is exact |
| `make signoff` | `signoff run` on both configurations |

## Sign-off

The project needs the `signoff` command, which simulates the written Liberty again and holds it to
the kit's tables and to the limits in `signoff/`. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one
list of unmet figures and unbuilt parts, which CI prints.

| configuration | netlist | limits |
|---|---|---|
| `signoff/hd_seq.toml` | the kit's plain subcircuit | `signoff/hd_seq.limits.toml` |
| `signoff/hd_seq_rc.toml` | `signoff extract` of the kit's layout, capacitance only, and at the aged corner the same netlist degraded | `signoff/hd_seq_rc.limits.toml` |

`signoff/hd_seq_rc_kit.toml` names the whole fresh extracted library in `build/kit/`, before
anything is left out of it. `make sample` runs its reference check, whose CSV decides which cells
keep their constraint tables, and its liberty and arcs checks, which simulate every table of it
again. It is not a sign-off, and its run ends SIGNOFF PARTIAL.

The limits files are locked copies and are not edited here. Each configuration holds its committed
Liberty sample in `samples/` to the library that the run has just written, through `[[rebuilt]]`.

The plain library holds the delay arcs and pin capacitances of dfrtp_1, and no constraint table.
The kit's plain subcircuit has no wiring capacitance and no junction geometry, so its internal
nodes switch about 40 % faster than the extracted cell's, and its constraints lie further from the
kit's tables than the specification's 25 % at the median. `signoff/pending` gives the measured
median and the run that made it. Its delays and slews meet their bound, so the plain corner is
signed off on them. The plain configuration carries a goal on its constraint median exactly when
the plain library holds a constraint table, and `make lists` fails CI otherwise.

The fresh extracted library holds no constraint table either. dfrtp_1, characterised at its worst
history, has a constraint median further than 10 % from the kit's, so `make sample` leaves its
constraint tables out of that library, and `signoff/pending` gives the median. The aged library
keeps them, since the kit has no aged corner to compare with. Each configuration carries its goal
on the constraint median exactly when its fresh library holds a constraint table.

## Characterising a cell

    build/release/ebbage characterise --cell sky130_fd_sc_hd__dfrtp_1 --netlist extracted --corner tt_025C_1v80

A cell needs a template in `cells/`. The extracted netlist must exist first, from
`signoff extract signoff/hd_seq_rc.toml CELL` or `make extract SAMPLE_CELLS=CELL`. Signoff deletes
a cell's netlist before it extracts the cell again, so `make extract` keeps a copy of each earlier
netlist in `build/extracted.kept/` and puts it back byte for byte when the extraction fails. Each
stage prints its transient count, its model loads and their share of the stage's core time, and its
time.

| output | where |
|---|---|
| Liberty | `build/lib/STYLE/CORNER/ebbage_hd_seq__CORNER.lib` |
| report of every table, point, criterion and stage | `build/reports/STYLE/CORNER/CELL.json` |
| session decks and logs, and those of failed points | `build/runs/STYLE/CORNER/` |
| result cache | `build/cache/` |

Each worker keeps one ngspice instance with the models loaded and sources batch after batch into
it. The last batch of each worker is also written out whole as `build/runs/.../wN/session.sp`, and a
failed point's batch under `build/runs/.../failed/KEY/`, and each runs by hand with
`ngspice -b session.sp` from its folder.

## Ageing a cell

    make sample
    build/release/ebbage characterise --cell sky130_fd_sc_hd__dfrtp_1 --netlist extracted --scenario scenarios/ten_year.xml

The scenario gives the mission's phases, each pin's signal probability and transitions in each
system state, the final worst-case state and the source of the shifts, either shifts given as is or
a plug-in that computes them by a law the user states. The command traces each gate net to the pin
that drives it, works out each transistor's stress duty over the mission, takes its shift from the
source, writes the degraded netlist to `build/netlists/extracted/CORNER/CELL.sp` and characterises it at the
final state's process, temperature and supply, starting from the fresh corner's grids and values in
`build/reports/extracted/tt_025C_1v80/`. The corner is named after the scenario and the final state,
as `ten_year_tt_125C_1v62`.

| output | where |
|---|---|
| Liberty corner, whose comment names the shift source and any extrapolated temperature | `build/lib/extracted/CORNER/ebbage_hd_seq__CORNER.lib` |
| report, with every device's kit name, model, gate signal, duty and shift | `build/reports/extracted/CORNER/CELL.json` |
| the same shift table in Markdown | `build/reports/extracted/CORNER/CELL.shifts.md` |
| degraded netlist, which signoff simulates for the corner | `build/netlists/extracted/CORNER/CELL.sp` |

`signoff/hd_seq_rc.toml` signs off the aged corner with `unlike_kit`, since no kit table describes
it. doc/ageing.rst gives the method and the plug-in interface.

## Gate-offset sources and the device check

An aged netlist carries a voltage source `vsh_NAME` in series with the gate of each transistor, named
by the transistor's kit name on both netlist styles. A shift ΔV > 0 raises the threshold magnitude
of either class: an NMOS gate sees the gate voltage less ΔV, a PMOS gate the gate voltage plus ΔV.
Within a session a shift is set with `alter @v.xcell.vsh_X7[dc]=0.025`.

    build/release/ebbage devices --cell sky130_fd_sc_hd__dfrtp_1

sweeps Id-Vgs of nfet_01v8, special_nfet_01v8, pfet_01v8 and pfet_01v8_hvt at every width that the
cells use and L = 0.15 µm, at |Vds| of 0.05 V and 1.8 V, at −40, 25, 125 and 150 °C, through the same
series source with offsets of 0, 25, 50 and 100 mV. It prints one row per model, width, |Vds| and
temperature with the constant-current threshold (|Id| = 100 nA · W/L) at each offset and the worst
error, marks 150 °C as extrapolated, and exits non-zero unless every offset moves the threshold by
itself within 2 mV. The sweeps and `report.md` go to `build/devices/`. CI runs it as `make devices`.

Two planted faults, patches under `tests/faults/` that signoff applies to a copy, show that these
checks catch a wrong class and a wrong sign on value.

| fault | caught by |
|---|---|
| `shift_on_nmos`: a PMOS shift lands on the NMOS devices | `Aged.ShiftSlowsTheOutputEdgeOfItsClass`, through `make sense` |
| `offset_sign`: every gate-offset source is turned round | the device check, through `make devices` |

## Layout

| folder | contents |
|---|---|
| `src/` | the netlist reader, session runner, measurements, Liberty writer and the command |
| `decks/` | deck templates: the head of a session and the control text of each kind of point |
| `cells/` | cell templates |
| `scenarios/` | mission scenarios, in the format of doc/scenario.rst |
| `scripts/report/` | the generator of the aged report |
| `scripts/check/` | checks of a run's reports that CI makes |
| `signoff/` | sign-off configurations, locked limits and `pending` |
| `tests/` | GoogleTest sources, `cases/` written here and `fixtures/` taken from the kit and from `signoff extract` |
| `doc/` | reference manual and design review |
| `reports/` | short reports, each naming the run that made it |
| `scripts/sta/` | Tcl for OpenSTA |
| `samples/` | the Liberty that `ebbage characterise` writes for each netlist style and corner, and as `*.whole.lib` the whole fresh library before the kit step leaves anything out, from the runs that reports/characterisation_tt.md and reports/aged_ten_year.md name |
