# No room for cascodes on the divider sources

The divider and converter sources still move by 6.4 uA/V of vdd12 at slow, because each takes every change of vdd12 across its drain. A self-biased PMOS cascode on every source output, with 12 kohm between the reference diode's gate and the cascode gates, was tried at slow, slowcold, fast and fasthot in a copy of the bias testbench. At slow the first divider's source had 0.13 V across the mirror and 0.14 V across the cascode, both below their 0.18 V saturation voltage, and the converter's cascode had 0.08 V. The 0.15 V degeneration and the 0.7 V consumer diode leave too little of 1.14 V. The cascodes were removed.

The sources matter little to the oscillator. In a copy of the pushing bench with the sources fed from a second bias on a fixed supply, their share at typical was -0.35 MHz/V in even mode and -0.06 MHz/V in odd mode. With the old bias at slow, 31.7 uA/V gave -2.4 MHz/V in even mode, so 6.4 uA/V should give about -0.5 MHz/V.
