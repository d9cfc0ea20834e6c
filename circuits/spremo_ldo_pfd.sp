* Spremo quiet rail regulator

.subckt spremo_ldo_pfd vdd12 vss en vref vddq

* enable inverter
xmeninvp en_b en vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1
xmeninvn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail bias, a resistor from vdd12 into an nmos diode
* Its current moves 2.7% for 20 mV of vdd12, which the supply feedforward below absorbs with the rest.
xmbsw rbt en_b vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1     ; switch, 10 mV drop at 6 uA
xrb rbt nb vss rppd w=0.5u l=269u                            ; 140 kohm, about 6 uA at tt
xmbn nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1               ; 3 uA/um, the tail's density
xmtail tail nb vss vss sg13_lv_nmos w=16u l=1u ng=4          ; 8 times the diode, 40 to 55 uA over corners

* error amplifier, five transistors referred to vdd12
* Short channels keep the drain capacitance on the pass gate low, which holds the amplifier's pole near
* 200 MHz; the 20 to 27 dB of gain that this leaves is enough with the feedforward.
xmin1 om fb tail vss sg13_lv_nmos w=8u l=0.5u ng=2           ; 20 to 28 uA, gm/ID about 17
xmin2 gate vref tail vss sg13_lv_nmos w=8u l=0.5u ng=2
xmld1 om om vdd12 vdd12 sg13_lv_pmos w=24u l=0.5u ng=4       ; wide, so om sits near the pass gate at the PFD's load and the offset stays small
xmld2 gate om vdd12 vdd12 sg13_lv_pmos w=24u l=0.5u ng=4

* pass device
* In weak inversion at the PFD's 20 uA its gm/gds is 7 to 9 with 0.14 V across it at slow.
* It is as narrow as still carries 0.3 mA within 3% at slow, because its gate capacitance sets the amplifier pole.
xmpass vddq gate vdd12 vdd12 sg13_lv_pmos w=24u l=0.13u ng=4

* feedback divider to 0.5 V, 5 uA
* The capacitors split as the resistors do, so the feedback is 0.5 at every frequency. A capacitor across
* the upper resistor alone would double the loop gain at 1 MHz, but its pole-zero pair then settles
* vddq with a 0.5 us tail after every step of vref or load, and start-up misses 1 us.
xrf1 vddq fb vss rppd w=0.5u l=192u                           ; 100 kohm, also the light-load bleed
xrf2 fb vss vss rppd w=0.5u l=192u
xcfu vddq fb cap_cmim w=41u l=41u                             ; 2.52 pF
xcfl fb vss cap_cmim w=40u l=40u                              ; 2.40 pF, plus the amplifier's input and the feedforward

* supply feedforward into the feedback node
* This 54 fF puts 1.1% of the vdd12 ripple on fb, which drives the gate the extra amount that the pass
* device's output conductance asks for. Without it the ripple at slow is 0.32 mV, with it 0.16 mV.
xcff12 vdd12 fb cap_cmim w=6u l=6u

* output capacitor, 40 pF
* Keep 35 pF behind 63 ohm. Its zero near 70 MHz holds the phase margin above 60 degrees at 0.3 mA,
* where the loop crosses over near 180 MHz at fast, while 5 pF on vddq takes the PFD's edges.
xcout vddq vss cap_cmim w=57.7u l=57.7u                       ; 5 pF, 62 fC a cycle moves it about 12 mV
xcesr1 vesr vss cap_cmim w=57.7u l=57.7u                      ; 5 pF each
xcesr2 vesr vss cap_cmim w=57.7u l=57.7u
xcesr3 vesr vss cap_cmim w=57.7u l=57.7u
xcesr4 vesr vss cap_cmim w=57.7u l=57.7u
xcesr5 vesr vss cap_cmim w=57.7u l=57.7u
xcesr6 vesr vss cap_cmim w=57.7u l=57.7u
xcesr7 vesr vss cap_cmim w=57.7u l=57.7u
xresr vddq vesr vss rppd w=6u l=1.2u                          ; 63 ohm with its heads

* disable, with vddq pulled low
xmoffg gate en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xmoffn nb en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmoffq vddq en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends spremo_ldo_pfd
