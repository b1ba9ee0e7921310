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
   * - ``damask_fill_1``, ``damask_fill_2``, ``damask_fill_4``
     - row fill
     - none but the rails
     - none
     - 0.48, 0.96 and 1.92 x 5.04

A fill cell holds the rails and the row's well, implant and thick-oxide
bands and nothing else. Fill every gap in a row with them. A gap would end
the bands 0.11 um from a neighbouring cell's diffusion, which the kit's DRC
refuses.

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
