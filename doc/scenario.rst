Mission scenario
================

A mission scenario describes how a circuit is used over its life, in the spirit of section 4.1 of
Mission Scenario Aware Gate Level Degradation Analysis. It lists the stretches of the mission with
their temperature, supply and system state, the signal probability and transition rate of each
cell pin in each system state, the worst-case state in which aged timing is evaluated, and the
source of the threshold shifts. A scenario is an XML file, read by ``src/scenario/``. The file
``scenarios/ten_year.xml`` is a complete example for dfrtp_1.

Layout
------

A scenario is UTF-8 text. A byte order mark is allowed, and an XML declaration may name no
encoding other than ``UTF-8``, in upper or lower case. The root element is ``<mission>``, whose one
attribute ``name`` names the scenario in reports. The name is also the first part of the aged
corner's name, which names the output folders and the Liberty library, so it must be a plain
identifier. It consists of ASCII letters, digits and underscores, does not start with a digit, and
its length is limited as the section on limits gives.

The children of ``<mission>`` may come in any order, although the shipped file lists the phases
first, then the pin entries, the final state and the shift source. Each child other than
``<plugin>`` carries attributes only. A short scenario reads as follows::

   <mission name="ten_year">
     <phase hours="35040" temp_c="85" vdd="1.80" state="active"/>
     <phase hours="17520" temp_c="55" vdd="1.80" state="idle"/>
     <phase hours="35040" temp_c="25" vdd="0" state="off"/>
     <pin cell="sky130_fd_sc_hd__dfrtp_1" name="CLK" state="active" sp="0.5" tp="1"/>
     <pin cell="sky130_fd_sc_hd__dfrtp_1" name="CLK" state="idle" sp="0" tp="0"/>
     <final hours="168" temp_c="125" vdd="1.62" process="tt" state="active"/>
     <shift cell="sky130_fd_sc_hd__dfrtp_1" polarity="pmos" mv="22"/>
     <shift cell="sky130_fd_sc_hd__dfrtp_1" device="X18" mv="34"/>
   </mission>

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - element
     - number
     - content
   * - ``<phase>``
     - one or more
     - one stretch of the mission
   * - ``<pin>``
     - any
     - the activity of a pin in a system state
   * - ``<final>``
     - exactly one
     - the worst-case state in which timing is evaluated
   * - ``<shift>``
     - any
     - a threshold shift given as is
   * - ``<plugin>``
     - at most one
     - a shared library that computes the shifts by a law that the user states

Phases
------

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - attribute
     - unit
     - meaning
   * - ``hours``
     - h
     - the length of the phase, which must be positive
   * - ``temp_c``
     - °C
     - the temperature of the phase
   * - ``vdd``
     - V
     - the supply, which is positive in a powered state and 0 in ``off``
   * - ``state``
     - 
     - the name of a system state, such as ``active`` or ``idle``, or ``off`` for a phase without
       supply

The share of the mission of each system state is the hours of its phases over the hours of all
phases. The ``off`` state counts as a state of its own, so the shares of all states add up to 1.
The stress duty of a transistor is the mean of its duty in each phase, weighted by the phase's
hours, as doc/ageing.rst describes, which comes to the same sum over the states by these shares.

Pin entries
-----------

A pin entry gives the signal probability and the transition rate of one pin in one system state.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - attribute
     - meaning
   * - ``instance``
     - the instance of a mapped netlist that the entry is for
   * - ``cell``
     - the kit cell that the entry is for, or ``*`` for every cell
   * - ``name``
     - the pin name, as the cell template gives it
   * - ``state``
     - a system state that some phase names, other than ``off``
   * - ``sp``
     - the signal probability, the share of the time in which the pin is high, from 0 to 1
   * - ``tp``
     - the transitions per cycle of half a clock period, from 0 to 1

An entry names an instance, a cell, or both. An instance entry may name the cell of its instance,
and the reader then checks the pin against that cell. When the netlist gives the instance another
cell, the lookup fails, since the scenario then describes a different netlist. The pin of a named
cell must be one of the pins of the cell's template in ``cells/``. An entry of ``*``, or of an
instance without a cell, may reach any cell, so its pin must be a pin of at least one cell
template. A name that no template has is a mistake, such as ``CLKK`` for ``CLK``, and is refused
rather than left to match nothing.

A cycle is the shortest time in which a pin can change once, which is half a clock period. A
running clock therefore has ``sp`` 0.5 and ``tp`` 1, and a data pin that changes in 40 % of the
clock periods has ``tp`` 0.2. A pin that is high for a share ``sp`` of the cycles can change at
most in 2·min(``sp``, 1 − ``sp``) of them, since every high stretch begins and ends with a
transition. The reader refuses a larger ``tp``. A stopped clock has ``sp`` 0 or 1 and ``tp`` 0.

Precedence
~~~~~~~~~~

An instance's entry wins over its cell's entry, and a cell's entry wins over the entry of ``*``.
The order in which the entries appear in the file plays no part. A pin that none of the three
covers has no activity in that state. Two entries with the same instance, or the same cell, for
the same pin and state are an error.

Final state
-----------

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - attribute
     - unit
     - meaning
   * - ``hours``
     - h
     - the length of the final worst-case phase, which follows the phases above, stresses the
       devices in its own state and counts in that state's share; it must be positive
   * - ``temp_c``
     - °C
     - the temperature of the aged corner
   * - ``vdd``
     - V
     - the supply of the aged corner, which must be positive and within its limits
   * - ``process``
     - 
     - ``tt``, ``ss``, ``ff``, ``sf`` or ``fs``
   * - ``state``
     - 
     - a powered system state that some phase names

The aged corner is characterised with the kit's models of the final state's process, at its
temperature and supply. The shipped scenario evaluates timing at tt, 125 °C and 1.62 V.

Shift sources
-------------

A scenario takes its threshold shifts from exactly one source. The source is either a set of
``<shift>`` elements, whose values are used as written, or one ``<plugin>``. A scenario with both,
or with neither, is refused.

Given shifts
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - attribute
     - unit
     - meaning
   * - ``cell``
     - 
     - the kit cell, or ``*`` for every cell together with ``polarity`` alone
   * - ``device``
     - 
     - the kit name of one transistor of the cell, such as ``X18``
   * - ``polarity``
     - 
     - ``nmos`` or ``pmos``, for every transistor of that class in the cell
   * - ``signal``
     - 
     - with ``polarity``, narrows the shift to the transistors whose gate carries this pin's
       signal, written ``CLK`` or ``!CLK``
   * - ``mv``
     - mV
     - the shift, where a positive value raises the threshold magnitude of either class

A shift names either ``device`` or ``polarity``, never both. A transistor takes its own entry
first. It otherwise takes the entry of its polarity and gate signal in its cell, then that of its
polarity in its cell, and last that of its polarity in ``*``. Two entries for the same device, or
for the same polarity and signal in the same cell, are an error.

The reader checks that a named cell has a template and that a signal is one of its pins, with or
without ``!``. The kit subcircuit is read only when the shifts are assigned, and the remaining
names are checked against it then, for every given shift of the cell before any duty is computed.
A device must be one of the subcircuit's transistors, written as the kit writes it, so ``x18`` does
not reach ``X18``. A signal must be carried by the gate of at least one transistor of the entry's
polarity. An entry that reaches no transistor is refused, since it would otherwise leave its
transistors to a broader entry without a word.

Plug-in
~~~~~~~

``<plugin path="...">`` names a shared library that computes each transistor's shift by a law
that the user states. A relative path is taken from the folder of the scenario file. Its
parameters are child elements ``<parameter name="..." value="..."/>``, passed to the library as
written and in file order. A parameter name given twice is an error. The law text that the library
returns must be UTF-8, since it is written into the report and the Liberty comment, and each shift
that it returns must lie within the limits below.

Limits
------

Each value below is refused just past its limit, and the message names the limit. A value at the
limit is taken.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - value
     - applies to
     - limits
     - reason
   * - ``temp_c``
     - every phase and the final state
     - −55 to 150 °C
     - 150 °C is the highest temperature at which the device check verifies the shift source in
       series with the gate, and −55 °C is the low end of the widest temperature range to which
       parts are qualified
   * - ``vdd``
     - a powered phase
     - above 0, at most 1.95 V
     - a phase only stresses its transistors and is not timed, so a low supply is taken, while no
       corner of the kit drives the 1.8 V devices above 1.95 V
   * - ``vdd``
     - the final state
     - 1.28 to 1.95 V
     - the lowest and highest supplies of the kit's own corners of sky130_fd_sc_hd, so the aged
       corner is timed where the kit times the same cells
   * - ``hours``
     - a phase, the final state, and all of them together
     - at most 1,000,000 h
     - over a century, longer than the life of any product, so a larger value is a mistake
   * - ``mv``
     - a given shift
     - −100 to 100 mV
     - 100 mV is the largest offset at which the device check verifies that the series source
       moves the threshold by its value, and a negative shift is held to the same magnitude
   * - returned shift
     - a plug-in
     - the same limits, in volts
     - as for a given shift
   * - ``name``
     - the mission
     - 64 characters
     - the name becomes part of a file name, whose length the file system limits

A temperature within these limits but outside the models' range is taken and reported as
extrapolated, as the next section describes. The final state's corner name is written only for
values within the limits.

Extrapolated temperatures
-------------------------

The kit's models cover −40 to 125 °C, both limits included. A phase or final state outside that
range is extrapolated. Each one is listed with its place in the mission, its state, supply and
temperature, and the list goes into the report, the Liberty comment and the SDF header. Such a
scenario is still read.

Errors
------

Reading stops at the first error. The message begins with the file and the line of the element,
and names the element and the attribute with its value as written, as in
``scenarios/ten_year.xml:14: <pin> sp="1.01" lies outside 0 to 1`` for a D entry that gave 1.01.
An error in the text itself gives the line of the first offending byte, and an error found when the
shifts are assigned gives the line of the entry or of the phase concerned.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - error
     - cause
   * - unreadable
     - the file is missing, cannot be read, or is a folder
   * - encoding
     - the file is UTF-16, declares another encoding than UTF-8, holds a byte that is not UTF-8,
       or holds a control character other than tab, line feed and carriage return
   * - garbled XML
     - the file does not parse, and the line is where the parser stopped
   * - root
     - the root is not ``<mission>``, or there is a second root
   * - mission name
     - the name is not a plain identifier, or is longer than its limit
   * - unknown element or attribute
     - any element or attribute that this manual does not list, or an attribute given twice
   * - text
     - text inside an element other than comments and white space
   * - missing attribute
     - a required attribute is absent or empty
   * - not a number
     - a numeric value that does not read whole as a finite number, such as ``1.62V``, one that
       starts with ``+``, or one out of the range of a double-precision number, such as ``1e309``
   * - limit
     - a value lies outside its limit in the table above, or the hours of the mission add up to
       more than their limit
   * - no final state
     - the mission has no ``<final>``, or it has two
   * - phase length
     - ``hours`` of a phase or of the final state is zero or negative
   * - supply
     - a powered phase at 0 V, an ``off`` phase with a supply, or a final state at 0 V
   * - probability
     - ``sp`` or ``tp`` lies outside 0 to 1, or ``tp`` exceeds 2·min(``sp``, 1 − ``sp``)
   * - unknown pin
     - the pin or signal is not a pin of the named cell's template, or the pin of an entry of
       ``*`` or of an instance without a cell is a pin of no template
   * - unknown cell
     - a named cell has no template in ``cells/``
   * - unknown state
     - a pin entry or the final state uses a state that no phase names, or uses ``off``
   * - process
     - ``process`` is not one of ``tt``, ``ss``, ``ff``, ``sf`` and ``fs``
   * - shift form
     - the polarity is neither ``nmos`` nor ``pmos``, a device comes with a polarity or signal, or
       ``*`` comes with a device or signal
   * - shift sources
     - the scenario has both ``<shift>`` and ``<plugin>``, two plug-ins, or no source at all
   * - duplicate entry
     - a pin entry, given shift or plug-in parameter repeats one given before
   * - unknown device or signal
     - found when the shifts are assigned, a device that the kit subcircuit lacks, or a signal
       that no gate of the entry's polarity carries
   * - no pin entry
     - found when the shifts are assigned, a powered phase or final state in which no entry gives
       the activity of one of the cell's pins

Reading a scenario
------------------

``scenario::read`` takes the file and the pin names of each cell template. The caller reads these
names from ``cells/``, so the reader does not depend on the measurement code. They are given
either as a map from cell name to pin names, or as a function that returns a cell's pin names, and
an empty list for a cell without a template, together with the list of cells that have a template.
A call with the function alone cannot check the pin of an entry of ``*`` or of an instance without
a cell, so it refuses such an entry.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - call
     - result
   * - ``Scenario::shares()``
     - the share of the mission of each system state
   * - ``Scenario::activity(instance, cell, pin, state)``
     - the pin's ``sp`` and ``tp`` by the precedence rule, or none
   * - ``Scenario::given_shift_mv(cell, device, polarity, signal)``
     - the given shift of a transistor, or none
   * - ``extrapolated(temp_c)``
     - whether a temperature lies outside −40 to 125 °C
   * - ``extrapolated_states(scenario)``
     - one line for each phase or final state whose temperature is extrapolated
   * - ``kit_corner_name(final_state)``
     - the operating point in the kit's manner, as ``tt_125C_1v62``
   * - ``check_given_shifts(scenario, kit)``
     - refuses a given shift of the kit subcircuit's cell that reaches no transistor
   * - ``Scenario::shifted_cells()``
     - the cells that given shifts name, so that a caller can check each before it writes anything

``kit_corner_name`` writes a whole temperature in three characters, as the kit does (``025C``,
``n40C``), and the supply with two decimals (``1v80``). A value that needs more decimals to read
back unchanged is written with them, as ``100p5C`` or ``1v625``, so two operating points never
share a name. It refuses a temperature or supply outside the limits.
