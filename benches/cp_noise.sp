Charge pump output noise at lock and loop filter noise on vctrl

.param even=0 vlock=0.55 cin=1.8p upon=1 dnon=1

* Supplies and bias
vsup vdd12 0 {vdd}
ibias ibs 0 25u
ven en 0 {vdd}
vicp icp 0 {even*vdd}

* Pump with static up and down levels, its vctrl hold off, output held at the lock voltage
vup ups 0 {upon*vdd}
vupb upbs 0 {(1-upon)*vdd}
vdn dns 0 {dnon*vdd}
vdnb dnbs 0 {(1-dnon)*vdd}
xcp vdd12 0 en ibs icp ups upbs dns dnbs out 0 spremo_cp
vout out 0 dc {vlock} ac 1
hsense sense 0 vout 1

* Filter with the varactor gates on vctrl, its input left to the pump
* The 1 Tohm path only sets the DC level, and its noise current is far below the resistors'.
xlf in vctrl 0 spremo_lf
cgates vctrl 0 {cin}
vpark park 0 {vlock}
rpark in park 1e12

.option sparse

.control
set wr_singlescale
set wr_vecnames

* Pump with both sides on, as in the reset overlap at lock
noise v(sense) vout dec 10 1e4 1e8
setplot previous
let cp_on_density = onoise_spectrum^2
wrdata cp_on.dat cp_on_density

* Pump with both sides off
setplot const
alterparam upon=0
alterparam dnon=0
reset
noise v(sense) vout dec 10 1e4 1e8
setplot previous
let cp_off_density = onoise_spectrum^2
wrdata cp_off.dat cp_off_density

* Filter resistors on vctrl with the loop open
noise v(vctrl) vout dec 10 1e4 1e8
setplot previous
let lf_density = onoise_spectrum^2
wrdata lf_noise.dat lf_density
let lf_1mhz = lf_density[20]
echo "lf_noise_1mhz_v2_per_hz = $&lf_1mhz"
.endc

.end
