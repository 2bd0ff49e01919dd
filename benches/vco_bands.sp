* vco bands: every bank code and both tuning ends in each band, frequency, mode and peak vce
.param modev=0 bandv=0 b0v=0 b1v=0 vtpv=0.3 vtnv=0.9

vdd vdd 0 {vdd}
iref vdd ibias dc 100u
ven en 0 {vdd}
vmode mode 0 {modev*vdd}
vmoden mode_n 0 {(1 - modev)*vdd}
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

.control
set num_threads=1
foreach bandcode 0 1 2
  if $bandcode = 0
    set bandname = low
    alterparam modev = 0
    alterparam bandv = 0
  end
  if $bandcode = 1
    set bandname = mid
    alterparam modev = 1
    alterparam bandv = 1
  end
  if $bandcode = 2
    set bandname = high
    alterparam modev = 1
    alterparam bandv = 0
  end
  foreach code 0 1 2 3
    let bit0 = $code % 2
    let bit1 = floor($code / 2)
    alterparam b0v = $&bit0
    alterparam b1v = $&bit1
    foreach tunecode 0 1
      if $tunecode = 0
        set tune = lo
        alterparam vtpv = 0.3
        alterparam vtnv = 0.9
      else
        set tune = hi
        alterparam vtpv = 0.9
        alterparam vtnv = 0.3
      end
      reset

      * start from the operating point, settle, then count ten periods
      tran 0.2p 1.7n 0 0.2p
      let vd = v(outp) - v(outn)
      let vab = v(outp) - v(xdut.bp)
      meas tran t_first when vd=0 rise=1 from=1n
      meas tran t_last when vd=0 rise=11 from=1n
      meas tran vd_max max vd from=1n
      meas tran vd_min min vd from=1n
      meas tran vab_max max vab from=1n
      meas tran vab_min min vab from=1n
      let f_ghz = 10/(t_last - t_first)/1e9
      let amp_v = (vd_max - vd_min)/2
      let ratio = (vab_max - vab_min)/(vd_max - vd_min)

      * collector-emitter peaks of the four sides
      let vce_ap = v(outp) - v(xdut.e)
      let vce_an = v(outn) - v(xdut.e)
      let vce_bp = v(xdut.bp) - v(xdut.e)
      let vce_bn = v(xdut.bn) - v(xdut.e)
      meas tran vce_1 max vce_ap
      meas tran vce_2 max vce_an
      meas tran vce_3 max vce_bp
      meas tran vce_4 max vce_bn
      let vce_v = max(max(vce_1, vce_2), max(vce_3, vce_4))
      echo "state band=$bandname code=$code tune=$tune f_ghz=$&f_ghz amp_v=$&amp_v ratio=$&ratio vce_v=$&vce_v"
      destroy all
    end
  end
end
.endc
.end
