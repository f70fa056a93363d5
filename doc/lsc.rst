MOLT_LSC_X1
===========

MOLT_LSC_X1 shifts a signal from the VDD domain (1.2 V) to the VDD..VDDH domain, where VDDH
is twice VDD, with Y = A. It uses thin-oxide devices only. It is the standard cascoded level
shifter of "A High Speed, Low Voltage to High Voltage Level Shifter in Standard 1.2V 0.13um
CMOS" (Fig. 2 and section II), called the reference paper below, re-sized for sg13_lv_nmos
and sg13_lv_pmos. It is the library's comparison base for MOLT_LSCI_X1 and keeps Fig. 2's
defining traits: Y is the right ladder's top node, and no inverter follows it.

The inverter I1 drives in_b from A. Each side is a ladder of Fig. 2 between VSS and VDDH. The
left ladder is the foot ML1 (gate A), the nMOS cascode ML2 and the pMOS cascode ML3, both with
their gates on VDD, and the cross-coupled pMOS ML4 (gate Y). The right ladder is MR1 (gate
in_b), MR2, MR3 and MR4 (gate nl3). Cup1 couples A onto Y and Cup2 couples in_b onto nl3, as
in Fig. 2. Both are metal couplers and appear in the extracted netlist only, not in the CDL.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - layer
   * - A
     - input
     - VDD
     - Metal1
   * - Y
     - output
     - VDD..VDDH
     - Metal1
   * - VDD
     - supply
     - 1.2 V
     - Metal1 rail at y = 3.78 um
   * - VDDH
     - supply
     - 2.4 V
     - Metal3 bar on the middle
   * - VSS
     - ground
     - 0 V
     - Metal1 rails at y = 0 and 7.56 um

The cell shares the supply window of MOLT_LSCI_X1. VDD must be on whenever VDDH is on, and
VDDH minus VDD must stay between -0.3 V and 1.32 V, also while the supplies ramp.

Devices
-------

Every device has L = 0.13 um and one finger. The table is the drive table of
``molt/topology/lsc.py``.

.. list-table::
   :header-rows: 1

   * - device
     - drain, gate, source, body
     - W (um)
   * - MN_I1, MP_I1
     - in_b, A, VSS or VDD, VSS or VDD
     - 0.60, 0.96
   * - ML1, MR1
     - nl1, A, VSS, VSS and nr1, in_b, VSS, VSS
     - 0.40
   * - ML2, MR2
     - nl2, VDD, nl1, VSS and nr2, VDD, nr1, VSS
     - 1.00
   * - ML3, MR3
     - nl2, VDD, nl3, nl3 and nr2, VDD, Y, Y
     - 0.80
   * - ML4
     - nl3, Y, VDDH, VDDH
     - 0.15
   * - MR4
     - Y, nl3, VDDH, VDDH
     - 0.30
   * - MLP, MRP
     - nl1, A, VDD, VDD and nr1, in_b, VDD, VDD
     - 0.50
   * - MLK, MRK
     - VDD, nl2, nl3, nl3 and VDD, nr2, Y, Y
     - 0.30

The last two rows are the devices that Fig. 2 lacks. Each was added because the thin-oxide
limits require it.

.. list-table::
   :header-rows: 1

   * - devices
     - reason
   * - MLP, MRP
     - Without a precharge the off ladder's foot node creeps up only to VDD - Vtn, and the off
       nMOS cascode holds VDDH - VDD + Vtn, about 1.6 V, at rest. The precharge, gated like
       the foot, holds nl1 (nr1) at VDD, so the cascode holds VDDH - VDD.
   * - MLK, MRK
     - Fig. 2's rest state leaves the on ladder's top node at VDD + |Vtp| over a middle node
       at 0 V, which puts about 1.6 V across the pMOS cascode. The clamp, gated by the middle
       node, pulls the top node to VDD, so the pMOS cascode holds VDD. Its body is on the top
       node, in the cascode's well.

The sizes are those of the schematic study in ``studies/lsc``, with ML3 and MR3 narrowed from
1.0 um to 0.8 um, because the wider cascode brought its well within 0.9 um of the cell's edge.
The study also tried a diode-connected pMOS between the cascodes of each ladder, as in the
reference paper's section IV. It lowered the gate peaks of the pMOS cascodes and clamps a
little, raised the held VDDH current from 0.041 nA to 7.0 nA, slowed every edge and needed
two more wells, so it was not drawn.

Y's low level
-------------

In Fig. 2 as the paper draws it, Y is discharged only through MR3, which turns off near
VDD + |Vtp|. This is the paper's threshold loss. In this cell MR3 still discharges Y to that
level on the falling edge, and the clamp MRK then pulls Y on to VDD. With 10 fF on Y, Y
settles at VDD within a few nanoseconds, so the settled low level is VDD and the settled
swing is VDD..VDDH. With a large load Y lingers near VDD + |Vtp| for longer, which the Liberty
tables show as a slow falling edge. The schematic study's run of Fig. 2 without the clamps
left Y at 1.31 V to 1.49 V at typ after 45 ns.

Operation
---------

When A rises, ML1 pulls nl1 and then, through ML2, nl2 to 0 V. MLK pulls nl3 down to VDD,
which turns MR4 on. MR4 charges Y to VDDH and turns ML4 off. In the right ladder, in_b falls,
MR1 turns off, MRP precharges nr1 to VDD, and MR3 charges nr2 to Y, which turns MRK off. Cup2
kicks nl3 down as in_b falls, and Cup1 kicks Y up as A rises.

When A falls, the roles swap. MR1 pulls nr1 and nr2 to 0 V, MR3 discharges Y to about
VDD + |Vtp|, and MRK pulls Y on to VDD, which turns ML4 on. ML4 charges nl3 to VDDH and turns
MR4 off.

The ladders are driven directly from A and in_b, as in Fig. 2, and nothing moves nl2 or nr2
before the foot turns on. The nMOS cascode of the ladder that turns on therefore sees about
VDDH - VDD + Vtn while nl1 falls under a middle node still at VDDH. This is why the cell does
not meet the stress limits (see Results).

Couplers
--------

Each coupler is a comb of rows on Metal2 and Metal3 at the least width and space, with a
Metal2 bus at each end. Cup2 runs along the bottom edge and Cup1 along the top edge. The
length is set from the drive table's value with a density taken from an extraction of the
first drawing, and ``signoff extract`` of the committed layout gives the values below.

.. list-table::
   :header-rows: 1

   * - coupler
     - nets
     - drive table (fF)
     - extracted (fF)
   * - Cup1
     - A, Y
     - 1.0
     - 1.10
   * - Cup2
     - in_b, nl3
     - 2.0
     - 2.13

Layout
------

The cell is 25 sites wide, 12.00 um by 7.56 um (90.72 um2), on the double-height frame of the
library's Frame reference. From the left, the input column in the kit's edge profile holds I1, ML1
and MLP below the VDD rail and MR1 and MRP above it. ML2 and MR2 follow in the PWell past the
VDD NWell. The wells at nl3 (ML3, MLK) and at Y (MR3, MRK) are drawn by the same step as the
cascode wells of MOLT_LSCI_X1, with the gates of ML2, MR2, ML3 and MR3 on one poly bar under
the VDD rail and its one contact to VDD. The VDDH island holds ML4 below the rail and MR4
above it, with their sources joined to the VDDH bar by one Metal2 column. ML4's gate runs up
to a contact beside Y's Metal2, and MR4's gate runs down to one beside nl3's.

Y's pin is MR4's drain on Metal1. Y can be reached on Metal2 from the right and from below
without crossing the cell's own Metal2.

Results
-------

The figures below are from ``signoff run signoff/molt.toml`` on the netlist that ``signoff
extract`` writes, at typ and slow and -40, 27 and 125 C unless a row names fewer. Delays and
edges follow the reference paper's definitions. A delay runs from the middle of A's swing to
VDD/2 + Voff, where the offset Voff is VDD, which is the middle of VDD..VDDH. An edge runs
between Voff + 10% of VDD and Voff + 90% of VDD, or from Vlow + 10% of VDD where Y does not
fall to the first of them. Y reaches VDD in every run, so no edge is taken from Vlow.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - measured
     - state
   * - drc, lvs, pex, lef, original, abutment
     - pass
     - pass
     - met
   * - logic at typ, slow, sf and fs
     - Y within 10% of VDD..VDDH
     - pass
     - met
   * - Y settled low, distance from VDD
     - 10 mV
     - 0.018 mV at most
     - met
   * - Y settled high, distance from VDDH
     - 10 mV
     - 0.012 mV at most
     - met
   * - threshold loss, Y's settled low level more than 10 mV from VDD
     - printed
     - no, at every corner
     -
   * - delay, rise and fall, typ, 50 ps edges, 10 fF
     - printed against 400 ps
     - 342 ps, 190 ps
     -
   * - Y edges, rise and fall, typ
     - printed against 300 ps
     - 446 ps, 339 ps
     -
   * - delay, rise and fall, slow
     - printed against 800 ps
     - 548 ps, 282 ps
     -
   * - Y edges, rise and fall, slow
     - printed against 600 ps
     - 762 ps, 458 ps
     -
   * - dV of Cup2, equation 1 against a 0.1 ps step of in_b
     - 10%
     - 3.98% at most (slow, 125 C)
     - met
   * - extracted Cup2
     - 1.8 fF to 2.2 fF
     - 2.126 fF
     - met
   * - dV of Cup1 with 10 fF and 0.3 pF on Y, typ, 27 C
     - printed
     - 0.093 V and 0.004 V
     -
   * - stress, drain-source
     - 1.50 V
     - 1.85 V to 2.06 V on ML2 or MR2
     - open
   * - stress, gate pairs
     - 1.65 V
     - 1.67 V to 1.82 V on MRK, gate-source
     - open

The delay and edge rows are stretch rows, printed against the limits of MOLT_LSCI_X1. At
typ, 27 C, equation 1 gives 0.506 V for Cup2 with Cpar = 2.93 fF, and the forced step gives
0.522 V. The extraction carries no junction between the wells at nl3 and Y and the substrate,
as for MOLT_LSCI_X1, so Cpar leaves that load out.

Every stress row of the cell is open and stands in ``signoff/pending`` with its measured
value. The nMOS cascode of the ladder that turns on holds VDDH - VDD + Vtn until its middle
node falls, because the ladders are driven straight from A and in_b, as in Fig. 2. The clamp
MRK sees more than 1.65 V across its gate while nr2 falls under a Y that is still near VDDH.
The schematic study found no sizing of this topology, with or without the diodes, that meets
either limit. MOLT_LSCI_X1 meets them with couplers that move the middle nodes before the
feet turn on, which is the difference that the comparison base shows.

Liberty
-------

The cell is characterised with the others by ``make liberty`` into ``lib/molt_typ.lib`` and
``lib/molt_slow.lib``, with Y's swing stated as VDD..VDDH. Its tables are in
the Datasheet. Signoff's liberty, logic and arcs checks pass for it at typ and slow.
