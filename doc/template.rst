Row template
============

Every row cell of Zarth sits on one site, zarth_core, 0.48 um wide and 6.30 um tall. Rows alternate between N and FS orientation, so that neighbouring rows share a rail. All numbers below live in ``tech/template.json``, which zarthgen reads for every cell and which later the block flow and the hardening deck read too. ``lef/zarth_site.lef`` is written from it. Lengths are in um, and every y value is measured from the cell's bottom edge.

Site and tracks
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - zarth_core, 0.48 by 6.30, CLASS CORE, SYMMETRY Y
   * - Metal1 tracks
     - horizontal, y = 0.21 + 0.42 k for k = 0 to 14
   * - Metal2 tracks
     - vertical, x = 0.24 + 0.48 i (one per site)
   * - Metal1 wire
     - 0.21 wide, Via1 pad 0.29 along the track by 0.21
   * - Metal2 wire
     - 0.20 wide, Via1 pad 0.20 by 0.34 along the track
   * - Rails
     - Metal1, 0.44 wide, centred on the bottom edge (VSS) and the top edge (VDD), over tracks 0 and 14
   * - Signal pins
     - Metal1 on tracks 1 to 13, each reaching at least two Metal2 tracks, labelled on Metal1.text
   * - TVDD and TVSS
     - Metal2 columns 6 (x = 3.12) and 2 (x = 1.20), spanning the cell height within the keep-out

The first track of each layer lies at half its pitch, so that the grid is the same in an N row, an FS row and a mirrored cell. A Metal1 Via1 pad on the edge column stays 0.095 from the cell edge, and a Metal2 wire 0.14.

Edges
-----

Apart from the rails and the tie strips, every shape keeps half the kit's spacing from every cell edge, so that any two cells abut cleanly side by side and across rows.

.. list-table::
   :header-rows: 1

   * - Layer
     - Keep-out from the side, top and bottom edges
     - Kit spacing
   * - Metal1
     - 0.09
     - 0.18 (M1.b)
   * - Metal2
     - 0.11
     - 0.21 (M2.b)
   * - Activ
     - 0.11
     - 0.21 (Act.b)

A diffusion contact on the edge column moves 0.02 inward, so that the Activ around it keeps 0.07 of enclosure (Cnt.c) inside the keep-out.

Wells, implants and ties
------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Extent
   * - NWell
     - y = 3.71 to 6.69 (0.39 past the top edge), the full cell width
   * - ntap
     - Activ y = 6.15 to 6.45, centred under the VDD rail, a contact on every column
   * - ptap
     - Activ y = -0.15 to 0.15, under the VSS rail, with pSD from -0.22 to 0.22
   * - PMOS pSD band
     - y = 3.15 to 6.12, 0.07 past both side edges
   * - NMOS region
     - Activ within y = 0.52 to 2.84
   * - PMOS region
     - Activ within y = 4.02 to 5.82

Every cell ties its own NWell and substrate. In a logic cell and in zarth_fill_1 the ntap and ptap run to both side edges and merge with the neighbours' strips. zarth_tap closes a row, so its ties stop 0.24 short of both side edges, where the NWell still encloses the ntap by 0.24 (NW.e). It carries two rows of contacts on each tie, and the deeper part of its ptap keeps its pSD inside the cell.

The NWell starts at 3.71 because of the buried layer. The kit's DRC derives nBuLay from NWell sized by -1.495 and then by +0.495, so that every part of NWell at least 2.99 wide in both directions carries nBuLay, and it requires 1.50 between nBuLay pieces of one net (NBL.b). The NWell of one row, 2.98 tall with its overhang, carries none. nBuLay forms only where two rows of VDD-tied cells face each other across their shared rail, and it ends where an island or mixed cell lies in either row. With the NWell starting at 3.15, a logic run beside an island cell carries a piece of its own, and a flipped row with the mirrored arrangement puts a second piece 1.44 away across a corner. A mixed cell's core beside zarth_inv_1 under a flipped mixed cell failed the same rule by 1.16.

The NWell overhang of 0.39 is the ntap's half height of 0.15 and the kit's NWell enclosure of 0.24. The ntap therefore sits under the rail and track 13 stays free. The PMOS pSD band stops 0.03 below the ntap (pSD.d1). NMOS Activ keeps 0.31 from the NWell (NW.d) and 0.30 from both pSD bands (pSD.j), and PMOS Activ keeps 0.31 inside the NWell (NW.c) and 0.30 inside its band (pSD.i).

Devices and gates
-----------------

Diffusion and gate columns alternate on the Metal2 grid, 0.48 apart. A diffusion column carries contacts at a pitch of 0.34, centred on the device width, under a Metal1 strip on its column. A diffusion net that joins only two devices of one row and is no port gets no contact. Gates are 0.13 poly with a 0.18 end cap. A gate contact sits on a Metal1 track, in a 0.30 poly pad whose contact keeps at least 0.22 from its centre to the Activ edge. A gate shared by the NMOS and PMOS of one column is one poly line, and split gates each get their own pad.

Always-on islands
-----------------

Switches and retention cells hold PMOS whose body must stay at TVDD while VVDD is collapsed. These cells draw their NWell as an island tied to TVDD, and the rest of the cell is PWell. The island keeps the kit's 1.80 between NWells of different nets (NW.b1) from every NWell that a neighbour can bring, so every island cell abuts any row cell in every flip. A stick file names the island by the columns of its ntap ring (``island columns=6-18``).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Island NWell
     - 0.36 outside the ring's two columns, y = 1.05 to 4.11
   * - Island keep-out
     - 2.42 from the left and right edges (a skirt of 0.62 and 1.80 of PWell)
   * - ntap ring
     - Activ 0.36 wide (the guard ring width of rules/hardening.json), 0.24 inside the island (NW.e), contacted along the bottom and on the strapped sides, the bottom side centred on track 3
   * - Ring straps
     - Metal1 of track width on the contacts, so that a wire along a strap never makes Metal1 wider than 0.30 (M1.e)
   * - Island PMOS
     - Activ from y = 2.11 to at most 3.18 (fingers up to 1.07), inside the ring by 0.21, gate contacts on track 4
   * - pSD in the island
     - the inside of the ring less 0.03 (pSD.d1)
   * - NWell band
     - y = 5.91 to 6.69, the full cell width, on VDD through the ntap under the rail
   * - NWell skirts
     - 0.62 wide at both side edges from y = 3.71 up to the band, on VDD
   * - PWell band
     - y = 4.11 to 5.91, between the island and the NWell band
   * - ptap ring
     - Activ 0.36 wide on columns 2 and the second column from the right, and along track 12, closed by the ptap under the VSS rail, contacted all round and strapped in Metal1 to the VSS rail
   * - ptap ring on TVSS
     - in a cell with the port TVSS the ring closes along track 1 (Activ 0.45 to 0.81) and no ptap lies under the VSS rail; its pSD reaches down to the tie band of a neighbour (y = -0.22), and its bottom side carries contacts under short pads every 16 columns
   * - Island NMOS
     - Activ from y = 0.52 (ring on VSS) or 1.14 (ring on TVSS) to at most 2.84, 0.31 from every island and inside the ptap ring
   * - Ring top pads
     - where a side of the ntap ring carries no strap, the bare top side takes contacts under short pads every 16 columns, so that no part of the ring lies over 6 um from a contact (LU.d)
   * - TVDD and TVSS tracks
     - Metal2 columns 6 (over the ring's left side of an island at its keep-out) and 2 (over the ptap ring's left side), from 0.11 above the bottom edge to 0.11 below the top edge

The band and the skirts exist for the neighbours. A logic cell's ntap strip ends at the shared edge and needs NWell 0.24 past it (NW.e), and its PMOS may lie 0.11 from the edge and need 0.31 of NWell (NW.c). The flipped row above adds its own NWell overhang to the band, so the island stops 1.80 below y = 5.91. Across the VSS rail the island of a flipped island cell lies 2 x 1.05 away, which is above 1.80. The skirt is 0.62 wide because a narrower one breaks NW.a in a cell on its own.

The island bottom sits at 1.05 so that the ring's bottom side lies on track 3 and the gate contacts on track 4 clear its strap by 0.21. The PMOS region between the ring's sides leaves 1.07 of finger height. The top side of the ntap ring carries no contact and no metal, so that the drains reach the VDD rail on Metal1. The ptap ring ties the substrate to VSS.

Mixed cells
-----------

A retention cell is a mixed cell. Its core section holds the gated devices with their PMOS in an NWell on the VDD rail, as in a logic cell, so that in sleep the core's wells fall with VVDD. Its island section holds the always-on devices in TVDD islands, as an island cell does. The core runs from its first column to the right edge, and the islands lie left of it, so that the TVDD and TVSS columns keep their meaning. The right edge therefore meets a neighbour as a logic cell's does, and the left edge as an island cell's. The substrate is tied to TVSS only, so a mixed cell needs the port TVSS and has no ptap under the VSS rail.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Core NWell
     - from 0.46 left of the core's first column (a PMOS there lies 0.31 inside, NW.c) to the right edge, y = 3.71 to 6.69 as in a logic cell, merged with the NWell band
   * - NWell skirt
     - at the left edge only
   * - Mixed gap
     - 1.80 from every island to the core NWell (NW.b1)
   * - Core pSD band
     - from 0.33 left of the core's first column to 0.07 past the right edge, y = 3.15 to 6.12
   * - Core PMOS
     - Activ top at 5.82, at most 1.80 wide, gate contacts on the logic tracks
   * - Core NMOS
     - Activ from y = 1.14 to at most 2.84, right of the ptap ring's right side
   * - ptap ring
     - on TVSS, left side on column 2, right side two columns left of the core's first column, top on track 12
   * - ptap ring bottom side
     - on track 1 from column 2 to 0.19 short of the right edge, so that it ties the substrate under the core too. It takes contacts under short pads every 16 columns in the island section, and under the core only where a contact would otherwise be over 6 um away (LU.d1)
   * - Tie band
     - pSD y = -0.22 to 0.22 from the ring's left side to 0.07 past the right edge, which merges with a neighbour's tie band

The pSD of the ring's bottom side stops 0.16 short of the right edge, so that the bottom sides of two mirrored cells keep pSD.b, while the tie band below it reaches past the edge.

Short island
~~~~~~~~~~~~

An island of the short form starts high enough for NMOS to sit under it, inside the TVSS ring. It suits always-on PMOS that need little width, and it saves the PWell that NMOS beside an island take. Its top, ring width and enclosures are those of the full island.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Island NWell
     - y = 1.89 to 4.11
   * - ntap ring bottom
     - centred on track 5 (y = 2.31)
   * - PMOS gate contacts
     - track 6 (y = 2.73)
   * - PMOS channel
     - y = 2.95 to at most 3.18 (fingers up to 0.23)
   * - PMOS contact pads
     - Activ 0.30 tall from y = 2.95 around every contacted diffusion
   * - NMOS under the island
     - Activ from y = 1.14 to at most 1.58 (0.31 below the island, NW.d), gate contacts on track 4 (y = 1.89)

A finger of 0.23 holds no contact, which needs 0.30 of Activ (Cnt.c). Each contacted diffusion therefore takes an Activ pad that reaches 0.07 above the channel. The pad is P+ Activ but no gate, so pSD encloses it by pSD.c (0.18) where the gate needs pSD.i (0.30). An island NMOS and an island PMOS never share poly, because a gate across the ntap ring would make a device there. NMOS rows may lie under a short island, anywhere within its span, or beside any island.

Rules of the template
---------------------

zarthgen reads the template and refuses it when any rule below is broken, with the rule named. The unit test ``[template]`` moves each number 5 nm past its limit from ``tests/cases/template/limits.json`` and requires the rule to break, and puts it at the limit and requires the rule to hold.

.. list-table::
   :header-rows: 1

   * - Rule
     - Condition
   * - site_width, site_height
     - the site is one Metal2 pitch wide and 15 Metal1 pitches tall
   * - metal1_offset, metal2_offset
     - the first track of each layer lies at half its pitch
   * - rail_tracks
     - tracks 0 and 14 lie under the rails
   * - rail_clearance
     - pin tracks 1 and 13 keep the kit's wide Metal1 spacing (0.22, M1.e) from the rails
   * - metal1_pitch, metal1_columns, metal2_pitch
     - wires and Via1 pads on neighbouring tracks keep the kit's spacing
   * - via1_metal1, via1_metal2
     - Via1 pads hold the kit's enclosure and end cap
   * - metal2_jog_area
     - a Metal2 jog of one track meets the kit's least Metal2 area
   * - keepout_metal1, keepout_metal2, keepout_activ
     - each keep-out is at least half the kit's spacing
   * - edge_column
     - pads and wires on the edge column stay inside the keep-out
   * - nwell_overhang, psd_tie, psd_ntap, psd_side
     - wells and implants enclose and clear the ties
   * - nwell_nbulay
     - the NWell of one row is lower than the least NWell that carries nBuLay
   * - pmos_region, nmos_region, device_region
     - device regions clear the NWell edge and the pSD bands
   * - gate_poly, gate_endcap, gate_pad, contact_gate
     - gate width, end cap, gate contact and diffusion contact spacings
   * - island_side, island_skirt, island_top, island_bottom, island_across
     - the island keeps 1.80 from the skirts, the NWell above and the island of a flipped cell across the VSS rail, and the skirt is at least 0.62 wide
   * - island_ring, island_via, island_gate, island_pmos
     - the ntap ring's enclosure, width and track, its contact under a Via1 pad on its column, and the PMOS and gate contacts inside it
   * - island_band, island_ptap, island_ptap_bottom
     - the NWell band under the rail and the ptap ring keep the kit's spacings from the island, and a ptap ring on TVSS keeps them from the rail, the island and the NMOS, with contacts close enough for LU.d1
   * - short_island_ring, short_island_gate, short_island_pmos
     - the full island's ring, gate and PMOS rules at the short island's numbers
   * - short_island_pad
     - the PMOS contact pads keep pSD.c inside the pSD and Act.b from the ntap ring
   * - short_island_nmos
     - the short island keeps NW.d from the NMOS region below it, which holds a contacted NMOS
   * - short_island_nmos_gate
     - NMOS gate contacts on the first track above that region keep Gat.d and the Metal1 spacing from the ntap ring
   * - mixed_gap
     - the core NWell keeps NW.b1 from an island
   * - mixed_core
     - the core NWell encloses a PMOS on the core's first column by NW.c
   * - mixed_psd
     - the core pSD band encloses a PMOS on the core's first column and keeps pSD.b from the ptap ring
   * - mixed_ptap
     - the ptap ring's right side keeps NW.f from the core NWell and from an island at the gap, and pSD.d from an NMOS on the core's first column
   * - mixed_bottom_end
     - the ring's bottom side stops within the Activ keep-out, far enough from the edge that two mirrored cells keep pSD.b
   * - supply_tracks
     - two distinct TVDD and TVSS columns, TVDD over the ring of an island at its keep-out and TVSS over the ptap ring
