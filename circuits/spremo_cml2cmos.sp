* CML to CMOS converter
.subckt spremo_cml2cmos vdd10 vss ibias inp inn out

* mirror the bias
xdiode ibias ibias vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1    $ gm/ID 6.3 at slow for 20 uA (50 uA/um, VGS 0.73 V), see nmos table L=0.13

* couple the CML levels
xcouple_p inp gate_p cap_cmim w=6.3u l=6.3u                    $ 60 fF, four times the inverter gate
xcouple_n inn gate_n cap_cmim w=6.3u l=6.3u

* self-bias the first inverters
* Hold each first inverter at its own trip point through a feedback resistor, so the duty cycle does not depend on the CML common mode.
xfeed_p gate_p first_p vss rppd w=0.5u l=38u                    $ 20 kohm, corner near 100 MHz
xfeed_n gate_n first_n vss rppd w=0.5u l=38u
xfirstp_p first_p gate_p vdd10 vdd10 sg13_lv_pmos w=6u l=0.13u ng=3
xfirstn_p first_p gate_p foot_p vss sg13_lv_nmos w=3u l=0.13u ng=2
xfoot_p foot_p ibias vss vss sg13_lv_nmos w=8u l=0.13u ng=4     $ starves the inverter to 0.4 mA, twenty times the diode at the same 50 uA/um, see nmos table L=0.13
xfirstp_n first_n gate_n vdd10 vdd10 sg13_lv_pmos w=6u l=0.13u ng=3
xfirstn_n first_n gate_n foot_n vss sg13_lv_nmos w=3u l=0.13u ng=2
xfoot_n foot_n ibias vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* square up both phases
xsecondp_p second_p first_p vdd10 vdd10 sg13_lv_pmos w=8u l=0.13u ng=4
xsecondn_p second_p first_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xsecondp_n second_n first_n vdd10 vdd10 sg13_lv_pmos w=8u l=0.13u ng=4
xsecondn_n second_n first_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* tie the phases together
xkeepp_p second_p second_n vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1    $ a quarter of the main inverter
xkeepn_p second_p second_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkeepp_n second_n second_p vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1
xkeepn_n second_n second_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* drive the output
xdummyp dummy second_p vdd10 vdd10 sg13_lv_pmos w=8u l=0.13u ng=4      $ equal load on the unused phase
xdummyn dummy second_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xoutp out second_n vdd10 vdd10 sg13_lv_pmos w=8u l=0.13u ng=4         $ 40 fF of divider and buffer inputs, fan-out near 2 from the 4 um inverter, fan-out-of-4 delay table, Wn=4 at slow, 1.0 V
xoutn out second_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends spremo_cml2cmos
