Spremo ten-cycle run
* The whole PLL on transistors, started at the oscillator's own lock voltage from an open-loop run.

.include circuits/levels/vco.sp
.include circuits/levels/pll.sp

.param mode_even=0 icp_even=0 div_sel_8=0 band=3
.param v_start=0.55 cp_on=1 ref_delay=2n tstop=52n tstep=3.4p kick=1m tsave=0 pre_run=0
* The lock runs start the filter nodes low by what the growing swing pushes onto them through the varactors.
.param shift_in=0 shift_ctrl=0 shift_c1=0 lead_cycles=1 ref_step=0 first_edge=0 ref_first=0
.csparam pre_run={pre_run}

* supplies and settings
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {mode_even*vdd}
vicp icp_even 0 {icp_even*vdd}
vdiv div_sel_8 0 {div_sel_8*vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

vcpen cp_en 0 {cp_on*vdd}

* reference through its driver's impedance
* It runs lead_cycles edges from ref_delay, then jumps ahead by ref_step and runs on. With first_edge set, one
* more edge comes at ref_first, where the divider chain gives its first, irregular feedback edge.
vref_first refsource refsum pulse(0 {first_edge*vdd} {ref_first} 40p 40p {(ref_delay-ref_first)/2-40p} 1 1)
vref_lead refsum refjump pulse(0 {vdd} {ref_delay} 40p 40p {0.5/240e6-40p} {1/240e6} {lead_cycles})
vref_step refjump 0 pulse(0 {vdd} {ref_delay+lead_cycles/240e6-ref_step} 40p 40p {0.5/240e6-40p} {1/240e6})
rref refsource ref 200

* the PLL and the loads on its clock outputs
xpll vdd12 0 ref en en en cp_en mode_even band0 band1 band2 icp_even div_sel_8 en en clk_a clk_b fb_cal 0 spremo_pll
cload_a clk_a 0 100f
cload_b clk_b 0 100f

* Kick both tanks in the selected mode's pattern, since a noiseless oscillator never starts by itself.
ikick_a xpll.an xpll.ap pulse(0 {kick} 10p 10p 10p 30p)
ikick_b xpll.bn xpll.bp pulse(0 {kick*(2*mode_even-1)} 10p 10p 10p 30p)

* Start the phase detector idle, since its operating point can hold either output on.
.ic v(xpll.cpout)={v_start-shift_in} v(xpll.vctrl)={v_start-shift_ctrl} v(xpll.xlf.mid)={v_start-shift_c1}
+ v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={vdd} v(xpll.dnb)={vdd}
.options method=trap
.tran {tstep} {tstop} {tsave}

.control
save v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.cpout) v(xpll.xlf.mid) v(xpll.ap) v(xpll.an) i(vdd12)
run
if pre_run > 0.5
  set filetype=ascii
  write open.raw
else
  set wr_singlescale
  set wr_vecnames
  wrdata run.dat v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.cpout) v(xpll.xlf.mid) v(xpll.ap) v(xpll.an) i(vdd12)
end
.endc

.end
