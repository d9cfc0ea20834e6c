Oscillator tuning over mode, bank code and control voltage
.include circuits/levels/vco.sp

.param mode=0 code=3 vtune=0.55 kick_odd=12m kick_even=8m

* Window codes, or -1 for the code that the bench picks itself
.param odd_code=-1 even_code=-1
.csparam odd_code={odd_code} even_code={even_code}

* Sweep every code with vco_scope=1, or only the target code's window with vco_scope=0
.param vco_scope=1
.csparam scope={vco_scope}

* Supplies, bias and controls
vsupply vdd10 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}

* Bias block, as in the macro, with its other outputs on resistors
xbias vdd12 0 en vref isnk_ldo isnk_cp isnk_a isnk_b divbias_a isrc_div2 divbias_b isrc_c2c spremo_bias
rsink_ldo vdd12 isnk_ldo 20k
rsink_cp vdd12 isnk_cp 20k
rsource_2 isrc_div2 0 10k
rsource_c isrc_c2c 0 25k

* Control voltage through the loop filter, as the settled pump leaves it
vtune cpout 0 {vtune}
xfilter cpout vctrl 0 spremo_lf

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 divbias_a ap an divp_a divn_a spremo_cml_div2 first=1
xdummy vdd10 0 divbias_b bp bn divp_b divn_b spremo_cml_div2 first=1

* Preset both tanks in the selected mode's pattern
* The kick (480 fC odd, 320 fC even) leaves the tanks at about 0.55 V, below their settled swing,
* and brings the oscillator to full swing about 1.5 ns sooner than a 40 fC kick, so every window
* below starts 1.5 ns earlier than it would after a small kick and sees the same settling.
ikick_a an ap pulse(0 {kick_odd*(1-mode)+kick_even*mode} 10p 10p 10p 30p)
ikick_b bn bp pulse(0 {kick_odd*(mode-1)+kick_even*mode} 10p 10p 10p 30p)
.option method=trap

* Go straight to gmin stepping, since the direct operating-point iteration never converges on the balanced tanks
.option noopiter

.control
setplot const
let fwindow = vector(11)
let fmeas = vector(12)
let veff = vector(12)
let vset = vector(12)
let swing = vector(12)
let amplitude = vector(12)
let pair_vterm = 0
let pair_fwd = -1
let varactor_vterm = 0
let varactor_fwd = -1
let bank_vterm = 0
let bank_fwd = -1
let damp_vterm = 0
let damp_fwd = -1
let node_peak = 0
let amp_min = 10
let amp_max = 0
let shift_max = 0
let ripple_max = 0
let tstart = 2e-9
let tamp = 3e-9
let cycles = 10
let count_rise = cycles + 1

* Count six cycles from 1 ns for the code pick, which needs its frequencies only to round to a code
let pick_start = 1e-9
let pick_cycles = 6
let pick_rise = pick_cycles + 1

foreach mode 0 1
  setplot const
  let m = $mode
  if m = 0
    set prefix = odd
    let ftarget = 5.76e9
  else
    set prefix = even
    let ftarget = 7.68e9
  end
  let tstep = 1/(50*ftarget)
  let correction_max = 0
  let window_shift_max = 0

  * Pick the code nearest the target, taking 1/f^2 as linear in code at mid window
  * Only codes 0 and 7 run, and fmid holds exactly those two.
  let fmid = vector(2)
  let index = 0
  let tstop = pick_start + (pick_cycles + 1.5)/(0.85*ftarget)
  foreach code 0 7
    alterparam mode=$mode
    alterparam code=$code
    alterparam vtune=0.55
    reset
    save v(ap) v(an)
    tran $&tstep $&tstop 0 $&tstep
    let vd = v(ap)-v(an)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&pick_start > /dev/null
    meas tran tb when vd=0 rise=$&pick_rise td=$&pick_start > /dev/null
    let fr = 0
    if tb > ta
      let fr = pick_cycles/(tb-ta)/1e9
    end
    let const.fmid[const.index] = fr
    let const.index = const.index + 1
  end
  setplot const
  let base = 1/(fmid[0]^2)
  let slope = (1/(fmid[1]^2) - base)/7
  let ideal = (1/(ftarget/1e9)^2 - base)/slope
  let best = floor(ideal + 0.5)
  if best < 0
    let best = 0
  end
  if best > 7
    let best = 7
  end
  if m = 0
    if odd_code >= 0
      let best = odd_code
    end
  else
    if even_code >= 0
      let best = even_code
    end
  end
  echo "{$prefix}_target_code = $&best"

  * Sweep every code, the whole window at the target code, the band edges elsewhere and mid window at codes 0, 3 and 7
  foreach code 0 1 2 3 4 5 6 7
    setplot const
    let c = $code
    if c = best
      if c = 0
        set vlist = ( 030 035 040 045 050 055 060 065 070 075 080 100 )
      else
        set vlist = ( 030 035 040 045 050 055 060 065 070 075 080 )
      end
    else
      if c = 0
        set vlist = ( 030 055 080 100 )
      else
        set vlist = ( 030 080 )
        if c = 3
          set vlist = ( 030 055 080 )
        end
        if c = 7
          set vlist = ( 030 055 080 )
        end
      end
    end
    if scope = 0
      if c <> best
        set vlist = ( )
      end
    end
    let count = 0

    * Estimate the code's frequency at mid window from the pick's 1/f^2 line
    let fcode = 1e9/sqrt(base + slope*c)
    let flower = 0.9*fcode
    foreach vlabel $vlist
      let vt = $vlabel/100
      alterparam mode=$mode
      alterparam code=$code
      alterparam vtune=$&vt
      reset

      * Stop 1.5 periods after the counted cycles at a frequency below the point's own
      * The first point of a code takes 0.9 times the mid-window estimate, which covers the fall to
      * 0.30 V, and every later point the frequency of the point below it, since the frequency rises with vctrl.
      let const.tstop = tstart + (cycles + 1.5)/flower

      * Save the measured nodes and the varactor gate conduction
      save v(ap) v(an) v(vctrl) i(vtune) v(xvco.xcore_a.tail)
      foreach core a b
        foreach slice p1 n1 p3 n3
          save v(xvco.xcore_{$core}.var{$slice}) @n.xvco.xcore_{$core}.xvar_{$slice}.nsg13_lv_pmos[ige]
        end
      end
      foreach bit 0 1 2
        save v(xvco.xswitch.bankp_a$bit) v(xvco.xswitch.bankn_a$bit) v(xvco.xswitch.gate_band$bit)
      end
      foreach branch 0 1 2 3
        save v(xvco.xswitch.dampx$branch) v(xvco.xswitch.dampy$branch)
      end
      save v(xvco.xswitch.gate_damp_odd) v(xvco.xswitch.gate_damp_even)
      tran $&tstep $&tstop 0 $&tstep
      let vd = v(ap)-v(an)
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=$&tstart > /dev/null
      meas tran tb when vd=0 rise=$&count_rise td=$&tstart > /dev/null
      let fr = 0
      if tb > ta
        let fr = cycles/(tb-ta)/1e9
      end
      if fr > 0
        let const.flower = 0.995*fr*1e9
      else
        let const.flower = 0.9*fcode
      end
      let amp = -1
      meas tran amp max vd from=$&tamp to=$&tstop > /dev/null
      let const.amp_min = (amp_min + amp - abs(amp_min - amp))/2
      let const.amp_max = (amp_max + amp + abs(amp_max - amp))/2

      * Read the control and varactor bias offsets left by the start-up
      * The varactors see vctrl less their channel, so the frequency belongs to vt + dvctrl - dchannel.
      * vctrl recovers through R3 in about 8 ns and the channels in about 75 us, both slower than
      * the run, so the figure is moved back to vt along the measured gain below.
      let vcavg = vt
      meas tran vcavg avg v(vctrl) from=$&ta to=$&tb > /dev/null
      let vcmax = vt
      let vcmin = vt
      meas tran vcmax max v(vctrl) from=$&ta to=$&tb > /dev/null
      meas tran vcmin min v(vctrl) from=$&ta to=$&tb > /dev/null
      let shift = 0
      foreach core a b
        foreach slice p1 n1 p3 n3
          let channel = v(xvco.xcore_{$core}.var{$slice})
          let chavg = channel[0]
          meas tran chavg avg channel from=$&ta to=$&tb > /dev/null
          let shift = shift + (chavg - channel[0])/8
        end
      end
      let const.fmeas[const.count] = fr
      let const.veff[const.count] = vcavg - shift
      let const.vset[const.count] = vt
      let const.shift_max = (shift_max + abs(shift) + abs(shift_max - abs(shift)))/2
      let ripple = vcmax - vcmin
      let const.ripple_max = (ripple_max + ripple + abs(ripple_max - ripple))/2

      * Track the largest tank node swing of the settled cycles inside the window
      let absap = abs(v(ap))
      let absan = abs(v(an))
      let peakp = -1
      let peakn = -1
      meas tran peakp max absap from=$&tamp to=$&tstop > /dev/null
      meas tran peakn max absan from=$&tamp to=$&tstop > /dev/null
      let peak = (peakp + peakn + abs(peakp - peakn))/2
      let const.swing[const.count] = peak
      let const.amplitude[const.count] = amp
      if vt < 0.81
        let const.node_peak = (node_peak + peak + abs(node_peak - peak))/2
      end
      let const.count = const.count + 1

      * Track the largest terminal voltage and forward bias of each device class
      let tailnode = v(xvco.xcore_a.tail)
      let x = vecmax(abs(v(ap)-v(an)))
      let const.pair_vterm = (pair_vterm + x + abs(pair_vterm - x))/2
      let x = vecmax(abs(v(ap)-tailnode))
      let const.pair_vterm = (pair_vterm + x + abs(pair_vterm - x))/2
      let x = vecmax(abs(v(an)-tailnode))
      let const.pair_vterm = (pair_vterm + x + abs(pair_vterm - x))/2
      let x = vecmax(v(ap)-tailnode)
      let const.pair_fwd = (pair_fwd + x + abs(pair_fwd - x))/2
      let x = vecmax(v(an)-tailnode)
      let const.pair_fwd = (pair_fwd + x + abs(pair_fwd - x))/2
      foreach slice p1 n1 p3 n3
        let well = v(xvco.xcore_a.var$slice)
        let x = vecmax(abs(well-v(vctrl)))
        let const.varactor_vterm = (varactor_vterm + x + abs(varactor_vterm - x))/2
        let x = vecmax(-well)
        let const.varactor_fwd = (varactor_fwd + x + abs(varactor_fwd - x))/2
      end
      foreach bit 0 1 2
        let np = v(xvco.xswitch.bankp_a$bit)
        let nn = v(xvco.xswitch.bankn_a$bit)
        let gate = v(xvco.xswitch.gate_band$bit)
        let x = vecmax(abs(np-nn))
        let const.bank_vterm = (bank_vterm + x + abs(bank_vterm - x))/2
        let x = vecmax(abs(np-gate))
        let const.bank_vterm = (bank_vterm + x + abs(bank_vterm - x))/2
        let x = vecmax(abs(nn-gate))
        let const.bank_vterm = (bank_vterm + x + abs(bank_vterm - x))/2
        let x = vecmax(abs(np))
        let const.bank_vterm = (bank_vterm + x + abs(bank_vterm - x))/2
        let x = vecmax(abs(nn))
        let const.bank_vterm = (bank_vterm + x + abs(bank_vterm - x))/2
        let x = vecmax(-np)
        let const.bank_fwd = (bank_fwd + x + abs(bank_fwd - x))/2
        let x = vecmax(-nn)
        let const.bank_fwd = (bank_fwd + x + abs(bank_fwd - x))/2
      end
      foreach branch 0 1 2 3
        let nx = v(xvco.xswitch.dampx$branch)
        let ny = v(xvco.xswitch.dampy$branch)
        if $branch < 2
          let gate = v(xvco.xswitch.gate_damp_odd)
        else
          let gate = v(xvco.xswitch.gate_damp_even)
        end
        let x = vecmax(abs(nx-ny))
        let const.damp_vterm = (damp_vterm + x + abs(damp_vterm - x))/2
        let x = vecmax(abs(nx-gate))
        let const.damp_vterm = (damp_vterm + x + abs(damp_vterm - x))/2
        let x = vecmax(abs(ny-gate))
        let const.damp_vterm = (damp_vterm + x + abs(damp_vterm - x))/2
        let x = vecmax(abs(nx))
        let const.damp_vterm = (damp_vterm + x + abs(damp_vterm - x))/2
        let x = vecmax(abs(ny))
        let const.damp_vterm = (damp_vterm + x + abs(damp_vterm - x))/2
        let x = vecmax(-nx)
        let const.damp_fwd = (damp_fwd + x + abs(damp_fwd - x))/2
        let x = vecmax(-ny)
        let const.damp_fwd = (damp_fwd + x + abs(damp_fwd - x))/2
      end

      * Average the control current over the window points
      * The averages come from integrated charge, because meas avg misreads the
      * millampere ripple at twice the tank frequency by several microamperes.
      * Currents are positive when the oscillator pushes current into vctrl.
      if c = best
        if vt < 0.81
          let leakfrom = tstart
          let leakto = tstop
          if tb > ta
            let leakfrom = ta
            let leakto = tb
          end
          let charge = integ(i(vtune))
          let qfrom = 0
          let qto = 0
          meas tran qfrom find charge at=$&leakfrom > /dev/null
          meas tran qto find charge at=$&leakto > /dev/null
          let source = (qto - qfrom)/(leakto - leakfrom)*1e6
          echo "{$prefix}_window_v0{$vlabel}_source_ua = $&source"

          * Report the varactor gate conduction as the leak
          * The source average above carries the charge that the start-up moves onto vctrl and into
          * the filter. Only the gate conduction remains in lock, since vctrl reaches nothing else
          * that conducts.
          let gatesum = 0*time
          foreach core a b
            foreach slice p1 n1 p3 n3
              let gatesum = gatesum + @n.xvco.xcore_{$core}.xvar_{$slice}.nsg13_lv_pmos[ige]
            end
          end
          let gatecharge = integ(gatesum)
          let gfrom = 0
          let gto = 0
          meas tran gfrom find gatecharge at=$&leakfrom > /dev/null
          meas tran gto find gatecharge at=$&leakto > /dev/null
          let leak = (gto - gfrom)/(leakto - leakfrom)*1e6

          * Check at the operating point that the gates carry the whole control current
          let opmiss = abs(i(vtune)[0] - gatesum[0])
          if opmiss < 0.01*abs(i(vtune)[0]) + 1e-12
            echo "{$prefix}_window_v0{$vlabel}_leak_ua = $&leak"
          else
            echo "error: control current at the operating point is not all varactor gate current"
          end
        end
      end
    end

    * Move each point back to its set voltage along the local gain of the measured points
    setplot const
    let last = count - 1
    let fset = vector(12)
    let k = 0
    foreach vlabel $vlist
      let lower = k - 1
      let upper = k + 1
      if k = 0
        let lower = 0
      end
      if k = last
        let upper = last
      end
      let gain = (fmeas[upper] - fmeas[lower])/(veff[upper] - veff[lower])
      let fset[k] = fmeas[k] + gain*(vset[k] - veff[k])
      let moved = abs(fset[k] - fmeas[k])/fset[k]*100
      let correction_max = (correction_max + moved + abs(correction_max - moved))/2
      let k = k + 1
    end

    * Print the points of this code
    let k = 0
    foreach vlabel $vlist
      let fr = fset[k]
      let sw = swing[k]
      let am = amplitude[k]
      if c = best
        if vset[k] < 0.81
          let fwindow[k] = fr
          echo "{$prefix}_window_v0{$vlabel}_freq_ghz = $&fr"
          let dv = abs(veff[k] - vset[k])*1000
          let window_shift_max = (window_shift_max + dv + abs(window_shift_max - dv))/2
        end
      end
      if vset[k] < 0.31
        echo "{$prefix}_c{$code}_v030_freq_ghz = $&fr"
        echo "{$prefix}_c{$code}_v030_amp_v = $&am"
      end
      if vset[k] > 0.54
        if vset[k] < 0.56
          echo "{$prefix}_c{$code}_v055_freq_ghz = $&fr"
        end
      end
      if vset[k] > 0.79
        if vset[k] < 0.81
          echo "{$prefix}_c{$code}_v080_freq_ghz = $&fr"
          echo "{$prefix}_c{$code}_v080_amp_v = $&am"
          let fedge = fr
        end
      end
      if vset[k] > 0.99
        echo "{$prefix}_fmax_ghz = $&fr"
        echo "{$prefix}_fmax_swing_v = $&sw"
        let fmax = fr
      end
      let k = k + 1
    end

    * Check that code 0 reaches the highest frequency
    if scope = 1
      if c = 0
        let ftop = fedge
      else
        if fedge > ftop
          echo "error: code $code runs above code 0 at vctrl 0.80 V"
        end
      end
    end
  end

  * Report the gain over the window
  setplot const
  let kvco = (fwindow[10] - fwindow[0])/0.5*1000
  let local = (fwindow[1,10] - fwindow[0,9])/0.05*1000
  let kmin = vecmin(local)/kvco
  let kmax = vecmax(local)/kvco
  let offset = (fwindow[5] - ftarget/1e9)/(ftarget/1e9)*100
  echo "{$prefix}_kvco_mhz_per_v = $&kvco"
  echo "{$prefix}_kvco_min_ratio = $&kmin"
  echo "{$prefix}_kvco_max_ratio = $&kmax"
  echo "{$prefix}_target_offset_pct = $&offset"
  echo "{$prefix}_window_dvctrl_max_mv = $&window_shift_max"
  echo "{$prefix}_correction_max_pct = $&correction_max"
end

* Report the grid extremes and device limits
setplot const
let max_vterm = pair_vterm
let max_vterm = (max_vterm + varactor_vterm + abs(max_vterm - varactor_vterm))/2
let max_vterm = (max_vterm + bank_vterm + abs(max_vterm - bank_vterm))/2
let max_vterm = (max_vterm + damp_vterm + abs(max_vterm - damp_vterm))/2
let max_fwd = pair_fwd
let max_fwd = (max_fwd + varactor_fwd + abs(max_fwd - varactor_fwd))/2
let max_fwd = (max_fwd + bank_fwd + abs(max_fwd - bank_fwd))/2
let max_fwd = (max_fwd + damp_fwd + abs(max_fwd - damp_fwd))/2
let shift_max_mv = shift_max*1000
let ripple_max_mv = ripple_max*1000
echo "amp_min_v = $&amp_min"
echo "amp_max_v = $&amp_max"
echo "node_peak_v = $&node_peak"
echo "channel_shift_max_mv = $&shift_max_mv"
echo "vctrl_ripple_max_mv = $&ripple_max_mv"
echo "pair_vterm_v = $&pair_vterm"
echo "varactor_vterm_v = $&varactor_vterm"
echo "bank_vterm_v = $&bank_vterm"
echo "damp_vterm_v = $&damp_vterm"
echo "max_vterm_v = $&max_vterm"
echo "pair_fwd_v = $&pair_fwd"
echo "varactor_fwd_v = $&varactor_fwd"
echo "bank_fwd_v = $&bank_fwd"
echo "damp_fwd_v = $&damp_fwd"
echo "max_fwd_v = $&max_fwd"
.endc

.end
