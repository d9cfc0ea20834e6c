# Temperature bench ran at the corner's temperature

The first version of `benches/vco_temperature.sp` set `option temp` once for each extreme and then changed the code and control voltage with `alterparam` and `reset`. Each `reset` reloads the deck with the corner header's `.temp`, so every run was made at 27 °C and the log said so ("Doing analysis at TEMP = 27"). The temperature is now set after every `reset`, and you can check it in the same log line before you trust a drift figure.
