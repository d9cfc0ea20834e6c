* Spremo behavioural divider chain

* count0 sets the start phase: the first rising output follows oscillator rising
* crossing number ((ratio - count0) mod ratio) + 1, so count0=0 fires on the first.
.subckt spremo_div_behav inp inn out ratio=24 delay=150p vhigh=1.0 trise=20p count0=0

* sample the differential zero crossing
aslice [%vd(inp inn)] [edge] slice
.model slice adc_bridge(in_low=0 in_high=0 rise_delay=1e-15 fall_delay=1e-15)

* divide by the ratio at 50% duty
* The count carries the whole delay because the slicer adds only 1 fs and the output ramp's midpoint lands half an edge after the event.
acount edge divided count
.model count d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count={count0}
+ rise_delay={delay-trise/2-1e-15} fall_delay={delay-trise/2-1e-15})

* drive the analog output
adrive [divided] [out] drive
.model drive dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise={trise} t_fall={trise})

* resolve the counted crossing
* The slicer sees a crossing only at the first time point after it. A steep current into a small RC node
* during the oscillator cycle that holds the counted crossing makes the step control place a time point
* within a fraction of a picosecond of that crossing, and costs nothing in the other cycles.
aarm edge armed arm
.model arm d_fdiv(div_factor={ratio} high_cycles=1 i_count={count0+1-ratio*floor((count0+1)/ratio)}
+ rise_delay=1e-15 fall_delay=1e-15)
aarmdrive [armed] [armv] armdrive
.model armdrive dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p)
bsharp 0 sharp i=v(armv)*tanh(v(inp,inn)/20m)
csharp sharp 0 1p
rsharp sharp 0 1

.ends spremo_div_behav

* Divider on the oscillator's divided phase: the edge follows each rising zero crossing of div by delay.
* The oscillator bounds the time step ahead of each such crossing, so the slicer fires within its resolution.
.subckt spremo_div_phase div out delay=150p vhigh=1.0 trise=20p

* sample the divided phase
* The slicer carries the whole delay, and the output ramp's midpoint lands half an edge after the event.
aslice [div] [divided] slice
.model slice adc_bridge(in_low=0 in_high=0 rise_delay={delay-trise/2} fall_delay={delay-trise/2})

* drive the analog output
adrive [divided] [out] drive
.model drive dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise={trise} t_fall={trise})

.ends spremo_div_phase
