Oscillator impulse sensitivity from charge kicks on tank A
.include circuits/levels/vco.sp

.param mode=0 code=3 vtune=0.55 fguess=5.76e9
.param kick_charge=10f kick_start=6n kicks=24 kick_cycles=10 kick_step=7

* Supplies, bias and controls
vsupply vdd10 0 1.0
vdivider vdd10d 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}
vtune vctrl 0 {vtune}
isink_a isnk_a 0 50u
isink_b isnk_b 0 50u

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10d 0 divbias_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10d 0 divbias_b bp bn divp_b divn_b spremo_cml_div2
idivbias_a vdd10d divbias_a 50u
idivbias_b vdd10d divbias_b 50u

* Start both tanks in the selected mode's pattern, 40 fC each
istart_a an ap pulse(0 1m 10p 10p 10p 30p)
istart_b bn bp pulse(0 {1m*(2*mode-1)} 10p 10p 10p 30p)

* Kick tank A alone, once every kick_cycles periods plus kick_step/kicks of a period
* The 10 ps kick (4 ps edges, 6 ps top) is short against either period, so its centre sets its phase.
.param kick_period={(kick_cycles + kick_step/kicks)/fguess}
ikick an ap pulse(0 {kick_charge/10p} {kick_start} 4p 4p 6p {kick_period})

* Take 80 steps a cycle instead of 200. Against 200 steps, runs in both modes at typical and slow
* moved the effective sensitivity by 0.75% at most, the period by 0.05% and the swing by 1 mV.
.param tstep={1/(80*fguess)}
.param tstop={kick_start + (kicks - 0.01)*kick_period}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam kick_start={kick_start}
.option method=trap

.control
set wr_singlescale
set wr_vecnames
save v(ap) v(an) v(bp) v(bn) i(vsupply) i(vdivider)
tran $&tstep $&tstop 0 $&tstep
wrdata isf.dat v(ap) v(an) v(bp) v(bn) i(vsupply)

* Report frequency, swing and supply current ahead of the first kick
let vd = v(ap) - v(an)
let tfrom = kick_start - 2n
meas tran isf_first when vd=0 rise=1 td=$&tfrom
meas tran isf_last when vd=0 rise=11 td=$&tfrom
meas tran isf_swing pp vd from=$&tfrom to=$&kick_start
meas tran isf_supply avg i(vsupply) from=isf_first to=isf_last
let isf_freq_ghz = 10/(isf_last - isf_first)/1e9
let isf_amp_v = isf_swing/2
let isf_power_mw = -isf_supply*1e3
print isf_freq_ghz isf_amp_v isf_power_mw
.endc

.end
