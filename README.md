# Zarth

Zarth is a power-gating cell library for the IHP SG13G2 process, made for a low-duty-cycle housekeeping ASIC in a radiation environment. It holds header and footer switches, retention flip-flops and latches whose balloon latches sit on the always-on supply, and the logic cells that a gated block needs. Every cell sits on one tall row template (a 0.48 um by 6.30 um site) and is judged by the least energy at 1.2 V.

Each cell is written as a stick file (cells/NAME.stick) and drawn by zarthgen, a C++17 program that compacts the sticks onto the template, wires Metal1 and Metal2 with a grid router built on Boost Graph, and writes GDS with its own stream writer and the LEF abstracts. zarthchar, a second C++17 program, characterises the extracted cells in ngspice and writes the Liberty of both corners. Schematics (cells/NAME.spice) and the function of each Verilog model (verilog/NAME.v) are written by hand, and the models' specify delays are generated from the typical Liberty.

## Cells

| Cell | Function | Ports | State |
|---|---|---|---|
| zarth_inv_1 | Y = !A | A, Y, VDD, VSS | drawn, DRC and LVS clean, characterised at both corners |
| zarth_tap | row-end NWell and substrate tie | VDD, VSS | drawn, DRC and LVS clean, rail-leakage bench |
| zarth_fill_1 | one-site filler | VDD, VSS | drawn, DRC and LVS clean, rail-leakage bench |
| zarth_hdrsw_x4 | PMOS header from TVDD to the VDD rail, off while SLEEP is high | SLEEP, TVDD, VDD, VSS | drawn in an always-on island, DRC and LVS clean, switch_dc bench met at both corners |
| zarth_rdff_1 | falling-edge D flip-flop with a balloon latch on TVDD and TVSS | D, CLK, SAVE, RESTORE, Q, TVDD, TVSS, VDD, VSS | a mixed cell of 59 sites: core in an NWell on VDD, the always-on part in one short TVDD island; DRC and LVS clean, capture, critical charge, restore, sleep current and SAVE and RESTORE widths checked after extraction, characterised at both corners with setup, hold and pulse widths |

Both corners are tt_1p20V_25C and ss_1p08V_125C, and the library is characterised and checked at these two only. Hold at a fast or hot corner is not characterised, and a shift path of zarth_rdff_1 with slow clock edges was seen to shift wrong bits at tt, 1.2 V, 125 C and at ff, 1.32 V, 125 C.

The cells of the plan that are not drawn yet, and every figure that is not met, are listed in signoff/pending.

## Building and testing

On a fresh machine with Debian 13, the IHP SG13G2 kit under $PDK_ROOT and the tools below:

    make library      # build/venv, build/gds, build/lef, build/extracted, build/lib and build/verilog
    make test         # unit tests, GDS read-back, generator, characteriser and bench cases

`make views` copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, where they are committed. `make block` places and routes the block shiftreg16 into build/block, where the sign-off's routed check reads it. `.ci/run` installs the Debian packages, builds from scratch with an empty HOME, runs both commands, builds the block and then runs the sign-off.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, abutment, LEF, Liberty and the specification), and `signoff extract`, which zarthchar runs |
| KLayout with its Python module ($PYTHON_EXE) | GDS read-back in the tests, and the kit's DRC deck |
| Magic, Netgen, ngspice | extraction, LVS and simulation, run by `signoff` |
| CMake, g++, Boost Graph, nlohmann-json, Catch2 | building zarthgen and zarthchar |
| ngspice with the kit's OSDI models | characterisation and the benches |
| OpenROAD | the routed block |
| Icarus Verilog | the retention test of the zarth_rdff_1 model, and the sign-off's logic check |
| liberty-parser 0.0.29 (PyPI) | the Liberty reader of char/specify.py and the tests, installed by `make` into build/venv |

## Sign-off

    signoff run signoff/zarth.toml

signoff/zarth.toml configures the library and includes the locked specification, signoff/zarth.limits.toml, which is never edited. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| gen/ | zarthgen sources and unit tests |
| char/ | zarthchar sources and unit tests, corners.json, cells.json, the specify generator |
| tech/ | template.json, the row template with its island, short island and mixed plans |
| rules/ | hardening.json, the hardening rules and the redundant storage pairs |
| cells/ | NAME.stick and NAME.spice |
| lef/, lib/, verilog/ | committed views |
| blocks/shiftreg16/ | the routed block: structural Verilog, OpenROAD Tcl, the via-stack script and the stream to GDS |
| signoff/ | zarth.toml, zarth.limits.toml, pending, and header_study.toml and mixed_test.toml for cells that are never released |
| cells/sizing/ | sizing targets of the switches, for the decks that zarthgen writes |
| benches/leak/ | rail-leakage benches of zarth_tap and zarth_fill_1 |
| benches/switch_dc/ | drop and off-leakage bench of zarth_hdrsw_x4 |
| benches/header_study/ | the header study and the sizing search |
| benches/rdff/ | critical-charge, restore and strike checks of zarth_rdff_1 |
| benches/retention/, benches/hold/, benches/sleep_cycle/ | the retention, hold and sleep-cycle benches of zarth_rdff_1 behind zarth_hdrsw_x4 |
| benches/dynamic/ | the clock-high limit of zarth_rdff_1 |
| benches/sleep_leak/ | the TVDD current of zarth_rdff_1 in sleep for each stored bit, split by device group |
| benches/pulse/, benches/capture/ | the least SAVE and RESTORE widths and the capture cases of zarth_rdff_1 |
| benches/review/ | decks that checked the cases of the second review |
| tests/cases/ | inputs that the tests use, among them the mixed test cell zarth_mixed_inv (tests/cases/mixed/) |
| tests/faults/ | deliberate test bugs, planted by the sign-off's [[fault]] entries |
| doc/ | the reference manual: template.rst, generator.rst, switches.rst, rdff.rst, retention.rst, block.rst, characterisation.rst, design_review.rst, budget.rst |
