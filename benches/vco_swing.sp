Odd-mode swing and device voltages at the bottom bank code
.include circuits/levels/vco.sp

.param kick=7.5m

* Supplies, bias and controls at mid window and code 0
vsupply vdd10 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 0
vband0 band0 0 0
vband1 band1 0 0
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

* Preset both tanks in the odd pattern, about 0.26 V differential
ikick_a an ap pulse(0 {kick} 10p 10p 10p 30p)
ikick_b bn bp pulse(0 {-kick} 10p 10p 10p 30p)
.option method=trap

.control
let tstep = 1/(50*5.76e9)
save v(ap) v(an) v(bp) v(bn) v(vctrl) v(xvco.xcore_a.tail)
save v(xvco.xcore_a.varp1) v(xvco.xcore_a.varn1) v(xvco.xcore_a.varp3) v(xvco.xcore_a.varn3)
save v(xvco.xswitch.bankp_a0) v(xvco.xswitch.bankn_a0) v(xvco.xswitch.gate_band0)
save v(xvco.xswitch.dampx2) v(xvco.xswitch.dampy2) v(xvco.xswitch.gate_damp_even)
save v(xvco.xswitch.dampx0) v(xvco.xswitch.dampy0) v(xvco.xswitch.gate_damp_odd)
echo "swing: running odd mode at code 0"
tran $&tstep 12n 0 $&tstep

* Keep the settled part of the run
let inside = time ge 10e-9
let amplitude = vecmax(abs(v(ap)-v(an))*inside)
let node = vecmax(abs(v(ap))*inside)
let node_n = vecmax(abs(v(an))*inside)
let node = (node + node_n + abs(node - node_n))/2

* Find the largest voltage across each device class
* The pair's bulk is its tail, the varactor's gate is vctrl, and a switch's nodes are its drain and
* source, with the substrate at ground.
let tail = v(xvco.xcore_a.tail)
let pair = vecmax(abs(v(ap)-v(an))*inside)
foreach side ap an
  let x = vecmax(abs(v($side)-tail)*inside)
  let pair = (pair + x + abs(pair - x))/2
end
let varactor = 0
foreach slice p1 n1 p3 n3
  let x = vecmax(abs(v(xvco.xcore_a.var$slice)-v(vctrl))*inside)
  let varactor = (varactor + x + abs(varactor - x))/2
end
let switches = 0
* Groups 0 to 2 are bank bit 0, an on damping switch and an off one.
foreach group 0 1 2
  if $group = 0
    let np = v(xvco.xswitch.bankp_a0)
    let nn = v(xvco.xswitch.bankn_a0)
    let gate = v(xvco.xswitch.gate_band0)
  end
  if $group = 1
    let np = v(xvco.xswitch.dampx2)
    let nn = v(xvco.xswitch.dampy2)
    let gate = v(xvco.xswitch.gate_damp_even)
  end
  if $group = 2
    let np = v(xvco.xswitch.dampx0)
    let nn = v(xvco.xswitch.dampy0)
    let gate = v(xvco.xswitch.gate_damp_odd)
  end
  foreach pair_of np-nn np-gate nn-gate np nn gate
    let x = vecmax(abs($pair_of)*inside)
    let switches = (switches + x + abs(switches - x))/2
  end
end
let largest = (pair + varactor + abs(pair - varactor))/2
let largest = (largest + switches + abs(largest - switches))/2
echo "odd_code0_amplitude_v = $&amplitude"
echo "odd_code0_node_peak_v = $&node"
echo "pair_vterm_v = $&pair"
echo "varactor_vterm_v = $&varactor"
echo "switch_vterm_v = $&switches"
echo "max_vterm_v = $&largest"
.endc

.end
