Oscillator control input capacitance
.include circuits/levels/vco.sp

.param mode=0 vtune=0.55

* supplies, bias and controls at code 3
vsupply vdd10 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vtune vctrl 0 dc {vtune} ac 1
isink_a isnk_a 0 50u
isink_b isnk_b 0 50u

* oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 divbias_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10 0 divbias_b bp bn divp_b divn_b spremo_cml_div2
idivbias_a vdd10 divbias_a 50u
idivbias_b vdd10 divbias_b 50u

.control
foreach mode 0 1
  if $mode = 0
    set prefix = odd
  else
    set prefix = even
  end
  foreach vlabel 030 055 080
    let vt = $vlabel/100
    alterparam mode=$mode
    alterparam vtune=$&vt
    reset
    ac lin 1 1meg 1meg
    let cin = imag(-i(vtune))/(2*pi*1e6)*1e12
    let cin_pf = real(cin)
    echo "{$prefix}_cin_v{$vlabel}_pf = $&cin_pf"
  end
end
.endc

.end
