Design review
=============

The findings of the design review of the library architecture (R1 to R10) are kept here with the fix that the plan took, and with the test or run that covers each. Where that test does not exist yet, the row of ``signoff/pending`` that stands for it is named. A row of the form ``zarth:CHECK:ITEM`` is an item of ``signoff run``, and a row of the form ``plan:...`` is the project's own.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Finding
     - Fault
     - Severity
     - Fix
     - Covered by
   * - R1
     - pdngen drops a switch that spans a single row (PDN-0223), so the block would have no switches
     - high
     - the block's Tcl places headers and footers as fixed instances in every gated row before global placement, and SLEEP and NSLEEP are routed as signals
     - pending: ``plan:block:shiftreg16``, ``zarth:routed``
   * - R2
     - zarth_tap in a footer-gated row joins VVSS to the substrate
     - high
     - zarth_tap is never placed in a footer-gated row, the flow fails if one is found there, and regions meet only at rails of the same net
     - zarth_tap ties the substrate to its VSS rail alone, as drawn. A tap's ties are judged only in the routed block, so this and the flow's check are pending: ``plan:block:shiftreg16``, ``zarth:routed``
   * - R3
     - vertical Metal2 TVDD and TVSS straps short the cells' own Metal2
     - high
     - horizontal Metal5 straps, one of each per row, and a via stack at each crossing of a cell's supply track with its strap
     - the TVDD and TVSS columns are in the template (``[template]`` rule supply_tracks). The straps and the via-stack script are pending: ``plan:block:shiftreg16``
   * - R4
     - the TVDD island had no keep-out at the VDD edge, and the ntap under the rail broke NW.e
     - high
     - NWell 0.39 past the top edge with the ntap centred under the rail, islands 1.8 from the side edges and at or below 4.11, island cells with their own well plan
     - the island well plan of the template page, checked by the ``[template]`` rules island_side, island_skirt, island_top, island_across, island_band and island_ptap, each with a case just past its limit. ``signoff run`` drc and abutment pass on zarth_hdrsw_x4 beside the three other cells in every flip. The plan's 1.8 from the side edges was not enough: a logic neighbour's PMOS lies 0.11 from the shared edge and needs NWell past it (NW.c), so island cells carry VDD skirts of 0.62 and the island keeps 2.42. The routed case is pending: ``zarth:routed``
   * - R5
     - with the first ratings the switches leaked more than the load they gate
     - high
     - x4 rated at 50 uA with 0.3 nA at tt and 3 nA at ss, and a sleep_cycle bench for the break-even time
     - ``switch_dc_hdrsw_x4`` rows met at both corners (0.057 nA at tt, 2.15 nA at ss). The x8 and footer rows and the break-even time are pending: ``zarth:spec:switch_dc_hdrsw_x8_*``, ``zarth:spec:switch_dc_ftrsw_x4_*``, ``plan:bench:sleep_cycle``
   * - R6
     - the header study compared forms at equal area, so the winner failed its own drop
     - medium
     - each form is sized to the rated drop at ss, then judged by off-leakage, area and SLEEP energy
     - the header study (``make header_study``, ctest ``header_study``) sizes each form by zarthgen's sizing decks and compares them on their extracted cells. The long form wins on off-leakage at tt, and the library cell is sized by the finger rule on its extracted netlist (seven fingers). The fault ``missing_finger`` breaks ``switch_dc_hdrsw_x4_drop_tt``
   * - R7
     - with a process for every bisection step CI would not finish on two cores
     - high
     - bisections in one ngspice process, seeded from a neighbour, 3 by 3 setup and hold tables, CI timed on two cores
     - CI timed on two cores (see the budgets page). zarthchar runs each bisection in one process (unit tests ``zarthchar_unit``, tag ``[bisection]``); setup and hold tables wait for zarth_rdff_1
   * - R8
     - node A of zarth_rdff_1 at its weak level cannot reach 10 fC
     - high
     - the single switch stays and node A is a known miss, zarth_rdff_tg_1 shows the cost of complementary feedback
     - replaced by the complementary switch of S5 and R11, whose charge of A is given there; ``zarth:spec:seu_rdff_1_least`` waits for the seu bench
   * - R9
     - the retention bench passed with RESTORE removed, because the core powered up into the saved value
     - high
     - the local clock inverter runs on TVDD and TVSS, D is held at the opposite value and clocked in after wake, and a control run omits RESTORE
     - pending: ``zarth:spec:retention_rdff_1_q``, ``zarth:spec:retention_rdff_1_control``, ``plan:bench:retention``, ``plan:fault:balloon_on_vvdd``
   * - R10
     - the hold bench could miss a removed feedback switch
     - medium
     - 1 ms with CLK grounded at both corners, D and the balloon at the opposite value, and a second run that toggles D
     - pending: ``zarth:spec:hold_rdff_1_q``, ``zarth:spec:hold_rdff_1_toggle``, ``plan:bench:hold``, ``plan:fault:no_feedback_switch``

Second review
-------------

A second review of the plan and the specification sent five cases (S1 to S5), found by reading. S1 and S2 were simulated with the decks in ``benches/review`` (tt, 1.20 V, 25 C, schematic netlists without parasitics, run as its README states). The plan took all five, and a review of the changed parts found five more faults (R11 to R15).

.. list-table::
   :header-rows: 1
   :widths: 6 28 30 36

   * - Finding
     - Fault
     - Fix
     - Covered by
   * - S1
     - feedback into node A from the loaded Q pin lets Q win over a newly captured value (lost at 100 fF and 300 fF in the review deck)
     - feedback from R, an unloaded inverter on B, and Q from its own inverter on B
     - ``tests/rdff_checks.py`` on the extracted cell (ctest ``rdff_checks``): both values captured at both corners, at 0.0186 ns and 2.5074 ns clock slews and at 0 and 0.3 pF on Q (the flip-flop page)
   * - S2
     - a gated output that decays through mid-supply draws up to 13.5 uA in an always-on inverter, and the library has no isolation cell
     - zarth_isolo_1 and zarth_isohi_1 on every gated output that reaches always-on logic
     - pending: ``plan:cell:zarth_isolo_1``, ``plan:cell:zarth_isohi_1``, ``plan:bench:isolation``, ``plan:review:gated_outputs``
   * - S3
     - the retention bench tests one overwrite direction of the balloon only
     - each retention run first saves the opposite value and checks it
     - the SAVE and RESTORE checks of ``tests/rdff_checks.py`` overwrite the balloon in both directions with VDD on. The retention bench with a collapsed rail is pending: ``plan:bench:retention``, ``plan:review:retention_overwrite``
   * - S4
     - a strike on a local SAVE or RESTORE complement can open a path between the core and the balloon
     - the complements are struck in the seu bench in sleep behind both switch kinds and in hold
     - 10 fC strikes on SAVEB, RESTOREB and CLKB hold at both corners with VDD on, with a hand estimate of the opening charge (12.1 fC at ss, flip-flop page). The seu bench is pending: ``plan:bench:seu``, ``plan:review:seu_complements``
   * - S5
     - a single feedback device leaves node A at a degraded level far below the 10 fC target
     - a complementary feedback switch
     - critical charge of A and R in both states at both corners on the extracted cell, least 37.7 fC (A holding 1 at ss). The row ``seu_rdff_1_least`` waits for the seu bench: ``zarth:spec:seu_rdff_1_least``
   * - R11
     - a unit-width complementary feedback switch cannot capture a 0 over an old 1, because its PMOS opens before CLKB rises
     - NMOS 0.74 um and PMOS 0.30 um
     - the capture cases of S1 and the charge of S5, on the extracted cell
   * - R12
     - a pass-device SAVE switch puts R and its balloon node one gate length apart
     - SAVE and RESTORE are clocked inverters on TVDD and TVSS, and the redundant pairs live in ``rules/hardening.json``
     - zarthgen refuses a cell whose redundant pairs come closer than 1.5 um (``[hardening]`` unit tests, and the drawn zarth_rdff_1). The plan's pair X with B is joined by T2, whose two diffusions no spacing can part, so the rules exempt exactly those two diffusions of one device (``one_device``). Since the redraw the feedback path from R to A holds two devices in series and is broken into two rows, so A and R keep the full spacing. The hardening deck and its faults are pending: ``plan:rules:hardening``, ``plan:fault:open_guard_ring``, ``plan:fault:close_redundant_nodes``
   * - R13
     - nothing checks that an isolation cell draws no current from a floating input
     - an isolation bench with A swept and ISO high, and the fault isolation_input_inverter
     - pending: ``plan:bench:isolation``, ``plan:fault:isolation_input_inverter``
   * - R14
     - the paper's one-device form cannot run in the power-delay study at its load
     - a study variant with the NMOS half of the feedback switch alone, fed from R, drawn and extracted
     - pending: ``plan:cell:zarth_rdff_1_nfb``, ``plan:bench:pdp``
   * - R15
     - control-node strikes in states that nothing can corrupt never bracket
     - bisect only where the opened path joins opposite levels, and run every other state once at 100 fC
     - pending with the seu bench: ``plan:bench:seu``

Review of the mixed retention cell
----------------------------------

The first drawn zarth_rdff_1 drew as much current asleep as awake at ss, so the plan made every retention cell a mixed cell, sized its always-on part for sleep leakage and set limits for sleep current, area, capture and the SAVE and RESTORE widths. A review of that change found five more faults (R16 to R20).

.. list-table::
   :header-rows: 1
   :widths: 6 28 30 36

   * - Finding
     - Fault
     - Fix
     - Covered by
   * - R16
     - the sleep-current limit at tt ignored gate tunnelling, which is about three quarters of the floor
     - limits of 0.15 nA at tt and 0.60 nA at ss, and the clock inverter on the gated rails
     - the bench ``sleep_leak_rdff_1`` splits the TVDD current into channel, gate and junction current for each device group (test ``sleep_leak_bench``). The redrawn cell has its clock inverter and T1 in the core and meets both rows (0.087 nA at tt, 0.380 nA at ss)
   * - R17
     - T1's PMOS in the island keeps a large junction current, and in the core well an always-on D at the supply forward-biases its drain
     - D is low through every sleep, the block flow refuses a retention cell whose D comes from an always-on cell other than an isolation cell, and the loop is cut while RESTORE is high
     - T1 and the clock inverter lie in the core's NWell on VDD. The datasheet states the rule (flip-flop page), the block flow's check refuses an always-on driver (test ``block_cases``), and the feedback switch is cut while RESTORE is high, so that a narrow RESTORE stack restores in 0.59 ns at ss with 50 ps edges (``pulse_rdff_1``)
   * - R18
     - the sleep-current bench held D at its best case
     - with the rule of R17, D at 0 V is the only sleep state
     - ``sleep_leak_rdff_1`` holds VDD and D at 0 V
   * - R19
     - zarth_fill_1 joins VVSS to the substrate in footer-gated rows
     - zarth_fill_1 carries no substrate tie, and the block flow refuses a substrate-tied cell in a footer-gated row
     - not fixed yet: zarth_fill_1 still carries a ptap under its VSS rail, and the block has no footer-gated region. It is fixed with the footer-gated region: ``plan:review:fill_substrate_tie``, ``plan:cell:zarth_ftrsw_x4``, ``plan:block:shiftreg16``
   * - R20
     - the area limit did not fit the template, because always-on NMOS beside a full island take too much PWell
     - a limit of 180 um2, and a short island form with the always-on NMOS under it
     - the short island and the mixed plan are template rules (``[template]`` rules short_island_*, mixed_gap, mixed_nbulay, each with a case 5 nm past its limit) and are drawn in the mixed test cell (test ``mixed_cell``, drc, lvs and abutment beside zarth_inv_1). The redrawn zarth_rdff_1 is 59 sites, 178.4 um2 by its LEF size (test ``cell_area``). The sign-off judges the row on the layout's bounding box, which the NWell overhang makes 6.91 um tall, so the row stands in a 'tool:' row of ``signoff/pending``
