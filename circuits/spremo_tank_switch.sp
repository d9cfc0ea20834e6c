* Tank switch and bank

.subckt spremo_tank_switch vdd10 vdd12 vss en mode_even band0 band1 band2 ap an bp bn

* Filter vdd12 into the damping gate rail
* An on damping switch needs about 0.7 V of gate drive at ss and -40 C, more than vdd10 gives, and its
* gate capacitance retunes both tanks by about -200 MHz/V in even mode. The mode drivers draw no
* static current, so the rail sits behind 2 Mohm and a thick-oxide reservoir that leaks nothing,
* a 1.6 kHz pole that leaves 20 mV of vdd12 ripple at 1 MHz at about 30 uV on the gates.
* While the oscillator is off the bypass holds the rail at vdd12, so it is charged at enable.
xgate_filter vdd12 gaterail vss rppd w=0.5u l=48u b=79      $ 2.0 Mohm, gate leakage drops it about 0.13 V at ff and 125 C, where the switches need least drive
xgate_bypass gaterail en vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xgate_hold0 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10   $ 5 pF each, 4 fF/um2 in inversion; 50 pF keeps the droop at a mode change under 40 mV
xgate_hold1 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10
xgate_hold2 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10
xgate_hold3 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10
xgate_hold4 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10
xgate_hold5 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10
xgate_hold6 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10
xgate_hold7 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10
xgate_hold8 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10
xgate_hold9 vss gaterail vss vss sg13_hv_nmos w=125u l=10u ng=10

* Mode drivers on the gate rail
xinv_mode1_p gate_damp_even mode_even gaterail gaterail sg13_lv_pmos w=8u l=0.13u ng=2
xinv_mode1_n gate_damp_even mode_even vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xinv_mode2_p modebuf mode_even gaterail gaterail sg13_lv_pmos w=4u l=0.13u ng=1
xinv_mode2_n modebuf mode_even vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv_mode3_p gate_damp_odd modebuf gaterail gaterail sg13_lv_pmos w=8u l=0.13u ng=2
xinv_mode3_n gate_damp_odd modebuf vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* Hold the damping gates at the tank frequency
* The on switches' channels swing with the tanks and lift their shared gate about 0.1 V above the
* rail through the gate capacitance, which at ff and 1.26 V took a gate 1.36 V above the substrate.
xhold_damp_even vss gate_damp_even vss vss sg13_hv_nmos w=50u l=10u ng=5   $ 2 pF in inversion, halves the lift
xhold_damp_odd vss gate_damp_odd vss vss sg13_hv_nmos w=50u l=10u ng=5

* Bank drivers on vdd10
xinv_band0a_p bandoff0 band0 vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=1
xinv_band0a_n bandoff0 band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv_band0b_p gate_band0 bandoff0 vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=1
xinv_band0b_n gate_band0 bandoff0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv_band1a_p bandoff1 band1 vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=1
xinv_band1a_n bandoff1 band1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv_band1b_p gate_band1 bandoff1 vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=1
xinv_band1b_n gate_band1 bandoff1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv_band2a_p bandoff2 band2 vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=1
xinv_band2a_n bandoff2 band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv_band2b_p gate_band2 bandoff2 vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=1
xinv_band2b_n gate_band2 bandoff2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Odd-mode coupling, 511 fF from A to B on each side
* Each coupling capacitor is split in two halves with opposite plates on each tank, so that both tanks
* carry the same bottom-plate load.
xcouple_p1 ap bp cap_cmim w=10.2u l=16.7u
xcouple_p2 bp ap cap_cmim w=10.2u l=16.7u
xcouple_n1 an bn cap_cmim w=10.2u l=16.7u
xcouple_n2 bn an cap_cmim w=10.2u l=16.7u

* Damping switch bias at 0.45 V
* The switch nodes follow about 0.95 of the tank swing, so 0.45 V keeps every junction within 0.1 V of ground at 0.5 V swing.
* The ladder's tap is filtered behind its own resistor, because the switch nodes draw no current and
* the ladder's 50 uA would drop across a filter in series with it.
xdamp_ladder_top vdd10 damptap vss rppd w=0.5u l=21u
xdamp_ladder_bottom damptap vss vss rppd w=0.5u l=17u
xdamp_filter damptap dampbias vss rppd w=0.5u l=63.5u b=9   $ 340 kohm
* The reservoir is drawn in two halves, because the kit allows at most 5625 um2 of MIM in one device (MIM.g).
xdamp_hold0 dampbias vss cap_cmim w=82u l=41u                $ 10 pF in both, a 47 kHz pole
xdamp_hold1 dampbias vss cap_cmim w=82u l=41u

* Start-up bypass of the damping bias filter
* vdd10 rises from 0 V after every enable, and behind the filter alone dampbias is still at 0.1 to 0.3 V
* during the band search, 4 to 13 us after enable. While the oscillator is off the bypass shorts the
* filter, so dampbias follows the tap with a time constant of about 0.2 us (the tap's 5 kohm and the
* bypass into the 10 pF reservoir and the branch capacitors behind their resistors) and is within 0.6 mV
* of its final level when en rises. Its two ends then sit at one DC voltage, so off it carries no current.
xdamp_en_inv_p en_b en vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1    $ on vdd12, so the bypass has at least 0.69 V of drive at ss and 1.14 V
xdamp_en_inv_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1         $ drives one small gate, as the core's enable inverter does
xdamp_bypass damptap en_b dampbias vss sg13_lv_nmos w=4u l=0.13u ng=1  $ 1.5 kohm at ss and -40 C, under a third of the tap's 5.3 kohm, and small enough that its charge moves dampbias by at most 0.4 mV as it turns off

* Damping branch A+ to B+, on in even mode
* Every branch capacitor has its top plate on the tank, so that the tanks see no bottom plate.
xdamp0_ca ap dampx0 cap_cmim w=36.5u l=36.5u
xdamp0_rx dampx0 dampbias vss rppd w=0.5u l=38u
xdamp0_sw dampx0 gate_damp_odd dampy0 vss sg13_lv_nmos w=100u l=0.13u ng=50   $ 240 ohm at 0.55 V drive at tt (nmos table L=0.13, |VDS| 0.2)
xdamp0_ry dampy0 dampbias vss rppd w=0.5u l=38u
xdamp0_cb bp dampy0 cap_cmim w=36.5u l=36.5u

* Damping branch A- to B-, on in even mode
xdamp1_ca an dampx1 cap_cmim w=36.5u l=36.5u
xdamp1_rx dampx1 dampbias vss rppd w=0.5u l=38u
xdamp1_sw dampx1 gate_damp_odd dampy1 vss sg13_lv_nmos w=100u l=0.13u ng=50   $ as xdamp0_sw
xdamp1_ry dampy1 dampbias vss rppd w=0.5u l=38u
xdamp1_cb bn dampy1 cap_cmim w=36.5u l=36.5u

* Damping branch A+ to B-, on in odd mode
xdamp2_ca ap dampx2 cap_cmim w=36.5u l=36.5u
xdamp2_rx dampx2 dampbias vss rppd w=0.5u l=38u
xdamp2_sw dampx2 gate_damp_even dampy2 vss sg13_lv_nmos w=130u l=0.13u ng=65   $ 185 ohm, 1.3 times wider, because the even mode it damps sits near 8 GHz where the coil loses least
xdamp2_ry dampy2 dampbias vss rppd w=0.5u l=38u
xdamp2_cb bn dampy2 cap_cmim w=36.5u l=36.5u

* Damping branch A- to B+, on in odd mode
xdamp3_ca an dampx3 cap_cmim w=36.5u l=36.5u
xdamp3_rx dampx3 dampbias vss rppd w=0.5u l=38u
xdamp3_sw dampx3 gate_damp_even dampy3 vss sg13_lv_nmos w=130u l=0.13u ng=65   $ as xdamp2_sw
xdamp3_ry dampy3 dampbias vss rppd w=0.5u l=38u
xdamp3_cb bp dampy3 cap_cmim w=36.5u l=36.5u

* Bank switch nodes sit at 0 V when on and 0.5 V when off, half of bandoff through two equal resistors.
* The bank switches are wide for their capacitors, because at slow and code 7 their loss
* sets the smallest odd-mode swing.

* Bank bit 0, tank A
xbanka0_cp ap bankp_a0 cap_cmim w=6.73u l=6.73u
xbanka0_cn an bankn_a0 cap_cmim w=6.73u l=6.73u
xbanka0_sw bankp_a0 gate_band0 bankn_a0 vss sg13_lv_nmos w=24u l=0.13u ng=12     $ 70 ohm at slow, see nmos table L=0.13, VGS 1.0, |VDS| 0.2
xbanka0_rpu bankp_a0 bandoff0 vss rppd w=0.5u l=38u
xbanka0_rpd bankp_a0 vss vss rppd w=0.5u l=38u
xbanka0_rnu bankn_a0 bandoff0 vss rppd w=0.5u l=38u
xbanka0_rnd bankn_a0 vss vss rppd w=0.5u l=38u

* Bank bit 1, tank A
xbanka1_cp ap bankp_a1 cap_cmim w=9.52u l=9.52u
xbanka1_cn an bankn_a1 cap_cmim w=9.52u l=9.52u
xbanka1_sw bankp_a1 gate_band1 bankn_a1 vss sg13_lv_nmos w=48u l=0.13u ng=24     $ 35 ohm at slow
xbanka1_rpu bankp_a1 bandoff1 vss rppd w=0.5u l=38u
xbanka1_rpd bankp_a1 vss vss rppd w=0.5u l=38u
xbanka1_rnu bankn_a1 bandoff1 vss rppd w=0.5u l=38u
xbanka1_rnd bankn_a1 vss vss rppd w=0.5u l=38u

* Bank bit 2, tank A
xbanka2_cp ap bankp_a2 cap_cmim w=13.47u l=13.47u
xbanka2_cn an bankn_a2 cap_cmim w=13.47u l=13.47u
xbanka2_sw bankp_a2 gate_band2 bankn_a2 vss sg13_lv_nmos w=96u l=0.13u ng=48     $ 18 ohm at slow
xbanka2_rpu bankp_a2 bandoff2 vss rppd w=0.5u l=38u
xbanka2_rpd bankp_a2 vss vss rppd w=0.5u l=38u
xbanka2_rnu bankn_a2 bandoff2 vss rppd w=0.5u l=38u
xbanka2_rnd bankn_a2 vss vss rppd w=0.5u l=38u

* Bank bit 0, tank B
xbankb0_cp bp bankp_b0 cap_cmim w=6.73u l=6.73u
xbankb0_cn bn bankn_b0 cap_cmim w=6.73u l=6.73u
xbankb0_sw bankp_b0 gate_band0 bankn_b0 vss sg13_lv_nmos w=24u l=0.13u ng=12     $ 70 ohm at slow, see nmos table L=0.13, VGS 1.0, |VDS| 0.2
xbankb0_rpu bankp_b0 bandoff0 vss rppd w=0.5u l=38u
xbankb0_rpd bankp_b0 vss vss rppd w=0.5u l=38u
xbankb0_rnu bankn_b0 bandoff0 vss rppd w=0.5u l=38u
xbankb0_rnd bankn_b0 vss vss rppd w=0.5u l=38u

* Bank bit 1, tank B
xbankb1_cp bp bankp_b1 cap_cmim w=9.52u l=9.52u
xbankb1_cn bn bankn_b1 cap_cmim w=9.52u l=9.52u
xbankb1_sw bankp_b1 gate_band1 bankn_b1 vss sg13_lv_nmos w=48u l=0.13u ng=24     $ 35 ohm at slow
xbankb1_rpu bankp_b1 bandoff1 vss rppd w=0.5u l=38u
xbankb1_rpd bankp_b1 vss vss rppd w=0.5u l=38u
xbankb1_rnu bankn_b1 bandoff1 vss rppd w=0.5u l=38u
xbankb1_rnd bankn_b1 vss vss rppd w=0.5u l=38u

* Bank bit 2, tank B
xbankb2_cp bp bankp_b2 cap_cmim w=13.47u l=13.47u
xbankb2_cn bn bankn_b2 cap_cmim w=13.47u l=13.47u
xbankb2_sw bankp_b2 gate_band2 bankn_b2 vss sg13_lv_nmos w=96u l=0.13u ng=48     $ 18 ohm at slow
xbankb2_rpu bankp_b2 bandoff2 vss rppd w=0.5u l=38u
xbankb2_rpd bankp_b2 vss vss rppd w=0.5u l=38u
xbankb2_rnu bankn_b2 bandoff2 vss rppd w=0.5u l=38u
xbankb2_rnd bankn_b2 vss vss rppd w=0.5u l=38u

.ends
