# Control voltage kick when the hold is released

The first hold stopped the pump, as en does, and tied out to a divider tap of vdd12 through a transmission gate that opened together with the pump restart. With the detector at zero phase error, vctrl rose by 18.6 mV within 80 ns of the release and stayed 6.5 mV high (tt, odd mode, 3 kOhm tap). The replica and dump amplifiers settle for about 100 ns after the pump comes back on, and in that time the sources recover ahead of the sinks, so every reset pulse adds up charge. Keeping the gate closed for 100 ns after the release only cut the peak to 11.6 mV, because the 3 kOhm tap could not absorb the 4 to 5 uA of net pump current. The gate now opens about 150 ns after hold falls, through an RC delay, and the tap is 1.5 kOhm with the gate, which brings the largest deviation to 7.0 mV and the residual offset to 2.4 mV at tt in odd mode (cp_hold bench).
