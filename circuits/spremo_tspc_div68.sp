* TSPC divide-by-6 or 8
.subckt spremo_tspc_div68 vdd10 vss clk div_sel_8 out

* halve the input
xap1 ax1 half_b vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1    $ full-rate stage, 2.1 GHz at slow with 139 ps per stage, fan-out-of-4 delay table, Wn=1 at slow, 1.0 V
xap2 aa clk ax1 vdd10 sg13_lv_pmos w=2u l=0.13u ng=1
xan1 aa half_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xap3 ab clk vdd10 vdd10 sg13_lv_pmos w=1.5u l=0.13u ng=1
xan2 ab aa ay vss sg13_lv_nmos w=2u l=0.13u ng=1
xan3 ay clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xap4 half_b ab vdd10 vdd10 sg13_lv_pmos w=3u l=0.13u ng=2
xan4 half_b clk az vss sg13_lv_nmos w=3u l=0.13u ng=2
xan5 az ab vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* invert the mode select
* div_sel_8 swings to vdd12, which keeps this pmos off when high and stays within the lv limit.
xselp select_b div_sel_8 vdd10 vdd10 sg13_lv_pmos w=0.3u l=0.13u ng=1
xseln select_b div_sel_8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* compute the next first bit
* The counter steps 00, 10, 01 in divide-by-3 and 00, 10, 11, 01 in divide-by-4, and every unused state falls into the cycle within two steps.
xinvp first first_b vdd10 vdd10 sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvn first first_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnextp_s nx second_n vdd10 vdd10 sg13_lv_pmos w=1.2u l=0.13u ng=1
xnextp_f next first nx vdd10 sg13_lv_pmos w=1.2u l=0.13u ng=1
xnextp_m next select_b nx vdd10 sg13_lv_pmos w=1.2u l=0.13u ng=1
xnextn_s next second_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnextn_f next first nm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnextn_m nm select_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* store the first bit, first_b is its complement
* Make each middle pull-down 1.5 to 2 times as wide as the clocked output stack, so that bb and cb fall before the output stack can pull first_b or second_n down for a bit that stays high.
xbp1 bx1 next vdd10 vdd10 sg13_lv_pmos w=1.2u l=0.13u ng=1
xbp2 ba half_b bx1 vdd10 sg13_lv_pmos w=1.2u l=0.13u ng=1
xbn1 ba next vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbp3 bb half_b vdd10 vdd10 sg13_lv_pmos w=1u l=0.13u ng=1
xbn2 bb ba by vss sg13_lv_nmos w=3u l=0.13u ng=1       $ twice xbn4, dip of first_b held above 0.5 V at fast
xbn3 by half_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xbp4 first_b bb vdd10 vdd10 sg13_lv_pmos w=2u l=0.13u ng=2
xbn4 first_b half_b bz vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xbn5 bz bb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* store the second bit from first_b, so second_n is its true value
xcp1 cx1 first_b vdd10 vdd10 sg13_lv_pmos w=1.2u l=0.13u ng=1
xcp2 ca half_b cx1 vdd10 sg13_lv_pmos w=1.2u l=0.13u ng=1
xcn1 ca first_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp3 cb half_b vdd10 vdd10 sg13_lv_pmos w=1u l=0.13u ng=1
xcn2 cb ca cy vss sg13_lv_nmos w=3u l=0.13u ng=1       $ 1.5 times xcn4, removes the fb runt at fast
xcn3 cy half_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xcp4 second_n cb vdd10 vdd10 sg13_lv_pmos w=3u l=0.13u ng=2
xcn4 second_n half_b cz vss sg13_lv_nmos w=2u l=0.13u ng=1
xcn5 cz cb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* drive the feedback output
* The output is the complement of the second bit, which saves an inverter delay, and the PFD uses rising edges only.
xoutp out second_n vdd10 vdd10 sg13_lv_pmos w=4u l=0.13u ng=2     $ 10 fF PFD input and the divide-by-2 clock, fan-out-of-4 delay table, Wn=2 at slow, 1.0 V (133 ps)
xoutn out second_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends spremo_tspc_div68
