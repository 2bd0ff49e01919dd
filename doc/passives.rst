Capacitor and resistor primitives
=================================

The crate draws cap_cmim and rppd itself from the kit's rules. Four primitives use them: the switched capacitor array (``switched_capacitor``), which gives the VCO's 2-bit bank and its mode capacitor, the unswitched capacitor array (``cap_array``), which gives the tail capacitor, the rppd string (``rppd_string``), and the varactor (``varactor``), which gives the tuning varactor of one VCO core. Each writes its netlist from the same placement as its layout, and dummies are netlisted with every terminal on vss.

Devices
-------

A cap_cmim is a square MIM plate over a Metal5 bottom plate (MINUS) that encloses it by 0.6 µm (Mim.c), with Vmim of 0.42 µm on a 1.26 µm pitch at least 0.36 µm inside the MIM (Mim.d) and a TopMetal1 top plate (PLUS) 0.42 µm around the vias. Its area capacitance is 1.5 fF/µm² at the typical corner and moves by 10 % at the cap corners.

An rppd is a poly body of width w (at least 0.5 µm) and length l under PolyRes, with a 0.43 µm poly head at each end that carries a contact bar and Metal1. SalBlock covers the body and reaches 0.2 µm beyond its sides, and pSD covers everything, 0.18 µm beyond the sides and 0.61 µm beyond the ends. EXTBlock is drawn over the pSD and the SalBlock, as the kit's own cells draw it. The body is 260 Ω per square at the typical corner.

Switched capacitor array
------------------------

Each unit is differential (plate, switch, plate). The p plate couples p to the drain of an sg13_lv_nmos switch (node n1) and the n plate couples n to its source (node n2), so the plates' top plates face the collectors and their bottom plates face the switch. The switch is a mos_switch array of switch_units units in switch_rows rows inside its own substrate guard ring, and its gate is the unit's bit. n1 and n2 are each held at vss by an rppd resistor, so a gate at vdd turns the switch fully on although both collectors sit at vdd. Each resistor is bias_segments segments in series, a meander when there are more than one, and both resistors of a unit have the same segments.

The units sit on a grid whose core is arranged as in the current mirror. The bit with an odd number of units takes the centre, and every bit takes pairs of positions mirrored through the centre, the smallest bit the innermost pairs. The catalogue key ``dummies`` sets what surrounds the core.

.. list-table::
   :header-rows: 1

   * - dummies
     - Drawn around the core
     - Use
   * - ring (default)
     - a ring of dummy units
     - every working unit has working or dummy units on all four sides
   * - ends
     - a dummy unit at each end of every row
     - every working unit has the same neighbours at its sides, at the cost of two units per row
   * - none
     - nothing, and the switches have no end dummies
     - the working units alone, where matching allows it (see Matching)

The catalogue key ``form`` sets how a unit is drawn. Both forms place the same devices on the same nodes and write the same netlist, so a cell keeps its subcircuit when its form changes.

.. list-table::
   :header-rows: 1

   * - form
     - Unit
     - Use
   * - beside (default)
     - the n plate south and the p plate north of the switch, each bias resistor under a plate's landing
     - arrays with dummies, and any array where area allows
   * - stacked
     - the two plates side by side (p west, n east) over the switch and both bias resistors
     - arrays without dummies where area is short, such as inside the tank's ring

Beside form
~~~~~~~~~~~

Each bias resistor runs along its plate's Metal5 landing, under it, from a head that rises to the landing's Metal4 stub to a far head whose Metal1 drops onto the switch's guard ring, which is tied to vss. Further segments of a meander step towards the ring, so both resistors of a unit are mirror images. A segment fills the run from the unit's edge to the far side of the ring unless bias_length_um sets a shorter one.

A dummy unit carries both plates, each with its TopMetal1 dropped through TopVia1 onto its own Metal5 and taken to vss. That TopMetal1 must keep 1.64 µm (TM1.b) from the buses, so a unit leaves 2 µm between its plates and the buses when any dummy is drawn, and 0.6 µm (MIM.e) when none is. Inside a unit the switch's ring keeps 0.4 µm from the switch, each landing is 0.8 µm of Metal5 beyond the MIM enclosure, and a bias resistor's centre line lies 0.9 µm from the ring, which keeps its EXTBlock 0.31 µm from the ring's pSD (EXTB.c). Neighbouring rings are 0.6 µm apart.

The p plates of every row join a TopMetal1 bus above the row and the n plates a bus below it, and the buses meet TopMetal1 straps at the left (p) and right (n) of the array. Each bus ends at the last plate it meets, so the strap of the other net keeps TM1.b from it without widening the array. Each row also carries a Metal4 line for every bit and for vss, joined across the rows by Metal3 straps right of the array.

Stacked form
~~~~~~~~~~~~

A stacked unit is two plates wide, that is two Metal5 bottom plates 0.6 µm apart, and its switch's ring is centred on the line between them. The drain strap of the switch runs on its west side under the p plate and the source strap on its east side under the n plate, with a gate strap on both sides. The drain and source straps rise through Via3 and Via4 to the Metal5 of their plates, so that Via4 lies under the MIM, as in the varactor. Each bias resistor runs north to south beside the ring, its centre line 0.9 µm from it, with its body centred on the unit's height. The node head at the north end rises through a via stack to the Metal5 of its plate, and the Metal1 of the vss head at the south end runs across to the ring's arm. Further segments of a meander step away from the ring. The kit's deck has no rule against MIM over devices and resistors, and all wiring under the plates runs on Metal1 to Metal4.

The resistors, the plates and the TopMetal1 of the n side, its strap included, are the mirror image of those of the p side, and so are the switch's diffusion, poly and ring. The wiring below Metal5 is not, because the drain and source tracks cannot share a height and each unit's gate reaches only its own bit's line.

A unit is as high as a bottom plate with 0.6 µm to the next unit, or as the switch's ring with 0.6 µm to the next ring, whichever is larger. In both VCO cells the ring is the higher (9.02 µm against a bottom plate of 7.5 µm in the bank, 15.1 µm against 12.4 µm in the mode capacitor), so the ring's arms reach into the space between units, while every finger and resistor body lies within the outline of the unit's two bottom plates. A segment may be as long as keeps its node head's via stack under its plate and its vss head level with the ring, which is 6.445 µm in the bank. The generator refuses a longer segment, a ring and meander that are together wider than the two plates, bit lines wider than the switch's channel, and any dummies.

The units of a column abut, and each plate's TopMetal1 reaches the p strap on the array's west edge or the n strap on its east edge directly. Units side by side in a row reach the straps through a p bus above and an n bus below each row, as in the beside form. Each column carries a Metal3 line for every bit and for vss down its middle, over the switches' channels. A bit's line drops through Via2 onto the gate track of every switch of that bit, and the vss line drops onto the north and south arms of every ring. Where there are several columns, Metal4 bars north of the array join their lines.

Ports and cells
~~~~~~~~~~~~~~~

The ports are the same in both forms.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - p, n
     - TopMetal1 (west and east straps)
     - the two collectors of one core, or the two cores' collectors for the mode capacitor
   * - bits (b0, b1, band)
     - Metal3 (straps east of the array in the beside form, lines down each column in the stacked form)
     - switch gates, 1 adds the bit's capacitance
   * - vss
     - Metal3
     - switch rings, and through them the bias resistors, and dummies

.. list-table::
   :header-rows: 1

   * - Cell
     - Bits (units)
     - Plate
     - Switch
     - Bias resistor
     - Size (µm)
     - Area (µm²)
     - Wiring (fF)
   * - vco_bank
     - b0 (1), b1 (2)
     - 6.3 µm x 6.3 µm
     - 36 µm / 0.13 µm
     - 1 x 6.39 µm, 3.32 kΩ
     - 19.6 x 28.9
     - 566
     - 66.4
   * - vco_mode_capacitor
     - band (2)
     - 11.2 µm x 11.2 µm
     - 176 µm / 0.13 µm
     - 1 x 1.92 µm, 998 Ω
     - 29.4 x 31.4
     - 923
     - 123.4

The sizes are those of the VCO schematic's bank and mode-capacitor units. Each bank switch is eight fingers of 4.5 µm and each mode-capacitor switch forty-four fingers of 4 µm, and each bias resistor is one rppd segment 0.5 µm wide, 6.39 µm long in the bank and 1.92 µm long in the mode capacitor. The bank cell holds one core's bank, so the VCO places it twice. The mode-capacitor cell holds the two units between one pair of collectors (ap and bp, or an and bn), so the VCO places it twice as well. Both cells are drawn in the stacked form without dummies, in one column (b1, b0, b1 from south to north in the bank), so that they can stand between two collector straps that run north to south inside the tank's ring. The p strap is 2 µm of TopMetal1 along the whole west edge and the n strap the same along the east edge. The mode capacitor's switches are folded into two rows of eleven units, which keeps each ring (16.3 µm wide) well within the two plates' width of 25.4 µm. Area and wiring capacitance are the figures of ``signoff run signoff/vco.toml --only drc,lvs,pex`` of 2026-12-23, in which all 17 cells of the VCO passed drc, lvs and pex. For vco_bank lvs matched 36 devices and 5 ports, and for vco_mode_capacitor 96 devices and 4 ports. The same cells drawn in the beside form passed the same checks on the same day, with the figures below. With a ring of dummies the beside cells were 109.4 µm x 115.7 µm (244.3 fF of wiring) and 124.0 µm x 191.9 µm (327.8 fF) before the unit was tightened.

.. list-table::
   :header-rows: 1

   * - Cell
     - Form
     - Size (µm)
     - Area (µm²)
     - Wiring (fF)
   * - vco_bank
     - beside, one row
     - 35.3 x 30.6
     - 1082
     - 75.0
   * - vco_bank
     - stacked, one column
     - 19.6 x 28.9
     - 566
     - 66.4
   * - vco_mode_capacitor
     - beside, one row
     - 38.8 x 46.5
     - 1806
     - 130.9
   * - vco_mode_capacitor
     - stacked, one column
     - 29.4 x 31.4
     - 923
     - 123.4

Summed from the pex netlists of both forms, the wiring capacitance of each node is as follows. A channel node's figure is the mean over the units. Every coupling counts towards both of its nodes, and the rest of the wiring couples the resistor bodies, which the extraction keeps as nodes of their own.

.. list-table::
   :header-rows: 1

   * - Nodes
     - vco_bank, beside (fF)
     - vco_bank, stacked (fF)
     - vco_mode_capacitor, beside (fF)
     - vco_mode_capacitor, stacked (fF)
   * - p
     - 9.25
     - 6.85
     - 10.30
     - 6.75
   * - n
     - 9.44
     - 6.85
     - 10.48
     - 6.75
   * - b0 or band
     - 7.32
     - 7.83
     - 33.74
     - 35.89
   * - b1
     - 11.41
     - 10.67
     - none
     - none
   * - vss
     - 42.11
     - 33.73
     - 54.71
     - 44.55
   * - n1 (each unit)
     - 9.85
     - 10.03
     - 38.20
     - 39.23
   * - n2 (each unit)
     - 11.47
     - 10.11
     - 37.41
     - 36.53

The differential capacitance of a unit with its switch on is half a plate. By hand, at the typical corner and with 40 aF/µm of plate edge, a 6.3 µm plate is 60.5 fF and an 11.2 µm plate 190.0 fF. ``make check-capacitors`` simulates each array's generated netlist with the kit's typical models at 28 GHz, every bit off and then every bit on, prints the capacitance and Q of both states and fails unless the on capacitance lies within 10 % of the hand value. Its runs of 2026-12-23 on the cells without dummies, drawn beside and then stacked, gave the figures below, the same as with the dummy ring, because dummies carry no signal and the netlist does not change with the form.

.. list-table::
   :header-rows: 1

   * - Cell
     - Off (fF)
     - Q, off
     - On (fF)
     - Hand, on (fF)
     - Q, on
   * - vco_bank
     - 34.19
     - 34.6
     - 89.52
     - 90.81
     - 10.9
   * - vco_mode_capacitor
     - 91.67
     - 63.4
     - 188.52
     - 189.95
     - 16.4

The switch width sets the on-state Q against the off-state capacitance. The 7 µm switch first drawn for the bank unit gave a Q of only 3.3 at 28 GHz in a run of the same deck on 2026-12-22 (9.8 fF off, 51.7 fF on), which would have dominated the tank's loss, so the first cut's switches were 32 µm in the bank and 80 µm in the mode capacitor, each near a Q of 15. The bank switch was 48 µm until the floorplan of the VCO. It was narrowed to 36 µm to lower the off capacitance that the top frequency of the high band needed, at an on-state Q of about 10.9 instead of the 14.3 of an earlier run of the check on 2026-12-22. The mode capacitor keeps its 176 µm switch. The off capacitance that the switches cost is part of the fixed capacitance of the tank.

A bias resistor loads the collector through its plate when the switch is off. The VCO schematic holds each channel node through a single rppd segment, 3.32 kΩ in the bank and 998 Ω in the mode capacitor, instead of a meander of five segments (16.6 kΩ), so that the node settles within a band change. The capacitance of the switch at the channel node shunts the resistor, so the collector sees a parallel resistance well above the bias resistors' own value divided among the plates. The off-state Q in the table above covers every loss of the array with every bit off, in the bias resistors, the switches and the plates. For the bank it amounts to a parallel resistance of 5.8 kΩ between the collectors, which costs about 3 % of a differential tank resistance near 171 Ω (Q of 12 at the schematic's Lo of 81.0 pH). For the mode capacitor with band off it amounts to 3.9 kΩ between the two cores' collectors, which in the odd mode costs about 4 % by the same estimate. In the even mode the mode capacitor carries no differential voltage, and its resistors then load both collectors together, which the check does not cover.


Matching
--------

The bank and the mode capacitor are drawn without dummies. The kit's mismatch model gives a cap_cmim a relative sigma of 1 % divided by the square root of its area in µm², 0.16 % for a 6.3 µm plate and 0.09 % for an 11.2 µm plate, and the units of one array see the same switch and bias. A unit at the end of a row or column lacks a neighbour on one side, which changes the etch of its plates' edges. The model's fringe term is 40 aF/µm, about 1.7 % of a 6.3 µm plate, so even a fifth of one edge's fringe is 0.1 % of the unit. An error of 0.5 % in one bank unit, which carries about 15 % of the tank's capacitance at the low band's highest code, moves a code's edge by about 0.04 %, 7 MHz at 19 GHz, against a least overlap of 365 MHz (fast_cold). The two mode-capacitor cells load the two collector pairs alike, and a difference of 0.5 % between them moves the mid band by less than 0.1 %. Dummies would add more capacitance to vss through their wiring than they remove in mismatch, so the arrays are drawn with none.

Unswitched capacitor array
--------------------------

The unswitched array (``cap_array``) holds binary-weighted cap_cmim units between one or two top nets and a common bottom net, on the same common-centroid grid with a ring of dummy units. Every bottom plate lies on one Metal5 sheet, which carries the common net. Each top plate rises through TopVia2 to a TopMetal2 bus of its net over its row, and the buses of the first net meet a TopMetal2 strap on the left, those of the second net one on the right, so no bus crosses another. A dummy's top plate drops through TopVia1 onto the sheet, so every dummy has both plates on the common net. Two nets need plates of at least 8 µm, to carry two buses across each plate.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets (units)
     - Plate
     - Size (µm)
     - Area (µm²)
     - Wiring (fF)
   * - vco_tail_capacitor
     - e (8), common vss
     - 13 µm x 13 µm
     - 105.9 x 66.6
     - 7056
     - 110.3
   * - cap_array_2bit
     - c0 (1), c1 (2), common vss
     - 8 µm x 8 µm
     - 70.4 x 35.1
     - 2472
     - 47.7

By hand the tail capacitor holds 8 x (253.5 fF + 2.1 fF of edge) = 2.045 pF between e and vss. An ngspice AC run of 2026-12-22 on its generated netlist with the kit's typical cap_cmim model read 2.0446 pF. Both cells passed drc, lvs and pex in the signoff runs of 2026-12-22 named above.

rppd string
-----------

An rppd string places its segments side by side at a 1 µm clear space, joined in series as a meander or in parallel by Metal1 bridges between the heads. A dummy segment at each end has both heads on the substrate guard ring (vss), which surrounds the string at 1 µm.

.. list-table::
   :header-rows: 1

   * - Cell
     - Segments
     - w / l (µm)
     - Body resistance
     - Area (µm²)
   * - rppd_bias_8u
     - 1
     - 0.5 / 8
     - 4.16 kΩ
     - 88.2
   * - rppd_series_4x10u
     - 4 in series
     - 1 / 10
     - 10.4 kΩ
     - 210.5
   * - rppd_parallel_min
     - 2 in parallel
     - 0.5 / 0.5
     - 130 Ω
     - 42.3

The body resistance is the sheet resistance times the squares, without the heads. Areas come from the signoff runs of 2026-12-22 named above and ``signoff run signoff/ota.toml --only drc,lvs,pex``, in which all three strings passed drc, lvs and pex. The strings hold no active device, and the guard-ring check confirms that for every cell the catalogue marks passive.

Varactor
--------

The varactor (``varactor``) draws the schematic's vco_varactor, the tuning varactor of one VCO core, as the cell vco_varactor. It holds two pairs of sg13_lv_nmos devices used as capacitors. The gate-side pair has its source and drain on vtp and its gates on gp and gn, and the channel-side pair has its gates on vtn and its source and drain on cp and cn. Four cap_cmim plates couple p to gp and cp and n to gn and cn. A string of rppd segments in series holds each of gp and gn at vdd and each of cp and cn at vss. Every size comes from the catalogue entry (``w_um`` is a device's whole width, which ``fingers`` splits into equal fingers), so the cell follows the schematic when it is resized. A unit test draws the devices 1.4 times wider (18.2 µm in 14 fingers) with 21.3 µm plates and finds the common centre kept.

Each device is drawn as single fingers of 1 µm by 0.5 µm, thirteen for the schematic's w=13u ng=13, in two rows inside one substrate guard ring. Each row is its own mirror image about the cell's centre line with the devices of each pair exchanged, so every finger of gp has a finger of gn in the mirrored place, and every finger of cp one of cn. Each device has six fingers in the lower row and seven in the upper one, which puts the centroids of all four devices at one height. Along the rows, a search over the ways of placing one block of gate-side fingers and up to four runs of channel-side fingers in each row picks the narrowest pair of rows in which the finger positions of every device balance about the centre. Fingers of gp and gn share their vtp strips. Neighbouring runs of different nets are kept apart by one empty slot, where the diffusion is broken. For thirteen fingers the rows are as follows, with the p side on the left, G and g for the fingers of gp and gn, C and c for those of cp and cn, and a dot for an empty slot:

.. code-block:: text

   upper   ggGGGGg.CCCCCCC.ccccccc.GggggGG
   lower   ccc.CC.c.ggGgGgGgGgGG.C.cc.CCC

The array holds no dummy finger. Because each row is its own mirror image, a finger at a row end, at a broken diffusion or beside the empty centre slot always has a finger of its partner device in the same surroundings on the other side. The stress of a diffusion end and the poly spacing at an outer finger therefore shift both devices of a pair equally, and linear gradients cancel at the common centre. At a gate length of 0.5 µm, about four times the minimum, the drawn length changes little at an outer finger in any case. End dummies would only make the outer fingers resemble the inner ones, which the matching of a pair does not need, and would lengthen each row by four slots (3.5 µm). The catalogue entry therefore asks for no dummy, and the centroid test holds gp, gn, cp and cn to one centroid.

The four plates stand two by two and cover the whole cell, with gp and cp on the west (p) side, gn and cn on the east (n) side and the gate-side plates to the north. The array lies under the upper plates, the bias strings under the lower plates and four Metal2 buses along the south edge. The kit's deck has no rule against MIM over devices and resistors, and all wiring under the plates runs on Metal1 to Metal4. Each device's Metal2 tracks end in a Metal3 strap, gp and cp left of the rows and gn and cn right of them, while vtp and vtn have a strap on both sides. A gate-side plate lands on its strap through Via3 and Via4 where the strap runs under the plate, so that Via4 lies under the MIM. A channel-side strap runs down to a Metal2 jog that meets the top of its string and lands on its plate at that jog. The vtp and vtn straps run down to their buses, and the guard ring reaches the vss bus along the centre line. Devices, resistors and plates are a mirror image of themselves about the north-south centre line, and so is the wiring except for the heights of the tracks in the array. The two rows give the devices of each pair their tracks in opposite orders, with vtp and vtn outermost, so both nodes of each pair see the same neighbours.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - p, n
     - TopMetal1 (west and east edges)
     - the two collectors of one core
   * - vtp, vtn
     - Metal2 (south edge)
     - tuning voltages on the gate-side channels and the channel-side gates
   * - vdd, vss
     - Metal2 (south edge)
     - bias of the gate-side and channel-side nodes, and vss for the guard ring and the substrate

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Plate
     - Bias string
     - Size (µm)
     - Area (µm²)
     - Wiring (fF)
   * - vco_varactor
     - 4 x 13 fingers of 1 µm / 0.5 µm
     - 18 µm x 18 µm
     - 5 x 6.39 µm, 16.6 kΩ
     - 39.0 x 39.0
     - 1521
     - 181.1

The cell is exactly the size of the four Metal5 bottom plates with the 0.6 µm space between them (M5.f). Its MIM alone covers 1296 µm², 85 % of the cell. The strings and their jogs must fit under the lower plates, which allows segments of up to 11.84 µm with 18 µm plates. The figures are those of ``signoff run signoff/vco.toml --only drc,lvs,pex`` of 2026-12-23, in which all 17 cells of the VCO passed drc, lvs and pex. For vco_varactor, drc found no violation and lvs matched 76 devices and 6 ports. Summed from the pex netlist of that run, the wiring capacitance of each node is as follows:

.. list-table::
   :header-rows: 1

   * - Nodes
     - p side (fF)
     - n side (fF)
   * - p, n
     - 9.26
     - 9.26
   * - gp, gn
     - 35.82
     - 35.88
   * - cp, cn
     - 36.30
     - 36.25

Checks
------

The centroid test weighs each MIM plate of a capacitor array and each rppd body of a string, labelled with its bit or with R, and counts the dummies. For vco_varactor it weighs every gate, labelled gp, gn, cp or cn, and holds all four devices to one centroid. The guard-ring check finds every switch inside its ring, and the 52 fingers of vco_varactor inside the array's ring. Because a stacked unit's plates lie over its switch, the centroid test sets apart a label that lies on a MOS gate, which belongs to that finger and not to the plate. The bank_unit_shorted fault joins the p plate of the first unit of each switched array to its own Metal5 in the layout only, in either form, and signoff's lvs fails on it.

