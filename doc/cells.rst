Cell datasheet
==============

Every cell is one row of the damask template tall (5.04 um) and a whole
number of 0.48 um sites wide. Every device is a thick-oxide
``sg13_hv_nmos`` (l = 0.45 um) or ``sg13_hv_pmos`` (l = 0.40 um). Logic
cells carry no well or substrate tie, so you place ``damask_tap_1`` in every
row at most 40 um apart.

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
   * - ``damask_nand2_1``
     - Y = !(A & B)
     - A in, B in, Y out
     - two NMOS in series of 1.20, two PMOS in parallel of 1.60
     - 2.40 x 5.04
   * - ``damask_tap_1``
     - NWell tie to VDD, substrate tie to VSS
     - none but the rails
     - none
     - 0.96 x 5.04

Every cell also has VDD and VSS, Metal1 rails 0.44 um wide on its top and
bottom edges. Signal pins are Metal1, and each holds a Via1 on a Metal2
track.

Area and wiring
---------------

The figures below are those of the whole ``signoff run
signoff/central.toml``. Wiring is the capacitance that Magic extracts from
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
   * - ``damask_nand2_1``
     - 12.10
     - 2.12
     - ``sg13g2_nand2_1``
     - 7.26
   * - ``damask_tap_1``
     - 4.84
     - 0.28
     - none, the kit's cells carry their ties
     -

Timing, power and leakage
-------------------------

The cells are not characterised yet. Their Liberty and the comparison of
delay and power with the kit's cells come with the characteriser.
