Datasheet
=========

The tables and plots on this page are read from the committed Liberty libraries
``lib/molt_typ.lib`` and ``lib/molt_slow.lib`` by ``.venv/bin/python -m molt.views.datasheet``, which writes this
page and the plots. The libraries are written by ``make liberty`` from ngspice runs on the netlists
that ``signoff extract`` writes, and are copied to ``lib/`` by ``make liberty-views``.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD, VDDH, VDDIO
     - temperature
   * - typ
     - tt
     - 1.2 V, 2.4 V, 3.3 V
     - 25 C
   * - slow
     - ss
     - 1.08 V, 2.16 V, 3.0 V
     - 125 C

A delay runs from 50% of the input's swing to 50% of the output's own swing, which is VDD to VDDH
for MOLT_LSCI_X1. A slew runs from 10% to 90% of the own swing. The input is a straight ramp whose
10% to 90% time is the input transition, so the whole ramp lasts 1.25 times as long. The load is a
capacitor from the output to ground.

The energy is the sum of rise_power and fall_power over every supply of the cell. It is the energy
drawn from the supplies in one rising and one falling output edge, less the leakage and less the
C x V^2 of the load, where V is the output's swing. The leakage of a state is the power from every
source at a DC operating point with the input held, the input's own source included. The cell's
leakage is that of its leakiest state.

MOLT_LSHV_X1
------------

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - typ
     - slow
   * - area
     - um2
     - 72.576
     - 72.576
   * - A capacitance
     - fF
     - 14.74
     - 14.11
   * - delay rise, 0.0186 ns, 0.001 pF
     - ps
     - 275.8
     - 603.6
   * - delay fall, 0.0186 ns, 0.001 pF
     - ps
     - 626.9
     - 1135
   * - slew rise, 0.0186 ns, 0.001 pF
     - ps
     - 123.8
     - 246.3
   * - slew fall, 0.0186 ns, 0.001 pF
     - ps
     - 134.6
     - 222.1
   * - delay rise, 0.3294 ns, 0.0648 pF
     - ps
     - 1233
     - 2053
   * - delay fall, 0.3294 ns, 0.0648 pF
     - ps
     - 1082
     - 1833
   * - slew rise, 0.3294 ns, 0.0648 pF
     - ps
     - 1759
     - 2797
   * - slew fall, 0.3294 ns, 0.0648 pF
     - ps
     - 626
     - 1009
   * - delay rise, 2.5074 ns, 0.3 pF
     - ps
     - 5188
     - 7815
   * - delay fall, 2.5074 ns, 0.3 pF
     - ps
     - 2263
     - 3638
   * - slew rise, 2.5074 ns, 0.3 pF
     - ps
     - 7929
     - 1.259e+04
   * - slew fall, 2.5074 ns, 0.3 pF
     - ps
     - 2347
     - 3722
   * - energy rise plus fall, 0.0186 ns, 0.001 pF
     - fJ
     - 376.6
     - 324.4
   * - energy rise plus fall, 0.3294 ns, 0.0648 pF
     - fJ
     - 352.7
     - 300.9
   * - energy rise plus fall, 2.5074 ns, 0.3 pF
     - fJ
     - 429.2
     - 324.8
   * - leakage, !A
     - pW
     - 38.13
     - 232.8
   * - leakage, A
     - pW
     - 78.99
     - 548
   * - cell leakage, leakiest state
     - pW
     - 78.99
     - 548

Delay and energy of MOLT_LSHV_X1 at typ against the load, at input transitions of 0.0186, 0.3294, 2.5074 ns.

.. image:: datasheet/MOLT_LSHV_X1.svg
   :alt: delay and energy of MOLT_LSHV_X1 against load

MOLT_TAPH
---------

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - typ
     - slow
   * - area
     - um2
     - 50.8032
     - 50.8032
   * - cell leakage, leakiest state
     - pW
     - 318.9
     - 88.58

MOLT_TAPH has no timing arc, so it has no plot.

MOLT_LSCI_X1
------------

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - typ
     - slow
   * - area
     - um2
     - 235.872
     - 235.872
   * - A capacitance
     - fF
     - 5.054
     - 4.876
   * - delay rise, 0.0186 ns, 0.001 pF
     - ps
     - 192.8
     - 310.8
   * - delay fall, 0.0186 ns, 0.001 pF
     - ps
     - 212.7
     - 341.5
   * - slew rise, 0.0186 ns, 0.001 pF
     - ps
     - 42.5
     - 69.46
   * - slew fall, 0.0186 ns, 0.001 pF
     - ps
     - 58
     - 97.18
   * - delay rise, 0.3294 ns, 0.0648 pF
     - ps
     - 480.4
     - 740.7
   * - delay fall, 0.3294 ns, 0.0648 pF
     - ps
     - 620.6
     - 997
   * - slew rise, 0.3294 ns, 0.0648 pF
     - ps
     - 394.6
     - 646.8
   * - slew fall, 0.3294 ns, 0.0648 pF
     - ps
     - 561.6
     - 955.2
   * - delay rise, 2.5074 ns, 0.3 pF
     - ps
     - 1298
     - 2007
   * - delay fall, 2.5074 ns, 0.3 pF
     - ps
     - 1641
     - 2629
   * - slew rise, 2.5074 ns, 0.3 pF
     - ps
     - 1277
     - 2007
   * - slew fall, 2.5074 ns, 0.3 pF
     - ps
     - 1580
     - 2594
   * - energy rise plus fall, 0.0186 ns, 0.001 pF
     - fJ
     - 291.6
     - 235.7
   * - energy rise plus fall, 0.3294 ns, 0.0648 pF
     - fJ
     - 291.2
     - 234.8
   * - energy rise plus fall, 2.5074 ns, 0.3 pF
     - fJ
     - 314.8
     - 243.1
   * - leakage, !A
     - pW
     - 829.3
     - 4355
   * - leakage, A
     - pW
     - 766.5
     - 3729
   * - cell leakage, leakiest state
     - pW
     - 829.3
     - 4355

Delay and energy of MOLT_LSCI_X1 at typ against the load, at input transitions of 0.0186, 0.3294, 2.5074 ns.

.. image:: datasheet/MOLT_LSCI_X1.svg
   :alt: delay and energy of MOLT_LSCI_X1 against load

MOLT_LSC_X1
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - typ
     - slow
   * - area
     - um2
     - 90.72
     - 90.72
   * - A capacitance
     - fF
     - 5.778
     - 5.62
   * - delay rise, 0.0186 ns, 0.001 pF
     - ps
     - 196.3
     - 300.4
   * - delay fall, 0.0186 ns, 0.001 pF
     - ps
     - 118.9
     - 192.4
   * - slew rise, 0.0186 ns, 0.001 pF
     - ps
     - 240.7
     - 371.5
   * - slew fall, 0.0186 ns, 0.001 pF
     - ps
     - 153.5
     - 240.2
   * - delay rise, 0.3294 ns, 0.0648 pF
     - ps
     - 1238
     - 1807
   * - delay fall, 0.3294 ns, 0.0648 pF
     - ps
     - 520.8
     - 803.7
   * - slew rise, 0.3294 ns, 0.0648 pF
     - ps
     - 1724
     - 2648
   * - slew fall, 0.3294 ns, 0.0648 pF
     - ps
     - 1008
     - 1563
   * - delay rise, 2.5074 ns, 0.3 pF
     - ps
     - 5207
     - 7530
   * - delay fall, 2.5074 ns, 0.3 pF
     - ps
     - 1833
     - 2890
   * - slew rise, 2.5074 ns, 0.3 pF
     - ps
     - 7164
     - 1.104e+04
   * - slew fall, 2.5074 ns, 0.3 pF
     - ps
     - 3879
     - 5939
   * - energy rise plus fall, 0.0186 ns, 0.001 pF
     - fJ
     - 64
     - 51.17
   * - energy rise plus fall, 0.3294 ns, 0.0648 pF
     - fJ
     - 144.2
     - 106.9
   * - energy rise plus fall, 2.5074 ns, 0.3 pF
     - fJ
     - 442.8
     - 310.6
   * - leakage, !A
     - pW
     - 210.7
     - 934.9
   * - leakage, A
     - pW
     - 236.2
     - 1168
   * - cell leakage, leakiest state
     - pW
     - 236.2
     - 1168

Delay and energy of MOLT_LSC_X1 at typ against the load, at input transitions of 0.0186, 0.3294, 2.5074 ns.

.. image:: datasheet/MOLT_LSC_X1.svg
   :alt: delay and energy of MOLT_LSC_X1 against load
