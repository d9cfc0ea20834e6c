* CML to CMOS converter
.subckt spremo_cml2cmos vdd10 vss ibias inp inn out

* mirror the bias
xdiode ibias ibias vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1    $ gm/ID 6.3 at slow for 20 uA (50 uA/um, VGS 0.73 V), see nmos table L=0.13
xtail tail ibias vss vss sg13_lv_nmos w=8u l=0.13u ng=4        $ twenty times the diode, 0.4 mA at every corner

* amplify the CML levels
* Take the CML outputs DC coupled into a pair with a mirror load, so that the gain comes from a fixed
* tail current. Self-biased inverters sat at their trip point near threshold at ss and -40 C and gave
* less than half a swing at 1.92 GHz.
xpair_n mirror inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2     $ 0.2 mA each at balance, gm/ID 6.3 at slow (50 uA/um), see nmos table L=0.13
xpair_p amp inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmirror_d mirror mirror vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=2
xmirror_o amp mirror vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=2

* square up
* Skew the first inverter to a low trip point, because amp rises through the mirror more slowly than it falls.
* A 2:1 inverter gave 57% duty cycle at slowcold, this one gives 52% there and 49% at fasthot.
xsecondp second amp vdd10 vdd10 sg13_lv_pmos w=1.8u l=0.13u ng=1
xsecondn second amp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xthirdp third second vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=2     $ fan-out near 3 per stage, fan-out-of-4 delay table, Wn=2 at slow, 1.0 V
xthirdn third second vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* drive the output
xoutp out third vdd10 vdd10 sg13_lv_pmos w=8u l=0.13u ng=4         $ 40 fF of divider and buffer inputs, fan-out near 2, fan-out-of-4 delay table, Wn=4 at slow, 1.0 V
xoutn out third vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends spremo_cml2cmos
