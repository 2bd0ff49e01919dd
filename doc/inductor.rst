Dual-path inductor
==================

The dual-path inductor of the VCO is a star of ten one-turn inductor2 loops on TopMetal2. Four inner segments join the collectors to the symmetry nodes x1 and x2, each made of two inner loops (L1) in parallel, and two outer loops (Lh) join x1 and x2 to vdd. In the odd mode x1 and x2 are virtual grounds and each core sees Lo = 2 (L1/2) = L1. In the even mode both cores drive the outer loops in series and each core sees Le = 2 (L1/2) + 4 Lh. The first cut took Lo = 80 pH and Le = 320 pH from "A Triple-Band, High DC-to-RF Efficiency, Multicore VCO With a Dual-Path Inductor and Mode-Switching Capacitor" (Section II-A), so each inner segment was 40 pH and Lh 60 pH. The VCO schematic (``sch/vco.spice``) sizes the inner loops at w = 5.5 µm and d = 31.7 µm and the outer loops at the kit's geometry, w = 2 µm and d = 15.48 µm. Each loop is drawn with a lead pair of 6 µm and carries the TopMetal2 feed and return pair that the tank floorplan draws straight on from its leads to the core box, 20 µm long on an inner loop and 10 µm on an outer loop. With the turn, the leads and the wire, L1 and Lh are the inductances in the table below, so Lo is L1 and Le is 250.95 pH.

.. list-table::
   :header-rows: 1

   * - Loops
     - Ends (LA, LB)
     - w (µm)
     - d (µm)
     - Lead (µm)
     - Wire (µm)
     - Inductance (pH)
     - Resistance at 28 GHz (Ω)
     - Capacitance to sub (fF)
     - Q at 28 GHz
   * - inner_ap_1, inner_ap_2, inner_bp_1, inner_bp_2, inner_an_1, inner_an_2, inner_bn_1, inner_bn_2
     - ap and x1, bp and x1, an and x2, bn and x2, two loops each
     - 5.5
     - 31.7
     - 6
     - 20
     - 81.01
     - 0.715
     - 12.65
     - 19.9
   * - outer_1, outer_2
     - x1 and vdd, vdd and x2
     - 2
     - 15.48
     - 6
     - 10
     - 42.48
     - 0.695
     - 5.43
     - 10.8

Every loop has s = 2.1 µm and nr_r = 1, and its wire has the width and the pitch of its leads (wire_w = w, wire_pitch = w + s). Each diameter is a multiple of 10 nm, which keeps the half diameter on the 5 nm grid as in the kit's own cell. The values in the table follow from the expressions below at the typical sheet resistance and 27 °C, and Q is ωL/R. The inner loop's diameter lies just above the smallest that the kit's geometry allows at its width (see Layout).

Model
-----

``models/inductor.lib`` describes inductor2 as a series inductance and a series resistance between LA and LB, with half of the loop's capacitance to the substrate terminal at each end. The terminals are in the order of the kit's LVS deck, which numbers the two ports from left to right (LA, then LB in the kit's cell) and adds the substrate terminal last. No field solver is used, so every element follows a closed-form expression in the instance parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - w
     - 2 µm
     - conductor width
   * - s
     - 2.1 µm
     - spacing between turns
   * - d
     - 15.48 µm
     - inner diameter across the flats of the octagon
   * - nr_r
     - 1
     - number of turns
   * - freq
     - 28 GHz
     - frequency of the skin-effect factor
   * - substrate_cap
     - 1
     - 1 places the capacitance to sub in the model, 0 leaves it to the netlist
   * - lead
     - 31 µm
     - length of each of the two leads from the turn to the lead end
   * - wire_l
     - 0
     - length of the TopMetal2 feed and return pair that runs on from the leads
   * - wire_w
     - 5 µm
     - width of each conductor of the wire pair
   * - wire_pitch
     - 7.1 µm
     - centre-to-centre pitch of the wire pair
   * - wire_paths
     - 1
     - number of times the wire pair is counted on this loop

The LVS deck measures w, s, d and nr_r from the layout, compares w, s and d within 5 % and reads no other parameter, so the other parameters may be set on a schematic line without changing LVS. A netlist that carries the loop capacitance as explicit capacitors, such as the own extractions of the loop cells and of the tank cell, sets substrate_cap = 0.

Neither the LVS schematic nor an own extracted netlist may hold an inductor element, so the TopMetal2 wiring that feeds a loop rides on the inductor2 that it feeds, as the wire parameters. The wire adds inductance and resistance but no capacitance, because the wire's capacitance comes once from the extraction of its drawn metal. A wire that feeds two loops in parallel carries twice the current of each, so each of the two loops counts it at wire_paths = 2. The default lead is that of the kit's cell, 30 µm through the keep-out and 1 µm beyond it.

The sheet resistance follows the kit's resistor corner through the parameter rsh_rppd (see Resistance), so every deck that includes the model must define rsh_rppd, normally by loading a section of the kit's ``cornerRES.lib``. ngspice stops on an undefined parameter otherwise. signoff loads the section of each corner before the project's model. The AC bench and the loop capacitance check load res_typ and the wire check loads all three sections. Each fails when PDK_ROOT is not set.

Inductance
----------

The inductance is the sum of the turn, the lead pair and the wire pair. The turn takes the current-sheet expression for an octagonal spiral with the coefficients of Table II of "Simple Accurate Expressions for Planar Spiral Inductances" (c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19). It was chosen because it uses exactly the parameters that the LVS deck measures. The kit's cell holds a fixed estimate for its default geometry and no expression.

.. math::

   d_{out} = d + 2 n w + 2 (n - 1) s, \qquad
   d_{avg} = \frac{d + d_{out}}{2}, \qquad
   \rho = \frac{d_{out} - d}{d_{out} + d}

   L = \frac{\mu_0 n^2 d_{avg} c_1}{2} \left( \ln \frac{c_2}{\rho} + c_3 \rho + c_4 \rho^2 \right)

Here n is nr_r. For the kit's default loop (w = 2 µm, s = 2.1 µm, d = 15.48 µm, one turn) the expression gives 35.24 pH, which is 5.8 % above the kit's estimate of 33.30 pH. The inner loop's turn comes to 68.63 pH.

The lead pair and the wire pair are each a go and return pair of straight bars of length l and width b at a centre-to-centre pitch p. A pair takes twice the partial self-inductance of one bar of thickness t = 3 µm less the mutual inductance of two filaments at the pitch, both from "Inductance Calculations" (Grover).

.. math::

   L_{bar}(l, b) = \frac{\mu_0 l}{2 \pi} \left( \ln \frac{2 l}{b + t} + \frac{1}{2} + 0.2235 \, \frac{b + t}{l} \right)

   M(l, p) = \frac{\mu_0 l}{2 \pi} \left( \ln \left( \frac{l}{p} + \sqrt{1 + \frac{l^2}{p^2}} \right) - \sqrt{1 + \frac{p^2}{l^2}} + \frac{p}{l} \right)

   L_{pair}(l, b, p) = 2 \left( L_{bar}(l, b) - M(l, p) \right)

The leads take l = lead, b = w and p = w + s. The wire runs on straight from the leads, so it adds what a pair at the wire's width and pitch gains from the length of the leads to the length of the leads and the wire together, times wire_paths.

.. math::

   L_{wire} = n_{paths} \left( L_{pair}(l_{lead} + l_{wire}, w_{wire}, p_{wire}) - L_{pair}(l_{lead}, w_{wire}, p_{wire}) \right)

Counted as a pair of its own, the wire would miss the mutual inductance between the lead and the wire. For the inner loop the leads and the wire come to 10.99 pH as two separate pairs and to 12.38 pH as one pair of 26 µm. A pair of zero length adds nothing, so a loop without leads takes its wire as a pair of its own.

.. list-table::
   :header-rows: 1

   * - Loop
     - w (µm)
     - lead (µm)
     - wire_l (µm)
     - Lead pair (pH)
     - Wire pair (pH)
   * - kit's loop
     - 2
     - 31
     - 0
     - 15.00
     - 0
   * - inner loop
     - 5.5
     - 6
     - 20
     - 1.88
     - 10.49
   * - outer loop
     - 2
     - 6
     - 10
     - 2.20
     - 5.04

With its leads and no wire the kit's loop comes to 50.24 pH. The kit's cell states no expression for its estimate, so it cannot be told whether the estimate includes the leads. At a lead of 6 µm the bars are about as long as they are wide, where the bar expression is least accurate. On both loops of the schematic the wire has the width and the pitch of the leads, so the leads and the wire together are one pair of 26 µm or 16 µm, and the pair of 6 µm drops out of the loop's inductance.

The turn's expression treats the turn as a thin current sheet. A hand estimate with the turn replaced by a circle of the same area shows that the 3 µm thickness of TopMetal2 lowers the kit's turn by about 10 pH, which the model leaves out, so the model's inductance is uncertain by at least that much until a field solution or a measured loop is available.

Resistance
----------

The series resistance is the TopMetal2 sheet resistance times the number of squares of the turn, the two leads and the wire pair, each times a skin-effect factor at its own width.

.. math::

   R = R_s \left( \frac{8 (\sqrt{2} - 1) \, n \, d_{avg} + 2 \, l_{lead}}{w} \, k_{skin}(w)
       + n_{paths} \, \frac{2 \, l_{wire}}{w_{wire}} \, k_{skin}(w_{wire}) \right)

The turn's length is the perimeter of the octagon at the mean diameter, and l_lead is the parameter lead. The gap between the ends of the turn is not subtracted. The model applies the temperature coefficient TC1RSTM2 of 3800 ppm/K to the whole resistance, from "SG13G2 Process Specification" Rev. 1.2 (Section 2.13). At 125 °C the resistance is 37 % above its value at 27 °C.

R_s follows the kit's resistor corner. The sections res_bcs, res_typ and res_wcs of the kit's ``cornerRES.lib`` set rsh_rppd to 234 Ω, 260 Ω and 286 Ω, and Section 2.13 of the process specification gives RSTM2 as 7.5 mΩ, 11 mΩ and 14.5 mΩ (minimum, typical and maximum). The model takes

.. math::

   R_s = 11 \, \text{m}\Omega + (r_{sh,rppd} - 260 \, \Omega) \, \frac{3.5 \, \text{m}\Omega}{26 \, \Omega}

which meets RSTM2 at all three corners.

The skin-effect factor assumes that the current flows in a shell one skin depth deep around the section of w by t, where t = 3 µm is the TopMetal2 thickness TTM2 (Section 2.16) and the resistivity is R_s t.

.. math::

   k_{skin} = \frac{w t}{w t - (w - 2 \delta)(t - 2 \delta)}, \qquad
   \delta = \sqrt{\frac{R_s t}{\pi f \mu_0}}

The table below is at the typical R_s.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Skin depth (µm)
     - k_skin at w = 2 µm
     - k_skin at w = 5.5 µm
   * - 19 GHz
     - 0.66
     - 1.23
     - 1.73
   * - 28 GHz
     - 0.55
     - 1.41
     - 2.04
   * - 36 GHz
     - 0.48
     - 1.54
     - 2.27

The skin depth grows with R_s, so at 28 GHz the resistance moves less than the sheet resistance between corners. The figures below are from the wire check of ``make check-inductor`` of 2026-12-22 (see AC bench), for the inner loop at lead = 6 µm without a wire and for the check's wire pair of 30 µm at wire_w = 5.5 µm, both at 28 GHz and 27 °C.

.. list-table::
   :header-rows: 1

   * - Corner
     - rsh_rppd (Ω)
     - R_s (mΩ)
     - Inner loop (Ω)
     - Wire pair (Ω)
   * - res_bcs
     - 234
     - 7.5
     - 0.4440
     - 0.1969
   * - res_typ
     - 260
     - 11
     - 0.5515
     - 0.2446
   * - res_wcs
     - 286
     - 14.5
     - 0.6473
     - 0.2871

The inner loop's resistance is 0.805 and 1.174 times its typical value at res_bcs and res_wcs, against 0.682 and 1.318 for the sheet resistance.

The skin-effect factor leaves out the crowding of current toward the inside of the turn and toward the facing sides of the two leads, which raises the resistance further. At DC and the typical R_s the kit's default loop comes to 0.660 Ω against the kit's estimate of 0.578 Ω. At 28 GHz the leads carry 7 % and the wire 23 % of an inner loop's loss, and 13 % and 22 % of an outer loop's. The inner loops' Q lies above the Q of 12 assumed in the core_modes_ideal planning run and the outer loops' below it.

Capacitance
-----------

The capacitance per unit length to the substrate is the expression for a line over a ground plane from "Simple Formulas for Two- and Three-Dimensional Capacitances" (Sakurai and Tamaru). Its first term is the area part and its second the fringe.

.. math::

   C' = \varepsilon \left( 1.15 \frac{w}{h} + 2.80 \left( \frac{t}{h} \right)^{0.222} \right)

The height h = 11.23 µm is the sum of the layer thicknesses in Section 2.16 of the process specification from the silicon under the shallow trench isolation to the bottom of TopMetal2, because the keep-out square blocks Activ and every fill. The permittivity of 4.11 ε0 follows from the TopMetal2 to TopMetal1 area capacitance CATOPMET2 of 13 aF/µm² (Section 2.17) over their spacing TILTM2 of 2.8 µm. The turn takes C' at width w, which is 83.5 aF/µm with 7.5 aF/µm of area at w = 2 µm and 96.5 aF/µm with 20.5 aF/µm of area at w = 5.5 µm. The two leads run 2.1 µm apart and are counted as one strip of width 2w + s (98.7 aF/µm at w = 2 µm, 124.8 aF/µm at w = 5.5 µm). The total is split equally between LA and LB.

The sub terminal is taken as an ideal ground. The substrate resistance under the loop is not modelled.

Coupling between loops
----------------------

The cell vco_tank places the ten loops around the core box that holds the quads, the mode switches and the capacitor arrays. Two inner loops stand north and two south of the box, 16 µm apart between their substrate tie rings where the controls and the tail line enter. A column of an inner, an outer and an inner loop stands west and one east of it, with 2 µm between the tie rings of neighbouring loops. Every lead points at the box, and each loop's feed and return pair runs straight on from its leads to the edge of the box, 20 µm long on an inner loop and 10 µm on an outer loop. No two feed pairs run end to end. The turns are therefore far closer than the 102.7 µm from centre to centre that the old keep-out of 30 µm gave two abutting inner loops.

``make check-coupling`` reads the tank's GDS and its netlist. It takes each loop's TopMetal2 inside its IND marker and the two straight conductors that leave the marker, names each loop by the net labels at the ends of its pair and by the instance lines of the netlist, and fails when the drawn w, s, d or pair length departs from the netlist or when LA and LB sit on each other's nets. Each loop with its pair becomes one closed filament along the centrelines of the turn, the leads and the wire, closed across the end of the pair at the core box, with the current from LA to LB. The mutual inductance of every pair of loops is the Neumann double line integral over these filaments, with the inner integral along each straight segment in closed form and the outer one by Gauss-Legendre quadrature of 16 points on panels of at most 5 µm. Going from 8 to 16 points moves no pair by more than 4×10⁻¹⁴ of its value, and M_ij and M_ji, each integrated over the other loop, agree to 3×10⁻¹⁴. The second method takes each filament as a magnetic dipole of its own enclosed area A at the centroid of that area. Two coplanar dipoles at a distance D couple by

.. math::

   M = -\frac{\mu_0 A_1 A_2}{4 \pi D^3}

where each area carries the sign of the current's sense. The check's tests hold the Neumann routine against Maxwell's formula for two coaxial circles drawn as polygons and against the expressions of "Inductance Calculations" for parallel straight filaments, and include a missing or garbled GDS, a missing loop or net label, a turn that is no octagon, a garbled netlist, netlist sizes just past 1 % and a pair length just past 10 nm, swapped nets on one loop, couplings of the wrong sign, figures just past each bar, missing or garbled figures, a missing ngspice and a missing kit. Each of these must fail.

The table gives the nearest pairs and the farthest, each for the pairs that are alike by the symmetry of the placement. The signs follow the node order of the netlist and are positive when currents that enter both loops at LA aid each other. k divides M by the model's inductance of each loop with its lead and its wire. The figures are from ``make check-coupling`` of 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Pair
     - Turns centre to centre (µm)
     - Neumann M (fH)
     - k
     - Dipole M (fH)
   * - ap_2 and o1
     - 51.09
     - 378.5
     - +0.645 %
     - 343.2
   * - ap_1 and an_1
     - 71.90
     - 544.0
     - +0.672 %
     - 501.2
   * - ap_1 and ap_2
     - 83.12
     - 607.2
     - +0.750 %
     - 430.1
   * - ap_2 and bp_2
     - 92.58
     - 244.5
     - +0.302 %
     - 234.8
   * - ap_1 and bn_1
     - 226.4
     - −19.44
     - −0.024 %
     - −18.38

The largest coupling is that of an inner loop of a row with the nearest inner loop of a column, such as ap_1 and ap_2. The two methods agree within 4 % to 15 % for every pair except these four corner pairs, where the Neumann figure is 41 % above the dipole's, and the farthest pair agrees within 6 %. The dipole places each loop at a point, which holds while the loops are far apart against their size. At the drawn spacing the nearest loops are about as far apart as they are large, and the feed pairs of a corner pair end 7.6 µm apart at the corner of the core box, which the dipole cannot see. The Neumann figure is exact for the filaments, so the study takes it.

Its limits lie in the filaments. No field solver was run, and the tie rings, open at the top, and the substrate carry no current in the study. Three filaments spread across each conductor's width instead of one raise the four nearest figures by 0.7 % to 1.2 %. The path across the end of each pair stands for the bus inside the core box, which is not drawn yet. With that return 5 µm deeper inside the box, the corner pairs couple 45 % more and the other nearest pairs 3 % to 6 % more, so the couplings must be computed again once the bus is drawn.

``benches/study_coupling.sp`` is a study deck outside signoff. The check copies it into its run folder and writes beside it the star as L elements, each loop at its inductance from the model's expressions with its lead and its drawn wire. The star appears once without coupling, once with a K element for each of the 45 pairs and, for each mode, once with every coupling at its size and the sign that raises the mode and once with the sign that lowers it. A loop that carries no current in a mode, as the outer loops in the odd mode, couples at the sign at which the voltages induced in it add. The deck also runs the tank's own netlist through inductor2 and drives every copy as the AC bench does, at 1 GHz with the kit's res_typ section. The check fails unless the L elements without coupling lie within 0.5 % of the model's star, every figure lies within 0.01 % of a nodal solution of the same network in Python, which catches a K element of the wrong sign, and neither mode moves past the AC bench's 5 % with every coupling adverse. The table is from the same run.

.. list-table::
   :header-rows: 1

   * - Mode
     - Without coupling (pH)
     - With coupling (pH)
     - Change
     - Every coupling adverse
   * - Lo
     - 81.009
     - 81.328
     - +0.39 %
     - +2.61 % or −2.60 %
   * - Le
     - 250.946
     - 251.431
     - +0.19 %
     - +1.20 % or −1.21 %

The figures without coupling are the schematic's own, whose loops carry the drawn pairs, and the model's own star gave the same Lo and Le within 0.05 %. With the return 5 µm deeper inside the core box, the couplings raise Lo by 0.73 % and Le by 0.30 %. Since df/f = −dL/(2L), the computed couplings lower the odd-mode frequency by 0.20 % and the even-mode frequency by 0.10 %, and with every coupling adverse the two frequencies move by at most 1.30 % and 0.60 %. Both computed shifts are small against the model's own uncertainty and inside the limit of the AC bench, so k_odd, k_even,1 and k_even,2 of equations (6) and (7) of the reference (Section II-B) stay zero in the model.

signoff's benches do not include the coupling. No netlist that signoff runs may hold a K element, so every figure of this section comes from the study deck alone.

Comparison with the reference
-----------------------------

The reference models its four-port inductor with the elements of its Table I (Section II-C), fitted to a field solution. The star realises the inductances with separate loops. Its model leaves out the substrate network and the couplings between the loops, which the study under Coupling between loops computes for the loops as drawn.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Reference, odd and even mode
     - This design
     - Realised by
   * - Lo, Le (Section II-A)
     - 80 pH, 320 pH
     - L1 and L1 + 4 Lh (81.01 pH, 250.95 pH)
     - the star, checked by the AC bench
   * - L_S,PP = L_S,NN
     - 53.53 pH, 159.63 pH
     - L1/2 and L1/2 + 2 Lh (40.50 pH, 125.47 pH)
     - one inner segment, or one inner segment and an outer loop carrying both cores' current
   * - R_S,PP = R_S,NN
     - 0.092 Ω, 0.26 Ω
     - R1/2 and R1/2 + 2 Rh (0.36 Ω, 1.75 Ω) at 28 GHz
     - series resistance of the same loops
   * - L_S,PN
     - 218 pH, 375 pH
     - not modelled
     - no substrate-coupled path between separate loops
   * - R_S,PN
     - 0.93 Ω, 0.85 Ω
     - not modelled
     - as L_S,PN
   * - C_c
     - 8×10⁻⁵ fF, 10⁻⁴ fF
     - not modelled
     - negligible in the reference
   * - C_P = C_N
     - 5.3 fF, 15 fF
     - 12.65 fF in both modes
     - half of each of the two inner loops at each collector
   * - C_X
     - 25 fF, 47 fF
     - 28.0 fF in both modes
     - half of four inner loops and one outer loop at x1 and at x2
   * - C_XP = C_XN
     - 10 aF, 10 aF
     - not modelled
     - no capacitance between ends of separate loops
   * - R_XP = R_XN
     - 71 kΩ, 80 kΩ
     - not modelled
     - as C_XP
   * - C_PN
     - 1.23 fF, 3.25 fF
     - not modelled
     - as C_XP
   * - R_PN
     - 600 kΩ, 1 MΩ
     - not modelled
     - as C_XP
   * - C_P,sub = C_N,sub
     - 3.8 fF, 15 fF
     - not modelled
     - sub is the substrate net itself
   * - R_P,sub = R_N,sub
     - 3 kΩ, 1 kΩ
     - not modelled
     - as C_P,sub
   * - C_X,sub
     - 8.7 fF, 22 fF
     - not modelled
     - as C_P,sub
   * - R_X,sub
     - 1.5 kΩ, 700 Ω
     - not modelled
     - as C_P,sub
   * - K_m,1 = K_m,2
     - 0.34, 0.66
     - computed, largest k 0.75 % between two loops, not in the model
     - mutual inductance of the separate loops as drawn, which raises Lo by 0.39 % (Coupling between loops)
   * - K_PN
     - 0.01, 0.01
     - as K_m,1
     - as K_m,1

AC bench
--------

``benches/inductor_ac.sp`` places two copies of the star at the loop sizes of the VCO schematic, with vdd and every sub terminal on ground. Every loop has the schematic's 6 µm leads and its drawn pair, 20 µm on an inner loop and 10 µm on an outer loop, so the bench reads the schematic's own Lo and Le. The deck loads the kit's res_typ section. AC current sources of 1 A drive the four collectors of each copy, with bp in phase with ap in the first copy (even mode) and in antiphase in the second (odd mode), and with an and bn opposite to the collector of the same core. The bench runs at 1 GHz, where the loop capacitance lowers either reading by less than 0.2 %, and prints lo_ph and le_ph, the imaginary part of v(ap) − v(an) divided by ω.

``make check-inductor`` runs the check's own tests, runs the bench with ngspice in batch mode in ``build/inductor_ac``, evaluates the turn, lead pair and wire pair independently in Python for each loop of the deck, takes the two loops of each inner segment in parallel and fails unless both figures agree with the hand values within 5 %. The check reads lead and the wire parameters from each loop line, with the model's defaults where a line leaves one out, and refuses a parameter that inductor2 does not have, a value that is not a number and a wire narrower than its pitch allows. The hand values of each loop are the turn and the pairs from the expressions under Inductance. The figures below are from ``make check-inductor`` of 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench (pH)
     - Hand (pH)
     - Deviation
   * - lo_ph
     - 81.007
     - 81.009
     - −0.002 %
   * - le_ph
     - 250.838
     - 250.946
     - −0.043 %

The check's tests include figures just past 5 % on either side, swapped modes, a factor of two, the loops of each inner segment in series instead of in parallel, a deck without one loop of a pair, hand values without the mutual term of the pairs, with each wire counted twice, with the wire on only one loop of each inner segment, garbled and unknown loop parameters, missing, unreadable and non-finite figures, an ngspice error line, a failing ngspice run, a missing ngspice and a missing kit. Each of these must fail. A line without wire_l must give no wire, a line with lead = 0 must take its wire as a pair of its own, and a deck with the wire on one loop of a pair only must pass with that loop's own value. The 5 % bar does not see the lead pairs left out (2.3 % of lo_ph and 4.3 % of le_ph), the wire counted as a pair of its own, which drops the mutual inductance between the lead and the wire (1.7 % of lo_ph and 1.9 % of le_ph), or the wire left off a single inner loop (3.5 % of lo_ph), which the bar caught while the bench carried 30 µm wires. All three stay in the tests as expected failures, and the wire check below catches the second.

The wire term has a hand check of its own by a second method. One inner loop at lead = 6 µm and substrate_cap = 0 runs at 1 GHz without a wire and with a wire pair of 30 µm, 5.5 µm wide at a pitch of 7.6 µm, and the difference of the imaginary impedance over ω is the model's wire inductance. The hand value is the difference between a pair of 36 µm and a pair of 6 µm. For each of the two it splits each conductor's 5.5 µm by 3 µm section into 12 by 12 filaments and takes the mutual inductance between the conductors as the mean of M(l, p) over every pair of filaments, with the same L_bar. The check fails beyond 5 %. The same runs at res_bcs, res_typ and res_wcs give the loop's and the wire's resistance, which must lie within 1 % of the resistance expression evaluated in Python at RSTM2 of the process specification. In ``make check-inductor`` of 2026-12-22 the model's wire pair came to 15.986 pH against 15.561 pH from the filaments, 2.73 % above, and every resistance (see Resistance) agreed within 0.001 %. The filament sum finds the larger mutual term because M rises more toward the facing edges of the two conductors, 2.1 µm apart, than it falls toward their far edges. The wire counted as a pair of its own would come to 6.4 % below the filament value. The check's tests include figures just past 5 % on either side, a factor of two either way, the mutual term left out, the wire counted as a pair of its own, a hand value taken over the wire alone, resistances just past 1 % on either side, swapped and ignored corners, a skin factor held at its typical value, a missing corner, missing, garbled, repeated and non-finite figures, an ngspice error line, a failing ngspice run, a missing ngspice and a missing kit. Each of these must fail.

The same target then compares each loop cell's own extracted capacitance with the model's, in one AC run per loop with both ends driven together, and fails beyond 20 %. This stands in for signoff's pex bar, which asks for at least half of Magic's capacitance but cannot fail on a loop, because Magic finds only about 1 fF there. The model takes the lead of the loop's own netlist. In ``make check-inductor`` of 2026-12-22 all three loops passed with the figures given under Layout, the inner and outer loops 12.9 % and 11.7 % below the model at lead = 6 µm and the kit's loop 4.3 % above it at lead = 31 µm.

Layout
------

The loops are drawn by the crate's inductor_loop primitive in the kit's one-turn geometry. Each is a single TopMetal2 polygon, a regular octagon of width w around an inner diameter d across the flats, open at the bottom between two leads of width w that are s apart. Each lead runs through the keep-out and 1 µm beyond it, LA on the left and LB on the right. The keep-out is an octagon larger than the loop on every side by keep_out_um of ``cells.toml``, 30 µm by default as in the kit's cell, and carries the IND marker, the PWell block, NoRCX and the no-fill purposes of every layer from Activ to TopMetal2, with the text inductor2 inside it. The TopMetal2 and IND pins straddle the marker's edge and carry the IND texts LA and LB, and the port labels LA and LB sit on TopMetal2 on the leads outside the marker. A ring of p+ substrate ties, 0.5 µm wide and 1 µm outside the keep-out and the lead ends, gives the substrate terminal its net through a Metal1 label sub. The ring is open for 2 µm at the top, so the loop's field drives no current around it.

.. list-table::
   :header-rows: 1

   * - Cell
     - w (µm)
     - d (µm)
     - Loop across the flats (µm)
     - Marker across the flats (µm)
     - Cell with its tie ring (µm)
   * - inductor_loop_kit
     - 2
     - 15.48
     - 19.48
     - 79.48
     - 82.48 x 83.48
   * - inductor_loop_inner
     - 5.5
     - 31.7
     - 42.7
     - 52.7
     - 55.7 x 56.7
   * - inductor_loop_outer
     - 2
     - 15.48
     - 19.48
     - 29.48
     - 32.48 x 33.48

inductor_loop_inner is the schematic's inner loop (w = 5.5 µm, d = 31.7 µm), of which the schematic holds eight. Both leads and the space between them, 2w + s = 13.1 µm, must fit on the inner bottom flat of the octagon, which is d (√2 − 1) long, so a loop 5.5 µm wide needs d of at least 31.63 µm, and the primitive refuses a smaller d with the parameter's name. inductor_loop_outer is the schematic's outer loop, which is the kit's geometry, under the name that the block layout will use for Lh. Both are drawn with a keep-out of 5 µm, which makes the inner loop's marker 52.7 µm across instead of 102.7 µm and the outer loop's 29.48 µm instead of 79.48 µm, and inductor_loop_kit keeps the kit's 30 µm. Each is a top cell of its own in the block GDS and is checked on its own.

Both netlists of a loop carry the drawn length of each lead, the keep-out and the 1 µm outside it, as the instance parameter lead of inductor2, 31 µm for inductor_loop_kit and 6 µm for the inner and outer loops. The LVS deck reads no lead length and ignores the parameter. The primitive refuses a keep-out under 1 µm with the parameter's name, because the pins reach 1 µm into the marker and must lie on the leads. No rule of the kit's decks bounds it further. Both loop sizes drawn in a separate catalogue at keep-outs of 5, 2.5, 2, 1.5, 1, 0.5, 0.25, 0.05 and 0.005 µm passed ``signoff run --only drc,lvs,pex`` of 2026-12-22, with w, s and d measured as drawn. The PWell block shrinks with the marker, so the substrate ties stay 1 µm from it at any keep-out.

The TopMetal2 of inductor_loop_kit differs from the kit's own cell by 0.11 µm² of area, and its marker is 79.48 µm across against the kit's 79.50 µm. In ``signoff run signoff/vco.toml --only drc,lvs,pex`` of 2026-12-22, with the inner and outer loops at a keep-out of 5 µm, all three loops passed drc, passed lvs in the kit's KLayout deck (one inductor2 with w, s and d as drawn) and passed pex with their own extracted netlists.

Magic reads a loop as a plain wire and finds about 1 fF on it, so the loop's parasitic netlist is the project's own. It holds the inductor2 device with ``substrate_cap=0`` and half of the loop's capacitance to sub at each lead, from the drawn TopMetal2 polygon at 3.233 aF/µm² of area and 31.175 aF/µm of edge, the values of the kit's Magic extraction. That gives 8.23 fF for the kit's loop, 11.01 fF for the inner loop and 4.79 fF for the outer loop, against 7.90 fF, 12.65 fF and 5.43 fF from the model at the same lead length in ``make check-inductor`` of 2026-12-22. The capacitance is therefore held once, in the explicit capacitors, and never again in the model.
