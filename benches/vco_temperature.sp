Oscillator drift over temperature at a fixed band code
.include circuits/levels/vco.sp

.param mode=0 code=3 vtune=0.55
.param preset_odd=6.3m preset_even=3.4m

* Supplies, bias and regulator
vdd12 vdd12 0 {vdd}
vtune vctrl 0 {vtune}
xbias vdd12 0 vdd12 vref isnk_ldo vdd12 isnk_a isnk_b isrc_a 0 isrc_b 0 spremo_bias
xldo vdd12 0 vdd12 vref isnk_ldo vdd10 spremo_ldo

* Mode and band bits at logic levels
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 vdd12 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 isrc_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10 0 isrc_b bp bn divp_b divn_b spremo_cml_div2

* Preset about 0.3 V on both tanks in the selected mode's pattern
ikick_a an ap pulse(0 {preset_odd*(1-mode)+preset_even*mode} 10p 10p 10p 30p 1)
ikick_b bn bp pulse(0 {preset_odd*(mode-1)+preset_even*mode} 10p 10p 10p 30p 1)
.option method=trap

.control
setplot const
let tstart = 2.5e-9
let cycles = 20
let search_cycles = 10
let count = 1/240
let temps = vector(2)*165 - 40
let grid = vector(5)*0.125 + 0.30
let frequency = -1

foreach mode 0 1
  setplot const
  if $mode = 0
    set prefix = odd
    let ftarget = 5.76e9
  else
    set prefix = even
    let ftarget = 7.68e9
  end
  let tstep = 1/(50*ftarget)
  let tstop = tstart + 1.15*(cycles + 1)/ftarget
  let search_stop = tstart + 1.15*(search_cycles + 1)/ftarget
  let codes = vector(2)
  let offsets = vector(2)
  let calibrated = vector(2)
  let failures = 0
  let low = 10 + vector(2)*0
  let high = -10 + vector(2)*0
  let drift = 0

  * Calibrate at each extreme
  foreach side 0 1
    setplot const
    let celsius = temps[$side]

    * Pick the code from codes 0 and 7, taking 1/f^2 as linear in code
    let ends = vector(2)
    let index = 0
    foreach code 0 7
      setplot const
      alterparam mode=$mode
      alterparam code=$code
      alterparam vtune=0.55
      reset

      * Set the temperature after reset, since reset restores the corner's .temp
      option temp=$&celsius
      save v(ap) v(an)
      tran $&tstep $&search_stop 0 $&tstep
      let vd = v(ap)-v(an)
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=$&tstart > /dev/null
      meas tran tb when vd=0 rise=$&search_cycles td=$&tstart > /dev/null
      if tb > ta
        let const.frequency = (search_cycles-1)/(tb-ta)
      else
        let const.frequency = -1
        let const.failures = failures + 1
        echo "error: no oscillation at code $code, $&celsius C, $prefix mode"
      end
      setplot const
      let ends[index] = frequency
      let index = index + 1
    end
    let base = 1/ends[0]^2
    let slope = (1/ends[1]^2 - base)/7
    let best = floor((1/ftarget^2 - base)/slope + 0.5)
    if best < 0
      let best = 0
    end
    if best > 7
      let best = 7
    end

    * Take the worst residual as half the local step plus one count
    let here = 1/sqrt(base + slope*best)
    let below = 1/sqrt(base + slope*(best - 1))
    let above = 1/sqrt(base + slope*(best + 1))
    let codes[$side] = best
    let offsets[$side] = (below - above)/(4*here) + count

    * Measure the calibrated code at 0.55 V
    alterparam mode=$mode
    alterparam code=$&best
    alterparam vtune=0.55
    reset
    option temp=$&celsius
    save v(ap) v(an)
    tran $&tstep $&tstop 0 $&tstep
    let vd = v(ap)-v(an)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&tstart > /dev/null
    meas tran tb when vd=0 rise=$&cycles td=$&tstart > /dev/null
    if tb > ta
      let const.frequency = (cycles-1)/(tb-ta)
    else
      let const.frequency = -1
      let const.failures = failures + 1
      echo "error: no oscillation at the calibrated code, $&celsius C, $prefix mode"
    end
    setplot const
    let calibrated[$side] = frequency
  end

  * Hold each calibrated code at the other extreme
  foreach side 0 1
    setplot const
    let other = 1 - $side
    let celsius = temps[other]
    let held = codes[$side]
    let curve = vector(5)
    foreach point 0 1 2 3 4
      setplot const
      let vt = grid[$point]
      alterparam mode=$mode
      alterparam code=$&held
      alterparam vtune=$&vt
      reset
      option temp=$&celsius
      save v(ap) v(an)
      tran $&tstep $&tstop 0 $&tstep
      let vd = v(ap)-v(an)
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=$&tstart > /dev/null
      meas tran tb when vd=0 rise=$&cycles td=$&tstart > /dev/null
      if tb > ta
        let const.frequency = (cycles-1)/(tb-ta)
      else
        let const.frequency = -1
        let const.failures = failures + 1
        echo "error: no oscillation at $&vt V, $&celsius C, $prefix mode"
      end
      setplot const
      let curve[$point] = frequency
    end

    * Drift at fixed vctrl, per kelvin of the move
    let moved = (curve[2] - calibrated[$side])/calibrated[$side]/(temps[other] - temps[$side])*1e6
    if abs(moved) > abs(drift)
      let drift = moved
    end

    * Solve for the control voltage of both worst targets
    * Outside the grid the end segment is extended, which reads the excursion short because the gain
    * falls at the window edges, but still outside the window.
    foreach sign -1 1
      setplot const
      let wanted = calibrated[$side]*(1 + $sign*offsets[$side])
      let segment = 0
      foreach point 1 2 3
        if wanted > curve[$point]
          let segment = $point
        end
      end
      let needed = grid[segment] + (wanted - curve[segment])/(curve[segment+1] - curve[segment])*0.125
      if needed < low[$side]
        let low[$side] = needed
      end
      if needed > high[$side]
        let high[$side] = needed
      end
    end
  end

  * Report the mode
  setplot const
  if failures = 0
    let vmin = vecmin(low)
    let vmax = vecmax(high)
    let cold_low = low[0]
    let cold_high = high[0]
    let hot_low = low[1]
    let hot_high = high[1]
    let cold_code = codes[0]
    let hot_code = codes[1]
    echo "{$prefix}_temp_cold_code = $&cold_code"
    echo "{$prefix}_temp_hot_code = $&hot_code"
    echo "{$prefix}_temp_from_cold_vctrl_low_v = $&cold_low"
    echo "{$prefix}_temp_from_cold_vctrl_high_v = $&cold_high"
    echo "{$prefix}_temp_from_hot_vctrl_low_v = $&hot_low"
    echo "{$prefix}_temp_from_hot_vctrl_high_v = $&hot_high"
    echo "{$prefix}_temp_vctrl_min_v = $&vmin"
    echo "{$prefix}_temp_vctrl_max_v = $&vmax"
    echo "{$prefix}_temp_drift_ppm_per_k = $&drift"
  else
    echo "error: $prefix mode has $&failures runs without oscillation, so no figure is printed"
  end
end
.endc

.end
