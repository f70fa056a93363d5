MOLT_LSHV_X1
============

MOLT_LSHV_X1 shifts a signal from the VDD domain (1.2 V) to the VDDIO domain (3.3 V), with
Y = A. It is the conventional thick-oxide up-shifter. A thin-oxide inverter on VDD makes the
complement of A. Two thick-oxide nMOS pull-downs, one driven by A and one by its
complement, flip a cross-coupled thick-oxide pMOS latch on VDDIO, and a thick-oxide inverter
on VDDIO drives Y from the latch.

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
     - Metal1 and Metal2
   * - Y
     - output
     - VDDIO
     - Metal1 and Metal2
   * - VDD
     - supply
     - 1.2 V
     - Metal1 rail at y = 3.78 um
   * - VDDIO
     - supply
     - 3.3 V
     - two Metal3 bars
   * - VSS
     - ground
     - 0 V
     - Metal1 rails at y = 0 and 7.56 um

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - fingers
   * - MN_IN, MP_IN
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74, 1.12
     - 0.13
     - 1
   * - MN_PULL, MN_PULL_B
     - sg13_hv_nmos
     - 3.92
     - 0.60
     - 2
   * - MP_LATCH, MP_LATCH_B
     - sg13_hv_pmos
     - 0.30
     - 0.65
     - 1
   * - MN_OUT
     - sg13_hv_nmos
     - 1.00
     - 0.60
     - 1
   * - MP_OUT
     - sg13_hv_pmos
     - 0.90
     - 0.65
     - 1

Every thick-oxide device has a terminal at VDDIO against its gate at some point of the
cycle, so each is drawn at a length for which the SG13G2 Process Specification, sections 2.4
and 2.5, rates 3.3 V across the oxide (0.6 um for nMOS, 0.5 um for pMOS).

The latch flips only if a pull-down, with VDD on its gate, sinks more current than the
latch pMOS sources with the full VDDIO on its gate. The thick-oxide nMOS is near its
threshold at the low end of VDD, so the pull-downs are as wide as the lower half row allows,
and the latch pMOS is at the least width and lengthened. A schematic study at the kit's sf
corner, -40 C and VDDIO 3.6 V, with 4.2 um pull-downs, gave the lowest VDD at which the
latch still flips as 0.921, 0.905, 0.894 and 0.889 V for latch lengths of 0.50, 0.60, 0.65
and 0.70 um. Each 0.1 um of latch length slows the falling edge of Y by about 80 ps at typ.
MP_OUT shares the latch's length because its gate continues into MP_LATCH's in the layout.

Switching
---------

The bench ``benches/lshv_switch.sp`` drives A with 2.5 ns edges (10% to 90%) into a 10 fF
load and holds each level for 22 ns. Its rows bind at the corners typ and slow and at the
kit's skewed corners sf and fs with the slow supplies, each at -40, 27 and 125 C, with VDDIO
at the corner's value and again at 3.6 V. VDD and VDDIO are independent supplies, so the
rows at 3.6 V hold the case where the latch pMOS is strongest against the weakest
pull-down. The figures below are from ``signoff run signoff/molt.toml --only spec`` on the
extracted netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - where
   * - Y low, distance from VSS
     - at most 10 mV
     - 0.00012 mV
     - sf, 125 C
   * - Y high, distance from VDDIO
     - at most 10 mV
     - 0.00022 mV
     - fs, 125 C, VDDIO 3.6 V
   * - delay, A rising to Y rising
     - at most 3000 ps
     - 2150 ps
     - ss, 125 C, VDDIO 3.6 V
   * - delay, A falling to Y falling
     - at most 3000 ps
     - 1683 ps
     - ss, 125 C

The switching margin is the lowest VDD at which Y still follows A within the bench's
hold. On the extracted netlist at -40 C with VDDIO at 3.6 V (``signoff sim`` of the bench
with VDD swept), the cell followed at 0.91 V and did not at 0.89 V, at both the ss and the
sf corner. The margin is therefore about 0.17 V, or 16% below the slow corner's 1.08 V.
Near that limit the delay grows steeply, to 16 ns at 0.91 V.

Device stress
-------------

The stress bench (``molt/char/stress.py``) toggles A at 500 MHz and 1 GHz with 20 ps edges
and ramps both supplies from 0 V, and reports the worst peak of every terminal pair. The
thin-oxide rows bind. The thick-oxide rows are printed only, because the kit rates the
thick oxide at 3.30 V, the typical VDDIO itself.

.. list-table::
   :header-rows: 1

   * - pair class
     - limit
     - worst peak
     - where
   * - thin-oxide drain-source
     - 1.50 V
     - 1.28 V
     - typ, -40 C, 500 MHz
   * - thin-oxide gate pairs
     - 1.65 V
     - 1.20 V
     - typ, -40 C, power-up
   * - thick-oxide drain-source
     - 3.30 V
     - 3.86 V
     - typ, -40 C, 1 GHz
   * - thick-oxide gate pairs
     - 3.30 V
     - 3.86 V
     - typ, -40 C, 1 GHz

The thick-oxide peaks come from the latch node, which undershoots to about -0.56 V when the
pull-downs turn on, coupled through their gate-drain capacitance. The kit's own
sg13g2_LevelUp, run on its schematic at typ, 27 C, 500 MHz and 10 fF, showed 3.59 V
drain-source and 3.87 V gate-source, so both cells exceed the rating on every edge. At
1 GHz Y does not complete its swing.
