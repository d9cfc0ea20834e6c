# Extracted tank switch made the oscillator decks three times slower

Magic extracts one transistor for every finger, so the drawn tank switch came back with 418 transistors instead of the schematic's 28 multi-finger devices. The mode deck at typical (one run of `benches/mode.sp` with the extracted cell) took 216 s of CPU against 58 s on the schematic, and the whole mode bench with its ten mismatch samples ran for almost 10 minutes. Every oscillator deck of the loop and model benches would have grown the same way.

The build now joins parallel fingers of the extraction (`scripts/merge_fingers.py`) into one device with the summed width, finger count and junction areas, and both configurations simulate that netlist through their `extracted` key. The same deck then took 69 s of CPU. Against the finger-by-finger netlist the amplitude read 0.674 V instead of 0.665 V and the rejection 49.6 dB instead of 49.1 dB. Magic's capacitors are kept, summed for each pair of nets.
