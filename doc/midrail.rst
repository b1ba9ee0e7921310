Mid-rail band
=============

The half-swing driver makes its mid rail HVDD itself. On every clock edge one
PMOS line falls from VDD to HVDD and one NMOS line rises from VSS to HVDD, so
the charge of the first feeds the second. The locked specification holds
HVDD to 0.40 to 0.60 VDD from the first clock edge after power-up, and to
0.45 to 0.55 VDD over the last 100 cycles, at -40, 27 and 125 C at both
corners. This page gives the bench that measures it and what it measured.

The midrail bench
-----------------

``benches/midrail.sp`` ramps VDD from 0 in 20 ns with the 50 MHz clock on
from the start, and runs 130 cycles. It holds the driver, its capacitor
slices, loads of flip-flops and wire on every clock line, and runs six cases
one after another.

.. list-table::
   :header-rows: 1

   * - Case
     - Flip-flops
     - Wire on each line
     - Slices
     - Data
   * - rated, three cases
     - 16
     - 100 fF
     - 23, from rule 2
     - held at 0, held at 1, new every cycle
   * - least, three cases
     - 1
     - none
     - 2
     - held at 0, held at 1, new every cycle

Until the C2MOS latch exists, each flip-flop is modelled by its four clocked
inverters as the latch plans them, with the clocked devices next to the rails
and the data devices next to the storage node. An NMOS is 1.4 x 0.45 um and a
PMOS 1.6 x 0.40 um, so both take the same gate area. Ideal sources hold each
flip-flop's data and storage nodes, and in the third case they change on
every falling clock edge.

For each case the bench prints the figures of the locked rows,
``vh_min_ratio`` and ``vh_max_ratio`` from the end of the ramp, and
``vh_settled_min_ratio`` and ``vh_settled_max_ratio`` over the last 100
cycles, each as a share of VDD. It also prints the swing of each clock line
over the last 100 cycles.

Measured band
-------------

The figures below come from ``signoff sim signoff/central.toml midrail
--corner typ_3p30V_27C`` and ``--corner slow_3p00V_125C``, on the extracted
cells. Each range covers the three data cases of its load.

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
     - 0.474 to 0.501
     - 0.478 to 0.501
     - 0.440 to 0.512
     - 0.440 to 0.500
   * - tt, 3.3 V
     - 27
     - 0.475 to 0.500
     - 0.478 to 0.500
     - 0.433 to 0.511
     - 0.433 to 0.494
   * - tt, 3.3 V
     - 125
     - 0.474 to 0.499
     - 0.477 to 0.499
     - 0.429 to 0.512
     - 0.429 to 0.493
   * - ss, 3.0 V
     - -40
     - 0.471 to 0.500
     - 0.479 to 0.500
     - 0.437 to 0.508
     - 0.437 to 0.494
   * - ss, 3.0 V
     - 27
     - 0.472 to 0.499
     - 0.479 to 0.499
     - 0.433 to 0.507
     - 0.433 to 0.490
   * - ss, 3.0 V
     - 125
     - 0.473 to 0.498
     - 0.478 to 0.498
     - 0.426 to 0.509
     - 0.426 to 0.488

The rated load keeps the whole locked band at every corner and temperature.
The least load keeps the band from power-up but settles below 0.45 VDD, down
to 0.426 VDD at ss and 125 C. Its lines carry little but the driver's own
drains, and there the NMOS lines take more charge than the PMOS lines give
back, so the rail settles low. The driver's PMOS lines are to be padded to
match, sized from the charge bench. Until then the row
``midrail_settled_low`` stands on ``signoff/pending`` with these figures.

The data the flip-flops hold moves the rail by under 0.01 VDD, as rule 1
expects of clocked devices next to the rails.

One point takes about a minute on one core for all six cases: 53 s at tt
and 27 C, and 166 s of processor time for the three temperatures at ss. The
bench's ``minutes`` is 10.

Clock stop
----------

``benches/clockstop.sp`` runs the same driver, slices and loads for 20
cycles after the supply ramp, stops the clock low or high, and holds it there
for 10 ms. It prints the lowest and highest mid rail through the stop and the
mid rail at its end. The clock's pulse source ends after its 20 pulses,
because breakpoints all through the stop would hold the time step at
nanoseconds; a first deck that kept them did not finish within 10 minutes.
The loads hold 0.

The figures below come from ``signoff sim signoff/central.toml clockstop``
at both corners. Each range covers the clock stopped low and high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Rated, through the stop (VDD)
     - Least, through the stop (VDD)
     - At the end of the stop (VDD)
   * - tt, 3.3 V
     - -40
     - 0.477 to 0.500
     - 0.441 to 0.500
     - 0.500
   * - tt, 3.3 V
     - 27
     - 0.481 to 0.500
     - 0.458 to 0.500
     - 0.500
   * - tt, 3.3 V
     - 125
     - 0.475 to 0.500
     - 0.424 to 0.500
     - 0.500
   * - ss, 3.0 V
     - -40
     - 0.477 to 0.500
     - 0.452 to 0.500
     - 0.500
   * - ss, 3.0 V
     - 27
     - 0.475 to 0.500
     - 0.451 to 0.500
     - 0.500
   * - ss, 3.0 V
     - 125
     - 0.477 to 0.500
     - 0.419 to 0.500
     - 0.500

The keeper brings the rail to 0.500 VDD within the stop in every case, and
it never rose above 0.501 VDD. The lowest values are where the running rail
stood when the clock stopped, so the least load misses the 0.45 VDD of the
spec row ``clockstop_low`` for the same reason as it misses the settled
band. The row stands on ``signoff/pending``. Stored states, and the
operating point with HVDD unforced at 150 C, come with the latch.

One point takes under a minute on one core for the four runs.

The unbalanced-capacitor fault
------------------------------

The planted fault ``tests/faults/unbalanced_caps.patch`` shrinks CB of the
slice to an eighth of CA's gate area. The ``[[fault]]`` entry remakes the
cells and their extraction with it, and the whole run must then fail
``midrail_high``. In ``signoff run signoff/central.toml --only faults`` every
case failed at every corner and temperature. The smallest excess over the
0.60 VDD limit was at ss and -40 C: the least load peaked at 0.639 VDD and
the rated load at 0.666 VDD.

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
