* charge pump bench

.param upon=1 dnon=0 even=0 enable=1
.param tref=4.16667n

* Run every part with cp_scope=1, or only the static currents that the loop fit reads with cp_scope=0
.param cp_scope=1
.csparam scope={cp_scope}

* supplies and bias
vsup vdd12 0 {vdd}
vsups sup_static 0 {vdd}
vsup10 vdd10 0 1.0
ibias ibs 0 {enable*25u}
ibiasd ibd 0 {enable*25u}
ven en 0 {enable*vdd}
vicp icp 0 {even*vdd}

* pump with static up and down levels, output held at vctrl
vup ups 0 {upon*vdd}
vupb upbs 0 {(1-upon)*vdd}
vdn dns 0 {dnon*vdd}
vdnb dnbs 0 {(1-dnon)*vdd}
xcps sup_static 0 en ibs icp ups upbs dns dnbs outs 0 spremo_cp
vouts outs 0 dc 0.55 ac 1

* pump driven by the PFD, reference at vdd12 level and feedback at vdd10 level as in the loop
vref refs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
rref refs ref 200
vfb fbs 0 pulse(0 1.0 1n 50p 50p {tref/2-50p} {tref})
rfb fbs fb 200
xpfd vdd12 vdd10 0 ref fb up upb dn dnb spremo_pfd

* wire loads between PFD and pump, as in the PLL top
cwup up 0 8f
cwupb upb 0 8f
cwdn dn 0 8f
cwdnb dnb 0 8f
xcpd vdd12 0 en ibd icp up upb dn dnb outd 0 spremo_cp
voutd outd 0 dc 0.55

.control
set noaskquit

* measure static currents and mismatch in both settings
let worst = 0
set worst_text = 0
foreach setting 0 1
  if $setting = 0
    set label = odd
  else
    set label = even
  end
  foreach code 030 055 080
    let vc = $code/100
    alterparam even = $setting
    alterparam upon = 1
    alterparam dnon = 0
    reset
    alter vouts dc = $&vc
    op
    let iup = i(vouts)*1e6
    set iup_text = "$&iup"
    alterparam upon = 0
    alterparam dnon = 1
    reset
    alter vouts dc = $&vc
    op
    let idn = -i(vouts)*1e6
    let iup = $iup_text
    let mis = 200*(iup - idn)/(iup + idn)
    echo "cp_up_ua_{$label}_{$code} = $&iup"
    echo "cp_dn_ua_{$label}_{$code} = $&idn"
    echo "cp_mismatch_pct_{$label}_{$code} = $&mis"
    if abs(mis) > abs(worst)
      let worst = mis
    end
    set worst_text = "$&worst"
  end
end
let worst = $worst_text
echo "cp_mismatch_pct_max = $&worst"

* measure supply currents, loop gains and net charge for the full bench only
if scope = 1

  * measure supply current idle and disabled
  alterparam upon = 0
  alterparam dnon = 0
  foreach setting 0 1
    if $setting = 0
      set label = odd
    else
      set label = even
    end
    alterparam even = $setting
    reset
    op
    let idd = -i(vsups)*1e6
    echo "cp_idd_ua_{$label} = $&idd"
  end
  alterparam even = 0
  alterparam enable = 0
  alterparam upon = 1
  reset
  op
  let idd = -i(vsups)*1e6
  let ileak = i(vouts)*1e6
  echo "cp_idd_off_ua = $&idd"
  echo "cp_out_off_ua = $&ileak"
  alterparam enable = 1
  alterparam upon = 0

  * measure replica and dump loop gains at 1 MHz with both switches idle
  foreach code 030 055 080
    reset
    let vc = $code/100
    alter vouts dc = $&vc
    ac lin 1 1meg 1meg
    let hd = v(xcps.dump)/v(outs)
    let gd = real(db(hd/(1 - hd)))
    let hb = v(xcps.vrep)/v(outs)
    let gb = real(db(hb/(1 - hb)))
    echo "cp_dump_loop_gain_db_{$code} = $&gd"
    echo "cp_replica_loop_gain_db_{$code} = $&gb"
  end

  * integrate the output charge over the second cycle at zero phase error
  * With the 4 ps step limit the second cycle's charge is within 0.02 fC of the third cycle's with 2 ps
  * steps, at half the run time.
  foreach setting 0 1
    if $setting = 0
      set label = odd
    else
      set label = even
    end
    foreach code 030 055 080
      let vc = $code/100
      alterparam even = $setting
      reset
      alter voutd dc = $&vc
      save i(voutd)
      tran 2p 8.85n 0 4p
      meas tran qnet_{$label}_{$code} integ i(voutd) from=4.6667n to=8.8333n >> measures.log
      let qfc = qnet_{$label}_{$code}*1e15
      echo "cp_net_charge_fc_{$label}_{$code} = $&qfc"
    end
  end
end
.endc
.end
