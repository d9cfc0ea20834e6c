Oscillator amplitude in both modes
.include circuits/levels/vco.sp

.param mode=0 kick=1m

* Supplies, bias and controls at mid window and code 3
vsupply vdd10 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vtune vctrl 0 0.55
isink_a isnk_a 0 50u
isink_b isnk_b 0 50u

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 divbias_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10 0 divbias_b bp bn divp_b divn_b spremo_cml_div2
idivbias_a vdd10 divbias_a 50u
idivbias_b vdd10 divbias_b 50u

* Kick both tanks in the selected mode's pattern, 40 fC each
ikick_a an ap pulse(0 {kick} 10p 10p 10p 30p)
ikick_b bn bp pulse(0 {kick*(2*mode-1)} 10p 10p 10p 30p)
.option method=trap

.control
foreach mode 0 1
  if $mode = 0
    set prefix = odd
    let tstep = 1/(50*5.76e9)
  else
    set prefix = even
    let tstep = 1/(50*7.68e9)
  end
  alterparam mode=$mode
  reset
  save v(ap) v(an) v(bp) v(bn) i(vsupply)
  tran $&tstep 12n 0 $&tstep

  * Measure the settled swing of both tanks
  let vda = v(ap)-v(an)
  let vdb = v(bp)-v(bn)
  let absnode = abs(v(ap))
  let amp_a = -1
  let amp_b = -1
  let node = -1
  let settle = -1
  let supply = 0
  meas tran amp_a max vda from=10n to=12n > /dev/null
  meas tran amp_b max vdb from=10n to=12n > /dev/null
  meas tran node max absnode from=10n to=12n > /dev/null
  meas tran supply avg vsupply#branch from=10n to=12n > /dev/null
  let threshold = 0.9*amp_a
  meas tran settle when vda=$&threshold rise=1 > /dev/null
  let settle_ns = settle*1e9
  let supply_ma = -supply*1000
  echo "{$prefix}_amp_a_v = $&amp_a"
  echo "{$prefix}_amp_b_v = $&amp_b"
  echo "{$prefix}_node_peak_v = $&node"
  echo "{$prefix}_startup_ns = $&settle_ns"
  echo "{$prefix}_vdd10_ma = $&supply_ma"
end
.endc

.end
