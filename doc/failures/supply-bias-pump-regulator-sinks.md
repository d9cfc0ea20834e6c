# Cascoded pump and regulator sinks

With the constant-gm core cascoded, the pump and regulator sinks were cascoded too, so that their currents would stop following vdd12 through the consumer diodes. Both blocks got worse under ripple. At slow, the pump bench's largest charge under 20 mV of vdd12 ripple grew from 0.20 to 0.28 fC in odd mode and from 0.19 to 0.24 fC in even mode. In an .ac run at slow from vdd12 to vdd10 with the regulator on, the vdd10 ripple at 1 MHz grew from 12.5 to 17.4 mV/V. The pump and the regulator were balanced against vdd12 ripple with these currents rising with vdd12, which the cascodes removed. Both sinks were left bare. With that, the pump's charge came to 0.22 and 0.20 fC, and the regulator bench's largest ripple at slow to 0.26 mV against 0.27 mV before.
