Spremo behavioural oscillator and divider check

.include behavioural/dividers.sp

* tuning fit and divider settings
.param osc_v0=0.55 osc_f0=5.76e9 osc_k1=518e6 osc_k2=0 osc_k3=0 osc_amp=0.8
.param div_ratio=24 div_delay=150p
.param steps=20
.param vctrl_a=0.45 vctrl_b=0.65
.param step_max={1/(steps*1.1*osc_f0)}
.csparam div_ratio={div_ratio}
.csparam fit_a={osc_f0 + osc_k1*(vctrl_a-osc_v0) + osc_k2*(vctrl_a-osc_v0)**2 + osc_k3*(vctrl_a-osc_v0)**3}
.csparam fit_b={osc_f0 + osc_k1*(vctrl_b-osc_v0) + osc_k2*(vctrl_b-osc_v0)**2 + osc_k3*(vctrl_b-osc_v0)**3}

* control step at 10 ns
vtune vctrl 0 pwl(0 {vctrl_a} 10n {vctrl_a} 10.02n {vctrl_b})

* oscillator and divider
nosc vctrl tp tn vco
.model vco spremo_vco_va v0={osc_v0} f0={osc_f0} k1={osc_k1} k2={osc_k2} k3={osc_k3} amp={osc_amp}
xdivider tp tn fb spremo_div_behav ratio={div_ratio} delay={div_delay}
cw_fb fb 0 5f $ wire estimate

.options method=trap
.tran {step_max} 20n 0 {step_max}

.control
run
let vd = v(tp) - v(tn)

* measure both frequencies over 20 cycles
meas tran osc_a_first when vd=0 rise=1 td=2n > /dev/null
meas tran osc_a_last when vd=0 rise=21 td=2n > /dev/null
meas tran osc_b_first when vd=0 rise=1 td=12n > /dev/null
meas tran osc_b_last when vd=0 rise=21 td=12n > /dev/null
let freq_a = 20/(osc_a_last - osc_a_first)
let freq_b = 20/(osc_b_last - osc_b_first)

* measure the ratio after the step
meas tran fb_b_first when v(fb)=0.5 rise=1 td=11n > /dev/null
meas tran fb_b_second when v(fb)=0.5 rise=2 td=11n > /dev/null
let ratio = (fb_b_second - fb_b_first)*freq_b

* measure the delay from the first counted crossing
let trigger = div_ratio + 1
meas tran osc_trigger when vd=0 rise=$&trigger > /dev/null
meas tran fb_second when v(fb)=0.5 rise=2 > /dev/null
let delay = fb_second - osc_trigger

* measure the amplitude at start and end, and the load on vctrl
let first_period = 1/fit_a
meas tran amp_start max vd from=0 to=$&first_period > /dev/null
meas tran amp_end max vd from=19n to=20n > /dev/null
meas tran vctrl_load max vtune#branch > /dev/null
meas tran vctrl_load_min min vtune#branch > /dev/null

* print figures
let freq_a_ghz = freq_a/1e9
let freq_b_ghz = freq_b/1e9
let fit_a_ghz = fit_a/1e9
let fit_b_ghz = fit_b/1e9
let delay_ps = delay/1e-12
echo "behav_freq_a_ghz = $&freq_a_ghz"
echo "behav_freq_b_ghz = $&freq_b_ghz"
echo "behav_fit_a_ghz = $&fit_a_ghz"
echo "behav_fit_b_ghz = $&fit_b_ghz"
echo "behav_div_ratio = $&ratio"
echo "behav_div_delay_ps = $&delay_ps"
let load_peak = max(abs(vctrl_load), abs(vctrl_load_min))
echo "behav_start_amp_v = $&amp_start"
echo "behav_end_amp_v = $&amp_end"
echo "behav_vctrl_load_a = $&load_peak"
.endc
.end
