* Spremo tristate NAND PFD

.subckt spremo_pfd vdd12 vdd10 vss ref fb up upb dn dnb

* ref input buffer, first stage on vdd10
xr1n r1 ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the 200 ohm source
xr1p r1 ref vdd10 vdd10 sg13_lv_pmos w=2.5u l=0.13u ng=1 $ pmos 2.1 times weaker per um than nmos at 1.2 V
xr2n r2 r1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xr2p r2 r1 vdd12 vdd12 sg13_lv_pmos w=2.5u l=0.13u ng=1
xr3n rn r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives one NAND input of 6 um
xr3p rn r2 vdd12 vdd12 sg13_lv_pmos w=5u l=0.13u ng=1

* fb input buffer, a copy of the ref buffer
xf1n f1 fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf1p f1 fb vdd10 vdd10 sg13_lv_pmos w=2.5u l=0.13u ng=1
xf2n f2 f1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xf2p f2 f1 vdd12 vdd12 sg13_lv_pmos w=2.5u l=0.13u ng=1
xf3n fn f2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xf3p fn f2 vdd12 vdd12 sg13_lv_pmos w=5u l=0.13u ng=1

* up side, input gate
xua1n ua rn ua_s1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ ua starts both the pulse and the reset, fanout about 2
xua2n ua_s1 ubar vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xua1p ua rn vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1
xua2p ua ubar vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1

* up side, latch
xub1n ub ua ub_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ off the pulse path, kept small
xub2n ub_s1 uc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xub1p ub ua vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1
xub2p ub uc vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1
xuc1n uc ub uc_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xuc2n uc_s1 rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xuc1p uc ub vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1
xuc2p uc rst vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1

* up side, output gate (ubar low while up)
xuo1n ubar ua uo_s1 vss sg13_lv_nmos w=4u l=0.13u ng=1 $ three-high stack, sharp fall for a full-swing short pulse
xuo2n uo_s1 ub uo_s2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xuo3n uo_s2 rst vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xuo1p ubar ua vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xuo2p ubar ub vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xuo3p ubar rst vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1 $ ends the pulse, twice the other pull-ups for a sharp rise

* down side, input gate
xda1n da fn da_s1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xda2n da_s1 dbar vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xda1p da fn vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1
xda2p da dbar vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1

* down side, latch
xdb1n db da db_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xdb2n db_s1 dc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdb1p db da vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1
xdb2p db dc vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1
xdc1n dc db dc_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xdc2n dc_s1 rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdc1p dc db vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1
xdc2p dc rst vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1

* down side, output gate (dbar low while dn)
xdo1n dbar da do_s1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xdo2n do_s1 db do_s2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xdo3n do_s2 rst vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdo1p dbar da vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xdo2p dbar db vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xdo3p dbar rst vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1

* reset gate
xrs1n rst0 ua rs_s1 vss sg13_lv_nmos w=5u l=0.13u ng=1 $ four-high stack, wide for a sharp reset edge
xrs2n rs_s1 ub rs_s2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xrs3n rs_s2 da rs_s3 vss sg13_lv_nmos w=5u l=0.13u ng=1
xrs4n rs_s3 db vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xrs1p rst0 ua vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xrs2p rst0 ub vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xrs3p rst0 da vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xrs4p rst0 db vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1

* reset delay
* Two inverters hold the reset back for about two gate delays. Without them the later side's pulse
* stays below half swing at 100 ps phase error and the detector has a dead zone.
xrd1n rst1 rst0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrd1p rst1 rst0 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1
xrd2n rst rst1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ drives 17 um of reset inputs
xrd2p rst rst1 vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u ng=2

* up drivers, an inverter pair for upb and a pass gate plus inverter for up, two stages each
xux1n ux ubar vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xux1p ux ubar vdd12 vdd12 sg13_lv_pmos w=2.5u l=0.13u ng=1
xux2n upb ux vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ pump switch gates of about 15 fF
xux2p upb ux vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1
xutn ubar vdd12 uz vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pass gate matches the delay of the first inverter
xutp ubar vss uz vdd12 sg13_lv_pmos w=2.5u l=0.13u ng=1
xux3n up uz vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xux3p up uz vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1

* down drivers
xdx1n dx dbar vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdx1p dx dbar vdd12 vdd12 sg13_lv_pmos w=2.5u l=0.13u ng=1
xdx2n dnb dx vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdx2p dnb dx vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1
xdtn dbar vdd12 dz vss sg13_lv_nmos w=1u l=0.13u ng=1
xdtp dbar vss dz vdd12 sg13_lv_pmos w=2.5u l=0.13u ng=1
xdx3n dn dz vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdx3p dn dz vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=1

.ends spremo_pfd
