# Replica loop gain short at the window ends at slow

The replica loop reaches only 15.6 dB at 1 MHz at vctrl 0.30 V and 15.0 dB at 0.80 V at slow (cp bench), against 20 dB. Cutting its dominant capacitor from 2.0 pF to 1.0 pF and 0.7 pF was tried in a bench with only the static pump (slow, both switches idle). The gain at the window ends rose only to 18.4 and 19.1 dB while the unity-gain frequency went from 6 to 17 MHz, because at 0.30 V only the nmos pair and at 0.80 V only the pmos pair still works, and each alone has little gm at slow. The capacitor stays at 2.0 pF.

Both tails of the replica amplifier were then doubled to 25 uA, with the input pairs doubled in width. At slow the gain rose to 20.9 dB at 0.30 V and 24.9 dB at 0.55 V, but only to 16.0 dB at 0.80 V (cp bench with the AC part only). The gain at 0.80 V hardly moved with twice the gm, so the amplifier is not what limits it there, and it stays short of 20 dB at that one point.
