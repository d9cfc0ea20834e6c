Bias and regulator start in the enable sequence

* supply, with bias_en at 0.1 us and ldo_en 1 us later as the sequencer drives them
vdd12 vdd12 0 {vdd}
vbias_en bias_en 0 pwl(0 0 0.1u 0 0.11u {vdd})
vldo_en ldo_en 0 pwl(0 0 1.1u 0 1.11u {vdd})

* bias, with the pump sink parked and the oscillator sinks and divider sources on resistors
* The oscillator sinks draw from vdd12 here, because vdd10 is still off while the bias starts.
xbias vdd12 0 bias_en vref isnk_ldo spark isnk_vco_a isnk_vco_b isrc_div1 isrc_div2 isrc_divd isrc_c2c spremo_bias
vpark vdd12 spark 0
vmva vdd12 sink_a 0
rsink_a sink_a isnk_vco_a 8k
rsink_b vdd12 isnk_vco_b 8k
rsource_1 isrc_div1 0 10k
rsource_2 isrc_div2 0 10k
rsource_d isrc_divd 0 10k
rsource_c isrc_c2c 0 25k

* regulator into the dividers' 8 mA, drawn by a resistor since the oscillator is still off
xldo vdd12 0 ldo_en vref isnk_ldo vdd10 spremo_ldo
rload vdd10 0 125

.options method=trap

.control
set noaskquit
tran 2n 8.1u

* settle times, after which each signal stays within 2% of its final value
* Each starts at zero, so the last exit from the band always exists once the signal has settled.
meas tran vref_final avg v(vref) from=7.9u to=8.1u
meas tran vdd10_final avg v(vdd10) from=7.9u to=8.1u
meas tran sink_final avg i(vmva) from=7.9u to=8.1u
let vref_outside = abs(v(vref) - vref_final) - 0.02*vref_final
let sink_outside = abs(i(vmva) - sink_final) - 0.02*abs(sink_final)
let vdd10_outside = abs(v(vdd10) - vdd10_final) - 0.02*vdd10_final
meas tran vref_settled when vref_outside=0 fall=last
meas tran sink_settled when sink_outside=0 fall=last
meas tran vdd10_settled when vdd10_outside=0 fall=last
let bias_settle_ns = (max(vref_settled, sink_settled) - 0.1u)*1e9
let ldo_settle_ns = (vdd10_settled - 1.1u)*1e9
meas tran vdd10_peak max v(vdd10)
let ldo_overshoot_mv = (vdd10_peak - vdd10_final)*1e3
echo "start_bias_settle_ns = $&bias_settle_ns"
echo "start_ldo_settle_ns = $&ldo_settle_ns"
echo "start_vdd10_v = $&vdd10_final"
echo "start_ldo_overshoot_mv = $&ldo_overshoot_mv"
.endc
.end
