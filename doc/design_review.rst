Design review record
====================

This page is the project's own record of the design review. It lists each
finding of *Design review of the architecture*, the fix that *Damask
architecture* now carries, and the test or run that covers the finding. The
half-swing clocking that both documents discuss follows Kojima, Tanaka and
Sasaki, *Half-Swing Clocking Scheme for 75% Power Saving in Clocking
Circuitry*.

The figures in the failing cases come from the reviewers' hand calculations
and concept ngspice decks of their own sizing. They show how each case
fails. They are not project results.

The mid-rail bands are those of the locked specification. The first-edge
band is 0.40 to 0.60 VDD from the first clock edge on. The settled band is
0.45 to 0.55 VDD over the last 100 clock cycles.

What is built
-------------

The library holds the row template, sixteen cells so far (the inverters
``damask_inv_1``, ``damask_inv_2`` and ``damask_inv_4``, ``damask_buf_1``,
``damask_nand2_1``, ``damask_nor2_1``, the tie cells ``damask_tiehi`` and
``damask_tielo``, ``damask_tap_1``, three fill cells, the half-swing driver
``damask_hsdrv_1``, the capacitor slice ``damask_hscap_1``, the C2MOS
latch ``damask_c2latch_1`` and the C2MOS flip-flop ``damask_c2dff_1``), the
characteriser, the block flow with
``hsreg8``, ``kojima16`` and their extracted clock networks, the ``drive``,
``keeper``, ``midrail``, ``midrail_least``, ``charge``, ``charge_routed``,
``charge_kojima16``, ``blockrail``, ``blockrail_kojima16``, ``clockstop``,
``clockstop_dc``, ``ratio``, ``edges``, ``clockpower`` and ``seqtiming``
benches, the clock-net check, and the unbalanced-capacitor, inner-clock-pair
and pins-together faults.
So findings 1, 2, 3, 4, 5, 7, 8, 9, 10, 12, 13, 14, 15, 16, 17, 19, 20, 21,
22, 23, 24 and 25 are covered, findings 6, 11 and 18 in part, and the
others not yet. The status column names the part whose issue
brings each test. When you build one of these parts, you build its tests
with it and update its rows here.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 6 25 22 20 14

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - 1
     - Clock-pin charge depends on the stored bit.
     - high
     - With the clocked pair beside the storage node, a latch's CKN pin
       draws 2.02 fF while it holds 1 and 1.03 fF while it holds 0. A
       register of zeros then settles at 0.55 to 0.57 VDD and one of ones
       at 0.44 to 0.47 VDD, both outside the settled band.
     - Every clocked inverter has its clocked devices next to the rails.
       The charge balance is stated for each whole line and for each
       stored state.
     - ``midrail`` with loads holding all zeros, all ones and toggling
       data. A planted patch that moves the clocked pair inward must fail
       the settled band.
     - Built. ``damask_c2latch_1`` has its clocked devices next to the
       rails. ``midrail`` runs flip-flops of real latches holding 0,
       holding 1 and with new data every cycle, and the data moved the rail
       by under 0.01 VDD. ``tests/faults/inner_clock_pair.patch`` moves the
       clocked pairs next to the storage node; it shifted the settled rail
       by up to 0.04 VDD either way, and left the settled band only at tt
       125 C: 0.558 VDD with the least load holding 0 and 0.448 VDD with
       the rated load holding 1. Its ``[[fault]]`` entry must fail
       ``midrail_least_settled_high``, and does. See the mid-rail page.
   * - 2
     - Body effect starves the lower-pair PMOS.
     - high
     - With its body on the VDD well and its source on HVDD, a lower-pair
       PMOS at ss, 3.0 V and -40 C gives 3.75, 0.50 and 0.002 uA per um at
       0.50, 0.45 and 0.40 VDD. At HVDD = 0.40 VDD the NMOS lines peak at
       0.04 V and no flip-flop captures a 1. A wider PMOS adds drain load to
       the NMOS lines and pulls the rail to 0.446 VDD.
     - The lower-pair PMOS devices sit in an NWell island tied to HVDD,
       with 1.80 um of PWell to any VDD well (NW.b1). They then give 30, 20
       and 11.5 uA per um at the same three levels.
     - The ``edges`` bench runs a shift register with HVDD forced to 0.40
       and 0.60 VDD at ss -40 C and must show zero errors. A drive-current
       bench measures the driver at the band edges.
     - Built. The driver's lower PMOS devices sit in an HVDD island, and
       the ``drive`` bench gives 11.6 uA per um at 0.40 VDD at ss -40 C
       (see the datasheet). The ``edges`` bench shifts 20 bits through a
       register of 8 latches with HVDD held at 0.40, 0.60 and 0.50 VDD at ss
       -40 C and made no error; its spec row ``edges_errors`` allows none.
   * - 3
     - The fixed point counts the driver's drains and the wire.
     - high
     - Rule 1 balanced only the latch pins. The driver alone settles at
       0.36 to 0.39 VDD. Another 20 fF on each PMOS line moves it to 0.51
       to 0.55 VDD, and 40 fF moves it to 0.62 to 0.67 VDD.
     - Each whole line, drains and wire included, balances within 8%. The
       driver pads its PMOS lines. The block reports the capacitance of the
       four clock nets, and both the minimum and the rated load are
       benched.
     - ``midrail`` at the minimum and the rated load. A project test reads
       the routed capacitance of the four clock nets.
     - Built. The driver pads each PMOS line with a PMOS gate of
       1.70 x 0.45 um. ``midrail`` runs the rated and the least load of
       real latches, and both keep the locked band at every corner and
       temperature, the least load settling within 0.469 to 0.534 VDD.
       ``make block`` writes the routed parasitics with coupling from
       OpenRCX, and ``tests/test_clocknets.py`` holds the four clock nets
       of ``hsreg8`` to rule 1 by switched capacitance: ratios 0.972 and
       0.959, with the driver's loads placed next to it. The
       ``blockrail`` bench runs the routed block's mid rail, settled within
       0.470 to 0.522 VDD (see the mid-rail page).
   * - 4
     - The balancing capacitors do not fit between taps.
     - high
     - The rated load of 16 flip-flops needs CA + CB of 0.56 to 1.9 pF.
       That is 129 to 439 um² of gate, or 36 to 140 um of a 5.04 um row.
       Taps stand at most 40 um apart, so the driver could not be
       legalised and its middle would break LU.a and LU.b.
     - The capacitors move to ``damask_hscap_1``, a tileable slice of at
       most 20 um. The driver holds no capacitor.
     - ``make block`` legalises ``hsreg8``. A unit test checks each cell's
       width against the tap pitch and the slices' CA + CB against the
       rated load.
     - Built. The generator refuses any cell wider than the room between
       two taps of a block row, and unit tests hold that check at its limit
       and a fill and a driver just past it.
       ``make block`` legalises and routes ``hsreg8`` with the driver, four
       slices of 15.84 um and eight latches. Unit tests check every cell
       against the block's tap spacing, the slice width at its limit, and
       CA + CB of the slices against the rated load and against hsreg8's
       clock nets.
   * - 5
     - Sign-off drives the half-swing pins rail to rail.
     - high
     - Without ``levels``, CKN to Q measures 226 ps against 468 ps at half
       swing at tt 27 C. Without ``legal``, the state CKN = 1 with
       CKPB = 1 never passes a 0. Left free at a DC operating point, HVDD
       sits at 0.81 to 0.96 VDD.
     - Every split-clock cell gets ``levels``, ``legal`` and ``bias``. The
       characteriser uses the same levels and a fixed HVDD. Liberty
       carries ``input_voltage`` and ``output_voltage``, and the datasheet
       states the derate at the band edges.
     - ``signoff run signoff/central.toml --only logic,liberty,arcs``. One
       CKN to Q point is compared with a hand-set ngspice run.
     - Built. The driver has ``levels`` and ``bias``. The latch has
       ``levels`` and ``legal`` on CKN and CKP, with CKNB and CKPB as open
       bias pins that a ``fixture`` drives as their complements, and
       ``start``. The characteriser drives both on the same levels, and the
       Liberty has ``input_voltage`` and ``output_voltage`` groups.
       ``logic``, ``liberty`` and ``arcs`` pass for both, the latch's
       setup, hold and pulse width included. A hand-set deck
       (``tests/cases/latch_clock_delay.sp``) gives CKN to Q of 468.5 and
       775.9 ps at 0.2 ns and 25 fF against the Liberty's 468.4 and
       775.4 ps. The datasheet states the derate at the band edges, up to
       117% at ss.
   * - 6
     - The mid-rail benches break the CI budget.
     - high
     - 300 cycles with 16 real flip-flops took 532 s at tt 27 C. At ss
       -40 C each cycle took 14 s before the run stopped with "timestep
       too small". Six corner points, repeated for the fault in two
       configurations, need over 100 minutes on 2 cores.
     - The bench runs about 130 cycles. Its loads are modelled by their
       clocked devices, with one real flip-flop per phase. Each cell is
       built and characterised once. Stages 1 and 2 are ``--only`` runs,
       the benches run only in the whole run, and each bench's
       ``minutes`` is set from measured time.
     - Each CI stage is timed, and ``signoff sim`` of ``midrail`` is timed
       at every corner.
     - Partly. ``midrail`` at the rated load and ``midrail_least`` at the
       least load each run 130 cycles with their three cases one after
       another. Each load is two latch instances as wide as the number of
       flip-flops, so real latches cost no more than modelled ones.
       ``blockrail_kojima16`` models the 14 flip-flops between the ends of
       ``kojima16``'s register by their clocked devices, and the two ends
       are real. The mid-rail page gives the time of each bench on one
       core, and every CI stage prints its time.
   * - 7
     - A clock stop at 125 C loses stored states.
     - high
     - A net 0.8 nA into 2 pF raises the rail by 0.4 V per ms, to 0.68 VDD
       at 2 ms and 0.91 VDD at 10 ms. CKP and CKPB reach VDD and every
       clocked PMOS turns off, so a flip-flop holding 0 flips between 2
       and 5 ms. A 4 ms stop also aborted ngspice.
     - The driver gets a keeper of two long-channel diode-connected PMOS
       devices. It holds the rail within 0.05 VDD against the leakage at
       150 C and draws under 2% of the driver's current.
     - The ``clockstop`` bench stops the clock low and high with
       flip-flops holding 0 and 1, and every state must be kept. An
       operating-point screen with node sets stands in where the transient
       does not converge.
     - Built. The driver has the keeper, and the ``keeper`` bench holds
       the free mid rail within 0.45 to 0.55 VDD against 4 nA at 150 C at
       tt and ss, as the clock-stop equation of the mid-rail page
       predicts. The ``clockstop`` bench stops the clock low and high for
       10 ms with latches holding 0 and 1 while their data turns over, and
       the rows ``clockstop_low``, ``clockstop_high`` and
       ``clockstop_held`` pass (see the mid-rail page). The operating point
       with HVDD unforced stands in for any longer stop: the
       ``clockstop_dc`` bench of finding 13 holds it at every process
       corner at 150 C.
   * - 8
     - The capacitor fault is too weak with MOS capacitors.
     - medium
     - MOS capacitors charge only above threshold. A 4:1 imbalance gives a
       first-edge peak of 0.61 to 0.64 VDD, only 0.01 to 0.03 VDD over the
       limit. A 2:1 imbalance gives 0.54 to 0.56 VDD and is not caught.
     - The patch's imbalance is chosen from extracted runs with margin at
       every corner, by removing CB or making CA eight times CB. The clock
       starts at power-up, and the generator re-places the resized device
       cleanly.
     - ``signoff run --only faults``, with the margin above the first-edge
       band at ss -40 C recorded.
     - Built. ``tests/faults/unbalanced_caps.patch`` makes CA eight times
       CB, and the whole run must fail ``midrail_high``, the rated load's
       row. The least excess was at ss -40 C, 0.669 VDD against the 0.60
       limit, and the least load, which the fault no longer reruns, peaked
       at 0.644 VDD there (see the mid-rail page).
   * - 9
     - The ratio study counts the wrong capacitors.
     - medium
     - With CA and CB inside the driver, ideal 4 pF and 1 pF added predict
       0.79 VDD where the circuit holds about 0.71 VDD, and the gap is
       blamed on the paper's equation. First edges above 0.7 or below
       0.43 VDD leave the driver's working range at ss -40 C.
     - The driver holds no capacitor. The equation includes every
       capacitance on HVDD and the keeper's conductance, and the ratios
       stay in the working range.
     - The ``ratio`` bench must match the equation at 1:1 with nothing
       added, and differ from it by under 0.01 VDD at 4:1.
     - Built. ``benches/ratio.sp`` runs eight cases of ideal capacitors
       on the extracted driver, with its own capacitances and keeper
       measured in the deck. In ``make plot`` (``signoff sim`` at both
       corners and -40, 27 and 125 C) every first-edge and settled level
       lay within 0.006 VDD of the equations, 4 : 1 included, and at 1 : 1
       with nothing added the first edge matched within 0.0005 VDD. The
       spec rows ``ratio_first_edge`` and ``ratio_settled`` hold 0.01 VDD
       (see the mid-rail page).
   * - 10
     - A row cell is missing from ``kojima16``.
     - high
     - ``routed`` needs every row cell in the block, and the plan's list
       had no NAND2 and no latch.
     - ``kojima16`` also uses a latch on the half-swing lines, NAND2, NOR2
       and the capacitor slices.
     - ``signoff run signoff/damask.toml --only routed`` lists no unused
       row cell.
     - Built. ``kojima16`` holds every row cell, and ``signoff run
       signoff/damask.toml --only routed`` passes it with DRC and LVS
       clean and no unused row cell.
   * - 11
     - The characterisation budget is too small.
     - medium
     - Setup and hold tables of 7 x 7 points with 11 bisection steps need
       2,156 transients per cell and corner, which is 9 to 50 core-minutes
       for the flip-flop alone. The CI stages also characterised the latch
       three times.
     - Constraint tables are 4 x 4, and each search is seeded from its
       neighbour. Each cell is characterised once per CI run, within
       20 minutes on 2 cores.
     - ``make lib`` on two cores, with the time of each deck logged.
     - Partly. ``make lib`` prints the time of each deck and of the whole
       run, and the transients of each constraint table. The latch's setup
       and hold tables are 4 x 4, each search starting from a prediction
       of its neighbours (see the characterisation guide). They take 5.6
       transients a point at the typical corner and 5.7 at the slow one,
       against the three of the architecture's budget.

Findings 12 to 14, from the second review of the plan
-----------------------------------------------------

A second review of the same plan filed three more cases, which the review
record numbers 12 to 14 and which were first filed here as cases 1 to 3.
Each names a way in which a check of the plan could pass while the circuit
fails. For each case the table states the rule that the issue of the named
part must build and what is built so far. Until that issue closes the case,
it stands as a row of the pending list, ``signoff/pending``, under the key
given in the status column.

.. list-table::
   :header-rows: 1
   :widths: 3 30 14 17 22 14

   * - No.
     - Case
     - Where in the plan
     - What would show it
     - Rule put into the plan's parts
     - Status
   * - 12
     - The latch takes its feedback from the loaded Q pin, so a heavy load
       can undo a capture that meets setup. With one inverter after the
       storage node, the feedback inverter's input is Q. Take Q = 0,
       CLK = 1 and 100 fF on Q, and let D rise just before CLK falls,
       within the setup time found at light load. Q needs about 0.75 ns to
       rise 1.5 V at 200 uA. The feedback inverter, a 1 um PMOS of about
       30 uA, lifts the 5 fF storage node by the same 1.5 V in 0.25 ns, so
       the old bit returns. Setup tables have no load axis, so Liberty and
       its re-simulation agree while a block loses data. The flip-flop's
       slave fails the same way after a short high clock pulse.
     - *Damask architecture*, sections *Latch and flip-flop* and
       *Characterisation*.
     - A setup search of the latch with 100 fF on Q, and of the
       flip-flop's slave with a short high clock pulse.
     - The latch and the flip-flop's slave take their feedback from a
       small internal inverter on the storage node, and Q comes from a
       separate output inverter. The setup search also runs at the rated
       load. The C2MOS latch with Liberty arcs builds this rule.
     - Built. The latch and the flip-flop's slave take their feedback
       from an internal inverter on the storage node. The characteriser
       repeats the latch's setup search with 100 fF on Q (0.290 ns against
       0.297 ns at 1 fF, tt 27 C) and the flip-flop's high pulse at a clock
       slew of 0.2 ns with 100 fF on Q, and stops where the load needs
       more than the table plus 2 ps. In ``make lib`` the high pulse took
       0.593 ns against 0.605 ns at 1 fF at tt 27 C, and 0.791 ns against
       0.807 ns at ss 125 C.
   * - 13
     - The clock-stop bench can pass with a keeper that does not hold the
       mid rail. Rule 4 promises that a stored state survives any stop at
       150 C, but the bench's temperatures end at 125 C and its stop time
       is only stated. With CA + CB = 2 pF, 100 pA of net leakage and no
       working keeper, HVDD drifts at 50 V/s. A 10 us stop moves it by
       0.5 mV and passes, while a 3 ms stop moves it by 0.05 VDD. A free
       HVDD sits at 0.8 VDD or more at DC, and the other driver checks
       force HVDD with ``bias``, so none of them can show the fault.
     - *Damask architecture*, section *Mid rail* (rule 4), section
       *Benches* (``clockstop``) and section *How sign-off sees the
       half-swing pins*.
     - A DC solution with HVDD unforced, for both clock levels and both
       stored bits, at 150 C and the leakiest process corner, followed by
       a restart of the clock from that state.
     - The clock-stop figures include an operating point with HVDD
       unforced at 150 C and the leakiest corner, for both clock levels
       and both stored bits. HVDD must stay within the settled band there,
       and the clock must restart from that state. The driver and
       capacitor slice builds this rule.
     - Built. ``clockstop_dc``, the DC part of the clock stop, takes the
       operating point with HVDD unforced at 150 C for both clock levels
       and both stored bits of a register at the rated load, then restarts
       the clock from it. In ``signoff sim signoff/central.toml
       clockstop_dc`` the rail stood within 0.499970 to 0.500047 VDD and no
       bit was lost, so ``clockstop_dc_low``, ``clockstop_dc_high`` and
       ``clockstop_dc_lost`` pass. With the keeper removed from a copy of
       the extracted driver, ``tests/test_clockstop.py`` sees the rail at
       0.711 VDD at ff and 0.191 VDD at fs, outside the band.
   * - 14
     - Matching the total capacitance of the clock nets does not match the
       charge that sets the mid rail. Rule 3 compares extracted
       capacitance per net, but the mid rail follows the charge each line
       switches. Take four clock nets of 150 fF each, gates included. CKN
       and CKNB run side by side with 40 fF between them, while CKP and
       CKPB couple only to quiet nets. CKN and CKNB move in opposite
       directions, so their coupling counts up to twice. The rising NMOS
       line then takes up to 190 fF worth of charge from HVDD while the
       falling PMOS line returns 150 fF. The mid rail settles near
       150/340 = 0.44 VDD, below the settled band, although rule 3 reports
       a perfect match and a ``midrail`` bench of flip-flops alone passes.
     - *Damask architecture*, section *Mid rail* (rule 3), and sections
       *Blocks* and *Benches* (``midrail``).
     - ``midrail`` run on the routed block's extracted clock network,
       including the coupling between the four nets.
     - Rule 3 is judged on the charge each line exchanges with HVDD per
       edge. That charge is taken from the routed block's extracted clock
       network with the coupling between the four nets, and ``midrail``
       also runs on that network. The ``hsreg8`` block routing and the
       mid-rail band bench build this rule.
     - Built. ``charge_routed`` holds HVDD at VDD/2 on ``hsreg8``'s
       clock network as OpenRCX extracted it, couplings included, and its
       rows hold each pair's charge within 8%: 0.948 to 0.985 and 0.980 to
       1.007 over both corners, three temperatures and three data cases.
       ``blockrail`` runs the same network free from power-up for 130
       cycles and keeps the locked band, settled within 0.470 to
       0.522 VDD, with no wrong bit. The clock-net check weights each
       coupling by the relative swing of its two lines. The mid-rail page
       gives the runs.

Findings 15 to 17, from the review of the changes
-------------------------------------------------

One more review read the plan as changed for findings 12 to 14. Its three
findings below give the reviewer's figures from schematic decks of its own
sizing, which are not project results. Each stands as a row of
``signoff/pending`` under the key in the status column until the issue that
builds its part closes it.

.. list-table::
   :header-rows: 1
   :widths: 3 12 6 25 22 20 14

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - 15
     - The switched-charge figure cannot fail while HVDD runs free.
     - high
     - The driver makes HVDD itself, so HVDD comes back to the same level
       every cycle and each PMOS line returns exactly the charge that its
       partner takes. With 150 fF on each PMOS line, 110 fF on CKN and CKNB
       and 40 fF between them, the free-running ratio is 1.000 per cycle.
       With HVDD held at VDD/2 the same network gives 0.873, and the rail
       settles at 0.466 VDD, as 0.873/1.873 predicts.
     - Rule 3 is judged by a ``charge`` bench that holds HVDD at VDD/2
       with an ideal source for three cycles. Each pair's charge per cycle
       must match within 8%.
     - The ``charge`` bench, with a planted case at 9% imbalance that must
       fail, and its spec rows on the rated load and on the routed clock
       network.
     - Built. ``charge`` and ``charge_routed`` hold HVDD at VDD/2 for
       three cycles, and their four rows hold each pair within 0.92 to
       1.08 at both corners and -40, 27 and 125 C. On the rated load the
       pairs came to 0.949 to 0.974 and 0.973 to 0.993.
       ``tests/test_charge.py`` runs the bench on ideal elements, where
       pairs made up at 9% fail the rows and pairs at 7% pass, in both
       directions. The second entry of the inner-clock-pair fault fails
       ``charge_ckpb_ckn`` by at least 0.092.
   * - 16
     - The routed mid-rail case breaks the CI budget.
     - high
     - Sixteen real flip-flops took 2.0 to 12.9 s a cycle on one core, the
       slowest at ss -40 C. 130 cycles at six corner points cost
       75 core-minutes, and each ``[[fault]]`` on a mid-rail row runs the
       bench again, so three passes cost 225 core-minutes.
     - The routed case runs on modelled loads at the real pin positions.
       Rule 3 comes from the three-cycle ``charge`` bench, and three passes
       are budgeted.
     - Each bench's time at every corner is logged in CI, and the bench's
       ``minutes`` is set from it.
     - Built. ``blockrail`` runs the routed network of ``hsreg8`` with
       its flip-flops of two real latches each at their pin positions, and
       no planted fault reruns it. Rule 3 comes from the three-cycle
       charge benches. Their times on one core stand in the mid-rail page
       beside their budgets, and each bench's ``minutes`` is set from them.
   * - 17
     - The DC keeper check cannot reach the corner it names.
     - medium
     - Bench decks run only at the release corners tt and ss. At 150 C and
       VDD/2, the off-current per um is 0.295 nA for NMOS and 0.512 nA for
       PMOS at ff, against 0.019 nA and 0.047 nA at ss. With 8 um of PMOS
       and 4 um of NMOS on HVDD the net leakage is 2.92 nA at ff and
       0.30 nA at ss, and fs pulls the rail down. A keeper sized at ss
       leaves eight times the offset at ff.
     - The DC part of ``clockstop`` is a command bench with
       ``no_corners``. It writes its own decks on the extracted netlists at
       all five process corners at 150 C.
     - The DC rows of ``clockstop`` at ff, sf, fs, tt and ss.
     - Built. The command ``python3 -m damask.clockstop`` writes one deck
       for each of ff, sf, fs, tt and ss at 150 C, at the supply of the
       release corner it runs at, so each process runs at 3.3 V and 3.0 V.
       The rail stood 0.000030 VDD below VDD/2 at fs and up to 0.000047 VDD
       above it at ff and sf, and a second simulation with HVDD held agrees
       at ff within 3% (mid-rail page, section *Clock stop at DC*).

Findings 18 to 22, from the review after the central wave
---------------------------------------------------------

A review of the plan as changed after the central wave was built, when the
latch's constraints moved under ``signoff`` and the budgets were cut, filed
five more findings. It worked by reading and by arithmetic on the central
wave's measured times.

.. list-table::
   :header-rows: 1
   :widths: 3 12 6 25 22 20 14

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - 18
     - The cut budgets do not add up.
     - high
     - From the slowest central run, 3,003 s on two cores, the named cuts
       leave 2,124 s, over the 35 minutes, before the parts still to come
       are added.
     - Every part has its own budget in one-core seconds, and the parts
       add up to 55 minutes on two cores.
     - Each issue's closing note gives every part's time against its
       budget, and CI runs on two cores.
     - Built in part. The mid-rail bench is split by load into
       ``midrail`` and ``midrail_least``, so each planted fault reruns only
       the three cases of its own load. ``.ci/run`` on a clean clone of
       commit 13b6f8a beside a copy of the shared folder, under ``taskset``
       on two otherwise idle cores, took 1,768 s and ended SIGNOFF PASS:
       build 577 s, tests 36 s, stage 1 85 s, whole run 1,048 s (spec
       733 s, faults 313 s). The same run took 1,976 to 2,147 s on five
       commits before the split. On one core the two mid-rail benches took
       638 s against their 660 s, and the two fault entries 617 s against
       their 660 s (see the mid-rail page). Three targets stay unmet and
       stand on ``signoff/pending``: pin access takes 51 s against 10 s,
       the latch's constraint search 5.6 transients a point against three,
       and the driver's second run adds 241 points.
   * - 19
     - A hold search repeated at the rated load cannot agree with the
       table.
     - medium
     - Judged on Q, the latch still fails a hold at 1 fF at -281.8 ps,
       where Q moves by 57% of its swing. At 100 fF Q filters the dip and
       the search lands near -297 ps, more than the 2 ps resolution away,
       so a two-sided repeat would stop the characterisation.
     - Only setup is searched again at the rated load, and it must be no
       later than the table's value plus the search's resolution. The
       light-load hold is the bound.
     - A characteriser test with a made-up node whose rated-load setup
       lies just past the bound.
     - Built. The characteriser repeats only setup at 100 fF and stops
       where it needs more than the table's value plus 2 ps.
       ``tests/test_sequential.py`` stops the run on a made-up node whose
       rated-load setup lies 4.5 ps later, and checks the bound 0.1 ps to
       either side of it. In the run of ``make lib`` that wrote the
       committed Liberty, the rated load needed 0.290 ns against the table's
       0.297 ns at tt 27 C, and 0.457 ns against 0.470 ns at ss 125 C.
   * - 20
     - A capacitance match cannot hold ``kojima16``'s grouped clock nets to
       rule 1.
     - high
     - Four nets routed as a group put CKN beside CKNB. 150 fF a line with
       40 fF between CKN and CKNB gives a capacitance ratio of 1.000 and a
       held charge ratio of 0.87, which settles near 0.47 VDD.
     - The ``charge`` bench on the block's extracted network guards
       rule 1, and the clock-net check weights each coupling by the
       relative swing of its two lines.
     - ``charge`` rows on ``kojima16``, and a clock-net test with a coupled
       pair that must fail.
     - Built. The block flow routes ``kojima16``'s four half-swing lines
       as a group on Metal2 and Metal3. ``charge_kojima16`` holds HVDD at
       VDD/2 on the block's extracted network, and its rows
       ``charge_kojima16_ckpb_ckn`` and ``charge_kojima16_ckp_cknb`` hold
       each pair within 8% at both corners and -40, 27 and 125 C. In
       ``signoff sim signoff/damask.toml charge_kojima16`` on this tree
       CKPB gave 0.991 to 1.011 of CKN's charge and CKP 0.982 to 1.010 of
       CKNB's. ``damask.clocknets`` weights each coupling by the relative
       swing of its two lines, and ``tests/test_clocknets.py`` refuses the
       coupled pair of the failing case (150 / 190 = 0.79) and passes
       ``kojima16`` at 1.020 and 1.004 and ``hsreg8`` at 0.972 and
       0.959.
   * - 21
     - The capacitances of CKNB and CKPB become figures that nothing checks.
     - medium
     - As ``bias = "open"`` pins they get no swing from ``signoff``, so its
       charge-over-swing comparison covers D, CKN and CKP only, and a
       doubled value would pass every check.
     - Both capacitances are compared once with a second simulation, and a
       test fails a doubled value.
     - A pin-charge deck on the extracted latch and flip-flop against their
       Liberty.
     - Built. ``tests/cases/latch_pin_charge.sp`` and
       ``tests/cases/flipflop_pin_charge.sp``, set by hand, drive two
       latches or two flip-flops, one holding each bit, with ideal clock
       lines. ``tests/test_sequential.py`` holds the typical Liberty's
       capacitances of CKNB and CKPB within 5% of them and fails them
       doubled. Latch: CKNB 2.526 fF against 2.541 fF, CKPB 2.512 fF
       against 2.514 fF. Flip-flop: CKNB 5.998 fF against 6.008 fF, CKPB
       5.777 fF against 5.781 fF. The decks take steps of up to 20 ps; with
       5 ps they gave at most 0.002 fF more.
   * - 22
     - The ratio bench's real-load case has no row of its own.
     - medium
     - Printed under the ideal-capacitor figure names, the case falls
       under the 0.01 VDD rows that real gates are not expected to meet.
       Printed under new names with no row, it breaks the rule that every
       printed case is judged.
     - The real-load case has its own figure names and a row with a stated
       limit.
     - The ``ratio`` real-load row at both corners and three temperatures.
     - Built. The ``ratio`` bench's ninth case loads each PMOS line with
       20 latch gates and each NMOS line with 8, and prints
       ``real_first_difference`` and ``real_settled_difference``. In
       ``signoff sim signoff/central.toml ratio`` the settled rail, 0.598
       to 0.618 VDD, lay 0.022 to 0.036 VDD below the equation with
       Liberty pin capacitances, and the first edge within 0.0035 VDD of
       it. The rows ``ratio_real_first_edge`` (0.01 VDD) and
       ``ratio_real_settled`` (0.04 VDD) hold them at both corners and
       three temperatures. The mid-rail page gives the cause: away from
       VDD/2 the PMOS gates take less charge and the NMOS gates more than
       Liberty says.

Findings 23 to 26, from the review of the split
-----------------------------------------------

A review of the plan as changed after issues 19 to 21, when the mid-rail
bench was split by load, four rows were added to the lock and the budget
table was set again from measured parts, filed four more findings. It worked
by reading the plan, the lock, ``signoff help`` and the project.

.. list-table::
   :header-rows: 1
   :widths: 3 12 6 25 22 20 14

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - 23
     - The tap pitch is not the same in every row.
     - high
     - With a distance of 19 um, OpenROAD's ``tapcell`` sets taps 37.44 um
       apart in inner rows and 18.24 um apart in a core's top and bottom
       rows, and the routed ``hsreg8`` shows both. A limit read as the room
       in every row is 17.28 um and refuses the 36.00 um driver. The old
       36.96 um matches no row.
     - The template holds the inner-row pitch as a whole number of tap
       widths, and the flow's distance is derived from it. The generator's
       limit is that pitch less a tap, 36.48 um. A cell wider than an edge
       row's room goes in an inner row.
     - A test that every cell of each routed block sits in a room it fits,
       failing on a made-up block one site short.
     - Built. The template holds a pitch of 39 tap widths, 37.44 um, and
       ``make block`` gives ``tapcell`` half of it, 18.72 um. The routed
       ``hsreg8`` came out the same as with 19 um, DEF and net report
       alike. The generator refuses a cell wider than 36.48 um.
       ``tests/test_block.py`` finds every cell of the routed ``hsreg8``
       inside the room between its two taps, and fails
       ``tests/cases/room_one_site_short.def``, where the driver has
       35.52 um. It also holds the routed inner row's taps to 37.44 um and
       the top and bottom rows' to 18.24 um. The old test of this finding
       passed by mistake: its DEF reader skipped every component with a
       ``SOURCE`` attribute, which all taps have, and stopped on "no row
       holds two taps". The reader now fails a DEF of which it reads fewer
       components than the DEF declares.
   * - 24
     - The split stops judging lost bits at the least load.
     - high
     - The row ``midrail_capture`` reads ``midrail.capture_errors``. After
       the split the one-flip-flop register prints
       ``midrail_least.capture_errors``, which no row names, so a capture
       failure at the least load would pass.
     - A row ``midrail_least_capture``, at most 0 at -40, 27 and 125 C.
     - The whole run's spec items.
     - Built. ``signoff/central.toml`` holds ``midrail_least_capture``
       beside ``midrail_capture``. In the whole run of commit 13b6f8a in
       CI both rows met 0 at all six points.
   * - 25
     - CI breaks between the lock change and the split.
     - medium
     - The shared lock already differs from the project's copy, so every
       whole run fails ``lock`` until it is copied. Copied alone, it adds
       four rows whose bench does not exist. A fault moved before that
       bench exists errors, and one left on ``midrail_settled_high`` after
       the split loses its only catch.
     - One submission copies the lock, splits the deck, adds the bench and
       the capture row, and moves both faults.
     - The whole run of that submission.
     - Built. One commit copies the lock, splits the deck into
       ``midrail`` and ``midrail_least`` around one deck body, adds
       ``midrail_least_capture``, and moves the inner-clock-pair fault to
       ``midrail_least_settled_high``. The unbalanced-capacitor fault stays
       on ``midrail_high``, now the rated load's row. The whole run of that
       commit (13b6f8a) in CI ended SIGNOFF PASS with the eight locked
       mid-rail rows and both capture rows met, and each fault caught by
       its own half: ``inner_clock_pair`` at 0.558 VDD against 0.55 VDD and
       ``unbalanced_caps`` at 0.669 to 0.701 VDD against 0.60 VDD.
   * - 26
     - The characterisation budget leaves out the flip-flop's constraint
       tables.
     - medium
     - The measured 795 to 953 s covers the latch's four tables at 5.6
       transients a point. The flip-flop's four tables at both corners add
       about 560 s, over a 1,500 s line before the new logic cells.
     - Characterisation gets 1,700 s, taken from the whole run's checks,
       and the total stays 6,630 s.
     - Each issue's closing note gives the part's time against its line.
     - Built. In CI on two cores the flip-flop's runs at both corners
       took 541 s of one core, at 5.7 transients a constraint point
       (characterisation guide, section Cost of the search), and the whole
       library 726 s on two workers, about 1,450 s of one core against the
       1,700 s line.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Finding
     - Status
   * - The sequential tables took four clock pins moving together, but CKNB
       and CKPB lead CKN by 0.39 to 0.63 ns.
     - Built. Each pin takes its line's shape, and ``seqtiming`` checks the
       tables.
   * - The lines' lead over CKN hardly changes with load or data, and
       crossed latches see other leads.
     - In part. Pins sit between two loads, and three loads are benched.
       Three driver repairs broke rows that hold, so none was kept.
