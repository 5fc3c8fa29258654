Budgets
=======

CI must end within 60 minutes on a machine with two cores, and within 30 minutes with eight. The design case is two cores.

CI time
-------

Each figure is the time that ``.ci/run`` printed on a clean clone of main, with HOME empty. The two-core run was confined with ``taskset -c 0,1 .ci/run``, so that ``nproc`` and every job count saw two cores.

.. list-table::
   :header-rows: 1

   * - Cores
     - Time
     - Limit
     - Contents
   * - 2
     - 112 s
     - 60 min
     - Debian packages present, zarthgen and zarthchar build, characterisation of both corners (206 ngspice runs), the eleven tests, the sign-off of zarth_inv_1, zarth_tap and zarth_fill_1
   * - 8
     - 42 s
     - 30 min
     - the same

These are the runs of commit 285037f. Both ended green with SIGNOFF OPEN, whose open items (routed and spec) all stand in signoff/pending.

In the two-core log the sign-off took 17 s (abutment, its last check, ended at 17 s) and the tests 11 s; the rest is the Debian check, the build of zarthgen and zarthchar, the layouts, the extraction and the characterisation. The routed check and most specification rows end at once while their blocks and benches are missing, so the times grow as they arrive.

Simulation runs
---------------

A full characterisation (``make liberty``) starts 206 ngspice processes, 103 at each corner. Each corner holds 98 grid points of zarth_inv_1 (two input edges by seven slews by seven loads), two leakage states, one switching-threshold search of 14 operating points in one process, and one leakage run each for zarth_tap and zarth_fill_1.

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
