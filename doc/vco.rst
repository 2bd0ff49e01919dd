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

Every routed segment between a collector, a loop, x1, x2 and vdd is a 10 µm TopMetal2 wire 4 µm wide (tank_wire in the schematic), with the partial self-inductance of a straight bar (3.41 pH), its resistance and its capacitance. In the odd mode x1 and x2 are virtual grounds and the outer loops carry no current, so each core sees Lo = 2 (L1/2 + 2 Lw). In the even mode both cores drive the outer loops in series, and each core sees Le = Lo + 4 (Lh + 2 Lw). This is the form of equations (6) and (7) of the reference (Sections II-B and II-C) with the couplings k_odd, k_even,1 and k_even,2 set to zero, because the loops are separate devices placed apart. The inductor document bounds the remaining coupling.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - L1, one inner loop (model, as in ``make check-inductor``)
     - 68.6 pH
   * - Lh, one outer loop (model)
     - 35.2 pH
   * - Lw, one routed segment
     - 3.41 pH
   * - Lo
     - 82.3 pH
   * - Le
     - 250.5 pH

The model of inductor2 is a series inductance, a series resistance and a capacitance to its substrate terminal, with the inductance from a closed-form expression in w, s, d and nr_r and the resistance from the TopMetal2 sheet resistance with a skin-effect factor. The inductor document lists every parameter beside Table I of the reference. The model leaves out the inductance of each loop's 30 µm lead pair, which the inductor document estimates at about 14 pH against about 10 pH lost to the thickness of the metal, so the inductances above are uncertain by at least 10 %.

The first cut of the plan (six loops, L1 near 40 pH at w = 2 µm, 8 mA, Nx = 4 devices) did not survive the model's loop Q. A w = 2 µm loop has a Q near 7 at 28 GHz, and with the switched mode capacitor added the mid band did not start at slow_hot. A wider loop has a better Q, but the two leads and their gap must fit on the inner flat of the octagon, so a loop of width w needs d of at least (2w + s)/(√2 − 1), and a single 34 pH loop cannot be wide. Two w = 5.5 µm loops in parallel give 34.3 pH at a Q near 16, and the tail current was raised to 16 mA. The design review (row V1) records the change.

Each loop takes a keep-out square 30 µm wider than the loop on every side (about 103 µm for an inner loop and 79.5 µm for an outer one), so the ten loops set most of the block area.

Mode switches
-------------

Each mode switch is an sg13_lv_pmos of 32 µm (eight fingers of 4 µm, l = 0.13 µm) straight between two collectors, with its n-well at vdd. The collectors sit at vdd, so a gate at vss gives the full source-gate voltage. The even pair takes its gates from mode and the odd pair from mode_n, so mode = 1 and mode_n = 0 close the odd pair. The on-resistance is 63 Ω at tt and 92 Ω at slow_hot, as the startup bench prints it, against the 100 Ω at slow_hot that the plan asks for.

The plan's first choice was a differential NMOS unit (plate, switch, plate) whose channel is held at vss through rppd. With 1 pF plates and 16.6 kΩ of bias the channel nodes need several nanoseconds to recover after a control edge, and the frequency drifted by more than 1 % for over 2 ns after a band change (design review row V3). The PMOS switch has no such node. Its drain junctions to the n-well and its gate overlap add about 19 fF to each collector.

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
     - two 6.3 µm cap_cmim plates, sg13_lv_nmos 48 µm / 0.13 µm
     - one rppd of 0.5 µm × 6.39 µm (3.3 kΩ) to vss per node
   * - mode capacitor Cs
     - two units between ap and bp, two between an and bn
     - two 11.4 µm cap_cmim plates, sg13_lv_nmos 176 µm / 0.13 µm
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

The mid band has the smallest fractional span, so the tuning capacitance is sized from it. The varactor swing is about two bank steps at tt, because it shrinks at fast_cold, where the gate-side pair moves with vdd. ``make vco-units`` runs each part alone at tt and 28 GHz (benches/vco_units.sp).

.. list-table::
   :header-rows: 1

   * - Part
     - Differential capacitance (fF)
     - Q at 28 GHz
   * - bank unit, off / on
     - 10.3 / 30.0
     - 14.2 on
   * - mode-capacitor unit, off / on
     - 35.6 / 97.7
     - 15.7 on
   * - varactor of one core, high / low tuning end
     - 32.8 / 74.2
     - 34.0 at the low end
   * - mode switch, off
     - 9.5
     -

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
     - t_settle_ns (worst of the six changes), vce_peak_v
   * - pnoise
     - not written
     - pn10m_dbc and fom_dbc of each band (stretch)

The bands bench runs every bank code at both tuning ends in each band, 24 transients in one deck. Each starts from the enabled operating point, runs 1.7 ns and counts ten periods of v(outp) − v(outn) from 1 ns. A state counts only if its differential amplitude is at least 50 mV and its mode is the band's own: the amplitude of v(ap) − v(bp) over that of v(ap) − v(an) must be at most 0.2 in the even mode and at least 0.8 in the odd mode. The overlap of two adjacent codes is the common length of their tuning ranges, and the figure is the least of the three.

The startup bench enables the tail 200 ps after a disabled operating point and runs 3.4 ns per band at bank code 1 and the low tuning end. The start-up time is the end of the last cycle whose amplitude lies more than 10 % from the amplitude settled over the last 20 cycles. The bandswitch bench changes mode and band 1 ns after the start, for each of the six ordered pairs, and the settling time also needs every later cycle's frequency within 1 % of the settled frequency.

Both decks first run the bands procedure at the same code and tuning for each band, and the scripts require the settled frequency to lie near that reference and the mode ratio to show the selected mode, because a core left in the wrong mode would otherwise settle at once and pass. A band change must match within 1 %. A start-up must match within 10 %, because the npn13G2 self-heating (a thermal node near 9 K above ambient at tt, read from an operating point of the schematic outside the benches) settles over several nanoseconds after the enable edge and moves the frequency by 2 % to 5 % in that time, while the reference starts from the heated operating point (design review row V2).

A symmetric circuit has no differential excitation, so every transient bench injects the tank's thermal noise as trrandom Gaussian current sources on outp and outn, 12.9 µA rms with a hold time of 1 ps, which is 4kT/R of 50 Ω per collector at 300 K. The bench cannot reach bp and bn, which are inside the block, so core B is excited through the inductor and the switches. trrandom repeats under ``.options seed``, which signoff sets, and trnoise, which does not, is used in no bench.

Results on the schematic
------------------------

The figures below are from ``signoff sim signoff/vco.toml bands``, ``startup`` and ``bandswitch`` with ``--schematic`` at all three corners, run on 2026-12-22 with the schematic and decks of this document, and ``signoff run signoff/vco.toml`` of the same day printed the same worst figures for every row. Every row of the specification is met on the schematic at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - low band fmin / fmax (GHz)
     - 17.74 / 20.78
     - 17.36 / 20.83
     - 17.64 / 20.17
     - ≤ 19 / ≥ 19
   * - low band span (GHz), overlap (MHz)
     - 3.04, 523
     - 3.48, 566
     - 2.53, 411
     - ≥ 2, ≥ 0
   * - mid band fmin / fmax (GHz)
     - 26.58 / 29.92
     - 25.73 / 29.38
     - 27.10 / 30.15
     - ≤ 28 / ≥ 28
   * - mid band span (GHz), overlap (MHz)
     - 3.34, 589
     - 3.65, 565
     - 3.05, 489
     - ≥ 2, ≥ 0
   * - high band fmin / fmax (GHz)
     - 31.17 / 36.90
     - 30.80 / 36.91
     - 31.32 / 36.33
     - ≤ 36 / ≥ 36
   * - high band span (GHz), overlap (MHz)
     - 5.74, 948
     - 6.11, 960
     - 5.01, 784
     - ≥ 2, ≥ 0
   * - start-up, worst band (ns)
     - 0.379 (mid)
     - 0.836 (mid)
     - 0.229 (mid)
     - ≤ 2
   * - band change, worst change (ns)
     - 0.480 (low to mid)
     - 0.999 (low to mid)
     - 0.359 (mid to low)
     - ≤ 1
   * - peak vce, bands / startup / bandswitch (V)
     - 1.144 / 1.184 / 1.144
     - 1.041 / 1.039 / 1.032
     - 1.177 / 1.238 / 1.189
     - < 1.5
   * - odd switch on-resistance (Ω), mode margin
     - 63.0, 4.80
     - 91.7, 2.62
     - 42.0, 7.80

The band change from low to mid at slow_hot settles in 0.999 ns, so the band_change_settling row is met with almost no margin. The layout's own capacitance and resistance will lower every band and slow that change. The highest points leave 0.9 % (high band, fast_cold), 4.9 % (mid band, slow_hot) and 6.2 % (low band, fast_cold) above the centre frequencies for the layout to take, so the high band has the least room, and the mid band's lowest point lies 0.9 GHz under 28 GHz at fast_cold.

Two runs of the three benches at tt, the second with ``--out build/repeat_tt``, printed identical records, and their waveform files were identical byte for byte (P2).

Checks of the measurements
--------------------------

The frequency was compared once with a hand value from the tank's L and C, in the high band at bank code 1 and the low tuning end at tt. The capacitances of the bank, mode-capacitor and varactor units are the ``make vco-units`` values above. The mode switches' share takes twice the off value per collector pair for the two devices on each collector, the loops and segments take half of each model capacitance at the collector end, and the npn13G2 share is a hand estimate from the model card (depletion capacitances at their bias, diffusion capacitance at 4 mA per side).

.. list-table::
   :header-rows: 1

   * - Part (differential, per core)
     - fF
   * - bank, b0 on and two b1 units off
     - 50.6
   * - varactor at the low tuning end
     - 74.2
   * - mode capacitor off, two units
     - 71.2
   * - mode switches, two 32 µm PMOS per collector
     - 19
   * - npn13G2, estimate
     - 30
   * - loops and segments
     - 8.3
   * - bench load, 10 fF per collector
     - 5
   * - total
     - 258.3

With Lo = 82.3 pH this gives 34.5 GHz, against 33.18 GHz from the bands bench, 4.0 % apart, which rules out a count of half or double periods.

The start-up time was compared once with a second method on the same waveforms, the first sample after the edge at which abs(v(outp) − v(outn)) reaches 90 % of the settled amplitude, read with a short Python expression. The two agree within 0.022 ns in all nine cases (for example 0.379 ns against 0.368 ns in the mid band at tt, and 0.836 ns against 0.845 ns at slow_hot).

Design rules carried forward
----------------------------

Routed segment inductance
   Every routed tank segment carries a closed-form series inductance in the schematic and must carry it in the extracted netlist. The loops are sized with the segments included, and each segment is budgeted at 10 µm. The block layout must keep the segments that short, or the loops must be resized with the drawn lengths. The LVS of the block must leave the segments out, because the layout has no device for a wire (design review row V4).

Loop substrate capacitance in one place
   Each loop's capacitance to the substrate is counted exactly once. A model parameter sets the model's substrate capacitance to zero when the extracted netlist carries it as explicit capacitors.

Status
------

The block schematic (sch/vco.spice) and the bands, startup and bandswitch benches are built, and every row is met on the schematic at the three corners. The block layout, its own extraction, the mode switches, the varactor and the tail enable switch cells, the phase-noise bench and the quad_hbt_shrunk fault are not built yet. Until the layout exists, signoff fails each row on the missing extracted netlist, and every row stays in signoff/pending with its best figure.
