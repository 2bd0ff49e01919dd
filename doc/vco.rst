VCO
===

The VCO is a triple-band class-B oscillator on npn13G2 devices, after the class-B design of "A Triple-Band, High DC-to-RF Efficiency, Multicore VCO With a Dual-Path Inductor and Mode-Switching Capacitor" (Section IV). Two cross-coupled cores share one dual-path inductor. Mode switches choose its even or odd mode and a switched mode capacitor splits the odd mode in two, which gives a low band at 19 GHz, a mid band at 28 GHz and a high band at 36 GHz. A 2-bit capacitor bank and a differential varactor tune within each band, and the varactor is driven by the OTA of the loop filter.

Topology
--------

Core A is the cross-coupled pair QA1 and QA2 with collectors ap and an, and core B is QB1 and QB2 with collectors bp and bn. Each base is tied directly to the opposite collector of its core. Each device is two npn13G2 units of Nx = 2 in parallel, as drawn in the npn_quad_u2 cell. The four emitters share one node (e), which is fed by a 16 mA NMOS tail current source and decoupled by a 2 pF tail capacitor. Every collector is held at vdd through the inductor network, so the peak collector-emitter voltage stays near one base-emitter voltage plus the emitter ripple.

In the even mode of the inductor bp swings in phase with ap and each core sees the large inductance Le. In the odd mode bp swings in antiphase with ap and each core sees the small inductance Lo. Four mode switches choose the mode. The even pair joins ap to bp and an to bn, and the odd pair joins ap to bn and an to bp. A closed switch connects two nodes that carry the same voltage in the selected mode, so it carries no signal current there and damps the other mode strongly.

The mode capacitor Cs is placed between ap and bp and between an and bn. It sees no voltage in the even mode and loads the tank in the odd mode, where it separates the mid band (Cs connected) from the high band (Cs off).

.. list-table::
   :header-rows: 1

   * - Band
     - mode
     - band
     - Inductance
     - Tank capacitance
   * - low, 19 GHz
     - 0 (even)
     - either
     - Le
     - Ct
   * - mid, 28 GHz
     - 1 (odd)
     - 1
     - Lo
     - Ct + Cs
   * - high, 36 GHz
     - 1 (odd)
     - 0
     - Lo
     - Ct + Cs,off

Ct is the differential tank capacitance of one core. It contains the devices, the bank, the varactor, the switches, the wiring and the inductor's own capacitance. The bank and the varactor are drawn on both cores so that the four collectors carry the same load.

In the schematic the collectors of core A are the ports outp (ap) and outn (an). The benches select the low band with band = 0.

Tank and inductor
-----------------

The kit's LVS deck extracts a two-terminal loop (inductor2) and a center-tapped coil of two turns or more (inductor3), and no four-port inductor. The smallest inductor3 is 221.5 pH, far above the segments needed here, so the dual-path inductor is drawn as one-turn inductor2 loops in a star. Each inner segment is two loops in parallel, which gives ten loops in all.

.. list-table::
   :header-rows: 1

   * - Loops
     - Ends
     - Geometry
     - Role
   * - inner_ap, inner_bp (two each)
     - ap to x1, bp to x1
     - w = 5.5 µm, d = 31.7 µm
     - L1 segments of the positive side
   * - inner_an, inner_bn (two each)
     - an to x2, bn to x2
     - w = 5.5 µm, d = 31.7 µm
     - L1 segments of the negative side
   * - outer_1, outer_2
     - x1 to vdd, vdd to x2
     - w = 2 µm, d = 15.48 µm
     - L2 path and supply feed

Each loop is drawn with a keep-out of 5 µm around its turn, so its two leads are 6 µm long, and each loop carries its own TopMetal2 feed and return pair, drawn straight on from its leads to the core box (see Floorplan). The inductor2 model takes the leads and the pair as instance parameters (``lead``, ``wire_l``, ``wire_w`` and ``wire_pitch``), adds the inductance that the pair gains from the lead's length to the lead and the wire together, and adds the pair's resistance. The pair's capacitance is left to the extraction of the drawn metal. In the odd mode x1 and x2 are virtual grounds and the outer loops carry no current, so each core sees Lo = 2 (L1/2) = L1, where L1 is one inner loop with its leads and pair. In the even mode both cores drive the outer loops in series, and each core sees Le = Lo + 4 Lh. This is the form of equations (6) and (7) of the reference (Sections II-B and II-C) with the couplings k_odd, k_even,1 and k_even,2 set to zero. The inductor document bounds the coupling between the loops as drawn (at most 2.6 % of Lo and 1.2 % of Le with every coupling adverse), and signoff's benches carry none of it.

.. list-table::
   :header-rows: 1

   * - Part of one loop (model, pH)
     - Inner loop, L1
     - Outer loop, Lh
   * - turn, w, s and d as in the table above
     - 68.63
     - 35.24
   * - lead pair, 6 µm
     - 1.88
     - 2.20
   * - feed and return pair, 20 µm (inner) and 10 µm (outer)
     - 10.49
     - 5.04
   * - loop as simulated
     - 81.01
     - 42.48

.. list-table::
   :header-rows: 1

   * - Inductance of each core (pH)
     - Turns only
     - With 6 µm leads
     - With leads and drawn pairs
   * - Lo
     - 68.63
     - 70.52
     - 81.01
   * - Le
     - 209.61
     - 220.29
     - 250.95

The schematic before the floorplan budgeted every routed segment as a 10 µm bar of 3.41 pH, which gave Lo = 82.3 pH and Le = 250.5 pH, so the drawn wiring lands within 2 % of that budget. The kit's 30 µm keep-out would have left 31 µm leads, about 15 pH on each inner loop, which the model did not count before. ``make check-inductor`` compares the AC bench's Lo and Le, which carry the drawn pairs (81.01 pH and 250.84 pH in its run of 2026-12-22), with an independent evaluation of the same expressions, and compares the wire term with a sum over filaments of the conductor sections. The TopMetal2 sheet resistance of the model follows the kit's res corner (7.5, 11 and 14.5 mΩ at res_bcs, res_typ and res_wcs, from "SG13G2 Process Specification", Section 2.13), so slow_hot, which takes res_wcs, is not judged with typical metal.

The first cut of the plan (six loops, L1 near 40 pH at w = 2 µm, 8 mA, Nx = 4 devices) did not survive the model's loop Q. A w = 2 µm loop has a Q near 7 at 28 GHz, and with the switched mode capacitor added the mid band did not start at slow_hot. A wider loop has a better Q, but the two leads and their gap must fit on the inner flat of the octagon, so a loop of width w needs d of at least (2w + s)/(√2 − 1), and a single 34 pH loop cannot be wide. Two w = 5.5 µm loops in parallel, each with a Q near 19 at 28 GHz with its leads and pair, and a 16 mA tail gave a core that starts at every corner. The design review (row V1) records the change.

Tank floorplan with every conductor drawn
-----------------------------------------

The first floorplan ended each loop's pair on the edge of a 90 µm × 120 µm core box that also held the banks, the mode switches and the tail capacitor, and left a bus of 77 µm to 82 µm between each pair's end and its quad. Priced as the pairs continued, that bus lowers every band by 18 % to 20 % and fails the three highest-point rows (design review F2). A floorplan that brings the pairs to the quads was weighed, reviewed and drawn to scale, and it does not leave the room that the design targets need. It is not drawn as a cell, and the tank cell is still the first floorplan's.

Hub weighed first
   The ten loops keep their sizes and their places around the centre, with the keep-out of every loop cut from 5 µm to 1 µm, which drc and lvs accept down to 5 nm (kit notes, short inductor2 marker), so an inner loop cell is 47.9 µm square and every lead 2 µm long. The core holds only the two quads, core A above core B, each turned so that its collector straps face west (outp, bp) and east (outn, bn), and the four mode switches. A junction west of the quads joins outp, bp and x1, and one east of them outn, bn and x2, and every loop's line (a pair of conductors 5.5 µm wide at a pitch of 7.6 µm, each on TopMetal2 over TopMetal1 joined by TopVia2) runs from its lead into its junction. The bank and varactor of each core were to sit beside its quad and the tail capacitor outside the ring.

Review
   The plan was reviewed before it was drawn, given only the specification table, the pending list and this section (design review rows T1 to T10). Its figures left out the lines' capacitance where the feeds were taken off, so the high band's highest point kept 1.4 % at tt rather than 2.6 %, and the schematic's corners take 1.7 % from that edge and 1.6 % from the mid band's lowest at fast_cold. In the odd mode the current of the ap loops crosses the x1 junction to the bp loops, crosses core B, returns up the x2 junction and crosses core A, a ring with no close return that the plan priced at 4 pH on Lo. The feeds' capacitance, the feeds' spacing at a quad's width and the vdd run between the outer loops were also left out.

Drawn to scale
   With a 4 µm channel between the north loops and the quads 1 µm apart, the north loop's line runs 73 µm and the side column's 48 µm, against the 59 µm and 45 µm planned, because the two lines of one junction must nest or cross to land on one collector strap and the x1 ends must clear the outer loop's line. Between the stacked lines, which allow no TopMetal1 under them, the largest free areas are two bays of 34.8 µm × 15.4 µm north and south of the quads, while one core's bank alone, as then drawn, was 35.3 µm × 30.6 µm (design review row T11). The coordinates below are those of the north-west quarter, the others being its mirror images.

.. list-table::
   :header-rows: 1

   * - Conductor or part
     - Where (µm)
   * - north loop ap_1, lead end
     - (−25.95, 65.84), leads at x = −29.75 (x1) and −22.15 (outp)
   * - side-column loop ap_2, lead end
     - (−36.10, 38.29), leads at y = 42.09 (outp) and 34.49 (x1)
   * - outer loop o1, lead end
     - (−36.10, 0), leads at y = 2.05 (x1) and −2.05 (vdd)
   * - quad A, centre and outp strap
     - (0, 10.0), strap at x = −6.96 from y = 2.1 to 17.9
   * - ap_1's line
     - down to y = 11.6, then east to the strap, 73.2 µm along its centre
   * - ap_2's line
     - east to x = −10.76, crossing ap_1's line, then down onto the strap, 48.1 µm
   * - x1 junction bar
     - x from −17.31 to −11.81, y from −7.8 to 7.8

Candidates with every term
   ``python3 scripts/tank_candidates.py`` (run of 2026-12-23) now prices each candidate with the junction ring, the vdd run as half of a pair with its return, the feeds of the bank, varactor and mode capacitor (15 µm, 25 µm and 8 µm) as pairs at the spacing of the straps they leave, with their inductance (a feed of loop inductance L makes its group's capacitance C look larger by ω²LC²) and their capacitance, and the lines' capacitance. It chooses the scaling of the bank and varactor and of the mode capacitor for the most room at the worst corner, and moves each edge's room from tt to slow_hot and fast_cold by as much as the schematic's room moved in its runs of 2026-12-22. The last column leaves out the wiring's capacitance and the feeds, as the schematic is judged before extraction.

   The ring is the sum of the partial self and mutual inductances of its conductors (``python3 scripts/partial_inductance.py``), each a bar along its centre line, with the cores' crossing current taken as a bar 5 µm wide along each npn13G2 row and the pairs' open ends closed by rungs across their pitch. Around the drawn hub it is 38.4 pH, 19.2 pH on Lo. The sum meets Grover's expression for a rectangular loop within 5 % where the sides are long against the conductor, and its tests check that every node of a ring balances.

.. list-table::
   :header-rows: 1

   * - Floorplan
     - Lo, Le (pH)
     - Least room, all terms (%)
     - Least room, schematic's view (%)
   * - first floorplan, bus continued as pairs (F2)
     - 125.2, 375.1
     - −4.5, high fmax at fast_cold
     - −2.2
   * - hub, TopMetal2 pairs landing on the quads from above
     - 124.4, 341.0
     - −4.0, mid fmin at fast_cold
     - −2.1
   * - hub, TopMetal2 lines into junctions
     - 118.8, 318.1
     - −3.1, mid fmin at fast_cold
     - −1.5
   * - hub, stacked lines as planned (59 µm, 45 µm)
     - 107.2, 306.5
     - −2.1, mid fmin at fast_cold
     - −0.2
   * - hub, stacked lines as drawn (73 µm, 48 µm)
     - 110.4, 328.0
     - −2.8, high fmax at fast_cold
     - −0.6
   * - three loops on each inner segment
     - 96.4, 289.6
     - −1.6, mid fmin at fast_cold
     - 0.9
   * - stacked hub as drawn, cores interleaved
     - 98.6, 328.0
     - −2.0, mid fmin at fast_cold
     - −0.1
   * - cores interleaved, TopMetal2 lines of 40 µm and 30 µm over the arrays
     - 94.4, 327.0
     - −0.5, mid fmin at fast_cold
     - 0.4
   * - next floorplan: cores interleaved, quarters paired, TopMetal2 lines of 63 µm and 52 µm over the arrays, 60 µm vdd run, mode unit off 25 fF
     - 106.8, 372.4
     - −0.6, low fmax at fast_cold
     - 0.9
   * - next floorplan with 4.5 µm inner loops at 26.85 µm, lines of 56 µm and 45 µm
     - 92.8, 358.4
     - 0.3, low fmax and mid fmin at fast_cold
     - 1.4

Interleaving the columns of cores A and B (A B B A), so that outp lies beside bp and outn beside bn and the two cores' crossing currents run side by side in opposite directions, and landing one ap line and one bp line together in each quarter so that their x1 ends meet at once, brings the ring to 14.8 pH, 7.4 pH on Lo. Most of what is left is the self-inductance of the crossings themselves. In the even mode the two cores' crossings run the same way, so interleaving gives nothing there, and the study takes the stacked quads' ring for Le in every candidate. The interleaved array's paired collector bars couple outp to bp and outn to bn by 6.8 fF (its own extraction), which the odd mode sees as a mode capacitor that never switches and the study adds to every interleaved candidate. The low band's highest point then binds as often as the odd-mode edges.

No candidate leaves 1.5 % at fast_cold with all its terms. The two binding edges are the mid band's lowest point and the high band's highest, both in the odd mode, one with the mode capacitor on and one with it off. Their ratio is set by the mode capacitor's switched part against everything else on the collector, so the fixed part (the mode switches, about 21 fF per collector, and the npn13G2, about 30 fF), the mode capacitor's off capacitance and the wiring's capacitance take the room that no scaling gives back. The schematic itself leaves 2.2 % at fast_cold at its worst edge. The same study with the mode unit's off capacitance lowered (its on capacitance kept) and with less fixed capacitance per core gives, for the interleaved candidate with 40 µm and 30 µm lines:

.. list-table::
   :header-rows: 1

   * - Mode unit off (fF), change of fixed part (fF per core)
     - Least room, all terms (%)
     - Schematic's view (%)
   * - 35.2 (now), 0
     - −0.5
     - 0.4
   * - 30, 0
     - 0.4
     - 1.4
   * - 25, 0
     - 1.2
     - 2.1
   * - 35.2, −10
     - 0.5
     - 1.4
   * - 25, −5
     - 1.7
     - 2.6

The mode unit's off capacitance is the strongest lever. With the on capacitance held, the ratio of on to off capacitance of a switched unit is set by the switch's on-resistance times its off capacitance and by the Q chosen for the on state, so an off capacitance of 25 fF means a switch of about 107 µm and an on-state Q near 9.9 at tt and 6.1 at slow_hot, against 16.3 and 10.1 today, all at 28 GHz (about 17 % lower at the mid band's top).

Levers outside the wiring
   Two changes to the tank's parts gain room that no floorplan gives. The mode unit's off capacitance falls with its switch width while its plates hold the on capacitance, at the cost of the on-state Q. The unit sweep below was run at 28 GHz on copies of the schematic's unit (``python3 scripts/vco_mode_levers.py build/levers``, run of 2026-12-23), the plate found for each width at tt to 0.01 µm.

.. list-table::
   :header-rows: 1

   * - Switch (µm), plate (µm)
     - On, tt (fF)
     - Q on, tt / slow_hot
     - Off, tt (fF)
   * - 176, 11.20 (today)
     - 94.37
     - 16.3 / 10.1
     - 35.15
   * - 144, 11.21
     - 94.31
     - 13.4
     - 30.90
   * - 120, 11.23
     - 94.36
     - 11.2
     - 27.29
   * - 100, 11.25
     - 94.29
     - 9.3 / 5.8
     - 24.15
   * - 80, 11.30
     - 94.39
     - 7.4
     - 20.27

   The inner loop's least diameter follows from its width, because its leads and their gap must fit on the inner flat of the octagon (Tank and inductor). At 4.5 µm width and 26.85 µm across, a loop with its 2 µm leads is 58.8 pH against 68.9 pH at 5.5 µm and 31.7 µm by the model's expressions (as tank_candidates.py evaluates them), so Lo falls by about 10 pH, and the loop's Q falls with its width. The outer loop is already near its least diameter, 14.7 µm at 2 µm width, so the even mode is held by the length of the outer loops' lines and of the vdd run instead. In the same run the narrower PMOS mode switch saved about 3.5 fF per collector for each 6 µm, and at 30 µm it still met the 100 Ω the plan asks at slow_hot (97.1 Ω).

Next floorplan
   The next floorplan keeps ten loops, interleaves the two cores and puts every array inside the ring. It has been reviewed (design review rows N1 to N11) but not drawn to scale, and it must be drawn to scale and reviewed again before it replaces the tank cell.

   * The two cores are one npn13G2 array whose columns alternate A B B A, the cell npn_octet_u2 (Cross-coupled npn13G2 quad, Two cores in one array), turned so that outp and bp have their collector bars side by side on the west face and outn and bn on the east face.
   * Each quarter lands one ap line and one bp line together, the north-west quarter the north loop on outp and the side column's upper loop on bp, so that their x1 conductors meet where the lines arrive. The side columns' upper loops therefore become bp_2 and bn_2 and their lower loops ap_2 and an_2, which changes no net of the schematic.
   * The bank, the varactor and the mode capacitor lie inside the ring, the two cores' arrays side by side, under lines that run on TopMetal2 alone where they cross an array. The arrays are drawn with their switches and bias resistors under their plates, as the varactor already is (vco_varactor).
   * The inner loops are 4.5 µm wide at 26.85 µm, and the mode unit's switch is 100 µm.

   With its lines estimated at 56 µm and 45 µm, a vdd run of 60 µm and the scaling chosen for it (bank and varactor ×1.22, mode capacitor ×0.30), the study gives Lo = 92.8 pH and Le = 358.4 pH and leaves this floorplan 0.3 % at fast_cold with every term (the low band's highest point and the mid band's lowest) and 1.4 % in the schematic's view. The scaling is searched on a grid of 0.02, and a change of a few femtofarads can move the chosen scaling and the least room by a few tenths of a percent either way. The schematic's view leaves out the wiring's capacitance and the feeds, which extraction adds, so it is a diagnostic only. The design targets are judged on the figures with every term.

.. list-table::
   :header-rows: 1

   * - Edge, every term
     - GHz at tt
     - Room tt (%)
     - Room slow_hot (%)
     - Room fast_cold (%)
   * - low fmin ≤ 19
     - 15.18
     - 25.2
     - 26.2
     - 26.8
   * - low fmax ≥ 19
     - 19.76
     - 3.8
     - 4.9
     - 0.3
   * - mid fmin ≤ 28
     - 27.46
     - 2.0
     - 4.7
     - 0.3
   * - mid fmax ≥ 28
     - 33.81
     - 17.2
     - 15.8
     - 17.7
   * - high fmin ≤ 36
     - 29.01
     - 24.1
     - 25.1
     - 23.9
   * - high fmax ≥ 36
     - 36.77
     - 2.1
     - 2.3
     - 0.4

   The feeds are the bank's 15 µm, the varactor's 25 µm and each mode-capacitor half's 8 µm, all pairs at 7.1 µm because the two cores' arrays lie side by side. With 5.5 µm loops and the same mode unit it leaves −0.6 % and 0.9 %. The design targets are not in reach of any floorplan weighed so far once every term is counted, and at fast_cold the best of them holds the specification's rows by 0.3 % at most. The hand study keeps the mode unit's switch at a width that holds its on-state Q near 10, and the bench studies below show that a far smaller switch gains more than the hand figures allow for.

   The area inside the ring, between the side columns' loops and the north and south rows, is 69.0 µm × 128.5 µm (8867 µm²) with today's loops and 60.2 µm × 114.8 µm (6905 µm²) with the smaller ones, 8283 µm² with a 16 µm channel between the north loops. The parts at the schematic's present sizes, with the areas of ``signoff run signoff/vco.toml --only drc,lvs,pex`` of 2026-12-23, take 7340 µm², more than the ring of smaller loops holds:

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Area (µm²)
   * - two-core npn13G2 array (npn_octet_u2)
     - 1
     - 624
   * - varactor (vco_varactor, 39.0 µm × 39.0 µm)
     - 2
     - 3042
   * - bank (vco_bank, switches under the plates)
     - 2
     - 1132
   * - mode capacitor half (vco_mode_capacitor, switches under the plates)
     - 2
     - 1846
   * - mode switches (pmos_switch_36u)
     - 4
     - 696
   * - total
     -
     - 7340

   Drawn beside their switches, as before, the bank and the mode capacitor took 1082 µm² and 1806 µm² (Capacitor and resistor primitives). At the sizes of the bench study below, with the varactor's couplings grown to 22.8 µm plates (a cell near 48 µm square), the parts take about 8900 µm², more than the ring of 4.5 µm loops holds even with a 16 µm channel (8283 µm²), so the varactors must lie outside the ring or shrink (design review row N5). With each varactor outside the ring on a feed of 45 µm or 60 µm, as 7.1 µm pairs, the same study keeps 0.0 % and −0.04 % at fast_cold with every term, against 0.3 % with the 25 µm feed inside, so moving the varactors out costs what interleaving gained. The even mode pays for arrays spread around the core, because the two cores' currents then cross the core side by side in the same direction and return through the outer loops and the vdd run. The ring, face bars and vdd run of the next floorplan are to be taken from its drawn conductors by the partial-inductance sum.

Bench study of the stacked hub
   The schematic was resized on the benches for the stacked hub's planned lines (every lead 2 µm, the inner loops' lines 59 µm and 45 µm with wire_stack=2, the outer loops' 20 µm on TopMetal2), as sch/study/vco_stacked_hub.spice, because the tank cell does not draw those lines and sch/vco.spice stays with the drawn ones. It carries no ring, feed or wiring capacitance. Its runs were ``signoff sim signoff/vco.toml`` with the bands, startup and bandswitch benches and ``--schematic`` at the three corners, of 2026-12-23, after 24 sizing variants.

.. list-table::
   :header-rows: 1

   * - Part
     - Schematic today
     - Study
     - Units at tt and 28 GHz, off / on (fF)
   * - bank unit
     - 6.3 µm plates, 36 µm switch
     - 8.4 µm plates, 54 µm switch
     - 13.2 / 52.7
   * - mode unit
     - 11.2 µm plates, 176 µm switch
     - 7.4 µm plates, 28 µm switch
     - 7.6 / 40.3 (on-state Q 6.1)
   * - varactor devices and couplings
     - 13 µm, 18 µm plates
     - 17 µm, 20.5 µm plates
     - 42.4 / 96.6 at the tuning ends

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - least room of the six edges (%)
     - 5.6 (mid fmin)
     - 8.7 (high fmax)
     - 4.2 (high fmax)
   * - start-up, band change, worst (ns)
     - 0.325, 0.369
     - 0.680, 0.701
     - 0.220, 0.207
   * - least overlap (MHz)
     - 307
     - 225
     - 206
   * - peak Vce (V), mode margin
     - 1.182, 4.09
     - 1.063, 2.17
     - 1.238, 6.25

   Every row and every design target holds on this schematic. The step that mattered was shrinking the mode unit's switch far more than its plate, which raised the unit's ratio of on to off capacitance from 2.7 to 5.3 at an on-state Q of 6.1, and cost the mid band's amplitude at slow_hot (0.28 V against 0.42 V at bank code 3). With 26 fF added from each collector to vss, about the stacked lines' own capacitance, the least room at tt fell from 5.6 % to 3.8 % (high fmax), which at fast_cold's shift would leave about 0.9 %. The ring of the drawn hub (19.2 pH on Lo) is not in these figures. The two binding edges moved by about 1.2 % for 5 µm of every inner line.

   The same edges from the hand study's expressions, with the study's unit values and its lines and no ring, agree with the benches at tt within 0.7 % at the mid band's lowest point and 0.4 % at the high band's highest, and within 0.7 % at the other two odd-mode edges. The even-mode edges do not agree (19.16 GHz against 21.57 GHz at the low band's highest point), because the hand study keeps the mode capacitor's in-phase load in the even mode at today's plate size, so its low-band figures for a smaller mode unit are pessimistic. The benches' shift from tt to fast_cold at the high band's highest point was 3.2 % of room, against the 1.7 % that the hand study takes from today's schematic, so the borrowed corner shifts are optimistic for a sizing with a larger varactor and bank.

Bench study of the next design point
   The next floorplan's two changes to the parts, 4.5 µm inner loops at 26.85 µm and a mode unit with a 100 µm switch, were run on a copy of the schematic with its planned wiring (every lead 2 µm, the inner loops' lines 56 µm and 45 µm at 4.5 µm and 6.6 µm pitch on TopMetal2, the outer loops' 29 µm), again without ring, feed or wiring capacitance, in 65 runs of ``signoff sim`` with the three benches and ``--schematic`` on 2026-12-23. With the 11.25 µm plates of the sweep the band edges kept 3.7 % of room, but the change from the low band to the mid band took 1.234 ns at slow_hot, past the 1 ns row, because the mode unit's on-state Q of 5.8 and the narrower loops (Q near 9.5 with their lines, against 12.4) left the mid band oscillating at 0.15 V to 0.31 V. Plates of 10 µm raise the unit's Q to 7.3 at slow_hot, and with the bank and varactor resized every row and every design target holds:

.. list-table::
   :header-rows: 1

   * - Part
     - Schematic today
     - Design point
   * - inner loops (w, d), Lo and Le by the model
     - 5.5 µm, 31.7 µm; 81.0 pH, 250.9 pH
     - 4.5 µm, 26.85 µm; 85.3 pH, 286.3 pH
   * - mode unit
     - 176 µm switch, 11.2 µm plates (35.2 / 94.4 fF)
     - 100 µm switch, 10 µm plates (22.6 / 75.0 fF, Q on 11.8 at tt, 7.3 at slow_hot)
   * - bank unit
     - 36 µm switch, 6.3 µm plates (8.6 / 29.9 fF)
     - 45 µm switch, 7.25 µm plates (10.8 / 39.4 fF)
   * - varactor devices, couplings
     - 13 µm, 18 µm plates
     - 12 µm, 22.8 µm plates

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - least room of the six edges (%)
     - 4.7 (mid fmin)
     - 7.5 (high fmax)
     - 3.3 (low fmax)
   * - start-up, band change, worst (ns)
     - 0.333, 0.383
     - 0.850, 0.879
     - 0.224, 0.218
   * - least overlap (MHz)
     - 278
     - 177
     - 209
   * - peak Vce (V), mode margin
     - 1.183, 3.53
     - 1.045, 1.85
     - 1.242, 5.13

   The band change at slow_hot keeps 21 ps under the 0.9 ns target, less than one mid-band cycle, and the mode margin at slow_hot falls from 2.37 to 1.85. Each change alone, with the bank and varactor resized, met every edge's target but missed the band change at slow_hot by about 20 ps: the smaller loops alone left 1.7 % at the low band's highest point (fast_cold) and 0.921 ns, the smaller mode unit alone 2.7 % and 0.922 ns. The hand study's edges hold on these runs to within its own spread, and what it cannot see is the loss, which took half a point of room through the smaller plates. These figures carry no ring, vdd run, feed or wiring capacitance, which cost about 1.2 % of room in the hand study, so about 2 % would be left at fast_cold by that estimate. The study schematic is sch/study/vco_next_point.spice, apart from sch/vco.spice because the tank cell does not draw its loops or lines.

Floorplan
---------

``amitilekit floorplan`` draws the tank (the vco_tank cell) and places the other parts of the block around it in build/gds/vco_floorplan.gds, and it writes the wire table to build/vco_floorplan/wires.csv. The picture below is rendered from that file by ``make floorplan-image``.

.. image:: vco_floorplan.png
   :width: 600

The core box, 90 µm × 120 µm, holds both quads at its centre with the four mode switches beside them, the two banks above and below them and the tail capacitor in two strips along its north and south edges. Two inner loops sit north of it and two south, with a 16 µm channel between each pair through which the controls and the tail line enter. Each side column holds an inner loop, an outer loop and an inner loop. The varactors take the bands between the core box and the north and south rows, and the halves of the mode capacitor take the bands on the west and east, under the loops' TopMetal2 pairs where they must. The tail mirror lies south of the tank. The areas kept for the bank, the varactors, the mode capacitor, the tail capacitor and the enable switch are outlines, because those cells are drawn to them with the block.

Every loop's pair runs straight on from its leads at the leads' own width and pitch, so that the feed and its return cancel most of each other's field, and it ends on the core box edge, where each end is a port of the tank cell (outp_ap_1, x1_ap_1 and so on) that the block's collector bus joins. The tank cell (loops, pairs and the loops' substrate ties) passed drc, lvs and pex in ``signoff run signoff/vco.toml --only drc,lvs,pex`` of 2026-12-22, with its own extracted netlist holding each loop device with ``substrate_cap=0`` and the TopMetal2 capacitance of every loop and wire once, from the drawn polygons.

.. list-table::
   :header-rows: 1

   * - Loops
     - Ends
     - Lead (µm)
     - Pair length (µm)
     - Width, pitch (µm)
     - Pair inductance (pH)
     - Pair resistance, DC (Ω)
   * - ap_1, ap_2, bp_1, bp_2
     - outp or bp, and x1
     - 6
     - 20
     - 5.5, 7.6
     - 10.49
     - 0.080
   * - an_1, an_2, bn_1, bn_2
     - outn or bn, and x2
     - 6
     - 20
     - 5.5, 7.6
     - 10.49
     - 0.080
   * - o1, o2
     - x1 and vdd, vdd and x2
     - 6
     - 10
     - 2, 4.1
     - 5.04
     - 0.110

The pair inductance is what the pair adds to its loop, the pair of lead and wire together less the lead's own. The pairs are no longer than the core box and the loop cells allow: the side columns are set by the outer loop between two inner loops, and each pair crosses the band that the capacitor arrays take. The wiring inside the core box, from the pairs' ends to the quads, and the feeds of the capacitor arrays and switches are not drawn yet, and no device carries their inductance (see Wiring outside the devices).

Mode switches
-------------

Each mode switch is an sg13_lv_pmos of 36 µm (twelve fingers of 3 µm, l = 0.13 µm) straight between two collectors, with its n-well at vdd. The collectors sit at vdd, so a gate at vss gives the full source-gate voltage. The even pair takes its gates from mode and the odd pair from mode_n, so mode = 1 and mode_n = 0 close the odd pair. The on-resistance is 56 Ω at tt and 81 Ω at slow_hot, as the startup bench prints it from a replica of the schematic's own switch, against the 100 Ω at slow_hot that the plan asks for. The switch was 32 µm until the floorplan. With the drawn wiring and the corner sheet resistance the change from the low band to the mid band took 1.06 ns at slow_hot, and a wider switch, which holds the odd mode harder, together with a smaller mode capacitor brought it under the 0.9 ns design target at bank code 1 (design review row L4).

The plan's first choice was a differential NMOS unit (plate, switch, plate) whose channel is held at vss through rppd. With 1 pF plates and 16.6 kΩ of bias the channel nodes need several nanoseconds to recover after a control edge, and the frequency drifted by more than 1 % for over 2 ns after a band change (design review row V3). The PMOS switch has no such node. Its drain junctions to the n-well and its gate overlap add about 21 fF to each collector.

The reference keeps the switch on-resistance near 500 Ω to avoid mode ambiguity (Section II-D). The bipolar core here has a high loop gain, and in the core_modes_ideal planning run it stayed in the even mode with odd switches of 500 Ω. The mode margin is therefore a bench figure. It is found in the mid band by lowering the gate drive of the odd switches in five bisection steps between 30 % and 100 % of vdd, and it is the on-resistance of a replica switch at the least drive that still holds the odd mode, divided by its on-resistance at full drive.

Bank, mode capacitor and varactor
---------------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Per core
     - Unit
     - Bias of the channel or plate nodes
   * - bank, b0 and b1
     - one unit on b0, two on b1
     - two 6.3 µm cap_cmim plates, sg13_lv_nmos 36 µm / 0.13 µm (eight fingers of 4.5 µm)
     - one rppd of 0.5 µm × 6.39 µm (3.3 kΩ) to vss per node
   * - mode capacitor Cs
     - two units between ap and bp, two between an and bn
     - two 11.2 µm cap_cmim plates, sg13_lv_nmos 176 µm / 0.13 µm
     - one rppd of 0.5 µm × 1.92 µm (1 kΩ) to vss per node
   * - varactor, gate side
     - one pair, channel at vtp
     - sg13_lv_nmos 13 µm / 0.5 µm, 18 µm cap_cmim to the collector
     - five rppd of 0.5 µm × 6.39 µm (16.6 kΩ) to vdd
   * - varactor, channel side
     - one pair, gate at vtn
     - sg13_lv_nmos 13 µm / 0.5 µm, 18 µm cap_cmim to the collector
     - five rppd of 0.5 µm × 6.39 µm (16.6 kΩ) to vss

The bank and mode-capacitor switches sit between two plates whose collectors swing in antiphase, so their channel nodes are at a virtual ground when the switch is on and a short bias resistor loads the tank only when it is off, through the plate and the off switch. The mode capacitor's bias is 1 kΩ so that its channel nodes settle within a band change.

The varactor's gate-side pair sees a source-gate voltage of vdd − vtp and its channel-side pair a gate voltage of vtn, so a differential tuning voltage moves both the same way and a common-mode change cancels to first order. A rising vtp with a falling vtn lowers the capacitance and raises the frequency. The tuning ends are vtp = 0.3 V with vtn = 0.9 V (lowest frequency) and the reverse.

The mid band has the smallest fractional span, so the tuning capacitance is sized from it. The bank's switches were 48 µm until the floorplan. They were narrowed to 36 µm, which lowers the bank's Q from 14.2 to 10.8 with the switch on, to take 1.7 fF of off capacitance per unit out of the high band's lowest capacitance, where the band's highest point had the least room. The varactor swing is about two bank steps at tt, because it shrinks at fast_cold, where the gate-side pair moves with vdd. ``make vco-units`` runs each part alone at tt and 28 GHz (benches/vco_units.sp). The figures below are from its run of 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Part
     - Differential capacitance (fF)
     - Q at 28 GHz
   * - bank unit, off / on
     - 8.6 / 29.9
     - 10.8 on
   * - mode-capacitor unit, off / on
     - 35.2 / 94.4
     - 16.3 on
   * - varactor of one core, high / low tuning end
     - 32.8 / 74.2
     - 34.0 at the low end
   * - mode switch, off
     - 10.7
     -

The varactor figures are those of the schematic's own vco_varactor in sch/vco.spice, whose four devices are 13 µm wide with 13 fingers each. The netlist that the crate writes for the drawn cell has the same subcircuit name but holds thirteen separate 1 µm devices on each of its four device nets, and with the same drive it gives 38.6 fF and 79.1 fF at the high and low tuning ends, against 32.8 fF and 74.2 fF. A deck that reads the cell netlists beside sch/vco.spice gets one of the two definitions, depending on the order in which they are read. These figures come from a copy of the ``make vco-units`` deck with the cell's netlist renamed and placed beside the schematic's part (run of 2026-12-23, not kept).

Bias and control
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V nominal
   * - ibias
     - input
     - reference current into the tail mirror, 100 µA nominal
   * - en
     - input
     - tail enable, asserted high
   * - mode, mode_n
     - input
     - 1 and 0 select the odd mode
   * - band
     - input
     - 1 connects Cs (mid band)
   * - b0, b1
     - input
     - bank bits, 1 adds capacitance
   * - vtp, vtn
     - input
     - differential tuning from the OTA
   * - outp, outn
     - output
     - collectors of core A, loaded by 10 fF each in every bench

The tail current source is a 1 to 160 NMOS mirror of 5 µm / 0.5 µm units, so 100 µA gives 16 mA. Its gate stays biased, and en drives a 160 µm / 0.13 µm switch in series with the tail leg, so start-up does not wait for the mirror gate to charge.

The band-change figures hold for ideal sources with 20 ps edges on band, mode and mode_n, as in every bench. The band pin carries the gates of the four mode-capacitor switches, 0.61 pF to 1.17 pF, and mode and mode_n the gates of two mode switches each, 62 fF to 110 fF, over the three corners with the switches off and on (small-signal at 100 MHz on the schematic, run of 2026-12-23, not kept). With the kit's sg13g2_buf_16 on band and mode and sg13g2_inv_16 on mode_n, all fed from 30 ps edges on one control net for mode and one for band, the change from the low to the mid band at slow_hot takes 1.112 ns at bank code 1 and fails the 1 ns row. With sg13g2_buf_4 and sg13g2_inv_4 that change has not settled 2.19 ns after the edge. Both figures come from a copy of the bandswitch bench with these drivers in place of the control sources (runs of 2026-12-23, not kept).

Benches
-------

The benches are plain ngspice decks that signoff runs on the schematic at tt, slow_hot and fast_cold until the block is laid out. Each prints records that scripts/vco_post.py turns into figures. The script fails the run on a missing, repeated or garbled record or waveform, and prints no figure for a band or a change that did not settle in the selected mode, so its row fails.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - bands
     - benches/vco_bands.sp
     - fmin, fmax, span and overlap of each band, vce_peak_v
   * - startup
     - benches/vco_startup.sp
     - t_start_ns (worst band), vce_peak_v, mode_margin
   * - bandswitch
     - benches/vco_bandswitch.sp
     - t_settle_ns (worst of the six changes at bank code 1), vce_peak_v
   * - pnoise
     - not written
     - pn10m_dbc and fom_dbc of each band (stretch)

The bands bench runs every bank code at both tuning ends in each band, 24 transients in one deck. Each starts from the enabled operating point, runs 1.7 ns and counts ten periods of v(outp) − v(outn) from 1 ns. A state counts only if its differential amplitude is at least 50 mV and its mode is the band's own: the amplitude of v(ap) − v(bp) over that of v(ap) − v(an) must be at most 0.2 in the even mode and at least 0.8 in the odd mode. The overlap of two adjacent codes is the common length of their tuning ranges, and the figure is the least of the three.

The startup bench enables the tail 200 ps after a disabled operating point and runs 3.4 ns per band at bank code 1 and the low tuning end. The start-up time is the end of the last cycle whose amplitude lies more than 10 % from the amplitude settled over the last 20 cycles. The bandswitch bench changes mode and band 1 ns after the start, for each of the six ordered pairs at bank code 1 and the low tuning end, and the settling time also needs every later cycle's frequency within 1 % of the settled frequency.

Both decks first run the bands procedure at the same code and tuning for each band, and the scripts require the settled frequency to lie near that reference and the mode ratio to show the selected mode, because a core left in the wrong mode would otherwise settle at once and pass. A band change must match within 1 %. A start-up must match within 10 %, because the npn13G2 self-heating (a thermal node near 9 K above ambient at tt, read from an operating point of the schematic outside the benches) settles over several nanoseconds after the enable edge and moves the frequency by 2 % to 5 % in that time, while the reference starts from the heated operating point (design review row V2).

A symmetric circuit has no differential excitation, so every transient bench injects the tank's thermal noise as trrandom Gaussian current sources on outp and outn, 12.9 µA rms with a hold time of 1 ps, which is 4kT/R of 50 Ω per collector at 300 K. The bench cannot reach bp and bn, which are inside the block, so core B is excited through the inductor and the switches. trrandom repeats under ``.options seed``, which signoff sets, and trnoise, which does not, is used in no bench.

Results on the schematic
------------------------

The figures below are from ``signoff sim signoff/vco.toml bands``, ``startup`` and ``bandswitch`` with ``--schematic`` at all three corners, run on 2026-12-22 with the schematic (drawn wiring on every loop, corner sheet resistance) and decks of this document. ``signoff run signoff/vco.toml`` of the same day printed the same worst figure for every row, and drc, lvs and pex passed on all 16 cells, the tank cell included. Every row of the specification is met on the schematic at every corner in the states that the benches run, and so are the design targets there: every band edge at least 1.5 % beyond its frequency and every band change within 0.9 ns. The bandswitch bench changes band at bank code 1 only. At bank code 3 the change from the low to the mid band at slow_hot fails the 1 ns row on the schematic (see Band change at every bank code below). The targets hold on the schematic only. The drawn cells, as extracted, already miss the highest-point rows and the low band's tuning row (see Drawn cells as extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - low band fmin / fmax (GHz)
     - 17.66 / 20.87
     - 17.49 / 21.11
     - 17.39 / 20.08
     - ≤ 19 / ≥ 19
   * - low band span (GHz), overlap (MHz)
     - 3.21, 466
     - 3.62, 513
     - 2.69, 365
     - ≥ 2, ≥ 0
   * - mid band fmin / fmax (GHz)
     - 26.89 / 30.49
     - 26.20 / 30.05
     - 27.32 / 30.65
     - ≤ 28 / ≥ 28
   * - mid band span (GHz), overlap (MHz)
     - 3.60, 554
     - 3.85, 540
     - 3.32, 455
     - ≥ 2, ≥ 0
   * - high band fmin / fmax (GHz)
     - 31.37 / 37.46
     - 31.10 / 37.54
     - 31.44 / 36.81
     - ≤ 36 / ≥ 36
   * - high band span (GHz), overlap (MHz)
     - 6.09, 896
     - 6.44, 938
     - 5.36, 722
     - ≥ 2, ≥ 0
   * - start-up, worst band (ns)
     - 0.335 (mid)
     - 0.783 (mid)
     - 0.224 (mid)
     - ≤ 2
   * - band change at bank code 1, worst change (ns)
     - 0.395 (low to mid)
     - 0.857 (low to mid)
     - 0.388 (mid to low)
     - ≤ 1
   * - peak vce, bands / startup / bandswitch (V)
     - 1.152 / 1.191 / 1.149
     - 1.048 / 1.042 / 1.048
     - 1.188 / 1.246 / 1.176
     - < 1.5
   * - odd switch on-resistance (Ω), mode margin
     - 55.6, 4.09
     - 80.9, 2.37
     - 37.1, 6.25
     -

The schematic carries the drawn pairs but not the collector bus inside the core box, which the feed study (see Wiring outside the devices) prices at 18 % to 20 % of every band's frequency if it is drawn as the pairs continued to the quads, enough to fail all three highest-point rows. The figures of this section are therefore the schematic's with the drawn wiring only. The worst edges leave this much room: the high band's highest point 2.2 % above 36 GHz (fast_cold), the mid band's lowest 2.4 % under 28 GHz (fast_cold) and the low band's highest 5.7 % above 19 GHz (fast_cold). At bank code 1 the band change from low to mid at slow_hot settles 0.143 ns under the limit and 43 ps inside the 0.9 ns target. Against the schematic before the floorplan, the high band's highest point rose from 36.33 GHz and the band change fell from 0.999 ns, while the mid band's lowest point rose from 27.10 GHz, the low band's highest fell from 20.17 GHz and the least overlaps fell from 411, 489 and 784 MHz to 365, 455 and 722 MHz, because the bank switches were narrowed and the mode capacitor made smaller to move those two limits. The mode margin at slow_hot fell from 2.62 to 2.37.

Band change at every bank code
   The bandswitch bench was run again at slow_hot with the bank bits set from the command line (``signoff sim signoff/vco.toml bandswitch --schematic --corner slow_hot --at b0v=0 --at b1v=1``, and likewise for the other codes, runs of 2026-12-23), and at bank code 3 also at tt and fast_cold. The change from the low band to the mid band at slow_hot lengthens with every bank step and fails the 1 ns row at code 3. The mid band's settled amplitude falls with every step as well, and the change is slowest where that amplitude is least. At code 3 the worst change takes 0.458 ns at tt (low to mid) and 0.308 ns at fast_cold (mid to low), within the row.

.. list-table::
   :header-rows: 1

   * - Bank code
     - Low to mid at slow_hot (ns)
     - Peak of v(outp) − v(outn) after the change (V)
   * - 0
     - 0.805
     - 0.491
   * - 1 (the bench's)
     - 0.857
     - 0.451
   * - 2
     - 0.983
     - 0.414
   * - 3
     - 1.074, fails
     - 0.379

Drawn cells as extracted
   The VCO was put together from each drawn cell's extracted netlist, wired as sch/vco.spice wires the parts they replace: npn_quad_u2 for each core, the tank cell's own extraction, vco_bank and vco_varactor on each core, vco_mode_capacitor on each collector pair, four pmos_switch_36u, vco_tail_mirror and vco_tail_capacitor, every cell but the tank from ``signoff extract``. The collector bus is left out because it is not drawn, and the enable switch is the schematic's device. The bands bench ran on it at the three corners, reduced to the two states that set each band's edges and span (bank code 0 at the high tuning end and code 3 at the low end), and the highest points that missed their rows narrowly at that step (the low band at every corner, the mid band at tt and slow_hot) were run again with a finer step (runs of 2026-12-23 in a scratch folder, not kept). The bench's own 0.2 ps step reads frequencies low. On the schematic the low band's highest point at tt is 20.87 GHz at 0.2 ps and 21.27 GHz at 0.0625 ps.

   Before any collector bus, the assembly fails the highest-point rows of the low band at all three corners, of the mid band at tt and slow_hot and of the high band at all three corners, and the low band's tuning row at tt and fast_cold. The overlaps of adjacent codes were not run.

.. list-table::
   :header-rows: 1

   * - Figure (GHz)
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - low band fmax, 0.2 ps / finer step
     - 18.25 / 18.51, fails
     - 18.24 / 18.33, fails
     - 17.76 / 17.92 (0.1 ps), fails
     - ≥ 19
   * - low band fmin, span
     - 16.31, 1.94 fails
     - 16.02, 2.21
     - 16.13, 1.64 fails
     - ≤ 19, ≥ 2
   * - mid band fmax, 0.2 ps / finer step
     - 27.82 / 27.93, fails
     - 27.37 / 27.39, fails
     - 28.01
     - ≥ 28
   * - mid band fmin, span
     - 25.43, 2.39
     - 24.63, 2.74
     - 25.83, 2.18
     - ≤ 28, ≥ 2
   * - high band fmax
     - 31.52, fails
     - 31.37, fails
     - 31.31, fails
     - ≥ 36
   * - high band fmin, span
     - 28.20, 3.32
     - 27.86, 3.51
     - 28.36, 2.95
     - ≤ 36, ≥ 2

The finer step is 0.0625 ps except at fast_cold, where ngspice stopped on a timestep too small at 0.0625 ps and 0.1 ps was used. The cause is the capacitance that the drawn cells add to the collectors and that the schematic's parts do not carry. At tt and 28 GHz, with the drive of ``make vco-units``, the extracted vco_varactor holds 74.8 fF at its high tuning end against 32.8 fF for the schematic's part, most of it on the channel and gate nodes behind its plates. The extracted mode capacitor holds 97.8 fF with band off against 70.3 fF for its two units, and the extracted bank 39.5 fF with its bits off against 25.7 fF for its three units (runs of 2026-12-23, not kept).

Sizing runs
   The floorplan's wiring and the corner sheet resistance were first simulated on the schematic as it stood (32 µm mode switches, 11.4 µm mode-capacitor plates, 48 µm bank switches). With 30 µm pairs the high band reached only 35.31 GHz at fast_cold, and with 20 µm pairs 36.56 GHz, while the change from low to mid took 1.09 ns at slow_hot. Mode switches of 48 µm brought that change to 0.86 ns but pulled the high band down to 35.59 GHz. A 20 mA tail did not speed the change (1.065 ns against 1.058 ns with 30 µm pairs). Smaller mode-capacitor plates and narrower bank switches then recovered the high band and shortened the change further. Twenty-two variants were run in a scratch folder under build/ (the bandswitch bench reduced to the change from low to mid at slow_hot, and the bands bench at fast_cold), and the chosen one was run in full at the three corners. The scratch runs are not kept, and only the final figures above are quoted as results.

Two runs of the three benches at tt on the present schematic, the second with ``--out build/repeat_tt``, printed identical records (39 in all), and their nine waveform files were identical byte for byte (P2).

Checks of the measurements
--------------------------

The frequency was compared once with a hand value from the tank's L and C, in the high band at bank code 1 and the low tuning end at tt. The capacitances of the bank, mode-capacitor and varactor units are the ``make vco-units`` values above. The mode switches' share takes twice the off value per collector pair for the two devices on each collector, the loops take half of each model capacitance at the collector end, and the npn13G2 share is a hand estimate from the model card (depletion capacitances at their bias, diffusion capacitance at 4 mA per side).

.. list-table::
   :header-rows: 1

   * - Part (differential, per core)
     - fF
   * - bank, b0 on and two b1 units off
     - 47.0
   * - varactor at the low tuning end
     - 74.2
   * - mode capacitor off, two units
     - 70.3
   * - mode switches, two 36 µm PMOS per collector
     - 21.3
   * - npn13G2, estimate
     - 30
   * - loops
     - 6.3
   * - bench load, 10 fF per collector
     - 5
   * - total
     - 254.2

With Lo = 81.0 pH this gives 35.07 GHz, against 33.55 GHz from the bands bench at tt (run of 2026-12-22 above), 4.5 % apart, which rules out a count of half or double periods.

The start-up time was compared once, on the schematic before the floorplan, with a second method on the same waveforms, the first sample after the edge at which abs(v(outp) − v(outn)) reaches 90 % of the settled amplitude, read with a short Python expression. The two agree within 0.022 ns in all nine cases (for example 0.379 ns against 0.368 ns in the mid band at tt, and 0.836 ns against 0.845 ns at slow_hot).

The band pin's capacitance was compared once with a hand value from the model card of sg13_lv_nmos (oxide 2.24 nm, 15.4 fF/µm², gate overlap 29 nm on each side). The four switches hold 91.5 µm² of gate, which gives 1.41 pF at the full oxide capacitance with the switches on and 0.63 pF of overlap with them off, against 1.10 pF and 0.64 pF at tt. The on figure lies below the oxide bound by the share of the inversion layer and the poly depletion, and the off figure matches the overlap.

Design rules carried forward
----------------------------

Tank wiring on the loops
   Every TopMetal2 pair between a loop and the core box rides on its loop as the instance parameters lead, wire_l, wire_w and wire_pitch, in the schematic with the floorplan's drawn values and in the own extraction with the lengths that the block generator draws. A pair that feeds two loops in parallel rides on each at twice its inductance (wire_paths = 2). No L element is used, because signoff accepts none in an LVS schematic or an own extraction.

Wiring inside the core box
   The collector bus from the pairs' ends to the quads, and the feeds of the capacitor arrays and the switches, carry tank current and ride on no device. Their inductance is bounded under Wiring outside the devices, and the block layout must keep it within the room that the results above leave.

Loop substrate capacitance in one place
   Each loop's capacitance to the substrate is counted exactly once. A model parameter sets the model's substrate capacitance to zero when the extracted netlist carries it as explicit capacitors, as the tank cell's own extraction does.

Status
------

The block schematic (sch/vco.spice, with no ideal element), the tank floorplan with its drawn wiring and the bands, startup and bandswitch benches are built. Every row is met on the schematic at the three corners in the states that the benches run, but at bank code 3 the change from the low to the mid band at slow_hot fails the 1 ns row, and with the kit's sg13g2_buf_16 and sg13g2_inv_16 on band, mode and mode_n it fails at bank code 1 as well. Put together from the drawn cells' extracted netlists, before any collector bus, the VCO fails the highest-point rows of all three bands and the low band's tuning row (Drawn cells as extracted). The floorplan does not yet bring the pairs to the quads: the collector bus that it leaves, priced as the pairs continued, would lower every band by 18 % to 20 % and fail the three highest-point rows (design review row F2). The hub that was to replace it was reviewed and drawn to scale, and no candidate weighed leaves the design targets' room at fast_cold once its junction ring, feeds and wiring capacitance are counted (Tank floorplan with every conductor drawn). The compact bank and mode-capacitor cells are drawn without dummies, and the varactor is drawn as the cell vco_varactor, none of them placed in a floorplan yet. The collector bus, the block layout, its own extraction, the mode switches' placement in the block, the tail enable switch cell, the phase-noise bench and the quad_hbt_shrunk fault are not built yet. Until the layout exists, signoff fails each row on the missing extracted netlist, and every row stays in signoff/pending with its best figure.

Wiring outside the devices
--------------------------

The schematic carries each loop's drawn feed and return pair up to the core box. Two kinds of tank wiring carry tank current and lie in no device. The collector bus inside the core box joins each pair's end to the quads, and the feeds join the collectors to the mode capacitor, the banks, the varactors and the mode switches. This section bounds their inductance on the floorplan before the block layout draws them.

Each net is taken to one collector point at the side of its quad, outp at (−9.5, 14) µm, outn at (9.5, 14) µm, bp at (−9.5, −14) µm and bn at (9.5, −14) µm. The symmetry nodes x1 and x2 are taken at (−9.5, 0) µm and (9.5, 0) µm, and an outer loop's vdd end runs to the point of its own x1 or x2. The bus continues each loop's pair at the pair's width and pitch along the Manhattan path from the end of each conductor to its net's point. Its length is the mean of the two conductors' runs, and it is added to the loop's wire_l so that the model's own wire term prices it. Each feed is a go and return pair 5 µm wide at a pitch of 7.1 µm, and its length is the mean of the Manhattan distances from the two nets' points to the nearest point of the group's outline.

The mode capacitor and the mode switches join nets of both quads, and each of their nets is taken from its own quad's point. The pair then stands for two conductors that leave the quads 28 µm apart. Drawn at that spacing all the way, the mode capacitor's feed would come to 31.72 pH instead of the pair's value below. The mode switches have no outline, so their cells in the floorplan stand for their areas. The even switch between outp and bp takes the north-west place, the odd switch between outp and bn the south-west, the odd switch between outn and bp the north-east and the even switch between outn and bn the south-east. With Manhattan distances the lengths do not depend on that choice.

.. list-table::
   :header-rows: 1

   * - Bus of the loops
     - Runs of the two conductors (µm)
     - Bus length (µm)
     - wire_l with the bus (µm)
     - Added to each loop (pH)
   * - ap_1, bp_1, an_1, bn_1
     - 79.00, 85.40
     - 82.20
     - 102.20
     - 45.47
   * - ap_2, bp_2, an_2, bn_2
     - 74.34, 80.74
     - 77.54
     - 97.54
     - 42.89
   * - o1, o2
     - 38.55, 38.55
     - 38.55
     - 48.55
     - 20.00

.. list-table::
   :header-rows: 1

   * - Inductance of each core with the bus
     - pH
     - Change from the schematic
     - Frequency change, hand estimate
   * - Lo
     - 125.18
     - +54.5 %
     - −19.6 %
   * - Le
     - 375.10
     - +49.5 %
     - −18.2 %

.. list-table::
   :header-rows: 1

   * - Feed
     - Nets
     - Runs of the two nets (µm)
     - Length (µm)
     - Pair inductance (pH)
     - Pair resistance at 28 GHz (Ω)
   * - bank_a, bank_b
     - outp and outn, bp and bn
     - 6.00, 6.00
     - 6.00
     - 1.92
     - 0.053
   * - varactor_a, varactor_b
     - outp and outn, bp and bn
     - 47.00, 47.00
     - 47.00
     - 23.94
     - 0.411
   * - mode_capacitor_w, mode_capacitor_e
     - outp and bp, outn and bn
     - 36.50, 36.50
     - 36.50
     - 18.17
     - 0.319
   * - even mode switches
     - outp and bp, outn and bn
     - 7.97, 21.97
     - 14.97
     - 6.47
     - 0.131
   * - odd mode switches
     - outp and bn, outn and bp
     - 21.97 and 26.97, or 7.97 and 40.97
     - 24.47
     - 11.59
     - 0.214

The resistance is that of both conductors at 11 mΩ per square with the model's skin-effect factor at 28 GHz.

The hand bound takes each band edge's state from the bands bench and each group's differential capacitance in that state from the units bench at tt. A feed of loop inductance L raises its group's capacitance C by ω²LC·C, and against the differential capacitance 2/(ω²L_mode) of both cores this shifts the frequency by −ω²LC·C·ω²L_mode/4. A closed mode switch joins two nets that swing together and carries no current, so only the open pair counts. In the even mode the mode capacitor's nets swing together, and it loads each terminal to ground through its plates and its switch's channel nodes, 70.31 fF per unit with the switch off, read from one mode unit driven in phase at 28 GHz. That load sits behind half of the pair on each terminal.

.. list-table::
   :header-rows: 1

   * - ω²LC of each feed at the edge
     - Bank
     - Varactor
     - Mode capacitor
     - Open mode switch
   * - low fmin, code 3, tuning low
     - 0.0021
     - 0.0219
     - 0.0157 in phase
     - 0.0015
   * - low fmax, code 0, tuning high
     - 0.0009
     - 0.0135
     - 0.0220 in phase
     - 0.0021
   * - mid fmin, code 3, tuning low
     - 0.0049
     - 0.0507
     - 0.0979
     - 0.0020
   * - mid fmax, code 0, tuning high
     - 0.0018
     - 0.0288
     - 0.1259
     - 0.0025
   * - high fmin, code 3, tuning low
     - 0.0067
     - 0.0690
     - 0.0496
     - 0.0027
   * - high fmax, code 0, tuning high
     - 0.0027
     - 0.0434
     - 0.0708
     - 0.0038

The study decks are copies of the schematic with each loop's wire_l lengthened by its bus, with each group's terminals fed through half of its pair's loop inductance and resistance, or with both. Each runs the bands bench at tt on every state, with the transient run on from 1.7 ns to 2 ns because ten periods of the lowest states with the bus do not fit before 1.7 ns. On the unchanged schematic it gave the edges that the bands bench itself gives at tt. The room of an edge is how far it lies beyond 19, 28 or 36 GHz in the direction that its row needs, in percent of the edge.

.. list-table::
   :header-rows: 1

   * - Edge, tt
     - Schematic (GHz)
     - Room (%)
     - Shift with the bus (%)
     - Shift with the feeds (%)
     - Shift with both (%)
     - Feeds, hand bound (%)
     - With both (GHz)
     - Row with both
   * - low fmin ≤ 19 GHz
     - 17.656
     - 7.61
     - −17.86
     - −0.43
     - −18.11
     - −0.45
     - 14.459
     - met
   * - low fmax ≥ 19 GHz
     - 20.868
     - 8.95
     - −18.05
     - −0.40
     - −18.29
     - −0.44
     - 17.052
     - failed
   * - mid fmin ≤ 28 GHz
     - 26.888
     - 4.13
     - −19.78
     - −2.37
     - −21.00
     - −2.62
     - 21.243
     - met
   * - mid fmax ≥ 28 GHz
     - 30.492
     - 8.17
     - −19.92
     - −3.32
     - −21.71
     - −3.68
     - 23.873
     - failed
   * - high fmin ≤ 36 GHz
     - 31.369
     - 14.76
     - −19.96
     - −1.50
     - −20.68
     - −1.45
     - 24.881
     - met
   * - high fmax ≥ 36 GHz
     - 37.462
     - 3.90
     - −20.16
     - −1.59
     - −21.05
     - −1.46
     - 29.575
     - failed

The bus as assumed here lowers every band by 18 % to 20 %, far more than the room of any fmax edge, so all three fmax rows fail. It is longer than the drawn pair on every loop, because the pairs end on a core box that holds the banks, the mode switches and the tail capacitor around the quads. The loops must be sized with the bus, or the pairs must end near the quads. The feeds cost most at the mid band's highest point, still within the room of every edge, and the mode capacitor's feed makes most of that. The hand bound lies within 0.4 percentage points of the deck at every edge.

The deck puts half of the pair's loop inductance on each terminal, which is exact for a differential current. The mode capacitor's in-phase current in the even mode flows the same way in both conductors and meets the bar's self-inductance plus the mutual inductance, 31.21 pH on each conductor of its feed against the deck's 9.09 pH, so the low band's share of that feed is 3.4 times the one above. Only tt was run, with the bands bench alone. The capacitance of the bus and the feeds to the substrate and their coupling to the loops and to each other are left out, and the capacitance would lower the bands further.

The figures are from ``python3 scripts/feed_study.py build/gds/vco_tank.gds build/gds/vco_floorplan.gds sch/vco.spice build/feed_study/run``, run on 2026-12-22 on commit caf0e14 with its schematic and with the tank and floorplan that its build writes. The script's tests run as ``python3 -m unittest discover -s scripts -p 'test_feed_study.py'``.
