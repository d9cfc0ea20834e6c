# Control logic

The control logic is not built yet. Until it is, the PLL top takes its mode, band, pump, divider and
enable settings as ports, and the lock runs hold them at fixed levels. This page states what the logic
must do, so that its bench can check it.

The logic runs from clk_120, the reference divided by 2 inside the logic. It holds the start-up
sequencer, mode select with the pump and divider settings, the band search, lock detection and an SPI
register block.

| Port | Direction | Meaning |
|---|---|---|
| ref, rst_n, en, mode | in | reference, asynchronous reset, enable, mode (0 odd, 1 even) |
| fb_cal | in | feedback divided by 2, about 120 MHz |
| sclk, csb, sdi | in | register port, SPI mode 0, sclk up to 20 MHz |
| sdo | out | register read data |
| bias_en, ldo_en, vco_en, cp_en, vctrl_hold | out | sequencer enables, vctrl held at 0.55 V during the search |
| mode_even, band[2:0], div_sel_8, icp_even, out_en_a, out_en_b | out | oscillator, divider, pump and output settings |
| locked, cal_fail | out | status, also readable in the registers |

## Band search

The band search counts fb_cal over 240 cycles of clk_120 (2 µs) in a counter clocked by fb_cal and gated
by a window enable synchronised from clk_120, so 240 is the target count. It runs a 3-bit successive
approximation at vctrl 0.55 V, then one more window on the neighbouring code, and keeps the nearer code.
If the extreme code still misses by more than half a step, calibration stops with cal_fail.

## Lock detection

Free-running counters of fb_cal and clk_120 are compared. `locked` rises once their difference has held
within one count for 2 µs, and falls when it moves by two. After a loss of lock, `locked` stays low until
a new calibration has completed, whether that calibration was requested or started automatically. This
holds also when automatic recalibration is turned off in the registers, so that a loop that slips
slowly never shows `locked` between slips. The logic bench must include a sustained 0.1% slip with
automatic recalibration off and check that `locked` stays low.

## Register port

sclk is sampled through a synchroniser in clk_120, which delays every edge by up to three clk_120 periods.
sdo must therefore change on the synchronised rising edge of sclk, just after the master has sampled the
previous bit, which leaves about 25 ns of setup at 20 MHz. Shifting on the synchronised falling edge can
deliver the bit after the master's next rising edge. The logic bench must sweep the phase of sclk against
the reference and read back every register.
