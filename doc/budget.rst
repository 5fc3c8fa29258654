Budgets
=======

CI must end within 60 minutes on a machine with two cores, and within 30 minutes with eight. The design case is two cores.

CI time
-------

Each figure is the time that ``.ci/run`` printed on a clean clone of main, with HOME empty. The two-core run was confined with ``taskset -c 0,1 .ci/run``, so that ``nproc`` and every job count saw two cores.

.. list-table::
   :header-rows: 1

   * - Commit
     - Cores
     - Time
     - Limit
   * - 4e47161
     - 2
     - 2909 s
     - 60 min
   * - 4e47161
     - 8
     - 1488 s
     - 30 min
   * - f51170d
     - 2
     - 1875 s
     - 60 min
   * - 199ef57
     - 2
     - 1535 s
     - 60 min

The run of 199ef57 has the redrawn zarth_rdff_1, characterised in one balloon state, and 27 tests (805 s, rdff_checks and retention_checks the longest), and ended SIGNOFF OPEN with arcs and spec open under their pending rows. The run of f51170d adds the mixed test cell and the benches sleep_leak_rdff_1, pulse_rdff_1 and capture_rdff_1 with their tests (26 tests in 826 s, rdff_checks 560 s and retention_checks 512 s the longest), and ended SIGNOFF OPEN with arcs and spec open under their pending rows. The two runs of 4e47161 build zarthgen and zarthchar, draw and extract the five cells, characterise both corners (820 ngspice runs), run the 22 tests, place and route shiftreg16 and run the whole sign-off, which ended SIGNOFF OPEN with its open items (arcs and spec) in signoff/pending.

In the two-core run of ae99006, which took 3751 s, the characterisation took 13 to 14 minutes and ran twice, because ``make test`` made the library again. The drawn cells and the Liberty are now stamp files of the Makefile, so that the second ``make library`` does nothing. The tests took 1218 s in that run and 1194 s in the two-core run of 4e47161, close to half of the sum of their single times (2395 s in ae99006), with rdff_checks (925 s) and retention_checks (869 s) the longest. With eight cores the tests took 631 s, which the longest single test bounds. On two cores the sign-off took about nine minutes, of which the arcs and spec checks of zarth_rdff_1 and the four faults are the most.

Simulation runs
---------------

Without zarth_rdff_1 a characterisation (``make liberty``) starts 212 ngspice processes, 106 at each corner. Each corner holds 98 grid points of zarth_inv_1 (two input edges by seven slews by seven loads), two leakage states, one switching-threshold search of 14 operating points in one process, one leakage run each for zarth_tap and zarth_fill_1, and the capacitance run and two leakage runs of zarth_hdrsw_x4. The table below was measured before zarth_hdrsw_x4 was added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Slowest grid point
     - Its time
   * - tt_1p20V_25C
     - 103
     - A rise, slew 2.5074 ns, load 0.001 pF
     - 0.27 s
   * - ss_1p08V_125C
     - 103
     - A rise, slew 2.5074 ns, load 0.001 pF
     - 0.27 s

The times are wall-clock seconds of single runs, read from ``build/char/runs.csv`` after ``taskset -c 7 zarthchar --jobs 1 --no-extract``, which took 36 s for all 206 runs on one core while the unit tests ran on other cores for part of that time. The slowest points are the slowest input ramp into the smallest load, where the step limit is finest against the longest ramp; the fall edge of the same point was within 0.01 s of the rise. Under ``make library`` with eight workers the same points read up to 0.46 s, because the runs share the cores.

Flip-flop characterisation
--------------------------

zarth_rdff_1 adds 154 ngspice processes at each corner, so that ``make liberty`` now starts 520, 260 at each corner. Each corner holds 98 clock-to-output points (two output edges, seven slews and seven loads), 36 setup and hold searches, 12 pulse-width searches, four capacitance runs and four leakage operating points, all with the balloon in the one state that ``retained_states`` names in ``char/cells.json``. Until the redraw every point and search but the capacitance runs was made in both balloon states, 304 processes at each corner and 608 in all.

.. list-table::
   :header-rows: 1

   * - Runs of zarth_rdff_1, both corners
     - Count
     - Time on one core
   * - setup searches
     - 36
     - 216 s
   * - hold searches
     - 36
     - 161 s
   * - pulse-width searches
     - 24
     - 110 s
   * - clock-to-output points
     - 196
     - 174 s
   * - capacitance and leakage
     - 16
     - 26 s
   * - all
     - 308
     - 687 s

The times are the sums of the single runs in ``build/charwork/onecore/char/runs.csv``, written by ``taskset -c 2 build/cmake/zarthchar --corners char/corners.json --cells CELLS --lef build/lef/zarth.lef --no-extract --extracted build/extracted --out build/charwork/onecore --jobs 1``, where CELLS was ``char/cells.json`` with zarth_rdff_1 alone. The command took 11 min 27 s, and its Liberty of zarth_rdff_1 equals the one that ``make views`` wrote with three workers. The slowest single runs were the first setup search of each corner, D rising at slews of 0.0186 ns (21.9 s at tt, 12.6 s at ss), which takes 12 steps from the hand bracket. The tests (``ctest -j 3`` on cores 3 to 7) ran at the same time. The run of 608 processes of the cell as first drawn took 1779 s on one core in the same way; the redrawn cell's runs are shorter as well as fewer, so the two times do not give the share of the halving alone.

Under ``taskset -c 2-7 make library JOBS=3`` the characterisation of all five cells at both corners (520 runs) took 3 min 35 s from the first run's start to the last one's end, while the machine ran little else. Before the redraw, ``taskset -c 2,3 make views JOBS=2`` took 15 min 43 s, which is the whole of ``make library`` (the build, zarthgen, the extraction and the characterisation of all five cells at both corners, and the specify blocks) and the copies into ``lef/``, ``lib/`` and ``verilog/``. ``make library`` itself was not timed, because it shares ``build/`` with other work. The CI times above include this characterisation.
