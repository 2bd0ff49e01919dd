Matched MOS primitives
======================

The MOS primitives are arrays of sg13_lv_nmos or sg13_lv_pmos drawn by the crate from the kit's rules. Four generators share one layout scheme: the common-centroid pair (``cc_pair``), the interdigitated pair (``interdigitated_pair``), the current mirror with a ratio (``current_mirror``) and the single switch (``mos_switch``). Each writes its netlist from the same placement as its layout, one sg13_lv line per finger, and the end dummies are netlisted with every terminal on the supply, so LVS drops them as shorted devices.

Unit and row
------------

The unit of every array is two gate fingers around one drain strip (source, gate, drain, gate, source). Neighbouring units in a row share their source strip, so a row is one diffusion island whose source strips all belong to the array's source net (s). Each end of a row carries a dummy unit of the same geometry on its own diffusion island, 0.3 µm from the array, with source, drain, gate and bulk on the supply (vss for NMOS, vdd for PMOS).

The two fingers of a unit are joined below the row by a contacted poly bar. Its Metal1 pad drops to a Metal2 gate track below the row, one track per gate net. The source and drain strips are Metal1 and rise to Metal2 tracks above the row, one track per net, with the source track nearest the diffusion. The supply tracks run furthest out and reach the left arm of the guard ring. Every signal net has one Metal3 strap right of the rows that joins its tracks in every row and carries the port label. Every row of an array is given the height of the busiest row, so the rows keep one pitch and a two-dimensional arrangement keeps its centroid.

A finger narrower than 0.3 µm gets contact pads of 0.3 µm on its source and drain strips (a dog-bone diffusion), and the gate then keeps 0.07 µm from the pads (Gat.d). A finger under 0.3 µm must be a multiple of 10 nm, because the kit's extraction loses the contacts of any other width. The generator refuses such a width with the parameter's name, as it does a finger outside 0.15 µm to 20 µm or a gate length outside 0.13 µm to 10 µm.

NMOS arrays sit inside a p+ substrate guard ring (vss), and PMOS arrays inside an n+ well ring (vdd) in one NWell that covers the array and the ring. The ring is 0.5 µm wide with contacts and Metal1 on every arm, at 1 µm from everything else drawn. Each PMOS row carries pSD 0.3 µm beyond its diffusion and poly.

Arrangements
------------

.. list-table::
   :header-rows: 1

   * - Primitive
     - Arrangement
     - Centroid test
   * - cc_pair
     - A B B A repeated along each row (A B at the end of an odd count), A and B swapped on odd rows
     - both axes
   * - interdigitated_pair
     - one row, A B A B
     - along the fingers (y) only
   * - current_mirror
     - grid positions paired through the grid's centre; the reference takes the innermost pairs, and the centre itself when its count is odd
     - both axes
   * - mos_switch
     - one row of units of one device
     - dummies only

In an interdigitated row B sits one unit pitch right of A, so its centroids coincide only along the fingers. The unit pitch is twice the strip pitch, 0.16 µm + 2 x 0.11 µm + L. At L = 0.5 µm that is 1.76 µm, which a unit test holds the centroid test to. A single-row common-centroid pair needs an even number of units per device, and an odd number needs an even number of rows. A mirror whose reference and output counts are both odd, or that has an odd count without a grid centre, is refused.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Ports
   * - cc_pair, interdigitated_pair
     - da, db (drains of A and B), ga, gb (gates), s (shared source), vss or vdd
   * - current_mirror
     - in (reference drain and every gate), out (output drain), s (source), vss or vdd
   * - mos_switch
     - d, g, s, vss or vdd

The source is a port of its own even where the block ties it to the supply (the tail mirror, the PMOS loads), because the primitive's LVS compares it with the crate's netlist and the block joins it.

Generated sizes
---------------

W is per finger, and every unit has two fingers. Area and wiring capacitance are the figures of ``signoff run signoff/vco.toml --only drc,lvs,pex`` and ``signoff run signoff/ota.toml --only drc,lvs,pex`` of 2026-12-22, in which every cell below passed drc, lvs and pex.

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive
     - Type
     - W / L (µm)
     - Units
     - Use
     - Area (µm²)
     - Wiring (fF)
   * - vco_tail_mirror
     - current_mirror
     - nmos
     - 2.5 / 0.5
     - 1 to 160, 23 rows of 7
     - VCO tail, the schematic's XMref (5 µm) and XMtail (800 µm)
     - 3879.1
     - 454.6
   * - nmos_mirror_1to4
     - current_mirror
     - nmos
     - 2 / 1
     - 1 to 4, one row
     - OTA bias
     - 256.9
     - 21.6
   * - nmos_mirror_min
     - current_mirror
     - nmos
     - 0.15 / 0.13
     - 2 to 4, one row
     - minimum width
     - 129.7
     - 11.3
   * - nmos_switch_7u
     - mos_switch
     - nmos
     - 3.5 / 0.13
     - 1 (7 µm)
     - the 7 µm switch named for the VCO, placed by its schematic
     - 109.9
     - 4.7
   * - nmos_switch_min
     - mos_switch
     - nmos
     - 0.15 / 0.13
     - 1
     - minimum width
     - 78.7
     - 3.5
   * - pmos_switch_36u
     - mos_switch
     - pmos
     - 3 / 0.13
     - 6 (36 µm)
     - the VCO's mode switch, as in its schematic
     - 173.9
     - 15.0
   * - ota_input_pair
     - cc_pair
     - nmos
     - 4 / 2
     - 4 per device (32 µm), 2 rows
     - OTA input pair, 64 µm² per device
     - 802.2
     - 79.2
   * - ota_load_pair
     - cc_pair
     - pmos
     - 4 / 2
     - 2 per device (16 µm), 2 rows
     - OTA first loads
     - 636.0
     - 52.0
   * - nmos_pair_min
     - cc_pair
     - nmos
     - 0.15 / 0.13
     - 2 per device, one row
     - minimum width
     - 134.0
     - 10.6
   * - pmos_interdigitated_4u
     - interdigitated_pair
     - pmos
     - 4 / 0.5
     - 4 per device
     - OTA output stage
     - 350.5
     - 34.2
   * - nmos_interdigitated_1u
     - interdigitated_pair
     - nmos
     - 1 / 0.5
     - 3 per device
     - OTA sinks
     - 212.6
     - 19.7
   * - nmos_interdigitated_min
     - interdigitated_pair
     - nmos
     - 0.15 / 0.13
     - 2 per device
     - minimum width
     - 134.0
     - 10.7

The tail mirror cell measures 23.3 µm x 166.2 µm, so no diffusion lies more than about 12 µm from the guard ring (LU.b allows 20 µm). Seven rows of 23 units would be nearly square, but would leave the middle of the array about 25 µm from the ring. The kit's LU.b check would not flag that, because it only finds diffusion islands that lie wholly beyond 20 µm, and every row reaches the ring at its ends. Its reference unit sits at the centre of the middle row. The schematic's XMref is a single 5 µm finger and a unit has two fingers, so the mirror's fingers are 2.5 µm wide. The reference unit then holds the schematic's 5 µm and the 160 output units its 800 µm. The sizes of the OTA loads, output stage and sinks are placeholders until the OTA schematic fixes them, and the tail mirror's unit size is set again from the VCO's benches.
