Shifter bank
============

The shifter bank in ``block/`` is a digital block that OpenROAD-flow-scripts places and
routes on the platform ``ihp-sg13g2``. A kit flip-flop (sg13g2_dfrbpq_1) launches the input
of every shifter, and every shifter output is a block pin. The outputs belong to the VDDIO
and VDDH domains, so no kit cell may load them, and they leave the block as they come out of
the cell. The bank is also the recipe for a user who drops MOLT cells into another ORFS
design, and every variable and hook that it sets is listed below.

Design
------

.. list-table::
   :header-rows: 1

   * - cell
     - count
     - input from
     - output to
   * - MOLT_LSHV_X1
     - 8
     - launch_io_N, sg13g2_dfrbpq_1
     - y_io[N]
   * - MOLT_LSCI_X1
     - 8
     - launch_h_N, sg13g2_dfrbpq_1
     - y_h[N]
   * - MOLT_LSC_X1
     - 8
     - launch_c_N, sg13g2_dfrbpq_1
     - y_c[N]
   * - MOLT_TAPH
     - 11
     - none
     - none

The netlist is written by ``block/bank.py`` from its table ``CELLS``, which gives the count of
each shifter. The taps are not in the netlist. They are inserted by the placement hook.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - domain
     - layer
   * - clk
     - input
     - VDD
     - Metal2 or Metal3, placed by the flow
   * - rst_n
     - input
     - VDD
     - Metal2 or Metal3, placed by the flow
   * - d_io[7:0], d_h[7:0], d_c[7:0]
     - input
     - VDD
     - Metal2 or Metal3, placed by the flow
   * - y_io[7:0]
     - output
     - VDDIO
     - Metal2 or Metal3, placed by the flow
   * - y_h[7:0], y_c[7:0]
     - output
     - VDD..VDDH
     - Metal2 or Metal3, placed by the flow
   * - VDD, VSS
     - supply
     - 1.2 V, 0 V
     - the platform's ring and pins on TopMetal1 and TopMetal2
   * - VDDH
     - supply
     - 2 x VDD
     - Metal5, at the left and right die edges
   * - VDDIO
     - supply
     - 3.3 V
     - Metal5, at the left and right die edges

The SDC ``block/bank.sdc`` clocks the flip-flops at 10 ns and gives every data port 2 ns of
the period outside the block.

Running the flow
----------------

``make block`` builds the cells, writes the netlist to ``build/block/bank.v``, runs the ORFS
flow with its run folder at ``build/block`` and two threads, and then runs the block check.
The flow alone is ``make block-flow`` and the check alone is ``make block-check``. The routed
database and GDS are

* ``build/block/results/ihp-sg13g2/molt_bank/base/6_final.odb``
* ``build/block/results/ihp-sg13g2/molt_bank/base/6_final.gds``

and the table ``[routed]`` of ``signoff/molt.toml`` names them, so that
``signoff run signoff/molt.toml --only routed`` runs the kit's DRC and LVS on the block.

Variables
---------

.. list-table::
   :header-rows: 1

   * - variable
     - value in the bank
     - reason
   * - ``ADDITIONAL_LEFS``
     - ``lef/molt_site.lef``, then ``lef/CELL.lef`` of each MOLT cell used
     - the site must be read before the cells that name it
   * - ``ADDITIONAL_GDS``
     - ``build/gds/CELL.gds`` of each MOLT cell used
     - the final merge takes the cells' layout from these
   * - ``ADDITIONAL_TYP_LIBS``, ``ADDITIONAL_SLOW_LIBS``
     - ``lib/molt_typ.lib``, ``lib/molt_slow.lib``
     - this platform reads these lists and ignores ``ADDITIONAL_LIBS``
   * - ``ADDITIONAL_SITES``
     - ``DoubleSite``
     - adds DoubleSite rows on every VSS-VDD-VSS row pair beside the CoreSite rows
   * - ``DONT_USE_CELLS``
     - ``+= MOLT_*``
     - keeps the shifters and the tap out of buffering and resizing
   * - ``SYNTH_NETLIST_FILES``
     - ``build/block/bank.v``
     - the netlist is structural, so Yosys is skipped
   * - ``DIE_AREA``, ``CORE_AREA``
     - 189.6 x 113.4 um, core from (19.2, 18.9) to (170.4, 94.5) um
     - two pitches of the platform's TopMetal1 stripes, and room for the core ring
   * - ``PLACE_DENSITY``
     - 0.45
     - spreads the flip-flops over the rows above the shifters
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/guard.tcl``
     - sets dont_touch on every shifter output net
   * - ``POST_PDN_TCL``
     - ``block/shifters.tcl``
     - places the shifters and taps and builds the VDDH and VDDIO grid
   * - ``GPL_TIMING_DRIVEN``, ``GPL_ROUTABILITY_DRIVEN``, ``SKIP_REPORT_METRICS``
     - 0, 0, 1
     - shorten the run of a block this small

Outputs and kit buffers
-----------------------

Without a guard the flow puts kit buffers on the shifter outputs. ``buffer_ports`` of the
resize step puts an sg13g2_buf_1 in front of every output port, and that buffer runs on VDD.
``block/guard.tcl`` therefore sets dont_touch on every net driven by a MOLT output before
floorplanning, and the flag stays on the nets in every later database. The flag is set on
nets and never on instances, because ``global_connect`` skips an instance that is marked
dont_touch and would leave its supply pins open.

``block/check.tcl`` reads the routed database and fails when a VDDH or VDDIO net, or a net
driven by a MOLT output, reaches a pin of a kit cell. The same script fails when a MOLT cell's
VDDH or VDDIO bar is not joined to the block pin of that supply through the special wiring.

``make block`` empties ``build/block`` before the flow, because the flow's own make sees no
change of a cell, a LEF or a hook and would otherwise keep results of an earlier run. A fault
run of signoff copies the project with its build folder, and before this the fault that drops
the VDDH grid reached the routed check through such a stale mix, with NWell DRC errors in
place of the open VDDH that it plants. From an empty folder it fails the routed LVS on VDDH
alone.

Placement of the shifters
-------------------------

The platform grid ends each TopMetal1 stripe in a via stack on every Metal1 rail of its net.
The stacks of a VDD stripe sit on the middle of every DoubleSite row, where their Metal3 pad
meets the VDDH bar of MOLT_LSCI_X1 and MOLT_TAPH. The stacks of a VSS stripe sit on the
top and bottom edges of the cells, where their Metal2 pad, which is as tall as the rail,
comes within M2.b of the coupler rows of MOLT_LSCI_X1. Only MOLT_TAPH keeps its Metal2 clear
of that pad.

``block/shifters.tcl`` therefore places the MOLT cells itself after the grid is built, and
fixes them before global placement. It reads the x range of every VDD and VSS stripe from the
database and

#. centres a MOLT_TAPH on each VSS stripe, in each DoubleSite row that holds shifters,
#. abuts shifters to the left and right of the tap, outward, until the next one would come
   within one site of a VDD stripe or leave the core,
#. fills the DoubleSite rows from the bottom of the core, one shifter kind to a row,
#. places a row upside down where its DoubleSite row is flipped.

A tap thus stands at each VSS stripe, one every 37.8 um along a row, and each run of abutted
shifters beside a tap is at most 31.7 um long. The frame document gives no tap spacing for the
bank. This spacing follows the platform grid, and it keeps every run of abutted bars short.

VDDH and VDDIO
--------------

pdngen does not connect to the Metal3 bars of a standard cell, and the detailed router does
not route supply nets, so the high supplies are drawn by ``block/shifters.tcl`` as special
wiring after the cells are placed.

#. Each Metal3 bar of VDDH and VDDIO of every MOLT cell is copied into the special wiring of
   its net.
#. A Metal4 stripe 0.8 um wide of each supply runs up every tap column, over the tap's own
   Metal2 strap of that supply. The VDDIO stripe lies 1.05 um and the VDDH stripe 5.67 um from
   the tap's left edge, so that both clear the VSS stack between them. Each stripe drops two
   Via3 onto every bar of its net that it crosses.
#. One Metal5 stripe 1.6 um wide of each supply runs across the die above the shifter rows,
   midway between two rails, which keeps it clear of the stacks' top pads. It takes four Via4
   from each Metal4 stripe of its net and ends in a block pin at both side edges of the die.

Each supply is thus one piece that reaches every MOLT cell carrying its bar, with pins at the
block edge. The cells' Metal2 straps of MOLT_TAPH stay as they are, under the Metal4 stripes.

Cell views that the flow needs
------------------------------

* The LEF of every MOLT cell lists every Via1 and Via2 of the cell as an obstruction. A
  router that does not see a cell's Via1 drops its own on it or beside it.
* Each shifter output reaches at least two sides of its cell on Metal2 without coming within
  the wide-metal space of the cell's other Metal2. ``tests/test_pin_access.py`` holds this for
  every output of the committed LEFs.
* The Metal2 straps of MOLT_TAPH end 0.46 um from the top and bottom edges, clear of a VSS
  stack's Metal2 pad by the wide-metal space.

Measured times
--------------

The times below are those of ``make block`` on this machine, as each step's log under
``build/block/logs`` records them, with ``NUM_CORES=2``. The whole command took 154 s of wall
time, which includes ``make cells``.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - synthesis (netlist read), floorplan, tap and PDN hooks, placement
     - under 1 each
   * - 4_1_cts
     - 2
   * - 5_1_grt
     - 20
   * - 5_2_route
     - 100
   * - 6_1_merge
     - 2
   * - 6_report
     - 2

Detailed routing ended with no violation after 53 iterations. Before MOLT_LSC_X1 joined the
bank, in a core 60.48 um tall, the same command took 75.6 s and detailed routing
ended after four iterations. With the third shifter row in that core, global placement of the
flip-flops diverged at densities of 0.45 and 0.65, so the core was made two DoubleSite rows
taller.

Use in another design
---------------------

A design that uses the cells copies the variables above and the two hooks. The hook
``block/shifters.tcl`` takes every MOLT instance of the netlist and needs DoubleSite rows
enough for one shifter kind to a row, with the rows above the last shifter row free for the
Metal5 stripes. It stops the flow with a message when the core has too few DoubleSite rows or
the platform grid has no VSS stripe over the core. ``block/check.tcl`` reads the database named
by ``BLOCK_ODB``, or the bank's own when that is not set.
