MOLT_LSCI_X1
============

MOLT_LSCI_X1 shifts a signal from the VDD domain (1.2 V) to the VDD..VDDH domain, where
VDDH is twice VDD, with Y = A. It uses thin-oxide devices only. It is the improved cascoded
shifter of "A High Speed, Low Voltage to High Voltage Level Shifter in Standard 1.2V
0.13um CMOS" (Fig. 4 and section III), re-sized for sg13_lv_nmos and sg13_lv_pmos. That
paper is called the reference paper below.

An inverter I1 on VDD makes in_b, the complement of A. Each side has a ladder of the paper's
Fig. 2: an input nMOS (ML1, MR1), an nMOS cascode with its gate at VDD (ML2, MR2) and a pMOS
cascode with its gate at VDD (ML3, MR3). The top nodes nl3 and nr3 swing between VDD and
VDDH and form a latch: weak cross-coupled pMOS keepers ML4 and MR4 to VDDH and weak nMOS
clamps MLC and MRC to VDD. The inverter I2 between VDD and VDDH drives Y from nl3.

Cup couples in_b to nl3, so that every edge of A kicks nl3 past I2's threshold before the
ladder has finished. A pMOS (MLP, MRP) precharges the foot of each nMOS cascode to VDD while
its ladder is off, and metal capacitors across each cascode share the fast part of every
edge between its two terminals. Cup and the capacitors across the cascodes are drawn in
metal and appear only in the extracted netlist, not in the CDL.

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
     - Metal1 and Metal2
   * - VDD
     - supply
     - 1.2 V
     - Metal1 rail at y = 3.78 um
   * - VDDH
     - supply
     - 2.4 V
     - Metal3 bar on the middle, Metal1 and Metal2 in the cell
   * - VSS
     - ground
     - 0 V
     - Metal1 rails at y = 0 and 7.56 um

VDD must be on whenever VDDH is on, and VDDH minus VDD must stay between -0.3 V and 1.32 V,
also while the supplies ramp.

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - fingers
     - body
   * - MN_I1, MP_I1
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.90, 1.00
     - 0.13
     - 1
     - VSS, VDD
   * - ML1, MR1
     - sg13_lv_nmos
     - 0.90
     - 0.13
     - 1
     - VSS
   * - MLP, MRP
     - sg13_lv_pmos
     - 1.00
     - 0.13
     - 1
     - VDD
   * - ML2, MR2
     - sg13_lv_nmos
     - 2.00
     - 0.13
     - 1
     - VSS
   * - ML3, MR3
     - sg13_lv_pmos
     - 2.00
     - 0.13
     - 1
     - VDDH
   * - ML4, MR4
     - sg13_lv_pmos
     - 0.30
     - 1.00
     - 1
     - VDDH
   * - MLC, MRC
     - sg13_lv_nmos
     - 0.15
     - 2.00
     - 1
     - isolated PWell at VDD
   * - MN_I2
     - sg13_lv_nmos
     - 0.50
     - 0.13
     - 2
     - isolated PWell at VDD
   * - MP_I2
     - sg13_lv_pmos
     - 2.00
     - 0.13
     - 1
     - VDDH

The sources of MLC, MRC and MN_I2 sit at VDD, so these three devices share an isolated
PWell tied to VDD.

Capacitors
----------

The capacitors are interdigitated Metal1 and Metal2 fingers in two chains, one in each half
row, beyond the VDDH island. Their finger lengths are written by ``.venv/bin/python -m
molt.char.cup`` into ``molt/topology/lsci_sizing.toml``, which is committed with its
generator. The values below are from the last extraction in that file's record.

.. list-table::
   :header-rows: 1

   * - capacitor
     - nets
     - target (fF)
     - extracted (fF)
   * - Cup, two halves
     - in_b, nl3
     - 50.58
     - 51.58
   * - across ML2, MR2
     - nl1, nl2 and nr1, nr2
     - 40.00
     - 39.94, 39.89
   * - across ML3, MR3
     - nl2, nl3 and nr2, nr3
     - 20.00
     - 19.92, 19.99

Cup is sized from the reference paper's equation 1, dV = VDD x Cup / (Cup + Cpar), so that
nl3's step exceeds the distance from either rest of nl3 to I2's threshold by 0.1 V at the
typical corner (25 C) and at the slow corner (125 C). Cpar is nl3's capacitance to the held
nets, the op-point capacitance of the device terminals on nl3, and the share of the ladder
nodes nl1, nl2, nr1, nr2 and nr3. No device moves charge during a 0.1 ps step, so those
nodes keep their charge, and the sizing reduces them together through their own
capacitance. The sizing runs extract, simulate and rescale the lengths. The committed
lengths came from two such runs after the capacitors across the cascodes were raised to
40 fF and 20 fF, and ``.venv/bin/python -m molt.char.cup --check`` puts every capacitor within 0.5%
of its target.

Layout
------

The cell is 88 sites (42.24 um) wide and 7.56 um high, 319.33 um2. The VDDH island holds
ML3, MR3, ML4, MR4 and MP_I2, with its ntaps bridged to the VDDH sources, and keeps the
margins of the frame. Inside the island the isolated PWell sits on drawn nBuLay with an
NWell ring. The pMOS diffusion stays off that ring. MRC is placed so that its drain column
falls on MLC's long gate, which carries nr3 to it. The capacitor chains take 25 um of the
width.

Normal operation
----------------

.. list-table::
   :header-rows: 1

   * - A
     - in_b
     - nl1, nl2, nl3
     - nr1, nr2, nr3
     - Y
   * - low
     - VDD
     - VDD, VDDH, VDDH
     - 0, 0, VDD
     - VDD
   * - high
     - 0
     - 0, 0, VDD
     - VDD, VDDH, VDDH
     - VDDH

When A rises, ML1 pulls nl1 and, through ML2, nl2 to 0 V. ML3 pulls nl3 down until its gate
at VDD stops it at VDD plus the pMOS threshold, while in_b falls and Cup kicks nl3 further
down. I2 switches, MR4 lifts nr3 to VDDH, and MLC pulls nl3 to VDD. The falling edge of A is
the mirror image through the right ladder, with Cup kicking nl3 up.

Results
-------

The figures are from ``signoff run signoff/molt.toml`` on the extracted netlist. The
stress and dV rows run at the corners typ and slow, the switching and static rows also at
the kit's sf and fs corners with the slow supplies, each at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - state
   * - Y settled low, distance from VDD
     - at most 10 mV
     - 0.012 mV
     - sf, 125 C
     - met
   * - Y settled high, distance from VDDH
     - at most 10 mV
     - 0.005 mV
     - fs, 125 C
     - met
   * - switching without Cup, 2.5 ns edges, margin to I2's threshold
     - at least 0.05 V
     - 0.476 V
     - sf, 125 C
     - met
   * - dV formula against a 0.1 ps step
     - at most 10%
     - 6.2%
     - slow, -40 C
     - met
   * - dV margin with I1's own edge, A rising
     - at least 0 V
     - 0.231 V
     - slow, -40 C
     - met
   * - dV margin with I1's own edge, A falling
     - at least 0 V
     - 0.054 V
     - typ, 125 C
     - met
   * - stress, 500 MHz to 20 MHz toggles, drain-source
     - 1.50 V
     - 1.523 V, MR2
     - typ, -40 C, 2.5 ns edges
     - open
   * - stress, same toggles, gate pairs
     - 1.65 V
     - 1.490 V
     - typ, 125 C
     - met
   * - stress at VDDH - VDD = 1.32 V, drain-source
     - 1.50 V
     - 1.582 V, ML4
     - typ, 125 C
     - open
   * - stress at VDD 1.32 V, VDDH 2.64 V, drain-source
     - 1.50 V
     - 1.666 V, ML4
     - typ, 125 C
     - open
   * - stress through power-up and power-down, drain-source
     - 1.50 V
     - 1.827 V, ML4
     - slow, -40 C
     - open
   * - stress held at both window edges, drain-source
     - 1.50 V
     - 1.695 V, MR3
     - slow, -40 C
     - open

The toggle rows cover 500 MHz and 1 GHz with 20 ps edges into 1 fF, 10 fF and 0.3 pF, and
20 MHz with 2.5 ns edges into 10 fF. At 500 MHz and 1 GHz every corner meets the limits.
The delay from A to Y with 2.5 ns input edges into 10 fF is 0.53 to 1.08 ns for a rising
edge and 1.29 to 5.76 ns for a falling edge, the longest at sf, 125 C.

Open rows
---------

Every open row stands in ``signoff/pending`` with its measured value.

The falling edge of Y is slow because nl3 climbs from the top of Cup's kick to VDDH only
through the weak keeper ML4, which charges Cup, the capacitor across ML3 and I2's gate. At
sf, 125 C, Y is still at 1.65 V 5.4 ns after A falls, which fails signoff's logic check.

At the slow corner and -40 C, VDD plus the pMOS threshold lies above VDDH minus it, so the
ladder leaves nr3 at about 1.67 V, where MR4's partner ML4 cannot turn on. The latch then
also has a stable state with A low and Y high. A tracking power-up with A low may land in
that state, and it holds 1.83 V across ML4 and 1.69 V across MR3 until A's first edge. The
toggle runs start from the state that a falling A leaves (a ``.nodeset`` in the stress
bench). Without it the operating point landed in either state depending on a few
millivolts of supply, and the toggle margins jumped by 0.3 V between neighbouring supply
values.

At the window's upper edge and at the fast supplies, the rest state already puts 1.32 V
across ML4 or MR4, and nl3 or nr3 undershoots VDD on each edge, which the weak clamps do not
catch.

Raised-supply faults
--------------------

Two companion rows toggle at 500 MHz and 1 GHz with one supply raised above the corner's
value. The faults raise it by another 10 mV.

.. list-table::
   :header-rows: 1

   * - supply raised
     - companion row
     - worst margin
     - fault
     - worst margin
     - devices past the limit
   * - VDDH
     - 10 mV
     - +0.0041 V, typ, 125 C
     - 20 mV
     - -0.0037 V
     - ML4 alone
   * - VDD
     - 185 mV
     - +0.0059 V, typ, -40 C
     - 195 mV
     - -0.0037 V
     - MR1 alone

The crossings, found with ``python -m molt.char.stress --offset`` on the extracted netlist
at all six corners, lie at VDDH + 15 mV (ML4, typ, 125 C) and VDD + 191 mV (MR1, typ,
-40 C). Raising VDD isolates MR1, not the devices of I1.

Design study
------------

The candidates were first compared on the schematic with ngspice 45 at tt, 27 C, toggling
at 500 MHz and 1 GHz with 20 ps edges into 10 fF, and the figure is the worst
drain-source peak of the cascodes. These study decks are not committed.

.. list-table::
   :header-rows: 1

   * - candidate
     - worst drain-source peak
   * - bare Fig. 4 ladder, 2 um cascodes, 0.3/1.0 keepers, Cup 15 fF
     - 2.03 V
   * - latch core with precharge and a foot diode
     - 1.65 V, but the ladder switched too slowly
   * - latch core with precharge, no foot diode
     - 1.98 V
   * - the paper's MDn between the cascodes (Fig. 6, section IV), body at source
     - 1.67 V with the foot diode, 1.91 V without
   * - the paper's MDp between the cascodes (Fig. 6, section IV)
     - 1.68 V
   * - bare Fig. 4 with MDn
     - 1.90 V
   * - capacitor from nl1 to nl2 only
     - 1.82 V
   * - ML2's gate bootstrapped from nl1
     - 2.01 to 2.06 V, and 1.90 to 2.09 V gate-bulk on ML2
   * - capacitors across both cascodes, 5 and 5 fF
     - 1.72 V
   * - the same, 10 and 10 fF
     - 1.60 V
   * - the same, 20 and 20 fF
     - 1.50 V
   * - the same, 30 and 10 fF
     - 1.40 V

MDn and MDp drop their threshold only while current flows. At rest the node between them
drifts to the cascode's level, so the first edge sees the full step. The capacitors across
the cascodes won because they act at the edge itself, cost no headroom at rest and draw no
static current.

The first layout had 10 fF across each cascode. On its extracted netlist MR2 reached
1.72 V at typ, -40 C with 2.5 ns input edges, because nr1 fell about 0.15 ns before nr2
could follow. The extracted netlist was then run with its capacitors scaled, its clamps
and keepers resized, and with the body of ML3 and MR3 tied to their sources, at typ and
slow and -40 to 125 C. Raising the capacitor across the nMOS cascodes to 40 fF and across
the pMOS cascodes to 20 fF moved the worst 500 MHz and 1 GHz toggle to +0.012 V. Stronger
clamps (0.3/1.0 or 1.0/0.3) cut the undershoot at the window edge by up to 0.06 V, but with
0.3/1.0 Y took 6.4 ns to come within 10% of VDD at slow, 125 C after A fell. Keepers of
0.5/0.5 brought that time at sf, 125 C down to 2.3 ns, but after a power-up the latch lost
the state of A in the toggles that followed, with 1.77 to 1.83 V across MR3 or ML4 at typ
and slow, -40 and 27 C. The body tie did not remove the second
latch state at slow, -40 C and cost 0.08 V at typ, 125 C. None of these was kept.
