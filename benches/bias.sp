* Spremo bias testbench

* supplies
vdd12 vdd12 0 dc {vdd} pwl(0 0 1u {vdd})
vdd10 vdd10 0 1.0
ven en 0 dc {vdd} pwl(0 0 1u {vdd})

vmbias vdd12 vdd12bias 0
xbias vdd12bias 0 en vref sldo scp sva svb rd1 rd2 rdd rc2c spremo_bias

* sink loads, the consumers' PMOS diodes
vmldo dldo sldo 0
xdldo dldo dldo vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=2
vmcp dcp scp 0
xdcp dcp dcp vdd12 vdd12 sg13_lv_pmos w=20u l=1u ng=4
xccp dcp vdd12 cap_cmim w=26u l=26u

* oscillator reference diodes with their self-biased cascodes
vmva dva sva 0
xmirva midva gva vdd10 vdd10 sg13_lv_pmos w=8u l=0.5u ng=2
xcasva gva dva midva vdd10 sg13_lv_pmos w=8u l=0.2u ng=2
xdropva gva dva 0 rppd w=1u l=11u
vmvb dvb svb 0
xmirvb midvb gvb vdd10 vdd10 sg13_lv_pmos w=8u l=0.5u ng=2
xcasvb gvb dvb midvb vdd10 sg13_lv_pmos w=8u l=0.2u ng=2
xdropvb gvb dvb 0 rppd w=1u l=11u

* source loads, the prescaler diodes with their clock gate resistors
vmd1 rd1 dd1 0
xdd1 dd1 dd1 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
xrd1p dd1 ckd1p 0 rppd w=0.5u l=10u
xrd1n dd1 ckd1n 0 rppd w=0.5u l=10u
vmd2 rd2 dd2 0
xdd2 dd2 dd2 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
xrd2p dd2 ckd2p 0 rppd w=0.5u l=10u
xrd2n dd2 ckd2n 0 rppd w=0.5u l=10u
vmdd rdd ddd 0
xddd ddd ddd 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
xrddp ddd ckddp 0 rppd w=0.5u l=10u
xrddn ddd ckddn 0 rppd w=0.5u l=10u

* converter diode and its inverter feet
vmc2c rc2c dc2c 0
xdc2c dc2c dc2c 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
xfootp vdd10 dc2c 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xfootn vdd10 dc2c 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* oscillator pair device at 50 times isnk_vco_a, for the constant-gm check
* The controlled source stands for the core's tail mirror and is a probe only.
fcore dcore 0 vmva 50
xcore dcore dcore vdd10 vdd10 sg13_lv_pmos w=160u l=0.13u ng=32

.control
set wr_singlescale
set wr_vecnames

* measure the operating point
op
let vref_v = v(vref)
let isnk_ldo_ua = i(vmldo)*1e6
let isnk_cp_ua = i(vmcp)*1e6
let isnk_vco_a_ua = i(vmva)*1e6
let isnk_vco_b_ua = i(vmvb)*1e6
let isrc_div1_ua = i(vmd1)*1e6
let isrc_div2_ua = i(vmd2)*1e6
let isrc_divd_ua = i(vmdd)*1e6
let isrc_c2c_ua = i(vmc2c)*1e6
let supply_ua = i(vmbias)*1e6
let gm_core_ms = @n.xcore.nsg13_lv_pmos[gm]*1e3
print vref_v isnk_ldo_ua isnk_cp_ua isnk_vco_a_ua isnk_vco_b_ua
print isrc_div1_ua isrc_div2_ua isrc_divd_ua isrc_c2c_ua supply_ua gm_core_ms
let supply_v = v(vdd12)
set supply_v = "$&supply_v"
let vref_settled = v(vref)*0.98
let iva_settled = i(vmva)*0.98
set vref_settled = "$&vref_settled"
set iva_settled = "$&iva_settled"

* check the disabled state
alter ven dc=0
op
let vref_off_v = v(vref)
let off_ua = (abs(i(vmldo))+abs(i(vmcp))+abs(i(vmva))+abs(i(vmvb))+abs(i(vmd1))+abs(i(vmd2))+abs(i(vmdd))+abs(i(vmc2c)))*1e6
let supply_off_ua = i(vmbias)*1e6
print vref_off_v off_ua supply_off_ua

* start from zero on a 1 us supply ramp
tran 2n 6u uic
meas tran t_vref when v(vref)=$vref_settled rise=1
meas tran t_iva when i(vmva)=$iva_settled rise=1
let bias_start_ns = max(t_vref, t_iva)*1e9
print bias_start_ns
wrdata bias_start v(vdd12) v(vref) i(vmva) i(vmd1)

* start from en with the supply present
alter @vdd12[pwl] = [ 0 $supply_v 1 $supply_v ]
alter @ven[pwl] = [ 0 0 0.1u 0 0.15u $supply_v ]
tran 2n 3u
meas tran t_en_vref when v(vref)=$vref_settled rise=1
meas tran t_en_iva when i(vmva)=$iva_settled rise=1
let bias_en_start_ns = (max(t_en_vref, t_en_iva) - 0.1u)*1e9
print bias_en_start_ns
wrdata bias_en_start v(en) v(vref) i(vmva) i(vmd1)
.endc
.end
