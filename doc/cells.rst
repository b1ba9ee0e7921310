Cell datasheet
==============

Every cell is one row of the damask template tall (5.04 um) and a whole
number of 0.48 um sites wide. Every device is a thick-oxide
``sg13_hv_nmos`` (l = 0.45 um) or ``sg13_hv_pmos`` (l = 0.40 um). Logic
cells carry no well or substrate tie, so you place ``damask_tap_1`` in every
row at most 40 um apart.

The benches now stand in ``signoff/damask.toml``. Bench runs that this page
names with ``signoff/central.toml`` were made while that file still held
them, on the same decks.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Pins
     - Devices (w in um)
     - Size (um)
   * - ``damask_inv_1``
     - Y = !A
     - A in, Y out
     - NMOS 0.80, PMOS 1.60
     - 1.44 x 5.04
   * - ``damask_inv_2``
     - Y = !A
     - A in, Y out
     - NMOS 1.60 and PMOS 3.20, each two fingers
     - 2.40 x 5.04
   * - ``damask_inv_4``
     - Y = !A
     - A in, Y out
     - NMOS 3.20 and PMOS 6.40, each four fingers
     - 4.32 x 5.04
   * - ``damask_buf_1``
     - X = A
     - A in, X out
     - input stage NMOS 0.40, PMOS 0.80; output stage NMOS 0.80, PMOS 1.60
     - 2.40 x 5.04
   * - ``damask_nand2_1``
     - Y = !(A & B)
     - A in, B in, Y out
     - two NMOS in series of 1.20, two PMOS in parallel of 1.60
     - 2.40 x 5.04
   * - ``damask_nor2_1``
     - Y = !(A | B)
     - A in, B in, Y out
     - two NMOS in parallel of 0.80, two PMOS in series of 1.72
     - 2.40 x 5.04
   * - ``damask_tiehi``
     - HI = 1
     - HI out
     - diode-connected NMOS 0.80, PMOS 1.60
     - 1.44 x 5.04
   * - ``damask_tielo``
     - LO = 0
     - LO out
     - NMOS 0.80, diode-connected PMOS 1.60
     - 1.44 x 5.04
   * - ``damask_c2latch_1``
     - C2MOS latch, Q follows D while CLK = 1; see below
     - D, CKN, CKNB, CKP, CKPB in, Q out
     - 12 devices, see below
     - 6.24 x 5.04
   * - ``damask_c2dff_1``
     - C2MOS flip-flop, Q takes D on CLK rising; see below
     - D, CKN, CKNB, CKP, CKPB in, Q out
     - 22 devices, see below
     - 12.00 x 5.04
   * - ``damask_tap_1``
     - NWell tie to VDD, substrate tie to VSS
     - none but the rails
     - none
     - 0.96 x 5.04
   * - ``damask_fill_1``, ``damask_fill_2``, ``damask_fill_4``
     - row fill
     - none but the rails
     - none
     - 0.48, 0.96 and 1.92 x 5.04
   * - ``damask_hsdrv_1``
     - half-swing clock driver, see below
     - CLK in, CKN, CKNB, CKP, CKPB out, HVDD
     - 16 devices, see below
     - 36.00 x 5.04
   * - ``damask_hscap_1``
     - mid-rail capacitor slice, see below
     - HVDD
     - PMOS and NMOS gate of 1.30 x 14.50 each
     - 15.84 x 5.04

A fill cell holds the rails and the row's well, implant and thick-oxide
bands and nothing else. Fill every gap in a row with them. A gap would end
the bands 0.11 um from a neighbouring cell's diffusion, which the kit's DRC
refuses.

Every cell also has VDD and VSS, Metal1 rails 0.44 um wide on its top and
bottom edges. A logic cell's signal pins are Metal1, and each holds a Via1
on a Metal2 track. The latch, the driver and the slice join their nets on
horizontal Metal2 lines. In their LEF an output keeps its whole line as its
pin, since a block taps a clock line along its length. Every other pin is
the piece of its line over the two Metal2 tracks nearest its middle, or the
whole line where it holds no more than two, and the rest of every net is
obstruction. The driver's CLK and HVDD lines are 24.3 and 19.5 um long, and
while they were whole pins OpenROAD's pin access spent most of the block
flow's time on them (Blocks, section The block hsreg8).

Area and wiring
---------------

The figures below are those of the whole ``signoff run
signoff/damask.toml``. Wiring is the capacitance that Magic extracts from
the drawn metal and poly, without the devices. The kit's own cells are thin
oxide for 1.2 V on a 3.78 um row, so their area only shows what the thick
oxide and the taller row cost.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Kit cell at 1.2 V
     - Its area (um2)
   * - ``damask_inv_1``
     - 7.26
     - 1.36
     - ``sg13g2_inv_1``
     - 5.44
   * - ``damask_inv_2``
     - 12.10
     - 2.09
     - ``sg13g2_inv_2``
     - 7.26
   * - ``damask_inv_4``
     - 21.77
     - 3.83
     - ``sg13g2_inv_4``
     - 10.89
   * - ``damask_buf_1``
     - 12.10
     - 2.52
     - ``sg13g2_buf_1``
     - 7.26
   * - ``damask_nand2_1``
     - 12.10
     - 2.12
     - ``sg13g2_nand2_1``
     - 7.26
   * - ``damask_nor2_1``
     - 12.10
     - 2.17
     - ``sg13g2_nor2_1``
     - 7.26
   * - ``damask_tiehi``
     - 7.26
     - 1.24
     - ``sg13g2_tiehi``
     - 7.26
   * - ``damask_tielo``
     - 7.26
     - 1.21
     - ``sg13g2_tielo``
     - 7.26
   * - ``damask_c2latch_1``
     - 31.45
     - 7.52
     - ``sg13g2_dlhq_1``
     - 30.84
   * - ``damask_c2dff_1``
     - 60.48
     - 15.70
     - ``sg13g2_dfrbpq_1``, with reset
     - 48.99
   * - ``damask_tap_1``
     - 4.84
     - 0.28
     - none, the kit's cells carry their ties
     -
   * - ``damask_fill_1``
     - 2.42
     - 0.16
     - ``sg13g2_fill_1``
     - 1.81
   * - ``damask_fill_2``
     - 4.84
     - 0.24
     - ``sg13g2_fill_2``
     - 3.63
   * - ``damask_fill_4``
     - 9.68
     - 0.42
     - ``sg13g2_fill_4``
     - 7.26

Logic cells
-----------

The inverters of drive 2 and 4 put two and four fingers of the drive-1
devices on one shared diffusion in each row, so a finger's drain or source
serves its neighbour too. Their tables take loads of two and four times the
library's (recipe key ``drive``), and their ``max_capacitance`` grows with
them. The buffer's input stage is half the drive-1 inverter, which halves
the input capacitance and lets the output stage of drive 1 switch its node
evenly. The NOR2's series PMOS are each 1.72 um, the whole PMOS row of the
template. Two fingers of 3.20 um each would need a second net on the cell's
jog track. So the NOR2 rises about 1.4 times as slowly as the NAND2, and
its rise reaches the slew limit before its load table ends (see below).

The tie cells hold their output through a device. In ``damask_tiehi`` a
diode-connected NMOS holds the gate net of a PMOS at VSS, and the PMOS ties
HI to VDD. ``damask_tielo`` is the mirror, an NMOS tying LO to VSS under the
gate net that a diode-connected PMOS holds at VDD. No gate sits on a rail,
so a gate oxide never sees a rail through the output pin.

Limits and loads
~~~~~~~~~~~~~~~~

Each output's ``max_capacitance`` is the load at which the slowest output
edge at the slow corner, over every input slew and both edges, reaches the
slew limit of 3.2 ns, the largest input slew of the tables. It is at most
the last load of the cell's table. The same value stands in both corners'
Liberty. The tie cells have no arc, so their Liberty gives the output's
capacitance instead, read at the output's own level from a small-signal
source at 10 MHz. Their leakage lies within 0.001 pW of zero, below what the
operating point resolves, and Liberty gives 0.

.. list-table::
   :header-rows: 1

   * - Cell
     - Input capacitance, typical (fF)
     - ``max_capacitance`` (pF)
     - Leakage, typical and slow (pW)
   * - ``damask_inv_1``
     - 4.42
     - 0.2
     - 0.83, 97.4
   * - ``damask_inv_2``
     - 8.69
     - 0.4
     - 1.66, 193
   * - ``damask_inv_4``
     - 17.4
     - 0.8
     - 3.32, 387
   * - ``damask_buf_1``
     - 2.97
     - 0.2
     - 1.03, 112
   * - ``damask_nand2_1``
     - 5.39 (A), 5.04 (B)
     - 0.2
     - 1.66, 193
   * - ``damask_nor2_1``
     - 4.48 (A), 4.71 (B)
     - 0.172
     - 0.88, 142
   * - ``damask_tiehi``
     - output 1.57 (typical), 1.70 (slow)
     - none
     - 0, 0
   * - ``damask_tielo``
     - output 0.97 (typical), 1.01 (slow)
     - none
     - 0, 0

Against the kit
~~~~~~~~~~~~~~~

``python -m damask.datasheet --kit
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib``
reads the delays below from the committed typical Liberty and from the
kit's typical Liberty at 1.2 V, each at an input slew of 0.2 ns and a load
of 25 fF, between table points where needed. The kit's cells are thin
oxide for 1.2 V, so the comparison shows what 3.3 V thick oxide costs, not
a choice between them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rise, fall (ps)
     - Kit cell at 1.2 V
     - Its rise, fall (ps)
   * - ``damask_inv_1``
     - 192.3, 169.7
     - ``sg13g2_inv_1``
     - 175.1, 165.2
   * - ``damask_inv_2``
     - 132.4, 110.9
     - ``sg13g2_inv_2``
     - 108.9, 105.0
   * - ``damask_inv_4``
     - 96.1, 74.8
     - ``sg13g2_inv_4``
     - 72.9, 72.3
   * - ``damask_buf_1``
     - 249.5, 261.1
     - ``sg13g2_buf_1``
     - 180.6, 172.3
   * - ``damask_nand2_1``
     - 199.0, 170.4
     - ``sg13g2_nand2_1``
     - 177.4, 217.8
   * - ``damask_nor2_1``
     - 276.2, 182.9
     - ``sg13g2_nor2_1``
     - 248.7, 172.2
   * - ``damask_c2dff_1``, from CKN
     - 511.1, 552.4
     - ``sg13g2_dfrbpq_1``, from CLK
     - 296.1, 281.8

The FO4 delay is the mean of rise and fall into four of the cell's own
inputs, driven by the slew that the cell itself gives into that load. The
same command takes it from each Liberty.

.. list-table::
   :header-rows: 1

   * - Cell
     - FO4 delay (ps)
     - Load (fF)
     - Kit cell at 1.2 V
     - Its FO4 delay (ps)
     - Its load (fF)
   * - ``damask_inv_1``
     - 124.6
     - 17.68
     - ``sg13g2_inv_1``
     - 61.3
     - 11.47
   * - ``damask_inv_2``
     - 119.8
     - 34.78
     - ``sg13g2_inv_2``
     - 58.7
     - 22.70
   * - ``damask_inv_4``
     - 120.3
     - 69.74
     - ``sg13g2_inv_4``
     - 57.8
     - 44.88

The three inverters take the same FO4 delay within 4%, as fingers of one
device should, and about twice the kit's. ``tests/test_datasheet.py``
checks the Liberty's FO4 of ``damask_inv_1`` against a chain of extracted
inverters at fanout four, ``tests/cases/inv_1_fo4.sp``, which gave
121.4 ps.

Half-swing clock driver
-----------------------

``damask_hsdrv_1`` makes the four clock lines of half-swing clocking after
Kojima, Tanaka and Sasaki, and their mid rail HVDD. An inverter makes the
complement of CLK. The upper pair, between VDD and HVDD, drives the PMOS
lines. The lower pair, between HVDD and VSS, drives the NMOS lines.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level while CLK = 0
     - Level while CLK = 1
   * - CLK
     - input
     - VSS
     - VDD
   * - CKN
     - output
     - VSS
     - HVDD
   * - CKNB
     - output
     - HVDD
     - VSS
   * - CKP
     - output
     - HVDD
     - VDD
   * - CKPB
     - output
     - VDD
     - HVDD
   * - HVDD
     - mid rail
     - about VDD/2
     - about VDD/2

Join HVDD of the driver to its capacitor slices and to nothing else. The
Liberty states each line's swing in ``output_voltage`` groups. It was
characterised with HVDD held at VDD/2, as ``signoff`` checks it. The mid
rail that the driver makes itself is judged only by the mid-rail benches.

The lower pair's PMOS devices and the keeper's lower PMOS sit in an NWell
island tied to HVDD, 1.80 um of PWell (NW.b1) from every VDD well, so that
their bodies sit on their sources. The row's NWell covers the driver's row
devices, holds a VDD tie of its own and stops short of the island. A strip of
the row's well runs along the cell's right side, so that a neighbour on the
right keeps its well. No band of the row's well runs along the top edge above
the island. Such a band and the well of a row above would leave a generated
nBuLay narrower than NBL.a where two drivers meet across a rail. The
architecture takes the driver's well as drawn here, so the well is no longer
an open item on the pending list.

The keeper is two diode-connected PMOS devices of 0.30 x 7.00 um in series
from VDD to VSS, with HVDD between them. It holds the mid rail while the
clock is stopped.

Each PMOS line carries a padding capacitor, a PMOS gate of 1.70 x 0.45 um
with its source, drain and body on VDD (XMC1 on CKP, XMC2 on CKPB). The
lower pair's drains take more charge from HVDD on the NMOS lines than the
upper pair's drains give back on the PMOS lines, so without padding a
lightly loaded driver settles low. The padding was sized on the ``midrail``
bench at the least load. An ideal capacitor of 3 to 4 fF on each PMOS line
centred the settled rail, and the drawn padding puts the least load at
0.464 to 0.528 VDD (see the mid-rail page).

.. list-table::
   :header-rows: 1

   * - Rating
     - Value
   * - Rated load
     - 200 fF on each clock line
   * - Rated frequency
     - 50 MHz
   * - Least load
     - none beyond the driver's own lines
   * - Capacitor slices at the rated load
     - 23 slices, from rule 2 of the mid rail
   * - Size
     - 36.00 x 5.04 um

Rule 2 asks for CA + CB of at least ten times C_P + C_N, the capacitance
that one PMOS line and one NMOS line switch on each edge. Each slice holds
181 fF of gate oxide, so 200 fF on each line needs 23 slices. For a lighter
load you need fewer. ``damask.hsclock.slices_needed`` gives the number from
the loads. The driver's own lines switch a further 5 to 10 fF each (ratio
bench, mid-rail page), and 23 slices also cover them.

Drive at the band edges
~~~~~~~~~~~~~~~~~~~~~~~

The ``drive`` bench holds each line where its edge begins, with CLK high and
HVDD forced to a band edge, and divides the current into the line by the
device width. The figures below come from ``signoff sim signoff/central.toml
drive --corner slow_3p00V_125C --at temp=-40``, that is ss, 3.0 V and -40 C,
on the extracted driver.

.. list-table::
   :header-rows: 1

   * - Drive
     - Line and edge
     - Width (um)
     - At HVDD = 0.40 VDD (uA/um)
     - At HVDD = 0.60 VDD (uA/um)
   * - lower PMOS in the island
     - CKN rising
     - 6.40
     - 11.6
     - 55.8
   * - lower NMOS
     - CKNB falling
     - 1.30
     - 402
     - 423
   * - upper PMOS
     - CKP rising
     - 1.70
     - 170
     - 146
   * - upper NMOS
     - CKPB falling
     - 6.60
     - 132
     - 11.8

The weak drives are the lower PMOS at the low band edge and the upper NMOS
at the high one, each with half of VDD or less across its gate. With its body
on its source the lower PMOS still gives 11.6 uA/um at 0.40 VDD, where the
design review found 0.002 uA/um for a body on the VDD well.

The same bench drives 200 fF on every line at 50 MHz. Its spec row
``drive_edge`` asks each line to reach 80% of its swing within 5 ns, a
quarter of the period, at -40, 27 and 125 C at both corners. At ss and 3.0 V
the slowest edge took 3.32, 3.93 and 4.38 ns at -40, 27 and 125 C
(``signoff sim signoff/central.toml drive --corner slow_3p00V_125C``). It
is CKN rising at 0.40 VDD when cold, and CKPB falling at 0.60 VDD when hot.
The bench times the four edges that follow CLK rising. After CLK falling, CKP
falls more slowly, and with HVDD at 0.60 VDD at ss, 3.0 V and 125 C it fails
the 5 ns of ``drive_edge``.

Keeper
~~~~~~

The ``keeper`` bench leaves HVDD free with the clock stopped low and high,
and draws or pushes 4 nA, about the net leakage that the design review
found at 150 C. It also reads the keeper current with HVDD forced to VDD/2,
and the driver's supply current with 200 fF on every line at 50 MHz. The
figures below come from ``signoff sim signoff/central.toml keeper`` at each
corner, on the extracted driver.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - HVDD with 4 nA (VDD)
     - Keeper current (uA)
     - Driver current (uA)
     - Keeper share
   * - tt, 3.3 V, 27 C
     - 0.4996 to 0.5005
     - 0.698
     - 43.1
     - 1.62%
   * - tt, 3.3 V, 150 C
     - 0.4994 to 0.5007
     - 0.550
     - 43.2
     - 1.27%
   * - ss, 3.0 V, 125 C
     - 0.4992 to 0.5008
     - 0.373
     - 38.8
     - 0.96%
   * - ss, 3.0 V, 150 C
     - 0.4991 to 0.5009
     - 0.363
     - 38.8
     - 0.94%

The spec rows ``keeper_hold_low`` and ``keeper_hold_high`` hold the free
mid rail within 0.45 to 0.55 VDD at 150 C, and ``keeper_share`` keeps the
keeper under 2% of the driver's current.

The hold agrees with a hand calculation of the keeper's conductance. A long
channel in saturation carries I = K (V_SG - V_T)², so each diode conducts
2 I / (V_SG - V_T) and the two together twice that. At tt and 27 C the bench
gives 0.698 uA at V_SG = 1.65 V and 0.992 uA at 1.85 V. Their ratio gives
V_T = 0.608 V, so the keeper conducts 2 x 2 x 0.698 / 1.042 = 2.68 uS. The
bench's 8 nA between the two held levels gives 2.70 uS.

C2MOS latch
-----------

``damask_c2latch_1`` is a static latch on the split clocks of the half-swing
driver. It is open while CLK = 1, when CKN and CKP sit at their high level
and CKNB and CKPB at their low level. The latch has no HVDD pin. Connect its
clock pins to the driver's lines of the same name for a latch open while
CLK = 1, and crossed (CKN to CKNB, CKNB to CKN, CKP to CKPB, CKPB to CKP)
for one open while CLK = 0.

The latch expects CKNB and CKPB from the same driver as CKN and CKP. Its
Liberty times each clock pin as the driver's line of the same name moves
between the driver's light and rated load. At the rated load its timing
holds for the straight latch on one driver's lines. At ``hsreg8``'s load,
with toggling loads and for a crossed latch it misses by the figures in
Timing on the driver's lines.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level while closed
     - Level while open
   * - D
     - input
     - any
     - any
   * - CKN
     - input
     - VSS
     - HVDD
   * - CKNB
     - input
     - HVDD
     - VSS
   * - CKP
     - input
     - HVDD
     - VDD
   * - CKPB
     - input
     - VDD
     - HVDD
   * - Q
     - output
     - the stored bit
     - D

An input clocked inverter from D to the storage node S is gated by CKN and
CKPB. An internal inverter on S feeds a clocked feedback inverter, gated by
CKNB and CKP, that holds S while the latch is closed, and a separate output
inverter drives Q. The feedback never takes Q, so a heavy load on Q cannot
undo a capture (design review, finding 12). In both clocked inverters the
clocked devices sit next to the rails and the data devices next to S, so a
clock pin's charge does not follow the stored bit.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS (w x l, um)
     - PMOS (w x l, um)
   * - input and feedback clocked devices
     - 1.15 x 0.45 on CKN and CKNB
     - 1.70 x 0.45 on CKPB and CKP
   * - input and feedback data devices
     - 1.30 x 0.45
     - 1.45 x 0.40
   * - internal inverter
     - 0.60 x 0.45
     - 0.80 x 0.40
   * - output inverter
     - 0.80 x 0.45
     - 1.60 x 0.40

The clocked devices are sized for equal charge on each NMOS clock pin and
its PMOS partner of the same phase. An NMOS gate switched from VSS to HVDD
takes more charge than a PMOS gate of the same area switched from VDD to
HVDD, and the extracted CKN also carries more wire. Equal drawn gates of
1.30 x 0.45 and 1.45 x 0.40 um gave the PMOS pins 0.71 to 0.72 of the NMOS
pins' charge on the extracted cell. With the sizes above, a clock edge at
0.1 ns moves 4.13 to 4.26 fC on CKN and CKPB and 3.94 to 4.20 fC on CKNB and
CKP at tt and 27 C, holding 0 or 1, so each PMOS pin takes 0.94 to 1.00 of
its partner's charge (``signoff sim`` of a pin-charge deck on the extracted
latch at both corners).

The characteriser drives each clock pin on its own swing, shaped and placed
as the driver's line for the table's clock slew (characterisation guide,
section Clock pins on the driver's lines), and states the swings in
``input_voltage`` groups. The figures below
come from the committed Liberty, read at a slew of 0.1 ns and a load of
25 fF, with the constraints at 0.2 ns on both pins. The kit's
``sg13g2_dlhq_1`` at 1.2 V and 25 C stands beside it for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, 3.3 V, 27 C
     - slow, 3.0 V, 125 C
     - ``sg13g2_dlhq_1``, 1.2 V, 25 C
   * - CKN (GATE) to Q, rise and fall (ps)
     - 445, 575
     - 713, 938
     - 256, 256
   * - D to Q, rise and fall (ps)
     - 386, 709
     - 653, 1092
     - 282, 251
   * - Setup and hold of D rising (ps)
     - 304, -287
     - 483, -452
     - not compared
   * - Setup and hold of D falling (ps)
     - 708, -692
     - 1037, -1013
     - not compared
   * - Shortest open pulse (ps)
     - 575
     - 940
     - not compared
   * - CKN and D capacitance (fF)
     - 2.56, 5.82
     - 2.43, 5.57
     - 2.28, 2.28
   * - Energy of Q rise plus fall from CKN (fJ)
     - 384
     - 300
     - 26.7
   * - Leakage, leakiest state (pW)
     - 2.31
     - 252
     - 369
   * - Area (um²)
     - 31.45
     - 31.45
     - 30.84

Setup and hold of each data edge lie close to each other, because the
latch decides at one moment, when its input inverter closes. Setup is the
last data edge that the storage node still takes. Hold is a little longer
than minus that, since a data edge just after the moment of decision can
still send Q a glitch of half its swing or more, which counts as a failure
(see the characterisation guide). Q falls slower than it rises, since its
NMOS of 0.80 um is the weaker side of the output inverter.

Derate at the band edges
~~~~~~~~~~~~~~~~~~~~~~~~

The Liberty holds the latch's timing with the mid rail at VDD/2. Where the
driver's mid rail sits elsewhere in its band, one clocked device of each
clocked inverter sees less than half of VDD on its gate. Q rises slower with
the mid rail low, because CKN opens the input NMOS by less, and falls slower
with it high, because CKPB opens the input PMOS by less. ``benches/derate.sp``
measures the delays into 25 fF with clock edges of 0.2 ns and the lines on
the swings that a mid rail of 0.40, 0.50 and 0.60 VDD gives them
(``signoff sim signoff/central.toml derate`` at both corners, -40 and
125 C).

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - CKN to Q rise at 0.40 VDD
     - CKN to Q fall at 0.60 VDD
     - D to Q rise at 0.40 VDD
     - D to Q fall at 0.60 VDD
   * - tt, 3.3 V, -40 C
     - 585 ps, +42%
     - 1261 ps, +76%
     - 480 ps, +47%
     - 1191 ps, +82%
   * - tt, 3.3 V, 125 C
     - 817 ps, +46%
     - 1362 ps, +58%
     - 725 ps, +49%
     - 1307 ps, +60%
   * - ss, 3.0 V, -40 C
     - 860 ps, +59%
     - 2080 ps, +108%
     - 746 ps, +67%
     - 2009 ps, +117%
   * - ss, 3.0 V, 125 C
     - 1182 ps, +60%
     - 1963 ps, +72%
     - 1084 ps, +65%
     - 1912 ps, +75%

Each share is against the same delay with the mid rail at 0.50 VDD in the
same run. The other edge of each arc is faster at that band edge. Derate the
latch's Liberty delays by these shares where the mid rail can sit at a band
edge: by up to 67% on Q rising and 117% on Q falling at ss.

C2MOS flip-flop
---------------

``damask_c2dff_1`` is a master-slave flip-flop of two C2MOS latches on the
split clocks of the half-swing driver. It captures D on CLK rising, when CKN
and CKP rise to their high levels and CKNB and CKPB fall to their low
levels. The master is open while CLK = 0 and the slave while CLK = 1. Like
the latch, it has no HVDD pin, expects all four clock pins from one
driver's lines of the same names, and its Liberty times the pins as those
lines move between the driver's light and rated load. Its timing holds at
the rated load and misses at ``hsreg8``'s load and with toggling loads by
the figures in Timing on the driver's lines.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level while CLK = 0
     - Level while CLK = 1
   * - D
     - input
     - any
     - any
   * - CKN
     - input
     - VSS
     - HVDD
   * - CKNB
     - input
     - HVDD
     - VSS
   * - CKP
     - input
     - HVDD
     - VDD
   * - CKPB
     - input
     - VDD
     - HVDD
   * - Q
     - output
     - the bit taken at the last rising edge
     - the same bit

The master's input clocked inverter, gated by CKNB and CKP, drives its
storage node M, and an internal inverter on M drives both the master's
feedback, gated by CKN and CKPB, and the slave's input clocked inverter,
gated by CKN and CKPB. The slave's storage node S feeds an internal
inverter for its own feedback, gated by CKNB and CKP, and a separate output
inverter that drives Q. Neither feedback takes Q, so a heavy load on Q
cannot undo a capture (design review, finding 12). In all four clocked
inverters the clocked devices sit next to the rails and the data devices
next to the storage node.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS (w x l, um)
     - PMOS (w x l, um)
   * - clocked devices on CKN and CKPB
     - 1.05 x 0.45
     - 1.70 x 0.45
   * - clocked devices on CKNB and CKP
     - 0.98 x 0.45
     - 1.70 x 0.45
   * - data devices of the four clocked inverters
     - 1.30 x 0.45
     - 1.45 x 0.40
   * - internal inverters on M and S
     - 0.60 x 0.45
     - 0.80 x 0.40
   * - output inverter
     - 0.80 x 0.45
     - 1.60 x 0.40

The PMOS clocked devices are as wide as the latch's, which nearly fills the
template's PMOS row, so the NMOS clocked devices set the balance. The
flip-flop's lines run twice the latch's length side by side, and with the
latch's 1.15 um NMOS devices the extracted cell gave CKP 0.917 of CKNB's
charge at the typical corner. With the widths above, each PMOS pin takes
0.970 to 1.006 of its NMOS partner's charge at the typical corner and 0.980
to 1.012 at the slow one, over both stored bits and both edges (the
committed Liberty's capacitance ranges, ``tests/test_sequential.py``).

The figures below come from the committed Liberty, read at a slew of
0.1 ns and a load of 25 fF, with the constraints and pulses at 0.2 ns. The
kit's ``sg13g2_dfrbpq_1`` at 1.2 V and 25 C, the nearest kit flip-flop,
stands beside it. It also has a reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, 3.3 V, 27 C
     - slow, 3.0 V, 125 C
     - ``sg13g2_dfrbpq_1``, 1.2 V, 25 C
   * - CKN (CLK) to Q, rise and fall (ps)
     - 452, 542
     - 722, 885
     - 265, 251
   * - Setup and hold of D rising (ps)
     - 516, -515
     - 781, -781
     - not compared
   * - Setup and hold of D falling (ps)
     - 480, -479
     - 708, -707
     - not compared
   * - Shortest high and low pulse (ps)
     - 560, 723
     - 892, 1137
     - not compared
   * - CKN and D capacitance (fF)
     - 5.89, 4.65
     - 5.64, 4.56
     - 2.77, 1.42
   * - Energy of Q rise plus fall from CKN (fJ)
     - 388
     - 301
     - 51.2
   * - Leakage, leakiest state (pW)
     - 3.75
     - 412
     - 511
   * - Area (um²)
     - 60.48
     - 60.48
     - 48.99

Setup and hold of each data edge are nearly equal and opposite, because the
master decides when its input inverter closes. The D capacitance is the
mean of the master open (CLK low) and closed (CLK high), whose ranges run
from 3.43 to 5.79 fF at the typical corner. The derate bench of the
latch's section has not been run on the flip-flop.

Timing on the driver's lines
----------------------------

The ``seqtiming`` benches check the Liberty of the flip-flop and the latch
against the cells on the driver's own lines. CLK comes from an ideal 0.1 ns
edge through ``damask_inv_1`` and ``damask_inv_4`` at 50 MHz, each line
carries 10 fF of wire, and the extracted driver makes HVDD on its slices.
Four flip-flops, four latches connected straight and four crossed, as
``hsreg8``'s master takes them, sit on the lines, each with D through a
``damask_inv_1`` and 25 fF on Q. Each bench searches every cell's setup and
hold of D rising and falling together, by bisection to 1.2 ps, and times
CKN to Q on earlier edges. A setup or hold run passes where Q ends on the
wanted bit and crosses half its swing at most once. The bench reads the
committed Liberty at the slews that the run gives, and a figure matches
where it lies within the larger of 5% and 2 ps of the table's. A crossed
latch is read against its CKN pin, which carries the CKNB line.

.. list-table::
   :header-rows: 1

   * - Bench
     - Load on each line
     - Slices
   * - ``seqtiming``
     - the rated load: one driver, the twelve cells and 25 flip-flops
       holding 0, about 32 clock pins
     - 23
   * - ``seqtiming_light``
     - ``hsreg8``'s load: six drivers, each carrying two cells of one
       kind and one flip-flop taking new data every cycle, about 28 fF under
       the flip-flops and 21 fF under the latches
     - 4 on each driver
   * - ``seqtiming_toggling``
     - the rated load, its 25 flip-flops taking the other bit at every CLK
       rising edge, Q falling at the searched one
     - 23

The table below gives each cell's largest gap from the Liberty over its
setup, hold and CKN to Q, in allowed gaps, from ``signoff sim`` of each
bench at each corner on the tree that wrote the committed Liberty. A row
misses above 1.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Flip-flop
     - Latch, straight
     - Latch, crossed
   * - ``seqtiming``
     - typical
     - 0.94
     - 0.67
     - 14.69
   * - ``seqtiming``
     - slow
     - 0.59
     - 0.45
     - 12.15
   * - ``seqtiming_light``
     - typical
     - 1.83
     - 2.01
     - 14.49
   * - ``seqtiming_light``
     - slow
     - 1.85
     - 2.07
     - 12.66
   * - ``seqtiming_toggling``
     - typical
     - 2.30
     - 1.05
     - 12.56
   * - ``seqtiming_toggling``
     - slow
     - 2.69
     - 0.69
     - 12.52

At the rated load with the flip-flops holding their data, the flip-flop and
the straight latch match the Liberty at both corners. Elsewhere the Liberty
misses by these figures, which stand on ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Typical, bench and Liberty (ps)
     - Slow, bench and Liberty (ps)
   * - flip-flop, light load
     - hold of D falling
     - -418, -460
     - -655, -721
   * - straight latch, light load
     - setup of D rising
     - 237, 264
     - 412, 460
   * - straight latch, light load
     - hold of D falling
     - -632, -670
     - -973, -1030
   * - flip-flop, toggling load
     - setup of D rising
     - 762, 857
     - 1234, 1422
   * - flip-flop, toggling load
     - hold of D rising
     - -763, -862
     - -1240, -1432
   * - straight latch, toggling load
     - CKN to Q rise
     - 872, 828
     - 1434, 1467
   * - crossed latch, rated load
     - setup of D falling
     - 293, 747
     - 440, 1121
   * - crossed latch, rated load
     - CLK falling to Q falling
     - 1027, 592
     - 1901, 1248

The tables place each clock pin between the driver's light and rated load
by CKN's slew (characterisation guide, section Clock pins on the driver's
lines). These cases fall outside that:

* At ``hsreg8``'s load each line carries two cells under test and a
  flip-flop taking new data, where the light deck has three flip-flops
  holding theirs, and a latch's clock pins load the lines less than a
  flip-flop's. A timer allows the flip-flop up to 66 ps and the latch up to
  57 ps less hold of D falling than they need, and asks the latch up to
  48 ps more setup of D rising.
* Where the flip-flops on the lines take new data, CKN slews 0.95 ns
  instead of 0.76 ns at the typical corner, while CKNB and CKPB lead CKN as
  much as with the data held. The tables read a longer lead for the slower
  slew, so a timer asks up to 0.19 ns more setup of D rising than the
  flip-flop needs and allows it up to 0.19 ns less hold than it needs.
* Crossed, the latch's CKN pin carries the CKNB line, which leads CKN on
  CLK rising, where the table takes its CKN pin as the line that crosses
  last. A timer on the committed Liberty overstates the crossed latch's
  setup of D falling by about 0.45 ns (typical) and 0.68 ns (slow),
  understates its hold of D falling by as much, and understates its
  CLK-falling delay to Q falling by 0.43 to 0.65 ns. Time a crossed latch
  by hand from these figures until the driver moves its lines together.

Each bench took 2.3 to 7.8 minutes of one core at each corner in the CI run
on two cores that checked the committed Liberty, beside the other benches.

Timing, power and leakage
-------------------------

The committed Liberty in ``lib/`` holds the full tables, written by ``make
lib`` (see the characterisation guide). The figures below were read from
that Liberty and from the kit's typical Liberty, ``sg13g2_stdcell`` at
1.2 V and 25 C, by bilinear interpolation of each table at input slew
0.1 ns and load 25 fF. Delays and energy are from pin A to Y. Energy is
``rise_power`` plus ``fall_power``, one output rise and one fall. Damask's
leakage is its leakiest input state, and the kit's is the mean of its
states.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Pin A (fF)
     - Rise (ps)
     - Fall (ps)
     - Energy (fJ)
     - Leakage (pW)
   * - ``damask_inv_1``
     - typical, 3.3 V, 27 C
     - 4.42
     - 158
     - 142
     - 32.7
     - 0.83
   * - ``damask_inv_1``
     - slow, 3.0 V, 125 C
     - 4.23
     - 226
     - 195
     - 25.8
     - 97.4
   * - ``sg13g2_inv_1``
     - typical, 1.2 V, 25 C
     - 2.87
     - 134
     - 123
     - 3.5
     - 63.0
   * - ``damask_nand2_1``
     - typical, 3.3 V, 27 C
     - 5.39
     - 165
     - 146
     - 44.8
     - 1.66
   * - ``damask_nand2_1``
     - slow, 3.0 V, 125 C
     - 5.15
     - 238
     - 214
     - 36.0
     - 193
   * - ``sg13g2_nand2_1``
     - typical, 1.2 V, 25 C
     - 2.89
     - 136
     - 174
     - 4.4
     - 81.2

At the typical corner the thick-oxide cells are about as fast as the kit's
1.2 V cells at this point, take ten times the internal energy per edge, and
leak far less. The load's own energy grows with VDD² as well, 7.6 times
from 1.2 V to 3.3 V.
