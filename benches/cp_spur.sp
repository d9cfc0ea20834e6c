Control ripple at the reference frequency in lock

.param even=0 tref=4.1666667n
.param vhold_odd=0.55 vhold_even=0.55 cin_odd=1.8p cin_even=1.8p
.param vhold={even*vhold_even + (1-even)*vhold_odd}
.param cin={even*cin_even + (1-even)*cin_odd}

* supplies
vsup vdd12 0 {vdd}
vsup10 vdd10 0 1.0
vicp icp 0 {even*vdd}

* bias, other outputs parked on their rails
ven en 0 {vdd}
xbias vdd12 0 en vref spark isnk_cp spark spark 0 0 0 0 spremo_bias
vpark vdd12 spark 0

* reference at vdd12 level and feedback at vdd10 level, equal edges through 200 ohm
vref refs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
rref refs ref 200
vfb fbs 0 pulse(0 1.0 1n 50p 50p {tref/2-50p} {tref})
rfb fbs fb 200

* PFD, pump and filter
xpfd vdd12 vdd10 0 ref fb up upb dn dnb spremo_pfd
xcp vdd12 0 en isnk_cp icp up upb dn dnb cpout 0 spremo_cp
xlf cpout vctrl 0 spremo_lf

* oscillator's varactor gates on vctrl, as the cmim plate of the measured capacitance at 1.5 fF/um2
xcin vctrl 0 cap_cmim w={sqrt(cin/1.5e-15)*1e-6} l={sqrt(cin/1.5e-15)*1e-6}

* Start the detector idle and the filter at the lock voltage.
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
+ v(cpout)={vhold} v(vctrl)={vhold} v(xlf.mid)={vhold}
.options method=trap

.control
set noaskquit
let period = 4.1666667e-9
let omega = 2*pi/period
let first = 1e-9 + 8*period
let last = 1e-9 + 10*period
let middle = (first + last)/2
let second = first + period
let final = last - period

foreach setting 0 1
  if $setting = 0
    set mode = odd
  else
    set mode = even
  end
  alterparam even = $setting
  reset
  save v(vctrl)

  * settle 8 reference cycles and keep 2
  * The ripple over the ninth and tenth cycles is within 0.7% of that over cycles 21 to 26 at tt and
  * slow. The step limit is the pump benches' 4 ps, because at 20 ps the charge per cycle is 0.5 fC off.
  tran 1p 42.7n 0 4p

  * remove the mean and drift of vctrl by the line through the first and last cycle means
  * The line must take out the mean as well, because 0.55 V left in the products below
  * spoils their integrals through the window edges by more than the ripple.
  meas tran mean_first avg v(vctrl) from=$&first to=$&second
  meas tran mean_last avg v(vctrl) from=$&final to=$&last
  let slope = (mean_last - mean_first)/period
  let flat = v(vctrl) - (mean_first + mean_last)/2 - slope*(time - middle)

  * take the reference-frequency component over both cycles
  let in_phase = flat*sin(omega*time)
  let quadrature = flat*cos(omega*time)
  meas tran ripple_sin integ in_phase from=$&first to=$&last
  meas tran ripple_cos integ quadrature from=$&first to=$&last
  let ripple_uv = 1/period*sqrt(ripple_sin^2 + ripple_cos^2)*1e6
  echo "cp_spur_vctrl_uv_{$mode} = $&ripple_uv"
end
.endc
.end
