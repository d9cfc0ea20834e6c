* TSPC divide-by-2
.subckt spremo_tspc_div2 vdd10 vss clk out

* sample the inverted output
xp1 x1 state_b vdd10 vdd10 sg13_lv_pmos w=0.6u l=0.13u ng=1    $ near minimum, 139 ps per stage against the 4.2 ns clock period, fan-out-of-4 delay table, Wn=1 at slow, 1.0 V
xp2 a clk x1 vdd10 sg13_lv_pmos w=0.6u l=0.13u ng=1
xn1 a state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp3 b clk vdd10 vdd10 sg13_lv_pmos w=0.6u l=0.13u ng=1
xn2 b a y vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn3 y clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp4 state_b b vdd10 vdd10 sg13_lv_pmos w=0.6u l=0.13u ng=1
xn4 state_b clk z vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn5 z b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* buffer the output
xbufp buffer state_b vdd10 vdd10 sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufn buffer state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xoutp out buffer vdd10 vdd10 sg13_lv_pmos w=1.2u l=0.13u ng=1   $ 5 fF logic input, fan-out near 3 from the 0.6 um buffer
xoutn out buffer vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends spremo_tspc_div2
