Regulator output noise with its bias
.param load=15m

* Supplies
vdd12 vdd12 0 dc {vdd} ac 1
ven en 0 {vdd}

* Bias, other outputs parked on their rails
xbias vdd12 0 en vref ibias spark spark spark 0 0 0 0 spremo_bias
vpark vdd12 spark 0

* Regulator with the oscillator and dividers as a current load
xldo vdd12 0 en vref ibias vdd10 spremo_ldo
iload vdd10 0 {load}

.option sparse

.control
set wr_singlescale
set wr_vecnames
op
let ldo_noise_vdd10_v = v(vdd10)
print ldo_noise_vdd10_v
noise v(vdd10) vdd12 dec 10 1e4 1e8
setplot previous
let ldo_density = onoise_spectrum^2
wrdata ldo_noise.dat ldo_density
let ldo_1mhz = ldo_density[20]
echo "ldo_noise_1mhz_v2_per_hz = $&ldo_1mhz"
.endc

.end
