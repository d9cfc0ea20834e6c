Oscillator tail-current noise and tail pushing
.include circuits/levels/vco.sp

.param mode=0 code_odd=3 vtune_odd=0.486 code_even=4 vtune_even=0.527 push_current=100u

* Count 12 cycles from 4 ns. Against 20 cycles the pushing moved by 0.4% at typical, while a start at
* 3 ns moved it by 13% in odd mode, where the swing is still growing.
.param settle=4n cycles=12 steps=50
.param code={mode > 0.5 ? code_even : code_odd}
.param vtune={mode > 0.5 ? vtune_even : vtune_odd}

* Supplies and controls
vsupply vdd10 0 dc 1.0 ac 1
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}
vtune vctrl 0 {vtune}

* Bias block, its oscillator sinks into the reference diodes and its sources into the dividers
xbias vdd12 0 vdd12 vref vdd12 vdd12 isnk_a isnk_b isrc_a 0 isrc_b 0 spremo_bias

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 isrc_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10 0 isrc_b bp bn divp_b divn_b spremo_cml_div2

* Tail holds for the noise, released for the transients
* With the tanks held at vdd10 the pair is off, so each tail's whole current, and its noise, flows
* into its hold at the tail's mean voltage in oscillation.
rhold_ta xvco.xcore_a.tail sta 1u
rhold_tb xvco.xcore_b.tail stb 1u
vhold_ta sta 0 0.5
vhold_tb stb 0 0.5
rhold_ap ap sap 1u
rhold_an an san 1u
rhold_bp bp sbp 1u
rhold_bn bn sbn 1u
vhold_ap sap 0 1.0
vhold_an san 0 1.0
vhold_bp sbp 0 1.0
vhold_bn sbn 0 1.0

* Sum the two tail currents
hsense_a sense1 0 vhold_ta 1
hsense_b sense sense1 vhold_tb 1

* Start both tanks in the selected mode's pattern
istart_a an ap pulse(0 1m 10p 10p 10p 30p)
istart_b bn bp pulse(0 {1m*(2*mode-1)} 10p 10p 10p 30p)

* Extra current into both tails for the pushing
ipush_a 0 xvco.xcore_a.tail 0
ipush_b 0 xvco.xcore_b.tail 0

.csparam mode={mode}
.csparam push_current={push_current}
.csparam tstart={settle}
.csparam cycles={cycles}
.csparam steps={steps}

* KLU gives wrong .noise results, and the held tanks need gmin stepping from the start.
.option sparse noopiter
.option method=trap

.control
set wr_singlescale
set wr_vecnames
setplot const
if mode > 0.5
  let ftarget = 7.68e9
else
  let ftarget = 5.76e9
end
let tstep = 1/(steps*ftarget)
let tstop = tstart + (cycles + 2)/(0.97*ftarget)
let tail_v = 0
let period = vector(2)

* Run free with less and more current in both tails
foreach node ta tb ap an bp bn
  alter rhold_{$node} = 1e12
end
foreach side 0 1
  setplot const
  let shift = push_current*(2*$side - 1)
  alter ipush_a dc = $&shift
  alter ipush_b dc = $&shift
  save v(ap) v(an) xvco.xcore_a.tail xvco.xcore_b.tail
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(ap) - v(an)
  meas tran tail_first_{$side} when vd=0 rise=1 td=$&tstart
  meas tran tail_last_{$side} when vd=0 rise=$&cycles td=$&tstart
  let tfrom = tail_first_{$side}
  let tto = tail_last_{$side}
  meas tran tail_va_{$side} avg xvco.xcore_a.tail from=$&tfrom to=$&tto
  meas tran tail_vb_{$side} avg xvco.xcore_b.tail from=$&tfrom to=$&tto
  let const.period[$side] = (tto - tfrom)/(cycles - 1)
  let const.tail_v = const.tail_v + (tail_va_{$side} + tail_vb_{$side})/4
end
setplot const
let freq = 1/period[0]
let change = 1/period[1] - 1/period[0]
echo "tail_freq_hz = $&freq"
echo "tail_freq_change_hz = $&change"
echo "tail_push_current_a = $&push_current"
echo "tail_mean_v = $&tail_v"

* Hold the tails at their mean voltage and the tanks at vdd10
foreach node ta tb ap an bp bn
  alter rhold_{$node} = 1u
end
alter ipush_a dc = 0
alter ipush_b dc = 0
alter vhold_ta dc = $&tail_v
alter vhold_tb dc = $&tail_v
save all
op
let current = i(vhold_ta) + i(vhold_tb)
let gate = v(xvco.xcore_a.gtail)
let drain = v(xvco.xcore_a.tailmid)
echo "tail_dc_a = $&current"
echo "tail_gate_v = $&gate"
echo "tail_mirror_drain_v = $&drain"

* Noise of the summed tail current, with each device's share
noise v(sense) vsupply dec 10 1e4 1e8 1
setplot previous
let total = onoise_spectrum^2
let reference = 0
let filter = 0
let mirror = 0
let flicker = 0
let switches = 0
let pair = 0
foreach core a b
  let reference = reference + onoise_n.xvco.xcore_{$core}.xref_diode.nsg13_lv_pmos^2
  let filter = filter + onoise_n.xvco.xcore_{$core}.xtail_filter.nr1^2
  let mirror = mirror + onoise_n.xvco.xcore_{$core}.xtail_mirror.nsg13_lv_pmos^2
  let mirror = mirror + onoise_n.xvco.xcore_{$core}.xodd_mirror.nsg13_lv_pmos^2
  let flicker = flicker + onoise_n.xvco.xcore_{$core}.xtail_mirror.nsg13_lv_pmos_flicker^2
  let flicker = flicker + onoise_n.xvco.xcore_{$core}.xodd_mirror.nsg13_lv_pmos_flicker^2
  let switches = switches + onoise_n.xvco.xcore_{$core}.xtail_switch.nsg13_lv_pmos^2
  let switches = switches + onoise_n.xvco.xcore_{$core}.xodd_switch.nsg13_lv_pmos^2
  let pair = pair + onoise_n.xvco.xcore_{$core}.xpair_p.nsg13_lv_pmos^2
  let pair = pair + onoise_n.xvco.xcore_{$core}.xpair_n.nsg13_lv_pmos^2
end
let bias = total - reference - filter - mirror - switches - pair
wrdata tail_noise.dat total bias reference filter mirror flicker switches pair
.endc

.end
