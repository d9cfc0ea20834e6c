# Bandgap held in its resistor-only state

After the bandgap sources were cascoded, the enable transient settled with vref at 0.13 V at typical and 0.24 V at fast, because the cascode gate bias came from the bandgap's own current and the start-up device, whose source sat on va, stopped pulling once va reached about 0.27 V. With both bipolars off, va and vb are equal for any small current, so the amplifier has no reason to leave that state. The start-up now opens the cascode gates as well, its sense device is a short NMOS that releases only once the bipolars conduct, and the pull-down on bg goes to vss through a weak device so that vref does not overshoot.
