zarthgen
========

zarthgen draws every cell of the library from its stick file on the row template. It reads ``tech/template.json`` and refuses a template that breaks one of its rules (see the template page), then builds each cell in four steps: the stick reader, compaction onto the template, routing of the nets left open, and the GDS and LEF writers.

.. code-block:: sh

   zarthgen --template tech/template.json --check
   zarthgen --template tech/template.json --hardening rules/hardening.json --out build cells/*.stick

The second form writes ``build/gds/NAME.gds`` for each cell, ``build/lef/zarth.lef`` with a macro for each cell that was built, and ``build/lef/zarth_site.lef``. A cell that fails leaves no GDS and no macro, and zarthgen exits with 1 once the other cells are written. ``make library`` runs this form on every stick file, and ``make views`` copies the two LEF files into ``lef/``.

Stick files
-----------

A stick file is read line by line, and ``#`` starts a comment. The file name must be the cell name.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``cell NAME``
     - the cell name
   * - ``sites N``
     - width in sites, which is also the number of columns
   * - ``class core|spacer|welltap``
     - the LEF class (core by default)
   * - ``ties strip|end``
     - tie strips to both side edges, or row-end ties inset from them (strip by default)
   * - ``port NAME input|output|inout|power|ground``
     - a port, in the order of the schematic and the LEF
   * - ``nets NAME ...``
     - inner nets
   * - ``device KIND w=W [l=L] [at=COLUMN] : NET GATE NET ...``
     - a row of devices of a kit device (sg13_lv_nmos, sg13_lv_pmos) from column ``at``, diffusion and gate nets alternating one column each, with gates of length ``l`` (0.13 by default, at most 0.58 so that a diffusion contact keeps 0.11 from the gate on the next column)
   * - ``island columns=FIRST-LAST [straps=left|right|both] [form=full|short]``
     - an always-on island whose ntap ring lies on the two columns (see the template page), with Metal1 straps on the named sides of its ring (both by default), in the full form or the short form with NMOS under it (full by default). A cell may hold several islands
   * - ``core columns=FIRST-LAST``
     - the core section of a mixed cell, whose NWell lies on the VDD rail, from column ``FIRST`` to the cell's last column
   * - ``gate COLUMN [n|p] track=K``
     - the Metal1 track of a gate contact (shared gate, or the NMOS or PMOS half of a split gate; a line without a side names the only gate of its column)
   * - ``pin NET track=K columns=FIRST-LAST``
     - a Metal1 pin of a signal port on track ``K``, across the given Metal2 columns

A row of ``n`` gates makes ``n`` devices with the width ``w``. Two devices in series share a diffusion net that no other device and no port uses, which then gets no contact. Two rows of one kind need a free column between them. Every signal port needs a pin, and a pin must reach at least two Metal2 tracks. A gate without a ``gate`` line gets the first track that clears its diffusion. The reader refuses an unknown keyword, device, net or key, a track outside the signal tracks 1 to 13, a row past the cell, and any value it cannot read. Its message names the file, the line and the item (``cells/x.stick:10: w=0,74: cannot read '0,74' as a length in um``). A byte that cannot be printed appears as ``\xNN``, so a binary line still names its text, and a row without ``at=`` is named by its nets.

The inverter reads:

.. code-block:: text

   cell zarth_inv_1
   class core
   sites 3

   port A input
   port Y output
   port VDD power
   port VSS ground

   device sg13_lv_pmos w=1.12 : VDD A Y
   device sg13_lv_nmos w=0.74 : VSS A Y
   gate 1 track=6

   pin A track=6 columns=0-1
   pin Y track=8 columns=1-2

In an island cell every PMOS row lies inside one island's ntap ring, on the island's PMOS region, and every NMOS row lies in the PWell beside the islands, 0.31 from each island (NW.d), or under a short island, and inside the ptap ring. A cell with the port TVSS ties its ptap ring to TVSS, and the ring then closes along track 1 instead of under the VSS rail, so that the substrate never touches the VSS rail. Gate contacts in island cells carry a Metal1 pad of the kit's least area, because most of them are reached by a Via1 alone. Its gates take track 4 unless a ``gate`` line names another, and a gate contact that reaches the ring is refused. The cell needs the port TVDD, whose Metal2 track zarthgen draws on the template's column, as it does for TVSS. The header reads:

.. code-block:: text

   cell zarth_hdrsw_x4
   class core
   sites 31
   island columns=6-24

   port SLEEP input
   port TVDD power
   port VDD power
   port VSS ground

   device sg13_lv_pmos w=1.07 l=0.26 at=8 : TVDD SLEEP VDD SLEEP TVDD SLEEP VDD SLEEP TVDD SLEEP VDD SLEEP TVDD SLEEP VDD

   pin SLEEP track=4 columns=9-21

A mixed cell has one ``core`` line beside its islands, and the core must end on the cell's last column and lie right of every island. Every PMOS row outside the islands lies in the core, as in a logic cell, and every NMOS row lies either in the island section or in the core section, on either side of the ptap ring's right side. The cell needs the port TVSS, because its substrate is tied to TVSS alone. zarthgen refuses a core NWell that comes within the mixed gap of an island, a core PMOS row that reaches the island side of the core, and an NMOS row that reaches the ptap ring. In a short island the PMOS gates take track 6 and the NMOS under it track 4, each split from the other. An NMOS row under a short island that is wider than the region below it, and a gate contact there that reaches the ntap ring, are refused with the island's line named. The test cell of the mixed plan reads:

.. code-block:: text

   cell zarth_mixed_inv
   class core
   sites 21
   island columns=6-12 form=short
   core columns=18-20

   port A input
   port Y output
   port B input
   port Z output
   port TVDD power
   port TVSS ground
   port VDD power
   port VSS ground

   device sg13_lv_pmos w=0.23 at=8 : TVDD B Z
   device sg13_lv_nmos w=0.44 at=8 : TVSS B Z

   device sg13_lv_pmos w=1.12 at=18 : VDD A Y
   device sg13_lv_nmos w=0.74 at=18 : VSS A Y
   gate 19 track=6

   pin A track=6 columns=18-19
   pin Y track=8 columns=19-20
   pin B track=10 columns=8-9
   pin Z track=9 columns=10-11

It lies in ``tests/cases/mixed`` with its schematic and is never released. The test ``mixed_cell`` draws it into ``build/mixed``, the folder that ``signoff/mixed_test.toml`` names, reads the well plan back with klayout.db and runs the sign-off's drc, lvs and abutment checks on it beside zarth_inv_1 and zarth_tap.

Hardening
---------

With ``--hardening rules/hardening.json`` zarthgen refuses a template whose ntap and ptap rings are narrower than the rules' guard ring width, and for every cell that the rules name it places each storage node's name on the text layer Storage.text (63/0), which LVS does not read, at a contacted diffusion of the node. It then measures every diffusion of one node of each redundant pair against every diffusion of the other and refuses the cell when two come closer than the rules' spacing, naming both lines and the distance. A diffusion runs from the gate edge on one side to the gate edge on the other. The two diffusions of one pass device that joins a pair (the feedback switch between R and A, T2 between X and B) cannot be parted by any spacing, so the rules name such pairs under ``one_device`` and only those two diffusions of one device are exempt.

Sizing decks
------------

.. code-block:: sh

   zarthgen --template tech/template.json --corners char/corners.json --out build \
       --sizing cells/sizing/zarth_hdrsw_x4.json

A sizing file names a switch, its kit device, the corner and rated current of its sizing, the largest drop, the range of finger counts and the forms to size (a gate length and a number of devices in series). zarthgen writes ``build/sizing/CELL/FORM/run.sp`` with a ``.spiceinit`` beside it for each form. The deck draws the rated current through the switch, with the fingers as wide as the template's region for the device holds (1.07 for an island PMOS), and runs every finger count in one ngspice process with ``alterparam`` and ``reset``. It prints ``drop_mv_N`` for each count ``N``. The decks are schematic netlists, so the wiring of the drawn cell is judged afterwards by the switch_dc bench on the extracted cell.

Routing
-------

Each net that compaction leaves with more than one terminal (a diffusion strip, a gate contact, a pin or a rail) is routed on the grid of Metal1 and Metal2 tracks by Dijkstra's search on a Boost Graph. The graph holds a node for each track crossing on each layer, edges along and across each layer, and a Via1 edge at each crossing. Nodes and edges whose pad or wire would come within the kit's spacing of another net's metal, or cross the edge keep-out, are filtered out for that net. A net grows from its first terminal, joining the nearest remaining terminal each time. Nets are routed shortest first, and each routed net becomes an obstacle for the nets after it. Where that leaves a net open, every net is routed again by negotiated congestion: each pass routes every net over the fixed shapes alone, at a price for each step that grows with the number of other nets it comes too close to and with the number of earlier passes in which it was contested. The routing ends at the first pass without a conflict, or fails after 60 passes with the nets still in conflict named. A cell that the greedy router completes keeps its wiring.

.. list-table::
   :header-rows: 1

   * - Step
     - Cost
   * - Metal1 along a track
     - 1.0
   * - Metal1 across the tracks
     - 2.0
   * - Metal2 along a track
     - 1.5
   * - Metal2 across the tracks
     - 4.0
   * - Via1
     - 2.0

Metal1 is therefore preferred inside a cell, and Metal2 is left to the block's router where it can be. A net that cannot be completed stops the cell, with the net named.

GDS and LEF
-----------

The stream writer writes one structure with one boundary for each rectangle and one text for each label, in database units of 1 nm, with fixed time stamps so that a rebuilt file is byte for byte the same. The LEF macro lists every Metal1 and Metal2 shape of a port's net under that pin, and the metal of inner nets under OBS. The rails are pins with SHAPE ABUTMENT, TVDD and TVSS are power and ground pins on their Metal2 tracks, a spacer is CLASS CORE SPACER and zarth_tap is CLASS CORE WELLTAP.
