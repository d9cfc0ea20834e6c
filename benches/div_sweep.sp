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

* divide each frequency over 60 input cycles after 20
* A divider that fails at its speed limit misses or adds input cycles within a few periods, so 30 periods
* of the first divider and 15 of the second, each with a 0.005 tolerance on the ratio, catch one slip.
* At slow the second divider was still starting after 10 input cycles, so the count starts after 20.
setplot const
save v(half_p) v(half_n) v(quarter_p) v(quarter_n)
compose frequencies values 4.9e9 5.76e9 7.68e9 8.45e9 9.1e9 9.6e9
set labels = ( "4g9" "5g76" "7g68" "8g45" "9g1" "9g6" )
let index = 0
set ratio_errors = ( )
set ok_flags = ( )
foreach label $labels
  let frequency = frequencies[index]
  let tstep = 1/(50*frequency)
  let tsettle = 20/frequency
  let tstop = 86/frequency
  alter @vdrive_p[sin] = [ 0 0.3 $&frequency ]
  alter @vdrive_n[sin] = [ 0 -0.3 $&frequency ]
  tran $&tstep $&tstop
  let half = v(half_p)-v(half_n)
  let quarter = v(quarter_p)-v(quarter_n)
  meas tran half_first when half=0 rise=1 td=$&tsettle
  meas tran half_last when half=0 rise=31 td=$&tsettle
  meas tran quarter_first when quarter=0 rise=1 td=$&tsettle
  meas tran quarter_last when quarter=0 rise=16 td=$&tsettle
  let div1_ratio = (half_last-half_first)*frequency/30
  let div2_ratio = (quarter_last-quarter_first)*frequency/30
  let error_div1 = abs(div1_ratio-2)
  let error_div2 = abs(div2_ratio-2)
  let div_ok = (error_div1 lt 0.005)*(error_div2 lt 0.005)
  echo "div1_ratio_$label = $&div1_ratio"
  echo "div2_ratio_$label = $&div2_ratio"
  set ratio_errors = ( $ratio_errors $&error_div1 $&error_div2 )
  set ok_flags = ( $ok_flags $&div_ok )
  setplot const
  let index = index + 1
end

* keep the worst case
* Each tran starts a new plot, so the ratios are carried as variables. A failed measure leaves no vector
* in its plot, so no ratio is made from an old value.
compose ratio_list values $ratio_errors
compose ok_list values $ok_flags
let div_ratio_err_max = vecmax(ratio_list)
let div_fail_count = length(ok_list)-length(ok_list)*mean(ok_list)
let div_fmax_checked_ghz = vecmax(frequencies)/1e9
print div_fail_count
print div_ratio_err_max
print div_fmax_checked_ghz
.endc
.end
