Spremo loop with the transistor oscillator
* The transistor oscillator drives the behavioural dividers inside the transistor loop.

.include circuits/levels/vco.sp
.include behavioural/dividers.sp

.param mode_even=0 icp_even=0 band=3 ratio=24 div_delay=600p
.param v_start=0.55 ref_delay=2n vdd10_load=1k cp_on=1 tstop=50n tstep=3.4p kick=1m tsave=0 pre_run=0
* The lock runs start the filter nodes low by what the growing swing pushes onto them through the varactors.
.param shift_in=0 shift_ctrl=0 shift_c1=0 lead_cycles=1 ref_step=0 first_edge=0 ref_first=0
.csparam pre_run={pre_run}

* supplies and settings
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vmode mode_even 0 {mode_even*vdd}
vicp icp_even 0 {icp_even*vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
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

* the converter and later divider currents that the behavioural dividers leave out
rload vdd10 0 {vdd10_load}
rsource_2 isrc_div2 0 10k
rsource_c isrc_c2c 0 25k

* phase detector, pump and filter
xpfd vdd12 vdd10 0 ref fb up upb dn dnb spremo_pfd
xcp vdd12 0 cp_en isnk_cp icp_even up upb dn dnb cpout 0 spremo_cp
xlf cpout vctrl 0 spremo_lf

* transistor oscillator with its prescaler load and the dummy
xvco vdd10 0 en isnk_vco_a isnk_vco_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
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
.ic v(cpout)={v_start-shift_in} v(vctrl)={v_start-shift_ctrl} v(xlf.mid)={v_start-shift_c1}
+ v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap
.tran {tstep} {tstop} {tsave}

.control
save v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(ap) v(an) i(vdd12)
run
if pre_run > 0.5
  set filetype=ascii
  write open.raw
else
  set wr_singlescale
  set wr_vecnames
  wrdata run.dat v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(ap) v(an) i(vdd12)
end
.endc

.end
