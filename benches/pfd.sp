* PFD bench

.param tref=4.16667n
.param skew=0 even=0

* supplies, with the PFD on its own sources
vsup vdd12 0 {vdd}
vpfd pfd12 0 {vdd}
vsup10 vdd10 0 1.0

* pump load, output held at mid window
ibias ibs 0 25u
ven en 0 {vdd}
vicp icp 0 {even*vdd}
xcp vdd12 0 en ibs icp up upb dn dnb out 0 spremo_cp
vout out 0 0.55

* reference at vdd12 level and feedback at vdd10 level, both through 200 ohm
vref refs 0 pulse(0 {vdd} 0.5n 50p 50p {tref/2-50p} {tref})
rref refs ref 200
vfb fbs 0 pulse(0 1.0 {0.5n+skew} 50p 50p {tref/2-50p} {tref})
rfb fbs fb 200
xpfd pfd12 vdd10 0 ref fb up upb dn dnb spremo_pfd

* wire loads between PFD and pump, as in the PLL top
cwup up 0 8f
cwupb upb 0 8f
cwdn dn 0 8f
cwdnb dnb 0 8f

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* sweep the phase error in both pump settings
* A positive error delays fb, so up is asserted and charge flows into out. Every figure comes from the
* second reference cycle (4.1667 to 8.3333 ns), whose charge repeats in the third to within 0.02 fC.
* The 4 ps step limit keeps each charge within 0.04 fC of a run with 2 ps steps and takes about 40% less time.
set labels = ( m400 m200 m100 m50 m20 m10 m5 0 p5 p10 p20 p50 p100 p200 p400 )
set cases = ( - - lag - - - lag5 zero lead5 - - - lead - - )
set widths = ( 0 0 1 0 0 0 1 1 1 0 0 0 1 0 0 )
let peak_min = 10
set peak_text = 10
foreach setting 0 1
  if $setting = 0
    set mode = odd
  else
    set mode = even
  end
  alterparam even = $setting
  let i = 1
  foreach error -400 -200 -100 -50 -20 -10 -5 0 5 10 20 50 100 200 400
    set name = $labels[$&i]
    set case = $cases[$&i]
    let skew_s = $error*1e-12
    alterparam skew = $&skew_s
    reset
    tran 2p 8.35n 0 4p
    meas tran q_{$mode}_{$name} integ i(vout) from=4.1667n to=8.3333n >> measures.log
    let qfc = q_{$mode}_{$name}*1e15
    echo "cp_charge_fc_{$mode}_{$name} = $&qfc"
    set charge_$name = "$&qfc"

    if $setting = 0
      if $widths[$&i] = 1

        * measure pulse widths as the on times of the output switches, upb low and dn high
        let half = v(pfd12)[0]/2
        meas tran up_width_$case trig v(upb) val=$&half fall=1 td=4.1667n targ v(upb) val=$&half rise=1 td=4.1667n >> measures.log
        meas tran dn_width_$case trig v(dn) val=$&half rise=1 td=4.1667n targ v(dn) val=$&half fall=1 td=4.1667n >> measures.log
        let up_ps = up_width_$case*1e12
        let dn_ps = dn_width_$case*1e12
        meas tran upb_low_$case min v(upb) from=4.1667n to=8.3333n >> measures.log
        meas tran dn_peak_$case max v(dn) from=4.1667n to=8.3333n >> measures.log
        let peak = min(v(pfd12)[0] - upb_low_$case, dn_peak_$case)
        if peak < peak_min
          let peak_min = peak
        end
        set peak_text = "$&peak_min"
        echo "pfd_up_ps_$case = $&up_ps"
        echo "pfd_dn_ps_$case = $&dn_ps"
        wrdata pfd_$case v(up) v(dn) v(upb) v(dnb) v(ref) v(fb)
      end
      if $error = 0
        let reset_ps = min(up_ps, dn_ps)
        echo "pfd_reset_ps = $&reset_ps"
        meas tran q12_zero integ i(vpfd) from=4.1667n to=8.3333n >> measures.log
        meas tran q10_zero integ i(vsup10) from=4.1667n to=8.3333n >> measures.log
        let idd12 = -q12_zero/4.16667e-9*1e6
        let idd10 = -q10_zero/4.16667e-9*1e6
        echo "pfd_idd12_ua = $&idd12"
        echo "pfd_idd10_ua = $&idd10"
      end
    end
    let i = i + 1
  end

  * find the static phase offset from the points 5 ps either side of zero
  * The offset is the feedback delay at which the net output charge per cycle is zero. A positive offset
  * means the feedback lags at lock.
  let q_early = $charge_m5
  let q_late = $charge_p5
  let offset_ps = -5 - 10*q_early/(q_late - q_early)
  echo "pfd_cp_offset_ps_$mode = $&offset_ps"

  * compare the charge slope at 5 ps either side of zero with the pump current
  * The pump current is the slope between 200 and 400 ps on each side, where the pulses are long enough
  * for the source drains to settle.
  let icp_ua = ($charge_p400 - $charge_p200 + $charge_m200 - $charge_m400)/400e-3
  let ratio = (q_late - q_early)/10e-3/icp_ua
  echo "pfd_icp_ua_$mode = $&icp_ua"
  echo "pfd_gain_ratio_$mode = $&ratio"
end
let peak_min = $peak_text
echo "pfd_pulse_peak_min_v = $&peak_min"
.endc
.end
