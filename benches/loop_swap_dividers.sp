Spremo loop with transistor dividers
* The behavioural oscillator drives the transistor divider chain inside the transistor loop.

.param mode_even=0 icp_even=0 div_sel_8=0 ratio=24
.param f0=5.76e9 v0=0.55 k1=518e6 k2=0 k3=0 amp=0.8 leak=0 cin=0
.param v_start=0.55 vdd10_load=100 tstop=80n tstep=3.4p
.param met_edges=3 trim_edge=2 lead_cycles=3 ten_cycles=10 ref_step=0 window_cycles=12 ref_edge=20p
.param trim_c2=2.5p trim_c3=5p pump_down=200u trim_limit=1n
.csparam ratio={ratio} met_edges={met_edges} lead_cycles={lead_cycles} ten_cycles={ten_cycles}
.csparam ref_step={ref_step} window_cycles={window_cycles} ref_edge={ref_edge} ref_high={vdd}
.csparam trim_edge={trim_edge} trim_c2={trim_c2} trim_c3={trim_c3} pump_down={pump_down} trim_limit={trim_limit}

* supplies and settings
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vicp icp_even 0 {icp_even*vdd}
vdiv div_sel_8 0 {div_sel_8*vdd}
vcpen cp_en 0 {vdd}

* reference through its driver's impedance
* The three sources stay low until the control script places their edges: one on each feedback edge it meets,
* then lead_cycles edges at the oscillator's own period, then the train that jumps ahead by ref_step.
vref_meet refsource refsum pulse(0 {vdd} 1 40p 40p 1n 2 1)
vref_lead refsum refjump pulse(0 {vdd} 1 40p 40p 1n 2 1)
vref_step refjump 0 pulse(0 {vdd} 1 40p 40p 1n 2 1)
rref refsource ref 200

* bias and regulator
xbias vdd12 0 en vref isnk_ldo isnk_cp isnk_vco_a isnk_vco_b isrc_div1 isrc_div2 isrc_divd isrc_c2c spremo_bias
xldo vdd12 0 en vref isnk_ldo vdd10 spremo_ldo

* the oscillator currents that the behavioural model leaves out
rload vdd10 0 {vdd10_load}
rsink_a vdd10 isnk_vco_a 8k
rsink_b vdd10 isnk_vco_b 8k
rsource_d isrc_divd 0 10k

* phase detector, pump and filter
xpfd vdd12 vdd10 0 ref fb up upb dn dnb spremo_pfd
xcp vdd12 0 cp_en isnk_cp icp_even up upb dn dnb cpout 0 spremo_cp
xlf cpout vctrl 0 spremo_lf

* behavioural oscillator
nvco vctrl oscp oscn vcofit
.model vcofit spremo_vco_va v0={v0} f0={f0} k1={k1} k2={k2} k3={k3} amp={amp} leak={leak} cin={cin}

* transistor dividers, converter and output buffers
xdiv1 vdd10 0 isrc_div1 oscp oscn d1p d1n spremo_cml_div2
xdiv2 vdd10 0 isrc_div2 d1p d1n d2p d2n spremo_cml_div2
xc2c vdd10 0 isrc_c2c d2p d2n clk4 spremo_cml2cmos
xdiv68 vdd10 0 clk4 div_sel_8 fb spremo_tspc_div68
xdivcal vdd10 0 fb fb_cal spremo_tspc_div2
xouta vdd10 0 en clk4 clk_a spremo_outbuf
xoutb vdd10 0 en clk4 clk_b spremo_outbuf
cload_a clk_a 0 100f
cload_b clk_b 0 100f
cw_fb fb 0 5f
cw_clk4 clk4 0 10f

* wire estimates as in the PLL top
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_cpout cpout 0 10f
cw_vctrl vctrl 0 50f
cw_d1p d1p 0 5f
cw_d1n d1n 0 5f
cw_d2p d2p 0 8f
cw_d2n d2n 0 8f

* Start the phase detector idle, since its operating point can hold either output on.
.ic v(cpout)={v_start} v(vctrl)={v_start} v(xlf.mid)={v_start}
+ v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap
.tran {tstep} {tstop}

.control
save v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(oscp) v(oscn) i(vdd12)

* Meet each of the first feedback edges with a reference edge as soon as the edge crosses mid-swing. A stop on
* the initial point would make resume solve the operating point again, so the first stop waits for 10 ps. A
* failed operating point ends the script, since each resume would try it again. The stop after a rising edge
* waits for the falling one first, since a condition that still holds stops a resumed run at once.
* At trim_edge the reference comes late by the time the pump needs to take off C2 and C3 the charge that the
* growing swing pushed onto them through the varactors, so that the filter is at rest before the oscillator
* is timed. The charge is read over whole oscillator cycles before that edge.
let met = 0
stop when v(fb) < 0.5 when time > 10p
run
if length(time) > 1
else
  echo no transient to resume
  quit
end
let window_rises = window_cycles + 1
let trim_delay = 0
while met < met_edges
  delete all
  stop when v(fb) > 0.5
  resume
  let edge_time = time[length(time)-1]
  let met = met + 1
  let ref_time = edge_time
  if met eq trim_edge
    let oscillator = v(oscp) - v(oscn)
    let trim_start = edge_time - (window_cycles + 1.5) / (ratio * 240e6)
    meas tran trim_first when oscillator=0 rise=1 td=$&trim_start
    meas tran trim_last when oscillator=0 rise=$&window_rises td=$&trim_start
    meas tran trim_vctrl avg v(vctrl) from=$&trim_first to=$&trim_last
    meas tran trim_cpout avg v(cpout) from=$&trim_first to=$&trim_last
    meas tran trim_mid avg v(xlf.mid) from=$&trim_first to=$&trim_last
    let trim_delay = (trim_c2 * (trim_cpout - trim_mid) + trim_c3 * (trim_vctrl - trim_mid)) / pump_down
    if trim_delay < 0
      let trim_delay = 0
    end
    if trim_delay > trim_limit
      let trim_delay = trim_limit
    end
    let ref_time = edge_time + trim_delay
  end
  alter vref_meet pulse = [ 0 $&ref_high $&ref_time 40p 40p 1n 2 1 ]
  if met < met_edges
    delete all
    stop when v(fb) < 0.5
    resume
  end
end
print trim_delay

* Time the oscillator over its last whole cycles before the last met edge.
let oscillator = v(oscp) - v(oscn)
let window_start = edge_time - (window_cycles + 1.5) / (ratio * 240e6)
meas tran window_first when oscillator=0 rise=1 td=$&window_start
meas tran window_last when oscillator=0 rise=$&window_rises td=$&window_start
meas tran last_met when v(fb)=0.5 rise=1 td=$&window_start
let own_period = ratio * (window_last - window_first) / window_cycles

* Run the lead edges at that period from the next feedback edge, then step the reference ahead.
let lead_delay = last_met + own_period - ref_edge
let step_delay = lead_delay + lead_cycles * own_period - ref_step
let half_high = own_period / 2 - 40p
alter vref_lead pulse = [ 0 $&ref_high $&lead_delay 40p 40p $&half_high $&own_period $&lead_cycles ]
alter vref_step pulse = [ 0 $&ref_high $&step_delay 40p 40p $&half_high $&own_period 1000 ]
let end_time = step_delay + (ten_cycles + 0.5) * own_period
print own_period lead_delay step_delay end_time
delete all
stop when time > $&end_time
resume

set wr_singlescale
set wr_vecnames
wrdata run.dat v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(oscp) v(oscn) i(vdd12)
.endc

.end
