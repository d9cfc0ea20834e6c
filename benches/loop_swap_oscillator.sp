Spremo loop with the transistor oscillator
* The transistor oscillator drives the behavioural dividers inside the transistor loop.

.include circuits/levels/vco.sp
.include behavioural/dividers.sp

.param mode_even=0 icp_even=0 band=3 ratio=24 div_delay=600p
.param v_start=0.55 vdd10_load=1k tstop=80n tstep=3.4p kick=1m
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

* bias and regulator
xbias vdd12 0 en vref isnk_ldo isnk_cp isnk_vco_a isnk_vco_b isrc_div1 isrc_div2 isrc_divd isrc_c2c spremo_bias
xldo vdd12 0 en vref isnk_ldo vdd10 spremo_ldo

* the converter and later divider currents that the behavioural dividers leave out
rload vdd10 0 {vdd10_load}
rsource_2 isrc_div2 0 10k
rsource_c isrc_c2c 0 25k

* phase detector, pump and filter
xpfd vdd12 vdd10 0 ref fb up upb dn dnb spremo_pfd
xcp vdd12 0 cp_en isnk_cp icp_even up upb dn dnb cpout 0 spremo_cp
xlf cpout vctrl 0 spremo_lf

* transistor oscillator with its prescaler load and the dummy
xvco vdd10 vdd12 0 en 0 isnk_vco_a isnk_vco_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdiv1 vdd10 0 isrc_div1 ap an d1p d1n spremo_cml_div2
xdivd vdd10 0 isrc_divd bp bn ddp ddn spremo_cml_div2

* behavioural dividers from tank A
xdiv ap an fb spremo_div_behav ratio={ratio} delay={div_delay} vhigh=1.0 trise=40p count0=1
cw_fb fb 0 5f

* Kick both tanks in the selected mode's pattern, since a noiseless oscillator never starts by itself.
ikick_a an ap pulse(0 {kick} 10p 10p 10p 30p)
ikick_b bn bp pulse(0 {kick*(2*mode_even-1)} 10p 10p 10p 30p)

* wire estimates as in the PLL top
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_cpout cpout 0 10f
cw_vctrl vctrl 0 50f
cw_d1p d1p 0 5f
cw_d1n d1n 0 5f
cw_ddp ddp 0 5f
cw_ddn ddn 0 5f

* Start the phase detector idle, since its operating point can hold either output on.
.ic v(cpout)={v_start} v(vctrl)={v_start} v(xlf.mid)={v_start}
+ v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap
.tran {tstep} {tstop}

.control
save v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(ap) v(an) i(vdd12)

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
    let oscillator = v(ap) - v(an)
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
let oscillator = v(ap) - v(an)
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
wrdata run.dat v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(ap) v(an) i(vdd12)
.endc

.end
