* CML divide-by-2
.subckt spremo_cml_div2 vdd10 vss ibias inp inn outp outn params: first=0

* Set first=1 on the divider at the tank and on its dummy. Their hold pairs are halved so that the
* latches track up to 9.6 GHz at slow, while the second divider keeps full hold pairs because its
* clock from the first divider switches the tails only partly and a weaker hold stays balanced.

* bias the clock gates
* Hold the clock gates only 0.23 V above threshold, so that the 0.2 V peak clock from the first divider turns each switch nearly off.
xdiode ibias ibias vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1   $ gm/ID 7.2 at slow for 50 uA (36 uA/um, VGS 0.69 V), see nmos table L=0.13
xbias_p ibias ckp vss rppd w=0.5u l=10u                      $ 5 kohm, corner with the coupling cap near 300 MHz so the bias settles in 3 ns
xbias_n ibias ckn vss rppd w=0.5u l=10u

* couple the tank
xcouple_p inp ckp cap_cmim w=8u l=8u                         $ 96 fF, about twice the clock gate load, 15 fF differential input
xcouple_n inn ckn cap_cmim w=8u l=8u

* master latch, tracks while ckn is high
* The clock switches go straight to vss because a tail source does not fit under the pairs at 1.0 V.
* Lengthen one master load by 2% so that a noiseless simulation leaves the balanced state, which a real cell leaves on noise.
xmload_p vdd10 mp vss rppd w=1u l=3.6u                        $ 1 kohm, 0.5 V single-ended swing at slow, self-oscillation near 6 GHz input
xmload_n vdd10 mn vss rppd w=1u l=3.67u
xmdata_p mp outp mtrack vss sg13_lv_nmos w=12u l=0.13u ng=6   $ gm/ID 5.3 at slow for 0.6 mA (50 uA/um), see nmos table L=0.13 at 0.2 V
xmdata_n mn outn mtrack vss sg13_lv_nmos w=12u l=0.13u ng=6
xmhold_p mp mn mhold vss sg13_lv_nmos w={12u-6u*first} l=0.13u ng={6-3*first}    $ loop gain gm R near 3 at half current, half width at the tank
xmhold_n mn mp mhold vss sg13_lv_nmos w={12u-6u*first} l=0.13u ng={6-3*first}
xmclk_t mtrack ckn vss vss sg13_lv_nmos w=12u l=0.13u ng=6    $ clock switch and tail in one, 0.4 mA at the bias point (diode times 8.6)
xmclk_h mhold ckp vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* slave latch, tracks while ckp is high
xsload_p vdd10 outp vss rppd w=1u l=3.6u
xsload_n vdd10 outn vss rppd w=1u l=3.6u
xsdata_p outp mn strack vss sg13_lv_nmos w=12u l=0.13u ng=6
xsdata_n outn mp strack vss sg13_lv_nmos w=12u l=0.13u ng=6
xshold_p outp outn shold vss sg13_lv_nmos w={12u-6u*first} l=0.13u ng={6-3*first}
xshold_n outn outp shold vss sg13_lv_nmos w={12u-6u*first} l=0.13u ng={6-3*first}
xsclk_t strack ckp vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xsclk_h shold ckn vss vss sg13_lv_nmos w=12u l=0.13u ng=6

.ends spremo_cml_div2
