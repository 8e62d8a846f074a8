Characterisation
================

``ebbage characterise`` gives a cell its Liberty tables at one corner from ngspice runs of the
project. A hand-written cell template in ``cells/`` says which edges to apply to the cell and what
the output must do. The command turns each table entry into a point, which is a short list of
control lines that run one or more transients and print their verdicts. Points run in batches of
ngspice sessions, and each table is refined where it bends. The results are written as one Liberty
library for the corner and one JSON report for each cell. The limits that the measurements use are
gathered in the table at the end of this manual.

A cell is characterised in three stages, in the order below. Each prints its transient count, its
model loads with the core time they took beside the stage's whole core time, and its time.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - stage
     - what it measures
   * - ``delay``
     - ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` of every arc,
       refined over input slew and output load
   * - ``capacitance``
     - the rise and fall capacitance of each pin listed under ``[[capacitance]]``
   * - ``constraint``
     - every ``rise_constraint`` and ``fall_constraint`` table of setup, hold, recovery, removal and
       minimum pulse width, refined over the related and constrained slews

The delay stage starts the ngspice instances that the other two stages go on using, so that the
three capacitance points do not each load the models. The constraint stage comes last because it
sizes its windows and search brackets from the cell's own clock-to-output delay at this corner.
That delay is the largest ``cell_rise`` or ``cell_fall`` of the arcs whose related pin is a clock,
read at the constraint load over the refined slew axis.

These counts go to standard output on a line that starts with ``stage``. On standard error each
stage also prints a progress line after every round of its refinement, and whenever the points
that have finished pass another tenth of the round's points. ::

   constraint sky130_fd_sc_hd__dfrtp_1: round 2, 340 of 1120 points, 780 left, 4210 transients so far

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - field
     - meaning
   * - stage and cell
     - ``delay``, ``capacitance`` or ``constraint``, and the cell's name
   * - ``round N``
     - the stage's round, counted from 1 over the rounds that simulate anything. The capacitance
       stage has one.
   * - ``DONE of TOTAL points``
     - the round's points that have finished, simulated or replayed from the cache, out of the
       points of every run that the round has started so far
   * - ``LEFT left``
     - ``TOTAL`` less ``DONE``
   * - ``T transients so far``
     - the transients simulated since the stage began. Replayed points add none, so the last line
       of a stage gives the same count as its ``stage`` line.

A line is due by counts alone, never by time. Points count as finished when their batch ends, and
replayed points as soon as they are read, so a batch that passes several tenths at once prints one
line. A round of fewer than ten points prints only the line at its end. No line is due when every
point of the round so far has finished, because the round then either ends with its own line or
starts another run at once, so the line at the end of a round is the only one that shows ``0 left``.
A round runs its midpoints or bound tests after its grid points, and may go on to cold retries of
warm searches, bisection steps that find the onset of a ramp limit and searches of failed bound
tests. The points of each such run join ``TOTAL`` when it starts, so ``TOTAL`` grows within a round.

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

Histories
~~~~~~~~~

Some constraints depend on how long the cell has idled before the measured edges, because a node
that no channel drives creeps towards its operating-point level below threshold. A case therefore
states the history that it is measured at.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - key
     - history
   * - ``history = "steps"``
     - the default: the steps run one gap apart, from the operating point of the starting levels
   * - ``history = "settled"``
     - the steps before the first measured step are held at the operating point. The inputs start
       at the levels that those steps leave, the storage nets start at the rails that those steps
       leave them at, and the transient runs from the first measured step on.
   * - ``settled_steps``
     - with a settled history, the count of leading steps held at the operating point, where the
       steps after them up to the first measured step still run. It defaults to all of them.
   * - ``quiet_ns``
     - time in ns added before the first measured edge, where steps come before it

The storage nets are the gate nets that the netlist tracer of *Ageing a cell* names as stored. The
switch model of the kit's netlist gives the rail of each after the steps before the first measured
step, from every state that the cell can reach, and a net whose rail those steps leave open stops
the command before the first simulation. The deck head holds two switches of 1 kΩ for each storage
net, one to each rail, and every point sets every switch with ``alter``. A settled case closes the
switch to each net's rail at the operating point and opens it at the first time step, and every
other point leaves all switches open, so that no kept instance carries a pick from one point to the
next. A weak current pull did not pick the state of dfrtp_1, and a ``.nodeset`` cannot change
between points of one deck head. Each transient of a settled case checks every picked net at its
first time point, the operating point, and again where its first edge starts, four time steps in,
after the switches have opened. A net further than the pass-fail band from its rail at either time
fails the point with code 6, since the case would then run from another state than the one it
names: the first check catches a pick that the operating point did not take, and the second a
state that the cell holds only while the switches force it.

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

Reading a template fails, naming the file, the line and the key (as ``pin[0].clok`` or
``constraint[2].case[0].steps[1]``), when it does not parse, when a key is unknown or a value has
the wrong type, when a required key is missing, when a value lies outside Liberty's own names (a
storage group other than ``ff`` or ``latch``, an unknown ``pg_type``, ``timing_type`` or
``timing_sense``), when a pin named by an arc, constraint, step or ``expect`` is not a pin of the
cell or has the wrong direction, when a case gives no start level for some input, or when a case
does not hold the related and constrained steps described above. A constraint case may add
``side``, a label for the state of the other inputs, as an arc case does.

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
``alter @vin_pin[pwl]`` and the load with ``alter @cload[capacitance]``, so one instance serves many
points without loading the models again. A session deck is the head, then a ``.control`` block that
starts with ``set num_threads=1`` and holds the points of one batch in turn. Before each ``tran`` a
point runs ``delete all`` and saves only the vectors that its ``meas`` lines read. A ``meas`` of a
vector that the point did not save fails the point on any transient, with its deck named, and is
never forgiven as a failing trial's missing event.

A delay point's control text is ``decks/delay.sp`` and a capacitance point's ``decks/capacitance.sp``,
filled under the same rule. The code fills in the numbers: source waveforms, load, step and stop
time, node names, edges, measure levels and windows. The template holds the method: the sentinels,
the measures, the judgement and the ``ebb`` lines. The device check builds its testbench from
``decks/device.sp`` and each sweep from ``decks/device_sweep.sp``.

Each worker keeps one ngspice instance, ``ngspice -p`` under ``stdbuf -oL`` with
``OMP_NUM_THREADS=1``, in a worker folder ``build/runs/STYLE/CORNER/wN`` that holds the kit's
``spinit`` as ``.spiceinit``. The instance reads its commands on standard input. It loads the head
once, as ``head.sp``, runs the session's setup lines from ``setup.sp``, and then sources each batch
of points as ``batch.sp``, a script whose first line is ``*ng_script``, so that the loaded circuit
stays the current one. Each command ends with an ``echo`` of a numbered marker, and the runner
reads the instance's output up to the marker's line. ngspice buffers standard output when it
writes to a pipe but writes errors at once, so line buffering is needed to keep an error next to
the point that caused it.

An instance is kept for the next batch, and for the next run of the same command, while the head,
the text of every file that the head includes, the setup lines and the ``.spiceinit`` stay the same.
An instance that ends during a batch, or that prints an error line, fails every point of that
batch and is replaced by a fresh one that loads the models again. A head that does not load fails
the points of its batch without running them. ngspice 45 ignores an ``option`` command in a sourced
script without a word, so the runner refuses a point that holds one, and the device check sets its
temperature with ``set temp``.

The runner cuts the points of a batch into sessions of equal size, one for each of the ``--jobs``
workers where the points a session may hold allow it and more where they do not. It uses every
instance that it finds loaded, and starts one new instance, up to ``--jobs``, for each 250
transients that its points are expected to run, because a load costs as much as about 30
transients. A delay or capacitance point is expected to run one transient, and a constraint point
a quarter of its transient limit, which is about what the searches of dfrtp_1 ran. Each batch is also
written out whole as ``session.sp``, the head and a ``.control`` block of its points, and its output
as ``session.log``. ``ngspice -b session.sp`` run by hand in the worker folder prints the same
``ebb`` lines, as ``DeckCase.KeptInstanceGivesTheResultsOfAWholeDeckByHand`` holds on three setup
checks, a delay point and a capacitance point of the extracted dfrtp_1.

Stimulus timing
~~~~~~~~~~~~~~~

Steps are placed in the order listed, each edge starting a gap after the previous one ends. The
circuit starts from its operating point, so the first edge needs no gap and starts four time steps
into the transient. Every input is a straight ramp, so a slew becomes a full rail-to-rail ramp of the length given in the
limits table, and all times are taken at the ramp's midpoint. The window ends a settling time after
the last edge. Delay points stretch the gap and settling time with the output load, and constraint
points with the clock-to-output delay.

Each constraint trial has a window of its own. The layout places the other steps around the related
ramp alone, and the trial at offset ``x`` makes room for its constrained ramp where that ramp
reaches beyond the related one. The edges from the related one on move later by the room needed
before it, ``max(0, -sign * x + (r_con - r_rel) / 2)``, the edges after it by the room needed after
it, ``max(0, sign * x + (r_con - r_rel) / 2)``, and the window ends that much later, rounded up to a
whole picosecond. The constrained pin's waveform holds a breakpoint half a time step before the
window's end, at the level it holds there, because a transient whose full steps ran onto the end
came within about 1e-23 s of it and stopped with ``Timestep too small``. ``sign`` is -1 where the constrained step comes before the related one in the
template and 1 where it comes after. The constrained ramp therefore starts one gap after the
previous step ends, or the related ramp does where it starts first, and the settling time follows
whichever of the two ramps ends last. Neither the quiet span before the constrained edge nor the
settling after it grows with the offset of the reference run or the width of the search range.
Every source is set again for each trial, and the measures look for their events from the related
ramp's start, which moves with it. ``Measure.TrialWindowsGiveTheValuesOfFixedWindows`` searches a
setup and a removal point both ways, with every trial in the window of the widest offset that its
search may reach, as trials were before, and holds the values to 0.1 ps of each other.

Trial protocol
--------------

A point decides every transient itself and prints what it decided as lines that start with
``ebb``. The runner builds one result for each point from these lines and from any error lines
that ngspice prints among them. An error line fails every point of its batch, since the instance
may have run the points after it on a changed circuit.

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
capacitance transient. Search trials are ``a`` for the pass-fail criterion or ``b`` for the second,
followed by the trial's number within its search. ``ramp`` is the narrowest pulse, ``x``
the one trial of an offset point, and ``c1`` and ``c2`` the lower and upper trials of a bound test.
Keys name the point.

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

A side state adds its number after the table. A bound test adds ``/bound`` before the slews, and
the search of a check whose test did not hold adds ``/check``. A cold retry adds ``/cold`` at the
end.

Every value is a number. Constraint trials print ``x``, ``delay`` and ``peak``. A constraint result
prints ``first`` (pass-fail), ``first_lo``, ``second``, ``second_lo`` and ``dref`` each as ``NAME_ps``
and ``NAME_fs``, the steps ``first_steps`` and ``second_steps``, and ``limited``, when it passes, and
``code`` when it fails. A bound test prints ``low_ok``, ``high_ok`` and ``high_run``, ``dref``, and
the least pass and greatest failure of each criterion. Delay points print ``delay`` and ``slew``, and capacitance points ``rise`` and ``fall``.

Before each ``meas`` the deck sets its quantity to a sentinel, so a measurement that finds no
event leaves a value that the verdict recognises. ngspice reports such a measurement with a line
``Error: measure ...`` and still exits with status 0. The runner forgives that line only inside a
transient whose verdict is a failing ``trial``, and keeps it with the trial. A point fails, with
its deck and log copied to ``build/runs/STYLE/CORNER/failed/KEY``, in every other case listed
below. A point that ran correctly and gave no value, such as a search whose bracket did not hold
or that was not monotonic, keeps its deck and log there too.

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
   * - a ``meas`` of a vector that the point did not save (``no such vector``)
     - the point, or every point of the session when the line lies between points
   * - more transients than the point allows, also when its result is replayed from the cache
     - the point
   * - an instance that ends during its batch, with any exit status
     - every point of the batch

Results of points that pass these rules are cached in ``build/cache/``. The key is the XXH3-128
hash of the deck head, the session's setup lines, the point's control lines, the text of the
session's ``.spiceinit`` and the ngspice version string. In the head, the path of each
``.include`` and ``.lib`` line is replaced by the hash of the text that it names, so a netlist
extracted again or written over the same path misses the cache, and the same text under another
path hits it. A ``.lib`` file is hashed together with every file that it includes in turn, which
for the kit's combined model library is 194 files, once for each run of the command. A path in the
head must be absolute, since ngspice reads it from the worker's folder, and a named file that
cannot be read stops the run with the file and the lines that named it. A cached point replays its
stored lines through the same rules and the same transient limit, and reports the transients that
it first ran, while the stage counts only those simulated in the run. An entry holds its own key
and line count, so a torn entry is run again, and a failed point, one refused for its transients
among them, is never stored.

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
passes. Each trial moves the constrained edge and judges the outcome by two criteria.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - outcome
     - pass-fail criterion (``ok1``)
     - second criterion (``ok2``)
   * - output edge
     - the output crosses the delay threshold, reaches the pass-fail band of its new rail, does not
       cross back over the delay threshold after that, and lies within the band at the end of the
       window
     - pass-fail, and a delay no longer than the reference delay plus the push-out allowance
   * - held output
     - the output never leaves the pass-fail band of its rail, from the start of the related edge
       or of the earliest constrained edge, whichever comes first, to the end of the window
     - the output stays within the glitch bound of its rail over the same time

A trial that passes the second criterion also passes pass-fail, so the second criterion gives the
larger, safer ``x`` and is the value written to the Liberty. The report keeps both. For a held
output the report names the glitch bound as the second criterion, because push-out does not apply.

The method is in six deck templates. ``decks/trial_edge.sp`` and ``decks/trial_held.sp`` run one
transient and judge it. ``decks/search.sp`` finds the least passing ``x`` of one criterion.
``decks/constraint.sp`` and ``decks/pulse.sp`` make a table point of a reference run and two
searches. ``decks/bound.sp`` checks a table between its grid points, as *Refinement* describes.
``decks/offset.sp`` runs one trial at a given offset, for direct comparisons.

Each point first runs a reference transient with the constrained edge at the passing end of the
cold bracket, in the window of that offset. A point that a check tested or searched before takes the
reference delay of its check, and a check of a held output runs no reference, since a held output's
reference gives no value and the passing trial shows that the output is held. The reference must
pass pass-fail, and for an output edge it sets the reference delay. Each trial then runs in the
window of its own offset.

The second criterion is solved first. For an output edge it is the root of
``delay(x) = 1.1 * reference delay``, found by the interpolate, truncate and project method (ITP)
on a bracket that closes to the root resolution. Each step takes the regula falsi estimate
between the two ends, moves it towards the middle of the bracket by ``kappa * width^2`` with ``kappa`` 0.2 over
the starting width, and keeps it close enough to the middle that bisection could still finish
within the step cap. Each offset is put on the 1 fs grid of the input breakpoints before its
trial, and a step that lands within 0.5 fs of an end of the bracket takes the bracket's middle
instead, since it would run that end's trial again and leave the bracket as it was. A smooth delay then converges faster than bisection, and
a curve that defeats the estimate costs at most the cap's two spare steps. A trial that fails
pass-fail has no usable delay, and a step is a bisection whenever an end of the bracket has none.
A held output's peak jumps from one rail to the other within a fraction of a picosecond and gives
no value to interpolate, so its glitch bound is bisected to the same resolution.

Pass-fail is then bisected to the search resolution. Every trial so far was judged by it too, so
its least pass, which lies at or below the second criterion's solution, is the passing end, and a
failure above the warm failing end is a closer failing end. Otherwise the failing end is the
interpolated pass-fail value less the warm half-width, or the cold failing end. Where the
interpolated value plus the warm half-width lies below the least pass, that is the passing end
instead, checked like any warm end. A held output's glitch search leaves pass-fail bracketed to a
fraction of the resolution, so its pass-fail search needs no trial of its own.

The cold bracket is sized from the ramps and the clock-to-output delay ``t_cq``. With full ramps
``r_rel`` and ``r_con`` of the related and constrained edges, its ends are as follows.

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
     - ``r_rel`` and 3 fs
     - ``3 r_rel + 6 t_cq``

A search checks that its failing end fails and its passing end passes before it narrows. A warm
search tries its centre first and checks only the end on the other side of it. An end that does
not hold is moved outward, doubling the step each time, up to the number of widenings in the
limits table and never past the search range, and stops at a pass or failure that the point has
already seen, which needs no trial. An end that still does not hold is
tried once at the edge of the search range, which for a cold search is the cold bracket itself.
Narrowing steps are counted, at most ``ceil(log2(bracket / resolution)) + 2`` from the bracket at
the start of narrowing.

A table point starts warm from its neighbours. The second criterion's start is the linear
interpolation of second-criterion values along a grid line, and pass-fail's of pass-fail values.
The bracket is the start plus or minus the warm half-width, and the start itself is the first
trial. A warm search that has not bracketed
after its widenings is searched again from the cold bracket, and the report marks the point
``retried_cold``. A start whose bracket would leave the cold bracket is not used.

Every trial of a point is judged by both criteria, and under each the passes must all lie above
the failures. A point where a trial passes below one that fails, in either search, fails as not
monotonic, with its deck and log kept. Within one search no trial can show this, since each lies
between the greatest failure and the least pass seen so far. The searches of the two criteria
look at different offsets, so each checks the other. A point that a check tested or searched before
starts from the least pass and greatest failure of its check under each criterion, and takes them
as ends of its brackets that need no trial.

Edge times that a trial moves are set as elements of a vector that is then given to
``alter @vin_PIN[pwl]``, since ``$&`` in an alter line would round them to the six digits that
ngspice prints. Every input breakpoint lies on a grid of 1 fs, because ngspice stopped with
``Timestep too small`` where a searched edge broke a fraction of an attosecond from another
source's breakpoint. For the same reason of six printed digits, a result gives each time as whole
picoseconds and the femtoseconds left.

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
     - the search ran out of steps
   * - 5
     - a trial passes below one that fails, so the point is not monotonic
   * - 6
     - a picked storage net lies off its rail at the operating point

A point is also refused when its deck ran more transients than the point allows, when its result
lacks a value or gives a time that is not whole picoseconds and femtoseconds, when a bracket ends
on the wrong side of its value, or when a searched check on the grid did not keep its value within
0.01 ps.

Pulse width
~~~~~~~~~~~

A pulse-width table has one axis, the slew of both edges of the pulse. A pulse cannot be narrower
than its ramps, so the first trial after the reference is the narrowest pulse, which is three
femtoseconds wider than one ramp. Each edge time is rounded to the 1 fs grid of the input
breakpoints on its own, which can bring the end of the first ramp and the start of the second
together by up to 2 fs. Where it passes the second
criterion, that width is the value of both criteria and the report marks the point
``ramp_limited``. Where it passes pass-fail only, pass-fail takes that width and the second
criterion is searched above it. Otherwise both are searched above it, and the narrowest pulse is
their known failing end. A point whose check has already shown the outcome of a pulse as wide as its
ramps, or of a wider pulse that failed, runs no ramp trial. No trial is ever built narrower than
the narrowest pulse. Below it the second ramp would start before the first one ends, and at the
ramp width itself the two would share a time point. ngspice 45 takes either with only a warning
about non-increasing PWL time points, so the code refuses such an offset and the runner fails a
point whose log holds that warning.

A pulse on an asynchronous pin is measured in every legal side state that its template lists, each
a search of its own with its own warm starts, and the table keeps the widest value at each point.
The low pulse of RESET_B on dfrtp_1 has four, with CLK and D each at 0 and 1.

Pin capacitance
~~~~~~~~~~~~~~~

The pin is ramped from its start level to the other rail and back, with both edges at the
capacitance slew and the other inputs at the levels of the ``[[capacitance]]`` entry. The charge
that the pin's source delivers over each ramp and a short time after it, divided by the swing,
gives ``rise_capacitance`` and ``fall_capacitance``. ``capacitance`` is their mean. The charge is
the trapezoidal integral of the source's current, ``integ`` of the vector read at the window's ends.
ngspice's own ``meas ... integ`` gave another value in a sourced script than in a whole deck, in the
fifth digit, and the vector's integral gives the same in both.

Refinement
----------

A table starts from the ``[grid]`` values, a delay table over slew and load, a constraint table
over related and constrained slew, and a pulse-width table over its one slew. Refinement runs in
rounds. All arcs of a cell are refined in the same rounds, and so are all its constraint tables,
so that the grid points of one round form one batch of sessions and its checks another.

Delay tables
~~~~~~~~~~~~

In each round the new grid points are simulated, and then the midpoint of every interval of every
grid line that has not yet been checked. A midpoint misses when its simulated value lies further
from the table's bilinear value than the refinement bound allows, in any table of the grid. Each
axis then gains only its single worst missing midpoint, and that midpoint becomes a grid point with
its simulated values. The misses that wait are judged again in the next round against the refined
table. An axis that has reached its point cap takes no more points, and its misses are accepted and
the refinement reported as capped.

Constraint tables
~~~~~~~~~~~~~~~~~

A constraint table is checked at two kinds of point of its grid: the midpoint of every interval on
every grid line, where one slew lies on the grid, and the centre of every cell, where both lie off
it. Bilinear interpolation misses at a line midpoint by the error of one axis, and at a centre by
about the sum of both, so neither kind covers the other. A pulse-width table has line midpoints
only.

Each check is a bound test, ``decks/bound.sp``. It runs the reference and two trials on the written
criterion, the second, with the constrained edge at the table's interpolated value less the bound,
which must fail, and plus the bound, which must pass. Three transients then show that the written
value lies within the bound of the table, where a search would take about nine. A pulse's lower
trial is never narrower than the narrowest pulse. Where the interpolated value less the bound lies
below it, the lower trial is the narrowest pulse itself, and a pulse that passes there is
ramp-limited and needs no upper trial. Between two ramp-limited grid points the table is exact,
since ``s / 0.6`` is linear in ``s``, so such a check runs the narrowest pulse and nothing below it.

A pulse-width value is the larger of the width that the cell needs and the narrowest pulse, so the
table bends where the ramps begin to set the width. On an interval with one ramp-limited end the
bend can lie up to twice the bound from the table while the midpoint lies within it. Such a check
therefore also bisects the slew on the narrowest pulse, to the onset resolution, to find the least
slew at which every side state is ramp-limited. Where the table lies further than the bound from the
narrowest pulse there, that slew is the check's failing point, and its line goes through it. The
onset of an interval end is found once.

A point with several side states keeps the widest value, so its bound holds where every side passes
the upper trial and some side fails the lower one. Where it does not hold, the sides that failed
the upper trial are searched on the second criterion, or every side where all passed the lower
trial. Each search starts from the trials of its test, which are ends of its bracket that need no
trial, and from the test's reference delay. The widest searched value is the check's value. A
trial that passes below one that fails makes the check fail as not monotonic, and its table is left
out.

Each axis then gains the grid line through its worst failing point. A line midpoint goes to the
axis along which it lies. A failing centre goes to the axis whose second difference across the
cell is larger, or to the other axis where that one is at its cap. The second difference of an
axis is the largest second divided difference on the cell's two grid lines, over the cell's
interval and each neighbouring one, times a quarter of the squared width of the cell, which is what
that axis alone leaves at the middle of the cell. An axis of two points has none, and a tie goes
to the first axis. A failing point that no axis with room can mend, a line midpoint whose own axis
is at its cap or a centre with both axes at theirs, stops the table's refinement and leaves the
table out, named with the largest error found.

A check whose test held stays held while its interval or cell stands, since the bilinear value
there depends only on the grid points around it. A searched check keeps its value. Where a new line
passes through it, it becomes a grid point that needs only its pass-fail search below that value.
Where a new line passes through a check that held, the grid point starts its search from the two
trials of the test, six picoseconds apart, with the test's reference delay. Searched points that
wait off the grid are judged again each round against the refined table. No point is searched
twice.

After refinement every searched point that is not a grid point is compared with the final table,
and the report gives the worst of them for every table.

An aged corner starts from the fresh corner's final grid and may add lines of its own up to the
same caps.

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
   * - a check of a constraint table fails its bound where no axis with room can take its line
     - the table is left out
   * - the command is given ``--leave-out-constraints``
     - every constraint table of the cell is left out, as one class
   * - the command is given ``--leave-out TYPE``
     - every table of that timing type is left out by name, unmeasured

Each table left out stands under ``missing`` in the cell's report with the first error that stopped
it and the key of the row that ``signoff/pending`` must hold for it, and is named on standard
error. Keys read ``ebbage:table:CELL/STYLE/PIN/TIMING_TYPE/TABLE``, with ``STYLE/CORNER`` in
place of ``STYLE`` at an aged corner,
``ebbage:arc:CELL/STYLE/RELATED_PIN/PIN/TIMING_TYPE`` and ``ebbage:constraints:CELL/STYLE``.
``ebbage pending REPORT...`` exits with status 1, naming each key, when a report leaves out an item
that ``signoff/pending`` does not list, and fails on a report or pending list that does not read. The command ends by printing how many tables were left out. The library's header comment names
each of them too, one ``Left out:`` line for each item of the reports' ``missing`` lists, with the
cell, the arc, table or class, the measured error or reason, and the ``signoff/pending`` key, so
that a reader of the Liberty alone sees what it lacks. As
*Ebbage architecture* (section "Liberty") requires, a table left out stands in ``signoff/pending``
by name with its measured error until it passes.

Some failures stop the command instead, with status 1, leaving every file of an earlier run as it
was and adding none. A cell given twice, a template or grid that does not read, a kit file that
cannot be read, an extracted netlist that is missing or does not map one to one onto the kit's
devices, and a cell that the Liberty writer would refuse, all stop the command before the first
file is written and the first simulation starts. So do ``--jobs`` below 1, a ``--netlist`` other
than plain or extracted, an empty ``--scenario`` or ``--fresh``, ``--fresh`` without
``--scenario``, and an ``--output`` or report that cannot be written, which the command finds by
creating and removing a probe file in the nearest folder that exists. An aged run also reads the
scenario, runs its plug-in for every device, reads the fresh reports and composes each report of
shifts before it writes a netlist. A capacitance point that fails, and constraints with no measured clock-to-output delay,
stop it after simulating. The reports and the library are composed whole, written under temporary
names and renamed, so that each file is either complete or as it was.

A plain cell whose constraint tables miss the kit median is characterised with
``--leave-out-constraints REASON``. The constraint stage is not run, the cell keeps its delay arcs
and pin capacitances, and its constraint tables are left out as a class, with one entry under
``missing`` that gives the reason.

An extracted cell keeps its constraint tables at a kit corner only while its own constraint median
against the kit's tables is 10 % or less. ``make sample`` decides this in three steps. The first
run characterises every table and writes the whole library to
``build/kit/extracted/CORNER/ebbage_hd_seq__CORNER.lib``, which ``samples/`` holds as
``*.whole.lib``. ``signoff run signoff/hd_seq_rc_kit.toml --only reference,liberty,arcs`` then
simulates its tables again, compares it with the kit and writes
``build/signoff/hd_seq_rc_kit/models/reference.CORNER.csv``, one row for each grid point of each
table that lies within the kit's slews. The second run is given the whole library with
``--kit-library``, the CSV with ``--kit-reference`` and the bound with ``--kit-median-bound``,
takes every point from the cache, and writes the library to its usual place.

For each cell, the median is taken over the CSV's ``rise_constraint`` and ``fall_constraint``
rows of that cell alone, of ``|own - kit| / max(|kit|, 0.001 ps)``, as signoff takes its own
figure. A cell whose median lies above the bound loses every timing
group that holds a constraint table, including its pulse widths. The report lists it under
``missing`` with its median and the key ``ebbage:constraints:CELL/STYLE/CORNER``, which the library
comment names as it names every item left out. Each cell is judged alone, so neither the order of the
cells nor that of the rows changes the library. The report of every judged cell gains
``kit_median`` with the median, the entry count, the bound and the CSV.

The second run composes the whole library first and stops, before writing anything, unless it is
byte for byte the library given by ``--kit-library``, and unless every constraint row of the CSV
holds that library's value at its grid point within the CSV's six significant digits and every
constraint table of a judged cell has a row, since a comparison of another library decides nothing
about this one. As it simulates nothing, its reports keep the stage figures of the run that did.
An aged corner has no kit corner to compare with, so ``--kit-reference`` is refused with
``--scenario``. The aged library keeps the constraint tables of a cell that the fresh library
leaves out, and its comment names the fresh corner's miss and says that its tables come from the
same method. ``make sta-checks`` reads the whole library in ``build/kit/``. The goal on ``kit_median_error_CORNER_constraints_pct`` in ``signoff/hd_seq_rc.toml``
stands exactly when the fresh extracted library holds a constraint table, and ``make lists`` fails
otherwise, as it does for the plain library.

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
   * - ``--leave-out-constraints REASON``
     - not given
     - run no constraint stage and leave every constraint table out as a class, for this reason
   * - ``--leave-out TYPE``
     - not given
     - measure no table of this timing type, such as ``setup_rising``, and leave each out by name,
       given once for each type. The cell must have a constraint of that type.
   * - ``--leave-out-reason REASON``
     - not given
     - the reason under which the tables of ``--leave-out`` are listed, given exactly when
       ``--leave-out`` is
   * - ``--scenario FILE``
     - not given
     - characterise the final state of a mission scenario on the degraded netlist, as *Ageing a
       cell* describes, in place of ``--corner``
   * - ``--fresh DIR``
     - ``build/reports/extracted/tt_025C_1v80``
     - the fresh reports from which an aged corner starts
   * - ``--kit-reference CSV``
     - not given
     - signoff's reference CSV of the library at ``--output``. A cell whose own constraint
       median in it lies above ``--kit-median-bound`` has its constraint tables left out.
   * - ``--kit-library FILE``
     - not given
     - the whole library that signoff compared, which the run must make again byte for byte
   * - ``--kit-median-bound PCT``
     - not given
     - the bound on each cell's constraint median, in per cent. The three ``--kit-`` options are
       given together or not at all.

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
     - for each arc, its refinement rounds, simulated grid points, axis lengths and index values
       in SI units (``index1``, ``index2``), whether it was capped, and the worst checked
       midpoint of each table
   * - ``clock_to_output_ns``
     - the delay that sized the constraint windows and brackets
   * - ``constraints``
     - for each table, its refinement rounds, grid points, axis lengths and index values, the flags
       ``met`` and ``capped``, and under ``checks`` the bound tests of line midpoints and of
       centres, how many of each were searched and the largest error that a search found, with
       ``worst_remaining_error_ps``, the searched point furthest from the final table. It gives the
       side states, the transients, the bound tests and check searches with their transients each,
       the transients for each grid-point search, the bisection steps and transients that found
       the onsets of the ramp limit, and the widest final bracket of each criterion.
       Under ``searches`` it lists every searched point with its side state, ``check`` (``line``
       or ``centre`` for the search of a check, empty for a grid point), what it solved (``both``,
       ``second`` or ``pass-fail``), both criteria (pass-fail is empty on a check), each
       criterion's final bracket and steps, the second criterion's name, the Liberty value, the
       reference delay, its transients and the flags ``warm``, ``retried_cold`` and
       ``ramp_limited``.
   * - ``missing``
     - every arc and constraint table left out, with its first error
   * - ``scenario``, ``fresh_report``
     - of an aged corner only: the scenario, its phases, shift source and extrapolated
       temperatures, every device's signal, duty and shift, the duty cross-check of each state,
       and the fresh report it started from

History study
-------------

``ebbage history`` searches every case of a study template in full at each slew pair given, and
prints the results side by side in Markdown. A study template is a cell template whose cases each
name a history in ``side``, such as ``cells/studies/sky130_fd_sc_hd__dfrtp_1.history.toml``, which
``scripts/study/history_template.py`` writes from the cell template with the layout's own history,
quiet times of 45 and 200 ns, the settled history and each settled prefix of the steps, and for
recovery and removal the time since RESET_B fell, from either level of Q, with and without a clock
pulse while it was low. For each table the report gives both criteria and the written value of each
history at each pair and its move from the table's first history. It names the fewest histories
that hold the largest written value, within 0.05 ps, at every pair, which are the histories that the
cell template should give the table, each as a side state of its own where there are several. ``make
history-study RUN=...`` runs it at the four corners of the starting grid and at 0.1 and 0.5 ns on
both pins. ::

   build/release/ebbage history --study cells/studies/sky130_fd_sc_hd__dfrtp_1.history.toml \
       --pair 0.01,0.01 --pair 0.01,1.5 --run "..." > report.md

The command reads the clock-to-output delay that sizes windows and brackets from the fresh report
of the same netlist, ``build/reports/extracted/tt_025C_1v80/CELL.json`` unless ``--fresh`` names
another folder.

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
   * - pass-fail resolution
     - 0.5 ps
     - ``SearchLimits::resolution``
   * - second-criterion resolution
     - 0.05 ps
     - ``SearchLimits::root_resolution``
   * - warm half-width
     - 16 ps
     - ``SearchLimits::warm_half_width``
   * - widenings of a bracket end
     - 3
     - ``SearchLimits::widenings``
   * - narrowing steps of a search, at most
     - ``ceil(log2(bracket / resolution)) + 2``
     - ``step_cap``, ``decks/search.sp``
   * - transients of a constraint point, at most
     - the reference, a pulse's ramp trial, ``2 (2 + widenings)`` ends and the step cap of the
       second criterion, and ``2 + widenings`` ends and the step cap of pass-fail
     - ``trial_limit``
   * - input breakpoint grid
     - 1 fs
     - ``on_femtoseconds``, ``decks/trial_*.sp``
   * - delay refinement bound
     - 2.5 % and 1 ps, whichever is larger
     - ``Plan::delay_rule``
   * - delay points an axis, at most
     - 12
     - ``Plan::delay_rule``
   * - bound of a constraint check
     - 3 ps
     - ``Plan::constraint_rule``
   * - onset resolution of the ramp limit
     - 0.5 ps of slew
     - ``Plan::onset_resolution``
   * - pick switch, closed and open
     - 1 kΩ and 1e16 Ω
     - ``cell_deck``
   * - pick switches open
     - at the first time step
     - ``pick_sources``
   * - constraint points an axis, at most
     - 10 on two-axis tables, 12 on pulse-width tables
     - ``Plan::constraint_rule``, ``Plan::pulse_points``
   * - refinement rounds, at most
     - 16 for delay tables, 24 for constraint tables
     - ``Plan::delay_rule``, ``Plan::constraint_rule``
   * - constraint load
     - 2 fF
     - ``Plan::constraint_load``
   * - capacitance slew
     - 0.1 ns
     - ``Plan::capacitance_slew``
   * - transient time step
     - 5 ps
     - ``Conditions::step``
   * - ngspice threads per instance
     - 1
     - ``session_text``, ``session_environment``
   * - points per session, at most
     - 40
     - ``RunOptions::points_per_session``
   * - expected transients for each new instance that a run starts
     - 250
     - ``RunOptions::transients_per_load``
   * - lead of the first edge
     - four time steps
     - ``lay_out``
