The row template
================

The row template fixes where every layer of a damask-rows cell lies, so that
any two cells abut without a rule error. The generator draws every cell from
it. The numbers live in one place, the class ``Template`` in the package
``damask``. This page gives you each number and the rule it meets.

Design
------

Cells stand in rows on the site ``damask_site``, which is 0.48 x 5.04 um,
CLASS CORE, SYMMETRY Y. Every other row is flipped, so two neighbouring rows
share the rail on their common edge. VSS runs along the bottom edge of a cell
and VDD along the top edge. Every cell is a whole number of sites wide.

From the bottom edge up, a cell holds the VSS rail, the NMOS region, the gate
pads, the NWell edge, the jog track, the pSD edge, the PMOS region and the VDD
rail. These heights are the same in every cell. NWell runs from its edge to
the top of the cell over the full width. pSD runs from its own edge to the top
in the same way, apart from a hole over the well tie of the tap. A row thus
carries one continuous well and one continuous implant.

Logic cells are tapless. The tap cell ``damask_tap_1`` ties the NWell to VDD
and the substrate to VSS, and the rows hold taps often enough to meet the
latch-up rules.

ThickGateOx covers the whole cell outline. Abutted cells therefore give one
band along the row, with no gap or sliver at a cell edge. DigiBnd marks the
cell outline, so that the kit's rule variants for digital designs apply
inside it (*SG13G2 Layout Rules*, section 8.1 "DigiBnd Layer"). Inside
DigiBnd, NW.c1 and NW.d1 ask half their analog value, and NW.e1, NW.f1 and
Cnt.c are relaxed as well. The template relies on these variants.

The numbers are starting values. *Damask architecture*, section Row template,
asks for a clean DRC of every cell and of abutted pairs before they are
frozen. Once cells exist, a change of the template is an architecture change
and goes through a design review.

Template numbers
----------------

All values are in um and lie on the grid that the first row gives. Heights
count from the bottom edge of the cell and x positions from its left side.
Rules are those of *SG13G2 Layout Rules*. Where a rule holds inside DigiBnd
only, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Quantity
     - Value
     - Rule met or reason
   * - Grid
     - 0.005
     - Every template number lies on this grid.
   * - Row height
     - 5.04
     - Twelve Metal1 tracks, so horizontal tracks line up in flipped rows.
   * - Metal1 track pitch
     - 0.42
     - Routing pitch of Metal1 in the kit's technology LEF.
   * - Site width and Metal2 track pitch
     - 0.48
     - The site is one Metal2 track wide, the routing pitch of Metal2 in the
       kit's technology LEF.
   * - Metal2 track offset
     - 0.24
     - Half a site. A Metal2 track then runs over every contact column and
       every gate column.
   * - Rail width
     - 0.44
     - Metal1 rails are centred on the bottom and top edges, so each cell
       holds half of each. The width is well above M1.a, 0.16. The template
       keeps every signal strip M1.e, 0.22, away from the rails, the space
       the kit asks beside wide Metal1.
   * - Column pitch
     - 0.96
     - Two sites. Between two contact columns it holds a contact, the longer
       gate and Cnt.f, 0.11, on either side of that gate. Neighbouring gates
       stand more than Gat.b1, 0.25, apart.
   * - First contact column
     - 0.24
     - Centre of the leftmost contact column. It sets the activ margin at the
       cell side and puts the column on a Metal2 track.
   * - NMOS gate length
     - 0.45
     - Gat.a3, met exactly.
   * - PMOS gate length
     - 0.40
     - Gat.a4, met exactly.
   * - NMOS bottom edge
     - 0.40
     - Every NMOS finger starts here. The edge lies TGO.c, 0.34, or more
       inside the band edge at the bottom of the cell, which also meets
       TGO.a, 0.27.
   * - NMOS top limit
     - 1.70
     - No NMOS finger reaches higher. The limit keeps at least NW.d1 in
       DigiBnd, 0.31, from the NWell edge, pSD.j1 from the pSD edge and Cnt.e
       from the gate contacts.
   * - PMOS bottom limit
     - 2.92
     - No PMOS finger reaches lower. The limit lies NW.c1 in DigiBnd, 0.31,
       or more inside the NWell edge and exactly pSD.i1 inside the pSD edge.
   * - PMOS top edge
     - 4.64
     - Every PMOS finger ends here. The edge lies more than TGO.c and NW.c1
       below the top edge, where the band and the well end. It also leaves
       room for pSD above the well tie of the tap.
   * - NWell bottom edge
     - 2.38
     - NWell runs from here to the top edge over the full width. The edge
       meets NW.d1 towards the NMOS region and NW.c1 towards the PMOS region,
       and the well is wider than NW.a, 0.62.
   * - pSD bottom edge
     - 2.52
     - pSD runs from here to the top edge over the full width. The edge meets
       pSD.j1 towards the NMOS gates and pSD.i1 towards the PMOS gates, both
       0.40.
   * - ThickGateOx band
     - whole outline
     - TGO.a and TGO.c hold at the NMOS bottom edge and the PMOS top edge. Abutted
       bands merge, so TGO.e and TGO.f, 0.86, never see a gap at a cell edge.
   * - Gate pad centre
     - 1.98
     - Height of the poly contact and Metal1 pad of each gate net. The poly
       contact keeps Cnt.e, 0.14, from both diffusion regions.
   * - Gate pad size
     - 0.26 x 0.36
     - Holds a Via1 of V1.a, 0.19, with V1.c, 0.01, at the sides and
       V1.c1, 0.05, at the ends. The pad keeps M1.b from the strips on the
       neighbouring contact columns.
   * - Jog track centre
     - 2.47
     - Height of the one horizontal signal track of a logic cell. Its lower
       edge lies exactly M1.b, 0.18, above the gate pads, and its upper edge
       lies more than M1.b below the lowest PMOS contact strip.
   * - Wire width
     - 0.26
     - Width of the signal strips and the jog track. It holds a Via1 with
       V1.c at both sides. Strips end M1.c1, 0.05, past their outer
       contacts.
   * - Contact size
     - 0.16
     - Cnt.a, which fixes the width of a contact.
   * - Contact space
     - 0.18
     - Cnt.b, met exactly.
   * - Activ enclosure of a contact
     - 0.05
     - Cnt.c in DigiBnd, met exactly.
   * - Activ margin at the cell side
     - 0.11
     - Computed by ``Template.activ_margin`` as the first contact column
       less half a contact and the enclosure. Two abutted cells place twice
       this margin between their diffusions, which meets Act.b, 0.21.
   * - Least device width per finger
     - 0.30
     - Computed by ``minimum_width`` as the worse of the two rows. The
       contact nearest a rail must keep its strip M1.e from that rail, and
       the finger must reach Cnt.c past that contact.
   * - Tap width
     - 0.96
     - Two sites. The pSD on either side of the hole over the well tie is
       exactly pSD.a, 0.31, wide.
   * - Tie width
     - 0.28
     - Width of both ties of the tap. With pSD.d1, 0.03, on either side it
       sets the width of the pSD hole.
   * - Substrate tie height
     - 0.50
     - The tie starts at the NMOS bottom edge and holds one contact clear of
       the VSS rail.
   * - Well tie height
     - 0.70
     - The tie ends at the PMOS top edge and holds two contacts. The pSD hole
       around it is larger than pSD.l, 0.25 um².
   * - Tap pSD margin
     - 0.10
     - pSD over the substrate tie reaches this far past the tie. It keeps
       pSD.d, 0.18, from the NMOS diffusion of a neighbouring cell.
   * - Tap pitch limit
     - 40.0
     - LU.a and LU.b, 20.00 each. Halfway between two taps at this pitch, a
       diffusion is no further from a tie than these rules allow.
   * - Tap pitch
     - 37.44
     - 39 tap widths, from tap to tap in a block's inner rows. It stays
       under the tap pitch limit, and the block flow takes its tap distance
       from it.
   * - Widest cell
     - 36.48
     - The tap pitch less one tap, the room between two taps of an inner
       row. No cell may be wider.

A finger is at most as wide as its region, from the NMOS bottom edge to the
NMOS top limit, or from the PMOS bottom limit to the PMOS top edge.

Taps and the pSD band
---------------------

Logic cells carry no ties, so every row needs taps. The block flow places
``damask_tap_1`` at both ends of every row and gives OpenROAD's ``tapcell``
half the template's tap pitch as its distance, 18.72 um. ``tapcell`` then
sets the taps of a core's inner rows one pitch apart, with the rows offset by
half a pitch. It sets the taps of the top and bottom rows half a pitch apart,
rounded down to whole tap widths, 19 tap widths or 18.24 um. So the rooms
between taps are these.

.. list-table::
   :header-rows: 1

   * - Rows
     - Taps apart (um)
     - Room between two taps (um)
   * - inner rows
     - 37.44
     - 36.48
   * - top and bottom rows of a core
     - 18.24
     - 17.28

The generator refuses a cell wider than the widest cell, the room of an
inner row, so every cell fits some row. A cell wider than the room of the
top and bottom rows, such as the 36.00 um driver, must go in an inner row.
``tests/test_block.py`` reads each routed block's DEF and checks that every
cell sits inside the room between the two taps beside it. It also checks
that the routed ``hsreg8`` sets its inner row's taps one tap pitch apart and
its top and bottom rows' taps 18.24 um apart.

The tap is two sites wide and holds no devices. Its only ports are VDD and
VSS. At the centre of the tap, a substrate tie in P+ Activ starts at the NMOS
bottom edge, and a Metal1 strip joins its contact to the VSS rail. A well tie
in N+ Activ ends at the PMOS top edge, and a Metal1 strip joins its contacts
to the VDD rail. The well tie lies at least NW.e1 inside the NWell and the
substrate tie at least NW.f1 outside it, both 0.24 in DigiBnd.

The tap draws pSD in two parts.

* An island over the substrate tie, larger than the tie by the tap pSD
  margin on every side.
* The row band, from the pSD bottom edge to the top edge over the full width,
  as in a logic cell, with a rectangular hole around the well tie. The hole
  clears the tie by pSD.d1 on every side.

``Template.validate`` checks three rules of this band. The pSD on either
side of the hole meets pSD.a, so does the pSD between the hole and the top
edge, and the hole itself meets pSD.l.

The band has a hole rather than a notch open at the top edge. With a notch,
the abutment check of signoff showed pSD.a width errors where two taps meet
across the shared VDD edge, offset by half a tap.

Row ends
~~~~~~~~

A logic cell's diffusion lies only the activ margin from its side, so Act.b,
TGO.a, NW.c1 and pSD.c at a cell side hold only because the neighbour
carries the same bands. A row must therefore begin and end with a cell that
keeps its own diffusion clear of its outer side. The tap does, with its ties
0.34 from each side, so ``damask_tap_1`` is also the library's end cap
(``endcap`` in the sign-off configuration), and the block flow places it at
both ends of every row.

The driver's HVDD island
~~~~~~~~~~~~~~~~~~~~~~~~

The row height stays at 5.04. The half-swing driver needs an NWell island on
HVDD with 1.80 of PWell (NW.b1) to every VDD well. Below the row's NWell
edge there is no such room, since the NMOS region ends 0.68 under that edge.
The island therefore fits only where the driver narrows its own NWell to a
band along the top edge of at least NW.a, and keeps NW.b1 of PWell below and
beside the island. The driver is not drawn yet, so this is the plan for it
and not a result. A lower row would leave even less room.

How the generator uses the template
-----------------------------------

Devices and cell width
~~~~~~~~~~~~~~~~~~~~~~

The generator reads the schematic and the cell's recipe. The recipe lists the
gate columns from left to right, each as an NMOS and a PMOS device with the
same gate net. A device with ``ng`` fingers takes ``ng`` neighbouring
columns. A logic cell's recipe also gives the function of each output in
Liberty's syntax, for example ``Y = "!(A & B)"`` in its ``[function]``
table, which the characteriser reads. A latch gives a ``[latch]`` table in
its place, with its enable, data and output pins, its storage node and the
clock levels that open it (see the characterisation guide).

You give device sizes in the schematic, and the layout follows them. Each
finger is ``w/ng`` wide, and it must lie on the grid, be no narrower than the
least device width and fit its region. The length ``l`` must equal the
template's length for the device's kind. The generator never changes a size
to make it fit.

NMOS fingers grow up from the NMOS bottom edge and PMOS fingers grow down
from the PMOS top edge. Neighbouring fingers share the diffusion column
between them. The generator turns each finger's source and drain so that
neighbours share a net, and refuses a recipe whose order allows no such
sharing.

A logic cell is as wide as its gate columns times the column pitch, plus the
first contact column's offset at each side. Every logic cell is thus an odd
number of sites wide.

Contacts and gates
~~~~~~~~~~~~~~~~~~

Contacts fill each diffusion column at the least pitch, a contact plus the
contact space, centred in the span that the fingers leave after the
enclosure and the rail clearance. A column whose net only joins two
neighbouring fingers gets no contacts. If no contact fits where one is
needed, the cell is refused.

Each gate column is poly of the NMOS length over the NMOS finger and of the
PMOS length over the PMOS finger, joined by poly of the shorter length.
The poly runs Gat.c, 0.18, past each end of a finger.

Pins and wiring
~~~~~~~~~~~~~~~

Input pins are Metal1 pads on a poly contact at the gate pad height, in the
first column of each gate net. A gate net on several columns must hold them
side by side, and a poly bar at the pad height joins them.

Nets on diffusion, outputs among them, run in Metal1 along contact columns
and, where the table says so, along the jog track.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Net
     - Metal1 drawn
   * - VSS
     - A strip from each NMOS contact column down to the VSS rail.
   * - VDD
     - A strip from each PMOS contact column up to the VDD rail.
   * - On one column in both rows, with no gate pad
     - One strip from the NMOS contacts to the PMOS contacts.
   * - At one contact column in one row, with no gate pad
     - One strip over its contacts.
   * - On gates only, as an input
     - The gate pad alone.
   * - Any other signal net
     - Strips from its contacts and its gate pad to the jog track, and the
       jog track between them.

Only one net per cell may use the jog track. The generator refuses a cell in
which two nets need it, and a cell in which VSS reaches the PMOS row or VDD
the NMOS row.

Every signal pin must hold a Via1 with its Metal1 enclosure on one of the
cell's Metal2 tracks. The check ``check_pin_access`` refuses a cell with a
pin that holds none, and names the tracks it tried. The rails need no such
check.

Cells joined on Metal2 tracks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A recipe of kind ``tracks`` draws cells with more nets than one jog track
can join, such as the half-swing driver and the capacitor slice. Its columns
work as in a logic cell, with these additions.

* Either place of a column may be empty (``""``). A column with both places
  empty breaks the diffusion in both rows.
* The NMOS and PMOS of a column may take different gate nets. The NMOS gate
  then has its pad at the usual height and the PMOS gate a pad of its own
  0.64 um higher.
* A device longer than the template's length takes as many columns as its
  gate needs, with at least the usual clearance to each contact column.
* ``over`` lays a PMOS device over columns whose PMOS places are empty, from
  the column given.
* ``island`` lists PMOS devices for an NWell island tied to ``island_net``,
  placed after the columns with 1.80 um of PWell (NW.b1) to the row's well on
  the left and to a strip of the row's well along the cell's right side. The
  island's channels start 0.56 um above the VSS edge, so that the pSD which
  Magic grows around them clears pSD across that edge. The cell also ties
  its VDD well in its first empty column, because once a cell ties one well
  the sign-off judges every body.
* ``max_width`` refuses a cell wider than the given width.

Every gate has its own pad. Rails go straight to their edge. Every other net
that reaches two places, and every port, gets a horizontal Metal2 strap on
one of ten tracks 0.42 um apart, joined to each contact stack and pad by a
Metal1 stub and a Via1. The generator tries the tracks with the shortest
stubs first and goes back when a later net finds no free track. It refuses
the cell when no choice of tracks keeps every net clear of the others. A
strap ends at least half of M2.b from the cell's side, so that two cells
abut. Signal pins are the stubs and the strap, so a router reaches them on
Metal2.

Refused templates
~~~~~~~~~~~~~~~~~

The generator validates the template before it draws a cell.
``Template.validate`` first checks that every number is positive and on the
grid. It then checks each number against the rule it meets, collects every
failure and raises ``TemplateError`` with a message that names the rule, for
example "NWell edge is inside NW.d1 of the NMOS region". The generator then
stops with "template refused" and that message. The function ``template``
returns the template with some numbers changed and validated, so you can try
a change before you record it. The tap pitch must be a whole number of tap
widths, no more than the tap pitch limit, and wide enough to leave room
between the taps of a core's top and bottom rows. ``Template.check_width``
refuses a cell width off the site grid or wider than the widest cell, with
"cell width 36.96 um is more than the 36.48 um between two taps of a block's
inner row".

The outline step
----------------

Magic paints the cell and writes its GDS. Magic grows ThickGateOx (44/0) and
pSD (14/0) from the device types, past the side edges of the cell. Magic also
has no DigiBnd layer.

A KLayout step then finishes the GDS.

1. It checks that Magic's boundary equals the cell outline, and refuses the
   cell if it does not.
2. It adds DigiBnd (16/0) as one rectangle over the outline.
3. It clips ThickGateOx and pSD to the outline. The cell needs nothing of
   what lay outside, because the abutted neighbour carries the same bands.
4. It refuses the cell if ThickGateOx is not then one rectangle over the
   whole outline.

The GDS that this step writes becomes the cell's GDS view, and it is the
layout that signoff judges.
