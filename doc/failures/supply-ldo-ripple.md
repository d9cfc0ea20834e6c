# Regulator rejection at 1 MHz

With a 100 uA amplifier and a plain divider the regulator rejected only 21 dB at 1 MHz at slow (17 dB at 1.12 V in), because the pass device's gm/gds is 3 to 4 near dropout and the loop gain at 1 MHz was 20 dB. The amplifier now runs 300 uA, a 5 pF capacitor across the upper divider resistor doubles the feedback above 320 kHz, and 0.12 pF from vdd12 to the feedback node supplies the extra gate swing that the pass device's output conductance asks for. The transient bench now gives 0.16 to 0.26 mV at slow, 0.24 to 0.28 mV at typical and 0.35 to 0.36 mV at fast, over the three vref cases.
