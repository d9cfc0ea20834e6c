* Spremo oscillator supply regulator

.subckt spremo_ldo vdd12 vss en vref ibias vdd10

* enable inverter
xmeninvp en_b en vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1
xmeninvn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail bias from the 10 uA sunk at ibias
xmbp ibias ibias vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=2    ; 10 uA diode
xmbm nb ibias vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=2       ; 10 uA copy
xmbn nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2              ; 10 uA diode for the tail
xmtail tail nb vss vss sg13_lv_nmos w=120u l=1u ng=30       ; 300 uA, gm/ID about 15, nmos table L=1.0

* error amplifier, five transistors
* The L = 1 um input pair has the low threshold that leaves the tail about 0.2 V at a 0.5 V input.
xmin1 om fb tail vss sg13_lv_nmos w=120u l=1u ng=30         ; 150 uA, gm/ID about 18, nmos table L=1.0, for 33 to 42 dB of loop gain at 1 MHz
xmin2 gate vref tail vss sg13_lv_nmos w=120u l=1u ng=30
xmld1 om om vdd12 vdd12 sg13_lv_pmos w=90u l=1u ng=30      ; referred to vdd12, so the pass gate follows the supply, and wide so om sits near the gate
xmld2 gate om vdd12 vdd12 sg13_lv_pmos w=90u l=1u ng=30

* pass device
* Near weak inversion at 22 mA it still has gain with 0.12 V across it at slow (gm/gds 2.9, 4.1 at 0.14 V).
* Doubling W raises gm/gds 1.6 times but the gate load 1.85 times, so a wider device buys no rejection.
xmpass vdd10 gate vdd12 vdd12 sg13_lv_pmos w=6000u l=0.13u ng=300

* feedback divider to 0.5 V, 5 uA
* The bypass capacitor doubles the feedback above 300 kHz, which buys 6 dB of rejection at 1 MHz.
xrf1 vdd10 fb vss rppd w=0.5u l=192u
xrf2 fb vss vss rppd w=0.5u l=192u
xcff vdd10 fb cap_cmim w=58u l=58u                          ; 5 pF, zero at 320 kHz with xrf1

* supply feedforward into the feedback node
* The pass device needs its gate to move 1.25 times the vdd12 ripple at slow near dropout (gm/gds 4).
* This 0.12 pF puts 2.4% of the ripple on fb, which drives the gate that extra amount without a loop error.
* Its share against xcff is a ratio of cap_cmim, so it holds over the capacitor corners.
xcff12 vdd12 fb cap_cmim w=9u l=9u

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
