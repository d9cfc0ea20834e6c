* Spremo bias and reference

.subckt spremo_bias vdd12 vss en vref isnk_ldo isnk_cp isnk_vco_a isnk_vco_b isrc_div1 isrc_div2 isrc_divd isrc_c2c

* enable inverter
xmeninvp en_b en vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1
xmeninvn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* constant-gm core, PMOS beta multiplier with K = 4
* The loop sets gm = 1/R in xmp1, so an oscillator PMOS fed from these currents keeps its gm over corners
* to the spread of rppd (plus and minus 10%).
xmp1 pgm pg vdd12 vdd12 sg13_lv_pmos w=24u l=1u ng=12     ; 7.6 uA at tt near weak inversion, which holds core gm at fast within 1.25 times slow
xmp2 psm pg ps vdd12 sg13_lv_pmos w=96u l=1u ng=48        ; K = 4 times xmp1
xrgm vdd12 ps vss rppd w=0.5u l=14.5u                     ; 7.5 kohm sets 7.6 uA at tt
xmn1 ndm nd vss vss sg13_lv_nmos w=4u l=1u ng=2           ; 7.6 uA diode, gm/ID about 14 at tt, nmos table L=1.0
xmn2 pgn nd vss vss sg13_lv_nmos w=4u l=1u ng=2           ; matches xmn1
xcpg vdd12 pg cap_cmim w=18u l=18u                        ; 0.5 pF keeps pg on vdd12 at high frequency
xcnd nd vss cap_cmim w=18u l=18u                          ; 0.5 pF decouples the sink gates

* cascodes on both mirrors of the core
* Without them xmn2 and xmp2 take every change of vdd12 across their drains, and xmn2 alone then moved
* the loop's current, and every sink, by about 30% a volt. Each pair is self-biased by its own branch
* current through a resistor, as in the oscillator reference.
xmp1c pg pc pgm vdd12 sg13_lv_pmos w=24u l=1u ng=12       ; as xmp1, so the pair keeps its ratio
xmp2c na pc psm vdd12 sg13_lv_pmos w=96u l=1u ng=48
xrpc pg pc vss rppd w=0.5u l=51u                          ; 26 kohm, 0.23 V at slow, leaves xmp1 and xmp2 0.21 V at slow and 0.13 V at slowcold
xmn1c nd na ndm vss sg13_lv_nmos w=4u l=1u ng=2           ; as xmn1
xmn2c pc na pgn vss sg13_lv_nmos w=4u l=1u ng=2
xrnc na nd vss rppd w=0.5u l=48u                          ; 25 kohm, 0.22 V at slow, puts xmn1 and xmn2 at 0.2 V, near the oscillator sinks
xcna na vss cap_cmim w=18u l=18u                          ; 0.5 pF holds the cascode gates

* start the constant-gm core
xmsu1p su1 en_b vdd12 vdd12 sg13_lv_pmos w=0.15u l=10u ng=1   ; weak pull-up, under 0.5 uA
xmsu1n su1 nd vss vss sg13_lv_nmos w=1u l=0.5u ng=1           ; releases once nd passes 0.3 V
xmsu1 pg su1 nd vss sg13_lv_nmos w=1u l=0.13u ng=1            ; draws current from the pg diode into the nd diode
xmsu1off su1 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* disable the constant-gm core
xmoffpg pg en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xmoffps ps en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1
xmoffnd nd en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmoffna na en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bandgap core, 4 uA a branch
* vref = R3 (VBE/R1 + VT ln 8/R0), a ratio of rppd resistors, so the resistor corners cancel.
* Use the substrate pnp, because the npn13G2 model returns NaN when Newton's first steps take it far
* forward, which stopped the operating point of the whole PLL.
xmb1 vc1 bg vdd12 vdd12 sg13_lv_pmos w=8u l=1u ng=4       ; 4 uA, matched to xmb2 and to an eighth of xmb3
xmb2 vc2 bg vdd12 vdd12 sg13_lv_pmos w=8u l=1u ng=4
xmb3 vc3 bg vdd12 vdd12 sg13_lv_pmos w=64u l=1u ng=32     ; 34 uA, so R3 and the vref node impedance are 8 times lower
xq1 vss vss va pnpMPA                                     ; unit emitter, about 1.6 uA, VBE 0.75 V
xq2a vss vss vq2 pnpMPA                                   ; 8 units set VT ln 8
xq2b vss vss vq2 pnpMPA
xq2c vss vss vq2 pnpMPA
xq2d vss vss vq2 pnpMPA
xq2e vss vss vq2 pnpMPA
xq2f vss vss vq2 pnpMPA
xq2g vss vss vq2 pnpMPA
xq2h vss vss vq2 pnpMPA
xr0 vb vq2 vss rppd w=0.5u l=65u                          ; PTAT weight, 34 kohm
xr1a va vss vss rppd w=0.5u l=590u                        ; CTAT weight, R1/R0 about 9, trimmed for flat vref over -40 to 125 C

* Keep R1 on the vb side 5% low. With both bipolars off the branches are plain resistors, and equal
* ones would let the amplifier hold va = vb at any small current, a second state with vref near 0.2 V.
* The 5% puts va above vb there, which drives the current up until the bipolars take over.
xr1b vb vss vss rppd w=0.5u l=560.4u
xr3 vref vss vss rppd w=0.5u l=27.93u                     ; sets 0.5 V at tt, and pulls vref low when disabled
xcref vref vss cap_cmim w=82u l=82u                       ; 10 pF holds vref against the regulator input kick at 1 MHz, 0.13 us with R3

* cascodes on the bandgap sources
* The output resistance of xmb3 against R3 otherwise puts 1% of the vdd12 ripple on vref.
xmc1 va bgc vc1 vdd12 sg13_lv_pmos w=8u l=0.5u ng=4
xmc2 vb bgc vc2 vdd12 sg13_lv_pmos w=8u l=0.5u ng=4
xmc3 vref bgc vc3 vdd12 sg13_lv_pmos w=64u l=0.5u ng=32
xmcb bgc bgc vdd12 vdd12 sg13_lv_pmos w=1u l=2u ng=1      ; leaves about 0.25 V across xmb1 to xmb3
xmcbn bgc tb vss vss sg13_lv_nmos w=1u l=1u ng=1          ; 2.5 uA, a clean copy of the bandgap current
xcbgc vdd12 bgc cap_cmim w=36u l=36u                      ; 2 pF keeps the cascode gates on vdd12 at 1 MHz

* error amplifier, NMOS input at VBE
* Take the tail from the bandgap itself, because the constant-gm core carries 3% of the supply
* ripple and any tail ripple becomes an offset ripple at the amplifier's low gain.
* The plus input (diode side) is vb, because the R0 branch has the higher incremental resistance.
xma1 oa1 vb ta vss sg13_lv_nmos w=8u l=2u ng=2            ; 2.5 uA, gm/ID about 18 as nmos table L=1.0, long for gain
xma2 bg va ta vss sg13_lv_nmos w=8u l=2u ng=2
xma3 oa1 oa1 vdd12 vdd12 sg13_lv_pmos w=8u l=2u ng=2      ; density of xmb1, so oa1 sits at bg and the offset is small
xma4 bg oa1 vdd12 vdd12 sg13_lv_pmos w=8u l=2u ng=2
xmat ta tb vss vss sg13_lv_nmos w=2u l=1u ng=1            ; 5 uA tail, a copy of the bandgap current
xmtb tb tb vss vss sg13_lv_nmos w=2u l=1u ng=1
xmb4 vc4 bg vdd12 vdd12 sg13_lv_pmos w=8u l=1u ng=4
xmc4 tb bgc vc4 vdd12 sg13_lv_pmos w=8u l=0.5u ng=4
xcbg vdd12 bg cap_cmim w=58u l=58u                        ; 5 pF dominant pole, and keeps bg on vdd12 at 1 MHz

* start the bandgap
xmsu2p su2 en_b vdd12 vdd12 sg13_lv_pmos w=0.15u l=10u ng=1
xmsu2n su2 va vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; short, so it releases only once the bipolars conduct
xmsu2 bg su2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1     ; weak, so bg is not driven past its working point
xmsu2c bgc su2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; opens the cascodes, whose bias comes from the bandgap itself
xmsu2off su2 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* disable the bandgap
xmoffbg bg en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

* sink outputs, copies of xmn1 (7.6 uA in 4 um at tt)
* Leave the regulator and pump sinks without cascodes. Both blocks were balanced against vdd12 ripple
* with these currents rising with vdd12, and with cascodes the pump's charge under ripple at slow grew by
* 25 to 39% and the regulator's vdd10 ripple at 1 MHz by a quarter. The oscillator sinks sit at 0.15 to
* 0.25 V and have no room for a cascode.
xmkldo isnk_ldo nd vss vss sg13_lv_nmos w=4.1u l=1u ng=2  ; 10 uA into the regulator diode at vdd12 - 0.6 V
xmkcp isnk_cp nd vss vss sg13_lv_nmos w=10u l=1u ng=5    ; 25 uA into the pump diode at 0.68 V
xmkva isnk_vco_a nd vss vss sg13_lv_nmos w=24.8u l=1u ng=10  ; 50 uA at the 0.2 V the oscillator reference leaves at tt
xmkvb isnk_vco_b nd vss vss sg13_lv_nmos w=24.8u l=1u ng=10  ; 50 uA

* source output reference, a copy of xmn1 into a degenerated diode
* Degenerate every source output by 0.15 V, because a bare wide mirror with its gate at 0 V drives
* milliamps into the consumer diodes and sends Newton's first steps far enough to stop the operating point.
* Cascode its sink, which otherwise takes every change of vdd12 across its drain.
xmko sko nd vss vss sg13_lv_nmos w=5u l=1u ng=2           ; 10 uA at tt
xmkoc po na sko vss sg13_lv_nmos w=5u l=1u ng=2
xmpo po po pos vdd12 sg13_lv_pmos w=24u l=1u ng=12        ; 10 uA diode
xrpo vdd12 pos vss rppd w=0.5u l=28.8u                    ; 15 kohm, 0.15 V at 10 uA
xcpo vdd12 po cap_cmim w=18u l=18u                        ; 0.5 pF keeps po on vdd12 at high frequency

* source outputs, five and two times the reference
xmsd1 isrc_div1 po sd1 vdd12 sg13_lv_pmos w=120u l=1u ng=60  ; 50 uA
xrsd1 vdd12 sd1 vss rppd w=2.5u l=28.8u                      ; 3 kohm, the reference resistor over 5
xmsd2 isrc_div2 po sd2 vdd12 sg13_lv_pmos w=120u l=1u ng=60
xrsd2 vdd12 sd2 vss rppd w=2.5u l=28.8u
xmsdd isrc_divd po sdd vdd12 sg13_lv_pmos w=120u l=1u ng=60
xrsdd vdd12 sdd vss rppd w=2.5u l=28.8u
xmsc2c isrc_c2c po sc2c vdd12 sg13_lv_pmos w=48u l=1u ng=24  ; 20 uA
xrsc2c vdd12 sc2c vss rppd w=1u l=28.8u                      ; 7.5 kohm

* disable the source outputs
xmoffpo po en vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

.ends spremo_bias
