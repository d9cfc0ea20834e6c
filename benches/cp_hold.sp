* charge pump hold bench

.param tref=4.16667n
.param even=0 thold=20n itest=0

* supplies, the pump on its own source
vsup vdd12 0 {vdd}
vpump pump12 0 {vdd}
vsup10 vdd10 0 1.0
ibias ibs 0 25u
ven en 0 {vdd}
vicp icp 0 {even*vdd}
vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0)

* reference and feedback in phase, as after a band search that ended on the target
vref refs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
rref refs ref 200
vfb fbs 0 pulse(0 1.0 1n 50p 50p {tref/2-50p} {tref})
rfb fbs fb 200
xpfd vdd12 vdd10 0 ref fb up upb dn dnb spremo_pfd
cwup up 0 8f
cwupb upb 0 8f
cwdn dn 0 8f
cwdnb dnb 0 8f

* pump, filter and the oscillator's input on vctrl
xcp pump12 0 en ibs icp up upb dn dnb cpout hold spremo_cp
cwcp cpout 0 10f
xlf cpout vctrl 0 spremo_lf
cosc vctrl 0 5.5p
itap 0 cpout {itest}

.control
set noaskquit

* read the held voltage, the tap resistance and the supply current
op
let vheld = v(vctrl)
set vheld_text = "$&vheld"
let idd = -i(vpump)*1e6
echo "cp_hold_v = $&vheld"
echo "cp_hold_idd_ua = $&idd"
alterparam itest = 10u
reset
op
let rth = (v(vctrl) - $vheld_text)/10e-6
let rth_k = rth/1000
echo "cp_hold_tap_kohm = $&rth_k"
alterparam itest = 0

* release the hold at 20 ns and follow vctrl for 380 ns in both settings
foreach setting 0 1
  if $setting = 0
    set label = odd
  else
    set label = even
  end
  alterparam even = $setting
  reset
  tran 4p 400n 0 20p
  meas tran v_{$label}_held find v(vctrl) at=19n
  meas tran v_{$label}_high max v(vctrl) from=20n to=400n
  meas tran v_{$label}_low min v(vctrl) from=20n to=400n
  meas tran v_{$label}_end find v(vctrl) at=400n
  let rise_mv = (v_{$label}_high - v_{$label}_held)*1000
  let fall_mv = (v_{$label}_low - v_{$label}_held)*1000
  let end_mv = (v_{$label}_end - v_{$label}_held)*1000
  echo "cp_hold_release_high_mv_$label = $&rise_mv"
  echo "cp_hold_release_low_mv_$label = $&fall_mv"
  echo "cp_hold_release_end_mv_$label = $&end_mv"
end
.endc
.end
