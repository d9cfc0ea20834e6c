Pump and PFD charge under supply ripple

.param even=0 vhold=0.55 offset=0 tref=4.1666667n
* ripple_mode 0 or 1 runs only the odd or the even mode, so that the two can run side by side
.param ripple_mode=-1
.csparam ripple_mode={ripple_mode}

* supplies, vdd12 moved to the ripple's peak or trough
vsup vdd12 0 {vdd+offset}
vsup10 vdd10 0 1.0
vicp icp 0 {even*vdd}

* bias on the same supply, other outputs parked on their rails
ven en 0 {vdd}
xbias vdd12 0 en vref spark isnk_cp spark spark 0 0 0 0 spremo_bias
vpark vdd12 spark 0

* reference at vdd12 level and feedback at vdd10 level, equal edges through 200 ohm
vref refs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
rref refs ref 200
vfb fbs 0 pulse(0 1.0 1n 50p 50p {tref/2-50p} {tref})
rfb fbs fb 200

* PFD and pump, output held at the control voltage
xpfd vdd12 vdd10 0 ref fb up upb dn dnb spremo_pfd
xcp vdd12 0 en isnk_cp icp up upb dn dnb out 0 spremo_cp
vout out 0 {vhold}

* Start the detector idle, since its operating point can hold either output on.
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap

.control
set noaskquit

* measure the net charge per cycle at both ends of a 20 mV peak ripple
* The supply is held at each end in turn, because the charge must be right to 0.01 fC and a 1 us run
* with the 1 MHz ripple needs 4 ps steps for that, about 16 minutes a case. The bias and replica loops
* settle in tens of nanoseconds, so the pump follows a 1 MHz ripple nearly as it follows a static offset.
foreach setting 0 1
  if $setting = 0
    set mode = odd
  else
    set mode = even
  end
  alterparam even = $setting
  foreach vlabel 037 055 073
    setplot const
    let selected = 1
    if ripple_mode > -0.5
      if ripple_mode <> $setting
        let selected = 0
      end
    end
    if selected > 0.5
      let vc = $vlabel/100
      alterparam vhold = $&vc
      setplot const
      let difference = 0
      let total = 0
      foreach sign 1 -1
        let offset_v = 0.02*$sign
        alterparam offset = $&offset_v
        reset
        save i(vout)
        tran 2p 42.4n 0 4p

        * take the tenth reference cycle, whose charge has settled
        * The pump's loops ring for about 40 ns once the detector starts, and the half-difference moved by
        * up to 0.07 fC from the third cycle to the tenth (tt, odd mode, 0.73 V) but by less than 0.006 fC
        * from the tenth to the twelfth at tt and slow.
        meas tran charge integ i(vout) from=38.1667n to=42.3333n
        let const.difference = const.difference + $sign*charge
        let const.total = const.total + charge
      end
      setplot const
      let ripple_fc = difference/2*1e15
      let mean_fc = total/2*1e15
      echo "cp_ripple_fc_{$mode}_v{$vlabel} = $&ripple_fc"
      echo "cp_ripple_mean_fc_{$mode}_v{$vlabel} = $&mean_fc"
    end
  end
end
.endc
.end
