Oscillator pushing from vdd10 and vdd12
.include circuits/levels/vco.sp

.param mode=0 code=3 regulated=0 v10=1.0 v12={vdd} rforce=1m ac10=0 ac12=0
.param rhold_ap3=1e12 rhold_ap1=1e12 rhold_an3=1e12 rhold_an1=1e12 rhold_bp3=1e12 rhold_bp1=1e12 rhold_bn3=1e12 rhold_bn1=1e12
.param rhold_rail=1e12 rhold_bias=1e12
.param preset_odd=6.3m preset_even=3.4m

* Codes at which to push, or -1 for the code that the bench picks itself
.param odd_code=-1 even_code=-1
.csparam odd_code={odd_code} even_code={even_code}

* Supplies
vdd12 vdd12 0 dc {v12} ac {ac12}
vforce forced 0 dc {v10} ac {ac10}
rforce forced vdd10 {rforce}
vldo_en ldo_en 0 {vdd*regulated}
vtune vctrl 0 0.55

* Bias and regulator on vdd12
* The oscillator and divider currents pass through ammeters so that their supply sensitivity can be read.
xbias vdd12 0 vdd12 vref isnk_ldo vdd12 sink_a sink_b source_a 0 source_b 0 spremo_bias
xldo vdd12 0 ldo_en vref isnk_ldo vdd10 spremo_ldo
vmeter_a isnk_a sink_a 0
vmeter_b isnk_b sink_b 0
vmeter_div source_a isrc_a 0
vmeter_dummy source_b isrc_b 0

* Logic outputs on vdd12 for the mode and band bits
vlogic_mode mode_in 0 {vdd*(1-mode)}
vlogic_band0 band0_in 0 {vdd*(1-(code-2*floor(code/2)))}
vlogic_band1 band1_in 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vlogic_band2 band2_in 0 {vdd*(1-floor(code/4))}
xmode_p mode_even mode_in vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xmode_n mode_even mode_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xband0_p band0 band0_in vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xband0_n band0 band0_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xband1_p band1 band1_in vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xband1_n band1 band1_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xband2_p band2 band2_in vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xband2_n band2 band2_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 vdd12 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 isrc_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10 0 isrc_b bp bn divp_b divn_b spremo_cml_div2

* Holders for the varactor channels and the damping switch drive
* A filtered node whose 1 MHz response, taken relative to vdd10, is below a tenth of its DC response
* is held at its nominal operating point in the fast cases, so that only paths above its filter
* corner act. The response is taken relative to vdd10 because the regulator passes far more vdd12
* ripple at 1 MHz than at DC. Each holder reaches its node through 1 mH, which fixes the DC value
* and leaves the tank swing on the node.
vhold_ap3 hold_ap3 0 0
rhold_ap3 hold_ap3 choke_ap3 {rhold_ap3}
lhold_ap3 choke_ap3 xvco.xcore_a.varp3 1m
vhold_ap1 hold_ap1 0 0
rhold_ap1 hold_ap1 choke_ap1 {rhold_ap1}
lhold_ap1 choke_ap1 xvco.xcore_a.varp1 1m
vhold_an3 hold_an3 0 0
rhold_an3 hold_an3 choke_an3 {rhold_an3}
lhold_an3 choke_an3 xvco.xcore_a.varn3 1m
vhold_an1 hold_an1 0 0
rhold_an1 hold_an1 choke_an1 {rhold_an1}
lhold_an1 choke_an1 xvco.xcore_a.varn1 1m
vhold_bp3 hold_bp3 0 0
rhold_bp3 hold_bp3 choke_bp3 {rhold_bp3}
lhold_bp3 choke_bp3 xvco.xcore_b.varp3 1m
vhold_bp1 hold_bp1 0 0
rhold_bp1 hold_bp1 choke_bp1 {rhold_bp1}
lhold_bp1 choke_bp1 xvco.xcore_b.varp1 1m
vhold_bn3 hold_bn3 0 0
rhold_bn3 hold_bn3 choke_bn3 {rhold_bn3}
lhold_bn3 choke_bn3 xvco.xcore_b.varn3 1m
vhold_bn1 hold_bn1 0 0
rhold_bn1 hold_bn1 choke_bn1 {rhold_bn1}
lhold_bn1 choke_bn1 xvco.xcore_b.varn1 1m
vhold_rail hold_rail 0 0
rhold_rail hold_rail choke_rail {rhold_rail}
lhold_rail choke_rail xvco.xswitch.gaterail 1m
vhold_bias hold_bias 0 0
rhold_bias hold_bias choke_bias {rhold_bias}
lhold_bias choke_bias xvco.xswitch.dampbias 1m

* Preset about 0.3 V on both tanks in the selected mode's pattern
ikick_a an ap pulse(0 {preset_odd*(1-mode)+preset_even*mode} 10p 10p 10p 30p 1)
ikick_b bn bp pulse(0 {preset_odd*(mode-1)+preset_even*mode} 10p 10p 10p 30p 1)
.option method=trap

* Go straight to gmin stepping, since the direct operating-point iteration never converges on the balanced tanks
.option noopiter

.control
setplot const
set held_paths = ( xvco.xcore_a.varp3 xvco.xcore_a.varn3 xvco.xcore_b.varp3 xvco.xcore_b.varn3 xvco.xcore_a.varp1 xvco.xcore_a.varn1 xvco.xcore_b.varp1 xvco.xcore_b.varn1 xvco.xswitch.gaterail xvco.xswitch.dampbias )
let tstart = 2.5e-9
let cycles = 30
let search_cycles = 10
let v10_step = 0.005
let v12_step = 0.02
let v12 = 0
let frequency = 0*vector(8) - 1
let nominal = vector(20)
let held = vector(20)
let held_count = vector(2)
let ratio = 0
let nominal_ghz = 0
let push = 0
foreach side low high
  foreach name vdd10 vref sink_a sink_b div dummy
    let {$side}_{$name} = 0
  end
end

* Read the nominal supply from the corner
op
let const.v12 = v(vdd12)

foreach mode 0 1
  setplot const
  if $mode = 0
    set prefix = odd
    let ftarget = 5.76e9
  else
    set prefix = even
    let ftarget = 7.68e9
  end
  let frequency = 0*vector(8) - 1
  let tstep = 1/(50*ftarget)
  let search_stop = tstart + 1.15*(search_cycles + 1)/ftarget
  echo "push: $prefix mode"

  * Find the target code at 0.55 V from codes 0 and 7
  let fends = 0*vector(2) - 1
  let index = 0
  foreach code 0 7
    alterparam mode=$mode
    alterparam code=$code
    alterparam regulated=0
    alterparam rforce=1m
    alterparam v10=1.0
    alterparam v12=$&v12
    alterparam ac10=0
    alterparam ac12=0
    foreach node ap3 an3 bp3 bn3 ap1 an1 bp1 bn1 rail bias
      alterparam rhold_{$node}=1e12
    end
    reset
    save v(ap) v(an)
    tran $&tstep $&search_stop 0 $&tstep
    let vd = v(ap)-v(an)
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&tstart > /dev/null
    meas tran tb when vd=0 rise=$&search_cycles td=$&tstart > /dev/null
    if tb > ta
      let const.fends[index] = (search_cycles-1)/(tb-ta)
    else
      echo "error: no oscillation at code $code in $prefix mode"
    end
    let const.index = index + 1
  end
  setplot const
  let base = 1/(fends[0]^2)
  let slope = (1/(fends[1]^2) - base)/7
  let best = floor((1/ftarget^2 - base)/slope + 0.5)
  if best < 0
    let best = 0
  end
  if best > 7
    let best = 7
  end
  if $mode = 0
    if odd_code >= 0
      let best = odd_code
    end
  else
    if even_code >= 0
      let best = even_code
    end
  end
  if vecmin(fends) > 0
    echo "{$prefix}_push_code = $&best"
  else
    echo "error: the code search failed in $prefix mode, so the runs below are not at the lock point"
  end

  * Stop each supply case 1.5 periods after its counted cycles at 0.97 times the code's estimate
  * The estimate follows the same 1/f^2 line, within a few tenths of a percent, and the supply steps move
  * the frequency by less than that.
  let fcode = 1/sqrt(base + slope*best)
  let tstop = tstart + (cycles + 1.5)/(0.97*fcode)

  * Find the quiet filtered nodes for each supply
  * Index 10*supply + node runs over vdd10 and vdd12, then the main and the low slices of ap, an, bp, bn,
  * the damping gate rail and the damping switch bias.
  foreach supply 0 1
    setplot const
    alterparam mode=$mode
    alterparam code=$&best
    if $supply = 0
      alterparam regulated=0
      alterparam rforce=1m
      alterparam ac10=1
      alterparam ac12=0
    else
      alterparam regulated=1
      alterparam rforce=1e12
      alterparam ac10=0
      alterparam ac12=1
    end
    alterparam v10=1.0
    alterparam v12=$&v12
    foreach node ap3 an3 bp3 bn3 ap1 an1 bp1 bn1 rail bias
      alterparam rhold_{$node}=1e12
    end
    reset
    op
    let const.index = 10*$supply
    foreach path $held_paths
      let const.nominal[const.index] = v($path)
      let const.index = const.index + 1
    end
    ac dec 1 1 1e6
    let const.index = 10*$supply
    let const.held_count[$supply] = 0
    foreach path $held_paths
      let response = mag(v($path))
      let rail_response = mag(v(vdd10))
      let const.ratio = (response[6]/rail_response[6])/(response[0]/rail_response[0] + 1e-30)
      let const.held[const.index] = 0

      * Skip a node that the supply does not reach, such as one this core does not have
      if response[0] > 1e-4
        if ratio < 0.1
          let const.held[const.index] = 1
          let const.held_count[$supply] = held_count[$supply] + 1
        end
      end
      let const.index = const.index + 1
    end
  end

  * Step each supply down and up from its own operating point
  * Cases 0 and 1 force vdd10 through 1 mohm with the regulator off, cases 2 and 3 step vdd12 into
  * the bias and the regulator, and cases 4 to 7 repeat them with the quiet nodes held.
  * Cases 2 and 3 run only to their operating point while cases 6 and 7 run, because their own
  * frequencies give nothing but the DC pushing from vdd12, which no figure uses.
  setplot const
  let plain_vdd12 = 0
  foreach case 0 1 2 3 4 5 6 7
    setplot const
    let number = $case
    let base_case = number - 4*floor(number/4)
    let supply = floor(base_case/2)
    let fast = floor(number/4)
    let step_sign = 2*(base_case - 2*supply) - 1
    let index = 10*supply
    let count = held_count[supply]
    let any_held = (count + 1 - abs(count - 1))/2
    let point_only = (1 - fast)*supply*any_held
    if fast*(1 - any_held) = 0
      alterparam mode=$mode
      alterparam code=$&best
      alterparam ac10=0
      alterparam ac12=0
      if supply = 0
        let v10 = 1.0 + step_sign*v10_step
        alterparam regulated=0
        alterparam rforce=1m
        alterparam v10=$&v10
        alterparam v12=$&v12
      else
        let v12_case = v12 + step_sign*v12_step
        alterparam regulated=1
        alterparam rforce=1e12
        alterparam v10=1.0
        alterparam v12=$&v12_case
      end
      foreach node ap3 an3 bp3 bn3 ap1 an1 bp1 bn1 rail bias
        if fast*held[index] = 1
          alterparam rhold_{$node}=1m
        else
          alterparam rhold_{$node}=1e12
        end
        let index = index + 1
      end
      reset

      * Set the holders after reset, which restores their netlist values
      let index = 10*supply
      foreach node ap3 an3 bp3 bn3 ap1 an1 bp1 bn1 rail bias
        let hold_v = nominal[index]
        alter vhold_{$node} dc=$&hold_v
        let index = index + 1
      end
      save v(ap) v(an) v(vdd10) v(vref) i(vmeter_a) i(vmeter_b) i(vmeter_div) i(vmeter_dummy)

      * Keep the operating point of the vdd12 cases
      if number = 2
        op
        let const.low_vdd10 = v(vdd10)
        let const.low_vref = v(vref)
        let const.low_sink_a = i(vmeter_a)
        let const.low_sink_b = i(vmeter_b)
        let const.low_div = i(vmeter_div)
        let const.low_dummy = i(vmeter_dummy)
      end
      if number = 3
        op
        let const.high_vdd10 = v(vdd10)
        let const.high_vref = v(vref)
        let const.high_sink_a = i(vmeter_a)
        let const.high_sink_b = i(vmeter_b)
        let const.high_div = i(vmeter_div)
        let const.high_dummy = i(vmeter_dummy)
      end
      if point_only = 0
        tran $&tstep $&tstop 0 $&tstep
        let vd = v(ap)-v(an)
        let ta = -1
        let tb = -1
        meas tran ta when vd=0 rise=1 td=$&tstart > /dev/null
        meas tran tb when vd=0 rise=$&cycles td=$&tstart > /dev/null
        if tb > ta
          let const.frequency[number] = (cycles-1)/(tb-ta)
        else
          echo "error: no oscillation in supply case $case, $prefix mode"
        end
        if number = 2
          let const.plain_vdd12 = 1
        end
      end
    else
      let const.frequency[number] = frequency[base_case]
    end
  end

  * Report the pushing figures
  setplot const
  if (frequency[0] + frequency[1] - abs(frequency[0] - frequency[1]))/2 > 0
    let nominal_ghz = (frequency[0] + frequency[1])/2e9
    echo "{$prefix}_push_freq_ghz = $&nominal_ghz"
  end
  let names = 0
  foreach figure vdd10 vdd12 vdd10_fast vdd12_fast
    let first = 2*names
    let supply = names - 2*floor(names/2)
    let span = 2*v10_step*(1 - supply) + 2*v12_step*supply
    let lower = (frequency[first] + frequency[first+1] - abs(frequency[first] - frequency[first+1]))/2
    let skipped = (1 - plain_vdd12)*(1 - abs(names - 1))
    if lower > 0
      let push = (frequency[first+1] - frequency[first])/span/1e6
      echo "{$prefix}_push_{$figure}_mhz_per_v = $&push"
    else
      if skipped = 0
        echo "error: {$prefix}_push_{$figure} has a case without oscillation, so it is not printed"
      end
    end
    let names = names + 1
  end
  foreach supply 0 1
    if $supply = 0
      set rail = vdd10
    else
      set rail = vdd12
    end
    let count = held_count[$supply]
    echo "{$prefix}_held_{$rail}_nodes = $&count"
    if count = 0
      echo "note: no filtered node sits behind a pole far below 1 MHz from $rail, so nothing is held and the fast figure repeats the DC one"
    end
  end

  * Report the bias outputs that the oscillator uses
  let span = 2*v12_step
  let vdd10_per_v = (high_vdd10 - low_vdd10)/span*1000
  let vref_per_v = (high_vref - low_vref)/span*1000
  let sink_a_per_v = (high_sink_a - low_sink_a)/span*1e6
  let sink_b_per_v = (high_sink_b - low_sink_b)/span*1e6
  let div_per_v = (high_div - low_div)/span*1e6
  let dummy_per_v = (high_dummy - low_dummy)/span*1e6
  let sink_pct = (high_sink_a - low_sink_a)/span/(high_sink_a + low_sink_a)*200
  echo "{$prefix}_vdd10_mv_per_v = $&vdd10_per_v"
  echo "{$prefix}_vref_mv_per_v = $&vref_per_v"
  echo "{$prefix}_sink_a_ua_per_v = $&sink_a_per_v"
  echo "{$prefix}_sink_b_ua_per_v = $&sink_b_per_v"
  echo "{$prefix}_sink_a_pct_per_v = $&sink_pct"
  echo "{$prefix}_div_source_ua_per_v = $&div_per_v"
  echo "{$prefix}_dummy_source_ua_per_v = $&dummy_per_v"
end
.endc

.end
