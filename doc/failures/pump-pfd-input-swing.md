# PFD input buffers unequal for unequal swings

The ref input swings to 1.2 V and fb to 1.0 V, and with two equal first stages on vdd10 the ref stage switched about 15 ps earlier than the fb stage, which alone gave up pulses longer than down pulses and a negative static phase offset. A first fix that weakened the nmos of the ref stage to 0.6 um moved its threshold up but left ref 10 ps late at slow. The ref stage now has a 0.8 um nmos and a pmos of 6 um, which puts its threshold near 0.6 V, and the ref path trails the fb path by 3 ps at typical, leads it by 2 ps at fast and still trails it by 13 ps at slow, where the ref swing is only 1.14 V. The pump drivers absorb the rest, and the offset of detector and pump together stays within 10 ps at slow.
