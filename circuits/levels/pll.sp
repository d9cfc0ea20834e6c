* Spremo PLL top

.subckt spremo_pll vdd12 vss ref bias_en ldo_en vco_en cp_en mode_even band0 band1 band2
+ icp_even div_sel_8 out_en_a out_en_b clk_a clk_b fb_cal vctrl_hold

* bias and regulator
xbias vdd12 vss bias_en vref isnk_ldo isnk_cp isnk_vco_a isnk_vco_b isrc_div1 isrc_div2 isrc_divd isrc_c2c spremo_bias
xldo vdd12 vss ldo_en vref isnk_ldo vdd10 spremo_ldo

* phase detector, pump and filter
xpfd vdd12 vdd10 vss ref fb up upb dn dnb spremo_pfd
xcp vdd12 vss cp_en isnk_cp icp_even up upb dn dnb cpout vctrl_hold spremo_cp
xlf cpout vctrl vss spremo_lf

* oscillator
xvco vdd10 vdd12 vss vco_en vctrl_hold isnk_vco_a isnk_vco_b mode_even band0 band1 band2 vctrl ap an bp bn spremo_vco

* prescaler on tank A and its dummy on tank B
xdiv1 vdd10 vss isrc_div1 ap an d1p d1n spremo_cml_div2 first=1
xdivd vdd10 vss isrc_divd bp bn ddp ddn spremo_cml_div2 first=1
xdiv2 vdd10 vss isrc_div2 d1p d1n d2p d2n spremo_cml_div2

* feedback and output clocks
xc2c vdd10 vss isrc_c2c d2p d2n clk4 spremo_cml2cmos
xdiv68 vdd10 vss clk4 div_sel_8 fb spremo_tspc_div68
xdivcal vdd10 vss fb fb_cal spremo_tspc_div2
xouta vdd10 vss out_en_a clk4 clk_a spremo_outbuf
xoutb vdd10 vss out_en_b clk4 clk_b spremo_outbuf

* wire estimates
* The pump and filter sit beside the PFD, while vctrl runs about 300 um to both oscillator cores.
cw_up up vss 8f $ PFD to pump, about 50 um, one of four matched lines
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f
cw_cpout cpout vss 10f $ pump to filter input, about 50 um, small beside C2
cw_vctrl vctrl vss 50f $ filter to both cores, about 300 um with ground shields either side, counted in C3
cw_d2p d2p vss 8f $ second divider to the converter, about 50 um
cw_d2n d2n vss 8f
cw_fb fb vss 5f
cw_clk4 clk4 vss 10f
cw_d1p d1p vss 5f
cw_d1n d1n vss 5f
cw_ddp ddp vss 5f
cw_ddn ddn vss 5f

.ends
