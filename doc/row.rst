Row template
============

Every KILT cell is a row cell on the kit's CoreSite, 0.48 um wide and 3.78 um high, and its width is a whole number of sites. The cells tie their own substrate and well under the rails as the kit's cells do, so a row needs no tap cell. The wells, implants and rails below are those of sg13g2_inv_1 and of most other cells of sg13g2_stdcell, read from the kit's GDS, so a KILT cell abuts a kit cell in any flip. The constants are in layout/row.rb and every cell macro draws them through ``Row.frame``, which refuses a width that is not a whole number of sites.

Rails, ties and wells
---------------------

All lengths are in um. x runs from 0 to the cell width W, and y from 0 to 3.78.

.. list-table::
   :header-rows: 1

   * - Layer
     - x
     - y
     - Purpose
   * - Metal1
     - 0 to W
     - -0.22 to 0.22
     - VSS rail
   * - Metal1
     - 0 to W
     - 3.56 to 4.00
     - VDD rail
   * - Activ in pSD
     - 0 to W
     - -0.15 to 0.15
     - substrate tie under VSS
   * - Activ in NWell
     - 0 to W
     - 3.63 to 3.93
     - well tie under VDD
   * - Cont
     - 0.16 to 0.32, then every 0.48
     - -0.08 to 0.08 and 3.70 to 3.86
     - tie contacts, one in each site
   * - pSD
     - -0.07 to W + 0.07
     - -0.18 to 0.18
     - substrate tie implant
   * - pSD
     - -0.07 to W + 0.07
     - 1.76 to 3.60
     - PMOS implant
   * - NWell
     - -0.24 to W + 0.24
     - 1.75 to 4.17
     - PMOS well
   * - prBoundary (189/4)
     - 0 to W
     - 0 to 3.78
     - cell outline

Because every cell draws the same NWell and pSD edges past its sides, abutted cells merge them into one well and one implant along the row.

Devices
-------

Transistors are the kit's SG13_dev PCells (sg13_lv_nmos and sg13_lv_pmos), placed from Ruby by layout/devices.rb. Neighbouring devices share a source or drain region, so the gate pitch of a strip is 0.51 um at L = 0.13 um. NMOS diffusion starts at y = 0.48, which keeps the gates 0.30 um from the substrate tie's pSD (pSD.j). PMOS diffusion starts at y = 2.06 and ends at or below 3.30, because the PCell draws its own pSD 0.30 um and NWell 0.31 um around the diffusion, and these must stay inside the row's edges. Devices of different width in one strip are aligned on their lower edge. The PCell then puts the first contact of a device 0.15 to 0.30 um wide and of one 0.64 um or wider at the same height, so devices that share a region take their widths from those two ranges. A device of 0.30 um or less at L = 0.13 um must not share a region with a wider one, because its gate then lies 0.04 um from the wider device's diffusion edge and the kit's deck asks 0.07 um (Gat.d). ki_isst_1 widens such a region by 0.34 um instead. The 0.15 um keeper devices of ki_cel2_1 (L = 0.5 um) share regions with 0.64 um and 1.12 um devices and pass the deck. Every macro ends with ``Devices.name_variants``, which turns the PCell variants into static cells named after the cell (ki_isst_1_nmos_1 and so on), because the GDS of a routed block merges all our cells and two cells' variants named nmos or pmos$1 would be taken for one. ``make block`` runs kilt/subcells.py first, which refuses GDS files that share a subcell name.

Apart from the rails and ties, which run to the cell sides, Activ keeps at least 0.11 um, and GatPoly and Metal1 at least 0.09 um, from the outline. These are half of Act.b (0.21 um), Gat.b (0.18 um) and M1.b (0.18 um), rounded up, so two KILT cells abut cleanly. The abutment check of ``signoff`` also places each cell beside three kit cells in every flip.

Pins
----

Every pin is a Metal1 shape in the top cell, drawn on Metal1 (8/0) and Metal1 pin (8/2) with its label on Metal1 text (8/25). No other label is placed in the top cell. The flow keeps the platform's own routing tracks, counted from the die origin (Metal1 every 0.48 um in y, Metal2 every 0.42 um in x). These fall on seven x offsets and eight y offsets of a placed cell, so no pin of a practical size covers a track crossing at every placement, and the routed check of ``signoff`` is what judges pin access. The LEF generator refuses a signal pin that has no room for a Via1 (a window of 0.29 by 0.21 um, in either orientation, which holds a 0.19 um Via1 with 0.05 um of Metal1 on two opposite sides (V1.c1) and 0.01 um on the others (V1.c)) centred on the cell's own grid of x = 0.48 k and y = 0.42 j. That grid is not the flow's, so the rule only makes every pin large enough for a via at a fixed place in the cell.

Metal2 may be used inside a cell and then appears as an obstruction in the LEF. Metal3 is left to the router, except in ki_mtxlat_1, whose netlist needs more wires along the row than Metal1 and Metal2 carry; there every Metal3 shape is an obstruction too. The platform's power grid drops via stacks onto the rails with Metal2 and Metal3 pads as wide as the rail, so a cell's own Metal2 and Metal3 stay between y = 0.43 um and y = 3.35 um, and the LEF generator refuses a cell that leaves that band. Metal4 and above are never used in a cell.

The crossings on that grid where each pin has room for its Via1 are below (first one found, in um).

.. list-table:: Pin crossings
   :header-rows: 1

   * - Cell
     - Pin
     - Crossing (x, y)
   * - ki_cel2_1
     - A
     - 0.48, 1.68
   * - ki_cel2_1
     - B
     - 0.96, 1.68
   * - ki_cel2_1
     - Y
     - 2.88, 2.52
   * - ki_isst_1
     - A
     - 0.48, 1.68
   * - ki_isst_1
     - B
     - 2.40, 2.94
   * - ki_isst_1
     - Y
     - 4.80, 2.52
   * - ki_dicelat_1
     - D
     - 0.48, 1.68
   * - ki_dicelat_1
     - GATE
     - 2.40, 1.68
   * - ki_dicelat_1
     - Q
     - 12.00, 1.68
   * - ki_mtxlat_1
     - GATE
     - 0.48, 0.84
   * - ki_mtxlat_1
     - D
     - 2.88, 1.68
   * - ki_mtxlat_1
     - Q
     - 45.12, 0.84

Column grid
-----------

ki_mtxlat_1 is laid out by layout/columns.rb on columns 0.255 um apart, half the gate pitch of a shared strip. Source and drain contacts fall on even columns and gates on odd ones, and a break in the diffusion costs one empty column (0.21 um of field, Act.b). Its own nets run on Metal2 and Metal3 over seven tracks at y = 0.53, 0.94, 1.35, 1.76, 2.17, 2.58 and 2.99 um, 0.41 um apart, and layout/tracks.rb routes them.

.. list-table::
   :header-rows: 1

   * - Pin of a net
     - Via1 lands on
     - Used where
   * - Drain strip across the gap
     - any track from 0 to 5 on a 0.29 by 0.21 um pad on the strip
     - a gate output whose NMOS and PMOS drains share the net
   * - Strip over one diffusion only
     - tracks 0 to 2 (NMOS) or 3 to 5 (PMOS), the strip grown to the pad
     - a column whose NMOS and PMOS regions carry different nets
   * - Gate contact in the gap
     - track 2 or 3 on a 0.29 um Metal1 box, the contact at y = 1.56 um
     - a gate whose neighbouring columns have no Metal1 in the gap
   * - Gate contact above the PMOS
     - track 6 on a 0.29 by 0.42 um box, the contact at y = 3.17 um
     - a gate beside a drain strip, over a PMOS no higher than 2.70 um

Two nets never hold neighbouring columns of one track on one layer, so every pair of Metal2 or Metal3 shapes keeps 0.21 um (Mn.b). Two nets never put the same kind of via on neighbouring tracks of one column either. Magic reads Via1 and Via2 through a closing of 0.21 um, which would join two such cuts into one contact and short the nets, although the kit's KLayout LVS keeps them apart. Every Metal2 and Metal3 piece spans three columns or two tracks, for the area of 0.144 um\ :sup:`2` (M2.d, M3.d). The nets negotiate for the grid as in PathFinder: every net is routed again in each round against the others, and nodes that two nets share grow dearer, until no node is shared.
