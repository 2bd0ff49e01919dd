dual-path inductor of ten inductor2 loops, even and odd mode inductance at 1 GHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../models/inductor.lib

* each inner segment is two loops in parallel, loops as in the vco schematic
.subckt dual_path ap an bp bn vdd sub
Xinner_ap_1 ap x1 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u
Xinner_ap_2 ap x1 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u
Xinner_bp_1 bp x1 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u
Xinner_bp_2 bp x1 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u
Xinner_an_1 an x2 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u
Xinner_an_2 an x2 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u
Xinner_bn_1 bn x2 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u
Xinner_bn_2 bn x2 sub inductor2 w=5.5u s=2.1u d=31.7u nr_r=1 lead=6u wire_l=20u wire_w=5.5u wire_pitch=7.6u
Xouter_1 x1 vdd sub inductor2 w=2u s=2.1u d=15.48u nr_r=1 lead=6u wire_l=10u wire_w=2u wire_pitch=4.1u
Xouter_2 vdd x2 sub inductor2 w=2u s=2.1u d=15.48u nr_r=1 lead=6u wire_l=10u wire_w=2u wire_pitch=4.1u
.ends dual_path

* even mode, bp in phase with ap
Xeven ap_even an_even bp_even bn_even 0 0 dual_path
Iap_even 0 ap_even dc 0 ac 1
Ibp_even 0 bp_even dc 0 ac 1
Ian_even 0 an_even dc 0 ac 1 180
Ibn_even 0 bn_even dc 0 ac 1 180

* odd mode, bp in antiphase with ap
Xodd ap_odd an_odd bp_odd bn_odd 0 0 dual_path
Iap_odd 0 ap_odd dc 0 ac 1
Ibp_odd 0 bp_odd dc 0 ac 1 180
Ian_odd 0 an_odd dc 0 ac 1 180
Ibn_odd 0 bn_odd dc 0 ac 1

.control
set num_threads=1
set numdgt=7
ac lin 1 1g 1g

* each collector takes 1 A, so v(ap) - v(an) is the differential impedance.
* at 1 GHz the loop capacitance lowers either reading by less than 0.2 %.
let lo_ph = imag(v(ap_odd) - v(an_odd))/(2*3.14159265358979*1e9)*1e12
let le_ph = imag(v(ap_even) - v(an_even))/(2*3.14159265358979*1e9)*1e12
print lo_ph
print le_ph
.endc
.end
