Characterisation
================

``ebbage characterise`` gives a cell its Liberty tables at one corner from ngspice runs of the
project. A hand-written cell template in ``cells/`` says which edges to apply to the cell and what
the output must do. The command turns each table entry into a point, which is a short list of
control lines that run one or more transients and print their verdicts. Points run in batches of
ngspice sessions, and each table is refined where it bends. The results are written as one Liberty
library for the corner and one JSON report for each cell. The limits that the measurements use are
gathered in the table at the end of this manual.

A cell is characterised in three stages, each of which prints its transient count and its time.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - stage
     - what it measures
   * - ``capacitance``
     - the rise and fall capacitance of each pin listed under ``[[capacitance]]``
   * - ``delay``
     - ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` of every arc,
       refined over input slew and output load
   * - ``constraint``
     - every ``rise_constraint`` and ``fall_constraint`` table of setup, hold, recovery, removal and
       minimum pulse width, refined over the related and constrained slews

The constraint stage comes last because it sizes its windows and search brackets from the cell's
own clock-to-output delay at this corner. That delay is the largest ``cell_rise`` or ``cell_fall``
of the arcs whose related pin is a clock, read at the constraint load over the refined slew axis.

Cell template
-------------

A template is a TOML file named after the cell, ``cells/CELL.toml``. It uses Liberty's own names
and is written from the cell's netlist and datasheet function. The Liberty writer emits only the
arcs and constraints that the template lists.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - key
     - content
   * - ``name``
     - the kit's cell name, which is also the subcircuit name in the netlist
   * - ``[storage]``
     - ``group`` (``ff`` or ``latch`` for the writer), ``variables`` as a pair of names, and
       ``attributes`` as ``[name, value]`` pairs written into the storage group as they stand
   * - ``[[pg_pin]]``
     - ``name``, ``pg_type`` and an optional ``voltage_name``, which defaults to the name
   * - ``[[pin]]``
     - ``name``, ``direction`` (``input`` or ``output``), an optional ``function``, and
       ``clock = true`` on clock pins
   * - ``[[arc]]``
     - a timing arc with ``pin``, ``related_pin``, ``timing_type``, ``timing_sense`` and its
       ``[[arc.case]]`` entries
   * - ``[[constraint]]``
     - a timing check with ``pin``, ``related_pin``, ``timing_type`` and its
       ``[[constraint.case]]`` entries
   * - ``[[capacitance]]``
     - a pin whose capacitance is measured, with the ``start`` levels of every input
   * - ``[grid]``
     - the index values that the tables start from

Cases and steps
~~~~~~~~~~~~~~~

Every case describes one stimulus. ``start`` gives each input of the cell a level of 0 or 1, and
``steps`` lists input edges in the order in which they are applied. A step is written ``PIN rise``
or ``PIN fall``. A trailing ``*`` marks the related edge, which carries the table's slew and from
which delays are measured. A trailing ``~`` marks the constrained edge of a constraint case, which
is placed at the searched offset from the related edge. Every other edge is sharp. An arc case
holds exactly one related step, on the arc's related pin, and no constrained step. A constraint
case holds one related step on the related pin and one constrained step on the constrained pin.

The setup case of dfrtp_1 for a rising D reads as follows::

   [[constraint.case]]
   table = "rise_constraint"
   start = { CLK = 0, D = 0, RESET_B = 0 }
   steps = ["RESET_B rise", "D rise~", "CLK rise*"]
   expect = "Q rise"

Arc cases
~~~~~~~~~

An arc case gives ``output = "rise"`` or ``"fall"`` and an optional ``side``, a label for the state
of the other inputs. Cases of one arc with the same output edge are the legal side states of that
edge. Each is simulated at every grid point, and the largest delay and the largest transition are
each kept on their own. The clear arc of dfrtp_1, for example, has four side states of CLK and D.

Constraint cases
~~~~~~~~~~~~~~~~

A constraint case names its ``table`` (``rise_constraint`` or ``fall_constraint``) and its observed
outcome in ``expect``. The outcome is either an output edge that a passing trial makes, written
``"Q rise"`` or ``"Q fall"``, or an output that a passing trial holds, written ``"Q held low"`` or
``"Q held high"``. Setup, hold and recovery of a flip-flop make an edge. Removal of dfrtp_1 holds
Q low, since a passing trial releases the clear late enough after the clock edge that D is not
captured.

The delay of an output edge is measured from the related edge unless the case sets
``delay_from = "constrained"``. The low pulse of CLK on dfrtp_1 uses it, since Q rises on the
second clock edge, which is the constrained one.

A ``min_pulse_width`` constraint names the same pin as ``pin`` and ``related_pin``. Its related
step opens the pulse and its constrained step closes it.

Grid
~~~~

``[grid]`` holds the index values of the starting tables before refinement. Each list holds at
least two numbers in strictly increasing order.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - key
     - unit
     - axis
   * - ``delay_slews``
     - ns
     - input slew of the related pin in delay tables
   * - ``delay_loads``
     - pF
     - output load in delay tables
   * - ``constraint_slews``
     - ns
     - related and constrained slews of constraint tables, and the single axis of pulse-width
       tables

The largest slew of either list becomes ``max_transition`` of every input pin, and the largest
load ``max_capacitance`` of every output pin.

Reading a template fails, naming the file, when it does not parse, when a required key is missing,
when a pin named by an arc, constraint, step or ``expect`` is not a pin of the cell, when a case
gives no start level for some input, or when a case does not hold the related and constrained
steps described above.

Session deck
------------

``decks/cell.sp`` is the head of every session deck. Its placeholders are filled for the cell and
corner, and a placeholder without a value, or a value without a placeholder, is an error.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - placeholder
     - value
   * - ``cell``, ``corner``, ``style``
     - the cell name, the kit corner and the netlist style, in the title line
   * - ``models``, ``process``
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` and the corner's process section
   * - ``netlist``
     - the subcircuit that is simulated, plain or extracted
   * - ``temperature``, ``vdd``
     - the corner's temperature and supply
   * - ``options``
     - ``method=trap``
   * - ``sources``
     - one PWL source for each input, named ``vin_`` and the pin name in lower case
       (``vin_reset_b``), from the pin's node to ground
   * - ``loads``
     - ``cload`` on the first output, and ``cload_PIN`` on each further output, all at the
       constraint load
   * - ``connections``
     - the subcircuit's ports in order, with VPWR and VPB on ``vpwr``, and VGND and VNB on ground

The single supply source ``vsupply`` drives ``vpwr``. Each point sets the input waveforms with
``alter @vin_pin[pwl]`` and the load with ``alter @cload[capacitance]``, so one session serves many
points without loading the models again. A session deck is the head, then a ``.control`` block that
starts with ``set num_threads=1`` and holds the points in turn.

Each session is one ``ngspice -b`` process run under ``stdbuf -oL`` with ``OMP_NUM_THREADS=1``, in
a worker folder ``build/runs/STYLE/CORNER/wN`` that holds the kit's ``spinit`` as ``.spiceinit``.
ngspice buffers standard output when it writes to a file but writes errors at once, so line
buffering is needed to keep an error next to the point that caused it. The runner cuts the points
of a batch into sessions of equal size, one for each of the ``--jobs`` workers where the points a
session may hold allow it and more where they do not, and runs up to ``--jobs`` sessions at once.

Stimulus timing
~~~~~~~~~~~~~~~

Steps are placed in the order listed, each edge starting a gap after the previous one ends. Every
input is a straight ramp, so a slew becomes a full rail-to-rail ramp of the length given in the
limits table, and all times are taken at the ramp's midpoint. Around the related edge the layout
leaves room for every offset that the search may give the constrained edge, and the window ends a
settling time after the last edge. Delay points stretch the gap and settling time with the output
load, and constraint points with the clock-to-output delay.

Trial protocol
--------------

A point decides every transient itself and prints what it decided as lines that start with
``ebb``. The runner builds one result for each point from these lines and from any error lines
that ngspice prints among them.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - line
     - meaning
   * - ``ebb begin KEY#TAG``
     - printed just before each ``tran``. It opens the transient ``TAG`` of point ``KEY``, and the
       runner counts one transient for it.
   * - ``ebb KEY#TAG kind=KIND status=pass|fail NAME=VALUE ...``
     - the verdict on that transient, with ``kind`` ``ref`` (reference run of a constraint),
       ``trial`` (one trial of a search) or ``run`` (a delay or capacitance transient)
   * - ``ebb KEY kind=result status=pass|fail NAME=VALUE ...``
     - the point's result, with no tag. ``status=fail`` is a point that ran correctly and did not
       give a value.

Tags name the transient within its point. ``ref`` is the reference run and ``run`` a delay or
capacitance transient. Search trials begin with ``a`` for the pass-fail criterion or ``b`` for the
second, followed by ``lo`` or ``hi`` and the widening number for a check of a bracket end, or by the
bisection step. Keys name the point.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - key
     - point
   * - ``capacitance/PIN``
     - capacitance of a pin
   * - ``delay/RELATED/PIN/CASE/SLEW/LOAD``
     - one case of an arc at one grid point, in ns and pF
   * - ``constraint/PIN/TYPE/TABLE/RELATED/CONSTRAINED``
     - one constraint table entry at its two slews, in ns

A midpoint check adds ``/check`` before the slews, and a cold retry adds ``/cold`` at the end.

Every value is a number. Constraint trials print ``x``, ``delay`` and ``peak``. A constraint result
prints ``first``, ``second``, ``dref``, ``limited`` and ``both`` when it passes and ``code`` when
it fails. Delay points print ``delay`` and ``slew``, and capacitance points ``rise`` and ``fall``.

Before each ``meas`` the deck sets its quantity to a sentinel, so a measurement that finds no
event leaves a value that the verdict recognises. ngspice reports such a measurement with a line
``Error: measure ...`` and still exits with status 0. The runner forgives that line only inside a
transient whose verdict is a failing ``trial``, and keeps it with the trial. A point fails, with
its deck and log copied to ``build/runs/STYLE/CORNER/failed/KEY``, in every other case listed
below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - output
     - points that fail
   * - a failed ``meas`` in a ``ref`` or ``run`` transient, in a passing trial, or outside a
       transient
     - the point, or every point of the session when the line lies between points
   * - any other ngspice error line, or a warning that ngspice 45 ignored a netlist line or found
       no model
     - the point, or every point of the session when the line lies between points
   * - an ``ebb`` line that does not parse, an unknown key or kind, a status other than ``pass`` or
       ``fail``, a value that is not a number, a tag on a result line or none on a verdict
     - the point
   * - a ``begin`` line without its verdict, a verdict without its ``begin`` line, a missing result
       line, a point that appears twice or not at all
     - the point
   * - a non-zero exit status
     - every point of the session

Results of points that pass these rules are cached in ``build/cache/``. The key is the XXH3-128
hash of the deck head, the session's setup lines, the point's control lines and the ngspice version
string. A cached point replays its stored lines through the same rules and counts no transients.
An entry holds its own key and line count, so a torn entry is run again, and a failed point is
never stored.

Measurements
------------

All thresholds are fractions of the corner's supply, as the limits table gives. Delays are taken
between the delay-threshold crossings of input and output, and transitions between the two
transition-threshold crossings of the output.

Delay and transition
~~~~~~~~~~~~~~~~~~~~

Each grid point of an arc is one transient for each case, with the related edge at the table's slew
and ``cload`` at the table's load. The delay runs from the related input's crossing to the output's
crossing, both looked for after the related ramp starts, and the transition is the time between
the output's two slew crossings. A run is valid only when both crossings are found and the output
ends within the pass-fail band of its new rail. Of several side states, the largest delay and the
largest transition are each kept on their own, so that a table does not jump where another state
becomes the slowest.

Constraint searches
~~~~~~~~~~~~~~~~~~~

A constraint point searches the offset ``x`` of the constrained edge from the related edge. For
setup and recovery the constrained edge lies ``x`` before the related edge, for hold and removal
``x`` after it, and for pulse width ``x`` is the width between the two edges. A larger ``x`` always
passes, and the search relies on it. Each trial moves the constrained edge with ``alter`` and judges
the outcome by two criteria.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - outcome
     - pass-fail criterion
     - second criterion
   * - output edge
     - the output crosses the delay threshold, reaches the pass-fail band of its new rail and stays
       within it to the end of the window
     - pass-fail, and a delay no longer than the reference delay plus the push-out allowance
   * - held output
     - the output never leaves the pass-fail band of its rail, from the start of the related edge
       or of the earliest constrained edge, whichever comes first, to the end of the window
     - the output stays within the glitch bound of its rail over the same time

A trial that passes the second criterion also passes pass-fail, so the second criterion gives the
larger, safer ``x``. The Liberty value is the larger of the two, and the report keeps both. For a
held output the report names the glitch bound as the second criterion, because push-out does not
apply.

Each point first runs a reference transient with the constrained edge at the passing end of the
cold bracket, in a window of its own. The reference must pass pass-fail, and for an output edge it
sets the reference delay. The trials then run in a window cut to the range that the search may
reach.

The cold bracket is sized from the ramps and the clock-to-output delay ``t_cq``. With full ramps
``r_rel`` and ``r_con`` of the related and constrained edges, and the resolution ``e`` of the
limits table, its ends are as follows.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - constraint
     - failing end
     - passing end
   * - setup, hold, recovery, removal
     - ``-(r_rel + r_con + 2 t_cq)``
     - ``r_rel + r_con + 2 t_cq``
   * - min_pulse_width
     - ``r_rel + e``
     - ``3 r_rel + 6 t_cq``

The pass-fail search checks that its failing end fails and its passing end passes, and then
bisects until the bracket is no wider than the resolution. The value is the passing end of the
final bracket. The number of bisection steps is counted from the cold bracket as
``ceil(log2(bracket / e))``, and a search that needs more stops as failed. The second criterion
starts from the pass-fail result. Its failing end is the last failing trial of the pass-fail
search, which needs no check, and its passing end lies the warm half-width above the pass-fail
value.

A grid point starts warm when pass-fail values are known on both sides of it along one grid line,
and a midpoint check when second-criterion values are. The guess is their linear interpolation,
and the bracket is the guess plus or minus the warm half-width. A warm end that does not hold is
moved outward, doubling the step each time, up to the number of widenings in the limits table and
never past the search range. An end that still does not hold is then tried once at the edge of the
search range, which for a cold search is the cold bracket itself. A warm search that still has not
bracketed is searched again from the cold bracket, and the report marks the point
``retried_cold``. A guess whose bracket
would leave the cold bracket is not used.

A point whose result fails gives its reason as a code.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - code
     - reason
   * - 1
     - the reference run does not show the expected outcome
   * - 2
     - the failing end of the bracket passes
   * - 3
     - the passing end of the bracket fails
   * - 4
     - the search ran out of bisection steps

A point is also refused when its deck ran more transients than the search allows, when its result
lacks a value, or when it searched other criteria than it was asked to.

Pulse width
~~~~~~~~~~~

A pulse-width table has one axis, the slew of both edges of the pulse. The failing end of its
bracket is the shortest pulse that still reaches the rail at that slew. When a trial passes there,
the pulse width is limited by its ramps rather than by the cell. The value is then that lower end,
and the report marks the point ``ramp_limited``. The second criterion is tried at the same lower
end and searched upward from it when it fails there.

Pin capacitance
~~~~~~~~~~~~~~~

The pin is ramped from its start level to the other rail and back, with both edges at the
capacitance slew and the other inputs at the levels of the ``[[capacitance]]`` entry. The charge
that the pin's source delivers over each ramp and a short time after it, divided by the swing,
gives ``rise_capacitance`` and ``fall_capacitance``. ``capacitance`` is their mean.

Refinement
----------

A table starts from the ``[grid]`` values, a delay table over slew and load, a constraint table
over related and constrained slew, and a pulse-width table over its one slew. Refinement runs in
rounds. In each round the new grid points are simulated, and then the midpoint of every interval
of every grid line that has not yet been checked. A midpoint misses when its simulated value lies
further from the table's bilinear value than the refinement bound allows, in any table of the
grid. Each axis then gains only its single worst missing midpoint. The misses that wait are judged
again in the next round against the refined table. An axis that has reached its point cap takes no
more points, and its misses are accepted and the refinement reported as capped.

All arcs of a cell are refined in the same rounds, and so are all its constraint tables, so that
the grid points of one round form one batch of sessions and its midpoints another. A delay midpoint
that becomes a grid point keeps its simulated values. A constraint midpoint is searched by the
second criterion only, since that criterion gives the Liberty value, and a midpoint that becomes a
grid point is searched again by both criteria.

After refinement every checked midpoint that is not a grid point is compared with the final table.
The report gives the worst of them for every table. A constraint table whose worst remaining
midpoint lies further from the table than the remaining-midpoint bound is left out.

What is left out
----------------

A table that cannot be trusted is left out of the Liberty rather than filled in. The library is
still written with every other table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - case
     - effect
   * - a delay point of an arc fails
     - the arc's refinement stops and the arc is left out
   * - a constraint point fails, after a cold retry when a warm search did not bracket
     - the table's refinement stops and the table is left out
   * - a constraint table misses the remaining-midpoint bound
     - the table is left out

Each table left out stands under ``missing`` in the cell's report with the first error that stopped
it, and is named on standard error. The command ends by printing how many tables were left out. As
*Ebbage architecture* (section "Liberty") requires, a table left out stands in ``signoff/pending``
by name with its measured error until it passes.

Some failures stop the command instead, with status 1 and no library. These are a template or grid
that does not read, a kit file that cannot be read, an extracted netlist that is missing or does
not map one to one onto the kit's devices, a capacitance point that fails, and constraints with no
measured clock-to-output delay.

Running ebbage characterise
---------------------------

The command runs from the root of the repository, since it reads ``cells/`` and ``decks/`` and
writes under ``build/``. ``PDK_ROOT`` must name the kit root, and ``ngspice`` and ``stdbuf`` must
be on ``PATH``. ::

   build/release/ebbage characterise --cell sky130_fd_sc_hd__dfrtp_1 --netlist extracted --corner tt_025C_1v80

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - option
     - default
     - meaning
   * - ``--cell NAME``
     - required
     - a cell to characterise, given once for each cell. Each needs ``cells/NAME.toml``.
   * - ``--corner NAME``
     - ``tt_025C_1v80``
     - a kit corner name of the form ``tt_025C_1v80``, which gives the process section,
       temperature and supply. The library header is read from the kit's Liberty of the same
       corner.
   * - ``--netlist STYLE``
     - ``extracted``
     - ``plain`` writes the kit's subcircuit to ``build/netlists/plain/CELL.sp``. ``extracted``
       simulates ``build/extracted/CELL.spice`` from ``signoff extract`` after mapping each of its
       devices to a kit device.
   * - ``--jobs N``
     - the number of cores
     - ngspice sessions run at once
   * - ``--output FILE``
     - see below
     - the Liberty file to write
   * - ``--reports DIR``
     - see below
     - the folder for the cells' JSON reports

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - output
     - where
   * - Liberty library ``ebbage_hd_seq__CORNER``
     - ``build/lib/STYLE/CORNER/ebbage_hd_seq__CORNER.lib``
   * - report of each cell
     - ``build/reports/STYLE/CORNER/CELL.json``
   * - session decks and logs, and those of failed points
     - ``build/runs/STYLE/CORNER/``
   * - result cache
     - ``build/cache/``

Each session deck in ``build/runs/`` runs by hand with ``ngspice -b session.sp`` from its folder.

The report of a cell holds the following.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - key
     - content
   * - ``cell``, ``corner``, ``style``, ``ngspice``
     - what was characterised, and the ngspice version string
   * - ``netlist_hash``
     - the XXH3-128 hash of the simulated subcircuit as read
   * - ``stages``
     - transients, cached points, sessions and seconds of each stage
   * - ``capacitance``
     - rise and fall capacitance of each pin, in pF
   * - ``arcs``
     - for each arc, its refinement rounds, simulated grid points, axis lengths, whether it was
       capped, and the worst checked midpoint of each table in SI units
   * - ``clock_to_output_ns``
     - the delay that sized the constraint windows and brackets
   * - ``constraints``
     - for each table, its refinement rounds, counts of grid points and midpoints, axis lengths,
       cap flag and worst checked midpoint, ``worst_midpoint_error_ps`` and its transients. Under
       ``searches`` it lists every searched
       point with both criteria (pass-fail is empty on a midpoint check), the second criterion's
       name, the Liberty value, the reference delay, its transients and the flags
       ``midpoint_check``, ``warm``, ``retried_cold`` and ``ramp_limited``.
   * - ``missing``
     - every arc and constraint table left out, with its first error

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - limit
     - value
     - source
   * - delay threshold, input and output
     - 50 % of the supply
     - ``delay.cpp``, ``constraint.cpp``
   * - transition thresholds
     - 20 % to 80 % of the supply
     - ``delay.cpp``
   * - full ramp of a slew ``s``
     - ``s / 0.6``
     - ``ramp_of``
   * - slew of sharp edges
     - 10 ps
     - ``Conditions::sharp_slew``
   * - gap between edges, at least
     - 0.2 ns
     - ``Conditions::gap``
   * - gap and settling time of a delay point
     - each 0.6 ns plus 25 ps for each fF of load
     - ``settle_for_load``
   * - gap of a constraint point
     - ``t_cq``
     - ``characterise``
   * - settling time of a constraint point
     - ``2 t_cq``
     - ``characterise``
   * - settling time of a capacitance point
     - 1 ns
     - ``Conditions::settle``
   * - pass-fail band
     - 10 % of a rail
     - ``SearchLimits::rail``
   * - push-out allowance
     - 10 % of the reference delay
     - ``SearchLimits::pushout``
   * - glitch bound
     - 5 % of the swing
     - ``SearchLimits::glitch``
   * - search resolution ``e``
     - 0.5 ps
     - ``SearchLimits::resolution``
   * - warm half-width
     - 16 ps
     - ``SearchLimits::warm_half_width``
   * - widenings of a bracket end
     - 3
     - ``SearchLimits::widenings``
   * - transients of a constraint point, at most
     - ``2 + 2 (2 (2 + widenings) + steps)``
     - ``trial_limit``
   * - delay refinement bound
     - 2.5 % and 1 ps, whichever is larger
     - ``Plan::delay_rule``
   * - delay points an axis, at most
     - 12
     - ``Plan::delay_rule``
   * - constraint refinement bound
     - 1.5 ps
     - ``Plan::constraint_rule``
   * - constraint points an axis, at most
     - 8 on two-axis tables, 12 on pulse-width tables
     - ``Plan::constraint_rule``, ``Plan::pulse_points``
   * - refinement rounds, at most
     - 16
     - ``Plan::delay_rule``, ``Plan::constraint_rule``
   * - remaining-midpoint bound of a constraint table
     - 3 ps
     - ``Plan::midpoint_bound``
   * - constraint load
     - 2 fF
     - ``Plan::constraint_load``
   * - capacitance slew
     - 0.1 ns
     - ``Plan::capacitance_slew``
   * - transient time step
     - 5 ps
     - ``Conditions::step``
   * - ngspice threads per session
     - 1
     - ``session_text``, ``session_environment``
   * - points per session, at most
     - 40
     - ``RunOptions::points_per_session``
