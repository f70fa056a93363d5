Design review
=============

This table keeps the findings of the design review of the plan, and the cases raised
against the plan since. For each, it gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A finding that no built part covers
yet is carried by its row in ``signoff/pending``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - item
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 1
     - No supply window. With VDD at 0 V and VDDH at 2.4 V every cascode pMOS of LSCI sees
       2.4 V across its gate, and with VDDH at 0 V the isolated PWell is forward-biased into
       its nBuLay.
     - high
     - The window VDDH minus VDD between -0.3 V and 1.32 V, VDD on whenever VDDH is on.
       The stress bench runs tracking ramps and both window edges.
     - The rows ``lsci_stress_ramps_*`` and ``lsci_stress_static_*`` of MOLT_LSCI_X1 in
       ``signoff/molt.toml``. At slow, -40 C both miss (1.83 V and 1.69 V drain-source),
       because a power-up with A low may leave the latch in its wrong state. Listed in
       ``signoff/pending``.
   * - 2
     - The thick-oxide rating equals the typical VDDIO, so a conventional latch overshoots
       it on every edge.
     - high
     - LSHV stress figures are printed as stretch rows and never bind. Every thick-oxide
       device of LSHV is drawn at L of at least 0.6 um (nMOS) and 0.5 um (pMOS).
     - The stress rows of MOLT_LSHV_X1 in ``signoff/molt.toml``, and the length check of
       the stress bench, which refuses a shorter thick-oxide device.
   * - 3
     - LSCI switches only through Cup.
     - high
     - Weak ML4 and MR4 and a static switching row with Cup removed.
     - The rows ``lsci_static_*``, which remove Cup from the extracted netlist and drive A
       with 2.5 ns edges at typ, slow, sf and fs and -40 to 125 C. The least margin to I2's
       threshold is 0.476 V.
   * - 4
     - Stacked double-height cells put two high-NWell islands 0.78 um apart, and a drawn
       nBuLay 2.04 um from a side edge is 1.80 um from a kit NWell.
     - high
     - The frame derives every margin from the rule table and the kit's measured edge
       profile, as the worst case over kit and MOLT neighbours on all four sides.
     - signoff's abutment check on the drawn cells with eight kit neighbours, and
       ``tests/test_rules.py``, which checks the margins against their rules and moves
       them with a lowered rule.
   * - 5
     - The dV agreement bench stepped in_b in 10 ps, so ML4 recharged nL3 during the step.
     - high
     - The agreement row uses a 0.1 ps step, the margin row I1's own edge.
     - The rows ``lsci_dv_agreement`` (6.2% at worst, limit 10%) and
       ``lsci_dv_margin_fall`` and ``lsci_dv_margin_rise`` (0.054 V at worst).
   * - 6
     - signoff chooses kit neighbours for CoreSite only, so a DoubleSite library would never
       meet a kit cell.
     - medium
     - ``library.abuts`` names eight kit cells, among them the three defaults and the cells
       with the widest NWell and implant reach.
     - signoff's abutment check.
   * - 7
     - A block that drives MOLT_LSDN_X1 from a flip-flop never switches it and overstresses
       its input pMOS.
     - medium
     - LSDN is driven from an LSCI output in the block.
     - Open (``plan:block:shifter_bank``).
   * - 8
     - A cell in an MX row swaps the heights of two different Metal3 supply bars.
     - medium
     - VDDH is one bar centred on the middle, VDDIO a mirrored pair.
     - ``tests/test_placement.py``, which places the cells in OpenROAD and compares the bar
       heights of R0 and MX instances.
   * - 9
     - Deleting Cup makes VDD / (1 + Cpar / Cup) divide by zero.
     - medium
     - dV is computed as VDD x Cup / (Cup + Cpar).
     - The fault ``cup_deleted``, which draws Cup without fingers and fails
       ``lsci_dv_margin_rise``, and the bench test that gives 0 V for Cup = 0.
   * - 10
     - About 1,800 ngspice runs for the full library take 15 to 54 minutes on two cores.
     - medium
     - 5 x 5 tables, runs spread over all cores, each CI stage timed.
     - ``.ci/run`` prints the time of each stage.
   * - 11
     - Magic's GDS reader takes P+ diffusion in NWell over nBuLay narrower than 2.28 um for
       a pnp.
     - low
     - pMOS diffusion stays off the ring of the isolated PWell.
     - The isolated PWell of MOLT_LSCI_X1, whose lvs and pex pass with every device in
       its place.
   * - 12
     - Raising VDD may push both devices of I1 past the limit together.
     - low
     - The VDD-raised fault is written down as unreachable, with the crossing voltages, if
       no single device can be isolated.
     - The fault ``vdd_raised``. VDD raised by 195 mV puts MR1 alone past its limit at typ,
       -40 C, and its companion row at 185 mV passes. The devices of I1 cross later.

Cases raised since
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - A
     - VDD and VDDIO are independent, so LSHV may run at VDD 1.08 V with VDDIO 3.6 V,
       where the pMOS that the pull-down fights carries about 1.3 times its current at
       3.0 V.
     - high
     - LSHV is sized for the latch to flip at VDDIO 3.6 V at the slow supply.
     - The LSHV switching rows at VDDIO 3.6 V in ``signoff/molt.toml``.
   * - B
     - No corner combines slow nMOS with fast pMOS, the worst case for a ratioed latch.
     - high
     - The switching rows of LSHV also run at the kit's sf and fs corners at the slow
       supplies and all three temperatures.
     - The corners ``slow_sf`` and ``slow_fs`` in ``signoff/molt.toml``, where the
       switching and static rows of LSHV and LSCI run. The same rows for ISO and LSDN are
       open (``plan:row:skewed_corners``).
   * - C
     - The block flow may buffer a VDDH or VDDIO net with a kit buffer, which reads both
       levels as 1 and overstresses its gate, and DRC and LVS still pass.
     - high
     - Output buffering is disabled, nets in the high domains are don't-touch, and the block
       build fails if such a net reaches a kit cell pin.
     - Open (``plan:block:no_kit_buffers``).
   * - D
     - The stress bench states no output load, though the load sets the peak on the output
       cascode of LSCI.
     - high
     - The stress runs cover the smallest and largest Liberty loads and a toggle slow enough
       for Y to settle.
     - The row ``lsci_stress_toggle_ds``, with 1 fF, 10 fF and 0.3 pF and a 20 MHz toggle
       with 2.5 ns edges. It misses by 0.023 V at typ, -40 C in the slow toggle and is
       listed in ``signoff/pending``.
   * - E
     - The window allows VDDH minus VDD of 1.32 V in operation, but toggling stress is run
       only at 1.20 V and 1.08 V.
     - high
     - The toggle runs also bind at VDDH minus VDD of 1.32 V.
     - The rows ``lsci_stress_window_*``. The drain-source row misses by up to 0.082 V and
       is listed in ``signoff/pending``.
