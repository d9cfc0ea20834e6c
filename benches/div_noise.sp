Converter edge noise at its switching point
.param fdrive=5.76e9

* Supplies and bias
vsupply10 vdd10 0 dc 1.0 ac 1
ibias_div1 vdd10 bias_div1 50u
ibias_div2 vdd10 bias_div2 50u
ibias_c2c vdd10 bias_c2c 20u
ibias_quiet vdd10 bias_quiet 20u
vselect select 0 0
venable enable 0 {vdd}

* Tank-level drive through the tank's own resistance
vdrive_p drive_p 0 sin(0 0.4 {fdrive})
vdrive_n drive_n 0 sin(0 -0.4 {fdrive})
rsource_p drive_p tank_p 150
rsource_n drive_n tank_n 150

* Both CML stages ahead of the converter, which drives the feedback divider and both buffers
xdiv1 vdd10 0 bias_div1 tank_p tank_n half_p half_n spremo_cml_div2 first=1
xdiv2 vdd10 0 bias_div2 half_p half_n quarter_p quarter_n spremo_cml_div2
xc2c vdd10 0 bias_c2c quarter_p quarter_n clock spremo_cml2cmos
xdiv68 vdd10 0 clock select fb spremo_tspc_div68
xouta vdd10 0 enable clock clk_a spremo_outbuf
xoutb vdd10 0 enable clock clk_b spremo_outbuf
cw_half_p half_p 0 5f
cw_half_n half_n 0 5f
cw_quarter_p quarter_p 0 5f
cw_quarter_n quarter_n 0 5f
cw_clock clock 0 15f
cpfd fb 0 10f
cload_a clk_a 0 100f
cload_b clk_b 0 100f

* A second converter with the same load, held at balance through the CML load resistance
vbalance balance 0 0.75
rquiet_p balance quiet_p 1k
rquiet_n balance quiet_n 1k
xquiet vdd10 0 bias_quiet quiet_p quiet_n quiet_clock spremo_cml2cmos
xquiet_div68 vdd10 0 quiet_clock select quiet_fb spremo_tspc_div68
xquiet_outa vdd10 0 enable quiet_clock quiet_a spremo_outbuf
xquiet_outb vdd10 0 enable quiet_clock quiet_b spremo_outbuf
cquiet_clock quiet_clock 0 15f
cquiet_fb quiet_fb 0 10f
cquiet_a quiet_a 0 100f
cquiet_b quiet_b 0 100f

* Step 200 times a cycle of the converter's 1.44 GHz amplifier node, where the slope is read
* Halving this step moves the slope by 0.2% and the noise by less than 0.01%.
.csparam tstep={1/(50*fdrive)}
.csparam tstop={26/fdrive}
.csparam tmode={3n+8/fdrive}
.option sparse
.option method=trap

.control
set wr_singlescale
set wr_vecnames

* Run the chain and find the converter's input common mode over two of its periods
* Both the common mode and the slope are read over two converter periods from 3 ns, where the slope is
* within 0.3% of its value 3 ns later.
tran $&tstep $&tstop 0 $&tstep
set waveforms = $curplot
meas tran div_mode avg v(quarter_p) from=3n to=$&tmode
set mode_text = "$&div_mode"

* Find the amplifier node's level at balance on the held copy
alter vbalance dc = $mode_text
op
let balance_level = v(xquiet.amp)
print balance_level
set balance_text = "$&balance_level"

* Slope of the amplifier node through that level on its falling edge, which the clock's rising edge follows
setplot $waveforms
meas tran crossing when v(xc2c.amp)=$balance_text fall=2 td=3n
let before = crossing - 1p
let after = crossing + 1p
meas tran amp_before find v(xc2c.amp) at=$&before
meas tran amp_after find v(xc2c.amp) at=$&after
let div_slope_v_per_ps = (amp_before - amp_after)/2
print div_slope_v_per_ps

* Noise of the held copy at the same common mode
noise v(xquiet.amp) vsupply10 dec 10 1e4 2e10
let div_noise_rms_mv = onoise_total*1e3
print div_noise_rms_mv
setplot previous
let div_density = onoise_spectrum^2
wrdata div_noise.dat div_density
.endc

.end
