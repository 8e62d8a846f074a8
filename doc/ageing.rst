Ageing a cell
=============

An aged corner is the final state of a mission scenario. Every transistor of the cell carries a
threshold shift that follows from the stress on its gate over the mission, applied through a
source in series with the gate. The cell is then characterised at the final state's process,
temperature and supply on the degraded netlist, with the same method as a fresh corner, and
written as a Liberty corner of its own. The scenario format is given in doc/scenario.rst.

Flow
----

``ebbage characterise --scenario FILE`` runs these steps for each cell, in order.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - step
     - result
   * - signals
     - the signal on each gate net, traced through the kit netlist
   * - stress
     - the probability that each gate net is high in each phase, and its transitions per half
       clock period
   * - shifts
     - the shift of each transistor, from the given shifts or from a plug-in
   * - degraded netlist
     - ``build/netlists/STYLE/CORNER/CELL.sp``, the characterised netlist with a source ``vsh_NAME`` in
       series with every gate, valued by its shift
   * - characterisation
     - delay, transition, capacitance and constraint tables on the degraded netlist, started from
       the fresh corner's grids and values
   * - outputs
     - the Liberty corner, the JSON report with the shift of every device, and a shift table

The corner is named after the scenario and the final state in the kit's manner, so the ten-year
scenario gives ``ten_year_tt_125C_1v62`` and the library ``ebbage_hd_seq__ten_year_tt_125C_1v62``.
The command reads the scenario, the templates, the kit netlist, the fresh reports and, where the
scenario names one, the plug-in before the first simulation, and stops at the first error.

Signals
-------

The kit netlist is read as a switch-level model. A transistor conducts while its gate is at the
level that turns it on, and a node takes the rail that it reaches through conducting channels, or
keeps its level when it reaches neither, as a storage node keeps its charge. The groups of nodes
are visited one at a time until no level changes. A node that still reaches both rails, or nodes
that do not settle within a count of rounds, are an error naming the nets.

Every node state that the cell reaches from any input sequence is found by search, and each gate
net is judged over all of them and every input pattern.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - signal
     - gate net
   * - ``CLK`` or ``!CLK``
     - follows one input pin, directly or through inverting stages
   * - ``stored``
     - lies in a stage that drives itself through other stages, a storage loop, or depends on what
       the cell held before
   * - a function such as ``!(CLK & a_642_307)``
     - the output of a stage with two or more inputs, written over the stage's gate nets

On dfrtp_1, ``a_27_47`` carries ``!CLK`` and ``a_193_47`` carries ``CLK``. The master nodes
``a_543_47`` and ``a_761_289`` and the slave nodes ``a_1108_47`` and ``a_1283_21`` are stored.
On dlclkp_1 the clock gate ``a_957_369`` carries ``!(CLK & a_642_307)``.

Stress
------

Each pin follows a chain of two states, one step per half clock period. From high it falls with
probability tp / (2 sp) and from low it rises with tp / (2 (1 − sp)), which keeps its share sp of
the time high and changes it tp times a step on average. Pins are independent of one another. In
each step the clock pins, those marked ``clock`` in the template, change first and the other pins
half a step later, as data launched by a clock edge arrives after it. The nodes settle after each
of the two changes, and a net's time high is the mean over the two halves.

The probabilities of the joint pin and node states are carried forward step by step, exactly,
without sampling. Each phase runs 2,048 steps and the last 1,024 are averaged. A phase starts with
its pins at their own probabilities and its nodes as the phase before it ended. A storage node that
a state never enables therefore keeps the probability that it had when it was last enabled, as the
slave of a flip-flop whose clock is stopped does. The mission is walked twice, so the first phase
inherits from the last. The final state counts as the mission's last phase. An ``off`` phase
stresses nothing and leaves the node states as they were.

The stress duty of an NMOS is the probability that its gate is high, and of a PMOS that it is low.
Its duty over the mission is the mean over the phases weighted by their hours.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - case
     - duty
   * - dlclkp_1 with CLK at sp 0.5, tp 1 and GATE at sp 0.3
     - the latch node ``a_476_413`` is high 0.7 of the time, ``a_642_307`` 0.3, and
       ``a_957_369`` 0.85
   * - dfrtp_1 with the clock stopped low and D at 0.3, after a phase with the clock running
       and D at 0.8
     - ``a_761_289`` follows D at 0.3, and the slave ``a_1108_47`` holds 0.8

Shift sources
-------------

Given shifts are used as written. A device that no given shift reaches is an error, so that a
scenario never leaves a transistor unshifted without saying so. A shift with ``signal`` reaches the
devices whose gate net carries that signal.

A plug-in is a shared object that exports ``ebbage_shift``, declared in
``src/scenario/shift_plugin.h``. It is called once for each device with the cell and kit device
name, polarity, W and L in µm, and for each phase its hours, temperature, supply, state, the
device's stress duty and the transitions of its gate signal. It returns ΔV in volts and the text of
its law and parameters. Ebbage ships no law. The plug-in in ``tests/cases/shift_plugin.c`` states a
deliberately simple law for testing the interface only.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - plug-in error
     - cause
   * - does not open
     - the file is missing or is not a shared object
   * - no entry point
     - the object does not export ``ebbage_shift``
   * - not finite
     - the value returned is NaN or infinite
   * - no law
     - the law text is missing, empty or blank, or differs from the first device's
   * - law text not UTF-8
     - the law text holds a byte that is not UTF-8, which the report could not write
   * - shift past its limit
     - the value returned lies outside the limits of a shift that doc/scenario.rst gives

The source is named in the report, in a comment of the Liberty corner and in the shift table: the
scenario file for given shifts, or the plug-in's path and law text.

Aged corner
-----------

The degraded netlist keeps the characterised netlist's devices and parasitics under the kit's
device names, and adds one source a transistor, named ``vsh_`` and the kit name, whose value is the
parameter ``sh_`` and the kit name, declared before the subcircuit with the shift in volts. signoff
simulates the corner on this netlist through ``netlist = "build/netlists/extracted/{corner}/{cell}.sp"``
in ``signoff/hd_seq_rc.toml``. The fresh corner's netlist at the same path is the extraction
itself. Each netlist style has a folder of its own, so a plain aged run never replaces the
extracted netlist that signoff simulates. The degraded netlist is written only once every input of
the run has been read and checked.

The kit has no Liberty at 125 °C, so the header of an aged corner whose operating point the kit
lacks takes units and thresholds from the tt corner, and writes ``nom_voltage``,
``nom_temperature``, ``nom_process``, ``operating_conditions``, ``default_operating_conditions``
and every powered ``voltage_map`` entry from the final state. Where the kit has a corner of the
same process, temperature and supply, its header is taken instead.

Each table starts from the fresh corner's final grid, so its points and midpoints are those of the
fresh table, and it is refined further only where a midpoint misses and an axis has room. Each
constraint search at a grid point starts from the fresh value at that point, both criteria, with
the warm bracket of ±16 ps, widened by count where it does not hold. Midpoint checks start from the
interpolated aged value, as on a fresh corner. The fresh reports are read from
``build/reports/extracted/tt_025C_1v80`` unless ``--fresh`` names another folder, and a missing one
is an error.

A table that fails to measure or misses the 3 ps midpoint bound is left out of the aged library
and named in the report under ``ebbage:table:CELL/STYLE/CORNER/...``, which ``make lists`` holds to
``signoff/pending``.

Temperatures outside −40 to 125 °C, in any phase or in the final state, are listed as extrapolated
in the report and in the Liberty comment.

Running it
----------

::

   make sample
   make aged SCENARIO=scenarios/ten_year.xml

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - output
     - where
   * - Liberty
     - ``build/lib/extracted/CORNER/ebbage_hd_seq__CORNER.lib``
   * - report, with the scenario, shift source and every device's signal, duty and shift
     - ``build/reports/extracted/CORNER/CELL.json``
   * - shift table in Markdown
     - ``build/reports/extracted/CORNER/CELL.shifts.md``
   * - degraded netlist
     - ``build/netlists/extracted/CORNER/CELL.sp``

``make aged-report RUN="..."`` writes fresh and aged values side by side in Markdown with
``scripts/report/aged.py``, as in reports/aged_ten_year.md. A table that a library leaves out is
named in place of its comparison, and a row that cannot be placed on both grids stops the report
with a message naming it. ``scripts/report/aged.py --help`` gives every case.
