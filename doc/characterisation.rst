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
``signoff/damask.toml`` compares each committed view with its rebuilt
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
     - 0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, times the cell's drive

A cell's recipe gives its drive with the key ``drive``, 1 unless stated, so
the inverters of drive 2 and 4 run to 0.4 and 0.8 pF. A thick-oxide
inverter of drive 1 at 3.3 V takes about 0.2 ns into 25 fF, so the slews
reach past the slowest edge that a cell of the library drives into its
largest load. The largest slew, 3.2 ns, is each input's ``max_transition``
and the library's slew limit.

Each output's ``max_capacitance`` is the load at which the slowest edge at
the slow corner, over every input slew and both output edges, reaches the
slew limit, taken between the two loads around it. Where the table ends
first, it is the table's last load. Both corners' Liberty carry the slow
corner's value. Of the cells so far only ``damask_nor2_1``, whose series
PMOS rises slowly, reaches the limit inside its table.

A cell with no input, such as a tie cell, has no arc. The characteriser
reads its output's capacitance at the output's own level from a
small-signal source at 10 MHz, and Liberty gives it as the output pin's
``capacitance``. ``tests/test_characterise.py`` runs the same deck on a tie
output of 10 kohm and 5 fF, set by hand, and reads 5 fF.

Leakage within 0.001 pW of zero is below what an operating point resolves
and is written as 0. The tie cells gave -0.00001 and +0.00001 pW. A state
that draws less than -0.001 pW stops the characterisation.

Where a table bends sharply, the characteriser adds a point midway. It
fits a cubic through the four nearest points of each interval, on both
axes of every delay and slew table. Where the cubic leaves the straight
line at the midpoint by more than 5% and 2 ps, which are the bounds that
``signoff`` allows, that midpoint joins the index. A second run then
simulates the new rows and columns. An index holds 2 to 13 points, each
slew between 0.01 and 5 ns and each load between 0.0005 and 1 pF, and the
characteriser refuses any other index. ``make lib`` prints the points and
the time of each table's first and second run.

The driver's tables bend at every scale, so its second run is long. In the
run of ``make lib`` that wrote the committed Liberty it added 7 to 72
points a table, 241 over the driver's four tables at both corners, on top
of 392 in the first run. The fall delay of CKNB and CKPB crosses zero at
slow input slews, where the line falls before CLK reaches half its swing,
and near that crossing the cubic leaves the straight line by up to 65 ps.
A one-off run of the driver's four arc decks on a 13 x 13 grid, the
present indices with every midpoint and a few more, tried the 4,096 index
pairs made of the present indices with any of their midpoints. Of the
1,142 pairs whose second run stays within 13 points, none adds fewer than
182 points there, and none takes fewer points in all than the present 633.
So the driver keeps the library's indices, and the target of few added
points stands open on ``signoff/pending``.

Latches
-------

A cell whose recipe has a ``[latch]`` table is characterised as a latch. The
table names the enable pin (CKN), the data pin (D), the output (Q), the
schematic's storage node (S) and the level of each clock pin that opens the
latch. The recipe's ``[swing]`` table gives each clock pin its own swing.
The four clock pins move together in every run, as the driver's lines do,
and all times are taken from CKN.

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
     - a search of the offset between D's and CKN's 50% crossings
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

The constraint indices are 0.05, 0.2, 0.8 and 3.2 ns on both axes.

When a constraint point passes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A run of a setup, hold or pulse-width search passes only where both of
these hold:

* the storage node ends on the side of the data that the latch must keep,
  the new data for setup and pulse width and the old data for hold, 3 ns
  after everything has moved;
* Q, which must stand (hold) or move once (setup and pulse width), never
  moves back from the level it must end at by half its swing or more.

The second condition is what ``signoff`` judges when it simulates a
constraint: it looks at Q, not at an inner node. A storage node that dips
and recovers can pass Q's inverter a glitch past half the swing, and such a
point fails here as it fails there. In the typical corner the hold of D
rising at a D slew of 0.05 ns and a CKN slew of 0.2 ns moved from -296.9 ps,
where ``signoff`` saw Q glitch by 57% of its swing, to -278.7 ps.

The search
~~~~~~~~~~

Each run gives a margin as well as its verdict. It is positive where the run
passes and shrinks towards the limit. Where the storage node ends on the
wrong side, the margin is minus the exponential of the time the node last
spent in the middle half of its swing, over a time scale of 70 ps plus a
quarter of the slower ramp. That time grows without bound where the latch
hangs between its two states. Otherwise the margin is the smaller of that
exponential and the share by which Q's move back stays under one half.

The tables of one data edge are searched point by point in one ngspice
session, row by row, and Python chooses each run from the ones before. At
each point hold is searched first and setup second.

#. The first hold of a table starts from the bracket -1 to 3 ns. Every
   other hold starts from a prediction: the bilinear step from three
   searched neighbours, else a straight line in slew through two along its
   row or column, else its one neighbour.
#. Setup starts from minus the hold of the same point, moved by the sum of
   setup and hold that the same prediction gives from its neighbours. Both
   limits come from the same decision of the latch, so this sum changes
   little across the table.
#. The first run sits at the prediction. The next runs step towards the
   other side by the slope of the margin that the previous point ended
   with, then by the secant of this point's own runs, within a narrow
   bracket of 10 ps that doubles at each step, at most 8 times on each
   side. A prediction that misses by more than that reach gives way to the
   first bracket.
#. Once runs lie on both sides, regula falsi on the margins places each
   next run a little past the estimated limit, so that the following run
   can close the bracket from the other side. An end that stays twice has
   its margin halved (the Illinois step), and where a run has not halved
   the bracket, the next run halves it.
#. The search stops when the passing and the failing run lie less than
   2 ps apart, and the passing end is the table's value.

A search stops the characterisation, with the deck and the point, where it
cannot close its bracket within its widenings or takes 30 runs. The pulse
width is searched in the same way, in a session of its own, with each data
value's first point starting from the bracket -1 to 3 ns or from the other
data value's result.

Constraint tables have no load axis, so the table is searched with 1 fF on
Q. The characteriser repeats the setup search of D rising at one table
point with 100 fF on Q, the rated load, and stops if that needs more than
the table's value plus the search's resolution of 2 ps. Hold is not
repeated, since a heavier Q only filters a glitch, so the light load gives
the longer hold (design review, finding 19). In the run of ``make lib``
that wrote the committed Liberty, the rated load needed 0.290 ns against the
table's 0.297 ns at the typical corner, and 0.457 ns against 0.470 ns at
the slow one, because the storage node, not Q, feeds the feedback.

Cost of the search
~~~~~~~~~~~~~~~~~~

``make lib`` prints the number of transients and the time of each
constraint table. In the run of the latch alone on two cores (``damask lib
damask_c2latch_1 --jobs 2`` under ``taskset`` on two otherwise idle cores),
the tables took these transients. ``make lib`` gives the same counts, since
the search is deterministic.

.. list-table::
   :header-rows: 1

   * - Table
     - ``typ_3p30V_27C``
     - ``slow_3p00V_125C``
   * - hold of D rising
     - 89
     - 97
   * - setup of D rising
     - 77
     - 85
   * - hold of D falling
     - 109
     - 112
   * - setup of D falling
     - 85
     - 73
   * - transients a point, over the four tables
     - 5.6
     - 5.7
   * - pulse width taking 0, 4 points
     - 50
     - 44
   * - pulse width taking 1, 4 points
     - 42
     - 47

The architecture asks for three transients a point or fewer, and this
stands open on ``signoff/pending``. ``make lib`` also prints each point's
transients. In that run the nine points of a table that have three searched
neighbours took 4.2 a point at the typical corner and 4.1 at the slow one,
the six other points of the first row and column 6.9 and 6.8, and the first
point of a table, which starts from the first bracket, 5 to 21. Near a setup
limit the margin steps from one side to the other within the resolution,
because the latch hangs between its states only over a small fraction of a
picosecond, so the last runs halve the bracket.

The latch's characterisation at both corners took 184 s on two cores in
that run. The same command on the tree before this search, run just before
it on the same two cores, took 445 s. That search halved a bracket in an
ngspice control loop, took 10.9 transients a point at the typical corner and
11.5 at the slow one, and 100 and 102 for the pulse widths. Each constraint
run now also starts its earlier edge 0.3 ns after the operating point
instead of at 12 ns, which shortens every transient.

The flip-flop's runs at both corners took 541 s of one core in CI on two
cores (a clean clone, ``.ci/run`` under ``taskset`` on two idle cores,
where ``make lib`` characterised the library on two workers in 726 s). Its
tables took these transients, the same counts as in every other run of
``make lib``, since the search is deterministic. A constraint transient took
about 0.37 s.

.. list-table::
   :header-rows: 1

   * - Table
     - ``typ_3p30V_27C``
     - ``slow_3p00V_125C``
   * - hold of D rising
     - 111
     - 117
   * - setup of D rising
     - 67
     - 62
   * - hold of D falling
     - 127
     - 127
   * - setup of D falling
     - 58
     - 59
   * - transients a point, over the four tables
     - 5.7
     - 5.7
   * - high pulse taking 0 and 1, 4 points each
     - 53, 41
     - 49, 43
   * - low pulse taking 0 and 1, 4 points each
     - 51, 43
     - 46, 46

The slowest runs were each data edge's setup and hold session (59 to
67 s), the pulse session (56 and 70 s) and the CKN to Q table (58 and
69 s).

How ``signoff`` checks the latch and the flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff`` moves at most two input pins at once. So CKN and CKP are the
signal clock pins of the latch and the flip-flop in ``signoff/latch.toml``
and ``signoff/flipflop.toml``, with ``levels`` on their own swings and ``legal = "!(CKN ^ CKP)"``, and CKNB
and CKPB are ``bias = "open"`` pins that the configuration's ``fixture``
drives as their ideal complements (CKNB = VDD/2 - CKN, CKPB = 3/2 VDD -
CKP). In this form
``signoff`` simulates setup, hold and pulse width of both cells as the
characteriser takes them. The latch's Verilog model opens on CKN and CKP,
and the flip-flop's captures when both rise.

``signoff`` gives a bias pin no swing, so it does not check the capacitance
of CKNB and CKPB. ``tests/test_sequential.py`` compares both with a
pin-charge deck set by hand (``tests/cases/latch_pin_charge.sp`` and
``tests/cases/flipflop_pin_charge.sp``) within 5%, and fails a doubled
value (design review, finding 21).

Flip-flops
----------

A cell whose recipe has a ``[flipflop]`` table is characterised as a
flip-flop. The table names the clock pin (CKN), the data pin (D), the output
(Q), the master's storage node (M), the slave's storage node (S) and the
level of each clock pin while CLK = 1. The flip-flop captures on CLK rising,
when CKN and CKP rise and CKNB and CKPB fall. Its decks reuse the latch's
searches, criteria and readers, with these differences.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - How it is measured
   * - CKN to Q
     - ``rising_edge``
     - CLK falls, D takes the new value, and 2 ns later CLK rises with the
       table's clock slew into the table's load; Q rises, then falls. There
       is no D to Q arc.
   * - Setup and hold
     - ``setup_rising`` and ``hold_rising`` of D against CKN, 4 x 4 tables
     - a search of the offset between D's 50% crossing and CLK rising,
       judged on the master's node M
   * - Pulse width
     - ``min_pulse_width`` of CKN, ``rise_constraint`` for the high pulse
       and ``fall_constraint`` for the low pulse
     - a high pulse that moves the master's settled new data through the
       slave, judged on S, and a low pulse that lets the master take new
       data, which the slave then takes on the rising edge, judged on M; the
       wider of the two data values
   * - Clock pin capacitance
     - ``capacitance`` of each clock pin, with ranges
     - as for the latch, over the third clock cycle, since a flip-flop
       holds its bit only after a rising edge
   * - D capacitance
     - ``capacitance`` of D, with ranges
     - charge over the swing of D on its rising and its falling edge, once
       with CLK low and once with CLK high, at a slew of 0.1 ns, after a
       first clock cycle that loads 0
   * - Leakage
     - one ``leakage_power`` per state
     - CLK at either level, holding either bit under either D, eight states

The master decides at the rising edge, and the slave only follows it. So
setup, hold and the low pulse judge M, whose time in the middle of its
swing grows towards the limit, and Q must still never move back by half
its swing. Judged on S, the margin of a hold run stepped from -0.12 to
+0.50 across the limit and gave the search nothing to aim by.

A flip-flop closed on a clock level is bistable at its operating point. Its
setup, hold, pulse and clock-to-output runs therefore start with node sets
on M and S that hold the old data. With the node sets alone, the first
operating point at the slow corner met a singular matrix at an inner node
of a PMOS model and fell back to gmin stepping, which dropped them and
started Q on the wrong level. These decks tie every node to ground through
1 Tohm (``.option rshunt=1e12``), which left the clock-to-output delays of
the slow corner unchanged to 1 fs. The leakage deck does without, since
the shunts would draw picowatts, and sets M to the level that an open master
takes from D, because a node set that the master overrides sent the
operating point into gmin stepping as well.

The slave takes its feedback from the storage node S, as the latch does
(design review, finding 12). The characteriser repeats the high pulse at a
clock slew of 0.2 ns with 100 fF on Q and stops if the pulse then needs
more than the table's value plus the search's resolution.

Runs
----

Each arc is one ngspice deck that sweeps its whole table in one run, with a
transient per point. A latch's constraint searches run in an ngspice session
in pipe mode instead, one for each data edge with its setup and hold tables
and one for the pulse-width tables, since each run depends on the ones
before. Leakage is one more deck per cell with an operating
point per input state. Every run has its own folder with a ``.spiceinit``
that loads the kit's OSDI models and sets one thread. A pool of workers
runs one deck per core, and the characteriser prints the time of each deck.

A run fails, and stops the characterisation with the deck's path, when any
of these happens:

* ngspice exits with a status other than zero;
* its log holds an error, "timestep too small", a singular matrix or a
  measurement out of its interval, even where it printed every figure;
* a point or a figure is missing, printed twice or cannot be read;
* a constraint run's Q or storage-node waveform is missing, garbled or not
  a number;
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
