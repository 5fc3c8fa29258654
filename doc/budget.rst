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
     - 65 s
     - 60 min
     - Debian packages present, zarthgen build, unit tests, the sign-off of zarth_inv_1, zarth_tap and zarth_fill_1
   * - 8
     - 45 s
     - 30 min
     - the same

Most of the sign-off time is the kit's DRC deck on the three cells and on the abutment array. The Liberty, arcs, routed and specification checks end at once while their inputs are missing, so the times grow as the characteriser, the benches and the routed block arrive.

Simulation runs
---------------

No ngspice run belongs to the project yet. The run count of a full characterisation and the time of one run at the slowest grid point are entered here with the characteriser.
