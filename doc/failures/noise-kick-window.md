# Kick steps spoilt by crossings inside the kick

In the first kicked transient three of the 24 kicks gave phase steps of the wrong sign, with fit residuals of about 90 fs against 2 to 4 fs for the rest. Two of them fell within a few picoseconds of a tank crossing, and that crossing, already moved by the 10 ps kick, was fitted as a crossing before it. The third was the last kick, which had fewer than two cycles of crossings after it before the run stopped. Crossings later than 10 ps ahead of a kick's centre are now left out of the fit, the run ends a whole kick period after the last kick, and a kick whose fit residual exceeds 20 fs is dropped (the run fails if fewer than 20 remain).
