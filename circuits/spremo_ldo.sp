* Spremo oscillator supply regulator

.subckt spremo_ldo vdd12 vss en vref ibias vdd10

* enable inverter
xmeninvp en_b en vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1
xmeninvn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail and cascode bias from the 10 uA sunk at ibias
* The copy runs through xrc into the tail diode, so vcasc sits 0.3 V above nb at no extra current.
xmbp ibias ibias vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=2    ; 10 uA diode
xmbm vcasc ibias vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=2    ; 10 uA copy
xrc vcasc nb vss rppd w=0.5u l=58u                          ; 30 kohm, 0.14 V across the input pair and 0.15 V across the cascodes at slow, 1.12 V in
xmbn nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2              ; 10 uA diode for the tail
xmtail tail nb vss vss sg13_lv_nmos w=116u l=1u ng=29       ; 300 uA, trimmed from 120u to hold the quiescent current with the higher tail node

* error amplifier, cascoded input pair into a mirror referred to vdd12
xmin1 om1c fb tail vss sg13_lv_nmos w=240u l=0.5u ng=60     ; 150 uA, 2.8 mS at slow, since every residual of the cancellation falls with gm
xmin2 g2c vref tail vss sg13_lv_nmos w=240u l=0.5u ng=60
xmc1 om vcasc om1c vss sg13_lv_nmos w=120u l=0.5u ng=30     ; short, so its source pole stays far above the crossover
xmc2 gate vcasc g2c vss sg13_lv_nmos w=120u l=0.5u ng=30
xmld1 om om vdd12 vdd12 sg13_lv_pmos w=30u l=0.5u ng=10     ; small, so the mirror pole stays above the 70 to 140 MHz crossover
xmld2 gate om vdd12 vdd12 sg13_lv_pmos w=30u l=0.5u ng=10

* supply feedforward through the mirror
* xcx draws its ripple current from om, and the mirror puts the same current into the gate. That current
* charges the pass device's gate capacitance by the extra swing that its output conductance asks for.
* The cascodes are needed for it: any conductance left on the gate turns part of that swing into an
* in-phase error that moves with the pass device's gm/gds, which no capacitor can follow over the corners.
* xrx hides xcx from om above 8 MHz, so the mirror pole does not move.
xcx omx vss cap_cmim w=59.5u l=59.5u                        ; 5.3 pF, set for the least ripple over the three vref cases at slow
xrx om omx vss rppd w=0.5u l=7.2u                           ; 3.8 kohm, sets the injection's phase at 1 MHz

* pass device
* Near weak inversion at 22 mA it still has gain at slow (gm/gds 2.1 with 0.10 V across it, 4.4 with 0.14 V).
* Doubling W raises gm/gds 1.6 times but the gate load 1.85 times, so a wider device buys no rejection.
xmpass vdd10 gate vdd12 vdd12 sg13_lv_pmos w=6000u l=0.13u ng=300

* feedback divider to 0.5 V, 5 uA
* The bypass capacitor doubles the feedback above 300 kHz, which buys 6 dB of rejection at 1 MHz.
xrf1 vdd10 fb vss rppd w=0.5u l=192u
xrf2 fb vss vss rppd w=0.5u l=192u
xcff vdd10 fb cap_cmim w=58u l=58u                          ; 5 pF, zero at 320 kHz with xrf1

* output capacitor, 100 pF
* Keep 80 pF behind a 63 ohm resistor, because its zero near 30 MHz cancels the output pole
* that otherwise takes the phase margin below 50 degrees at 8 mA.
xcout1 vdd10 vss cap_cmim w=115.5u l=115.5u                 ; 20 pF straight on vdd10 for fast edges
xcout2 vesr vss cap_cmim w=115.5u l=115.5u                  ; 20 pF
xcout3 vesr vss cap_cmim w=115.5u l=115.5u                  ; 20 pF
xcout4 vesr vss cap_cmim w=115.5u l=115.5u                  ; 20 pF
xcout5 vesr vss cap_cmim w=115.5u l=115.5u                  ; 20 pF
xresr vdd10 vesr vss rppd w=6u l=1.2u                       ; 63 ohm with its heads

* disable the pass device and the tail
xmoffg gate en vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1
xmoffn nb en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends spremo_ldo
