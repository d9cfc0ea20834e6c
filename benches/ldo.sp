* Spremo regulator testbench

* supplies
vdd12 vdd12 0 dc {vdd} sin({vdd} 0 1meg)
ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vmq vdd12 vdd12ldo 0

* bias, other outputs parked on their rails
xbias vdd12 0 en vbias ibias spark spark spark 0 0 0 0 spremo_bias
vpark vdd12 spark 0

* vref trim source, 0 V except in the tolerance-end cases
vofs vref vbias dc 0 pwl(0 0 1 0)

xldo vdd12ldo 0 en vref ibias vdd10 spremo_ldo

* load, with a resistor that only the start-up case uses
iload vdd10 0 dc 22m pulse(22m 22m 0 10n 10n 1 2)
rstart vdd10 0 1e9

.control
set wr_singlescale
set wr_vecnames

* regulate at 22 mA and 8 mA
op
let supply_v = v(vdd12)
set supply_v = "$&supply_v"
let vref_v = v(vref)
let trim_high = 0.51 - v(vref)
set trim_high = "$&trim_high"
let trim_low = 0.49 - v(vref)
set trim_low = "$&trim_low"
let vdd10_22ma_v = v(vdd10)
let vdd10_settled = v(vdd10)*0.98
set vdd10_settled = "$&vdd10_settled"
let ldo_iq22_ua = (i(vmq) - 22m)*1e6
print vref_v vdd10_22ma_v ldo_iq22_ua
alter iload dc=8m
op
let vdd10_8ma_v = v(vdd10)
let ldo_iq_ua = (i(vmq) - 8m)*1e6
print vdd10_8ma_v ldo_iq_ua

* check regulation at 1.12 V in, 22 mA, vref at 0.51 V for 1.02 V out
alter iload dc=22m
alter vofs dc=$trim_high
op
let high_ref = v(vdd10)
set high_ref = "$&high_ref"
alter vdd12 dc=1.12
op
let ldo_dropout_v = v(vdd10)
let ldo_dropout_drop_mv = ($high_ref - v(vdd10))*1e3
print ldo_dropout_v ldo_dropout_drop_mv
alter vdd12 dc=$supply_v
alter vofs dc=0

* step the load 8 to 22 mA and back
* The tran starts from the operating point, so the output is flat until the first step at 0.2 us.
alter @iload[pulse] = [ 8m 22m 0.2u 10n 10n 1u 10u ]
tran 0.4n 1.7u
meas tran vdd10_before avg v(vdd10) from=0 to=0.2u
meas tran vdd10_low min v(vdd10) from=0.2u to=1.2u
meas tran vdd10_high max v(vdd10) from=1.2u to=1.7u
meas tran vdd10_after avg v(vdd10) from=1u to=1.2u
let ldo_undershoot_mv = (vdd10_before - vdd10_low)*1e3
let ldo_overshoot_mv = (vdd10_high - vdd10_after)*1e3
print ldo_undershoot_mv ldo_overshoot_mv
wrdata ldo_step v(vdd10)

* ring with a 1 mA load step at both ends of the load range
* The ratio of the overshoot to the first dip gives the damping, read as a second-order phase margin.
* Each step comes at 50 ns, since the output is flat from the operating point until then.
alter @iload[pulse] = [ 21m 22m 50n 1n 1n 1 2 ]
tran 0.1n 0.35u
meas tran ring22_final avg v(vdd10) from=0.25u to=0.35u
meas tran ring22_dip min v(vdd10) from=50n to=0.1u
meas tran ring22_tdip min_at v(vdd10) from=50n to=0.1u
meas tran ring22_peak max v(vdd10) from=ring22_tdip to=0.2u
let ldo_ring22_ratio = max((ring22_peak - ring22_final)/(ring22_final - ring22_dip), 0)
let ring22_log = ln(max(ldo_ring22_ratio, 1e-3))
let ring22_zeta = -ring22_log/sqrt(pi^2 + ring22_log^2)
let ldo_pm22_deg = 180/pi*atan(2*ring22_zeta/sqrt(sqrt(1 + 4*ring22_zeta^4) - 2*ring22_zeta^2))
print ldo_ring22_ratio ldo_pm22_deg
wrdata ldo_ring22 v(vdd10)
alter @iload[pulse] = [ 8m 9m 50n 1n 1n 1 2 ]
tran 0.1n 0.35u
meas tran ring8_final avg v(vdd10) from=0.25u to=0.35u
meas tran ring8_dip min v(vdd10) from=50n to=0.1u
meas tran ring8_tdip min_at v(vdd10) from=50n to=0.1u
meas tran ring8_peak max v(vdd10) from=ring8_tdip to=0.2u
let ldo_ring8_ratio = max((ring8_peak - ring8_final)/(ring8_final - ring8_dip), 0)
let ring8_log = ln(max(ldo_ring8_ratio, 1e-3))
let ring8_zeta = -ring8_log/sqrt(pi^2 + ring8_log^2)
let ldo_pm8_deg = 180/pi*atan(2*ring8_zeta/sqrt(sqrt(1 + 4*ring8_zeta^4) - 2*ring8_zeta^2))
print ldo_ring8_ratio ldo_pm8_deg
wrdata ldo_ring8 v(vdd10)

* put 20 mV at 1 MHz on vdd12 with 22 mA load
* The ripple settles within 0.1% by 2.5 us, so one period from 3 us gives the amplitude.
alter @iload[pulse] = [ 22m 22m 0 10n 10n 1 2 ]
alter @vdd12[sin] = [ $supply_v 0.02 1meg ]
tran 5n 4u
meas tran ripple_max max v(vdd10) from=3u to=4u
meas tran ripple_min min v(vdd10) from=3u to=4u
let ldo_ripple_mv = (ripple_max - ripple_min)/2*1e3
print ldo_ripple_mv
wrdata ldo_ripple v(vdd12) v(vdd10) v(vref)

* repeat with vref at the high tolerance end
alter @vofs[pwl] = [ 0 $trim_high 1 $trim_high ]
tran 5n 4u
meas tran ripple_high_max max v(vdd10) from=3u to=4u
meas tran ripple_high_min min v(vdd10) from=3u to=4u
let ldo_ripple_high_mv = (ripple_high_max - ripple_high_min)/2*1e3
print ldo_ripple_high_mv

* and at the low tolerance end
alter @vofs[pwl] = [ 0 $trim_low 1 $trim_low ]
tran 5n 4u
meas tran ripple_low_max max v(vdd10) from=3u to=4u
meas tran ripple_low_min min v(vdd10) from=3u to=4u
let ldo_ripple_low_mv = (ripple_low_max - ripple_low_min)/2*1e3
print ldo_ripple_low_mv
alter @vofs[pwl] = [ 0 0 1 0 ]
alter @vdd12[sin] = [ $supply_v 0 1meg ]

* start bias and regulator from en into a resistor that draws 8 mA at 1 V
alter @iload[pulse] = [ 0 0 0 10n 10n 1 2 ]
alter rstart = 125
alter @ven[pwl] = [ 0 0 0.1u 0 0.11u $supply_v ]
tran 2n 3u
meas tran t_ldo_up when v(vdd10)=$vdd10_settled rise=1
let ldo_start_ns = (t_ldo_up - 0.1u)*1e9
print ldo_start_ns
wrdata ldo_start v(en) v(vref) v(vdd10)

* check the disabled state with the start-up resistor as load
alter iload dc=0
alter ven dc=0
op
let ldo_off_v = v(vdd10)
let ldo_off_ua = i(vmq)*1e6
print ldo_off_v ldo_off_ua
.endc
.end
