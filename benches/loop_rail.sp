Spremo loop start at the pump's top
* The whole PLL on transistors with every filter node at the pump's upper compliance, as a band that is too
* slow leaves it. The reference starts on the first feedback edge, or with ref_free=1 at ref_delay.

.include circuits/levels/vco.sp
.include circuits/levels/pll.sp

.param mode_even=1 icp_even=1 div_sel_8=1 band=0
.param v_start=1.13 tstep=2.2p kick=8m
.param ref_period={1/240e6} ref_lag=50p ref_cycles=18 ref_free=0 ref_delay=1.0011n
.param tstop={12n + (ref_cycles + 1)*ref_period}
.csparam ref_period={ref_period} ref_lag={ref_lag} ref_cycles={ref_cycles} ref_high={vdd} tstop={tstop}
.csparam ref_free={ref_free} ref_delay={ref_delay}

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

* reference through its driver's impedance, held low until the control script places its first edge
vref refsource 0 pulse(0 {vdd} 1 40p 40p 1n 2 1)
rref refsource ref 200

* the PLL and the loads on its clock outputs
xpll vdd12 0 ref en en en cp_en mode_even band0 band1 band2 icp_even div_sel_8 en en clk_a clk_b fb_cal 0 spremo_pll
cload_a clk_a 0 100f
cload_b clk_b 0 100f

* Kick both tanks in the selected mode's pattern, since a noiseless oscillator never starts by itself.
ikick_a xpll.an xpll.ap pulse(0 {kick} 10p 10p 10p 30p)
ikick_b xpll.bn xpll.bp pulse(0 {kick*(2*mode_even-1)} 10p 10p 10p 30p)

* Start every filter node at the top and the phase detector idle.
.ic v(xpll.cpout)={v_start} v(xpll.vctrl)={v_start} v(xpll.xlf.mid)={v_start}
+ v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={vdd} v(xpll.dnb)={vdd}
.options method=trap
.tran {tstep} {tstop}

.control
save v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.cpout) v(xpll.xlf.mid) v(xpll.ap) v(xpll.an) v(xpll.up) v(xpll.dn) v(xpll.xcp.nb) v(xpll.xcp.vrep) v(xpll.xcp.dump) v(xpll.xcp.hn) v(xpll.xcp.spa) v(xpll.xcp.sna) i(vdd12)

let half_high = ref_period / 2 - 40p
if ref_free = 1

  * Run the reference freely from ref_delay, ahead of the first feedback edge, so that the detector begins
  * in its up state. The edge sits off the time grid, since an edge on a grid point can stop the run.
  let ref_time = ref_delay
  alter vref pulse = [ 0 $&ref_high $&ref_time 40p 40p $&half_high $&ref_period 1000 ]
  let end_time = ref_time + (ref_cycles - 0.5) * ref_period
  stop when time > $&end_time
  run
  if length(time) > 1
  else
    echo error: no transient
    quit
  end
else

  * Start the reference ref_lag after the first rising feedback edge, so that the detector begins in its
  * down state with a short pulse. A stop on the initial point would make resume solve the operating point
  * again, so the first stop waits for the feedback's first fall after 10 ps.
  stop when v(xpll.fb) < 0.5 when time > 10p
  run
  if length(time) > 1
  else
    echo error: no transient to resume
    quit
  end
  delete all
  stop when v(xpll.fb) > 0.5
  resume
  let edge_time = time[length(time)-1]
  if edge_time > tstop - (ref_cycles + 0.5) * ref_period
    echo error: no feedback edge early enough to start the reference
    quit
  end
  let ref_time = edge_time + ref_lag
  alter vref pulse = [ 0 $&ref_high $&ref_time 40p 40p $&half_high $&ref_period 1000 ]
  let end_time = ref_time + (ref_cycles - 0.5) * ref_period
  delete all
  stop when time > $&end_time
  resume
end
echo "first_ref_s = $&ref_time"

* start state of the pump and filter
meas tran start_cpout_v find v(xpll.cpout) at=0
meas tran start_mid_v find v(xpll.xlf.mid) at=0
meas tran start_nb_v find v(xpll.xcp.nb) at=0
meas tran start_tap_gate_v find v(xpll.xcp.hn) at=0

set wr_singlescale
set wr_vecnames
wrdata run.dat v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.cpout) v(xpll.xlf.mid) v(xpll.ap) v(xpll.an) v(xpll.up) v(xpll.dn) v(xpll.xcp.nb) v(xpll.xcp.vrep) v(xpll.xcp.dump) v(xpll.xcp.hn) v(xpll.xcp.spa) v(xpll.xcp.sna) i(vdd12)
.endc

.end
