* Oscillator core

.subckt spremo_vco_core vdd10 vss en hold ibias mode_even vctrl tp tn

* Reference diode, one tail unit
xref_diode ibias ibias vdd10 vdd10 sg13_lv_pmos w=32u l=1u ng=4     $ 50 uA a unit; L = 1 um for the output resistance that holds the tail against vdd10

* Filter the tail mirror gate
* The hold and the mirrors' own 40 pF of gate put the pole near 150 kHz, which takes about 16 dB off the
* bias ripple and noise at 1 MHz. The resistor is kept at 16 kohm so that its own noise below the pole
* stays under that of the reference and the bias behind it.
xtail_filter ibias gtail vss rppd w=1u l=61.5u      $ 16 kohm
xtail_hold gtail vdd10 cap_cmim w=129u l=129u         $ 25 pF to vdd10, so the mirror keeps its gate-source voltage under vdd10 ripple

* Tail, 70 units always on for 3.5 mA
* A single mirror follows the reference exactly. The cascoded tail it replaced ran its cascode in
* triode at 0.16 V and gave the core most of the pushing from vdd10 at slow in even mode.
xtail_mirror tailmid gtail vdd10 vdd10 sg13_lv_pmos w=2240u l=1u ng=280   $ 0.29 V across it at slow, in saturation
xtail_switch tail enb tailmid vdd10 sg13_lv_pmos w=560u l=0.13u ng=140   $ about 70 mV at 3.5 mA, gate at ground when on

* Tail, 30 more units in odd mode for 5 mA
* Gm over GL is 1.5 at slow in both modes at these currents with the 0.673 nH coil.
xodd_mirror oddmid gtail vdd10 vdd10 sg13_lv_pmos w=960u l=1u ng=120
xodd_switch tail oddb oddmid vdd10 sg13_lv_pmos w=240u l=0.13u ng=60

* Switch the tail units
* The reference keeps running while the core is off, so the filter is charged when en rises.
xen_inv_p enb en vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1
xen_inv_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmode_inv_p modeodd mode_even vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1
xmode_inv_n modeodd mode_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xodd_nand_pa oddb en vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1
xodd_nand_pb oddb modeodd vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1
xodd_nand_na oddb en oddn vss sg13_lv_nmos w=2u l=0.13u ng=1
xodd_nand_nb oddn modeodd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Cross-coupled pair, bulk on the tail so that no drain junction sees the full swing
xpair_p tp tn tail tail sg13_lv_pmos w=96u l=0.13u ng=48   $ gm/ID 6.4 at slow for 2 mA, see pmos table L=0.13
xpair_n tn tp tail tail sg13_lv_pmos w=96u l=0.13u ng=48

* Decouple vctrl at the core
xvctrl_decouple vctrl vss cap_cmim w=36.5u l=36.5u   $ 2 pF, holds the ripple that the varactor gates draw at twice the tank frequency

* Varactor slices, gate on vctrl and channel coupled to the tank
* Each slice leaves inversion as vctrl rises past its channel bias less |Vth|, so Kvco is positive.
* The channels are fed through megohms into coupling capacitors about 30 times their varactor, so
* vdd10 ripple above a few kHz is held off them and the resistor noise at 1 MHz falls as 1/(R C^2).
* The channel then carries nearly the whole tank swing, which spreads each transition over the window.
* The low slices sit 0.2 V lower and lift the bottom of the window at slow, where the main slices move up.

* Low slice tap at 0.8 V
xtap_top vdd10 tap80 vss rppd w=0.5u l=24.5u     $ 12.5 kohm, 10 kohm seen from the tap, so the low slices charge from it within 0.3 us
xtap_bottom tap80 vss vss rppd w=0.5u l=98.5u    $ 50 kohm, 16 uA

* Main slices on vdd10
xcouple_p3 tp varp3 cap_cmim w=100u l=100u                         $ 15 pF
xvar_p3 varp3 vctrl varp3 varp3 sg13_lv_pmos w=140u l=0.25u ng=70    $ 450 to 180 fF, cgg 3.2 and 1.3 fF/um at tt, see pmos table L=0.3
xisolate_p3 varp3 filtp3 vss rppd w=0.5u l=57u                     $ 30 kohm keeps the long resistor's end capacitance off the tank, and with the coupling capacitor sets 0.5 us for the bypassed charge
xfilter_p3 filtp3 vdd10 vss rppd w=0.5u l=9500u                  $ 4.9 Mohm, pole at 2 kHz
xcouple_n3 tn varn3 cap_cmim w=100u l=100u
xvar_n3 varn3 vctrl varn3 varn3 sg13_lv_pmos w=140u l=0.25u ng=70
xisolate_n3 varn3 filtn3 vss rppd w=0.5u l=57u
xfilter_n3 filtn3 vdd10 vss rppd w=0.5u l=9500u

* Low slices on tap80
xcouple_p1 tp varp1 cap_cmim w=70.7u l=70.7u                      $ 7.5 pF
xvar_p1 varp1 vctrl varp1 varp1 sg13_lv_pmos w=24u l=0.25u ng=12    $ a sixth of the main slice, enough to hold the slow corner's ratio above 0.5
xisolate_p1 varp1 filtp1 vss rppd w=0.5u l=89u                     $ 47 kohm
xfilter_p1 filtp1 tap80 vss rppd w=0.5u l=4670u                  $ 2.4 Mohm, pole at 9 kHz, noise term a few times below the main slices' as they carry most of the gain
xcouple_n1 tn varn1 cap_cmim w=70.7u l=70.7u
xvar_n1 varn1 vctrl varn1 varn1 sg13_lv_pmos w=24u l=0.25u ng=12
xisolate_n1 varn1 filtn1 vss rppd w=0.5u l=89u
xfilter_n1 filtn1 tap80 vss rppd w=0.5u l=4670u

* Bypass the long resistors while vctrl is held
* The channels charge from 0 V after every enable, 75 us through the long resistors, while the band
* search counts 4 to 13 us after enable. hold is high from power-up to the end of the search, so the
* search counts the oscillator at its settled bias. The switches see no swing, since the long resistors'
* end capacitance holds their nodes, and they carry no current once released, since both ends sit at one voltage.
xhold_inv_p holdb hold vdd10 vdd10 sg13_lv_pmos w=1u l=0.13u ng=1
xhold_inv_n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbypass_p3 filtp3 holdb vdd10 vdd10 sg13_lv_pmos w=1u l=0.13u ng=1    $ about 5 kohm at slow, small beside the isolating 30 kohm
xbypass_n3 filtn3 holdb vdd10 vdd10 sg13_lv_pmos w=1u l=0.13u ng=1
xbypass_p1 filtp1 holdb tap80 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1    $ twice as wide for the tap's 0.2 V less gate drive
xbypass_n1 filtn1 holdb tap80 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1

.ends
