* PFD bench

.param tref=4.16667n
.param skew=0

* supplies, with the PFD on its own sources
vsup vdd12 0 {vdd}
vpfd pfd12 0 {vdd}
vsup10 vdd10 0 1.0

* pump load in the odd setting
ibias ibs 0 25u
ven en 0 {vdd}
vicp icp 0 0
xcp vdd12 0 en ibs icp up upb dn dnb out spremo_cp
vout out 0 0.55

* reference at vdd12 level and feedback at vdd10 level, both through 200 ohm
vref refs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
rref refs ref 200
vfb fbs 0 pulse(0 1.0 {1n+skew} 50p 50p {tref/2-50p} {tref})
rfb fbs fb 200
xpfd pfd12 vdd10 0 ref fb up upb dn dnb spremo_pfd

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* run zero, leading and lagging phase errors
let peak_min = 10
set peak_text = 10
foreach step 0 1 -1
  if $step = 0
    set case = zero
  end
  if $step = 1
    set case = lead
  end
  if $step = -1
    set case = lag
  end
  let skew_s = $step*1e-10
  alterparam skew = $&skew_s
  reset
  tran 2p 16n 0 2p
  let half = v(pfd12)[0]/2
  meas tran up_width_$case trig v(up) val=$&half rise=1 td=12n targ v(up) val=$&half fall=1 td=12n >> measures.log
  meas tran dn_width_$case trig v(dn) val=$&half rise=1 td=12n targ v(dn) val=$&half fall=1 td=12n >> measures.log
  let up_ps = up_width_$case*1e12
  let dn_ps = dn_width_$case*1e12
  meas tran up_peak_$case max v(up) from=12n to=16n >> measures.log
  meas tran dn_peak_$case max v(dn) from=12n to=16n >> measures.log
  let peak = min(up_peak_$case, dn_peak_$case)
  if peak < peak_min
    let peak_min = peak
  end
  set peak_text = "$&peak_min"
  echo "pfd_up_ps_$case = $&up_ps"
  echo "pfd_dn_ps_$case = $&dn_ps"
  if $step = 0
    let reset_ps = min(up_ps, dn_ps)
    echo "pfd_reset_ps = $&reset_ps"
    meas tran q12_zero integ i(vpfd) from=11.0n to=15.16667n >> measures.log
    meas tran q10_zero integ i(vsup10) from=11.0n to=15.16667n >> measures.log
    let idd12 = -q12_zero/4.16667e-9*1e6
    let idd10 = -q10_zero/4.16667e-9*1e6
    echo "pfd_idd12_ua = $&idd12"
    echo "pfd_idd10_ua = $&idd10"
  end
  wrdata pfd_$case v(up) v(dn) v(upb) v(dnb) v(ref) v(fb)
end
let peak_min = $peak_text
echo "pfd_pulse_peak_min_v = $&peak_min"
.endc
.end
