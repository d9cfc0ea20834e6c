* PFD bench

.param tref=4.16667n
.param even=0

* Run every figure with pfd_scope=1, or only what the loop fit reads with pfd_scope=0
.param pfd_scope=1
.csparam scope={pfd_scope}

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
* The feedback steps through every phase error, one reference cycle each, after one cycle at zero.
vref refs 0 pulse(0 {vdd} 0.5n 50p 50p {tref/2-50p} {tref})
rref refs ref 200
vfb fbs 0 pwl(0 0
+ {0.5n+0*tref} 0 {0.55n+0*tref} 1.0 {0.5n+0.5*tref} 1.0 {0.55n+0.5*tref} 0
+ {0.5n+1*tref} 0 {0.55n+1*tref} 1.0 {0.5n+1.5*tref} 1.0 {0.55n+1.5*tref} 0
+ {0.5n+2*tref+5p} 0 {0.55n+2*tref+5p} 1.0 {0.5n+2.5*tref+5p} 1.0 {0.55n+2.5*tref+5p} 0
+ {0.5n+3*tref-5p} 0 {0.55n+3*tref-5p} 1.0 {0.5n+3.5*tref-5p} 1.0 {0.55n+3.5*tref-5p} 0
+ {0.5n+4*tref+10p} 0 {0.55n+4*tref+10p} 1.0 {0.5n+4.5*tref+10p} 1.0 {0.55n+4.5*tref+10p} 0
+ {0.5n+5*tref-10p} 0 {0.55n+5*tref-10p} 1.0 {0.5n+5.5*tref-10p} 1.0 {0.55n+5.5*tref-10p} 0
+ {0.5n+6*tref+20p} 0 {0.55n+6*tref+20p} 1.0 {0.5n+6.5*tref+20p} 1.0 {0.55n+6.5*tref+20p} 0
+ {0.5n+7*tref-20p} 0 {0.55n+7*tref-20p} 1.0 {0.5n+7.5*tref-20p} 1.0 {0.55n+7.5*tref-20p} 0
+ {0.5n+8*tref+50p} 0 {0.55n+8*tref+50p} 1.0 {0.5n+8.5*tref+50p} 1.0 {0.55n+8.5*tref+50p} 0
+ {0.5n+9*tref-50p} 0 {0.55n+9*tref-50p} 1.0 {0.5n+9.5*tref-50p} 1.0 {0.55n+9.5*tref-50p} 0
+ {0.5n+10*tref+100p} 0 {0.55n+10*tref+100p} 1.0 {0.5n+10.5*tref+100p} 1.0 {0.55n+10.5*tref+100p} 0
+ {0.5n+11*tref-100p} 0 {0.55n+11*tref-100p} 1.0 {0.5n+11.5*tref-100p} 1.0 {0.55n+11.5*tref-100p} 0
+ {0.5n+12*tref+200p} 0 {0.55n+12*tref+200p} 1.0 {0.5n+12.5*tref+200p} 1.0 {0.55n+12.5*tref+200p} 0
+ {0.5n+13*tref-200p} 0 {0.55n+13*tref-200p} 1.0 {0.5n+13.5*tref-200p} 1.0 {0.55n+13.5*tref-200p} 0
+ {0.5n+14*tref+400p} 0 {0.55n+14*tref+400p} 1.0 {0.5n+14.5*tref+400p} 1.0 {0.55n+14.5*tref+400p} 0
+ {0.5n+15*tref-400p} 0 {0.55n+15*tref-400p} 1.0 {0.5n+15.5*tref-400p} 1.0 {0.55n+15.5*tref-400p} 0)
rfb fbs fb 200
xpfd pfd12 vdd10 0 ref fb up upb dn dnb spremo_pfd

* wire loads between PFD and pump, as in the PLL top
cwup up 0 8f
cwupb upb 0 8f
cwdn dn 0 8f
cwdnb dnb 0 8f

* Start the detector idle, since its operating point can hold either output on.
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}

.control
set noaskquit
let period = 4.16667e-9

* sweep the phase error in both pump settings
* A positive error delays fb, so up is asserted and charge flows into out. The errors follow one another
* in a single run, and each figure comes from its own reference cycle. The first cycle after the
* operating point carries about 0.7 fC more than the later ones, so it only settles the detector. The
* errors alternate in sign from zero outwards, because a cycle keeps a trace of the one before. Each
* charge is then within 0.02 fC or 0.7% of a run that repeats its error and takes the second cycle, and
* each pulse width within 0.05 ps, at tt and slow. The 4 ps step limit keeps each charge within 0.02 fC
* of a run with 2.5 ps steps, where 5 ps steps moved the gain ratio near lock by 0.9%.
set labels = ( 0 p5 m5 p10 m10 p20 m20 p50 m50 p100 m100 p200 m200 p400 m400 )
set cases = ( zero lead5 lag5 - - - - - - lead lag - - - - )
set widths = ( 1 1 1 0 0 0 0 0 0 1 1 0 0 0 0 )
let peak_min = 10
set peak_text = 10
foreach setting 0 1
  if $setting = 0
    set mode = odd
  else
    set mode = even
  end
  alterparam even = $setting
  reset
  save i(vout) i(vpfd) i(vsup10) v(upb) v(dn) v(pfd12)
  tran 2p 66.7n 0 4p
  let half = v(pfd12)[0]/2
  let i = 1
  foreach error 0 5 -5 10 -10 20 -20 50 -50 100 -100 200 -200 400 -400
    set name = $labels[$&i]
    set case = $cases[$&i]
    let from = i*period
    let to = from + period
    meas tran q_{$mode}_{$name} integ i(vout) from=$&from to=$&to >> measures.log
    let qfc = q_{$mode}_{$name}*1e15
    echo "cp_charge_fc_{$mode}_{$name} = $&qfc"
    set charge_$name = "$&qfc"

    * measure pulse widths as the on times of the output switches, upb low and dn high
    if $setting = 0
      if $widths[$&i] = 1
        meas tran up_width_$case trig v(upb) val=$&half fall=1 td=$&from targ v(upb) val=$&half rise=1 td=$&from >> measures.log
        meas tran dn_width_$case trig v(dn) val=$&half rise=1 td=$&from targ v(dn) val=$&half fall=1 td=$&from >> measures.log
        let up_ps = up_width_$case*1e12
        let dn_ps = dn_width_$case*1e12
        if $error = 0
          let reset_ps = min(up_ps, dn_ps)
          echo "pfd_reset_ps = $&reset_ps"
        end
        if scope = 1
          meas tran upb_low_$case min v(upb) from=$&from to=$&to >> measures.log
          meas tran dn_peak_$case max v(dn) from=$&from to=$&to >> measures.log
          let peak = min(v(pfd12)[0] - upb_low_$case, dn_peak_$case)
          if peak < peak_min
            let peak_min = peak
          end
          set peak_text = "$&peak_min"
          echo "pfd_up_ps_$case = $&up_ps"
          echo "pfd_dn_ps_$case = $&dn_ps"
        end
      end
      if scope = 1
        if $error = 0
          meas tran q12_zero integ i(vpfd) from=$&from to=$&to >> measures.log
          meas tran q10_zero integ i(vsup10) from=$&from to=$&to >> measures.log
          let idd12 = -q12_zero/period*1e6
          let idd10 = -q10_zero/period*1e6
          echo "pfd_idd12_ua = $&idd12"
          echo "pfd_idd10_ua = $&idd10"
        end
      end
    end
    let i = i + 1
  end

  * find the static phase offset from the points 5 ps either side of zero
  * The offset is the feedback delay at which the net output charge per cycle is zero. A positive offset
  * means the feedback lags at lock.
  if scope = 1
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
end
if scope = 1
  let peak_min = $peak_text
  echo "pfd_pulse_peak_min_v = $&peak_min"
end
.endc
.end
