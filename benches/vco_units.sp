* vco units: differential capacitance and Q at 28 GHz of the switched and tuned parts of one core
.param gate=0 vtpv=0.3 vtnv=0.9

vdd vdd 0 {vdd}
vgate g 0 {gate*vdd}
vtp vtp 0 {vtpv}
vtn vtn 0 {vtnv}

* each part between its own pair of collectors at vdd, driven in antiphase
vbp bp 0 dc {vdd} ac 0.5
vbn bn 0 dc {vdd} ac -0.5
xbank bp bn g 0 vco_bank_unit
vmp mp 0 dc {vdd} ac 0.5
vmn mn 0 dc {vdd} ac -0.5
xmode mp mn g 0 vco_mode_unit
vvp vp 0 dc {vdd} ac 0.5
vvn vn 0 dc {vdd} ac -0.5
xvaractor vp vn vtp vtn vdd 0 vco_varactor
vsp sp 0 dc {vdd} ac 0.5
vsn sn 0 dc {vdd} ac -0.5
xswitch sp sn g vdd vco_mode_switch

.control
set num_threads=1

* gates low: bank and mode capacitor off, mode switch on; varactor at its high end
alterparam gate = 0
alterparam vtpv = 0.9
alterparam vtnv = 0.3
reset
ac lin 1 28g 28g
let y_bank = i(vbp)/(v(bp) - v(bn))
let y_mode = i(vmp)/(v(mp) - v(mn))
let y_varactor = i(vvp)/(v(vp) - v(vn))
let bank_off_ff = -imag(y_bank)/(2*pi*28e9)*1e15
let mode_off_ff = -imag(y_mode)/(2*pi*28e9)*1e15
let varactor_high_end_ff = -imag(y_varactor)/(2*pi*28e9)*1e15
echo "bank_off_ff = $&bank_off_ff"
echo "mode_off_ff = $&mode_off_ff"
echo "varactor_high_end_ff = $&varactor_high_end_ff"
destroy all

* gates high: bank and mode capacitor on, mode switch off; varactor at its low end
alterparam gate = 1
alterparam vtpv = 0.3
alterparam vtnv = 0.9
reset
ac lin 1 28g 28g
let y_bank = i(vbp)/(v(bp) - v(bn))
let y_mode = i(vmp)/(v(mp) - v(mn))
let y_varactor = i(vvp)/(v(vp) - v(vn))
let y_switch = i(vsp)/(v(sp) - v(sn))
let bank_on_ff = -imag(y_bank)/(2*pi*28e9)*1e15
let bank_on_q = imag(y_bank)/real(y_bank)
let mode_on_ff = -imag(y_mode)/(2*pi*28e9)*1e15
let mode_on_q = imag(y_mode)/real(y_mode)
let varactor_low_end_ff = -imag(y_varactor)/(2*pi*28e9)*1e15
let varactor_q = imag(y_varactor)/real(y_varactor)
let switch_off_ff = -imag(y_switch)/(2*pi*28e9)*1e15
echo "bank_on_ff = $&bank_on_ff"
echo "bank_on_q = $&bank_on_q"
echo "mode_on_ff = $&mode_on_ff"
echo "mode_on_q = $&mode_on_q"
echo "varactor_low_end_ff = $&varactor_low_end_ff"
echo "varactor_q = $&varactor_q"
echo "switch_off_ff = $&switch_off_ff"
.endc
.end
