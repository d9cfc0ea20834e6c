Tail current settling after enable and mode switches
.include circuits/levels/vco.sp

* Supplies and controls
* The regulator is enabled at 1 us, and vdd10 rises as it does at typical, to 0.6 V in 0.1 us and then
* slowly to 1.0 V. en follows 2.5 us after the regulator's enable, as in the power-up sequence.
* The core starts in odd mode, goes to even mode at 12 us and back to odd mode at 20 us.
vsupply vdd10 0 pwl(0 0 1u 0 1.1u 0.6 1.6u 0.9 2.6u 1.0)
vdd12 vdd12 0 {vdd}
ven en 0 pwl(0 0 3.5u 0 3.51u {vdd})
vmode mode_even 0 pwl(0 0 12u 0 12.01u {vdd} 20u {vdd} 20.01u 0)
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vtune vctrl 0 0.5

* Bias block, its oscillator sinks into the reference diodes and its sources into the dividers
xbias vdd12 0 vdd12 vref vdd12 vdd12 isnk_a isnk_b isrc_a 0 isrc_b 0 spremo_bias

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 isrc_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10 0 isrc_b bp bn divp_b divn_b spremo_cml_div2

* Hold the tanks at vdd10, so the pair is off, and tail A near its mean voltage in odd mode
* Tail A's whole current then flows into its hold, which follows vdd10 up.
rhold_ap ap vdd10 1u
rhold_an an vdd10 1u
rhold_bp bp vdd10 1u
rhold_bn bn vdd10 1u
rhold_tail xvco.xcore_a.tail hold_tail 1u
ehold_tail hold_tail 0 vdd10 0 0.63

.option noopiter

.control
save i(ehold_tail) xvco.xcore_a.gtail xvco.xcore_a.bypass
tran 10n 30u 0 10n
let tail = i(ehold_tail)

* Gate against its settled value as en rises
meas tran gate_at_en find xvco.xcore_a.gtail at=3.49u
meas tran gate_settled find xvco.xcore_a.gtail at=11.9u
let gate_error_mv = 1e3*(gate_at_en - gate_settled)
echo "settle_gate_at_en_mv = $&gate_error_mv"

* Tail current after en and after the switch back into odd mode, against its settled value
meas tran odd_settled find tail at=11.9u
meas tran odd_final find tail at=30u
foreach delay 500 1000 2000 5000
  let at_en = 3.5e-6 + $delay*1e-9
  let at_mode = 20e-6 + $delay*1e-9
  meas tran after_en find tail at=$&at_en
  meas tran after_mode find tail at=$&at_mode
  let en_error = 100*(after_en/odd_settled - 1)
  let mode_error = 100*(after_mode/odd_final - 1)
  echo "settle_en_{$delay}ns_pct = $&en_error"
  echo "settle_mode_{$delay}ns_pct = $&mode_error"
end

* Filter bypass releases after en and after each mode switch
meas tran release_en when xvco.xcore_a.bypass=0.5 fall=1 td=3.505u
meas tran release_even when xvco.xcore_a.bypass=0.5 fall=1 td=12.005u
meas tran release_odd when xvco.xcore_a.bypass=0.5 fall=1 td=20.005u
let en_us = 1e6*(release_en - 3.5e-6)
let even_us = 1e6*(release_even - 12e-6)
let odd_us = 1e6*(release_odd - 20e-6)
let tail_ma = 1e3*odd_final
echo "settle_release_en_us = $&en_us"
echo "settle_release_even_us = $&even_us"
echo "settle_release_odd_us = $&odd_us"
echo "settle_tail_ma = $&tail_ma"
.endc

.end
