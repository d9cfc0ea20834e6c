Oscillator device noise at points of its cycle and frequency sensitivities
.include circuits/levels/vco.sp

.param mode=0 code=3 vtune=0.55 fnoise=5.76e9 fguess=5.76e9
.param push_step=10m bias_shift=10m
.param hold0_ap=0 hold0_an=0 hold0_bp=0 hold0_bn=0 hold1_ap=0 hold1_an=0 hold1_bp=0 hold1_bn=0
.param hold2_ap=0 hold2_an=0 hold2_bp=0 hold2_bn=0 hold3_ap=0 hold3_an=0 hold3_bp=0 hold3_bn=0
.param hold4_ap=0 hold4_an=0 hold4_bp=0 hold4_bn=0 hold5_ap=0 hold5_an=0 hold5_bp=0 hold5_bn=0
.param hold6_ap=0 hold6_an=0 hold6_bp=0 hold6_bn=0 hold7_ap=0 hold7_an=0 hold7_bp=0 hold7_bn=0

* Supplies, bias and controls
vsupply vdd10 0 dc 1.0 ac 1
vdivider vdd10d 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {vdd*mode}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}
vtune vctrl 0 {vtune}
isink_a isnk_a 0 50u
isink_b isnk_b 0 50u

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10d 0 divbias_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10d 0 divbias_b bp bn divp_b divn_b spremo_cml_div2
idivbias_a vdd10d divbias_a 50u
idivbias_b vdd10d divbias_b 50u

* Tank holds for the noise at a point of the cycle, released for the transients
* The 1 uohm series resistors carry the noise current into the sources. Their own noise
* circulates through themselves and never reaches the sense output.
rhold_ap ap sap 1u
rhold_an an san 1u
rhold_bp bp sbp 1u
rhold_bn bn sbn 1u
vhold_ap sap 0 0
vhold_an san 0 0
vhold_bp sbp 0 0
vhold_bn sbn 0 0

* Sense half the differential current of each tank, the same measure as a differential kick on tank A
* Tank B counts with the sign of the mode pattern, because its own sensitivity is that of tank A times
* the same sign, and a source shared by both tanks then adds as it should.
hsense_ap sense1 0 vhold_ap 0.5
hsense_an sense2 sense1 vhold_an -0.5
hsense_bp sense3 sense2 vhold_bp {0.5*(2*mode-1)}
hsense_bn sense sense3 vhold_bn {-0.5*(2*mode-1)}

* Start both tanks in the selected mode's pattern for the transients
istart_a an ap pulse(0 1m 10p 10p 10p 30p)
istart_b bn bp pulse(0 {1m*(2*mode-1)} 10p 10p 10p 30p)

* Shift the four large varactor bias nodes
ishift_ap 0 xvco.xcore_a.varp3 0
ishift_an 0 xvco.xcore_a.varn3 0
ishift_bp 0 xvco.xcore_b.varp3 0
ishift_bn 0 xvco.xcore_b.varn3 0

.csparam fnoise={fnoise}
.csparam tstep={1/(50*fguess)}
.csparam push_step={push_step}
.csparam bias_shift={bias_shift}
.csparam hold0_ap={hold0_ap}
.csparam hold0_an={hold0_an}
.csparam hold0_bp={hold0_bp}
.csparam hold0_bn={hold0_bn}
.csparam hold1_ap={hold1_ap}
.csparam hold1_an={hold1_an}
.csparam hold1_bp={hold1_bp}
.csparam hold1_bn={hold1_bn}
.csparam hold2_ap={hold2_ap}
.csparam hold2_an={hold2_an}
.csparam hold2_bp={hold2_bp}
.csparam hold2_bn={hold2_bn}
.csparam hold3_ap={hold3_ap}
.csparam hold3_an={hold3_an}
.csparam hold3_bp={hold3_bp}
.csparam hold3_bn={hold3_bn}
.csparam hold4_ap={hold4_ap}
.csparam hold4_an={hold4_an}
.csparam hold4_bp={hold4_bp}
.csparam hold4_bn={hold4_bn}
.csparam hold5_ap={hold5_ap}
.csparam hold5_an={hold5_an}
.csparam hold5_bp={hold5_bp}
.csparam hold5_bn={hold5_bn}
.csparam hold6_ap={hold6_ap}
.csparam hold6_an={hold6_an}
.csparam hold6_bp={hold6_bp}
.csparam hold6_bn={hold6_bn}
.csparam hold7_ap={hold7_ap}
.csparam hold7_an={hold7_an}
.csparam hold7_bp={hold7_bp}
.csparam hold7_bn={hold7_bn}

* KLU gives wrong .noise results, so the sparse solver is used throughout.
.option sparse
.option method=trap

.control
set wr_singlescale
set wr_vecnames

* Noise current into the held tanks at the oscillator frequency, point by point
foreach point 0 1 2 3 4 5 6 7
  setplot const
  foreach node ap an bp bn
    let value = hold{$point}_{$node}
    alter vhold_{$node} dc = $&value
  end
  noise v(sense) vsupply lin 1 $&fnoise $&fnoise
  let density = onoise_spectrum^2
  echo "vco_hold{$point}_noise_a2_per_hz = $&density"
end

* Low-frequency noise on one large varactor bias node, tanks at 0 V
setplot const
foreach node ap an bp bn
  alter vhold_{$node} dc = 0
end
noise v(xvco.xcore_a.varp3) vsupply dec 10 1e4 1e8
setplot previous
let varp3_density = onoise_spectrum^2
wrdata varp3_noise.dat varp3_density

* Transfer from vdd10 to the same node
ac dec 10 1e4 1e8
let varp3_real = real(v(xvco.xcore_a.varp3))
let varp3_imag = imag(v(xvco.xcore_a.varp3))
wrdata varp3_gain.dat varp3_real varp3_imag

* Release the tanks for the transients
setplot const
foreach node ap an bp bn
  alter rhold_{$node} = 1e12
end

* Size the bias-node current for a shift of bias_shift at DC, since the nodes' resistance varies by decades between designs
op
let node_before = v(xvco.xcore_a.varp3)
set before_text = "$&node_before"
alter ishift_ap dc = 1n
op
let node_ohm = (v(xvco.xcore_a.varp3) - $before_text)/1n
let shift_current = bias_shift/node_ohm
set current_text = "$&shift_current"
alter ishift_ap dc = 0
echo "vco_bias_node_ohm = $&node_ohm"

* Run free: as set (case 0), vdd10 raised (case 1), bias nodes raised (case 2)
setplot const
let tstart = 4n
let tstop = 8n
foreach case 0 1 2
  setplot const
  if $case = 1
    let level = 1.0 + push_step
    alter vsupply dc = $&level
  end
  if $case = 2
    alter vsupply dc = 1.0
    foreach node ap an bp bn
      alter ishift_{$node} dc = $current_text
    end
  end
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(ap) - v(an)
  meas tran sens_first_{$case} when vd=0 rise=1 td=$&tstart
  meas tran sens_last_{$case} when vd=0 rise=21 td=$&tstart
  let tfrom = sens_first_{$case}
  let tto = sens_last_{$case}
  meas tran sens_node_{$case} avg v(xvco.xcore_a.varp3) from=$&tfrom to=$&tto
  let freq = 20/(tto - tfrom)
  let node = sens_node_{$case}
  echo "vco_case{$case}_freq_hz = $&freq"
  echo "vco_case{$case}_varp3_v = $&node"
end
echo "vco_push_step_v = $&push_step"
.endc

.end
