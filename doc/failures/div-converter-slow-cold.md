# Converter without swing at ss and -40 C

At slowcold (ss, 1.14 V, -40 °C) the CML-to-CMOS converter gave no usable clock at 1.92 GHz, so the divide-by-6/8 never toggled in even mode. Its first inverters were starved by a current foot, which raised their self-biased trip point above that of the second inverters. Removing the foot and the keeper latch did not help, because a self-biased inverter sits at its own trip point, where both devices are close to threshold at ss and -40 °C with vdd10 at 0.98 V, and it swung only from 0.25 to 0.75 V at 1.92 GHz.

The converter now starts with an NMOS pair with a PMOS mirror load and a 0.4 mA tail mirrored from the bias, DC coupled to the second divider. Its gain no longer depends on the threshold at the trip point. The mirror makes the rising edge of its output slower than the falling one, which gave 57% duty cycle at slowcold, so the first inverter after it is skewed to a low trip point (1.8 um PMOS, 1.2 um NMOS), which gives 52% at slowcold and 49% at fasthot.
