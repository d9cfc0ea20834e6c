Band search count window
* The top level with every enable high and vctrl held, as the control logic leaves it while it counts one
* window. The run adds an .ic line with the slow nodes' state in that window after a cold enable, or with
* vdd10 alone for the settled bias.
.include circuits/levels/vco.sp
.include circuits/levels/pll.sp

.param mode=0 code=4 kick_odd=12m kick_even=8m tstart=2n cycles=10 gmin_steps=10
.param tstop={tstart + (cycles + 2)/(0.9*(5.76g + 1.92g*mode))}
.csparam tstart={tstart} cycles={cycles} tstop={tstop} mode={mode} gmin_steps={gmin_steps}

* Supply and the logic's settings
vdd12 vdd12 0 {vdd}
von on 0 {vdd}
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}

* Reference parked low through its driver, since the pump is off while vctrl is held
rref ref 0 200

* PLL, its clock loads and the kick that starts the tanks in the selected mode
xpll vdd12 0 ref on on on on mode_even band0 band1 band2 mode_even mode_even on on clk_a clk_b fb_cal on spremo_pll
cload_a clk_a 0 100f
cload_b clk_b 0 100f
ikick_a xpll.an xpll.ap pulse(0 {kick_odd*(1-mode)+kick_even*mode} 10p 10p 10p 30p)
ikick_b xpll.bn xpll.bp pulse(0 {kick_odd*(mode-1)+kick_even*mode} 10p 10p 10p 30p)

* Start the phase detector idle, since its operating point can hold either output on
.ic v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={vdd} v(xpll.dnb)={vdd}
.options method=trap noopiter

.control
set num_threads=1
option gminsteps=$&gmin_steps
if mode = 0
  let tstep = 1/(50*5.76e9)
else
  let tstep = 1/(50*7.68e9)
end
save v(xpll.ap) v(xpll.an) v(xpll.vctrl) v(xpll.xvco.xcore_a.varp3) v(xpll.xvco.xswitch.dampbias)
tran $&tstep $&tstop 0 $&tstep

* Time whole cycles of tank A once the swing has built up
let vd = v(xpll.ap) - v(xpll.an)
let rise = cycles + 1
meas tran first when vd=0 rise=1 td=$&tstart > /dev/null
meas tran last when vd=0 rise=$&rise td=$&tstart > /dev/null
let window_freq_ghz = cycles/(last - first)/1e9
echo "window_freq_ghz = $&window_freq_ghz"

* Report the held control and bias levels over the same cycles
meas tran vctrl_avg avg v(xpll.vctrl) from=$&first to=$&last > /dev/null
meas tran channel_avg avg v(xpll.xvco.xcore_a.varp3) from=$&first to=$&last > /dev/null
meas tran dampbias_avg avg v(xpll.xvco.xswitch.dampbias) from=$&first to=$&last > /dev/null
echo "window_vctrl_v = $&vctrl_avg"
echo "window_channel_v = $&channel_avg"
echo "window_dampbias_v = $&dampbias_avg"
.endc

.end
