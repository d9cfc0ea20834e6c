Divider sweep at tank level

* supplies
vsupply12 vdd12 0 {vdd}
vsupply10 vdd10 0 {1.0+(vdd-1.2)/3}

* bias currents
ibias_div1 vdd12 bias_div1 50u
ibias_div2 vdd12 bias_div2 50u
ibias_c2c vdd12 bias_c2c 20u

* tank-level drive through the tank's own resistance
* Drive 0.3 V a side, below the smallest top-code swing of the three corners (0.38 V at slow), so that
* the check also holds for a slightly weaker oscillator.
vdrive_p drive_p 0 sin(0 0.3 4.9e9) ac 0.5
vdrive_n drive_n 0 sin(0 -0.3 4.9e9) ac 0.5 180
rsource_p drive_p tank_p 150
rsource_n drive_n tank_n 150

* first divider with its real load
xdiv1 vdd10 0 bias_div1 tank_p tank_n half_p half_n spremo_cml_div2 first=1
xdiv2 vdd10 0 bias_div2 half_p half_n quarter_p quarter_n spremo_cml_div2
xc2c vdd10 0 bias_c2c quarter_p quarter_n clock spremo_cml2cmos
cw_half_p half_p 0 5f        $ wire estimate
cw_half_n half_n 0 5f        $ wire estimate
cw_quarter_p quarter_p 0 5f  $ wire estimate
cw_quarter_n quarter_n 0 5f  $ wire estimate
cw_clock clock 0 40f         $ wire estimate with the divider and buffer inputs

.control
option method=trap

* measure the input capacitance at the bias point
ac lin 1 5.76e9 5.76e9
let drive = v(tank_p)-v(tank_n)
let current = (v(drive_p)-v(tank_p))/150
let cin_diff_ff = 1e15*imag(current/drive)/(2*pi*5.76e9)
let cin_diff_ff = real(cin_diff_ff)
print cin_diff_ff

* divide 4.9e+09 Hz over 200 input cycles
alter @vdrive_p[sin] = [ 0 0.3 4.9e+09 ]
alter @vdrive_n[sin] = [ 0 -0.3 4.9e+09 ]
tran 4.082p 48.9796n
let half = v(half_p)-v(half_n)
let quarter = v(quarter_p)-v(quarter_n)
meas tran half_first_4g9 when half=0 rise=1 td=4.0816n
meas tran half_last_4g9 when half=0 rise=101 td=4.0816n
meas tran quarter_first_4g9 when quarter=0 rise=1 td=4.0816n
meas tran quarter_last_4g9 when quarter=0 rise=51 td=4.0816n
let div1_ratio_4g9 = (half_last_4g9-half_first_4g9)*4.9e+09/100
let div2_ratio_4g9 = (quarter_last_4g9-quarter_first_4g9)*4.9e+09/100
let div_ok_4g9 = (abs(div1_ratio_4g9-2) lt 0.005)*(abs(div2_ratio_4g9-2) lt 0.005)
print div1_ratio_4g9
print div2_ratio_4g9
let error_div1_4g9 = abs(div1_ratio_4g9-2)
let error_div2_4g9 = abs(div2_ratio_4g9-2)
set error_div1_4g9 = $&error_div1_4g9
set error_div2_4g9 = $&error_div2_4g9
set ok_4g9 = $&div_ok_4g9

* divide 5.76e+09 Hz over 200 input cycles
alter @vdrive_p[sin] = [ 0 0.3 5.76e+09 ]
alter @vdrive_n[sin] = [ 0 -0.3 5.76e+09 ]
tran 3.472p 41.6667n
let half = v(half_p)-v(half_n)
let quarter = v(quarter_p)-v(quarter_n)
meas tran half_first_5g76 when half=0 rise=1 td=3.4722n
meas tran half_last_5g76 when half=0 rise=101 td=3.4722n
meas tran quarter_first_5g76 when quarter=0 rise=1 td=3.4722n
meas tran quarter_last_5g76 when quarter=0 rise=51 td=3.4722n
let div1_ratio_5g76 = (half_last_5g76-half_first_5g76)*5.76e+09/100
let div2_ratio_5g76 = (quarter_last_5g76-quarter_first_5g76)*5.76e+09/100
let div_ok_5g76 = (abs(div1_ratio_5g76-2) lt 0.005)*(abs(div2_ratio_5g76-2) lt 0.005)
print div1_ratio_5g76
print div2_ratio_5g76
let error_div1_5g76 = abs(div1_ratio_5g76-2)
let error_div2_5g76 = abs(div2_ratio_5g76-2)
set error_div1_5g76 = $&error_div1_5g76
set error_div2_5g76 = $&error_div2_5g76
set ok_5g76 = $&div_ok_5g76

* divide 7.68e+09 Hz over 200 input cycles
alter @vdrive_p[sin] = [ 0 0.3 7.68e+09 ]
alter @vdrive_n[sin] = [ 0 -0.3 7.68e+09 ]
tran 2.604p 31.2500n
let half = v(half_p)-v(half_n)
let quarter = v(quarter_p)-v(quarter_n)
meas tran half_first_7g68 when half=0 rise=1 td=2.6042n
meas tran half_last_7g68 when half=0 rise=101 td=2.6042n
meas tran quarter_first_7g68 when quarter=0 rise=1 td=2.6042n
meas tran quarter_last_7g68 when quarter=0 rise=51 td=2.6042n
let div1_ratio_7g68 = (half_last_7g68-half_first_7g68)*7.68e+09/100
let div2_ratio_7g68 = (quarter_last_7g68-quarter_first_7g68)*7.68e+09/100
let div_ok_7g68 = (abs(div1_ratio_7g68-2) lt 0.005)*(abs(div2_ratio_7g68-2) lt 0.005)
print div1_ratio_7g68
print div2_ratio_7g68
let error_div1_7g68 = abs(div1_ratio_7g68-2)
let error_div2_7g68 = abs(div2_ratio_7g68-2)
set error_div1_7g68 = $&error_div1_7g68
set error_div2_7g68 = $&error_div2_7g68
set ok_7g68 = $&div_ok_7g68

* divide 8.45e+09 Hz over 200 input cycles
alter @vdrive_p[sin] = [ 0 0.3 8.45e+09 ]
alter @vdrive_n[sin] = [ 0 -0.3 8.45e+09 ]
tran 2.367p 28.4024n
let half = v(half_p)-v(half_n)
let quarter = v(quarter_p)-v(quarter_n)
meas tran half_first_8g45 when half=0 rise=1 td=2.3669n
meas tran half_last_8g45 when half=0 rise=101 td=2.3669n
meas tran quarter_first_8g45 when quarter=0 rise=1 td=2.3669n
meas tran quarter_last_8g45 when quarter=0 rise=51 td=2.3669n
let div1_ratio_8g45 = (half_last_8g45-half_first_8g45)*8.45e+09/100
let div2_ratio_8g45 = (quarter_last_8g45-quarter_first_8g45)*8.45e+09/100
let div_ok_8g45 = (abs(div1_ratio_8g45-2) lt 0.005)*(abs(div2_ratio_8g45-2) lt 0.005)
print div1_ratio_8g45
print div2_ratio_8g45
let error_div1_8g45 = abs(div1_ratio_8g45-2)
let error_div2_8g45 = abs(div2_ratio_8g45-2)
set error_div1_8g45 = $&error_div1_8g45
set error_div2_8g45 = $&error_div2_8g45
set ok_8g45 = $&div_ok_8g45

* divide 9.1e+09 Hz over 200 input cycles
alter @vdrive_p[sin] = [ 0 0.3 9.1e+09 ]
alter @vdrive_n[sin] = [ 0 -0.3 9.1e+09 ]
tran 2.198p 26.3736n
let half = v(half_p)-v(half_n)
let quarter = v(quarter_p)-v(quarter_n)
meas tran half_first_9g1 when half=0 rise=1 td=2.1978n
meas tran half_last_9g1 when half=0 rise=101 td=2.1978n
meas tran quarter_first_9g1 when quarter=0 rise=1 td=2.1978n
meas tran quarter_last_9g1 when quarter=0 rise=51 td=2.1978n
let div1_ratio_9g1 = (half_last_9g1-half_first_9g1)*9.1e+09/100
let div2_ratio_9g1 = (quarter_last_9g1-quarter_first_9g1)*9.1e+09/100
let div_ok_9g1 = (abs(div1_ratio_9g1-2) lt 0.005)*(abs(div2_ratio_9g1-2) lt 0.005)
print div1_ratio_9g1
print div2_ratio_9g1
let error_div1_9g1 = abs(div1_ratio_9g1-2)
let error_div2_9g1 = abs(div2_ratio_9g1-2)
set error_div1_9g1 = $&error_div1_9g1
set error_div2_9g1 = $&error_div2_9g1
set ok_9g1 = $&div_ok_9g1

* divide 9.6e+09 Hz over 200 input cycles
alter @vdrive_p[sin] = [ 0 0.3 9.6e+09 ]
alter @vdrive_n[sin] = [ 0 -0.3 9.6e+09 ]
tran 2.083p 25.0000n
let half = v(half_p)-v(half_n)
let quarter = v(quarter_p)-v(quarter_n)
meas tran half_first_9g6 when half=0 rise=1 td=2.0833n
meas tran half_last_9g6 when half=0 rise=101 td=2.0833n
meas tran quarter_first_9g6 when quarter=0 rise=1 td=2.0833n
meas tran quarter_last_9g6 when quarter=0 rise=51 td=2.0833n
let div1_ratio_9g6 = (half_last_9g6-half_first_9g6)*9.6e+09/100
let div2_ratio_9g6 = (quarter_last_9g6-quarter_first_9g6)*9.6e+09/100
let div_ok_9g6 = (abs(div1_ratio_9g6-2) lt 0.005)*(abs(div2_ratio_9g6-2) lt 0.005)
print div1_ratio_9g6
print div2_ratio_9g6
let error_div1_9g6 = abs(div1_ratio_9g6-2)
let error_div2_9g6 = abs(div2_ratio_9g6-2)
set error_div1_9g6 = $&error_div1_9g6
set error_div2_9g6 = $&error_div2_9g6
set ok_9g6 = $&div_ok_9g6

* keep the worst case
* Each tran starts a new plot, so the ratios are carried as variables. A failed measure leaves its variable unset and the worst case unprinted.
compose ratio_errors values $error_div1_4g9 $error_div2_4g9 $error_div1_5g76 $error_div2_5g76 $error_div1_7g68 $error_div2_7g68 $error_div1_8g45 $error_div2_8g45 $error_div1_9g1 $error_div2_9g1 $error_div1_9g6 $error_div2_9g6
compose ok_flags values $ok_4g9 $ok_5g76 $ok_7g68 $ok_8g45 $ok_9g1 $ok_9g6
let div_ratio_err_max = vecmax(ratio_errors)
let div_fail_count = length(ok_flags)-length(ok_flags)*mean(ok_flags)
let div_fmax_checked_ghz = 9.6
print div_fail_count
print div_ratio_err_max
print div_fmax_checked_ghz
.endc
.end
