Oscillator mode start-up from preset states
.include circuits/levels/vco.sp
.include benches/mode_oscillator.inc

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
      let tstart = 0
      let tend = tswitch
    else
      set selected = $after
      set unselected = $before
      set label = after_$before
      let tstart = tswitch
      let tend = tstop
    end
    let inside = (time ge tend-window)*(time le tend)
    let selected_v = vecmax(abs({$selected}_part)*inside)
    let unselected_v = vecmax(abs({$unselected}_part)*inside)

    * Time the selected mode's first peak above 90% of its final amplitude
    * Samples outside the case or below the level are pushed 1 s later, so the earliest time is the crossing.
    let reached = (abs({$selected}_part) ge 0.9*selected_v)*(time ge tstart)*(time le tend)
    let settle_ns = (vecmin(time + 1 - reached) - tstart)*1e9
    if settle_ns > 1e6
      echo "error: the $selected mode never reached 90% of its final amplitude in case $label"
    else
      echo "{$selected}_{$label}_switch_ns = $&settle_ns"
    end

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
