Oscillator mode start-up from preset states
.include circuits/levels/vco.sp

.param first=0 code=3 tswitch=5n seed=1m
.param preset_odd=7.5m preset_even=4.0m

* Supplies, bias and controls
vsupply vdd10 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}
vtune vctrl 0 0.55
vpark vdd12 spark 0
xbias vdd12 0 en vref spark spark isnk_a isnk_b isrc_a 0 isrc_b 0 spremo_bias

* Mode select from a logic output on vdd12
* The input is inverted, so mode_even starts in the first mode and switches at tswitch.
vmode_in mode_in 0 pulse({vdd*(1-first)} {vdd*first} {tswitch} 50p 50p 1 2)
xmode_p mode_even mode_in vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xmode_n mode_even mode_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
cw_mode mode_even 0 30f

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 isrc_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10 0 isrc_b bp bn divp_b divn_b spremo_cml_div2

* Preset about 0.26 V differential on both tanks in the first mode's pattern
* The preset charge is the mode capacitance with the 0.673 nH coil (1134 fF odd, 638 fF even) times
* about 0.26 V over a 40 ps pulse.
ipreset_a an ap pulse(0 {preset_odd*(1-first)+preset_even*first} 10p 10p 10p 30p 1)
ipreset_b bn bp pulse(0 {preset_odd*(first-1)+preset_even*first} 10p 10p 10p 30p 1)

* Seed the second mode at the start and again at the switch
* A noiseless symmetric oscillator never leaves a pure pattern, so the mode that is not running gets
* the 40 fC kick of the other oscillator benches, standing in for noise.
iseed_a an ap pulse(0 {seed} 10p 10p 10p 30p 1)
iseed_b bn bp pulse(0 {seed*(1-2*first)} 10p 10p 10p 30p 1)
iswitch_a an ap pulse(0 {seed} {tswitch+10p} 10p 10p 30p 1)
iswitch_b bn bp pulse(0 {seed*(1-2*first)} {tswitch+10p} 10p 10p 30p 1)
.option method=trap

.control
setplot const
let worst_rejection = 1000
let worst_amplitude = 10
let tswitch = 5e-9
let window = 1e-9
let tstep = 1/(50*7.68e9)
let tstop = tswitch + 15e-9

foreach first 0 1
  if $first = 0
    set before = odd
    set after = even
  else
    set before = even
    set after = odd
  end
  echo "mode: running $before then $after"
  alterparam first=$first
  alterparam tswitch=$&tswitch
  reset
  save v(ap) v(an) v(bp) v(bn)
  tran $&tstep $&tstop 0 $&tstep

  * Split the tanks into the mode patterns
  let tank_a = v(ap)-v(an)
  let tank_b = v(bp)-v(bn)
  let odd_part = (tank_a-tank_b)/2
  let even_part = (tank_a+tank_b)/2

  * Read both cases at the end of their window
  * The case before the switch starts from the preset, the one after it from full swing in the other mode.
  foreach case 0 1
    if $case = 0
      set label = preset
      set selected = $before
      set unselected = $after
      let tend = tswitch
    else
      set selected = $after
      set unselected = $before
      set label = after_$before
      let tend = tstop
    end
    let inside = (time ge tend-window)*(time le tend)
    let selected_v = vecmax(abs({$selected}_part)*inside)
    let unselected_v = vecmax(abs({$unselected}_part)*inside)

    * Floor the unselected amplitude at 1 uV, since a symmetric tank can leave it at zero
    let floor_v = (unselected_v + 1e-6 + abs(unselected_v - 1e-6))/2
    let rejection = 20*log10(selected_v/floor_v)
    echo "{$selected}_{$label}_amplitude_v = $&selected_v"
    echo "{$selected}_{$label}_unselected_v = $&unselected_v"
    echo "{$selected}_{$label}_rejection_db = $&rejection"
    let const.worst_rejection = (worst_rejection + rejection - abs(worst_rejection - rejection))/2
    let const.worst_amplitude = (worst_amplitude + selected_v - abs(worst_amplitude - selected_v))/2
  end

  * Report the preset that the kick reached
  let early = (time ge 50e-12)*(time le 250e-12)
  let preset_v = vecmax(abs({$before}_part)*early)
  echo "{$before}_preset_start_v = $&preset_v"
end

setplot const
echo "rejection_db = $&worst_rejection"
echo "amplitude_v = $&worst_amplitude"
.endc

.end
