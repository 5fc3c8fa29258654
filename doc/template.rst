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
     - Metal2 columns 0 (x = 0.24) and 1 (x = 0.72), spanning the cell height within the keep-out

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
     - y = 3.15 to 6.69 (0.39 past the top edge), the full cell width
   * - ntap
     - Activ y = 6.15 to 6.45, centred under the VDD rail, a contact on every column
   * - ptap
     - Activ y = -0.15 to 0.15, under the VSS rail, with pSD from -0.22 to 0.22
   * - PMOS pSD band
     - y = 3.15 to 6.12, 0.07 past both side edges
   * - NMOS region
     - Activ within y = 0.52 to 2.84
   * - PMOS region
     - Activ within y = 3.46 to 5.82

Every cell ties its own NWell and substrate. In a logic cell and in zarth_fill_1 the ntap and ptap run to both side edges and merge with the neighbours' strips. zarth_tap closes a row, so its ties stop 0.24 short of both side edges, where the NWell still encloses the ntap by 0.24 (NW.e). It carries two rows of contacts on each tie, and the deeper part of its ptap keeps its pSD inside the cell.

The NWell overhang of 0.39 is the ntap's half height of 0.15 and the kit's NWell enclosure of 0.24. The ntap therefore sits under the rail and track 13 stays free. The PMOS pSD band stops 0.03 below the ntap (pSD.d1). NMOS Activ keeps 0.31 from the NWell (NW.d) and 0.30 from both pSD bands (pSD.j), and PMOS Activ keeps 0.31 inside the NWell (NW.c) and 0.30 inside its band (pSD.i).

Devices and gates
-----------------

Diffusion and gate columns alternate on the Metal2 grid, 0.48 apart. A diffusion column carries contacts at a pitch of 0.34, centred on the device width, under a Metal1 strip on its column. A diffusion net that joins only two devices of one row and is no port gets no contact. Gates are 0.13 poly with a 0.18 end cap. A gate contact sits on a Metal1 track, in a 0.30 poly pad whose contact keeps at least 0.22 from its centre to the Activ edge. A gate shared by the NMOS and PMOS of one column is one poly line, and split gates each get their own pad.

Always-on islands
-----------------

Cells with an always-on body draw their NWell as an island tied to TVDD. The island keeps the kit's 1.8 um between NWells of different nets (NW.b1) from a neighbour's NWell at a side edge and from the overhang of the flipped row above.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Island side keep-out
     - 1.80 from the left and right edges
   * - Island top
     - at or below 4.11 (6.30 - 0.39 - 1.80)
   * - Island bottom
     - about 1.00
   * - ntap ring of the island
     - about 0.81 on each side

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
   * - pmos_region, nmos_region, device_region
     - device regions clear the NWell edge and the pSD bands
   * - gate_poly, gate_endcap, gate_pad, contact_gate
     - gate width, end cap, gate contact and diffusion contact spacings
   * - island_side, island_top, island_bottom, supply_tracks
     - island keep-outs and two distinct TVDD and TVSS columns
