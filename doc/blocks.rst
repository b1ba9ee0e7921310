Blocks
======

``make block`` places and routes the library's two blocks with OpenROAD
and writes their GDS. ``hsreg8`` is a small register of latches on the
half-swing driver, which the first stage of ``make check`` judges with the
central cells. ``kojima16`` repeats the test chip of Kojima, Tanaka and
Sasaki with every row cell of the library, so every cell meets the kit's
DRC and LVS in a real routed block and not only alone or abutted, and the
two clocking schemes can be compared on one layout. ``signoff run
signoff/damask.toml`` judges it under ``routed``.

The block hsreg8
----------------

``block/hsreg8/hsreg8.v`` is the structural netlist. The half-swing driver
makes the four clock lines and the mid rail HVDD from CLK, and four capacitor
slices hold the mid rail, as rule 2 asks for the routed clock lines. Each of
the four bits gates its data with EN in a ``damask_nand2_1``, restores it
with a ``damask_inv_1`` and stores it in two ``damask_c2latch_1``. The master
takes the clock lines crossed and is open while CLK = 0, the slave is open
while CLK = 1, so the register shifts on the rising edge of CLK.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - full-swing clock into the driver
   * - D
     - input
     - data into bit 0
   * - EN
     - input
     - enable of every bit
   * - Q
     - output
     - data out of bit 3

The block has three rows, and ``block/hsreg8/settings.tcl`` fixes every
instance. The driver fills the right-hand gap between taps of the middle
row, and two capacitor slices fill the gap to its left. The other two
slices sit directly above and below those, so HVDD runs at most two slices
from the driver. Each bit, its NAND2, inverter, master and slave in that
order, fills one gap between taps of an outer row, two bits above the
driver and two below it. Every clock pin therefore lies in the rows next to
the driver and within its width, and the four clock nets run together over
the driver from its outputs to the latches. Because each bit keeps the same
order, each PMOS clock net reaches its NMOS partner's pins at the same
offsets, and the two route alike. ``tests/test_block.py`` reads the routed
DEF and checks that every latch lies in a row next to the driver and within
its width, every slice in the driver's row or a row next to it, and every
point of the four clock nets' wire over the driver, within its width and
the rows next to it. In the run below the wire of CKN and of CKPB spans
51.12 to 72.72 um across the block and that of CKNB and of CKP 48.24 to
75.60 um, while the driver spans 43.20 to 79.20 um.

.. image:: hsreg8.png
   :alt: The routed block hsreg8 in KLayout

The figures below come from a run of the flow of ``make block`` in this
tree on two otherwise idle cores of the 8-core development machine, which
took 53 s. Detailed routing's pin access takes 51 s of it, on the driver's
four clock lines, which are whole pins so that the clock wire can tap them
along their length (cell datasheet, section Cells). The flow of the tree
before the driver's CLK and HVDD pins became pieces of their lines, run
just after on the same cores, took 146 s, 144 s of it in pin access. The
GDS merge takes under a second.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 85.44 x 25.20 um
   * - Core
     - 75.84 x 15.12 um, three rows
   * - Cell area without fills
     - 902 um², 79% of the core
   * - Cells
     - the driver, 4 slices, 8 latches, 4 NAND2, 4 inverters, 15 taps, 20
       ``damask_fill_4``, 5 ``damask_fill_2``, 11 ``damask_fill_1``
   * - Signal wire
     - 448 um with 109 vias, no routing violation
   * - Clock nets, pins and wire
     - CKN 26.6 fF, CKNB 28.9 fF, CKP 28.4 fF, CKPB 25.4 fF

The block kojima16
------------------

``block/kojima16/kojima16.v`` is the structural netlist. It holds two
16-stage shift registers of ``damask_c2dff_1`` that take the same data, as
on the paper's test chip.

* The half-swing register runs on the driver's four lines. Eighteen
  capacitor slices hold the driver's mid rail HVDD, and a
  ``damask_c2latch_1`` on the same lines holds the register's last bit
  while CLK = 0.
* The full-swing register runs on two rail-to-rail lines from a buffer of
  library inverters. Its flip-flops take ``ck`` on CKN and CKP and its
  complement ``ckb`` on CKNB and CKPB. ``ck`` comes two inverters after
  CLK (``damask_inv_1``, then ``damask_inv_4``), and ``ckb`` three
  (``damask_inv_2`` between them), so every inverter of the library is in
  use.
* D passes a ``damask_nand2_1`` and a ``damask_nor2_1`` whose other inputs
  a ``damask_tiehi`` and a ``damask_tielo`` hold, and one ``damask_buf_1``
  into each register.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - full-swing clock into the driver and the inverter buffer
   * - D
     - input
     - data into the first stage of both registers
   * - QH
     - output
     - the half-swing register's last bit, through the latch
   * - QF
     - output
     - the full-swing register's last bit

The core has eight rows of 188.16 um, five gaps of 37.44 um between taps.
``tapcell`` staggers the taps of the inner rows, so only the odd rows have
a gap in the middle of the core. ``block/kojima16/settings.tcl`` fixes the
driver there, in row 3, with two slices in each other gap of that row and
the other ten slices in row 1. The routed lines need 15 slices by rule 2,
which ``tests/test_block.py`` checks, and the block has 18. Two placement
regions of the settings keep the half-swing register and its latch in rows
2 to 4, directly above and below the driver, and the full-swing register
and its buffer in rows 5 to 7. Global and detailed placement put the
flip-flops inside them, and the test checks every cell's row and that the
driver sits in the middle of its register, with 9 of its flip-flops on
one side and 7 on the other. The data path goes where the placer puts it,
in row 0. The driver's four lines are routed as a group on Metal2 and
Metal3, and every other net on Metal2 to Metal4 (`The flow`_).

.. image:: kojima16.png
   :alt: The routed block kojima16 in KLayout

The figures below come from ``make block`` on this tree, and the routing
time from ``.ci/run`` on a clean clone of commit 8abb5eb under ``taskset``
on two otherwise idle cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 197.76 x 50.40 um
   * - Core
     - 188.16 x 40.32 um, eight rows
   * - Cell area without fills
     - 4,016 um², 53% of the core
   * - Cells
     - the driver, 18 slices, 32 flip-flops, the latch, a NAND2, a NOR2,
       two ``damask_buf_1``, a ``damask_inv_1``, a ``damask_inv_2``, two
       ``damask_inv_4``, a tie of each kind, 63 taps, 351
       ``damask_fill_4``, 23 ``damask_fill_2``, 26 ``damask_fill_1``
   * - Signal wire
     - 2,859 um with 395 vias, no routing violation
   * - Routing time
     - 41 s for the block's whole flow in ``make block`` in CI on two
       cores, 36 s of it in detailed routing's pin access (``hsreg8`` took
       43 s, 40 s of it in pin access)

Each clock line's capacitance, from the block flow's net report, is given
below in fF. The clock-net check ``damask.clocknets`` weights each coupling
by the relative swing of its two lines (rule 1 of the mid-rail guide), and
``tests/test_clocknets.py`` holds the weighted pairs within 8%: CKPB
switches 1.020 of CKN, and CKP 1.004 of CKNB.

.. list-table::
   :header-rows: 1

   * - Line
     - Pins
     - Wire
     - Total
   * - ``ckn``
     - 97.5
     - 26.8
     - 124.3
   * - ``cknb``
     - 99.1
     - 30.1
     - 129.2
   * - ``ckp``
     - 98.3
     - 32.0
     - 130.3
   * - ``ckpb``
     - 95.3
     - 31.2
     - 126.6
   * - ``ck``
     - 190.9
     - 28.1
     - 219.0
   * - ``ckb``
     - 189.4
     - 30.8
     - 220.1

The ``charge_kojima16`` and ``blockrail_kojima16`` benches run the
extracted half-swing network, and the mid-rail guide gives their figures.
The ``clockpower`` bench compares the clock power of the two registers
(`Clock power`_).

Clock power
-----------

The ``clockpower`` bench compares the clock power of ``kojima16``'s
half-swing register with that of its full-swing register, as Kojima,
Tanaka and Sasaki did on their test chip of two 16-stage shift registers
(*Half-Swing Clocking Scheme for 75% Power Saving in Clocking Circuitry*,
section IV, Experimental Results). They measured a saving of 67% in the
clocking circuitry from 1 MHz to 40 MHz, against 75% in the ideal case.
Beside the two registers the bench drives the same load with the kit's
buffer at 1.2 V. It runs at the typical corner and 27 C only, and its rows gate
nothing (the architecture, section Benches).

The bench
~~~~~~~~~

``benches/clockpower.sp`` includes ``build/block/kojima16/kojima16_clocknet.sp``,
which ``make block`` writes, and runs two of its subcircuits side by side.

* ``kojima16_clocknet`` is the half-swing network. It holds the driver's
  nets as RC with their coupling, the flip-flops ``half_flop_0`` to
  ``half_flop_15``, the latch and the 18 capacitor slices at their pin
  nodes. The deck instantiates the driver itself.
* ``kojima16_clocknet_fullswing`` is the full-swing network. It holds the
  buffer's four inverters, the nets they drive as RC with their coupling,
  and the flip-flops ``full_flop_0`` to ``full_flop_15`` at their pin nodes.

One ideal 50 MHz clock with edges of 0.2 ns feeds both networks at the
block's CLK pin, and one data pattern feeds both first flip-flops. The
pattern is that of ``blockrail``, the exclusive or of two pulse trains of 3
and 5 cycles, and repeats every 15 cycles. Each clock source has a supply of
its own, so that the bench reads its current apart from the registers.

.. list-table::
   :header-rows: 1

   * - Source
     - Feeds
     - Counted as
   * - ``vdriver``
     - the half-swing driver, with its keeper and its inverter of CLK
     - half-swing clock
   * - ``vbuffer``
     - the four inverters of the full-swing buffer
     - full-swing clock
   * - ``vvdd``
     - both registers, the latch and the slices
     - neither
   * - ``vkit``, 1.2 V
     - the two kit buffers
     - kit buffer

The half-swing network also holds a copy of the buffer's first inverter,
``clock_in``, because it hangs on CLK there. Its output goes to a node of
its own and it draws from ``vvdd``.

The full-swing network
^^^^^^^^^^^^^^^^^^^^^^

``damask.network`` writes ``NAME_clocknet_fullswing`` into the same file as
the two half-swing subcircuits whenever a flip-flop takes a clock pin from a
net that no half-swing driver is on. It follows each such net back to the
inverter that drives it, then that inverter's input in the same way, until
it reaches a net that enters the block at a port. In ``kojima16`` it finds
``clock_in``, ``clock_true``, ``clock_middle`` and ``clock_false``, which
drive ``clock_n``, ``ck``, ``clock_p`` and ``ckb``. It refuses a net with no
driver or with more than one, and a driver that is not a library inverter.

The nets that the inverters drive come as RC with their coupling, as in the
half-swing network. A coupling to another node of the network, to a
flip-flop's data net or to CLK stays. A coupling to any other net, the
half-swing lines included, goes to ground. The inverters take the supply
port ``vdd_buffer``, and a zero-volt source ``vNET`` joins each inverter's
output to its net, so that a bench can read each line's charge. The two
half-swing subcircuits, their names and their ports stay as they were.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``clk``
     - the block's CLK pin, the buffer's input
   * - ``vdd_buffer``
     - supply of the buffer's inverters
   * - ``vdd``
     - supply of the flip-flops
   * - ``vss``
     - ground of all
   * - ``qf``
     - Q of the last flip-flop, the block's QF pin
   * - ``full_0``
     - D of the first flip-flop

How power is counted
~~~~~~~~~~~~~~~~~~~~

The deck starts HVDD at VDD/2 by ``.ic``, lets 6 cycles settle, and reads the
15 cycles that follow, one period of the data pattern. The window begins a
quarter period after a falling edge, when every line is still, and ends at
the same phase. Each power is the charge that a supply gives over the
window, times its voltage, over the window's length.

The half-swing clock's power is that of the driver's supply. It holds the
charge of both PMOS lines, C_P x VDD/2 on each rise, the driver's own
inverter and crowbar current, and the keeper's current. The slices sit in
the network on the shared VDD. Over settled cycles their charge from VDD nets
to zero, so the bench counts none of it. A drift of the mid rail over the
window would leave C_A times the drift uncounted, and would move C_H times
the drift between HVDD and the driver's supply. The post step
``damask.clockpower`` therefore refuses a window in which the mid rail moves
by more than 0.003 VDD, sampled at the same phase at both ends. With 18
slices of 181 fF that bounds the charge at 32 fC, 0.3% of the driver's. It
also refuses a mid rail outside the settled band of 0.45 to 0.55 VDD at
either end.

The full-swing clock's power is that of the buffer's supply. It holds the
charge of ``ck`` and ``ckb``, C x VDD on each rise, and that of the
buffer's inner nets ``clock_n`` and ``clock_p`` and its crowbar current.

The kit buffer
^^^^^^^^^^^^^^

The kit has no clock buffer of its own, so the bench takes two of its
non-inverting buffers at 1.2 V, one for each line, the one for ``ckb`` on
the complement of the clock. Each drives an ideal capacitor of its line's
capacitance, which is the charge that the line takes through its zero-volt
source on its rising edges in the window, over VDD and the number of
cycles. After the first run the control block sets the two capacitors,
stops the registers' clock and data, and runs 3.5 cycles more, of which it
reads the kit's supply over two.

The drive follows a rule that the post step checks on every run. At an input
slew of 0.2 ns and the heavier line's capacitance, it takes the mean of rise
and fall transition of ``damask_inv_4``, which drives ``ck`` and ``ckb``,
from ``lib/damask_typ_3p30V_27C.lib``, and of ``sg13g2_buf_4``,
``sg13g2_buf_8`` and ``sg13g2_buf_16`` from the kit's
``sg13g2_stdcell_typ_1p20V_25C.lib``. The kit buffer whose transition lies
nearest is the one to use, and the post step fails if the deck uses
another. In the run below that is ``sg13g2_buf_4``.

``signoff`` gives the deck the kit cell's netlist itself. It extracts
``sg13g2_buf_4`` from the kit's GDS, as it extracts the project's cells, so
the deck instantiates the cell by name and names no path of the kit.

Results
~~~~~~~

The figures below come from ``signoff sim signoff/damask.toml clockpower
--corner typ_3p30V_27C -j 1`` on the extracted cells and the routed
``kojima16`` of this tree. ``signoff/damask.toml`` takes the bench and its
rows from ``signoff/clockpower.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Value
   * - ``half_swing_power_uw``
     - power of the half-swing driver's supply
     - 108.2 uW
   * - ``full_swing_power_uw``
     - power of the full-swing buffer's supply
     - 311.1 uW
   * - ``power_ratio``
     - half-swing over full-swing clock power
     - 0.348
   * - ``saving``
     - 1 less the ratio, against 67% that the paper measured and its ideal
       75%
     - 65.2%
   * - ``hvdd_ratio``
     - the mid rail at the window's end
     - 0.500 VDD
   * - ``hvdd_drift_ratio``
     - the mid rail's move over the window
     - -0.0010 VDD
   * - ``ck_load_ff``, ``ckb_load_ff``
     - each full-swing line's capacitance, its charge over VDD
     - 246.3 fF, 247.5 fF
   * - ``line_transition_ns``
     - transition of ``damask_inv_4`` into the heavier line, from Liberty
     - 0.367 ns
   * - ``kit_transition_ns``
     - transition of the chosen kit buffer into the same load
     - 0.231 ns
   * - ``kit_power_uw``
     - power of the two ``sg13g2_buf_4`` at 1.2 V
     - 38.9 uW

Into the same load ``sg13g2_buf_8`` gives 0.123 ns and ``sg13g2_buf_16``
0.073 ns, so ``sg13g2_buf_4`` lies nearest. The stretch rows
``clockpower_saving`` and ``clockpower_saving_ideal`` hold the saving to the
paper's two figures, so the run reports both as missed and gates nothing.

C V² f on the two full-swing lines alone gives 268.9 uW, so the buffer's
inner nets and crowbar current take the other 42.2 uW. Of the kit buffers'
power the lines take 35.6 uW. The bench does not split the driver's power
in the same way. The ``charge_kojima16`` bench at the same corner and
temperature gives the two PMOS lines 470 fC a cycle from VDD, their whole
charge with the driver's own drains, which is 77.6 uW at 50 MHz. On the
lines alone the half-swing register therefore spends 0.29 of the
full-swing one's, a saving of 71%. The rest of the driver's power, its CLK
inverter, its crowbar current and its keeper, brings the saving down to
the 65.2% above, 1.8 points short of the paper's measured 67% and 9.8
points short of its ideal 75%. The ideal takes each full-swing line to
carry the gates of both a PMOS and an NMOS line, as here: in the net
report ``ck`` carries 190.9 fF of pins against 97.5 fF on CKN and 98.3 fF
on CKP.

The 6 cycles of settling move no figure by more than the data pattern does.
The same deck, as ``signoff`` wrote it, run directly with ngspice with more
cycles of settling gave these figures.

.. list-table::
   :header-rows: 1

   * - Settling cycles
     - Half-swing (uW)
     - Full-swing (uW)
     - Saving
     - Mid rail's move (VDD)
   * - 8
     - 108.3
     - 311.4
     - 65.2%
     - -0.0025
   * - 10
     - 108.4
     - 311.3
     - 65.2%
     - -0.0015
   * - 30
     - 108.7
     - 312.3
     - 65.2%
     - -0.0001

The hand check
~~~~~~~~~~~~~~

``tests/test_clockpower.py`` runs the bench's body on
``tests/cases/clockpower_ideal.sp``, which stands ideal switches in for the
driver, the buffer and the kit buffer and ideal capacitors for every line
and slice, and reads its log with the same post step. Each PMOS line's
partner takes the same capacitance, so the mid rail stays at VDD/2, and
each supply gives C V on each line's charging edge and nothing else.

.. list-table::
   :header-rows: 1

   * - Figure
     - Ideal elements
     - By hand
     - Bench
   * - Half-swing
     - CKP and CKNB 80 fF, CKPB and CKN 120 fF, keeper 2 x 1 Gohm
     - (80 + 120) fF x VDD²/2 x f + VDD²/2 Gohm = 54.455 uW
     - 54.456 uW
   * - Full-swing
     - ``ck`` 240 fF, ``ckb`` 160 fF
     - (240 + 160) fF x VDD² x f = 217.800 uW
     - 217.811 uW
   * - Kit buffer
     - the same two lines at 1.2 V
     - 400 fF x (1.2 V)² x f = 28.800 uW
     - 28.806 uW
   * - Saving
     -
     - 0.75
     - 0.750

The test holds each power within 0.5% of the hand figure, so a factor of
two fails it. The same body reading each line on the half period of its
falling edge fails too, because the line's charge then comes out negative.
So does an ideal network whose CKP carries 200 fF against CKNB's 80 fF,
whose mid rail stands at 0.598 VDD when the window begins.

Time of the bench
~~~~~~~~~~~~~~~~~

The run above took 143 s of one core for the whole ``signoff sim`` command,
under ``taskset`` on the 8-core development machine while other
simulations ran on other cores, within the bench's budget of 200 s. An
earlier run of the same deck with nothing else running took 155 s. Run directly with ngspice, the three at once and
beside four other simulations, the deck took 174 s with 6 cycles of
settling, 198 s with 8 and 210 s with 10, so the bench settles 6 cycles.
Of each, the second transient, for the kit buffers with the registers
stopped, took 15 to 20 s.

The flow
--------

``flow/openroad/block.tcl`` is a plain OpenROAD script. It reads the kit's
technology LEF, ``lef/damask.lef``, the typical Liberty and the block's
netlist, then runs these steps.

.. list-table::
   :header-rows: 1

   * - Step
     - What it does
   * - Floorplan
     - rows of ``damask_site``, every other row flipped so that neighbours
       share a rail, with the core size of ``block/NAME/settings.tcl``. The
       core starts on whole sites and a row boundary, so that the block's
       Metal1 and Metal2 tracks fall on the cells' tracks.
   * - Taps
     - ``damask_tap_1`` at both ends of every row and at a distance of
       18.72 um, half the template's tap pitch, which OpenROAD turns into
       taps 37.44 um apart in the inner rows and 18.24 um apart in the top
       and bottom rows. Every diffusion then lies within 18.72 um of a tie
       in its own row, inside the 20 um of LU.a and LU.b.
   * - Fixed cells
     - each instance that the settings place, by row and first site. The
       driver takes 36.00 um of a row, so it goes in a gap of 36.48 um
       that OpenROAD leaves between two taps of a middle row.
   * - Power grid
     - Metal1 rails on the cells' rails, joined to vertical Metal4 straps
       1.2 um wide, which are also the block's VDD and VSS pins
   * - Pins and placement
     - signal pins on Metal2 and Metal3, global placement from the initial
       placement alone, detailed placement, then fill cells in every gap.
       RePlAce's gradient placement diverged on a block of few movable
       cells, so the flow skips it. Where the settings name placement
       regions, as in ``kojima16``, each region keeps its instances within
       its rows while other cells may still enter it. Where the settings
       fix every instance, as in ``hsreg8``, the flow leaves placement out.
   * - Routing
     - global and detailed routing on Metal2 to Metal4, on 2 threads. Any
       routing violation stops the flow. Where the settings group nets, as
       ``kojima16`` groups the driver's four lines, the flow makes those
       nets the block's clocks for the global router, which keeps them to
       the group's own layers.
   * - Parasitics
     - OpenRCX with the kit platform's rules, with coupling above 0.1 fF
       kept and the rest grounded

There is no clock tree synthesis. A gap in a row would end the cells' well,
implant and thick-oxide bands 0.11 um from a diffusion, which the kit's DRC
refuses, so the flow fills every gap with ``damask_fill_4``,
``damask_fill_2`` and ``damask_fill_1``.

Routing runs on a fixed number of threads, whatever the machine has. Two
runs of the flow on the development machine wrote the same DEF.

Outputs
-------

Each block's files go to ``build/block/NAME/``, where NAME is
``hsreg8`` or ``kojima16``.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``NAME.odb``, ``NAME.def``
     - the routed block, which ``[routed]`` names, in
       ``signoff/central.toml`` for ``hsreg8`` and in
       ``signoff/damask.toml`` for ``kojima16``
   * - ``NAME.gds``
     - the block with every cell's own GDS, written by
       ``flow/klayout/merge.py``
   * - ``NAME.spef``
     - the routed parasitics, with coupling, from OpenRCX and the kit
       platform's RCX rules
   * - ``NAME_clocknet.sp``
     - the clock nets as RC with their coupling, and the cells on them,
       as SPICE subcircuits for the benches, written by
       ``damask.network``
   * - ``kojima16_modelled.sp``
     - ``kojima16``'s half-swing network with the flip-flops between the
       register's ends modelled by their clocked devices, written by
       ``damask.modelled``
   * - ``net_capacitance.txt``
     - each signal net's pin, wire and total capacitance in fF
   * - ``openroad.log``, ``route_drc.rpt``
     - OpenROAD's log and its routing violations

The merge step reads the DEF with the kit platform's layer map, puts each
cell's GDS under its instances with every layer kept, DigiBnd included, and
labels the block's ports and VDD and VSS on datatype 2 of their metal, which
Magic reads as ports. It refuses a DEF whose cell is missing from the LEF or
whose GDS is missing, and writes no file then.

``damask.network`` reads the SPEF and writes the nets of the driver's pins,
CLK, the four clock lines and HVDD, as resistors and capacitors. A coupling
between two nodes of the network stays between them, and a coupling to any
other net goes to ground. Every cell on those nets comes with it at its own
pin nodes: the eight latches, with their data nets joined as in the block,
and the four slices. The subcircuit ``hsreg8_clocknet`` takes the driver's
pins, the block's CLK pin, VDD, VSS and the data nets that leave the
latches, in the order that its third comment line lists. The
``charge_routed`` bench includes it, and ``tests/test_clocknets.py`` holds
the four clock nets to rule 1 of the mid rail. A second subcircuit,
``hsreg8_clocknet_flipflops``, takes the same ports and the same network,
with each master and slave pair replaced by one ``damask_c2dff_1`` on the
slave's clock pins. The master's pins keep their wire, and the net between
the two latches couples to ground. The ``blockrail`` bench includes it. The
mid-rail page gives all three.

``damask.modelled`` writes ``kojima16_clocknet_modelled`` from the same
SPEF and the extracted flip-flop. The first and the last flip-flop of each
chain stay real. Each flip-flop between them becomes
``damask_c2dff_1_clock_load``, the extracted cell's eight clocked devices
with every capacitance on its four clock pins. Each clocked device's inner
node is tied to its rail and every other node of the cell to VSS. A data
net that only modelled flip-flops touched leaves the network, so its
coupling goes to ground, and a net from a modelled flip-flop into a real
one becomes a port that the bench drives. On a hand deck of two
flip-flops, one holding each bit, the model moves within 1% of the real
cells' charge on every line and edge (``tests/test_modelled.py``). The
``blockrail_kojima16`` bench includes it.

The net report takes the wire capacitance from OpenRCX. On D, EN and Q it
lies 14% to 27% below Magic's extraction of the merged GDS, less the pins'
wiring inside the cells. ``tests/test_block.py`` holds that comparison.

To make a picture above again, run ``flow/klayout/picture.py
build/block/NAME/NAME.gds doc/NAME.png`` with the project's Python.
