Spremo ten-cycle run
* The whole PLL on transistors in one start: the reference meets the first feedback edges while the oscillator
* settles, then runs at the oscillator's own frequency and steps ahead.

.include circuits/levels/vco.sp
.include circuits/levels/pll.sp

.param mode_even=0 icp_even=0 div_sel_8=0 band=3 ratio=24
.param v_start=0.55 tstop=80n tstep=3.4p kick=1m
.param met_edges=3 trim_edge=2 lead_cycles=3 ten_cycles=10 ref_step=0 window_cycles=12 ref_edge=20p
.param trim_c2=2.5p trim_c3=5p pump_down=200u trim_limit=1n
.csparam ratio={ratio} met_edges={met_edges} lead_cycles={lead_cycles} ten_cycles={ten_cycles}
.csparam ref_step={ref_step} window_cycles={window_cycles} ref_edge={ref_edge} ref_high={vdd}
.csparam trim_edge={trim_edge} trim_c2={trim_c2} trim_c3={trim_c3} pump_down={pump_down} trim_limit={trim_limit}

* supplies and settings
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {mode_even*vdd}
vicp icp_even 0 {icp_even*vdd}
vdiv div_sel_8 0 {div_sel_8*vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vcpen cp_en 0 {vdd}

* reference through its driver's impedance
* The three sources stay low until the control script places their edges: one on each feedback edge it meets,
* then lead_cycles edges at the oscillator's own period, then the train that jumps ahead by ref_step.
vref_meet refsource refsum pulse(0 {vdd} 1 40p 40p 1n 2 1)
vref_lead refsum refjump pulse(0 {vdd} 1 40p 40p 1n 2 1)
vref_step refjump 0 pulse(0 {vdd} 1 40p 40p 1n 2 1)
rref refsource ref 200

* the PLL and the loads on its clock outputs
xpll vdd12 0 ref en en en cp_en mode_even band0 band1 band2 icp_even div_sel_8 en en clk_a clk_b fb_cal 0 spremo_pll
cload_a clk_a 0 100f
cload_b clk_b 0 100f

* Kick both tanks in the selected mode's pattern, since a noiseless oscillator never starts by itself.
ikick_a xpll.an xpll.ap pulse(0 {kick} 10p 10p 10p 30p)
ikick_b xpll.bn xpll.bp pulse(0 {kick*(2*mode_even-1)} 10p 10p 10p 30p)

* Start the phase detector idle, since its operating point can hold either output on.
.ic v(xpll.cpout)={v_start} v(xpll.vctrl)={v_start} v(xpll.xlf.mid)={v_start}
+ v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={vdd} v(xpll.dnb)={vdd}
.options method=trap
.tran {tstep} {tstop}

.control
save v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.cpout) v(xpll.xlf.mid) v(xpll.ap) v(xpll.an) i(vdd12)

* Meet each of the first feedback edges with a reference edge as soon as the edge crosses mid-swing. A stop on
* the initial point would make resume solve the operating point again, so the first stop waits for 10 ps. A
* failed operating point ends the script, since each resume would try it again. The stop after a rising edge
* waits for the falling one first, since a condition that still holds stops a resumed run at once.
* At trim_edge the reference comes late by the time the pump needs to take off C2 and C3 the charge that the
* growing swing pushed onto them through the varactors, so that the filter is at rest before the oscillator
* is timed. The charge is read over whole oscillator cycles before that edge.
let met = 0
stop when v(xpll.fb) < 0.5 when time > 10p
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
  stop when v(xpll.fb) > 0.5
  resume
  let edge_time = time[length(time)-1]
  let met = met + 1
  let ref_time = edge_time
  if met eq trim_edge
    let oscillator = v(xpll.ap) - v(xpll.an)
    let trim_start = edge_time - (window_cycles + 1.5) / (ratio * 240e6)
    meas tran trim_first when oscillator=0 rise=1 td=$&trim_start
    meas tran trim_last when oscillator=0 rise=$&window_rises td=$&trim_start
    meas tran trim_vctrl avg v(xpll.vctrl) from=$&trim_first to=$&trim_last
    meas tran trim_cpout avg v(xpll.cpout) from=$&trim_first to=$&trim_last
    meas tran trim_mid avg v(xpll.xlf.mid) from=$&trim_first to=$&trim_last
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
    stop when v(xpll.fb) < 0.5
    resume
  end
end
print trim_delay

* Time the oscillator over its last whole cycles before the last met edge.
let oscillator = v(xpll.ap) - v(xpll.an)
let window_start = edge_time - (window_cycles + 1.5) / (ratio * 240e6)
meas tran window_first when oscillator=0 rise=1 td=$&window_start
meas tran window_last when oscillator=0 rise=$&window_rises td=$&window_start
meas tran last_met when v(xpll.fb)=0.5 rise=1 td=$&window_start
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
wrdata run.dat v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.cpout) v(xpll.xlf.mid) v(xpll.ap) v(xpll.an) i(vdd12)
.endc

.end
