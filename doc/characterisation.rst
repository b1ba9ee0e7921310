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
Each clock pin moves as the driver's line of the same name does, placed by
the table's clock slew between the driver's light and rated load (see Clock
pins on the driver's lines), and all times are taken from CKN's 50%
crossing.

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

Clock pins on the driver's lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch and the flip-flop take their four clock pins from one
``damask_hsdrv_1``, and the driver does not move its lines together. It
makes CKNB and CKPB from CLK and CKN and CKP from the output of its input
inverter, and the weak edges of each half-swing stage take longer than the
strong ones. Part of each line's lead over CKN is the input inverter's own
delay, which hardly changes with the load, and part grows with the load. So
before any latch or flip-flop run, ``make lib`` runs the extracted driver at
two loads at each corner and takes each line's edges from both. The runs
are the decks that ``sequential.line_deck`` writes:

* CLK comes from an ideal 0.1 ns edge at 50 MHz through ``damask_inv_1``
  and ``damask_inv_4``;
* each line carries 10 fF of wire and the clock pins of extracted
  ``damask_c2dff_1``, 3 of them at the light load, as in ``hsreg8``, and 32
  at the rated load;
* HVDD is made on 4 ``damask_hscap_1`` slices at the light load and 23 at
  the rated load;
* the third cycle's edges are taken.

Each line's edge on CLK rising and on CLK falling becomes a shape: the times
at which it passes 2, 5, 10, 20, 35, 50, 65, 80, 90, 95 and 98% of its move
between its settled levels, closed at 0 and 100% along the first and last
segments. Times count from CKN's 50% crossing on the same CLK edge. Every
latch and flip-flop deck drives each clock pin with its line's shape on its
own swing, placed by the table's clock slew:

* between CKN's 20% to 80% times at the two loads, each point of an edge
  moves linearly in time with the clock slew, from where it lies at the
  light load to where it lies at the rated load;
* below the light load's and above the rated load's, the nearer load's
  shape is stretched by the clock slew over CKN's own 20% to 80% time
  there, and moved so that each pin's 50% crossing carries on along the
  line between the two loads.

At either load's clock slew the pins thus move as the driver moves them, and
between the two each lead over CKN follows the load. The log names each
line's 50% crossing against CKN's and its 20% to 80% time against CKN's. In
the run of ``make lib`` that wrote the committed Liberty these were as
below.

.. list-table::
   :header-rows: 1

   * - Edge
     - Corner
     - Load
     - CKN 20% to 80%
     - CKNB
     - CKP
     - CKPB
   * - CLK rising
     - typical
     - light
     - 0.143 ns
     - -0.255 ns, x0.60
     - -0.028 ns, x1.17
     - -0.182 ns, x0.75
   * - CLK rising
     - typical
     - rated
     - 0.739 ns
     - -0.386 ns, x0.61
     - +0.139 ns, x1.20
     - -0.396 ns, x0.59
   * - CLK rising
     - slow
     - light
     - 0.218 ns
     - -0.392 ns, x0.59
     - -0.056 ns, x1.24
     - -0.203 ns, x0.99
   * - CLK rising
     - slow
     - rated
     - 1.100 ns
     - -0.626 ns, x0.58
     - +0.180 ns, x1.27
     - -0.418 ns, x0.80
   * - CLK falling
     - typical
     - light
     - 0.111 ns
     - -0.119 ns, x1.72
     - +0.137 ns, x0.99
     - -0.152 ns, x1.43
   * - CLK falling
     - typical
     - rated
     - 0.443 ns
     - -0.001 ns, x1.93
     - +0.064 ns, x0.98
     - +0.102 ns, x2.10
   * - CLK falling
     - slow
     - light
     - 0.168 ns
     - -0.186 ns, x1.73
     - +0.274 ns, x1.22
     - -0.242 ns, x1.49
   * - CLK falling
     - slow
     - rated
     - 0.639 ns
     - +0.026 ns, x2.02
     - +0.324 ns, x1.35
     - +0.146 ns, x2.26

On CLK rising CKNB and CKPB cross their midpoints 0.18 to 0.63 ns before
CKN. The flip-flop's master closes its NMOS side on CKNB, so its setup of D
rising grows by about that much, and its slave opens its PMOS side on CKPB,
so Q falls earlier. The tables hold for cells whose pins take the driver's
lines of the same names. A latch on crossed lines, as ``hsreg8``'s master
takes them, sees other offsets, which its Liberty does not describe (cell
datasheet, section Timing on the driver's lines).

Where each pin has a source of its own, the latch's first operating point
at the typical corner met a singular matrix, so the latch's timing decks
tie every node to ground through 1 Tohm, as the flip-flop's do.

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
that wrote the committed Liberty, the rated load needed 0.289 ns against the
table's 0.298 ns at the typical corner, and 0.447 ns against 0.461 ns at
the slow one, because the storage node, not Q, feeds the feedback.

Cost of the search
~~~~~~~~~~~~~~~~~~

``make lib`` prints the number of transients and the time of each
constraint table, and the counts are the same in every run, since the search
is deterministic. The run of ``make lib`` that wrote the committed Liberty
(eight workers) gave these counts.

.. list-table::
   :header-rows: 1

   * - Table
     - latch, ``typ_3p30V_27C``
     - latch, ``slow_3p00V_125C``
     - flip-flop, ``typ_3p30V_27C``
     - flip-flop, ``slow_3p00V_125C``
   * - hold of D rising
     - 110
     - 124
     - 107
     - 100
   * - setup of D rising
     - 84
     - 92
     - 57
     - 62
   * - hold of D falling
     - 120
     - 124
     - 145
     - 132
   * - setup of D falling
     - 77
     - 90
     - 66
     - 65
   * - transients a point, over the four tables
     - 6.1
     - 6.7
     - 5.9
     - 5.6
   * - pulse taking 0 and 1, 4 points each
     - 47, 44
     - 57, 46
     - high 46, 42; low 42, 54
     - high 56, 52; low 55, 55

The architecture asks for three transients a point or fewer, and this
stands open on ``signoff/pending``. ``make lib`` also prints each point's
transients. In that run the nine points of a table that have three searched
neighbours took 3.3 to 8.7 a point, the six other points of the first row
and column 3.3 to 9.7, and the first point of a table, which starts from
the first bracket, 3 to 22. Near a setup limit the margin steps from one
side to the other within the resolution, because the latch hangs between
its states only over a small fraction of a picosecond, so the last runs
halve the bracket.

The slowest sessions of that run were the flip-flop's pulse session (88
and 116 s), its setup and hold sessions (41 to 52 s) and its CKN to Q table
(41 s at each corner), each on one worker beside seven others.

How ``signoff`` checks the latch and the flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff`` moves at most two input pins at once. So CKN and CKP are the
signal clock pins of the latch and the flip-flop in ``signoff/latch.toml``
and ``signoff/flipflop.toml``, with ``levels`` on their own swings and ``legal = "!(CKN ^ CKP)"``, and CKNB
and CKPB are ``bias = "open"`` pins that the configuration's ``fixture``
drives as their ideal complements (CKNB = VDD/2 - CKN, CKPB = 3/2 VDD -
CKP). The latch's Verilog model opens on CKN and CKP, and the flip-flop's
captures when both rise.

A fixture only follows the pins that ``signoff`` moves, so it cannot make
CKNB and CKPB lead CKN as the driver's lines do, and ``signoff`` moves CKN
on a straight ramp. Its ``arcs`` check therefore simulates both cells on
four pins that move together, which the tables no longer describe, and
fails them: in ``signoff run signoff/sequential.toml --only models`` on
the tree that wrote the committed Liberty, 14 of 78 items, among them the
flip-flop's CKN to Q fall at a clock slew of 0.2 ns, 362 ps in the table
against 552 ps in its run. These items stand on ``signoff/pending`` under
reasons that begin with ``tool:``. The ``seqtiming`` bench stands in for
them. It compares the tables with both cells on the driver's own lines (cell
datasheet, section Timing on the driver's lines). ``signoff``'s ``liberty``
and ``logic`` checks still judge both cells.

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
