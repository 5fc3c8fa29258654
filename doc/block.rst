Routed block
============

shiftreg16 is a 16-bit shift register built from the central cells and placed and routed by OpenROAD with the project's own Tcl. Its stages are zarth_rdff_1 in a header-gated region, fed through zarth_inv_1 in the clock and data paths and switched by zarth_hdrsw_x4. An always-on row drives CLK, SLEEP, SAVE and RESTORE. The flow adds zarth_tap at the row ends and zarth_fill_1 in every gap, so the block uses every row cell that is drawn. Its GDS is streamed by KLayout from the routed DEF and the cells' own GDS, and the sign-off check routed runs DRC and LVS on it.

.. code-block:: sh

   make -C blocks/shiftreg16            # build/block/shiftreg16.odb, .def and .gds, with flow.log, finish.log and stream.log
   make -C blocks/shiftreg16 finish     # checks, DEF and GDS again from the routed database

The flow reads the kit's technology LEF from $PDK_ROOT and the committed LEF and typical Liberty of the library, and the GDS from build/gds. It runs with three threads, the router's seed is fixed (``-or_seed 7``), and five runs gave the same DEF byte for byte, one of them on two cores.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock, captured on its falling edge
   * - din
     - input
     - data into the first stage
   * - sleep
     - input
     - the header switches are off while it is high
   * - save, restore
     - input
     - the stages' SAVE and RESTORE
   * - q
     - output
     - the last stage, with the polarity of din
   * - VDD, VSS
     - power
     - the always-on supply (TVDD) and the true ground (TVSS), on the TopMetal ring

The least SAVE and RESTORE widths of zarth_rdff_1 (flip-flop page) hold for 50 ps edges at the pin on the nominal cell, and slower edges need longer pulses. aon_save_1 and aon_restore_1 each drive 16 pins, and pulses of 1 ns at save and restore fail at ss_1p08V_125C, and at tt_1p20V_25C with about 60 fF of wire on each of those nets. The width that these drivers need is not measured.

Every control input passes through two always-on inverters, and clk through one. Each pair of stages has its own clock inverter in the gated region, so every stage sees the polarity of clk. An inverter sits in front of each stage, so the stages hold din and its complement in turn, and q follows din after 16 falling edges. Note that q leaves the gated region without an isolation cell, because zarth_isolo_1 and zarth_isohi_1 are not drawn yet.

The clock is distributed in the Verilog. TritonCTS cannot build a tree from inverters alone: ``clock_tree_synthesis -buf_list zarth_inv_1 -root_buf zarth_inv_1`` stops with RSZ-0022 (no buffers found), and the library has no buffer yet. No step of the flow is timing-driven. The typical Liberty is read for linking, the placers take every cell's size from the LEF, and the block's timing is not analysed.

Floorplan
---------

The die is 130.56 um by 81.90 um. The core of 105.60 um by 56.70 um holds nine rows of 220 sites, which alternate N and FS from ROW_0 at the bottom. The tracks of Metal1 to Metal5 follow the template's grid (0.42 um vertical pitch from 0.21 um, 0.48 um horizontal pitch from 0.24 um), and the core's corner lies on that grid.

.. list-table::
   :header-rows: 1

   * - Region
     - Rows
     - Contents
   * - gated (header-gated)
     - ROW_0 to ROW_7
     - the 16 stages, 8 clock inverters, 16 data inverters, 8 switches, taps and fill
   * - always_on
     - ROW_8
     - 7 drivers, taps and fill

A header-gated region must start at an N row and hold an even number of rows, so that it is bounded by VSS rails. The flow derives the net of every rail from the region table and stops when two rows meet at a rail that would carry different nets, for example when the rows do not alternate. ROW_7 and ROW_8 share a VSS rail. The regions are exclusive fences, and the instances enter them by name. The placers read a fence through a group of the same name, and after placement the flow checks that every instance lies in a row of its own region.

tapcell places zarth_tap at both ends of every row. The block has no footer-gated row, and the flow stops if a zarth_tap lies in a row whose ground rail is not VSS, because its substrate tie would join VVSS to the true ground. A switch is placed as a fixed instance in every gated row before global placement, at the left end of ROW_0, ROW_2, ROW_4 and ROW_6 and at the right end of the others. pdngen's power-switch insertion is not used, because it removes a switch that spans a single row (PDN-0223). SLEEP is an ordinary signal from aon_sleep_1.

clk_leaf_0 is fixed in ROW_1 over the island of switch_0, so that a VDD-tied cell lies directly above an island cell across their shared rail. The flow stops if no such pair exists after placement. The runs of the figures below found 8 such pairs, and the routed DRC covers them.

Global placement runs at a target density of 0.7. The cells of the gated region need 0.62 of its free area, so the target stands. Every gated row holds two stages, which with its switch, taps and inverters take 78.72 um on average. At 200 sites detailed placement stopped with DPL-0017 on stage_10. The 220 sites leave room for a third stage beside a row's switch and taps (102.72 um).

Retention inputs
----------------

In sleep the headers are off, and VVDD falls by the leakage of the gated cells until it settles where the headers' off current meets that leakage. The core NWell of a retention cell falls with it. The library holds no discharge device, and without one VVDD can settle far above 0 V at ss, so that gated outputs sit at a partial level for the whole sleep. The D of every zarth_rdff_1, zarth_rdff_tg_1 and zarth_rlat_1 must therefore be low through every sleep, because a D at the supply forward-biases the drain of T1's PMOS into the fallen well (16.8 mA in a probe, "Design review of the library architecture", R17). D is driven from the gated domain or through zarth_isolo_1, which clamps its output to 0 while ISO is high ("Zarth library architecture", section "Retention flip-flop").

``zarth::check_retention_d`` runs right after the regions are made, before anything is placed. The driver of D is the instance whose output pin lies on D's net, or the block input on that net. The flow stops on every retention cell that breaks the rule, and names the instance, its D net and the driver.

.. list-table::
   :header-rows: 1

   * - D is driven by
     - Result
   * - a cell in a header-gated region
     - accepted
   * - a cell in a footer-gated region
     - accepted only for a stage in a footer-gated region, because a footer-gated output rises toward the supply in sleep
   * - zarth_isolo_1 in an always-on region
     - accepted
   * - any other cell in an always-on region (zarth_isohi_1 among them)
     - refused
   * - a block input named in ``low_inputs`` in flow.tcl
     - accepted
   * - any other block input
     - refused, because a block input counts as always-on
   * - a cell in no region of the table
     - refused
   * - no driver, two or more drivers, or a supply net
     - refused, as is a D that is connected to no net

The flow does not know which SLEEP switches a region. It takes every gated region to sleep at once, and a stage may take D from any header-gated region. An input may be named in ``low_inputs`` only when the chip holds it low through every sleep.

In shiftreg16 no D comes from a block input, and ``low_inputs`` is empty. data_0 inverts din inside the gated region and drives stage_0, and every later stage takes D from the data inverter on the previous stage's Q. The flow reports 16 retention cells whose D is low through sleep.

Supplies
--------

.. list-table::
   :header-rows: 1

   * - Net
     - Shapes
     - Connects
   * - VDD
     - top Metal1 rail of ROW_8, a horizontal Metal5 strap in every row, TopMetal ring
     - VDD of the always-on cells, TVDD of every island cell
   * - VSS
     - VSS Metal1 rails, a horizontal Metal5 strap in every row, TopMetal ring
     - VSS of every cell, TVSS of every island cell
   * - VVDD_0 to VVDD_3
     - the shared Metal1 rail of ROW_0 and ROW_1, ROW_2 and ROW_3, and so on
     - VDD of the gated cells and of the two switches of the rail's rows

pdngen draws every rail as VDD or VSS, extended to a ring of TopMetal1 (vertical) and TopMetal2 (horizontal), 2 um wide with 2 um spacing and 2 um from the core. The Metal5 straps are 0.8 um wide, centred 1.50 um (VDD) and 4.02 um (VSS) above the bottom of each row, and reach the ring through TopVia1. The project's Tcl then moves the power rail of each gated row pair to its own VVDD net, trimmed to the core and without its vias to the ring. Each gated rail is therefore fed by its two switches alone. The four rails are separate nets, because nothing joins them outside the cells.

The supply pins are connected after placement, from the rails that each cell lands on. OpenROAD does not route secondary supply pins, so the project's via-stack script connects them. At every crossing of a cell's TVDD or TVSS Metal2 track with its row's strap of the same net it drops a stack of Via2_YX, Via3_XY and Via4_YX, with Metal3 and Metal4 pads of 0.76 um by 0.21 um that meet the kit's least area. One cut a level carries 0.4 mA, the cut layers' DCCURRENTDENSITY in the technology LEF, which is eight times the header's rated 50 uA. The script stops when a row lacks its strap or holds two of one net, when a track misses its strap, when a rail is missing, split or shared by two nets, and when a zarth_tap lies in a footer-gated row. After routing, the stacks are counted again against the pins that need them.

Signals are routed on Metal2 to Metal4. Metal1 is left to the cells and Metal5 to the straps.

Figures
-------

The figures come from ``time make block`` after removing the block's .odb, .def and .gds, on this machine with three threads, and from the logs that it wrote.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die area
     - 10,693 um2 (130.56 um by 81.90 um)
   * - Core area
     - 5,988 um2, of which 4,049 um2 is cells other than fill (68 percent)
   * - Instances
     - 714: 16 zarth_rdff_1, 8 zarth_hdrsw_x4, 31 zarth_inv_1, 18 zarth_tap, 641 zarth_fill_1
   * - Via stacks
     - 40 (TVDD and TVSS of 16 stages, TVDD of 8 switches)
   * - Signal wiring
     - 1,476 um and 218 vias, no violation after detailed routing
   * - Run time
     - 33.7 s, 33.6 s and 33.4 s wall in three runs, of which pin access in detailed routing took 30 s
   * - Run time on two cores
     - 60.2 s wall under ``taskset -c 2,3``, with other jobs loading the machine (load average 4.1), and the same DEF

Sign-off
--------

``signoff run signoff/zarth.toml --only routed -v`` passed every item of routed on this block: each cell is used as now drawn, KLayout's deck found no violation, and LVS matched 710 devices. The check leaves out timing, antennas and density. The fault ``tests/faults/dropped_via.patch`` removes the first Via1 that stands alone in the DEF's NETS section after detailed routing, and routed must fail on it. ``signoff run signoff/zarth.toml --only faults -v`` last ran on the block before the mixed zarth_rdff_1, where routed:lvs caught it with the input clk cut from the gates of aon_clk.

``signoff run --early`` cannot judge this block, because it takes a configuration of kind block and signoff/zarth.toml is of kind cells. The flow's own tap check stands in.

Tests
-----

``tests/block_cases.py`` runs the flow's Tcl in OpenROAD on small DEF cases from ``tests/cases/block``. They cover the rail plan and its errors, the moved rails and the supply connections, the regions, the switches, the pair across the rail, the tap check in a footer-gated row, the via stacks dropped and counted (with one stack too few, a stack on the wrong net and none), a track that misses its strap, a missing strap, limits of the strap's reach and height at and 5 nm past the limit, rails in pieces in either order, and a garbled and a missing DEF. The retention-input cases use tests/cases/block/retention.def.in, in which the same netlist is refused with its D inverter in the always-on region and accepted with it in the gated region. Further cases cover an always-on flip-flop as the driver, a footer-gated driver of a header-gated stage and of a footer-gated one, zarth_isolo_1 and zarth_isohi_1, zarth_rlat_1 and zarth_rdff_tg_1 (abstracts in planned.lef), a latch without D, a block input named low and not named, two faults in one run, no driver, two drivers, a supply net, an unconnected D, cells in no region, and a garbled DEF and a missing LEF. The 63 cases took 7 s.
