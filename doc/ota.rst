OTA
===

The OTA is a fully differential two-stage amplifier on 1.2 V sg13_lv devices. It is the amplifier of the loop filter that drives the VCO's tuning, so its outputs (vtp and vtn of the VCO) must work anywhere from 0.3 V to 0.9 V. Its input pair is drawn (ota_input_pair), its other MOS cells are drawn at placeholder sizes, and ``signoff run signoff/ota.toml`` runs drc, lvs and pex on them. The schematic, the layout and the benches are not built yet.

Stages
------

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Role
   * - input
     - common-centroid sg13_lv_nmos pair with dummies, at least 64 µm² per device (for example 32 µm / 2 µm)
     - offset and most of the gain
   * - first load
     - PMOS pair whose gates take the mid-point of an rppd string across the first-stage outputs
     - local common-mode control
   * - output
     - PMOS common-source pair driven by the first-stage outputs, with NMOS current sinks
     - output swing from 0.3 V to 0.9 V
   * - common-mode loop
     - rppd string pair across the outputs and an error pair against vcm, driving the NMOS sinks
     - output common mode on vcm
   * - compensation
     - Miller cap_cmim with an rppd nulling resistor
     - phase margin with 2 pF per output

The first-stage outputs sit one PMOS source-gate voltage below vdd, so the output stage is PMOS. Its devices then see the same source-gate voltage as the first-stage loads, and their current is a ratio of the tail current at every corner. An NMOS common-source stage at that gate voltage would draw a current set by the supply, spread about ten to one across the signed-off corners.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V nominal
   * - inp, inn
     - input
     - differential input, common mode 0.6 V
   * - outp, outn
     - output
     - to vtp and vtn of the VCO
   * - vcm
     - input
     - output common-mode target, 0.6 V
   * - ibias
     - input
     - reference current, 20 µA nominal

Offset budget
-------------

The input pair is sized from the pair difference, not from one device. The kit's mismatch model gives each sg13_lv_nmos a threshold sigma of 3.9 mV·µm divided by the square root of its gate area, and the pair's sigma is √2 times that of one device. The table below is a hand calculation from that figure.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Sigma, input-referred
   * - one input device, 64 µm²
     - 0.49 mV
   * - input pair
     - 0.69 mV
   * - first loads
     - at most 0.46 mV
   * - pair and loads together
     - at most 0.83 mV
   * - design target at 3 sigma
     - at most 2.5 mV

The design target is held below the 3 mV limit because a sigma estimated from 40 samples carries about 11 % error. The offset bench draws 40 fixed-seed samples from the kit's mismatch models (mos_tt_mismatch), and its result is compared once with this hand calculation. The larger input devices add input capacitance, which is part of the loop filter's load.

Gain budget
-----------

The gain is budgeted at the ends of the output swing, where one output device is close to leaving saturation, and not at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Output
     - Supply
     - Device at the edge
     - Voltage across it
   * - 0.9 V
     - 1.08 V
     - PMOS output device
     - 0.18 V
   * - 0.3 V
     - any
     - NMOS sink
     - 0.3 V

Little headroom is left for the second stage at these points, so most of the gain is placed in the first stage, which is built from long devices. The second stage is counted at what it gives at the worse swing end of each corner. The dc bench reports the least differential gain over outputs from 0.3 V to 0.9 V with the common-mode loop closed.

Start-up
--------

The OTA can stay off at power-up in unity feedback or with a discharged loop filter. With the inputs near 0 V the NMOS input pair carries no current, so the PMOS loads and the output devices that copy them carry none either. The common-mode loop can only reduce the NMOS sink current, and nothing pulls the outputs up.

A start-up path therefore raises both outputs while the output common mode is far below vcm and turns off once it approaches vcm. It senses the common mode, so a full differential swing does not turn it on, and it carries no current in normal operation. A supply-ramp bench in unity feedback starts from discharged outputs and runs at every signed-off corner (tt, slow_hot and fast_cold) and at the slow and cold crossing. It passes when the output common mode settles within the output_common_mode limit of vcm before the end of the run. None of the dc, offset and loop benches ramps the supply, so none of them can show this fault.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - dc
     - gain_db, vocm_error_mv
   * - offset
     - vos_mv (40 samples)
   * - loop
     - pm_deg and cm_pm_deg, unity feedback with 2 pF per output
   * - start-up
     - output common mode at the end of the supply ramp

None of these benches is built yet, and neither is the schematic or the layout of the OTA.
