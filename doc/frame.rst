Frame
=====

Every MOLT cell spans two of the kit's rows. It is placed on the site ``DoubleSite`` of
``lef/molt_site.lef``, 0.48 um wide and 7.56 um tall, with ``CLASS CORE`` and ``SYMMETRY Y``.
The frame code in ``molt/layout/frame.py`` derives every number below from the rule table,
which holds the kit's rules and the measured profile of the kit's own cells. The values are
those of the committed rule table and are held to the code by ``tests/test_frame_doc.py``.

Rails and supply tracks
-----------------------

VSS runs on Metal1 at y = 0 and y = 7.56 um and VDD at y = 3.78 um, each as wide as the
kit's rails. The high supplies run on Metal3 across the full cell width. VDDH is one bar
centred on the cell's middle. VDDIO is a pair of bars mirrored about the middle, each clear
of the VDDH track by the wide-metal space. A cell placed upside down (MX) therefore keeps
every supply at the same height. A cell without a supply leaves its Metal3 track free, so
that cells of the other supply abut without touching it.

.. list-table::
   :header-rows: 1

   * - quantity
     - value (um)
     - derived from
   * - rail width
     - 0.44
     - the kit's rail width
   * - VDDH bar, y range
     - 3.56 to 4.00
     - rail width, centred on the middle
   * - VDDIO bars, y range
     - 2.88 to 3.32 and 4.24 to 4.68
     - rail width, Mn.e from the VDDH track

Cell widths
-----------

.. list-table::
   :header-rows: 1

   * - cell
     - width (sites)
     - width (um)
   * - MOLT_LSHV_X1
     - 20
     - 9.60
   * - MOLT_TAPH
     - 14
     - 6.72
   * - MOLT_LSCI_X1
     - 65
     - 31.20
   * - MOLT_LSC_X1
     - 25
     - 12.00

High NWell
----------

The VDDH or VDDIO NWell is an island inside the cell. Its margins are the worst case over
every neighbour that a placer may put beside, above or below the cell. At the sides this
is a kit cell, whose NWell reaches up to 0.30 um past its boundary (sg13g2_slgcp_1 and
sg13g2_dlhq_1 reach that far). Above and below it is another MOLT island of the other
supply, which keeps the same margin on its side.

.. list-table::
   :header-rows: 1

   * - edge
     - least distance (um)
     - derived from
   * - left and right cell edge
     - 2.10
     - NW.b1 plus the kit's NWell reach
   * - bottom and top cell edge
     - 0.90
     - half of NW.b1
   * - toward the cell's own VDD NWell
     - 1.80
     - NW.b1

The kit's deck generates nBuLay 1.0 um inside every NWell wider than about 3 um
(``NW_NBL``). A generated nBuLay in an island is then 2.80 um from a kit NWell at the side
and 3.80 um from another island across the top or bottom edge, which meets NBL.c and NBL.d.

Drawn nBuLay
------------

The isolated PWell of the improved shifters is made with drawn nBuLay and an NWell ring.
Its margins follow NBL.c and NBL.d in the same way.

.. list-table::
   :header-rows: 1

   * - edge
     - least distance (um)
     - derived from
   * - left and right cell edge
     - 2.50
     - NBL.d plus the kit's NWell reach
   * - bottom and top cell edge
     - 1.60
     - half of NBL.c
   * - toward the cell's own VDD NWell
     - 2.20
     - NBL.d
   * - N+ Activ of another net
     - 1.00
     - NBL.e
   * - P+ substrate tie
     - 0.50
     - NBL.f

The plan gave 2.04 um and 2.44 um for the two side margins, from a kit NWell reach of
0.24 um. The kit's cells reach 0.30 um, so the generated margins are 0.06 um larger.

Edge profile of the thin-oxide column
-------------------------------------

A cell's thin-oxide devices sit in a column at its left edge, drawn in the profile that the
kit's own cells show at their side edges, so that any kit cell abuts it. The VDD NWell
starts at the highest NWell bottom of the kit's cells and overhangs the edge by the least
overhang among them. The pMOS implant runs across the edge as the kit's bands do.

.. list-table::
   :header-rows: 1

   * - shape
     - value (um)
   * - VDD NWell bottom
     - 1.75
   * - VDD NWell overhang past the side edge
     - 0.24
   * - pMOS implant band, y range
     - 1.76 to 3.60
   * - pMOS implant overhang past the side edge
     - 0.065

Pins
----

Signal pins are on Metal1. A signal net that the cell also wires on Metal2 carries that
Metal2 in its pin, so that the router may reach it on either layer. The exact shapes are
those of the committed LEF abstracts.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - layers
     - Metal1 shape
   * - MOLT_LSHV_X1
     - A
     - Metal1, Metal2
     - a pad beside the gate of the input inverter, in the band between its two devices
   * - MOLT_LSHV_X1
     - Y
     - Metal1, Metal2
     - drain strip of MN_OUT
   * - MOLT_TAPH
     - VDDH, VDDIO
     - Metal2, Metal3
     - Metal2 straps over the height, stopping the wide-metal space past half a rail short
       of the top and bottom edges, so that a via stack on the VSS rail cannot meet them
   * - MOLT_LSCI_X1
     - A
     - Metal1
     - a pad between the nMOS and pMOS rows of the lower half, on the strap that joins the
       gates of MN_I1 and MP_I1
   * - MOLT_LSCI_X1
     - Y
     - Metal1
     - drain strips of MN_I3 and MP_I3, each under a Metal2 column free of other nets from
       the bottom edge to the top
   * - MOLT_LSC_X1
     - A
     - Metal1, Metal2, Metal3
     - a pad between the nMOS and pMOS rows of the lower half, on the strap that joins the
       gates of MN_I1 and ML1; its Metal2 and Metal3 run on to Cup1 along the top edge
   * - MOLT_LSC_X1
     - Y
     - Metal1, Metal2, Metal3
     - drain strip of MR4 above the VDD rail, free of the cell's Metal2 to the right and
       below; its Metal2 and Metal3 join the Y well and Cup1
