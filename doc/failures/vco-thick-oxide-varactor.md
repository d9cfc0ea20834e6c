# Thick-oxide varactor trial

Thick-oxide slices were tried in place of the thin-oxide ones to stop gate conduction into vctrl. With its channel on the 1.0 V tap, sg13_hv_pmos has its C-V midpoint at vctrl 0.39 V, so the gain between 0.70 and 0.80 V fell to 0.27 of the window mean, and the swing at code 3 dropped from 0.74 V to between 0.42 and 0.68 V in odd mode. An sg13_hv_nmos slice across the tank (gate biased from vdd10, channel from vctrl through rppd) gave a flat gain, but its 0.45 µm minimum length raises the channel loss. Sized for about 700 MHz/V in odd mode, it left the even mode with 0.06 V of swing after 7.5 ns at vctrl 0.30 V and at most 0.40 V elsewhere, against 0.69 V with the thin-oxide slices. No tap above vdd10 exists in the core to move the transition up, and the thin-oxide conduction is only about 1.3 nA, so the thin-oxide slices were kept.
