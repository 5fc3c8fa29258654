# Review benches

These two ngspice decks test the zarth_rdff_1 capture against the load on Q and the supply current of an always-on inverter whose input is a decaying gated output. They are schematic netlists with the kit's sg13_lv_nmos and sg13_lv_pmos models and carry no layout parasitics. Every figure below is from the typical corner (mos_tt from cornerMOSlv.lib, 1.20 V, 25 C).

## Running

The decks must be run from this folder, because ngspice reads the `.spiceinit` beside them. That file is the kit's `libs.tech/ngspice/.spiceinit` with the kit named as `ihp-sg13g2` instead of `$PDK`, since PDK can be set to another kit in the shell. It also sets one thread. Only PDK_ROOT must be set.

    cd benches/review
    OMP_NUM_THREADS=1 ngspice -b capture_q_load.sp > /tmp/capture_q_load.log
    OMP_NUM_THREADS=1 ngspice -b crowbar_inverter.sp > /tmp/crowbar_inverter.log

Each figure is printed as `name = value`. capture_q_load.sp takes about 15 s and crowbar_inverter.sp under a second.

## Flip-flop capture

The deck holds three versions of the flip-flop, each at the kit's unit sizes (NMOS 0.74 um, PMOS 1.12 um, L 0.13 um) for the clock inverter, the transmission gates and the inverters.

| Version | Feedback into node A |
|---|---|
| nfb | the planned cell, an NMOS switch (0.30 um by 0.13 um, gate CLKB) from Q |
| pfb | a PMOS switch (0.30 um by 0.13 um, gate CLK) from Q |
| split | the NMOS switch of nfb, fed by an unloaded inverter on B, with Q driven by a second inverter on B |

Each version is instantiated twice. In the rise instance D goes from 0 to 1 and in the fall instance from 1 to 0. The old value is set by `.ic` on the loop nodes and clocked in once more on the CLK fall at 3 ns. Its Q is read at 4.9 ns (q_old) and matches the old value in every run. D changes at 4 ns, CLK is high from 5 ns to 7 ns with 50 ps edges, and the new value is captured on the fall at 7 ns. Q and A are read at 12.05 ns, 5 ns after the fall. Every Q carries the same load, swept over 0, 10, 30, 100 and 300 fF. The last is the largest index_2 value (0.3, in pF) of the sg13g2_inv_1 and sg13g2_dfrbp_1 delay tables in sg13g2_stdcell_typ_1p20V_25C.lib.

Q at 12.05 ns, in V. "lost" means that Q kept its old value.

| Version | D | 0 fF | 10 fF | 30 fF | 100 fF | 300 fF |
|---|---|---|---|---|---|---|
| nfb | 0 to 1 | 1.200 | 1.200 | 1.200 | 0.000 lost | 0.000 lost |
| nfb | 1 to 0 | 0.000 | 0.000 | 0.000 | 0.000 | 1.200 lost |
| pfb | 0 to 1 | 1.200 | 1.200 | 1.200 | 1.200 | 0.000 lost |
| pfb | 1 to 0 | 0.000 | 0.000 | 1.200 lost | 1.200 lost | 1.200 lost |
| split | 0 to 1 | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 |
| split | 1 to 0 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

Node A at 12.05 ns, in V. A single switch restores only a degraded level to A. This is about 0.76 V to 0.84 V for a 1 through the NMOS and about 0.43 V to 0.46 V for a 0 through the PMOS.

| Version | D | 0 fF | 10 fF | 30 fF | 100 fF | 300 fF |
|---|---|---|---|---|---|---|
| nfb | 0 to 1 | 1.154 | 0.840 | 0.760 | 0.000 | 0.000 |
| nfb | 1 to 0 | 0.000 | 0.000 | 0.000 | 0.000 | 0.753 |
| pfb | 0 to 1 | 1.200 | 1.200 | 1.200 | 1.200 | 0.472 |
| pfb | 1 to 0 | 0.425 | 0.457 | 1.200 | 1.200 | 1.200 |
| split | 0 to 1 | 1.068 | 1.068 | 1.068 | 1.067 | 1.067 |
| split | 1 to 0 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

## Always-on inverter on a decaying input

crowbar_inverter.sp sweeps the input of a unit inverter on a steady 1.20 V supply from 0 V to 1.20 V in 0.5 mV steps and reads the current drawn from the supply.

| Figure | Value |
|---|---|
| peak supply current | 13.50 uA |
| input voltage at the peak | 0.6075 V |
| peak over 1 nA | 13500 |
| current with the input at 0 V | 33.9 pA |
| current with the input at 1.20 V | 45.1 pA |
| input range above 1 nA | 0.151 V to 1.080 V |
