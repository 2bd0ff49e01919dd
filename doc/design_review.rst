Design review
=============

The table below lists the failing cases found in the first release plan before design work started, each with its severity, the change made to the design and the test or run that must show the change holds. Rows R1 to R8 came from reading the plan against the specification, rows P1 to P4 from ideal-element planning runs made while the plan was written, and rows S1 to S4 from a second reading of the plan and the specification in which nothing was simulated. No limit of the specification was eased, and a test or run that does not exist yet is marked "not built yet" with what it will be.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - Every collector sits at vdd, so an NMOS mode switch placed straight between two collectors has no gate drive. A 7 µm / 0.13 µm sg13_lv_nmos there reads about 1e10 Ω at tt and 7e8 Ω at slow_hot, the core stays in the even mode and the mid and high bands never appear.
     - high
     - Each mode switch is a differential unit (plate, switch, plate) whose channel is biased to vss through rppd, with a PMOS switch near 31 µm as the alternative. The switch and plate capacitance is counted in the fixed budget.
     - The bands bench (benches/vco_bands.sp) on the schematic at tt, slow_hot and fast_cold, which checks the mode of every state, and the mode margin printed by the startup bench (benches/vco_startup.sp), both in ``signoff run signoff/vco.toml``. The bands bench on the extracted VCO is not built yet.
   * - R2
     - The OTA input pair was sized from one device's threshold sigma instead of the pair difference. At 16 µm × 1 µm the pair alone gives 1.38 mV sigma, or 4.1 mV at 3 sigma, which is past the 3 mV limit before the loads are counted.
     - high
     - Each input device has at least 64 µm² (0.69 mV pair sigma), the loads add at most 0.46 mV input-referred, so that pair and loads together stay within the design target of 2.5 mV at 3 sigma.
     - Offset bench over 40 fixed-seed mismatch samples, compared once with a Pelgrom hand calculation. Not built yet.
   * - R3
     - An NMOS common-source second stage biased from first-stage outputs at vdd less a PMOS source-gate voltage draws a current set by the supply, from about 120 µA at slow_hot to 1.26 mA at fast_cold per side. At fast_cold its gain with the output at 0.3 V falls to about 7 dB, so dc_gain fails.
     - high
     - The output stage is a PMOS common-source pair whose source-gate voltage follows the first-stage load, with NMOS sinks under the common-mode loop. Gain is budgeted at the swing ends and most of it is placed in the first stage.
     - dc bench (least gain for outputs from 0.3 V to 0.9 V at every corner and crossing) and the loop bench phase margins. Not built yet.
   * - R4
     - The smallest center-tapped coil of the kit (inductor3, two turns) is 221.5 pH, more than five times the 40 pH L1 segment of the first cut. A coil that passes LVS would put every band far below its target.
     - high
     - The inductor is one-turn inductor2 loops in a star, L1 segments and two outer halves. The kit's one-turn loop is near 33 pH. Since row V1 each L1 segment is two loops in parallel, ten loops in all.
     - The inductor_loop cells (the kit's loop, L1 and Lh), which pass drc, lvs in the kit's KLayout deck and pex with their own extraction in ``signoff run signoff/vco.toml`` of 2026-12-22, and ``make check-inductor``, which compares the AC bench's Lo and Le with hand values (68.630 pH against 68.633 pH for Lo, 209.358 pH against 209.605 pH for Le, with the loops of the schematic).
   * - R5
     - Magic reads a loop's TopMetal2 as ordinary metal and merges ap, bp, x1, an, bn, x2 and vdd into one net, so collector capacitance taken from its netlist lands on vdd. Losing 10 fF per collector raises the bands by 0.17 to 0.37 GHz while a comparison of totals still passes.
     - high
     - The own extraction runs Magic on a copy of the block GDS with the loops' TopMetal2 removed and their ports labelled. It then adds the loop devices and their substrate capacitance.
     - Collector capacitance of the own extraction compared once with a hand estimate of the collector bus, and signoff pex accepting the netlist. Not built yet. ``signoff run signoff/vco.toml`` runs pex on the quad cells only.
   * - R6
     - The bank and varactor are in Ct for every band while Cs is added in the mid band only, so the mid band's fractional span is 244/404 of the high band's. Tuning capacitance sized for 12 % in the low band (52 fF) leaves the mid band 1.81 GHz at tt and fails mid_band_tuning.
     - high
     - The tuning capacitance is sized from the mid band with corner margin, at least 65 fF at the first-cut values. The span of each band is stated.
     - The bands bench at tt, slow_hot and fast_cold on the schematic, whose spans are stated in the VCO document (least span 2.53 GHz in the low band, 3.05 GHz in the mid band and 5.01 GHz in the high band, all at fast_cold).
   * - R7
     - The guard-ring list left out the mode switches, varactors, bank switches and tail enable switch. The clean VCO then fails the guard-ring check, so the missing_guard_ring fault cannot turn a pass into a fail.
     - medium
     - A ring surrounds every group of active devices, and the check's tests include the clean VCO and OTA as passing cases.
     - The guard-ring check's tests in the guard_ring module (every catalogue cell passes; a ring with one gap, a ring removed, a ring without contacts or Metal1, arms touching at a corner, and a quad without its ring fail; an unreadable GDS and a GDS with no device fail) and the missing_guard_ring fault in signoff/vco.toml, caught by ``make check-guard-ring`` in the signoff run of 2026-12-22. The clean VCO and OTA are not laid out yet, so they are not yet passing cases.
   * - R8
     - The bank step grows by 10 % at cap wcs while the varactor swing drops about 15 % at slow_hot and about 40 % at the fast and hot crossing. A varactor that only just spans one bank step at tt leaves gaps near 190 MHz in the mid band.
     - medium
     - The varactor swing is 1.3 to 1.5 bank steps at tt, confirmed on the bands bench at the corners and crossings. A varactor bias that tracks the threshold voltage is the fallback.
     - Overlap figures of the bands bench at tt, slow_hot and fast_cold on the schematic (least overlap 411 MHz, in the low band at fast_cold). The crossings are not run yet.
   * - P1
     - In the core_modes_ideal planning run, a bipolar core with loop gain near 10 stayed in the even mode with odd switches of 500 Ω, the on-resistance chosen in "A Triple-Band, High DC-to-RF Efficiency, Multicore VCO With a Dual-Path Inductor and Mode-Switching Capacitor" (Section II-D).
     - high
     - The switches are sized for 100 Ω at slow_hot, and the mode margin is a bench figure.
     - The mode margin of the startup bench (the odd mode holds up to 2.6 times the odd switches' on-resistance of 92 Ω at slow_hot) and the mode check of every state of the bands bench, both in ``signoff run signoff/vco.toml``.
   * - P2
     - In a symmetric circuit the new mode after a band change grows from rounding error, taking 1.27 ns in the band_change_ideal planning run against 0.70 ns with the tank's thermal noise as a seed. trnoise does not repeat under a fixed seed in this ngspice, so a gate built on it would not repeat either.
     - high
     - Every VCO transient bench is seeded with trrandom Gaussian sources sized to the tank's thermal noise. Phase noise uses trrandom sources sized against .noise, stated as a stand-in for trnoise.
     - Two runs of the bands, startup and bandswitch benches at tt gave identical figures, as the VCO document records. The phase-noise bench and its comparison with Leeson's expression are not built yet.
   * - P3
     - The quad_hbt_shrunk fault (one HBT of the quad at Nx = 1) does not stop start-up in an ideal-element planning run, 0.33 ns against 0.36 ns intact. The tail current divides by emitter area and the loop gain stays near 10.
     - medium
     - The fault keeps the startup row as its expected catch and is listed as a miss with this analysis if uncaught. LVS of the VCO against its separate schematic and the centroid test are added as catches of the same patch, and the design is not weakened to make the fault visible.
     - The quad_hbt_shrunk fault and its added catches are not built yet. The centroid test (``amitilekit check centroid``) already runs on every generated array.
   * - P4
     - The reference draws the dual-path inductor as one four-port structure, which the kit's deck does not extract as a device, so it fails LVS whatever its geometry.
     - medium
     - Six separate loops give the same even and odd inductances, with the couplings of equations (6) and (7) of the reference set to zero and bounded by a hand calculation of the mutual inductance at the drawn spacing.
     - ``make check-inductor`` (the ten-loop AC bench against hand values, with tests for a figure just past 5 %, swapped modes and missing or garbled output), and the inductor document, which lists each model parameter beside Table I of the reference and bounds the coupling's effect by 3.6 % of Lo and 1.5 % of Le.
   * - S1
     - The wiring between the six loops and the cores is in no netlist, yet each loop needs a keep-out near 80 µm, so the wires from collector to loop and from loop to x1 or x2 run tens of µm. At about 0.7 pH/µm, 20 µm per inner path adds 14 pH, L1 becomes 54 pH and the high band falls from 36 GHz to about 31 GHz, while the mid band moves with it, the low band moves less and an extracted bands bench still reports 36 GHz.
     - high
     - Each routed tank segment (HBT terminal to loop, x1, x2 and vdd) carries a closed-form series inductance in both the schematic and the extracted netlists. The loops are sized from the total, and Lo and Le are checked with it.
     - The schematic's tank_wire element on each routed segment (sch/vco.spice), simulated by every VCO bench, and the inductor AC bench. The extracted netlist is not built yet.
   * - S2
     - The bandswitch bench times frequency and amplitude against their own settled values, so a band change that never happens (odd switches too weak, VCO left at the low-band frequency) passes with a time near zero. The startup bench checks amplitude only, so start-up in the wrong mode also passes, and no bench prints the mode margin.
     - high
     - Both benches require the settled frequency to match the selected band's frequency from the bands bench at the same corner, bank code and tuning, and report a failing time otherwise. The mode margin is printed as a figure.
     - The startup and bandswitch benches, whose scripts (scripts/vco_post.py) give no time when the settled frequency is off the band's reference from the same deck or the mode ratio is wrong, with tests for a frequency just inside and just past the tolerance, a change that never happens and each mode just past its limit. The mode margin is printed by the startup bench.
   * - S3
     - In unity feedback or with a discharged loop filter the OTA can stay off at power-up, and no dc, offset or loop bench ramps the supply to show it. Inputs near 0 V keep the NMOS input pair off, the PMOS loads and the output PMOS devices that copy them carry no current, and the common-mode loop can only lower the NMOS sink current, so nothing pulls the outputs up.
     - high
     - A start-up path raises both outputs while their common mode is far below vcm and then turns off. A supply-ramp transient in unity feedback from discharged outputs runs at every corner and at the slow and cold crossing.
     - OTA start-up bench. Not built yet.
   * - S4
     - The own extraction of the VCO would count each loop's substrate capacitance twice, in the inductor model and again as explicit capacitors. About 3 fF extra per collector against 488 fF lowers the high band by about 0.1 GHz, enough for a failing lowest point of 36.05 GHz to read as a passing 35.95 GHz.
     - medium
     - The loop capacitance is kept in one place, by a model parameter that sets the model's substrate capacitance to zero when the extracted netlist carries explicit capacitors. The total per loop is checked once by AC simulation.
     - The model's ``substrate_cap`` parameter, which each loop cell's own extraction sets to zero beside its explicit capacitors. The block's own extraction and its check are not built yet.

   * - I1
     - The feed leads of two loops that face each other port to port run end to end and couple by about 0.78 pH at no gap (k near 2 %), which the dipole bound for the turns leaves out.
     - medium
     - Facing loops keep 10 µm between their keep-out squares, where the lead coupling falls to 0.05 pH. The block layout must respect it.
     - Hand calculation in the inductor document. The block layout is not built yet.
   * - I2
     - The model gives the inner loop a Q of 7.4 at 28 GHz (9.3 for the outer loop), against the Q of 12 in the core_modes_ideal planning run, and the 30 µm leads carry about half of the loss. Resistance rises 37 % at 125 °C.
     - medium
     - Loop gain and start-up are judged with this Q in the bands and startup benches, and the leads are kept as short as the keep-out allows. Row V1 records the change that followed.
     - Bands and startup benches at the three corners on the schematic.
   * - I3
     - The rppd that holds a switched plate's bottom node at vss loads the collector through the plate when the switch is off. A single 6 µm rppd (3.2 kΩ) on each of a core's three bank plates costs about 8 % of a 170 Ω differential tank resistance.
     - medium
     - Each bias resistor was first a meander of five rppd segments (16 kΩ). Row V3 later shortened the bank's to one segment (3.3 kΩ) and the mode capacitor's to 1 kΩ, whose loading ``make check-capacitors`` now shows as the off-state Q (51.5 and 62.3).
     - Hand calculation in the passives document. Row V3 shortened the bias resistors of the bank and the mode capacitor, whose channel nodes sit at a virtual ground when the switch is on, and check-capacitors prints the resulting off-state Q.
   * - I4
     - A bank unit of two 5 µm plates switched by a 7 µm / 0.13 µm NMOS has a Q of 3.3 at 28 GHz with the switch on, so a bank of such units would dominate the tank's loss.
     - high
     - The bank's switches are 48 µm and the mode capacitor's 176 µm, near a Q of 15, and the extra off capacitance is counted in the fixed capacitance.
     - ``make check-capacitors``, which prints each array's off and on capacitance and its Q and holds the on capacitance to the hand value.

   * - V1
     - With inner loops of w = 2 µm (Q near 7 at 28 GHz), an 8 mA tail and Nx = 2 units, the mid band did not start at slow_hot: the small-signal conductance across the collectors stayed positive at the oscillation frequency, because the switched mode capacitor (Q near 8 there) adds its loss to the loops'.
     - high
     - The tail is 16 mA (a 1 to 160 mirror) and each inner segment is two loops of w = 5.5 µm and d = 31.7 µm in parallel (34.3 pH, Q near 16 by the model), ten loops in all. A single loop of w = 6 µm at the needed d = 17.3 µm cannot be drawn, because both leads must fit on the octagon's inner flat, which needs d of at least (2w + s)/(√2 − 1).
     - Bands and startup benches at the three corners (least amplitude 0.42 V in the mid band at slow_hot) and the inductor_loop_inner cell through signoff drc and lvs.
   * - V2
     - The startup bench measured a settled frequency 2 % to 5 % below the bands reference at tt and fast_cold, because the npn13G2 self-heating (a thermal node near 9 K above ambient at 16 mA) settles over several nanoseconds after the enable edge, while the bands reference starts from the heated operating point.
     - medium
     - The startup band check holds the settled frequency within 10 % of the band's reference, which still tells the bands apart (at least 28 % apart), together with the mode ratio. The bandswitch check keeps 1 %, because the devices stay heated through a band change.
     - ``START_BAND_TOLERANCE`` in scripts/vco_post.py with tests just inside and just past 10 %, and the startup bench at the three corners.
   * - V3
     - With every switched plate biased through 16.6 kΩ, the channel nodes recovered over several nanoseconds after a control edge (1 pF plates of the NMOS mode-switch units, 0.4 pF of the mode capacitor), so after a change from the low band to the mid band the frequency was still 1.1 % off its reference 2.2 ns after the edge and band_change_settling failed.
     - high
     - The mode switches are 32 µm sg13_lv_pmos devices straight between the collectors (the architecture's stated alternative), with no plates or bias. The mode capacitor's channel nodes are biased through 1 kΩ and the bank's through 3.3 kΩ, which costs little because those nodes sit at a virtual ground when the switch is on. Smaller mode-switch plates (216 fF) were tried and made the mode change itself slower.
     - The bandswitch bench at the three corners. The worst change, low to mid at slow_hot, settled in 0.999 ns against the limit of 1 ns with this fix alone, and row L4 took it further.
   * - V4
     - The schematic's routed segments (tank_wire, an inductance with its resistance and capacitance) are no device of the layout, so an LVS of the block against sch/vco.spice as it stands will report them.
     - medium
     - The segments are gone. Each loop carries its drawn feed and return pair as instance parameters of its inductor2, which LVS does not compare, so the schematic holds only devices that the layout draws (row L1).
     - sch/vco.spice holds no tank_wire and no L element. The block's LVS is not built yet.

   * - L1
     - With the kit's 102.7 µm keep-out squares the tightest floorplan put about 51 µm of feed and return pair on each inner segment, which would raise Lo from 82 to about 120 pH and pull the high band top at fast_cold from 36.33 to about 30 GHz. The routed segments were an ideal L in the schematic, which signoff refuses in an LVS schematic and an own extraction.
     - high
     - The loops are drawn with a 5 µm keep-out (inner marker 52.7 µm, 6 µm leads), which drc and lvs accept, and the floorplan gives each loop its own 20 µm pair straight on from its leads at the leads' width and pitch. The model carries the lead and the pair as instance parameters of inductor2 and adds the inductance that the pair gains from the lead to the lead and the wire, 10.49 pH per inner loop, so Lo is 81.0 pH. The collector bus inside the core box is row F2.
     - ``amitilekit floorplan`` (the wire table), the vco_tank cell through signoff drc, lvs and pex, ``make check-inductor`` (the wire term against a sum over filaments, 15.99 against 15.56 pH for a 30 µm pair), and the bands bench at the three corners on the schematic with the drawn pairs.
   * - L2
     - x1 and x2 reached the outer loops through a channel of at least 102.7 µm in the hand floorplan, a pair of about 53.5 pH on each outer loop, which would raise Le from 250.5 to about 368.5 pH and pull the low band top at fast_cold under 19 GHz.
     - high
     - The outer loops sit in the side columns of the floorplan between two inner loops, with 10 µm pairs of 5.04 pH each, so Le is 250.9 pH.
     - As L1 for the even mode, and the inductor AC bench in ``make check-inductor`` with the drawn wiring on every loop.
   * - L3
     - An own extraction that keeps the routed wires in Magic's copy and adds their capacitance again counts 3.8 fF to 4.5 fF per core twice for a 100 µm feed.
     - medium
     - The tank cell's own extraction holds each loop device with ``substrate_cap=0`` and the TopMetal2 capacitance of every loop and wire once, from the drawn polygons.
     - The vco_tank cell through signoff pex with its own netlist. The block's own extraction and its test are the extraction work, not built yet.
   * - L4
     - The band change settled in 0.999 ns at slow_hot, and the loop and wire models held TopMetal2 at 11 mΩ at every corner, while slow_hot takes res_wcs (14.5 mΩ). With the corner sheet resistance and the drawn wiring the change from low to mid took 1.06 ns to 1.09 ns at slow_hot.
     - high
     - The model's sheet resistance follows the kit's res corner. The mode switches were widened to 36 µm, the mode capacitor's plates reduced to 11.2 µm and the bank switches narrowed to 36 µm, so every band edge lies at least 1.5 % beyond its frequency and every change at bank code 1 settles within 0.9 ns. At code 3 it does not (row B1).
     - The bandswitch and bands benches at the three corners (worst change 0.857 ns at bank code 1, least edge room 2.2 %), and the model's resistance at the three res corners in ``make check-inductor``.
   * - F1
     - With loops 2 µm apart between their tie rings instead of 60 µm, the coupling between loops is no longer negligible, and signoff's benches carry none of it.
     - medium
     - Computed by a Neumann integral over the drawn loops and their pairs: the largest k is 0.75 %, the couplings as drawn raise Lo by 0.39 % and Le by 0.19 %, and with every coupling adverse they move Lo by at most 2.61 % and Le by at most 1.21 %, which is 1.3 % and 0.6 % of frequency, inside the 2.2 % and 5.7 % of room that the schematic leaves at the high and low band tops.
     - ``make check-coupling`` (the coupling study with its deck of K elements outside signoff).
   * - L5
     - Wires from the collectors to the mode capacitor, the bank, the varactors and the switches carry tank current, and no device carries their inductance. A 30 µm pair to Cs would make it act 9 % larger and lower the mid band by about 2.3 %.
     - medium
     - The floorplan keeps areas for these arrays beside the quads and in the bands around the core box. Their feeds, as pairs from the quads' collectors to each area, were bounded by hand and by a study deck with explicit elements: at most 3.3 % at the mid band's highest point (the varactor's 47 µm and the mode capacitor's 36.5 µm feeds), within the room of every edge. Open for the block layout, which must keep them this short.
     - ``scripts/feed_study.py`` (hand bound and study deck at tt, run of 2026-12-22, its tests in ``make test``). Other corners and the startup and bandswitch benches were not run with the feeds.
   * - F2
     - The pairs end on a core box that holds the banks, switches and tail capacitor around the quads, so every loop still needs 39 µm to 82 µm of wiring from the pair's end to the quads, which the floorplan does not draw. Priced as the pairs continued, that bus raises Lo from 81.0 to 125.2 pH and Le from 250.9 to 375.1 pH and lowers every band edge by 18 % to 20 % at tt, which fails the three highest-point rows.
     - high
     - Open. The floorplan must bring the loops' pairs to the quads, for example a hub in which only the quads and switches sit and all pairs converge, with the arrays under the pairs, or a bus drawn as wide overlapping straps, or the loops must be resized so that Lo with the bus stays near 81 pH, which inner loops already at their least diameter cannot give by themselves. A change of loop count or topology is an architecture change and is reviewed first. The schematic carries only the drawn pairs until the bus is drawn. The hub weighed to replace the bus was reviewed (T1 to T10) and drawn to scale (T11), and neither it nor the candidates weighed after it leave the design targets' room at fast_cold with every term.
     - The feed study (bus and feeds, bands bench at tt on every state) and ``python3 scripts/tank_candidates.py`` (run of 2026-12-23). The block layout and its own extraction are not built yet.
   * - T1
     - The chosen hub's figures leave out the lines' capacitance when the feeds are taken off. With the lines' 13.0 fF per core the high band's highest point keeps 1.9 % at tt, the feeds take 0.47 % of it, which leaves 1.4 % (not the 2.6 % stated), and fast_cold has taken another 1.7 % in every schematic run, so that edge would sit near 35.9 GHz and fail its row.
     - high
     - The candidate study now adds every term it prices (lines' and feeds' capacitance, feeds' inductance, the junction ring) before it chooses the scaling, and prints every edge at tt, slow_hot and fast_cold with the schematic's corner shifts. A floorplan that leaves less than 1.5 % at any corner is not drawn.
     - ``python3 scripts/tank_candidates.py`` (run of 2026-12-23) with its tests in ``make check-vco-post``. No candidate leaves 1.5 % at fast_cold with every term. The benches on a resized schematic are not run for any hub.
   * - T2
     - The design targets need about 3.2 % of room at the high band's highest point and 3.0 % at the mid band's lowest at tt, because fast_cold takes 1.7 % and 1.6 % from them on the schematic. The chosen hub gives about 1.9 % at each with the lines' capacitance, and both binding edges are odd-mode edges that share one ratio, so no scaling reaches both targets at fast_cold.
     - medium
     - Open. More room must come from less odd-mode inductance or less capacitance that does not switch: shorter lines (the arrays inside the ring), a collapsed ring (T3), and above all a mode capacitor with less off capacitance. In the study, lowering the mode unit's off capacitance from 35.2 fF to 25 fF at the same on capacitance takes the interleaved candidate from −0.5 % to 1.2 % at fast_cold with all terms, and on the benches a mode unit with a 28 µm switch and 7.4 µm plates (on to off 5.3) left the stacked hub's schematic 4.2 % at fast_cold without its ring or wiring capacitance.
     - ``python3 scripts/tank_candidates.py`` (run of 2026-12-23) at three corners. Not met by any candidate weighed so far.
   * - T3
     - In the odd mode the current of the ap loops runs down the x1 junction to the bp loops, across core B, up the x2 junction and across core A. That ring has no close return, and as a partial-inductance estimate of two 30 µm bars a quad width apart it adds about 12 pH to Lo, against the 4 pH that the study priced, which costs about 0.8 % of room and fails the high band's highest point at fast_cold.
     - high
     - Open. The ring is now priced as the sum of the partial inductances of its conductors, 38.4 pH around the drawn hub, 19.2 pH on Lo. Interleaving the columns of cores A and B, so that outp lies beside bp and outn beside bn and their crossing currents run side by side in opposite directions, with one ap and one bp line landing together in each quarter, brings it to 14.8 pH. The next floorplan takes that change.
     - ``python3 scripts/partial_inductance.py`` and ``python3 scripts/tank_candidates.py`` (runs of 2026-12-23), their tests in ``make check-vco-post``.
   * - T4
     - The feeds' own capacitance is left out. About 68 µm of feed per collector at 0.18 fF/µm adds about 6 fF per core, which after rescaling takes about 0.55 % from the high band's highest point and fails it at fast_cold even without the feeds' inductance.
     - high
     - The candidate study adds the feeds' capacitance to the wiring before it chooses the scaling.
     - ``python3 scripts/tank_candidates.py`` (run of 2026-12-23).
   * - T5
     - The feeds of a differential array start at outp on the west and outn on the east of a quad, about 20 µm apart, so a feed is a U whose loop is about as wide as the quad, about 1.7 times the inductance of the 7.1 µm pair it was priced as. The high band's cost rises from 0.47 % to about 0.8 %.
     - medium
     - The candidate study prices a feed of a differential array at the spacing of its quad's collector straps. The block layout must bring outp and outn together before a feed leaves them, or draw the array across the quad's width.
     - ``python3 scripts/tank_candidates.py``; the feed study on the drawn floorplan is not built yet.
   * - T6
     - The outer loops' vdd ends meet across the core, a run of about 40 µm to 60 µm that carries both cores' current in the even mode, so it adds twice its inductance to Le, about 30 pH to 45 pH, and lowers the low band by 5 % to 8 %. The even-mode swing of x1, about 0.67 of the collector's, also puts the x1 conductors' capacitance on the low band.
     - low
     - The candidate study adds the vdd run to the even mode as half of a 30 µm pair with its return 10 µm away. The low band's edges keep at least 4.7 % of room with it at fast_cold in every hub, so no row fails. The vdd run is to be drawn beside the conductors that carry its return.
     - ``python3 scripts/tank_candidates.py``.
   * - T7
     - The worst band change at bank code 1, 0.857 ns at slow_hot, is 5 % under the 0.9 ns target. Scaling the bank and varactor up by 1.38 without their bias resistors and drivers would lengthen any RC-limited part of the settling by the same factor, and more than 13 % of the settling being RC-limited loses the target.
     - medium
     - The bias resistors are scaled with the arrays they hold, and the bandswitch bench is run at slow_hot on every resized schematic before a size is taken.
     - The bandswitch bench at slow_hot on the resized schematic. Not run for any hub yet.
   * - T8
     - At each crossing about 13 µm of two lines runs on one metal, at 0.55 pH/µm or more instead of 0.38 pH/µm, about 2 pH on Lo, and the stacked hub's junction was priced at 4 pH against the TopMetal2 hub's 5 pH although the junction bar is TopMetal2 in both. Together about 0.3 % of room.
     - low
     - The candidate study prices a crossing at the single metal's value and keeps one junction price for both hubs.
     - ``python3 scripts/tank_candidates.py``.
   * - T9
     - The hub whose pairs land on the quads from above has longer lines than the junction hub but nearly the same Lo, which looks like a missing junction term.
     - low
     - The ring of T3 applies to that candidate as well, because its ap pairs end at core A's level and its bp pairs at core B's, and x1 must still join them across both quads. The study now prices the same ring for every hub, which puts that candidate lower still.
     - ``python3 scripts/tank_candidates.py``.
   * - T10
     - The fallback of three loops per inner segment is said to bring twice the lines' capacitance, but its 21.7 fF against 13.0 fF is 1.67 times, and it is priced on TopMetal2 while the chosen hub is priced stacked.
     - low
     - The document gives the ratio and the metal of each candidate.
     - ``python3 scripts/tank_candidates.py``.
   * - T11
     - Drawn to scale, the chosen hub's lines are longer than planned and its arrays have no room. With the keep-out of 1 µm, a 4 µm channel and the quads 1 µm apart, the north loop's line runs 73 µm and the column loop's 48 µm (against 59 µm and 45 µm), and between the lines, which are stacked and so allow no TopMetal1 under them, the largest free areas are two bays of 34.8 µm × 15.4 µm north and south, while one core's bank alone, as then drawn, was 35.3 µm × 30.6 µm.
     - high
     - The chosen hub is not drawn. Arrays can lie only under TopMetal2-only lines, which costs the stacking's gain, or inside a ring whose loops land on a larger core. The next floorplan is weighed with the arrays inside it, to scale, before it is reviewed.
     - The geometry in ``src/blocks/lines.rs`` and the hub coordinates in the vco document. Not built as a cell.
   * - N1
     - The next floorplan misses the design target by its own figures at fast_cold, at the low band's highest point and the mid band's lowest.
     - medium
     - It is not drawn as the target design. The study names the levers (the mode unit's ratio, smaller inner loops, shorter outer lines and vdd run, less fixed capacitance such as 30 µm mode switches), to be weighed on the benches first.
     - ``python3 scripts/tank_candidates.py`` (run of 2026-12-23) and the bench study of the next design point, which meets every row and target on the schematic without ring, feed or wiring capacitance.
   * - N2
     - The 6.8 fF between the two-core array's paired collector bars was not counted. The odd mode sees it as an unswitched mode capacitor, about −1.7 % at the high band's highest point before rescaling, which fails that row at fast_cold.
     - high
     - The study adds it to every interleaved candidate's odd mode. Still open in the array itself: spacing the bars or shortening their facing length, traded against the ring, and the overlap where a line crosses the other node's bar.
     - ``python3 scripts/tank_candidates.py`` (run of 2026-12-23).
   * - N3
     - Interleaving lowered Le as much as Lo, although in the even mode the two cores' crossings run the same way. Undoing that credit moves the low band's highest point by about −1.7 % and fails its row at fast_cold.
     - high
     - The study now takes the stacked quads' ring for Le in every candidate. The even mode's loop is to be priced on its own current pattern from the drawn conductors.
     - ``python3 scripts/tank_candidates.py`` with the test ``test_interleaving_lowers_lo_but_not_le``.
   * - N4
     - The vdd run is priced as half of a pair with its return 20 µm away, but no route is given, and a return farther away fails the low band's highest point at fast_cold.
     - medium
     - Open. The run is drawn under the path of its return before it is priced, and the drawn loop is priced.
     - Not built yet.
   * - N5
     - The area budget left out the scaling of the bank and varactor. With it the parts take about 6450 µm², 93 % of the ring of 4.5 µm loops, and two varactors side by side are wider than the ring. The figures of room and of area also describe different rings.
     - medium
     - Open. The area is budgeted again for one ring with the chosen scaling, keep-outs, feed channels and line landings, and the lines, vdd run and feeds are priced for that ring. Varactors north and south of the array, or outside the ring with feeds priced as drawn, are candidates.
     - Not built yet.
   * - N6
     - Loss that the hand study cannot see: the 4.5 µm loop's Q near 0.82 of today's and the mode unit's on-state Q of 9.3 (5.8 at slow_hot) lower the tank's Q in the mid band, which may lengthen the band change at slow_hot past 0.9 ns.
     - medium
     - The start-up and band-change benches at three corners judge each sizing. In the bench study of the stacked hub a mode unit with an on-state Q of 6.1 at tt changed bands in 0.70 ns at slow_hot and started in 0.68 ns, and the mid band's amplitude fell to 0.28 V.
     - The bench studies of the stacked hub and of the next design point (``signoff sim`` at three corners, 2026-12-23). With 4.5 µm loops and the 100 µm mode unit at 11.25 µm plates the band change took 1.234 ns at slow_hot and failed its row; 10 µm plates brought it to 0.879 ns, 21 ps inside the target, with 3.3 % of room at fast_cold on the schematic.
   * - N7
     - The document put the mode unit's on-state Q at 25 fF off near 11 against 16.4. By the sweep it is about 9.9 at tt and 6.1 at slow_hot against 16.3, at 28 GHz.
     - low
     - The sentence is corrected and names the frequency.
     - ``python3 scripts/vco_mode_levers.py build/levers`` (run of 2026-12-23).
   * - N8
     - The corner shifts are the present schematic's, added to a design with a larger bank and varactor, which narrows the band more at fast_cold.
     - medium
     - Open. The bench study of the stacked hub showed a shift of 3.2 % at the high band's highest point against the 1.7 % taken, so the shifts are re-measured on the benches at the chosen point and fed back.
     - The bench study of the stacked hub. Not yet fed back into the study.
   * - N9
     - The schematic's view of room leaves out what extraction adds, so it could show a target met that every term misses.
     - low
     - The document labels it a diagnostic and judges the targets on the figures with every term.
     - The vco document.
   * - N10
     - The mode switches' wiring between collectors and the tail capacitor's place and feed are not priced.
     - low
     - Open. Both go into the study when the floorplan is drawn to scale.
     - Not built yet.
   * - N11
     - A mode capacitor scaled to 0.30 with the full 100 µm switch would keep about 15.7 fF off instead of 7.7 fF and fail the high band's highest point at fast_cold.
     - low
     - The scaling is a scaling of the whole unit, plates and switch together. The drawn sizes are stated when the unit is sized.
     - Not built yet.
   * - B1
     - The bandswitch bench changes band at bank code 1 only. At code 3 the change from low to mid takes 1.074 ns at slow_hot.
     - high
     - Open, no circuit change yet.
     - Bandswitch bench at codes 0 to 3 (2026-12-23).

Rows I1 to I4 came from building the inductor model, the loops and the switched capacitor array, rows V1 to V4 from sizing the VCO schematic against its benches, and rows L1 to L5 from the review of the block layout and its extraction, with F1 and F2 added while the tank floorplan was drawn. Rows T1 to T10 came from the review of the floorplan that was to bring the tank to the quads, given only the specification table, the pending list and the document's section on that floorplan, and row T11 from drawing it to scale. Rows N1 to N11 came from a second review of the same kind, of the next floorplan and the levers it relies on, and row B1 from the bandswitch bench run at every bank code. Row L3 is covered with the VCO's own extraction, of which only the tank cell's part exists. The failing cases of V1 to V3 and L4 were seen in sizing runs of earlier versions of the schematic, which are not kept, and their covering runs are those of the present schematic. Of the tests and runs above, these exist now: the centroid test and the guard-ring check on every generated cell, the missing_guard_ring and bank_unit_shorted faults, ``signoff run`` on signoff/vco.toml and signoff/ota.toml (drc, lvs and pex of every primitive cell, the inductor loops and the tank cell included), ``make check-inductor``, ``make check-coupling``, ``make check-capacitors``, ``amitilekit floorplan`` with its wire table, the feed study, and the bands, startup and bandswitch benches on the VCO schematic at tt, slow_hot and fast_cold. Every row of the specification that is unmet or not built yet is listed in signoff/pending.
