# Even-mode damping short at typical in the upper band

The damping bench on the whole band (`benches/tank_switch_damping.sp`, schematic, `signoff sim --schematic`) gave a worst G_on over Gm - GL of 1.42 at typical against 1.5. It came with the odd mode selected at codes 0 to 2, where the unselected even mode sits near 8.2 GHz. There the coil loses least (GL 2.2 mS against 2.6 mS at 6.9 GHz), while Gm stays at 6.8 mS and the 100 um switches gain only 0.4 mS of G_on. The former fixed-frequency bench at 7.68 GHz and code 3 read 1.59 and did not see it. Slow and fast passed at 1.69 and 1.63.

The two branches that damp the even mode (on in odd mode) are now 130 um with 65 fingers, about 185 ohm. Hand runs of the same deck gave 1.80, 2.14 and 2.01 at typical, slow and fast, and the extracted cell gives 1.77 at typical. The branches that damp the odd mode keep 100 um, because with the even mode selected their worst ratio is 2.46 or more.
