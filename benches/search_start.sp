Band search start from a cold enable
.include circuits/levels/vco.sp

* Sequencer times, set by the run from the control logic's cycle counts
.param bias_at=41.7n ldo_at=1.033u vco_at=3.533u cp_at=4.033u hold_at=4.033u edge=10n
.param first_mid=5.283u window_step=2.2917u tstop=12.5u
.param mode=0 band=4
.csparam first_mid={first_mid} window_step={window_step} tstop={tstop}

* Supply and the logic's enables
vdd12 vdd12 0 {vdd}
vbias_en bias_en 0 pwl(0 0 {bias_at} 0 {bias_at+edge} {vdd})
vldo_en ldo_en 0 pwl(0 0 {ldo_at} 0 {ldo_at+edge} {vdd})
vvco_en vco_en 0 pwl(0 0 {vco_at} 0 {vco_at+edge} {vdd})
vcp_en cp_en 0 pwl(0 0 {cp_at} 0 {cp_at+edge} {vdd})
vhold hold 0 pwl(0 0 {hold_at} 0 {hold_at+edge} {vdd})
vmode mode_even 0 {vdd*mode}
vicp icp_even 0 {vdd*mode}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* Bias and regulator
* The divider chain's sources go into resistors, and its 6.7 mA on vdd10 into a resistor, because the
* prescalers with no tank signal would run free and force picosecond steps over the whole run.
xbias vdd12 0 bias_en vref isnk_ldo isnk_cp isnk_vco_a isnk_vco_b isrc_div1 isrc_div2 isrc_divd isrc_c2c spremo_bias
rsource_1 isrc_div1 0 10k
rsource_2 isrc_div2 0 10k
rsource_d isrc_divd 0 10k
rsource_c isrc_c2c 0 25k
xldo vdd12 0 ldo_en vref isnk_ldo vdd10 spremo_ldo
rchain vdd10 0 150

* Pump in hold and the loop filter
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd12 0 cp_en isnk_cp icp_even up upb dn dnb cpout hold spremo_cp
xlf cpout vctrl 0 spremo_lf

* Oscillator, stopped by 50 ohm across each tank
* The cores draw their full current and every bias node charges as in the macro, but no cycle is
* simulated, so the run takes seconds. The tanks sit at 0 V, where the resistors carry nothing.
xvco vdd10 vdd12 0 vco_en hold isnk_vco_a isnk_vco_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
rstop_a ap an 50
rstop_b bp bn 50

.options method=trap

.control
set num_threads=1
set slow_nodes = ( vdd10 vctrl cpout xlf.mid )
foreach core a b
  foreach node varp3 varn3 varp1 varn1 filtp3 filtn3 filtp1 filtn1 tap80 gtail
    set slow_nodes = ( $slow_nodes xvco.xcore_{$core}.{$node} )
  end
end
set slow_nodes = ( $slow_nodes xvco.xswitch.damptap xvco.xswitch.dampbias xvco.xswitch.gaterail )

* The bias and regulator nodes, which give the window runs a start for their operating point
set hint_nodes = ( vref )
foreach node bg bgc na nd ndm oa1 pc pg pgm pgn po pos ps psm sko su1 su2 ta tb va vb vc1 vc2 vc3 vc4 vq2
  set hint_nodes = ( $hint_nodes xbias.{$node} )
end
foreach node fb g2c gate nb om om1c omx tail vcasc vesr
  set hint_nodes = ( $hint_nodes xldo.{$node} )
end
foreach node $slow_nodes $hint_nodes
  save v($node)
end
tran 2n $&tstop 0 10n

* Print every slow and bias node at the middle of each count window
foreach window 0 1 2 3
  let at = first_mid + $window*window_step
  foreach node $slow_nodes
    let value = 0
    meas tran value find v($node) at=$&at > /dev/null
    echo "state $window $node $&value"
  end
  foreach node $hint_nodes
    let value = 0
    meas tran value find v($node) at=$&at > /dev/null
    echo "hint $window $node $&value"
  end
end
.endc

.end
