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
       ``lsci_dv_margin_rise``, and the bench tests that refuse Cup = 0.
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
   * - F
     - At VDD 1.32 V, VDDH 2.64 V, slow, -40 C, MN_D3 exceeds the drain-source limit. A
       1 ns tracking ramp with A high exceeds the limits.
     - medium
     - Stated as limits in MOLT_LSCI_X1, Ports and Results.
     - No signoff row.

Cases of the first code review
------------------------------

The first review of the code read the sources and fed the measurements altered inputs. Each
case below has a test in ``tests/`` that failed on the code before its fix and passes after
it, except cases 7, 10 and 11, which are views and documents.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - case
     - failing case
     - fix
     - test
   * - 1
     - The Cpar reduction dropped a ladder net that the extraction did not name and counted
       its capacitance to nl3 as fixed wiring (5 fF became 10 fF, with no error).
     - Every floating ladder net (nl1, nl2, nr1, nr2, nr3) must be in the extraction and
       must carry its op-point capacitances, or the measurement fails.
     - ``test_unlabelled_ladder_net_is_refused_by_hand`` and its neighbours in
       ``tests/test_lsci_benches.py``, with ``tests/cases/lsci_ladder_anonymous.spice``.
   * - 2
     - The dV agreement figure was 0% when the formula and the step both gave 0 V.
     - The dV benches refuse Cup = 0 and a step of 0 V or away from switching. The
       relative error is taken against the simulated step itself, with no floor.
     - ``test_dv_refuses_cup_of_zero``, ``test_divider_refuses`` and
       ``test_relative_error_refuses_a_step_of_zero_or_away_from_switching``.
   * - 3
     - The stress bench read no device inside a subcircuit of the netlist, so two short
       thick-oxide devices of a probe went unjudged.
     - Subcircuits of the netlist are expanded with hierarchical names. An unknown
       subcircuit, an unrated kit device and an element line of any other kind are refused.
     - ``test_short_thick_oxide_device_inside_a_subcircuit_is_refused``,
       ``test_nested_divider_peaks_by_hand`` and ``test_subcircuit_failures`` in
       ``tests/test_stress.py``.
   * - 4
     - The decoupling pMOS of MOLT_TAPH had no stress row, and MOLT_LSHV_X1 lacked the
       power-down, slow-edge and extreme-load runs.
     - Supply-only scenarios (tracking ramps, both window edges) for cells without an
       input, the rows ``taph_stress_ds`` and ``taph_stress_gate``, and the four scenarios
       added to ``lshv_stress``.
     - ``test_tap_scenarios_by_hand``, ``test_tap_deck_drives_every_supply_and_no_input``
       and ``test_lshv_has_the_scenarios_of_lsci_outside_the_window``.
   * - 5
     - Stress reports named extracted devices (X10 where the cell has ML4).
     - Extracted devices are matched to the CDL by model, gate, bulk, length, width and the
       pair of drain and source nets. A device without a certain match keeps its extracted
       name with a note.
     - ``test_extracted_devices_take_schematic_names`` and
       ``test_uncertain_names_keep_the_extracted_name``, each in both orders.
   * - 6
     - 145 of the 272 rule names of the kit's maximal deck had no entry of their own in
       the rule table, and the via helper took the upper metal's endcap from the lower
       metal's rule.
     - The generator runs both of the kit's DRC decks on a probe layout, reads every rule
       name from the report, and maps each to its own entry, a generic entry with the same
       number, a value read from the deck, or the rule's text. The via helper uses
       M(n+1).c1. The drawn layouts are unchanged.
     - ``test_every_rule_of_the_maximal_deck_has_an_entry`` and
       ``test_every_rule_that_the_main_deck_reports_has_an_entry``
       in ``tests/test_rules.py``.
   * - 7
     - MOLT_TAPH was ``CLASS CORE`` with a typed width of 14 sites, and LEF files had no
       first line naming their generator.
     - ``CLASS CORE WELLTAP``, a width derived from the island, its decoupling gate and the
       frame margins (14 sites), and a "written by" line in every LEF.
     - The tap and LEF tests in ``tests/test_build.py``.
   * - 8
     - ngspice ran two threads with OMP_NUM_THREADS=1 alone.
     - Every deck and deck writer carries ``set num_threads=1``.
     - ``test_committed_decks_run_on_one_thread``, ``test_bench_decks_run_on_one_thread``
       and ``test_deck_runs_ngspice_on_one_thread``.
   * - 9
     - Dead code, a Cup value that nothing read, and an I1 layout that ignored the drive
       table's finger count.
     - The dead names are removed, and the LSCI layout refuses a drive table whose finger
       counts differ from what it draws.
     - The finger-count refusals in ``tests/test_build.py``.
   * - 10
     - The README's example build of the tap was refused, and it did not say which tests
       need which tool.
     - The default drive is the topology's smallest, and the README has a table of the
       tools that the tests need.
     - The default-drive tests in ``tests/test_build.py``.
   * - 11
     - The locked limits gained an area goal for MOLT_LSCI_X1 (at most 150 um2).
     - The locked file is copied unchanged. The goal stands in ``signoff/pending`` until the
       redesigned cell meets it.
     - signoff's lock and goals checks.

Findings of the revised plan
----------------------------

The revised plan drops the weak keepers of the first MOLT_LSCI_X1. Its review found the
items below, and the redesigned cell takes each fix. The rows named in the last column run
on the extracted netlist in ``signoff/molt.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - item
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 13
     - Without a precharged foot the clamp never releases, and nl3 sticks at 1.1 to 1.4 V
       with up to 0.8 mA from VDDH.
     - critical
     - MLP and MRP precharge nl1 and nr1 to VDD, gated by the early stage of each foot.
     - ``lsci_held_rest``, ``lsci_held_vddh_current``, ``lsci_held_power`` and signoff's
       logic check at typ, slow, sf and fs.
   * - 14
     - After turn-off the nMOS cascode holds VDDH - VDD + Vtn until nl1 creeps up.
     - high
     - The same precharge.
     - ``lsci_stress_toggle_*`` with the 20 MHz run at 2.5 ns edges, ``lsci_stress_window_*``
       and ``lsci_stress_fast_supplies_*``.
   * - 15
     - A MOS coupler holds VDDH minus the dip, up to 2.17 V across its oxide.
     - high
     - Every coupler is drawn in metal.
     - The stress rows, which read every MOS device of the extraction.
   * - 16
     - With 2.5 ns input edges the kick of an unbuffered first stage fades before the foot
       turns on.
     - high
     - D1 and D2 drive the couplers after two and three stages of the chain, and each foot
       is a NAND of an early and a late stage, so that it turns on after its kick and off
       before the kick the other way.
     - ``lsci_stress_toggle_*`` at 2.5 ns edges.
   * - 17
     - The coupler-removed run breaks the stress rule on every turn-on.
     - medium
     - The coupler-removed run is functional only. A lost coupler is the Cup-deleted fault.
     - ``lsci_static_*``, which remove all six couplers, and the fault ``cup_deleted``.

The plan's items 1, 3 and 5 are covered in the redesigned cell by ``lsci_stress_ramps_*``,
``lsci_stress_static_*`` and ``lsci_power_up_*`` (item 1), by ``lsci_static_*`` with all
couplers removed (item 3), and by ``lsci_dv_agreement`` and ``lsci_dv_margin_*`` (item 5).

Review of the chosen topology
-----------------------------

The topology chosen by the schematic study in ``studies/lsci`` (candidate ``shared``) was
given to one reviewer with the requirements only. The reviewer simulated the schematic with
2 fF and 4 fF of wiring per net at the kit's corners. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - finding and failing case
     - severity
     - fix
     - covered by
   * - R1
     - VDDH ramping up 1.32 V ahead of VDD, inside the window's upper limit, puts 1.71 to
       1.83 V across ML2 or MR2 for about 0.2 us while VDD passes 0.45 to 0.75 V, because
       the cascode gates sit at VDD.
     - high
     - None in this design. The plan's window requires VDD on whenever VDDH is on, which a
       ramp with VDDH ahead meets only in part. The study's third candidate, with an nMOS
       from nl3 to VDD gated by nr3, still put 1.914 V on MR2. A fix needs the feet held off
       until VDD is near 0.95 V or a cascode bias above VDD while VDD is low.
     - ``lsci_stress_supply_lead_*``, listed in ``signoff/pending`` while it misses.
   * - R2
     - Pulses of 70 to 105 ps on A at the window's upper edge kick nr3 below VDD on their
       falling edge, and MP_I2 reaches 1.508 V drain-source (1.52 V with wiring doubled).
     - medium
     - None yet. The pulses are a stress run of their own on the extraction, which puts
       MP_I2 at 1.511 V. The schematic of the drawn sizes stays at 1.483 V, so the layout's
       parasitics add the rest.
     - ``lsci_stress_pulses_*``.
   * - R3
     - MN_D3 reaches 1.497 V drain-source at the fast supplies, because d3 overshoots VDD
       when d2 rises.
     - low
     - D3 is widened to 0.81/1.28 um in the drawn cell.
     - ``lsci_stress_fast_supplies_ds``.
   * - R4
     - At the window's upper edge the margin of MP_I2 shrinks by 70 mV with the wiring
       doubled, for the cause of R2.
     - low
     - As R2.
     - ``lsci_stress_window_*`` on the extraction.
   * - R5
     - Ramping VDDH down to the window's lower edge leaves nl3, nr3 and Y above VDDH, which
       forward-biases the drains of ML4, MP_I2 and MP_I3 by up to 0.7 V. Stress stays at
       most 1.32 V.
     - low
     - None. The requirements set no junction limit.
     - ``lsci_stress_static_*`` for the stress. The junction is not judged.
   * - R6
     - With the couplers removed, ML2 reaches 1.93 to 2.13 V, so stress depends on the kicks
       arriving.
     - info
     - As item 17.
     - ``lsci_static_*`` and the fault ``cup_deleted``.

The reviewer also ran, and found within their limits, the logic and delays at 20 ps, 50 ps
and 2.5 ns input edges with 1 fF to 0.3 pF at tt, ss, sf, fs and the fast supplies, the
rest levels, the recovery from a forced wrong state, tracking ramps, VDD leading VDDH by
0.3 V, the static holds and the dV agreement. The reviewer did not run the full sweep of the
couplers at plus and minus 20%, mismatch, or the VDDH-first ramp at sf and fs.
