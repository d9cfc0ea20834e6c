# Pump net charge from a break-before-make gap

The complementary up and upb drives crossed high, so for a few picoseconds at each edge both pmos switches of an up source were off. The source drain then rose toward vdd12 and emptied into the output when the output switch closed, which gave about +5 fC per cycle at zero phase error and a static phase offset of about -23 ps in the loop. Each driver pair is now skewed, fast toward the on state of its switch and slow toward the off state, and the slow edge of the down driver is trimmed, which brings the net charge below 1.5 fC over the control window at typical. The skew orders the edges at half swing, but at the switches' own thresholds (about 0.35 V on upb and 0.85 V on dn at typical) gaps of about 20 ps at the start of the up pulse and 14 ps at the end of the down pulse remain. They lift the up source drain by 80 mV and pull the down sink drain by 130 mV. A version that ordered the edges at those thresholds as well (slower up rise, faster dnb rise) halved both excursions but widened the spread of the offset over the control window, so it was not kept.
