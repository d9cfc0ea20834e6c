* Spremo tristate PFD

.subckt spremo_pfd vdd12 vdd10 vss ref fb up upb dn dnb

* ref input buffer, first stage on vdd10
* The ref stage has a strong pmos so that its threshold sits near 0.6 V, the middle of the 1.2 V ref swing,
* while the fb stage switches near 0.5 V, the middle of its 1.0 V swing. Equal-time edges then switch together.
xr1n r1 ref vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ about 7 fF with the pmos on the 200 ohm source
xr1p r1 ref vdd10 vdd10 sg13_lv_pmos w=6u l=0.13u ng=1 $ 7.5 times the nmos, set with the pfd bench offset at tt
xr2n ri r1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ doubled with the pulse gate inputs, fan-out about 2
xr2p ri r1 vdd12 vdd12 sg13_lv_pmos w=5u l=0.13u ng=1

* fb input buffer, first stage on vdd10
xf1n f1 fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fan-out-of-4 delay table Wn=1 at tt, 1.0 V
xf1p f1 fb vdd10 vdd10 sg13_lv_pmos w=2.5u l=0.13u ng=1 $ threshold near 0.5 V
xf2n fi f1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xf2p fi f1 vdd12 vdd12 sg13_lv_pmos w=5u l=0.13u ng=1

* up side, armed node
* The armed node floats while ri is high. Its precharge waits for ri low and reset low, so that a reset
* that ends while ri is still high cannot arm the detector again.
xua1p ua_s rst vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge has half a period, minimum size
xua2p ua ri ua_s vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xua1n ua rst vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1 $ in the reset loop, discharges the 12 um of pulse-gate inputs

* up side, pulse gate (uy low while up)
* The gate has no pull-up from ri, so uy holds low when ri falls first and the range stays 2 pi.
xuy1p uy ua vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u ng=1 $ ends the pulse, wide because it closes the reset loop
xuy1n uy ri uy_s vss sg13_lv_nmos w=4u l=0.13u ng=1 $ starts the pulse, ri on top as the later input, wide so that uy settles low well before the reset
xuy2n uy_s ua vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* down side, armed node
xda1p da_s rst vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xda2p da fi da_s vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xda1n da rst vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1

* down side, pulse gate (dy low while dn)
xdy1p dy da vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u ng=1
xdy1n dy fi dy_s vss sg13_lv_nmos w=4u l=0.13u ng=1
xdy2n dy_s da vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* reset gate, high when both pulse gates are low
* The series pmos load their gates more when the other input is already low, so the later pulse gate
* falls a little slower and the gain near lock rises. They are kept at 3.6 um to bound that coupling.
xrs1p rs_s uy vdd12 vdd12 sg13_lv_pmos w=3.6u l=0.13u ng=1
xrs2p rst dy rs_s vdd12 sg13_lv_pmos w=3.6u l=0.13u ng=1
xrs1n rst uy vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 $ end of reset is not timed, small load on uy
xrs2n rst dy vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1

* up drivers
* Both drivers fall fast and rise slowly, so the output switch turns on before the dump switch turns off
* and the dump switch turns on before the output switch turns off. The up sources never float.
* Every driver node must reach its rail within the pulse, because a node that turns back early makes
* the pulse end depend on the pulse length and raises the gain near lock.
xux1n ux uy vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 $ fan-out about 2, ux reaches the rail at every corner
xux1p ux uy vdd12 vdd12 sg13_lv_pmos w=2.8u l=0.13u ng=1
xux2n upb ux vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ fast turn-on of the output switches, 14.2 um of pmos gate
xux2p upb ux vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 $ slow turn-off, about half the pull-down strength
xutn uy vdd12 uz vss sg13_lv_nmos w=1.4u l=0.13u ng=1 $ pass gate matches the delay of the first inverter
xutp uy vss uz vdd12 sg13_lv_pmos w=2.8u l=0.13u ng=1
xux3n up uz vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast turn-on of the dump switches
xux3p up uz vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 $ slow turn-off, after the output switches are on

* down drivers, rising fast and falling slowly for the nmos switches
xdx1n dx dy vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
xdx1p dx dy vdd12 vdd12 sg13_lv_pmos w=2.8u l=0.13u ng=1
xdx2n dnb dx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ slow turn-off of the dump switches
xdx2p dnb dx vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 $ fast turn-on, 8.6 um of nmos gate
xdtn dy vdd12 dz vss sg13_lv_nmos w=1.4u l=0.13u ng=1
xdtp dy vss dz vdd12 sg13_lv_pmos w=2.8u l=0.13u ng=1
xdx3n dn dz vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 $ slow turn-off, so dnb rises first, trimmed on the pfd bench at tt and fast
xdx3p dn dz vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 $ fast turn-on

.ends spremo_pfd
