Spremo settling run
* Behavioural oscillator and divided-phase divider around the transistor PFD, pump, filter, bias and regulator.

.include behavioural/dividers.sp

.param mode_even=0 icp_even=0 ratio=24
.param f0=5.76e9 v0=0.55 k1=518e6 k2=0 k3=0 amp=0.8 leak=0 cin=0
.param div_delay=400p count0=1 v_start=0.55 ref_delay=2n
.param vdd10_load=60 cp_on=1 tstop=0.6u tstep=20p fine_step=4p record_oscillator=0
.csparam record_oscillator={record_oscillator}

* supplies and settings
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vicp icp_even 0 {icp_even*vdd}

vcpen cp_en 0 {cp_on*vdd}

* reference through its driver's impedance
vref refsource 0 pulse(0 {vdd} {ref_delay} 40p 40p {0.5/240e6-40p} {1/240e6})
rref refsource ref 200

* bias and regulator
xbias vdd12 0 en vref isnk_ldo isnk_cp isnk_vco_a isnk_vco_b isrc_div1 isrc_div2 isrc_divd isrc_c2c spremo_bias
xldo vdd12 0 en vref isnk_ldo vdd10 spremo_ldo

* the oscillator and divider currents that the behavioural models leave out
rload vdd10 0 {vdd10_load}
rsink_a vdd10 isnk_vco_a 8k
rsink_b vdd10 isnk_vco_b 8k
rsource_1 isrc_div1 0 10k
rsource_2 isrc_div2 0 10k
rsource_d isrc_divd 0 10k
rsource_c isrc_c2c 0 25k

* phase detector, pump and filter
xpfd vdd12 vdd10 0 ref fb up upb dn dnb spremo_pfd
xcp vdd12 0 cp_en isnk_cp icp_even up upb dn dnb cpout 0 spremo_cp
xlf cpout vctrl 0 spremo_lf

* behavioural oscillator and divider
* The oscillator holds the step at fine_step from 300 ps before each feedback edge to 700 ps after it.
nvco vctrl oscp oscn div vcofit
.model vcofit spremo_vco_va v0={v0} f0={f0} k1={k1} k2={k2} k3={k3} amp={amp} leak={leak} cin={cin}
+ ratio={ratio} count0={count0} resolution=0.1p fine_from={div_delay-300p} fine_to={div_delay+700p}
+ fine_step={fine_step}
xdiv div fb spremo_div_phase delay={div_delay} vhigh=1.0 trise=40p
cw_fb fb 0 5f

* wire estimates as in the PLL top
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_cpout cpout 0 10f
cw_vctrl vctrl 0 50f

* Start the phase detector idle, since its operating point can hold either output on.
.ic v(cpout)={v_start} v(vctrl)={v_start} v(xlf.mid)={v_start}
+ v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap
.tran {tstep} {tstop}

.control
* Keep the long run to the vectors that its figures need, and the oscillator for the short start run.
if record_oscillator > 0.5
  save v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(oscp) v(oscn)
else
  save v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid)
end
set wr_singlescale
set wr_vecnames
run
if record_oscillator > 0.5
  wrdata settle.dat v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid) v(oscp) v(oscn)
else
  wrdata settle.dat v(ref) v(fb) v(vctrl) v(cpout) v(xlf.mid)
end
.endc

.end
