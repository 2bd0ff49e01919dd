dual-path inductor of the drawn tank with the couplings between its loops, odd and even mode at 1 GHz
* a study outside signoff. loop_coupling.py copies it into build/coupling and writes stars.inc there
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../models/inductor.lib
.include ../spice/vco_tank.spice
.include stars.inc

* 1 A into each collector, an and bn opposite to the collector of the same core
.subckt odd ap an bp bn
Iap 0 ap dc 0 ac 1
Ibp 0 bp dc 0 ac 1 180
Ian 0 an dc 0 ac 1 180
Ibn 0 bn dc 0 ac 1
.ends odd

.subckt even ap an bp bn
Iap 0 ap dc 0 ac 1
Ibp 0 bp dc 0 ac 1
Ian 0 an dc 0 ac 1 180
Ibn 0 bn dc 0 ac 1 180
.ends even

* the drawn netlist through the model
Xlo_model ap_lo_model an_lo_model bp_lo_model bn_lo_model 0 star_model
Xdrive_lo_model ap_lo_model an_lo_model bp_lo_model bn_lo_model odd
Xle_model ap_le_model an_le_model bp_le_model bn_le_model 0 star_model
Xdrive_le_model ap_le_model an_le_model bp_le_model bn_le_model even

* the same loops as L elements without coupling
Xlo_plain ap_lo_plain an_lo_plain bp_lo_plain bn_lo_plain 0 star_plain
Xdrive_lo_plain ap_lo_plain an_lo_plain bp_lo_plain bn_lo_plain odd
Xle_plain ap_le_plain an_le_plain bp_le_plain bn_le_plain 0 star_plain
Xdrive_le_plain ap_le_plain an_le_plain bp_le_plain bn_le_plain even

* with the couplings of the layout
Xlo_coupled ap_lo_coupled an_lo_coupled bp_lo_coupled bn_lo_coupled 0 star_coupled
Xdrive_lo_coupled ap_lo_coupled an_lo_coupled bp_lo_coupled bn_lo_coupled odd
Xle_coupled ap_le_coupled an_le_coupled bp_le_coupled bn_le_coupled 0 star_coupled
Xdrive_le_coupled ap_le_coupled an_le_coupled bp_le_coupled bn_le_coupled even

* every coupling at its size with the sign that raises or lowers the mode
Xlo_raised ap_lo_raised an_lo_raised bp_lo_raised bn_lo_raised 0 star_odd_raised
Xdrive_lo_raised ap_lo_raised an_lo_raised bp_lo_raised bn_lo_raised odd
Xlo_lowered ap_lo_lowered an_lo_lowered bp_lo_lowered bn_lo_lowered 0 star_odd_lowered
Xdrive_lo_lowered ap_lo_lowered an_lo_lowered bp_lo_lowered bn_lo_lowered odd
Xle_raised ap_le_raised an_le_raised bp_le_raised bn_le_raised 0 star_even_raised
Xdrive_le_raised ap_le_raised an_le_raised bp_le_raised bn_le_raised even
Xle_lowered ap_le_lowered an_le_lowered bp_le_lowered bn_le_lowered 0 star_even_lowered
Xdrive_le_lowered ap_le_lowered an_le_lowered bp_le_lowered bn_le_lowered even

.control
set num_threads=1
set numdgt=10
ac lin 1 1g 1g
let omega = 2*3.14159265358979*1e9
let lo_model = imag(v(ap_lo_model) - v(an_lo_model))/omega*1e12
let le_model = imag(v(ap_le_model) - v(an_le_model))/omega*1e12
let lo_plain = imag(v(ap_lo_plain) - v(an_lo_plain))/omega*1e12
let le_plain = imag(v(ap_le_plain) - v(an_le_plain))/omega*1e12
let lo_coupled = imag(v(ap_lo_coupled) - v(an_lo_coupled))/omega*1e12
let le_coupled = imag(v(ap_le_coupled) - v(an_le_coupled))/omega*1e12
let lo_raised = imag(v(ap_lo_raised) - v(an_lo_raised))/omega*1e12
let lo_lowered = imag(v(ap_lo_lowered) - v(an_lo_lowered))/omega*1e12
let le_raised = imag(v(ap_le_raised) - v(an_le_raised))/omega*1e12
let le_lowered = imag(v(ap_le_lowered) - v(an_le_lowered))/omega*1e12
print lo_model
print le_model
print lo_plain
print le_plain
print lo_coupled
print le_coupled
print lo_raised
print lo_lowered
print le_raised
print le_lowered
.endc
.end
