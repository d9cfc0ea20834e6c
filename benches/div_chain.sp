Divider chain from the tank to the feedback clock

* supplies
vsupply12 vdd12 0 {vdd}
vsupply10 vdd10 0 {1.0+(vdd-1.2)/3}
vsense_div1 vdd10 vdd10_div1 0
vsense_div2 vdd10 vdd10_div2 0
vsense_c2c vdd10 vdd10_c2c 0
vsense_div68 vdd10 vdd10_div68 0
vsense_div2fb vdd10 vdd10_div2fb 0
vsense_outa vdd10 vdd10_outa 0
vsense_outb vdd10 vdd10_outb 0

* bias currents
ibias_div1 vdd12 bias_div1 50u
ibias_div2 vdd12 bias_div2 50u
ibias_c2c vdd12 bias_c2c 20u

* control levels
vselect select 0 0
venable enable 0 {vdd}

* tank-level drive through the tank's own resistance
vdrive_p drive_p 0 sin(0 0.4 5.76e9)
vdrive_n drive_n 0 sin(0 -0.4 5.76e9)
rsource_p drive_p tank_p 150
rsource_n drive_n tank_n 150

* chain
xdiv1 vdd10_div1 0 bias_div1 tank_p tank_n half_p half_n spremo_cml_div2 first=1
xdiv2 vdd10_div2 0 bias_div2 half_p half_n quarter_p quarter_n spremo_cml_div2
xc2c vdd10_c2c 0 bias_c2c quarter_p quarter_n clock spremo_cml2cmos
xdiv68 vdd10_div68 0 clock select fb spremo_tspc_div68
xdiv2fb vdd10_div2fb 0 fb fb_cal spremo_tspc_div2
xouta vdd10_outa 0 enable clock clk_a spremo_outbuf
xoutb vdd10_outb 0 enable clock clk_b spremo_outbuf

* loads
cpfd fb 0 10f
clogic fb_cal 0 5f
cload_a clk_a 0 100f
cload_b clk_b 0 100f
cw_half_p half_p 0 5f        $ wire estimate
cw_half_n half_n 0 5f        $ wire estimate
cw_quarter_p quarter_p 0 5f  $ wire estimate
cw_quarter_n quarter_n 0 5f  $ wire estimate
cw_clock clock 0 15f         $ wire estimate
cw_fb fb 0 5f                $ wire estimate

.control
option method=trap

* Start every run from zero with the supplies on instead of from an operating point. The TSPC counters
* have no unique DC state, and at slowcold no operating point was found at all. The chain reaches its
* steady state within 10 ns, before any measure.

* run odd mode
let period = 1/5.76e9
tran 3.4p 30n uic
let tank = v(tank_p)-v(tank_n)
let half = v(half_p)-v(half_n)
let quarter = v(quarter_p)-v(quarter_n)
let fb1_odd = -1
let fb3_odd = -1
meas tran fb1_odd when v(fb)=0.5 rise=1 td=15n
meas tran fb3_odd when v(fb)=0.5 rise=3 td=15n
let chain_count_odd = (fb3_odd-fb1_odd)/period/2
print chain_count_odd
let ratio_ok_odd = abs(chain_count_odd-24) lt 0.01
set ratio_ok_odd = $&ratio_ok_odd

* pair the fb edge with its cause
let start = fb1_odd-4*period
meas tran clock_odd when v(clock)=0.5 rise=1 td=$&start
let start = clock_odd-4*period
meas tran quarter_odd when quarter=0 rise=1 td=$&start
let start = quarter_odd-2*period
meas tran half_odd when half=0 rise=1 td=$&start
let start = half_odd-period
meas tran tank_odd when tank=0 rise=1 td=$&start
let chain_delay_odd_ps = (fb1_odd-tank_odd)*1e12
let div68_delay_odd_ps = (fb1_odd-clock_odd)*1e12
let c2c_delay_odd_ps = (clock_odd-quarter_odd)*1e12
let div2_delay_odd_ps = (quarter_odd-half_odd)*1e12
let div1_delay_odd_ps = (half_odd-tank_odd)*1e12
print chain_delay_odd_ps
print div68_delay_odd_ps
print c2c_delay_odd_ps
print div2_delay_odd_ps
print div1_delay_odd_ps
meas tran clka_odd when v(clk_a)=0.5 rise=1 td=$&clock_odd
let outbuf_chain_odd_ps = (clka_odd-tank_odd)*1e12
print outbuf_chain_odd_ps

* count fb edges without a crossing measure
* A stuck chain leaves no crossing to measure, so the count works on the waveform itself and always has a value.
let fb_high = v(fb) gt 0.5
let samples = length(fb_high)
let fb_steps = (fb_high[1,samples-1] - fb_high[0,samples-2]) gt 0.5
let late = time[1,samples-1] gt 15n
let fb_edges_odd = mean(fb_steps*late)*(samples-1)
set fb_edges_odd = $&fb_edges_odd

* measure duty cycle
meas tran clock_rise_odd when v(clock)=0.5 rise=1 td=$&fb1_odd
meas tran clock_fall_odd when v(clock)=0.5 fall=1 td=$&clock_rise_odd
meas tran clock_next_odd when v(clock)=0.5 rise=1 td=$&clock_fall_odd
let c2c_duty_odd_pct = 100*(clock_fall_odd-clock_rise_odd)/(clock_next_odd-clock_rise_odd)
print c2c_duty_odd_pct

* measure edges
* Start 150 ps before the 0.5 V crossing, so that a glitch earlier in the period is not taken for the edge.
meas tran fb2_odd when v(fb)=0.5 rise=2 td=15n
let fb_edge_odd = fb2_odd-150p
meas tran fb_low_odd when v(fb)=0.1 rise=1 td=$&fb_edge_odd
meas tran fb_high_odd when v(fb)=0.9 rise=1 td=$&fb_edge_odd
meas tran fb_top_odd when v(fb)=0.9 fall=1 td=$&fb_high_odd
meas tran fb_bottom_odd when v(fb)=0.1 fall=1 td=$&fb_top_odd
let fb_rise_odd_ps = (fb_high_odd-fb_low_odd)*1e12
let fb_fall_odd_ps = (fb_bottom_odd-fb_top_odd)*1e12
print fb_rise_odd_ps
print fb_fall_odd_ps

* check that fb and fb_cal stay clean between edges
let fb_low_from_odd = fb_bottom_odd+100p
let fb_low_to_odd = fb3_odd-150p
meas tran fb_low_peak_odd_level max v(fb) from=$&fb_low_from_odd to=$&fb_low_to_odd
let fb_low_peak_odd_v = fb_low_peak_odd_level
print fb_low_peak_odd_v
let fb_high_from_odd = fb_high_odd+100p
let fb_high_to_odd = fb_top_odd-100p
meas tran fb_high_trough_odd_level min v(fb) from=$&fb_high_from_odd to=$&fb_high_to_odd
let fb_high_trough_odd_v = fb_high_trough_odd_level
print fb_high_trough_odd_v
meas tran clka_low_odd when v(clk_a)=0.1 rise=1 td=$&fb1_odd
meas tran clka_high_odd when v(clk_a)=0.9 rise=1 td=$&clka_low_odd
meas tran clka_top_odd when v(clk_a)=0.9 fall=1 td=$&clka_high_odd
meas tran clka_bottom_odd when v(clk_a)=0.1 fall=1 td=$&clka_top_odd
let clka_rise_odd_ps = (clka_high_odd-clka_low_odd)*1e12
let clka_fall_odd_ps = (clka_bottom_odd-clka_top_odd)*1e12
print clka_rise_odd_ps
print clka_fall_odd_ps

* measure supply currents over two fb periods
meas tran div1_odd_a avg i(vsense_div1) from=$&fb1_odd to=$&fb3_odd
meas tran div2_odd_a avg i(vsense_div2) from=$&fb1_odd to=$&fb3_odd
meas tran c2c_odd_a avg i(vsense_c2c) from=$&fb1_odd to=$&fb3_odd
meas tran div68_odd_a avg i(vsense_div68) from=$&fb1_odd to=$&fb3_odd
meas tran div2fb_odd_a avg i(vsense_div2fb) from=$&fb1_odd to=$&fb3_odd
meas tran outa_odd_a avg i(vsense_outa) from=$&fb1_odd to=$&fb3_odd
let i_div1_odd_ma = div1_odd_a*1e3
let i_div2_odd_ma = div2_odd_a*1e3
let i_c2c_odd_ma = c2c_odd_a*1e3
let i_div68_odd_ma = div68_odd_a*1e3
let i_div2fb_odd_ma = div2fb_odd_a*1e3
let i_outa_odd_ma = outa_odd_a*1e3
print i_div1_odd_ma
print i_div2_odd_ma
print i_c2c_odd_ma
print i_div68_odd_ma
print i_div2fb_odd_ma
print i_outa_odd_ma

* check the calibration clock
meas tran fbcal1_odd when v(fb_cal)=0.5 rise=1 td=5n
meas tran fbcal2_odd when v(fb_cal)=0.5 rise=2 td=5n
let fb_cal_count_odd = (fbcal2_odd-fbcal1_odd)/period
print fb_cal_count_odd
meas tran fbcal_fall_odd when v(fb_cal)=0.5 fall=1 td=$&fbcal1_odd
let fbcal_low_from_odd = fbcal_fall_odd+100p
let fbcal_low_to_odd = fbcal2_odd-150p
meas tran fbcal_low_peak_odd_level max v(fb_cal) from=$&fbcal_low_from_odd to=$&fbcal_low_to_odd
let fb_cal_low_peak_odd_v = fbcal_low_peak_odd_level
print fb_cal_low_peak_odd_v
let fbcal_high_from_odd = fbcal1_odd+100p
let fbcal_high_to_odd = fbcal_fall_odd-100p
meas tran fbcal_high_trough_odd_level min v(fb_cal) from=$&fbcal_high_from_odd to=$&fbcal_high_to_odd
let fb_cal_high_trough_odd_v = fbcal_high_trough_odd_level
print fb_cal_high_trough_odd_v

* shift vdd10 by 10 mV each way
* The tank drive keeps its phase, so a delay change shows as a shift of the fb and clk_a edges modulo one
* tank period. Each edge time is preset to -1 so that a failed measure leaves no figure. Each tran starts
* a new plot, so the results are carried as control variables.
let vdd_core = v(vdd10)[0]
let vdd_low = vdd_core-0.01
let vdd_high = vdd_core+0.01
set vdd_core = $&vdd_core
set vdd_high = $&vdd_high
set period_odd = $&period
alter vsupply10 dc = $&vdd_low
tran 3.4p 15n uic
let fb_supply = -1
let clka_supply = -1
meas tran fb_supply when v(fb)=0.5 rise=1 td=10n
meas tran clka_supply when v(clk_a)=0.5 rise=1 td=10n
set fb_low_odd = $&fb_supply
set clka_low_odd = $&clka_supply
alter vsupply10 dc = $vdd_high
tran 3.4p 15n uic
let fb_supply = -1
let clka_supply = -1
meas tran fb_supply when v(fb)=0.5 rise=1 td=10n
meas tran clka_supply when v(clk_a)=0.5 rise=1 td=10n
alter vsupply10 dc = $vdd_core
let period = $period_odd
let shifts_valid = (fb_supply gt 0)*(clka_supply gt 0)*($fb_low_odd gt 0)*($clka_low_odd gt 0)
let fb_shift = fb_supply-$fb_low_odd
let clka_shift = clka_supply-$clka_low_odd
let fb_shift = fb_shift-period*floor(fb_shift/period+0.5)
let clka_shift = clka_shift-period*floor(clka_shift/period+0.5)
if shifts_valid gt 0
  let chain_delay_odd_ps_per_v = fb_shift*1e12/0.02
  let outbuf_delay_odd_ps_per_v = clka_shift*1e12/0.02
  print chain_delay_odd_ps_per_v
  print outbuf_delay_odd_ps_per_v
else
  echo "error: an fb or clk_a edge is missing in the vdd10 runs, odd mode"
end

* run even mode
let vdd_logic = v(vdd12)[0]
alter @vdrive_p[sin] = [ 0 0.4 7.68e9 ]
alter @vdrive_n[sin] = [ 0 -0.4 7.68e9 ]
alter vselect dc = $&vdd_logic
let period = 1/7.68e9
tran 2.6p 30n uic
let tank = v(tank_p)-v(tank_n)
let half = v(half_p)-v(half_n)
let quarter = v(quarter_p)-v(quarter_n)
let fb1_even = -1
let fb3_even = -1
meas tran fb1_even when v(fb)=0.5 rise=1 td=15n
meas tran fb3_even when v(fb)=0.5 rise=3 td=15n
let chain_count_even = (fb3_even-fb1_even)/period/2
print chain_count_even
let ratio_ok_even = abs(chain_count_even-32) lt 0.01
set ratio_ok_even = $&ratio_ok_even

* pair the fb edge with its cause
let start = fb1_even-4*period
meas tran clock_even when v(clock)=0.5 rise=1 td=$&start
let start = clock_even-4*period
meas tran quarter_even when quarter=0 rise=1 td=$&start
let start = quarter_even-2*period
meas tran half_even when half=0 rise=1 td=$&start
let start = half_even-period
meas tran tank_even when tank=0 rise=1 td=$&start
let chain_delay_even_ps = (fb1_even-tank_even)*1e12
let div68_delay_even_ps = (fb1_even-clock_even)*1e12
let c2c_delay_even_ps = (clock_even-quarter_even)*1e12
let div2_delay_even_ps = (quarter_even-half_even)*1e12
let div1_delay_even_ps = (half_even-tank_even)*1e12
print chain_delay_even_ps
print div68_delay_even_ps
print c2c_delay_even_ps
print div2_delay_even_ps
print div1_delay_even_ps
meas tran clka_even when v(clk_a)=0.5 rise=1 td=$&clock_even
let outbuf_chain_even_ps = (clka_even-tank_even)*1e12
print outbuf_chain_even_ps

* count fb edges without a crossing measure
* A stuck chain leaves no crossing to measure, so the count works on the waveform itself and always has a value.
let fb_high = v(fb) gt 0.5
let samples = length(fb_high)
let fb_steps = (fb_high[1,samples-1] - fb_high[0,samples-2]) gt 0.5
let late = time[1,samples-1] gt 15n
let fb_edges_even = mean(fb_steps*late)*(samples-1)
set fb_edges_even = $&fb_edges_even

* measure duty cycle
meas tran clock_rise_even when v(clock)=0.5 rise=1 td=$&fb1_even
meas tran clock_fall_even when v(clock)=0.5 fall=1 td=$&clock_rise_even
meas tran clock_next_even when v(clock)=0.5 rise=1 td=$&clock_fall_even
let c2c_duty_even_pct = 100*(clock_fall_even-clock_rise_even)/(clock_next_even-clock_rise_even)
print c2c_duty_even_pct

* measure edges
* Start 150 ps before the 0.5 V crossing, so that a glitch earlier in the period is not taken for the edge.
meas tran fb2_even when v(fb)=0.5 rise=2 td=15n
let fb_edge_even = fb2_even-150p
meas tran fb_low_even when v(fb)=0.1 rise=1 td=$&fb_edge_even
meas tran fb_high_even when v(fb)=0.9 rise=1 td=$&fb_edge_even
meas tran fb_top_even when v(fb)=0.9 fall=1 td=$&fb_high_even
meas tran fb_bottom_even when v(fb)=0.1 fall=1 td=$&fb_top_even
let fb_rise_even_ps = (fb_high_even-fb_low_even)*1e12
let fb_fall_even_ps = (fb_bottom_even-fb_top_even)*1e12
print fb_rise_even_ps
print fb_fall_even_ps

* check that fb and fb_cal stay clean between edges
let fb_low_from_even = fb_bottom_even+100p
let fb_low_to_even = fb3_even-150p
meas tran fb_low_peak_even_level max v(fb) from=$&fb_low_from_even to=$&fb_low_to_even
let fb_low_peak_even_v = fb_low_peak_even_level
print fb_low_peak_even_v
let fb_high_from_even = fb_high_even+100p
let fb_high_to_even = fb_top_even-100p
meas tran fb_high_trough_even_level min v(fb) from=$&fb_high_from_even to=$&fb_high_to_even
let fb_high_trough_even_v = fb_high_trough_even_level
print fb_high_trough_even_v
meas tran clka_low_even when v(clk_a)=0.1 rise=1 td=$&fb1_even
meas tran clka_high_even when v(clk_a)=0.9 rise=1 td=$&clka_low_even
meas tran clka_top_even when v(clk_a)=0.9 fall=1 td=$&clka_high_even
meas tran clka_bottom_even when v(clk_a)=0.1 fall=1 td=$&clka_top_even
let clka_rise_even_ps = (clka_high_even-clka_low_even)*1e12
let clka_fall_even_ps = (clka_bottom_even-clka_top_even)*1e12
print clka_rise_even_ps
print clka_fall_even_ps

* measure supply currents over two fb periods
meas tran div1_even_a avg i(vsense_div1) from=$&fb1_even to=$&fb3_even
meas tran div2_even_a avg i(vsense_div2) from=$&fb1_even to=$&fb3_even
meas tran c2c_even_a avg i(vsense_c2c) from=$&fb1_even to=$&fb3_even
meas tran div68_even_a avg i(vsense_div68) from=$&fb1_even to=$&fb3_even
meas tran div2fb_even_a avg i(vsense_div2fb) from=$&fb1_even to=$&fb3_even
meas tran outa_even_a avg i(vsense_outa) from=$&fb1_even to=$&fb3_even
let i_div1_even_ma = div1_even_a*1e3
let i_div2_even_ma = div2_even_a*1e3
let i_c2c_even_ma = c2c_even_a*1e3
let i_div68_even_ma = div68_even_a*1e3
let i_div2fb_even_ma = div2fb_even_a*1e3
let i_outa_even_ma = outa_even_a*1e3
print i_div1_even_ma
print i_div2_even_ma
print i_c2c_even_ma
print i_div68_even_ma
print i_div2fb_even_ma
print i_outa_even_ma

* check the calibration clock
meas tran fbcal1_even when v(fb_cal)=0.5 rise=1 td=5n
meas tran fbcal2_even when v(fb_cal)=0.5 rise=2 td=5n
let fb_cal_count_even = (fbcal2_even-fbcal1_even)/period
print fb_cal_count_even
meas tran fbcal_fall_even when v(fb_cal)=0.5 fall=1 td=$&fbcal1_even
let fbcal_low_from_even = fbcal_fall_even+100p
let fbcal_low_to_even = fbcal2_even-150p
meas tran fbcal_low_peak_even_level max v(fb_cal) from=$&fbcal_low_from_even to=$&fbcal_low_to_even
let fb_cal_low_peak_even_v = fbcal_low_peak_even_level
print fb_cal_low_peak_even_v
let fbcal_high_from_even = fbcal1_even+100p
let fbcal_high_to_even = fbcal_fall_even-100p
meas tran fbcal_high_trough_even_level min v(fb_cal) from=$&fbcal_high_from_even to=$&fbcal_high_to_even
let fb_cal_high_trough_even_v = fbcal_high_trough_even_level
print fb_cal_high_trough_even_v

* shift vdd10 by 10 mV each way
* The tank drive keeps its phase, so a delay change shows as a shift of the fb and clk_a edges modulo one
* tank period. Each edge time is preset to -1 so that a failed measure leaves no figure. Each tran starts
* a new plot, so the results are carried as control variables.
let vdd_core = v(vdd10)[0]
let vdd_low = vdd_core-0.01
let vdd_high = vdd_core+0.01
set vdd_core = $&vdd_core
set vdd_high = $&vdd_high
set period_even = $&period
alter vsupply10 dc = $&vdd_low
tran 2.6p 15n uic
let fb_supply = -1
let clka_supply = -1
meas tran fb_supply when v(fb)=0.5 rise=1 td=10n
meas tran clka_supply when v(clk_a)=0.5 rise=1 td=10n
set fb_low_even = $&fb_supply
set clka_low_even = $&clka_supply
alter vsupply10 dc = $vdd_high
tran 2.6p 15n uic
let fb_supply = -1
let clka_supply = -1
meas tran fb_supply when v(fb)=0.5 rise=1 td=10n
meas tran clka_supply when v(clk_a)=0.5 rise=1 td=10n
alter vsupply10 dc = $vdd_core
let period = $period_even
let shifts_valid = (fb_supply gt 0)*(clka_supply gt 0)*($fb_low_even gt 0)*($clka_low_even gt 0)
let fb_shift = fb_supply-$fb_low_even
let clka_shift = clka_supply-$clka_low_even
let fb_shift = fb_shift-period*floor(fb_shift/period+0.5)
let clka_shift = clka_shift-period*floor(clka_shift/period+0.5)
if shifts_valid gt 0
  let chain_delay_even_ps_per_v = fb_shift*1e12/0.02
  let outbuf_delay_even_ps_per_v = clka_shift*1e12/0.02
  print chain_delay_even_ps_per_v
  print outbuf_delay_even_ps_per_v
else
  echo "error: an fb or clk_a edge is missing in the vdd10 runs, even mode"
end

* count the modes that divide wrong
* Between 15 and 30 ns the fb edges are 4.17 ns apart, so 3 or 4 of them fall in the window in a chain that
* divides right. The fb edge times are preset to -1, so a missing edge gives a wrong count, not an old one.
compose fb_edge_counts values $fb_edges_odd $fb_edges_even
compose ratio_flags values $ratio_ok_odd $ratio_ok_even
let modes_ok = (fb_edge_counts gt 2.5)*(fb_edge_counts lt 4.5)*ratio_flags
let chain_wrong_modes = length(modes_ok)*(1-mean(modes_ok))
print chain_wrong_modes
.endc
.end
