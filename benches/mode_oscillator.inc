* Oscillator for the mode benches

.param first=0 code=3 tswitch=5n seed=1m
.param preset_odd=7.5m preset_even=4.0m

* Supplies, bias and controls
vsupply vdd10 0 1.0
vdd12 vdd12 0 {vdd}
ven en 0 {vdd}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}
vtune vctrl 0 0.55
vpark vdd12 spark 0
xbias vdd12 0 en vref spark spark isnk_a isnk_b isrc_a 0 isrc_b 0 spremo_bias

* Mode select from a logic output on vdd12
* The input is inverted, so mode_even starts in the first mode and switches at tswitch.
vmode_in mode_in 0 pulse({vdd*(1-first)} {vdd*first} {tswitch} 50p 50p 1 2)
xmode_p mode_even mode_in vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xmode_n mode_even mode_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
cw_mode mode_even 0 30f

* Oscillator with its divider load and the dummy
xvco vdd10 vdd12 0 en 0 isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco
xdivider vdd10 0 isrc_a ap an divp_a divn_a spremo_cml_div2
xdummy vdd10 0 isrc_b bp bn divp_b divn_b spremo_cml_div2

* Preset about 0.26 V differential on both tanks in the first mode's pattern
* The preset charge is the mode capacitance with the 0.673 nH coil (1134 fF odd, 638 fF even) times
* about 0.26 V over a 40 ps pulse.
ipreset_a an ap pulse(0 {preset_odd*(1-first)+preset_even*first} 10p 10p 10p 30p 1)
ipreset_b bn bp pulse(0 {preset_odd*(first-1)+preset_even*first} 10p 10p 10p 30p 1)

* Seed the second mode at the start and again at the switch
* A noiseless symmetric oscillator never leaves a pure pattern, so the mode that is not running gets
* the 40 fC kick of the other oscillator benches, standing in for noise.
iseed_a an ap pulse(0 {seed} 10p 10p 10p 30p 1)
iseed_b bn bp pulse(0 {seed*(1-2*first)} 10p 10p 10p 30p 1)
iswitch_a an ap pulse(0 {seed} {tswitch+10p} 10p 10p 30p 1)
iswitch_b bn bp pulse(0 {seed*(1-2*first)} {tswitch+10p} 10p 10p 30p 1)
.option method=trap
