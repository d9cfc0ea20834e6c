# Constant-gm spread between fast and slow

With the beta multiplier's reference PMOS at gm/ID of about 12, an oscillator pair device fed at 50 times isnk_vco_a had 1.30 times more gm at fast than at slow, on the limit, because the rppd corners alone give 1.25 and the moderate-inversion reference added the rest. The reference PMOS is now three times wider, near weak inversion, which brings the ratio to 1.25. The resistor spread is a floor that this bias cannot go below.
