Divider chain from the tank to the feedback clock

* Run the whole bench with chain_scope=1, or only the chain delay that the loop fit reads with chain_scope=0
.param chain_scope=1
.csparam scope={chain_scope}

* time plan
* With chain_scope=1, vdd10 starts 10 mV low, steps to nominal after the first fb edge and 10 mV high
* after two more, and each step has 2 ns to settle before the next edge that is measured.
.param tsettle=7n tfb={1/240e6}
.param tnominal={tsettle+tfb+50p}
.param thigh={tnominal+2n+2*tfb+50p}
.param vstep={0.01*chain_scope}
.csparam tsettle={tsettle}
.csparam tfb={tfb}
.csparam tmeasure={chain_scope*(tnominal+2n)+(1-chain_scope)*tsettle}
.csparam vlogic={vdd}
.csparam tstop={chain_scope*(tsettle+5*tfb+100p)+(1-chain_scope)*(tsettle+2*tfb+100p)}

* supplies
.param vcore={1.0+(vdd-1.2)/3}
vsupply12 vdd12 0 {vdd}
vsupply10 vdd10 0 pwl(0 {vcore-vstep} {tnominal} {vcore-vstep} {tnominal+100p} {vcore} {thigh} {vcore} {thigh+100p} {vcore+vstep})
vsense_div1 vdd10 vdd10_div1 0
vsense_div2 vdd10 vdd10_div2 0
vsense_c2c vdd10 vdd10_c2c 0
vsense_div68 vdd10 vdd10_div68 0
vsense_div2fb vdd10 vdd10_div2fb 0
vsense_outa vdd10 vdd10_outa 0
vsense_outb vdd10 vdd10_outb 0

* bias currents
ibias_div1 vdd12 bias_div1 50u
ibias_div2 vdd12 bias_div2 50u
ibias_c2c vdd12 bias_c2c 20u

* control levels
vselect select 0 0
venable enable 0 {vdd}

* tank-level drive through the tank's own resistance
vdrive_p drive_p 0 sin(0 0.4 5.76e9)
vdrive_n drive_n 0 sin(0 -0.4 5.76e9)
rsource_p drive_p tank_p 150
rsource_n drive_n tank_n 150

* chain
xdiv1 vdd10_div1 0 bias_div1 tank_p tank_n half_p half_n spremo_cml_div2 first=1
xdiv2 vdd10_div2 0 bias_div2 half_p half_n quarter_p quarter_n spremo_cml_div2
xc2c vdd10_c2c 0 bias_c2c quarter_p quarter_n clock spremo_cml2cmos
xdiv68 vdd10_div68 0 clock select fb spremo_tspc_div68
xdiv2fb vdd10_div2fb 0 fb fb_cal spremo_tspc_div2
xouta vdd10_outa 0 enable clock clk_a spremo_outbuf
xoutb vdd10_outb 0 enable clock clk_b spremo_outbuf

* loads
cpfd fb 0 10f
clogic fb_cal 0 5f
cload_a clk_a 0 100f
cload_b clk_b 0 100f
cw_half_p half_p 0 5f        $ wire estimate
cw_half_n half_n 0 5f        $ wire estimate
cw_quarter_p quarter_p 0 5f  $ wire estimate
cw_quarter_n quarter_n 0 5f  $ wire estimate
cw_clock clock 0 15f         $ wire estimate
cw_fb fb 0 5f                $ wire estimate

* Start the coupled clock bias near its level, so that the chain settles in 7 ns and not 15 ns
* Every run starts from zero with the supplies on instead of from an operating point. The TSPC counters
* have no unique DC state, and at slowcold no operating point was found at all. From zero, the 50 uA
* bias sources charge the coupling capacitors of both CML dividers with a 1.4 ns time constant.
.ic v(bias_div1)=0.66 v(bias_div2)=0.66 v(bias_c2c)=0.72
.ic v(xdiv1.ckp)=0.66 v(xdiv1.ckn)=0.66 v(xdiv2.ckp)=0.66 v(xdiv2.ckn)=0.66

.control
option method=trap
set mode_flags = ( )

foreach index 0 1
  setplot const
  if $index = 0
    set mode = odd
    set frequency = 5.76e9
    set ratio = 24
    set tstep = 3.4p
    let select_v = 0
  else
    set mode = even
    set frequency = 7.68e9
    set ratio = 32
    set tstep = 2.6p
    let select_v = vlogic
  end
  echo "div_chain: running $mode mode"

  * run the mode at about 50 steps a tank cycle
  alter @vdrive_p[sin] = [ 0 0.4 $frequency ]
  alter @vdrive_n[sin] = [ 0 -0.4 $frequency ]
  alter vselect dc = $&select_v
  tran $tstep $&tstop uic
  let period = 1/$frequency
  let tank = v(tank_p)-v(tank_n)
  let half = v(half_p)-v(half_n)
  let quarter = v(quarter_p)-v(quarter_n)

  * take two fb edges at nominal vdd10
  * The fb_cal divider loads fb differently in its two states, which moves alternate fb edges by up to
  * 0.6 ps, so the chain delay is the mean over two edges in a row.
  let fb1 = -1
  let fb2 = -1
  meas tran fb1 when v(fb)=0.5 rise=1 td=$&tmeasure
  meas tran fb2 when v(fb)=0.5 rise=2 td=$&tmeasure

  * pair the first fb edge with its cause
  let start = fb1-4*period
  meas tran clock_edge when v(clock)=0.5 rise=1 td=$&start
  let start = clock_edge-4*period
  meas tran quarter_edge when quarter=0 rise=1 td=$&start
  let start = quarter_edge-2*period
  meas tran half_edge when half=0 rise=1 td=$&start
  let start = half_edge-period
  meas tran tank_edge when tank=0 rise=1 td=$&start
  meas tran clka_edge when v(clk_a)=0.5 rise=1 td=$&clock_edge
  let chain_delay = ((fb1+fb2-$ratio*period)/2-tank_edge)*1e12
  let div68_delay = (fb1-clock_edge)*1e12
  let c2c_delay = (clock_edge-quarter_edge)*1e12
  let div2_delay = (quarter_edge-half_edge)*1e12
  let div1_delay = (half_edge-tank_edge)*1e12
  let outbuf_chain = (clka_edge-tank_edge)*1e12
  echo "chain_delay_{$mode}_ps = $&chain_delay"
  echo "div68_delay_{$mode}_ps = $&div68_delay"
  echo "c2c_delay_{$mode}_ps = $&c2c_delay"
  echo "div2_delay_{$mode}_ps = $&div2_delay"
  echo "div1_delay_{$mode}_ps = $&div1_delay"
  echo "outbuf_chain_{$mode}_ps = $&outbuf_chain"

  if scope = 1
    * check the ratio over one fb period
    let chain_count = (fb2-fb1)/period
    echo "chain_count_{$mode} = $&chain_count"
    let count_ok = abs(chain_count-$ratio) lt 0.01

    * measure duty cycle
    meas tran clock_rise when v(clock)=0.5 rise=1 td=$&fb1
    meas tran clock_fall when v(clock)=0.5 fall=1 td=$&clock_rise
    meas tran clock_next when v(clock)=0.5 rise=1 td=$&clock_fall
    let c2c_duty = 100*(clock_fall-clock_rise)/(clock_next-clock_rise)
    echo "c2c_duty_{$mode}_pct = $&c2c_duty"

    * measure edges
    * Start 150 ps before the 0.5 V crossing, so that a glitch earlier in the period is not taken for the edge.
    let fb_edge = fb1-150p
    meas tran fb_low when v(fb)=0.1 rise=1 td=$&fb_edge
    meas tran fb_high when v(fb)=0.9 rise=1 td=$&fb_edge
    meas tran fb_top when v(fb)=0.9 fall=1 td=$&fb_high
    meas tran fb_bottom when v(fb)=0.1 fall=1 td=$&fb_top
    let fb_rise = (fb_high-fb_low)*1e12
    let fb_fall = (fb_bottom-fb_top)*1e12
    echo "fb_rise_{$mode}_ps = $&fb_rise"
    echo "fb_fall_{$mode}_ps = $&fb_fall"

    * check that fb and fb_cal stay clean between edges
    let low_from = fb_bottom+100p
    let low_to = fb2-150p
    meas tran fb_low_peak max v(fb) from=$&low_from to=$&low_to
    echo "fb_low_peak_{$mode}_v = $&fb_low_peak"
    let high_from = fb_high+100p
    let high_to = fb_top-100p
    meas tran fb_high_trough min v(fb) from=$&high_from to=$&high_to
    echo "fb_high_trough_{$mode}_v = $&fb_high_trough"
    meas tran clka_low when v(clk_a)=0.1 rise=1 td=$&fb1
    meas tran clka_high when v(clk_a)=0.9 rise=1 td=$&clka_low
    meas tran clka_top when v(clk_a)=0.9 fall=1 td=$&clka_high
    meas tran clka_bottom when v(clk_a)=0.1 fall=1 td=$&clka_top
    let clka_rise = (clka_high-clka_low)*1e12
    let clka_fall = (clka_bottom-clka_top)*1e12
    echo "clka_rise_{$mode}_ps = $&clka_rise"
    echo "clka_fall_{$mode}_ps = $&clka_fall"

    * measure supply currents over one fb period
    meas tran div1_current avg i(vsense_div1) from=$&fb1 to=$&fb2
    meas tran div2_current avg i(vsense_div2) from=$&fb1 to=$&fb2
    meas tran c2c_current avg i(vsense_c2c) from=$&fb1 to=$&fb2
    meas tran div68_current avg i(vsense_div68) from=$&fb1 to=$&fb2
    meas tran outa_current avg i(vsense_outa) from=$&fb1 to=$&fb2
    let i_div1 = div1_current*1e3
    let i_div2 = div2_current*1e3
    let i_c2c = c2c_current*1e3
    let i_div68 = div68_current*1e3
    let i_outa = outa_current*1e3
    echo "i_div1_{$mode}_ma = $&i_div1"
    echo "i_div2_{$mode}_ma = $&i_div2"
    echo "i_c2c_{$mode}_ma = $&i_c2c"
    echo "i_div68_{$mode}_ma = $&i_div68"
    echo "i_outa_{$mode}_ma = $&i_outa"

    * check the calibration clock over one of its periods
    * Its period spans a supply step, so only its levels are checked here.
    meas tran fbcal_rise when v(fb_cal)=0.5 rise=1 td=$&tsettle
    meas tran fbcal_fall when v(fb_cal)=0.5 fall=1 td=$&fbcal_rise
    meas tran fbcal_next when v(fb_cal)=0.5 rise=1 td=$&fbcal_fall
    let low_from = fbcal_fall+100p
    let low_to = fbcal_next-150p
    meas tran fb_cal_low_peak max v(fb_cal) from=$&low_from to=$&low_to
    echo "fb_cal_low_peak_{$mode}_v = $&fb_cal_low_peak"
    let high_from = fbcal_rise+100p
    let high_to = fbcal_fall-100p
    meas tran fb_cal_high_trough min v(fb_cal) from=$&high_from to=$&high_to
    echo "fb_cal_high_trough_{$mode}_v = $&fb_cal_high_trough"

    * compare the edges 10 mV below and above nominal vdd10
    * The low fb edge is the first after the start, the high one four fb periods later, so that both
    * come from the same state of the fb_cal divider. Each clk_a edge is the last one before its fb edge,
    * because alternate clk_a edges differ by up to 3.5 ps with the state of the divide-by-6/8 on the
    * clock. The drive keeps its phase, so a delay change shows as a shift modulo one tank period.
    let fb_low_edge = -1
    let fb_high_edge = -1
    let clka_low_edge = -1
    let clka_high_edge = -1
    meas tran fb_low_edge when v(fb)=0.5 rise=1 td=$&tsettle
    let start = fb_low_edge+3.5*tfb
    meas tran fb_high_edge when v(fb)=0.5 rise=1 td=$&start
    let start = fb_low_edge-2*period
    meas tran clka_low_edge when v(clk_a)=0.5 rise=1 td=$&start
    let start = fb_high_edge-2*period
    meas tran clka_high_edge when v(clk_a)=0.5 rise=1 td=$&start
    let span = (fb_high_edge-fb_low_edge)/period
    let span_ok = abs(span-4*$ratio) lt 0.5
    let shifts_valid = (fb_low_edge gt 0)*(fb_high_edge gt 0)*(clka_low_edge gt 0)*(clka_high_edge gt 0)
    let fb_shift = fb_high_edge-fb_low_edge
    let clka_shift = clka_high_edge-clka_low_edge
    let fb_shift = fb_shift-period*floor(fb_shift/period+0.5)
    let clka_shift = clka_shift-period*floor(clka_shift/period+0.5)
    if shifts_valid gt 0
      let chain_per_v = fb_shift*1e12/0.02
      let outbuf_per_v = clka_shift*1e12/0.02
      echo "chain_delay_{$mode}_ps_per_v = $&chain_per_v"
      echo "outbuf_delay_{$mode}_ps_per_v = $&outbuf_per_v"
    else
      echo "error: an fb or clk_a edge is missing in the vdd10 steps, $mode mode"
    end

    * count fb edges without a crossing measure
    * A stuck chain leaves no crossing to measure, so the count works on the waveform itself and always
    * has a value. The window holds five fb periods, so 5 edges, or 6 when one falls on its ends.
    let fb_high = v(fb) gt 0.5
    let samples = length(fb_high)
    let fb_steps = (fb_high[1,samples-1] - fb_high[0,samples-2]) gt 0.5
    let late = time[1,samples-1] gt tsettle
    let fb_edges = mean(fb_steps*late)*(samples-1)
    let mode_ok = (fb_edges gt 4.5)*(fb_edges lt 6.5)*count_ok*span_ok
    set mode_flags = ( $mode_flags $&mode_ok )
  end
end

* count the modes that divide wrong
* The fb edge times are preset to -1, so a missing edge gives a wrong count, not an old one.
if scope = 1
  compose modes_ok values $mode_flags
  let chain_wrong_modes = length(modes_ok)*(1-mean(modes_ok))
  print chain_wrong_modes
end
.endc
.end
