CI budget
=========

``.ci/run`` must end within 60 minutes on a machine with two cores. It runs five stages in
order and prints the time of each. The figures below are from one run of ``.ci/run`` on a
clean clone of commit b0ce5a9 with an empty HOME, held to two cores with ``taskset -c 6,7``
on this machine. They are the times that the script printed.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - what runs
     - time (s)
   * - tests
     - ``make test``
     - 626 tests, with their ngspice, KLayout and OpenROAD runs
     - 43
   * - cells
     - ``make cells``
     - layouts and views of the four cells
     - 1
   * - liberty
     - ``make liberty``
     - ``signoff extract`` of each cell, then 557 ngspice runs on three workers for two corners
     - 536
   * - block
     - ``make block``
     - the shifter bank through OpenROAD-flow-scripts with two threads, and its supply check
     - 167
   * - signoff
     - ``signoff run signoff/molt.toml``
     - every check, of which spec took 711 s and faults 355 s
     - 1066
   * - total
     -
     -
     - 1813

The run ended with ``SIGNOFF OPEN``. The lock comparison was not applicable, because the
clone had no shared folder beside it. The block's place and route with its routed check took
167 s and 46 s, within the ten minutes that the block may take.

The characterisation and the spec rows take most of the time. Both grow with each cell,
corner and scenario, so a new cell must be checked against this budget. The characterisation
runs three ngspice processes at once even on two cores. On this machine's eight cores, shared
with other runs, ``make liberty`` characterised the same four cells in 308 s and 346 s.
