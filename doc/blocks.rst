Blocks
======

``make block`` places and routes a block of the library's cells with
OpenROAD and writes its GDS. The block ``hsreg8`` is the first. It grows
with the library, so every row cell meets the kit's DRC and LVS in a real
routed block and not only alone or abutted.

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
       cells, so the flow skips it. Where the settings fix every instance,
       as in ``hsreg8``, the flow leaves placement out.
   * - Routing
     - global and detailed routing on Metal2 to Metal4, on 2 threads. Any
       routing violation stops the flow.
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

Everything goes to ``build/block/hsreg8/``.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``hsreg8.odb``, ``hsreg8.def``
     - the routed block, which ``[routed]`` in ``signoff/central.toml``
       names
   * - ``hsreg8.gds``
     - the block with every cell's own GDS, written by
       ``flow/klayout/merge.py``
   * - ``hsreg8.spef``
     - the routed parasitics, with coupling, from OpenRCX and the kit
       platform's RCX rules
   * - ``hsreg8_clocknet.sp``
     - the driver's nets as RC with their coupling, and the cells on them,
       as two SPICE subcircuits for the benches, written by
       ``damask.network``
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

The net report takes the wire capacitance from OpenRCX. On D, EN and Q it
lies 14% to 27% below Magic's extraction of the merged GDS, less the pins'
wiring inside the cells. ``tests/test_block.py`` holds that comparison.

To make the picture above again, run ``flow/klayout/picture.py
build/block/hsreg8/hsreg8.gds doc/hsreg8.png`` with the project's Python.
