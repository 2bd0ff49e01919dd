* vco startup: enable edge to settled amplitude in each band, checked against the bands procedure, and the mode margin
.param modev=0 modenv=1 bandv=0 enstart=0
.param b0v=1 b1v=0 vtpv=0.3 vtnv=0.9

vdd vdd 0 {vdd}
iref vdd ibias dc 100u
ven en 0 pwl(0 {enstart*vdd} 200p {enstart*vdd} 220p {vdd})
vmode mode 0 {modev*vdd}
vmoden mode_n 0 {modenv*vdd}
vband band 0 {bandv*vdd}
vb0 b0 0 {b0v*vdd}
vb1 b1 0 {b1v*vdd}
vtp vtp 0 {vtpv}
vtn vtn 0 {vtnv}
xdut vdd 0 ibias en mode mode_n band b0 b1 vtp vtn outp outn vco
cloadp outp 0 10f
cloadn outn 0 10f

* tank thermal noise, 4kT/R of 50 ohm per collector held for 1 ps: 12.9 uA rms
inoisep outp 0 dc 0 trrandom(2 1p 0 12.9u 0)
inoisen outn 0 dc 0 trrandom(2 1p 0 12.9u 0)

* replica of one odd mode switch, the schematic's own, for its on-resistance at 10 mV across the channel
vreplica replica_d 0 {vdd - 10m}
vreplica_g replica_g 0 {modenv*vdd}
xreplica replica_d vdd replica_g vdd vco_mode_switch

.control
set num_threads=1
foreach bandcode 0 1 2
  if $bandcode = 0
    set bandname = low
    alterparam modev = 0
    alterparam modenv = 1
    alterparam bandv = 0
  end
  if $bandcode = 1
    set bandname = mid
    alterparam modev = 1
    alterparam modenv = 0
    alterparam bandv = 1
  end
  if $bandcode = 2
    set bandname = high
    alterparam modev = 1
    alterparam modenv = 0
    alterparam bandv = 0
  end

  * reference: the bands procedure at code 1, tuning low end
  alterparam enstart = 1
  reset
  tran 0.2p 1.7n 0 0.2p
  let vd = v(outp) - v(outn)
  meas tran t_first when vd=0 rise=1 from=1n
  meas tran t_last when vd=0 rise=11 from=1n
  let f_ghz = 10/(t_last - t_first)/1e9
  echo "ref band=$bandname f_ghz=$&f_ghz"
  destroy all

  * enable edge at 200 ps from a disabled operating point
  alterparam enstart = 0
  reset
  tran 0.2p 3.4n 0 0.2p
  let vd = v(outp) - v(outn)
  let vab = v(outp) - v(xdut.bp)
  meas tran vd_max max vd from=2.6n
  meas tran vd_min min vd from=2.6n
  meas tran vab_max max vab from=2.6n
  meas tran vab_min min vab from=2.6n
  let ratio = (vab_max - vab_min)/(vd_max - vd_min)
  let vce_ap = v(outp) - v(xdut.e)
  let vce_an = v(outn) - v(xdut.e)
  let vce_bp = v(xdut.bp) - v(xdut.e)
  let vce_bn = v(xdut.bn) - v(xdut.e)
  meas tran vce_1 max vce_ap
  meas tran vce_2 max vce_an
  meas tran vce_3 max vce_bp
  meas tran vce_4 max vce_bn
  let vce_v = max(max(vce_1, vce_2), max(vce_3, vce_4))
  wrdata startup_$bandname vd
  echo "run band=$bandname edge_ns=0.2 ratio=$&ratio vce_v=$&vce_v wave=startup_$bandname"
  destroy all
end

* mode margin, mid band: the least gate drive of the odd switches that still holds the odd mode
alterparam modev = 1
alterparam bandv = 1
alterparam enstart = 1
set drive_low = 0.3
set drive_high = 1
foreach step 1 2 3 4 5
  let drive = ($drive_low + $drive_high)/2
  let gate = 1 - drive
  alterparam modenv = $&gate
  reset
  tran 0.2p 1.7n 0 0.2p
  let vd = v(outp) - v(outn)
  let vab = v(outp) - v(xdut.bp)
  meas tran vd_max max vd from=1n
  meas tran vd_min min vd from=1n
  meas tran vab_max max vab from=1n
  meas tran vab_min min vab from=1n
  let holds = ((vab_max - vab_min) ge 0.8*(vd_max - vd_min)) * ((vd_max - vd_min) ge 0.1)
  if holds > 0.5
    set drive_high = $&drive
  else
    set drive_low = $&drive
  end
  destroy all
end
let gate = 1 - $drive_high
alterparam modenv = $&gate
reset
op
let r_held = 10m/abs(i(vreplica))
set held_ohm = $&r_held
alterparam modenv = 0
reset
op
let r_on = 10m/abs(i(vreplica))
let mode_margin = $held_ohm/r_on
echo "mode_drive = $drive_high"
echo "mode_switch_ohm = $&r_on"
echo "mode_margin = $&mode_margin"
.endc
.end
