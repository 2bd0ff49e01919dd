* vco bandswitch: each of the six band changes, control edge to settled frequency and amplitude
.param mode_from=0 mode_to=0 band_from=0 band_to=0
.param b0v=1 b1v=0 vtpv=0.3 vtnv=0.9

vdd vdd 0 {vdd}
iref vdd ibias dc 100u
ven en 0 {vdd}
vmode mode 0 pwl(0 {mode_from*vdd} 1n {mode_from*vdd} 1.02n {mode_to*vdd})
vmoden mode_n 0 pwl(0 {(1 - mode_from)*vdd} 1n {(1 - mode_from)*vdd} 1.02n {(1 - mode_to)*vdd})
vband band 0 pwl(0 {band_from*vdd} 1n {band_from*vdd} 1.02n {band_to*vdd})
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

* references: the bands procedure at code 1, tuning low end
foreach bandcode 0 1 2
  let modev = min($bandcode, 1)
  let bandv = $bandcode*(2 - $bandcode)
  alterparam mode_from = $&modev
  alterparam mode_to = $&modev
  alterparam band_from = $&bandv
  alterparam band_to = $&bandv
  reset
  tran 0.2p 1.7n 0 0.2p
  let vd = v(outp) - v(outn)
  meas tran t_first when vd=0 rise=1 from=1n
  meas tran t_last when vd=0 rise=11 from=1n
  let f_ghz = 10/(t_last - t_first)/1e9
  if $bandcode = 0
    echo "ref band=low f_ghz=$&f_ghz"
  end
  if $bandcode = 1
    echo "ref band=mid f_ghz=$&f_ghz"
  end
  if $bandcode = 2
    echo "ref band=high f_ghz=$&f_ghz"
  end
  destroy all
end

* changes at 1 ns, after the first band has settled
foreach fromcode 0 1 2
  foreach tocode 0 1 2
    let differ = abs($fromcode - $tocode)
    if differ > 0.5
      if $fromcode = 0
        set from = low
      end
      if $fromcode = 1
        set from = mid
      end
      if $fromcode = 2
        set from = high
      end
      if $tocode = 0
        set to = low
      end
      if $tocode = 1
        set to = mid
      end
      if $tocode = 2
        set to = high
      end
      let mode_a = min($fromcode, 1)
      let band_a = $fromcode*(2 - $fromcode)
      let mode_b = min($tocode, 1)
      let band_b = $tocode*(2 - $tocode)
      alterparam mode_from = $&mode_a
      alterparam band_from = $&band_a
      alterparam mode_to = $&mode_b
      alterparam band_to = $&band_b
      reset
      tran 0.2p 3.2n 0 0.2p
      let vd = v(outp) - v(outn)
      let vab = v(outp) - v(xdut.bp)
      meas tran vd_max max vd from=2.4n
      meas tran vd_min min vd from=2.4n
      meas tran vab_max max vab from=2.4n
      meas tran vab_min min vab from=2.4n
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
      wrdata switch_{$from}_{$to} vd
      echo "run from=$from to=$to edge_ns=1 ratio=$&ratio vce_v=$&vce_v wave=switch_{$from}_{$to}"
      destroy all
    end
  end
end
.endc
.end
