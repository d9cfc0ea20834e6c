Output buffers enabled and disabled

* supplies
vsupply12 vdd12 0 {vdd}
vsupply10 vdd10 0 {1.0+(vdd-1.2)/3}
vsense_on vdd10 vdd10_on 0
vsense_off vdd10 vdd10_off 0

* clock at 1.92 GHz with real edges
vclock drive 0 pulse(0 {1.0+(vdd-1.2)/3} 0 40p 40p 220p 520.8p)
rsource drive clock 200

* enable levels
venable enable 0 {vdd}
vdisable disable 0 0

* buffers into their pads
xon vdd10_on 0 enable clock clk_on spremo_outbuf
xoff vdd10_off 0 disable clock clk_off spremo_outbuf
cload_on clk_on 0 100f
cload_off clk_off 0 100f

.control
option method=trap
tran 2p 12n

* measure the enabled output
meas tran on_low when v(clk_on)=0.1 rise=1 td=5n
meas tran on_high when v(clk_on)=0.9 rise=1 td=$&on_low
meas tran on_top when v(clk_on)=0.9 fall=1 td=$&on_high
meas tran on_bottom when v(clk_on)=0.1 fall=1 td=$&on_top
let outbuf_rise_ps = (on_high-on_low)*1e12
let outbuf_fall_ps = (on_bottom-on_top)*1e12
print outbuf_rise_ps
print outbuf_fall_ps
meas tran on_max max v(clk_on) from=5n to=12n
meas tran on_min min v(clk_on) from=5n to=12n
let outbuf_swing_v = on_max-on_min
print outbuf_swing_v
meas tran on_a avg i(vsense_on) from=5.2083n to=11.4583n
let outbuf_on_ma = on_a*1e3
print outbuf_on_ma

* measure the disabled output
meas tran off_max max v(clk_off) from=1n to=12n
let outbuf_off_max_v = off_max
print outbuf_off_max_v
meas tran off_a avg i(vsense_off) from=5.2083n to=11.4583n
let outbuf_off_ua = off_a*1e6
print outbuf_off_ua
.endc
.end
