MOLT_LSCI_X1
============

MOLT_LSCI_X1 shifts a signal from the VDD domain (1.2 V) to the VDD..VDDH domain, where
VDDH is twice VDD, with Y = A. It uses thin-oxide devices only. It is the improved cascoded
shifter of "A High Speed, Low Voltage to High Voltage Level Shifter in Standard 1.2V
0.13um CMOS" (Fig. 4 and section III), called the reference paper below, re-sized for
sg13_lv_nmos and sg13_lv_pmos and extended so that every device stays within its ratings.

An input chain of four inverters runs in the VDD domain. I1 drives in_b from A, and D1, D2
and D3 follow with d1, d2 and d3. Each side has the ladder of the reference paper's Fig. 2:
a foot, an nMOS cascode ML2 (MR2) and a pMOS cascode ML3 (MR3), both cascodes with their
gates on VDD. The foot is a NAND of an early and a late stage of the chain. The left foot is
ML0 (gate d1) under ML1 (gate d3), the right foot MR0 (gate in_b) under MR1 (gate d2). A
pMOS gated by the early stage (MLP, MRP) precharges nl1 or nr1 to VDD while its ladder is
off.

A pMOS clamp MLK (MRK) runs from nl3 (nr3) to VDD with its gate on nl2 (nr2) and its body on
nl3 (nr3). It holds the top node at VDD while its ladder is on. ML3 shares the clamp's NWell,
so its body is on nl3 as well. I2, between VDD and VDDH, takes nl3 and drives nr3, which is
the top of the right ladder and the gate of ML4, as in the reference paper's Fig. 4. I2's
pMOS stands where that figure has MR4. A separate inverter I3 drives Y from nl3, so that the
output load stays off the ladders.

Six metal couplers kick the ladder nodes ahead of the feet. D2 drives CL1, CL2 and CL3 onto
nl1, nl2 and nl3, and D1 drives CR1, CR2 and CR3 onto nr1, nr2 and nr3. CL3 is the reference
paper's Cup. The couplers appear in the extracted netlist only, not in the CDL.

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

VDD must be on whenever VDDH is on, and VDDH minus VDD must stay between -0.3 V and 1.32 V,
also while the supplies ramp. Each supply must take at least 1 us, the stress rows' ramp
time, to ramp between 0 V and its level. A tracking ramp of 1 ns with A high exceeds the
drain-source and gate limits.

Devices
-------

Every device has L = 0.13 um. The table is the drive table of ``molt/topology/lsci.py``,
and the layout refuses a finger count other than the one it draws.

.. list-table::
   :header-rows: 1

   * - device
     - drain, gate, source, body
     - W (um)
     - fingers
   * - MN_I1, MP_I1
     - in_b, A, VSS or VDD, VSS or VDD
     - 1.08, 1.73
     - 2
   * - MN_D1, MP_D1
     - d1, in_b, VSS or VDD, VSS or VDD
     - 2.00, 3.20
     - 4
   * - MN_D2, MP_D2
     - d2, d1, VSS or VDD, VSS or VDD
     - 1.85, 2.96
     - 2
   * - MN_D3, MP_D3
     - d3, d2, VSS or VDD, VSS or VDD
     - 0.81, 1.28
     - 1
   * - ML0, MR0
     - nl0, d1, VSS, VSS and nr0, in_b, VSS, VSS
     - 0.81
     - 1
   * - ML1, MR1
     - nl1, d3, nl0, VSS and nr1, d2, nr0, VSS
     - 0.81
     - 1
   * - MLP, MRP
     - nl1, d1, VDD, VDD and nr1, in_b, VDD, VDD
     - 1.48
     - 1
   * - ML2, MR2
     - nl2, VDD, nl1, VSS and nr2, VDD, nr1, VSS
     - 0.60
     - 1
   * - ML3, MR3
     - nl2, VDD, nl3, nl3 and nr2, VDD, nr3, nr3
     - 0.30
     - 1
   * - MLK
     - VDD, nl2, nl3, nl3
     - 0.24
     - 1
   * - MRK
     - VDD, nr2, nr3, nr3
     - 0.40
     - 1
   * - ML4
     - nl3, nr3, VDDH, VDDH
     - 0.33
     - 1
   * - MN_I2
     - nr3, nl3, VDD, isolated PWell at VDD
     - 0.15
     - 1
   * - MP_I2
     - nr3, nl3, VDDH, VDDH
     - 0.59
     - 1
   * - MN_I3
     - Y, nl3, VDD, isolated PWell at VDD
     - 0.99
     - 1
   * - MP_I3
     - Y, nl3, VDDH, VDDH
     - 1.97
     - 1

These are the sizes of the study's ``shared`` candidate before its last search, with D3
widened from 0.60/0.95 um, which kept MN_D3 within its drain-source limit at the fast
supplies. The study's last search moved the input chain, the feet and the cascodes to other
sizes, which this layout cannot take without a new floor plan of its input rows.

The cell has four NWell nets. The row well at VDD holds the pMOS of the input chain, MLP and
MRP. The well at nl3 holds ML3 and MLK, and the well at nr3 holds MR3 and MRK. The VDDH
island holds ML4, MP_I2 and MP_I3 and, on drawn nBuLay with an NWell ring, the isolated
PWell at VDD with MN_I2 and MN_I3.

Couplers
--------

Each coupler is a set of interdigitated fingers on Metal1, Metal2 and Metal3 at each layer's
least width and space, laid in rows around the metal that the devices need. The finger
lengths are those of ``molt/topology/lsci_sizing.toml``, from one run of the sizing below on
the first-guess layout. The extracted values are from ``.venv/bin/python -m molt.char.cup
--check``.

.. list-table::
   :header-rows: 1

   * - coupler
     - nets
     - target (fF)
     - extracted (fF)
   * - CL1
     - d2, nl1
     - 1.5
     - 1.42
   * - CL2
     - d2, nl2
     - 29.5
     - 29.29
   * - CL3 (Cup)
     - d2, nl3
     - 40.0
     - 38.31
   * - CR1
     - d1, nr1
     - 2.7
     - 2.11
   * - CR2
     - d1, nr2
     - 16.2
     - 15.93
   * - CR3
     - d1, nr3
     - 29.6
     - 31.16

The targets are the drive table's. ``.venv/bin/python -m molt.char.cup`` extracts the cell,
scales each coupler's finger length to its target, and sizes CL3 to the larger of its target
and the dV requirement below. It writes the lengths into ``molt/topology/lsci_sizing.toml``,
which is committed with its generator, and ``--check`` compares a fresh extraction with the
targets.

dV is the reference paper's equation 1, written as VDD x Cup / (Cup + Cpar). Cup is the
extracted d2-nl3 coupling plus the part of d2's couplings onto nl1 and nl2 that reaches nl3
through the ladder, and Cpar is the rest of nl3's capacitance to nets that hold still. The
nodes nl1, nl2, nr1, nr2 and nr3 keep their charge during a 0.1 ps step and are reduced
together. The dV step must exceed the distance from either rest of nl3 to I2's threshold.

Normal operation
----------------

.. list-table::
   :header-rows: 1

   * - A
     - in_b, d1, d2, d3
     - nl1, nl2, nl3
     - nr1, nr2, nr3
     - Y
   * - low
     - VDD, 0, VDD, 0
     - VDD, VDDH, VDDH
     - 0, 0, VDD
     - VDD
   * - high
     - 0, VDD, 0, VDD
     - 0, 0, VDD
     - VDD, VDDH, VDDH
     - VDDH

When A rises, in_b falls, turns the right foot off and lets MRP precharge nr1. d1 rises and
kicks the right ladder up. d2 falls and kicks nl1, nl2 and nl3 down, so that nl3 passes I2's
threshold before the left foot turns on. MP_I2 then pulls nr3 to VDDH and turns ML4 off. d3
turns the left foot on, nl1 and nl2 fall to 0 V, MLK holds nl3 at VDD and I3 drives Y to
VDDH. On the right, MR3 charges nr2 from nr3 up to VDDH, which turns MRK off.

When A falls, d1 falls first. It turns the left foot off, lets MLP precharge nl1 and kicks
the right ladder down ahead of its foot. d2 rises, kicks the left ladder up and turns the
right foot on. MRK pulls nr3 to VDD, ML4 pulls nl3 to VDDH and I3 drives Y to VDD.

No device fights a keeper, so the latch has one stable state for each level of A and the
held-state current is leakage only.

Special cases
-------------

Without the couplers the ladders still switch, more slowly, because each clamp's gate falls
to 0 V and the clamp wins against ML4 or MP_I2. The coupler-removed rows judge only the
settled levels. Stress is not judged there, because the kicks are the cascodes' protection
and a lost coupler is a fault of its own.

During a tracking power-up the cell settles to Y = A. A ramp in which VDDH runs ahead of VDD
by up to 1.32 V is run as a stress row of its own, because the cascode gates sit at VDD and
share no voltage while VDD is low.

Layout
------

The cell is 65 sites (31.20 um) wide and 7.56 um high, 235.87 um2. The drawing steps are in
``molt/layout/ladder.py``, so that other drives and the plain cascoded cell can reuse them.
The input chain and the feet sit at the left in the kit's edge profile, the left ladder's
VDD-side devices below the VDD rail and the right ladder's above it. The nl3 well and the
nr3 well share one column, one below and one above the rail, and one poly bar carries VDD to
the gates of ML2, MR2, ML3 and MR3 through a single contact. The VDDH island with its
isolated PWell follows. The coupler rows run from the drivers' Metal2 at x = 3.3 um to the
right edge, over the devices where no other metal lies. Metal3 stays out of the VDDIO bars'
keep-out band, so the coupler rows next to the middle use Metal1 and Metal2 only.

Results
-------

The figures are from ``signoff run signoff/molt.toml`` on the extracted netlist, at typ and
slow (and at sf and fs with the slow supplies where the row says so), each at -40, 27 and
125 C.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - state
   * - delay A to Y, rising and falling, 50 ps edges, 10 fF, typ
     - 400 ps
     - 239, 275 ps
     - 125 C, -40 C
     - met
   * - Y edges, rising and falling, typ
     - 300 ps
     - 94, 146 ps
     - 125 C, -40 C
     - met
   * - delay A to Y, rising and falling, slow
     - 800 ps
     - 397, 493 ps
     - -40 C
     - met
   * - Y edges, rising and falling, slow
     - 600 ps
     - 167, 334 ps
     - -40 C
     - met
   * - nl2, nl3, nr2, nr3 held, distance from their rails
     - 50 mV
     - 0.028 mV
     - sf, 125 C
     - met
   * - VDDH current held, typ, 25 C
     - 1 nA
     - 0.145 nA
     -
     - met
   * - power held, typ, 25 C
     - 1 nW
     - 0.826 nW
     -
     - met
   * - Y after a tracking power-up, A low and high
     - 10 mV
     - 0.010 mV
     - sf, 125 C
     - met
   * - couplers removed, 2.5 ns edges, margin to the threshold
     - 0.05 V
     - 0.473 V
     - sf, 125 C
     - met
   * - dV formula against a 0.1 ps step
     - 10%
     - 2.05%
     - slow, -40 C
     - met
   * - dV margin with d2's own edge, A rising and falling
     - 0 V
     - 0.243, 0.156 V
     - slow, -40 C and 125 C
     - met
   * - stress, toggles at 500 MHz, 1 GHz and 20 MHz, drain-source
     - 1.50 V
     - margin 0.138 V
     - typ, -40 C
     - met
   * - stress at VDDH - VDD = 1.32 V, drain-source
     - 1.50 V
     - margin 0.073 V
     - slow, -40 C
     - met
   * - stress at VDD 1.32 V and VDDH 2.64 V, drain-source
     - 1.50 V
     - margin 0.014 V
     - typ, -40 C
     - met
   * - stress through tracking ramps of 1 us, drain-source
     - 1.50 V
     - margin 0.138 V
     - typ, -40 C
     - met
   * - stress held at both window edges, drain-source
     - 1.50 V
     - margin 0.180 V
     - typ, -40 C
     - met
   * - stress, power-up with VDDH 1.32 V ahead of VDD, drain-source
     - 1.50 V
     - margin -0.387 V, MR2
     - slow, -40 C
     - open
   * - stress, pulses of 70 to 200 ps on A, drain-source
     - 1.50 V
     - margin -0.011 V, MP_I2
     - slow, -40 C, window's upper edge
     - open
   * - area
     - 150 um2
     - 235.87 um2
     -
     - open

The row at VDD 1.32 V and VDDH 2.64 V is run on the typical process only. On the slow
process at -40 C, MN_D3 exceeds the drain-source limit at these supplies.

Every gate row is met. signoff's logic check passes at typ, slow, sf and fs. On the same
bench the first drawn cell took 150 and 755 ps with a 3,810 ps falling edge of Y.

Open rows
---------

Every open row stands in ``signoff/pending`` with its measured value.

When VDDH runs ahead of VDD in a power-up, the cascode gates sit at a VDD that is still low,
and the nMOS cascode of the ladder that is on holds most of VDDH. MR2 reaches 1.89 V. The
plan's window asks for VDD on whenever VDDH is on, which such a ramp meets only in part, so
the row stands as a stress row of its own.

A pulse on A shorter than the chain's delay kicks nr3 up through CR3 and then down below VDD
as d1 falls back, before MRK can hold it. At the window's upper edge MP_I2 then sees up to
1.51 V.

The area is set by the couplers. CL3 needs 40 fF for the stress rows, and its row sets the
cell's length.

Magic's extraction carries no junction between the NWells at nl3 and nr3 and the substrate.
The study estimates it at about 6 fF each at 1.2 V, the largest part of Cpar on nl3 in the
schematic. Every figure above from the extracted netlist therefore leaves that load out, the
dV formula and the 0.1 ps step alike. The study's runs with the wells doubled met every
stress row, which bounds the effect on the schematic but not on the extraction.

One sizing run brought five couplers within 6% of their targets. CR1 stays at 2.11 fF
against 2.7 fF, because its row is cut by other metal and a longer finger adds nothing, and
``--check`` reports it outside its 10%. A second run refused to size, because CL3 fell from
39.82 fF to 38.31 fF while its fingers grew, as the rows of the other couplers moved. The
dV rows need about 16 fF of CL3 at the slow corner, so CL3 is set by its 40 fF target.

Raised-supply faults
--------------------

Two companion rows toggle at 500 MHz and 1 GHz with one supply raised above the corner's
value. The faults raise it by another 10 mV. The crossings were found with
``.venv/bin/python -m molt.char.stress MOLT_LSCI_X1 toggle_500m toggle_1g --offset`` on the
extracted netlist of the first-guess couplers at typ and slow, -40, 27 and 125 C. The
margins below are from ``signoff run signoff/molt.toml`` on the sized couplers, where the
fault runs still put MLK and MN_D3 alone past the limit.

.. list-table::
   :header-rows: 1

   * - supply raised
     - companion
     - worst margin
     - fault
     - worst margin
     - devices past the limit
   * - VDDH
     - 211.9 mV
     - +0.0091 V, typ, -40 C
     - 221.9 mV
     - -0.0006 V
     - MLK alone
   * - VDD
     - 122.9 mV
     - +0.0051 V, typ, -40 C
     - 132.9 mV
     - -0.0058 V
     - MN_D3 alone

Design study
------------

The topology was chosen by the schematic study in ``studies/lsci``, which reruns with
``.venv/bin/python studies/lsci/run.py`` and describes each candidate with its figures. Two
candidates were compared. Both keep the ladders, feet, clamps, I2 and I3 above and differ
in the body of ML3 and MR3. In ``shared`` ML3 sits in the clamp's well at nl3, and in
``island`` it sits in the VDDH island with its body on VDDH. Both met every electrical row
with lumped wiring and with it doubled. ``shared`` was chosen for its larger margins (gate
pairs 1.450 V against 1.523 V, held power 0.849 nW against 0.935 nW) at about 4 um2 more.
Moving ML3 into the island saves no well, because the clamp keeps its body on its source.

Designs tried
-------------

.. list-table::
   :header-rows: 1

   * - design
     - area
     - result
   * - first drawn cell: weak cross-coupled keepers, weak nMOS clamps, Cup from in_b and
       capacitors across the cascodes (170 fF)
     - 319.33 um2
     - a 3.8 ns falling edge of Y, a second stable state at ss, -40 C, and seven stress
       rows open
   * - this cell: clamps on the ladders' middle nodes, I2 feedback and six couplers from
       the input chain (120 fF)
     - 235.87 um2
     - every row met but the VDDH-first power-up, the short pulses and the area
   * - ``island`` of the study, schematic only: ML3 and MR3 in the VDDH island (108.5 fF)
     - 112.7 um2 estimated
     - every row of the study met at the time, not run with the VDDH-first power-up or the
       pulses
   * - ``third`` of the study, schematic only: this cell with an nMOS MN_I4 from nl3 to VDD
       gated by nr3, and five couplers at 0.7 times (94.3 fF)
     - 99.2 um2 estimated
     - the VDDH-first power-up still at 1.914 V (MR2), stress with the wiring doubled at
       1.692 V (MR3), and Y's slow fall edge at 619 ps, so it was not drawn

The estimated areas are the study's, at the density of the first cell's capacitors. The study
estimated this cell at 117.0 um2 on the same basis, and it was drawn at 235.87 um2, because
the wells at nl3 and nr3, the VDDH island's margins and the wiring between them take room
that the estimate does not count.

The VDDH-first power-up is not met by any design tried. The study traces it to the latch,
which settles while VDD is still 0 V and holds the wrong state for one level of A until the
foot turns on. MR2, with its gate at the low VDD, can flip it only by taking nearly all of
VDDH. A fix needs the feet held off and the precharges on until VDD is near 0.95 V, which
takes a detector of VDD's level without static current, or a bias for the nMOS cascode gates
above VDD while VDD is low. Neither has been designed.
