Design review
=============

*Design review of the architecture* lists twelve findings against *Ebbage architecture*, each
with the fix made to the plan, and asks for a test or run in this repository that covers it. This
document gives that test or run for each finding, or says which part of Ebbage will build it.
A later review of the plan found four more cases, given in the second table. The last section
records the changes made to the architecture since the plan, for the same review as the plan.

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
     - Storage duty is taken from the template's storage group in each system state.
     - Not built yet (shift assignment).
   * - 6
     - An aged corner whose final state is not a kit corner keeps the tt values of ``nom_*`` and
       ``voltage_map`` in its header, and signoff refuses it.
     - medium
     - ``nom_*``, ``voltage_map`` and the operating conditions are written from the final state.
     - Not built yet (aged corner). ``Liberty.AgedHeaderIsWrittenFromTheFinalState`` in
       ``tests/liberty_test.cpp`` writes a header for 1.62 V and 125 °C, reads it back and has
       OpenSTA read the library.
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
     - Not built yet (duty cross-check).
   * - 12
     - The plain netlist lies close to the 25 % bound on its median error against the kit's
       tables.
     - medium (risk)
     - None to the bound, which may not be widened. A plain cell that misses is left out of the
       plain library and listed with its measured error.
     - Signoff's reference figure for the plain library is printed in CI. A plain cell that misses
       is left out and listed in ``signoff/pending``.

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
     - Not built yet (duty cross-check). The rule stands in the row ``ebbage:duty_crosscheck``.
     - not built yet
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

A midpoint check of a constraint table searches only the second criterion, which gives the Liberty
value, because a trial that passes the second criterion also passes pass-fail. Grid points search
both criteria and report both, so a midpoint that becomes a grid point is searched again.
``Search.MidpointCheckKeepsTheSecondCriterionOnly`` covers the reading of such a point.

Cold retry of a warm search
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A warm search that does not bracket within its widenings is searched again from the cold bracket,
instead of failing its table. A guess interpolated along a grid line can lie further from the value
than the widenings reach, and such a point can still be measured from the cold bracket. The report
marks each point that was retried. No unit test covers the retry yet.

Window of the reference run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference run of a constraint point has a window of its own, with the constrained edge at the
passing end of the cold bracket. The trials use a window cut to the range that the search may
reach, so that a warm search does not pay for the reference's long window on every trial.
``Measure.PushOutAgreesWithADirectRun`` compares the reference delay with a direct run, and
``Layout.ConstrainedEdgeHasRoomOnBothSides`` checks the room that a window leaves for the
constrained edge.

Slowest side state
~~~~~~~~~~~~~~~~~~

Of several side states, the largest delay and the largest transition are each taken on their own,
so that a table does not jump where another state becomes the slowest.
``Search.SlowestSideStateIsKeptInBothOrders`` covers it with unequal values in both orders.

Session output and workers
~~~~~~~~~~~~~~~~~~~~~~~~~~

Sessions run under ``stdbuf -oL``, because ngspice buffers standard output in a file while it
writes errors at once, and an error would otherwise land among lines printed earlier. The runner
spreads the points of a batch evenly over the workers, up to the points a session may hold, so that
a small batch does not leave workers idle. ``Runner.ErrorBetweenPointsFailsTheWholeSession``,
``Runner.SplitsPointsEvenlyOverWorkers`` and ``Runner.PointsPerSessionSplitsJustPastTheLimit``
cover it.

Time step
~~~~~~~~~

Constraint and delay transients use a 5 ps time step. Against a 1 ps step, a 25 ps step moved
setup values by several times the constraint refinement bound, while a 5 ps step kept them within
it. ``Measure.PushOutAgreesWithADirectRun`` and ``Measure.GlitchBoundAgreesWithADirectRun`` compare
searched values with direct runs at a 1 ps step.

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

The plan has one template in ``decks/`` for each measurement kind. The circuit part of every session
is the one template ``decks/cell.sp``, and the control text of each point (delay, capacitance,
constraint search and pulse width) is written by ``src/measure/`` from the cell template's stimulus,
because a search's trials, its bracket checks and its widenings repeat one block of measures that
ngspice's control language cannot call as a procedure. Every session deck is kept in ``build/runs/``
and runs as it is with ``ngspice -b``; those of failed points are kept under ``failed/``. A template
for each kind is not built.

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

The plan's CI sample characterises dfrtp_1 on both netlist styles. A full run of every arc and
constraint of dfrtp_1 takes 15,600 to 17,400 transients on each style, so CI characterises the
extracted netlist only, which carries the flow. The plain dfrtp_1 misses the kit median of its
constraints, so it is left out of the plain library, whose only corner is then dropped, and it stands
in ``signoff/pending`` with its measured error. ``make plain`` characterises it outside CI.
