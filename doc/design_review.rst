Design review
=============

*Design review of the architecture* lists twelve findings against *Ebbage architecture*, each
with the fix made to the plan, and asks for a test or run in this repository that covers it. This
document gives that test or run for each finding, or says which part of Ebbage will build it.
A later review of the plan found four more cases, given in the second table. A review of the
changed measurements gave five more findings, numbered 13 to 17, in the third table, and a review
of the constraint searches as built gave five, in the fourth. A review of the shift assignment and
the aged corner as built gave six, in the fifth. Findings 24 to 28 of the review of centre checks
and cost are in the sixth table, and a review of the kept instances and trial windows gave four
more, in the seventh. Findings 38 to 41 of the review of the cell's worst history are in the
eighth table. A review of the worst histories as built gave five, in the ninth, and a review of
the centre checks as built gave five, in the tenth. The last
section records the changes made to the architecture since the plan, for the same review as the
plan.

Tests are GoogleTest cases named ``Suite.Case``, in ``tests/NAME_test.cpp`` and run by ctest. A
characterisation report is the JSON report that ``ebbage characterise`` writes for each cell, as
described in *Characterisation*, section "Running ebbage characterise". Parts that are not built yet
stand in ``signoff/pending`` under their ``ebbage:`` rows.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Magic renumbers devices, so a shift or coefficient given for ``X7`` of dfrtp_1 would land on
       another transistor, of another class, in the extracted netlist.
     - high
     - Devices are named by their kit names everywhere. An extracted device is mapped to its kit
       device by model, W, L, gate net and drain-source pair with ``#`` removed, and a map that is
       not one to one is an error. A coefficient table records the hash of its netlist.
     - ``MapToKit.Dfrtp1X7InBothStyles``, ``MapToKit.IndistinguishableDevicesRefused``,
       ``MapToKit.ExtractedDeviceWithoutKitMatchRefused`` and
       ``MapToKit.TwoExtractedOnOneKitDeviceRefused`` in ``tests/netlist_test.cpp``.
       ``ebbage characterise --netlist extracted`` maps every extracted device to its kit device
       before it simulates and stops unless the map is one to one. Each characterisation report
       records the netlist hash. Coefficient tables with the hash are not built yet (fits).
   * - 2
     - At the failing end of a search the output never switches, so the ``meas`` of its event
       fails and ngspice prints an error while it exits with status 0.
     - high
     - The deck sets a sentinel before each measure, judges each transient itself and prints one
       status line for it. The runner forgives a failed measure only on a transient that the deck
       judged a failing trial.
     - ``ParseSession.ForgivesFailedMeasureOnFailingTrial``,
       ``ParseSession.RefusesFailedMeasureOnReference``,
       ``ParseSession.RefusesFailedMeasureOnPassingTrial``,
       ``ParseSession.RefusesFailedMeasureOnDelayRun`` and
       ``Runner.ForgivesFailingTrialAndRefusesFailedReference`` in ``tests/session_test.cpp``.
       ngspice buffers standard output but not standard error when it writes to a file, so
       sessions run under ``stdbuf -oL`` to keep each error line next to the point that caused it
       (``Runner.ErrorBetweenPointsFailsTheWholeSession``).
   * - 3
     - A passing removal trial of dfrtp_1 keeps Q low, so neither it nor its reference run has an
       output edge whose push-out could be measured.
     - high
     - Each constraint names its observed outcome, and an output that a passing trial holds takes
       the glitch bound as its second criterion.
     - Each constraint case of a cell template names its outcome (``expect = "Q rise"`` or
       ``"Q held low"``). Removal of dfrtp_1 is characterised with the glitch bound
       (``Measure.GlitchBoundAgreesWithADirectRun`` in ``tests/measure_test.cpp``), and the report
       records which second criterion each point used. non_seq of dfbbn_1 and hold and removal of
       dlrtp_4 are not built yet (the templates of those cells).
   * - 4
     - At the slow corners the constraint slews and removal values outgrow a fixed 4 ns bracket
       and 10 ns window.
     - medium
     - The bracket and window are sized for each corner and slew from the project's own values,
       and the bisection steps are counted from the bracket.
     - Brackets and windows are sized from the corner's own clock-to-output delay at the
       constraint load and from the ramps, and steps are counted from the bracket.
       ``Search.StepsFollowTheBracket``, ``Search.StepCountJustPastItsLimitFails``,
       ``Search.BracketThatDoesNotHoldFails``, ``Measure.BracketThatDoesNotHoldFailsInNgspice``,
       and ``Measure.RemovalSearchHoldsAtTheSlowCorner`` at ss_n40C_1v28 with 5 ns slews.
   * - 5
     - Nets inside a storage loop, such as the latched GATE of dlclkp_1, do not follow the output
       pin that tracing reaches, so their duty comes out wrong.
     - medium
     - Storage duty is taken from the template's storage group in each system state. As built,
       the netlist's own switch-level behaviour gives it, as "Shift assignment as built" below
       records.
     - ``Duty.LatchedGateOfDlclkpByHand`` and ``Duty.ClockStoppedMasterFollowsDAndSlaveHolds`` in
       ``tests/assign_test.cpp`` hold ``a_476_413`` of dlclkp_1 and ``a_761_289`` and
       ``a_1108_47`` of dfrtp_1 to hand calculations.
   * - 6
     - An aged corner whose final state is not a kit corner keeps the tt values of ``nom_*`` and
       ``voltage_map`` in its header, and signoff refuses it.
     - medium
     - ``nom_*``, ``voltage_map`` and the operating conditions are written from the final state.
     - ``Liberty.HeaderForACornerTheKitLacksTakesTheOperatingPoint`` in
       ``tests/liberty_test.cpp`` writes the header of ``ten_year_tt_125C_1v62`` from the tt header,
       reads it back and has OpenSTA read the library. CI signs off that corner in
       ``signoff/hd_seq_rc.toml``.
   * - 7
     - Counted transients put the first CI sample at the whole CI budget on 2 cores before builds,
       fits, SDF and signoff.
     - high
     - A smaller sample, warm starts, windows sized to the event, and every stage printing its
       transient count and time.
     - ``.ci/run`` prints each stage's transient count and time. The two-core run is in the
       characterisation report under ``reports/``.
   * - 8
     - A build folder copied with the project still compiles the original sources, so a planted
       fault is never compiled.
     - high
     - Each fault configures a new build folder inside its copy, with ccache.
     - The faults ``shift_on_nmos`` and ``offset_sign`` in ``signoff/hd_seq_rc.toml`` configure
       ``build/fault`` in signoff's copy with ``make configure``, and their commands build the same
       folder, so the clean copy runs them too. The SDF faults are not built yet (SDF writer).
   * - 9
     - Constraint tables on three slews an axis lie far from a direct search between their points,
       and some of the errors are optimistic.
     - high
     - Constraint axes are refined until their midpoints lie within 1.5 ps of the table, and every
       remaining midpoint is held to 3 ps.
     - The ``Refine.*`` tests in ``tests/search_test.cpp`` cover refinement, and each
       characterisation report gives the worst midpoint of every table.
   * - 10
     - A quadratic fit at every table point costs far more than the fit budget of one cell.
     - high
     - Screening on a continuous quantity, at most six strong devices, fits at anchor points with
       interpolated coefficients, and samples shared across the anchors of a table.
     - Not built yet (fits).
   * - 11
     - A short random run cannot check a duty against nominal probabilities within the tolerance,
       because its sampling error is too large.
     - medium
     - The rule is applied to the realised frequencies of the random streams, which cancels the
       sampling error, and the two estimates are held to 0.02.
     - ``DutyCompare.JustPastTheBoundFailsNamingNetStateAndValues`` and
       ``DutyCompare.JustInsideTheBoundPasses`` in
       ``tests/crosscheck_test.cpp`` take values 0.0201 and 0.0199 apart in both orders, and
       ``DutyTransient.ExtractedDfrtpAgreesWithTheSwitchModel`` runs the extracted dfrtp_1 with a
       running and a stopped clock. ``ebbage characterise --scenario`` runs the check for every
       state of the scenario before it simulates the aged corner, and the report keeps each
       net's two values.
   * - 12
     - The plain netlist lies close to the 25 % bound on its median error against the kit's
       tables.
     - medium (risk)
     - None to the bound, which may not be widened. A plain cell that misses is left out of the
       plain library and listed with its measured error.
     - CI characterises the plain dfrtp_1's delay arcs and pin capacitances and signs them off,
       printing signoff's reference figure. Its constraint tables are left out as a class and
       listed in ``signoff/pending`` with the measured median, and ``make plain-constraints``
       measures them again outside CI.

Later review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 28 24 12

   * - #
     - failing case
     - severity
     - fix or rule
     - covered by
     - status
   * - 1
     - Coefficients interpolated between five anchors cannot meet the fit bound on constraints
       between anchors, because the zero-shift value itself bends between table points by several
       times that bound.
     - high
     - Interpolate only the terms that depend on the shift, and add them to the refined zero-shift
       table. The CI fit takes enough anchors to judge a held-out point between them.
     - Not built yet (fits). The rule stands in the row ``ebbage:fits`` of ``signoff/pending``.
     - not built yet
   * - 2
     - The duty cross-check rejects every scenario with a stopped-clock state, since a storage node
       that is never enabled holds one value through a transient.
     - medium
     - Compare such a node with its stored value, and keep the inherited probability for the
       stress duty only.
     - The transient starts with a preamble in the preceding state, and the switch model walks
       the same streams from it, so a node that the checked state never enables is compared with
       the value that the preamble stored. ``DutyTransient.ExtractedDfrtpAgreesWithTheSwitchModel``
       runs a stopped clock, in which the slave ``a_1108_47`` holds one level, and
       ``DutySwitch.SlaveThatNoStepEnablesIsRefused`` refuses a window whose slave was never set.
     - fixed
   * - 3
     - Constraint fits take the slopes of weak devices from the clock-to-output delay, which is
       not the constraint, and removal has no push-out quantity to screen by.
     - medium
     - Screen devices by the searched constraint itself.
     - Not built yet (fits). The rule stands in the row ``ebbage:fits_screening``.
     - not built yet
   * - 4
     - A constraint table that reaches its point cap ships with no bound on its error between
       points.
     - high
     - After refinement every interval of every grid line has had its midpoint searched, and each
       table is held to the remaining-midpoint bound at its worst midpoint. A table that misses is
       left out of the Liberty and listed. The cap on two-axis constraint tables was raised from
       6 to 8 points an axis, and one-axis pulse-width tables take up to 12, because at the old cap
       every two-axis table of dfrtp_1 missed the bound at its worst midpoint in a first run.
     - ``Refine.AddsMidpointsWhereTheCurveBends`` checks that a capped grid reports its worst
       midpoint, and ``Refine.OneAxisGrid`` a pulse-width grid. Each characterisation report gives
       the worst midpoint of every table and lists the tables left out. No unit test drives a
       table past the bound through ``characterise`` yet.
     - fixed

Review of the changed measurements
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - A secant capped at 12 steps fails on a held output's jump and near metastability, where
       the delay rises as ``-tau ln(x - x0)`` and the failing end has no delay.
     - high
     - A step is a bisection when an end has no usable value, held outputs are bisected, and steps
       are counted to ``ceil(log2(bracket / 0.05 ps)) + 2``. The secant is the ITP method, whose
       projection keeps every step within that count (see "Constraint searches as built").
     - ``RootFinder.MetastableDelayConvergesFromAWarmBracket``,
       ``RootFinder.MetastableDelayConvergesWithNoValueOnTheFailingSide``,
       ``RootFinder.HeldOutputStepIsBisected`` and ``RootFinder.BracketThatDoesNotStraddleFails``
       run ``decks/search.sp`` itself in ngspice on synthetic trials.
       ``Search.StepsFollowTheBracket``, ``Search.StepCountJustPastItsLimitFails`` and
       ``Search.TrialLimitCountsOnlyTheCriteriaSolved`` cover the count.
   * - 14
     - A hold trial with a sharp clock and a slow data ramp can meet push-out while Q crosses back
       over the delay threshold or ends outside its band, so it fails pass-fail.
     - high
     - A trial that fails pass-fail has no usable delay and counts as beyond the second
       criterion's limit (``ok2 = ok1 and delay <= limit`` in ``decks/trial_edge.sp``).
     - ``Measure.HoldWithASlowDataRampPassesPassFailAtItsValue`` searches both hold tables of
       dfrtp_1 at CLK 0.01 ns and D 1.5 ns, keeps both criteria, and runs ``decks/offset.sp`` at
       the written value, which passes pass-fail.
   * - 15
     - A pulse with slews ``s`` has no failing end at widths below ``s / 0.6``.
     - high
     - The ramp width is tried first and written, marked ramp-limited, where it passes.
     - ``decks/pulse.sp``. ``PointFinder.PulseRampTrialTakesPartInTheMonotonicCheck`` runs it on
       a synthetic trial. The characterisation report marks the ramp-limited points of the CLK
       pulse tables (``reports/characterisation_tt.md``).
   * - 16
     - The secant does not halve the transient count, and the CI estimate was wrong.
     - high
     - A bound of 12,000 constraint transients for a fresh corner, warm midpoint checks, and
       checked midpoints that keep their value on the grid.
     - The constraint stage's count and each table's transients for a grid point and a midpoint
       check are printed by CI and given in ``reports/characterisation_tt.md``.
   * - 17
     - A goal whose figure no run measures fails signoff.
     - medium
     - The plain constraint goal stands exactly when a plain constraint table is written, with a
       CI check on that pairing.
     - ``make lists`` in CI runs ``ebbage goals`` on the plain library and ``signoff/hd_seq.toml``.
       ``Goals.PairingFailsInBothDirections`` and ``Goals.ConstraintTableIsFound`` in
       ``tests/check_test.cpp`` cover it, and CI signs off the plain corner with no constraint
       table and no constraint goal.

Review of the constraint searches as built
------------------------------------------

The constraint searches depart from the plan in the ways listed under "Constraint searches as
built" below. One reviewer, given only *Ebbage architecture* and a description of the changed
method with its deck templates, worked cases through the templates in ngspice on synthetic trials.
Its findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The ramp trial of a pulse was left out of the monotonic check, so a pulse that passed
       pass-fail at its ramp width, failed wider up to 140 ps and passed again was written with
       the ramp width as its pass-fail value.
     - medium
     - The ramp trial enters the least pass and greatest failure of both criteria, and the result
       reports ``limited_first``.
     - ``PointFinder.PulseRampTrialTakesPartInTheMonotonicCheck``
   * - R2
     - A checked midpoint that joined the grid ran its pass-fail search with no memory of the
       check's trials, so a failure island seen by the check went unnoticed there, while the same
       point solved in one session failed as not monotonic.
     - low to medium
     - A point reports its least pass and greatest failure under each criterion, and a checked
       midpoint on the grid starts from those of its check. Pass-fail now starts from those
       bounds, so both routes write the pass-fail value above the island, where every trial
       passed.
     - ``PointFinder.CheckedMidpointHandsItsTrialsToTheGridPoint`` runs both routes.
   * - R3
     - On convex push-out curves the secant spent its whole cap. The overshoot turned away from
       the end that a forced bisection had moved, so secant trials kept landing on the passing
       side. Over 16 curves it took 203 transients, against 192 by bisection alone.
     - medium
     - Illinois regula falsi with its halving rule and overshoot gave way to the ITP method
       (interpolate, truncate and project). The same 16 curves then took 122 transients, and a
       second batch of 20 exponential curves 151 against 201 with the Illinois step, none past
       its cap.
     - ``RootFinder.MetastableDelayConvergesFromAWarmBracket`` requires fewer steps than
       bisection, and every ``RootFinder`` case holds its cap.
   * - R4
     - The deck takes its step cap from the bracket after widening, while the description named
       the initial bracket.
     - low
     - The description now says that the cap comes from the bracket at the start of narrowing.
       The reader's limit takes the cap of the whole search range, which is never smaller.
     - ``Search.TrialLimitCountsOnlyTheCriteriaSolved``
   * - R5
     - The templates do not hold the second criterion's warm ends to the search range.
     - low
     - No change. The code clamps both warm ends of the second criterion to the search range
       before it fills the template, which the reviewer could not see.
     - ``constraint_point`` in ``src/measure/constraint.cpp``

A second reviewer, again given only *Ebbage architecture* and a description of the method as it
then stood (the ITP step, a warm centre tried first, pass-fail started from the point's own
trials, and kept midpoints without a reference of their own), ran 224 searches on synthetic
curves from cold and warm brackets and found no fault in the ITP narrowing. Its other findings and
their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A kept pulse midpoint ran its ramp trial again, which overwrote the greatest failures that
       its check had handed on, so a pass below a known failure went unflagged and pass-fail was
       written below the check's failure.
     - medium
     - A kept pulse midpoint runs no ramp trial and takes ramp-limited from its check's trials.
     - ``PointFinder.KeptPulseMidpointKeepsItsCheck``
   * - S2
     - The description's own count, 12,917 transients, misses the bound of 12,000.
     - medium
     - Kept midpoints and checks of held outputs run no reference, searches stop widening at ends
       the point already knows, and pulses take a failing ramp trial as their failing end. The
       count still misses the bound, at 12,784 transients in the CI run of commit 04fe602 and
       12,189 in the run that the characterisation report now names, and the miss stands in
       ``signoff/pending``.
     - ``reports/characterisation_tt.md``
   * - S3
     - A warm centre outside the search range was tried.
     - low
     - No change. A warm start is used only when its bracket lies inside the cold bracket, and the
       search range is drawn around the warm starts, so the code never gives such a centre.
     - ``plan_point`` in ``src/measure/characterise.cpp``
   * - S4
     - The pass-fail bracket dropped known ends. A failing end reset below a known failure, and
       widenings stepped past a known pass or failure.
     - low
     - The known failure is applied after the reset, and a search stops widening at a pass or
       failure that the point has already seen under its criterion.
     - ``PointFinder.CheckedMidpointHandsItsTrialsToTheGridPoint``
   * - S5
     - A pulse searched its ramp width again after the ramp trial had failed there.
     - low
     - The ramp trial's failure is a known failing end of both searches.
     - ``decks/pulse.sp``
   * - S6
     - A held check without a reference reports an output that is never held as a bracket whose
       passing end fails (code 3) rather than a reference that does not show the outcome (code 1),
       and is retried cold.
     - low
     - No change. The point fails either way and its table is left out, with its deck and log
       kept. The message names the passing end rather than the reference.
     - not covered by a test
   * - S7
     - No placeholder carried a kept reference delay.
     - low
     - No change. The code fills the reference block with the known delay, which the reviewer
       could not see.
     - ``constraint_point`` in ``src/measure/constraint.cpp``
   * - S8
     - Edge times were rounded to 1 fs while the reported offset was not, so the applied offset
       could lie 0.5 fs below the reported one.
     - low
     - The search puts each offset on the 1 fs grid before its trial, and the related edge's time
       and the half ramp are written on the same grid.
     - ``decks/search.sp``, ``src/measure/constraint.cpp``

Review of the shift assignment as built
---------------------------------------

One reviewer, given *Ebbage architecture*, its review, the manual of the method as built
(doc/ageing.rst) and its code, worked cases on the kit's sequential cells with the switch model and
with ngspice runs of the plain dfrtp_1. It found the switch model sound on every cell it tried,
and the duties of dfrtp_1, dlclkp_1, a held reset and mux2_1 equal to hand calculations. Its
findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 26 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 18
     - The first pattern of a phase changed clock and data together, so the order in which nodes
       were visited decided the race. dfrtp_1 with its clock stopped high after D at 0.8 gave the
       slave 0.752, and a dlrtp_4 latch 0.44 where 0.80 is right.
     - high
     - The joint of pin pattern and node state is carried across phases, and a phase is entered
       with its clocks changed first, as every step is.
     - ``Duty.ClockStoppedHighHoldsTheLastData`` holds master and slave to 0.8.
     - fixed
   * - 19
     - A walk of 2,048 steps does not settle a phase whose enable is rare. A clock at sp 0.0005
       gave the slave 0.534 where D's 0.3 is right.
     - high
     - Each phase is walked until two steps change no probability by more than 1e-12, within
       10^6 steps, and a phase that does not settle within them is an error.
     - ``Duty.ARareClockSettlesOnItsData``.
     - fixed
   * - 20
     - The aged corner is started from, and compared with, a fresh corner at another operating
       point, so most warm brackets fail and the report's change holds the operating point as well
       as the ageing. The fresh report was not checked.
     - medium
     - The fresh report must be of the same cell, netlist style and netlist hash. Grid points at
       the kit's slews are solved first and the others start from their fresh values moved by the
       ageing seen there. The report says that its change holds the move of the operating point,
       and gives an unshifted run at the final state beside it where one was made.
     - ``tests/outputs_test.sh`` refuses a fresh report of another netlist before any
       simulation. ``Drift.BilinearOffTheGridInBothAxesAndInTheLastInterval``,
       ``Drift.NearestKnownPointWhereTheGridIsNotWhole`` and ``Drift.OneAxisForAPulseTable`` in
       ``tests/measure_test.cpp`` cover the moved warm start. reports/aged_ten_year.md gives the
       unshifted run beside the aged one and names both runs.
     - fixed
   * - 21
     - A storage node that no state sets took its level from a uniform start over the model's
       states, and a state after ``off`` kept what was stored before it.
     - low
     - The mission is walked from all nodes low and from all nodes high, and a net whose stress
       differs between the two is an error naming it. An ``off`` phase loses the stored levels.
     - ``Duty.ANodeThatNoStateSetsFails`` and ``Duty.StoredLevelsDoNotOutliveAnOffPhase``.
     - fixed
   * - 22
     - A pin that never changes in a phase while its sp lies between 0 and 1 gives a mean duty
       that no register sees, since each holds one level. The same holds for a data pin locked to
       the clock at its tp limit.
     - medium
     - For a frozen pin, each device takes the level of the frozen pins that stresses it most.
       A pin locked to the clock is not handled yet.
     - ``Duty.ClockStoppedMasterFollowsDAndSlaveHolds`` and ``Duty.StressIsWeightedByHours``. The
       locked pin stands in ``signoff/pending`` as ``ebbage:duty_locked_pins``.
     - frozen pins fixed, locked pins open
   * - 23
     - The method departs from the plan's wording without saying so.
     - low
     - The section below records the departures.
     - This document.
     - fixed

Review of centre checks and cost
--------------------------------

*Design review of the architecture*, section "Review of centre checks and cost", gives findings 24
to 28 against the measurement plan with centre checks, saved vectors, trial-sized windows and
bounded model loads. The cost parts, the centre checks and the refinement that they steer are
built, and "Centre checks as built" below records how. The held-out points of the fits are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 28 8

   * - #
     - finding
     - fix in the plan
     - covered by
     - status
   * - 24
     - The constraint budget cannot be met with centre checks, and a CI sample with the
       constraints of dfbbn_1 and dlclkp_1 overruns 60 minutes on two cores.
     - 10,000 transients a fresh corner at 0.17 core-s, the two cells' constraints outside CI.
     - The transient count of each table and the core time of each stage, printed by CI and
       given with the two-core CI time in reports/characterisation_tt.md. Where a bound is
       missed, ``signoff/pending`` gives the measured figure under ``ebbage:budget``.
     - built
   * - 25
     - A fit adds its shift terms to a fresh table that nearly fills the 3 ps bound.
     - Held-out points at each fitted table's worst checked centre and line midpoint.
     - Not built. The fits stand in ``signoff/pending`` under ``ebbage:fits_heldout``.
     - open
   * - 26
     - The secant repeats its passing end, because an offset rounded to 1 fs lands back on it.
     - A rounded offset within 0.5 fs of an end takes the rounded middle.
     - ``RootFinder.EndNextToTheRootIsNotTriedTwice``, whose end lies 0.3 fs from the root and
       which ran the end's trial again without the rule, and
       ``DeckCase.SetupChecksTryNoOffsetTwiceAndAtMostEightTrialsASearch`` on the committed session
       deck ``tests/cases/setup_checks_session.sp``, one of whose checks ran seven trials at one
       offset without it.
     - fixed
   * - 27
     - A bound test between two ramp-limited pulse points builds a trial below the ramp width.
     - The check runs the ramp width alone, and no trial is built below it.
     - ``BoundTest.PulseIsNeverTriedNarrowerThanItsRamps`` refuses a pulse below the narrowest
       one, 3 fs wider than its ramps, and shows that a bound test about the ramp width tries
       that pulse and stops where it passes. The runner fails a point whose log holds ngspice's
       warning of non-increasing PWL time points
       (``Ngspice45/ErrorLine.FailsThePointInProgressOnly``), so the CLK and RESET_B pulse tables of the CI run
       show none, and CI fails where a pulse table of dfrtp_1 gains a line between 0.5 and
       1.5 ns.
     - fixed
   * - 28
     - A failing centre given to a capped axis drops a table that the other axis would save.
     - A centre goes to the other axis when its chosen one is capped.
     - ``RefineBounded.CentreGoesToTheOtherAxisWhereTheMoreCurvedOneIsCapped`` on
       8 x^2 + 6 y^2 ps, whose line midpoints miss by 2 and 1.5 ps and centres by 3.5 ps, with the
       first axis at its cap, and ``BoundTest.AxisAloneLeavesAQuarterOfItsSecondDifference`` for
       the choice in both orders.
     - fixed

Review of kept instances and trial windows
------------------------------------------

One reviewer, given *Ebbage architecture*, the description of the changed runner, windows and
saves, the deck templates and one generated session deck, worked cases with ngspice probes on the
plain and extracted dfrtp_1. It found the sourced batches equal to ``ngspice -b`` on the whole
deck, no variable that a template reads before it sets it, the saves and the marker protocol sound,
and every trial window at least a gap clear of every other step and a settling time past the last
edge, over all nine constraint cases at slews 0.01 to 1.5 ns. Its findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 29
     - Hold of D moves by more than 0.1 ps between windows of their own and windows for the whole
       cold bracket, -162.58 against -163.68 ps for hold_rising fall_constraint at 0.5 and 0.5 ns
       on the plain dfrtp_1.
     - high
     - None in the window. The hold value follows the time from the step before the clock edge
       to the clock edge. In a probe of the same point made for this review, where that step
       releases RESET_B, it went from -162.74 ps at a gap of 0.575 ns to -163.95 ps at 4 ns and
       -165.43 ps at 40 ns, with no sign of settling. A window cut to the search range made that
       time depend on the range, so that cold and warm searches of one table differed, while a
       window of its own makes it a smooth function of the slews.
     - ``Measure.TrialWindowsGiveTheValuesOfFixedWindows`` holds setup, recovery, removal and
       the three pulses to 0.1 ps and lists both hold tables as misses.
     - listed
   * - 30
     - A kept instance carries the load of the last delay point into the capacitance stage, which
       moved the RESET_B capacitance by 0.1 %.
     - medium
     - The capacitance deck sets its own load.
     - ``DeckCase.CapacitanceAfterALoadedDelayPointIsThatOfAFreshInstance``.
     - fixed
   * - 31
     - The delay stage's loads exceed 10 % of its core time at four jobs and more, since its first
       run starts an instance for each session's worth of points.
     - medium
     - A run starts one new instance for each 250 transients that its points are expected to run,
       a delay point one and a constraint point a quarter of its transient limit. The duty
       cross-check's points each run one long transient and are counted as one.
     - The share printed by each stage, and the measured figures in
       reports/characterisation_tt.md.
     - fixed
   * - 32
     - The transient limit was not set on constraint points, so an over-limit point would have
       been cached. ``read_constraint`` still refused it.
     - medium
     - ``constraint_point`` sets the limit. A refused point keeps its instance.
     - ``Search.PointCarriesItsTrialLimitToTheRunner`` and
       ``Runner.PointPastItsTransientLimitIsRefusedAndNeverCached``.
     - fixed

Review of the cell's worst history
----------------------------------

*Design review of the architecture*, section "Review of the cell's worst history", gives findings
38 to 41 against the rule that each constraint kind is characterised at the history worst for it,
with the settled state set at the operating point. All four are built. reports/history_study.md
gives the study and the history that each kind of dfrtp_1 takes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 28 8

   * - #
     - finding
     - fix in the plan
     - covered by
     - status
   * - 38
     - 1 µs of quiet time is not the settled state, and a long transient costs 40 to 65 s.
     - The settled search is held to a whole deck written by hand with ``.nodeset``.
     - ``Measure.SettledResetPulseAgreesWithAHandWrittenDeck``, against
       ``tests/cases/settled_reset_pulse_search.sp``, to 0.2 ps. Long quiet times appear only in
       the study.
     - fixed
   * - 39
     - A weak current pull does not pick the stored state.
     - A switch of 1 kΩ to the stored rail, opened at the first time step, and a check of each
       picked net at the operating point.
     - ``History.KeptInstanceAlternatesStoredStatesAsFreshOnesDo`` picks each rail in turn at
       CLK = 1 and D = 1, and ``Measure.SettledCaseWithoutItsPickFailsTheOperatingPointCheck``
       leaves the switches open and must fail with code 6.
     - fixed
   * - 40
     - ``.nodeset`` needs two deck heads for dfrtp_1, and a change of head costs a model load.
     - The switches sit in the one head, and every point sets every switch with ``alter``.
     - ``History.KeptInstanceAlternatesStoredStatesAsFreshOnesDo``, which runs both states
       alternately on one head with one load and matches each to a fresh instance, and
       ``History.PickSourcesCloseOnlyThePickedRail``.
     - fixed
   * - 41
     - Recovery depends on the time since RESET_B fell, which the quiet time cannot see.
     - A history axis of time since RESET_B fell from both levels of Q, and the larger written
       value.
     - The recovery and removal rows of reports/history_study.md, and
       ``History.WorstHistoryTakesTheLargerWrittenValueInBothOrders`` with criteria that disagree.
     - fixed

Review of the worst histories as built
--------------------------------------

One reviewer, given *Ebbage architecture*, its review, the manual of the history rule as built, the
code, the cell and study templates, the first study and the analysis of the nets behind each
drift, worked cases through the rule with ngspice probes on the extracted dfrtp_1. It found the
settled RESET_B pulse an upper bound that real histories approach, the picks and open switches
harmless, no pick carried from one point to the next, and the aged corner's nets picked under
their own names, and gave the findings below. The numbering is this review's own. The study of
reports/history_study.md was run again with the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - W1
     - Every history of the first study kept CLK low while RESET_B was low. With CLK high during
       the reset, or a clock pulse in it, recovery came out 13.9 ps larger at slews of 0.1 ns and
       40.2 ps larger at 1.5 and 0.01 ns than the history that the template had taken.
     - high
     - The study adds histories with the clock high, or pulsed, while RESET_B is low, and recovery
       takes the one with a clock pulse.
     - The recovery rows of reports/history_study.md, and
       ``Measure.RecoveryAfterAClockInResetNeedsTheLargerValue``, where a release at the earlier
       written value pushes Q out past its limit.
     - fixed
   * - W2
     - Two slew pairs on the diagonal did not rank the histories over the whole table. At slews of
       0.01 and 1.5 ns recovery was largest with RESET_B low from the operating point, by 0.31 ps.
     - medium
     - The study runs at the four corners of the starting grid and two pairs between, and a table
       takes the fewest histories that hold the worst at every pair, each a side state of its own.
       Recovery takes two.
     - ``History.FewestHistoriesHoldTheWorstAtEveryPair``,
       ``History.StudyReportGivesEachHistoryAndTheWorstAtEachPair`` and the study.
     - fixed
   * - W3
     - Setup of a falling D grew by up to 2.0 ps with the time that CLK was high before it fell,
       which no quiet time lengthened, since quiet time comes just before the measured edges.
     - medium
     - ``settled_steps`` holds only the first steps at the operating point. Setup of a falling D
       and hold of a rising D start settled with CLK high, which the study found worst.
     - ``History.SettledAfterTheFirstFewStepsKeepsTheRest``, ``History.TemplateTakesAHistoryAndAQuietTime``
       and the study.
     - fixed
   * - W4
     - The 3 ns of quiet time before recovery and removal made each of their transients about
       twice as dear and bought at most 0.12 ps, which would have taken two-core CI to about its
       ceiling of 60 minutes.
     - high
     - No quiet time in the template. Removal runs one gap after RESET_B fell.
     - The two-core CI run in reports/characterisation_tt.md.
     - fixed
   * - W5
     - The operating-point check read each picked net while its switch still held it. A pick of
       two loops in states that the open slave cannot hold passed it at 125 °C and 1.62 V on the
       aged netlist and left the picked state before the first edge.
     - low
     - Each picked net is checked again where the first edge starts, after the switches open.
     - ``Measure.PickThatTheCellCannotHoldFailsBeforeTheFirstEdge`` at 25 °C and 1.8 V and at
       125 °C and 1.62 V.
     - fixed

Review of centre checks as built
--------------------------------

One reviewer, given *Ebbage architecture*, its review, the manual of the changed method, the deck
templates, the code and the reports of a fresh and an aged run of the extracted dfrtp_1, worked
cases through the centre checks with ngspice probes. It found the side-state rules, the held checks,
the searches after a bound test and the choice of axis sound, and gave the findings below. The
numbering is this review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - A trial whose window ends on a whole picosecond that its last full steps land on stops with
       ``Timestep too small``. Eight of 40 window ends of one aged setup trial failed, 5 ps apart,
       and the error failed its whole batch, so the aged setup_rising rise_constraint table was
       left out. Ending half a picosecond later cleared that trial, but the same alignment showed
       at another offset.
     - high
     - A breakpoint half a time step before the end of every trial's window, in the constrained
       pin's waveform, as "Centre checks as built" below describes.
     - The aged corner of the CI run, whose tables fail where a trial stops, and the hand runs of
       the failing deck given below. No committed test reproduces the alignment.
     - fixed
   * - C2
     - A batch that failed in a kept instance ran once more from a fresh load, but the failing
       batch failed the same way as a whole deck by hand, so the rule mended nothing, cost a load
       and would hide a kept instance that differs from a whole deck.
     - medium
     - The rule is withdrawn. An error line fails its batch, as the plan says.
     - The runner's tests as before.
     - fixed
   * - C3
     - A pulse-width table bends where the ramp limit sets in. Between a ramp-limited grid point
       and one that is not, the bend lay 4.56 ps from the fresh CLK high-pulse table at a slew of
       0.106 ns and 4.69 ps from the aged one at 0.137 ns, while the interval's midpoint held.
     - medium
     - Such an interval bisects the slew on the narrowest pulse to find the onset of the ramp
       limit, and a line goes there where the table lies more than 3 ps from it.
     - ``RefineBounded.PointThatAProbeFindsAwayFromItsOwnTakesTheLine``, and the onsets that the
       CI run's reports give for each pulse table.
     - fixed
   * - C4
     - A narrowest pulse 1 fs wider than its ramps still shared a time point between its two
       ramps at some slews and clock-to-output delays, because each edge time is rounded on its
       own.
     - high
     - The narrowest pulse is 3 fs wider than its ramps.
     - ``BoundTest.NarrowestPulseKeepsItsRampsApartOnTheFemtosecondGrid``, which works the
       templates' rounding at six clock-to-output delays and 300 slews and fails 2,220 cases with
       1 fs, and ``Measure.NarrowestPulseRunsWithoutAWarningAtManySlews``.
     - fixed
   * - C5
     - A constraint transient cost 0.211 core-s fresh and 0.363 aged in runs on eight shared
       cores, over the bound of 0.17, and the aged setup and hold tables were 56 % of the aged
       constraint transients, not the 70 % of *Ebbage architecture*, section "Budgets".
     - low
     - The CI sample is chosen from the two-core run, and what does not fit leaves CI in the
       order that the plan gives.
     - The two-core CI run in reports/characterisation_tt.md, and ``ebbage:budget`` rows of
       ``signoff/pending`` where a bound is missed.
     - listed

Review of the kit step as built
-------------------------------

One reviewer, given *Ebbage architecture*, its review and the commit that built the kit step, ran
the step from the cache on altered CSVs in a clone and compared its median with signoff's figure.
The numbering is this review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - K1
     - No library that CI writes holds a setup or hold table of dfrtp_1. The tables that take the
       cell past 10 % are pessimistic against the kit's, recovery at every entry, so leaving them
       out trades a safe value for no check at all.
     - high
     - signoff's liberty and arcs checks run in ``make sample`` on the whole fresh library in
       ``build/kit/``, so every constraint table of CI is simulated again. The aged Liberty comment
       names the fresh corner's miss and says that its tables come from the same method. The aged
       setup, hold, recovery and removal tables came back into CI once a two-core run had room for
       them, so the aged library that CI writes and signs off holds them. The fresh library holds
       none until its tables pass. Leaving pessimistic tables out is the rule of the specification
       and the plan, and is not changed here.
     - the arcs items of ``signoff run signoff/hd_seq_rc_kit.toml --only reference,liberty,arcs``
       and the aged corner of ``signoff/hd_seq_rc.toml`` in CI, and the ``ebbage:constraints`` row
       of ``signoff/pending``
     - fixed in part
   * - K2
     - The CSV was not tied to the library it judged. Own values set to the kit's, a CSV cut at a
       line end, or one of another library passed.
     - medium
     - Every constraint row must hold the library's value at its grid point within the CSV's six
       significant digits, name a table and point the library has, and every constraint table of a
       judged cell must have a row. A kit value changed in the CSV still passes.
     - ``KitMedian.RowsOfAnotherLibraryAreRefused``
     - fixed in part
   * - K3
     - Stage figures were kept only for a cell with constraint rows.
     - low
     - Every cell of a run from the cache keeps its stage figures.
     - the fresh stage rows of the CI run
     - fixed
   * - K4
     - ``signoff/hd_seq_rc_kit.toml`` fixes the cells and the corner, while the Makefile takes
       ``SAMPLE_CELLS`` and ``CORNER``, and a cell with constraint tables but no row inside the
       kit's ranges can only stop the run.
     - medium
     - none yet
     - none
     - open
   * - K5
     - The second run compared the library with its own output, so it could not run twice, and the
       library follows the order of ``--cell``.
     - low
     - The whole library goes to ``build/kit/``, so the second run repeats. Cell order is open.
     - ``make sample`` run twice
     - fixed in part
   * - K6
     - signoff divides by the kit value but never by less than 0.001 ps, where the median counted
       a kit value of 0 as infinitely far.
     - low
     - The median takes signoff's floor.
     - ``KitMedian.OppositeSignAndZeroKitValues``
     - fixed
   * - K7
     - ``ebbage goals`` accepts a goal of another corner, and ``ebbage pending`` does not fail on a
       row that no report gives.
     - low
     - none yet
     - none
     - open
   * - K8
     - The run's last line did not count the tables that the kit step left out.
     - low
     - The count includes them.
     - ``make sample`` output
     - fixed

Changes to the architecture since the plan
------------------------------------------

The changes below depart from *Ebbage architecture* (sections "Measurements" and "ngspice
sessions") and are recorded here for review in the same way as the plan.

Greedy refinement
~~~~~~~~~~~~~~~~~

The plan added a point at every midpoint that missed. Now each round gives an axis only its single
worst missing midpoint, and the misses that wait are judged again against the refined table, so that
the points an axis may take go to its worst misses first. All tables of one kind, every delay arc or
every constraint table of a cell, are refined in the same rounds. The new grid points of a round
then form one batch of ngspice sessions and its midpoints another, so that a batch holds the points
of every table at once and the workers share them.
``Refine.AddsMidpointsWhereTheCurveBends`` and ``Refine.OneAxisGrid`` cover the greedy rule, and
``Refine.GridsShareRoundsAndAFailedGridStops`` refines three grids in shared rounds, one of which
fails and stops.

Midpoint checks by the second criterion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A midpoint check of a constraint table solves only the second criterion, which gives the Liberty
value, because a trial that passes the second criterion also passes pass-fail. A checked midpoint
that refinement adds to the grid keeps that value and runs only its pass-fail search below it.
``Search.MidpointCheckKeepsTheSecondCriterionOnly`` and ``Search.CheckedMidpointKeepsItsValueOnTheGrid``
cover the reading of such points.

Cold retry of a warm search
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A warm search that does not bracket within its widenings is searched again from the cold bracket,
instead of failing its table. A guess interpolated along a grid line can lie further from the value
than the widenings reach, and such a point can still be measured from the cold bracket. The report
marks each point that was retried. No unit test covers the retry yet.

Window of the reference run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference run of a constraint point has a window of its own, with the constrained edge at the
passing end of the cold bracket. Trials first used a window cut to the range that the search may
reach. Each trial now has a window of its own offset, as the section "Windows of their own" below
gives. ``Measure.PushOutAgreesWithADirectRun`` compares the reference delay with a direct run, and
``Layout.ConstrainedEdgeHasRoomOnBothSides`` checks the room that a fixed window leaves for the
constrained edge.

Slowest side state
~~~~~~~~~~~~~~~~~~

Of several side states, the largest delay and the largest transition are each taken on their own,
so that a table does not jump where another state becomes the slowest.
``Search.SlowestSideStateIsKeptInBothOrders`` covers it with unequal values in both orders.

Session output and workers
~~~~~~~~~~~~~~~~~~~~~~~~~~

Instances run under ``stdbuf -oL``, because ngspice buffers standard output in a pipe while it
writes errors at once, and an error would otherwise land among lines printed earlier. The runner
spreads the points of a batch evenly over the workers, up to the points a session may hold, so that
a small batch does not leave workers idle. ``Runner.ErrorBetweenPointsFailsTheWholeSession``,
``Runner.SplitsPointsEvenlyOverWorkers`` and ``Runner.PointsPerSessionSplitsJustPastTheLimit``
cover it. The section "Kept instances" below gives how the workers now keep their models loaded.

Time step
~~~~~~~~~

Constraint and delay transients use a 5 ps time step. Against a 1 ps step, a 25 ps step moved
setup values by several times the constraint refinement bound, while a 5 ps step kept them within
it. ``Measure.GlitchBoundAgreesWithADirectRun`` compares a searched value with direct runs at a 1 ps
step. ``Measure.PushOutAgreesWithADirectRun`` runs its direct deck at the search's own 5 ps step and
holds the delay at the solved offset to 0.2 ps of 1.1 times the reference delay.

Integration method
~~~~~~~~~~~~~~~~~~

Sessions use ngspice's trapezoidal integration. With ``method=gear`` the extracted dfrtp_1 stopped
with ``Timestep too small`` at the corner of a sharp clock ramp on a 0.5 fF load, and the point
failed. Trapezoidal integration ran the same deck, and moved a setup, a hold and a removal value by
at most 0.8 ps against gear. The runner fails any point whose transient stops, so the failure was
seen and not filled in.

Bracket ends at the search range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A bracket end that still does not hold after its widenings is tried once at the edge of the search
range before the search fails. Recovery of dfrtp_1 needs it: its push-out boundary lies some
350 ps above its pass-fail boundary, further than the widenings reach from the pass-fail value.

Deck templates
~~~~~~~~~~~~~~

Each kind of measurement has its template in ``decks/``, as the plan asks. A search repeats one
block of measures that ngspice's control language cannot call as a procedure, so
``decks/search.sp`` is written as one ``while`` loop that holds its trial once and moves through
checking the failing end, checking the passing end and narrowing. The trial is a template of its
own, ``decks/trial_edge.sp`` or ``decks/trial_held.sp``, filled into the search's ``{{trial}}``.
``DeckTemplate.MissingValueIsNamed`` and ``DeckTemplate.SurplusValueIsNamed`` fail every template
with one value missing or one too many, and ``DelayDeck.RunsByHandAndPrintsItsResult`` and
``ConstraintDeck.RunsByHandAndPrintsItsResult`` run filled templates by hand in ngspice.

Constraint searches as built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The searches follow *Ebbage architecture* (section "Measurements") with these additions, which the
review of the searches as built covered.

The secant step is the ITP method (interpolate, truncate and project) in place of Illinois regula
falsi with its rule of bisecting after a step that did not halve the bracket. The Illinois rule was
also tried inside the ITP estimate. It took fewer transients on synthetic curves, but on the
extracted dfrtp_1 a midpoint check of setup took 8.1 to 8.3 transients with it against 7.4 to 7.6
without it, so the estimate is plain regula falsi. On the extracted
dfrtp_1 at tt, with the Illinois step, a midpoint check took 10.5 to 13.0 transients and the
constraint stage 16,329, no fewer than the bisection it replaced. Convex delay curves brought
secant trials to the root from one side, and each step that did not halve forced a bisection. ITP
moves the regula falsi estimate towards the middle by ``kappa * width^2`` and projects it so that
bisection could still finish within the step cap, so the cap of ``ceil(log2(bracket / 0.05 ps)) + 2``
is never passed and a curve that defeats the estimate costs at most the two spare steps.

Pass-fail starts from the trials already made. Its passing end is their least pass, which lies at
or below the second criterion's solution, and a failure above its warm failing end replaces that
end. A held output's glitch search then leaves pass-fail bracketed already. Where the point's
pass-fail values vary, the least pass is an offset above which every trial passed, so the value
written is the safe one even where a failure island lies above a pass.

Within one bracketed search no trial can contradict another, since each lies between the greatest
failure and the least pass seen so far. Every trial of a point is therefore judged by both
criteria, and a pass below a failure under either criterion, in either search, fails the point as
not monotonic. A checked midpoint hands its least pass and greatest failure on to its grid point, with its
reference delay, so that the grid point runs no reference of its own, and a midpoint check of a
held output runs none either. A warm search tries its centre first and checks only the end on the
other side, and no search widens past a pass or failure that the point has already seen.

A pulse whose ramp width passes pass-fail but not the second criterion takes the ramp width as its
pass-fail value and searches the second criterion above it.

The constrained edge's times are set through the elements of a vector, since ``$&`` in an alter
line rounds a time to the six digits that ngspice prints, which is 0.01 ps at 1 to 10 ns. The code
that the plan was first built with placed the edge through ``$&``, so its values carried that
rounding. Every input breakpoint lies on a grid of 1 fs, because ngspice 45 stopped with
``Timestep too small`` where a searched edge broke 0.37 attoseconds from another source's
breakpoint, in setup of dfrtp_1 at ``x = 0`` with equal slews. ``Measure.PushOutAgreesWithADirectRun``
ran into it, and it passes on the grid. Results print each time as whole picoseconds and the
femtoseconds left, for the same six digits.

Faults run through make targets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff runs a fault's ``build`` only in the patched copy, and its ``command`` in the clean copy as
well, so each command builds what it runs: ``make sense`` builds the measure tests and runs the
aged-arc sense test, and ``make devices`` builds ``ebbage`` and runs the device check, both in the
folder that ``make configure BUILD=build/fault`` made. The Makefile sets ccache's base directory to
the root of whichever copy it runs in, so that a copy rebuilds from the cache of the CI build, and the
tests read their cases from the working directory rather than from a compiled-in path.

CI sample
~~~~~~~~~

CI characterises every arc and constraint of the extracted dfrtp_1, and the delay arcs and pin
capacitances of the plain dfrtp_1, as *Ebbage architecture* (section "Budgets") now lists. The plain
constraint tables are left out as a class, because the plain constraint median misses its bound,
and ``make plain-constraints`` measures them outside CI.

Shift assignment and the aged corner as built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan takes storage duty from the template's storage group and gives a stage of several inputs
the function of its inputs' probabilities, taken as independent. As built, both come from the
netlist itself. A switch-level model of the kit netlist settles each node to the rail it reaches
through conducting channels, or keeps its level, and the probabilities of the joint pin and node
states are carried forward one half clock period at a time, with the clocks changing before the
other pins. A latch node then follows its data while enabled and holds otherwise, as the plan
says, and a held value keeps the probability that it had when last enabled, without the template
naming the nodes. Correlated stage inputs are taken jointly, not as independent. doc/ageing.rst
gives the method.

Each phase of the mission is walked on its own, and the final state counts as the last phase, so a
state's duty may differ between two phases that follow different states. The plug-in receives the
duty and transitions of each phase.

An aged table starts from the fresh corner's final grid rather than from the kit's three slews, so
it needs no refinement where the fresh table had none, and its grid points at the kit's slews are
solved before the others, which start from the fresh values moved by the ageing seen there. The
netlist key of ``signoff/hd_seq_rc.toml`` applies to every corner, so the fresh corner's netlist is
also written to ``build/netlists/extracted/tt_025C_1v80/``, as a copy of the extraction.

The duty cross-check runs at the kit's tt corner, 25 °C and 1.8 V, for each system state, on the
characterised netlist before it is degraded, with a half period of 2 ns and 200 steps after a
preamble of 8 steps in the preceding state.

The plan estimated about 8,000 transients for a warm-started aged corner. The constraint stage of
the aged corner ran 12,529 in CI, against 12,784 for the fresh corner, because its grid points solve
both criteria from a fresh value at another operating point, and no checked midpoint joins its
grid. With it, ``.ci/run`` took 78.9 minutes on two cores, over the budget of 45 and the
specification's ceiling of 60, and 31.4 minutes on eight, in the CI runs of commits 54cb707 and
2a5f3ac. With the kept instances and trial windows of the sections above, it took 74.4 minutes on
two cores, as reports/characterisation_tt.md gives, and the miss stands in ``signoff/pending``.

Kept instances
~~~~~~~~~~~~~~

*Ebbage architecture* (section "ngspice sessions") names a worker that keeps one instance loaded
through libngspice's shared API, and two shortcuts that failed: a sourced deck of a control block
alone, which made an empty circuit the current one, and a control block sent line by line, which
stopped inside its first ``while`` loop. The runner takes a third way with the ``ngspice``
program itself. Each worker starts ``ngspice -p`` and feeds it on standard input. It sources the
head once, and then each batch as a file whose first line is ``*ng_script``. ngspice runs such a
file as a script of commands, loops included, and leaves the loaded circuit current. Only plain
commands cross the pipe, each followed by an ``echo`` of a numbered marker.

Against ``ngspice -b`` on the whole deck, two things differed, and both were mended before the
change was taken. ngspice ignores an ``option`` command in a sourced script, so the device check's
sweeps ran at 27 °C whatever temperature they named, which
``DeviceCheck.ThresholdAgreesWithAHandWrittenDeck`` caught as a 1.6 mV threshold error. The sweeps
now use ``set temp``, and the runner refuses a point that holds ``option``. ``meas ... integ``
gave another charge in a sourced script than in a whole deck, 2.1577 against 2.15784 fF on D of
dfrtp_1, though every time point and current agreed to fifteen digits. The capacitance deck now
integrates the current as a vector, which gives 2.15238 fF both ways and agrees with a trapezoid
over the same points. ``DeckCase.KeptInstanceGivesTheResultsOfAWholeDeckByHand`` holds three setup
checks, a delay point and a capacitance point of the extracted dfrtp_1, run in three batches of
one instance, to the lines of ``ngspice -b`` on the whole deck, value for value.
``Runner.BatchReplaysByHandToTheSameResults``, ``Runner.KeepsOneInstanceForEveryBatchOfTheSameHead``,
``Runner.InstanceThatEndsIsReplaced``, ``Runner.InstanceThatPrintsAnErrorIsReplaced``,
``Runner.HeadThatDoesNotLoadFailsItsBatchWithoutRunningIt`` and
``Runner.NetlistRewrittenUnderTheSamePathLoadsAgain`` cover the runner's own rules.

A load of the kit's models takes about 5 s on a quiet core and 8 s on a loaded one. A run starts
one new instance for each 250 transients that its points are expected to run, a delay point one
and a constraint point a quarter of its transient limit, and the delay stage, which starts the
instances, now runs before the capacitance stage, whose three points would otherwise load the
models three times over. ``Runner.StartsOneInstanceForEachLoadsWorthOfTransients`` covers the
rule.

Windows of their own
~~~~~~~~~~~~~~~~~~~~

A trial's window is sized to its own offset. The layout leaves no room around the related ramp,
and each trial moves the edges from the related one on, and those after it, by the room that its
constrained ramp needs beyond the related ramp on either side. The plan's layout also reserved a
whole constrained ramp on each side of the related edge beyond the offset, which at a constrained
slew of 1 ns added 1.67 ns of quiet time before the constrained edge and as much after the clock
edge. *Characterisation*, section "Stimulus timing", gives the rule.
``Measure.TrialWindowsGiveTheValuesOfFixedWindows`` searches a setup and a removal point with
windows of their own and with windows for the whole search range, and holds both criteria to
0.1 ps. ``Measure.PushOutAgreesWithADirectRun``, ``Measure.GlitchBoundAgreesWithADirectRun`` and
``Measure.HoldWithASlowDataRampPassesPassFailAtItsValue`` compare the searched values with direct
decks as before.

First edge
~~~~~~~~~~

The first edge of every transient starts four time steps in, 20 ps, where it started one gap in,
which for a delay point at the largest load is 5 ns. The circuit starts from its operating point,
so nothing settles in that time. On the three setup checks of
``tests/cases/setup_checks_session.sp`` every value came out the same to the femtosecond, and the
transients took 7 % less time.

Centre checks as built
~~~~~~~~~~~~~~~~~~~~~~

Constraint tables are checked at every line midpoint and every cell centre by a bound test on the
written criterion, 3 ps below and above the table's value, as the plan of findings 24 to 28 asks.
*Characterisation*, section "Refinement", gives the rules as built. They add four things to the
plan.

A point with several side states keeps the widest value, so its bound test holds where every side
passes the upper trial and some side fails the lower one. Where it does not hold, only the sides
that failed the upper trial are searched, or every side where all passed the lower trial, since
the others cannot set the widest value. ``BoundTest.WidestSideDecidesInBothOrders`` covers the
rule.

A failing line midpoint can be mended only by a line on its own axis, so one that still fails with
that axis at its cap leaves the table out, like a centre with both axes at their caps. The second
difference that decides a centre's axis is the largest second divided difference on the cell's two
grid lines, over the cell's interval and each neighbouring one, times a quarter of the squared
width of the cell, which is the error that the axis alone leaves at the middle of the cell.

The narrowest pulse is three femtoseconds wider than its ramps rather than as wide as them. At the
ramp width itself the end of the first ramp and the start of the second share a time point, and
each edge time is rounded to the 1 fs grid on its own, which can bring them together by up to 2 fs.
ngspice 45 warns of non-increasing PWL time points in either case, and the runner now fails a point
whose log holds that warning. The constraint searches of earlier commits ran their ramp trials at
the ramp width itself and met this warning, which no rule caught then. A ramp-limited value in the
Liberty is therefore 3 fs above ``s / 0.6``. ``Measure.NarrowestPulseRunsWithoutAWarningAtManySlews``
runs the narrowest CLK pulses at sixteen slews on the plain dfrtp_1, where a margin of 1 fs gave
eight warnings.

Each constraint trial puts a breakpoint half a time step before the end of its window, in the
constrained pin's waveform, which holds its level there. In the first aged run with centre checks,
bound tests of setup_rising rise_constraint stopped with ``Timestep too small`` at 3.043 ns. The
failing transient's window ended there, its last steps of the full 5 ps ran onto that end, and
float rounding left a last step of about 1e-23 s, below ngspice's least step of 1e-11 times the
largest. Over 30 window ends from 3.030 to 3.059 ns, the ends at 3.033, 3.038, 3.043, 3.048,
3.053 and 3.058 ns failed. Ending the window half a picosecond later cleared those 30, but the
reviewer below found the same alignment at another offset. With the breakpoint, the last step runs
from it to the end, and none of the 30 ends failed. The failing deck was run by hand with
``ngspice -b`` for this review.

Histories as built
~~~~~~~~~~~~~~~~~~

The settled state follows *Ebbage architecture* (section "Measurements"): switches of 1 kΩ from each
storage net that the netlist tracer names to each rail, in the one deck head, set by every point
with ``alter`` and opened at the first time step. They connect to the nets inside the cell instance
by their hierarchical names, ``xcell.a_543_47``, so the simulated netlist is the one that signoff
simulates, unchanged. Each transient checks the picked nets at its first time point, its operating
point, rather than in an ``op`` analysis of its own, since the inputs of a point are set trial by
trial. A check that fails skips the transient's measures and fails the point with code 6.

Two things are added to the plan. A constraint case may add ``quiet_ns``, time before its first
measured edge, which the study uses for its quiet times and the template for the time since RESET_B
fell. ``ebbage history`` runs the study from a study template, a cell template whose cases name
their histories, which ``scripts/study/history_template.py`` writes from the cell template.

A case may also hold only its first few steps at the operating point, ``settled_steps``, so that a
history can start settled in one phase and run the rest. The study runs at the four corners of the
starting grid and two slew pairs between them, and a table that no one history holds at its worst
at every pair takes the fewest that do, each as a side state of its own, whose widest value is
kept, as the plan asks where slew pairs disagree.

Kit median of each cell as built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The per-cell rule of finding 36 is built ahead of the second cell, because dfrtp_1 alone missed
it. With recovery taken after a clock pulse in reset, the fresh extracted constraint median came
to 10.45 % over 371 entries in CI of commit 65fc20c, and the library goal of 10 % failed.
``make sample`` now writes the whole library to ``build/kit/``, has signoff compare it with the kit
through ``signoff/hd_seq_rc_kit.toml``, and runs ``ebbage characterise`` again from the cache with
the CSV. The second run refuses a compared library that differs from the one that its points make,
and a CSV whose rows do not describe it. Three decisions go beyond the plan. The aged library keeps
the tables that the fresh one leaves out, since the kit has no aged corner, and its comment says
that they come from the method that missed at the fresh corner. The goal of
``signoff/hd_seq_rc.toml`` follows the rule that finding 17 gave the plain goal, standing exactly
when the fresh library holds a constraint table. ``make sta-checks`` reads the whole library in
``build/kit/``, which holds recovery and removal.

Netlist paths by style
~~~~~~~~~~~~~~~~~~~~~~

*Ebbage architecture* (section "Sign-off") names every corner's netlist
``build/netlists/{corner}/{cell}.sp``, whatever the netlist style. A plain aged run then replaced
the extracted degraded netlist that signoff simulates, even on a refused run, while the Liberty
beside it stayed as it was. Each style now has a folder of its own,
``build/netlists/STYLE/CORNER/CELL.sp``, and ``signoff/hd_seq_rc.toml`` names the extracted one. A
run writes its netlists only after every input has been read and checked, and the duty check
simulates the extraction where it lies rather than writing a copy at the fresh corner's path.
``tests/outputs_test.sh`` holds each refused run to checksums of every file that was there before
and to the same list of files and folders.

Saved vectors
~~~~~~~~~~~~~

Each ``tran`` saves only the vectors that its ``meas`` lines read, after ``delete all``, since
``save`` commands add up within a session. A ``meas`` of a vector that was not saved prints ``no
such vector``, which the runner never forgives, so a deck and its ``save`` line cannot drift apart
into a silent sentinel. ``ParseSession.RefusesAMeasureOfAnUnsavedVectorOnAFailingTrial`` and
``Runner.MeasureOfAnUnsavedVectorFailsNamingTheDeck`` cover it.
