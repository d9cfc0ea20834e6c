Spremo loop with transistor dividers
* The behavioural oscillator drives the transistor divider chain inside the transistor loop.

.param mode_even=0 icp_even=0 div_sel_8=0 ratio=24
.param f0=5.76e9 v0=0.55 k1=518e6 k2=0 k3=0 amp=0.8 leak=0 cin=0
.param v_start=0.55 ref_delay=2n vdd10_load=100 cp_on=1 tstop=50n tstep=3.4p tsave=0 pre_run=0
* The lock runs start the filter nodes low by what the growing swing pushes onto them through the varactors.
.param shift_in=0 shift_ctrl=0 shift_c1=0 lead_cycles=1 ref_step=0 first_edge=0 ref_first=0
.csparam pre_run={pre_run}

* supplies and settings
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vicp icp_even 0 {icp_even*vdd}
vdiv div_sel_8 0 {div_sel_8*vdd}
vcpen cp_en 0 {cp_on*vdd}

* reference through its driver's impedance
* It runs lead_cycles edges from ref_delay, then jumps ahead by ref_step and runs on.
vref_first refsource refsum pulse(0 {first_edge*vdd} {ref_first} 40p 40p {(ref_delay-ref_first)/2-40p} 1 1)
vref_lead refsum refjump pulse(0 {vdd} {ref_delay} 40p 40p {0.5/240e6-40p} {1/240e6} {lead_cycles})
vref_step refjump 0 pulse(0 {vdd} {ref_delay+lead_cycles/240e6-ref_step} 40p 40p {0.5/240e6-40p} {1/240e6})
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
.ic v(cpout)={v_start-shift_in} v(vctrl)={v_start-shift_ctrl} v(xlf.mid)={v_start-shift_c1}
+ v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap
.tran {tstep} {tstop} {tsave}

.control
save v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(oscp) v(oscn) i(vdd12)
run
if pre_run > 0.5
  set filetype=ascii
  write open.raw
else
  set wr_singlescale
  set wr_vecnames
  wrdata run.dat v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(oscp) v(oscn) i(vdd12)
end
.endc

.end
