* Spremo charge pump

.subckt spremo_cp vdd12 vss en ibias icp_even up upb dn dnb out hold

* setting inverter
xicn odd icp_even vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xicp odd icp_even vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

* bias diode and off clamp
* Only the pmos gate line needs a clamp when disabled. The nmos lines nb and ntail end in diodes to vss
* and fall to vss on their own once the pmos feeds are off.
xpd ibias ibias vdd12 vdd12 sg13_lv_pmos w=20u l=1u ng=4 $ two 12.5 uA units, gm/ID 10.6 at tt and 8.7 at slow for 1.25 uA/um, see pmos table L=1.0
xpoff ibias en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xcdp ibias vdd12 cap_cmim w=26u l=26u $ 1.0 pF, holds source VGS under vdd12 ripple and switch kickback

* up sources, 18 units always and 14 units in odd mode
* Every unit is the same width and only repeated, so the replica and its two units still set every unit.
xspa spa ibias vdd12 vdd12 sg13_lv_pmos w=160.2u l=1u ng=36 $ 18 units of 8.9u, each 0.89 of a 12.5 uA diode unit for 356 uA in odd mode, gm/ID 8.7 at slow, see pmos table L=1.0
xspb spb pgb vdd12 vdd12 sg13_lv_pmos w=124.6u l=1u ng=28 $ 14 units, gate parked at vdd12 when icp_even is high
xpgp ibias icp_even pgb vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 $ passes about 0.7 V, so one pmos is enough
xpgu pgb odd vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

* down sinks, 18 units always and 14 units in odd mode
xsna sna nb vss vss sg13_lv_nmos w=64.08u l=1u ng=18 $ 18 units of 3.56u at 11.1 uA each, gm/ID 12.1 at tt and 9.2 at slow for 3.1 uA/um, see nmos table L=1.0
xsnb snb ngb vss vss sg13_lv_nmos w=49.84u l=1u ng=14 $ 14 units, gate parked at vss when icp_even is high
xngn nb odd ngb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ passes about 0.45 V, so one nmos is enough
xngd ngb icp_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* steering switches, one finger per unit so that both settings and the replica see one current density
xsua out upb spa vdd12 sg13_lv_pmos w=8.01u l=0.13u ng=18 $ 0.445u finger per unit, scaled with the unit current to keep the injected charge per unit of current
xsub out upb spb vdd12 sg13_lv_pmos w=6.23u l=0.13u ng=14
xsuda dump up spa vdd12 sg13_lv_pmos w=8.01u l=0.13u ng=18
xsudb dump up spb vdd12 sg13_lv_pmos w=6.23u l=0.13u ng=14
xsda out dn sna vss sg13_lv_nmos w=4.86u l=0.13u ng=18 $ 0.27u finger per unit, 0.09 V drop with out at 0.30 V at slow, but it saturates near the top of the window (0.45 V drop at 0.80 V)
xsdb out dn snb vss sg13_lv_nmos w=3.78u l=0.13u ng=14
xsdda dump dnb sna vss sg13_lv_nmos w=4.86u l=0.13u ng=18
xsddb dump dnb snb vss sg13_lv_nmos w=3.78u l=0.13u ng=14

* replica branch, 2 units with their own on switches
* The replica copies the on state of both halves, so nb makes the down current equal the up current at the output voltage.
xrp rs ibias vdd12 vdd12 sg13_lv_pmos w=17.8u l=1u ng=4 $ 2 output units
xrps vrep vss rs vdd12 sg13_lv_pmos w=0.89u l=0.13u ng=2
xrns vrep vdd12 rn vss sg13_lv_nmos w=0.54u l=0.13u ng=2
xrn rn nb vss vss sg13_lv_nmos w=7.12u l=1u ng=2
xcrep vrepz vss cap_cmim w=25.8u l=25.8u $ 1.0 pF, dominant pole of the replica loop, halved with the doubled tail for 27 and 17 dB at 1 MHz at 0.30 and 0.80 V at slow
xrrep vrep vrepz vss rppd w=1u l=23u $ 6 kohm, a zero near the loop's crossover that keeps at least 64 degrees of margin at fast

* tail bias for the nmos pairs
xbtp ntail ibias vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=2
xbtn ntail ntail vss vss sg13_lv_nmos w=4u l=1u ng=1

* replica amplifier, sets nb so that vrep equals out
xbfp nb ibias vdd12 vdd12 sg13_lv_pmos w=17.8u l=1u ng=4 $ 22.25 uA fixed feed, 2 output units, the pairs only trim it
xbnd nb nb vss vss sg13_lv_nmos w=7.12u l=1u ng=2 $ 2 output units, master of the down sinks, same 3.56u fingers because the current per micron changes with finger width
xbpt bps ibias vdd12 vdd12 sg13_lv_pmos w=40u l=1u ng=8 $ 50 uA tail, doubled again for the loop gain at both ends of the window at slow
xbp1 bx vrep bps vdd12 sg13_lv_pmos w=20u l=0.5u ng=4 $ gm/ID 13.7 at tt and 11.3 at slow, see pmos table L=0.5, works with out up to about 0.6 V
xbp2 nb out bps vdd12 sg13_lv_pmos w=20u l=0.5u ng=4
xbxd bx bx vss vss sg13_lv_nmos w=2u l=1u ng=1
xbxm nb bx vss vss sg13_lv_nmos w=2u l=1u ng=1
xbnt bns ntail vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 25 uA tail
xbn1 by vrep bns vss sg13_lv_nmos w=8u l=0.5u ng=2 $ gm/ID 14.9 at tt and 11.6 at slow, see nmos table L=0.5, works with out down to about 0.5 V
xbn2 bz out bns vss sg13_lv_nmos w=8u l=0.5u ng=2
xbyd by by vdd12 vdd12 sg13_lv_pmos w=5u l=1u ng=1
xbym nb by vdd12 vdd12 sg13_lv_pmos w=5u l=1u ng=1
xbzd bz bz vdd12 vdd12 sg13_lv_pmos w=5u l=1u ng=1
xbzm bw bz vdd12 vdd12 sg13_lv_pmos w=5u l=1u ng=1
xbwd bw bw vss vss sg13_lv_nmos w=2u l=1u ng=1
xbwm nb bw vss vss sg13_lv_nmos w=2u l=1u ng=1

* dump buffer, holds dump at out
xdpt dps ibias vdd12 vdd12 sg13_lv_pmos w=200u l=1u ng=40 $ 250 uA tail, gm sets 20 dB against the output resistance of 32 source units on dump
xdp1 dx out dps vdd12 sg13_lv_pmos w=100u l=0.5u ng=20 $ 125 uA, gm/ID 13.7 at tt and 11.3 at slow, see pmos table L=0.5
xdp2 dump dump dps vdd12 sg13_lv_pmos w=100u l=0.5u ng=20
xdxd dx dx vss vss sg13_lv_nmos w=40u l=1u ng=10
xdxm dump dx vss vss sg13_lv_nmos w=40u l=1u ng=10
xdnt dns ntail vss vss sg13_lv_nmos w=96u l=1u ng=24 $ 300 uA tail, the only working pair at 0.80 V at slow
xdn1 dy out dns vss sg13_lv_nmos w=48u l=0.5u ng=12 $ 150 uA, gm/ID 14.9 at tt and 11.6 at slow, see nmos table L=0.5
xdn2 dump dump dns vss sg13_lv_nmos w=48u l=0.5u ng=12
xdyd dy dy vdd12 vdd12 sg13_lv_pmos w=120u l=1u ng=24
xdym dump dy vdd12 vdd12 sg13_lv_pmos w=120u l=1u ng=24
xcdump dump vss cap_cmim w=36.5u l=36.5u $ 2.0 pF, holds dump through short unequal pulses

* hold inverter and bias stop
* While hold is high the pump is off as with en low, and out is tied to a tap of vdd12 at 0.46 vdd12.
xhin holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhip holdb hold vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xhoff ibias holdb vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

* tap release delay
* The tap stays on out for about 150 ns after hold falls, so that the charge the replica and dump
* amplifiers steer into out while they settle from off goes into the tap and not onto the filter.
xhr holdb hrc vss rppd w=0.5u l=216u $ 110 kOhm with 2 pF, about 150 ns to the inverter threshold
xhc hrc vss cap_cmim w=36.5u l=36.5u
xh1n hn hrc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh1p hn hrc vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xh2n hp hn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh2p hp hn vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

* tap divider and transmission gate
* A wider tap does not help. At 1.22 times the width the release rise at slow falls but the dip at fast
* deepens, and the largest kick stays near 10 mV either way.
xhtop tap_s hp vdd12 vdd12 sg13_lv_pmos w=20u l=0.13u ng=1 $ divider off outside hold
xrta tap_s tap vss rppd w=2u l=7.4u $ 1.0 kOhm with the switch
xrtb tap vss vss rppd w=2u l=7.05u $ 0.95 kOhm, about 600 uA in the divider and 0.72 kOhm seen from out with the gate, low enough to take the settling current of 32 units
xhgn out hn tap vss sg13_lv_nmos w=16u l=0.13u ng=1
xhgp out hp tap vdd12 sg13_lv_pmos w=16u l=0.13u ng=1

.ends spremo_cp
