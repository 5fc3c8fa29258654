zarthchar
=========

zarthchar writes the library's Liberty at both corners from the netlists that ``signoff extract`` writes, so that the sign-off re-simulates exactly the netlist that was characterised. It runs the extraction itself into the folder that ``--extracted`` names, writes one ngspice deck for each grid point, leakage state and search, runs them in parallel with one ngspice thread each, and writes one Liberty file for each corner.

.. code-block:: sh

   zarthchar --corners char/corners.json --cells char/cells.json --lef build/lef/zarth.lef \
       --config signoff/zarth.toml --extracted build/extracted --out build --jobs 2

``make liberty`` runs this form, and ``make views`` copies ``build/lib/*.lib`` into ``lib/``, where the files are committed. ``char/specify.py`` then writes the Verilog models with specify delays taken from ``lib/zarth_tt_1p20V_25C.lib``. The sign-off compares the committed Liberty and Verilog with the rebuilt ones.

``char/specify.py`` and the tests read Liberty through ``char/libreader.py``, which parses it with the liberty-parser package (0.0.29). ``make`` installs the package into ``build/venv``, a virtual environment that also sees the packages of ``$PYTHON_EXE``, and the tests run in it. The package keeps no line numbers, so a fault inside a group is reported with the group's path (for example ``cell (zarth_rdff_1) pin (Q) timing 1``) and only a syntax error with its line.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
     - Index points
   * - tt_1p20V_25C
     - mos_tt
     - 1.20 V
     - 25 C
     - sg13g2_inv_1 of the kit's sg13g2_stdcell_typ_1p20V_25C.lib
   * - ss_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C
     - sg13g2_inv_1 of the kit's sg13g2_stdcell_slow_1p08V_125C.lib

The seven slew points (0.0186 to 2.5074 ns) and seven load points (0.001 to 0.3 pF) are read from the kit's Liberty of the same corner each time zarthchar runs. The model sections and the order of the ``.lib`` lines are those that the sign-off uses.

The library is characterised and checked at these two corners only. Hold at a fast or hot corner is not characterised. A four-stage shift path of zarth_rdff_1 with zarth_inv_1 data inverters, clocked by zarth_inv_1 leaves as in shiftreg16, was seen to shift wrong bits with slow clock edges, inside the Liberty's max_transition, at tt, 1.2 V, 125 C and at ff, 1.32 V, 125 C. On the slow falling edge the launching stage's Q changes while T1 of the receiving stage still conducts.

Cells
-----

``char/cells.json`` lists every cell with its role, its supply pins and, for a cell with logic, its inputs and the Liberty function of each output. The area comes from the cell's SIZE in the built LEF, and the port order from the extracted subcircuit.

.. list-table::
   :header-rows: 1

   * - Role
     - Liberty
   * - logic
     - pins, delay and transition tables, internal energy, pin capacitance, leakage of every input state
   * - welltap
     - area, supply pins, ``dont_touch`` and ``dont_use``
   * - filler
     - the same, and ``is_filler_cell``
   * - switch
     - ``switch_cell_type : coarse_grain``, ``dont_touch`` and ``dont_use``, ``pg_function`` and ``switch_function`` on the switched rail, the switch pin with ``switch_pin`` and its capacitance, and the leakage of both states of the switch pin
   * - flipflop
     - an ``ff`` group, the clock-to-output arc on the storing edge, setup and hold of the data pin, the minimum pulse widths of the clock, pin capacitance, and the leakage of every clock and data state

Every cell has a ``pg_pin`` group for each supply pin, and every signal pin names its related power and ground pins. The library maps VDD and TVDD to the corner's supply, and VSS and TVSS to 0 V. A logic cell relates its pins to its primary pins, and a flip-flop names them pin by pin, as described under Flip-flops.

Measurement
-----------

The input is a straight ramp whose 20 to 80 percent time is the table's slew, so that its full swing lasts slew / 0.6. The other inputs are held at a side state under which the output follows the input. Where several side states qualify, each grid point takes the delay, transition and energy of the slowest one, because the tables carry no ``when``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - input at 50 percent of the supply to output at 50 percent
   * - Transition
     - output from 20 to 80 percent, or from 80 to 20 percent
   * - Internal energy
     - charge from the power supplies times the supply, less the leakage of the final state over the run, less the load's C V squared where the output rises
   * - Pin capacitance
     - charge from the input's source over the whole run, divided by the supply, at the middle grid point
   * - Leakage
     - power from every source at a supply level, inputs included, in each input state; the cell's figure is the mean of the states

A run fails when the output ends more than 5 percent of the supply from its rail, when its transition is not positive, or when the input charge has the wrong sign. The largest time step is 1/20 of a unit inverter's output edge at the point's load (20 ps plus 4 kohm times the load), between 1 and 20 ps. The transient ends 2 ns plus 40 ns/pF times the load after the ramp.

The switch pin of a power switch is driven by a ramp up to the supply and back, at the middle slew, while the always-on supply and the switched rail are held at the supply by sources. Its capacitance is the charge of each edge divided by the supply. Leakage is taken once with the switch off (the switch pin in the state where ``switch_function`` holds, the rail at 0 V) and once on (the rail at the supply). Both figures are written to ``build/char/switches.csv`` as well as to the Liberty. ``switch_function`` gives the condition under which the rail is off, as the Liberty Reference Manual defines it, so zarth_hdrsw_x4 carries ``switch_function : "SLEEP"``.

Bisection
---------

Every threshold search runs all its steps inside one ngspice process: the deck sets a parameter with ``alterparam``, reloads the circuit with ``reset``, runs the analysis and sets ``okv`` to 0 or 1. Both ends of the bracket are tried first, and a search whose ends give the same result fails as not bracketed. Then a fixed number of halvings follows (12 from a stated bracket, 6 from a bracket centred on a neighbouring grid point's result). The search result is the middle of the last bracket.

The first search in use is the switching threshold of each arc, the input level at which the output equals the input, from a stated bracket of 0.25 to 0.75 of the supply. zarthchar writes it to ``build/char/thresholds.csv``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Switching threshold
   * - zarth_inv_1
     - tt_1p20V_25C
     - 0.606 V
   * - zarth_inv_1
     - ss_1p08V_125C
     - 0.545 V

These values were read from ``build/char/thresholds.csv`` after ``make library``. The test ``threshold_sweep`` repeats them with a DC sweep of the same netlist and requires agreement within 1 mV.

Flip-flops
----------

A flip-flop is described in ``char/cells.json`` by the keys below. The library part of the file adds ``constraint_slews``, the indices of the corner's slews that the constraint tables take (0, 3 and 6, that is 0.0186, 0.3294 and 2.5074 ns), and ``seeded_steps``. ``char/corners.json`` gives ``search_step_ps``, the largest time step of every search run (10 ps).

.. list-table::
   :header-rows: 1

   * - Key
     - zarth_rdff_1
     - Meaning
   * - ``clock``
     - CLK, falling
     - the clock pin and its storing edge; only the falling edge is characterised
   * - ``data``, ``output``
     - D, Q
     - the data pin, and the output that carries the stored bit
   * - ``held``
     - SAVE and RESTORE at 0
     - pins held at one level in every run, and named in every ``when``
   * - ``related_pins``
     - D, CLK and Q to VDD and VSS; SAVE and RESTORE to TVDD and TVSS
     - the power and ground pg pin of every signal pin
   * - ``stored_nodes``
     - a and r at the bit, x and b at its complement
     - inner nodes that carry the stored bit
   * - ``dynamic_nodes``
     - b while CLK is high
     - stored nodes that only their charge holds at that clock level
   * - ``retained_nodes``
     - bl at 1 and blb at 0
     - a latch that the held pins cut off from the data path, whose state no pin sets
   * - ``retained_states``
     - [0], that is bl at 0 and blb at 1
     - the states in which the latch is started in every run: 1 as ``retained_nodes`` gives it, 0 the other way round; one or both, and only with ``retained_nodes``
   * - ``pushout``
     - 0.1
     - growth of the clock-to-output delay that a constraint allows
   * - ``brackets``
     - setup -0.5 to 1.5 ns, hold -0.5 to 0.5 ns, pulse 0.01 to 2 ns
     - hand brackets of the searches
   * - ``seed_margin``
     - 0.5 ns
     - added to the half width of a seeded bracket

The related pins follow the circuit: D feeds the master inverter, CLK the clock inverter, and Q is driven by the output inverter, all on VDD and VSS, while SAVE and RESTORE drive their complement inverters on TVDD and TVSS. VDD and VSS are ``primary_power`` and ``primary_ground``, TVDD and TVSS ``backup_power`` and ``backup_ground``. The Liberty cell holds ``ff (IQ, IQN)`` with ``clocked_on : "!CLK"`` and ``next_state : "D"``, and Q has ``function : "IQ"``. It carries no internal power.

Every run starts with the clock high and the data at the complement of the bit to be stored, and a first clock fall stores that complement, so that each measured output edge is a change. The edges that set the state use the fastest slew of the grid. The balloon of zarth_rdff_1 (bl and blb) keeps whatever SAVE last wrote, and no pin sets it. Every run starts it by ``.ic`` in each state that ``retained_states`` names, and where two states are named, the slower delay, the larger constraint and the mean leakage are stated. The cell as first drawn moved the fall delay from CLK to Q by 5.6 to 6.7 percent with the balloon's state, and was run in both states. The redrawn cell is run in one, with bl at 0 (``retained_states`` [0]), which halves its runs. With SAVE and RESTORE low the balloon reaches node a only through the RESTORE stack, whose enables now sit next to a, and it no longer moves the arcs: on the extracted cell at tt, both states give each delay and transition of Q within 0.01 percent of each other at slews of 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns and loads of 0.001, 0.0234 and 0.3 pF. The order of the stack is not what keeps the balloon out of the redrawn core: a copy with the old order (the blb-gated devices next to a) moves the delays by at most 0.36 percent and the transition of Q rising by at most 1.7 percent over the same points, and one with the old order and the old widths (1.48 um NMOS, 1.07 um PMOS) by 0.52 and 0.98 percent at 0.0186 ns and 0.0234 pF. The leakage of a clock and data state moves by up to 6.6 percent with the balloon's state (256 to 331 pW over the states and both balloon states at tt, 1326 to 1442 pW at ss), and the cell's figure with bl at 0 lies 0.7 percent (tt) and 0.6 percent (ss) below the mean of both balloon states.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Clock-to-output delay and transition
     - clock falling through 50 percent to the output at 50 percent, and the output from 20 to 80 percent, at every slew and load of the grid; ``cell_rise`` stores a 1 and ``cell_fall`` a 0
   * - Setup
     - the least time from the data's 50 percent point to the clock's, with the data moving to the bit, at which the bit is stored
   * - Hold
     - the least time from the clock's 50 percent point to the data's, with the data moving away from the bit, at which the bit is kept
   * - Minimum pulse width, high and low
     - the least time between the 50 percent points of the two clock edges of a high pulse (a low pulse) at which the bit is stored; the widest over both bits is stated
   * - Pin capacitance
     - charge from the pin's source over a rise and over a fall at the middle slew, each divided by the supply
   * - Leakage
     - power from every source at a supply level, inputs included, in each state of clock and data with the held pins at their levels, with the balloon in the states of ``retained_states`` (their mean where there are two); the cell's figure is the mean of the states

A bit counts as stored when the output lies within 10 percent of the supply of the bit's rail at a sample time after the storing edge, and when its last crossing of half the supply towards the bit comes no later than 1.1 times the clock-to-output delay of a reference run. The reference run is the same deck with a setup, hold or pulse so long that the data and clock ramps finish 0.5 ns apart. Each run ends with one more clock pulse that stores the bit in any case, so the output's last crossing always exists, and a failed capture shows as a crossing at that pulse, far past 1.1 times the reference delay. The delay is taken from the storing edge, which is the falling edge that ends a high pulse and the one that starts a low pulse. In the clock-to-output runs the data changes while the clock is low, so that the delay carries no push-out from a short setup.

Setup and hold are tables of three data slews (``index_1``, ``constrained_pin_transition``) by three clock slews (``index_2``, ``related_pin_transition``), ``rise_constraint`` for a rising data edge. A rising data edge stores a 1 in the setup runs and keeps a 0 in the hold runs. The pulse widths are tables over the same three clock slews, and below one ramp the pulse is a triangle whose 50 percent points are the stated width apart.

Each search is one ngspice process, as described under Bisection, which runs the reference first. The first point of every table starts from the hand bracket with 12 steps. Every other point is seeded from its neighbour, the point to its left or, in the first column, the point above, and takes 6 steps over the neighbour's result plus and minus ``seed_margin`` and half the change of the data ramp and of the clock ramp (of both clock ramps for a pulse). A threshold anywhere in a ramp moves from its 50 percent point by half the ramp at most, and the margin covers what the circuit adds. A run of zarthchar with ``seeded_steps`` 12 and ``seed_margin`` 2.0 found the largest step beyond the ramp bound at 0.21 ns (hold of D falling at D slew 2.5074 ns, between clock slews 0.0186 and 0.3294 ns, tt), less than half the margin. A seeded point is therefore known to within half its last bracket, which is 12 ps next to the first point, 36 ps at the slowest slews and 65 ps for a pulse width at the slowest clock. A pulse bracket starts no lower than the hand bracket. A search fails when it is not bracketed, when its longer end fails while the shorter passes, or when its reference does not store the bit. The searches are written to ``build/char/constraints.csv``.

Leakage is an operating point with every stored node, the balloon and the output started by ``.nodeset``, the stored bit being the data's. In the states where the clock leaves a node dynamic, that node is held at its bit by a source whose own current is left out, because at the operating point it would settle where its leakage currents balance. For zarth_rdff_1 at tt, b then settles at 0.32 V with CLK and D high, and VDD draws 0.23 uA through R and Q (273 nW from all sources), a state that the cell reaches only after tens of microseconds (the bench ``dynamic_rdff_1`` in ``benches/dynamic``). A run fails when a stored node, the balloon or the output is more than 10 percent of the supply from its level.

Failures
--------

zarthchar stops at the first failure in the order of its runs, prints the cell, the corner and the point (the leakage state, the arc with its slew and load, or the search) with the reason and the run's log, and removes every ``.lib`` and ``.lib.part`` file from its output folder ``OUT/lib``, stale ones included. A missing netlist, an ngspice run that exits with an error or prints an error line, a measure that did not trigger, a result line that cannot be read, and an unbracketed search each fail this way. After a failure no further run is started.

The test ``zarthchar_cli`` runs zarthchar on a 2 by 2 grid from the netlists of ``make library``, with stale Liberty files in place, and requires each of these cases to exit 1 with the cell, corner, point and reason in its message and no Liberty file left: a missing netlist, an ngspice that exits 1 (``tests/cases/char/failing_ngspice.sh``), an inverter whose NMOS line is removed (its output never falls), thresholds just below and just above the stated bracket, a garbled cell list, a missing corner list, a flip-flop whose ``retained_states`` holds a 2, and a switch whose ``switch_function`` is missing or cannot be parsed. A good run must write both corners with all four cells, and a run of the switch alone must give the Liberty lines of a coarse-grain header, a switch pin with a capacitance, and a Verilog model without a specify block.

The same test runs zarth_rdff_1 alone at tt on the 2 by 2 grid, with constraint slews of 0.0186 and 0.3294 ns. The run must give the ``ff`` group, the falling-edge arc, the setup, hold and pulse-width tables and the backup pg pins, 24 searches each inside its bracket and each in the balloon state that ``retained_states`` names, and a specify block from ``char/specify.py``. It must exit 1 when ``brackets`` is missing, when the clock's edge is rising, and when the setup bracket (0.5 to 1.5 ns) lies above the setup time, so that the first search is not bracketed.

The unit tests of ``char/tests/test_flipflop.cpp`` read a flip-flop entry and refuse 28 garbled entries (seven of them of ``retained_states``: missing beside ``retained_nodes``, given without it, no list, an empty list, a name, 0.5 and a state named twice) and five garbled library keys, start the latch in the named state in the clock-to-output and capacitance decks, run a cell without a retained latch once, take the widest pulse width and the largest constraint whatever the order, and check the seeded bracket, the refusals of a search result, a run that waits for another's outcome, and the Liberty text. On the schematic of zarth_rdff_1 they require the setup search to give the same time from either end of its bracket, refuse an upper end one final step short of that time as not bracketed and accept one a step past it, refuse a deck that halves once fewer than its search states, and fail on the measure of a cell whose output inverter has no NMOS.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure of zarth_inv_1
     - tt_1p20V_25C
     - ss_1p08V_125C
   * - Rise delay, 0.0966 ns and 0.0234 pF
     - 0.117 ns
     - 0.162 ns
   * - Fall delay, 0.0966 ns and 0.0234 pF
     - 0.104 ns
     - 0.146 ns
   * - Input capacitance of A
     - 3.37 fF
     - 3.25 fF
   * - Leakage, A low and A high
     - 37.5 and 78.5 pW
     - 132 and 475 pW

.. list-table::
   :header-rows: 1

   * - Figure of zarth_rdff_1
     - tt_1p20V_25C
     - ss_1p08V_125C
   * - CLK to Q rise and fall, 0.0186 ns and 0.001 pF
     - 0.218 and 0.112 ns
     - 0.365 and 0.175 ns
   * - CLK to Q rise and fall, 0.0966 ns and 0.0234 pF
     - 0.332 and 0.217 ns
     - 0.527 and 0.327 ns
   * - Setup of D rising and falling, both slews 0.0186 ns
     - 0.093 and 0.074 ns
     - 0.164 and 0.119 ns
   * - Hold of D rising and falling, both slews 0.0186 ns
     - 0.008 and -0.002 ns
     - 0.015 and 0.013 ns
   * - Minimum pulse width of CLK high and low, 0.0186 ns
     - 0.135 and 0.180 ns
     - 0.229 and 0.300 ns
   * - Capacitance of D, CLK, SAVE and RESTORE
     - 16.5, 10.6, 4.3 and 6.9 fF
     - 16.5, 10.4, 4.3 and 6.9 fF
   * - Leakage, CLK low with D low and high, CLK high with D low and high
     - 313, 271, 264 and 266 pW
     - 1359, 1432, 1326 and 1411 pW

The figures are taken from ``lib/zarth_tt_1p20V_25C.lib`` and ``lib/zarth_ss_1p08V_125C.lib`` as written by ``make views``. The capacitance of D is taken with CLK high, when D charges node a through T1; over the states that the sign-off's runs try, they find 3.6 to 16.5 fF at tt. The test ``hand_delay`` compares the rise and fall delay at 0.0186 ns and 0.3 pF with a hand calculation (the load and the extracted capacitance on Y, charged to half the supply by the mean of the device's saturation currents at full and half drain voltage, from a DC run of the extracted devices). At tt the table gives 0.844 ns rise and 0.674 ns fall, against 0.838 and 0.664 ns by hand.

The test ``hand_delay_rdff`` repeats this for zarth_rdff_1 at tt, 0.0186 ns and 0.3 pF. By hand, the clock inverter charges CLKB, the master inverter and T2 in series charge B, and the output inverter charges the load and the wiring on Q, each node to half the supply, with the node capacitances taken as the extracted wiring (twice for a net that swings the other way) and the gate charge of the devices on the node, simulated alone. In the redrawn cell the clock inverter is on VDD and VSS, and the feedback switch meets its RESTORE cut at f1 and f2, which the gate charges hold at r. The table gives 1.068 ns rise and 0.794 ns fall against 0.968 and 0.711 ns by hand, 1.10 and 1.12 times, within the window of 0.74 to 1.35. The CLK capacitance of 10.58 fF is 1.003 times the hand figure of wiring and gate charge. The test also requires the simulated cell to keep Q through the rising clock edge and change it after the falling one, and refuses copies of the Liberty with a ``rising_edge`` arc and with ``cell_rise`` and ``cell_fall`` exchanged.

It then simulates the point at 0.0186 ns and 0.0234 pF with bl at 0 and at 1. Each delay and transition of Q must agree between the two states within 1 percent, and the table must lie within 2 percent of each run. The states agree within 0.01 percent (0.3018 ns rise and 0.1839 ns fall), and the table gives 0.3016 and 0.1837 ns. A copy of the extracted netlist with one PMOS enable of the RESTORE stack gated by TVSS, so that the balloon reaches a through it, must be refused by the same check: the balloon moves its fall delay by 18.9 percent and its rise delay by 1.6 percent. A copy with the old order of the stack (the gates of the two series devices of each half exchanged, so that the blb-gated devices sit next to a) is simulated as well and its figures printed, but not judged, because it moves the delays by 0.17 percent (rise) and 0.00 percent (fall) and the transitions by 0.39 and 0.33 percent, within the agreement.

The sign-off's checks ``liberty``, ``logic`` and ``rebuilt`` pass their items of zarth_rdff_1 at both corners, and ``arcs`` passes its setup, hold, pulse-width, delay, transition and capacitance items, as run by ``signoff run signoff/zarth.toml --only drc,lvs,pex,lef,original,abutment,logic,liberty,arcs,rebuilt``; the transition of Q falling gives 140.0 ps in the table against 139.9 ps in ngspice at tt (0.0186 ns, 0.039 pF) and 558.9 against 560.0 ps at ss (0.174 ns, 0.108 pF). Three leakage items with CLK high fail, because the sign-off's operating point lets b float, where it settles away from its bit: at tt with D high b settles at 0.32 V and the sources give 273 nW against the table's 266 pW, at tt with D low at 1.04 V and 4.05 nW against 264 pW, and at ss with D high at 0.45 V and 5.16 uW against 1411 pW. The transient of ``hand_delay_rdff``, which stands in for the state with CLK and D high at tt, gives -2.6 pW from 200 to 300 ns, the mean of both balloon states, against the table's 266 pW, and fails: the rising clock edge leaves b 0.13 V below ground, and while b creeps back (still -0.085 V at 3 us) the NMOS on b leak less, and the VDD and CLK sources give current back until about 600 ns, so that the mean power reaches only 165 to 175 pW from 2 to 3 us. With CLK high and D low the same transient gives 308 pW from 200 to 300 ns at tt against 264 pW, and at ss 780 pW with D high against 1411 pW.
