* Oscillator core

.subckt spremo_vco_core vdd10 vss en ibias mode_even vctrl tp tn

* Bias diode with self-biased cascode
* The 3 kohm drop from gmirror to ibias sets about 150 mV across the mirror devices.
xref_mirror refmid gmirror vdd10 vdd10 sg13_lv_pmos w=8u l=0.5u ng=2     $ one unit, 6.25 uA/um like the tail
xref_cascode gmirror ibias refmid vdd10 sg13_lv_pmos w=8u l=0.2u ng=2
xref_drop gmirror ibias vss rppd w=1u l=11u

* Disable pulls the mirror gate to the rail
xdisable gmirror en vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1

* Tail, 56 units always on for 2.8 mA
* The tail carries 4 mA in odd mode, not 5 mA, because at 5 mA a tank node swings 0.62 V at fast, code 0.
xtail_mirror tailmid gmirror vdd10 vdd10 sg13_lv_pmos w=448u l=0.5u ng=112   $ gm/ID 4.4 at slow, see pmos table L=0.5, |VDS| 0.2
xtail_cascode tail ibias tailmid vdd10 sg13_lv_pmos w=448u l=0.2u ng=112     $ gm/ID 7.5 at slow, see pmos table L=0.2, |VDS| 0.2

* Tail, 24 more units in odd mode for 4 mA
xodd_mirror oddmid gmirror vdd10 vdd10 sg13_lv_pmos w=192u l=0.5u ng=48
xodd_cascode tail gcasodd oddmid vdd10 sg13_lv_pmos w=192u l=0.2u ng=48

* Switch the odd-mode cascode gate
xmode_inv_p modeodd mode_even vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1
xmode_inv_n modeodd mode_even vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcas_pass ibias modeodd gcasodd vss sg13_lv_nmos w=2u l=0.13u ng=1
xcas_off gcasodd modeodd vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1

* Cross-coupled pair, bulk on the tail so that no drain junction sees the full swing
xpair_p tp tn tail tail sg13_lv_pmos w=96u l=0.13u ng=48   $ gm/ID 6.4 at slow for 2 mA, see pmos table L=0.13, start margin 1.55 at slow
xpair_n tn tp tail tail sg13_lv_pmos w=96u l=0.13u ng=48

* Varactor bias taps at 1.0, 0.90 and 0.75 V
xladder_top vdd10 tap90 vss rppd w=0.5u l=9.6u
xladder_mid tap90 tap75 vss rppd w=0.5u l=14.4u
xladder_bottom tap75 vss vss rppd w=0.5u l=72u
xdecouple90 tap90 vss cap_cmim w=25u l=25u
xdecouple75 tap75 vss cap_cmim w=25u l=25u

* Varactor slices, gate on vctrl and channel coupled to the tank
* Each slice leaves inversion as vctrl rises past its tap less |Vth|, so Kvco is positive.
* Almost all of the varactor sits on the 1.0 V tap behind a coupling capacitor about six times its own,
* because the full tank swing on the channel spreads its transition over the whole window.
* Larger slices on the lower taps only raise the mean gain, which leaves the top of the window below half of it,
* so the two lower slices are kept small.
xcouple_p1 tp varp1 cap_cmim w=5u l=5u
xvar_p1 varp1 vctrl varp1 varp1 sg13_lv_pmos w=4u l=0.25u ng=2
xbias_p1 varp1 tap75 vss rppd w=0.5u l=38u
xcouple_p2 tp varp2 cap_cmim w=5u l=5u
xvar_p2 varp2 vctrl varp2 varp2 sg13_lv_pmos w=4u l=0.25u ng=2
xbias_p2 varp2 tap90 vss rppd w=0.5u l=38u
xcouple_p3 tp varp3 cap_cmim w=50u l=50u                          $ 3.75 pF
xvar_p3 varp3 vctrl varp3 varp3 sg13_lv_pmos w=200u l=0.25u ng=100   $ 640 to 260 fF, cgg 3.2 and 1.3 fF/um at tt, see pmos table L=0.3
xbias_p3 varp3 vdd10 vss rppd w=0.5u l=38u

xcouple_n1 tn varn1 cap_cmim w=5u l=5u
xvar_n1 varn1 vctrl varn1 varn1 sg13_lv_pmos w=4u l=0.25u ng=2
xbias_n1 varn1 tap75 vss rppd w=0.5u l=38u
xcouple_n2 tn varn2 cap_cmim w=5u l=5u
xvar_n2 varn2 vctrl varn2 varn2 sg13_lv_pmos w=4u l=0.25u ng=2
xbias_n2 varn2 tap90 vss rppd w=0.5u l=38u
xcouple_n3 tn varn3 cap_cmim w=50u l=50u
xvar_n3 varn3 vctrl varn3 varn3 sg13_lv_pmos w=200u l=0.25u ng=100
xbias_n3 varn3 vdd10 vss rppd w=0.5u l=38u

.ends
