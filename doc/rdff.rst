Retention flip-flop
===================

zarth_rdff_1 is a D flip-flop that captures on the falling edge of CLK and keeps its bit through sleep in a balloon latch on the always-on supply. It is a mixed cell. The core, with the local clock inverter and T1, runs on the gated rails VDD and VSS and has its PMOS in an NWell on VDD, so that in sleep the core's well falls with VVDD and no core junction is left reverse-biased against TVDD. The SAVE and RESTORE paths, their complement inverters and the balloon run on TVDD and TVSS in one short TVDD island. Every NMOS body is on TVSS. The schematic is ``cells/zarth_rdff_1.spice``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data, captured on the falling edge of CLK
   * - CLK
     - input
     - clock
   * - SAVE
     - input
     - copies the core into the balloon while high
   * - RESTORE
     - input
     - copies the balloon into the core while high
   * - Q
     - output
     - the captured bit, driven from the gated rails
   * - TVDD
     - power
     - always-on supply
   * - TVSS
     - ground
     - true ground
   * - VDD
     - power
     - gated supply rail of the row
   * - VSS
     - ground
     - ground rail of the row

Core
----

The core follows the proposed master-slave flip-flop of "A Master-Slave Flip Flop for Low Voltage Systems with Improved Power-Delay Product" (section III, Previous Designs, and its Figure 4). A transmission gate T1 passes D into node A while CLK is high, and the master inverter drives X from A. A second transmission gate T2 passes X into B while CLK is low. A clocked switch closes the loop from the slave back into A, and a local inverter makes CLKB from CLK.

Three changes are made to the paper's circuit. The feedback is taken from R, the output of an inverter on B that drives nothing else, and Q has its own inverter on B, because a load on the Q pin would overwrite a value that has just been captured. The feedback switch is complementary (an NMOS gated by CLKB beside a PMOS gated by CLK), so that A is held at the full level in both states. Its PMOS is narrow because it turns on as CLK falls, before CLKB rises and while R still holds the old value. Each half of the switch has a second device in series, gated by RESTOREB and RESTORE, so that the loop is cut while RESTORE is high and RESTORE charges A alone. The two halves are broken into two rows between their devices, so that the diffusions of A and R keep the redundant-pair spacing. The core has eighteen transistors. All lengths are 0.13 um.

.. list-table::
   :header-rows: 1

   * - Stage
     - Nets
     - NMOS width
     - PMOS width
   * - clock inverter
     - CLK to CLKB
     - 0.74 um
     - 0.30 um
   * - T1
     - D to A, on while CLK is high
     - 0.74 um
     - 0.30 um
   * - master inverter
     - A to X
     - 0.74 um
     - 1.12 um
   * - T2
     - X to B, on while CLK is low
     - 0.74 um
     - 1.12 um
   * - feedback inverter
     - B to R
     - 0.74 um
     - 0.30 um
   * - feedback switch
     - R to A, on while CLK is low and RESTORE is low
     - 0.74 um and 0.74 um in series
     - 0.30 um and 0.30 um in series
   * - output inverter
     - B to Q
     - 0.74 um
     - 1.12 um

While CLK is high, A follows D and B holds the last bit on its own capacitance. When CLK falls, T1 turns off, T2 passes X into B, and the feedback switch closes the loop A, X, B, R. Q then equals the bit that D had at the edge. The loop is static while CLK is low, and B is a dynamic node while CLK is high.

The clock inverter's PMOS is narrow to keep the load on CLK low. On the schematic, PMOS of 0.50, 0.74 and 1.12 um gave no faster CLK-to-Q delay at either corner (the fall delay grew by up to 14 percent at tt).

Balloon
-------

The balloon holds BL, the bit of A, and BLB, its complement. BL is driven from BLB by an inverter of two fingers, and BLB from BL by a keeper whose NMOS half is cut while SAVE is high, so that the narrow SAVE stack does not have to overpower it. SAVE is a clocked inverter from R into BLB, and RESTORE a clocked inverter from BLB into A. In each stack the devices gated by SAVE, RESTORE and their complements sit next to the output and the data devices next to the rails, so that the drains that A sees do not depend on the balloon's bit. The PMOS half of RESTORE is two stacks in parallel. The complement inverters make SAVEB and RESTOREB on TVDD and TVSS.

Every always-on device sits in the short island (PMOS of at most 0.23 um, NMOS under it of at most 0.44 um, see the template page) and is sized for sleep leakage where it sets no critical charge or write width.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS width
     - PMOS width
   * - SAVEB and RESTOREB inverters
     - 0.30 um
     - 0.22 um
   * - SAVE stack, R into BLB
     - 0.30 um and 0.30 um in series
     - 0.22 um and 0.22 um in series
   * - RESTORE stack, BLB into A
     - 0.30 um and 0.30 um in series
     - two stacks of 0.22 um and 0.22 um in series
   * - balloon inverter, BLB to BL
     - two fingers of 0.30 um
     - two fingers of 0.22 um
   * - balloon keeper, BL to BLB
     - 0.30 um and 0.30 um in series, cut while SAVE is high
     - 0.22 um

SAVE and RESTORE are held low in normal operation, and Liberty and the logic check take them as low. A sleep follows the sequence below.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Condition
   * - 1
     - stop CLK low
     - the loop is static
   * - 2
     - pulse SAVE for at least save_min_ns
     - the core is copied into the balloon
   * - 3
     - raise SLEEP
     - the headers open and VDD falls
   * - 4
     - sleep
     - only TVDD cells draw current
   * - 5
     - lower SLEEP
     - VDD recovers above 95% of the supply
   * - 6
     - pulse RESTORE for at least restore_min_ns
     - A, X, B and Q take the balloon's value
   * - 7
     - restart CLK
     - normal operation

save_min_ns and restore_min_ns are the widths that ``pulse_rdff_1`` finds (see Widths of SAVE and RESTORE). They hold for 50 ps edges at the pin on the nominal cell, and a pulse with slower edges must be longer.

D must be low through every sleep. It is driven from the gated domain, or through an isolation cell (zarth_isolo_1) that clamps it to 0 while ISO is high. An always-on D at the supply would forward-bias the drain of T1's PMOS into the collapsed core well. The block flow refuses a retention cell whose D comes from an always-on cell other than an isolation cell (see the block page).

Clock-high limit
----------------

B is held only by its charge while CLK is high, so the high phase of the clock has an upper limit, which Liberty cannot express. The bench ``dynamic_rdff_1`` (``benches/dynamic/dynamic_rdff_1.sp``) stores 0 in one instance and 1 in another, raises CLK, moves D to the other bit, so that T2 leaks that level into B, and lowers CLK again after a trial time. Q must stay within 10 percent of its rail while CLK is high and take the new bit after the fall. For each bit the time is bisected on a log scale between 1 ns and 100 ms, with 14 halvings after both ends are tried, and the shorter of the two bits is clk_high_max_ns. It has a stretch row of at least 500 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Storing 0
     - Storing 1
     - clk_high_max_ns
   * - tt_1p20V_25C
     - 264 us
     - 154 us
     - 153732
   * - ss_1p08V_125C
     - 73.0 us
     - 15.9 us
     - 15936

The figures are those of ``signoff run signoff/zarth.toml`` on the extracted cell. The test ``dynamic_bench`` repeats the ss figure of each bit with a single transient whose clock never falls (within 0.1 percent), and checks that the figure is the shorter bit both as drawn, where storing 1 is shorter, and when a 1 Gohm resistor from B to ground makes storing 0 the shorter, and that an upper end just short of the longer time is refused as not bracketed. With CLK held high longer than the limit, B settles where its leakage currents balance. At tt with D high that is 0.32 V, where VDD draws 0.23 uA through the inverters on B, which the Liberty's leakage of that state does not include.

Sleep current
-------------

In sleep only TVDD feeds the cell. The bench ``sleep_leak_rdff_1`` (``benches/sleep_leak/sleep_leak.py``, a command bench of ``signoff/zarth.toml``) holds VDD and D at 0 V, CLK, SAVE and RESTORE low and TVDD at the supply, and sets the balloon to each bit with a nodeset on BL and BLB. One operating point serves both bits, each in its own instance with its own TVDD source. BL and BLB must lie within 10% of their rails. bit_current_na is the TVDD current of the worse bit, and the locked rows ask at most 0.15 nA at tt and 0.60 nA at ss (stretch 0.047 nA and 0.24 nA, a tenth of the awake leakage of sg13g2_dfrbp_1).

The bench splits the current by the devices that draw it. It groups the transistors by their connections (stacks joined through unnamed nets, classed by their output and gate nets), so that the same split runs on the schematic and on the extracted cell. Each device's current into its terminals on TVDD or on a net within 10% of it is read from the kit model's operating point and sorted into gate current (tunnelling through the oxide), junction current (drain and source leakage into the body, with gate-induced and avalanche current) and channel current (the rest). Capacitors carry nothing at DC, so the parts add up to the TVDD current, and the bench fails when they are more than 1% apart. The test ``sleep_leak_bench`` compares the total with the sum of its parts and with a sum of single kit transistors at their sleep levels (within 0.75 to 1.33 at ss), and refuses the worse bit picked out of order, each window just past its limit and every missing or garbled input.

The table gives the split in nA from ``signoff sim signoff/zarth.toml sleep_leak_rdff_1`` on the extracted cell. The clock inverter and T1 sit in the core, whose well falls with VDD, so they draw nothing from TVDD, and the core's share is the gate current of the feedback NMOS that RESTOREB holds on.

.. list-table::
   :header-rows: 1

   * - Group
     - tt, stored 0
     - tt, stored 1
     - ss, stored 0
     - ss, stored 1
   * - balloon
     - 0.031
     - 0.031
     - 0.152
     - 0.131
   * - SAVE stack
     - 0.004
     - 0.009
     - 0.012
     - 0.060
   * - RESTORE stack
     - 0.009
     - 0.018
     - 0.069
     - 0.116
   * - SAVEB and RESTOREB inverters
     - 0.013
     - 0.013
     - 0.070
     - 0.070
   * - core
     - 0.016
     - 0.016
     - 0.003
     - 0.003
   * - of all groups, channel
     - 0.035
     - 0.048
     - 0.218
     - 0.292
   * - of all groups, gate
     - 0.039
     - 0.039
     - 0.009
     - 0.010
   * - of all groups, junction
     - 0.000
     - 0.000
     - 0.079
     - 0.078
   * - total
     - 0.074
     - 0.087
     - 0.306
     - 0.380

The worse bit is stored 1 at both corners, 0.087 nA at tt and 0.380 nA at ss, within the rows ``sleep_leak_rdff_1_tt`` (0.15 nA) and ``sleep_leak_rdff_1_ss`` (0.60 nA) and above their stretch figures. The first drawn cell, with every PMOS body on TVDD and unit-width SAVE, RESTORE, complement and clock devices on TVDD, drew 0.303 nA at tt and 3.67 nA at ss for a stored 1, of which 1.07 nA at ss was the junction current of its core PMOS drains.

Layout
------

The cell is 59 sites wide (28.32 um by 6.30 um, 178.4 um2 by its LEF size) and follows the mixed plan of the template page. The short TVDD island lies on the left, with the always-on PMOS in one row inside its ntap ring and the always-on NMOS under it, inside the TVSS ptap ring. The core lies on the right in an NWell on VDD, which reaches the cell's right edge as a logic cell's does, with its NMOS below it above the TVSS ptap strip. No substrate tie touches the VSS rail. The island's PMOS row is ordered so that the RESTORE stacks, and so A, lie next to the core. ``cells/zarth_rdff_1.stick`` gives the device rows.

The storage nodes A, X, B, R, BL and BLB are named on the text layer Storage.text. zarthgen keeps every diffusion of one node of each redundant pair of ``rules/hardening.json`` at least 1.5 um from every diffusion of the other (A with R, X with B, A and R with BL, X and B with BLB, BL with BLB), and refuses the cell otherwise. T2 joins X to B through one channel, and no spacing can part the two diffusions of one device, so that pair of diffusions is the only one exempt (``one_device`` in the rules). The feedback path from R to A holds two devices in series and is broken into two rows between them, so A and R keep the full spacing.

Checks
------

The critical charge, SAVE and RESTORE and the strikes on the control complements are checked by one command. The netlist is an argument, so the same command runs on the schematic and on the extracted cell. It copies the netlist into the work folder first, and every run reads that copy. The ctest ``rdff_checks`` runs it on the cell that ``signoff extract signoff/zarth.toml zarth_rdff_1`` extracts.

.. code-block:: sh

   signoff extract signoff/zarth.toml zarth_rdff_1 --to build/rdff_extracted --out build/rdff_extract_log
   $PYTHON_EXE tests/rdff_checks.py --root . --netlist build/rdff_extracted/zarth_rdff_1.spice --work build/rdff_checks --jobs 3
   $PYTHON_EXE tests/rdff_checks.py --root . --netlist cells/zarth_rdff_1.spice --work build/rdff_checks_schematic --jobs 2

``benches/rdff/rdff.py`` writes the decks. Each ngspice run has its own folder with the lines of ``benches/review/.spiceinit`` beside the deck, one thread, and the models from ``cornerMOSlv.lib`` at tt_1p20V_25C (mos_tt, 1.20 V, 25 C) and ss_1p08V_125C (mos_ss, 1.08 V, 125 C). The instance is ``xdut``. A net that the extraction splits into ``NAME__N`` pieces is probed on the piece with the most terminals. A bit is read as held when the node is within 10% of its rail. A design check that fails is printed as MISS with its figures and listed at the end, and the command still exits with 0. A check that cannot run fails the command: a missing or garbled netlist or log line, a non-zero exit of ngspice, a failed measure, an aborted transient or a bisection that does not bracket. The same command runs the checks of the checks (windows just past each limit, garbled and incomplete logs, a bracket that flips at both ends and one that holds at both ends, a measure past the end of a transient, an ngspice that exits with 1, a kit named nokit, and a copy of the netlist whose RESTORE is gated by BL instead of BLB, which must not pass). The figures below are those of the first command under ctest. On the extracted cell it gave 138 checks passed, 3 listed misses (the strikes on the complements at ss, below) and none failed. The schematic run was not repeated on the redrawn cell.

Capture
-------

The bench ``capture_rdff_1`` (``benches/capture/capture_rdff_1.sp``) runs the eight capture cases as eight instances in one transient. Each instance first stores the old value with a full clock cycle, sees D change while CLK is low and captures the new value on the next falling edge, with SAVE and RESTORE low. The clock edges are the fastest and slowest slews of the Liberty index (0.0186 ns and 2.5074 ns from 20% to 80%, so full ramps of 0.031 ns and 4.18 ns), and Q carries no load or the largest Liberty load, 0.3 pF. Q is read 10 ns after the capturing edge has ended. A case whose old value is not stored in both Q and A voids the run. q_error_v is the largest distance of Q from the rail of the captured value over the eight cases, and the locked row ``capture_rdff_1_q`` asks at most 0.1 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - q_error_v
   * - tt_1p20V_25C
     - 5.2e-8 V
   * - ss_1p08V_125C
     - 3.5e-5 V

The figures are those of ``signoff sim signoff/zarth.toml capture_rdff_1``. The test ``capture_bench`` runs the same cases through ``capture_deck`` of ``benches/rdff/rdff.py`` at tt and requires each Q within 5 mV of the bench's, on the cell as drawn and on a copy whose feedback PMOS is widened to 2.24 um. That copy loses a 0 over a 1 at the fast slew and gives q_error_v of 1.2 V. The test also requires the worst case to be picked in both orders and a run without an old value or without a netlist to be void.

Widths of SAVE and RESTORE
--------------------------

The bench ``pulse_rdff_1`` (``benches/pulse/pulse_rdff_1.sp``) finds the least SAVE width that overwrites a balloon holding the opposite bit, and the least RESTORE width that flips the loop to the balloon's bit, in both directions. Each step clocks the first bit into the core, saves it with a 3 ns SAVE, turns D and clocks the other bit in, so that SAVE fights the balloon's keeper and RESTORE fights the loop, and the set-up is checked before the pulse under test. That pulse rises at 9 ns with 50 ps edges, so its width at half swing is the width searched. Two nanoseconds after its falling edge A, R, Q and BL must lie within 10% of the written bit's rail and X, B and BLB within 10% of the other. Each width is bisected in one ngspice process between 0.06 ns and 4.06 ns, both ends first and then 12 halvings, so the result lies within 1 ps of the last width that failed. A bracket whose ends both write or both fail, ends in the wrong sense, or a broken set-up stop the run without a figure. save_min_ns and restore_min_ns are the slower direction of each, and the locked rows ask at most 1.0 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
   * - SAVE, 1 over 0
     - 0.369 ns
     - 0.678 ns
   * - SAVE, 0 over 1
     - 0.332 ns
     - 0.571 ns
   * - save_min_ns
     - 0.369 ns
     - 0.678 ns
   * - RESTORE to 1
     - 0.339 ns
     - 0.587 ns
   * - RESTORE to 0
     - 0.223 ns
     - 0.373 ns
   * - restore_min_ns
     - 0.339 ns
     - 0.587 ns

The figures are those of ``signoff sim signoff/zarth.toml pulse_rdff_1``. The test ``pulse_bench`` repeats each width at ss with single transients at 0.95 and 1.05 times it, which must fail and write, checks that the slower direction is picked in both orders on two copies of the netlist with narrowed stack devices, and refuses brackets whose ends both write or both fail, swapped ends, and an upper end two steps short of the found width.

These widths hold for 50 ps edges at the pin on the nominal cell, without mismatch, and a pulse with slower edges must be longer. SAVE writes BLB through two 0.30 um NMOS in series against the keeper, and a slow edge leaves little of the pulse at the full level. In shiftreg16 one zarth_inv_1 drives the 16 SAVE pins and another the 16 RESTORE pins, and 1 ns pulses at the block's save and restore inputs leave balloons unwritten, so that wrong bits are shifted out after RESTORE, at ss_1p08V_125C, and at tt_1p20V_25C with about 60 fF of wire on each of those nets. The width that such a driver needs is not measured. A sleep sequence must give SAVE and RESTORE at least these widths at the corner of use, and more where its edges are slower than 50 ps.

SAVE and RESTORE
----------------

Each run clocks the inverse of the wanted value into the core and saves it, clocks the wanted value in and saves it, and then clocks the inverse in again, so that the second SAVE must overwrite the balloon and RESTORE must flip the loop. CLK stays low from then on, and RESTORE is pulsed for 2 ns. A control run without the RESTORE pulse must end at the inverse. These runs are made with VDD on. The retention bench repeats the sequence with a real header and a collapsed rail (see the retention page). On the extracted cell both overwrite directions and both restores pass at both corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Saved
     - RESTORE
     - BL after first SAVE (V)
     - BL after second SAVE (V)
     - Q before (V)
     - A end (V)
     - Q end (V)
     - Result
   * - tt_1p20V_25C
     - 1
     - pulsed
     - -0.000
     - 1.200
     - 0.000
     - 1.200
     - 1.200
     - ends at 1
   * - tt_1p20V_25C
     - 1
     - none
     - -0.000
     - 1.200
     - 0.000
     - 0.000
     - 0.000
     - ends at 0
   * - tt_1p20V_25C
     - 0
     - pulsed
     - 1.200
     - 0.000
     - 1.200
     - 0.000
     - 0.000
     - ends at 0
   * - tt_1p20V_25C
     - 0
     - none
     - 1.200
     - 0.000
     - 1.200
     - 1.200
     - 1.200
     - ends at 1
   * - ss_1p08V_125C
     - 1
     - pulsed
     - -0.000
     - 1.080
     - 0.000
     - 1.080
     - 1.080
     - ends at 1
   * - ss_1p08V_125C
     - 1
     - none
     - -0.000
     - 1.080
     - 0.000
     - 0.000
     - 0.000
     - ends at 0
   * - ss_1p08V_125C
     - 0
     - pulsed
     - 1.080
     - -0.000
     - 1.080
     - 0.000
     - 0.000
     - ends at 0
   * - ss_1p08V_125C
     - 0
     - none
     - 1.080
     - -0.000
     - 1.080
     - 1.080
     - 1.080
     - ends at 1

Critical charge
---------------

A double-exponential current with a rise constant of 10 ps and a fall constant of 100 ps is injected towards the opposite rail: at A or R 1 ns after CLK has fallen, with CLK held low and SAVE and RESTORE low, and at BL or BLB in sleep, with VDD, D, CLK, SAVE and RESTORE at 0 V and TVDD at the supply. The pulse is ngspice's ``exp`` source with both delays equal, i(t) = I0 (exp(-t/100 ps) - exp(-t/10 ps)), so its charge is I0 times 90 ps. The node and Q are read 10 ns after the pulse, so that a loop left near its balance point by a charge close to the critical one has settled. The stored value has flipped when both are within 10% of the opposite rail and has held when both are within 10% of their own rail, and anything else fails the run. The critical charge is the least charge that flips the stored value. It is found in one ngspice process by a bisection over 1 fC to 300 fC that first simulates both ends and then takes 12 steps, so the result lies within 0.073 fC of the last charge that held. The target is 10 fC at both corners. The integral of the source current for a 10 fC pulse into A was 10.0000 fC at tt on the extracted cell, against the analytic 111.11 uA times 90 ps, within the window of 2%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node
     - Stored
     - State
     - Critical charge
   * - tt_1p20V_25C
     - A
     - 1
     - hold
     - 16.62 fC
   * - tt_1p20V_25C
     - A
     - 0
     - hold
     - 33.12 fC
   * - tt_1p20V_25C
     - R
     - 1
     - hold
     - 34.87 fC
   * - tt_1p20V_25C
     - R
     - 0
     - hold
     - 86.85 fC
   * - tt_1p20V_25C
     - BL
     - 1
     - sleep
     - 24.07 fC
   * - tt_1p20V_25C
     - BL
     - 0
     - sleep
     - 44.87 fC
   * - tt_1p20V_25C
     - BLB
     - 1
     - sleep
     - 16.18 fC
   * - tt_1p20V_25C
     - BLB
     - 0
     - sleep
     - 17.64 fC
   * - ss_1p08V_125C
     - A
     - 1
     - hold
     - 13.99 fC
   * - ss_1p08V_125C
     - A
     - 0
     - hold
     - 25.09 fC
   * - ss_1p08V_125C
     - R
     - 1
     - hold
     - 28.23 fC
   * - ss_1p08V_125C
     - R
     - 0
     - hold
     - 64.00 fC
   * - ss_1p08V_125C
     - BL
     - 1
     - sleep
     - 17.42 fC
   * - ss_1p08V_125C
     - BL
     - 0
     - sleep
     - 30.27 fC
   * - ss_1p08V_125C
     - BLB
     - 1
     - sleep
     - 12.83 fC
   * - ss_1p08V_125C
     - BLB
     - 0
     - sleep
     - 13.19 fC

The least figure is BLB holding 1 in sleep at both corners, 16.2 fC at tt and 12.8 fC at ss, and the least of the core is A holding 1 at ss, 14.0 fC, so every static node keeps the 10 fC target. The bisection of A holding 1 is repeated at each corner by a second simulation, two single strikes at 0.95 and 1.05 times the bisected charge, which must hold and flip, and the single strikes also refuse a charge twice and half the bisected one. The integral of the source current of a 10 fC pulse was 9.995 fC into A and 10.003 fC into BL in sleep.

Strikes on the control complements
----------------------------------

SAVEB, RESTOREB and CLKB are high while SAVE, RESTORE and CLK are low. A strike that pulls one of them down turns on the PMOS of its path: SAVEB opens the SAVE stack and cuts the keeper's NMOS half, RESTOREB opens the RESTORE stacks and the feedback cut, and CLKB the PMOS of T1. Each run holds a 1 in the balloon and strikes 10 fC towards TVSS, in hold (VDD on, 0 in the core, D at 1, CLK low) and in sleep (VDD and D at 0 V). A run passes when BL and BLB stay within 10% of their rails, A stays within 10% of its rail in sleep, and Q ends at 0 in hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node
     - State
     - Node least (V)
     - BLB most (V)
     - A most (V)
     - Result
   * - tt_1p20V_25C
     - SAVEB
     - hold
     - 0.535
     - 0.022
     - 0.001
     - held
   * - tt_1p20V_25C
     - RESTOREB
     - hold
     - 0.748
     - 0.005
     - 0.010
     - held
   * - tt_1p20V_25C
     - CLKB
     - hold
     - 0.870
     - 0.000
     - 0.012
     - held
   * - tt_1p20V_25C
     - SAVEB
     - sleep
     - 0.535
     - 0.022
     - 0.040
     - held
   * - tt_1p20V_25C
     - RESTOREB
     - sleep
     - 0.740
     - 0.005
     - 0.047
     - held
   * - ss_1p08V_125C
     - SAVEB
     - hold
     - -0.022
     - 0.205
     - 0.002
     - disturbed
   * - ss_1p08V_125C
     - RESTOREB
     - hold
     - 0.415
     - 0.007
     - 0.029
     - held
   * - ss_1p08V_125C
     - CLKB
     - hold
     - 0.615
     - 0.001
     - 0.019
     - held
   * - ss_1p08V_125C
     - SAVEB
     - sleep
     - -0.022
     - 0.204
     - 0.039
     - disturbed
   * - ss_1p08V_125C
     - RESTOREB
     - sleep
     - 0.406
     - 0.008
     - 0.115
     - disturbed

At ss a 10 fC strike on SAVEB lifts BLB to 0.20 V and one on RESTOREB in sleep lifts A to 0.115 V. The balloon keeps its bit in every run, but the rule asks that the path stay shut, so the three runs are listed misses and stand in ``signoff/pending`` (``plan:test:complement_strikes``). The complement inverters have PMOS of 0.22 um, the widest a short island holds, and a second finger did not fit the area limit. The hand estimate of the command takes the node's capacitance at the hold operating point and the on-device curve, and the simulated drop of SAVEB is 1.04 times it at tt and 1.06 times at ss (window 0.6 to 1.1). By the estimate the SAVE path starts to open above about 8.6 fC at tt and 6.4 fC at ss.

Datasheet
---------

The table compares the cell with sg13g2_dfrbp_1 of the kit, before and after the redraw. The figures of zarth_rdff_1 come from ``lib/zarth_tt_1p20V_25C.lib`` and ``lib/zarth_ss_1p08V_125C.lib`` (``make views``), the sleep current from ``sleep_leak_rdff_1`` (``signoff sim signoff/zarth.toml sleep_leak_rdff_1``) and the kit's from its own Liberty files. CLK to Q is taken at a clock slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at D and CLK slews of 0.3294 ns (the kit's interpolated there). The first drawn cell's figures are those of the Liberty committed before the redraw.

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawn, tt
     - Redrawn, tt
     - Redrawn, ss
     - sg13g2_dfrbp_1, tt
     - sg13g2_dfrbp_1, ss
   * - area (LEF size)
     - 359.9 um2
     - 178.4 um2
     - 178.4 um2
     - 52.6 um2
     - 52.6 um2
   * - CLK to Q, rise and fall
     - see its Liberty
     - 0.333, 0.217 ns
     - 0.527, 0.327 ns
     - 0.287, 0.262 ns
     - 0.429, 0.398 ns
   * - setup, D rise and fall
     - see its Liberty
     - 0.164, 0.335 ns
     - 0.212, 0.380 ns
     - 0.162, 0.149 ns
     - 0.252, 0.216 ns
   * - hold, D rise and fall
     - see its Liberty
     - 0.032, 0.188 ns
     - 0.039, 0.155 ns
     - -0.107, -0.069 ns
     - -0.156, -0.081 ns
   * - D capacitance
     - 36.5 fF
     - 16.5 fF
     - 16.5 fF
     - 1.55 fF
     - 1.46 fF
   * - CLK capacitance
     - 12.4 fF
     - 10.6 fF
     - 10.4 fF
     - 2.80 fF
     - 2.61 fF
   * - awake leakage (Liberty)
     - see its Liberty
     - 279 pW
     - 1382 pW
     - 567 pW
     - 2634 pW
   * - sleep current, worse bit
     - 0.303 nA
     - 0.087 nA
     - 0.380 nA
     - none (no retention)
     - none
   * - least SAVE, RESTORE width, 50 ps edges
     - see its bench
     - see Widths of SAVE and RESTORE
     - see Widths of SAVE and RESTORE
     -
     -
   * - clock-high limit
     - 195 us
     - 154 us
     - 15.9 us
     -
     -

The targets of the redraw were D and CLK capacitance of at most 6 fF and a CLK-to-Q delay of at most 1.15 times the kit's. The fall delay meets it (0.83 and 0.82 times), the rise does not (1.16 and 1.23 times), and both capacitances stay above it, because D drives A through T1 and A carries the master inverter's gates, the feedback switch, the RESTORE outputs and about 7 fF of wire from the island. These misses stand in ``signoff/pending`` (``plan:target:rdff_1_pins``).

D must be low through every sleep, driven from the gated domain or through zarth_isolo_1 clamping it to 0 while ISO is high. SAVE and RESTORE pulses must be at least save_min_ns and restore_min_ns at the corner of use (the retention bench uses 1 ns with 50 ps edges). These widths hold for 50 ps edges at the pin on the nominal cell, and slower edges need longer pulses (see Widths of SAVE and RESTORE for the block's 1 ns pulses, which fail). CLK must not stay high longer than the clock-high limit.
