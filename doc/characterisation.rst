Characterisation
================

The damask characteriser writes the library's Liberty from ngspice runs on
the netlists that ``signoff extract`` writes. It simulates the same netlist,
with the same model sections, supply and temperature, that ``signoff``
simulates when it checks the Liberty again. The Verilog models take their
``specify`` delays from the typical Liberty.

Running it
----------

You run it with Make.

.. list-table::
   :header-rows: 1

   * - Command
     - What it writes
   * - ``make lib``
     - ``build/lib/damask_typ_3p30V_27C.lib`` and
       ``build/lib/damask_slow_3p00V_125C.lib``, with each run's deck and
       log under ``build/characterise/CORNER/CELL/``
   * - ``make verilog``
     - ``build/verilog/damask.v``
   * - ``make views``
     - copies the rebuilt LEF, Liberty and Verilog over the committed
       ``lef/``, ``lib/`` and ``verilog/`` files

``make lib`` builds and extracts the cells first. It uses one worker per
core; set ``JOBS`` to use fewer. ``[[rebuilt]]`` in
``signoff/central.toml`` compares each committed view with its rebuilt
copy. Whenever a schematic, a recipe, the template or the characteriser
changes, run ``make views`` and commit the result.

Corners
-------

The corners are those of the locked specification, read from its
``[[corner]]`` tables.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS and diodes
     - Resistors and capacitors
     - VDD (V)
     - Temperature (C)
   * - ``typ_3p30V_27C``
     - tt
     - typical
     - 3.3
     - 27
   * - ``slow_3p00V_125C``
     - ss
     - worst case
     - 3.0
     - 125

Each deck loads the kit's corner sections for thin-oxide and thick-oxide
MOS, resistors, capacitors, bipolars and diodes, as ``signoff`` does. The
kit has diode sections only for tt, ss and ff, so the characteriser refuses
the other process corners.

The extracted netlist of a tapless cell has a node ``untied_substrate`` that
``signoff extract`` ties to ground. The characteriser simulates the netlist
as it stands.

Definitions
-----------

Delays run from 50% of the input swing to 50% of the output swing. Slews run
from 20% to 80%. These are the thresholds of the kit's own Liberty. The
input is a straight ramp, so a slew index ``s`` is a ramp of ``s / 0.6``
from rail to rail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - How it is measured
   * - Delay and slew
     - ``cell_rise``, ``cell_fall``, ``rise_transition``,
       ``fall_transition``
     - one input rise and one input fall per table point, with the other
       inputs at a side state that lets the pin through
   * - Energy
     - ``rise_power`` and ``fall_power`` in pJ per output edge
     - energy from VDD over the edge's window, less leakage, and less the
       load's C VDD² on a rising output
   * - Pin capacitance
     - ``capacitance``, ``rise_capacitance``, ``fall_capacitance`` and
       their ranges
     - charge from the input source over the window, over VDD
   * - Leakage
     - one ``leakage_power`` per input state, in pW
     - VDD times its current at the operating point of that state

Half-swing pins
~~~~~~~~~~~~~~~

A pin that does not swing from rail to rail is driven and measured on its
own swing. An input takes the drive levels of its ``levels`` entry in the
sign-off configuration. An output takes the swing of its cell recipe's
``[swing]`` table, for example ``CKN = [0, "vdd/2"]``. Each port in the
configuration's ``bias``, such as HVDD, is held by a source at its level. The
thresholds of delay and slew are then shares of that swing, the energy
counts every source that feeds the cell, and the load's share on a rising
output is C times the swing times the output's high level. The Liberty
states each such swing in an ``input_voltage`` or ``output_voltage`` group.

Where more than one side state lets a pin through, each table point takes
the side state with the longest delay, with that state's slew and energy.
A pin's capacitance is the mean over the table of its largest side state.
``cell_leakage_power`` is the leakiest input state.

Tables
------

Every arc starts on a 7 x 7 table of input slew and load.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - Input slew (ns)
     - 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2
   * - Load (pF)
     - 0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2

A thick-oxide inverter of drive 1 at 3.3 V takes about 0.2 ns into 25 fF,
so the slews reach well past the slowest edge that a cell of the library
drives into its largest load. The largest slew is each input's
``max_transition`` and the largest load each output's ``max_capacitance``.

Where a table bends sharply, the characteriser adds a point midway. It
fits a cubic through the four nearest points of each interval, on both
axes of every delay and slew table. Where the cubic leaves the straight
line at the midpoint by more than 5% and 2 ps, which are the bounds that
``signoff`` allows, that midpoint joins the index. A second run then
simulates the new rows and columns. An index holds 2 to 13 points, each
slew between 0.01 and 5 ns and each load between 0.0005 and 1 pF, and the
characteriser refuses any other index.

Latches
-------

A cell whose recipe has a ``[latch]`` table is characterised as a latch. The
table names the enable pin (CKN), the data pin (D), the output (Q), the
schematic's storage node (S) and the level of each clock pin that opens the
latch. The four clock pins move together in every run, each on its own
swing, and all times are taken from CKN.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - How it is measured
   * - D to Q
     - ``combinational``, ``positive_unate``
     - as a combinational arc, with the clock pins held open
   * - CKN to Q
     - ``rising_edge``
     - the latch closes, D takes the new value, and the latch opens with
       the table's clock slew into the table's load; Q rises, then falls
   * - Setup and hold
     - ``setup_falling`` and ``hold_falling`` of D against CKN, 4 x 4 tables
       of D slew by clock slew
     - a search of the offset between D's and CKN's 50% crossings, judged on
       the storage node 3 ns after everything has moved
   * - Pulse width
     - ``min_pulse_width`` of CKN, by clock slew
     - a search of the open pulse that still takes new data; the wider of
       the two data values
   * - Clock pin capacitance
     - ``capacitance`` of each clock pin, with ranges
     - charge over the pin's swing on its rising and its falling edge, with
       the latch holding 0 and holding 1, at a clock slew of 0.1 ns
   * - Leakage
     - one ``leakage_power`` per state
     - open with D at 0 and at 1, and closed holding either bit under
       either D, each closed state started from its bit by a node set

The constraint indices are 0.05, 0.2, 0.8 and 3.2 ns on both axes. Each
search runs in one ngspice deck per table with a control loop. The first
point starts from the bracket -1 to 3 ns, and each further point from its
neighbour's result plus or minus 0.25 ns. Where an end of the bracket does
not fall on its side, the bracket widens, doubling each time, at most 8
times. It then halves until it is narrower than 2 ps, at most 16 times, and
the passing end is the table's value. A bracket that never closes stops the
characterisation; the search never returns its last guess.

Constraint tables have no load axis, so the table is searched with 1 fF on
Q. The characteriser repeats the setup search of D rising at one table point
with 100 fF on Q, the rated load, and stops if that needs more setup than
the table states. At the typical corner it needed 0.291 ns against the
table's 0.297 ns, because the storage node, not Q, feeds the feedback.

In CI on two cores the latch's decks took 432 s at the typical corner and
461 s at the slow corner, the four constraint tables 72 to 103 s each, and
the whole library 732 s (``.ci/run`` on a clean clone).

``signoff`` does not simulate the latch's setup, hold and pulse width. Its
own choice of input steps never moves the four clock pins together under
``legal``, so the latch has ``vectors`` in the sign-off configuration, and
with vectors ``signoff`` leaves the constraints out. The row
``damask:tool:latch_constraints`` on ``signoff/pending`` records this. The
tests of ``tests/test_sequential.py`` stand in: the search finds known
offsets on a made-up storage node to within 2 ps, a search that never closes
fails, and one clock-to-Q delay agrees with a deck set by hand.

Runs
----

Each arc is one ngspice deck that sweeps its whole table in one run, with a
transient per point. Leakage is one more deck per cell with an operating
point per input state. Every run has its own folder with a ``.spiceinit``
that loads the kit's OSDI models and sets one thread. A pool of workers
runs one deck per core, and the characteriser prints the time of each deck.

A run fails, and stops the characterisation with the deck's path, when any
of these happens:

* ngspice exits with a status other than zero;
* its log holds an error, "timestep too small", a singular matrix or a
  measurement out of its interval, even where it printed every figure;
* a point or a figure is missing, printed twice or cannot be read;
* an output has not settled within 2% of its rail at the end of its
  window;
* a pin takes no charge on its edge.

The output is deterministic. Runs use fixed options and no random draw,
and results are sorted, so a rebuilt Liberty equals the committed one.

Verilog models
--------------

``verilog/damask.v`` holds each cell's model from ``cells/NAME.v`` with a
``specify`` block added. Each path delay is the typical Liberty's
``cell_rise`` and ``cell_fall`` at input slew 0.2 ns and load 25 fF, which
is a grid point of every table.
