* Spremo charge pump

.subckt spremo_cp vdd12 vss en ibias icp_even up upb dn dnb out

* enable and setting inverters
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenp enb en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xicn odd icp_even vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xicp odd icp_even vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

* bias diode and off clamps
xpd ibias ibias vdd12 vdd12 sg13_lv_pmos w=20u l=1u ng=4 $ two 12.5 uA units, gm/ID 11 at tt with pmos W/L 10/1 per unit at |VGS| 0.5
xpoff ibias en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xnoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtoff ntail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcdp ibias vdd12 cap_cmim w=26u l=26u $ 1.0 pF, holds source VGS under vdd12 ripple and switch kickback

* up sources, 9 units always and 7 units in odd mode
xsp9 sp9 ibias vdd12 vdd12 sg13_lv_pmos w=90u l=1u ng=18 $ 9 units, L 1u for output resistance
xsp7 sp7 pg7 vdd12 vdd12 sg13_lv_pmos w=70u l=1u ng=14 $ 7 units, gate parked at vdd12 when icp_even is high
xpgn ibias odd pg7 vss sg13_lv_nmos w=1u l=0.13u ng=1
xpgp ibias icp_even pg7 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xpgu pg7 odd vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

* down sinks, 9 units always and 7 units in odd mode
xsn9 sn9 nb vss vss sg13_lv_nmos w=36u l=1u ng=9 $ 9 units of 12.5 uA, gm/ID 11 at tt with nmos W/L 4/1 per unit at VGS 0.4
xsn7 sn7 ng7 vss vss sg13_lv_nmos w=28u l=1u ng=7 $ 7 units, gate parked at vss when icp_even is high
xngn nb odd ng7 vss sg13_lv_nmos w=1u l=0.13u ng=1
xngp nb icp_even ng7 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xngd ng7 icp_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* steering switches, one finger per unit so that both settings and the replica see one current density
xsu9 out upb sp9 vdd12 sg13_lv_pmos w=4.5u l=0.13u ng=9 $ 0.5u finger per unit, about 8 fF of gate for the short PFD pulse
xsu7 out upb sp7 vdd12 sg13_lv_pmos w=3.5u l=0.13u ng=7
xsud9 dump up sp9 vdd12 sg13_lv_pmos w=4.5u l=0.13u ng=9
xsud7 dump up sp7 vdd12 sg13_lv_pmos w=3.5u l=0.13u ng=7
xsd9 out dn sn9 vss sg13_lv_nmos w=2.7u l=0.13u ng=9 $ 0.3u finger per unit, under 0.2 V drop with out at 0.80 V at slow
xsd7 out dn sn7 vss sg13_lv_nmos w=2.1u l=0.13u ng=7
xsdd9 dump dnb sn9 vss sg13_lv_nmos w=2.7u l=0.13u ng=9
xsdd7 dump dnb sn7 vss sg13_lv_nmos w=2.1u l=0.13u ng=7

* replica branch, 2 units with their own on switches
* The replica copies the on state of both halves, so nb makes the down current equal the up current at the output voltage.
xrp rs ibias vdd12 vdd12 sg13_lv_pmos w=20u l=1u ng=4
xrps vrep vss rs vdd12 sg13_lv_pmos w=1u l=0.13u ng=2
xrns vrep vdd12 rn vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xrn rn nb vss vss sg13_lv_nmos w=8u l=1u ng=2
xcrep vrep vss cap_cmim w=36.5u l=36.5u $ 2.0 pF, dominant pole of the replica loop

* tail bias for the nmos pairs
xbtp ntail ibias vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=2
xbtn ntail ntail vss vss sg13_lv_nmos w=4u l=1u ng=1

* replica amplifier, sets nb so that vrep equals out
xbfp nb ibias vdd12 vdd12 sg13_lv_pmos w=20u l=1u ng=4 $ 25 uA fixed feed, the pairs only trim it
xbnd nb nb vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 2 units, master of the down sinks
xbpt bps ibias vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=2 $ 12.5 uA tail, low gm keeps the loop single-pole
xbp1 bx vrep bps vdd12 sg13_lv_pmos w=10u l=0.5u ng=2 $ weak inversion, works with out up to about 0.6 V
xbp2 nb out bps vdd12 sg13_lv_pmos w=10u l=0.5u ng=2
xbxd bx bx vss vss sg13_lv_nmos w=2u l=1u ng=1
xbxm nb bx vss vss sg13_lv_nmos w=2u l=1u ng=1
xbnt bns ntail vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 12.5 uA tail
xbn1 by vrep bns vss sg13_lv_nmos w=4u l=0.5u ng=1 $ weak inversion, works with out down to about 0.5 V
xbn2 bz out bns vss sg13_lv_nmos w=4u l=0.5u ng=1
xbyd by by vdd12 vdd12 sg13_lv_pmos w=5u l=1u ng=1
xbym nb by vdd12 vdd12 sg13_lv_pmos w=5u l=1u ng=1
xbzd bz bz vdd12 vdd12 sg13_lv_pmos w=5u l=1u ng=1
xbzm bw bz vdd12 vdd12 sg13_lv_pmos w=5u l=1u ng=1
xbwd bw bw vss vss sg13_lv_nmos w=2u l=1u ng=1
xbwm nb bw vss vss sg13_lv_nmos w=2u l=1u ng=1

* dump buffer, holds dump at out
xdpt dps ibias vdd12 vdd12 sg13_lv_pmos w=100u l=1u ng=20 $ 125 uA tail, gm sets 20 dB against the sources' output resistance on dump
xdp1 dx out dps vdd12 sg13_lv_pmos w=50u l=0.5u ng=10 $ weak inversion at 62.5 uA, pmos W/L 10/0.5 per 12.5 uA
xdp2 dump dump dps vdd12 sg13_lv_pmos w=50u l=0.5u ng=10
xdxd dx dx vss vss sg13_lv_nmos w=20u l=1u ng=5
xdxm dump dx vss vss sg13_lv_nmos w=20u l=1u ng=5
xdnt dns ntail vss vss sg13_lv_nmos w=48u l=1u ng=12 $ 150 uA tail, the only working pair at 0.80 V at slow
xdn1 dy out dns vss sg13_lv_nmos w=24u l=0.5u ng=6 $ weak inversion at 75 uA, nmos W/L 4/0.5 per 12.5 uA
xdn2 dump dump dns vss sg13_lv_nmos w=24u l=0.5u ng=6
xdyd dy dy vdd12 vdd12 sg13_lv_pmos w=60u l=1u ng=12
xdym dump dy vdd12 vdd12 sg13_lv_pmos w=60u l=1u ng=12
xcdump dump vss cap_cmim w=36.5u l=36.5u $ 2.0 pF, holds dump through short unequal pulses

.ends spremo_cp
