Mid-rail band
=============

The half-swing driver makes its mid rail HVDD itself. On every clock edge one
PMOS line falls from VDD to HVDD and one NMOS line rises from VSS to HVDD, so
the charge of the first feeds the second. The locked specification holds
HVDD to 0.40 to 0.60 VDD from the first clock edge after power-up, and to
0.45 to 0.55 VDD over the last 100 cycles, at -40, 27 and 125 C at both
corners. This page derives the mid rail, then gives the benches that
measure it and what they measured.

The benches, their rows and the planted faults now stand in
``signoff/damask.toml``, so you run a bench with ``signoff sim
signoff/damask.toml BENCH``. Runs that this page names with
``signoff/central.toml`` were made while that file still held them, on the
same decks.

The mid-rail equations
----------------------

This section derives the mid rail from charge conservation on HVDD. It
starts from the equation of Kojima, Tanaka and Sasaki (*Half-Swing Clocking
Scheme for 75% Power Saving in Clocking Circuitry*, section II) and adds what
a real driver puts on HVDD.

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
   * - VDD
     - supply voltage
   * - V_H
     - mid rail, the voltage of HVDD
   * - C_A, C_B
     - capacitance from HVDD to VDD and from HVDD to VSS, CA and CB of the
       slices
   * - C_D
     - the driver's own capacitance on HVDD: island well, sources, keeper
       gate and wire
   * - C_H
     - C_A + C_B + C_D, the capacitance that stays on HVDD through an edge
   * - C_P, C_N
     - switched capacitance of the PMOS line that falls and of the NMOS line
       that rises on one edge: loads, wire and the driver's own drains
   * - G_K, V_K
     - conductance of the keeper and of leakage on HVDD, and the level
       where their current is zero (VDD/2)
   * - T
     - clock period, so T/2 between edges
   * - I_net
     - net leakage current into HVDD with the clock stopped

A capacitance counts the same whether it goes to VDD or to VSS, because
both rails stay fixed while HVDD moves.

First edge
~~~~~~~~~~

Before an edge HVDD holds V_0, the PMOS line that is about to fall sits at
VDD and the NMOS line that is about to rise sits at VSS. On the edge both
join HVDD through the driver, and the two lines that sat on HVDD leave it
with their charge. The charge on the joined node does not change::

   C_H V_0 + C_P VDD = (C_H + C_P + C_N) V_1

   V_1 = (C_H V_0 + C_P VDD) / (C_H + C_P + C_N)                      (1)

If HVDD starts at the divider V_0 = C_A / (C_A + C_B) x VDD and the driver
adds nothing (C_D = 0), equation (1) becomes the paper's equation, with its
C1 as C_P and its C4 as C_N::

   V_1 = (C_P + C_A) / (C_P + C_N + C_A + C_B) x VDD                  (2)

Fixed point and convergence
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every edge repeats equation (1) from the level the previous edge left. With
a = C_H / (C_H + C_P + C_N), the level after edge k + 1 is::

   V_(k+1) = a V_k + (1 - a) C_P / (C_P + C_N) x VDD

The fixed point is::

   V* = C_P / (C_P + C_N) x VDD                                        (3)

C_A, C_B and C_D drop out of it, so the capacitors set how fast HVDD gets
there, not where. The distance to V* shrinks by the factor a on every edge.
Each edge closes the share (C_P + C_N) / (C_H + C_P + C_N) of it, and a
cycle, with its two edges, closes 1 - a². The architecture states this share
for a cycle. It holds for an edge.

Ripple
~~~~~~

Equation (1) holds once an edge is complete. On each edge the line driven
from CLK moves first and the line driven from its complement about 0.2 ns
later, so for a moment HVDD carries one line's charge without the other's.
If one line moves wholly before the other, HVDD steps by at most::

   C_P (VDD - V_H) / (C_H + C_P)     or     C_N V_H / (C_H + C_N)

and then returns. The rated load of the midrail bench settles within
0.481 to 0.504 VDD, a spread of 0.023 VDD. At the least load, with two
slices, the spikes reached 0.022 VDD above and 0.029 VDD below the level
between edges for about 0.3 ns (least load holding 0, tt and 27 C). With
about 13 fF on a line (the driver's own 7 fF from the ratio bench, two
clocked gates and the wire) and 425 fF on HVDD, the bound is 0.015 VDD. The
spikes exceed it because during the edge the lines swing past the rails, by
up to 0.05 VDD in that run, with charge coupled from CLK.

Keeper
~~~~~~

Between edges the keeper draws HVDD towards V_K. Over T/2 the level moves
as::

   V(T/2) = V_K + (V(0) - V_K) exp(-G_K T / (2 (C_H + C_P + C_N)))

When G_K T is small against the line capacitances, the charge balance of
one edge and the half period after it gives::

   C_P (VDD - V*) - C_N V* + G_K (V_K - V*) T / 2 = 0

   V* = (C_P + G_K T / 4) / (C_P + C_N + G_K T / 2) x VDD              (4)

for V_K = VDD/2. The keeper acts as a capacitance of G_K T / 4 on each line.
At tt and 27 C it conducts 2.70 uS (keeper bench), which is 13.5 fF at
50 MHz. That is small beside the rated load and large beside the least load,
where it pulls the rail halfway towards VDD/2.

Clock stop
~~~~~~~~~~

With the clock stopped, HVDD and the two lines on it see only leakage and
the keeper::

   C dV_H/dt = I_net - G_K (V_H - V_K)

   V_H(t) = V_K + I_net / G_K + (V_H(0) - V_K - I_net / G_K) exp(-G_K t / C)

where C is C_H plus the two lines. Without the keeper HVDD drifts at
I_net / C without end. With it, HVDD settles at I_net / G_K from V_K. The
keeper bench draws 4 nA at 150 C. At ss that gives 4 nA / 1.48 uS = 2.7 mV,
or 0.0009 VDD, and the bench measured the rail 0.0009 VDD from VDD/2. At tt
it gives 0.00065 VDD against the 0.00065 VDD measured.

The midrail benches
-------------------

``benches/midrail.sp`` and ``benches/midrail_least.sp`` ramp VDD from 0 in
20 ns with the 50 MHz clock on from the start, and run 130 cycles. Each holds
the driver, its capacitor slices, a load of flip-flops and wire on every
clock line, and runs three cases one after another, with the data held at 0,
held at 1 and new every cycle. The two decks differ only in their load. Both
include one deck body, ``benches/midrail.inc``, and ``tests/test_midrail.py``
holds each deck to its load line and that include.

.. list-table::
   :header-rows: 1

   * - Bench
     - Load
     - Flip-flops
     - Wire on each line
     - Slices
   * - ``midrail``
     - rated
     - 16
     - 100 fF
     - 23, from rule 2
   * - ``midrail_least``
     - least
     - 1
     - 1 fF
     - 2

The load is split into two benches because a planted fault reruns every
point of the row it must fail, and each bench then reruns only its own three
cases. The unbalanced-capacitor fault reruns ``midrail``, the rated load,
and the inner-clock-pair fault reruns ``midrail_least``, the least load,
where each shows.

The load is the extracted ``damask_c2dff_1``, one instance as wide as the
number of flip-flops (``m``), so every flip-flop holds the same bit and the
charge on each line is that of real flip-flops. In the third case the data
turns over on every falling edge, when the master opens.

For each case a bench prints the figures of the locked rows,
``vh_min_ratio`` and ``vh_max_ratio`` from the end of the ramp, and
``vh_settled_min_ratio`` and ``vh_settled_max_ratio`` over the last 100
cycles, each as a share of VDD. It also prints the swing of each clock line
over the last 100 cycles, and ``capture_errors``. Over the last 100 cycles
the bench reads Q twice a cycle. 5 ns after each rising edge Q must show the
bit that D held 5 ns before the edge, and 5 ns before each rising edge it
must still show the bit of the edge before. The second reading comes 5 ns
after a falling edge, so a flip-flop that also takes data on the falling
edge shows there. Each wrong reading counts once, so the figure is at most
200.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rows on ``midrail``
     - Rows on ``midrail_least``
   * - lowest and highest mid rail from the first edge (0.40 to 0.60 VDD)
     - ``midrail_low``, ``midrail_high``
     - ``midrail_least_low``, ``midrail_least_high``
   * - lowest and highest mid rail over the last 100 cycles (0.45 to
       0.55 VDD)
     - ``midrail_settled_low``, ``midrail_settled_high``
     - ``midrail_least_settled_low``, ``midrail_least_settled_high``
   * - wrong readings of Q (none allowed)
     - ``midrail_capture``
     - ``midrail_least_capture``

The locked specification holds the band rows, at -40, 27 and 125 C at both
corners. The two capture rows are the project's, at the same points.

Measured band
-------------

The figures below come from ``signoff sim signoff/damask.toml midrail`` and
the same for ``midrail_least``, on the extracted cells with the rated and
least load of ``damask_c2dff_1``. Each range covers the three data cases of
its load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Rated, from power-up (VDD)
     - Rated, settled (VDD)
     - Least, from power-up (VDD)
     - Least, settled (VDD)
   * - tt, 3.3 V
     - -40
     - 0.475 to 0.509
     - 0.488 to 0.509
     - 0.462 to 0.528
     - 0.470 to 0.528
   * - tt, 3.3 V
     - 27
     - 0.476 to 0.508
     - 0.488 to 0.508
     - 0.462 to 0.530
     - 0.473 to 0.530
   * - tt, 3.3 V
     - 125
     - 0.476 to 0.508
     - 0.489 to 0.508
     - 0.463 to 0.532
     - 0.476 to 0.532
   * - ss, 3.0 V
     - -40
     - 0.472 to 0.508
     - 0.487 to 0.508
     - 0.460 to 0.526
     - 0.470 to 0.526
   * - ss, 3.0 V
     - 27
     - 0.473 to 0.506
     - 0.487 to 0.506
     - 0.460 to 0.528
     - 0.474 to 0.528
   * - ss, 3.0 V
     - 125
     - 0.474 to 0.505
     - 0.487 to 0.505
     - 0.460 to 0.530
     - 0.475 to 0.530

Every case kept the whole locked band, and no flip-flop gave a wrong
reading. The rated load settles within 0.487 to 0.509 VDD. The least load
carries little but the driver's own lines, so each edge moves the rail by a
larger share and it ripples over 0.470 to 0.532 VDD. Before the driver's
PMOS lines were padded, the least load of modelled clocked devices settled
at 0.426 to 0.494 VDD, below the band, because the lower pair's drains take
more charge from HVDD than the upper pair's drains give back. The padding
of the datasheet centres it.

The deck integrates by Gear's method. With the trapezoidal rule the least
load's case of new data stopped at ss and -40 C with "timestep too small"
at node CKPB, 1.28 us into the run. A trial of that point with a 1 Tohm
shunt on every node stopped as well, at 1.72 us.

The data the flip-flops hold moves the rail by under 0.01 VDD, as rule 1
expects of clocked devices next to the rails. The planted fault
``inner_clock_pair`` below shows what the opposite placement does.

One point of each bench runs its three cases on one core. `Time of the
decks`_ gives their time. The ``minutes`` of ``midrail`` is 10 and that of
``midrail_least`` 5.

Clock stop
----------

``benches/clockstop.sp`` runs the same driver and slices for 20 cycles
after the supply ramp and then holds the clock for 10 ms, low, or high after
one more rising edge. Its load is two groups of flip-flops, one holding 0
and one holding 1, each one instance of the extracted ``damask_c2dff_1`` as
wide as its group. One microsecond into the stop each group's data turns
over, so every latch of a flip-flop that is closed through the stop sees the
other bit on its input. The bench prints the lowest and highest mid rail
through the stop, the mid rail at its end, and ``held_errors``, the number
of groups whose closed latch ends the stop without the group's bit. When the
clock stops low the slave is closed, and the bench reads Q. When it stops
high the master is closed, and the bench reads the master's internal
inverter MF, which holds the bit. The clock's pulse
source ends after its 20 pulses, because breakpoints all through the stop
would hold the time step at nanoseconds; a first deck that kept them did not
finish within 10 minutes.

The figures below come from ``signoff sim signoff/damask.toml clockstop``.
Each range covers the clock stopped low and high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Rated, through the stop (VDD)
     - Least, through the stop (VDD)
     - At the end of the stop (VDD)
   * - tt, 3.3 V
     - -40
     - 0.491 to 0.509
     - 0.470 to 0.530
     - 0.500
   * - tt, 3.3 V
     - 27
     - 0.491 to 0.508
     - 0.471 to 0.531
     - 0.500
   * - tt, 3.3 V
     - 125
     - 0.491 to 0.507
     - 0.471 to 0.533
     - 0.500
   * - ss, 3.0 V
     - -40
     - 0.490 to 0.507
     - 0.467 to 0.524
     - 0.500
   * - ss, 3.0 V
     - 27
     - 0.490 to 0.506
     - 0.469 to 0.525
     - 0.500
   * - ss, 3.0 V
     - 125
     - 0.490 to 0.504
     - 0.467 to 0.525
     - 0.500

The keeper brings the rail to 0.500 VDD by the end of every stop, the rail
stays within 0.467 to 0.533 VDD through it, and every closed latch kept its
bit, so the spec rows ``clockstop_low``, ``clockstop_high`` and
``clockstop_held`` pass. The extremes are where the running rail stood at
the last clock edge. A stop of 10 ms cannot show a keeper that is missing
or too weak, since the rail then drifts at about 50 V/s (design review,
finding 13). `Clock stop at DC`_ shows the keeper at its operating point.

Two settings of the deck keep the simulator honest through the stop. The
clock stops by the end of its pulses or by one more edge of 0.2 ns, since a
clock step in zero time at the stop let a closed master glitch into its open
slave in an earlier version of the deck. The deck also integrates by Gear's
method and ties every node to ground through 1 Tohm, since the supply ramp
otherwise stopped with "timestep too small" at -40 and 27 C.

One point runs the four cases on one core. `Time steps of the decks`_ gives
its time. The bench's ``minutes`` is 5.

Clock stop at DC
----------------

Rule 4 asks the keeper to hold the mid rail through a stop of any length at
150 C, at every process corner. The release corners are tt and ss only, and
ff, sf and fs leak most, so the DC part of the clock stop is a command bench
of its own, ``clockstop_dc``. Its command, ``python3 -m damask.clockstop``,
writes one deck for each of ff, sf, fs, tt and ss at 150 C on the extracted
netlists that ``signoff`` gives it, and runs them one after another. Of the
release corner it runs at, it takes only the supply, so the bench covers
each process at 3.3 V and at 3.0 V. Its configuration says so with
``no_corners``.

Each deck includes one body, ``benches/clockstop_dc.inc``, which holds the
driver, its 23 slices, 100 fF of wire on every line and the rated 16
flip-flops, all of the extracted ``damask_c2dff_1``. Two flip-flops form a
register, and the other 14 stand as one instance on the same data. For each
clock level and stored bit the deck starts every flip-flop holding the bit
by node sets: the storage nodes M and S hold the inverse, and the internal
inverters MF and SF and the output Q hold the bit. It then takes the
operating point with HVDD unforced. A closed latch is bistable, so the
operating point keeps the state only where the latch can hold it. From that
point a transient restarts the clock at 10 ns, after the data has turned
over at 5 ns, and reads each Q 5 ns after the first two rising edges.

An output holds its bit when it lies within a quarter of VDD of the bit's
rail. At the operating point the six outputs, MF and Q of each of the two
flip-flops and of the group, must hold the stored bit. After
the first rising edge the first stage and the group must show the new bit
and the second stage the old one, and after the second edge all three the
new bit. Every output that misses counts as one lost bit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``rail_low_ratio``, ``rail_high_ratio``
     - lowest and highest mid rail at the operating point, over the five
       processes, both clock levels and both stored bits, in shares of VDD
     - ``clockstop_dc_low`` (at least 0.45), ``clockstop_dc_high`` (at
       most 0.55)
   * - ``lost_bits``
     - lost bits over all twenty states
     - ``clockstop_dc_lost`` (none)
   * - ``ff_rail_low_ratio`` and the like, ``ff_lost_bits`` and the like
     - the same for each process
     - none

The figures below come from ``signoff sim signoff/damask.toml
clockstop_dc``, which ran the command at both release corners. The four
states of a process gave the same rail to six decimals, so each cell of the
table holds one value.

.. list-table::
   :header-rows: 1

   * - Process, 150 C
     - Mid rail at 3.3 V (VDD)
     - Mid rail at 3.0 V (VDD)
     - Lost bits
   * - ff
     - 0.500033
     - 0.500047
     - 0
   * - sf
     - 0.500036
     - 0.500047
     - 0
   * - fs
     - 0.499973
     - 0.499970
     - 0
   * - tt
     - 0.500003
     - 0.500007
     - 0
   * - ss
     - 0.499991
     - 0.499990
     - 0

The keeper holds the rail within 0.00005 VDD of VDD/2 at every process,
clock level and stored bit, and no flip-flop lost its bit at the operating
point or on the first two edges. The rail is the same to six decimals as
with the latch pairs that stood for the flip-flops before. As finding 17 expects, fs pulls the rail
down where the other processes pull it up. The offset is small because the
driver's pairs are mirrored: at a stop the upper pair's off NMOS leaks from
VDD into HVDD about as much as the lower pair's off PMOS leaks from HVDD to
VSS.

``tests/test_clockstop.py`` checks the operating point against a second
simulation. ``tests/cases/keeper_held.sp``, set by hand, holds HVDD at
VDD/2 and at 10 mV more on the same driver and slices at ff and 150 C. It
read 0.227 nA into HVDD and a keeper of 2.02 uS, which give an offset of
0.0000340 VDD, and the bench's deck at the same point gave 0.0000333 VDD.
The test also removes the keeper from a copy of the extracted driver, as a
deliberate fault. HVDD then sits where leakages balance, at 0.711 VDD at ff
and 0.191 VDD at fs, and the register loses 4 bits at ff and 10 at fs. In a
trial the same copy sat at 0.545 VDD at tt, inside the band, which is why
the bench runs every process.

The deck allows up to 1000 Newton steps at the operating point. In a trial
with the default 100, ngspice fell back to gmin stepping at tt and ss at
3.3 V and at ff at 3.0 V, which dropped the node sets and settled one latch
in its other state.

Time steps of the decks
-----------------------

Every sign-off runs ``midrail``, ``midrail_least`` and ``clockstop`` at six
points each, and one of the mid-rail benches again at six points for each
of the two fault entries, so these decks take most of the sign-off's
simulation time. ``midrail.inc`` and ``clockstop.sp`` keep only the nets that
their figures read. Three decks
take a larger time step than before.

.. list-table::
   :header-rows: 1

   * - Deck
     - Largest step, before
     - Largest step, now
   * - ``clockstop.sp``
     - 1 us
     - 50 us
   * - ``drive.sp``
     - 5 ps, the print step
     - 50 ps
   * - ``keeper.sp``
     - 5 ps, the print step
     - 50 ps

Through the 10 ms stop of ``clockstop`` the mid rail drifts over
milliseconds, and the 1 us limit took 10,000 time points a case. The
``drive`` and ``keeper`` decks run 41 ns with no limit of their own, so
ngspice held every step to their 5 ps print step, where its own control
takes larger steps between the edges. The mid-rail benches keep the default
limit of 1 ns, which ngspice takes from the print step, for the reason in
`A faster midrail deck`_.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Two runs of ``signoff sim signoff/central.toml midrail clockstop -j 4`` on
the same extracted cells compare the decks, one with the decks before this
change and one with ``clockstop.sp`` as it is now. Each range covers the
clock stopped low and high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Rated, before (VDD)
     - Rated, now (VDD)
     - Least, before (VDD)
     - Least, now (VDD)
   * - tt, 3.3 V
     - -40
     - 0.489 to 0.506
     - 0.489 to 0.506
     - 0.468 to 0.528
     - 0.468 to 0.528
   * - tt, 3.3 V
     - 27
     - 0.489 to 0.506
     - 0.489 to 0.506
     - 0.469 to 0.529
     - 0.469 to 0.529
   * - tt, 3.3 V
     - 125
     - 0.489 to 0.505
     - 0.489 to 0.505
     - 0.469 to 0.531
     - 0.469 to 0.531
   * - ss, 3.0 V
     - -40
     - 0.489 to 0.505
     - 0.489 to 0.505
     - 0.466 to 0.522
     - 0.466 to 0.522
   * - ss, 3.0 V
     - 27
     - 0.489 to 0.504
     - 0.489 to 0.504
     - 0.469 to 0.524
     - 0.469 to 0.524
   * - ss, 3.0 V
     - 125
     - 0.489 to 0.503
     - 0.489 to 0.503
     - 0.467 to 0.524
     - 0.467 to 0.524

The mid rail ended every stop at 0.500 VDD and every closed latch kept its
bit in both runs. Over all six points and four cases, the largest
difference of any figure was 0.0002 VDD, in the highest mid rail through
the stop at ss and -40 C (0.499991 before, 0.500193 now).

Two runs of ``signoff sim signoff/central.toml drive keeper -j 2`` compare
``drive.sp`` and ``keeper.sp`` the same way. The slowest edge of ``drive``
moved by 6.2 ps at most, 0.16%, at ss and 27 C (3.9336 ns before, 3.9274 ns
now), and no single edge by more than 4.5 ps. The driver's supply current
of ``keeper`` moved by 0.03% at most, and its keeper share with it. The
figures from the operating point, the held mid rail, the keeper current and
the drive per um, are the same.

The whole run of ``signoff run signoff/central.toml`` with ``midrail.sp``
keeping fewer nets printed the same ``midrail`` figures as the run before
that change at every point, since keeping fewer nets changes no time point.

A faster midrail deck
~~~~~~~~~~~~~~~~~~~~~

Between the edges of a ``midrail`` run the nodes stand still for about 6 ns
of each 10 ns half period, and there the 1 ns limit takes a quarter of the
run's time points. A deck with steps of up to 5 ns stopped with "timestep
too small" at node CKPB in two of six points, at tt and -40 and 125 C.
Tied to ground through 1 Tohm at every node, as ``clockstop.sp`` is, it
ran all six points of ``signoff sim`` in about a fifth less time, and its
rated-load figures stayed within 0.0014 VDD of the slower deck. The least
load's did not: its mid-rail figures moved by up to 0.0029 VDD and the
swing of a clock line by up to 0.033 VDD. They are extremes of spikes about
0.1 ns long at each edge, when the lines of the least load swing past the
rails with charge coupled from CLK, and both decks sample those spikes at
steps of 10 to 80 ps. In a trial at tt and 27 C the shunt alone moved the
slower deck's least-load swing by 0.003 VDD. In the whole sign-off run
that deck stopped with "timestep too small" at node CKPB again, under both
planted faults, and so neither fault entry could fail its row. Looser
tolerances did no better in trials at tt and 27 C: a ``reltol`` of 2e-3 or
a ``chgtol`` of 1e-13 stopped runs the same way, and Gear's method was
slower. So the mid-rail benches keep the 1 ns limit, and the split by load
brings their time within budget (`Time of the decks`_).

Time of the decks
~~~~~~~~~~~~~~~~~

The budgets are the architecture's, in seconds of one core. The clock-stop
and driver decks were timed when their steps changed. ``signoff sim
signoff/central.toml clockstop -j 1`` and the same for ``drive keeper edges
derate`` ran side by side on separate cores of the 8-core development
machine, before and after that change.

.. list-table::
   :header-rows: 1

   * - Bench, six points on one core
     - Before (s)
     - Now (s)
     - Budget (s)
   * - ``clockstop``
     - 570
     - 148
     - 200
   * - ``drive``, ``keeper``, ``edges`` and ``derate``
     - 485
     - 209
     - 300

The mid-rail benches and their fault entries were timed on one core each,
before and after the split by load. ``signoff sim signoff/central.toml
midrail -j 1`` gives a bench's time, and the same for ``midrail_least``. A
fault entry's time runs from its first deck to its last in ``signoff run
--only faults -j 1`` on a copy of ``signoff/central.toml`` that holds that
entry alone. Its build, ``make extract`` in the fault copy, took 14 s more.
In the first set of runs, three runs on the tree before the split and four
on the split tree went side by side on separate cores, with a four-core
``signoff sim`` of both benches on the rest at the start. In the second set,
two runs went side by side on an otherwise idle machine.

.. list-table::
   :header-rows: 1

   * - Part, six points on one core
     - Before the split, first set (s)
     - Split, first set (s)
     - Split, second set (s)
   * - ``midrail``
     - 671, six cases
     - 358
     - 328
   * - ``midrail_least``
     - in ``midrail``
     - 311
     - 310
   * - ``unbalanced_caps`` fault entry
     - 650, six cases
     - 359
     - 319
   * - ``inner_clock_pair`` fault entry
     - 668, six cases
     - 306
     - 298

The least load costs nearly as much as the rated load, because each flip-flop
group is one latch instance as wide as the group, and the driver and the
slices are the same circuit in both. In the second set the two benches took
638 s against their budget of 660 s, and the two fault entries 617 s against
their 660 s. Before the split the two fault entries took 1,318 s.

The charge benches and ``blockrail`` were timed the same way with
``signoff sim signoff/central.toml BENCH -j 1``, the three side by side on
separate cores, and ``blockrail`` once more alone on an otherwise idle
machine. The second entry of the inner-clock-pair fault reruns the six
points of ``charge`` after its build.

.. list-table::
   :header-rows: 1

   * - Part, six points on one core
     - Side by side (s)
     - Alone (s)
     - Budget (s)
   * - ``charge``
     - 69
     - not run
     - 360 with its fault entry
   * - ``charge_routed``
     - 134
     - not run
     - in ``charge``'s
   * - ``blockrail``
     - 401
     - 344
     - 360

The two charge benches and a rerun of ``charge`` come to 272 s against
their 360 s. A point of ``charge_routed`` costs twice one of ``charge``,
because the routed network holds eight latches, each its own instance,
where the rated load then held two instances as wide as their groups. The
``minutes`` of each charge bench is 5 and that of ``blockrail`` 10.

``signoff sim signoff/central.toml clockstop_dc -j 1`` ran the DC part of
the clock stop on one core in 27 s, while other simulations ran on other
cores of the machine. That is ten decks of four states each, against the
part's budget of 60 s. Its ``minutes`` is 2.

Time with flip-flop loads
~~~~~~~~~~~~~~~~~~~~~~~~~

The benches whose loads became ``damask_c2dff_1`` were timed again with
``signoff sim signoff/damask.toml BENCH`` on the 8-core machine. A point's
time runs from its deck to the end of its log. Where a bench ran alone,
nothing else ran on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - How it ran
     - Time
   * - ``midrail``
     - alone, one point at a time
     - 329 s for the six points
   * - ``midrail_least``
     - alone, one point at a time
     - 278 s for the six points
   * - ``blockrail``
     - alone, one point at a time
     - 197 s for the six points
   * - ``edges``
     - alone
     - 116 s for its one point
   * - ``clockstop_dc``
     - alone
     - 22 s for the ten decks at both corners
   * - ``blockrail_kojima16``
     - alone on one core, beside ``charge_kojima16`` on another
     - 689 s for the six points
   * - ``charge_kojima16``
     - alone on one core, beside ``blockrail_kojima16`` on another
     - 116 s for the six points
   * - ``charge``
     - two points at a time, beside the characteriser
     - 12 to 26 s a point
   * - ``clockstop``
     - two points at a time, beside the characteriser
     - 20 to 39 s a point

The two mid-rail benches together take 607 s of their 660 s. Gear's
method costs them about a quarter: one point of ``midrail`` at tt and 27 C
took 49 s with it and 40 s with the trapezoidal rule. The deck of ``edges``
on the latch pairs took 77 s, so ``drive``, ``keeper``, ``edges`` and
``derate`` together come to about 248 s of their 300 s on that measure.
``clockstop_dc`` stays within its 60 s. ``blockrail`` and
``blockrail_kojima16`` together take 886 s against the part's 360 s, and
the charge benches with the fault entry's rerun of ``charge`` about 388 s
against 360 s, so both stand on the pending list.

Band edges
----------

``benches/edges.sp`` checks that the flip-flops work across the whole band,
also when the NMOS and PMOS lines reach them at different times. It drives
the driver with HVDD held by an ideal source at 0.40, 0.60 and 0.50 VDD and
loads every line with 100 fF of wire and 16 flip-flops, one instance of
``damask_c2dff_1``. Three shift registers of ``damask_c2dff_1`` take copies of
the lines from controlled sources, so they add no load.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock lines
   * - ``bit``
     - 4
     - all four as the driver makes them
   * - ``pmos_late``
     - 2
     - CKN and CKNB as the driver makes them, CKP and CKPB 554 ps late
   * - ``nmos_late``
     - 2
     - CKP and CKPB as the driver makes them, CKN and CKNB 554 ps late

The skew is the largest that the routed ``hsreg8`` shows between an NMOS and
a PMOS line at one latch (`Skew of the routed lines`_). A late copy runs
through an ideal delay line whose far end is matched, and in a trial at
0.40 VDD each late line crossed the middle of its swing 552 to 556 ps after
the driver's. The first bit of each 2-bit register takes D from the source
and the second takes the first bit, so each skewed register shows both a
capture from D and a capture from a flip-flop on the same lines.

D carries a fixed pattern of 24 bits, one a cycle, which changes on falling
edges. The bench reads each register's Q twice in each cycle from the fourth
rising edge on. 9 ns after a rising edge Q must show the bit that D held
5 ns before the edge three cycles earlier for the 4-bit register, and one
cycle earlier for a 2-bit register. 5 ns before a rising edge Q must still
show the bit of the edge before. The second reading falls after a falling
edge, so it counts a bit that ran through a flip-flop there. The bench
prints ``errors``, the wrong readings of all three registers, out of 120.
The project's spec row ``edges_errors`` allows none, at ss, 3.0 V and
-40 C, where the lower pair's PMOS is weakest (design review, finding 2).

In ``signoff sim signoff/damask.toml edges`` the three registers made no
error at any of the three levels. The point took 218 s on one core, within
the bench's ``minutes`` of 5. The deck takes steps of up to 0.2 ns. In
trials at 0.40 VDD, ngspice's own limit of the 0.1 ns print step made a case
take a third longer, steps of up to 0.5 ns and 1 ns stopped with "timestep
too small", and the 4-bit register on the driver's own lines in place of
copies made a case take a third longer.

Skew of the routed lines
~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``skew`` (``benches/skew.sp``) runs the driver on ``hsreg8``'s
routed network (``build/block/hsreg8/hsreg8_clocknet.sp``, which ``make
block`` writes), with HVDD held at VDD/2 and the data held at 0. It reads
when each line crosses the middle of its swing, on a rising and a falling edge
of CLK, at each of the 32 clock pins of the eight latches and at the driver's
outputs. A master latch takes the lines crossed, so its CKN pin carries CKNB,
and the post step ``damask.skew`` maps each pin back to its line. For each
latch and edge, the skew of a PMOS line against an NMOS line is the PMOS
line's time less the NMOS line's. No spec row judges the bench, so the whole
run leaves it out and you run it with ``signoff sim``. ``damask.skew`` prints
these figures, in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``pmos_late_ps``
     - the latest PMOS line against an NMOS line at any latch, on either edge
   * - ``pmos_early_ps``
     - the earliest PMOS line against an NMOS line at any latch, on either edge
   * - ``driver_pmos_late_ps``, ``driver_pmos_early_ps``
     - the same at the driver's outputs
   * - ``network_part_ps``
     - the largest difference between a skew at a latch and the same skew at
       the driver's outputs

On its standard error, which ``signoff`` keeps in ``post.log`` in each run's
folder, it names the latch, the pair of lines and the edge of the two worst
skews. The figures below come from ``signoff sim signoff/damask.toml skew
--corner slow_3p00V_125C --at temp=-40,27,125 -j 3 --out build/signoff/skew``,
which took 54 s with each of the three points on a core of its own.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - ``pmos_late_ps``
     - ``pmos_early_ps``
     - ``network_part_ps``
   * - -40
     - 356.2
     - -253.4
     - 1.8
   * - 27
     - 434.8
     - -275.9
     - 1.8
   * - 125
     - 553.8
     - -307.8
     - 1.9

At each temperature the latest PMOS line was CKP after CKNB on CLK falling, at
``master_0``, and the earliest was CKPB before CKN on CLK rising, at
``master_2``. Both signs occur, so ``edges`` has a register for each, and both
take the larger skew, rounded to 554 ps. Nearly all of the skew is the
driver's own, as ``network_part_ps`` shows. The driver in ``edges`` therefore
already makes it once, and each skewed register sees it again on top.

The charge benches
------------------

Rule 3 judges rule 1 on charge, with HVDD held. While the driver makes HVDD
itself, HVDD comes back to the same level every cycle, so each PMOS line
returns exactly the charge that its partner takes and a charge read that way
cannot fail (design review, finding 15). ``benches/charge.sp`` and
``benches/charge_routed.sp`` therefore hold HVDD at VDD/2 with an ideal
source and run the 50 MHz clock for three cycles, once with the data held
at 0, once held at 1 and once new every cycle. Both include one deck body,
``benches/charge.inc``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Load
   * - ``charge``
     - the rated load of ``midrail``: 16 flip-flops, one instance of the
       extracted ``damask_c2dff_1``, and 100 fF of wire on every line
   * - ``charge_routed``
     - ``hsreg8``'s routed clock network, with its eight latches and four
       slices at their pin positions (see `The routed block`_); the clock
       enters at the block's CLK pin and every master takes D
   * - ``charge_kojima16``
     - ``kojima16``'s routed half-swing network, whose four lines the flow
       routes as a group, with its latch, 18 slices and 16 flip-flops at
       their pin positions, the register's first and last stage real and
       the 14 between modelled by their clocked devices; D enters both
       real stages

The loads are two benches for the reason the mid-rail benches are: the
planted fault reruns every point of the row that it fails, and then reruns
the rated load alone.

How the bench reads charge
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cycle settles the loads from their operating point. Over the half
period of 10 ns after each edge of the last two cycles, the bench
integrates three currents.

* The current through a zero-volt source on each driver output gives the
  charge that the line takes beyond the driver's pin (CKN on CLK rising,
  CKNB on CLK falling) or gives (CKPB and CKP).
* The current of the source that holds HVDD, less its quiet current over
  the window's last nanosecond, gives the net charge that the edge puts on
  HVDD.
* The same current of an unloaded driver, held at 0.45 VDD in the cases
  with data held at 0 and new data and at 0.55 VDD in the case with data
  held at 1, gives the driver's own lines.

``damask.charge``, the bench's ``post`` step, turns these into the whole
charge of each line. The unloaded driver's net charge on an edge is
C_P (VDD - V) - C_N V at its held level V, as in the ratio bench, so the
two levels give the driver's own C_P and C_N. The NMOS line's whole charge
is its charge at the pin plus C_N x VDD/2. The PMOS line's whole charge is
the NMOS line's plus the net charge on HVDD, so every charge that the edge
puts on HVDD counts, the driver's crowbar current included. As a check of
the readings, the PMOS line's charge at its pin plus the driver's own must
come within 10% of that whole charge, or the post step stops. In the runs
below it came within 3.9%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``caseN_ckpb_charge_fc``, ``caseN_ckn_charge_fc``,
       ``caseN_ckp_charge_fc``, ``caseN_cknb_charge_fc``
     - whole charge that each line gives or takes on its edge, in fC, for
       case N (0 data held at 0, 1 held at 1, 2 new every cycle)
   * - ``ckpb_ckn_ratio``, ``ckp_cknb_ratio``
     - whole charge of the PMOS line over that of its NMOS partner, once
       for each case
   * - ``predicted_ratio``
     - the settled rail that the charges predict, the PMOS lines' charge
       over that of all four lines, as in equation (3) summed over both
       edges, once for each case
   * - ``driver_ckpb_charge_fc`` and the other three
     - the driver's own part of each line's charge

The project's rows hold each pair's ratio within 0.92 to 1.08, every case
at both corners and at -40, 27 and 125 C: ``charge_ckpb_ckn`` and
``charge_ckp_cknb`` on the rated load, ``charge_routed_ckpb_ckn`` and
``charge_routed_ckp_cknb`` on ``hsreg8``'s routed network, and
``charge_kojima16_ckpb_ckn`` and ``charge_kojima16_ckp_cknb`` on
``kojima16``'s.

``tests/test_charge.py`` runs the deck body on the ideal driver of the
ratio bench with ideal capacitors beyond its pins. With 150 fF on each PMOS
line and 100 fF on each NMOS line it printed a predicted rail of 0.6023 VDD
in every case, which is the fixed point (10 + 8 + 300) / (10 + 8 + 300 +
6 + 4 + 200) of the driver's own and the added capacitance. Pairs made up
at 9% in either direction fail both rated-load rows, and pairs at 7% pass
them.

Measured charge
~~~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/damask.toml charge -j 1``
and the same for ``charge_routed``, on the extracted cells and the routed
``hsreg8`` of this tree. Each range covers the three cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Rated, CKPB / CKN
     - Rated, CKP / CKNB
     - Routed, CKPB / CKN
     - Routed, CKP / CKNB
     - Predicted rail (VDD)
   * - tt, 3.3 V
     - -40
     - 0.963 to 0.974
     - 0.991 to 0.997
     - 0.949 to 0.970
     - 0.989 to 1.007
     - 0.492 to 0.497
   * - tt, 3.3 V
     - 27
     - 0.965 to 0.976
     - 0.994 to 0.999
     - 0.948 to 0.975
     - 0.992 to 1.007
     - 0.493 to 0.498
   * - tt, 3.3 V
     - 125
     - 0.971 to 0.979
     - 1.000 to 1.003
     - 0.961 to 0.985
     - 0.999 to 1.005
     - 0.495 to 0.499
   * - ss, 3.0 V
     - -40
     - 0.956 to 0.969
     - 0.982 to 0.987
     - 0.952 to 0.983
     - 0.984 to 0.998
     - 0.492 to 0.498
   * - ss, 3.0 V
     - 27
     - 0.961 to 0.972
     - 0.986 to 0.992
     - 0.953 to 0.984
     - 0.980 to 0.994
     - 0.492 to 0.497
   * - ss, 3.0 V
     - 125
     - 0.967 to 0.977
     - 0.994 to 1.000
     - 0.958 to 0.982
     - 0.983 to 0.987
     - 0.493 to 0.497

Every pair stays within 5.2% of balance, so all four rows pass, and the
charges predict a settled rail of 0.492 to 0.499 VDD. The rising pair is the
weaker one on both loads. On the routed network its lowest ratio, 0.948,
comes with new data every cycle at tt and 27 C, against 0.975 and 0.972
with the data held at 0 and at 1.

Each charge is a small difference of large currents, so the deck takes
steps of at most 0.1 ns and a ``reltol`` of 1e-4. Trials on earlier forms
of the routed deck at tt and 27 C set these. Against steps of at most 5 ps
with a ``reltol`` of 1e-5, the deck's settings moved each ratio by up to
0.004, steps of 0.2 ns by up to 0.023, and steps of 0.1 ns at ngspice's
default ``reltol`` moved the net charge on a falling edge from 0.7 fC to
7.5 fC. Every node is tied to ground through 1 Tohm, which cut a routed
point at -40 C from 29 s to 21 s and moved its ratios by up to 0.008.

The routed block
----------------

``make block`` writes ``hsreg8``'s parasitics with OpenRCX and the kit
platform's RCX rules, and ``damask.network`` turns the nets of the driver's
pins into ``build/block/hsreg8/hsreg8_clocknet.sp``, with the block's
latches and slices at their pin nodes (the Blocks guide gives the file).
Two benches and a test read it. The same file holds a second form of the
network for the ``blockrail`` bench, with each pair of latches as one
flip-flop (`The blockrail bench`_).

Clock-net check
~~~~~~~~~~~~~~~

``damask.clocknets`` holds the four clock nets to rule 1 by their
switched capacitance. A line switches its pins' capacitance from the
Liberty, its ground capacitance from the SPEF, and each coupling weighted
by the relative swing of the two nets on the edge where the line meets
HVDD, 1 - s_other / s_line. On CLK rising CKN and CKP rise by VDD/2, CKNB and
CKPB fall by VDD/2 and CLK rises by VDD, so a coupling between lines whose
edges oppose counts twice, one between lines that move together not at
all, one to CLK -1 or 3, and one to any other net once. A total capacitance
cannot show what opposing lines exchange (design review, findings 14 and
20): with 150 fF on each line and 40 fF of it between CKN and CKNB, the
totals match and the check refuses a ratio of 150 / 190 = 0.79, which
``tests/test_clocknets.py`` holds. The test also runs the check on the
routed ``hsreg8``.

.. list-table::
   :header-rows: 1

   * - Line
     - Pins (fF)
     - Ground (fF)
     - Coupling, as extracted (fF)
     - Coupling, weighted (fF)
     - Switched (fF)
   * - CKN
     - 20.533
     - 3.473
     - 2.556
     - 2.947
     - 26.953
   * - CKNB
     - 20.533
     - 6.320
     - 2.031
     - 2.321
     - 29.174
   * - CKP
     - 19.787
     - 7.539
     - 1.062
     - 0.639
     - 27.965
   * - CKPB
     - 19.787
     - 4.853
     - 0.784
     - 1.568
     - 26.207

CKPB switches 0.972 of CKN and CKP 0.959 of CKNB, within the 8% of
rule 1. The figures come from ``make block`` on this tree. CKP's 0.41 fF to
CLK counts -1 and its 0.39 fF to CKPB twice. The charge bench on the same
network, which also counts the driver's own lines, gives 0.948 to 0.985 and
0.980 to 1.007 (`Measured charge`_).

The blockrail bench
~~~~~~~~~~~~~~~~~~~

``benches/blockrail.sp`` runs the routed network from power-up as
``midrail`` runs its modelled load: the supply ramps in 20 ns with the
50 MHz clock on from the start, for 130 cycles. The driver sits on the
network's driver pins, and the block's four slices on theirs. ``hsreg8``
stores each bit in a master and a slave latch. The bench puts one
``damask_c2dff_1`` in place of each pair, on the four clock pins of the
slave, and the master's pins keep their wire without a load.
``damask.network`` writes this form of the network beside the block's own,
as the subcircuit ``hsreg8_clocknet_flipflops``. The net between the two
latches of a pair leaves it, so its coupling to the clock lines goes to
ground. The four flip-flops form the 4-bit shift register, each taking the
bit before it directly, without the NAND2 and inverter between bits. D
carries a fixed pattern that repeats every 15 cycles, the exclusive or of
two pulse trains of 3 and 5 cycles. The bench prints the four band figures
of ``midrail`` and ``wrong_bits``. Over the last 100 cycles it reads each of
the four stages 5 ns after each rising edge, where it must show its new
bit, and 5 ns before, where it must still show the bit of the edge before,
and counts every wrong reading. The
project's rows ``blockrail_low``, ``blockrail_high``,
``blockrail_settled_low`` and ``blockrail_settled_high`` hold it to the
locked band, and ``blockrail_capture`` allows no wrong bit, at both corners
and at -40, 27 and 125 C. No planted fault names these rows, so no fault
entry reruns the bench.

The figures below come from ``signoff sim signoff/damask.toml blockrail``
on this tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - From power-up (VDD)
     - Settled (VDD)
   * - tt, 3.3 V
     - -40
     - 0.467 to 0.526
     - 0.477 to 0.526
   * - tt, 3.3 V
     - 27
     - 0.465 to 0.524
     - 0.477 to 0.524
   * - tt, 3.3 V
     - 125
     - 0.462 to 0.523
     - 0.472 to 0.523
   * - ss, 3.0 V
     - -40
     - 0.467 to 0.519
     - 0.475 to 0.519
   * - ss, 3.0 V
     - 27
     - 0.465 to 0.517
     - 0.472 to 0.517
   * - ss, 3.0 V
     - 125
     - 0.462 to 0.517
     - 0.470 to 0.517

The block keeps the locked band at every point, with 0.024 VDD to spare
below the settled band's top and 0.020 VDD above its bottom, and its shift
register of flip-flops gave no wrong reading. The middle of each settled
range lies between 0.494 and 0.501 VDD, and the charge bench predicts 0.492
to 0.499 VDD for the network with the block's own latches.

Every node is tied to ground through 1 Tohm, since without it a point at
-40 C spent five times as long factoring the matrix as one at 27 C. Steps
of up to 2 ns between edges, or a looser truncation limit with them, took a
tenth or more off a point, but they counted four wrong bits or stopped
with "timestep too small" at ss and -40 C, so the deck keeps the 1 ns limit
of ``midrail``.

The kojima16 benches
~~~~~~~~~~~~~~~~~~~~

``kojima16`` holds a 16-stage register of flip-flops on the driver, with
18 slices, and its four lines are routed as a group on Metal2 and Metal3
(the blocks guide, section The block kojima16). Grouped routing puts CKN
beside CKNB, whose edges oppose (design review, finding 20), so
``charge_kojima16`` holds the block's network to rule 1, and
``blockrail_kojima16`` runs it from power-up as ``blockrail`` runs
``hsreg8``.

Both benches take the network with the register's first and last stages
real and the 14 stages between modelled by their clocked devices, which
``damask.modelled`` writes (the blocks guide, section Outputs). With all
16 flip-flops real, one point of ``charge_kojima16`` at tt and 27 C took
82 s against 27 s, and one of ``blockrail_kojima16`` ran 1.77 us of its
2.62 us in 154 s before it stopped with "timestep too small". In
``blockrail_kojima16`` both real stages and the latch take the bench's
pattern. Over the last 100
cycles the bench reads each real stage 5 ns after each rising edge and 5 ns
before it, and the latch 5 ns after, and counts every wrong reading.
The deck integrates by Gear's method with the truncation error limit
``trtol`` at 1, not ngspice's 7. With 7 it stopped with "timestep too
small" at node ``ckpb`` at -40 C by either method, and with 1 by the
trapezoidal rule at ss and -40 C.
``tests/test_blockrail_kojima16.py`` runs the deck on ideal cells: working
flip-flops give no wrong reading, flip-flops that never open give one for
every 1 of the pattern that a reading should show (228 over the 100
cycles), and flip-flops that take both edges give wrong readings too. The
rows ``blockrail_kojima16_low``, ``blockrail_kojima16_high``,
``blockrail_kojima16_settled_low``, ``blockrail_kojima16_settled_high`` and
``blockrail_kojima16_capture`` hold it as ``blockrail``'s rows hold
``hsreg8``.

The figures below come from ``signoff sim signoff/damask.toml
charge_kojima16`` and ``signoff sim signoff/damask.toml
blockrail_kojima16`` on this tree. Each charge range covers the three
cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - CKPB / CKN
     - CKP / CKNB
     - From power-up (VDD)
     - Settled (VDD)
   * - tt, 3.3 V
     - -40
     - 0.994 to 1.003
     - 0.987 to 0.995
     - 0.479 to 0.516
     - 0.489 to 0.516
   * - tt, 3.3 V
     - 27
     - 1.000 to 1.003
     - 0.995 to 1.000
     - 0.480 to 0.515
     - 0.489 to 0.515
   * - tt, 3.3 V
     - 125
     - 1.010 to 1.011
     - 1.007 to 1.010
     - 0.479 to 0.514
     - 0.490 to 0.514
   * - ss, 3.0 V
     - -40
     - 0.991 to 0.992
     - 0.982 to 0.987
     - 0.479 to 0.511
     - 0.489 to 0.511
   * - ss, 3.0 V
     - 27
     - 0.997 to 1.000
     - 0.990 to 0.992
     - 0.480 to 0.510
     - 0.489 to 0.510
   * - ss, 3.0 V
     - 125
     - 1.007 to 1.008
     - 1.000 to 1.001
     - 0.480 to 0.511
     - 0.489 to 0.511

The charges predict a settled rail of 0.497 to 0.503 VDD, and the block
settles between 0.489 and 0.516 VDD, with no wrong reading at any point.

The unbalanced-capacitor fault
------------------------------

The planted fault ``tests/faults/unbalanced_caps.patch`` shrinks CB of the
slice to an eighth of CA's gate area. The ``[[fault]]`` entry remakes the
cells and their extraction with it, and the whole run must then fail
``midrail_high``, the rated load's row, so it reruns ``midrail`` alone. In
the whole run of ``signoff run signoff/central.toml`` in CI on commit
13b6f8a, the rated load peaked at 0.669 to 0.701 VDD, over the 0.60 VDD
limit at every corner and temperature. The smallest excess was at ss and
-40 C, 0.669 VDD. The least load, which
the entry no longer reruns, peaked at 0.644 to 0.677 VDD under the same
patch before the split.

The inner-clock-pair fault
--------------------------

The planted fault ``tests/faults/inner_clock_pair.patch`` moves the clocked
devices of every clocked inverter of ``damask_c2latch_1`` and of the
master and slave of ``damask_c2dff_1`` next to the storage node, and the
data devices next to the rails, as finding 1 of the design review
describes. It also reorders both recipes' columns, so the fault copy draws
and extracts cleanly. Each clock pin's charge then follows the stored bit.
The benches load flip-flops, so the flip-flop's part of the patch is the
one that they see. The ``[[fault]]`` entry remakes the cells and their
extraction with the patch, and the whole run must then fail
``midrail_least_settled_high``, the least load's row, so it reruns
``midrail_least`` alone.

In ``signoff sim signoff/damask.toml midrail_least`` on a copy of this tree
with the patch applied and ``make extract`` run, the register holding 0
settled highest at every point, at 0.538 to 0.553 VDD, and left the
settled band at 125 C at both corners: 0.5526 VDD at tt and 0.5502 VDD at
ss. The entry catches the first by 0.0026 VDD. The same bench without the
patch settles at 0.525 to 0.532 VDD at most. Finding 1 expected 0.55 to
0.57 VDD for the reviewer's latch. The drawn cells' clocked devices couple
less into the storage node.

The charge bench judges the cause directly, so a second entry,
``inner_clock_pair_charge``, plants the same patch and must fail
``charge_ckpb_ckn``, the rated load's rising pair. In ``signoff sim
signoff/damask.toml charge`` on the same copy, the register holding 0 and
the one holding 1 pull each pair apart in opposite directions, while new
data every cycle keeps it near balance. CKPB over CKN ran from 0.812 to
1.135 and CKP over CKNB from 0.854 to 1.178, 12 of the 18 values of each
row outside 0.92 to 1.08, and the predicted rail from 0.454 to 0.536 VDD.

Each range covers the three cases at all six points. Two of the three cases
leave 0.92 to 1.08 at every point, and the rated rising pair does so by at
least 0.092, at ss and -40 C (0.828). The rail that the rated load's
charges predict reaches 0.446 and 0.544 VDD, at the edges of the settled
band. The whole run in CI on commit 217a96e caught the entry with the same
rated-load figures.

The fixed point on ideal elements
---------------------------------

``tests/cases/midrail_ideal.sp`` switches two ideal lines, C_P between VDD
and HVDD and C_N between VSS and HVDD, in opposite phases, with CA = CB =
1 pF on HVDD. After 100 cycles HVDD sits at the fixed point
C_P / (C_P + C_N) x VDD. A test in ``tests/test_block.py`` runs it for
C_P : C_N of 150 : 100, 100 : 150 and 100 : 100, and holds the settled rail
within 0.01 VDD of 0.600, 0.400 and 0.500. It measured 0.597, 0.403 and
0.500. A line counted twice, or the two lines swapped, moves the fixed point
by 0.1 VDD or more.

The ratio bench
---------------

``benches/ratio.sp`` checks equations (1) and (4) on the extracted driver
with ideal capacitors, at both corners and at -40, 27 and 125 C. It first
measures what the driver itself puts on HVDD, then runs eight free cases
and compares each with its prediction. A ninth case puts real latches on
the lines (`Real latch load`_). ``damask.midrail`` reads the bench's
log and makes the prediction, as the bench's ``post`` step.

The held run holds HVDD at 0.45 VDD for three clock cycles, steps it to
0.55 VDD with the clock stopped, and runs three more cycles. It reads the
charge that the holding source gives on each edge, less the steady current
at the end of the half period. On an edge that charge is
C_N V_H - C_P (VDD - V_H), so the two levels give C_P and C_N of the rising
edge (CKPB and CKN) and of the falling edge (CKP and CKNB). The steady
current at the two levels gives G_K and V_K, and the step gives C_D once the
two lines that sit on HVDD are taken off.

Each free case ramps VDD in 20 ns with CLK low, and the clock starts at
40 ns for 40 cycles. The bench reads HVDD just before the first edge, at
the end of the half period after it, and just before each of the last ten
edges, whose mean is the settled level. The prediction starts from the level
read before the first edge, applies equation (1) to each edge with the
driver's own capacitances added and the keeper's exponential between edges,
and takes the settled level from the periodic solution. The PMOS lines'
capacitors go to VDD and the NMOS lines' to VSS.

.. list-table::
   :header-rows: 1

   * - Case
     - C_A : C_B (fF)
     - Each PMOS line : each NMOS line (fF)
     - Paper's equation (2) (VDD)
   * - 0
     - 200 : 200
     - none added
     - 0.500
   * - 1
     - 200 : 200
     - 200 : 200
     - 0.500
   * - 2
     - 320 : 80
     - 200 : 200
     - 0.650
   * - 3
     - 240 : 160
     - 200 : 200
     - 0.550
   * - 4
     - 160 : 240
     - 200 : 200
     - 0.450
   * - 5
     - 200 : 200
     - 200 : 160
     - 0.526
   * - 6
     - 200 : 200
     - 160 : 200
     - 0.474
   * - 7
     - 200 : 200
     - 240 : 160
     - 0.550

The cases keep every first edge and settled level inside the driver's
working range of 0.43 to 0.70 VDD (design review, finding 9).
``damask.midrail`` refuses a case whose prediction falls outside it.

For each case the bench prints the paper's level, the measured and
predicted first-edge and settled levels, and their differences
``first_edge_difference`` and ``settled_difference`` in shares of VDD. The
spec rows ``ratio_first_edge`` and ``ratio_settled`` hold every difference
within 0.01 VDD at every corner and temperature.

Measured ratios
~~~~~~~~~~~~~~~

The figures below come from ``make plot``, which runs ``signoff sim
signoff/damask.toml ratio --corner typ_3p30V_27C,slow_3p00V_125C`` on the
extracted driver. The line capacitances are those of the rising edge
(CKPB : CKN) and of the falling edge (CKP : CKNB).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Rising edge (fF)
     - Falling edge (fF)
     - C_D (fF)
     - G_K (uS)
     - First edge, measured less predicted (VDD)
     - Settled, measured less predicted (VDD)
   * - tt, 3.3 V
     - -40
     - 7.94 : 9.01
     - 7.06 : 5.46
     - 63.6
     - 3.47
     - -0.0055 to +0.0004
     - -0.0044 to +0.0018
   * - tt, 3.3 V
     - 27
     - 6.91 : 7.73
     - 7.55 : 5.71
     - 62.6
     - 2.70
     - -0.0054 to 0.0000
     - -0.0049 to +0.0007
   * - tt, 3.3 V
     - 125
     - 5.65 : 6.16
     - 9.59 : 7.59
     - 58.4
     - 1.99
     - -0.0056 to -0.0003
     - -0.0051 to +0.0017
   * - ss, 3.0 V
     - -40
     - 6.87 : 7.49
     - 6.09 : 4.87
     - 63.6
     - 2.66
     - -0.0058 to +0.0001
     - -0.0054 to +0.0025
   * - ss, 3.0 V
     - 27
     - 6.08 : 6.78
     - 6.52 : 5.06
     - 62.8
     - 2.09
     - -0.0058 to +0.0001
     - -0.0057 to -0.0006
   * - ss, 3.0 V
     - 125
     - 6.23 : 6.71
     - 8.46 : 6.67
     - 59.0
     - 1.58
     - -0.0058 to +0.0001
     - -0.0056 to +0.0013

Every difference lies within 0.006 VDD, so both rows pass everywhere. At
4 : 1 (case 2) the first edge lies 0.0054 to 0.0058 VDD below its
prediction. At 1 : 1 with nothing added (case 0) the first edge matches
equation (1) within 0.0005 VDD and the settled level within 0.0025 VDD. It
differs from the paper's 0.500 VDD by up to 0.026 VDD (ss, -40 C), because
HVDD does not start at the divider. The two lines that sit on HVDD while CLK
is low, C_D and the driver's devices, which conduct while the supply ramps,
all act on it, and the bench read 0.494 to 0.529 VDD before the first edge.
For the same reason case 2 starts at 0.625 to 0.653 VDD rather
than at the 0.800 VDD of the divider, and its first edge lands near
0.56 VDD where the paper's equation gives 0.650 VDD.

The driver alone takes more charge on the NMOS line than it returns on the
PMOS line at the rising edge, and less at the falling edge. Over a cycle the
two nearly cancel. In both edges the line driven through the driver's
inverter, CKN on the rising edge and CKP on the falling edge, exchanges the
larger charge.

.. figure:: midrail_ratio.png
   :alt: Measured against predicted mid rail for the eight cases at six
         corner points, all close to the diagonal

   Measured against predicted mid rail of the ratio bench, first edge and
   settled, at both corners and three temperatures. ``doc/ratio_plot.py``
   generated the picture from the runs of ``make plot``.

The same bench on an ideal driver of switches, resistors and capacitors of
known value (``tests/cases/ideal_driver.spice``, run by
``tests/test_midrail.py``) recovers each line's capacitance within 1.5%, the
driver's 50 fF on HVDD within 0.2% and its 2 uS keeper exactly, and every
case within 0.0003 VDD of its prediction. A line counted twice, or the rising
and falling edges swapped, fails that test.

Real latch load
~~~~~~~~~~~~~~~

After the eight ideal cases the bench runs a ninth free case on real gates.
It shows how far the equations go when each line's load comes from Liberty.
CA and CB stay at 200 fF, and the extracted ``damask_c2latch_1``, with its
data held at 0, loads the lines. Each clock pin sits on the line of its own
name. One instance, eight latches wide (``m``), takes all four lines. A
second, twelve latches wide, takes CKP and CKPB only, and its CKN and CKNB
are held at VSS. So each PMOS line carries 20 gates and each NMOS line 8.
The latches stand in the deck only for this case (an ``.if`` on the
parameter ``real``), so the held run and the ideal cases see the driver
alone.

``damask.midrail`` predicts the case with equation (1) and the periodic
solution, as for the ideal cases, with the driver's own capacitances and
keeper from the held run. Each line's load is its number of gates times the
``capacitance`` of its pin in the Liberty of the corner being run,
``lib/damask_typ_3p30V_27C.lib`` or ``lib/damask_slow_3p00V_125C.lib``, which
the post step finds from ``SIGNOFF_CORNER``. The rising edge takes the loads
of CKPB and CKN, and the falling edge those of CKP and CKNB. The post step
stops with a message if the Liberty is missing, if it lacks one of the four
pins, if a capacitance is not a positive number, or if its ``nom_voltage``
is not the bench's supply. It also stops if the predicted or the measured
level of the case leaves the working range.

The case prints under figure names of its own, so the rows
``ratio_first_edge`` and ``ratio_settled`` do not judge it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``real_ckn_load_ff``, ``real_cknb_load_ff``, ``real_ckp_load_ff``,
       ``real_ckpb_load_ff``
     - Liberty load of each line (fF)
   * - ``real_first_ratio``, ``real_first_predicted_ratio``
     - measured and predicted level after the first edge (VDD)
   * - ``real_first_difference``
     - measured less predicted, first edge (VDD)
   * - ``real_settled_ratio``, ``real_settled_predicted_ratio``
     - measured and predicted settled level (VDD)
   * - ``real_settled_difference``
     - measured less predicted, settled (VDD)

The Liberty loads depend on the corner only.

.. list-table::
   :header-rows: 1

   * - Corner
     - CKPB (fF)
     - CKN (fF)
     - CKP (fF)
     - CKNB (fF)
   * - tt, 3.3 V
     - 50.23
     - 20.51
     - 48.31
     - 20.21
   * - ss, 3.0 V
     - 48.36
     - 19.43
     - 46.44
     - 19.12

The figures below come from ``signoff sim signoff/central.toml ratio``
on this tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - First edge, measured (VDD)
     - First edge, predicted (VDD)
     - First edge, difference (VDD)
     - Settled, measured (VDD)
     - Settled, predicted (VDD)
     - Settled, difference (VDD)
   * - tt, 3.3 V
     - -40
     - 0.5515
     - 0.5525
     - -0.0011
     - 0.5997
     - 0.6214
     - -0.0217
   * - tt, 3.3 V
     - 27
     - 0.5372
     - 0.5373
     - -0.0001
     - 0.6074
     - 0.6323
     - -0.0249
   * - tt, 3.3 V
     - 125
     - 0.5397
     - 0.5396
     - +0.0001
     - 0.6176
     - 0.6421
     - -0.0245
   * - ss, 3.0 V
     - -40
     - 0.5561
     - 0.5595
     - -0.0034
     - 0.5981
     - 0.6333
     - -0.0352
   * - ss, 3.0 V
     - 27
     - 0.5347
     - 0.5381
     - -0.0035
     - 0.6060
     - 0.6422
     - -0.0363
   * - ss, 3.0 V
     - 125
     - 0.5360
     - 0.5371
     - -0.0011
     - 0.6151
     - 0.6488
     - -0.0337

The first edge meets its prediction closely, because it starts from the
level at power-up, 0.51 to 0.54 VDD, where the gates are close to their
Liberty values. The settled level lies below its prediction at every point,
nearer VDD/2. On this load Liberty therefore overstates how far an
unbalanced load moves the settled rail, and a band check made with Liberty
loads errs on the safe side.

So the equations with Liberty pin capacitances predict the first edge on
real latches within 0.01 VDD and the settled rail within 0.04 VDD. The
project's rows ``ratio_real_first_edge`` and ``ratio_real_settled`` hold
the two differences to these figures at both corners and at -40, 27 and
125 C (design review, finding 22). The settled row's limit is the error of
the equation with Liberty loads that this guide states, and the next
section gives its cause.

Gate capacitance away from VDD/2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Liberty gives one capacitance for each pin, which the characteriser takes
with the mid rail at VDD/2. A clocked device of the latch is on with a
gate-source voltage as large as its line's swing, VDD - V_H on a PMOS line
and V_H on an NMOS line. Only the part of the swing above threshold adds
channel charge. So with the rail near 0.6 VDD a PMOS gate takes less charge
for each volt of its swing than at VDD/2, and an NMOS gate takes more. The PMOS lines then
give HVDD less charge and the NMOS lines take more than their Liberty
values say, and the rail settles nearer VDD/2 than equation (3) puts it.

A trial deck, which is not part of the bench, showed this on the same
latches. It held HVDD with an ideal source at 0.5 VDD and at each point's
measured settled level for four cycles. On the edge that joins each line to
HVDD it read the charge through that line's latch pins and divided it by
the line's swing and its number of gates. The table gives each gate's
capacitance against the Liberty value of its pin, for the two PMOS lines
(CKP, CKPB) and the two NMOS lines (CKN, CKNB).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - PMOS lines at 0.5 VDD
     - PMOS lines at the settled level
     - NMOS lines at 0.5 VDD
     - NMOS lines at the settled level
   * - tt, 3.3 V
     - -40
     - -3.3% to -2.6%
     - -9.2%
     - -2.0% to -1.2%
     - +2.0% to +2.1%
   * - tt, 3.3 V
     - 27
     - -1.7% to -0.8%
     - -7.6% to -7.3%
     - -1.1% to -0.8%
     - +2.7% to +3.6%
   * - tt, 3.3 V
     - 125
     - +1.8% to +2.5%
     - -3.6% to -3.5%
     - +1.4%
     - +4.8% to +5.3%
   * - ss, 3.0 V
     - -40
     - -7.3% to -7.0%
     - -14.5% to -13.9%
     - -4.8% to -3.8%
     - +0.9%
   * - ss, 3.0 V
     - 27
     - -5.2% to -5.0%
     - -12.5% to -12.0%
     - -3.9% to -3.4%
     - +1.6% to +1.9%
   * - ss, 3.0 V
     - 125
     - -1.3% to -1.1%
     - -7.9% to -7.6%
     - -0.9% to -0.6%
     - +3.5% to +4.0%

At the settled level every PMOS gate takes less charge than Liberty says and
every NMOS gate more. Each corner's Liberty is characterised at one
temperature, 27 C for tt and 125 C for ss, so at the other temperatures
the gates differ from it already at 0.5 VDD, most at ss and -40 C.

With the same source the trial also read the net charge that HVDD takes
per cycle. It is zero within 0.002 VDD of the free settled level, so the
charge balance behind equations (3) and (4) holds on real gates, and the
error lies in the capacitances put into it. The table splits the settled
difference. Its first column is the difference left when the gates'
capacitance read at the settled level replaces Liberty's. The second is
how far the driver's own charge moves the rail because it grows with the
latches on its lines. The third is how far the driver alone departs at the
settled level from the straight line of the held run, which measures it at
0.45 and 0.55 VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Settled difference with the gates at the settled level (VDD)
     - Driver's own charge with the latches (VDD)
     - Driver alone beyond the held run's line (VDD)
   * - tt, 3.3 V
     - -40
     - -0.0046
     - -0.0037
     - -0.0002
   * - tt, 3.3 V
     - 27
     - -0.0087
     - -0.0055
     - -0.0013
   * - tt, 3.3 V
     - 125
     - -0.0121
     - -0.0063
     - -0.0043
   * - ss, 3.0 V
     - -40
     - -0.0094
     - -0.0067
     - -0.0009
   * - ss, 3.0 V
     - 27
     - -0.0121
     - -0.0084
     - -0.0022
   * - ss, 3.0 V
     - 125
     - -0.0149
     - -0.0090
     - -0.0042

The gates' capacitance read at the settled level, in place of Liberty's,
accounts for 51% to 79% of the settled difference. The driver's own charge
accounts for most of the rest. What remains is of the size of the gap
between the held and the free settled level.

Time of the bench
~~~~~~~~~~~~~~~~~

``signoff sim signoff/central.toml ratio -j 1`` ran the six points in
177 s on one core, with no other simulation running on the machine, against
the part's budget of 420 s. In trials with ngspice alone the real-load case
took 4 to 6 s of each point. The bench's ``minutes`` is 5.
