Unselected mode damping over the bank codes
.include circuits/spremo_vco_core.sp
.include circuits/spremo_bias.sp
.include circuits/spremo_cml_div2.sp

.param modesel=0 code=0

* Supplies, bias and controls
vsupply vdd10 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vpark vdd12 spark 0
vmode mode_even 0 {vdd*modesel}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}
vtune vctrl 0 0.55

* Feed the core and the divider from the bias cell
* Unused sinks are parked on vdd12 and unused sources on ground. The zero-volt source senses the core's reference.
xbias vdd12 0 en vref spark spark isnk_bias spark isrc_div1 0 0 0 spremo_bias
vsense isnk_vco isnk_bias 0

* Drive each part on its own copy of tank A
* Tank B is driven in the unselected mode's pattern, so it follows A while odd mode is selected and
* opposes A while even mode is selected.
vswitch_ap sap 0 dc 0 ac 0.5
vswitch_an san 0 dc 0 ac -0.5
vswitch_bp sbp 0 dc 0 ac {0.5-modesel}
vswitch_bn sbn 0 dc 0 ac {modesel-0.5}
xswitch vdd10 vdd12 0 en mode_even band0 band1 band2 sap san sbp sbn spremo_tank_switch

vcore_p cp 0 dc 0 ac 0.5
vcore_n cn 0 dc 0 ac -0.5
xcore vdd10 0 en 0 isnk_vco mode_even vctrl cp cn spremo_vco_core

vcoil_p lp 0 dc 0 ac 0.5
vcoil_n ln 0 dc 0 ac -0.5
xcoil lp ln 0 spremo_coil

vdiv_p dp 0 dc 0 ac 0.5
vdiv_n dn 0 dc 0 ac -0.5
xdivider vdd10 0 isrc_div1 dp dn divp divn spremo_cml_div2 first=1

.control
* Collect the worst point of each selected mode
save vsense#branch vswitch_ap#branch vswitch_an#branch vcore_p#branch vcore_n#branch vcoil_p#branch vcoil_n#branch vdiv_p#branch vdiv_n#branch
setplot const
let failed = 0
let counted = 0
let worst = vector(2)
let worst_code = vector(2)
let worst_fu = vector(2)
let worst_gon = vector(2)
let worst_net = vector(2)
let worst = worst + 1e9
let worst_code = worst_code - 1

foreach modesel 0 1
  alterparam modesel=$modesel
  alterparam code=0
  reset

  * Report the core's reference and tail currents in the selected mode
  op
  let reference = i(vsense)*1e6
  let tail = (i(vcore_p) + i(vcore_n))*1000
  if $modesel = 0
    echo "reference_odd_ua = $&reference"
    echo "tail_odd_ma = $&tail"
  else
    echo "reference_even_ua = $&reference"
    echo "tail_even_ma = $&tail"
  end
  destroy

  * Sweep every bank code
  * The unselected resonance lies between 4.4 and 8.4 GHz at tt, slow and fast, inside the 3 to 11 GHz sweep,
  * since a switch that is on pulls its mode down through the branch capacitors.
  * The branches below are nested rather than left with continue, because ngspice 45 leaves the whole
  * foreach on a continue inside an if.
  foreach code 0 1 2 3 4 5 6 7
    alterparam code=$code
    reset
    ac lin 161 3g 11g

    * Split the differential admittance by part
    let ysw = -(vswitch_ap#branch - vswitch_an#branch)/2
    let ycore = -(vcore_p#branch - vcore_n#branch)/2
    let ycoil = -(vcoil_p#branch - vcoil_n#branch)/2
    let ydiv = -(vdiv_p#branch - vdiv_n#branch)/2
    let susceptance = imag(ysw + ycore + ycoil + ydiv)
    let hz = real(frequency)
    let points = length(hz)

    * Find the first rising zero of the tank susceptance
    let k = 0
    let found = -1
    while k < points - 1
      if susceptance[k] < 0
        if susceptance[k+1] >= 0
          let found = k
          break
        end
      end
      let k = k + 1
    end
    if found < 0
      echo "error: mode_even $modesel code $code: no resonance of tank A between 3 and 11 GHz"
      let const.failed = const.failed + 1
    else

      * Interpolate the real parts at the crossing
      * GL is the coil alone. The divider's conductance is left out of it, which can only lower the ratio.
      let t = -susceptance[found]/(susceptance[found+1] - susceptance[found])
      let fu = hz[found] + t*(hz[found+1] - hz[found])
      let gon = real(ysw[found]) + t*(real(ysw[found+1]) - real(ysw[found]))
      let gm = -(real(ycore[found]) + t*(real(ycore[found+1]) - real(ycore[found])))
      let gl = real(ycoil[found]) + t*(real(ycoil[found+1]) - real(ycoil[found]))
      let net = gm - gl
      let fu_ghz = fu/1e9
      let gon_ms = gon*1000
      let gm_ms = gm*1000
      let gl_ms = gl*1000
      let net_ms = net*1000
      echo "point: mode_even $modesel code $code f_u $&fu_ghz GHz G_on $&gon_ms mS Gm $&gm_ms mS GL $&gl_ms mS Gm - GL $&net_ms mS"

      * Leave out points where the unselected mode cannot start
      if net <= 0
        echo "point: mode_even $modesel code $code has Gm - GL <= 0, the unselected mode cannot start"
      else
        let ratio = gon/net
        let const.counted = const.counted + 1
        if ratio < const.worst[$modesel]
          let const.worst[$modesel] = ratio
          let const.worst_code[$modesel] = $code
          let const.worst_fu[$modesel] = fu_ghz
          let const.worst_gon[$modesel] = gon_ms
          let const.worst_net[$modesel] = net_ms
        end
      end
    end
    destroy
  end
end

* Report the worst point of each selected mode
setplot const
if failed > 0
  echo "error: $&failed sweeps found no resonance, no damping ratio printed"
  quit 1
end
if counted = 0
  echo "error: Gm - GL <= 0 at every point, no damping ratio printed"
  quit 1
end
foreach modesel 0 1
  if $modesel = 0
    set label = odd
  else
    set label = even
  end
  if worst_code[$modesel] < 0
    echo "note: with the $label mode selected the unselected mode cannot start at any code"
  else
    let ratio = worst[$modesel]
    let code = worst_code[$modesel]
    let fu = worst_fu[$modesel]
    let gon = worst_gon[$modesel]
    let net = worst_net[$modesel]
    echo "damping_ratio_$label = $&ratio"
    echo "code_$label = $&code"
    echo "f_u_ghz_$label = $&fu"
    echo "g_on_ms_$label = $&gon"
    echo "gm_minus_gl_ms_$label = $&net"
  end
end
let overall = vecmin(worst)
echo "damping_ratio = $&overall"
.endc

.end
