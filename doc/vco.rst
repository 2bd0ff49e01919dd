VCO
===

The VCO is a triple-band class-B oscillator on npn13G2 devices, after the class-B design of "A Triple-Band, High DC-to-RF Efficiency, Multicore VCO With a Dual-Path Inductor and Mode-Switching Capacitor" (Section IV). Two cross-coupled cores share one dual-path inductor. Mode switches choose its even or odd mode and a switched mode capacitor splits the odd mode in two, which gives a low band at 19 GHz, a mid band at 28 GHz and a high band at 36 GHz. A 2-bit capacitor bank and a differential varactor tune within each band, and the varactor is driven by the OTA of the loop filter.

Topology
--------

Core A is the cross-coupled pair QA1 and QA2 with collectors ap and an, and core B is QB1 and QB2 with collectors bp and bn. Each base is tied directly to the opposite collector of its core. The four emitters share one node (e), which is fed by an NMOS tail current source and decoupled by a 2 pF tail capacitor. Every collector is held at vdd through the inductor network, so the peak collector-emitter voltage stays near one base-emitter voltage plus the emitter ripple.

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

Tank and inductor
-----------------

The kit's LVS deck extracts a two-terminal loop (inductor2) and a center-tapped coil of two turns or more (inductor3), and no four-port inductor. The smallest inductor3 is 221.5 pH, far above the segments needed here, so the dual-path inductor is drawn as six one-turn inductor2 loops in a star.

.. list-table::
   :header-rows: 1

   * - Loop
     - Ends
     - Role
   * - inner_ap, inner_bp
     - ap to x1, bp to x1
     - L1 segments of the positive side
   * - inner_an, inner_bn
     - an to x2, bn to x2
     - L1 segments of the negative side
   * - outer_1, outer_2
     - x1 to vdd, vdd to x2
     - L2 path and supply feed

In the odd mode x1 and x2 are virtual grounds and the outer loops carry no current, so Lo = 2 L1. In the even mode both cores drive the outer loops in series and each core sees Le = 2 L1 + L2, where L2 = 4 Lh and Lh is one outer loop. This is the form of equations (6) and (7) of the reference (Sections II-B and II-C) with the couplings k_odd, k_even,1 and k_even,2 set to zero. The loops are separate devices placed at least one loop diameter apart, and the remaining coupling is bounded once by a hand calculation of the mutual inductance of two coplanar loops.

No field solver is used. The model of inductor2 is a series inductance, a series resistance and a capacitance to its substrate terminal. The inductance follows a closed-form expression in the parameters that the kit's deck measures (w, s, d and nr_r) and is checked against the kit's estimate of 33.3 pH at w = 2 µm, d = 15.48 µm and one turn (it gives 35.2 pH there, 5.8 % high, as the inductor document shows). The resistance follows the TopMetal2 sheet resistance with a stated skin-effect factor. The inductor document lists every parameter beside Table I of the reference.

The first cut takes the reference's Lo = 80 pH and Le = 320 pH, so L1 is near 40 pH and Lh near 60 pH. With these values, four npn13G2 at Nx = 4, an 8 mA tail and 150 fF per collector, the core_modes_ideal planning run oscillated at 25.8 GHz, 33.4 GHz and 46.1 GHz. The three bands need the ratios 1 : 1.47 : 1.89, so Lh, Cs and the fixed capacitance are resized in the first design iteration.

Each one-turn loop takes a keep-out square near 80 µm on a side (its IND marker and fill blocks). The six loops therefore set most of the block area, and the routing between loops and cores is tens of µm long. A loop of the kit's own geometry (w = 2 µm, s = 2.1 µm, d = 15.48 µm) passed the kit's DRC and signoff LVS once its schematic line carried the third (substrate) terminal. The crate draws its loops in the same geometry family.

Mode switches
-------------

Every collector sits at vdd, so an NMOS switch placed directly between two collectors would have no gate drive. Each mode switch is therefore a differential unit (plate, switch, plate). The NMOS channel is coupled to the two collectors by cap_cmim plates of about 1 pF each and biased to vss through rppd strings, so a gate at vdd turns it fully on. A PMOS switch of about 31 µm is the alternative if the plates cost too much area. The gates are driven from mode and mode_n, and the switch and plate capacitance is part of the fixed capacitance budget.

The reference keeps the switch on-resistance near 500 Ω to avoid mode ambiguity (Section II-D). The bipolar core here has a loop gain near 10, and in the core_modes_ideal planning run it stayed in the even mode with odd switches of 500 Ω and moved to the odd mode at 150 Ω or less. The switches are sized for 100 Ω at slow_hot.

Bank and tuning
---------------

The bank holds two binary-weighted bits of cap_cmim, drawn as differential units (plate, switch, plate) between the collectors of each core. Bit b0 switches one unit per core and b1 switches two. The units, their dummies and the mode capacitor form one common-centroid array, and the switch channels are biased to vss through rppd strings.

The varactor is an sg13_lv_nmos with source and drain tied, coupled to the collectors through cap_cmim and biased through rppd strings. Half of the varactors take vtp on the source-drain node and half take vtn on the gate side, so a differential tuning voltage moves both halves the same way and a common-mode change cancels to first order. vtp and vtn each range from 0.3 V to 0.9 V.

The bank and the varactor are part of Ct in every band while Cs is added in the mid band only, so the mid band has the smallest fractional span (244/404 of the high band's at the first-cut values). The tuning capacitance is sized from the mid band. A span of 2 GHz at 28 GHz with corner margin needs at least 65 fF of switched and varactor capacitance at the first-cut values, which leaves the low and high bands more span than they need.

Adjacent bank codes must overlap at every corner. The bank step grows by 10 % at cap wcs while the varactor swing falls at slow_hot and further at the fast and hot crossing, so the varactor swing is set to 1.3 to 1.5 bank steps at tt. The overlap is taken from the bands bench at the corners and crossings, not from a small-signal C-V curve. A varactor bias that tracks the threshold voltage is the fallback if the window of 0.3 V to 0.9 V misses the C-V knee at a crossing.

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

The tail current source is a common-centroid NMOS mirror with dummies. Its gate stays biased and en drives a switch in series with the tail leg, so start-up does not wait for the mirror gate to charge. The tail current is about 8 mA and may be stepped by band, because the low band's higher tank resistance needs less current for the same swing.

Benches
-------

The VCO top cell holds inductor2 loops, which Magic does not extract. Its LVS therefore runs on the kit's KLayout deck and its parasitic netlist is the project's own extraction. Magic reads a loop's TopMetal2 as plain metal and would join the collectors, x1, x2 and vdd into one net, so the extraction runs Magic on a copy of the block GDS with the loops' TopMetal2 removed and their ports labelled, then adds the six inductor2 devices. It is compared once with a hand estimate of the collector bus capacitance.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - bands
     - fmin, fmax, span and overlap of each band, vce_peak_v
   * - startup
     - t_start_ns (worst band), vce_peak_v
   * - bandswitch
     - t_settle_ns (worst of the six changes), vce_peak_v
   * - pnoise
     - pn10m_dbc and fom_dbc of each band (stretch)

The bands bench steps the bank code and the tuning voltage within one transient per band. At each step it settles and then counts zero crossings over a fixed number of periods.

A symmetric circuit has no differential excitation, so every transient bench places the tank's thermal noise on the four collectors as trrandom Gaussian current sources sized to 4kT/Rp, with a hold time of 1 ps. trrandom repeats under ``.options seed``, which signoff sets. trnoise changes on every run in this ngspice and is used in no bench that gates. In the band_change_ideal planning run a change from the even mode to the odd mode with Cs on settled 0.70 ns after the edge with this seed, and 1.27 ns without it.

The phase-noise bench replays the core's noise sources from a ``.noise`` analysis as trrandom Gaussian sources in a transient and takes the phase noise at 10 MHz offset from the zero-crossing jitter of the differential output. It stands in for trnoise, runs at tt only and gates nothing. Its method is compared once with Leeson's expression (equation (9) of the reference).

Design rules carried forward
----------------------------

Routed segment inductance
   Every routed tank segment (HBT terminal to loop, loop to x1, loop to x2, outer loop to vdd) carries a closed-form series inductance in both the schematic netlist of the benches and the extracted netlist. The loops are sized so that loop and routing together give L1 and Lh, and Lo and Le are checked with the routing included. At about 0.7 pH/µm, 14 pH of routing on each inner path would take the high band from 36 GHz to about 31 GHz. The smallest one-turn loop is near 33 pH, so at L1 = 40 pH about 7 pH (near 10 µm) is left for the routing of each inner path. The LVS schematic holds no such element, because the layout has no device for a wire.

Band check in the dynamic benches
   The startup and bandswitch benches compare the settled frequency with the selected band's frequency from the bands bench at the same corner, bank code and tuning voltage. If the two differ by more than 1 %, the bench reports a failing time, because a core left in the wrong mode would otherwise settle at once and pass. The mode margin is printed as a figure of both benches. It is the switch on-resistance at which the core leaves the selected mode, divided by the switch's on-resistance at that corner.

Loop substrate capacitance in one place
   Each loop's capacitance to the substrate is counted exactly once. A model parameter sets the model's substrate capacitance to zero when the extracted netlist carries it as explicit capacitors, and the total per loop is checked once by AC simulation. Counted twice it adds about 3 fF per collector against 488 fF, which lowers the high band by about 0.1 GHz.

Status
------

The crate draws npn13G2, the cross-coupled npn13G2 quad, the NMOS tail mirror (1 to 80) and MOS switch cells, each inside its guard ring, and ``signoff run signoff/vco.toml`` runs drc, lvs and pex on them. The missing_guard_ring fault is run in every signoff run. Everything else is not built yet: the inductor loops and their model, the mode-switch and bank units, the varactor, the tail enable switch, the block layout, the own extraction and every bench. The unmet and unbuilt rows are listed in signoff/pending.
