* Output clock buffer
.subckt spremo_outbuf vdd10 vss en in out

* gate the clock
* en swings to vdd12, which keeps its pmos off when high and stays within the lv limit.
xgatep_i gated in vdd10 vdd10 sg13_lv_pmos w=1u l=0.13u ng=1
xgatep_e gated en vdd10 vdd10 sg13_lv_pmos w=1u l=0.13u ng=1
xgaten_i gated in gx vss sg13_lv_nmos w=1u l=0.13u ng=1
xgaten_e gx en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* taper up to the load
xfirstp first gated vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1      $ fan-out near 3 per stage, below the fan-out-of-4 delay table entry Wn=1 at slow, 1.0 V (139 ps)
xfirstn first gated vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsecondp second first vdd10 vdd10 sg13_lv_pmos w=6u l=0.13u ng=3
xsecondn second first vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xoutp out second vdd10 vdd10 sg13_lv_pmos w=16u l=0.13u ng=8        $ 100 fF is fan-out 2 of this 8 um inverter (47 fF input, fan-out-of-4 delay table, Wn=4 at slow, 1.0 V), 114 ps rise at slow
xoutn out second vss vss sg13_lv_nmos w=8u l=0.13u ng=4

.ends spremo_outbuf
