Switch into even mode at the top bank code
.include circuits/levels/vco.sp
.include benches/mode_oscillator.inc

.control
let tswitch = 5e-9
let window = 1e-9
let tstep = 1/(50*7.68e9)
let tstop = tswitch + 15e-9

* Run odd mode at code 7, then switch to even mode
echo "mode: running odd then even at code 7"
alterparam first=0
alterparam code=7
alterparam tswitch=$&tswitch
reset
save v(ap) v(an) v(bp) v(bn)
tran $&tstep $&tstop 0 $&tstep

* Split the tanks into the mode patterns
let tank_a = v(ap)-v(an)
let tank_b = v(bp)-v(bn)
let odd_part = (tank_a-tank_b)/2
let even_part = (tank_a+tank_b)/2

* Read the even mode at the end of the run
let inside = (time ge tstop-window)*(time le tstop)
let selected_v = vecmax(abs(even_part)*inside)
let unselected_v = vecmax(abs(odd_part)*inside)
let floor_v = (unselected_v + 1e-6 + abs(unselected_v - 1e-6))/2
let rejection = 20*log10(selected_v/floor_v)

* Time its first peak above 90% of the final amplitude
let reached = (abs(even_part) ge 0.9*selected_v)*(time ge tswitch)
let settle_ns = (vecmin(time + 1 - reached) - tswitch)*1e9
echo "even_code7_amplitude_v = $&selected_v"
echo "even_code7_unselected_v = $&unselected_v"
echo "even_code7_rejection_db = $&rejection"
echo "even_code7_switch_ns = $&settle_ns"
.endc

.end
