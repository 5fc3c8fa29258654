Retention benches
=================

Three benches show that zarth_rdff_1 keeps its bit while its gated rail is collapsed, that it holds the bit with the clock stopped, and what one sleep costs. Each is a plain ngspice deck that the sign-off runs on the extracted netlists (zarth_hdrsw_x4 with resistance and capacitance, zarth_rdff_1 with capacitance) at tt_1p20V_25C and ss_1p08V_125C. Each prints its figures as ``name = value``, and the limits are the rows of ``signoff/zarth.limits.toml`` that name the bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Rows
   * - retention_rdff_1
     - ``benches/retention/retention_rdff_1.sp``
     - retention_rdff_1_q, _control, _balloon, _collapse
   * - hold_rdff_1
     - ``benches/hold/hold_rdff_1.sp``
     - hold_rdff_1_q, _toggle
   * - sleep_cycle
     - ``benches/sleep_cycle/sleep_cycle.sp``
     - sleep_cycle_breakeven (stretch)

The figures on this page were printed by

.. code-block:: sh

   signoff sim signoff/zarth.toml retention_rdff_1 hold_rdff_1 sleep_cycle

Retention
---------

Each domain of the retention deck is one zarth_rdff_1 whose VDD pin is the gated rail VVDD of its own zarth_hdrsw_x4. A discharge device, an sg13_lv_nmos of 1.0 um by 0.13 um from VVDD to ground with its gate on SLEEP, pulls the rail down while SLEEP is high, so that VVDD collapses within a nanosecond and not by leakage alone. The discharge device belongs to the deck, not to the library, which holds none. In a block VVDD falls by leakage alone once the headers are off, and can settle far above 0 V at ss (see the block page). TVDD comes from an ideal source at the supply, and TVSS and VSS are ground. D reaches the flip-flop through a buffer of two inverters on VVDD (sg13_lv_nmos of 0.74 um and sg13_lv_pmos of 1.12 um), so that it falls with the rail in sleep, as a D driven from the gated domain does. A D held at the supply from outside the domain would forward-bias the drain of T1's PMOS into the collapsed core well and hold VVDD up. Four domains run in one transient: a saved 0 and a saved 1, each once with RESTORE and once without it (the control runs). All edges take 50 ps.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Step
     - Checked
   * - 2 to 4
     - CLK pulse, D at the opposite value
     -
   * - 6 to 7
     - SAVE
     - BL and BLB hold the opposite value at 9.5 ns
   * - 10
     - D takes the value to save
     -
   * - 12 to 14
     - CLK pulse, then CLK stays low
     - Q holds the value at 16.5 ns
   * - 16
     - D returns to the opposite value and holds it to the end
     -
   * - 17 to 18
     - SAVE
     - BL and BLB hold the value from 20.5 ns
   * - 22
     - SLEEP rises, the header opens and the discharge device turns on
     - VVDD falls below 0.1 V before SLEEP falls
   * - 22 to 10022
     - sleep
     - VVDD and the balloon
   * - 10022
     - SLEEP falls
     - VVDD rises above 95% of the supply before 10032 ns
   * - 10032 to 10034
     - CLK pulse, the core takes the opposite value
     - Q holds the opposite value at 10036 ns
   * - 10037 to 10038
     - RESTORE, in the control runs none
     -
   * - 10045
     - Q is read
     - q_error_v, control_error_v

Because the first SAVE writes the opposite value, the second SAVE overwrites the balloon from 1 to 0 in one domain and from 0 to 1 in the other. The wake clock writes the opposite value into the core, so RESTORE must flip the loop back, and without RESTORE Q must stay at the opposite value.

SAVE and RESTORE are 1 ns pulses at half swing with CLK held low, above the least widths that ``pulse_rdff_1`` finds at ss (0.68 ns for SAVE and 0.59 ns for RESTORE). SAVE ends 4 ns before SLEEP rises. RESTORE starts 15 ns after SLEEP falls and 3 ns after the wake clock. Closer spacing was not simulated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - q_error_v
     - distance of Q from the rail of the saved value at 10045 ns, the worse of the saved 0 and 1 (also printed alone as q_error_0_v and q_error_1_v)
   * - control_error_v
     - distance of Q from the rail of the opposite value at 10045 ns in the control runs, the worse of 0 and 1 (control_error_0_v, control_error_1_v)
   * - balloon_droop_v
     - largest distance of BL or BLB from the rail of the bit that it must hold, at 9.5 ns and from 20.5 ns to 10037 ns, in all four domains. The window takes in the wake and the wake clock
   * - rail_residual_v
     - largest magnitude of VVDD from 122 ns to 10022 ns in all four domains

A run prints no figure, and the sign-off reports its rows as not measured, when the core does not hold the saved value before the second SAVE or the opposite value before RESTORE (within 10% of the rail), when VVDD does not fall below 0.1 V while SLEEP is high or does not rise above 95% of the supply before the wake clock. Every measure is used by a later line, so a measure that finds nothing voids the run in the sign-off, as does any ngspice error.

The deck integrates with the gear method. With the trapezoidal method the discharged rail rang by about 6 mV from one time step to the next.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1p20V_25C
     - ss_1p08V_125C
   * - q_error_v
     - 0.1 V
     - 1 uV
     - 2 uV
   * - control_error_v
     - 0.1 V
     - 2 uV
     - 5 uV
   * - balloon_droop_v
     - 0.1 V
     - 8.8 mV
     - 7.8 mV
   * - rail_residual_v
     - 0.1 V
     - 2.5 uV
     - 7.5 uV

The balloon figure at both corners is BLB of the saved-0 domain, which the edge of the wake clock lifts above TVDD. No balloon node loses its bit.

Hold
----

The hold deck feeds four zarth_rdff_1 from ideal VDD and TVDD sources. Each is set up as in the retention deck (CLK pulse at 2 ns with D at the opposite value, SAVE at 6 ns, D at the held value from 10 ns to 16 ns, CLK pulse at 12 ns), so that at 16 ns the core holds the value and the balloon the opposite one. CLK is then grounded for 1 ms and RESTORE stays low. In two runs D holds the opposite value, and in the other two it toggles with a 1 us period from 20 ns to the end.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - q_error_v
     - largest distance of Q from the rail of the held value from 16 ns to 1000016 ns with D held, the worse of 0 and 1 (q_error_0_v, q_error_1_v)
   * - toggle_error_v
     - the same with D toggling (toggle_error_0_v, toggle_error_1_v)

A run prints no figure when the balloon does not hold the opposite value or Q the held value at 16 ns, or when D has not toggled after 999 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1p20V_25C
     - ss_1p08V_125C
   * - q_error_v
     - 0.1 V
     - 0.61 mV
     - 0.79 mV
   * - toggle_error_v
     - 0.1 V
     - 0.61 mV
     - 0.79 mV

Both figures are those of the held 1. The held 0 gives 0.34 mV at tt and 0.52 mV at ss with D held, and 0.35 mV and 0.53 mV with D toggling.

Sleep cycle
-----------

Four zarth_rdff_1 holding 0, 1, 0 and 1 share one zarth_hdrsw_x4 and its VVDD, with a discharge device as in the retention deck. D of a flip-flop holding 1 is tied to VVDD, so that it falls with the rail in sleep. Their CLK is pulsed once at 2 ns and stays low. Before SAVE the balloons hold 1, 1, 0 and 0, so that SAVE writes one bit each way. SAVE is pulsed from 10 ns to 12 ns, SLEEP is high from 15 ns to 1015 ns and RESTORE is pulsed from 1025 ns to 1027 ns. The deck checks that the balloons hold the data at 14 ns, that VVDD falls below 0.1 V and rises above 95% of the supply before RESTORE, and that every Q holds its value at 1040 ns, and prints no figure otherwise.

Two more domains of four flip-flops run beside it at their operating points, one asleep with SLEEP high and no discharge device, and one awake with SLEEP low. Their states are checked at 1040 ns. The states of all three domains are held by ``.ic`` while the operating point is found and released for the transient. A ``.nodeset`` does not serve, because at tt the solver falls back to gmin stepping on the floating VVDD of the asleep domain and drops it. The transient takes steps of at most 1 ns. With 20 ns steps the charge integrals were up to tens of percent off, and the charge from TVDD during the save phase even changed sign.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - e_tvdd_fj
     - the supply times the charge from TVDD from 9 ns to 215 ns and from 1015 ns to 1037 ns, which leaves out the steady part of the sleep
   * - e_save_fj, e_restore_fj, e_sleep_fj
     - the supply times the charge that the pin's source gives while it rises and stays high, as a driver on the supply would draw it (SLEEP from 15 ns to 215 ns). The gate of the discharge device has a source of its own and is not counted
   * - cycle_energy_fj
     - the sum of the four
   * - sleep_current_na
     - current from TVDD of the asleep domain, whose VVDD settles where the header's off current meets the flip-flops' leakage
   * - awake_leakage_na
     - current from TVDD of the awake domain with the clock stopped
   * - breakeven_us
     - cycle_energy_fj over the supply times (awake_leakage_na less sleep_current_na), the sleep after which a sleep cycle has saved its energy. It is not printed when the sleep current is not below the awake leakage

The current that the always-on D sources drive into the flip-flops is not counted in either current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_25C
     - ss_1p08V_125C
   * - e_tvdd_fj
     - 329.0
     - 267.5
   * - e_save_fj
     - 23.3
     - 18.6
   * - e_restore_fj
     - 33.5
     - 26.6
   * - e_sleep_fj
     - 30.0
     - 22.9
   * - cycle_energy_fj
     - 415.7
     - 335.6
   * - sleep_current_na
     - 0.353
     - 3.195
   * - awake_leakage_na
     - 1.129
     - 5.129
   * - breakeven_us
     - 446
     - 161

The sleep current is below the awake leakage at both corners, so the break-even has a value at both. The stretch row sleep_cycle_breakeven (at most 5 us) is missed at both. How the sleep current divides between the header and the flip-flops was not measured.

The bench of the plan also passes one Q through an isolation cell into an always-on zarth_inv_1 and reports their largest supply current while Q decays. zarth_isolo_1 is not drawn yet, so that part is not in the deck.

The energies at tt were compared with a hand calculation from the netlists that the sign-off simulated. The VVDD capacitance is the wiring capacitance of VDD and of the nets that the wake charges (X, B and CLKB of a flip-flop holding 0, and A, R, Q, CLKB, the two middle nets of the feedback switch and D, which the deck ties to VVDD, of one holding 1) to every other net, plus the gates on those nets at 1.812 fF/um, the A pin capacitance of zarth_inv_1 in ``lib/zarth_tt_1p20V_25C.lib`` over its gate width. SAVE and RESTORE are counted the same way, and SLEEP takes the 18.56 fF of the Liberty. Diffusions, short-circuit current and the work of SAVE and RESTORE inside the cell are left out. Each energy is the capacitance times the supply squared, and each measured energy must lie within 0.8 to 1.4 times its hand value, a window that no ratio it accepts can stay inside when doubled or halved.

.. list-table::
   :header-rows: 1

   * - Energy
     - Measured (fJ)
     - By hand (fJ)
     - Ratio
   * - e_tvdd_fj
     - 329.0
     - 141.3
     - 2.328
   * - e_save_fj
     - 23.3
     - 24.1
     - 0.965
   * - e_restore_fj
     - 33.5
     - 38.0
     - 0.880
   * - e_sleep_fj
     - 30.0
     - 26.7
     - 1.122
   * - cycle_energy_fj
     - 415.7
     - 230.2
     - 1.806

On the mixed cell e_tvdd_fj and cycle_energy_fj lie outside the window. The command lists both as misses, and they stand in ``signoff/pending`` until the hand calculation covers the short-circuit current of the wake and the save phase. A rerun of the tt deck at steps of 0.5 ns, with the wake phase split at 1024 ns, gave 42.6 fC from TVDD in the save phase, 138.8 fC from 1015 ns to 1024 ns and 92.9 fC from 1024 ns to 1037 ns. The wake up to 1024 ns is 1.18 times the hand figure of VVDD. The rest falls in the save phase and around RESTORE, which the hand calculation leaves out.

Faults and checks
-----------------

Two faults of ``tests/faults`` are planted by the sign-off's [[fault]] entries, in the stick file and the schematic alike, and redrawn by zarthgen with the hardening rules. Each planted cell passes DRC and LVS in ``signoff run signoff/zarth.toml --only drc,lvs`` on a copy with the patch applied and the built LEF in ``lef/``. ``signoff run signoff/zarth.toml --only faults`` printed the figures below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
     - Figure
   * - balloon_on_vvdd
     - the three balloon PMOS moved from the TVDD island into the core NWell, with sources and bodies on VDD, at 0.30 um, the least width of a core row (the cell grows to 69 sites)
     - retention_rdff_1_balloon
     - 1.22 V at tt, 1.13 V at ss
   * - no_feedback_switch
     - the feedback path between R and A removed, both halves and all four devices
     - hold_rdff_1_q
     - 1.20 V at tt, 1.08 V at ss

``tests/retention_checks.py`` runs each bench through ``signoff sim`` on a copy of ``signoff/zarth.toml`` whose deck is edited as ``tests/cases/retention/cases.json`` lists. The retention and sleep-cycle benches must report no value without the discharge device and with SLEEP low, and every bench must report no value with a measure that cannot trigger, with an undefined subcircuit and with an ngspice that exits with 1. The collapse, wake, 10% and toggle thresholds are each tried just inside and just past, each worst of 0 and 1 is tried with only one of the two wrong, and the break-even is checked with no saving and with a saving of 1%. The netlists of the clean runs at tt are then simulated again with RESTORE gated by BL (both errors must read at least 90% of the supply), with the balloon on VDD and with T1 always on, and the energies are compared with the hand calculation above. The RESTORE stacks are found by connection from A, so either order of a stack is planted. With T1 always on, the loop of the mixed cell holds a 0 against D at 1, so only the rows of the hold bench (q_error_v and toggle_error_v) must read at least 90% of the supply. Under ctest, beside the other tests of the flip-flop on three cores, the command took 9 min 9 s and printed 103 results, of which two failed (the energy comparisons above, listed as misses since) and one was a miss (the break-even row).

.. code-block:: sh

   $PYTHON_EXE tests/retention_checks.py --root . --work build/retention_checks --jobs 2
