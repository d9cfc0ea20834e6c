Band search count window
* The oscillator as the control logic leaves it while it counts one window: enabled, vctrl held, the cores
* fed by the bias block and the tanks loaded by the prescaler and its dummy. vdd10 and the held vctrl take
* their values in the start run, and the run adds an .ic line with the slow nodes' state in that window
* after a cold enable, or none for the settled bias.
.include circuits/levels/vco.sp

.param mode=0 code=4 vtune=0.55 supply=1.0 kick_odd=12m kick_even=8m tstart=2n cycles=10 gmin_steps=10
.param tstop={tstart + (cycles + 2)/(0.9*(5.76g + 1.92g*mode))}
.csparam tstart={tstart} cycles={cycles} tstop={tstop} mode={mode} gmin_steps={gmin_steps}

* Supplies and the logic's settings
vsupply vdd10 0 {supply}
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vhold hold 0 {vdd}
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}

* Bias block, with the outputs that the oscillator does not use on resistors
xbias vdd12 0 en vref isnk_ldo isnk_cp isnk_a isnk_b divbias_a isrc_div2 divbias_b isrc_c2c spremo_bias
rsink_ldo vdd12 isnk_ldo 20k
rsink_cp vdd12 isnk_cp 20k
rsource_2 isrc_div2 0 10k
rsource_c isrc_c2c 0 25k

* vctrl at the pump's hold level through the loop filter
vtune cpout 0 {vtune}
xfilter cpout vctrl 0 spremo_lf

* Oscillator with its prescaler and the dummy, and the kick that starts the tanks in the selected mode
xvco vdd10 vdd12 0 en hold isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 divbias_a ap an divp_a divn_a spremo_cml_div2 first=1
xdummy vdd10 0 divbias_b bp bn divp_b divn_b spremo_cml_div2 first=1
ikick_a an ap pulse(0 {kick_odd*(1-mode)+kick_even*mode} 10p 10p 10p 30p)
ikick_b bn bp pulse(0 {kick_odd*(mode-1)+kick_even*mode} 10p 10p 10p 30p)

.options method=trap noopiter

.control
set num_threads=1
option gminsteps=$&gmin_steps
if mode = 0
  let tstep = 1/(50*5.76e9)
else
  let tstep = 1/(50*7.68e9)
end
save v(ap) v(an) v(vctrl) v(xvco.xcore_a.varp3) v(xvco.xswitch.dampbias)
tran $&tstep $&tstop 0 $&tstep

* Time whole cycles of tank A once the swing has built up
let vd = v(ap) - v(an)
let rise = cycles + 1
meas tran first when vd=0 rise=1 td=$&tstart > /dev/null
meas tran last when vd=0 rise=$&rise td=$&tstart > /dev/null
let window_freq_ghz = cycles/(last - first)/1e9
echo "window_freq_ghz = $&window_freq_ghz"

* Report the control and bias levels over the same cycles
meas tran vctrl_avg avg v(vctrl) from=$&first to=$&last > /dev/null
meas tran channel_avg avg v(xvco.xcore_a.varp3) from=$&first to=$&last > /dev/null
meas tran dampbias_avg avg v(xvco.xswitch.dampbias) from=$&first to=$&last > /dev/null
echo "window_vctrl_v = $&vctrl_avg"
echo "window_channel_v = $&channel_avg"
echo "window_dampbias_v = $&dampbias_avg"
.endc

.end
