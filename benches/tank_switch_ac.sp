Mode damping against core gain
.include circuits/levels/vco.sp

.param modesel=0 pattern=1

* Supplies, bias and controls at mid window and code 3
vsupply vdd10 0 1.0
vdd12 vdd12 0 {vdd}
vmode mode_even 0 {vdd*modesel}
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vtune vctrl 0 0.55
isink isnk 0 50u
idivbias vdd10 divbias 50u

* Drive each part on its own copy of the tank nodes
* Tank A is driven differentially with 1 V, tank B follows in the odd (pattern -1) or even (pattern 1) way.
vswitch_ap sap 0 dc 0 ac 0.5
vswitch_an san 0 dc 0 ac -0.5
vswitch_bp sbp 0 dc 0 ac {0.5*pattern}
vswitch_bn sbn 0 dc 0 ac {-0.5*pattern}
xswitch vdd10 vdd12 0 vdd12 mode_even band0 band1 band2 sap san sbp sbn spremo_tank_switch

vcore_p cp 0 dc 0 ac 0.5
vcore_n cn 0 dc 0 ac -0.5
xcore vdd10 0 vdd10 0 isnk mode_even vctrl cp cn spremo_vco_core

vcoil_p lp 0 dc 0 ac 0.5
vcoil_n ln 0 dc 0 ac -0.5
xcoil lp ln 0 spremo_coil

vdiv_p dp 0 dc 0 ac 0.5
vdiv_n dn 0 dc 0 ac -0.5
xdivider vdd10 0 divbias dp dn outp outn spremo_cml_div2

.control
setplot const
let gsw = vector(8)
let gcore = vector(8)
let gpassive = vector(8)
let index = 0

* Sweep mode setting and drive pattern, then read the real parts at 5.76 and 7.68 GHz
foreach modesel 0 1
  foreach pattern -1 1
    alterparam modesel=$modesel
    alterparam pattern=$pattern
    reset
    ac lin 3 5.76g 7.68g
    let ysw = -(vswitch_ap#branch - vswitch_an#branch)/2
    let ycore = -(vcore_p#branch - vcore_n#branch)/2
    let ycoil = -(vcoil_p#branch - vcoil_n#branch)/2
    let ydiv = -(vdiv_p#branch - vdiv_n#branch)/2
    let const.gsw[index] = real(ysw[0])*1000
    let const.gsw[index+1] = real(ysw[2])*1000
    let const.gcore[index] = real(ycore[0])*1000
    let const.gcore[index+1] = real(ycore[2])*1000
    let const.gpassive[index] = real(ycoil[0] + ydiv[0])*1000
    let const.gpassive[index+1] = real(ycoil[2] + ydiv[2])*1000
    let const.index = index + 2
  end
end

* Index order: odd setting (odd drive 5.76, 7.68, even drive 5.76, 7.68), then even setting
setplot const
let g_on_odd = gsw[4] - gsw[0]
let g_on_even = gsw[3] - gsw[7]
let gl_odd_run = gpassive[0] + gsw[0]
let gl_even_run = gpassive[7] + gsw[7]
let gm_odd_run = -gcore[0]
let gm_even_run = -gcore[7]
let gl_odd_spurious = gpassive[4] + gsw[0]
let gl_even_spurious = gpassive[3] + gsw[7]
let gm_minus_gl_odd = -gcore[4] - gl_odd_spurious
let gm_minus_gl_even = -gcore[3] - gl_even_spurious
let start_margin_odd = gm_odd_run/gl_odd_run
let start_margin_even = gm_even_run/gl_even_run
let damping_margin_odd = g_on_odd/gm_minus_gl_odd
let damping_margin_even = g_on_even/gm_minus_gl_even
echo "g_on_odd_ms = $&g_on_odd"
echo "g_on_even_ms = $&g_on_even"
echo "gm_minus_gl_odd_ms = $&gm_minus_gl_odd"
echo "gm_minus_gl_even_ms = $&gm_minus_gl_even"
echo "gm_odd_ms = $&gm_odd_run"
echo "gl_odd_ms = $&gl_odd_run"
echo "gm_even_ms = $&gm_even_run"
echo "gl_even_ms = $&gl_even_run"
echo "start_margin_odd = $&start_margin_odd"
echo "start_margin_even = $&start_margin_even"
echo "damping_margin_odd = $&damping_margin_odd"
echo "damping_margin_even = $&damping_margin_even"
.endc

.end
